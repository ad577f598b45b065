"""Writes the datasheet plots.

Generated files: doc/plots/rf_corners.png (from `make curves`), doc/plots/stability.png (from the
last `signoff run`), doc/plots/model_gain.png (doc/runs/model.txt) and doc/plots/calibration.png
(doc/runs/cal-samples.txt). Run `make plots` after those, or name some of rf, stability, model
and calibration on the command line; it needs matplotlib.
"""

import re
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
CURVES = ROOT / "build" / "review"
RUNS = ROOT / "doc" / "runs"
CORNERS = ["tt_27_1v80", "ss_125_1v62", "ss_m40_1v62", "ff_m40_1v98"]
OUT = Path(__file__).resolve().parent


def open_port_curves(network):
    y = network.y
    admittance = y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / y[:, 1, 1]
    reflection = (1 - 50 * admittance) / (1 + 50 * admittance)
    gain = -y[:, 1, 0] / y[:, 1, 1]
    return 20 * np.log10(np.abs(reflection)), 20 * np.log10(np.abs(gain))


def rf_plot():
    figure, (match_axis, gain_axis, noise_axis) = plt.subplots(1, 3, figsize=(10, 3.2))
    for corner in CORNERS:
        folder = CURVES / ("curves_" + corner) / "spec" / "rf_curves" / corner
        network = twoport.read(folder / "rf.s2p")
        match, gain = open_port_curves(network)
        frequency = network.f / 1e9
        match_axis.plot(frequency, match, label=corner)
        gain_axis.plot(frequency, gain, label=corner)
        noise = np.loadtxt(folder / "rf_nf.dat")
        noise_axis.plot(noise[:, 0] / 1e9, noise[:, 1], label=corner)
    for axis in (match_axis, gain_axis, noise_axis):
        axis.axvspan(2.40, 2.48, color="0.9")
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, linewidth=0.3)
    match_axis.axhline(-8, color="k", linewidth=0.8)
    match_axis.set_ylabel("S11, port 2 open (dB)")
    gain_axis.axhline(20, color="k", linewidth=0.8)
    gain_axis.set_ylabel("voltage gain to MIX (dB)")
    noise_axis.axhline(4.5, color="k", linewidth=0.8)
    noise_axis.set_ylabel("NF (dB)")
    gain_axis.legend(fontsize=7)
    figure.suptitle("extracted lna_core, calibrated code, make curves", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "rf_corners.png", dpi=90)


def model_plot():
    figure, axis = plt.subplots(figsize=(5, 3.2))
    text = (RUNS / "model.txt").read_text()
    for block in text.split("== model ")[1:]:
        corner = block.split()[0]
        values = dict(re.findall(r"^(\w+) = (\S+)$", block, re.MULTILINE))
        codes = sorted(int(key.split("_")[2]) for key in values if key.startswith("model_gain_"))
        model = [float(values["model_gain_%d_db" % code]) for code in codes]
        transistor = [float(values["transistor_gain_%d_db" % code]) for code in codes]
        line, = axis.plot(codes, transistor, "o-", linewidth=0.8, markersize=3, label=corner)
        axis.plot(codes, model, "x--", color=line.get_color(), linewidth=0.8)
    axis.set_xlabel("DAC code, HALF low")
    axis.set_ylabel("voltage gain to MIX (dB)")
    axis.set_title("transistors (o, solid) and model (x, dashed), extracted lna_core", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "model_gain.png", dpi=90)


def calibration_plot():
    figure, (code_axis, error_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    pattern = re.compile(r"^cal (\S+) sample (\d+): .*gmr_error_pct=(\S+), code=(\d+)", re.MULTILINE)
    found = pattern.findall((RUNS / "cal-samples.txt").read_text())
    if not found:
        raise SystemExit("doc/runs/cal-samples.txt holds no samples")
    for index, corner in enumerate(CORNERS):
        rows = [(int(sample), float(error), int(code)) for name, sample, error, code in found if name == corner]
        samples = [row[0] for row in rows]
        code_axis.plot(samples, [row[2] for row in rows], "o", label=corner)
        error_axis.plot(samples, [row[1] for row in rows], "o", label=corner)
    for axis in (code_axis, error_axis):
        axis.set_xlabel("mismatch sample")
        axis.grid(True, linewidth=0.3)
    code_axis.set_ylabel("held code")
    error_axis.set_ylabel("gm(Mr) Rgm against T0 (%)")
    for limit in (-6, 6):
        error_axis.axhline(limit, color="k", linewidth=0.8)
    code_axis.legend(fontsize=7)
    figure.suptitle("calibration with the real logic, extracted lna_core, make review-cal-samples", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "calibration.png", dpi=90)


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


PLOTS = {"rf": rf_plot, "stability": stability_plot, "model": model_plot, "calibration": calibration_plot}

if __name__ == "__main__":
    for name in sys.argv[1:] or PLOTS:
        PLOTS[name]()
