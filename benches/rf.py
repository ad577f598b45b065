"""Gain, input match and noise figure at the calibrated code."""

import sys

from benches import calibrate, sim
from measure import MeasureError, noise, twoport

BAND = (2.40e9, 2.48e9)
CENTRE = 2.44e9


def held_circuit(env, title, code, half):
    return (sim.preamble(env, title)
            + calibrate.top_instance()
            + calibrate.surroundings()
            + calibrate.held_inputs(code, half=half))


def sparameter_deck(env, code, half):
    return (held_circuit(env, "rf s-parameters at the held code", code, half)
            + "vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50\n"
            + "vport2 mix 0 dc 0 ac 0 portnum 2 z0 50\n"
            + ".control\n"
            + "set num_threads=1\n"
            # 5 MHz steps on the band's grid, wide enough to hold the tank's peak at every corner
            + "sp lin 181 2.0e9 2.9e9\n"
            + "let Rbase = 50\n"
            + "wrs2p rf.s2p\n"
            + ".endc\n.end\n")


NOISE_POINT = ("noise v(mix) vnoise lin 1 %g %g 1\n" % (CENTRE, CENTRE)
               + "print onoise_spectrum onoise_rsrc\n")


def noise_deck(env, code, half, title="rf noise at the held code", analysis=NOISE_POINT):
    # ngspice 45 takes an instance temp= as an offset, so dtemp puts the source at 290 K
    return (held_circuit(env, title, code, half)
            + ".options sparse\n"
            + "vnoise rfsrc 0 dc 0 ac 1\n"
            + "rsrc rfsrc rfin 50 dtemp=%g\n" % (16.85 - env["temp"])
            + ".control\n"
            + "set num_threads=1\n"
            + "set sqrnoise\n"
            + analysis
            + ".endc\n.end\n")


NOISE_CURVE = ("set wr_singlescale\n"
               "set numdgt=8\n"
               "noise v(mix) vnoise lin 31 2.3e9 2.6e9 1\n"
               "setplot noise1\n"
               "let figure = 10 * log10(onoise_spectrum / onoise_rsrc)\n"
               "wrdata rf_nf.dat figure\n")


def body(env):
    code, half = calibrate.setting(env)
    if "--curves" in sys.argv[1:]:
        sim.run(env, "noise_curve",
                noise_deck(env, code, half, "rf noise against frequency at the held code", NOISE_CURVE))

    sim.run(env, "sparameters", sparameter_deck(env, code, half))
    log = sim.run(env, "noise", noise_deck(env, code, half))
    total, source = sim.need(sim.figures(log), "onoise_spectrum", "onoise_rsrc")

    try:
        network = twoport.read(env["dir"] / "rf.s2p")
        gain = twoport.voltage_gain_db(network, CENTRE)
        match = twoport.input_match_db(network, *BAND)
        band_gain = twoport.band_gain_db(network, *BAND)
        peak = twoport.peak_gain_frequency(network)
        admittance = twoport.input_admittance(network, CENTRE)
        figure = noise.noise_figure_db(total, source)
    except MeasureError as error:
        raise sim.BenchError(str(error))
    sim.report(gain_db=gain, s11_db=match, nf_db=figure, code=code, gain_band_db=band_gain,
               peak_ghz=peak / 1e9, input_g_ms=admittance.real * 1e3, input_b_ms=admittance.imag * 1e3)


if __name__ == "__main__":
    sim.main(body)
