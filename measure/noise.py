"""Noise figure from ngspice .noise output densities."""

import numpy as np

from . import MeasureError


def noise_figure_db(total, source):
    """10 log10(total / source), both output noise densities in V^2/Hz.

    SOURCE is the share of the source resistor alone, at 290 K.
    """
    total = np.asarray(total, dtype=float)
    source = np.asarray(source, dtype=float)
    if total.shape != source.shape:
        raise MeasureError("total and source densities differ in shape: %s, %s"
                           % (total.shape, source.shape))
    if total.size == 0:
        raise MeasureError("no noise densities")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(source))):
        raise MeasureError("non-finite noise density")
    if np.any(source <= 0):
        raise MeasureError("source noise density must be positive")
    if np.any(total < source):
        raise MeasureError("total noise below the source's own share: "
                           "arguments swapped, or the source is not in the total")
    figure = 10 * np.log10(total / source)
    return float(figure) if figure.ndim == 0 else figure
