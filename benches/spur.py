#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spur.py  reference spur at N = 24 on transistors
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun                      # noqa: E402
from benches.blockfits import pfd_drivers         # noqa: E402
from benches.lock_band import LockBandError, lock_band  # noqa: E402
from benches.loop import VCTRL_LOAD               # noqa: E402
from measure import MeasureError, waveform        # noqa: E402
from measure import spur as measure               # noqa: E402
from measure.loop import filter_charges           # noqa: E402
from measure.model import filter_values           # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
FILTER = ROOT / "spice/loop_filter.sp"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
N              = 24
CODE           = 24
F_REF          = 250e6
T_REF          = 1 / F_REF
EDGE           = 20e-12
SOURCE_R       = 100

# ngspice finds no operating point of the whole deck at slow and -40 C, so
# every run starts from initial conditions: the bias nodes from an operating
# point of the bias cell alone, vc1 and vctrl at the lock voltage and the
# rest from zero. The pump's regulators and follower settle within 5 ns
# (slow, -40 C), and the clocks start after START. ref and fb start high, so
# the window comparator starts in reset and the PFD's arms precharge on the
# first fall, and the PFD leaves reset before the first rising edge.
START          = 8e-9
FIRST_FALL     = START + 0.25e-9
RESET_RELEASE  = START + 0.5e-9
FIRST_RISE     = FIRST_FALL + T_REF / 2

# Filter charge and ripple windows start a quarter period ahead of a rising
# edge, when the pump is off and the comparator has decided.
SAMPLE_LEAD    = T_REF / 4

# probe run: one offset a segment, the first cycle of each left out
PROBE_OFFSETS  = (-10e-12, 10e-12)
PROBE_CYCLES   = 3
PROBE_SKIP     = 1

# held run
SETTLE_CYCLES  = 8
MEASURE_CYCLES = 8

