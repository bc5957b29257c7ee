# ---------------------------------------------------------------------------
# jitter.py  phase sensitivity, noise weighting and jitter integral
# ---------------------------------------------------------------------------
"""Phase-noise estimate of the loop from simulated sensitivities.

Phase noise is L(f), the single-sideband phase noise, taken as half of the
one-sided phase spectrum S_phi(f) in rad^2/Hz, so L(f) = S_phi(f) / 2 and the
rms jitter over a band is sqrt(2 * integral of L) / (2 pi f_out).

A current i(t) into a ring node moves the oscillator phase at the rate
dphi/dt = h(x) i(t), where x is the phase of the cycle and h the sensitivity
in rad/C that the charge kicks measure (positive when a charge advances the
edges). For a noise current that is modulated over the cycle, white noise
reaches the phase through the mean of h^2 S(x), and flicker noise, which sits
near DC, through the square of the mean of h sqrt(S(x)) (A. Hajimiri and
T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE
Journal of Solid-State Circuits, 1998, sections on cyclostationary noise and
the upconversion of 1/f noise).
"""
import math
from pathlib import Path

import numpy as np

from measure import MeasureError
from model import loop_equations

BOLTZMANN   = 1.380649e-23
KELVIN      = 273.15
REGULARITY  = 0.1


# ===========================================================================
# Edges and kicks
# ===========================================================================
def _edges(name, edges, least=3):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < least:
        raise MeasureError(f"{name}: {edges.size} edges, at least {least} are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edge time that is not finite")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError(f"{name}: edge times do not increase")
    middle = float(np.median(periods))
    if np.max(np.abs(periods - middle)) > REGULARITY * middle:
        raise MeasureError(f"{name}: a cycle is more than {REGULARITY:.0%} off the median, "
                           "so an edge is lost or extra")
    return edges


