"""Third-order intercept from a two-tone transient at the calibrated code."""

import math
import sys

import numpy as np

from benches import calibrate, sim
from measure import MeasureError, intermod

FIRST, SECOND = 2.43e9, 2.45e9
PIN_DBM = -35.0
SETTLE = 20e-9
RECORD = 100e-9
STEP = 5e-12


def deck(env, code, half, pin_dbm):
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
            + "save v(mix)\n"
            + "tran %g %g %g\n" % (STEP, SETTLE + RECORD, SETTLE)
            + "linearize v(mix)\n"
            + "wrdata twotone.dat v(mix)\n"
            + ".endc\n.end\n")


def body(env):
    levels = [float(word) for word in sys.argv[1:] if not word.startswith("--")]
    pin_dbm = levels[0] if levels else PIN_DBM
    code, half = calibrate.setting(env)

    sim.run(env, "twotone", deck(env, code, half, pin_dbm))
    try:
        record = np.loadtxt(env["dir"] / "twotone.dat")
    except (OSError, ValueError) as error:
        raise sim.BenchError("twotone.dat: %s" % error)
    if record.ndim != 2 or record.shape[1] < 2:
        raise sim.BenchError("twotone.dat holds no time and voltage columns")
    time, voltage = record[:, 0], record[:, 1]
    keep = time >= SETTLE
    try:
        iip3 = intermod.iip3_dbm(time[keep], voltage[keep], FIRST, SECOND, pin_dbm)
    except MeasureError as error:
        raise sim.BenchError(str(error))
    sim.report(iip3_dbm=iip3, code=code)


if __name__ == "__main__":
    sim.main(body)
