#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# divider.py  divider release and division on transistors
# ---------------------------------------------------------------------------
import argparse
import concurrent.futures
import multiprocessing
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun, vco                 # noqa: E402
from benches.spicerun import write_describe      # noqa: E402
from measure import MeasureError                  # noqa: E402
from measure import divider as measure            # noqa: E402
from measure.waveform import falling_edges, read_wrdata   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
CORNERS = ("typical", "slow", "fast")

RATIOS       = range(12, 25)
F_REF        = 250e6
PERIODS      = 3
WORKERS      = 2
T_STEP       = 2.5e-12
XMU          = 0.45
CLOCK_EDGE   = 15e-12
CLOCK_SOURCE = 1000
RESET_EDGE   = 20e-12
LEAD_CYCLES  = 2
TAIL_CYCLES  = 0.5

# Nearly every step sits at the bound, so a run costs in proportion to its
# length in time. The bound stays at 2.5 ps at the lower clk frequencies too,
# because clk behind its source resistance stopped the run with "timestep
# too small" at 3 to 4 ps at fast.

# Release phases, as a share of the clk period after the source's rising
# edge. They sit well clear of both clk edges once the buffer and inverter
# delays are added, and the check alternates them over the settings so that
# both clk levels at release are covered.
PHASES       = {"high": 0.2, "low": 0.6}

BLOCKS       = ("div23",)
PFD          = ROOT / "spice/pfd.sp"
SAVED        = "v(clk) v(fb) v(div_rst)"

# Storage nodes with the clock, phase and levels through which each one
# floats, for the hold run (DIVIDER_HOLD=1 in the environment). A first-stage
# node floats high too while its clock is high, but falls on purpose once
# the flop's output has risen, so only its low level is held. The window of
# a phase opens HOLD_SETTLE after its edge.
CELL_NODES   = {"a": ("high", (0,)), "d": ("high", (0,)), "g": ("high", (0,)),
                "b": ("high", (0, 1)), "e": ("high", (0, 1)), "h": ("high", (0, 1)),
                "q2b": ("low", (0, 1))}
CELL_CLOCKS  = ("clk0", "ck1", "ck2", "ck3")
HOLD_SETTLE  = 60e-12


def hold_nodes():
    """{storage node: (vector, clock vector, phase, levels)} of the divider."""
    nodes = {}
    for cell, clock in enumerate(CELL_CLOCKS):
        clock = f"v(xdiv.{clock})"
        for name, (phase, levels) in CELL_NODES.items():
            nodes[f"xc{cell}.{name}"] = (f"v(xdiv.xc{cell}.{name})", clock, phase, levels)
        nodes[f"o{cell}"] = (f"v(xdiv.o{cell})", clock, "low", (0, 1))
        nodes[f"m{cell}"] = (f"v(xdiv.m{cell})", clock, "low", (0, 1))
    for gate, clock in enumerate(("v(clk)", "v(xdiv.o0)", "v(xdiv.o1)", "v(xdiv.o2)")):
        nodes[f"en{gate}"] = (f"v(xdiv.en{gate})", clock, "high", (1,))
    nodes["r"] = ("v(xdiv.r)", "v(xdiv.clk0)", "high", (0,))
    nodes["s"] = ("v(xdiv.s)", "v(xdiv.clk0)", "high", (0, 1))
    nodes["fbb"] = ("v(xdiv.fbb)", "v(xdiv.clk0)", "low", (0, 1))
    return nodes


def saved_vectors(hold):
    if not hold:
        return SAVED
    extra = []
    for vector, clock, _, _ in hold_nodes().values():
        extra += [name for name in (vector, clock) if name not in extra and name not in SAVED.split()]
    return " ".join([SAVED] + extra)


