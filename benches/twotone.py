"""Third-order intercept and IM3 slope from two-tone transients at the calibrated code."""

import math
import sys

import numpy as np

from benches import calibrate, sim
from measure import MeasureError, intermod

FIRST, SECOND = 2.43e9, 2.45e9
PIN_DBM = -35.0
SLOPE_STEP_DB = 6.0
SETTLE = 20e-9
RECORD = 100e-9
STEP = 5e-12


def deck(env, code, half, pin_dbm, output):
    # open-circuit amplitude that makes PIN_DBM available into 50 ohm, per tone
    amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))
    return (sim.preamble(env, "two-tone transient at the held code")
            + calibrate.top_instance()
            + calibrate.surroundings()
            + calibrate.held_inputs(code, half=half)
            + "vtone1 rfsrc tone 0 sin(0 %g %g)\n" % (amplitude, FIRST)
            + "vtone2 tone 0 0 sin(0 %g %g)\n" % (amplitude, SECOND)
            + "rsrc rfsrc rfin 50\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "set numdgt=12\n"
            + "save v(mix)\n"
            + "tran %g %g %g\n" % (STEP, SETTLE + RECORD, SETTLE)
            + "linearize v(mix)\n"
            + "wrdata %s v(mix)\n" % output
            + ".endc\n.end\n")


def run_level(env, code, half, pin_dbm):
    """Record at MIX after the settling time, one tone level."""
    name = "twotone_%gdbm" % pin_dbm
    sim.run(env, name, deck(env, code, half, pin_dbm, name + ".dat"))
    try:
        record = np.loadtxt(env["dir"] / (name + ".dat"))
    except (OSError, ValueError) as error:
        raise sim.BenchError("%s.dat: %s" % (name, error))
    if record.ndim != 2 or record.shape[1] < 2:
        raise sim.BenchError("%s.dat holds no time and voltage columns" % name)
    keep = record[:, 0] >= SETTLE
    return pin_dbm, record[keep, 0], record[keep, 1]


def sweep(env, code, half, levels):
    """IIP3 and IM3 slope at several tone levels after one calibration."""
    pairs = {level: (level, level - SLOPE_STEP_DB) for level in levels}
    runs = {level: run_level(env, code, half, level)
            for level in sorted({level for pair in pairs.values() for level in pair})}

    # a level that the measurement refuses is listed with the reason and gives no figure
    figures = {}
    print("%8s %10s %9s %9s %9s" % ("tone dBm", "mix mV", "im3 dBc", "iip3 dBm", "im3 slope"))
    for level, (high, low) in pairs.items():
        try:
            fundamental, third = intermod.products(*runs[high][1:], FIRST, SECOND)
            iip3 = intermod.iip3_dbm(*runs[high][1:], FIRST, SECOND, high)
            slope = intermod.im3_slope([runs[high], runs[low]], FIRST, SECOND)
        except MeasureError as error:
            print("%8g  %s" % (level, error))
            continue
        im3 = max(20 * math.log10(t / f) for f, t in zip(fundamental, third))
        print("%8g %10.2f %9.1f %9.2f %9.2f" % (level, 1e3 * max(fundamental), im3, iip3, slope))
        tag = ("%g" % level).replace("-", "m").replace(".", "p")
        figures["iip3_dbm_at_" + tag] = iip3
        figures["im3_slope_at_" + tag] = slope
    sim.report(code=code, **figures)


def body(env):
    levels = [float(word) for word in sys.argv[1:] if not word.startswith("--")]
    pin_dbm = levels[0] if levels else PIN_DBM
    code, half = calibrate.setting(env)
    if "--levels" in sys.argv[1:]:
        sweep(env, code, half, levels or [PIN_DBM])
        return

    runs = [run_level(env, code, half, level) for level in (pin_dbm, pin_dbm - SLOPE_STEP_DB)]
    try:
        iip3 = intermod.iip3_dbm(*runs[0][1:], FIRST, SECOND, pin_dbm)
        slope = intermod.im3_slope(runs, FIRST, SECOND)
    except MeasureError as error:
        raise sim.BenchError(str(error))
    sim.report(iip3_dbm=iip3, im3_slope=slope, code=code)


if __name__ == "__main__":
    sim.main(body)
