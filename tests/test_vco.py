# ---------------------------------------------------------------------------
# test_vco.py  known answers for the band table figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spicerun, vco as bench                             # noqa: E402
from measure import MeasureError                                       # noqa: E402
from measure.vco import (at_vctrl, bias_steps, kvco_centre, kvco_ratio,  # noqa: E402
                         largest_step, least_overlap, overlaps,
                         plateau_frequencies, plateau_means, read_band_table,
                         setting_bands, switch_steps, vco_figures,
                         window_frequency, window_mean, window_points,
                         write_band_table)

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 0.7
VL, VM, VH = 0.245, 0.35, 0.455
POINTS = [VL, VM, VH]


def pulses(t, rises, width, edge=10e-12, high=VDD):
    """Trapezoid pulses whose mid-level crossings are at rises and rises + width."""
    knots_t, knots_v = [t[0]], [0.0]
    for rise in rises:
        knots_t += [rise - edge / 2, rise + edge / 2, rise + width - edge / 2, rise + width + edge / 2]
        knots_v += [0.0, high, high, 0.0]
    knots_t.append(t[-1])
    knots_v.append(0.0)
    return np.interp(t, knots_t, knots_v)


def line_table(offsets, slopes, points=POINTS):
    """Straight tuning curves f = offset + slope (v - VM)."""
    return [[offset + slope * (v - VM) for v in points] for offset, slope in zip(offsets, slopes)]


# ---------------------------------------------------------------------------
# Frequency from edges
# ---------------------------------------------------------------------------
# Periods of 200 ps then 250 ps with 60 ps pulses. Over the window the rising
# edges give 6 cycles in 1.35 ns. Falling edges would give 5 cycles in 1.1 ns,
# and both edges together twice the rate.
RISES = np.array([1.000, 1.200, 1.400, 1.600, 1.850, 2.100, 2.350]) * 1e-9


def test_frequency_from_rising_edges():
    t = np.arange(0, 3e-9, 1e-12)
    v = pulses(t, RISES, width=60e-12)
    [found] = plateau_frequencies(t, v, VDD / 2, [(0.95e-9, 2.40e-9)])
    assert found == pytest.approx(6 / 1.35e-9, rel=1e-6)


def test_frequency_of_each_plateau():
    t = np.arange(0, 8e-9, 1e-12)
    rises = np.concatenate([0.1e-9 + np.arange(15) * 0.25e-9, 4.0e-9 + np.arange(20) * 0.18e-9])
    v = pulses(t, rises, width=80e-12)
    found = plateau_frequencies(t, v, VDD / 2, [(0.5e-9, 3.5e-9), (4.5e-9, 7.5e-9)])
    assert found == pytest.approx([4e9, 1 / 0.18e-9], rel=1e-6)


def test_frequency_needs_a_whole_cycle():
    assert window_frequency(RISES, 0.9e-9, 1.3e-9) == pytest.approx(5e9)
    with pytest.raises(MeasureError, match="0 whole cycles"):
        window_frequency(RISES, 0.9e-9, 1.1e-9)
    with pytest.raises(MeasureError, match="0 whole cycles"):
        window_frequency([], 0.0, 1e-9)
    with pytest.raises(MeasureError, match="1 whole cycles"):
        window_frequency(RISES, 0.9e-9, 1.3e-9, least_cycles=2)


def test_lost_edge_is_refused():
    edges = np.delete(np.arange(12) * 200e-12, 6)
    with pytest.raises(MeasureError, match="irregular"):
        window_frequency(edges, 0.0, 3e-9)


# ---------------------------------------------------------------------------
# KVCO and interpolation
# ---------------------------------------------------------------------------

def test_kvco_is_the_slope_at_the_centre():
    # f = 5 GHz + 2 GHz/V (v - VM) + 4 GHz/V^2 (v - VM)^2
    frequencies = [5e9 + 2e9 * (v - VM) + 4e9 * (v - VM) ** 2 for v in POINTS]
    assert kvco_centre(POINTS, frequencies, VM) == pytest.approx(2e9, rel=1e-9)


