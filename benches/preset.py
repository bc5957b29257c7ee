#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# preset.py  preset release on transistors
# ---------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop, spicerun, vco         # noqa: E402
from benches.spicerun import schematic_cells, write_describe  # noqa: E402
from measure import MeasureError                # noqa: E402
from measure.preset import first_pulse_ps, samples_in_band   # noqa: E402
from measure.waveform import falling_edges, read_wrdata, rising_edges  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
T_REF         = 4e-9
RATIO         = 24
RATIOS        = range(12, 25)
T_STEP        = 2.5e-12
# Start and step of each try of a run that stops with "timestep too small".
# Below 0 C at ss, or at ff with slow passives, ngspice finds no operating
# point for the window comparator's held latches, so the second try starts
# from zero (uic) with both resets held high for the first nanosecond. At ff,
# -40 C and slow passives that run then stopped 5 ns after the PFD's release
# with the kit's schematic cells, and passed at half the step.
TRIES         = (("", 1.0), ("uic", 1.0), ("uic", 0.5))
# The logic needs seven reference edges after rst_n to write the band table
# and CTRL. The first six come every 0.5 ns, as in the loop bench's transistor
# run, and the write edge follows at 3.75 ns; the reference then runs at
# 250 MHz. The sequencer's preset lasts PRESET_CYCLES reference cycles after
# the write, and the divider is released on the reference edge that ends it.
RESET_RELEASE = loop.RESET_RELEASE
START_EDGES   = loop.START_EDGES
START_PERIOD  = loop.TRANSISTOR_START[0]
WRITE_EDGE    = loop.write_edge(loop.TRANSISTOR_START)
PRESET_CYCLES = 4
REF_EDGE      = loop.REF_EDGE
# The third in-band sample falls near 12 ns after the release at every N,
# 3 ns before the end.
AFTER_RELEASE = 15e-9
START_OFFSET  = 0.15
WARM_BAND     = 16

# The source starts a few cycles before the release, with a rising edge
# CLOCK_LEAD ahead of every reference edge, which is where a locked loop
# holds the clock.
RELEASE_EDGE  = WRITE_EDGE + PRESET_CYCLES * T_REF
STOP          = RELEASE_EDGE + AFTER_RELEASE
CLOCK_LEAD    = 23.3e-12
CLOCK_RUN_IN  = 4.7e-9
HELD          = ("pfd_rst", "div_rst")
HOLD          = 1e-9
PULSE_LIMIT   = 300.0
SAMPLE_LEAD   = 100e-12
BLOCKS        = ["bias", "pfd", "pump", "loop_filter", "window_comp", "div23", "divider"]
KIT_CELLS     = ["HB1xp67_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"]
LOGIC_OUTPUTS = ("band4 band3 band2 band1 band0 code4 code3 code2 code1 code0 "
                 "n4 n3 n2 n1 n0 pfd_rst div_rst preset lock").split()


def reference_edges(stop=None):
    """Rising edges of the reference up to stop: those of the loop bench's
    transistor run, six at START_PERIOD, the write edge, then one every T_REF."""
    stop = STOP if stop is None else stop
    return [edge for edge in loop.reference_edges(stop, 0.0, loop.TRANSISTOR_START) if edge <= stop]


def reference_source(vdd):
    return loop.reference_source(vdd, STOP, 0.0, loop.TRANSISTOR_START)


def buffers(names):
    return "\n".join(f"Xb{name} 0 vdd l{name} {name} HB1xp67_ASAP7_75t_L" for name in names)


def clock_start(ratio):
    period = T_REF / ratio
    cycles = int((CLOCK_RUN_IN - CLOCK_LEAD) / period)
    return RELEASE_EDGE - CLOCK_LEAD - cycles * period


def corner_lines(values):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
    model = kit / f"7nm_{values['process'].upper()}.pm"
    return (f".include {model}\n"
            f".temp {values['temp']}\n"
            f".param vdd={values['vdd']} rscale={values['rscale']} cscale={values['cscale']} "
            f"cwire={values['cwire']} sigma_vt={values['sigma_vt']}")


