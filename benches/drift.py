#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drift.py  lock through temperature ramps on the real-number model
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun                      # noqa: E402
from measure import MeasureError                  # noqa: E402
from measure import drift as measure              # noqa: E402
from measure.model import read_trace, write_rows  # noqa: E402
from model import harness, params                 # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_typical.params"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
SETTINGS      = 13
N_MIN         = 12
RAMP_K_PER_US = 1.65
COLD_CYCLES   = 3750        # the specification's cold start limit
RELOCK_CYCLES = 1500        # four times its relock limit
CENTRED_RUN   = 600         # after each lock, for the centring and first tracking
RAMP_MARGIN   = 200


class BenchError(RuntimeError):
    pass


def ctrl(setting):
    return f"write 0x00 0x{(setting << 8) | 0x5:08x}"


def ramp_cycles(values):
    return math.ceil(abs(values["far_temp"] - values["temp"]) / (RAMP_K_PER_US * 1e6) * values["f_ref"]) + RAMP_MARGIN


def commands(values):
    """Every entry stored at the table's temperature, then for each setting
    in turn a ramp to the far end and back while locked. Between the two
    ramps the next setting is revisited at the far end, so its entry is
    written there and revisited back at the table's temperature next."""
    ramp = ramp_cycles(values)
    lines = ["reset"]
    for setting in range(SETTINGS):
        lines += [ctrl(setting), f"until_settled {COLD_CYCLES}", f"run {CENTRED_RUN}"]
    for setting in range(SETTINGS):
        following = (setting + 1) % SETTINGS
        lines += [ctrl(setting), f"until_settled {RELOCK_CYCLES}", f"run {CENTRED_RUN}",
                  f"ramp {RAMP_K_PER_US} {values['far_temp']:g}", f"run {ramp}",
                  ctrl(following), f"until_settled {RELOCK_CYCLES}", f"run {CENTRED_RUN}",
                  ctrl(setting), f"until_settled {RELOCK_CYCLES}", f"run {CENTRED_RUN}",
                  f"ramp {RAMP_K_PER_US} {values['temp']:g}", f"run {ramp}"]
    return lines


def revisits(trace):
    """Writes whose setting was last locked at the other end of the range."""
    temps, settings = trace["temp_c"], trace["setting"]
    writes = write_rows(trace)
    last_temp, found = {}, []
    for write in writes:
        setting = int(settings[write])
        if setting in last_temp and last_temp[setting] != temps[write]:
            found.append(write)
        locked = [row for row in range(write, (writes + [len(temps)])[writes.index(write) + 1])
                  if trace["lock"][row] == 1]
        if locked:
            last_temp[setting] = temps[locked[-1]]
    return found


def figures(trace):
    rows = measure.after_first_lock(trace, measure.ramp_rows(trace))
    drops = measure.lock_drops(trace, rows)
    error, where = measure.frequency_error(trace, rows)
    writes = revisits(trace)
    if not writes:
        raise MeasureError("no setting was revisited at the other end of the range")
    relocks = measure.relock_times(trace, writes)
    slowest = max(relocks, key=lambda item: item.seconds)
    return {
        "lock_drops": len(drops),
        "freq_error_pct": abs(error) * 100,
        "relock_us": slowest.seconds * 1e6,
    }, {"drops": drops, "error_row": where, "relocks": relocks, "slowest": slowest, "revisits": writes}


def main(arguments):
    folder = Path(arguments[0] if arguments else ROOT / "build" / "drift").resolve()
    params_path = Path(arguments[1]).resolve() if len(arguments) > 1 else TYPICAL
    folder.mkdir(parents=True, exist_ok=True)
    print(f"tree {spicerun.write_describe(folder)}")

    try:
        values = params.read(params_path)
        if "far_temp" not in values:
            raise BenchError(f"{params_path.name} holds no far-end table")
        binary = harness.build(folder / "model")
        command_path = folder / "drift.commands"
        command_path.write_text("\n".join(commands(values)) + "\n")
        trace_path = folder / "drift.trace"
        harness.run(binary, params_path, command_path, trace_path, folder)
        trace = read_trace(trace_path)
        found, details = figures(trace)
    except (BenchError, MeasureError, harness.ModelError, params.ParameterError, OSError) as error:
        print(f"drift bench failed: {error}")
        return 1

    print(f"model at {values['corner']}, {values['temp']:g} to {values['far_temp']:g} C at {RAMP_K_PER_US} K/us, "
          f"parameters {params_path.name}")
    print("   N  write cycle  temp C  band  trim  relock us")
    for item, write in zip(details["relocks"], details["revisits"]):
        print(f"  {item.n:2d}  {item.write_cycle:11d}  {trace['temp_c'][write]:6.1f}  {item.band:4d}  "
              f"{int(trace['trim'][write]):4d}  {item.seconds * 1e6:9.3f}")
    row = details["error_row"]
    print(f"largest frequency error at cycle {int(trace['cycle'][row])}, N = {int(trace['n'][row])}, "
          f"{trace['temp_c'][row]:.2f} C")
    for drop in details["drops"]:
        print(f"lock dropped at cycle {int(trace['cycle'][drop])}, N = {int(trace['n'][drop])}, "
              f"{trace['temp_c'][drop]:.2f} C")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