def test_kvco_from_uneven_points():
    points = [0.20, 0.30, 0.38, 0.50]
    frequencies = [5e9 + 2e9 * (v - VM) + 4e9 * (v - VM) ** 2 for v in points]
    assert kvco_centre(points, frequencies, VM) == pytest.approx(2e9, rel=1e-9)


def test_kvco_keeps_its_sign():
    assert kvco_centre(POINTS, [5.2e9, 5.0e9, 4.8e9], VM) == pytest.approx(-0.2e9 / 0.105, rel=1e-9)


def test_interpolation_extrapolates_end_segments():
    assert at_vctrl(POINTS, [4e9, 5e9, 5.5e9], 0.14) == pytest.approx(3e9)
    assert at_vctrl(POINTS, [4e9, 5e9, 5.5e9], 0.56) == pytest.approx(6e9)
    assert at_vctrl(POINTS, [4e9, 5e9, 5.5e9], 0.4025) == pytest.approx(5.25e9)


# ---------------------------------------------------------------------------
# Worst of the bands, in both orders
# ---------------------------------------------------------------------------
# Spans of 420, 300 and 420 MHz. The pair overlaps are 210 and 315 MHz, so the
# shares of the wider span are 0.5 and 0.75 (0.7 and 1.05 of the narrower).

def test_least_overlap_first_pair():
    table = [[4.79e9, 5.00e9, 5.21e9], [5.00e9, 5.15e9, 5.30e9], [4.985e9, 5.195e9, 5.405e9]]
    assert overlaps(POINTS, table, VL, VH) == pytest.approx([0.5, 0.75])
    assert least_overlap(POINTS, table, VL, VH) == (0, pytest.approx(0.5))


def test_least_overlap_last_pair():
    table = [[4.79e9, 5.00e9, 5.21e9], [4.895e9, 5.045e9, 5.195e9], [4.985e9, 5.195e9, 5.405e9]]
    assert overlaps(POINTS, table, VL, VH) == pytest.approx([0.75, 0.5])
    assert least_overlap(POINTS, table, VL, VH) == (1, pytest.approx(0.5))


def test_gap_gives_negative_overlap():
    table = [[4.79e9, 5.00e9, 5.21e9], [5.31e9, 5.52e9, 5.73e9]]
    assert least_overlap(POINTS, table, VL, VH)[1] == pytest.approx(-0.1 / 0.42)


def test_falling_band_is_refused():
    table = [[4.79e9, 5.00e9, 5.21e9], [5.3e9, 5.2e9, 5.1e9]]
    with pytest.raises(MeasureError, match="band 1 does not rise"):
        least_overlap(POINTS, table, VL, VH)


@pytest.mark.parametrize("values", [[1.5e9, 2e9, 3e9], [3e9, 2e9, 1.5e9], [2e9, 3e9, 1.5e9]])
def test_kvco_ratio_any_order(values):
    assert kvco_ratio(values) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[], [2e9, -1e9], [2e9, 0.0], [2e9, float("nan")]])
def test_kvco_ratio_refuses(values):
    with pytest.raises(MeasureError):
        kvco_ratio(values)


# ---------------------------------------------------------------------------
# Band of each setting
# ---------------------------------------------------------------------------

def test_setting_takes_nearest_centre_upper():
    # 5.0 GHz lies in bands 0 and 1, and band 1's centre is nearer. 5.5 GHz
    # lies in band 2 alone and 6.0 GHz in none.
    table = line_table([4.85e9, 5.05e9, 5.35e9], [2e9] * 3)
    used = setting_bands(POINTS, table, VL, VM, VH, settings=[20, 22, 24])
    assert used == {20: 1, 22: 2, 24: None}


def test_setting_takes_nearest_centre_lower():
    table = line_table([4.98e9, 5.15e9], [2e9] * 2)
    assert setting_bands(POINTS, table, VL, VM, VH, settings=[20]) == {20: 0}


def test_setting_tie_takes_lower_band():
    table = line_table([4.9e9, 5.1e9], [2e9] * 2)
    assert setting_bands(POINTS, table, VL, VM, VH, settings=[20]) == {20: 0}


