"""Draws lna_core into build/gds/lna_core.gds, all sizes in nm."""

from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
UM = 1000

# sizes, as in cells/lna_core.spice
M1 = dict(finger=3500, length=150, fingers=144)
LOAD = dict(finger=10000, length=500, fingers=64)
LOAD_ROWS = 4
CASCODE = dict(finger=4500, length=150, fingers=64)
FEED = dict(finger=10000, length=500, fingers=4)
FEED_CASCODE = dict(finger=4500, length=150, fingers=1)
M2 = dict(finger=4375, length=150, fingers=32)
M2_RATIO = 32
M3 = dict(finger=3500, length=150, fingers=40)
RB = dict(width=2850, length=2400)
RG2 = dict(width=350, length=20000)
CIN = dict(unit=30000, columns=3, rows=3)
CF = dict(unit=1000, columns=1, rows=1)
CL = dict(unit=2000, columns=1, rows=1)
CC2 = dict(unit=30000, columns=2, rows=2)
CB2 = dict(unit=20000, columns=1, rows=1)
C2 = dict(unit=11250, columns=2, rows=2)
CC = dict(unit=20000, columns=2, rows=2)
BYPASS = dict(unit=22500, columns=2, rows=2)
VCAS_BYPASS = dict(unit=22500, columns=1, rows=1)
UNDAMPED = dict(unit=25000, columns=2, rows=2, count=3)
DAMPED = dict(unit=27500, columns=2, rows=2, count=8)
DAMPING = dict(width=5730, length=520)

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "res": (66, 13),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size and spacing
CUT = {
    "licon": (170, 170), "mcon": (170, 190), "via": (150, 170),
    "via2": (200, 200), "via3": (200, 200),
}
METALS = ["met1", "met2", "met3", "met4"]
# cut between a metal and the next, and the inset that covers both enclosures
VIAS = {"met1": ("via", 85), "met2": ("via2", 85), "met3": ("via3", 90)}


