#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop.py  closed loop on transistors at N = 24
# ---------------------------------------------------------------------------
import subprocess
import sys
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
T_STEP           = 1 / F_TARGET / STEPS_PER_CYCLE
RUN_CYCLES       = 80
INITIAL_ERROR    = 100e-12
RESET_RELEASE    = 2e-9
REF_EDGE         = 20e-12
FREQUENCY_TOLERANCE = 1e6
VCO_SETTLE       = 1.5e-9
VCO_STOP         = 4.5e-9

C1 = 14e-12
C2 = 0.7e-12
PARENTS = ["spice/divider.sp", "spice/achtileclock.sp"]


def band_bits(band):
    return [(band >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def includes(corner):
    lines = [f".include {corner['header']}", f".include {corner['netlist']}"]
    lines += [f".include {ROOT / parent}" for parent in PARENTS]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Oscillator alone, for the lock point
# ---------------------------------------------------------------------------
def vco_deck(corner, band, vctrl):
    vdd = corner["vdd"]
    levels = " ".join(f"vb{4 - index} b{4 - index} 0 {vdd * bit}\n"
                      for index, bit in enumerate(band_bits(band)))
    ratio = " ".join(f"vn{4 - index} r{4 - index} 0 {vdd * bit}\n"
                     for index, bit in enumerate(band_bits(N)))
    return f"""achtileclock oscillator at band {band}
{includes(corner)}
vdd vdd 0 {vdd}
ib  vdd ibias 10u
vc  vctrl 0 {vctrl}
vrst rst 0 0
{levels}{ratio}
Xbias ibias nbias pbias vdd 0 bias
Xdac  b4 b3 b2 b1 b0 pbias iband vdd 0 band_dac
Xring iband vctrl clk vdd 0 ring
Xdiv  clk r4 r3 r2 r1 r0 rst fb vdd 0 divider
Xout  clk clk_out vdd 0 out_buffer
Cl    clk_out 0 20f
Cw1   iband 0 {{cwire}}
Cw2   clk 0 {{cwire}}
.options method=trap
.control
save v(clk_out)
tran {T_STEP:.4e} {VCO_STOP:.4e} 0 {T_STEP:.4e}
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
# Whole loop
# ---------------------------------------------------------------------------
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


def loop_deck(corner, band, vlock, stop, shift_from, shift):
    vdd = corner["vdd"]
    logic_out = ("band4 band3 band2 band1 band0 code4 code3 code2 code1 code0 "
                 "n4 n3 n2 n1 n0 pfd_rst div_rst preset lock")
    saved = "v(ref) v(fb) v(clk_out) v(xip.vc1) v(xip.vctrl) v(xip.up) v(xip.dn) i(vdd) v(pfd_rst) v(div_rst) v(preset) v(lock)"
    return f"""achtileclock closed loop at N = {N}
{includes(corner)}
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
ib   vdrv ibias 10u
vrstn rstn 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + REF_EDGE:.4e} {vdd})

* reference through a source impedance and a kit buffer
{reference_source(vdd, stop, shift_from, shift)}
Rref refsrc refin 100
Xrefbuf 0 vdrv refin ref BUFx2_ASAP7_75t_L

* IP
Xip ref ibias clk_out above below fb
+ band4 band3 band2 band1 band0 code4 code3 code2 code1 code0
+ n4 n3 n2 n1 n0 pfd_rst div_rst preset vdd 0 achtileclock
Cload clk_out 0 20f

* logic
Abridge_in [ref rstn above below fb] [dref drstn dabove dbelow dfb] bridge_in
Alogic [dref drstn dabove dbelow dfb] [d{' d'.join(logic_out.split())}] logic
Abridge_out [d{' d'.join(logic_out.split())}] [{logic_out}] bridge_out
.model bridge_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 t_rise=10e-12 t_fall=10e-12
.model logic d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1e-12
Rlock lock 0 1meg

.ic v(xip.vc1)={vlock:.5f} v(xip.vctrl)={vlock:.5f}
.options method=trap
.control
save {saved}
tran {T_STEP:.4e} {stop:.4e} 0 {T_STEP:.4e}
wrdata loop.dat {saved}
echo SIMULATION DONE
.endc
.end
"""


def build_logic(folder, band):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", f"-DWARM_BAND={band}", "-o", "loop_logic.vvp",
               "-s", "loop_logic", str(ROOT / "benches/loop/loop_logic.sv")] + sources
    subprocess.run(command, cwd=folder, check=True)


def main():
    corner = spicerun.corner_from_environment()
    folder = spicerun.prepare(corner["dir"])
    spent = []

    band, vlock, kvco = find_lock_point(corner, folder / "vco", spent)
    print(f"band = {band}")
    print(f"vlock_mv = {vlock * 1e3:.2f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    build_logic(folder, band)

    # first comparison alone, to place the reference
    probe_stop = RESET_RELEASE + 10 * T_REF
    spent.append(spicerun.run(folder, "probe.sp", loop_deck(corner, band, vlock, probe_stop, 10**6, 0.0)))
    table = waveform.read_wrdata(folder / "loop.dat")
    release = waveform.falling_edges(table["time"], table["v(div_rst)"], corner["vdd"] / 2)
    if len(release) == 0:
        raise spicerun.SimulationError("the divider was never released")
    ref_edges = waveform.rising_edges(table["time"], table["v(ref)"], corner["vdd"] / 2)
    fb_edges = waveform.rising_edges(table["time"], table["v(fb)"], corner["vdd"] / 2)
    first = measure.phase_errors(ref_edges, fb_edges, release[0], T_REF)
    if not first:
        raise spicerun.SimulationError("no fb edge within the probe run")
    first_ref, first_error = first[0]
    shift = first_error - INITIAL_ERROR
    shift_from = int(round((first_ref - T_REF / 4) / T_REF))

    # settling run
    stop = first_ref + shift + RUN_CYCLES * T_REF
    spent.append(spicerun.run(folder, "loop.sp", loop_deck(corner, band, vlock, stop, shift_from, shift)))
    table = waveform.read_wrdata(folder / "loop.dat")
    figures = measure.loop_figures(
        table, vdd=corner["vdd"], c1=C1 * corner["cscale"], c2=C2 * corner["cscale"],
        kvco_sign=1 if kvco > 0 else -1, start=release[0], period=T_REF,
        oscillator="v(clk_out)", vc1="v(xip.vc1)", vctrl="v(xip.vctrl)", supply="i(vdd)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    presets = waveform.rising_edges(table["time"], table["v(preset)"], corner["vdd"] / 2)
    print(f"preset_edges = {len(presets)}")
    print(f"cpu_s = {spent[-1]:.1f}")
    print(f"cpu_total_s = {sum(spent):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, waveform.MeasureError, subprocess.CalledProcessError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
