"""Draws lna_core into build/gds/lna_core.gds, all sizes in nm."""

from pathlib import Path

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


ROOT = Path(__file__).resolve().parent.parent
UM = 1000

# sizes, as in cells/lna_core.spice
M1 = dict(finger=3500, length=150, fingers=144)
LOAD = dict(finger=10000, length=500, fingers=64)
LOAD_ROWS = 4
CASCODE = dict(finger=4500, length=150, fingers=64)
FEED = dict(finger=10000, length=500, fingers=4)
FEED_CASCODE = dict(finger=4500, length=150, fingers=1)
M2 = dict(finger=8750, length=150, fingers=32)
M2_DIODE = dict(finger=8750, length=150, fingers=1)
M3 = dict(finger=7000, length=150, fingers=20)
RB = dict(width=2850, length=1800)
RG2 = dict(width=350, length=20000)
CIN = dict(unit=30000, columns=3, rows=3)
CF = dict(unit=6500, columns=1, rows=1)
CL = dict(unit=2000, columns=1, rows=1)
CC2 = dict(unit=30000, columns=2, rows=2)
CB2 = dict(unit=20000, columns=1, rows=1)
C2 = dict(unit=26500, columns=1, rows=1)
CC = dict(unit=20000, columns=2, rows=2)
BYPASS = dict(unit=22500, columns=2, rows=2)
VCAS_BYPASS = dict(unit=22500, columns=1, rows=1)
UNDAMPED = dict(unit=25000, columns=2, rows=2, count=3)
DAMPED = dict(unit=27500, columns=2, rows=2, count=8)
DAMPING = dict(width=5730, length=520)


def width_of(device):
    return 600 + device["fingers"] * device["length"] + (device["fingers"] - 1) * 290


