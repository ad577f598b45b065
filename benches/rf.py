"""Gain, input match and noise figure at the calibrated code."""

import re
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


# every source's output density too, for the shares of F - 1
NOISE_SPLIT = NOISE_POINT + "setplot noise1\nprint all\n"

# a device's own total, not its parts (channel, flicker, body resistances), with a resistor's head and
# body summed
DEVICE_TOTAL = re.compile(r"^\s*onoise[._](?:m|r)\.xtop\.xcore\.([a-z0-9_]+)\."
                          r"(?:m[a-z0-9_]+|x0\.r(?:body|head)|r(?:body|head))\s*=\s*(\S+)\s*$")


def shares(log, source):
    """Each lna_core device's share of F - 1, from the output noise densities of NOISE_SPLIT."""
    totals = {}
    for line in log.lower().splitlines():
        match = DEVICE_TOTAL.match(line)
        if match:
            totals[match.group(1)] = totals.get(match.group(1), 0.0) + float(match.group(2)) / source
    if not totals:
        raise sim.BenchError("no noise densities of lna_core's devices in the log")
    return {"share_" + device: value for device, value in sorted(totals.items()) if value >= 1e-3}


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
    split = "--split" in sys.argv[1:]
    log = sim.run(env, "noise", noise_deck(env, code, half, analysis=NOISE_SPLIT if split else NOISE_POINT))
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
    if split:
        parts = shares(log, source)
        sim.report(f_minus_1=(total - source) / source, rest=(total - source) / source - sum(parts.values()),
                   **parts)


if __name__ == "__main__":
    sim.main(body)
