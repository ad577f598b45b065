"""Rollett K and |delta| from 10 MHz to 20 GHz at the lowest and highest codes."""

from benches import calibrate, sim
from measure import MeasureError, twoport

CODES = (0, 63)
START, STOP = 10e6, 20e9


def deck(env, code, path):
    # package network and damped decap are inside the two-port
    return (sim.preamble(env, "stability at code %d" % code)
            + calibrate.top_instance()
            + calibrate.surroundings()
            + calibrate.held_inputs(code)
            + "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n"
            + "vport2 mix 0 dc 0 ac 0 portnum 2 z0 50\n"
            + ".control\n"
            + "set num_threads=1\n"
            + "sp dec 100 %g %g\n" % (START, 1.05 * STOP)
            + "let Rbase = 50\n"
            + "wrs2p %s\n" % path
            + ".endc\n.end\n")


def body(env):
    worst_k, worst_delta = float("inf"), 0.0
    for code in CODES:
        path = "stability_%d.s2p" % code
        sim.run(env, "stability_%d" % code, deck(env, code, path))
        try:
            k, delta = twoport.stability(twoport.read(env["dir"] / path), START, STOP)
        except MeasureError as error:
            raise sim.BenchError("code %d: %s" % (code, error))
        worst_k, worst_delta = min(worst_k, k), max(worst_delta, delta)
    sim.report(k_min=worst_k, delta_max=worst_delta)


if __name__ == "__main__":
    sim.main(body)