def kick_shifts(rising, falling, kicks, settle, drift_order=3):
    """Time shift in s that each kick leaves on the later edges (later is
    positive), with the period and the grid of the rising edges.

    Every edge is modelled as its own grid (one offset for rising and one
    for falling edges, a common period and a slow polynomial drift in time)
    plus the shifts of the kicks before it. Edges less than settle after a
    kick are left out, so a shift is read once the phase has settled. The
    kicks must be in time order, and each must leave at least one settled
    edge before the next one.
    """
    rising = _edges("rising edges", rising)
    falling = _edges("falling edges", falling)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0:
        raise MeasureError("no kick times")
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times do not increase")
    if not settle > 0:
        raise MeasureError(f"settle must be positive, not {settle}")
    if kicks[0] <= max(rising[0], falling[0]) or kicks[-1] >= min(rising[-1], falling[-1]):
        raise MeasureError("the kicks do not lie between edges of both kinds")

    # The drift is a polynomial in cycles, counted from the first rising edge
    # for both kinds of edge, so it stays smooth across the two grids.
    start = rising[0]
    typical = float(np.median(np.diff(rising)))
    span = rising.size
    lead = (falling[0] - start) / typical
    rows, times = [], []
    for kind, edges in enumerate((rising, falling)):
        for index, time in enumerate(edges):
            before = np.searchsorted(kicks, time)
            if before and time - kicks[before - 1] < settle:
                continue
            position = (index + (lead if kind else 0.0)) / span
            row = np.zeros(2 + drift_order + kicks.size)
            row[kind] = 1.0
            row[2] = index
            for power in range(2, drift_order + 1):
                row[1 + power] = position ** power
            row[2 + drift_order:2 + drift_order + before] = 1.0
            rows.append(row)
            times.append(time)
    matrix, times = np.array(rows), np.array(times)

    # each kick needs a settled edge of its own
    first = 2 + drift_order
    counts = np.sum(matrix[:, first:], axis=0)
    alone = counts - np.append(counts[1:], 0)
    if np.any(alone < 1):
        late = int(np.flatnonzero(alone < 1)[0])
        raise MeasureError(f"kick {late} at {kicks[late] * 1e9:.4f} ns has no settled edge before the next kick")

    # the period column is scaled to keep the matrix well conditioned
    scale = np.max(np.abs(matrix), axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(matrix / scale, times - start, rcond=None)
    solution = solution / scale
    shifts = solution[first:]
    period = solution[2]

    def grid(time, kind=0):
        position = (time - start) / typical / span
        drift = sum(solution[1 + power] * position ** power for power in range(2, drift_order + 1))
        return start + solution[kind] + drift

    return shifts, period, grid


def kick_phases(kicks, shifts, period, grid):
    """Phase (0 to 1) of each kick after the rising edge of the grid, with
    the shifts of the kicks before it counted."""
    phases = []
    for index, time in enumerate(kicks):
        origin = grid(time) + float(np.sum(shifts[:index]))
        phases.append(((time - origin) / period) % 1.0)
    return np.array(phases)


def sensitivity(shifts, period, charge):
    """Phase change per charge in rad/C: a kick that brings the edges
    earlier advances the phase and counts positive."""
    if not charge > 0:
        raise MeasureError(f"kick charge must be positive, not {charge}")
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    return -2 * math.pi * np.asarray(shifts, dtype=float) / (period * charge)


def periodic_interpolation(phases, values, at):
    """values at phases (0 to 1, any order), linearly interpolated on the
    circle at the phases at."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 2 or phases.shape != values.shape:
        raise MeasureError("an interpolation needs at least two phases with a value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) == 0):
        raise MeasureError("two kicks share a phase")
    wrapped = np.concatenate([phases - 1, phases, phases + 1])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, np.tile(values, 3))


# ===========================================================================
# Noise of a cycle
# ===========================================================================
def cyclostationary(sensitivities, white, flicker):
    """Rate terms of one noise source over the cycle, in rad^2/s^2/Hz.

    sensitivities holds h (rad/C) at K equally spaced phases. white holds the
    white current noise (A^2/Hz) at those phases, and flicker its flicker
    noise, one row a phase and one column a frequency. The phase spectrum is
    (white term + flicker term) / (2 pi f)^2.
    """
    h = np.asarray(sensitivities, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.ndim == 1:
        flicker = flicker[:, None]
    if h.ndim != 1 or white.shape != h.shape or flicker.shape[0] != h.size:
        raise MeasureError("sensitivities and noise must hold one value a phase")
    for name, values in (("white", white), ("flicker", flicker)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasureError(f"{name} noise must be finite and not negative")
    white_term = float(np.mean(h ** 2 * white))
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return white_term, flicker_term


def log_interpolation(frequencies, values, at):
    """Values interpolated in log-log between the given frequencies; zero
    stays zero."""
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.size < 2 or frequencies.shape != values.shape:
        raise MeasureError("an interpolation needs at least two frequencies with a value each")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("frequencies must be positive and increasing")
    at = np.asarray(at, dtype=float)
    if at.min() < frequencies[0] * (1 - 1e-9) or at.max() > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"offsets reach outside {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    floor = np.maximum(values, 1e-300)
    found = np.exp(np.interp(np.log(at), np.log(frequencies), np.log(floor)))
    return np.where(found <= 1e-299, 0.0, found)


def phase_from_rate(rate, offsets):
    """Phase spectrum (rad^2/Hz) from a spectrum of the phase rate
    (rad^2/s^2/Hz)."""
    return np.asarray(rate, dtype=float) / (2 * math.pi * np.asarray(offsets, dtype=float)) ** 2


def phase_from_frequency(frequency_noise, offsets):
    """Phase spectrum (rad^2/Hz) from a frequency-noise spectrum (Hz^2/Hz)."""
    return np.asarray(frequency_noise, dtype=float) / np.asarray(offsets, dtype=float) ** 2


def duty_cycled(white, flicker, duty):
    """Mean spectrum of a noise current that flows for a share duty of each
    period: white noise scales by the duty, and flicker noise, which the
    switching moves only by its mean, by its square."""
    if not 0 < duty <= 1:
        raise MeasureError(f"duty must lie in (0, 1], not {duty}")
    return duty * np.asarray(white, dtype=float) + duty ** 2 * np.asarray(flicker, dtype=float)


def edge_jitter(noise_current, switching_current, transition):
    """rms time error (s) of one edge from the white short-circuit noise
    current (A^2/Hz, one-sided) at its switching node, the current that
    charges that node mid-edge (A) and the edge's duration (s).

    The noise charge over the edge has variance noise_current / 2 *
    transition, and the edge moves by that charge over the switching current.
    """
    if not switching_current or not math.isfinite(switching_current):
        raise MeasureError("the switching current must be finite and not zero")
    if noise_current < 0 or not transition > 0:
        raise MeasureError("noise must not be negative and the transition must be positive")
    return math.sqrt(noise_current / 2 * transition) / abs(switching_current)


def timing_to_phase(sigma, f_ref):
    """One-sided phase spectrum (rad^2/Hz at the reference) of independent
    edge errors of rms sigma, one an edge at f_ref."""
    return (2 * math.pi * f_ref) ** 2 * 2 * sigma ** 2 / f_ref


def resistor_noise(r, temp_c):
    """4kTR in V^2/Hz at temp_c degrees Celsius."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * r


# ===========================================================================
# Loop shaping
# ===========================================================================
def open_loop(offsets, icp, kvco, r, c1, c2, n, lag):
    """G(j 2 pi f) of the loop, magnitude and phase from loop_equations."""
    values = []
    for frequency in np.asarray(offsets, dtype=float):
        w = 2 * math.pi * frequency
        size = loop_equations.magnitude(w, icp, kvco, r, c1, c2, n)
        angle = math.radians(loop_equations.phase_margin_deg(w, r, c1, c2, lag) - 180.0)
        values.append(size * complex(math.cos(angle), math.sin(angle)))
    return np.array(values)


def oscillator_shaping(gain):
    """|1 / (1 + G)|^2, for noise that enters at the oscillator."""
    return np.abs(1 / (1 + np.asarray(gain))) ** 2


def reference_shaping(gain, n):
    """|N G / (1 + G)|^2, for phase noise at the phase detector's input."""
    gain = np.asarray(gain)
    return np.abs(n * gain / (1 + gain)) ** 2


def filter_to_control(offsets, r, c1, c2):
    """|vctrl / v|^2 for a voltage v in series with R, the pump open."""
    s = 2j * math.pi * np.asarray(offsets, dtype=float)
    return np.abs(c1 / (c1 + c2 + s * r * c1 * c2)) ** 2


# ===========================================================================
# Integral
# ===========================================================================
def ssb_dbc(phase_spectrum):
    """L(f) in dBc/Hz from the one-sided phase spectrum in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_spectrum, dtype=float) / 2)


def integral(offsets, values):
    """Integral of a positive spectrum over offsets, exact for a power law
    between each pair of points."""
    f = np.asarray(offsets, dtype=float)
    y = np.asarray(values, dtype=float)
    if f.size < 2 or f.shape != y.shape:
        raise MeasureError("an integral needs at least two offsets with a value each")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasureError("offsets must be positive and increasing")
    if not np.all(np.isfinite(y)) or np.any(y < 0):
        raise MeasureError("a spectrum value is negative or not finite")
    total = 0.0
    for f1, f2, y1, y2 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y1 == 0 or y2 == 0:
            total += (y1 + y2) / 2 * (f2 - f1)
            continue
        slope = math.log(y2 / y1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += y1 * f1 * math.log(f2 / f1)
        else:
            total += y1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def rms_jitter(offsets, phase_spectrum, f_out):
    """rms jitter in s: sqrt(2 * integral of L) / (2 pi f_out), with
    L = S_phi / 2."""
    if not f_out > 0:
        raise MeasureError(f"f_out must be positive, not {f_out}")
    ssb = np.asarray(phase_spectrum, dtype=float) / 2
    return math.sqrt(2 * integral(offsets, ssb)) / (2 * math.pi * f_out)


def offsets_grid(low, high, per_decade=40):
    if not 0 < low < high:
        raise MeasureError(f"offsets {low:g} to {high:g} Hz are not a band")
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


# ===========================================================================
# Tables from ngspice
# ===========================================================================
def read_noise_table(path, columns=None):
    """Columns of a wrdata noise table (frequency first) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if names[0] != "frequency" or len(set(names)) != len(names):
        raise MeasureError(f"{path}: header must begin with frequency and name each column once")
    rows = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(names):
            raise MeasureError(f"{path}:{number}: {len(cells)} cells, header has {len(names)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cell that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise MeasureError(f"{path}: a noise density is negative or not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: frequency does not increase")
    table = dict(zip(names, data.T))
    for name in columns or []:
        if name not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def read_ascii_raw(path):
    """Vectors of an ngspice ascii raw file of one real plot, by name.

    ngspice names some noise vectors twice; their values are added, since
    each is a separate contribution.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        variables = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        head = lines.index("Variables:")
        body = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file") from None
    names = [line.split()[1] for line in lines[head + 1:head + 1 + variables]]
    if len(names) != variables:
        raise MeasureError(f"{path}: {len(names)} variable lines, header says {variables}")
    cells = " ".join(lines[body + 1:]).split()
    if len(cells) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(cells)} values, expected {points * (variables + 1)}")
    try:
        values = np.array([float(cell) for cell in cells]).reshape(points, variables + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: value that is not a number") from None
    table = {}
    for index, name in enumerate(names):
        table[name] = table.get(name, 0.0) + values[:, index]
    if not all(np.all(np.isfinite(column)) for column in table.values()):
        raise MeasureError(f"{path}: value that is not finite")
    return table


def contributions(table, groups):
    """White and flicker spectra (A^2/Hz) of device groups from a raw noise
    table. groups maps a group to a test on an instance name (such as
    "xbias.nref1"); each device's total splits into its 1overf part
    (flicker) and the rest (white). Devices that no group takes are
    returned under None."""
    found = {name: [0.0, 0.0] for name in list(groups) + [None]}
    for vector, values in table.items():
        if not vector.startswith("onoise_") or vector == "onoise_spectrum":
            continue
        device = vector[len("onoise_"):]
        if "_" in device.split(".")[-1]:
            continue
        if device[:2] not in ("n.", "r."):
            continue
        instance = device[2:]
        flicker = table.get(vector + "_1overf", 0.0)
        group = next((name for name, test in groups.items() if test(instance)), None)
        found[group][0] = found[group][0] + (values - flicker)
        found[group][1] = found[group][1] + flicker
    return {name: (np.asarray(white, dtype=float), np.asarray(flicker, dtype=float))
            for name, (white, flicker) in found.items()}
