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


def body(env):
    levels = [float(word) for word in sys.argv[1:] if not word.startswith("--")]
    pin_dbm = levels[0] if levels else PIN_DBM
    code, half = calibrate.setting(env)

    runs = [run_level(env, code, half, level) for level in (pin_dbm, pin_dbm - SLOPE_STEP_DB)]
    try:
        iip3 = intermod.iip3_dbm(*runs[0][1:], FIRST, SECOND, pin_dbm)
        slope = intermod.im3_slope(runs, FIRST, SECOND)
    except MeasureError as error:
        raise sim.BenchError(str(error))
    sim.report(iip3_dbm=iip3, im3_slope=slope, code=code)


if __name__ == "__main__":
    sim.main(body)
