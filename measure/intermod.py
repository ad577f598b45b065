"""IIP3 from a two-tone transient record at the output."""

import numpy as np

from . import MeasureError

ORDER = 5
UNIFORM_TOLERANCE = 1e-3
FLOOR_FACTOR = 10.0
RELATIVE_FLOOR = 1e-9
MAX_IM3_DBC = -40.0
MIN_LEVEL_STEP_DB = 1.0


def _products(first, second, nyquist):
    """Mixing products up to ORDER below Nyquist, each once."""
    found = {}
    for m in range(-ORDER, ORDER + 1):
        for n in range(-ORDER, ORDER + 1):
            if abs(m) + abs(n) > ORDER:
                continue
            frequency = m * first + n * second
            if 0 < frequency < nyquist:
                found.setdefault(round(frequency, 3), frequency)
    return sorted(found.values())


def tone_amplitudes(time, voltage, frequencies):
    """Least-squares amplitude of each frequency in a uniform record."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, voltage, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("record too short to separate the mixing products")
    residual = voltage - basis @ coefficients
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return dict(zip(frequencies, amplitudes)), float(np.std(residual))


def products(time, voltage, first, second):
    """Fundamentals and third-order products, each as [low side, high side], in volts.

    Each side pairs a tone with the third-order product next to it.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise MeasureError("time and voltage must be 1-D and of equal length")
    if len(time) < 16:
        raise MeasureError("record has only %d points" % len(time))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise MeasureError("non-finite sample in the record")
    if not (0 < first < second):
        raise MeasureError("tones must be positive and in rising order: %g, %g" % (first, second))

    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > UNIFORM_TOLERANCE * step:
        raise MeasureError("time steps are not uniform (linearize the record first)")
    nyquist = 0.5 / step
    lower, upper = 2 * first - second, 2 * second - first
    if lower <= 0 or upper >= nyquist:
        raise MeasureError("third-order products outside 0 to %g Hz" % nyquist)
    span = time[-1] - time[0]
    if span < 0.99 / (second - first):
        raise MeasureError("record of %g s is shorter than one beat period" % span)

    frequencies = _products(first, second, nyquist)
    amplitudes, residual = tone_amplitudes(time, voltage, frequencies)
    lookup = {round(f, 3): a for f, a in amplitudes.items()}
    fundamental = [lookup[round(first, 3)], lookup[round(second, 3)]]
    third = [lookup[round(lower, 3)], lookup[round(upper, 3)]]

    # a record with no distortion still fits products at the rounding level
    floor = max(FLOOR_FACTOR * residual * np.sqrt(2.0 / len(time)),
                RELATIVE_FLOOR * max(fundamental))
    if min(third) <= floor:
        raise MeasureError("a third-order product is at the record's floor (%g V)" % floor)

    # a cubic that makes IM3 at -40 dBc has compressed its fundamentals by 0.26 dB
    worst = max(20 * np.log10(t / f) for f, t in zip(fundamental, third))
    if worst > MAX_IM3_DBC:
        raise MeasureError("IM3 at %.1f dBc, above %g dBc, so the record is compressed"
                           % (worst, MAX_IM3_DBC))
    return fundamental, third


def _sides_dbm(fundamental, third, pin_dbm):
    return [pin_dbm + 10 * np.log10(f / t) for f, t in zip(fundamental, third)]


def iip3_dbm(time, voltage, first, second, pin_dbm):
    """Input third-order intercept in dBm, the worse of the two sides.

    PIN_DBM is the available power of each tone.
    """
    if not np.isfinite(pin_dbm):
        raise MeasureError("input power is not finite")
    fundamental, third = products(time, voltage, first, second)
    return float(min(_sides_dbm(fundamental, third, pin_dbm)))


def im3_slope(runs, first, second):
    """dB of third-order output per dB of tone level between two runs.

    RUNS holds two (pin_dbm, time, voltage) in either order. The slope is
    taken on the side that sets the IIP3 at the higher level.
    """
    if len(runs) != 2:
        raise MeasureError("the slope needs exactly two runs, not %d" % len(runs))
    (low_dbm, *low_record), (high_dbm, *high_record) = sorted(runs, key=lambda run: run[0])
    if not (np.isfinite(low_dbm) and np.isfinite(high_dbm)):
        raise MeasureError("input power is not finite")
    if high_dbm - low_dbm < MIN_LEVEL_STEP_DB:
        raise MeasureError("tone levels %g and %g dBm are too close for a slope"
                           % (low_dbm, high_dbm))

    high_fundamental, high_third = products(*high_record, first, second)
    _, low_third = products(*low_record, first, second)
    sides = _sides_dbm(high_fundamental, high_third, high_dbm)
    side = int(np.argmin(sides))
    return float(20 * np.log10(high_third[side] / low_third[side]) / (high_dbm - low_dbm))
