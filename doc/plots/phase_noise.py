#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phase_noise.py  phase noise by source from a jitter bench run
# ---------------------------------------------------------------------------
# Writes doc/phase_noise.png from the phase_noise.txt that the jitter bench
# leaves in its run folder (python3 doc/plots/phase_noise.py RUN_FOLDER).
# A second argument names another output file.
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402
import numpy as np                # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

LABELS = {
    "ring_thermal": "ring stages, thermal",
    "ring_flicker": "ring stages, flicker",
    "dac":          "band DAC units",
    "bias":         "bias and pbias filter",
    "fine":         "fine path",
    "filter":       "filter resistor",
    "pump":         "pump on-time",
    "pfd":          "PFD edges",
    "divider":      "divider edges",
    "total":        "total",
}
STYLES = {"ring_thermal": "--", "ring_flicker": "--", "divider": ":"}


def read(path):
    notes, rows, names = {}, [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            words = line[1:].split(None, 1)
            if len(words) == 2:
                notes[words[0]] = words[1]
        elif names is None:
            names = line.split()
        elif line.strip():
            rows.append([float(cell) for cell in line.split()])
    if names is None or not rows:
        sys.exit(f"{path}: no table")
    data = np.array(rows)
    return notes, dict(zip(names, data.T))


def main(folder, output=ROOT / "doc/phase_noise.png"):
    folder = Path(folder)
    notes, table = read(folder / "phase_noise.txt")
    offsets = table.pop("offset_hz")
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for name, values in table.items():
        width, style = (1.6, "-") if name == "total" else (0.9, STYLES.get(name, "-"))
        axes.semilogx(offsets, values, style, linewidth=width, label=LABELS.get(name, name),
                      color="black" if name == "total" else None)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(-160, np.floor(min(v.min() for v in table.values()) / 10) * 10))
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    run = Path(notes.get("run", folder))
    if run.is_relative_to(ROOT):
        run = run.relative_to(ROOT)
    axes.set_title(f"achtileclock phase noise at N = 24, {notes.get('corner', '?')} corner, "
                   f"schematic, estimate\njitter bench, run folder {run}, "
                   f"{notes.get('describe', '')}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: phase_noise.py RUN_FOLDER [OUTPUT]")
    main(*sys.argv[1:])