def test_figures_of_a_band_plan():
    # 32 bands 180 MHz apart from 2.0 GHz at the centre, KVCO rising with the
    # band. Bands 0 to 3 and 28 to 31 serve no setting and carry KVCO values
    # that would move the ratio if they were counted.
    offsets = [2.0e9 + 0.18e9 * band for band in range(32)]
    slopes = [2.0e9 * (1 + 0.02 * band) for band in range(32)]
    slopes[0], slopes[31] = 0.5e9 * 2.1, 6e9
    table = line_table(offsets, slopes)
    figures = vco_figures(POINTS, table, VDD)

    assert figures["fmin_ghz"] == pytest.approx((2.0e9 - 0.105 * 1.05e9) / 1e9)
    assert figures["fmax_ghz"] == pytest.approx((2.0e9 + 31 * 0.18e9 + 0.105 * 6e9) / 1e9)
    used = [figures[f"n{n}_band"] for n in range(12, 25)]
    assert used[0] == 6 and used[-1] == 22
    assert figures["kvco_ratio"] == pytest.approx((1 + 0.02 * 22) / (1 + 0.02 * 6))
    assert figures["uncovered_settings"] == 0

    # Bands 0 and 1 overlap least, 144.45 MHz of band 1's 428.4 MHz span.
    assert figures["overlap_band"] == 0
    assert figures["overlap_pct"] == pytest.approx(100 * 144.45 / 428.4)
    assert figures["step_min_mhz"] == pytest.approx(180)
    assert figures["step_max_mhz"] == pytest.approx(180)


def test_window_points_follow_vdd():
    assert window_points(0.665) == pytest.approx((0.23275, 0.3325, 0.43225))
    with pytest.raises(MeasureError):
        window_points(0.0)


# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------

def test_band_table_round_trip(tmp_path):
    table = line_table([2e9 + 0.18e9 * band for band in range(4)], [2e9] * 4)
    write_band_table(tmp_path / "table.txt", POINTS, table, {"corner": "typical", "vdd": 0.7})
    notes, points, read = read_band_table(tmp_path / "table.txt")
    assert notes == {"corner": "typical", "vdd": "0.7"}
    assert points == pytest.approx(POINTS)
    assert np.allclose(read, table, rtol=1e-7)


@pytest.mark.parametrize("name, message", [
    ("vco_absent.txt",        "no such file"),
    ("vco_no_header.txt",     "no header line"),
    ("vco_bad_header.txt",    "header does not begin with band"),
    ("vco_short_row.txt",     ":5: 3 cells"),
    ("vco_band_order.txt",    ":5: band 2 where 1 was due"),
    ("vco_text_cell.txt",     ":5: cell that is not a number"),
    ("vco_not_finite.txt",    ":4: cell that is not finite"),
    ("vco_points_order.txt",  "must ascend"),
    ("vco_zero.txt",          "band 1 holds a frequency that is not a positive number"),
    ("vco_one_band.txt",      "1 bands"),
])
def test_garbled_band_table(name, message):
    with pytest.raises(MeasureError, match=message):
        read_band_table(CASES / name)


# ---------------------------------------------------------------------------
# Bench deck
# ---------------------------------------------------------------------------

def test_mismatch_draw_keeps_comments(tmp_path):
    target = bench.mismatch_netlist(CASES / "vco_cells.spice", tmp_path / "cells.spice")
    lines = target.read_text().splitlines()
    assert lines[2] == "Nvtoi fine vctrl degen vss nmos_lvt l=40n nfin=480 delvtrand={agauss(0,sigma_vt,1)} $ wide"
    assert lines[3] == "NM0 d g VSS VSS nmos_lvt l=2e-08 nfin=3 delvtrand={agauss(0,sigma_vt,1)} $x=0.071 $y=0.027"
    assert lines[4] == "Rdeg degen vss {1.7k*rscale}"
    assert sum("delvtrand" in line for line in lines) == 2


def test_loose_net_is_refused():
    instances = ["Xbias ibias nbias pbias vdd vss bias",
                 "Xdac band4 band3 band2 band1 band0 pbias iband vdd vss band_dac",
                 "Xring iband vctrl clk pfilter vdd vss ring"]
    with pytest.raises(spicerun.SimulationError, match="pfilter"):
        bench.oscillator_nets(instances)
    assert "pbias" in bench.oscillator_nets(instances[1:2] + ["Xring iband vctrl clk vdd vss ring"])


