# ---------------------------------------------------------------------------
# model.py  loop model figures, relock and cold-start times
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError

COLUMNS = ("cycle", "time_s", "setting", "n", "band", "state", "lock", "preset",
           "cal_fail", "written", "phase_error_s", "vctrl_v", "vc1_v", "above", "below",
           "inner_above", "inner_below", "trim", "temp_c")
WHOLE = ("cycle", "setting", "n", "band", "state", "lock", "preset", "cal_fail",
         "written", "above", "below", "inner_above", "inner_below", "trim")

RESET     = 0
LOCKED    = 4
TOLERANCE = 20e-12
HOLD      = 32


@dataclass
class Settling:
    setting: int
    n: int
    band: int
    vctrl: float
    seconds: float
    write_cycle: int
    settled_cycle: int


# ---------------------------------------------------------------------------
# Trace reader
# ---------------------------------------------------------------------------

def read_trace(path):
    """Columns of a model trace by name, one row a reference rising edge."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, cells) for number, cells in lines if cells]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    _, names = lines[0]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: header lacks {', '.join(missing)}")
    if tuple(names) != COLUMNS:
        raise MeasureError(f"{path}: header is {' '.join(names)}, expected {' '.join(COLUMNS)}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no rows")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, header has {len(COLUMNS)}")
        try:
            row = [float(cell) for cell in cells]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cell that is not a number") from None
        for name, value in zip(COLUMNS, row):
            # phase_error_s is nan on an edge with no fb partner
            if name != "phase_error_s" and not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            if name in WHOLE and value != int(value):
                raise MeasureError(f"{path}:{number}: {name} is not a whole number")
        rows.append(row)

    data = np.array(rows).T
    trace = dict(zip(COLUMNS, data))
    for name in WHOLE:
        trace[name] = trace[name].astype(int)
    if np.any(np.diff(trace["cycle"]) <= 0) or np.any(np.diff(trace["time_s"]) <= 0):
        raise MeasureError(f"{path}: cycle or time does not increase on every row")
    return trace


# ---------------------------------------------------------------------------
# Settling after a write
# ---------------------------------------------------------------------------

def write_rows(trace):
    rows = np.flatnonzero(trace["written"] == 1)
    if rows.size == 0:
        raise MeasureError("no CTRL write took effect in the trace")
    return [int(row) for row in rows]


def segment_end(trace, write, following):
    """Row after the last one that belongs to the write at row write."""
    reset = np.flatnonzero(trace["state"][write + 1:following] == RESET)
    return write + 1 + int(reset[0]) if reset.size else following


def settling(trace, write, end, tolerance=TOLERANCE, hold=HOLD):
    """Time from the write at row write to the later of lock asserted and
    the phase error staying within tolerance, over rows write to end - 1.

    Both must hold from that row to the end of the segment and for at least
    hold rows, so a loop that locks and then slips is timed from its last
    return.
    """
    cycle = int(trace["cycle"][write])
    rows = slice(write, end)
    lock = trace["lock"][rows] == 1
    error = np.abs(trace["phase_error_s"][rows])
    good = lock & (error <= tolerance)              # nan compares false

    if not np.any(lock):
        failed = " with cal_fail set" if np.any(trace["cal_fail"][rows] == 1) else ""
        raise MeasureError(f"lock never asserted after the write at cycle {cycle}{failed}")
    if not lock[-1]:
        raise MeasureError(f"lock was lost again after the write at cycle {cycle}")
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if good.size - first < hold:
        raise MeasureError(f"after the write at cycle {cycle} lock and a phase error within "
                           f"{tolerance * 1e12:.0f} ps hold for {good.size - first} rows, "
                           f"not {hold}")

    settled = write + first
    stretch = slice(settled, end)
    # In lock no DC current flows in R, so vc1 is the mean of vctrl without
    # the pump pulses that the vctrl samples may catch.
    return Settling(setting=int(trace["setting"][write]),
                    n=int(trace["n"][write]),
                    band=int(trace["band"][end - 1]),
                    vctrl=float(np.mean(trace["vc1_v"][stretch])),
                    seconds=float(trace["time_s"][settled] - trace["time_s"][write]),
                    write_cycle=cycle,
                    settled_cycle=int(trace["cycle"][settled]))


def settlings(trace, tolerance=TOLERANCE, hold=HOLD):
    """One Settling for each CTRL write, in order. A write's segment runs to
    the next write or to the next row in RESET."""
    writes = write_rows(trace)
    following = writes[1:] + [len(trace["cycle"])]
    return [settling(trace, write, segment_end(trace, write, after), tolerance, hold)
            for write, after in zip(writes, following)]


def longest(items):
    items = list(items)
    if not items:
        raise MeasureError("no settling to judge")
    return max(items, key=lambda item: item.seconds)


# ---------------------------------------------------------------------------
# Loop filter values
# ---------------------------------------------------------------------------
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FILTER_PARTS = {"r": ("Rzero", "rscale"), "c1": ("C1", "cscale"), "c2": ("C2", "cscale")}


def spice_number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def filter_values(path, rscale, cscale):
    """R, C1 and C2 of the loop_filter subcircuit, scaled for the corner."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    scales = {"rscale": rscale, "cscale": cscale}
    inside, found = False, {}
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "loop_filter"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            for name, (device, scale) in FILTER_PARTS.items():
                if words[0] != device:
                    continue
                if name in found:
                    raise MeasureError(f"{path}: {device} given twice")
                match = re.fullmatch(r"\{([^*{}]+)\*(\w+)\}", words[3]) if len(words) == 4 else None
                if not match or match.group(2) != scale:
                    raise MeasureError(f"{path}: {device} is not written as {{VALUE*{scale}}}: {line.strip()}")
                found[name] = spice_number(match.group(1)) * scales[scale]
    missing = [FILTER_PARTS[name][0] for name in FILTER_PARTS if name not in found]
    if missing:
        raise MeasureError(f"{path}: loop_filter lacks {', '.join(missing)}")
    return found["r"], found["c1"], found["c2"]


