# ---------------------------------------------------------------------------
# test_model_measure.py  known answers for relock and cold-start times
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.model_stage import SETTINGS, relock_sequence                # noqa: E402
from measure import MeasureError                                          # noqa: E402
from measure import model as measure                                      # noqa: E402
from measure.model import COLUMNS, longest, read_trace, settlings         # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 4e-9


def write_trace(path, segments, lead=2, reset_after=False):
    """Trace of one write per segment (setting, lock_from, within_from, rows),
    the two counts taken from the write row. Rows before lock_from are in
    SETTLE, rows from within_from have a 5 ps error and the rest 50 ps."""
    rows = []
    cycle = 0

    def add(setting, band, state, lock, written, error):
        nonlocal cycle
        values = [cycle, cycle * PERIOD, setting, setting + 12, band, state, lock, 0, 0,
                  written, error, 0.35, 0.35, 0, 0, 0, 0, 480, 25.0]
        rows.append(" ".join(str(value) for value in values))
        cycle += 1

    for _ in range(lead):
        add(0, 16, 0, 0, 0, "nan")
    for setting, lock_from, within_from, count in segments:
        for index in range(count):
            lock = int(index >= lock_from)
            add(setting, setting + 3, 4 if lock else 3, lock, int(index == 0),
                5e-12 if index >= within_from else 50e-12)
        if reset_after:
            for _ in range(4):
                add(setting, 16, 0, 0, 0, "nan")
    path.write_text(" ".join(COLUMNS) + "\n" + "\n".join(rows) + "\n")
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_hand_written_relocks():
    first, second = settlings(read_trace(CASES / "model_relock.trace"), hold=4)

    # lock (cycle 9) comes after the phase error settles (cycle 7)
    assert first.seconds == pytest.approx(28e-9)
    assert (first.setting, first.n, first.band) == (0, 12, 5)
    assert (first.write_cycle, first.settled_cycle) == (2, 9)
    assert first.vctrl == pytest.approx(0.3505)

    # the phase error leaves 20 ps twice after lock (cycle 16), so the time
    # moves to cycle 21, from which it stays within
    assert second.seconds == pytest.approx(32e-9)
    assert (second.setting, second.n, second.band) == (12, 24, 20)
    assert second.settled_cycle == 21
    assert second.vctrl == pytest.approx(0.363)


def test_hold_longer_than_the_stretch():
    with pytest.raises(MeasureError, match="4 rows, not 5"):
        settlings(read_trace(CASES / "model_relock.trace"), hold=5)


def test_default_hold_of_32_cycles(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [(3, 40, 30, 72)]))
    (only,) = settlings(trace)
    assert only.seconds == pytest.approx(40 * PERIOD)
    trace = read_trace(write_trace(tmp_path / "t.trace", [(3, 40, 30, 71)]))
    with pytest.raises(MeasureError, match="31 rows, not 32"):
        settlings(trace)


def test_nan_phase_error_is_out_of_tolerance(tmp_path):
    path = write_trace(tmp_path / "t.trace", [(3, 2, 2, 12)])
    lines = path.read_text().splitlines()
    cells = lines[2 + 1 + 6].split()                 # header, lead, row 6 of the segment
    cells[COLUMNS.index("phase_error_s")] = "nan"
    lines[2 + 1 + 6] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    (only,) = settlings(read_trace(path), hold=4)
    assert only.seconds == pytest.approx(7 * PERIOD)


def test_reset_ends_the_segment(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [(0, 10, 5, 20), (12, 8, 12, 20)],
                                   reset_after=True))
    first, second = settlings(trace, hold=8)
    assert first.seconds == pytest.approx(10 * PERIOD)
    assert second.seconds == pytest.approx(12 * PERIOD)


# ---------------------------------------------------------------------------
# Worst over settings
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_in_both_orders(tmp_path, order):
    segments = [(2, 10, 5, 20), (9, 6, 13, 20)]
    segments = [segments[index] for index in order]
    items = settlings(read_trace(write_trace(tmp_path / "t.trace", segments)), hold=4)
    worst = longest(items)
    assert worst.setting == 9
    assert worst.seconds == pytest.approx(13 * PERIOD)


def test_longest_of_nothing():
    with pytest.raises(MeasureError):
        longest([])


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_lock_never_asserted(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [(4, 99, 0, 20)]))
    with pytest.raises(MeasureError, match="lock never asserted after the write at cycle 2"):
        settlings(trace, hold=4)