# The default chgtol of 10 fC leaves the femtofarad nodes of the PFD and the
# kit buffers without truncation control, so the edges were crossed at the
# largest step allowed and runs stopped with "timestep too small" at 5 ps
# and passed at 4 ps. At 0.01 fC the edges set their own steps, and the
# ripple agreed within 0.1 % between a 5 ps and a 50 ps bound (typical). A
# run that stops anyway is repeated at the shorter bounds in RETRY.
MAX_STEP       = 50e-12
CHGTOL         = 1e-17
RETRY          = (1.0, 0.4, 0.1)
# schematic view, as in the loop bench's transistor run
KIT_CELLS      = ("BUFx2_ASAP7_75t_L", "HB1xp67_ASAP7_75t_L")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def clock_source(name, vdd, offsets):
    """PWL clock that starts high, falls at FIRST_FALL and then rises once a
    cycle, each rising edge moved by its cycle's offset."""
    points = [(0.0, vdd), (FIRST_FALL, vdd), (FIRST_FALL + EDGE, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_RISE + cycle * T_REF + offset
        points += [(rise, 0.0), (rise + EDGE, vdd),
                   (rise + T_REF / 2, vdd), (rise + T_REF / 2 + EDGE, 0.0)]
    body = "\n".join(f"+ {time:.6e} {level:.4f}" for time, level in points)
    return f"v{name} {name}src 0 PWL(\n{body})"


def deck(corner, lock, bias, offsets, title, step):
    vdd = corner["vdd"]
    stop = FIRST_RISE + len(offsets) * T_REF
    levels = "\n".join(f"vcode{bit} code{bit} 0 {vdd * (CODE >> bit & 1):.6g}" for bit in range(5))
    distinct = " ".join(f"fb_offset{index}={value:.4e}" for index, value in enumerate(dict.fromkeys(offsets), 1))
    return f"""{title}
.param n_ratio={N} code={CODE} band={lock['band']} vlock={lock['vlock']:.6f} kvco={lock['kvco']:.6e}
.param {distinct} cycles={len(offsets)}
.param t_stop={stop:.6e} max_step={step:.3e} vctrl_load={VCTRL_LOAD:.4e}
* stand-ins
*   vdd, vdrv   ideal supplies, the second for the clock drivers and rst
*   ib          ideal 10 uA source, the tile's trimmed bias
*   vref, vfb   PWL sources with {EDGE * 1e12:g} ps edges through {SOURCE_R} Ohm into kit buffers
*   vrst        PWL source into a kit buffer, as the logic drives pfd_rst
*   vcode       ideal levels at the rails for code {CODE}, and preset held low
*   Rpbias      1 MOhm to vdd in place of the band DAC's gate load on pbias
*   Cring       {VCTRL_LOAD * 1e15:g} fF on vctrl in place of the ring's fine-path input
*   kit cells   schematic view from the kit's CDL
*   .ic         bias nodes from the bias cell's own operating point
.include {corner['header']}
.include {corner['netlist']}

* supplies and bias
vdd   vdd  0 {vdd}
vdrv  vdrv 0 {vdd}
ib    vdrv ibias 10u
Xbias ibias nbias pbias vdd 0 bias
Rpbias pbias vdd 1meg

* reference, feedback and reset
{pfd_drivers(clock_source("ref", vdd, [0.0] * len(offsets)), clock_source("fb", vdd, offsets), vdd,
             RESET_RELEASE, "pfd_rst")}
{levels}
vpre  preset 0 0

* blocks as the top level connects them
Xpfd    ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpump   up upb dn dnb code4 code3 code2 code1 code0 nbias vctrl vdd 0 pump
Xfilter vctrl vc1 preset vmid vdd 0 loop_filter
Xwindow vc1 ref vmid above below vdd 0 window_comp
Cring   vctrl 0 {VCTRL_LOAD:.4e}

* wire load
Cw1  pfd_rst 0 {{cwire}}
Cw2  nbias   0 {{cwire}}
Cw3  pbias   0 {{cwire}}
Cw4  up      0 {{cwire}}
Cw5  upb     0 {{cwire}}
Cw6  dn      0 {{cwire}}
Cw7  dnb     0 {{cwire}}
Cw8  vctrl   0 {{cwire}}
Cw9  vc1     0 {{cwire}}
Cw10 vmid    0 {{cwire}}
Cw11 above   0 {{cwire}}
Cw12 below   0 {{cwire}}
Cw13 ibias   0 {{cwire}}

.ic v(vc1)={lock['vlock']:.6f} v(vctrl)={lock['vlock']:.6f} v(above)=0 v(below)=0
.ic v(ibias)={bias['ibias']:.6f} v(nbias)={bias['nbias']:.6f} v(xbias.pdiode)={bias['pdiode']:.6f}
.ic v(pbias)={bias['pbias']:.6f} v(vdd)={vdd} v(vdrv)={vdd}
.options method=trap chgtol={CHGTOL:g}
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vc1) v(vctrl) v(up) v(dn)
tran {step / 5:.3e} {stop:.6e} 0 {step:.3e} uic
wrdata spur.dat v(ref) v(fb) v(vc1) v(vctrl) v(up) v(dn)
echo SIMULATION DONE
.endc
.end
"""


def bias_deck(corner):
    vdd = corner["vdd"]
    return f"""achtileclock bias cell operating point for the spur runs
.param ibias=10u
* stand-ins
*   vdd         ideal supply
*   ib          ideal 10 uA source, the tile's trimmed bias
*   Rpbias      1 MOhm to vdd in place of the band DAC's gate load on pbias
.include {corner['header']}
.include {corner['netlist']}
vdd   vdd  0 {vdd}
ib    vdd  ibias 10u
Xbias ibias nbias pbias vdd 0 bias
Rpbias pbias vdd 1meg
.control
op
print v(ibias) v(nbias) v(xbias.pdiode) v(pbias)
echo SIMULATION DONE
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def bias_point(corner, folder, spent):
    folder = spicerun.prepare(folder)
    spicerun.write_describe(folder)
    spent.append(spicerun.run(folder, "bias.sp", bias_deck(corner)))
    output = (folder / "bias.log").read_text(errors="replace")
    values = {}
    for name, key in (("v(ibias)", "ibias"), ("v(nbias)", "nbias"),
                      ("v(xbias.pdiode)", "pdiode"), ("v(pbias)", "pbias")):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{folder / 'bias.log'}: no {name} in the operating point")
        values[key] = float(match.group(1))
    return values


def rising_edge(cycle):
    return FIRST_RISE + cycle * T_REF


def quiet_time(cycle):
    return rising_edge(cycle) - SAMPLE_LEAD


def run(corner, folder, lock, bias, offsets, title, spent):
    folder = spicerun.prepare(folder)
    spicerun.write_describe(folder)
    cells = spicerun.with_schematic_cells(corner["netlist"], folder, KIT_CELLS)
    for attempt, factor in enumerate(RETRY):
        text = deck(dict(corner, netlist=str(cells)), lock, bias, offsets, title, MAX_STEP * factor)
        before = spicerun.child_cpu_seconds()
        try:
            spicerun.run(folder, "spur.sp", text)
            break
        except spicerun.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(RETRY) - 1:
                raise
            (folder / "spur.log").rename(folder / f"spur_stopped_{attempt + 1}.log")
            print(f"{folder.name} stopped at a {MAX_STEP * factor * 1e12:g} ps bound, repeated at "
                  f"{MAX_STEP * RETRY[attempt + 1] * 1e12:g} ps")
        finally:
            spent.append(spicerun.child_cpu_seconds() - before)
    return waveform.read_wrdata(folder / "spur.dat")


def zero_offset(corner, folder, lock, bias, c1, c2, spent):
    """Offset of fb behind ref at which the pump's net charge a cycle is
    zero, from the charge at each probe offset."""
    offsets = [offset for offset in PROBE_OFFSETS for _ in range(PROBE_CYCLES)]
    table = run(corner, folder, lock, bias, offsets, f"achtileclock pump charge at two fb offsets, N = {N}", spent)
    points = []
    for segment, offset in enumerate(PROBE_OFFSETS):
        first = segment * PROBE_CYCLES + PROBE_SKIP
        times = [quiet_time(cycle) for cycle in range(first, (segment + 1) * PROBE_CYCLES + 1)]
        charges = filter_charges(times, table["time"], table["v(vc1)"], table["v(vctrl)"], c1, c2)
        points.append((offset, float(np.mean(charges))))
        print(f"probe_charge_{segment + 1}_fc = {points[-1][1] * 1e15:.4f}")
    offset, slope = measure.zero_charge_offset(*points)

    # Both pulses overlap only inside the probe span, so the line holds there.
    if not min(PROBE_OFFSETS) < offset < max(PROBE_OFFSETS):
        raise BenchError(f"zero net charge at {offset * 1e12:.2f} ps lies outside the probe offsets")
    return offset, slope


def spur_bench(corner, folder):
    folder = spicerun.prepare(Path(folder).resolve())
    spicerun.write_describe(folder)
    spent = []

    # lock point at this corner
    lock = lock_band(corner, folder / "lock_band", n=N, spent=spent)
    _, c1, c2 = filter_values(FILTER, corner["rscale"], corner["cscale"])
    c2 += VCTRL_LOAD + corner["cwire"]

    # fb offset of zero net charge
    bias = bias_point(corner, folder / "bias", spent)
    offset, slope = zero_offset(corner, folder / "probe", lock, bias, c1, c2, spent)
    print(f"pump_slope_ua = {slope * 1e6:.3f}")

    # held run at that offset
    cycles = SETTLE_CYCLES + MEASURE_CYCLES
    table = run(corner, folder / "held", lock, bias, [offset] * cycles,
                f"achtileclock PFD, pump and filter held in lock at N = {N}", spent)
    start = quiet_time(SETTLE_CYCLES)
    stop = start + MEASURE_CYCLES * T_REF
    amplitude, drift, _ = measure.reference_component(table["time"], table["v(vctrl)"], T_REF, start, stop)
    spur = measure.spur_dbc(lock["kvco"], amplitude, F_REF)
    times = [quiet_time(cycle) for cycle in range(SETTLE_CYCLES, cycles + 1)]
    residual = float(np.mean(filter_charges(times, table["time"], table["v(vc1)"], table["v(vctrl)"],
                                              c1, c2)))

    print(f"spur_dbc = {spur:.2f}")
    print(f"ripple_uv = {amplitude * 1e6:.3f}")
    print(f"kvco_ghz_per_v = {lock['kvco'] / 1e9:.4f}")
    print(f"band = {lock['band']}")
    print(f"vlock_mv = {lock['vlock'] * 1e3:.2f}")
    print(f"offset_ps = {offset * 1e12:.3f}")
    print(f"drift_uv_per_cycle = {drift * T_REF * 1e6:.4f}")
    print(f"residual_fc = {residual * 1e15:.4f}")
    print(f"residual_ps = {residual / slope * 1e12:.3f}")
    print(f"cpu_lock_s = {spent[0]:.1f}")
    print(f"cpu_s = {sum(spent):.1f}")


def main():
    corner = spicerun.corner_from_environment()
    spur_bench(corner, corner["dir"])


if __name__ == "__main__":
    try:
        main()
    except (BenchError, LockBandError, spicerun.SimulationError, MeasureError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
