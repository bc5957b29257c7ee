#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_stage.py  block fits, loop model run and loop figures
# ---------------------------------------------------------------------------
import concurrent.futures
import multiprocessing
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blockfits, divider, spicerun, vco   # noqa: E402
from measure import MeasureError                        # noqa: E402
from measure import model as measure                    # noqa: E402
from measure.vco import window_points                   # noqa: E402
from model import harness, loop_equations               # noqa: E402
from model import params as parameter_files             # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
FILTER = ROOT / "spice/loop_filter.sp"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
F_REF          = 250e6
N_MIN          = 12
SETTINGS       = 13
MID_BAND       = 16
F_LOW          = N_MIN * F_REF
F_HIGH         = (N_MIN + SETTINGS - 1) * F_REF
DIVIDER_N      = 24

# First chunks reach 6.0 GHz and 3.0 GHz at typical with one band to spare.
# Further chunks are sized from the measured band step. Each direction and
# the other fits take one process, and the band table runs one group at a
# time inside it.
FIRST_UP       = 7
FIRST_DOWN     = 12
WORKERS        = 3

# For the loop bench the bands step at its transistor bound, so that the
# model's ring and the transistor run's ring share their numerical error.
# With xmu = 0.45 that error is first order in the step, and the vco bench's
# 3 to 4 ps put the table 0.02 to 0.05 % above the transistor run's ring.
# The model bench keeps the vco bench's own step.
LOOP_BAND_STEP = 2.5e-12

RELOCK_SEED    = 1
COLD_CYCLES    = 7500       # twice the specification's cold start limit
RELOCK_CYCLES  = 1500       # four times its relock limit
STEP_SETTLE    = 200

CTRL           = 0x00


class BenchError(RuntimeError):
    pass


# The sources do not change while a bench runs, so a process builds the
# model once and every later run reuses the binary.
built = {}


def model_binary(folder):
    if "binary" not in built:
        built["binary"] = harness.build(folder)
    return built["binary"]


def ctrl(setting):
    return f"write 0x{CTRL:02x} 0x{(setting << 8) | 1:08x}"


def relock_sequence(seed=RELOCK_SEED, last=SETTINGS - 1):
    """Settings to visit after every one is stored, starting from last.

    The jumps from N = 24 to 12 and back come first, then every setting
    once in a shuffled order that never repeats the setting before it.
    """
    order = list(range(SETTINGS))
    random.Random(seed).shuffle(order)
    if order[0] == last:
        order = order[1:] + order[:1]
    return [0, last] + order


# ---------------------------------------------------------------------------
# Block fits, each in its own process
# ---------------------------------------------------------------------------
def fit_bands(corner, folder, direction, step=None):
    """Bands from the middle band outward until a search cannot pass them,
    at the given step bound or else the vco bench's own."""
    points = window_points(corner["vdd"])
    target = F_HIGH if direction > 0 else F_LOW
    start = MID_BAND if direction > 0 else MID_BAND - 1
    count = FIRST_UP if direction > 0 else FIRST_DOWN
    measured, spent, chunk = {}, [], 0
    while count > 0:
        first = start + direction * len(measured)
        bands = [band for band in (first + direction * step for step in range(count)) if 0 <= band < 32]
        if not bands:
            break
        rows = vco.band_table(corner, Path(folder) / f"chunk{chunk}", points, bands, spent=spent, workers=1,
                              step=step)
        measured.update(zip(bands, rows))
        count = measure.bands_to_add(measured, direction, target)
        chunk += 1
    return measured, sum(spent)


def fit_blocks(corner, folder):
    """Pump, PFD, comparator and divider fits, with the CPU seconds of each."""
    folder = Path(folder)
    spent = {name: [] for name in ("pump", "pfd", "comparator", "divider")}
    up, down = blockfits.pump_currents(corner, folder / "pump", spent["pump"])
    reset = blockfits.pfd_reset(corner, folder / "pfd", spent["pfd"])
    trips = blockfits.comparator_trips(corner, folder / "comparator", spent["comparator"])
    latency = divider.divider_latency(corner, folder / "divider", n=DIVIDER_N, spent=spent["divider"])
    return ({"pump_up": list(up), "pump_dn": list(down), "pfd_reset": reset,
             "trips": tuple(trips), "latency": tuple(latency)},
            {name: sum(seconds) for name, seconds in spent.items()})