def height_below(device, bus, gate_metal=290):
    """Distance from the diffusion's bottom edge down to the bottom bus's lower edge."""
    return 250 + 330 + (gate_metal - 290) + 300 + bus


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    c = Canvas(layout, cell)
    spine = 200 * UM

    # input device, gate strapped at both ends, source bus doubled on met3
    m1 = Mos(c, "n", x=spine - width_of(M1) // 2, y=32 * UM, bus=4000, dummies=True,
             gate_metal=3000, both_ends=True, tap="below", **M1)
    m1.tie_body()
    c.stack("met2", "met3", *m1.source)
    strap = (m1.gate[0], m1.gate[1] + 200, m1.gate_right[2], m1.gate[1] + 2400)
    c.box("met3", *strap)
    c.stack("met1", "met3", m1.gate[0] - 400, strap[1], m1.gate[2], strap[3])
    c.stack("met1", "met3", m1.gate_right[0], strap[1], m1.gate_right[2] + 400, strap[3])

    # load cascode on d1, tap above; load rows stacked with shared buses
    cascode = Mos(c, "p", x=spine - width_of(CASCODE) // 2,
                  y=m1.top_edge - 1000 + height_below(CASCODE, 1000), bus=1000, tap="above",
                  both_ends=True, **CASCODE)
    rows = []
    base = cascode.top_edge + 1500
    for k in range(LOAD_ROWS):
        flip = k % 2 == 1
        tap = "above" if k % 2 == 0 else None
        row = Mos(c, "p", x=spine - width_of(LOAD) // 2, y=base + height_below(LOAD, 1000), bus=1000,
                  tap=tap, flip=flip, both_ends=True, **LOAD)
        rows.append(row)
        base = row.top_edge + (1500 if tap else 0)

    # s1: cascode top bus and the odd rows' bottom buses joined over the taps, and a trunk on the right
    left = spine - width_of(LOAD) // 2
    right = spine + width_of(LOAD) // 2
    c.box("met2", cascode.top_bus[0], cascode.top_bus[1], cascode.top_bus[2], rows[0].bottom_bus[3])
    s1_trunk = (right + 1500, cascode.top_bus[1], right + 3500, rows[-1].top_bus[3])
    c.box("met3", *s1_trunk)
    s1_buses = [cascode.top_bus, rows[0].bottom_bus, rows[1].top_bus, rows[2].bottom_bus, rows[3].top_bus]
    for bus in s1_buses:
        c.box("met2", bus[2], bus[1], s1_trunk[2], bus[3])
        c.cuts("via2", s1_trunk[0] + 100, bus[1] + 100, s1_trunk[2] - 100, bus[3] - 100)

    # vdd: even rows' top buses and odd rows' bottom buses joined over the taps, a trunk on the left
    vdd_joins = []
    for lower, upper in ((rows[0], rows[1]), (rows[2], rows[3])):
        join = (left, lower.top_bus[1], right, upper.bottom_bus[3])
        c.box("met2", *join)
        tap = lower.body
        c.cuts("via", tap[0] + 100, tap[1] + 85, tap[2] - 100, tap[3] - 85)
        vdd_joins.append(join)
    tap = cascode.body
    c.box("met1", tap[0], tap[1], tap[2], tap[3])
    vdd_trunk = (left - 6500, m1.top_edge, left - 4500, rows[-1].top_edge)
    c.box("met3", *vdd_trunk)
    for join in vdd_joins:
        c.box("met2", vdd_trunk[0], join[1], join[0], join[3])
        c.cuts("via2", vdd_trunk[0] + 100, join[1] + 100, vdd_trunk[2] - 100, join[3] - 100)
    # the cascode's tap reaches the trunk on met1 under the s1 join
    c.box("met1", vdd_trunk[0], tap[1], tap[0], tap[3])
    c.stack("met1", "met3", vdd_trunk[0], tap[1], vdd_trunk[2], tap[3])

    # vbp: a met1 trunk left of the rows joining their gates
    vbp_trunk = (left - 2500, rows[0].gate[1], left - 1500, rows[-1].gate[3])
    c.box("met1", *vbp_trunk)
    for row in rows:
        c.box("met1", vbp_trunk[0], row.gate[1], row.gate[2], row.gate[1] + 1000)

    # stage-two feed: a load unit and its cascode unit right of the s1 trunk, level with row 0 and the cascode
    feed_x = max(s1_trunk[2], m1.gate_right[2]) + 3000
    feed_cascode = Mos(c, "p", x=feed_x, y=cascode.y, bus=1000, tap="above", **FEED_CASCODE)
    feed = Mos(c, "p", x=feed_x, y=rows[0].y, bus=1000, tap="above", **FEED)
    c.box("met2", feed_cascode.top_bus[0], feed_cascode.top_bus[1], feed.bottom_bus[2], feed.bottom_bus[3])
    c.box("met2", vdd_joins[0][2], vdd_joins[0][1], feed.top_bus[2], vdd_joins[0][1] + 1000)
    feed.tie_body()
    riser = (feed.x + feed.width + 300, feed_cascode.body[1], feed.x + feed.width + 700, feed.body[3])
    c.box("met1", *riser)
    for body in (feed.body, feed_cascode.body):
        c.box("met1", body[2], body[1], riser[2], body[3])
    # gates: vbp from row 0's right end, vbpc from the cascode's right end
    c.box("met1", rows[0].gate_right[0], rows[0].gate[1], feed.gate[2], rows[0].gate[1] + 1000)
    c.box("met1", cascode.gate_right[0], cascode.gate[1], feed_cascode.gate[2], cascode.gate[1] + 1000)

    # vss: a met2 bus level with m1's source bus, from the left edge to stage two
    vss_bus = (2 * UM, m1.source[1], 0, m1.source[1] + 2000)

    # left: g1 bus from cin to m1's gate stack, with rb and cf on it; d1 line from cf, cl and rb
    g1 = (10 * UM, m1.gate[1] + 200, m1.gate[0], m1.gate[1] + 1200)
    c.box("met2", *g1)
    cin = Mim(c, x=10 * UM + 140, y=g1[1] + 1640, **CIN)
    cin.bottom_contact()
    rb = HighPoly(c, RB["width"], RB["length"], m1.gate[0] - 6000, g1[1] - 500)
    low, high = rb.heads
    c.cuts("via", low[0] + 55, g1[1] + 85, low[2] - 55, g1[3] - 85)
    d1_line = (cin.bottom[2] + 18 * UM, m1.drain[1], m1.drain[0] + 500, m1.drain[1] + 1000)
    c.box("met2", *d1_line)
    c.box("met2", high[0], high[1], high[2], d1_line[3])
    c.cuts("via", high[0] + 55, high[1] + 85, high[2] - 55, high[3] - 85)
    cf = Mim(c, x=d1_line[0] + 140, y=d1_line[1] + 1640, **CF)
    cf.bottom_contact()
    island = cf.top_contact("left")
    c.box("met2", island[0], g1[1], island[2], island[3])
    cl = Mim(c, x=cf.bottom[2] + 4000, y=d1_line[3] + 2000, **CL)
    island = cl.top_contact("right")
    c.box("met2", island[0], d1_line[1], island[2], island[3])
    lip = cl.bottom_contact()
    drop = (lip[0], vss_bus[1], lip[0] + 600, lip[3])
    c.box("met1", *drop)
    c.cuts("via", drop[0] + 55, lip[1] + 85, drop[2] - 55, lip[3] - 85)
    c.cuts("via", drop[0] + 55, vss_bus[1] + 85, drop[2] - 55, vss_bus[3] - 85)

    # stage-two bias: the diode copy of m2 under the feed cascode, its gate feed and bypass
    top = feed_cascode.bottom_bus[1] + 1000
    diode = Mos(c, "n", x=feed_x, y=top - 1500 - 880 - M2_DIODE["finger"], bus=1500, tap="below", **M2_DIODE)
    diode.tie_body()
    c.box("met1", diode.gate[0], diode.gate[1], diode.gate[2], diode.top_bus[3])
    c.cuts("via", diode.gate[0] + 75, diode.top_bus[1] + 100, diode.gate[2] - 75, diode.top_bus[3] - 100)
    c.box("met2", diode.bottom_bus[0], vss_bus[1], diode.bottom_bus[2], diode.bottom_bus[3])
    rg2 = HighPoly(c, RG2["width"], RG2["length"], feed_x + 7000, diode.top_bus[1] - 9000)
    low, high = rg2.heads
    vb2 = (diode.gate[0], diode.top_bus[1], low[2] + 300, diode.top_bus[3])
    c.box("met2", *vb2)
    c.box("met2", low[0], low[1], vb2[2], vb2[3])
    c.cuts("via", low[0] + 25, low[1] + 85, low[2] - 25, low[3] - 85)
    cb2 = Mim(c, x=low[2] + 20000, y=vss_bus[3] + 1000, lip=1500, **CB2)
    cb2.bottom_contact()
    island = cb2.top_contact("left", at=(vb2[1] + vb2[3]) // 2)
    c.box("met2", vb2[0], vb2[1], island[2], vb2[3])

    # stage-two coupling: its top plate on d1 through a met4 strap from m1's drain bus
    cc2 = Mim(c, x=low[2] + 8000, y=high[3] + 200 + 1640, **CC2)
    lip = cc2.bottom_contact()
    g2 = (high[0], lip[1], lip[2], lip[3])
    c.box("met2", *g2)
    c.cuts("via", high[0] + 25, lip[1] + 85, high[2] - 25, lip[3] - 85)
    c.box("met1", high[0], high[1], high[2], lip[3])
    landing = (m1.drain[2] - 2500, m1.drain[1], m1.drain[2], m1.drain[3])
    c.stack("met2", "met4", *landing)
    d1_strap = (landing[0], landing[1], cc2.top[0] + 3000, landing[3])
    c.box("met4", *d1_strap)
    c.box("met4", d1_strap[2] - 3000, d1_strap[1], d1_strap[2], cc2.top[1] + 3000)

    # m2 and m3 right of the coupling capacitor, m2's source on the vss bus
    x2 = cc2.bottom[2] + 5000
    m2 = Mos(c, "n", x=x2, y=vss_bus[1] + height_below(M2, 1500), bus=1500, tap="below", **M2)
    m2.tie_body()
    m3 = Mos(c, "n", x=x2 + 1000, y=m2.top_edge - 1500 + height_below(M3, 1500), bus=1500, tap="above", **M3)
    riser = (m2.gate[0], m2.gate[3], m2.gate[2], g2[3])
    c.box("met1", *riser)
    c.box("met2", g2[2], g2[1], riser[2], g2[3])
    c.cuts("via", riser[0] + 75, g2[1] + 100, riser[2] - 75, g2[3] - 100)
    vss_riser = (m3.bottom_bus[2] + 500, vss_bus[1], m3.bottom_bus[2] + 2000, m3.body[3])
    vss_bus = (vss_bus[0], vss_bus[1], vss_riser[2], vss_bus[3])
    c.box("met2", *vss_bus)
    c.box("met3", *vss_riser)
    c.stack("met1", "met3", m3.body[2], m3.body[1], vss_riser[2], m3.body[3])
    c.stack("met2", "met3", vss_riser[0], vss_bus[1], vss_riser[2], vss_bus[3])

    # vcas bypass above m3, its bottom plate merged with the vss riser
    vcas_cap = Mim(c, x=m3.x + 2 * UM, y=m3.body[3] + 4 * UM, **VCAS_BYPASS)
    c.box("met3", vss_riser[0], vss_riser[1], vss_riser[2], vcas_cap.bottom[1] + 2000)
    island = vcas_cap.top_contact("left", at=vcas_cap.top[1] + 3000)
    vcas_line = (m3.gate[0], m3.gate[3] - 1000, m3.gate[2], island[3])
    c.box("met2", *vcas_line)
    c.cuts("via", m3.gate[0] + 75, m3.gate[3] - 900, m3.gate[2] - 75, m3.gate[3] - 100)
    c.box("met2", island[0], island[1], vcas_line[2], island[3])

    # tank: m3's top bus out to c2 and cc; mix from cc's bottom plate to the right edge
    tank = m3.top_bus
    edge = vcas_cap.bottom[2] + 9 * UM
    c2 = Mim(c, x=edge, y=tank[1] - C2["unit"] // 2, **C2)
    cc = Mim(c, x=edge, y=c2.bottom[3] + 1300 + 1640, **CC)
    tank_line = (tank[0], tank[1], c2.x - 1440, tank[3])
    c.box("met2", *tank_line)
    c2.top_contact("left", at=(tank[1] + tank[3]) // 2)
    island = cc.top_contact("left")
    c.box("met2", island[0], tank[1], island[2], island[3])
    lip = cc.bottom_contact()
    mix = (lip[2], lip[1], lip[2] + 12 * UM, lip[3])
    c.box("met2", *mix)
    right_edge = mix[2]

    # vbp and vbpc bypass above cin, bottom plates bridged on met3 to the vdd trunk
    vbp_cap = Mim(c, x=10 * UM + 140, y=cin.bottom[3] + 8 * UM, **BYPASS)
    vbpc_cap = Mim(c, x=vbp_cap.bottom[2] + 6 * UM, y=vbp_cap.y, **BYPASS)
    field_y = max(vbp_cap.bottom[3], rows[-1].top_edge, cc2.bottom[3], vcas_cap.bottom[3],
                  cc.bottom[3]) + 10 * UM
    vdd_trunk = (vdd_trunk[0], vdd_trunk[1], vdd_trunk[2], field_y + 3000)
    c.box("met3", *vdd_trunk)
    for cap in (vbpc_cap, vbp_cap):
        plate = cap.bottom
        c.box("met3", plate[2], plate[1], vdd_trunk[0], plate[1] + 3000)
    island = vbp_cap.top_contact("right", at=vbp_cap.top[3] - 2000)
    run = (island[2], island[1], vbp_trunk[2], island[3])
    c.box("met2", *run)
    vbp_trunk = (vbp_trunk[0], vbp_trunk[1], vbp_trunk[2], island[3])
    c.box("met1", *vbp_trunk)
    c.cuts("via", vbp_trunk[0] + 75, island[1] + 100, vbp_trunk[2] - 75, island[3] - 100)
    island = vbpc_cap.top_contact("right", at=vbpc_cap.top[1] + 6000)
    vbpc_y = cascode.gate[3] - 1300
    vbpc_line = (island[0], vbpc_y, cascode.gate[2], vbpc_y + 1000)
    c.box("met2", *vbpc_line)
    c.box("met2", island[0], vbpc_y, island[2], island[3])
    c.cuts("via", cascode.gate[0] + 75, vbpc_y + 100, cascode.gate[2] - 75, vbpc_y + 900)

    # vdd trunk on the right, c2's bottom plate bridged to it
    vdd_right = (right_edge - 2000, c2.bottom[1], right_edge, field_y + 3000)
    c.box("met3", *vdd_right)
    c.box("met3", c2.bottom[2], c2.bottom[1], vdd_right[0], c2.bottom[1] + 3000)

    # supply decap field: damped sections, then the undamped ones
    pitch_x = 2 * DAMPED["unit"] + 1200 + 6 * UM
    per_row = max(1, (right_edge - 10 * UM) // pitch_x)
    kinds = ["damped"] * DAMPED["count"] + ["undamped"] * UNDAMPED["count"]
    row_y = field_y + 14 * UM
    vss_lines = []
    for start in range(0, len(kinds), per_row):
        vss_line = (2 * UM, row_y - 13 * UM, right_edge, row_y - 11500)
        c.box("met2", *vss_line)
        vss_lines.append(vss_line)
        for k, kind in enumerate(kinds[start:start + per_row]):
            x = 10 * UM + k * pitch_x
            spec = DAMPED if kind == "damped" else UNDAMPED
            cap = Mim(c, x=x, y=row_y, unit=spec["unit"], columns=spec["columns"], rows=spec["rows"])
            lip = cap.bottom_contact()
            if kind == "undamped":
                c.box("met2", lip[0], vss_line[1], lip[0] + 2000, lip[3])
                continue
            for r in range(2):
                res = HighPoly(c, DAMPING["width"], DAMPING["length"], x + r * 8 * UM, vss_line[3] + 500)
                low, high = res.heads
                c.box("met1", high[0], high[1], high[2], lip[3])
                c.cuts("via", high[0] + 55, lip[1] + 85, high[2] - 55, lip[3] - 85)
                c.box("met1", low[0], vss_line[1], low[2], low[3])
                c.cuts("via", low[0] + 55, vss_line[1] + 85, low[2] - 55, vss_line[3] - 85)
        plane_top = cap.top[3]
        row_y = cap.top[3] + 16 * UM
    plane = (2 * UM, field_y, right_edge, plane_top)
    c.box("met4", *plane)
    for trunk in (vdd_right, vdd_trunk):
        c.cuts("via3", trunk[0] + 100, field_y + 100, trunk[2] - 100, field_y + 2900)
    vss_left = (2 * UM, vss_bus[1], 4 * UM, vss_lines[-1][3])
    c.box("met2", *vss_left)

    # ports
    c.pin("RFIN", "met4", cin.top[0], cin.top[1], cin.top[0] + 3000, cin.top[1] + 3000)
    c.pin("VSS", "met2", *vss_left)
    c.pin("VDD", "met4", plane[0], plane[1], plane[0] + 3000, plane[1] + 3000)
    c.pin("TANK", "met2", tank_line[2] - 3000, tank_line[1], tank_line[2], tank_line[3])
    c.pin("MIX", "met2", mix[2] - 3000, mix[1], mix[2], mix[3])
    c.pin("VBP", "met1", *vbp_trunk)
    c.pin("VBPC", "met2", vbpc_line[0], vbpc_line[1], vbpc_line[0] + 3000, vbpc_line[3])
    c.pin("VCAS", "met2", *vcas_line)

    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "lna_core.gds"))
    return c


if __name__ == "__main__":
    main()
