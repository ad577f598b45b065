"""Calibration with the real logic, then gm of the replica at the held code."""

from benches import calibrate, sim

# midpoint of the lowest and highest corner crossings of gm(Mr) Rgm (ff_m40_1v98 0.7651, ss_125_1v62 0.7784, t0 bench)
T0 = 0.7717

# T0 over the typical crossing (0.7712), which the t0 bench measures and holds T0 against
T0_OVER_TYPICAL = 1.0006

STRIPS = 8


def operating_point_deck(env, code):
    currents = " + ".join("@r.xtop.xgm.xrgm%d.rbody[i]" % strip for strip in range(1, STRIPS + 1))
    return (
        sim.preamble(env, "replica at the held code, feeds on, step low")
        + calibrate.top_instance()
        + calibrate.surroundings()
        + "rsrc rfin 0 50\n"
        + calibrate.held_inputs(code, calen=1)
        + ".control\n"
        + "set num_threads=1\n"
        + "op\n"
        + "let gm_replica = @m.xtop.xgm.xmr.msky130_fd_pr__nfet_01v8[gm]\n"
        + "let rgm_current = %s\n" % currents
        + "let rgm_voltage = v(xtop.xgm.r)\n"
        + "let rgm = rgm_voltage / rgm_current\n"
        + "echo \"gm_replica = $&gm_replica\"\n"
        + "echo \"rgm_ohm = $&rgm\"\n"
        + "echo \"rgm_current = $&rgm_current\"\n"
        + ".endc\n.end\n")


def replica_error(env, code):
    """gm(Mr) Rgm against T0 at CODE, in percent, with gm(Mr) and Rgm."""
    log = sim.run(env, "replica", operating_point_deck(env, code))
    gm_replica, rgm, current = sim.need(sim.figures(log), "gm_replica", "rgm_ohm", "rgm_current")
    if current <= 0:
        raise sim.BenchError("no current in Rgm: feed A is off")
    return (gm_replica * rgm / T0 - 1) * 100, gm_replica, rgm


def body(env):
    result = calibrate.calibrate(env)
    error, gm_replica, rgm = replica_error(env, result.code)
    sim.report(done_cycles=result.done_cycles, gmr_error_pct=error, code=result.code,
               gm_replica_ms=gm_replica * 1e3, rgm_ohm=rgm)


if __name__ == "__main__":
    sim.main(body)
