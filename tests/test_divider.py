# ---------------------------------------------------------------------------
# test_divider.py  known answers for the divider release figures
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import divider as bench, spicerun                    # noqa: E402
from measure import MeasureError                                  # noqa: E402
from measure.divider import divisions, first_edge, hold_departure, misses   # noqa: E402

CASES   = Path(__file__).resolve().parent / "cases"
VDD     = 0.7
PERIOD  = 1 / 6e9
EDGE    = 10e-12
DELAY   = 25e-12
RELEASE = 2.6 * PERIOD


def trapezoids(t, rises, widths):
    """Pulses whose mid-level crossings are at each rise and rise + width."""
    knots_t, knots_v = [t[0]], [0.0]
    for rise, width in zip(rises, widths):
        knots_t += [rise - EDGE / 2, rise + EDGE / 2, rise + width - EDGE / 2, rise + width + EDGE / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    knots_t.append(t[-1])
    knots_v.append(0.0)
    return np.interp(t, knots_t, knots_v)


def record(launches, cycles=80, duty=0.3):
    """clk with the given duty, and fb launched DELAY after the given clk edges
    (counted from 1 at the first edge after RELEASE), high for one clk period."""
    t = np.linspace(0, cycles * PERIOD, cycles * 200 + 1)
    edges = np.arange(1, cycles - 1) * PERIOD
    clk = trapezoids(t, edges, [duty * PERIOD] * len(edges))
    after = edges[edges > RELEASE]
    rises = [after[launch - 1] + DELAY for launch in launches]
    fb = trapezoids(t, rises, [PERIOD] * len(rises))
    return t, clk, fb


# ---------------------------------------------------------------------------
# First edge
# ---------------------------------------------------------------------------
def test_first_edge_known_answer():
    t, clk, fb = record([13, 26, 39])
    cycles, delay = first_edge(t, clk, fb, RELEASE, VDD / 2)
    assert cycles == 13
    assert delay == pytest.approx(DELAY, abs=0.5e-12)


def test_first_edge_off_by_one():
    for launch in (12, 14):
        t, clk, fb = record([launch])
        assert first_edge(t, clk, fb, RELEASE, VDD / 2)[0] == launch
        assert misses(13, launch, [13, 13], 2)


def test_first_edge_on_the_right_edges():
    # Falling fb edges would count one clk edge more, and falling clk edges
    # would give a delay of 0.7 period more.
    t, clk, fb = record([13])
    cycles, delay = first_edge(t, clk, VDD - fb, RELEASE, VDD / 2)
    assert cycles == 14
    cycles, delay = first_edge(t, clk, fb, RELEASE, VDD / 2)
    assert delay < 0.3 * PERIOD


def test_first_edge_needs_clk_and_fb():
    t, clk, fb = record([13])
    with pytest.raises(MeasureError, match="no fb"):
        first_edge(t, clk, np.zeros_like(t), RELEASE, VDD / 2)
    with pytest.raises(MeasureError, match="no clk"):
        first_edge(t, np.zeros_like(t), fb, RELEASE, VDD / 2)
    early = trapezoids(t, [RELEASE + 0.1 * PERIOD], [PERIOD])
    with pytest.raises(MeasureError, match="before the first clk"):
        first_edge(t, clk, early, RELEASE, VDD / 2)


# ---------------------------------------------------------------------------
# Division
# ---------------------------------------------------------------------------
def test_divisions_known_answer():
    t, clk, fb = record([13, 26, 39])
    assert divisions(t, clk, fb, RELEASE, VDD / 2) == [13, 13]


def test_divisions_unequal_in_both_orders():
    t, clk, fb = record([13, 25, 39])
    assert divisions(t, clk, fb, RELEASE, VDD / 2) == [12, 14]
    t, clk, fb = record([13, 27, 39])
    assert divisions(t, clk, fb, RELEASE, VDD / 2) == [14, 12]
    assert misses(13, 13, [12, 14], 2) == ["division by 12, 14"]
    assert misses(13, 13, [14, 12], 2) == ["division by 14, 12"]
    assert misses(13, 13, [13, 13], 2) == []


def test_divisions_need_two_fb_edges():
    t, clk, fb = record([13])
    with pytest.raises(MeasureError, match="two are needed"):
        divisions(t, clk, fb, RELEASE, VDD / 2)
    assert misses(13, 13, [13], 2) == ["1 whole output periods, 2 are needed"]


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def test_ratio_bits():
    assert bench.ratio_bits(12) == [0, 1, 1, 0, 0]
    assert bench.ratio_bits(17) == [1, 0, 0, 0, 1]
    assert bench.ratio_bits(24) == [1, 1, 0, 0, 0]


def test_deck_sets_the_ratio_and_runs_long_enough():
    corner = {"header": "h.spice", "netlist": "c.spice", "vdd": 0.7}
    text = bench.deck(corner, 13, 6e9, "low", 2)
    assert text.splitlines()[1].startswith(".param ratio=13 ")
    for line in ("Vn4 n4 0 0", "Vn3 n3 0 0.7", "Vn2 n2 0 0.7", "Vn1 n1 0 0", "Vn0 n0 0 0.7"):
        assert line in text
    release, stop = bench.timing(13, 6e9, "low", 2)
    assert stop == pytest.approx((2 + 3 * 13 + 0.5) / 6e9)
    assert release == pytest.approx(2.6 / 6e9)


def test_fb_load_is_the_pfd_input():
    load = bench.fb_load().splitlines()
    assert len(load) == 3
    assert all(line.split()[2] == "fb" for line in load)
    with pytest.raises(spicerun.SimulationError, match="no device gated by fb"):
        bench.fb_load(ROOT / "spice/bias.sp")


def test_run_records_that_cannot_be_read(tmp_path):
    for case in ("divider_no_fb.txt", "divider_garbled.txt"):
        folder = tmp_path / case
        folder.mkdir()
        (folder / "divider.dat").write_text((CASES / case).read_text())
        with pytest.raises(MeasureError):
            bench.read_run(folder, VDD / 2, 2)
    with pytest.raises(MeasureError, match="no such file"):
        bench.read_run(tmp_path, VDD / 2, 2)


def test_run_record_known_answer(tmp_path):
    t, clk, fb = record([13, 26, 39])
    rst = np.where(t < RELEASE, VDD, 0.0)
    rows = [" time v(clk) v(fb) v(div_rst)"]
    rows += [f" {a:.9e} {b:.6e} {c:.6e} {d:.6e}" for a, b, c, d in zip(t, clk, fb, rst)]
    (tmp_path / "divider.dat").write_text("\n".join(rows) + "\n")
    cycles, delay, counts, holds = bench.read_run(tmp_path, VDD / 2, 2)
    assert (cycles, counts, holds) == (13, [13, 13], {})
    assert delay == pytest.approx(DELAY, abs=0.5e-12)


def test_check_covers_the_first_edge_and_three_periods():
    assert bench.PERIODS == 3
    assert misses(13, 13, [13, 13, 13], bench.PERIODS) == []
    assert misses(13, 13, [13], bench.PERIODS) == ["1 whole output periods, 3 are needed"]
    assert misses(16, 16, [16, 4, 16], bench.PERIODS) == ["division by 4"]
    # the 4N-th source edge after the release launches the fourth fb edge
    for ratio, frequency, phase in bench.settings():
        release, stop = bench.timing(ratio, frequency, phase, bench.PERIODS)
        last = (math.floor(release * frequency) + 4 * ratio) / frequency
        assert stop - last == pytest.approx(0.5 / frequency)


def test_late_miscount_is_found():
    # A false fb edge in the second period, as a leaking cell gives it.
    t, clk, fb = record([16, 32, 36, 52, 56], cycles=70)
    counts = divisions(t, clk, fb, RELEASE, VDD / 2)
    assert counts == [16, 4, 16, 4]
    assert misses(16, 16, counts, bench.PERIODS) == ["division by 4, 4"]


def test_sign_off_mode_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.SimulationError, match="sign-off environment lacks"):
        bench.main([])


