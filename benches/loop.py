#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py  closed loop on transistors at N = 24
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import spicerun                      # noqa: E402
from measure import waveform, loop as measure     # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
N                = 24
F_REF            = 250e6
T_REF            = 1 / F_REF
F_TARGET         = N * F_REF
STEPS_PER_CYCLE  = 50

# Plain trapezoidal integration stops with "timestep too small" once the
# TSPC divider runs from the ring, at 3.3 ps and at some bands at 2.5 ps.
# The transistor runs use 2.5 ps (67 steps a 6 GHz cycle), a first step of a
# fifth of that, and xmu = 0.45, which damps the ringing on the divider's
# floating nodes. The oscillator fit uses the same settings, so the lock
# point that it finds is the loop run's own.
T_STEP           = 2.5e-12
RUN_CYCLES       = 80
TRANSISTOR_CYCLES = 10
PROBE_STOP       = 36e-9
SETTLING_STEP    = 2.5e-12
VCTRL_LOAD       = 8.7e-15
INITIAL_ERROR    = 100e-12
RESET_RELEASE    = 2e-9
REF_EDGE         = 20e-12
FREQUENCY_TOLERANCE = 1e6
VCO_SETTLE       = 6e-9
VCO_STOP         = 9e-9

C1 = 14e-12
C2 = 0.7e-12
PARENTS = ["spice/divider.sp", "spice/achtileclock.sp"]
BEHAVIOURAL = "model/spice/divided_oscillator.sp"


def band_bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def includes(corner, parents):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / parent}" for parent in parents]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Oscillator alone, for the lock point
# ---------------------------------------------------------------------------
def vco_deck(corner, band, vctrl):
    vdd = corner["vdd"]
    levels = " ".join(f"vb{4 - index} b{4 - index} 0 {vdd * bit}\n"
                      for index, bit in enumerate(band_bits(band)))
    return f"""achtileclock oscillator at band {band}
{includes(corner, PARENTS)}
vdd vdd 0 {vdd}
ib  vdd ibias 10u
vc  vctrl 0 {vctrl}
{levels}
Xbias ibias nbias pbias vdd 0 bias
Xdac  b4 b3 b2 b1 b0 pbias iband vdd 0 band_dac
Xring iband vctrl clk vdd 0 ring
* divider input gate as the ring's load, the divider itself left out
Xgate 0 vdd clk vdd clkb NAND2xp5_ASAP7_75t_L
Xout  clk clk_out vdd 0 out_buffer
Cl    clk_out 0 20f
Cw1   iband 0 {{cwire}}
Cw2   clk 0 {{cwire}}
.ic v(xring.a)=0
.options method=trap xmu=0.45
.control
set wr_singlescale
set wr_vecnames
save v(clk_out)
tran {T_STEP / 5:.4e} {VCO_STOP:.4e} 0 {T_STEP:.4e}
wrdata vco.dat v(clk_out)
echo SIMULATION DONE
.endc
.end
"""


