"""Writes the datasheet plots from the Touchstone files of the last `signoff run`.

Generated files: doc/plots/rf_corners.png and doc/plots/stability.png.
Run `make plots` after `make signoff`; it needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from measure import twoport  # noqa: E402

RUN = ROOT / "build" / "signoff" / "bowcap" / "spec"
CORNERS = ["tt_27_1v80", "ss_125_1v62", "ss_m40_1v62", "ff_m40_1v98"]
OUT = Path(__file__).resolve().parent


def open_port_curves(network):
    y = network.y
    admittance = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / y[:, 1, 1]
    reflection = (1 - 50 * admittance) / (1 + 50 * admittance)
    gain = -y[:, 1, 0] / y[:, 1, 1]
    return 20 * np.log10(np.abs(reflection)), 20 * np.log10(np.abs(gain))


def rf_plot():
    figure, (match_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        network = twoport.read(RUN / "rf" / corner / "rf.s2p")
        match, gain = open_port_curves(network)
        frequency = network.f / 1e9
        match_axis.plot(frequency, match, label=corner)
        gain_axis.plot(frequency, gain, label=corner)
    for axis in (match_axis, gain_axis):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    match_axis.axhline(-8, color="k", linewidth=0.8)
    match_axis.set_ylabel("S11, port 2 open (dB)")
    gain_axis.axhline(20, color="k", linewidth=0.8)
    gain_axis.set_ylabel("voltage gain to MIX (dB)")
    gain_axis.legend(fontsize=7)
    figure.suptitle("extracted lna_core, calibrated code, rf bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "rf_corners.png", dpi=90)


def stability_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        for code in (0, 63):
            network = twoport.read(RUN / "stability" / corner / ("stability_%d.s2p" % code))
            s = network.s
            delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
            k = ((1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2)
                 / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0])))
            axis.semilogx(network.f / 1e9, k, linewidth=0.8, label="%s code %d" % (corner, code))
    axis.axhline(1, color="k", linewidth=0.8)
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Rollett K")
    axis.legend(fontsize=5)
    axis.grid(True, linewidth=0.3)
    figure.suptitle("extracted lna_core, stability bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "stability.png", dpi=90)


if __name__ == "__main__":
    rf_plot()
    stability_plot()