def test_top_level_oscillator_is_driven():
    instances = bench.parent_instances()
    assert [line.split()[0] for line in instances] == list(bench.BLOCKS)
    assert "iband" in bench.oscillator_nets(instances)


def test_plateaus_step_band_bits_and_vctrl():
    points = bench.sweep_points([0.35, 0.5, 0.65], [15, 16])
    assert points == [(15, 0.35), (15, 0.5), (15, 0.65), (16, 0.65), (16, 0.5), (16, 0.35)]
    windows = bench.schedule(points)
    assert [stop for _, stop, _ in windows[:-1]] == pytest.approx([start for start, _, _ in windows[1:]])
    assert all(start < begin < stop for start, stop, begin in windows)

    pbias = {15: 0.3204, 16: 0.3202}
    control, bits, held = bench.sources(points, windows, pbias)
    assert [share for _, share in control] == [0.35, 0.35, 0.5, 0.5, 0.65, 0.65, 0.5, 0.5, 0.35]
    # 15 to 16 flips every bit at the fourth plateau, and pbias follows
    fourth = windows[3][0]
    for bit, levels in enumerate(bits):
        assert [time for time, _ in levels] == pytest.approx([0.0, fourth, fourth + bench.EDGE])
        assert levels[-1][1] == (1 if bit == 0 else 0)
    assert held == [(0.0, 0.3204), (fourth, 0.3204), (fourth + bench.EDGE, 0.3202)]


def test_settling_scales_with_band():
    # a band 31 plateau settles over BAND_SETTLE cycles, a band 0 one over the least
    assert bench.settle_cycles(bench.BAND_SETTLE, 31) == bench.BAND_SETTLE
    assert bench.settle_cycles(bench.BAND_SETTLE, 0) == bench.LEAST_SETTLE
    windows = bench.schedule([(0, 0.35), (31, 0.35)])
    assert windows[1][2] - windows[1][0] == pytest.approx(bench.BAND_SETTLE / bench.PLAN[1])
    assert windows[0][1] - windows[0][2] == pytest.approx(bench.MEASURE / bench.PLAN[0])


def test_step_follows_the_highest_band():
    assert bench.time_step([(0, 0.35), (1, 0.35)]) == pytest.approx(bench.MAX_STEP)
    assert bench.time_step([(0, 0.35), (1, 0.35)], temp=-40) == pytest.approx(bench.COLD_STEP)
    assert bench.time_step([(30, 0.35), (31, 0.35)]) == pytest.approx(1 / (50 * bench.PLAN[1]))


def test_sweep_drives_the_bits_through_the_parent_buffers():
    points = bench.sweep_points([0.35, 0.5, 0.65], [15, 16])
    deck = bench.sweep_deck({"header": "h.spice"}, points, {15: 0.32, 16: 0.32}, "n.spice", step=2.5e-12)
    lines = [line.split() for line in deck.splitlines() if line[:1].isalpha()]
    for bit in range(5):
        [buffer] = [words for words in lines if f"band{bit}" in words[1:-1] and words[-1].startswith("HB1")]
        assert buffer == bench.parent_instances((f"Xbb{bit}",))[0].split()
        # only the buffer drives the bit, and a source drives the buffer
        assert [words[0] for words in lines if f"band{bit}" in words[1:3] and words[0][0] in "VRvr"] == []
        assert any(words[0] == f"Vb{bit}" and words[1] == f"lband{bit}" for words in lines)
    assert "tstep=2.500e-12" in deck and "tran 5.0000e-13" in deck


