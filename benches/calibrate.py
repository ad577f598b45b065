"""Start-up calibration transient with the real logic, and the held-code deck."""

import sys
from dataclasses import dataclass

from benches import sim

PERIOD = 62.5e-9
CLOCK_START = 10e-9
RESET_RELEASE = 100e-9
ENABLE = 150e-9
CYCLES_ALLOWED = 80
MIDSCALE = 32
PINS = "B0 B1 B2 B3 B4 B5 HALF CALEN STEP AZ STROBE CMP"


@dataclass
class Calibration:
    code: int
    done_cycles: int
    done_time: float
    values: dict


def logic_subcircuit():
    text = (sim.ROOT / "benches" / "cal_logic.spice").read_text()
    return text.replace("$ROOT", str(sim.ROOT))


def top_instance():
    """The macro comes first in every deck, so that a sample draws the same mismatch in each."""
    return "xtop vdd 0 rfin tank mix iref b0 b1 b2 b3 b4 b5 half calen step az strobe cmp bowcap\n"


def surroundings(supply="vsup ext 0 {vdd}\n"):
    """Package, reference current, tank and mixer; bench cells run from their own supply."""
    return (
        supply
        + "xpkg ext vdd package_supply\n"
        + "vbench bench 0 {vdd}\n"
        + "iref bench iref 10u\n"
        + "rref bench iref 10meg\n"
        + "xtank vdd tank tank_ind\n"
        + "xmix mix vdd vdd ifi ifq 0 mixer_load\n")


def held_inputs(code, calen=0, step=0, az=0, strobe=0, half=1):
    """Static levels at the top's digital pins; the top's own kit buffers follow."""
    levels = [(code >> bit) & 1 for bit in range(6)] + [half, calen, step, az, strobe]
    names = PINS.split()[:-1]
    return "".join("vhold_%s %s 0 %s\n" % (name.lower(), name.lower(), "{vdd}" if level else "0")
                   for name, level in zip(names, levels))


def clocked_logic(enable_at=ENABLE, release_at=RESET_RELEASE):
    """16 MHz clock through a kit buffer with real edges, rst_n, EN and the logic."""
    half_period = PERIOD / 2
    return (
        "vclk clkraw 0 pulse(0 {vdd} %g 200p 200p %g %g)\n" % (CLOCK_START, half_period - 200e-12, PERIOD)
        + "xclkbuf clkraw 0 0 bench bench clk sky130_fd_sc_hd__buf_2\n"
        + "vrst rstraw 0 pwl(0 0 %g 0 %g {vdd})\n" % (release_at, release_at + 1e-9)
        + "xrstbuf rstraw 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2\n"
        + "ven enraw 0 pwl(0 0 %g 0 %g {vdd})\n" % (enable_at, enable_at + 1e-9)
        + "xenbuf enraw 0 0 bench bench en sky130_fd_sc_hd__buf_2\n"
        + "xlogic vdd 0 clk rst_n en cmp b0 b1 b2 b3 b4 b5 half calen step az strobe done cal_logic\n"
        + logic_subcircuit())


def done_cycles(enable_time, done_time):
    """Clock periods from the first edge that sees EN high to the edge that raises done."""
    first_edge = CLOCK_START
    while first_edge < enable_time:
        first_edge += PERIOD
    return int(round((done_time - first_edge) / PERIOD))


STOP = ENABLE + (CYCLES_ALLOWED + 2) * PERIOD


def calibration_deck(env, title="calibration transient", extra="", save="", halt=True):
    stop = STOP
    bits = " ".join("v(b%d)" % bit for bit in range(6))
    return (
        sim.preamble(env, title)
        # the configuration's 1e-4 gave the same codes in 1.6 times the cpu time
        # (doc/notes/calibration-transient-tolerance.md)
        + ".options reltol=1e-3\n"
        + top_instance()
        + surroundings()
        + "vrf rfsrc 0 0\n"
        + "rsrc rfsrc rfin 50\n"
        + clocked_logic()
        + ".control\n"
        + "set num_threads=1\n"
        + "save v(en) v(done) v(half) %s %s\n" % (bits, save)
        # the run halts once HALF is fully high, which the logic raises with done, so the
        # 80-cycle allowance is only simulated when the search overruns
        + ("stop when v(half) > %g\n" % (0.95 * env["vdd"]) if halt else "")
        + "tran 1n %g\n" % stop
        + "let t_halt = time[length(time) - 2]\n"
        + "meas tran t_en when v(en)=%g rise=1\n" % (env["vdd"] / 2)
        + "meas tran t_done when v(done)=%g rise=1\n" % (env["vdd"] / 2)
        + "".join("meas tran level_b%d find v(b%d) at=$&t_halt\n" % (bit, bit) for bit in range(6))
        + "meas tran level_half find v(half) at=$&t_halt\n"
        + extra
        + ".endc\n.end\n")


def calibrate(env, extra="", save="", halt=True):
    """Run the calibration with the real logic and return the held code."""
    deck = calibration_deck(env, extra=extra, save=save, halt=halt)
    log = sim.run(env, "calibration", deck, allow=("doAnalyses: ",) if halt else ())
    halted_only(log)
    return parse(env, log)


def halted_only(log):
    """ngspice reports the halt at HALF as an analysis that did not converge; accept only that one."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        if line.startswith("doAnalyses:") and (index == 0 or "condition met: stop" not in lines[index - 1]):
            raise sim.BenchError("calibration: %s" % line)


def parse(env, log):
    values = sim.figures(log)
    if "t_done" not in values:
        raise sim.BenchError("done never rose within %d cycles" % CYCLES_ALLOWED)
    t_en, t_done = sim.need(values, "t_en", "t_done")
    supply = env["vdd"]
    levels = sim.need(values, *["level_b%d" % bit for bit in range(6)])
    code = sum(1 << bit for bit, level in enumerate(levels) if level > supply / 2)
    (half,) = sim.need(values, "level_half")
    if half < supply / 2:
        raise sim.BenchError("HALF is low after done")
    return Calibration(code=code, done_cycles=done_cycles(t_en, t_done), done_time=t_done,
                       values=values)


def setting(env):
    """Code and HALF to hold: the reset state with --midscale, a code given with --code (review
    runs that hold the code another netlist's calibration found), else the calibrated code."""
    arguments = sys.argv[1:]
    if "--midscale" in arguments:
        return MIDSCALE, 0
    if "--code" in arguments:
        try:
            code = int(arguments[arguments.index("--code") + 1])
        except (IndexError, ValueError):
            raise sim.BenchError("--code needs a code from 0 to 63")
        if not 0 <= code <= 63:
            raise sim.BenchError("--code %d is outside 0 to 63" % code)
        return code, 1
    return calibrate(env).code, 1
