#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# vco.py  oscillator band table on transistors
# ---------------------------------------------------------------------------
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun                      # noqa: E402
from measure import MeasureError, waveform        # noqa: E402
from measure import vco as measure                # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
PARENT = ROOT / "spice/achtileclock.sp"
LIMITS = ROOT / "signoff/achtileclock.limits.toml"
CELLS  = ("bias", "band_dac", "ring", "out_buffer")

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
# Every step runs at the largest step allowed, so the step sets the cost.
# Steps of 5 ps stopped ngspice with "timestep too small" at the DAC's band4_b
# node at 25 C, and steps of 4 ps did so on band4 at -40 C, hence the caps.
# A group that stops anyway, which happens at a band step now and then, is
# rerun at the shorter steps in RETRY.
STEPS_PER_CYCLE = 50
MAX_STEP        = 4e-12
COLD_STEP       = 3e-12
COLD            = 0.0
RETRY           = (1.0, 0.75, 0.5)
XMU             = 0.45

# Run lengths in cycles of the band's planned frequency. After a band step
# the frequency comes within 0.1 % in about 10 cycles at band 31 but in 2 at
# band 0, so the settling counts are set for band 31 and scale down with
# the planned frequency. A band 25 % below its plan still gets one whole
# cycle in a measuring window.
PLAN          = (2.0e9, 7.0e9)
FIRST_SETTLE  = 16
BAND_SETTLE   = 12
SETTLE        = 3
LEAST_SETTLE  = 3
MEASURE       = 3
RAMP          = 50e-12
EDGE          = 20e-12

BANDS         = range(32)
GROUP         = 8
WORKERS       = 2
BLOCKS        = ("Xdac", "Xring", "Xout")
# The band bits reach the DAC and the ring's gain switches through the
# parent's kit buffers, as in the IP. Ring ripple on the bits behind a
# buffer moves the frequency by -0.12 % at fast and +0.09 % at slow against
# bits held stiff, so the band sweep keeps the buffers.
BIT_BUFFERS   = tuple(f"Xbb{bit}" for bit in (4, 3, 2, 1, 0))
# The extracted view of the bit buffers holds the solver at more iterations
# a step through its sub-ohm networks, although the bits sit still in every
# measuring window. The vco bench takes their schematic view (design notes,
# section 9.5). The divider's input gate loads the ring and keeps its
# extracted view.
BUFFER_CELL   = "HB1xp67_ASAP7_75t_L"
KICK          = "v(xring.a)=0"
OUTPUT        = "v(clk_out)"
RING_OUTPUT   = "v(clk)"
IBAND         = "v(iband)"
RING_SUPPLY   = 0.5
BIAS_SEED     = 100000

# nets that the bench itself drives or loads
DRIVEN = {"vdd", "vss", "vctrl", "pbias", "clk", "clk_out",
          "band4", "band3", "band2", "band1", "band0"}


