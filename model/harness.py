# ---------------------------------------------------------------------------
# harness.py  build and run the real-number model
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

if __package__:
    from . import params as parameter_files
else:
    import params as parameter_files

ROOT = Path(__file__).resolve().parent.parent
TOP = "achtileclock_model"
PACKAGE = "achtileclock_model_pkg.sv"

TRACE_COLUMNS = ("cycle time_s setting n band state lock preset cal_fail written "
                 "phase_error_s vctrl_v vc1_v above below inner_above inner_below trim temp_c").split()
FLOAT_COLUMNS = {"time_s", "phase_error_s", "vctrl_v", "vc1_v", "temp_c"}

FINISHED = "model finished after"
FAILURES = ("model assertion failed", "%Error", "%Fatal")


class ModelError(RuntimeError):
    """A model build or run that did not finish cleanly."""


def sources(root=None):
    """Model sources, package first, then the logic's.

    ACHTILECLOCK_RTL, when set, names another folder of logic sources to
    build against, for a logic still being written in another tree.
    """
    root = Path(root or ROOT)
    model = sorted((root / "model").glob("*.sv"), key=lambda path: (path.name != PACKAGE, path.name))
    rtl = sorted(Path(os.environ.get("ACHTILECLOCK_RTL") or root / "rtl").resolve().glob("*.sv"))
    if not rtl or model[:1] != [root / "model" / PACKAGE]:
        raise ModelError(f"model or rtl sources missing under {root}")
    return model + rtl


def _tail(path, lines=20):
    text = Path(path).read_text(errors="replace") if Path(path).is_file() else ""
    return "\n".join(text.splitlines()[-lines:])


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def build_environment():
    """Environment of a model build, with ccache where the machine has it.

    Every bench and test builds the same model from the same sources, so the
    compiler's objects are shared through a cache in the project's build
    folder. A missed lookup compiles as before.
    """
    environment = dict(os.environ)
    if shutil.which("ccache"):
        environment["OBJCACHE"] = "ccache"
        environment["CCACHE_DIR"] = str(ROOT / "build" / "ccache")
    return environment


def build(folder):
    """Compile model/*.sv and rtl/*.sv into folder, and return the binary."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "obj"
    log = folder / "build.log"
    # One job only: compiles share the machine with the sign-off runs.
    command = ["verilator", "--binary", "--timing", "--assert",
               "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", TOP, "--build-jobs", "1", "-j", "1",
               "-Mdir", str(objects), "-o", TOP] + [str(path) for path in sources()]
    with open(log, "w") as handle:
        try:
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    env=build_environment()).returncode
        except FileNotFoundError:
            raise ModelError("verilator not found") from None
    binary = objects / TOP
    if status != 0 or not binary.is_file():
        raise ModelError(f"model build failed (status {status}), see {log}:\n{_tail(log)}")
    return binary


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(binary, params_path, commands_path, trace_path, folder):
    """Run one command file and return the log text, or raise ModelError.

    Besides the commands of the trace interface, "read ADDR" does an APB read
    and puts "read ADDR DATA" in the log, for reads() to collect.
    """
    binary, folder = Path(binary).resolve(), Path(folder).resolve()
    params_path, commands_path = Path(params_path).resolve(), Path(commands_path).resolve()
    trace_path = Path(trace_path).resolve()
    parameter_files.read(params_path)
    if not binary.is_file():
        raise ModelError(f"no model binary {binary}")
    if not commands_path.is_file():
        raise ModelError(f"no command file {commands_path}")
    folder.mkdir(parents=True, exist_ok=True)
    trace_path.unlink(missing_ok=True)

    log = trace_path.with_suffix(".log")
    command = [str(binary), f"+params={params_path}", f"+commands={commands_path}", f"+trace={trace_path}"]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")

    failed = [line for line in text.splitlines() if any(mark in line for mark in FAILURES)]
    if status != 0 or failed:
        raise ModelError(f"model run failed (status {status}), see {log}:\n" + "\n".join(failed or [_tail(log)]))
    if FINISHED not in text:
        raise ModelError(f"model run ended early, see {log}:\n{_tail(log)}")
    if not trace_path.is_file():
        raise ModelError(f"model run wrote no trace {trace_path}")
    return text


# ---------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------
def read_trace(path):
    """Columns of a trace as a dict of lists, or raise ModelError."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != TRACE_COLUMNS:
        raise ModelError(f"{path.name}: header is not the trace header")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(TRACE_COLUMNS):
            raise ModelError(f"{path.name}:{number}: {len(words)} columns, not {len(TRACE_COLUMNS)}")
        for name, word in zip(TRACE_COLUMNS, words):
            try:
                value = float(word) if name in FLOAT_COLUMNS else int(word)
            except ValueError:
                raise ModelError(f"{path.name}:{number}: {name} is not a number: {word!r}") from None
            if name != "phase_error_s" and not math.isfinite(value):
                raise ModelError(f"{path.name}:{number}: {name} is not finite")
            columns[name].append(value)
    if not columns["cycle"]:
        raise ModelError(f"{path.name}: no rows")
    return columns


def reads(log_text):
    """Register values printed by read commands, in order, as (address, data)."""
    found = []
    for line in log_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "read":
            found.append((int(words[1], 16), int(words[2], 16)))
    return found
