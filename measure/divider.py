# ---------------------------------------------------------------------------
# divider.py  first output and division of the divider runs
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError
from measure.waveform import falling_edges, rising_edges


def first_edge(t, clk, fb, release, threshold):
    """(cycles, delay_s) of the first fb rising edge after release.

    cycles counts the clk rising edges after release up to and including the
    one that launches fb, which is the last clk edge before the fb edge.
    delay_s runs from that clk edge to the fb edge.
    """
    clk_edges = rising_edges(t, clk, threshold)
    clk_edges = clk_edges[clk_edges > release]
    fb_edges = rising_edges(t, fb, threshold)
    fb_edges = fb_edges[fb_edges > release]
    if clk_edges.size == 0:
        raise MeasureError("no clk rising edge after release")
    if fb_edges.size == 0:
        raise MeasureError("no fb rising edge after release")
    launched = np.flatnonzero(clk_edges < fb_edges[0])
    if launched.size == 0:
        raise MeasureError("fb rose before the first clk edge after release")
    cause = clk_edges[launched[-1]]
    return int(launched.size), float(fb_edges[0] - cause)


def divisions(t, clk, fb, release, threshold):
    """clk rising edges between successive fb rising edges after release."""
    clk_edges = rising_edges(t, clk, threshold)
    fb_edges = rising_edges(t, fb, threshold)
    fb_edges = fb_edges[fb_edges > release]
    if fb_edges.size < 2:
        raise MeasureError(f"{fb_edges.size} fb rising edges after release, two are needed")
    counts = np.searchsorted(clk_edges, fb_edges)
    return [int(count) for count in np.diff(counts)]


def misses(ratio, cycles, counts, periods):
    """Reasons why one setting's run fails, empty when it holds."""
    found = []
    if cycles != ratio:
        found.append(f"first fb edge after {cycles} clk edges, not {ratio}")
    if len(counts) < periods:
        found.append(f"{len(counts)} whole output periods, {periods} are needed")
    wrong = [count for count in counts if count != ratio]
    if wrong:
        found.append(f"division by {', '.join(str(count) for count in wrong)}")
    return found


def hold_departure(t, clock, node, vdd, release, settle, phase=None, levels=(0, 1), guard=5e-12):
    """Worst departure of a storage node from the rail it holds, over the
    clock phases after release in which it floats.

    Each phase runs from one clock crossing of vdd / 2 to the next, and phase
    ("high" or "low") keeps only the phases that the clock spends there. Its
    window opens settle after the crossing, which lets the node finish its
    own edge, and closes guard before the next one. The node holds the rail
    on its side of vdd / 2 where the window opens, and only the levels given
    are judged. Its departure is its furthest distance from that rail in the
    window, so a step shared onto it just after the edge counts in full.
    Returns (departure_v, phase_s, level, start_s) of the worst window.
    """
    if phase not in (None, "high", "low"):
        raise MeasureError(f"no clock phase {phase!r}")
    t = np.asarray(t, dtype=float)
    node = np.asarray(node, dtype=float)
    if node.shape != t.shape:
        raise MeasureError(f"time and node differ in shape ({t.shape} and {node.shape})")
    if not np.all(np.isfinite(node)):
        raise MeasureError("the node holds a value that is not finite")
    rising = rising_edges(t, clock, vdd / 2)
    edges = np.sort(np.concatenate([rising, falling_edges(t, clock, vdd / 2)]))
    edges = edges[edges > release]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} clock edges after release, two are needed")

    worst = None
    for start, stop in zip(edges[:-1], edges[1:]):
        high = bool(np.any(rising == start))
        if phase is not None and high != (phase == "high"):
            continue
        window = (t >= start + settle) & (t <= stop - guard)
        if not np.any(window):
            continue
        held = node[window]
        if held[0] < vdd / 2:
            level, departure = 0, max(float(np.max(held)), 0.0)
        else:
            level, departure = 1, max(float(vdd - np.min(held)), 0.0)
        if level not in levels:
            continue
        if worst is None or departure > worst[0]:
            worst = (departure, float(stop - start), level, float(start))
    if worst is None:
        raise MeasureError(f"the node never held level {' or '.join(str(level) for level in levels)} "
                           f"in a {phase or 'clock'} phase longer than {settle * 1e12:.0f} ps")
    return worst