def test_band_sweep_takes_the_schematic_bit_buffers(tmp_path, monkeypatch):
    corner = {"vdd": VDD, "netlist": str(spicerun.kit_cells(tmp_path))}
    netlists = []
    monkeypatch.setattr(bench, "bias_points",
                        lambda corner, folder, netlist, bands, share, seed=None: {band: 0.3 for band in bands})
    monkeypatch.setattr(bench, "sweep", lambda corner, folder, points, pbias, netlist, seed=None, step=None:
                        netlists.append(Path(netlist).read_text()) or [1e9] * len(points))
    for schematic in (False, True):
        bench.band_table(corner, tmp_path / f"run{schematic}", POINTS, bands=[16], workers=1,
                         schematic_buffers=schematic)
    extracted, schematic = netlists
    assert "PM_HB1xp67_ASAP7_75t_L" in extracted
    assert "PM_HB1xp67_ASAP7_75t_L" not in schematic
    assert schematic.count(".subckt HB1xp67_ASAP7_75t_L ") == 1
    assert "PM_NAND2xp5_ASAP7_75t_L" in schematic


def test_crossing_takes_supply_and_temperature():
    values = bench.corner_values("slow_cold")
    assert (values["process"], values["vdd"], values["temp"], values["rscale"]) == ("ss", 0.665, -40, 1.2)
    values = bench.corner_values("fast_hot")
    assert (values["process"], values["vdd"], values["temp"], values["rscale"]) == ("ff", 0.665, 125, 0.8)
    with pytest.raises(spicerun.SimulationError, match="no corner nokit"):
        bench.corner_values("nokit")


def test_bias_points_need_both_ends(tmp_path):
    (tmp_path / "bias.log").write_text("pbias 0 0.320519\n")
    with pytest.raises(spicerun.SimulationError, match=r"no pbias for bands \[31\]"):
        bench.read_bias_points(tmp_path / "bias.log", [0, 31])
    (tmp_path / "bias.log").write_text("pbias 0 0.320519\npbias 31 nan(ind)\n")
    with pytest.raises(spicerun.SimulationError, match="unreadable"):
        bench.read_bias_points(tmp_path / "bias.log", [0, 31])


# ---------------------------------------------------------------------------
# pbias step at a band switch
# ---------------------------------------------------------------------------
# pbias at 300 mV steps by -20 uV at 2 ns and +35 uV at 9 ns, each settling
# with 0.4 ns and then drifting back with the filter's 3 us. A 6 GHz ripple
# of 50 uV rides on top. Read 4 to 6 ns after each switch against the 1.5 ns
# before it, the steps come out within 0.5 %, and a swapped window would
# give them with the other sign.
SWITCHES = [2e-9, 9e-9]
STEPS    = [-20e-6, 35e-6]


def pbias_wave(t):
    v = np.full_like(t, 0.3)
    for switch, step in zip(SWITCHES, STEPS):
        after = np.clip(t - switch, 0, None)
        v += np.where(t > switch, step * (1 - np.exp(-after / 0.4e-9)) * np.exp(-after / 3e-6), 0)
    return v + 50e-6 * np.sin(2 * np.pi * 6e9 * t)


def uneven_times(stop):
    coarse = np.arange(0, stop, 7e-12)
    fine = np.concatenate([switch + np.arange(0, 0.2e-9, 1e-12) for switch in SWITCHES])
    return np.unique(np.concatenate([coarse, fine, [stop]]))


def test_bias_steps_known_answer():
    t = uneven_times(16e-9)
    steps = switch_steps(t, pbias_wave(t), SWITCHES, 1.5e-9, (4e-9, 6e-9))
    assert steps == pytest.approx(STEPS, rel=5e-3)


def test_bias_steps_from_a_table(tmp_path):
    t = uneven_times(16e-9)
    rows = "\n".join(f"{time:.9e} {value:.9e}" for time, value in zip(t, pbias_wave(t)))
    (tmp_path / "switch.dat").write_text("time v(pbias)\n" + rows + "\n")
    steps = bias_steps(tmp_path / "switch.dat", SWITCHES, 1.5e-9, (4e-9, 6e-9))
    assert steps == pytest.approx(STEPS, rel=5e-3)


def test_window_mean_weights_by_time():
    # 1 V for 1 ns then 4 V for 3 ns, sampled unevenly
    t = np.array([0.0, 0.2e-9, 1.0e-9, 1.0e-9, 2.5e-9, 4.0e-9])
    v = np.array([1.0, 1.0, 1.0, 4.0, 4.0, 4.0])
    assert window_mean(t, v, 0.0, 4e-9) == pytest.approx(3.25)
    assert window_mean(t, v, 0.5e-9, 1.5e-9) == pytest.approx(2.5)