# ---------------------------------------------------------------------------
# Corner files for runs outside the sign-off
# ---------------------------------------------------------------------------
def own_corner(name, folder):
    """Header and netlist like those the sign-off hands to a bench."""
    return vco.own_corner(name, folder, cells=BLOCKS)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def ratio_bits(ratio):
    return [(ratio >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def settings(ratios=RATIOS, clock=None):
    """(ratio, clk frequency, release phase) of each run, clk at N f_ref or
    at the one clock given."""
    return [(ratio, clock or ratio * F_REF, "high" if ratio % 2 == 0 else "low") for ratio in ratios]


def fb_load(path=PFD):
    """The PFD's devices gated by fb, drain and source on the rail of their type."""
    devices = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 6 or fields[0][:1] not in ("N", "n") or fields[2] != "fb":
            continue
        rail = "vdd" if fields[5].startswith("pmos") else "0"
        devices.append(f"Nload{len(devices) + 1} {rail} fb {rail} {rail} " + " ".join(fields[5:]))
    if not devices:
        raise spicerun.SimulationError(f"{path} has no device gated by fb")
    return "\n".join(devices)


def timing(ratio, frequency, phase, periods):
    """Release time at the source and stop time of one run.

    The run stops half a clk period after the source edge that launches the
    last fb edge counted, which leaves at least 80 ps for the fb delay.
    """
    period = 1 / frequency
    release = (LEAD_CYCLES + PHASES[phase]) * period
    stop = (LEAD_CYCLES + ratio * (periods + 1) + TAIL_CYCLES) * period
    return release, stop


def deck(corner, ratio, frequency, phase, periods, hold=False):
    vdd = corner["vdd"]
    saved = saved_vectors(hold)
    period = 1 / frequency
    release, stop = timing(ratio, frequency, phase, periods)
    levels = "\n".join(f"Vn{4 - index} n{4 - index} 0 {vdd * bit}"
                       for index, bit in enumerate(ratio_bits(ratio)))
    return f"""achtileclock divider release at N = {ratio}
.param ratio={ratio} fclk={frequency:.6e} release={release:.6e} release_phase={PHASES[phase]}
.param periods={periods} tstep={T_STEP:.3e} t_stop={stop:.6e}
.include {corner['header']}
.include {corner['netlist']}
.include {ROOT / 'spice/divider.sp'}

* stand-ins
*   supply      ideal {{vdd}} source, and a second one for the reset buffer
*   clk         pulse source with {CLOCK_EDGE * 1e12:.0f} ps edges through {CLOCK_SOURCE:.0f} Ohm in place of
*               the ring's 3-fin output stage
*   div_rst     pulse source through 100 Ohm into the top level's logic buffer
*   ratio bits  ideal levels
*   fb load     the PFD's fb input devices, drains on their source rails

vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
{levels}

* clock
* Two inverters driven straight from the source stopped at fast with
* "timestep too small" on their middle node, so a resistor stands in.
vclk clksrc 0 PULSE(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {period / 2 - CLOCK_EDGE:.5e} {period:.5e})
Rclk clksrc clk {CLOCK_SOURCE:.0f}

* reset
vrst rstsrc 0 PWL(0 {vdd} {release:.6e} {vdd} {release + RESET_EDGE:.6e} 0)
Rrst rstsrc lrst 100
Xbrst 0 vdrv lrst div_rst HB1xp67_ASAP7_75t_L

* divider and its load
Xdiv  clk n4 n3 n2 n1 n0 div_rst fb vdd 0 divider
{fb_load()}

* wire load
Cw1  clk     0 {{cwire}}
Cw2  div_rst 0 {{cwire}}
Cw3  fb      0 {{cwire}}

* ngspice finds no operating point at -40 C, so every run starts from
* initial conditions (uic). rst is high from the start and sets every state
* node within a few tens of ps, long before the release.
.options method=trap xmu={XMU}
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {T_STEP / 5:.4e} {stop:.6e} 0 {T_STEP:.4e} uic
wrdata divider.dat {saved}
echo SIMULATION DONE
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def read_run(folder, threshold, periods, hold=False):
    """(cycles, delay_s, divisions, holds) of one finished run."""
    table = read_wrdata(Path(folder) / "divider.dat")
    t = table["time"]
    releases = falling_edges(t, table["v(div_rst)"], threshold)
    if releases.size != 1:
        raise MeasureError(f"{releases.size} releases of div_rst in the record, one is needed")
    cycles, delay = measure.first_edge(t, table["v(clk)"], table["v(fb)"], releases[0], threshold)
    counts = measure.divisions(t, table["v(clk)"], table["v(fb)"], releases[0], threshold) if periods else []
    holds = {}
    if hold:
        for name, (vector, clock, phase, levels) in hold_nodes().items():
            holds[name] = measure.hold_departure(t, table[clock], table[vector], 2 * threshold,
                                                 releases[0], HOLD_SETTLE, phase, levels)
    return cycles, delay, counts, holds


def run_setting(corner, folder, ratio, frequency, phase, periods, hold=False):
    """One run; returns (cycles, delay_s, divisions, holds, cpu_s)."""
    folder = spicerun.prepare(folder)
    write_describe(folder)
    seconds = spicerun.run(folder, "divider.sp", deck(corner, ratio, frequency, phase, periods, hold))
    cycles, delay, counts, holds = read_run(folder, corner["vdd"] / 2, periods, hold)
    return cycles, delay, counts, holds, seconds


def divider_latency(corner, folder, n=24, spent=None):
    """(cycles_to_first_edge, delay_s) at N = n, clocked at n times the reference."""
    cycles, delay, _, _, seconds = run_setting(corner, folder, n, n * F_REF, "low", 0)
    if spent is not None:
        spent.append(seconds)
    return cycles, delay


def summary(error):
    """The telling line of a failed run's error."""
    lines = [line.strip() for line in str(error).splitlines() if line.strip()]
    telling = [line for line in lines if "error" in line.lower() or "too small" in line.lower()]
    return (telling or lines or ["no message"])[0]


def check(corner, folder, ratios=RATIOS, periods=PERIODS, workers=WORKERS, hold=False, clock=None):
    """Every setting's run, two at a time; returns rows in ratio order."""
    folder = Path(folder)
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=spicerun.workers(workers), mp_context=context) as pool:
        futures = {ratio: pool.submit(run_setting, corner, folder / f"n{ratio}", ratio, frequency,
                                      phase, periods, hold)
                   for ratio, frequency, phase in settings(ratios, clock)}
        rows = []
        for ratio, frequency, phase in settings(ratios, clock):
            stopped = False
            try:
                cycles, delay, counts, holds, seconds = futures[ratio].result()
                failed = measure.misses(ratio, cycles, counts, periods)
            except (spicerun.SimulationError, MeasureError) as error:
                cycles, delay, counts, holds, seconds = None, None, [], {}, 0.0
                failed = [summary(error)]
                stopped = isinstance(error, spicerun.SimulationError)
            rows.append({"ratio": ratio, "frequency": frequency, "phase": phase, "cycles": cycles,
                         "delay": delay, "counts": counts, "cpu_s": seconds, "misses": failed,
                         "stopped": stopped, "holds": holds})
    return rows


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def report(rows, corner, folder):
    rates = {row["frequency"] for row in rows}
    clock = f"{rates.pop() / 1e9:g} GHz" if len(rates) == 1 else f"N x {F_REF / 1e6:.0f} MHz"
    print(f"divider check at {corner['corner']} ({corner['vdd']:g} V, {corner['temp']:g} C), "
          f"clk at {clock}, run {folder}")
    print("  N   clk GHz  clk at release  first edge  delay ps  division     cpu s")
    for row in rows:
        cycles = "-" if row["cycles"] is None else str(row["cycles"])
        delay = "-" if row["delay"] is None else f"{row['delay'] * 1e12:.1f}"
        counts = " ".join(str(count) for count in row["counts"]) or "-"
        print(f"  {row['ratio']:<3d} {row['frequency'] / 1e9:<8.2f} {row['phase']:<15s} {cycles:<11s} "
              f"{delay:<9s} {counts:<12s} {row['cpu_s']:.1f}")
    for row in rows:
        for reason in row["misses"]:
            print(f"N = {row['ratio']}: {reason}", file=sys.stderr)
    report_holds(rows)
    missed = sum(1 for row in rows if row["misses"])
    print(f"settings_missed = {missed}")
    print(f"cpu_s = {sum(row['cpu_s'] for row in rows):.1f}")
    return missed


def report_holds(rows):
    """Each storage node's worst departure over the settings, and the worst."""
    worst = {}
    for row in rows:
        for name, found in row["holds"].items():
            if name not in worst or found[0] > worst[name][0]:
                worst[name] = (*found, row["ratio"])
    if not worst:
        return
    print("  node      level  departure mV  phase ps  N   phase start ns")
    for name, (departure, phase, level, start, ratio) in sorted(worst.items(), key=lambda item: -item[1][0]):
        print(f"  {name:<9s} {level:<6d} {departure * 1e3:<13.1f} {phase * 1e12:<9.0f} {ratio:<3d} {start * 1e9:.3f}")
    name = max(worst, key=lambda key: worst[key][0])
    print(f"hold_mv = {worst[name][0] * 1e3:.1f}")
    print(f"worst hold on {name} at N {worst[name][4]}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Divider release and division for N = 12 to 24.")
    parser.add_argument("folder", nargs="?",
                        help="run folder of a check outside the sign-off; without it the corner "
                             "comes from the sign-off's environment")
    parser.add_argument("--corner", choices=CORNERS + tuple(vco.CROSSINGS), default="typical")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=WORKERS)
    parser.add_argument("--clock", type=float, metavar="GHZ", default=os.environ.get("DIVIDER_CLOCK_GHZ"),
                        help="clock every N at this rate in place of N x 250 MHz "
                             "(DIVIDER_CLOCK_GHZ under the sign-off)")
    arguments = parser.parse_args(argv)
    hold = os.environ.get("DIVIDER_HOLD") == "1"
    clock = arguments.clock * 1e9 if arguments.clock else None

    # Under the sign-off a miscount is the row's figure, and only a run that
    # does not finish stops the bench.
    if arguments.folder is None:
        corner = spicerun.corner_from_environment()
        folder = spicerun.prepare(corner["dir"])
        write_describe(folder)
        rows = check(corner, folder, workers=arguments.workers, hold=hold, clock=clock)
        report(rows, corner, folder)
        stopped = [row for row in rows if row["stopped"]]
        for row in stopped:
            print(f"divider check failed: N = {row['ratio']} did not finish", file=sys.stderr)
        return 1 if stopped else 0

    folder = spicerun.prepare(arguments.folder)
    corner = own_corner(arguments.corner, folder)
    write_describe(folder)
    rows = check(corner, folder, workers=arguments.workers, hold=hold, clock=clock)
    return 1 if report(rows, corner, folder) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"divider check failed: {error}", file=sys.stderr)
        sys.exit(1)
