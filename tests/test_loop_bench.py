# ---------------------------------------------------------------------------
# test_loop_bench.py  reference edges and step placement of the loop bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, spicerun  # noqa: E402

T = loop.T_REF


def after_write(shift, held=1):
    edges = loop.reference_edges(60e-9, shift, loop.TRANSISTOR_START, held=held)
    write = loop.write_edge(loop.TRANSISTOR_START)
    index = edges.index(write)
    return write, edges[index:]


def test_release_edge_keeps_its_place_and_the_next_edges_take_the_step():
    write, edges = after_write(-150e-12)
    assert edges[1] == pytest.approx(write + T)                  # releases the divider
    assert edges[2] == pytest.approx(write + 2 * T - 150e-12)    # first compared edge
    assert edges[3] - edges[2] == pytest.approx(T)


def test_step_sign_moves_the_compared_edges_both_ways():
    write, later = after_write(+80e-12)
    _, earlier = after_write(-80e-12)
    assert later[2] - earlier[2] == pytest.approx(160e-12)
    assert later[1] == earlier[1]


def test_without_held_cycles_the_edge_after_the_write_takes_the_step():
    write, edges = after_write(-150e-12, held=0)
    assert edges[1] == pytest.approx(write + T - 150e-12)


def test_settling_run_reference_is_periodic_after_the_write():
    edges = loop.reference_edges(40e-9, 0.0, loop.SETTLING_START)
    write = loop.write_edge(loop.SETTLING_START)
    tail = [edge for edge in edges if edge >= write]
    assert all(b - a == pytest.approx(T) for a, b in zip(tail, tail[1:]))


def test_stop_far_above_the_tail_is_named():
    output = "\n".join(["doAnalyses: TRAN:  Timestep too small; time = 1.85e-08",
                        "tran simulation(s) aborted"] + [f"rusage line {i}" for i in range(20)]
                       + ["SIMULATION DONE"])
    with pytest.raises(spicerun.SimulationError, match="(?i)timestep too small"):
        loop.check_log("loop.sp", 1, output)


def test_whole_run_passes_and_missing_ic_node_fails():
    loop.check_log("loop.sp", 0, "Transient analysis\nSIMULATION DONE\n")
    with pytest.raises(spicerun.SimulationError, match="non-existent"):
        loop.check_log("loop.sp", 0, "Warning: ic on non-existent node xip.x\nSIMULATION DONE\n")
