# ---------------------------------------------------------------------------
# spur.py  reference-rate ripple and the spur it makes
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError
from measure.waveform import read_wrdata

LEAST_PERIODS = 4
WHOLE         = 1e-6


# ---------------------------------------------------------------------------
# Reference-rate component
# ---------------------------------------------------------------------------

def whole_periods(start, stop, period, least=LEAST_PERIODS):
    """Number of reference periods from start to stop, which must be whole."""
    if not period > 0:
        raise MeasureError(f"period must be positive, not {period}")
    count = (stop - start) / period
    periods = round(count)
    if abs(count - periods) > WHOLE * max(periods, 1):
        raise MeasureError(f"{count:.6f} periods from {start * 1e9:.4f} to {stop * 1e9:.4f} ns, "
                           "a whole number is needed")
    if periods < least:
        raise MeasureError(f"{periods} periods, at least {least} are needed")
    return periods


def _window(t, v, start, stop):
    """Samples inside [start, stop], with both ends interpolated in."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("a waveform needs equal time and value columns of two rows or more")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns reaches outside "
                           f"the record ({t[0] * 1e9:.4f} to {t[-1] * 1e9:.4f} ns)")
    inside = (t > start) & (t < stop)
    span = np.concatenate(([start], t[inside], [stop]))
    sample = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return span, sample


def drift_slope(t, v, start, periods, period):
    """Slope of v in V/s from the means of its first and last period.

    For a periodic wave on a straight line the means differ by exactly the
    line's rise over periods - 1 periods.
    """
    first = _mean(t, v, start, start + period)
    last = _mean(t, v, start + (periods - 1) * period, start + periods * period)
    return (last - first) / ((periods - 1) * period)


def _mean(t, v, start, stop):
    span, sample = _window(t, v, start, stop)
    return float(np.sum(np.diff(span) * (sample[1:] + sample[:-1]) / 2) / (stop - start))


def _fourier(span, sample, frequency):
    """Integral of a piecewise linear wave times exp(-j w t), exact on each segment."""
    omega = 2 * math.pi * frequency
    t0, t1 = span[:-1], span[1:]
    v0, v1 = sample[:-1], sample[1:]
    width = t1 - t0
    keep = width > 0
    t0, t1, v0, v1, width = t0[keep], t1[keep], v0[keep], v1[keep], width[keep]
    slope = (v1 - v0) / width
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)

    # integral of (v0 + slope (t - t0)) exp(-j w t) from t0 to t1
    jw = 1j * omega
    total = (v0 * e0 - v1 * e1) / jw + slope * (e0 - e1) / (jw * jw)
    return complex(np.sum(total))


def reference_component(t, v, period, start, stop):
    """Peak amplitude (V) of the component of v at 1 / period over
    [start, stop], a whole number of periods, after removing the drift.

    The samples may be unevenly spaced, as ngspice writes them. Returns
    (amplitude, drift slope in V/s, periods).
    """
    periods = whole_periods(start, stop, period)
    slope = drift_slope(t, v, start, periods, period)
    span, sample = _window(t, v, start, stop)
    middle = 0.5 * (start + stop)
    level = sample - slope * (span - middle)
    coefficient = 2 * _fourier(span, level, 1 / period) / (stop - start)
    return abs(coefficient), slope, periods


# ---------------------------------------------------------------------------
# Spur from the ripple
# ---------------------------------------------------------------------------

def spur_dbc(kvco, amplitude, f_ref):
    """Reference spur in dBc of a narrow-band FM of peak deviation
    kvco x amplitude at f_ref: each sideband is beta / 2 of the carrier."""
    if not kvco > 0 or not f_ref > 0:
        raise MeasureError(f"KVCO and f_ref must be positive (kvco = {kvco}, f_ref = {f_ref})")
    if not amplitude > 0:
        raise MeasureError(f"ripple amplitude must be positive, not {amplitude}")
    beta = kvco * amplitude / f_ref
    if beta > 0.2:
        raise MeasureError(f"modulation index {beta:.3f} is beyond the narrow-band relation")
    return 20 * math.log10(beta / 2)


# ---------------------------------------------------------------------------
# Offset of zero pump charge
# ---------------------------------------------------------------------------

def zero_charge_offset(first, second):
    """Offset (s) at which the net charge a cycle is zero, on the line
    through two (offset, charge) points. Returns (offset, slope in A)."""
    (o1, q1), (o2, q2) = first, second
    if o1 == o2:
        raise MeasureError("the two offsets are equal")
    slope = (q2 - q1) / (o2 - o1)
    if slope <= 0:
        raise MeasureError(f"net charge falls as fb moves later ({slope * 1e6:.3f} uA), "
                           "so up and down are crossed")
    return o1 - q1 / slope, slope


# ---------------------------------------------------------------------------
# Table input
# ---------------------------------------------------------------------------

def ripple_from_file(path, column, period, start, stop):
    """reference_component of one column of an ngspice wrdata table."""
    table = read_wrdata(path)
    return reference_component(table["time"], table[column], period, start, stop)
