"""RF figures from ngspice results: two-port, noise figure and IIP3."""


class MeasureError(ValueError):
    """An input that cannot give a figure: missing, garbled or out of range."""


from . import intermod, noise, twoport  # noqa: E402

__all__ = ["MeasureError", "twoport", "noise", "intermod"]