FITS = {"bands_up":   lambda corner, folder, step: fit_bands(corner, folder / "bands_up", 1, step),
        "bands_down": lambda corner, folder, step: fit_bands(corner, folder / "bands_down", -1, step),
        "blocks":     lambda corner, folder, step: fit_blocks(corner, folder / "blocks")}


def run_fit(name, corner, folder, band_step=None):
    return FITS[name](corner, Path(folder), band_step)


def run_fits(corner, folder, workers, names=tuple(FITS), band_step=None):
    """The named fits, each in its own process. Returns their values by name
    and the CPU seconds by part."""
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=spicerun.workers(workers), mp_context=context) as pool:
        futures = {name: pool.submit(run_fit, name, corner, folder, band_step) for name in names}
        results = {name: future.result() for name, future in futures.items()}
    cpu = {}
    for name, (_, seconds) in results.items():
        cpu.update(seconds if isinstance(seconds, dict) else {name: seconds})
    return {name: value for name, (value, _) in results.items()}, cpu


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def model_params(corner, fits):
    measured = {**fits.get("bands_up", {}), **fits.get("bands_down", {})}
    blocks = fits["blocks"]
    vl, vmid, vh = blocks["trips"]
    cycles, delay = blocks["latency"]
    if cycles < DIVIDER_N:
        raise BenchError(f"the divider's first edge comes {cycles} input cycles after release at "
                         f"N = {DIVIDER_N}, before its count")

    # The model's divider puts its first edge N input cycles after release.
    # A later first edge is folded into div_delay in periods at 6 GHz, which
    # times the first edge at N = 24 exactly and in lock only moves fb, where
    # the loop sees it as a little more lag.
    late = cycles - DIVIDER_N
    if late:
        print(f"divider first edge after {cycles} input cycles at N = {DIVIDER_N}, "
              f"folded into div_delay as {late} cycles of {1e12 / (DIVIDER_N * F_REF):.1f} ps")
    r, c1, c2 = measure.filter_values(FILTER, corner["rscale"], corner["cscale"])
    values = {
        "corner":       corner["corner"],
        "vdd":          corner["vdd"],
        "f_ref":        F_REF,
        "r":            r,
        "c1":           c1,
        "c2":           c2,
        "vmid":         vmid,
        "vl":           vl,
        "vh":           vh,
        "pfd_reset":    blocks["pfd_reset"],
        "div_delay":    delay + late / (DIVIDER_N * F_REF),
        "pump_up":      blocks["pump_up"],
        "pump_dn":      blocks["pump_dn"],
        "vctrl_points": list(window_points(corner["vdd"])),
        "band_freq":    measure.fill_bands(measured),
    }
    return parameter_files.check(values), measured


def params_comment(corner, folder, measured):
    low, high = min(measured), max(measured)
    return "\n".join([
        f"Fitted at corner {corner['corner']} by benches/model_stage.py in {folder}",
        f"project {spicerun.write_describe(folder)}",
        f"Bands {low} to {high} are measured on transistors. The others are extended",
        "linearly from the nearest two, and the bench refuses a trace that visits one.",
        f"R, C1 and C2 are spice/loop_filter.sp at rscale {corner['rscale']:g}, cscale {corner['cscale']:g}."])


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------
def run_model(binary, params_path, folder, name, commands):
    commands_path = Path(folder) / f"{name}.commands"
    commands_path.write_text("\n".join(commands) + "\n")
    trace_path = Path(folder) / f"{name}.trace"
    log = harness.run(binary, params_path, commands_path, trace_path, folder)
    return measure.read_trace(trace_path), log


def lock_commands():
    commands = ["reset"]
    for setting in range(SETTINGS):
        commands += [ctrl(setting), f"until_settled {COLD_CYCLES}"]
    for setting in relock_sequence():
        commands += [ctrl(setting), f"until_settled {RELOCK_CYCLES}"]
    return commands


