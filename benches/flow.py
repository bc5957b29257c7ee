#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  band logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun                                      # noqa: E402
from measure import MeasureError                                  # noqa: E402
from measure import flow as measure                               # noqa: E402

RUN_SCRIPT = ROOT / "flow" / "run.sh"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
DESIGN     = "achtileclock_logic"
PLATFORM   = "asap7"
VARIANT    = "base"


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def read(path):
    if not path.is_file():
        raise MeasureError(f"missing flow output {path}")
    return path.read_text(errors="replace")


def design_note(work):
    """One line on the routed design from the flow's final cell report.

    Fill cells take every free site, so all instances together cover the core.
    """
    metrics = json.loads(read(stage_folder(work, "logs") / "6_report.json"))
    total = "finish__design__instance__{}"
    fill = "finish__design__instance__{}__class:fill_cell"
    cells = metrics[total.format("count")] - metrics[fill.format("count")]
    core = metrics[total.format("area")]
    area = core - metrics[fill.format("area")]
    return (f"design: {cells} instances without fill, {area:.1f} um2 in a {core:.1f} um2 core "
            f"({100 * area / core:.1f} % utilisation)")


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR") or (arguments[0] if arguments else ROOT / "build" / "flow-bench"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_describe(folder)
    work = folder / "orfs"

    # Constraints
    # Constraints without a derate would time and repair the logic with no
    # on-chip variation, so the flow is not run on them. The derate row then
    # fails on its figure and every routed row on its missing one. With a
    # derate the judged figure comes from the final SDC that the flow writes.
    try:
        source_derate = measure.derate_pct(read(CONSTRAINTS))
    except MeasureError as error:
        print(f"constraints could not be read: {error}")
        print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
        return 1
    if source_derate <= 0:
        print(f"derate_pct = {source_derate:.4f}")
        print(f"the constraints hold no derate, so the flow is not run and no routed figure is printed: {CONSTRAINTS}")
        print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
        return 0

    # Flow
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(["bash", str(RUN_SCRIPT), str(work)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"flow wall time {time.monotonic() - start:.0f} s, log {folder / 'flow.log'}")
    if status != 0:
        print(f"flow failed with exit status {status}, see {folder / 'flow.log'}")
        print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
        return 1

    # Figures
    failed = False
    figures = [
        ("derate", lambda: {"derate_pct": measure.derate_pct(
            read(stage_folder(work, "results") / "6_final.sdc"))}),
        ("slack", lambda: {
            f"{check}_slack_{corner}_ns": value
            for (corner, check), value in sorted(measure.corner_slacks(
                read(stage_folder(work, "reports") / "6_corner_slack.rpt")).items())}),
        ("routing", lambda: {"route_violations": measure.route_violations(
            read(stage_folder(work, "logs") / "5_2_route.log"))}),
    ]
    for what, reader in figures:
        try:
            for name, value in reader().items():
                print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
        except (MeasureError, OSError) as error:
            print(f"{what} could not be read: {error}")
            failed = True

    try:
        print(design_note(work))
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"design note could not be read: {error}")

    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