def test_lock_lost_before_the_end(tmp_path):
    path = write_trace(tmp_path / "t.trace", [(4, 3, 3, 12)])
    lines = path.read_text().splitlines()
    cells = lines[-1].split()
    cells[COLUMNS.index("lock")] = "0"
    lines[-1] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="lost"):
        settlings(read_trace(path), hold=4)


def test_no_write(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [], lead=5))
    with pytest.raises(MeasureError, match="no CTRL write"):
        settlings(trace)


@pytest.mark.parametrize("name, message", [
    ("model_missing_column.trace", "lacks vc1_v"),
    ("model_garbled_row.trace", ":4: cell that is not a number"),
    ("model_short_row.trace", ":4: 18 cells"),
    ("model_absent.trace", "no such file"),
])
def test_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read_trace(CASES / name)


def test_columns_out_of_order(tmp_path):
    text = (CASES / "model_relock.trace").read_text().replace("vctrl_v vc1_v ", "vc1_v vctrl_v ", 1)
    (tmp_path / "t.trace").write_text(text)
    with pytest.raises(MeasureError, match="expected"):
        read_trace(tmp_path / "t.trace")


def test_empty_and_header_only(tmp_path):
    (tmp_path / "empty.trace").write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_trace(tmp_path / "empty.trace")
    (tmp_path / "header.trace").write_text(" ".join(COLUMNS) + "\n")
    with pytest.raises(MeasureError, match="no rows"):
        read_trace(tmp_path / "header.trace")


def test_fractional_state_and_repeated_cycle(tmp_path):
    lines = (CASES / "model_relock.trace").read_text().splitlines()
    cells = lines[5].split()
    cells[COLUMNS.index("state")] = "2.5"
    (tmp_path / "state.trace").write_text("\n".join(lines[:5] + [" ".join(cells)] + lines[6:]) + "\n")
    with pytest.raises(MeasureError, match="state is not a whole number"):
        read_trace(tmp_path / "state.trace")
    (tmp_path / "repeat.trace").write_text("\n".join(lines[:6] + lines[5:]) + "\n")
    with pytest.raises(MeasureError, match="does not increase"):
        read_trace(tmp_path / "repeat.trace")



# ---------------------------------------------------------------------------
# Loop filter values
# ---------------------------------------------------------------------------
FILTER = """* filter for a test
.subckt other vctrl vss
Rzero   vctrl  vss     {1k*rscale}
.ends other
.subckt loop_filter vctrl vc1 preset vmid vdd vss
Rzero   vctrl  vc1     {10.5k*rscale}
C1      vc1    vss     {14p*cscale}   $ integrating
C2      vctrl  vss     {0.7p*cscale}
Cw1     presetb vss    {cwire}
.ends loop_filter
"""


def test_filter_values_scale_each_part(tmp_path):
    (tmp_path / "f.sp").write_text(FILTER)
    r, c1, c2 = measure.filter_values(tmp_path / "f.sp", 1.2, 0.8)
    assert r == pytest.approx(12.6e3)
    assert c1 == pytest.approx(11.2e-12)
    assert c2 == pytest.approx(0.56e-12)


def test_filter_values_of_the_project():
    r, c1, c2 = measure.filter_values(ROOT / "spice/loop_filter.sp", 1.0, 1.0)
    assert (r, c1, c2) == pytest.approx((10.5e3, 14e-12, 0.7e-12))


