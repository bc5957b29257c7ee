# ---------------------------------------------------------------------------
# preset.py  figures of the preset-release run
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError
from measure.waveform import falling_edges, rising_edges

SAMPLES = 3


def high_pulses(t, v, threshold):
    """(rise, width) of every complete high pulse of v."""
    rises = rising_edges(t, v, threshold)
    falls = falling_edges(t, v, threshold)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later[0] - rise)))
    return pulses


def first_pulse_ps(t, up, dn, threshold, start):
    """Longer of the first up and the first dn pulse after start, in ps."""
    widths = []
    for name, signal in (("up", up), ("dn", dn)):
        pulses = [pulse for pulse in high_pulses(t, signal, threshold) if pulse[0] > start]
        if not pulses:
            raise MeasureError(f"no {name} pulse after {start * 1e9:.3f} ns")
        widths.append(pulses[0][1])
    return max(widths) * 1e12


def levels_at(t, v, times):
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(times, t, np.asarray(v, dtype=float))


def samples_in_band(t, above, below, sample_times, threshold):
    """Number of the first samples at which neither above nor below is set."""
    if len(sample_times) < SAMPLES:
        raise MeasureError(f"{len(sample_times)} sample times, {SAMPLES} are needed")
    times = np.asarray(sample_times[:SAMPLES], dtype=float)
    high = (levels_at(t, above, times) > threshold) | (levels_at(t, below, times) > threshold)
    return int(np.count_nonzero(~high))
