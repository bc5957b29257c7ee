# ---------------------------------------------------------------------------
# test_far_table.py  far-end band table from two band sweeps
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError                  # noqa: E402
from measure.vco import write_band_table          # noqa: E402
from model import far_table, params               # noqa: E402

POINTS = [0.245, 0.35, 0.455]


def sweep(path, scales, temp=25.0, corner="typical", describe="abc1234"):
    table = [[1e9 * (1 + 0.1 * band) * scale for scale in scales] for band in range(32)]
    notes = {"corner": corner, "vdd": 0.7, "temp": temp, "run": "somewhere", "describe": describe}
    write_band_table(path, POINTS, table, notes)
    return path


def test_ratio_is_taken_between_the_points_and_held_beyond(tmp_path):
    near = sweep(tmp_path / "near.txt", [1.0, 1.0, 1.0])
    far = sweep(tmp_path / "far.txt", [1.1, 1.15, 1.3], temp=125.0)
    values, _, _ = far_table.far_parameters(params.plan_typical(), near, far)
    plan = params.plan_typical()
    points = plan["vctrl_points"]
    for band in (0, 17, 31):
        for v, f_plan, f_far in zip(points, plan["band_freq"][band], values["far_freq"][band]):
            if v <= 0.245:
                ratio = 1.1
            elif v >= 0.455:
                ratio = 1.3
            elif v <= 0.35:
                ratio = 1.1 + 0.05 * (v - 0.245) / 0.105
            else:
                ratio = 1.15 + 0.15 * (v - 0.35) / 0.105
            assert f_far == pytest.approx(f_plan * ratio, abs=1.0)
    assert values["far_temp"] == 125.0 and values["temp"] == 25.0


@pytest.mark.parametrize("near_notes, far_notes, message", [
    ({}, {"describe": "abc1234-dirty"}, "not clean"),
    ({}, {"corner": "slow"}, "band tables at typical and slow"),
    ({"temp": 125.0}, {}, "measured at 125.0 C"),
])
def test_runs_that_do_not_fit_are_refused(tmp_path, near_notes, far_notes, message):
    near = sweep(tmp_path / "near.txt", [1.0] * 3, **near_notes)
    far = sweep(tmp_path / "far.txt", [1.2] * 3, **{"temp": 125.0, **far_notes})
    with pytest.raises(MeasureError, match=message):
        far_table.far_parameters(params.plan_typical(), near, far)


def test_missing_or_garbled_sweep_fails(tmp_path):
    near = sweep(tmp_path / "near.txt", [1.0] * 3)
    with pytest.raises(MeasureError, match="no such file"):
        far_table.far_parameters(params.plan_typical(), near, tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(near.read_text().replace("1.0000000e+09", "fast", 1))
    with pytest.raises(MeasureError, match="not a number"):
        far_table.far_parameters(params.plan_typical(), near, garbled)
    bare = tmp_path / "bare.txt"
    bare.write_text("\n".join(line for line in near.read_text().splitlines() if not line.startswith("# describe")))
    with pytest.raises(MeasureError, match="lacks its describe note"):
        far_table.far_parameters(params.plan_typical(), bare, near)


def test_committed_typical_parameters_hold_the_far_table():
    values = params.read(Path(__file__).resolve().parent / "cases" / "model_typical.params")
    assert values["temp"] == 25.0 and values["far_temp"] == 125.0
    assert sorted(values["far_freq"]) == list(range(32))
