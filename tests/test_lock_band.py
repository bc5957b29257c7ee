# ---------------------------------------------------------------------------
# test_lock_band.py  band choice of the lock band search
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lock_band import LockBandError, choose, estimate, search  # noqa: E402
from benches.loop import lock_point                                    # noqa: E402

POINTS = [0.245, 0.350, 0.455]
WINDOW = (0.245, 0.350, 0.455)
TARGET = 6e9
STEP   = 0.18e9
KVCO   = 2.2e9


def table(base):
    """Every band of a linear band plan, lock points 81.8 mV apart."""
    return [[base + STEP * band + KVCO * (v - POINTS[1]) for v in POINTS] for band in range(32)]


def run_search(base):
    rows = table(base)
    asked = []

    def rows_of(bands):
        asked.append(list(bands))
        return [rows[band] for band in bands]

    guess = estimate({16: rows[16][-1], 24: rows[24][-1]}, TARGET)
    measured = search(rows_of, guess, TARGET, POINTS, WINDOW[1])
    return measured, asked


def whole_table_choice(base):
    """The loop bench's choice with bands 0 to 22 measured, as its fits do."""
    params = {"f_ref": 250e6, "vctrl_points": POINTS, "vl": WINDOW[0], "vmid": WINDOW[1],
              "vh": WINDOW[2], "band_freq": table(base)}
    return lock_point(params, 24, list(range(23)))


@pytest.mark.parametrize("base, band", [(2.1e9, 22), (3.4e9, 14)])
def test_same_band_as_the_whole_table(base, band):
    measured, asked = run_search(base)
    chosen = choose(measured, 24, POINTS, WINDOW)
    assert chosen[0] == band
    assert chosen == pytest.approx(whole_table_choice(base))
    assert len(asked) == 1 and len(measured) == 4


@pytest.mark.parametrize("base, band", [(2.378e9, 20), (2.242e9, 21)])
def test_nearer_of_two_lock_points(base, band):
    # 10 mV above vmid against 72 mV below, then 72 mV above against 10 mV below
    measured, _ = run_search(base)
    chosen, vlock, _ = choose(measured, 24, POINTS, WINDOW)
    assert chosen == band
    assert abs(vlock - WINDOW[1]) == pytest.approx(0.010, abs=1e-6)


def test_estimate_too_high_ends_on_the_same_band():
    rows = table(2.1e9)
    measured, asked = run_search(2.1e9)
    # a first guess one band too high still ends on the same choice
    more = search(lambda bands: [rows[band] for band in bands], 23, TARGET, POINTS, WINDOW[1])
    assert choose(more, 24, POINTS, WINDOW) == choose(measured, 24, POINTS, WINDOW)


def test_no_band_reaches_the_target():
    with pytest.raises(LockBandError, match="does not reach"):
        run_search(0.0)