def lock_times(trace, measured):
    """Cold starts and relocks of the lock run, checked against their starts."""
    visits = measure.unmeasured_visits(trace, measured)
    if visits:
        cycle, band = visits[0]
        raise BenchError(f"the model reached band {band}, which was not measured, at cycle {cycle}")

    found = measure.settlings(trace)
    sequence = relock_sequence()
    if len(found) != SETTINGS + len(sequence):
        raise BenchError(f"{len(found)} setting writes in the lock run, not {SETTINGS + len(sequence)}")
    cold, relock = found[:SETTINGS], found[SETTINGS:]
    stored = {}
    for setting, item in enumerate(cold):
        row = list(trace["cycle"]).index(item.write_cycle)
        if item.setting != setting or trace["band"][row] != MID_BAND or trace["preset"][row] != 1:
            raise BenchError(f"cold start of setting {setting} did not begin with a preset at band {MID_BAND}")
        stored[setting] = item.band
    for setting, item in zip(sequence, relock):
        row = list(trace["cycle"]).index(item.write_cycle)
        if item.setting != setting or trace["band"][row] != stored[setting] or trace["preset"][row] != 1:
            raise BenchError(f"relock to setting {setting} did not preset its stored band {stored[setting]}")
    return cold, relock


def loop_rows(values, cold, measured):
    lag = loop_equations.sampling_lag(values["f_ref"]) + values["div_delay"]
    points = values["vctrl_points"]
    rows = []
    for item in cold:
        icp = (values["pump_up"][item.n] + values["pump_dn"][item.n]) / 2
        kvco = measure.slope_at(points, measured[item.band], item.vctrl)
        fc, pm = loop_equations.unity_gain(icp, kvco, values["r"], values["c1"], values["c2"],
                                           item.n, values["f_ref"], lag)
        rows.append({"n": item.n, "band": item.band, "vctrl": item.vctrl, "kvco": kvco,
                     "icp": icp, "fc_hz": fc, "pm_deg": pm, "cold_s": item.seconds})
    return rows


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def model_bench(corner, folder, workers=WORKERS):
    folder = spicerun.prepare(Path(folder).resolve())
    spicerun.write_describe(folder)

    fits, cpu = run_fits(corner, folder, workers)
    values, measured = model_params(corner, fits)
    params_path = folder / "achtileclock.params"
    parameter_files.write(params_path, values, params_comment(corner, folder, measured))

    before = spicerun.child_cpu_seconds()
    binary = model_binary(folder / "build")
    cpu["build"] = spicerun.child_cpu_seconds() - before

    before = spicerun.child_cpu_seconds()
    trace, _ = run_model(binary, params_path, folder, "lock", lock_commands())
    cpu["model"] = spicerun.child_cpu_seconds() - before
    cold, relock = lock_times(trace, measured)
    rows = loop_rows(values, cold, measured)

    extremes = measure.loop_extremes(rows)
    coldest = measure.longest(cold)
    slowest = measure.longest(relock)
    figures = {name: value for name, (value, _) in extremes.items()}
    figures["relock_us"] = slowest.seconds * 1e6
    figures["cold_start_us"] = coldest.seconds * 1e6

    print(f"model at {corner['corner']}: bands {min(measured)} to {max(measured)} measured, "
          f"R {values['r']:.4g} Ohm, C1 {values['c1']:.4g} F, C2 {values['c2']:.4g} F, "
          f"lag {(loop_equations.sampling_lag(F_REF) + values['div_delay']) * 1e9:.3f} ns")
    print("   N  band  vctrl V  KVCO GHz/V  Icp uA  fc MHz  PM deg  cold us")
    for row in rows:
        print(f"  {row['n']:2d}  {row['band']:4d}  {row['vctrl']:7.4f}  {row['kvco'] / 1e9:10.3f}  "
              f"{row['icp'] * 1e6:6.2f}  {row['fc_hz'] / 1e6:6.2f}  {row['pm_deg']:6.1f}  {row['cold_s'] * 1e6:7.2f}")
    print(f"worst: bw_min at N {extremes['bw_min_mhz'][1]}, bw_max at N {extremes['bw_max_mhz'][1]}, "
          f"pm_min at N {extremes['pm_min_deg'][1]}, relock to N {slowest.n} at cycle {slowest.write_cycle}, "
          f"cold start at N {coldest.n}")
    print("cpu by part: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))

    return {"params": values, "figures": figures, "cpu_s": sum(cpu.values()),
            "cpu_parts": cpu, "settings": rows, "measured_bands": sorted(measured), "binary": binary}


def search_goes_up(rows, n):
    """True when band MID_BAND runs below n x f_ref at VH, so that a search
    from it steps up only."""
    if MID_BAND not in rows:
        raise BenchError(f"band {MID_BAND} was not measured")
    return rows[MID_BAND][-1] < n * F_REF


def loop_fits(corner, folder, n, workers=2):
    """Block fits and the bands that a search from the middle band passes at
    N = n, the parameter file and the model binary.

    The bands are measured in the same chunks as by model_bench, at the
    transistor run's step bound. Going up, the search never leaves the bands
    measured upward; the bands below MID_BAND are measured only when band 16
    reaches n x f_ref at VH.
    """
    folder = spicerun.prepare(Path(folder).resolve())
    spicerun.write_describe(folder)

    fits, cpu = run_fits(corner, folder, workers, ("bands_up", "blocks"), LOOP_BAND_STEP)
    if not search_goes_up(fits["bands_up"], n):
        more, seconds = run_fits(corner, folder, 1, ("bands_down",), LOOP_BAND_STEP)
        fits.update(more)
        cpu.update(seconds)
    values, measured = model_params(corner, fits)
    params_path = folder / "achtileclock.params"
    parameter_files.write(params_path, values, params_comment(corner, folder, measured))

    before = spicerun.child_cpu_seconds()
    binary = model_binary(folder / "build")
    cpu["build"] = spicerun.child_cpu_seconds() - before
    return {"params": values, "measured": measured, "binary": binary, "cpu_parts": cpu}


def step_run(params, folder, n, step_s, cycles, binary=None, ring_offset=0.0, measured=None):
    """Phase errors of a step response as step_response gives them, with the
    band and mean vc1 (V) of the lock before the step.

    With measured given, a trace that visits a band not in it is refused.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_describe(folder)
    if not N_MIN <= n < N_MIN + SETTINGS:
        raise BenchError(f"N = {n} is outside {N_MIN} to {N_MIN + SETTINGS - 1}")
    params_path = folder / "achtileclock.params"
    parameter_files.write(params_path, params, f"Phase step of {step_s:.4e} s at N = {n}")
    if binary is None:
        binary = model_binary(folder / "build")
    commands = ["reset", ctrl(n - N_MIN), f"until_settled {COLD_CYCLES}",
                f"run {STEP_SETTLE}", f"ref_step {-step_s:.6e}"]
    if ring_offset:
        commands.append(f"ring_offset {ring_offset:.6e}")
    commands.append(f"run {cycles + 1}")
    trace, log = run_model(binary, params_path, folder, "step", commands)
    if measured is not None:
        visits = measure.unmeasured_visits(trace, measured)
        if visits:
            cycle, band = visits[0]
            raise BenchError(f"the model reached band {band}, which was not measured, at cycle {cycle}")
    first = measure.step_cycle(log)
    band, vc1 = measure.lock_before(trace, first)
    return {"errors": measure.step_errors(trace, first, cycles), "band": band, "vc1": vc1}


def step_response(params, folder, n, step_s, cycles, binary=None, ring_offset=0.0):
    """Phase error fb - ref in s on each of cycles reference cycles after a
    phase step, the first of them included, from lock at N = n.

    The reference moves earlier by step_s, so the first error is about
    step_s on top of the static error in lock. A ring_offset other than 0
    moves the ring's whole table by that share at the step, for a run whose
    ring was measured off the table before its phase detector started.
    """
    return step_run(params, folder, n, step_s, cycles, binary, ring_offset)["errors"]


def main():
    corner = spicerun.corner_from_environment()
    result = model_bench(corner, Path(corner["dir"]) / "model")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spicerun.SimulationError, MeasureError, harness.ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
