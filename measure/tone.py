"""Amplitude of one tone in a transient record, and the gain between two nodes."""

import numpy as np
from scipy.interpolate import CubicSpline

from . import MeasureError

SAMPLES_PER_PERIOD = 64
MIN_POINTS_PER_PERIOD = 8
RELATIVE_TOLERANCE = 1e-9


def _window(time, frequency, start, stop):
    """Start of the whole periods that end at STOP and begin no earlier than START."""
    if not (np.isfinite(frequency) and frequency > 0):
        raise MeasureError("tone frequency must be finite and positive: %g" % frequency)
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError("window %g to %g s is empty or reversed" % (start, stop))
    periods = int(np.floor((stop - start) * frequency + RELATIVE_TOLERANCE))
    if periods < 1:
        raise MeasureError("window of %g s is shorter than one period" % (stop - start))
    first = stop - periods / frequency
    slack = RELATIVE_TOLERANCE * stop
    if time[0] > first + slack or time[-1] < stop - slack:
        raise MeasureError("window %g to %g s is outside the record's %g to %g s"
                           % (first, stop, time[0], time[-1]))
    return first, periods


def amplitude(time, voltage, frequency, start, stop):
    """Amplitude of FREQUENCY by least squares on a constant, a cosine and a sine.

    The fit spans the whole periods that end at STOP. The record may have
    any rising time steps, as a simulator writes them, and is resampled
    on a uniform grid through a cubic spline first.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasureError("time and voltage must be 1-D and of equal length")
    if len(time) < 2:
        raise MeasureError("record has only %d points" % len(time))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("non-finite sample in the record")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    first, periods = _window(time, frequency, start, stop)

    # the simulator's own points must resolve the tone, or the resampled record is a guess
    inside = np.where((time > first) & (time < stop))[0]
    edges = np.concatenate(([first], time[inside], [stop]))
    if np.max(np.diff(edges)) > 1 / (MIN_POINTS_PER_PERIOD * frequency):
        raise MeasureError("record too sparse: a step of %g s against a period of %g s"
                           % (np.max(np.diff(edges)), 1 / frequency))

    grid = first + np.arange(periods * SAMPLES_PER_PERIOD) / (SAMPLES_PER_PERIOD * frequency)
    near = slice(max(inside[0] - 2, 0), min(inside[-1] + 3, len(time))) if len(inside) else slice(None)
    values = CubicSpline(time[near], voltage[near])(grid)
    phase = 2 * np.pi * frequency * (grid - first)
    basis = np.column_stack([np.ones_like(grid), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.hypot(coefficients[1], coefficients[2]))


def gain_db(time, source, output, frequency, start, stop):
    """20 log10 of the tone's amplitude at OUTPUT over its amplitude at SOURCE."""
    incoming = amplitude(time, source, frequency, start, stop)
    outgoing = amplitude(time, output, frequency, start, stop)
    if incoming == 0 or outgoing == 0:
        raise MeasureError("no tone at %s" % ("the source" if incoming == 0 else "the output"))
    return float(20 * np.log10(outgoing / incoming))