def band_levels(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def planned_frequency(band):
    low, high = PLAN
    return low * (high / low) ** (band / (len(BANDS) - 1))


def settle_cycles(cycles, band):
    return max(LEAST_SETTLE, round(cycles * planned_frequency(band) / PLAN[1]))


# ---------------------------------------------------------------------------
# Corner files for runs outside the sign-off
# ---------------------------------------------------------------------------
# The crossings pair one corner's process with another's supply and
# temperature, or with the other end of the passives' spread, as the
# specification lists them.
CROSSINGS = {
    "slow_cold":     {"corner": "slow", "vdd": 0.665, "temp": -40},
    "fast_hot":      {"corner": "fast", "vdd": 0.665, "temp": 125},
    "slow_passives": {"corner": "slow", "rscale": 0.8, "cscale": 0.8},
    "fast_passives": {"corner": "fast", "rscale": 1.2, "cscale": 1.2},
}


def corner_values(name, limits=LIMITS):
    """Process, supply, temperature and parameters of a corner or crossing."""
    changes = dict(CROSSINGS.get(name, {"corner": name}))
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    base = changes.pop("corner")
    if base not in corners:
        raise spicerun.SimulationError(f"{limits} has no corner {base}")
    values = {"process": corners[base]["process"], "vdd": corners[base]["vdd"],
              "temp": corners[base]["temp"], **corners[base]["params"]}
    values.update(changes)
    return values


def own_corner(name, folder, cells=CELLS):
    """Header and netlist like those the sign-off hands to a bench.

    The netlist holds the cells' text, not includes, so that mismatch_netlist
    reaches every device.
    """
    values = corner_values(name)
    folder = spicerun.prepare(Path(folder).resolve())
    model = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / f"asap7/models/ngspice/7nm_{values['process'].upper()}.pm"
    if not model.is_file():
        raise spicerun.SimulationError(f"missing model file {model}")
    header = folder / "header.spice"
    header.write_text(f"* {name}\n"
                      f".include {model}\n"
                      f".temp {values['temp']}\n"
                      f".param vdd={values['vdd']}\n"
                      f".param rscale={values['rscale']}\n"
                      f".param cscale={values['cscale']}\n"
                      f".param cwire={values['cwire']}\n"
                      f".param sigma_vt={values['sigma_vt']}\n")
    parts = [f"* cells {' '.join(cells)} for corner {name}"]
    parts += [(ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells]
    parts.append(spicerun.kit_cells(folder).read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return {"corner": name, "header": str(header), "netlist": str(netlist), "dir": str(folder),
            "vdd": values["vdd"], "temp": values["temp"]}


# ---------------------------------------------------------------------------
# Oscillator as the top level connects it
# ---------------------------------------------------------------------------
def parent_instances(names=BLOCKS, parent=PARENT):
    """Instance lines of the named blocks, joined, from the top-level parent."""
    logical = []
    for line in Path(parent).read_text().splitlines():
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line.split("$")[0].rstrip())
    found = {line.split()[0]: line for line in logical if line.split() and line.split()[0] in names}
    missing = [name for name in names if name not in found]
    if missing:
        raise spicerun.SimulationError(f"{parent} has no instance {', '.join(missing)}")
    return [found[name] for name in names]


def oscillator_nets(instances):
    """Local nets of the instances, refusing one that nothing drives."""
    count = {}
    for line in instances:
        for net in line.split()[1:-1]:
            count[net] = count.get(net, 0) + 1
    loose = sorted(net for net, uses in count.items() if uses == 1 and net not in DRIVEN)
    if loose:
        raise spicerun.SimulationError("the oscillator has nets that the vco bench does not drive: "
                                       + ", ".join(loose))
    return sorted(net for net in count if net not in ("vdd", "vss"))


def oscillator():
    """Oscillator instances with their loads and wire load, as deck text."""
    instances = parent_instances()
    wires = "\n".join(f"Cw{index:<3d} {net:<8s} 0 {{cwire}}"
                      for index, net in enumerate(oscillator_nets(instances), 1))
    return "\n".join(instances) + f"""

* loads, the divider's input gate and its enable latch device
Xgate vss vdd clk vdd clkb NAND2xp5_ASAP7_75t_L
Nlatch vdd clk vdd vdd pmos_lvt l=20n nfin=2
Cl    clk_out 0 20f
Cwg   clkb 0 {{cwire}}

* wire load
{wires}"""


# ---------------------------------------------------------------------------
# Schedule
# ---------------------------------------------------------------------------
def sweep_points(shares, bands):
    """(band, share) in the order run: up the shares in one band, down them
    in the next, so a band step keeps vctrl."""
    points = []
    for index, band in enumerate(bands):
        ordered = shares if index % 2 == 0 else shares[::-1]
        points += [(band, share) for share in ordered]
    return points


def schedule(points):
    """Plateau windows (start, stop, measure from) for a list of (band, share)."""
    windows, start, last_band = [], 0.0, None
    for index, (band, _) in enumerate(points):
        if index == 0:
            settle = settle_cycles(FIRST_SETTLE, band)
        elif band != last_band:
            settle = settle_cycles(BAND_SETTLE, band)
        else:
            settle = SETTLE
        period = 1 / planned_frequency(band)
        windows.append((start, start + (settle + MEASURE) * period, start + settle * period))
        start += (settle + MEASURE) * period
        last_band = band
    return windows


def time_step(points, temp=25.0):
    cap = COLD_STEP if temp < COLD else MAX_STEP
    return min(cap, 1 / (STEPS_PER_CYCLE * max(planned_frequency(band) for band, _ in points)))


def pwl(pairs, unit, per_line=4):
    cells = [f"{time:.6e} {unit(value)}" for time, value in pairs]
    lines = [" ".join(cells[index:index + per_line]) for index in range(0, len(cells), per_line)]
    return "PWL(" + "\n+     ".join(lines) + ")"


def share_of_vdd(share):
    return f"{{{share:.9g}*vdd}}"


def volts(value):
    return f"{value:.9g}"


def sources(points, windows, pbias):
    """PWL breakpoints of vctrl and the band bits (shares of vdd) and of pbias (V)."""
    control = [(0.0, points[0][1])]
    bits = [[(0.0, level)] for level in band_levels(points[0][0])]
    held = [(0.0, pbias[points[0][0]])]
    for (band, share), (last_band, last_share), (start, _, _) in zip(points[1:], points, windows[1:]):
        if share != last_share:
            control += [(start, last_share), (start + RAMP, share)]
        for bit, (old, new) in enumerate(zip(band_levels(last_band), band_levels(band))):
            if old != new:
                bits[bit] += [(start, old), (start + EDGE, new)]
        if band != last_band:
            held += [(start, pbias[last_band]), (start + EDGE, pbias[band])]
    return control, bits, held


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def bias_deck(corner, netlist, bands, share, seed=None, supplies=None):
    """Operating point of the bias cell and band DAC, once a band.

    The ring stays out: its metastable point made the operating point fail at
    slow and -40 C, and pbias sees iband only through the DAC's gate leakage.
    iband sits at share of vdd, or at supplies[band] (V) where given.
    The deck draws from its own seed, since with the sweep's seed the bias
    devices would take the draws of the ring devices in the sweep decks.
    """
    seed_line = f".option seed={seed + BIAS_SEED}\n" if seed is not None else ""
    steps = []
    for band in bands:
        for bit, level in zip((4, 3, 2, 1, 0), band_levels(band)):
            steps.append(f"alter vb{bit} dc = {level * corner['vdd']:.6g}")
        if supplies is not None:
            steps.append(f"alter vi dc = {supplies[band]:.6g}")
        steps += ["op", "let held = v(pbias)", f"echo pbias {band} $&held"]
    levels = "\n".join(f"Vb{bit} band{bit} 0 {{{level}*vdd}}"
                       for bit, level in zip((4, 3, 2, 1, 0), band_levels(bands[0])))
    control = "\n".join(steps)
    [dac] = parent_instances(("Xdac",))
    return f"""achtileclock oscillator bias point
.param bands={len(bands)} ring_supply_share={share:.4f}
{seed_line}.include {corner['header']}
.include {netlist}

* stand-ins
*   supply      ideal {{vdd}} source
*   ibias       ideal 10 uA source, the tile's trimmed bias
*   ring        ideal source on iband at the ring's supply
*   band bits   ideal sources at the logic levels

Vdd  vdd  0 {{vdd}}
Vss  vss  0 0
Ib   vdd  ibias 10u
Vi   iband 0 {{{share:.9g}*vdd}}
{levels}

* band DAC, for the gate leakage on pbias
{dac}
Xbias ibias nbias pbias vdd vss bias

.control
{control}
echo SIMULATION DONE
.endc
.end
"""


def sweep_deck(corner, points, pbias, netlist, seed=None, step=None):
    """One transient through the (band, vctrl share) points as plateaus."""
    windows = schedule(points)
    step = step or time_step(points)
    control, bits, held = sources(points, windows, pbias)
    drivers = "\n".join(f"Vb{bit} lband{bit} 0 {pwl(levels, share_of_vdd)}"
                        for bit, levels in zip((4, 3, 2, 1, 0), bits))
    buffers = "\n".join(parent_instances(BIT_BUFFERS))
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    return f"""achtileclock oscillator band sweep
.param plateaus={len(points)} first_band={points[0][0]} last_band={points[-1][0]} tstep={step:.3e}
.param band_settle={BAND_SETTLE} settle={SETTLE} measure={MEASURE}
{seed_line}.include {corner['header']}
.include {netlist}

* stand-ins
*   supply      ideal {{vdd}} source
*   pbias       ideal source at the bias cell's operating point for each band,
*               which its 400k and 8p filter hold over a run of nanoseconds
*   vctrl       ideal PWL source in place of the loop filter
*   logic       PWL sources at the logic levels on the inputs of the parent's
*               band bit buffers
*   loads       20 fF on clk_out, the divider's input gate and enable latch device on clk

Vdd  vdd  0 {{vdd}}
Vss  vss  0 0
Vp   pbias 0 {pwl(held, volts)}
Vc   vctrl 0 {pwl(control, share_of_vdd)}
{drivers}

* band bit buffers and oscillator, connected as in the top level
{buffers}
{oscillator()}

* ring start from its metastable operating point
.ic {KICK}
.options method=trap xmu={XMU}
.control
set wr_singlescale
set wr_vecnames
save {OUTPUT} {RING_OUTPUT} {IBAND}
tran {step / 5:.4e} {windows[-1][1]:.4e} 0 {step:.4e}
wrdata sweep.dat {OUTPUT} {RING_OUTPUT} {IBAND}
echo SIMULATION DONE
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def mismatch_netlist(source, target):
    """Copy of a netlist with a threshold draw on every device."""
    lines = []
    for line in Path(source).read_text().splitlines():
        if line[:1] in ("N", "n"):
            body, mark, comment = line.partition("$")
            if "delvtrand" in body.lower():
                raise spicerun.SimulationError(f"{source} already draws delvtrand: {line}")
            line = f"{body.rstrip()} delvtrand={{agauss(0,sigma_vt,1)}}" + (f" ${comment}" if mark else "")
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return Path(target)


def read_bias_points(log, bands):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        cells = line.split()
        if len(cells) == 3 and cells[0] == "pbias":
            try:
                found[int(cells[1])] = float(cells[2])
            except ValueError:
                raise spicerun.SimulationError(f"{log}: unreadable line {line!r}") from None
    missing = [band for band in bands if band not in found]
    if missing:
        raise spicerun.SimulationError(f"{log} has no pbias for bands {missing}")
    return found


def bias_points(corner, folder, netlist, bands, share, seed=None):
    """pbias in V for each band.

    Gate leakage of the DAC moves pbias by about 0.2 mV from band 0 to band
    31, evenly, so the operating points of the end bands are interpolated.
    """
    folder = spicerun.prepare(folder)
    spicerun.write_describe(folder)
    ends = sorted({min(bands), max(bands)})
    spicerun.run(folder, "bias.sp", bias_deck(corner, netlist, ends, share, seed))
    found = read_bias_points(folder / "bias.log", ends)
    low, high = found[ends[0]], found[ends[-1]]
    span = max(ends[-1] - ends[0], 1)
    return {band: low + (high - low) * (band - ends[0]) / span for band in bands}


def sweep(corner, folder, points, pbias, netlist, seed=None, step=None):
    """Frequency in Hz at each (band, share) point, in one transient, at
    the given step or else at the step that time_step sets.

    A run that stops with "timestep too small" is rerun at shorter steps.
    """
    folder = spicerun.prepare(folder)
    spicerun.write_describe(folder)
    step = step or time_step(points, float(corner.get("temp", 25.0)))
    for attempt, factor in enumerate(RETRY):
        try:
            spicerun.run(folder, "sweep.sp", sweep_deck(corner, points, pbias, netlist, seed, step * factor))
            break
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(RETRY) - 1:
                raise
            (folder / "sweep.log").rename(folder / f"sweep_stopped_{attempt + 1}.log")
    table = waveform.read_wrdata(folder / "sweep.dat")
    windows = [(begin, stop) for _, stop, begin in schedule(points)]
    return measure.plateau_frequencies(table["time"], table[OUTPUT], corner["vdd"] / 2, windows)


def band_groups(bands):
    bands = list(bands)
    return [bands[index:index + GROUP] for index in range(0, len(bands), GROUP)]


def group_folder(folder, group):
    return Path(folder) / f"bands_{group[0]:02d}_{group[-1]:02d}"


def band_table(corner, folder, vctrl_points, bands=BANDS, seed=None, spent=None, workers=WORKERS, step=None,
               schematic_buffers=False):
    """Frequencies in Hz, one list a band, at the given vctrl points (V).

    The bands run in groups of GROUP, each group its own transient in its own
    folder, up to `workers` at once, at step if given. spent gets the CPU
    seconds of them all. With schematic_buffers the bit buffers take the
    kit's schematic view.
    """
    bands = list(bands)
    folder = spicerun.prepare(folder)
    shares = [v / corner["vdd"] for v in vctrl_points]
    before = spicerun.child_cpu_seconds()

    netlist = corner["netlist"]
    if schematic_buffers:
        netlist = spicerun.with_schematic_cells(netlist, folder / "kit", [BUFFER_CELL])
    if seed is not None:
        netlist = mismatch_netlist(netlist, folder / "cells_mismatch.spice")
    pbias = bias_points(corner, folder / "bias", netlist, bands, RING_SUPPLY, seed)

    groups = band_groups(bands)

    def run(group):
        return sweep(corner, group_folder(folder, group), sweep_points(shares, group), pbias, netlist, seed, step)

    try:
        with ThreadPoolExecutor(max_workers=spicerun.workers(workers)) as pool:
            found = list(pool.map(run, groups))
    finally:
        if spent is not None:
            spent.append(spicerun.child_cpu_seconds() - before)

    table = []
    for group, frequencies in zip(groups, found):
        by_point = dict(zip(sweep_points(shares, group), frequencies))
        table += [[by_point[(band, share)] for share in shares] for band in group]
    return table


# ---------------------------------------------------------------------------
# pbias step at a band switch
# ---------------------------------------------------------------------------
# The bias cell and the DAC run on transistors with iband held at the ring's
# mean supply for each band, read from the band sweep at the window centre.
# With the ring running instead, the steps at slow came out within 1 uV of
# these at several times the CPU. Each step is read from 4 to 6 ns after its switch,
# once the DAC's nodes have settled, against the 1.5 ns ahead of it. The
# bias filter's time constant is 2 us or more, so by then it has taken back
# under 0.3 % of the step.
WARM_BAND      = 16
FINDING_BAND   = 27
SWITCH_FIRST   = 2e-9
SWITCH_GAP     = 7e-9
SWITCH_BEFORE  = 1.5e-9
SWITCH_READ    = (4e-9, 6e-9)
SWITCH_STEP    = 20e-12
BIAS_OUTPUT    = "v(pbias)"


def ring_supplies(folder, shares, share, bands=BANDS):
    """Mean of iband (V) in each band's plateau at the given vctrl share."""
    supplies = {}
    for group in band_groups(bands):
        points = sweep_points(shares, group)
        table = waveform.read_wrdata(group_folder(folder, group) / "sweep.dat")
        windows = [(begin, stop) for (band, at), (_, stop, begin) in zip(points, schedule(points)) if at == share]
        means = measure.plateau_means(table["time"], table[IBAND], windows)
        supplies.update(zip(group, means))
    return supplies


def switch_chain(lock_bands):
    """Bands in the order switched: the warm write of the finding there and
    back, then from the reset band to each lock band and between them."""
    n24, n12 = lock_bands
    return [WARM_BAND, FINDING_BAND, WARM_BAND, n24, WARM_BAND, n12, n24, n12]


def switch_times(count):
    return [SWITCH_FIRST + index * SWITCH_GAP for index in range(count)]


def chain_sources(chain, times, level):
    """PWL breakpoints of the band bits (logic levels) and of level(band)."""
    bits = [[(0.0, value)] for value in band_levels(chain[0])]
    held = [(0.0, level(chain[0]))]
    for time, (old_band, new_band) in zip(times, zip(chain, chain[1:])):
        for bit, (old, new) in enumerate(zip(band_levels(old_band), band_levels(new_band))):
            if old != new:
                bits[bit] += [(time, old), (time + EDGE, new)]
        held += [(time, level(old_band)), (time + EDGE, level(new_band))]
    return bits, held


def switch_deck(corner, chain, supplies, step=SWITCH_STEP):
    """One transient through the band chain with the bias cell live."""
    times = switch_times(len(chain) - 1)
    bits, held = chain_sources(chain, times, lambda band: supplies[band])
    drivers = "\n".join(f"Vb{bit} sb{bit} 0 {pwl(levels, share_of_vdd)}\n"
                        f"Rb{bit} sb{bit} band{bit} 100"
                        for bit, levels in zip((4, 3, 2, 1, 0), bits))
    stop = times[-1] + SWITCH_GAP
    instances = "\n".join(parent_instances(("Xbias", "Xdac")))
    return f"""achtileclock pbias step at band switches
.param switches={len(times)} n24_band={chain[3]} n12_band={chain[5]} gap={SWITCH_GAP:.3e} tstep={step:.3e}
.include {corner['header']}
.include {corner['netlist']}

* stand-ins
*   supply      ideal {{vdd}} source
*   ibias       ideal 10 uA source, the tile's trimmed bias, with its wire load
*   iband       ideal PWL source at the ring's mean supply in each band, from
*               the band sweep at the window centre
*   band bits   PWL sources at the logic levels through 100 Ohm

Vdd  vdd  0 {{vdd}}
Vss  vss  0 0
Ib   vdd  ibias 10u
Cwib ibias 0 {{cwire}}
Vi   iband 0 {pwl(held, volts)}
{drivers}

* bias and band DAC, connected as in the top level
{instances}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
save {BIAS_OUTPUT}
tran {step / 5:.4e} {stop:.4e} 0 {step:.4e}
wrdata switch.dat {BIAS_OUTPUT}
echo SIMULATION DONE
.endc
.end
"""


def bias_switch_steps(corner, folder, chain, supplies):
    """Step of pbias (V) at each switch of the chain, in order."""
    folder = spicerun.prepare(folder)
    spicerun.write_describe(folder)
    for attempt, factor in enumerate(RETRY):
        try:
            spicerun.run(folder, "switch.sp", switch_deck(corner, chain, supplies, SWITCH_STEP * factor))
            break
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(RETRY) - 1:
                raise
            (folder / "switch.log").rename(folder / f"switch_stopped_{attempt + 1}.log")
    return measure.bias_steps(folder / "switch.dat", switch_times(len(chain) - 1),
                              SWITCH_BEFORE, SWITCH_READ, BIAS_OUTPUT)


def switch_figures(steps):
    """The largest step and the steps into the two lock bands, in uV."""
    _, worst = measure.largest_step(steps)
    return {
        "pbias_step_uv":     abs(worst) * 1e6,
        "pbias_step_n24_uv": steps[2] * 1e6,
        "pbias_step_n12_uv": steps[4] * 1e6,
    }


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    corner = spicerun.corner_from_environment()
    folder = spicerun.prepare(corner["dir"])
    spent = []

    points = list(measure.window_points(corner["vdd"]))
    table = band_table(corner, folder, points, spent=spent, schematic_buffers=True)
    measure.write_band_table(folder / "band_table.txt", points, table, {
        "corner": corner["corner"],
        "vdd": corner["vdd"],
        "temp": corner["temp"],
        "run": folder,
        "describe": spicerun.write_describe(folder),
    })

    figures = measure.vco_figures(points, table, corner["vdd"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print("band table (GHz at " + ", ".join(f"{v:.4f}" for v in points) + " V)")
    for band, row in enumerate(table):
        print(f"  band {band:2d}  " + "  ".join(f"{f / 1e9:.5f}" for f in row))

    # pbias step at band switches
    lock_bands = [figures.get(f"n{n}_band") for n in (24, 12)]
    if None in lock_bands:
        raise MeasureError("no band holds N = 24 or N = 12, so the pbias step into its band cannot be read")
    shares = [v / corner["vdd"] for v in points]
    supplies = ring_supplies(folder, shares, shares[1])
    chain = switch_chain(lock_bands)
    before = spicerun.child_cpu_seconds()
    steps = bias_switch_steps(corner, folder / "switch", chain, supplies)
    spent.append(spicerun.child_cpu_seconds() - before)
    print(f"pbias step at band switches (uV, {SWITCH_READ[0] * 1e9:g} to {SWITCH_READ[1] * 1e9:g} ns "
          f"after the switch against {SWITCH_BEFORE * 1e9:g} ns before it)")
    for old_band, new_band, step in zip(chain, chain[1:], steps):
        print(f"  {old_band:2d} -> {new_band:2d}  {step * 1e6:+8.2f}")
    for name, value in switch_figures(steps).items():
        print(f"{name} = {value:.4g}")
    print(f"switch_cpu_s = {spent[-1]:.1f}")
    print(f"cpu_s = {sum(spent):.1f}")


def swing(folder, points, vdd):
    """Least high and greatest low level of clk inside the measure windows, as shares of vdd."""
    table = waveform.read_wrdata(Path(folder) / "sweep.dat")
    time, level = table["time"], table[RING_OUTPUT]
    highs, lows = [], []
    for _, stop, begin in schedule(points):
        inside = level[(time >= begin) & (time <= stop)]
        highs.append(inside.max())
        lows.append(inside.min())
    return min(highs) / vdd, max(lows) / vdd


def range_limits(limits=LIMITS):
    """Bounds of the range rows in GHz: band 0 at VL at most, band 31 at VH at least."""
    rows = {row["name"]: row for row in tomllib.loads(Path(limits).read_text()).get("spec", [])}
    try:
        return rows["range_low"]["max"], rows["range_high"]["min"]
    except KeyError as missing:
        raise spicerun.SimulationError(f"{limits} lacks {missing} of the range rows") from None


def range_misses(name, fmin, fmax, limits):
    """Lines for the range rows that fmin and fmax (GHz) miss."""
    most_low, least_high = limits
    misses = []
    if fmin > most_low:
        misses.append(f"{name}: band 0 at VL runs at {fmin:.4f} GHz, above {most_low} GHz")
    if fmax < least_high:
        misses.append(f"{name}: band 31 at VH runs at {fmax:.4f} GHz, below {least_high} GHz")
    return misses


def crossings(names, output):
    """Bands 0 and 31 at VL, the window centre and VH at each named crossing.

    Returns the number of range rows missed.
    """
    limits = range_limits()
    missed = 0
    for name in names:
        folder = spicerun.prepare(Path(output) / f"vco-{name}")
        corner = own_corner(name, folder)
        spent = []
        points = list(measure.window_points(corner["vdd"]))
        table = band_table(corner, folder, points, bands=(0, 31), spent=spent)
        shares = [v / corner["vdd"] for v in points]
        high, low = swing(folder / "bands_00_31", sweep_points(shares, [0, 31]), corner["vdd"])
        print(f"{name}: vdd {corner['vdd']} V, {corner['temp']} C, run {folder}")
        for band, row in zip((0, 31), table):
            print(f"  band {band:2d}  " + "  ".join(f"{f / 1e9:.4f}" for f in row) + " GHz")
        fmin, fmax = table[0][0] / 1e9, table[1][-1] / 1e9
        print(f"  fmin_ghz = {fmin:.4f}")
        print(f"  fmax_ghz = {fmax:.4f}")
        print(f"  clk_high_share = {high:.3f}")
        print(f"  clk_low_share = {low:.3f}")
        print(f"  cpu_s = {sum(spent):.1f}")
        for line in range_misses(name, fmin, fmax, limits):
            print(line, file=sys.stderr)
            missed += 1
    return missed


# ---------------------------------------------------------------------------
# Ring frequency after a band switch, outside the sign-off
# ---------------------------------------------------------------------------
# Two copies of the bias cell and the oscillator share one deck and so one
# time grid. One switches from the first band to the second, and the other
# sits in the second band throughout. Their frequencies
# over windows from AFTER_SWITCH on then differ by what the switch leaves
# behind (the pbias step above all) and not by the step pattern, which on
# its own moves the frequency by up to 0.04 %. Each copy's pbias is held at
# its settled value until HOLD_END: a ring that starts up moves iband, and
# that kicked pbias by up to 58 uV at slow, as a band switch did.
HOLD_END       = 4e-9
SWITCH_AT      = 6e-9
AFTER_SWITCH   = 10e-9
AFTER_WINDOW   = 4e-9
AFTER_WINDOWS  = 5
AFTER_LIMIT    = 2e-4
PRECHARGE_R    = 10.0


def after_switch_deck(corner, first, second, settled_bias):
    bits, _ = chain_sources([first, second], [SWITCH_AT], lambda band: 0.0)
    switched = "\n".join(f"Vs{bit} ss{bit} 0 {pwl(levels, share_of_vdd)}\n"
                          f"Rs{bit} ss{bit} sb{bit} 100"
                          for bit, levels in zip((4, 3, 2, 1, 0), bits))
    settled = "\n".join(f"Vh{bit} sh{bit} 0 {{{level}*vdd}}\n"
                         f"Rh{bit} sh{bit} hb{bit} 100"
                         for bit, level in zip((4, 3, 2, 1, 0), band_levels(second)))
    points = [(first, measure.CENTRE_SHARE), (second, measure.CENTRE_SHARE)]
    step = time_step(points, float(corner.get("temp", 25.0)))
    stop = SWITCH_AT + AFTER_SWITCH + AFTER_WINDOWS * AFTER_WINDOW
    [bias] = parent_instances(("Xbias",))
    return f"""achtileclock ring frequency after a band switch
.param first_band={first} second_band={second} switch={SWITCH_AT:.3e} tstep={step:.3e}
.include {corner['header']}
.include {corner['netlist']}

* stand-ins
*   supply      ideal {{vdd}} source
*   ibias       ideal 10 uA source in each copy, the tile's trimmed bias, with its wire load
*   vctrl       ideal source at the window centre, in place of the loop filter
*   band bits   PWL sources (switched copy) and fixed sources (settled copy) at
*               the logic levels through 100 Ohm
*   Sp          pbias of each copy held through {PRECHARGE_R:g} Ohm until {HOLD_END * 1e9:g} ns, after
*               the ring's start, at the bias cell's operating point with iband
*               at the ring's mean supply in its first band, as if the filter
*               had settled there
*   loads       20 fF on clk_out, the divider's input gate and enable latch device on clk

.subckt biased_oscillator band4 band3 band2 band1 band0 vctrl clk_out vdd vss
Ib   vdd ibias 10u
Cwib ibias 0 {{cwire}}
{bias}
{oscillator()}
.ends biased_oscillator

Vdd  vdd  0 {{vdd}}
Vss  vss  0 0
Vc   vctrl 0 {{{measure.CENTRE_SHARE}*vdd}}
{switched}
{settled}
Xswitched sb4 sb3 sb2 sb1 sb0 vctrl switched_out vdd vss biased_oscillator
Xsettled  hb4 hb3 hb2 hb1 hb0 vctrl settled_out vdd vss biased_oscillator

* pbias held until the rings run
Vpsw  pswitched 0 {settled_bias[first]:.7f}
Vpst  psettled 0 {settled_bias[second]:.7f}
Vpctl pctl 0 PWL(0 1 {HOLD_END:.4e} 1 {HOLD_END + EDGE:.4e} 0)
Spsw  pswitched xswitched.pbias pctl 0 precharge
Spst  psettled xsettled.pbias pctl 0 precharge
.model precharge sw vt=0.5 vh=0.1 ron={PRECHARGE_R:g} roff=1e15

.ic v(xswitched.xring.a)=0 v(xsettled.xring.a)=0
.options method=trap xmu={XMU}
.control
set wr_singlescale
set wr_vecnames
save v(switched_out) v(settled_out)
tran {step / 5:.4e} {stop:.4e} 0 {step:.4e}
wrdata after.dat v(switched_out) v(settled_out)
echo SIMULATION DONE
.endc
.end
"""


def after_switch(name, first, second, output):
    """Largest relative gap between the switched and the settled ring over
    the windows after the switch, printed window by window."""
    folder = spicerun.prepare(Path(output) / f"{name}_{first:02d}_{second:02d}")
    corner = own_corner(name, folder)
    spicerun.write_describe(folder)
    before = spicerun.child_cpu_seconds()

    # ring supply and settled pbias in both bands
    bands = sorted({first, second})
    points = [(band, measure.CENTRE_SHARE) for band in bands]
    held = bias_points(corner, folder / "bias", corner["netlist"], bands, RING_SUPPLY)
    sweep(corner, folder / "supply", points, held, corner["netlist"])
    table = waveform.read_wrdata(folder / "supply" / "sweep.dat")
    # tran rounds its stop time, so the last window ends at the last sample
    windows = [(begin, min(stop, table["time"][-1])) for _, stop, begin in schedule(points)]
    means = measure.plateau_means(table["time"], table[IBAND], windows)
    supplies = dict(zip(bands, means))
    spicerun.run(folder / "bias", "settled.sp",
                 bias_deck(corner, corner["netlist"], bands, RING_SUPPLY, supplies=supplies))
    settled_bias = read_bias_points(folder / "bias" / "settled.log", bands)

    spicerun.run(folder, "after.sp", after_switch_deck(corner, first, second, settled_bias))
    seconds = spicerun.child_cpu_seconds() - before
    table = waveform.read_wrdata(folder / "after.dat")
    threshold = corner["vdd"] / 2
    starts = [SWITCH_AT + AFTER_SWITCH + index * AFTER_WINDOW for index in range(AFTER_WINDOWS)]
    windows = [(start, start + AFTER_WINDOW) for start in starts]
    switched = measure.plateau_frequencies(table["time"], table["v(switched_out)"], threshold, windows)
    settled = measure.plateau_frequencies(table["time"], table["v(settled_out)"], threshold, windows)
    print(f"{name}: band {first} to {second} at {SWITCH_AT * 1e9:g} ns, vctrl at the window centre, run {folder}")
    for band in bands:
        print(f"  band {band:2d}: ring supply {supplies[band]:.4f} V, settled pbias {settled_bias[band] * 1e3:.4f} mV")
    gaps = []
    for (start, stop), moved, steady in zip(windows, switched, settled):
        gaps.append(moved / steady - 1)
        print(f"  {(start - SWITCH_AT) * 1e9:5.1f} to {(stop - SWITCH_AT) * 1e9:5.1f} ns after  "
              f"{moved / 1e9:.6f}  {steady / 1e9:.6f} GHz  {gaps[-1] * 1e6:+8.1f} ppm")
    worst = max(gaps, key=abs)
    print(f"  after_switch_ppm = {worst * 1e6:.1f}")
    print(f"  cpu_s = {seconds:.1f}")
    return abs(worst) > AFTER_LIMIT


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["crossing"]:
            sys.exit(1 if crossings(sys.argv[2:] or list(CROSSINGS), ROOT / "build/crossings") else 0)
        elif sys.argv[1:2] == ["switch"] and len(sys.argv) == 5:
            name, first, second = sys.argv[2], int(sys.argv[3]), int(sys.argv[4])
            sys.exit(1 if after_switch(name, first, second, ROOT / "build/vco_switch") else 0)
        else:
            main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
