# ---------------------------------------------------------------------------
# waveform.py  edge times from ngspice wrdata tables
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np

from measure import MeasureError


class Columns(dict):
    """Columns of one wrdata table by vector name, time under "time"."""

    def __missing__(self, name):
        # ngspice writes a source current under whichever name the deck asked
        # for, so i(vdd) and vdd#branch are looked up as the same vector.
        if name.startswith("i(") and name.endswith(")"):
            alias = name[2:-1] + "#branch"
        elif name.endswith("#branch"):
            alias = "i(" + name[: -len("#branch")] + ")"
        else:
            alias = None
        if alias is not None and dict.__contains__(self, alias):
            return dict.__getitem__(self, alias)
        raise MeasureError(f"no column {name!r}, the table holds {', '.join(self)}")


# ---------------------------------------------------------------------------
# Table reader
# ---------------------------------------------------------------------------

def read_wrdata(path):
    """Read a table written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, cells) for number, cells in enumerate(lines, 1) if cells]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    _, names = lines[0]
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: header does not begin with time (found {names[0]!r})")
    if len(set(names)) != len(names):
        # Without wr_singlescale every vector brings its own time column.
        raise MeasureError(f"{path}: repeated column names, wr_singlescale was not set")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(names):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, header has {len(names)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cell that is not a number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: cell that is not finite")
    step = np.diff(data[:, 0])
    backward = step < 0
    if np.any(backward):
        number = lines[int(np.argmax(backward)) + 2][0]
        raise MeasureError(f"{path}:{number}: time goes backwards")

    # ngspice writes some breakpoints more than once. A row equal to the one
    # before is dropped. A repeated time with other values is a step that a
    # digital event made there, and both rows stay.
    repeat = [index for index in np.flatnonzero(step == 0) + 1
              if np.array_equal(data[index], data[index - 1])]
    data = np.delete(data, repeat, axis=0)

    return Columns(zip(["time"] + names[1:], data.T))


# ---------------------------------------------------------------------------
# Threshold crossings
# ---------------------------------------------------------------------------

def _crossings(t, v, threshold, rising):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError("fewer than two samples")

    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < threshold) & (after >= threshold))
    else:
        index = np.flatnonzero((before > threshold) & (after <= threshold))

    # linear between samples
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold."""
    return _crossings(t, v, threshold, rising=True)


def falling_edges(t, v, threshold):
    """Times at which v falls through threshold."""
    return _crossings(t, v, threshold, rising=False)
