#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# bringup.py  build and run the bring-up harness on the model
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from benches import spicerun                          # noqa: E402
from benches.logic import interpolate                 # noqa: E402
from model import harness, params                     # noqa: E402

TYPICAL  = ROOT / "tests" / "cases" / "model_typical.params"
TOP      = "bringup_top"
C_FLAGS  = ["-std=c11", "-Wall", "-Wextra", "-Werror", "-O2"]
C_FILES  = [ROOT / "sw" / "achtileclock.c",
            ROOT / "sw" / "harness" / "platform.c",
            ROOT / "sw" / "harness" / "bringup_cases.c"]

SETTINGS   = 13
N_MIN      = 12
TOP_BAND   = 31
# Longer than any run here, so the model's command process stays off the bus
COMMANDS   = "run 999999999\n"
FAILURES   = ("model assertion failed", "%Error", "%Fatal")
# Cases each suite must report, so that a lost case counts as a failure
PLANNED    = {"typical": 29, "cal_fail": 1}


class HarnessError(RuntimeError):
    """A build or run that did not end cleanly."""


def checked(command, log, cwd):
    with open(log, "w") as handle:
        try:
            return subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                  env=harness.build_environment()).returncode
        except FileNotFoundError:
            raise HarnessError(f"{command[0]} not found") from None


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def build(folder):
    objects = []
    for source in C_FILES:
        target = folder / "c" / (source.stem + ".o")
        target.parent.mkdir(parents=True, exist_ok=True)
        log = folder / "c" / (source.stem + ".log")
        if checked(["gcc"] + C_FLAGS + ["-c", str(source), "-o", str(target)], log, folder) != 0:
            raise HarnessError(f"gcc failed on {source.name}:\n{log.read_text()}")
        objects.append(str(target))

    log = folder / "build.log"
    command = ["verilator", "--binary", "--timing", "--assert",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", TOP, "--build-jobs", "1", "-j", "1",
               "-Mdir", str(folder / "obj"), "-o", TOP]
    command += [str(path) for path in harness.sources()]
    command += [str(ROOT / "sw" / "harness" / "bringup_top.sv")] + objects
    binary = folder / "obj" / TOP
    if checked(command, log, folder) != 0 or not binary.is_file():
        raise HarnessError(f"verilator build failed, see {log}")
    return binary


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def calibration_variant(folder):
    """Typical parameters with every band scaled so that N = 24 lies 10 % beyond band 31."""
    values = params.read(TYPICAL)
    wanted = (N_MIN + SETTINGS - 1) * values["f_ref"]
    scale = 0.9 * wanted / interpolate(values["vh"], values["vctrl_points"], values["band_freq"][TOP_BAND])
    values["band_freq"] = [[value * scale for value in row] for row in values["band_freq"]]
    path = folder / "cal_fail.params"
    params.write(path, values, f"cal_fail: typical parameters with the band table scaled by {scale:.4f}")
    return path


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(binary, folder, suite, params_path):
    commands = folder / "bus.commands"
    commands.write_text(COMMANDS)
    log = folder / f"{suite}.log"
    command = [str(binary), f"+params={params_path}", f"+commands={commands}",
               f"+trace={folder / (suite + '.trace')}", f"+suite={suite}"]
    status = checked(command, log, folder)
    text = log.read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.startswith(("case ", "suite "))]
    for line in lines:
        print(line)
    problems = [line for line in text.splitlines() if any(mark in line for mark in FAILURES)]
    problems += [line for line in lines if line.startswith("case ") and " FAIL: " in line]
    reported = sum(line.startswith("case ") for line in lines)
    if status != 0 or problems:
        raise HarnessError(f"suite {suite} failed (status {status}), see {log}")
    if reported != PLANNED[suite] or f"suite {suite} passed = {PLANNED[suite]}" not in lines:
        raise HarnessError(f"suite {suite} reported {reported} of {PLANNED[suite]} cases, see {log}")


def main(arguments):
    folder = Path(arguments[0] if arguments else ROOT / "build" / "bringup").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"tree {spicerun.write_describe(folder)}")

    status = 0
    try:
        binary = build(folder)
        print(f"build cpu_s = {spicerun.cpu_seconds():.1f}")
        for suite, params_path in (("typical", TYPICAL), ("cal_fail", calibration_variant(folder))):
            try:
                run(binary, folder, suite, params_path)
            except HarnessError as error:
                print(error)
                status = 1
    except (HarnessError, OSError, ValueError) as error:
        print(f"bring-up harness could not run: {error}")
        status = 1

    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
