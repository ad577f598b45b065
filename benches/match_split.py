"""Input conductance at 2.44 GHz split into Rb's share and the capacitive feedback's, at the held code."""

import re
from pathlib import Path

from benches import calibrate, rf, sim


def core_devices(netlist):
    """Instance names of M1 and Rb in lna_core, schematic or extraction, found by their nets."""
    text = Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+lna_core\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise sim.BenchError("no lna_core subcircuit in %s" % netlist)
    m1 = rb = None
    for line in match.group(0).splitlines():
        fields = line.lower().split()
        if len(fields) < 4 or not fields[0].startswith("x"):
            continue
        if "nfet_01v8" in line and fields[1:3] == ["d1", "g1"]:
            m1 = (fields[0], fields[5])
        if "res_high_po" in line and sorted(fields[1:3]) == ["d1", "g1"]:
            rb = (fields[0], fields[4], fields[1])
    if not (m1 and rb):
        raise sim.BenchError("M1 or Rb not found between D1 and G1 in lna_core")
    return m1, rb


def deck(env, code, half):
    (m1, model), (rb, kind, first) = core_devices(env["netlist"])
    # the width-specific resistor cells wrap the kit's res_high_po as x0
    resistor = "xtop.xcore.%s%s" % (rb, ".x0" if kind != "sky130_fd_pr__res_high_po" else "")
    return (rf.held_circuit(env, "input conductance split at the held code", code, half)
            + "vrf rfsrc 0 dc 0 ac 1\n"
            + "rsrc rfsrc rfin 50\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "op\n"
            + "let gm1 = @m.xtop.xcore.%s.m%s[gm]\n" % (m1, model)
            # the head has no temperature coefficient, so its resistance is the value at the corner
            + "let rhead = @r.%s.rhead[resistance]\n" % resistor
            + "set rhead = $&rhead\n"
            + "let gm1_ms = 1000 * gm1\n"
            + "echo \"gm1_ms = $&gm1_ms\"\n"
            + "ac lin 1 %g %g\n" % (rf.CENTRE, rf.CENTRE)
            + "let vin = v(rfin)\n"
            + "let yin = (v(rfsrc) - vin) / 50 / vin\n"
            # current from G1 through Rb into D1, taken in the head, which sits on Rb's first terminal
            + "let yrb = %s(v(%s.rb) - v(xtop.xcore.%s)) / $rhead / vin\n" % ("" if first == "d1" else "-", resistor, first)
            # Rb at the corner's temperature from its ac voltage and current
            + "let rb_ohm = real((v(xtop.xcore.g1) - v(xtop.xcore.d1)) / (yrb * vin))\n"
            + "let g_ms = 1000 * real(yin)\n"
            + "let b_ms = 1000 * imag(yin)\n"
            + "let g_rb_ms = 1000 * real(yrb)\n"
            + "let b_rb_ms = 1000 * imag(yrb)\n"
            + "let stage = v(xtop.xcore.d1) / v(xtop.xcore.g1)\n"
            + "let stage_gain = mag(stage)\n"
            + "let stage_deg = 180 / pi * cph(stage)\n"
            + "print g_ms b_ms g_rb_ms b_rb_ms rb_ohm stage_gain stage_deg\n"
            + ".endc\n.end\n")


def body(env):
    code, half = calibrate.setting(env)
    log = sim.run(env, "split", deck(env, code, half))
    gm1, rb, g, b, g_rb, b_rb, gain, phase = sim.need(sim.figures(log), "gm1_ms", "rb_ohm", "g_ms", "b_ms",
                                                      "g_rb_ms", "b_rb_ms", "stage_gain", "stage_deg")
    feedback = g - g_rb
    sim.report(code=code, gm1_ms=gm1, rb_ohm=rb, g_ms=g, b_ms=b, g_rb_ms=g_rb, b_rb_ms=b_rb,
               g_feedback_ms=feedback, feedback_ratio=feedback / gm1, stage_gain=gain, stage_deg=phase)


if __name__ == "__main__":
    sim.main(body)
