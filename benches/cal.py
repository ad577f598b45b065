"""Calibration with the real logic, then gm of the replica at the held code."""

from benches import calibrate, sim

# crossing of gm(Mr) Rgm at the typical corner, from the t0 review bench
T0 = 0.7856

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


def body(env):
    result = calibrate.calibrate(env)
    log = sim.run(env, "replica", operating_point_deck(env, result.code))
    gm_replica, rgm, current = sim.need(sim.figures(log), "gm_replica", "rgm_ohm", "rgm_current")
    if current <= 0:
        raise sim.BenchError("no current in Rgm: feed A is off")
    error = (gm_replica * rgm / T0 - 1) * 100
    sim.report(done_cycles=result.done_cycles, gmr_error_pct=error, code=result.code,
               gm_replica_ms=gm_replica * 1e3, rgm_ohm=rgm)


if __name__ == "__main__":
    sim.main(body)
