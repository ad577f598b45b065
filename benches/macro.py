"""Whole macro: supply and EN ramp together, calibration with RF off, then a 2.44 GHz tone."""

import os
import re

import numpy as np

from benches import cal, calibrate, sim
from measure import MeasureError, tone

TONE = 2.44e9
TONE_AMPLITUDE = 5e-3
TONE_WINDOW = 20e-9
TONE_SETTLE = 10e-9
TONE_DELAY_CYCLES = 50
RAMP = "1u"
RELEASE_DELAY = 20e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6}


def seconds(text):
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*(meg|[fpnum])?s?\s*", text, re.IGNORECASE)
    try:
        return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    except (AttributeError, ValueError):
        raise sim.BenchError("ramp %r is not a time" % text)


def timing(env):
    """Ramp, rst_n release, tone start and stop, in seconds."""
    ramp = seconds(os.environ.get("SIGNOFF_RAMP", RAMP))
    release = ramp * 1.62 / env["vdd"] + RELEASE_DELAY
    start = release + TONE_DELAY_CYCLES * calibrate.PERIOD
    return ramp, release, start, start + TONE_WINDOW


def deck(env):
    ramp, release, start, stop = timing(env)
    bits = " ".join("v(b%d)" % bit for bit in range(6))
    return (
        sim.preamble(env, "whole macro after a supply ramp")
        + calibrate.top_instance()

        # supply ramp through the package, bench cells on their own supply
        + "vsup ext 0 pwl(0 0 %g {vdd})\n" % ramp
        + "xpkg ext vdd package_supply\n"
        + "vbench bench 0 pwl(0 0 %g {vdd})\n" % ramp
        + "iref bench iref 10u\n"
        + "rref bench iref 10meg\n"
        + "xtank vdd tank tank_ind\n"
        + "xmix mix vdd vdd ifi ifq 0 mixer_load\n"

        # rf off until after calibration
        + "vrf rfsrc 0 sin(0 %g %g %.12g)\n" % (TONE_AMPLITUDE, TONE, start)
        + "rsrc rfsrc rfin 50\n"

        # clock, EN with the supply, rst_n once VDD is past 1.62 V
        + "vclk clkraw 0 pulse(0 {vdd} %g 200p 200p %g %g)\n"
        % (calibrate.CLOCK_START, calibrate.PERIOD / 2 - 200e-12, calibrate.PERIOD)
        + "xclkbuf clkraw 0 0 bench bench clk sky130_fd_sc_hd__buf_2\n"
        + "ven enraw 0 pwl(0 0 %g {vdd})\n" % ramp
        + "xenbuf enraw 0 0 bench bench en sky130_fd_sc_hd__buf_2\n"
        + "vrst rstraw 0 pwl(0 0 %g 0 %g {vdd})\n" % (release, release + 1e-9)
        + "xrstbuf rstraw 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2\n"
        + "xlogic vdd 0 clk rst_n en cmp b0 b1 b2 b3 b4 b5 half calen step az strobe done cal_logic\n"
        + calibrate.logic_subcircuit()

        + ".control\n"
        + "set num_threads=1\n"
        + "set numdgt=12\n"
        + "save v(done) v(rst_n) v(mix) v(rfin) %s\n" % bits
        # times at twelve digits: the tone fit needs the record to end exactly at the stop time
        + "tran 1n %.12g\n" % stop
        + "meas tran t_rst when v(rst_n)=%g rise=1\n" % (env["vdd"] / 2)
        + "meas tran t_done when v(done)=%g rise=1\n" % (env["vdd"] / 2)
        + "".join("meas tran level_b%d find v(b%d) at=%.12g\n" % (bit, bit, start) for bit in range(6))
        + "wrdata macro.dat v(rfin) v(mix)\n"
        + ".endc\n.end\n")


def record(env):
    try:
        data = np.loadtxt(env["dir"] / "macro.dat")
    except (OSError, ValueError) as error:
        raise sim.BenchError("macro.dat: %s" % error)
    if data.ndim != 2 or data.shape[1] != 4 or not np.array_equal(data[:, 0], data[:, 2]):
        raise sim.BenchError("macro.dat holds no time, v(rfin) and v(mix) columns")
    return data[:, 0], data[:, 1], data[:, 3]


def body(env):
    ramp, release, start, stop = timing(env)
    log = sim.run(env, "macro", deck(env))
    values = sim.figures(log)
    t_rst, t_done = sim.need(values, "t_rst", "t_done")
    if t_done >= start:
        raise sim.BenchError("done rose at %g s, after the tone started at %g s" % (t_done, start))
    levels = sim.need(values, *["level_b%d" % bit for bit in range(6)])
    code = sum(1 << bit for bit, level in enumerate(levels) if level > env["vdd"] / 2)

    # the tank and the input coupling take the first half of the tone to settle
    time, rfin, mix = record(env)
    try:
        gain = tone.gain_db(time, rfin, mix, TONE, start + TONE_SETTLE, stop)
    except MeasureError as error:
        raise sim.BenchError(str(error))

    error, _, _ = cal.replica_error(env, code)
    sim.report(gain_db=gain, done_cycles=calibrate.done_cycles(t_rst, t_done), code=code,
               gmr_error_pct=error)


if __name__ == "__main__":
    sim.main(body)
