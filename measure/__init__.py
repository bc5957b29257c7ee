# ---------------------------------------------------------------------------
# __init__.py  measurements for the loop bench
# ---------------------------------------------------------------------------


class MeasureError(ValueError):
    """A figure that cannot be measured from the given input."""
