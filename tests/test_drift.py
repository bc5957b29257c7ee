# ---------------------------------------------------------------------------
# test_drift.py  drift bench measurements
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import drift as bench              # noqa: E402
from measure import MeasureError                # noqa: E402
from measure import drift                       # noqa: E402
from measure.model import COLUMNS, read_trace   # noqa: E402

T_REF = 4e-9


def trace_of(rows, errors=None, lock=None, temps=None, written=None):
    """Locked trace at setting 0 with the given columns over rows."""
    trace = {name: np.zeros(rows) for name in COLUMNS}
    trace["cycle"] = np.arange(rows)
    trace["time_s"] = np.arange(rows) * T_REF
    trace["n"] = np.full(rows, 12)
    trace["lock"] = np.array(lock if lock is not None else [1] * rows)
    trace["state"] = np.where(trace["lock"] == 1, 4, 3)
    trace["phase_error_s"] = np.array(errors if errors is not None else [0.0] * rows, dtype=float)
    trace["temp_c"] = np.array(temps if temps is not None else [25.0 + row for row in range(rows)], dtype=float)
    trace["written"] = np.array(written if written is not None else [0] * rows)
    trace["trim"] = np.full(rows, 480)
    return trace


# ---------------------------------------------------------------------------
# Frequency error
# ---------------------------------------------------------------------------
def test_frequency_error_known_answer():
    # fb 4 ps later each period: the output runs at 4 ns / 4.004 ns of N f_ref
    errors = [0.0, 0.0] + [4e-12 * k for k in range(1, 9)]
    error, row = drift.frequency_error(trace_of(10, errors), range(1, 10))
    assert error == pytest.approx(T_REF / (T_REF + 4e-12) - 1, rel=1e-6)
    assert error < 0 and 2 <= row <= 9


@pytest.mark.parametrize("first, second, largest_row", [(3e-12, -5e-12, 4), (-5e-12, 3e-12, 2)])
def test_frequency_error_picks_the_largest_in_both_orders(first, second, largest_row):
    errors = [0.0, 0.0, first, first, first + second, first + second]
    error, row = drift.frequency_error(trace_of(6, errors), range(1, 6))
    assert error == pytest.approx(T_REF / (T_REF - 5e-12) - 1, rel=1e-6)
    assert row == largest_row


def test_frequency_error_refuses_a_missing_fb_edge_in_lock():
    errors = [0.0, 0.0, math.nan, 0.0]
    with pytest.raises(MeasureError, match="no fb edge"):
        drift.frequency_error(trace_of(4, errors), range(1, 4))


def test_frequency_error_skips_rows_out_of_lock():
    errors = [0.0, 0.0, 50e-12, 50e-12, 51e-12]
    error, row = drift.frequency_error(trace_of(5, errors, lock=[1, 1, 0, 1, 1]), range(1, 5))
    assert row == 4 and error == pytest.approx(T_REF / (T_REF + 1e-12) - 1, rel=1e-6)


# ---------------------------------------------------------------------------
# Ramps and lock drops
# ---------------------------------------------------------------------------
def test_ramp_rows_follow_the_moving_temperature():
    trace = trace_of(6, temps=[25.0, 25.0, 26.0, 27.0, 27.0, 26.5])
    assert drift.ramp_rows(trace) == [2, 3, 5]


@pytest.mark.parametrize("temps", [[25.0, 80.0, 126.0], [25.0, -20.0, -40.5]])
def test_temperature_outside_the_range_fails(temps):
    with pytest.raises(MeasureError, match="outside -40 to 125 C"):
        drift.ramp_rows(trace_of(3, temps=temps))


def test_still_temperature_fails():
    with pytest.raises(MeasureError, match="never moves"):
        drift.ramp_rows(trace_of(3, temps=[25.0] * 3))


def test_lock_drops_count_only_falls_without_a_write():
    trace = trace_of(8, lock=[1, 1, 0, 1, 1, 0, 0, 1], written=[0, 0, 0, 0, 0, 1, 0, 0])
    assert drift.lock_drops(trace, range(1, 8)) == [2]
    assert drift.lock_drops(trace, range(3, 8)) == []


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def test_revisits_are_writes_locked_last_at_the_other_end():
    temps = [25.0] * 4 + [125.0] * 4 + [25.0] * 4
    settings = [0, 0, 1, 1, 1, 1, 0, 0, 1, 1, 0, 0]
    written = [1, 0, 1, 0, 0, 0, 1, 0, 1, 0, 1, 0]
    trace = trace_of(12, temps=temps, written=written)
    trace["setting"] = np.array(settings)
    # setting 1 last locked at 25 C, written at 125 C, then at 25 C again;
    # setting 0 last locked at 25 C, written at 125 C, then at 25 C again
    assert bench.revisits(trace) == [6, 8, 10]


def test_commands_ramp_each_setting_both_ways():
    values = {"temp": 25.0, "far_temp": 125.0, "f_ref": 250e6}
    lines = bench.commands(values)
    ramps = [line for line in lines if line.startswith("ramp")]
    assert ramps == ["ramp 1.65 125", "ramp 1.65 25"] * bench.SETTINGS
    assert f"run {round(100 / 1.65 * 250) + bench.RAMP_MARGIN}" in lines


def test_garbled_or_missing_trace_fails(tmp_path):
    path = tmp_path / "drift.trace"
    path.write_text(" ".join(COLUMNS) + "\n" + " ".join(["0"] * (len(COLUMNS) - 1)) + " hot\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_trace(path)
    with pytest.raises(MeasureError, match="no such file"):
        read_trace(tmp_path / "absent.trace")
