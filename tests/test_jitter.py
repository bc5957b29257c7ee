# ---------------------------------------------------------------------------
# test_jitter.py  known answers for the jitter estimate
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError             # noqa: E402
from measure import jitter as measure        # noqa: E402
from model import loop_equations             # noqa: E402

CASES  = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 6e9
F_OUT  = 6e9


# ---------------------------------------------------------------------------
# Integral and dB convention
# ---------------------------------------------------------------------------

def test_flat_spectrum_integrates_to_analytic_rms():
    offsets = measure.offsets_grid(10e3, 100e6)
    phase = np.full(offsets.size, 2e-12)                # L = -123 dBc/Hz
    expected = math.sqrt(2e-12 * (100e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert measure.rms_jitter(offsets, phase, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_inverse_square_law_integrates_exactly():
    offsets = np.array([1e4, 3e4, 1e6, 1e8])
    phase = 1e-2 / offsets ** 2
    area = 1e-2 * (1 / 1e4 - 1 / 1e8)
    assert measure.integral(offsets, phase) == pytest.approx(area, rel=1e-9)
    assert measure.rms_jitter(offsets, phase, F_OUT) == pytest.approx(
        math.sqrt(area) / (2 * math.pi * F_OUT), rel=1e-9)


def test_inverse_frequency_segment():
    assert measure.integral([1e3, 1e5], [1.0, 1e-2]) == pytest.approx(1e3 * math.log(100), rel=1e-9)


def test_single_sideband_in_ten_log():
    # S_phi of 2e-10 rad^2/Hz is L = 1e-10, -100 dBc/Hz and not -200 or -97
    assert measure.ssb_dbc([2e-10])[0] == pytest.approx(-100.0)


def test_sources_add_in_power():
    offsets = measure.offsets_grid(10e3, 100e6)
    first, second = np.full(offsets.size, 3e-12), np.full(offsets.size, 1e-12)
    together = measure.rms_jitter(offsets, first + second, F_OUT)
    apart = math.hypot(measure.rms_jitter(offsets, first, F_OUT), measure.rms_jitter(offsets, second, F_OUT))
    assert together == pytest.approx(apart, rel=1e-9)


def test_integral_refuses_bad_spectra():
    with pytest.raises(MeasureError):
        measure.integral([1e4, 1e5], [1.0, -1.0])
    with pytest.raises(MeasureError):
        measure.integral([1e5, 1e4], [1.0, 1.0])
    with pytest.raises(MeasureError):
        measure.integral([1e4, 1e5], [1.0, float("nan")])
    with pytest.raises(MeasureError):
        measure.rms_jitter([1e4, 1e5], [1.0, 1.0], 0)


# ---------------------------------------------------------------------------
# Phase sensitivity from kicked edges
# ---------------------------------------------------------------------------

def synthetic_edges(kicks, shifts, cycles=120, drift=2e-15):
    """Rising and falling edges of a clock whose period creeps by drift a
    cycle squared and which moves by each shift once its kick is past."""
    def edges(position):
        base = 10e-12 + position * PERIOD + drift * position ** 2
        return base + np.array([sum(s for k, s in zip(kicks, shifts) if k < t) for t in base])

    index = np.arange(cycles)
    return edges(index), edges(index + 0.45)


def test_known_shifts_and_phases_come_back():
    kicks = [20.25 * PERIOD, 23.0 * PERIOD, 25.9 * PERIOD, 40.5 * PERIOD]
    shifts = [-0.7e-12, 0.4e-12, -0.2e-12, 0.9e-12]
    rising, falling = synthetic_edges(kicks, shifts)
    found, period, grid = measure.kick_shifts(rising, falling, kicks, 1.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=2e-16)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    phases = measure.kick_phases(kicks, found, period, grid)
    first = (kicks[0] - (10e-12 + 20 * PERIOD + 2e-15 * 20 ** 2)) / PERIOD
    third = (kicks[2] - (10e-12 + 25 * PERIOD + 2e-15 * 25 ** 2 - 0.3e-12)) / PERIOD
    assert phases[0] == pytest.approx(first, abs=2e-3)
    assert phases[2] == pytest.approx(third, abs=2e-3)


def test_advance_is_positive_sensitivity():
    # a 1 fC kick that brings the edges 1 ps earlier at a 100 ps period
    value = measure.sensitivity([-1e-12], 100e-12, 1e-15)[0]
    assert value == pytest.approx(2 * math.pi * 0.01 / 1e-15)
    assert measure.sensitivity([1e-12], 100e-12, 1e-15)[0] == pytest.approx(-value)


def test_lost_edge_is_refused():
    kicks = [20.25 * PERIOD]
    rising, falling = synthetic_edges(kicks, [1e-13])
    with pytest.raises(MeasureError):
        measure.kick_shifts(np.delete(rising, 50), falling, kicks, 1.5 * PERIOD)


def test_kick_without_settled_edge_is_refused():
    kicks = [20.25 * PERIOD, 21.0 * PERIOD]
    rising, falling = synthetic_edges(kicks, [1e-13, 1e-13])
    with pytest.raises(MeasureError):
        measure.kick_shifts(rising, falling, kicks, 1.5 * PERIOD)


def test_kicks_out_of_order_are_refused():
    kicks = [30.25 * PERIOD, 20.25 * PERIOD]
    rising, falling = synthetic_edges(sorted(kicks), [1e-13, 1e-13])
    with pytest.raises(MeasureError):
        measure.kick_shifts(rising, falling, kicks, 1.5 * PERIOD)


def test_periodic_interpolation_in_either_order():
    phases, values = [0.1, 0.6], [2.0, 4.0]
    at = [0.35, 0.85, 0.05]
    forward = measure.periodic_interpolation(phases, values, at)
    backward = measure.periodic_interpolation(phases[::-1], values[::-1], at)
    assert forward == pytest.approx([3.0, 3.0, 2.2])
    assert backward == pytest.approx(forward)


# ---------------------------------------------------------------------------
# Cyclostationary weighting
# ---------------------------------------------------------------------------

def test_steady_noise_and_sensitivity():
    h = np.full(8, 3e13)
    white, term = measure.cyclostationary(h, np.full(8, 1e-23), np.full((8, 2), 4e-22))
    assert white == pytest.approx(9e26 * 1e-23)
    assert term == pytest.approx([9e26 * 4e-22] * 2)


def test_flicker_cancels_when_the_sensitivity_averages_to_zero():
    h = np.array([1.0, -1.0] * 4) * 3e13
    white, term = measure.cyclostationary(h, np.full(8, 1e-23), np.full(8, 4e-22))
    assert white == pytest.approx(9e26 * 1e-23)
    assert term[0] == pytest.approx(0.0, abs=1e-12)


def test_noise_only_where_the_sensitivity_is():
    h = np.array([2e13, 0, 0, 0])
    noise = np.array([1e-22, 0, 0, 0])
    white, term = measure.cyclostationary(h, noise, noise)
    assert white == pytest.approx(4e26 * 1e-22 / 4)
    assert term[0] == pytest.approx((2e13 * 1e-11 / 4) ** 2)


def test_cyclostationary_refuses_negative_noise():
    with pytest.raises(MeasureError):
        measure.cyclostationary([1.0, 1.0], [1e-22, -1e-22], [0.0, 0.0])
    with pytest.raises(MeasureError):
        measure.cyclostationary([1.0, 1.0, 1.0], [1e-22, 1e-22], [0.0, 0.0])


def test_rate_and_frequency_to_phase():
    assert measure.phase_from_rate([(2 * math.pi * 1e3) ** 2], [1e3])[0] == pytest.approx(1.0)
    assert measure.phase_from_frequency([1.0], [1e3])[0] == pytest.approx(1e-6)


def test_duty_cycle():
    assert measure.duty_cycled(1e-22, 1e-20, 0.01) == pytest.approx(1e-24 + 1e-24)
    with pytest.raises(MeasureError):
        measure.duty_cycled(1e-22, 0, 0)


def test_edge_and_reference_timing():
    assert measure.edge_jitter(2e-24, 1e-5, 10e-12) == pytest.approx(math.sqrt(1e-35) / 1e-5)
    assert measure.edge_jitter(2e-24, -1e-5, 10e-12) == pytest.approx(math.sqrt(1e-35) / 1e-5)
    with pytest.raises(MeasureError):
        measure.edge_jitter(2e-24, 0.0, 10e-12)

    # white edge errors fill 0 to f_ref / 2 and integrate back to sigma
    f_ref, sigma = 250e6, 1e-12
    density = measure.timing_to_phase(sigma, f_ref)
    assert density * f_ref / 2 == pytest.approx((2 * math.pi * f_ref * sigma) ** 2)


def test_resistor_noise():
    assert measure.resistor_noise(1e3, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 1e3)


# ---------------------------------------------------------------------------
# Loop shaping
# ---------------------------------------------------------------------------
LOOP = {"icp": 36e-6, "kvco": 1.5e9, "r": 12.6e3, "c1": 16.8e-12, "c2": 0.84e-12, "n": 24, "lag": 2e-9}


def test_open_loop_matches_the_loop_equations():
    offsets = [1e5, 3e6, 5e7]
    gain = measure.open_loop(offsets, **LOOP)
    for offset, value in zip(offsets, gain):
        w = 2 * math.pi * offset
        args = (LOOP["icp"], LOOP["kvco"], LOOP["r"], LOOP["c1"], LOOP["c2"], LOOP["n"])
        assert abs(value) == pytest.approx(loop_equations.magnitude(w, *args))
        margin = loop_equations.phase_margin_deg(w, LOOP["r"], LOOP["c1"], LOOP["c2"], LOOP["lag"])
        assert math.degrees(np.angle(value)) % 360 == pytest.approx((margin - 180) % 360)


def test_shaping_ends():
    gain = measure.open_loop([1e3, 1e9], **LOOP)
    oscillator = measure.oscillator_shaping(gain)
    reference = measure.reference_shaping(gain, LOOP["n"])
    assert oscillator[0] < 1e-4 and oscillator[1] == pytest.approx(1, rel=1e-3)
    assert reference[0] == pytest.approx(LOOP["n"] ** 2, rel=1e-3) and reference[1] < 1e-3


def test_unity_gain_point_of_the_shaping():
    fc, pm = loop_equations.unity_gain(LOOP["icp"], LOOP["kvco"], LOOP["r"], LOOP["c1"], LOOP["c2"],
                                       LOOP["n"], 250e6, LOOP["lag"])
    gain = measure.open_loop([fc], **LOOP)
    assert abs(gain[0]) == pytest.approx(1, rel=1e-6)
    # at unity gain |1 / (1 + G)|^2 = 1 / (2 - 2 cos PM)
    expected = 1 / (2 - 2 * math.cos(math.radians(pm)))
    assert measure.oscillator_shaping(gain)[0] == pytest.approx(expected, rel=1e-6)


def test_resistor_to_vctrl():
    low, high = measure.filter_to_control([1.0, 1e12], 1e4, 10e-12, 1e-12)
    assert low == pytest.approx((10 / 11) ** 2, rel=1e-6)
    assert high == pytest.approx(1 / (2 * math.pi * 1e12 * 1e4 * 1e-12) ** 2, rel=1e-3)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def test_noise_table_known_answer():
    table = measure.read_noise_table(CASES / "jitter_noise.dat", ["onoise_n.xring.n1n"])
    white = table["onoise_n.xring.n1n"] - table["onoise_n.xring.n1n_1overf"]
    assert white == pytest.approx([1e-21] * 3)


@pytest.mark.parametrize("name", ["jitter_noise_garbled.dat", "jitter_noise_short_row.dat",
                                  "jitter_noise_negative.dat", "no_such_table.dat"])
def test_bad_noise_tables_fail(name):
    with pytest.raises(MeasureError):
        measure.read_noise_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        measure.read_noise_table(CASES / "jitter_noise.dat", ["onoise_n.xring.n3p"])


def test_raw_groups_split_white_and_flicker():
    table = measure.read_ascii_raw(CASES / "jitter_noise.raw")
    # the twice-named thermal vector adds up
    assert table["onoise_n.xdac.nu1_id"] == pytest.approx([1e-21, 1e-21])
    groups = measure.contributions(table, {"dac": lambda name: name.startswith("xdac."),
                                           "bias": lambda name: name.startswith("xbias.")})
    white, flicker = groups["dac"]
    assert flicker == pytest.approx([3e-21, 3e-22])
    assert white == pytest.approx([1e-21, 1e-21])
    assert groups["bias"][0] == pytest.approx([1e-21, 1e-21])
    assert groups["bias"][1] == pytest.approx([0.0, 0.0])


def test_short_raw_fails():
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(CASES / "jitter_noise_short.raw")
    with pytest.raises(MeasureError):
        measure.read_ascii_raw(CASES / "jitter_noise.dat")


def test_interpolation_stays_inside_the_grid():
    assert measure.log_interpolation([1e3, 1e5], [1e-20, 1e-22], [1e4])[0] == pytest.approx(1e-21)
    with pytest.raises(MeasureError):
        measure.log_interpolation([1e3, 1e5], [1e-20, 1e-22], [1e6])