def deck(kit, ratio, corner="typical", initial="", step=T_STEP):
    values = vco.corner_values(corner)
    vdd = values["vdd"]
    vmid = vdd / 2
    period = T_REF / ratio
    start = clock_start(ratio)
    used = [name for name in LOGIC_OUTPUTS if not name.startswith("band") and name != "lock"]
    blocks = "\n".join(f".include {ROOT / 'spice' / block}.sp" for block in BLOCKS)
    saved = "v(ref) v(fb) v(up) v(dn) v(vc1) v(above) v(below) v(preset) v(div_rst) v(pfd_rst)"
    logic_nodes = [f"l{name}_logic" if name in HELD else f"l{name}" for name in LOGIC_OUTPUTS]
    return f"""achtileclock preset release at N = {ratio}
.param ratio={ratio} fclk={1 / period:.6e} clock_start={start:.6e} warm_band={WARM_BAND}
.param start_offset={START_OFFSET} t_stop={STOP:.4e} tstep={step:.3e}
{corner_lines(values)}

* stand-ins
*   supply      ideal {vdd} V sources for the blocks and the drivers
*   ibias       ideal 10 uA source
*   ref         pulse source through 100 Ohm into a kit buffer
*   clk         pulse source at N times the reference through 100 Ohm into two
*               inverters sized as the ring's output stage, no oscillator
*   pbias       1 MOhm to vdd in place of the band DAC
*   logic       Icarus co-simulation behind ideal bridges, outputs through kit buffers,
*               the two resets held high for the first nanosecond
*   kit cells   schematic netlist, no parasitics
.include {kit}
{blocks}
vdd  vdd  0 {vdd}
vdrv vdrv 0 {vdd}
ib   vdrv ibias 10u
vrstn rstn 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + REF_EDGE:.4e} {vdd})

* reference through a kit buffer
{reference_source(vdd)}
Rref refsrc refin 100
Xrefbuf 0 vdrv refin ref BUFx2_ASAP7_75t_L
* The divider is held until its release at {RELEASE_EDGE * 1e9:.2f} ns, so the clock source
* starts {CLOCK_RUN_IN * 1e9:.1f} ns before it. Every step of it before then would only cost time.
vclk clksrc 0 PULSE(0 {vdd} {start:.6e} 15e-12 15e-12 {period / 2 - 15e-12:.5e} {period:.5e})
Rclk clksrc clkin 100
Nclk1n clkm clkin 0    0    nmos_lvt l=20n nfin=2
Nclk1p clkm clkin vdrv vdrv pmos_lvt l=20n nfin=2
Nclk2n clk  clkm  0    0    nmos_lvt l=20n nfin=3
Nclk2p clk  clkm  vdrv vdrv pmos_lvt l=20n nfin=3

* blocks
{buffers(used)}
Xbias   ibias nbias pbias vdd 0 bias
Xpfd    ref fb pfd_rst up upb dn dnb vdd 0 pfd
Xpump   up upb dn dnb code4 code3 code2 code1 code0 nbias vctrl vdd 0 pump
Xfilter vctrl vc1 preset vmid vdd 0 loop_filter
Xwindow vc1 ref vmid above below vdd 0 window_comp
Xdiv    clk n4 n3 n2 n1 n0 div_rst fb vdd 0 divider
Rpbias  pbias vdd 1meg

* logic
Abridge_in [ref rstn above below fb] [dref drstn dabove dbelow dfb] bridge_in
Alogic [dref drstn dabove dbelow dfb] [{' '.join('d' + name for name in LOGIC_OUTPUTS)}] logic
Abridge_out [{' '.join('d' + name for name in LOGIC_OUTPUTS)}] [{' '.join(logic_nodes)}] bridge_out
.model bridge_in  adc_bridge in_low={vmid} in_high={vmid} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vmid} input_load=1e-15 t_rise=10e-12 t_fall=10e-12
.model logic d_cosim simulation="ivlng" sim_args=["preset_logic.vvp"] delay=1e-12
{chr(10).join(f"Rl{name} l{name} 0 1meg" for name in LOGIC_OUTPUTS if name.startswith("band") or name == "lock")}
* The logic's outputs are low at the operating point, where the PFD's latches
* and the divider's dynamic nodes have no unique DC state and the operating
* point fails. Both resets are held high for the first nanosecond, which the
* logic's own reset does anyway from a few ps on.
{chr(10).join(f"Bhold{name} l{name} 0 V = max(v(l{name}_logic), time < {HOLD:.1e} ? {vdd} : 0)" for name in HELD)}

.ic v(vc1)={vmid + START_OFFSET} v(vctrl)={vmid + START_OFFSET}
.options method=trap xmu=0.45
.control
set wr_singlescale
set wr_vecnames
save {saved}
tran {step / 5:.4e} {STOP:.4e} 0 {step:.4e}{" " + initial if initial else ""}
wrdata preset.dat {saved}
echo SIMULATION DONE
.endc
.end
"""


