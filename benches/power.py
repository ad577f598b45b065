"""Supply power after calibration, RF off, from the calibration transient."""

import sys

from benches import calibrate, sim

SETTLED = calibrate.ENABLE + 60 * calibrate.PERIOD


def held_deck(env):
    return (sim.preamble(env, "supply current at midscale, no calibration")
            + calibrate.top_instance()
            + calibrate.surroundings()
            + "rsrc rfin 0 50\n"
            + calibrate.held_inputs(calibrate.MIDSCALE, half=0)
            + ".control\n"
            + "set num_threads=1\n"
            + "save i(vsup)\n"
            + "tran 1n 400n\n"
            + "meas tran supply_current avg i(vsup) from=300n to=400n\n"
            + ".endc\n.end\n")


def midscale(env):
    log = sim.run(env, "midscale", held_deck(env))
    (current,) = sim.need(sim.figures(log), "supply_current")
    sim.report(supply_mw=-current * env["vdd"] * 1e3, code=calibrate.MIDSCALE)


def body(env):
    if "--midscale" in sys.argv[1:]:
        midscale(env)
        return
    extra = "meas tran supply_current avg i(vsup) from=%g to=%g\n" % (SETTLED, calibrate.STOP)
    result = calibrate.calibrate(env, extra=extra, save="i(vsup)", halt=False)
    if result.done_time > SETTLED:
        raise sim.BenchError("done rose after the power window began")
    (current,) = sim.need(result.values, "supply_current")
    sim.report(supply_mw=-current * env["vdd"] * 1e3, code=result.code,
               done_cycles=result.done_cycles)


if __name__ == "__main__":
    sim.main(body)