def test_plateau_means():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.where(t < 2e-9, 0.34, 0.37) + 0.02 * np.sin(2 * np.pi * 5e9 * t)
    assert plateau_means(t, v, [(0.2e-9, 1.8e-9), (2.2e-9, 3.8e-9)]) == pytest.approx([0.34, 0.37], abs=1e-6)


@pytest.mark.parametrize("steps, index, worst", [
    ([15e-6, -25e-6, 5e-6], 1, -25e-6),
    ([5e-6, -25e-6, 15e-6], 1, -25e-6),
    ([-15e-6, 25e-6], 1, 25e-6),
    ([25e-6, -15e-6], 0, 25e-6),
])
def test_largest_step_keeps_its_sign(steps, index, worst):
    assert largest_step(steps) == (index, pytest.approx(worst))


@pytest.mark.parametrize("steps", [[], [1e-6, float("nan")]])
def test_largest_step_refuses(steps):
    with pytest.raises(MeasureError):
        largest_step(steps)


def test_read_window_must_end_before_the_next_switch():
    t = uneven_times(16e-9)
    with pytest.raises(MeasureError, match="reaches the switch"):
        switch_steps(t, pbias_wave(t), SWITCHES, 1.5e-9, (4e-9, 8e-9))


def test_run_too_short_for_the_last_read():
    t = uneven_times(13e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        switch_steps(t, pbias_wave(t), SWITCHES, 1.5e-9, (4e-9, 6e-9))


def test_bad_samples_are_refused():
    t = uneven_times(16e-9)
    v = pbias_wave(t)
    v[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        switch_steps(t, v, SWITCHES, 1.5e-9, (4e-9, 6e-9))
    with pytest.raises(MeasureError, match="differ in shape"):
        switch_steps(t, pbias_wave(t)[:-1], SWITCHES, 1.5e-9, (4e-9, 6e-9))
    with pytest.raises(MeasureError, match="no switch"):
        switch_steps(t, pbias_wave(t), [], 1.5e-9, (4e-9, 6e-9))


@pytest.mark.parametrize("name, message", [
    ("vco_switch_absent.dat",    "no such file"),
    ("vco_switch_garbled.dat",   ":4: cell that is not a number"),
    ("vco_switch_no_pbias.dat",  "no column 'v\\(pbias\\)'"),
])
def test_garbled_switch_table(name, message):
    with pytest.raises(MeasureError, match=message):
        bias_steps(CASES / name, [1e-9], 0.5e-9, (0.5e-9, 1e-9))


def test_switch_chain_visits_the_lock_bands():
    chain = bench.switch_chain((22, 6))
    assert chain == [16, 27, 16, 22, 16, 6, 22, 6]
    figures = bench.switch_figures([1e-6, -2e-6, 3e-6, -4e-6, 5e-6, -6e-6, 0.5e-6])
    assert figures == {"pbias_step_uv": pytest.approx(6), "pbias_step_n24_uv": pytest.approx(3),
                       "pbias_step_n12_uv": pytest.approx(5)}


def test_switch_sources_follow_the_chain():
    times = bench.switch_times(2)
    bits, held = bench.chain_sources([16, 27, 16], times, lambda band: band / 100)
    # 16 to 27 raises bits 3, 1 and 0, and 27 to 16 lowers them
    for bit, levels in zip((4, 3, 2, 1, 0), bits):
        edges = [time for time, _ in levels[1:]]
        if bit in (3, 1, 0):
            assert edges == pytest.approx([times[0], times[0] + bench.EDGE, times[1], times[1] + bench.EDGE])
            assert [level for _, level in levels] == [0, 0, 1, 1, 0]
        else:
            assert edges == []
    assert held == [(0.0, 0.16), (times[0], 0.16), (times[0] + bench.EDGE, 0.27),
                    (times[1], 0.27), (times[1] + bench.EDGE, 0.16)]


def test_ring_supply_is_read_at_the_centre(tmp_path):
    shares = [0.35, 0.5, 0.65]
    group = list(range(8))
    points = bench.sweep_points(shares, group)
    windows = bench.schedule(points)
    t = np.linspace(0, windows[-1][1], 20001)
    level = np.zeros_like(t)
    for (band, share), (start, stop, _) in zip(points, windows):
        level[(t >= start) & (t <= stop)] = 0.3 + 0.01 * band + 0.1 * (share - 0.5)
    folder = bench.group_folder(tmp_path, group)
    folder.mkdir()
    rows = "\n".join(f"{time:.9e} {value:.6f}" for time, value in zip(t, level))
    (folder / "sweep.dat").write_text(f"time {bench.IBAND}\n" + rows + "\n")
    supplies = bench.ring_supplies(tmp_path, shares, shares[1], bands=group)
    assert supplies == pytest.approx({band: 0.3 + 0.01 * band for band in group}, abs=2e-4)


def test_after_switch_deck_moves_one_copy():
    corner = {"header": "header.spice", "netlist": "cells.spice", "temp": 125.0}
    deck = bench.after_switch_deck(corner, 16, 27, {16: 0.3001, 27: 0.3002})
    lines = deck.splitlines()
    # 16 to 27 raises bits 3, 1 and 0 of the switched copy alone
    for bit in (4, 3, 2, 1, 0):
        [source] = [line for line in lines if line.startswith(f"Vs{bit} ")]
        assert source.count("*vdd}") == (3 if bit in (3, 1, 0) else 1)
        assert source.rstrip(")").endswith("{%d*vdd}" % ((27 >> bit) & 1))
        [held] = [line for line in lines if line.startswith(f"Vh{bit} ")]
        assert held.endswith("{%d*vdd}" % ((27 >> bit) & 1))
    assert "Vpsw  pswitched 0 0.3001000" in lines and "Vpst  psettled 0 0.3002000" in lines
    assert any(line.startswith("Spsw  pswitched xswitched.pbias pctl") for line in lines)
    assert f"tstep={bench.COLD_STEP:.3e}" not in deck


# ---------------------------------------------------------------------------
# Mismatch seed figures
# ---------------------------------------------------------------------------
# Bands at VL and VH. The worst pair overlaps by 100 of 400 MHz in the first
# case and by 50 of 400 MHz in the second, and its centres are 300 and 350 MHz
# apart.
from benches import overlap_seeds as seeds                              # noqa: E402

EDGES = [VL, VH]


def test_seed_figures_first_pair_worst():
    table = [[5.0e9, 5.4e9], [5.3e9, 5.7e9], [5.55e9, 5.75e9]]
    figures = seeds.seed_figures(EDGES, table)
    assert figures["fmin_ghz"] == pytest.approx(5.0)
    assert figures["fmax_ghz"] == pytest.approx(5.75)
    assert figures["overlap_pct"] == pytest.approx(25.0)
    assert figures["overlap_band"] == 0
    assert figures["step_ratio"] == pytest.approx(0.75)
    assert figures["step_band"] == 0
    assert seeds.misses(figures) == ["fmax", "overlap", "step"]


def test_seed_figures_last_pair_worst():
    table = [[5.6e9, 5.8e9], [5.7e9, 6.1e9], [6.05e9, 6.45e9]]
    figures = seeds.seed_figures(EDGES, table)
    assert figures["overlap_pct"] == pytest.approx(12.5)
    assert figures["overlap_band"] == 1
    assert figures["step_ratio"] == pytest.approx(0.875)
    assert figures["step_band"] == 1
    assert seeds.misses(figures) == ["overlap", "step"]


def test_seed_without_miss():
    table = [[5.8e9, 6.2e9], [5.9e9, 6.3e9]]
    assert seeds.misses(seeds.seed_figures(EDGES, table)) == []


def test_seed_with_falling_band_is_refused():
    with pytest.raises(MeasureError, match="band 1 does not rise"):
        seeds.seed_figures(EDGES, [[5.0e9, 5.4e9], [5.6e9, 5.5e9]])


def test_seed_list():
    assert seeds.seed_list("1-3,7") == [1, 2, 3, 7]