# ---------------------------------------------------------------------------
# Band table for the model
# ---------------------------------------------------------------------------
def slope_at(points, frequencies, vctrl):
    """Slope in Hz/V at vctrl of the parabola through the three points
    nearest it, or of the line through two points."""
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.size < 2 or points.shape != frequencies.shape:
        raise MeasureError("a slope needs at least two points with a frequency each")
    if points.size == 2:
        return float((frequencies[1] - frequencies[0]) / (points[1] - points[0]))
    nearest = np.sort(np.argsort(np.abs(points - vctrl), kind="stable")[:3])
    (x0, x1, x2), (y0, y1, y2) = points[nearest], frequencies[nearest]
    return float(y0 * (2 * vctrl - x1 - x2) / ((x0 - x1) * (x0 - x2))
                 + y1 * (2 * vctrl - x0 - x2) / ((x1 - x0) * (x1 - x2))
                 + y2 * (2 * vctrl - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def bands_to_add(measured, direction, target, bands=32):
    """Further bands that a search from the middle band could reach.

    measured maps band to its frequencies at (VL, ..., VH). Going up, the
    search stops at the first band whose frequency at VH reaches target,
    going down at the first whose frequency at VL is down to target. One
    band beyond it is wanted as well, because a pull-in can step past a lock
    point at the window's edge. The count ahead is estimated from the
    measured band step.
    """
    if direction not in (1, -1):
        raise MeasureError(f"direction must be 1 or -1, not {direction}")
    if not measured:
        raise MeasureError("no band measured")
    order = sorted(measured, reverse=direction < 0)
    edge = -1 if direction > 0 else 0
    last = order[-1]
    if any(later - earlier != direction for earlier, later in zip(order, order[1:])):
        raise MeasureError(f"measured bands {order} are not contiguous")

    for band in order:
        reached = measured[band][edge] >= target if direction > 0 else measured[band][edge] <= target
        if reached:
            wanted = band + direction
            return 0 if wanted in measured or not 0 <= wanted < bands else 1
    room = (bands - 1 - last) if direction > 0 else last
    if room == 0:
        return 0
    if len(order) < 2:
        return 1
    step = (measured[last][edge] - measured[order[0]][edge]) / (last - order[0])
    if step <= 0:
        raise MeasureError("band frequencies do not rise with the band code")
    return min(room, int(math.ceil(abs(target - measured[last][edge]) / step)) + 1)


def fill_bands(measured, bands=32, floor=1e8):
    """Rows for every band: measured ones as they are, the others extended
    linearly from the two nearest measured bands, floored at floor."""
    if len(measured) < 2:
        raise MeasureError("at least two measured bands are needed")
    order = sorted(measured)
    if order != list(range(order[0], order[-1] + 1)) or order[0] < 0 or order[-1] >= bands:
        raise MeasureError(f"measured bands {order} are not contiguous within 0 to {bands - 1}")
    rows = []
    for band in range(bands):
        if band in measured:
            rows.append([float(value) for value in measured[band]])
            continue
        near, far = (order[0], order[1]) if band < order[0] else (order[-1], order[-2])
        rows.append([max(floor, a + (a - b) * (band - near) / (near - far))
                     for a, b in zip(measured[near], measured[far])])
    return rows


def unmeasured_visits(trace, measured):
    """Rows of a trace whose band was not measured, as (cycle, band)."""
    bands = trace["band"]
    rows = np.flatnonzero(~np.isin(bands, sorted(measured)))
    return [(int(trace["cycle"][row]), int(bands[row])) for row in rows]


# ---------------------------------------------------------------------------
# Loop figures over the settings
# ---------------------------------------------------------------------------
def loop_extremes(rows):
    """Least and greatest unity-gain frequency (MHz) and least phase margin
    (deg) over rows that hold n, fc_hz and pm_deg, with the n of each."""
    rows = list(rows)
    if not rows:
        raise MeasureError("no setting to judge")
    for row in rows:
        if not all(math.isfinite(row[name]) for name in ("fc_hz", "pm_deg")):
            raise MeasureError(f"N = {row['n']} has a figure that is not finite")
    low = min(rows, key=lambda row: row["fc_hz"])
    high = max(rows, key=lambda row: row["fc_hz"])
    margin = min(rows, key=lambda row: row["pm_deg"])
    return {"bw_min_mhz": (low["fc_hz"] / 1e6, low["n"]),
            "bw_max_mhz": (high["fc_hz"] / 1e6, high["n"]),
            "pm_min_deg": (margin["pm_deg"], margin["n"])}


# ---------------------------------------------------------------------------
# Phase step
# ---------------------------------------------------------------------------
def step_cycle(log_text):
    """First cycle moved by the ref_step command, from the model's log."""
    found = re.findall(r"^ref step \S+ s from cycle (\d+)$", log_text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"the model log holds {len(found)} phase steps, not one")
    return int(found[0])


def step_errors(trace, first, cycles, hold=HOLD):
    """Phase errors of the cycles rows from cycle first, after a lock held
    over the hold rows before it."""
    rows = np.flatnonzero(trace["cycle"] == first)
    if rows.size != 1:
        raise MeasureError(f"the trace has no row for cycle {first}")
    start = int(rows[0])
    if start < hold or not np.all(trace["lock"][start - hold:start] == 1):
        raise MeasureError(f"lock was not held for {hold} cycles before the step")
    errors = trace["phase_error_s"][start:start + cycles]
    if errors.size < cycles:
        raise MeasureError(f"{errors.size} cycles after the step, not {cycles}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an fb edge is missing after the step")
    return [float(error) for error in errors]


def lock_before(trace, first, hold=HOLD):
    """Band at cycle first and mean vc1 (V) over the hold rows before it."""
    rows = np.flatnonzero(trace["cycle"] == first)
    if rows.size != 1:
        raise MeasureError(f"the trace has no row for cycle {first}")
    start = int(rows[0])
    if start < hold:
        raise MeasureError(f"{start} rows before cycle {first}, the lock point needs {hold}")
    return int(trace["band"][start]), float(np.mean(trace["vc1_v"][start - hold:start]))