def test_each_setting_runs_at_its_own_rate():
    found = bench.settings()
    assert [ratio for ratio, _, _ in found] == list(range(12, 25))
    assert found[0] == (12, pytest.approx(3e9), "high")
    assert found[1] == (13, pytest.approx(3.25e9), "low")
    assert found[-1] == (24, pytest.approx(6e9), "high")


def test_one_clock_for_every_setting():
    found = bench.settings(clock=9.5e9)
    assert [ratio for ratio, _, _ in found] == list(range(12, 25))
    assert {frequency for _, frequency, _ in found} == {9.5e9}
    assert found[0][2] == "high" and found[1][2] == "low"


def test_clock_source_follows_the_setting():
    corner = {"header": "h.spice", "netlist": "c.spice", "vdd": 0.7}
    for ratio, period in ((12, "3.33333e-10"), (24, "1.66667e-10")):
        text = bench.deck(corner, ratio, ratio * 250e6, "high", 1)
        (line,) = [line for line in text.splitlines() if line.startswith("vclk ")]
        assert line.endswith(f" {period})")
        assert "tran 5.0000e-13 " in text and text.count(" 2.5000e-12 uic") == 1


# ---------------------------------------------------------------------------
# Hold of the storage nodes
# ---------------------------------------------------------------------------
HOLD_PERIOD = 1e-9
SETTLE      = 60e-12


