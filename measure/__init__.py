# ---------------------------------------------------------------------------
# __init__.py  measurements for the loop bench
# ---------------------------------------------------------------------------
import math


class MeasureError(ValueError):
    """A figure that cannot be measured from the given input."""


def to_number(word, where):
    """word as a finite float, or MeasureError naming where it was read."""
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: not finite: {word!r}")
    return value