@pytest.mark.parametrize("old, new, message", [
    ("{14p*cscale}", "{14p*rscale}", "C1 is not written"),
    ("{14p*cscale}", "14p", "C1 is not written"),
    ("C2      vctrl", "* C2    vctrl", "lacks C2"),
    ("{10.5k*rscale}", "{10.5x*rscale}", "not a SPICE number"),
    (".ends loop_filter", "C1 vc1 vss {1p*cscale}\n.ends loop_filter", "C1 given twice"),
])
def test_filter_values_garbled(tmp_path, old, new, message):
    (tmp_path / "f.sp").write_text(FILTER.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        measure.filter_values(tmp_path / "f.sp", 1.0, 1.0)
    with pytest.raises(MeasureError, match="no such file"):
        measure.filter_values(tmp_path / "absent.sp", 1.0, 1.0)


# ---------------------------------------------------------------------------
# Band table for the model
# ---------------------------------------------------------------------------
POINTS = [0.245, 0.35, 0.455]


def test_slope_of_a_parabola():
    # f = 4 GHz + 2 GHz/V (v - 0.35) - 6 GHz/V^2 (v - 0.35)^2
    rows = [4e9 + 2e9 * (v - 0.35) - 6e9 * (v - 0.35) ** 2 for v in POINTS]
    for v in (0.245, 0.30, 0.35, 0.42):
        assert measure.slope_at(POINTS, rows, v) == pytest.approx(2e9 - 12e9 * (v - 0.35), rel=1e-9)
    assert measure.slope_at(POINTS[:2], rows[:2], 0.4) == pytest.approx((rows[1] - rows[0]) / 0.105)
    falling = [4e9 - 2e9 * (v - 0.35) for v in POINTS]
    assert measure.slope_at(POINTS, falling, 0.35) == pytest.approx(-2e9)
    with pytest.raises(MeasureError):
        measure.slope_at(POINTS, rows[:2], 0.35)


def table(bands, low=2.0e9, step=0.2e9, span=0.4e9):
    """Bands at (VL, centre, VH) that rise by step, each spanning span."""
    return {band: [low + band * step + span * share for share in (0.0, 0.5, 1.0)] for band in bands}


def test_bands_to_add_going_up():
    # band b reaches 2.4 + 0.2 b GHz at VH, so 6.0 GHz first at band 18
    assert measure.bands_to_add(table(range(16, 19)), 1, 6.0e9) == 1
    assert measure.bands_to_add(table(range(16, 20)), 1, 6.0e9) == 0
    assert measure.bands_to_add(table(range(16, 18)), 1, 6.0e9) == 2
    assert measure.bands_to_add(table(range(16, 17)), 1, 6.0e9) == 1
    assert measure.bands_to_add(table(range(16, 32), step=0.05e9), 1, 6.0e9) == 0


def test_bands_to_add_going_down():
    # band b is down to 2.0 + 0.2 b GHz at VL, so 3.0 GHz first at band 5
    assert measure.bands_to_add(table(range(15, 4, -1)), -1, 3.0e9) == 1
    assert measure.bands_to_add(table(range(15, 3, -1)), -1, 3.0e9) == 0
    assert measure.bands_to_add(table(range(15, 8, -1)), -1, 3.0e9) == 5
    # the VH column would stop the search two bands early
    assert measure.bands_to_add(table(range(15, 6, -1)), -1, 3.0e9) == 3


def test_bands_to_add_refuses():
    with pytest.raises(MeasureError, match="contiguous"):
        measure.bands_to_add(table([16, 18]), 1, 6.0e9)
    with pytest.raises(MeasureError, match="rise"):
        measure.bands_to_add(table(range(16, 19), step=-0.2e9), 1, 9.0e9)
    with pytest.raises(MeasureError, match="no band"):
        measure.bands_to_add({}, 1, 6.0e9)
    with pytest.raises(MeasureError, match="direction"):
        measure.bands_to_add(table([16]), 0, 6.0e9)


def test_fill_bands_extends_both_ends():
    rows = measure.fill_bands(table(range(5, 9)))
    assert len(rows) == 32
    for band in (0, 5, 8, 31):
        assert rows[band] == pytest.approx(table([band])[band])
    floored = measure.fill_bands(table(range(20, 23), low=-3e9), floor=1e8)
    assert floored[0] == [1e8, 1e8, 1e8]
    with pytest.raises(MeasureError, match="contiguous"):
        measure.fill_bands(table([4, 6]))
    with pytest.raises(MeasureError, match="two"):
        measure.fill_bands(table([4]))


def test_unmeasured_visits(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [(3, 2, 2, 6)]))
    assert measure.unmeasured_visits(trace, table(range(6, 17))) == []
    assert measure.unmeasured_visits(trace, table(range(7, 17)))[0] == (2, 6)


# ---------------------------------------------------------------------------
# Loop figures over the settings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("reverse", [False, True])
def test_loop_extremes_in_both_orders(reverse):
    rows = [{"n": 12, "fc_hz": 7.5e6, "pm_deg": 61.0},
            {"n": 18, "fc_hz": 3.5e6, "pm_deg": 63.0},
            {"n": 24, "fc_hz": 5.0e6, "pm_deg": 57.5}]
    found = measure.loop_extremes(rows[::-1] if reverse else rows)
    assert found["bw_min_mhz"] == pytest.approx((3.5, 18))
    assert found["bw_max_mhz"] == pytest.approx((7.5, 12))
    assert found["pm_min_deg"] == pytest.approx((57.5, 24))


