"""RF figures from ngspice results: two-port, noise figure, IIP3 and tone gain."""


class MeasureError(ValueError):
    """An input that cannot give a figure: missing, garbled or out of range."""


from . import intermod, noise, tone, twoport  # noqa: E402

__all__ = ["MeasureError", "twoport", "noise", "intermod", "tone"]
