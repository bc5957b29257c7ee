#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lock_band.py  lock band, voltage and KVCO at one setting
# ---------------------------------------------------------------------------
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import blockfits, spicerun, vco      # noqa: E402
from benches.loop import lock_point               # noqa: E402
from benches.model_stage import FIRST_UP, MID_BAND  # noqa: E402
from measure import MeasureError                  # noqa: E402
from measure.vco import window_points             # noqa: E402

F_REF     = 250e6
TOP_BAND  = 31

# Bands of the first full sweep: the estimate and the bands on either side
# that a pull-in or a wide overlap can bring in.
BELOW     = 1
ABOVE     = 2

# Cells that the runs here need in the netlist, kit cells included
CELLS     = ["bias", "band_dac", "ring", "out_buffer", "window_comp",
             "HB1xp67_ASAP7_75t_L", "BUFx2_ASAP7_75t_L", "INVx1_ASAP7_75t_L",
             "NAND2xp5_ASAP7_75t_L"]


class LockBandError(RuntimeError):
    pass


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Band choice
# ---------------------------------------------------------------------------
# The answer is that of model_stage.fit_bands with loop.lock_point: the band
# nearest vmid among bands MID_BAND up to the first band that reaches the
# target at VH, plus one, and at least the first FIRST_UP bands. Only the
# bands that can hold the nearest lock point are measured. Band frequencies
# rise with the code at every vctrl, so a band below one that misses the
# target at VH misses it too.

def first_reaching(measured, target):
    """The first band from MID_BAND up that reaches target at VH, or None
    while the bands below the lowest one found are not yet known."""
    reaching = sorted(band for band, row in measured.items() if row[-1] >= target)
    if not reaching:
        return None
    band = reaching[0]
    if band == MID_BAND or band - 1 in measured:
        return band
    return None


def last_candidate(first):
    return min(TOP_BAND, max(first + 1, MID_BAND + FIRST_UP - 1))


def wanted(measured, target, points, vmid):
    """Bands still to measure, none once the choice is settled."""
    if not measured:
        raise LockBandError("no band measured")
    order = sorted(measured)
    first = first_reaching(measured, target)

    # no band reaches the target yet: go up by the measured step
    if first is None and all(measured[band][-1] < target for band in order):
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

    # the band below the lowest reaching one is unknown
    if first is None:
        lowest = min(band for band in order if measured[band][-1] >= target)
        return [band for band in (lowest - 2, lowest - 1) if band >= MID_BAND and band not in measured]

    # Lock voltages fall as the band rises, so the bands above the first
    # whose lock point lies under vmid can only lie further from it.
    for band in range(first, last_candidate(first) + 1):
        if band not in measured:
            return [band]
        row = measured[band]
        if row[0] > target or np.interp(target, row, points) <= vmid:
            break
    return []


def estimate(measured, target):
    """First band that reaches target at VH, from two bands measured at VH."""
    (low, f_low), (high, f_high) = sorted(measured.items())[:2]
    step = (f_high - f_low) / (high - low)
    if step <= 0:
        raise LockBandError("band frequencies do not rise with the band code")
    return min(TOP_BAND, max(MID_BAND, math.ceil(low + (target - f_low) / step)))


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
    before = _cpu()

    # window thresholds as the comparator trips
    vl, vmid, vh = blockfits.comparator_trips(corner, folder / "window")

    # coarse estimate from two bands at VH alone
    coarse = vco.band_table(corner, folder / "coarse", points[-1:], (MID_BAND, MID_BAND + 8), workers=1)
    guess = estimate({band: row[0] for band, row in zip((MID_BAND, MID_BAND + 8), coarse)}, target)

    # whole rows around the estimate, then any band still wanted
    measured = {}
    bands = list(range(max(MID_BAND, guess - BELOW), min(TOP_BAND, guess + ABOVE) + 1))
    chunk = 0
    while bands:
        rows = vco.band_table(corner, folder / f"chunk{chunk}", points, bands, workers=1)
        measured.update(zip(bands, rows))
        bands = wanted(measured, target, points, vmid)
        chunk += 1

    first = first_reaching(measured, target)
    allowed = [band for band in measured if first <= band <= last_candidate(first)]
    params = {"f_ref": F_REF, "vctrl_points": points, "vl": vl, "vmid": vmid, "vh": vh,
              "band_freq": [measured.get(band, [1.0] * len(points)) for band in range(TOP_BAND + 1)]}
    band, vlock, kvco = lock_point(params, n, allowed)

    seconds = _cpu() - before
    if spent is not None:
        spent.append(seconds)
    print(f"lock band {band} at {vlock * 1e3:.2f} mV, KVCO {kvco / 1e9:.3f} GHz/V, "
          f"window {vl * 1e3:.2f} / {vmid * 1e3:.2f} / {vh * 1e3:.2f} mV, "
          f"bands {', '.join(str(b) for b in sorted(measured))} measured, first estimate {guess}")
    for number, row in sorted(measured.items()):
        print(f"  band {number:2d}  " + "  ".join(f"{f / 1e9:.5f}" for f in row) + " GHz")
    print(f"lock_band_cpu_s = {seconds:.1f}")
    return {"n": n, "band": band, "vlock": vlock, "kvco": kvco, "f_lock": target,
            "vl": vl, "vmid": vmid, "vh": vh, "points": points,
            "measured": {band: list(row) for band, row in sorted(measured.items())},
            "first_reaching": first, "cpu_s": seconds}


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