def held(lifts, sag=0.0, cycles=6):
    """A clock of HOLD_PERIOD from t = 0, and a node that sits at 0 V through
    each high phase, rising linearly by lifts[k] in the k-th, and at VDD less
    a linear sag through each low phase. It swaps level within 20 ps of each
    clock edge."""
    t = np.linspace(0, cycles * HOLD_PERIOD, cycles * 2000 + 1)
    phase = (t % HOLD_PERIOD) / HOLD_PERIOD
    clock = np.where(phase < 0.5, VDD, 0.0)
    node = np.empty_like(t)
    for index, time in enumerate(t):
        cycle, within = int(time // HOLD_PERIOD), phase[index]
        if within < 0.5:
            lift = lifts[cycle] if cycle < len(lifts) else 0.0
            node[index] = lift * within / 0.5
        else:
            node[index] = VDD - sag * (within - 0.5) / 0.5
        since = (within if within < 0.5 else within - 0.5) * HOLD_PERIOD
        if since < 20e-12:
            settled = node[index]
            node[index] = (VDD - settled) * (1 - since / 20e-12) + settled * since / 20e-12 \
                if within < 0.5 else settled * since / 20e-12
    return t, clock, node


def test_hold_known_answer():
    t, clock, node = held([0.0, 0.05, 0.12, 0.03, 0.0, 0.0])
    departure, phase, level, start = hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE)
    assert departure == pytest.approx(0.12 * (1 - 5e-12 / 0.5e-9), abs=2e-3)
    assert phase == pytest.approx(0.5e-9, abs=2e-12)
    assert level == 0
    # the rising edge that opens the worst high phase, not the falling one
    assert start == pytest.approx(2 * HOLD_PERIOD, abs=2e-12)


def test_hold_worst_in_both_orders():
    for lifts, cycle in (([0.0, 0.09, 0.02, 0.0, 0.0, 0.0], 1), ([0.0, 0.02, 0.0, 0.0, 0.09, 0.0], 4)):
        departure, _, level, start = hold_departure(*held(lifts), VDD, 0.1e-9, SETTLE)
        assert departure == pytest.approx(0.09, abs=3e-3)
        assert start == pytest.approx(cycle * HOLD_PERIOD, abs=2e-12)


def test_hold_high_level():
    t, clock, node = held([0.0] * 6, sag=0.08)
    departure, phase, level, start = hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE)
    assert level == 1
    assert departure == pytest.approx(0.08, abs=3e-3)
    assert start % HOLD_PERIOD == pytest.approx(0.5 * HOLD_PERIOD, abs=2e-12)


