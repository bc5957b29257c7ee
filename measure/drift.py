# ---------------------------------------------------------------------------
# drift.py  lock, frequency and relock along temperature ramps
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError
from measure.model import settling, write_rows

TEMP_RANGE = (-40.0, 125.0)


def check_temperatures(trace):
    """Refuse a trace whose temperature leaves -40 to 125 C."""
    low, high = TEMP_RANGE
    temps = trace["temp_c"]
    outside = np.flatnonzero((temps < low) | (temps > high))
    if outside.size:
        row = int(outside[0])
        raise MeasureError(f"temperature {temps[row]:.2f} C at cycle {int(trace['cycle'][row])} is outside "
                           f"{low:g} to {high:g} C")


def ramp_rows(trace):
    """Rows on which the temperature differs from the row before."""
    check_temperatures(trace)
    moving = np.flatnonzero(np.diff(trace["temp_c"]) != 0) + 1
    if moving.size == 0:
        raise MeasureError("the temperature never moves in the trace")
    return [int(row) for row in moving]


def after_first_lock(trace, rows):
    locked = np.flatnonzero(trace["lock"] == 1)
    if locked.size == 0:
        raise MeasureError("lock never asserted in the trace")
    return [row for row in rows if row > locked[0]]


def lock_drops(trace, rows):
    """Falls of lock on the given rows that no CTRL write caused."""
    lock, written = trace["lock"], trace["written"]
    return [row for row in rows if lock[row - 1] == 1 and lock[row] == 0 and not written[row]]


def frequency_error(trace, rows):
    """Largest relative error of the output frequency against N f_ref, each
    averaged over one fb period, on rows locked on both ends of the period.

    Returns (error, row). The period of fb is the reference period plus the
    change of the phase error, so the output runs at N f_ref times
    t_ref / (t_ref + change).
    """
    times, errors, lock = trace["time_s"], trace["phase_error_s"], trace["lock"]
    worst, where = None, None
    for row in rows:
        if row < 1 or not (lock[row] and lock[row - 1]):
            continue
        if math.isnan(errors[row]) or math.isnan(errors[row - 1]):
            raise MeasureError(f"no fb edge near the reference edge at cycle {int(trace['cycle'][row])} "
                               "while locked")
        period = times[row] - times[row - 1]
        error = period / (period + errors[row] - errors[row - 1]) - 1.0
        if worst is None or abs(error) > abs(worst):
            worst, where = error, row
    if worst is None:
        raise MeasureError("no locked row during the ramps")
    return worst, where


def relock_times(trace, writes, hold=32):
    """Settling of each write among writes, judged up to the next write or
    the next moving temperature, whichever comes first."""
    all_writes = write_rows(trace)
    temps = trace["temp_c"]
    moving = np.flatnonzero(np.diff(temps) != 0) + 1
    found = []
    for write in writes:
        if write not in all_writes:
            raise MeasureError(f"row {write} holds no CTRL write")
        later = [row for row in all_writes if row > write] + [len(temps)]
        ramp = moving[moving > write]
        end = min(later[0], int(ramp[0]) if ramp.size else len(temps))
        found.append(settling(trace, write, end, hold=hold))
    return found