def run_tries(folder, kit, ratio, corner):
    """CPU seconds of the run, through TRIES until one finishes."""
    seconds = 0.0
    for attempt, (initial, share) in enumerate(TRIES, 1):
        before = spicerun.child_cpu_seconds()
        try:
            spicerun.run(folder, "preset.sp", deck(kit, ratio, corner, initial, T_STEP * share))
            return seconds + spicerun.child_cpu_seconds() - before
        except spicerun.SimulationError as error:
            seconds += spicerun.child_cpu_seconds() - before
            if "timestep too small" not in str(error).lower() or attempt == len(TRIES):
                raise
            (Path(folder) / "preset.log").rename(Path(folder) / f"preset_stopped_{attempt}.log")


def main(folder, ratio=RATIO, corner="typical"):
    if ratio not in RATIOS:
        raise MeasureError(f"N = {ratio} is not a setting, N runs from 12 to 24")
    vdd = vco.corner_values(corner)["vdd"]
    folder = spicerun.prepare(folder)
    write_describe(folder)
    kit = schematic_cells(folder, KIT_CELLS)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", f"-DWARM_BAND={WARM_BAND}", f"-DSETTING={ratio - 12}",
                    "-DPRESET_WRITE", "-s", "loop_logic", "-o", "preset_logic.vvp",
                    str(ROOT / "benches/loop/loop_logic.sv")] + sources,
                   cwd=folder, check=True)
    seconds = run_tries(folder, kit, ratio, corner)

    table = read_wrdata(folder / "preset.dat")
    t = table["time"]
    presets = falling_edges(t, table["v(preset)"], vdd / 2)
    if len(presets) == 0:
        raise MeasureError("preset never ended")
    released = falling_edges(t, table["v(pfd_rst)"], vdd / 2)
    released = released[released > presets[-1]]
    if len(released) == 0:
        raise MeasureError("the PFD was not released after the preset")
    pulse = first_pulse_ps(t, table["v(up)"], table["v(dn)"], vdd / 2, released[0])
    ref_edges = rising_edges(t, table["v(ref)"], vdd / 2)
    sample_times = [edge - SAMPLE_LEAD for edge in ref_edges if edge > presets[-1] + T_REF / 2][:3]
    in_band = samples_in_band(t, table["v(above)"], table["v(below)"], sample_times, vdd / 2)

    print(f"ratio = {ratio}")
    divider_releases = falling_edges(t, table["v(div_rst)"], vdd / 2)
    if len(divider_releases):
        print(f"divider_release_ns = {divider_releases[-1] * 1e9:.3f}")
    print(f"pfd_release_ns = {released[0] * 1e9:.3f}")
    print(f"first_pulse_ps = {pulse:.1f}")
    print(f"samples_in_band = {in_band}")
    print(f"cpu_s = {seconds:.1f}")
    failed = []
    if pulse >= PULSE_LIMIT:
        failed.append(f"first pump pulse {pulse:.1f} ps is not under {PULSE_LIMIT:.0f} ps")
    if in_band < 3:
        failed.append(f"{3 - in_band} of the first three samples out of band")
    for reason in failed:
        print(f"preset release: {reason}", file=sys.stderr)
    return 1 if failed else 0


def arguments(argv):
    parser = argparse.ArgumentParser(description="Preset release on transistors.")
    parser.add_argument("folder", nargs="?", default="build/preset")
    parser.add_argument("ratio", nargs="?", type=int, default=RATIO, help="setting N, 24 by default")
    parser.add_argument("--corner", choices=("typical", "slow", "fast") + tuple(vco.CROSSINGS),
                        default="typical")
    return parser.parse_args(argv)


if __name__ == "__main__":
    try:
        options = arguments(sys.argv[1:])
        sys.exit(main(options.folder, options.ratio, options.corner))
    except (spicerun.SimulationError, MeasureError, subprocess.CalledProcessError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
