# ---------------------------------------------------------------------------
# test_spur.py  known answers for the reference spur measurement
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError                                          # noqa: E402
from measure.loop import filter_charges                                   # noqa: E402
from measure.spur import (reference_component, ripple_from_file,          # noqa: E402
                          spur_dbc, zero_charge_offset)

CASES     = Path(__file__).resolve().parent / "cases"
PERIOD    = 4e-9
AMPLITUDE = 50e-6
# A ramp of 100 uV a period puts 32 uV into the sine term when it is left
# in, and 64 uV when its sign is turned round.
RAMP      = 100e-6 / PERIOD


def uneven_grid(periods, per_period=200, seed=3):
    """Time points with steps that vary by up to 40 % either way."""
    generator = np.random.default_rng(seed)
    steps = PERIOD / per_period * (1 + 0.4 * generator.uniform(-1, 1, periods * per_period))
    return np.concatenate(([0.0], np.cumsum(steps)))


def ripple(t, start=0.0):
    omega = 2 * math.pi / PERIOD
    return (0.378 + AMPLITUDE * np.cos(omega * t + 0.7)
            + 0.4 * AMPLITUDE * np.cos(2 * omega * t + 0.2) + RAMP * (t - start))


# ---------------------------------------------------------------------------
# Reference-rate component
# ---------------------------------------------------------------------------

def test_sine_on_a_ramp():
    t = uneven_grid(12)
    start = 1.3 * PERIOD
    amplitude, slope, periods = reference_component(t, ripple(t), PERIOD, start, start + 10 * PERIOD)
    assert periods == 10
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.01)
    assert slope == pytest.approx(RAMP, rel=0.01)


def test_ramp_alone_leaves_no_ripple():
    t = uneven_grid(8)
    amplitude, slope, _ = reference_component(t, 0.3 + RAMP * t, PERIOD, 0.5 * PERIOD, 6.5 * PERIOD)
    assert amplitude < 0.01 * AMPLITUDE
    assert slope == pytest.approx(RAMP, rel=1e-6)


def test_added_sine_adds_as_a_phasor():
    t = uneven_grid(8)
    small, _, _ = reference_component(t, ripple(t), PERIOD, PERIOD, 7 * PERIOD)
    omega = 2 * math.pi / PERIOD
    large, _, _ = reference_component(t, ripple(t) + AMPLITUDE * np.sin(omega * t), PERIOD, PERIOD, 7 * PERIOD)
    assert large == pytest.approx(AMPLITUDE * math.hypot(math.cos(0.7), 1 - math.sin(0.7)), rel=0.01)
    assert small == pytest.approx(AMPLITUDE, rel=0.01)


def test_partial_period_fails():
    t = uneven_grid(12)
    with pytest.raises(MeasureError, match="whole number"):
        reference_component(t, ripple(t), PERIOD, PERIOD, 8.5 * PERIOD)


def test_too_few_periods_fail():
    t = uneven_grid(12)
    with pytest.raises(MeasureError, match="at least"):
        reference_component(t, ripple(t), PERIOD, PERIOD, 4 * PERIOD)


def test_window_outside_the_record_fails():
    t = uneven_grid(6)
    with pytest.raises(MeasureError, match="outside"):
        reference_component(t, ripple(t), PERIOD, 2 * PERIOD, 8 * PERIOD)


# ---------------------------------------------------------------------------
# Spur
# ---------------------------------------------------------------------------

def test_spur_of_a_known_ripple():
    # beta = 2 GHz/V x 1 mV / 250 MHz = 8e-3, sideband 4e-3
    assert spur_dbc(2e9, 1e-3, 250e6) == pytest.approx(-47.959, abs=0.01)
    assert spur_dbc(2e9, 2e-3, 250e6) - spur_dbc(2e9, 1e-3, 250e6) == pytest.approx(6.021, abs=0.01)


def test_spur_refuses_no_ripple_and_a_wide_index():
    with pytest.raises(MeasureError):
        spur_dbc(2e9, 0.0, 250e6)
    with pytest.raises(MeasureError):
        spur_dbc(2e9, 0.1, 250e6)


# ---------------------------------------------------------------------------
# Offset of zero charge
# ---------------------------------------------------------------------------

def test_zero_charge_offset_in_both_orders():
    current = 36e-6
    points = [(offset, current * (offset - 3e-12)) for offset in (-10e-12, 10e-12)]
    for first, second in (points, points[::-1]):
        offset, slope = zero_charge_offset(first, second)
        assert offset == pytest.approx(3e-12, abs=1e-15)
        assert slope == pytest.approx(current, rel=1e-9)


def test_crossed_pump_fails():
    with pytest.raises(MeasureError, match="crossed"):
        zero_charge_offset((0.0, 1e-16), (10e-12, -1e-16))


def test_filter_charges_per_cycle():
    t = np.linspace(0, 4 * PERIOD, 401)
    vc1 = 0.4 + 1e-3 * t / PERIOD
    vctrl = 0.4 + 2e-3 * t / PERIOD
    times = [0.5 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD]
    charges = filter_charges(times, t, vc1, vctrl, 14e-12, 0.7e-12)
    assert charges == pytest.approx([14e-15 + 1.4e-15] * 2, rel=1e-9)


# ---------------------------------------------------------------------------
# Table input
# ---------------------------------------------------------------------------

def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        ripple_from_file(CASES / "spur_no_vctrl.txt", "v(vctrl)", PERIOD, 0.0, 5 * PERIOD)


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="not a number"):
        ripple_from_file(CASES / "spur_garbled.txt", "v(vctrl)", PERIOD, 0.0, 5 * PERIOD)


def test_missing_file_fails():
    with pytest.raises(MeasureError, match="no such file"):
        ripple_from_file(CASES / "spur_absent.txt", "v(vctrl)", PERIOD, 0.0, 5 * PERIOD)
