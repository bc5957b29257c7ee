#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_band.py  lock band, voltage and KVCO at one setting
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blockfits, spicerun, vco      # noqa: E402
from benches.loop import BenchError as LoopBenchError  # noqa: E402
from benches.loop import lock_point               # noqa: E402
from benches.model_stage import FIRST_UP, MID_BAND  # noqa: E402
from measure import MeasureError                  # noqa: E402
from measure.vco import window_points             # noqa: E402

F_REF     = 250e6
TOP_BAND  = 31

# Bands of the first full sweep around the estimate. This held both bands on
# either side of vmid at typical, slow and fast, and fast_hot took one more run.
BELOW     = 1
ABOVE     = 2

# cells that the runs here need in the netlist, kit cells included
CELLS     = ["bias", "band_dac", "ring", "out_buffer", "window_comp",
             "BUFx2_ASAP7_75t_L", "NAND2xp5_ASAP7_75t_L"]


class LockBandError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Band choice
# ---------------------------------------------------------------------------
# The answer is that of the loop bench, loop.lock_point over the bands that
# model_stage measures: the band nearest vmid whose lock point lies inside
# the window, among every band below MID_BAND and, above it, the bands up to
# the first one that reaches the target at VH, plus one, and at least the
# first FIRST_UP bands. Band frequencies rise with the code at every vctrl,
# so lock voltages fall as the band rises, and only the two bands on either
# side of vmid need measuring.

def first_reaching(measured, target):
    """The first band from MID_BAND up that reaches target at VH, or None
    while the bands below the lowest one found are not yet known."""
    reaching = sorted(band for band, row in measured.items() if band >= MID_BAND and row[-1] >= target)
    if not reaching:
        return None
    band = reaching[0]
    if band == MID_BAND or band - 1 in measured:
        return band
    return None


def last_candidate(first):
    if first is None:
        return TOP_BAND
    return min(TOP_BAND, max(first + 1, MID_BAND + FIRST_UP - 1))


def above_vmid(row, target, points, vmid):
    """True when the band's lock point lies at or above vmid, or the band
    cannot reach the target at all."""
    if row[-1] < target:
        return True
    if row[0] > target:
        return False
    return np.interp(target, row, points) >= vmid


def wanted(measured, target, points, vmid):
    """Bands still to measure, none once the choice is settled."""
    if not measured:
        raise LockBandError("no band measured")
    order = sorted(measured)

    # no band reaches the target yet: go up by the measured step
    if all(measured[band][-1] < target for band in order):
        top = order[-1]
        if top == TOP_BAND:
            raise LockBandError(f"band {TOP_BAND} does not reach {target / 1e9:.3f} GHz at VH")
        if len(order) > 1:
            step = (measured[top][-1] - measured[order[0]][-1]) / (top - order[0])
            if step <= 0:
                raise LockBandError("band frequencies do not rise with the band code")
            ahead = max(1, math.ceil((target - measured[top][-1]) / step))
        else:
            ahead = 1
        guess = min(TOP_BAND, top + ahead)
        return [band for band in range(guess - BELOW, guess + ABOVE + 1)
                if top < band <= TOP_BAND and band not in measured]

    # the pair of bands on either side of vmid
    high = [band for band in order if above_vmid(measured[band], target, points, vmid)]
    low = [band for band in order if band not in high]
    if not high:
        bottom = order[0]
        if bottom == 0:
            return []
        return [band for band in (bottom - 2, bottom - 1) if band >= 0]
    upper = max(high) + 1
    if upper <= last_candidate(first_reaching(measured, target)) and upper not in measured:
        return [upper]
    if low and min(low) != max(high) + 1:
        return [band for band in range(max(high) + 1, min(low)) if band not in measured]

    # the band below the lowest reaching one settles the upper limit
    first = first_reaching(measured, target)
    lowest = [band for band in order if band >= MID_BAND and measured[band][-1] >= target]
    if first is None and lowest and lowest[0] - 1 not in measured:
        return [lowest[0] - 1]
    return []


def estimate(measured, target):
    """First band that reaches target at VH, from two bands measured at VH."""
    (low, f_low), (high, f_high) = sorted(measured.items())[:2]
    step = (f_high - f_low) / (high - low)
    if step <= 0:
        raise LockBandError("band frequencies do not rise with the band code")
    return min(TOP_BAND, max(0, math.ceil(low + (target - f_low) / step)))