def test_loop_extremes_refuse():
    with pytest.raises(MeasureError, match="no setting"):
        measure.loop_extremes([])
    with pytest.raises(MeasureError, match="not finite"):
        measure.loop_extremes([{"n": 12, "fc_hz": math.nan, "pm_deg": 60.0}])


# ---------------------------------------------------------------------------
# Relock order and phase step
# ---------------------------------------------------------------------------
def test_relock_sequence():
    sequence = relock_sequence()
    assert sequence == relock_sequence()
    assert sequence[:2] == [0, SETTINGS - 1]
    assert sorted(sequence[2:]) == list(range(SETTINGS))
    visits = [SETTINGS - 1] + sequence
    assert all(earlier != later for earlier, later in zip(visits, visits[1:]))
    for seed in range(20):
        again = [SETTINGS - 1] + relock_sequence(seed)
        assert all(earlier != later for earlier, later in zip(again, again[1:]))


def test_step_cycle_from_the_log():
    assert measure.step_cycle("model corner typical\nref step -1.000000e-10 s from cycle 539\n") == 539
    with pytest.raises(MeasureError, match="0 phase steps"):
        measure.step_cycle("model finished after 600 reference cycles\n")
    with pytest.raises(MeasureError, match="2 phase steps"):
        measure.step_cycle("ref step 1e-10 s from cycle 5\nref step 1e-10 s from cycle 9\n")


def test_step_errors(tmp_path):
    trace = read_trace(write_trace(tmp_path / "t.trace", [(3, 0, 0, 40)]))
    trace["phase_error_s"][30:] = np.arange(12) * 1e-12
    assert measure.step_errors(trace, 30, 5, hold=8) == pytest.approx([0, 1e-12, 2e-12, 3e-12, 4e-12])
    with pytest.raises(MeasureError, match="5 cycles after the step, not 6"):
        measure.step_errors(trace, 37, 6, hold=8)
    with pytest.raises(MeasureError, match="no row for cycle"):
        measure.step_errors(trace, 99, 2, hold=8)
    trace["lock"][25] = 0
    with pytest.raises(MeasureError, match="lock was not held"):
        measure.step_errors(trace, 30, 2, hold=8)
    trace["lock"][25] = 1
    trace["phase_error_s"][32] = np.nan
    with pytest.raises(MeasureError, match="missing"):
        measure.step_errors(trace, 30, 4, hold=8)


def test_step_response_of_the_plan_model(tmp_path, model_binary):
    from benches.model_stage import BenchError, step_response
    from model.params import plan_typical

    later = step_response(plan_typical(), tmp_path / "later", 24, 100e-12, 12, binary=model_binary)
    earlier = step_response(plan_typical(), tmp_path / "earlier", 24, -60e-12, 12, binary=model_binary)
    assert later[0] == pytest.approx(100e-12, abs=1e-12)
    assert earlier[0] == pytest.approx(-60e-12, abs=1e-12)
    assert 0 < later[6] < 0.8 * later[0] and 0 > earlier[6] > 0.8 * earlier[0]
    assert later[6] / later[0] == pytest.approx(earlier[6] / earlier[0], abs=0.02)
    with pytest.raises(BenchError, match="outside"):
        step_response(plan_typical(), tmp_path / "wrong", 25, 100e-12, 12, binary=model_binary)


def test_lock_point_before_the_step():
    cycles = np.arange(40, 80)
    trace = {"cycle": cycles, "band": np.where(cycles < 50, 20, 21),
             "vc1_v": np.where(cycles < 60, 0.30, 0.44)}
    trace["vc1_v"][cycles == 70] = 0.60
    assert measure.lock_before(trace, 78, hold=7) == (21, pytest.approx(0.44))
    assert measure.lock_before(trace, 72, hold=4) == (21, pytest.approx((0.60 + 3 * 0.44) / 4))
    with pytest.raises(MeasureError, match="no row"):
        measure.lock_before(trace, 99, hold=8)
    with pytest.raises(MeasureError, match="rows before"):
        measure.lock_before(trace, 45, hold=8)


def test_bands_below_the_middle_are_wanted_unless_the_search_goes_up():
    from benches.model_stage import BenchError, search_goes_up
    rows = {16: [3.6e9, 3.9e9, 4.2e9], 17: [3.8e9, 4.1e9, 4.4e9]}
    assert search_goes_up(rows, 24)
    assert not search_goes_up(rows, 16)
    assert not search_goes_up(rows, 12)
    with pytest.raises(BenchError, match="band 16"):
        search_goes_up({17: rows[17]}, 24)
