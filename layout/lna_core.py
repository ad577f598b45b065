"""Draws lna_core into build/gds/lna_core.gds."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Canvas, HighPoly, Mim, Mos  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UM = 1000

# sizes, as in cells/lna_core.spice
M1 = dict(finger=8750, length=150, fingers=40)
LOAD = dict(finger=10000, length=500, fingers=64)
LOAD_ROWS = 4
CASCODE = dict(finger=4500, length=150, fingers=64)
M2 = dict(finger=8750, length=150, fingers=20)
M3 = dict(finger=7000, length=150, fingers=20)
RB = dict(width=690, length=1200)
CIN = dict(unit=30000, columns=5, rows=5)
CF = dict(unit=5500, columns=1, rows=1)
CL = dict(unit=4000, columns=1, rows=1)
C2 = dict(unit=27500, columns=1, rows=1)
CC = dict(unit=20000, columns=2, rows=2)
BYPASS = dict(unit=22500, columns=2, rows=2)
UNDAMPED = dict(unit=25000, columns=2, rows=2, count=3)
DAMPED = dict(unit=27500, columns=2, rows=2, count=8)
DAMPING = dict(width=5730, length=520)


def width_of(device):
    return 600 + device["fingers"] * device["length"] + (device["fingers"] - 1) * 290


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    c = Canvas(layout, cell)
    spine = 280 * UM

    # input device
    m1 = Mos(c, "n", x=spine - width_of(M1) // 2, y=20 * UM, bus=2000, dummies=True,
             gate_metal=1500, tap="below", **M1)
    m1.tie_body()

    # load cascode on d1, then the load rows
    y = m1.top_edge - 1000 + 1880
    cascode = Mos(c, "p", x=spine - width_of(CASCODE) // 2, y=y, bus=1000, tap=None, **CASCODE)
    rows = []
    bottom = cascode.top_edge + 1500
    for _ in range(LOAD_ROWS):
        row = Mos(c, "p", x=spine - width_of(LOAD) // 2, y=bottom + 1880, bus=1000, tap="below", **LOAD)
        row.tie_body()
        rows.append(row)
        bottom = row.top_edge + 1500

    # load trunks: vdd on met3 at the left, s1 on met3 at the right, vbp on met2 further left
    left = spine - width_of(LOAD) // 2
    right = spine + width_of(LOAD) // 2
    vdd_trunk = (left - 3500, rows[0].source[1], left - 1500, rows[-1].top_edge + 400)
    s1_trunk = (right + 1500, cascode.drain[1], right + 3500, rows[-1].drain[3])
    vbp_trunk = (left - 6500, rows[0].gate[1], left - 5000, rows[-1].gate[3])
    c.box("met3", *vdd_trunk)
    c.box("met3", *s1_trunk)
    c.box("met2", *vbp_trunk)
    for row in rows:
        bus = row.source
        c.box("met2", vdd_trunk[0], bus[1], bus[0], bus[3])
        c.cuts("via2", vdd_trunk[0] + 100, bus[1] + 100, vdd_trunk[2] - 100, bus[3] - 100)
        bus = row.drain
        c.box("met2", bus[2], bus[1], s1_trunk[2], bus[3])
        c.cuts("via2", s1_trunk[0] + 100, bus[1] + 100, s1_trunk[2] - 100, bus[3] - 100)
        gate = row.gate
        middle = (gate[1] + gate[3]) // 2
        c.box("met1", vbp_trunk[0], middle - 400, gate[2], middle + 400)
        c.cuts("via", vbp_trunk[0] + 100, middle - 300, vbp_trunk[2] - 100, middle + 300)
    bus = cascode.drain
    c.box("met2", bus[2], bus[1], s1_trunk[2], bus[3])
    c.cuts("via2", s1_trunk[0] + 100, bus[1] + 100, s1_trunk[2] - 100, bus[3] - 100)

    # stage two: m2 level with m1, m3 stacked on it through the shared s2 bus
    x2 = right + 8000
    m2 = Mos(c, "n", x=x2, y=m1.bottom_edge + 2380, bus=1500, tap="below", **M2)
    m2.tie_body()
    m3 = Mos(c, "n", x=x2 + 1000, y=m2.top_edge - 1500 + 2380, bus=1500, tap="above", **M3)
    m3.body_strap = m3.body

    # vss: m1 and m2 source buses, and m3's tap down the right side
    vss_bus = (2 * UM, m2.source[1], m2.source[2] + 2000, m2.source[3])
    c.box("met2", *vss_bus)
    vss_riser = (m3.source[2] + 500, m2.source[1], m3.source[2] + 2000, m3.body[3])
    c.box("met3", *vss_riser)
    c.stack("met1", "met3", m3.body[2], m3.body[1], vss_riser[2], m3.body[3])
    c.stack("met2", "met3", vss_riser[0], m2.source[1], vss_riser[2], m2.source[3])

    # d1: m1 drain and cascode buses, out to m2's gate
    d1 = cascode.source
    c.box("met2", d1[2], d1[1], m2.gate[2], d1[1] + 1000)
    riser = (m2.gate[0], m2.gate[3], m2.gate[2], d1[1] + 1000)
    c.box("met1", *riser)
    c.cuts("via", riser[0] + 25, d1[1] + 100, riser[2] - 25, d1[1] + 900)

    # g1: a met2 bus from cin's bottom plate to m1's gate, cf and rb on it
    g1 = (10 * UM, m1.gate[1] + 200, m1.gate[2], m1.gate[1] + 1200)
    c.box("met2", *g1)
    c.cuts("via", m1.gate[0] + 75, g1[1] + 100, m1.gate[2] - 75, g1[3] - 100)
    plate_y = g1[1] + 1640
    cin = Mim(c, x=10 * UM + 140, y=plate_y, **CIN)
    cin.bottom_contact()
    cf = Mim(c, x=m1.x - 9 * UM, y=plate_y, **CF)
    cf.bottom_contact()
    rb = HighPoly(c, RB["width"], RB["length"], m1.x - 3000, g1[1] - 500)
    head = rb.heads[0]
    c.cuts("via", head[0] + 55, g1[1] + 85, head[2] - 55, g1[3] - 85)

    # d1: a met2 line from cf, cl and rb to the cascode's bottom bus
    d1_line = (cf.x - 7 * UM, d1[1], d1[0] + 500, d1[1] + 1000)
    c.box("met2", *d1_line)
    island = cf.top_contact("up")
    c.box("met2", island[0], island[3], island[2], d1_line[3])
    head = rb.heads[1]
    c.box("met2", head[0], head[1], head[2], d1_line[3])
    c.cuts("via", head[0] + 55, head[1] + 85, head[2] - 55, head[3] - 85)
    cl = Mim(c, x=cf.x - 6 * UM, y=plate_y + 3 * UM, **CL)
    island = cl.top_contact("up")
    c.box("met2", island[0], island[3], island[2], d1_line[3])
    lip = cl.bottom_contact()
    drop = (lip[0], vss_bus[1], lip[0] + 600, lip[3])
    c.box("met1", *drop)
    c.cuts("via", drop[0] + 55, lip[1] + 85, drop[2] - 55, lip[3] - 85)
    c.cuts("via", drop[0] + 55, vss_bus[1] + 85, drop[2] - 55, vss_bus[3] - 85)

    # bias bypass: vbp and vbpc to vdd left of the load, bottom plates bridged to the vdd trunk on met3
    bypass_x = vdd_trunk[0] - 14 * UM - (BYPASS["unit"] * 2 + 1200)
    vbpc_cap = Mim(c, x=bypass_x, y=cascode.y - 12 * UM, **BYPASS)
    vbp_cap = Mim(c, x=bypass_x, y=vbpc_cap.bottom[3] + 4000, **BYPASS)
    for cap in (vbpc_cap, vbp_cap):
        plate = cap.bottom
        c.box("met3", plate[2], plate[1], vdd_trunk[2], plate[1] + 3000)
    trunk_top = max(vdd_trunk[3], vbp_cap.bottom[3])
    vdd_trunk = (vdd_trunk[0], min(vdd_trunk[1], vbpc_cap.bottom[1]), vdd_trunk[2], trunk_top)
    c.box("met3", *vdd_trunk)
    island = vbp_cap.top_contact("right", at=vbp_cap.top[3] - 2000)
    c.box("met2", island[2], island[1], vbp_trunk[2], island[3])
    c.box("met2", vbp_trunk[0], vbp_trunk[1], vbp_trunk[2], island[3])
    stub_y = cascode.gate[1] + 300
    island = vbpc_cap.top_contact("right", at=stub_y + 500)
    vbpc_line = (island[2], stub_y, cascode.gate[2], stub_y + 1000)
    c.box("met2", *vbpc_line)
    c.cuts("via", cascode.gate[0] + 75, stub_y + 100, cascode.gate[2] - 75, stub_y + 900)

    # vcas bypass above m3, its bottom plate on the vss riser
    vcas_cap = Mim(c, x=m3.x + 2 * UM, y=m3.body[3] + 4 * UM, **BYPASS)
    c.box("met3", vss_riser[0], vss_riser[1], vss_riser[2], vcas_cap.bottom[1] + 2000)
    island = vcas_cap.top_contact("left", at=vcas_cap.top[1] + 3000)
    vcas_line = (m3.gate[0], m3.gate[3] - 1000, m3.gate[2], island[3])
    c.box("met2", *vcas_line)
    c.cuts("via", m3.gate[0] + 75, m3.gate[3] - 900, m3.gate[2] - 75, m3.gate[3] - 100)
    c.box("met2", island[0], island[1], vcas_line[2], island[3])

    # tank: m3's drain bus out to c2 and cc
    tank = m3.drain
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

    # vdd trunk on the right, c2's bottom plate bridged to it
    right_edge = mix[2]
    field_y = max(cin.bottom[3], vbp_cap.bottom[3], cc.bottom[3], rows[-1].top_edge) + 10 * UM
    vdd_right = (right_edge - 2000, c2.bottom[1], right_edge, field_y + 3000)
    c.box("met3", *vdd_right)
    c.box("met3", c2.bottom[2], c2.bottom[1], vdd_right[0], c2.bottom[1] + 3000)
    c.box("met3", vdd_trunk[0], vdd_trunk[3], vdd_trunk[2], field_y + 3000)

    # supply decap field: damped sections, then the undamped ones
    pitch_x = 2 * DAMPED["unit"] + 1200 + 6 * UM
    per_row = max(1, (right_edge - 10 * UM) // pitch_x)
    kinds = ["damped"] * DAMPED["count"] + ["undamped"] * UNDAMPED["count"]
    row_y = field_y + 14 * UM
    vss_lines = []
    plane_top = row_y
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
    vss_riser_left = (2 * UM, vss_bus[1], 4 * UM, vss_lines[-1][3])
    c.box("met2", *vss_riser_left)

    # ports
    c.pin("RFIN", "met4", cin.top[0], cin.top[1], cin.top[0] + 3000, cin.top[1] + 3000)
    c.pin("VSS", "met2", *vss_riser_left)
    c.pin("VDD", "met4", plane[0], plane[1], plane[0] + 3000, plane[1] + 3000)
    c.pin("TANK", "met2", tank_line[2] - 3000, tank_line[1], tank_line[2], tank_line[3])
    c.pin("MIX", "met2", mix[2] - 3000, mix[1], mix[2], mix[3])
    c.pin("VBP", "met2", *vbp_trunk)
    c.pin("VBPC", "met2", vbpc_line[0], vbpc_line[1], vbpc_line[0] + 3000, vbpc_line[3])
    c.pin("VCAS", "met2", *vcas_line)

    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    layout.write(str(out / "lna_core.gds"))
    return c


if __name__ == "__main__":
    main()
