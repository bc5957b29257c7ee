#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_transient.py  lock transient plot from a loop bench run
# ---------------------------------------------------------------------------
# Writes doc/lock_transient.png from the settling and transistor runs that
# the loop bench leaves in its run folder (python3 doc/plots/lock_transient.py
# RUN_FOLDER CORNER).
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure import waveform, loop as measure   # noqa: E402

T_REF = 4e-9


def errors(table, vdd, vc1):
    release = waveform.falling_edges(table["time"], table["v(div_rst)"], vdd / 2)[0]
    ref = waveform.rising_edges(table["time"], table["v(ref)"], vdd / 2)
    fb = waveform.rising_edges(table["time"], table["v(fb)"], vdd / 2)
    pairs = measure.phase_errors(ref, fb, release, T_REF, stop=table["time"][-1] - T_REF / 2, complete=True)
    return [t * 1e9 for t, _ in pairs], [e * 1e12 for _, e in pairs]


def main(folder, corner, vdd):
    folder = Path(folder)
    settling = waveform.read_wrdata(folder / "settling/loop.dat")
    transistor = waveform.read_wrdata(folder / "transistor/loop.dat")

    figure, (phase, control) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    t, e = errors(settling, vdd, "v(vc1)")
    phase.plot(t, e, "o-", markersize=3, label="settling run (fitted oscillator and divider)")
    t, e = errors(transistor, vdd, "v(xip.vc1)")
    phase.plot(t, e, "s-", markersize=3, label="transistor run (every block)")
    phase.axhline(0, color="grey", linewidth=0.5)
    phase.set_ylabel("phase error (ps)")
    phase.legend(fontsize=7)
    phase.set_title(f"achtileclock lock at N = 24, {corner} corner, schematic")

    control.plot(settling["time"] * 1e9, settling["v(vctrl)"] * 1e3, linewidth=0.6, label="vctrl")
    control.plot(settling["time"] * 1e9, settling["v(vc1)"] * 1e3, linewidth=1.0, label="vc1")
    control.set_xlabel("time (ns)")
    control.set_ylabel("settling run (mV)")
    control.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(ROOT / "doc/lock_transient.png", dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "typical", float(sys.argv[3]) if len(sys.argv) > 3 else 0.7)