def test_hold_counts_a_step_that_stays():
    # The node's own 20 ps edge is no departure, but a step shared onto it
    # 30 ps after the edge stays through the phase and counts.
    t, clock, node = held([0.0] * 6)
    assert hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE)[0] < 1e-3
    shared = node + np.where((t > 3.03e-9) & (t < 3.5e-9), 0.15, 0.0)
    departure, _, level, start = hold_departure(t, clock, shared, VDD, 0.1e-9, SETTLE)
    assert (level, departure) == (0, pytest.approx(0.15, abs=1e-3))
    assert start == pytest.approx(3 * HOLD_PERIOD, abs=2e-12)


def test_hold_needs_clock_phases_and_a_whole_node():
    t, clock, node = held([0.0] * 6)
    with pytest.raises(MeasureError, match="clock edges after release"):
        hold_departure(t, np.zeros_like(t), node, VDD, 0.1e-9, SETTLE)
    with pytest.raises(MeasureError, match="longer than 600 ps"):
        hold_departure(t, clock, node, VDD, 0.1e-9, 600e-12)
    with pytest.raises(MeasureError, match="never held level 1 in a high phase"):
        hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE, phase="high", levels=(1,))
    with pytest.raises(MeasureError, match="no clock phase"):
        hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE, phase="rising")
    with pytest.raises(MeasureError, match="differ in shape"):
        hold_departure(t, clock, node[:-3], VDD, 0.1e-9, SETTLE)
    garbled = node.copy()
    garbled[700] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        hold_departure(t, clock, garbled, VDD, 0.1e-9, SETTLE)


def test_hold_run_saves_every_storage_node_with_its_clock():
    nodes = bench.hold_nodes()
    assert len(nodes) == 4 * 9 + 4 + 3
    assert nodes["xc2.b"] == ("v(xdiv.xc2.b)", "v(xdiv.ck2)", "high", (0, 1))
    assert nodes["xc3.a"] == ("v(xdiv.xc3.a)", "v(xdiv.ck3)", "high", (0,))
    assert nodes["o1"] == ("v(xdiv.o1)", "v(xdiv.ck1)", "low", (0, 1))
    assert nodes["en0"] == ("v(xdiv.en0)", "v(clk)", "high", (1,))
    assert nodes["en3"] == ("v(xdiv.en3)", "v(xdiv.o2)", "high", (1,))
    corner = {"header": "h.spice", "netlist": "c.spice", "vdd": 0.7}
    saved = [line for line in bench.deck(corner, 16, 4e9, "high", 3, hold=True).splitlines()
             if line.startswith("save ")][0].split()[1:]
    assert len(saved) == len(set(saved))
    assert {vector for entry in nodes.values() for vector in entry[:2]} | {"v(clk)", "v(fb)", "v(div_rst)"} == set(saved)
    plain = [line for line in bench.deck(corner, 16, 4e9, "high", 3).splitlines() if line.startswith("save ")]
    assert plain == ["save " + bench.SAVED]


def test_hold_judges_only_the_floating_phase_and_level():
    # A high-phase lift of 50 mV and a low-phase sag of 90 mV: each phase
    # alone gives its own, and a level filter drops the other.
    t, clock, node = held([0.0, 0.05, 0.0, 0.0, 0.0, 0.0], sag=0.09)
    assert hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE)[2] == 1
    departure, _, level, start = hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE, phase="high")
    assert (level, departure) == (0, pytest.approx(0.05, abs=2e-3))
    assert start == pytest.approx(HOLD_PERIOD, abs=2e-12)
    departure, _, level, start = hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE, phase="low")
    assert (level, departure) == (1, pytest.approx(0.09, abs=3e-3))
    assert start % HOLD_PERIOD == pytest.approx(0.5 * HOLD_PERIOD, abs=2e-12)
    assert hold_departure(t, clock, node, VDD, 0.1e-9, SETTLE, levels=(0,))[0] == pytest.approx(0.05, abs=2e-3)
