"""Two-port figures from a Touchstone file written by ngspice's wrs2p."""

import warnings
from pathlib import Path

import numpy as np
import skrf

from . import MeasureError

REFERENCE_OHMS = 50.0
RELATIVE_TOLERANCE = 1e-9


def read(path):
    """Return the two-port in PATH as an skrf.Network."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError("%s: no such Touchstone file" % path)
    if path.suffix.lower() != ".s2p":
        raise MeasureError("%s: a two-port Touchstone file must end in .s2p" % path)
    # skrf sorts rows that are out of order and only warns
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error", skrf.frequency.InvalidFrequencyWarning)
            network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError("%s: not a readable Touchstone file (%s)" % (path, error)) from error

    if network.nports != 2:
        raise MeasureError("%s: %d ports, expected 2" % (path, network.nports))
    frequency = network.f
    if len(frequency) == 0:
        raise MeasureError("%s: no frequency points" % path)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasureError("%s: frequencies must be finite and positive" % path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("%s: frequencies must rise strictly" % path)
    if not np.all(np.isfinite(network.s)):
        raise MeasureError("%s: non-finite S-parameters" % path)
    return network


def _finite(network):
    if not np.all(np.isfinite(network.s)):
        raise MeasureError("non-finite S-parameters")


def _in_band(network, start, stop):
    """Indices of the points from START to STOP, which the file must cover."""
    _finite(network)
    if not start <= stop:
        raise MeasureError("band %g to %g Hz is reversed" % (start, stop))
    frequency = network.f
    slack = RELATIVE_TOLERANCE * max(abs(start), abs(stop))
    if frequency[0] > start + slack or frequency[-1] < stop - slack:
        raise MeasureError("band %g to %g Hz is outside the file's %g to %g Hz"
                           % (start, stop, frequency[0], frequency[-1]))
    index = np.where((frequency >= start - slack) & (frequency <= stop + slack))[0]
    if len(index) == 0:
        raise MeasureError("no point between %g and %g Hz" % (start, stop))
    return index


def _admittance_at(network, frequency):
    """Y-matrix at FREQUENCY, linear between the file's points."""
    _finite(network)
    points = network.f
    slack = RELATIVE_TOLERANCE * frequency
    if frequency < points[0] - slack or frequency > points[-1] + slack:
        raise MeasureError("%g Hz is outside the file's %g to %g Hz"
                           % (frequency, points[0], points[-1]))
    admittance = network.y
    exact = np.where(np.abs(points - frequency) <= slack)[0]
    if len(exact):
        return admittance[exact[0]]
    result = np.empty((2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            values = admittance[:, row, column]
            result[row, column] = (np.interp(frequency, points, values.real)
                                   + 1j * np.interp(frequency, points, values.imag))
    return result


def _open_input_admittance(y11, y12, y21, y22):
    if np.any(y22 == 0):
        raise MeasureError("y22 is zero, so port 2 open is undefined")
    return y11 - y12 * y21 / y22


def input_match_db(network, start, stop):
    """Worst S11 in dB from START to STOP, port 2 open, against 50 ohm."""
    index = _in_band(network, start, stop)
    y = network.y[index]
    admittance = _open_input_admittance(y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1])
    normalised = admittance * REFERENCE_OHMS
    reflection = np.abs((1 - normalised) / (1 + normalised))
    with np.errstate(divide="ignore"):
        return float(np.max(20 * np.log10(reflection)))


def voltage_gain_db(network, frequency):
    """20 log10 |V2 / V1| with port 2 open, the load being inside the two-port."""
    y = _admittance_at(network, frequency)
    if y[1, 1] == 0:
        raise MeasureError("y22 is zero at %g Hz" % frequency)
    gain = np.abs(-y[1, 0] / y[1, 1])
    if gain == 0:
        raise MeasureError("no transmission at %g Hz" % frequency)
    return float(20 * np.log10(gain))


def input_admittance(network, frequency):
    """Input admittance in siemens at FREQUENCY, port 2 open."""
    y = _admittance_at(network, frequency)
    return complex(_open_input_admittance(y[0, 0], y[0, 1], y[1, 0], y[1, 1]))


def _gains_db(network, index):
    y = network.y[index]
    if np.any(y[:, 1, 1] == 0):
        raise MeasureError("y22 is zero, so port 2 open is undefined")
    gain = np.abs(-y[:, 1, 0] / y[:, 1, 1])
    if np.any(gain == 0):
        raise MeasureError("no transmission at some point")
    return 20 * np.log10(gain)


def band_gain_db(network, start, stop):
    """Lowest voltage gain in dB from START to STOP, port 2 open."""
    return float(np.min(_gains_db(network, _in_band(network, start, stop))))


def peak_gain_frequency(network):
    """Frequency of the highest voltage gain, refined by a parabola through the three
    points around it; the peak must lie inside the file's points on an even grid."""
    _finite(network)
    frequency = network.f
    if len(frequency) < 3:
        raise MeasureError("a peak needs at least 3 points, the file has %d" % len(frequency))
    gains = _gains_db(network, np.arange(len(frequency)))
    top = int(np.argmax(gains))
    if top == 0 or top == len(frequency) - 1:
        raise MeasureError("the gain peaks at the file's edge (%g Hz), not inside it" % frequency[top])
    below, here, above = gains[top - 1:top + 2]
    step = frequency[top + 1] - frequency[top]
    if abs(step - (frequency[top] - frequency[top - 1])) > RELATIVE_TOLERANCE * frequency[top]:
        raise MeasureError("uneven frequency steps around the peak at %g Hz" % frequency[top])
    curvature = below - 2 * here + above
    offset = 0.5 * (below - above) / curvature if curvature < 0 else 0.0
    return float(frequency[top] + offset * step)


def stability(network, start, stop):
    """(k_min, delta_max): Rollett K and |delta| over START to STOP at 50 ohm."""
    index = _in_band(network, start, stop)
    reference = network.copy()
    reference.renormalize(REFERENCE_OHMS)
    s = reference.s[index]
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    coupling = np.abs(s12 * s21)

    # a unilateral point is stable only when |S11| and |S22| are both below 1
    matched = (np.abs(s11) < 1) & (np.abs(s22) < 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.where(coupling > 0,
                     (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * coupling),
                     np.where(matched, np.inf, -np.inf))
    return float(np.min(k)), float(np.max(delta))