def snap(value, grid=5):
    return int(round(value / grid)) * grid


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

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal boxes from BOTTOM up to TOP over one area, with cuts between each pair."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for layer in levels:
            self.box(layer, x1, y1, x2, y2)
        for lower in levels[:-1]:
            cut, inset = VIAS[lower]
            self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def vias(self, lower, x1, y1, x2, y2):
        """Cuts from LOWER to the metal above it over one area."""
        cut, inset = VIAS[lower]
        self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def tap(self, kind, x1, y1, x2, y2):
        """A tap strip with li and met1 over it; returns the met1 box."""
        implant = "psdm" if kind == "p" else "nsdm"
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1 - 125, y1 - 125, x2 + 125, y2 + 125)
        self.box("li", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self.box("met1", x1 + 40, y1 + 40, x2 - 40, y2 - 40)
        self.cuts("licon", x1 + 130, y1 + 130, x2 - 130, y2 - 130, pitch=360)
        self.cuts("mcon", x1 + 130, y1 + 130, x2 - 130, y2 - 130, pitch=360)
        return (x1 + 40, y1 + 40, x2 - 40, y2 - 40)

    def ring(self, x1, y1, x2, y2, width=600):
        """A p tap ring; cuts are kept out of the corners where the sides overlap."""
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
        for k, side in enumerate(sides):
            self.box("tap", *side)
            self.box("psdm", side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)
            self.box("li", side[0] + 40, side[1] + 40, side[2] - 40, side[3] - 40)
            self.box("met1", side[0] + 40, side[1] + 40, side[2] - 40, side[3] - 40)
            inner = side if k < 2 else (side[0], y1 + width, side[2], y2 - width)
            self.cuts("licon", inner[0] + 130, inner[1] + 130, inner[2] - 130, inner[3] - 130, pitch=360)
            self.cuts("mcon", inner[0] + 130, inner[1] + 130, inner[2] - 130, inner[3] - 130, pitch=360)
        return [(s[0] + 40, s[1] + 40, s[2] - 40, s[3] - 40) for s in sides]

    def pin(self, name, layer, x1, y1, x2, y2):
        box = db.Box(int(x1), int(y1), int(x2), int(y2))
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(box)
        text = db.Text(name, db.Trans(box.center() - db.Point(0, 0)))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(text)


class Mos:
    """One row of fingers with a gate bar at each end of the fingers.

    Every diffusion strip goes up to met2 over the diffusion; the even strips reach a met3 band over
    the lower half of the row and the odd ones a band over the upper half (swapped when flipped), so
    no strip crosses a gate bar. The bars are poly with two contacts a finger, li, and met1 and met2
    1 um wide, joined at both ends of the row; the riser end also goes up to met3. With wide set,
    the strips of the lower band are drawn wide enough for two columns of contacts.
    """

    END, INNER, WIDE, GAP, BAR, METAL, REACH, JOIN = 300, 290, 630, 160, 670, 1000, 500, 1500

    def __init__(self, canvas, kind, finger, length, fingers, x, y, flip=False, riser="left",
                 dummies=False, wide=False):
        self.c, self.kind = canvas, kind
        self.finger, self.length, self.fingers = finger, length, fingers
        self.x, self.y, self.flip, self.riser_side = x, y, flip, riser
        self.wide = wide
        self.strips, self.gates = [], []
        position = x
        for j in range(fingers + 1):
            size = self.END if j in (0, fingers) else self.INNER
            if wide and self.lower(j):
                size = self.WIDE
            self.strips.append((position, position + size))
            position += size
            if j < fingers:
                self.gates.append(position)
                position += length
        self.width = position - x
        self.right = x + self.width
        self.top = y + finger
        self.low_edge = y - 310 - self.METAL
        self.high_edge = self.top + 310 + self.METAL
        self.left_join = (x - self.REACH - self.JOIN, self.low_edge, x - self.REACH, self.high_edge)
        self.right_join = (self.right + self.REACH, self.low_edge,
                           self.right + self.REACH + self.JOIN, self.high_edge)
        self.draw_gates()
        self.draw_strips()
        if dummies:
            self.draw_dummies()

    def lower(self, j):
        return (j % 2 == 0) != self.flip

    def gate_x(self, i):
        return self.gates[i]

    def strip_x(self, j):
        return (self.strips[j][0] + self.strips[j][1]) // 2

    def draw_gates(self):
        c, y, top = self.c, self.y, self.top
        centres = [self.gate_x(i) + self.length // 2 for i in range(self.fingers)]
        bar_x1, bar_x2 = centres[0] - 165, centres[-1] + 165
        bars = ((y - self.GAP - self.BAR, y - self.GAP), (top + self.GAP, top + self.GAP + self.BAR))
        for i in range(self.fingers):
            gx = self.gate_x(i)
            c.box("poly", gx, bars[0][0], gx + self.length, bars[1][1])
        for low, high in bars:
            c.box("poly", bar_x1, low, bar_x2, high)
            c.box("npc", bar_x1 - 20, low - 20, bar_x2 + 20, high + 20)
            c.box("li", bar_x1 - 10, low + 80, bar_x2 + 10, high - 80)
            mid = (low + high) // 2
            for cx in centres:
                c.box("licon", cx - 85, low + 80, cx + 85, low + 250)
                c.box("licon", cx - 85, high - 250, cx + 85, high - 80)
                c.box("mcon", cx - 85, mid - 85, cx + 85, mid + 85)
        x1, x2 = self.left_join[2], self.right_join[0]
        self.bars = [(x1, self.low_edge, x2, y - 310), (x1, top + 310, x2, self.high_edge)]
        for bar in self.bars:
            c.stack("met1", "met2", *bar)
        for side, join in (("left", self.left_join), ("right", self.right_join)):
            c.stack("met1", "met3" if side == self.riser_side else "met2", *join)
        self.gate = self.left_join if self.riser_side == "left" else self.right_join

    def draw_strips(self):
        c, y, w = self.c, self.y, self.finger
        c.box("diff", self.x, y, self.right, self.top)
        implant = "nsdm" if self.kind == "n" else "psdm"
        c.box(implant, self.x - 125, y - 125, self.right + 125, self.top + 125)
        count = max(1, (w - 80 - 170) // 340 + 1)
        span = (count - 1) * 340 + 170
        y0 = snap(y + (w - span) / 2)
        low = max(min(y0 - 60, snap(y + w / 2) - 160), y - 15)
        high = min(max(y0 + span + 60, snap(y + w / 2) + 160), self.top + 15)
        mid = snap(y + w / 2)
        margin = 80 if self.wide else 30
        self.low_band = (self.x - margin, low, self.right + margin, mid - 260)
        self.high_band = (self.x - margin, mid + 260, self.right + margin, high)
        for band in (self.low_band, self.high_band):
            c.box("met3", *band)
        for j in range(self.fingers + 1):
            cx = self.strip_x(j)
            band = self.low_band if self.lower(j) else self.high_band
            # half-widths of li, licon, mcon, met1, met2, via and via2; wide strips take two columns of cuts
            li, licon, mcon, met1, met2, via, via2 = (
                (265, 255, 265, 300, 345, 235, 300) if self.wide and self.lower(j)
                else (85, 85, 85, 130, 140, 75, 100))
            c.box("li", cx - li, y0 - 80, cx + li, y0 + span + 80)
            c.cuts("licon", cx - licon, y0, cx + licon, y0 + span)
            c.cuts("mcon", cx - mcon, y0, cx + mcon, y0 + span)
            c.box("met1", cx - met1, low, cx + met1, high)
            c.box("met2", cx - met2, band[1], cx + met2, band[3])
            c.cuts("via", cx - via, band[1] + 85, cx + via, band[3] - 85)
            c.cuts("via2", cx - via2, band[1] + 85, cx + via2, band[3] - 85)

    def draw_dummies(self):
        """Poly dummies beside the end strips, tied to a pad that li takes to the tap ring."""
        c, low = self.c, self.y - self.GAP - self.BAR
        self.dummy_ties = []
        for edge, sign in ((self.x - 75, -1), (self.right + 75, 1)):
            inner, outer = edge, edge + sign * self.length
            c.box("poly", inner, low, outer, self.top + 130)
            pad = (inner, low, inner + sign * 450, low + 450)
            c.box("poly", *pad)
            centre = (pad[0] + pad[2]) // 2
            contact = (centre - 85, low + 140, centre + 85, low + 310)
            c.box("licon", *contact)
            c.box("npc", contact[0] - 100, contact[1] - 100, contact[2] + 100, contact[3] + 100)
            c.box("li", contact[0] - 80, contact[1], contact[2] + 80, contact[3])
            self.dummy_ties.append((centre, contact[1], contact[3]))

    def body(self, x1, x2, side, gap=700):
        """A tap strip across X1..X2 below or above the gate bars; returns its met1."""
        kind = "p" if self.kind == "n" else "n"
        if side == "below":
            return self.c.tap(kind, x1, self.low_edge - gap - 600, x2, self.low_edge - gap)
        return self.c.tap(kind, x1, self.high_edge + gap, x2, self.high_edge + gap + 600)


class Mim:
    """cap_mim_m3_1 as an array of square units on one met3 bottom plate, top plates joined on met4."""

    GAP = 1200

    def __init__(self, canvas, unit, columns, rows, x, y):
        self.c, self.unit = canvas, unit
        pitch = unit + self.GAP
        self.width = columns * pitch - self.GAP
        self.height = rows * pitch - self.GAP
        self.plate = (x - 140, y - 140, x + self.width + 140, y + self.height + 140)
        self.top = (x, y, x + self.width, y + self.height)
        canvas.box("met3", *self.plate)
        canvas.box("met4", *self.top)
        for i in range(columns):
            for j in range(rows):
                ux, uy = x + i * pitch, y + j * pitch
                canvas.box("capm", ux, uy, ux + unit, uy + unit)
                canvas.cuts("via3", ux + 200, uy + 200, ux + unit - 200, uy + unit - 200, pitch=1600)


class HighPoly:
    """res_high_po, a vertical strip with slot contacts at both heads; heads returned on met1."""

    SLOT = 2000

    def __init__(self, canvas, width, length, x, y):
        c = canvas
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


def width_of(device):
    return 2 * Mos.END + device["fingers"] * device["length"] + (device["fingers"] - 1) * Mos.INNER


def mim_size(spec):
    return spec["columns"] * (spec["unit"] + Mim.GAP) - Mim.GAP


# decap ring, in a section's own frame: the outer edge at y = 0 and the core towards -y, with the
# vss strap along the edge, the damping resistors' heads in it, the capacitor, then the vdd strap
RING_VSS = 6000
RING_VDD = 6000
RES_Y = -RING_VSS - 2800
CAP_TOP = RES_Y - 1200
RING_DEPTH = -(CAP_TOP - mim_size(DAMPED) - 1000 - RING_VDD)
SECTION = mim_size(DAMPED) + 280 + 2000


def decap_cell(layout, spec, damped):
    """One supply decap section; the ring's straps are drawn in the top cell."""
    cell = layout.create_cell("decap_damped" if damped else "decap")
    c = Canvas(layout, cell)
    size = mim_size(spec)
    cap = Mim(c, x=0, y=CAP_TOP - size, **{k: spec[k] for k in ("unit", "columns", "rows")})
    c.box("met4", 0, -RING_DEPTH + RING_VDD // 2, size, cap.top[1])
    if not damped:
        c.box("met3", cap.plate[0], cap.plate[3], cap.plate[2], -RING_VSS // 2)
        return cell
    c.box("met3", cap.plate[0], cap.plate[3], cap.plate[2], RES_Y + 2300)
    for k in range(2):
        res = HighPoly(c, DAMPING["width"], DAMPING["length"], 4000 + k * 12000 + (size - mim_size(DAMPED)) // 2,
                       RES_Y)
        low, high = res.heads
        c.stack("met1", "met3", *low)
        c.stack("met1", "met3", *high)
    return cell


def strap(c, box, *taps):
    """A met2 and met3 strap with its taps stacked up onto it from met1."""
    top = max([box[3]] + [tap[3] for tap in taps])
    c.box("met2", box[0], box[1], box[2], top if taps else box[3])
    c.box("met3", box[0], box[1], box[2], top if taps else box[3])
    c.vias("met2", box[0], box[1], box[2], min([box[3]] + [tap[1] for tap in taps]) - 60)
    for tap in taps:
        c.stack("met1", "met3", *tap)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    c = Canvas(layout, cell)

    # input side: cin on the west edge of the core, the pocket for cf and rb, then m1
    x0 = RING_DEPTH + 3000
    strap_top = 6000
    cin = Mim(c, x=x0 + 140, y=strap_top + 2000, **CIN)
    plate = cin.plate[2]
    cf_x = plate + 1500
    rb_x = cf_x + mim_size(CF) + 1500
    dl = rb_x + RB["width"] + 2200 + 3300 + 800
    y0 = strap_top + 2610

    # m1 with dummies and a tap ring
    m1 = Mos(c, "n", x=dl, y=y0, dummies=True, riser="left", **M1)
    dr = m1.right
    ring = (dl - 3300, y0 - 2610, dr + 3300, m1.high_edge + 1300)
    south, north, west, east = c.ring(*ring)
    for centre, low, high in m1.dummy_ties:
        side = west[0] if centre < dl else east[2]
        c.box("li", side, low, centre, high)

    # m1's return: the lower band widened over the bar and the ring into its own vss strap
    c.box("met3", dl - 30, ring[1], dr + 30, m1.low_band[3])
    vss1 = (x0 + 6000, 0, ring[2], south[3])
    strap(c, vss1, south)

    # g1: cin's plate to m1's riser, one met3 sheet over the ring
    g1 = (plate - 200, m1.low_edge, m1.left_join[2], m1.high_edge)
    c.box("met3", *g1)

    # load cascode over m1, d1 on its lower band
    yc = y0 + 11000
    casc_x = snap((dl + dr) / 2 - width_of(CASCODE) / 2)
    cascode = Mos(c, "p", x=casc_x, y=yc, flip=True, riser="left", **CASCODE)

    # d1: m1's upper band and the cascode's lower band on one met4 sheet, an arm west to rb and cf
    d1_top = y0 + 9000
    c.vias("met3", *m1.high_band)
    c.vias("met3", *cascode.low_band)
    c.box("met4", dl - 30, m1.high_band[1], dr + 30, d1_top)
    c.box("met4", casc_x - 30, m1.high_band[1], cascode.right + 30, cascode.low_band[3])
    rb = HighPoly(c, RB["width"], RB["length"], rb_x, y0 + 2500)
    rb_low, rb_high = rb.heads
    c.stack("met1", "met3", *rb_low)
    c.stack("met1", "met4", *rb_high)
    arm = (cf_x + mim_size(CF) + 500, min(rb_high[1], d1_top - 2000), dl, max(rb_high[3], d1_top))
    c.box("met4", *arm)
    cf = Mim(c, x=cf_x, y=g1[3] + 1500, **CF)
    c.box("met3", cf.plate[2], min(cf.plate[1], arm[1]), rb_high[0], max(cf.plate[3], arm[3]))
    c.vias("met3", arm[0], arm[1], rb_high[0] - 300, arm[3])
    g1_tab = (cf_x, g1[3] - 1800, cf_x + min(2500, mim_size(CF)), cf.top[1])
    c.box("met4", *g1_tab)
    c.vias("met3", g1_tab[0], g1_tab[1], g1_tab[2], g1[3])

    # cl under the d1 sheet, its plate down to the ring's north side
    cl = Mim(c, x=dr - 4000, y=north[3] + 500, **CL)
    c.box("met3", cl.plate[0], north[1], cl.plate[2], cl.plate[1])
    c.stack("met1", "met3", cl.plate[0], north[1], cl.plate[2], north[3])

    # load rows: s1 on the odd strips, vdd on the even ones, n taps under the vdd sheets
    row_x = snap((dl + dr) / 2 - width_of(LOAD) / 2)
    feed_x = row_x + width_of(LOAD) + 4600
    feed_right = feed_x + width_of(FEED)
    casc_tap = c.tap("n", row_x, cascode.high_edge + 700, feed_right, cascode.high_edge + 1300)
    rows, taps = [], [casc_tap]
    y = casc_tap[3] + 740 + 1310
    for k in range(LOAD_ROWS):
        row = Mos(c, "p", x=row_x, y=y, flip=k % 2 == 0, riser="left", **LOAD)
        rows.append(row)
        if k % 2 == 0:
            right = feed_right if k == 0 else row.right
            taps.append(c.tap("n", row_x, row.high_edge + 700, right, row.high_edge + 1300))
            y = row.high_edge + 2000 + 1310
        else:
            y = row.high_edge + 800 + 1310
    row_right = rows[0].right

    # stage-two feed: a load unit over a cascode unit, right of the rows, gates from their right ends
    feed_cascode = Mos(c, "p", x=feed_x, y=yc, riser=None, **FEED_CASCODE)
    feed = Mos(c, "p", x=feed_x, y=rows[0].y, flip=True, riser=None, **FEED)
    c.box("met3", feed_x - 30, feed_cascode.high_band[1], feed.right + 30, feed.low_band[3])
    c.stack("met1", "met2", rows[0].right_join[2], rows[0].bars[0][1], feed.left_join[0], rows[0].bars[0][3])
    c.stack("met1", "met2", cascode.right_join[2], cascode.bars[1][1], feed_cascode.left_join[0],
            cascode.bars[1][3])
    nwell = (row_x - 3000, cascode.low_edge - 500, feed.right_join[2] + 1000, rows[-1].high_edge + 1000)
    c.box("nwell", *nwell)

    # s1 and vdd sheets between rows; the s1 sheets meet on a met4 stripe
    stripe_x = (row_right - 12000, row_right - 2000)
    s1_sheets = [(casc_x - 30, cascode.high_band[1], cascode.right + 30, rows[0].low_band[3]),
                 (stripe_x[0] - 500, cascode.high_edge + 400, stripe_x[1] + 500, rows[0].low_band[3])]
    vdd_sheets = []
    for k in range(LOAD_ROWS - 1):
        sheet = (row_x - 30, rows[k].high_band[1], row_right + 30, rows[k + 1].low_band[3])
        (vdd_sheets if k % 2 == 0 else s1_sheets).append(sheet)
    s1_sheets.append(rows[-1].high_band)
    vdd_sheets[0] = (row_x - 30, vdd_sheets[0][1], feed.right + 30, vdd_sheets[0][3])
    for sheet in s1_sheets + vdd_sheets:
        c.box("met3", *sheet)
    stripe = (stripe_x[0], s1_sheets[1][1], stripe_x[1], s1_sheets[-1][3])
    c.box("met4", *stripe)
    for sheet in s1_sheets[1:]:
        c.vias("met3", stripe[0], max(sheet[1], stripe[1]), stripe[2], sheet[3])
    for tap in taps[1:]:
        c.vias("met1", *tap)
        c.box("met2", *tap)
        c.vias("met2", *tap)

    # vdd stripes: the vdd sheets and the cascodes' tap up to the ring on met4
    vdd_x = [(row_x + 2000, row_x + 10000), (row_x + 12000, row_x + 20000)]
    c.stack("met1", "met3", vdd_x[0][0], casc_tap[1], vdd_x[0][1], casc_tap[3])

    # vbp and vbpc columns west of the rows
    vbp = (rows[0].gate[0], rows[0].gate[1], rows[0].gate[2], rows[-1].high_edge + 3000)
    c.box("met3", *vbp)
    vbpc = (row_x - 4500, cascode.gate[3] - 1000, row_x - 3000, rows[-1].high_edge + 1000)
    c.box("met3", vbpc[0], vbpc[1], cascode.gate[0], cascode.gate[3])
    c.box("met3", *vbpc)

    # cc2 right of m1, its top plate on the d1 sheet
    cc2 = Mim(c, x=max(ring[2], feed.right_join[2] + 1000) + 3000, y=strap_top + 2000, **CC2)
    c.box("met4", dr, m1.high_band[1], cc2.top[0] + 100, d1_top)

    # m2 right of cc2, gate riser on cc2's plate, its own tap and vss strap
    x2 = cc2.plate[2] + 3000 + Mos.REACH + Mos.JOIN
    m2 = Mos(c, "n", x=x2, y=y0, riser="left", wide=True, **M2)
    c.box("met3", cc2.plate[2] - 200, m2.low_edge, m2.left_join[2], m2.high_edge)
    m2_tap = m2.body(m2.left_join[0], m2.right_join[2], "below")
    c.box("met3", m2.x - 30, m2_tap[1], m2.right + 30, m2.low_band[3])

    # vss column right of m2, from the tap between m2 and m3 down to the strap
    column = (m2.right_join[2] + 700, 0, m2.right_join[2] + 3200, 0)
    gap_tap = c.tap("p", m2.x, m2.high_edge + 700, column[2], m2.high_edge + 1300)
    column = (column[0], strap_top, column[2], gap_tap[3])
    c.stack("met1", "met3", column[0], gap_tap[1], column[2], gap_tap[3])
    c.box("met3", *column)

    # rg2 right of the column, fed from m2's right join on met1 under the column
    rg2 = HighPoly(c, RG2["width"], RG2["length"], column[2] + 1500, m2.low_edge)
    rg2_low, rg2_high = rg2.heads
    c.box("met1", m2.right_join[2], m2.bars[0][1], rg2_low[2], m2.bars[0][3])
    c.stack("met1", "met3", *rg2_high)

    # stage-two bias diode right of rg2, fingers as m2's; vb2 from its upper band to rg2's head
    if M2["fingers"] % M2_RATIO:
        raise SystemExit("lna_core: m2's %d fingers do not make a 1:%d diode" % (M2["fingers"], M2_RATIO))
    diode_spec = dict(M2, fingers=M2["fingers"] // M2_RATIO)
    diode = Mos(c, "n", x=rg2.extent[2] + 1500 + Mos.REACH + Mos.JOIN, y=y0, riser="left", **diode_spec)
    diode_tap = diode.body(diode.left_join[0], diode.right_join[2], "below")
    c.box("met3", diode.x - 30, diode_tap[1], diode.right + 30, diode.low_band[3])
    vb2 = (rg2_high[0] - 1000, diode.high_band[1], rg2_high[2] + 200, rg2_high[3])
    c.box("met3", *vb2)
    c.box("met3", vb2[0], diode.high_band[1], diode.right + 30, diode.high_band[3])

    # m3 over m2, s2 shared across the tap
    m3_x = snap(m2.x + (m2.width - width_of(M3)) / 2)
    m3 = Mos(c, "n", x=m3_x, y=gap_tap[3] + 740 + 1310, riser="left", **M3)
    c.box("met3", m2.x - 30, m2.high_band[1], m2.right + 30, m3.low_edge - 500)
    c.box("met3", max(m2.x, m3_x) - 30, m2.high_band[1], min(m2.right, m3.right) + 30, m3.low_band[3])

    # cb2 right of the diode, its plate on the strap
    cb2 = Mim(c, x=diode.right_join[2] + 3000, y=strap_top + 2000, **CB2)
    vss2 = (m2.left_join[0], 0, cb2.plate[2], strap_top)
    strap(c, vss2, m2_tap, diode_tap)
    c.box("met3", cb2.plate[0], strap_top, cb2.plate[2], cb2.plate[1])
    cb2_tab = (vb2[0], vb2[3] - 3000, cb2.top[0] + 2000, vb2[3])
    c.box("met4", *cb2_tab)
    c.box("met4", cb2.top[0], cb2_tab[1], cb2.top[0] + 2000, cb2.top[3])
    c.vias("met3", vb2[0], cb2_tab[1], vb2[2], cb2_tab[3])

    # tank: m3's upper band up to a met4 band that runs east over cb2 to c2 and cc
    c.vias("met3", *m3.high_band)
    tank = (m3_x - 30, vb2[3] + 1500, 0, vb2[3] + 6500)
    c.box("met4", m3_x - 30, m3.high_band[1], m3.right + 30, tank[3])
    c2 = Mim(c, x=cb2.plate[2] + 2000 + 140, y=strap_top + 2000, **C2)
    cc = Mim(c, x=c2.plate[2] + 2000 + 140, y=strap_top + 2000, **CC)
    tank = (tank[0], tank[1], cc.top[2], tank[3])
    c.box("met4", *tank)
    for cap in (c2, cc):
        c.box("met4", cap.top[0], cap.top[3], cap.top[2], tank[3])
        c.stack("met2", "met3", cap.plate[0], 0, cap.plate[2], cap.plate[1])

    # the inductor's loop: TANK on met4 straight down from c2's top plate, beside the tank's vdd pin
    # on c2's bottom plate, so the tank current stays off the band
    split = snap((c2.top[0] + c2.top[2]) / 2)
    tank_pin = (c2.top[0], 0, split - 500, c2.top[1])
    c.box("met4", *tank_pin)

    # vcas bypass over m3, its plate on the vss column, its top plate down to m3's riser
    column = (column[0], column[1], column[2], tank[3] + 4500)
    c.box("met3", *column)
    ccas_size = mim_size(VCAS_BYPASS)
    ccas = Mim(c, x=column[2] - 140 - ccas_size, y=column[3] + 140, **VCAS_BYPASS)
    vcas = (m3.gate[0], m3.gate[3], m3.gate[2], ccas.plate[1] - 1300)
    c.box("met3", *vcas)
    c.box("met4", vcas[0], vcas[3] - 1500, ccas.top[0] + 100, vcas[3])
    c.box("met4", ccas.top[0], vcas[3] - 1500, ccas.top[0] + 2000, ccas.top[1])
    c.vias("met3", vcas[0], vcas[3] - 1500, vcas[2], vcas[3])

    # vb2 from the feed cascode: met2 up past the feed, over cc2 and down to rg2's head
    feed_vb2 = feed_cascode.low_band
    bend = max(feed_cascode.right_join[2], feed.right_join[2]) + 600
    c.box("met3", feed_vb2[0], feed_vb2[1], bend + 800, feed_vb2[3])
    route_y = max(cc2.plate[3], ccas.plate[3]) + 2000
    c.vias("met2", bend, feed_vb2[1], bend + 800, feed_vb2[3])
    c.box("met2", bend, feed_vb2[1], bend + 800, route_y + 800)
    c.box("met2", bend, route_y, vb2[0] + 800, route_y + 800)
    c.box("met2", vb2[0], vb2[3] - 1500, vb2[0] + 800, route_y + 800)
    c.vias("met2", vb2[0], vb2[3] - 1500, vb2[0] + 800, vb2[3])

    # bias bypass above the core: vbpc's west of the vdd stripes, vbp's east of them
    core_top = max(cin.plate[3], nwell[3], route_y + 800) + 2500
    bypass = mim_size(BYPASS)
    cbpc = Mim(c, x=vbp[0] - 1500 - 140 - bypass, y=core_top, **BYPASS)
    cbp = Mim(c, x=vdd_x[1][1] + 1500 + 140, y=core_top, **BYPASS)
    c.box("met3", vbpc[0], vbpc[1], vbpc[2], core_top - 1500)
    c.box("met4", vbpc[0], core_top - 3000, vbpc[2] + 1000, cbpc.top[1])
    c.vias("met3", vbpc[0], core_top - 3000, vbpc[2], core_top - 1500)
    c.box("met3", vbp[0], vbp[1], vbp[2], core_top - 1500)
    c.box("met3", vbp[0], core_top - 3000, cbp.top[0] + 2000, core_top - 1500)
    c.box("met4", cbp.top[0], core_top - 3000, cbp.top[0] + 2000, cbp.top[1])
    c.vias("met3", cbp.top[0], core_top - 3000, cbp.top[0] + 2000, core_top - 1500)

    # decap ring: vss outside on met3, vdd inside on met4, sections between them
    width = cc.plate[2] + 3000 + RING_DEPTH
    height = cbp.plate[3] + 2500 + RING_DEPTH
    inner = height - RING_DEPTH
    for cap in (cbp, cbpc):
        c.box("met3", cap.plate[0], cap.plate[3], cap.plate[2], inner + 3000)
        c.vias("met3", cap.plate[0], inner, cap.plate[2], inner + 3000)
    for x1, x2 in vdd_x:
        c.box("met4", x1, casc_tap[1] if x1 == vdd_x[0][0] else vdd_sheets[0][1], x2, inner)
    c.vias("met3", vdd_x[0][0], casc_tap[1], vdd_x[0][1], casc_tap[3])
    for sheet in vdd_sheets:
        for x1, x2 in vdd_x:
            c.vias("met3", x1, sheet[1], x2, sheet[3])
    # each leg of the ring is a supply piece of its own, so that its sections return through the
    # pins at its foot; the top row returns through the west leg's vss and the load's vdd
    c.box("met3", 0, 0, RING_VSS, height)
    c.box("met3", width - RING_VSS, 0, width, height)
    c.box("met3", 0, height - RING_VSS, width - RING_VSS - 1500, height)
    c.box("met4", RING_DEPTH - RING_VDD, 0, RING_DEPTH, inner - 1500)
    c.box("met4", width - RING_DEPTH, 0, width - RING_DEPTH + RING_VDD, inner - 1500)
    c.box("met4", RING_VSS + 1500, inner, width - RING_VSS - 1500, inner + RING_VDD)
    sections = [decap_cell(layout, DAMPED, True), decap_cell(layout, UNDAMPED, False)]
    # the undamped sections take the slots nearest the supply pins at the foot of each leg
    kinds = [1] * UNDAMPED["count"] + [0] * DAMPED["count"]
    slots = []
    for k in range((inner - 6000) // SECTION):
        y = 4000 + k * SECTION
        slots.append(db.Trans(1, False, 0, y))
        slots.append(db.Trans(3, False, width, y + mim_size(DAMPED)))
    for k in range((width - 2 * RING_VSS - 4000) // SECTION):
        slots.append(db.Trans(0, False, RING_VSS + 2140 + k * SECTION, height))
    if len(slots) < len(kinds):
        raise SystemExit("lna_core: %d decap slots for %d sections" % (len(slots), len(kinds)))
    for kind, trans in zip(kinds, slots):
        cell.insert(db.CellInstArray(sections[kind].cell_index(), trans))
    cell.flatten(-1, True)

    # ports; the first label of a net is its port in the resistance extraction, so m1's comes first
    load_pin = (vdd_x[0][0], inner, vdd_x[1][1], height)
    c.box("met4", *load_pin)
    pins = [
        ("m1", "VSS", "met3", (dl, 0, dr, 3000), (dl, 0, dr, south[3])),
        ("rf_ground", "VSS", "met3", (vss1[0], 0, vss1[0] + 3000, 3000), (vss1[0], 0, vss1[0] + 3000, strap_top)),
        ("m2", "VSS", "met3", (m2.x, 0, m2.right, 3000), (m2.x, 0, m2.right, m2_tap[3])),
        ("ring_west", "VSS", "met3", (0, 0, RING_VSS, 3000), (0, 0, RING_VSS, 3000)),
        ("ring_east", "VSS", "met3", (width - RING_VSS, 0, width, 3000), (width - RING_VSS, 0, width, 3000)),
        ("load", "VDD", "met4", (load_pin[0], height - 3000, load_pin[2], height), load_pin),
        ("ring_west", "VDD", "met4", (RING_DEPTH - RING_VDD, 0, RING_DEPTH, 3000),
         (RING_DEPTH - RING_VDD, 0, RING_DEPTH, 3000)),
        ("ring_east", "VDD", "met4", (width - RING_DEPTH, 0, width - RING_DEPTH + RING_VDD, 3000),
         (width - RING_DEPTH, 0, width - RING_DEPTH + RING_VDD, 3000)),
        ("tank", "VDD", "met3", (split + 500, 0, c2.plate[2], 3000), (c2.plate[0], 0, c2.plate[2], c2.plate[1])),
        ("g1", "g1", None, None, g1),
        ("g2", "g2", None, None, (cc2.plate[2] - 200, m2.low_edge, m2.left_join[2], m2.high_edge)),
    ]
    for piece, net, layer, box, _ in pins:
        if layer:
            c.pin(net, layer, *box)
    c.pin("RFIN", "met4", x0 + 140, 0, x0 + 4140, cin.top[1] + 1000)
    c.pin("TANK", "met4", tank_pin[0], 0, tank_pin[2], 3000)
    c.pin("MIX", "met3", cc.plate[0], 0, cc.plate[2], 3000)
    c.pin("VBP", "met3", vbp[0], core_top - 3000, vbp[2], core_top - 1500)
    c.pin("VBPC", "met3", vbpc[0], core_top - 3000, vbpc[2], core_top - 1500)
    c.pin("VCAS", "met3", vcas[0], vcas[1], vcas[2], vcas[1] + 3000)

    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "lna_core.gds"))

    # pieces for the path resistances: the metal under each supply pin, each pin's own box (NAME_pin),
    # and the gate sheets
    with open(out / "lna_core.pieces", "w") as pieces:
        pieces.write("# generated by layout/lna_core.py: piece net x1 y1 x2 y2, in um\n")
        for piece, net, layer, pin, box in pins:
            pieces.write("%s %s %s\n" % (piece, net, " ".join("%.3f" % (v / UM) for v in box)))
            if layer:
                pieces.write("%s_pin %s %s\n" % (piece, net, " ".join("%.3f" % (v / UM) for v in pin)))


if __name__ == "__main__":
    main()
