"""Drawing recipes for the SKY130 devices of the core, in klayout.db, all sizes in nm."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "res": (66, 13),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut sizes, spacings and the enclosures that the recipes below use
CUT = {
    "licon": (170, 190), "mcon": (170, 190), "via": (150, 170),
    "via2": (200, 200), "via3": (200, 200),
}


class Canvas:
    """One cell and its layer indexes."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(int(x1), int(y1), int(x2), int(y2)))

    def cuts(self, layer, x1, y1, x2, y2, pitch=None):
        """An array of cuts centred in the box, as many as fit at the layer's pitch."""
        size, space = CUT[layer]
        pitch = pitch or size + space
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = max(1, (x2 - x1 - size) // pitch + 1)
        ny = max(1, (y2 - y1 - size) // pitch + 1)
        x0 = snap((x1 + x2 - (nx - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return nx * ny

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal boxes from BOTTOM up to TOP over one area, with cuts between each pair."""
        order = ["met1", "met2", "met3", "met4"]
        via = {"met1": ("via", 55, 85), "met2": ("via2", 40, 85), "met3": ("via3", 60, 90)}
        levels = order[order.index(bottom):order.index(top) + 1]
        for layer in levels:
            self.box(layer, x1, y1, x2, y2)
        for lower in levels[:-1]:
            cut, _, inset = via[lower]
            self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def pin(self, name, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.Box(int(x1), int(y1), int(x2), int(y2)))
        text = db.Text(name, db.Trans(db.Vector(int((x1 + x2) / 2), int((y1 + y2) / 2))))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(text)


def snap(value, grid=5):
    return int(round(value / grid)) * grid


class Mos:
    """A row of fingers on one diffusion, gates strapped by poly, li and met1 bars at both ends.

    Sources sit on the even diffusion strips and drains on the odd ones. Their met2 strips run down
    to a source bus below the device and up to a drain bus above it, across the met1 gate bars.
    The gate is reached on met1 at the left end, where a vertical met1 joins the two bars.
    """

    END = 300      # outer diffusion strip
    INNER = 290    # diffusion strip between fingers
    BAR = 250      # gap from diffusion to the gate bar
    BUS_GAP = 300  # gate bar to bus

    def __init__(self, canvas, kind, finger, length, fingers, x, y, bus=1000, dummies=False,
                 tap="outer", gate_metal=290, both_ends=False, flip=False):
        self.canvas, self.kind = canvas, kind
        self.finger, self.length, self.fingers = finger, length, fingers
        self.x, self.y, self.bus = x, y, bus
        self.dummies, self.tap, self.gate_metal = dummies, tap, gate_metal
        self.both_ends, self.flip = both_ends, flip
        self.width = 2 * self.END + fingers * length + (fingers - 1) * self.INNER
        self.draw()

    def gate_x(self, i):
        return self.x + self.END + i * (self.length + self.INNER)

    def strip_x(self, j):
        """Centre of diffusion strip j, 0 to fingers."""
        if j == 0:
            return self.x + self.END // 2
        if j == self.fingers:
            return self.x + self.width - self.END // 2
        return self.gate_x(j - 1) + self.length + self.INNER // 2

    def draw(self):
        c, x, y, w = self.canvas, self.x, self.y, self.finger
        top = y + w
        c.box("diff", x, y, x + self.width, top)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, x - 125, y - 125, x + self.width + 125, top + 125)

        # gates and bars
        bar_low = (y - self.BAR - 330, y - self.BAR)
        bar_high = (top + self.BAR, top + self.BAR + 330)
        first, last = self.gate_x(0), self.gate_x(self.fingers - 1) + self.length
        for i in range(self.fingers):
            gx = self.gate_x(i)
            c.box("poly", gx, bar_low[0], gx + self.length, bar_high[1])
        for low, high in (bar_low, bar_high):
            c.box("poly", first - 100, low, last + 100, high)
            c.box("npc", first - 200, low - 20, last + 200, high + 20)
            c.box("li", first - 100, low + 80, last + 100, high - 80)
            for i in range(self.fingers):
                centre = self.gate_x(i) + self.length // 2
                c.box("licon", centre - 85, low + 80, centre + 85, high - 80)
                c.box("mcon", centre - 85, low + 80, centre + 85, high - 80)
        extra = self.gate_metal - 290
        reach = self.x + self.width + 440 if self.both_ends else last + 140
        c.box("met1", self.x - 440, bar_low[0] + 20 - extra, reach, bar_low[1] - 20)
        c.box("met1", self.x - 440, bar_high[0] + 20, reach, bar_high[1] - 20 + extra)
        self.gate = (self.x - 440, bar_low[0] + 20 - extra, self.x - 140, bar_high[1] - 20 + extra)
        c.box("met1", *self.gate)
        if self.both_ends:
            self.gate_right = (reach - 300, self.gate[1], reach, self.gate[3])
            c.box("met1", *self.gate_right)
        bar_low = (bar_low[0] - extra, bar_low[1])
        bar_high = (bar_high[0], bar_high[1] + extra)

        if self.dummies:
            for gx in (self.x - 75 - self.length, self.x + self.width + 75):
                c.box("poly", gx, y - 130, gx + self.length, top + 130)

        # diffusion strips
        count = max(1, (w - 80 - 170) // 360 + 1)
        span = (count - 1) * 360 + 170
        y0 = snap(y + (w - span) / 2)
        source_bus = (bar_low[0] - self.BUS_GAP - self.bus, bar_low[0] - self.BUS_GAP)
        drain_bus = (bar_high[1] + self.BUS_GAP, bar_high[1] + self.BUS_GAP + self.bus)
        metal_low = min(y0 - 60, y + w // 2 - 160)
        metal_high = max(y0 + span + 60, y + w // 2 + 160)
        metal_high = min(metal_high, top + 130)
        metal_low = max(metal_low, y - 130)
        for j in range(self.fingers + 1):
            cx = self.strip_x(j)
            c.box("li", cx - 85, y0 - 80, cx + 85, y0 + span + 80)
            for k in range(count):
                yy = y0 + k * 360
                c.box("licon", cx - 85, yy, cx + 85, yy + 170)
                c.box("mcon", cx - 85, yy, cx + 85, yy + 170)
            c.box("met1", cx - 130, metal_low, cx + 130, metal_high)
            c.cuts("via", cx - 75, metal_low + 85, cx + 75, metal_high - 85)
            if (j % 2 == 0) != self.flip:
                c.box("met2", cx - 130, source_bus[0], cx + 130, metal_high)
            else:
                c.box("met2", cx - 130, metal_low, cx + 130, drain_bus[1])
        c.box("met2", x, source_bus[0], x + self.width, source_bus[1])
        c.box("met2", x, drain_bus[0], x + self.width, drain_bus[1])
        # bottom and top buses: the even strips go down unless the device is flipped
        self.source = (x, source_bus[0], x + self.width, source_bus[1])
        self.drain = (x, drain_bus[0], x + self.width, drain_bus[1])
        self.bottom_bus, self.top_bus = self.source, self.drain

        # well and body tap
        bottom, ceiling = source_bus[0], drain_bus[1]
        implant = "psdm" if self.kind == "n" else "nsdm"
        side = self.tap
        if side == "outer":
            side = "below" if self.kind == "n" else "above"
        if side == "below":
            self.body = self.tap_strip(bottom - 1000, implant)
        elif side == "above":
            self.body = self.tap_strip(ceiling + 400, implant)
        self.bottom_edge, self.top_edge = bottom, ceiling
        if self.kind == "p":
            low = bottom - (1500 if side == "below" else 400)
            high = ceiling + (1300 if side == "above" else 400)
            self.well = (x - 1000, low, x + self.width + 600, high)
            c.box("nwell", *self.well)

    def tie_body(self):
        """Join the tap to the bus beside it."""
        strap = self.body
        if strap[1] < self.bottom_bus[1]:
            bus = self.bottom_bus
            self.canvas.box("met1", strap[0], strap[1], strap[2], bus[3])
        else:
            bus = self.top_bus
            self.canvas.box("met1", strap[0], bus[1], strap[2], strap[3])
        self.canvas.cuts("via", bus[0] + 100, bus[1] + 85, bus[2] - 100, bus[3] - 85)

    def tap_strip(self, y, implant):
        """A tap row of the device's width at Y, with its met1 strap; returns the strap."""
        c, x1, x2 = self.canvas, self.x, self.x + self.width
        c.box("tap", x1, y, x2, y + 600)
        c.box(implant, x1 - 125, y - 125, x2 + 125, y + 725)
        c.box("li", x1 + 40, y + 40, x2 - 40, y + 560)
        c.cuts("licon", x1 + 130, y + 215, x2 - 130, y + 385, pitch=360)
        c.cuts("mcon", x1 + 130, y + 215, x2 - 130, y + 385, pitch=360)
        c.box("met1", x1 + 40, y + 40, x2 - 40, y + 560)
        return (x1 + 40, y + 40, x2 - 40, y + 560)


class Mim:
    """cap_mim_m3_1 as an array of square units on one met3 bottom plate, top plates joined on met4."""

    GAP = 1200

    def __init__(self, canvas, unit, columns, rows, x, y, lip=1500):
        self.canvas, self.unit = canvas, unit
        self.columns, self.rows = columns, rows
        self.x, self.y, self.lip = x, y, lip
        pitch = unit + self.GAP
        self.width = columns * pitch - self.GAP
        self.height = rows * pitch - self.GAP
        c = canvas
        # bottom plate, with a lip below the units for its contacts
        self.bottom = (x - 140, y - 140 - lip, x + self.width + 140, y + self.height + 140)
        c.box("met3", *self.bottom)
        for i in range(columns):
            for j in range(rows):
                ux, uy = x + i * pitch, y + j * pitch
                c.box("capm", ux, uy, ux + unit, uy + unit)
                c.cuts("via3", ux + 200, uy + 200, ux + unit - 200, uy + unit - 200, pitch=1600)
        self.top = (x, y, x + self.width, y + self.height)
        c.box("met4", *self.top)

    def bottom_contact(self, bottom_layer="met2"):
        """Via stack from the bottom plate's lip down to BOTTOM_LAYER; returns its box."""
        x1, y1 = self.bottom[0], self.bottom[1]
        area = (x1, y1, self.bottom[2], y1 + self.lip - 500)
        if bottom_layer == "met2":
            self.canvas.box("met2", *area)
            self.canvas.cuts("via2", area[0] + 85, area[1] + 85, area[2] - 85, area[3] - 85)
        return area

    def top_contact(self, side, size=2000, at=None):
        """A met4 tab from the top plates out past the bottom plate, down to met2; returns the met2 box."""
        x1, y1, x2, y2 = self.top
        reach = 140 + 1300
        if side in ("left", "right"):
            centre = at if at is not None else (y1 + y2) // 2
            low, high = centre - size // 2, centre + size // 2
            if side == "right":
                tab, island = (x2, low, x2 + reach + size, high), (x2 + reach, low, x2 + reach + size, high)
            else:
                tab, island = (x1 - reach - size, low, x1, high), (x1 - reach - size, low, x1 - reach, high)
        else:
            centre = at if at is not None else (x1 + x2) // 2
            low, high = centre - size // 2, centre + size // 2
            if side == "up":
                tab, island = (low, y2, high, y2 + reach + size), (low, y2 + reach, high, y2 + reach + size)
            else:
                tab, island = (low, y1 - reach - size, high, y1), (low, y1 - reach - size, high, y1 - reach)
        self.canvas.box("met4", *tab)
        self.canvas.stack("met2", "met4", *island)
        return island

    def area_um2(self):
        return self.columns * self.rows * (self.unit / 1000.0) ** 2


class HighPoly:
    """res_high_po, a vertical strip with slot contacts at both heads; returns met1 heads."""

    SLOT = 2000

    def __init__(self, canvas, width, length, x, y):
        c = canvas
        self.width, self.length = width, length
        head = self.SLOT + 2 * 80 + 200
        y_body = y + head
        y_top = y_body + length
        c.box("poly", x, y, x + width, y_top + head)
        c.box("res", x, y_body, x + width, y_top)
        pad = max(200, (1270 - width) // 2 + 5)
        for layer in ("rpm", "psdm", "npc"):
            c.box(layer, x - pad, y - 200, x + width + pad, y_top + head + 200)
        slots = max(1, (width - 160 - 190) // 360 + 1)
        span = (slots - 1) * 360 + 190
        sx0 = snap(x + (width - span) / 2)
        self.heads = []
        for ys in (y + 80, y_top + 200):
            for k in range(slots):
                sx = sx0 + k * 360
                c.box("licon", sx, ys, sx + 190, ys + self.SLOT)
            c.box("li", sx0, ys - 80, sx0 + span, ys + self.SLOT + 80)
            c.cuts("mcon", sx0, ys, sx0 + span, ys + self.SLOT)
            metal = (min(sx0 - 60, x), ys - 60, max(sx0 + span + 60, x + width), ys + self.SLOT + 60)
            c.box("met1", *metal)
            self.heads.append(metal)
        self.extent = (x - pad, y - 200, x + width + pad, y_top + head + 200)
