"""Saturation margin (vds - vdsat) of every device that must be saturated, at the held code and 8 codes either side."""

import re

from benches import calibrate, sim

REACH = 8

# devices that carry a set current: instance path under xtop, polarity, and the states they must be saturated in
HELD = ("held",)
CAL = ("step_high", "step_low")
ALWAYS = HELD + CAL
DEVICES = [
    ("xcore.xmp", "p", ALWAYS),
    ("xcore.xmpc", "p", ALWAYS),

    ("xgm.xsa", "p", CAL),
    ("xgm.xca", "p", CAL),
    ("xgm.xsb", "p", CAL),
    ("xgm.xcb", "p", ("step_high",)),
    ("xgm.xcr", "p", ("step_low",)),
    ("xgm.xpt", "p", CAL),
    ("xgm.xpt2", "p", CAL),
    ("xgm.xfq", "p", CAL),

    ("xdac.xma", "p", ALWAYS),
    ("xdac.xmac", "p", ALWAYS),
] + [("xdac.xm%d%s" % (bit, part), "p", ALWAYS) for bit in range(6) for part in "sc"] + [
    ("xdac.xmhs", "p", ALWAYS),
    ("xdac.xmhc", "p", ALWAYS),

    ("xbias.xmr", "n", ALWAYS),
    ("xbias.xmru", "n", ALWAYS),
    ("xbias.xmpu", "p", ALWAYS),
    ("xbias.xmpuc", "p", ALWAYS),
    ("xbias.xmi", "n", ALWAYS),
    ("xbias.xmp", "n", ALWAYS),
    ("xbias.xmps", "p", ALWAYS),
    ("xbias.xmpc", "p", ALWAYS),
    ("xbias.xmqs", "p", ALWAYS),
    ("xbias.xmcr", "p", ALWAYS),
    ("xbias.xmcn", "n", ALWAYS),
    ("xbias.xmcp", "p", ALWAYS),
    ("xbias.xmcd", "n", ALWAYS),
    ("xbias.xmaz", "p", ALWAYS),
]
STATES = {
    "held": dict(calen=0, step=0, half=1),
    "step_high": dict(calen=1, step=1, half=0),
    "step_low": dict(calen=1, step=0, half=0),
}
NODES = ["vbu", "vbuc", "idac", "vbp", "vbpc", "vcas", "vaz", "xcore.d1", "xcore.s1", "xgm.d", "xgm.r", "xgm.cg"]
LINE = re.compile(r"^margin (\S+) (\S+) (\d+) ([-+0-9.eE]+)\s*$", re.MULTILINE)


def vector(device, polarity, quantity):
    kind = "nfet" if polarity == "n" else "pfet"
    return "@m.xtop.%s.msky130_fd_pr__%s_01v8[%s]" % (device, kind, quantity)


def apply_code(variable):
    """Control lines that drive B0..B5 from a code held in an ngspice variable."""
    return (
        "  foreach index 0 1 2 3 4 5\n"
        "    let level = floor($%s / 2^$index) - 2 * floor($%s / 2^($index + 1))\n"
        "    let volts = level * $supply\n"
        "    alter vhold_b$index dc = $&volts\n"
        "  end\n" % (variable, variable))


def apply_state(state):
    levels = STATES[state]
    return "".join("  alter vhold_%s dc = %s\n" % (pin, "$supply" if level else "0")
                   for pin, level in levels.items())


def margins(state):
    lines = ["  op\n"]
    for device, polarity, states in DEVICES:
        if state not in states:
            continue
        lines.append("  let margin = abs(%s) - abs(%s)\n"
                     % (vector(device, polarity, "vds"), vector(device, polarity, "vdsat")))
        lines.append("  echo \"margin %s %s $code_now $&margin\"\n" % (device, state))
    lines.append("  echo \"nodes %s $code_now\"\n" % state)
    lines.append("  print %s\n" % " ".join("v(xtop.%s)" % node for node in NODES))
    return "".join(lines)


def deck(env):
    search = (
        "set code = 0\n"
        "foreach bit 5 4 3 2 1 0\n"
        "  let trial = $code + 2^$bit\n"
        "  set trial = $&trial\n"
        + apply_code("trial")
        + "  alter vhold_step dc = $supply\n"
        "  op\n"
        "  let double = v(xtop.xgm.d)\n"
        "  set double = $&double\n"
        "  alter vhold_step dc = 0\n"
        "  op\n"
        "  let excess = v(xtop.xgm.r) - ($double - v(xtop.xgm.d))\n"
        "  if excess < 0\n"
        "    set code = $trial\n"
        "  end\n"
        "end\n"
        "echo \"code = $code\"\n")
    sweep = (
        "foreach offset -%d 0 %d\n" % (REACH, REACH)
        + "  let now = min(63, max(0, $code + $offset))\n"
        "  set code_now = $&now\n"
        + apply_code("code_now")
        + "".join(apply_state(state) + margins(state) for state in STATES)
        + "end\n")
    return (sim.preamble(env, "saturation margins at the held code")
            + calibrate.top_instance()
            + calibrate.surroundings()
            + "rsrc rfin 0 50\n"
            + calibrate.held_inputs(0, calen=1, half=0)
            + ".control\n"
            + "set num_threads=1\n"
            + "op\n"
            + "let supply = v(bench)\n"
            + "set supply = $&supply\n"
            # the static form of the comparison, feeds on and HALF off, as the logic searches
            + search
            + sweep
            + ".endc\n.end\n")


def body(env):
    log = sim.run(env, "headroom", deck(env))
    (code,) = sim.need(sim.figures(log), "code")
    code = int(code)
    codes = [min(63, max(0, code + offset)) for offset in (-REACH, 0, REACH)]

    worst = {}
    for device, state, at, value in LINE.findall(log):
        key = (device, int(at))
        worst[key] = min(worst.get(key, float("inf")), float(value))
    missing = [device for device, _, _ in DEVICES if (device, code) not in worst]
    if missing:
        raise sim.BenchError("no margin for %s" % ", ".join(missing))

    print("vds - vdsat (mV), worst of the held state and both calibration steps")
    print("%-16s %8s %8s %8s" % ("device", *("code %d" % c for c in codes)))
    for device, _, _ in DEVICES:
        print("%-16s %8.0f %8.0f %8.0f" % (device, *(1e3 * worst[(device, c)] for c in codes)))

    lowest = min(worst.items(), key=lambda item: item[1])
    print("worst: %s at code %d" % lowest[0])
    sim.report(code=code, headroom_min_mv=1e3 * lowest[1],
               headroom_held_mv=1e3 * min(worst[(d, code)] for d, _, _ in DEVICES))


if __name__ == "__main__":
    sim.main(body)
