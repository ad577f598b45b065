"""Supply power after calibration, RF off, from the calibration transient."""

from benches import calibrate, sim

SETTLED = calibrate.ENABLE + 60 * calibrate.PERIOD


def body(env):
    extra = "meas tran supply_current avg i(vsup) from=%g to=%g\n" % (SETTLED, calibrate.STOP)
    result = calibrate.calibrate(env, extra=extra, save="i(vsup)")
    if result.done_time > SETTLED:
        raise sim.BenchError("done rose after the power window began")
    (current,) = sim.need(result.values, "supply_current")
    sim.report(supply_mw=-current * env["vdd"] * 1e3, code=result.code,
               done_cycles=result.done_cycles)


if __name__ == "__main__":
    sim.main(body)