def search(rows_of, guess, target, points, vmid):
    """Measured rows by band, from rows_of(bands) around guess and on."""
    measured = {}
    bands = list(range(max(0, guess - BELOW), min(TOP_BAND, guess + ABOVE) + 1))
    while bands:
        measured.update(zip(bands, rows_of(bands)))
        bands = wanted(measured, target, points, vmid)
    return measured


def choose(measured, n, points, window):
    """(band, vlock, kvco) as the loop bench would choose among measured rows."""
    vl, vmid, vh = window
    allowed = [band for band in measured if band <= last_candidate(first_reaching(measured, n * F_REF))]
    params = {"f_ref": F_REF, "vctrl_points": points, "vl": vl, "vmid": vmid, "vh": vh,
              "band_freq": [measured.get(band, [1.0] * len(points)) for band in range(TOP_BAND + 1)]}
    try:
        return lock_point(params, n, allowed)
    except LoopBenchError as error:
        raise LockBandError(str(error)) from None


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def lock_band(corner, folder, n=24, spent=None):
    """Band, lock voltage and KVCO at n x f_ref from this corner's own runs.

    Returns band, vlock (V), kvco (Hz/V at the lock point), f_lock (Hz),
    the comparator's vl, vmid and vh (V), the vctrl points of the band
    table (V), the measured rows by band (Hz) and cpu_s.
    """
    folder = spicerun.prepare(Path(folder).resolve())
    spicerun.write_describe(folder)
    target = n * F_REF
    points = list(window_points(corner["vdd"]))
    before = spicerun.child_cpu_seconds()

    # window thresholds as the comparator trips
    vl, vmid, vh = blockfits.comparator_trips(corner, folder / "window")

    # coarse estimate from two bands at VH alone
    coarse = vco.band_table(corner, folder / "coarse", points[-1:], (MID_BAND, MID_BAND + 8), workers=1)
    guess = estimate({band: row[0] for band, row in zip((MID_BAND, MID_BAND + 8), coarse)}, target)

    # whole rows around the estimate, then any band still wanted
    chunks = []

    def rows_of(bands):
        chunks.append(bands)
        return vco.band_table(corner, folder / f"chunk{len(chunks) - 1}", points, bands, workers=1)

    measured = search(rows_of, guess, target, points, vmid)

    seconds = spicerun.child_cpu_seconds() - before
    if spent is not None:
        spent.append(seconds)
    print(f"window {vl * 1e3:.2f} / {vmid * 1e3:.2f} / {vh * 1e3:.2f} mV, first estimate band {guess}, "
          f"band rows in GHz at " + ", ".join(f"{v * 1e3:.1f}" for v in points) + " mV:")
    for number, row in sorted(measured.items()):
        print(f"  band {number:2d}  " + "  ".join(f"{f / 1e9:.5f}" for f in row))
    print(f"lock_band_cpu_s = {seconds:.1f}")

    band, vlock, kvco = choose(measured, n, points, (vl, vmid, vh))
    print(f"lock band {band} at {vlock * 1e3:.2f} mV, KVCO {kvco / 1e9:.3f} GHz/V")
    return {"n": n, "band": band, "vlock": vlock, "kvco": kvco, "f_lock": target,
            "vl": vl, "vmid": vmid, "vh": vh, "points": points,
            "measured": {band: list(row) for band, row in sorted(measured.items())},
            "first_reaching": first_reaching(measured, target), "cpu_s": seconds}


def main(argv):
    """Lock band at one corner, in the sign-off environment or, outside it,
    for a corner or crossing named on the command line."""
    if argv:
        name = argv[0]
        folder = Path(argv[1]) if len(argv) > 1 else spicerun.ROOT / "build" / "lock_band" / name
        corner = vco.own_corner(name, folder, cells=[cell for cell in CELLS if "ASAP7" not in cell])
        corner.update(vco.corner_values(name))
    else:
        corner = spicerun.corner_from_environment()
        folder = Path(corner["dir"])
    lock_band(corner, folder / "lock_band")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LockBandError, spicerun.SimulationError, MeasureError) as error:
        print(f"lock band failed: {error}", file=sys.stderr)
        sys.exit(1)