def vco_frequency(corner, folder, band, vctrl, spent):
    spent.append(spicerun.run(folder, "vco.sp", vco_deck(corner, band, vctrl)))
    table = waveform.read_wrdata(Path(folder) / "vco.dat")
    edges = waveform.rising_edges(table["time"], table["v(clk_out)"], corner["vdd"] / 2)
    edges = edges[edges > VCO_SETTLE]
    if len(edges) < 6:
        raise spicerun.SimulationError(f"band {band} at {vctrl:.4f} V gave {len(edges)} edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_lock_point(corner, folder, spent):
    vdd = corner["vdd"]
    vmid, low, high = 0.5 * vdd, 0.35 * vdd, 0.65 * vdd

    # band nearest the target at vmid
    lowest, highest = 0, 31
    while lowest < highest:
        middle = (lowest + highest) // 2
        if vco_frequency(corner, folder, middle, vmid, spent) < F_TARGET:
            lowest = middle + 1
        else:
            highest = middle
    candidates = {}
    for band in {lowest, max(lowest - 1, 0)}:
        candidates[band] = vco_frequency(corner, folder, band, vmid, spent)
    band = min(candidates, key=lambda key: abs(candidates[key] - F_TARGET))

    # secant on vctrl
    v0, f0 = vmid, candidates[band]
    v1 = vmid + (0.02 if f0 < F_TARGET else -0.02)
    f1 = vco_frequency(corner, folder, band, v1, spent)
    for _ in range(6):
        if abs(f1 - F_TARGET) < FREQUENCY_TOLERANCE:
            break
        if f1 == f0:
            raise spicerun.SimulationError("oscillator does not respond to vctrl")
        v0, f0, v1 = v1, f1, v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not low - 0.05 < v1 < high + 0.05:
            raise spicerun.SimulationError(f"lock point {v1:.3f} V lies outside the window")
        f1 = vco_frequency(corner, folder, band, v1, spent)
    if abs(f1 - F_TARGET) >= FREQUENCY_TOLERANCE:
        raise spicerun.SimulationError(f"no lock point within 1 MHz in band {band}")
    kvco = (f1 - f0) / (v1 - v0)
    return band, v1, kvco


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
LOGIC_OUT = ("band4 band3 band2 band1 band0 code4 code3 code2 code1 code0 "
             "n4 n3 n2 n1 n0 pfd_rst div_rst preset lock").split()


def reference_source(vdd, stop, shift_from, shift):
    points = []
    cycle = 0
    while cycle * T_REF < stop:
        start = cycle * T_REF + (shift if cycle >= shift_from else 0.0) + T_REF / 4
        points += [(start, 0.0), (start + REF_EDGE, vdd),
                   (start + T_REF / 2, vdd), (start + T_REF / 2 + REF_EDGE, 0.0)]
        cycle += 1
    body = " ".join(f"{time:.6e} {level:.4f}" for time, level in points)
    return f"vref refsrc 0 PWL(0 0 {body})"


def common(corner, stop, shift_from, shift, logic_nodes):
    vdd = corner["vdd"]
    digital = " ".join("d" + name for name in LOGIC_OUT)
    return f"""vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
ib   vdrv ibias 10u
vrstn rstn 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + REF_EDGE:.4e} {vdd})

* reference through a source impedance and a kit buffer
{reference_source(vdd, stop, shift_from, shift)}
Rref refsrc refin 100
Xrefbuf 0 vdrv refin ref BUFx2_ASAP7_75t_L

* logic
Abridge_in [ref rstn above below fb] [dref drstn dabove dbelow dfb] bridge_in
Alogic [dref drstn dabove dbelow dfb] [{digital}] logic
Abridge_out [{digital}] [{' '.join(logic_nodes)}] bridge_out
.model bridge_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=10e-12 t_fall=10e-12
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1e-12
"""


def control(saved, step, stop, start=""):
    return f""".options method=trap xmu=0.45
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step / 5:.4e} {stop:.4e} 0 {step:.4e} {start}
wrdata loop.dat {saved}
echo SIMULATION DONE
.endc
.end
"""


def transistor_deck(corner, fit, stop, shift_from, shift):
    # ngspice finds no operating point with the ring at its metastable
    # point driving the TSPC divider, whose stacks then float on both sides.
    # The run starts from the initial conditions instead (uic), long before
    # the divider's release.
    saved = ("v(ref) v(fb) v(clk_out) v(xip.vc1) v(xip.vctrl) i(vdd) "
             "v(pfd_rst) v(div_rst) v(preset) v(lock)")
    return f"""achtileclock closed loop on transistors at N = {N}
{includes(corner, PARENTS)}
{common(corner, stop, shift_from, shift, LOGIC_OUT)}
* IP
Xip ref ibias clk_out above below fb
+ band4 band3 band2 band1 band0 code4 code3 code2 code1 code0
+ n4 n3 n2 n1 n0 pfd_rst div_rst preset vdd 0 achtileclock
Cload clk_out 0 20f
Rlock lock 0 1meg

.ic v(xip.vc1)={fit['vlock']:.5f} v(xip.vctrl)={fit['vlock']:.5f} v(xip.xring.a)=0
{control(saved, T_STEP, stop, start='uic')}"""


def settling_deck(corner, fit, stop, shift_from, shift):
    """Every block on transistors but the oscillator and divider, which are
    one phase fitted to the oscillator run of this corner."""
    saved = "v(ref) v(fb) v(vc1) v(vctrl) v(pfd_rst) v(div_rst) v(preset) v(llock)"
    used = [name for name in LOGIC_OUT if name[:4] in ("code", "pfd_", "div_", "pres")]
    loose = [name for name in LOGIC_OUT if name not in used]
    buffers = "\n".join(f"Xb{name} 0 vdd l{name} {name} HB1xp67_ASAP7_75t_L" for name in used)
    loads = "\n".join(f"Rl{name} l{name} 0 1meg" for name in loose)
    nodes = ["l" + name for name in LOGIC_OUT]
    return f"""achtileclock settling run with fitted oscillator and divider
{includes(corner, [BEHAVIOURAL])}
{common(corner, stop, shift_from, shift, nodes)}
* blocks
{buffers}
{loads}
Xbias   ibias nbias pbias vdd 0 bias
Xpfd    ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpump   up upb dn dnb code4 code3 code2 code1 code0 nbias vctrl vdd 0 pump
Xfilter vctrl vc1 preset vmid vdd 0 loop_filter
Xwindow vc1 ref vmid above below vdd 0 window_comp
Xosc    vctrl div_rst fb vdd 0 divided_oscillator flock={F_TARGET:.6e} kvco={fit['kvco']:.6e}
+       vlock={fit['vlock']:.6f} ratio={N}
Rpbias  pbias vdd 1meg
Cwvctrl vctrl 0 {{cwire + {fit['vctrl_load']:.4e}}}

.ic v(vc1)={fit['vlock']:.5f} v(vctrl)={fit['vlock']:.5f} v(xosc.x)=0.998 v(xosc.y)=0.0628
{control(saved, SETTLING_STEP, stop)}"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def build_logic(folder, band):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", f"-DWARM_BAND={band}", "-o", "loop_logic.vvp",
               "-s", "loop_logic", str(ROOT / "benches/loop/loop_logic.sv")] + sources
    subprocess.run(command, cwd=folder, check=True)


def edges(table, name, vdd):
    return waveform.rising_edges(table["time"], table[name], vdd / 2)


def compare(table, vdd, complete):
    release = waveform.falling_edges(table["time"], table["v(div_rst)"], vdd / 2)
    if len(release) == 0:
        raise spicerun.SimulationError("the divider was never released")
    stop = table["time"][-1] - T_REF / 2 if complete else np.inf
    return measure.phase_errors(edges(table, "v(ref)", vdd), edges(table, "v(fb)", vdd),
                                release[0], T_REF, stop=stop, complete=complete)


def probe(corner, folder, deck, fit, spent):
    """First comparison of an unmoved run, and the reference shift that
    starts the loop INITIAL_ERROR behind it."""
    spent.append(spicerun.run(folder, "probe.sp", deck(corner, fit, PROBE_STOP, 10**6, 0.0)))
    first = compare(waveform.read_wrdata(folder / "loop.dat"), corner["vdd"], complete=False)
    if not first:
        raise spicerun.SimulationError(f"{folder.name}: no fb edge within the probe run")
    first_ref, first_error = first[0]
    return int(round((first_ref - T_REF / 4) / T_REF)), first_error - INITIAL_ERROR, first_ref


def loop_run(corner, folder, deck, fit, cycles, placement, spent):
    shift_from, shift, first_ref = placement
    stop = first_ref + shift + (cycles + 0.5) * T_REF
    spent.append(spicerun.run(folder, "loop.sp", deck(corner, fit, stop, shift_from, shift)))
    table = waveform.read_wrdata(folder / "loop.dat")
    return table, compare(table, corner["vdd"], complete=True)


def correction_of(table, errors, corner, vc1, vctrl, kvco):
    compared = [t_ref for t_ref, _ in errors]
    charges = measure.filter_charges(compared[:4], table["time"], table[vc1], table[vctrl],
                                     C1 * corner["cscale"], C2 * corner["cscale"])
    return measure.correction(charges, errors[0][1], 1 if kvco > 0 else -1), charges


def main():
    global RUN_CYCLES
    if len(sys.argv) > 1:
        RUN_CYCLES = int(sys.argv[1])
    corner = spicerun.corner_from_environment()
    folder = spicerun.prepare(corner["dir"])
    vdd = corner["vdd"]
    spent = {"oscillator": [], "settling": [], "transistor": []}

    # oscillator fit
    band, vlock, kvco = find_lock_point(corner, folder / "vco", spent["oscillator"])
    fit = {"band": band, "vlock": vlock, "kvco": kvco, "vctrl_load": VCTRL_LOAD}
    print(f"band = {band}")
    print(f"vlock_mv = {vlock * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")

    # settling run, fitted oscillator and divider
    settle = spicerun.prepare(folder / "settling")
    build_logic(settle, band)
    placement = probe(corner, settle, settling_deck, fit, spent["settling"])
    table, errors = loop_run(corner, settle, settling_deck, fit, RUN_CYCLES, placement, spent["settling"])
    settled, charges = correction_of(table, errors, corner, "v(vc1)", "v(vctrl)", kvco)
    print(f"residual_ps = {measure.residual_ps(errors):.3f}")
    print(f"settling_initial_error_ps = {measure.initial_error_ps(errors):.1f}")
    print(f"settling_correction = {settled}")
    print(f"settling_lock = {int(table['v(llock)'][-1] > vdd / 2)}")
    print(f"settling_preset_edges = {len(edges(table, 'v(preset)', vdd))}")

    # transistor run, every block
    whole = spicerun.prepare(folder / "transistor")
    build_logic(whole, band)
    placement = probe(corner, whole, transistor_deck, fit, spent["transistor"])
    table, errors = loop_run(corner, whole, transistor_deck, fit, TRANSISTOR_CYCLES, placement, spent["transistor"])
    correct, charges = correction_of(table, errors, corner, "v(xip.vc1)", "v(xip.vctrl)", kvco)
    # Division is counted between the fb edges paired with the last nine
    # reference edges. A phase still moving by a fraction of a cycle across
    # the window would add or drop an edge between the reference edges.
    compared = [t_ref for t_ref, _ in errors]
    partners = [t_ref + error for t_ref, error in errors]
    print(f"division = {measure.division(partners, edges(table, 'v(clk_out)', vdd)):.4f}")
    print(f"correction = {correct}")
    for number, charge in enumerate(charges, 1):
        print(f"charge{number}_fc = {charge * 1e15:.2f}")
    print(f"initial_error_ps = {measure.initial_error_ps(errors):.1f}")
    window = measure.last_cycles(compared, 8)
    print(f"power_mw = {measure.power_mw(table['time'], table['i(vdd)'], vdd, *window):.3f}")
    print(f"transistor_preset_edges = {len(edges(table, 'v(preset)', vdd))}")

    for name, seconds in spent.items():
        print(f"cpu_{name}_s = {sum(seconds):.1f}")
    print(f"cpu_s = {sum(sum(seconds) for seconds in spent.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, waveform.MeasureError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
