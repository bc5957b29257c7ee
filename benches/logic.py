#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  logic bench around the real-number model
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun          # noqa: E402
from model import harness, params   # noqa: E402

TYPICAL      = ROOT / "tests" / "cases" / "model_typical.params"
RESET_BENCH  = ROOT / "tests" / "logic" / "tb_reset.sv"

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
RESET, PRESET, SEARCH, SETTLE, LOCKED, FAIL, CENTRE = range(7)

CTRL          = 0x00
STATUS        = 0x04
DRIFT         = 0x08
MID_BAND      = 16
TOP_BAND      = 31
TRIM_MID      = 480
TRIM_MAX      = 960
TRIM_PER_BAND = 96
END_STOP_BIT  = 0x10
SETTINGS      = 13
N_MIN         = 12

RELOCK_S      = 1.5e-6      # the specification's relock limit
COLD_START_S  = 15e-6       # the specification's cold start limit
SETTLED_S     = 20e-12
SETTLED_RUN   = 32
STEP_LIMIT    = 64
STATE_LIMIT   = 1024
REFUSED_LIMIT = 3
EDGE_SHARE    = 0.95
DRIFT_MARGIN  = 0.02
WINDOW        = 32
FAIL_RUN      = 2000
EDGE_RUN      = 600

# Tracking cases
TRACK_STEP    = 32          # least reference cycles between tracking steps
CENTRED_RUN   = 600         # after the first lock, for tracking to reach the dead band
OFFSET        = 0.02        # ring offset that pushes vc1 out of the dead band
TRACK_RUN     = 2500
REST_RUN      = 2000
END_MARGIN    = 2           # trim codes between the preset and the end stop
RAMP_K_PER_US = 1.65


def ctrl(setting, warm=False, enable=True, track=False):
    return f"write 0x00 0x{(setting << 8) | (int(track) << 2) | (int(warm) << 1) | int(enable):08x}"


def band_entry(setting):
    return 0x10 + 4 * setting


def pump_entry(setting):
    return 0x50 + 4 * setting


def status_word(lock, searching, cal_fail, lost_lock, band, state, trim=TRIM_MID):
    return (int(lock) | int(searching) << 1 | int(cal_fail) << 2 | int(lost_lock) << 3 | band << 8 | state << 16
            | trim << 20)


def band_word(code, valid, trim=TRIM_MID, drift=0):
    return code | int(valid) << 8 | trim << 12 | drift << 22


# ---------------------------------------------------------------------------
# Trace reading
# ---------------------------------------------------------------------------
class Run:
    def __init__(self, trace, log, values):
        self.trace = trace
        self.rows = len(trace["cycle"])
        self.reads = harness.reads(log)
        self.parameters = values
        self.t_ref = 1.0 / values["f_ref"]

    def column(self, name, start=0, end=None):
        return self.trace[name][start:end]

    def writes(self):
        return [row for row in range(self.rows) if self.trace["written"][row]]

    def first(self, condition, start=0, end=None):
        for row in range(start, self.rows if end is None else end):
            if condition(row):
                return row
        return None

    def value(self, name, row):
        return self.trace[name][row]

    def settled_row(self, start, end=None):
        """First row of the first run of 32 with lock high and the phase error within 20 ps."""
        end = self.rows if end is None else end
        good = 0
        for row in range(start, end):
            error = self.trace["phase_error_s"][row]
            if self.trace["lock"][row] and not math.isnan(error) and abs(error) <= SETTLED_S:
                good += 1
                if good == SETTLED_RUN:
                    return row - SETTLED_RUN + 1
            else:
                good = 0
        return None

    def presets(self, start, end=None):
        """Rows on which preset rises."""
        end = self.rows if end is None else end
        column = self.trace["preset"]
        return [row for row in range(max(start, 1), end) if column[row] and not column[row - 1]]

    def read(self, index):
        return self.reads[index][1]


class Case:
    def __init__(self, name):
        self.name = name
        self.problems = []
        self.notes = []

    def check(self, condition, text):
        if not condition:
            self.problems.append(text)
        return condition

    def note(self, text):
        self.notes.append(text)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
CASES = []


def case(function):
    CASES.append(function)
    return function


def cold_start(bench, result, setting):
    run = bench.run(result.name, ["reset", ctrl(setting),
                                  f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"read 0x{band_entry(setting):02x}"])
    write = run.writes()
    if not result.check(len(write) == 1, f"{len(write)} setting writes in the trace"):
        return
    write = write[0]
    result.check(run.value("band", write) == MID_BAND and run.value("preset", write) == 1,
                 "the search did not start with a preset at the middle band")
    settled = run.settled_row(write)
    if result.check(settled is not None, "never locked and settled"):
        seconds = (settled - write) * run.t_ref
        result.check(seconds <= COLD_START_S, f"settled after {seconds * 1e6:.2f} us")
        band = run.value("band", run.rows - 1)
        result.check(run.read(0) == band_word(band, True), f"BAND_TABLE reads 0x{run.read(0):x}, band is {band}")
        result.check(run.value("n", run.rows - 1) == N_MIN + setting, "wrong divider ratio")
        result.note(f"band {band}, settled after {seconds * 1e6:.2f} us, {len(run.presets(write)) - 1} band steps")


@case
def cold_start_n12(bench, result):
    cold_start(bench, result, 0)


@case
def cold_start_n24(bench, result):
    cold_start(bench, result, 12)


@case
def relock_stored_code(bench, result):
    limit = bench.cycles(COLD_START_S)
    run = bench.run(result.name, ["reset", ctrl(12), f"until_settled {limit}", ctrl(0), f"until_settled {limit}",
                                  ctrl(12), f"until_settled {bench.cycles(RELOCK_S)}"])
    writes = run.writes()
    if not result.check(len(writes) == 3, f"{len(writes)} setting writes in the trace"):
        return
    stored = run.value("band", writes[1] - 1)
    relock = writes[2]
    result.check(run.value("lock", writes[1] - 1) == 1, "the first cold start did not lock")
    result.check(run.value("preset", relock) == 1 and run.value("band", relock) == stored,
                 f"relock preset band {run.value('band', relock)}, stored code {stored}")
    result.check(len(run.presets(relock)) == 1, "band steps during the relock")
    settled = run.settled_row(relock)
    if result.check(settled is not None, "never locked and settled after the relock write"):
        seconds = (settled - relock) * run.t_ref
        result.check(seconds <= RELOCK_S, f"relock took {seconds * 1e6:.2f} us")
        result.note(f"band {stored}, relock {seconds * 1e6:.2f} us")


def loss_by_drift(bench, result, direction):
    """Drift on the setting whose lock point lies nearest the trip point on that side."""
    values, survey = bench.parameters, bench.survey()
    if direction > 0:
        setting = max(survey, key=lambda s: survey[s]["vc1"])
        amps = (values["vh"] - survey[setting]["vc1"] + DRIFT_MARGIN) / values["r"]
    else:
        setting = min(survey, key=lambda s: survey[s]["vc1"])
        amps = -(survey[setting]["vc1"] - values["vl"] + DRIFT_MARGIN) / values["r"]
    run = bench.run(result.name, ["reset", ctrl(setting), f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"read 0x{band_entry(setting):02x}", f"drift {amps:.4e}", "run 300",
                                  f"read 0x{STATUS:02x}"])
    stored = run.read(0)
    locked = run.first(lambda row: run.value("lock", row) == 1)
    if not result.check(locked is not None, "no lock before the drift"):
        return
    dropped = run.first(lambda row: run.value("lock", row) == 0, locked)
    if not result.check(dropped is not None, "lock held through the drift"):
        return
    side = "above" if direction > 0 else "below"
    samples = [run.value(side, row) for row in range(dropped - 2, dropped + 1)]
    result.check(samples == [0, 1, 1], f"{side} samples before the loss were {samples}")
    result.check(not run.value("written", dropped), "lock dropped on a write")
    result.check(run.value("state", dropped) == PRESET and run.value("preset", dropped) == 1,
                 "loss of lock did not start a preset")
    expected = min(max((stored & 0x1f) + direction, 0), TOP_BAND)
    result.check(stored & 0x100 and run.value("band", dropped) == expected,
                 f"search restarted at band {run.value('band', dropped)}, stored code {stored & 0x1f}")
    result.check(run.read(1) & 0x8, "STATUS.lost_lock not set")
    result.note(f"N = {N_MIN + setting}, drift {amps * 1e6:.2f} uA, restart at band {run.value('band', dropped)}")


@case
def loss_of_lock_drift_up(bench, result):
    loss_by_drift(bench, result, +1)


@case
def loss_of_lock_drift_down(bench, result):
    loss_by_drift(bench, result, -1)


@case
def loss_of_lock_count(bench, result):
    run = bench.run(result.name, ["reset", ctrl(12), f"until_settled {bench.cycles(COLD_START_S)}",
                                  "fb_skip 1", "run 80", f"read 0x{STATUS:02x}",
                                  f"until_settled {bench.cycles(RELOCK_S)}"])
    settled = run.settled_row(0)
    if not result.check(settled is not None, "no lock before the skipped edge"):
        return
    skip = settled + SETTLED_RUN
    stored = run.value("band", skip)
    dropped = run.first(lambda row: run.value("lock", row) == 0, skip)
    if not result.check(dropped is not None, "lock held over the skipped fb edge"):
        return
    result.check(dropped - skip <= WINDOW + 4, f"lock dropped {dropped - skip} cycles after the skip")
    result.check(run.value("state", dropped) == PRESET and run.value("band", dropped) == stored,
                 f"count mismatch reloaded band {run.value('band', dropped)}, stored code {stored}")
    result.check(run.read(0) & 0x8, "STATUS.lost_lock not set")
    relocked = run.settled_row(dropped)
    result.check(relocked is not None and run.value("band", run.rows - 1) == stored, "no relock at the stored code")
    result.note(f"lock lost {dropped - skip} cycles after the skip")


@case
def warm_write(bench, result):
    """Retune from a locked setting to its neighbour whose lock point is nearest vmid."""
    values, survey = bench.parameters, bench.survey()
    target = min((s for s in survey if s - 1 in survey or s + 1 in survey),
                 key=lambda s: abs(survey[s]["vc1"] - values["vmid"]))
    start = target - 1 if target - 1 in survey else target + 1
    band = survey[target]["band"]
    run = bench.run(result.name, ["reset", ctrl(start), f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"write 0x{band_entry(target):02x} 0x{0x100 | band:08x}", ctrl(target, warm=True),
                                  f"until_settled {bench.cycles(RELOCK_S)}"])
    writes = run.writes()
    if not result.check(len(writes) == 2, f"{len(writes)} setting writes in the trace"):
        return
    write = writes[1]
    result.check(run.value("lock", write - 1) == 1, "no lock before the warm write")
    result.check(run.value("state", write) == SETTLE, f"warm write entered state {run.value('state', write)}")
    result.check(run.value("n", write) == N_MIN + target and run.value("band", write) == band,
                 "n or band after the warm write")
    result.check(not any(run.column("preset", write)), "preset asserted after the warm write")
    gaps = [row for row in range(write - 2, run.rows) if math.isnan(run.value("phase_error_s", row))]
    result.check(not gaps, f"fb missing on {len(gaps)} rows, so the divider restarted")
    settled = run.settled_row(write)
    if result.check(settled is not None, "no lock after the warm write"):
        result.note(f"N = {N_MIN + start} to {N_MIN + target} at band {band}, "
                    f"settled {(settled - write) * run.t_ref * 1e6:.2f} us after the write")


@case
def enable_low(bench, result):
    run = bench.run(result.name, ["reset", ctrl(12), f"until_settled {bench.cycles(COLD_START_S)}",
                                  ctrl(12, enable=False), "run 60", f"read 0x{STATUS:02x}"])
    writes = run.writes()
    if not result.check(len(writes) == 2, f"{len(writes)} setting writes in the trace"):
        return
    write = writes[1]
    result.check(run.value("lock", write - 1) == 1, "no lock before the write")
    after = range(write, run.rows)
    result.check(all(run.value("state", row) == RESET for row in after), "left RESET")
    result.check(not any(run.value("lock", row) or run.value("preset", row) for row in after), "lock or preset high")
    result.check(all(math.isnan(run.value("phase_error_s", row)) for row in range(write + 1, run.rows)),
                 "fb edges while disabled")
    c1, c2 = run.parameters["c1"], run.parameters["c2"]
    mean = [(c1 * run.value("vc1_v", row) + c2 * run.value("vctrl_v", row)) / (c1 + c2) for row in range(write + 1, run.rows)]
    result.check(max(mean) - min(mean) < 1e-6, f"filter charge moved by {(max(mean) - min(mean)) * 1e3:.3f} mV, so the pump ran")
    result.check(run.read(0) == status_word(0, 0, 0, 0, run.value("band", write), RESET),
                 f"STATUS reads 0x{run.read(0):08x}")


@case
def register_readback(bench, result):
    commands = ["reset", f"read 0x{CTRL:02x}", f"read 0x{STATUS:02x}"]
    commands += [f"read 0x{band_entry(s):02x}" for s in range(SETTINGS)]
    commands += [f"read 0x{pump_entry(s):02x}" for s in range(SETTINGS)]
    commands += [f"write 0x{pump_entry(5):02x} 0xffffff13", f"read 0x{pump_entry(5):02x}",
                 f"write 0x{band_entry(3):02x} 0x0000010a", f"read 0x{band_entry(3):02x}",
                 f"write 0x{band_entry(3):02x} 0xfffffeff", f"read 0x{band_entry(3):02x}",
                 ctrl(12), f"read 0x{CTRL:02x}", f"until_settled {bench.cycles(COLD_START_S)}",
                 f"read 0x{STATUS:02x}", f"read 0x{band_entry(12):02x}"]
    run = bench.run(result.name, commands)
    # CTRL resets with track set. The write of 0xfffffeff carries a trim
    # of 1023, so it is refused and BAND_TABLE[3] keeps 0x10a.
    expected = [0x4, status_word(0, 0, 0, 0, MID_BAND, RESET)] + [band_word(0, False)] * SETTINGS
    expected += [N_MIN + s for s in range(SETTINGS)] + [0x13, 0x10a, 0x10a, 0xc01]
    band = run.value("band", run.rows - 1)
    expected += [status_word(1, 0, 0, 0, band, LOCKED), band_word(band, True)]
    got = [data for _, data in run.reads]
    if result.check(len(got) == len(expected), f"{len(got)} reads, {len(expected)} expected"):
        for (address, data), wanted in zip(run.reads, expected):
            result.check(data == wanted, f"0x{address:02x} reads 0x{data:08x}, expected 0x{wanted:08x}")


def lock_at_edge(bench, result, side):
    values = dict(bench.parameters)
    setting = 12
    half = values["vh"] - values["vmid"] if side > 0 else values["vmid"] - values["vl"]
    target_v = values["vmid"] + side * EDGE_SHARE * half
    wanted = (N_MIN + setting) * values["f_ref"]

    # Every band is shifted so that the nearest one locks exactly at target_v.
    points = values["vctrl_points"]
    at_target = [interpolate(target_v, points, row) for row in values["band_freq"]]
    band = min(range(len(at_target)), key=lambda b: abs(at_target[b] - wanted))
    shift = wanted - at_target[band]
    values["band_freq"] = [[value + shift for value in row] for row in values["band_freq"]]
    params_path = bench.params_variant(result.name, values)
    run = bench.run(result.name, ["reset", f"state {target_v:.6f} {target_v:.6f}",
                                  f"write 0x{band_entry(setting):02x} 0x{0x100 | band:08x}",
                                  "release_error 0", ctrl(setting, warm=True), f"run {EDGE_RUN}"], params_path)
    write = run.writes()[0]
    after = range(write, run.rows)
    result.check(all(run.value("band", row) == band for row in after), "the band stepped")
    result.check(not any(run.value("preset", row) for row in after), "preset asserted")
    side_name = "above" if side > 0 else "below"
    result.check(not any(run.value(side_name, row) for row in after), f"comparator read {side_name}")
    result.check(run.value("lock", run.rows - 1) == 1, "no lock at the window edge")
    vc1 = run.value("vc1_v", run.rows - 1)
    result.check(abs(vc1 - target_v) < 2e-3, f"lock point {vc1:.4f} V, target {target_v:.4f} V")
    result.note(f"band {band}, vc1 {vc1:.4f} V against a trip point of "
                f"{values['vh'] if side > 0 else values['vl']:.4f} V")


def interpolate(v, points, values):
    for index in range(len(points) - 1):
        if v <= points[index + 1] or index == len(points) - 2:
            share = (v - points[index]) / (points[index + 1] - points[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise ValueError("empty table")


@case
def lock_at_window_edge_high(bench, result):
    lock_at_edge(bench, result, +1)


@case
def lock_at_window_edge_low(bench, result):
    lock_at_edge(bench, result, -1)


def calibration_failure(bench, result, setting, stuck_band):
    """Scale the band table so the target lies 10 % beyond the end band at its trip point."""
    values = dict(bench.parameters)
    wanted = (N_MIN + setting) * values["f_ref"]
    if stuck_band == TOP_BAND:
        scale = 0.9 * wanted / interpolate(values["vh"], values["vctrl_points"], values["band_freq"][TOP_BAND])
    else:
        scale = 1.1 * wanted / interpolate(values["vl"], values["vctrl_points"], values["band_freq"][0])
    values["band_freq"] = [[value * scale for value in row] for row in values["band_freq"]]
    params_path = bench.params_variant(result.name, values)
    run = bench.run(result.name, ["reset", ctrl(setting), f"run {FAIL_RUN}", f"read 0x{STATUS:02x}"], params_path)
    write = run.writes()[0]
    failed = run.first(lambda row: run.value("state", row) == FAIL, write)
    result.check(not any(run.column("lock", write)), "lock asserted")
    if not result.check(failed is not None, "FAIL never reached"):
        return
    presets = run.presets(write, failed)
    result.check(len(presets) <= STEP_LIMIT, f"{len(presets)} presets before FAIL")
    searching = [row for row in range(write, failed) if run.value("state", row) == SEARCH]
    result.check(len(searching) <= len(presets) * STATE_LIMIT, "a search outlived its cycle limit")
    at_edge = [row for row in presets if run.value("band", row) == stuck_band]
    result.check(len(at_edge) == REFUSED_LIMIT, f"{len(at_edge)} presets at band {stuck_band}, "
                 f"{REFUSED_LIMIT} expected (one step in and two refused)")
    result.check(run.value("band", failed) == stuck_band, f"FAIL at band {run.value('band', failed)}")
    result.check(all(run.value("state", row) == FAIL and run.value("cal_fail", row) == 1
                     for row in range(failed, run.rows)), "FAIL or cal_fail not held")
    result.check(run.read(0) == status_word(0, 0, 1, 0, stuck_band, FAIL), f"STATUS reads 0x{run.read(0):08x}")
    result.note(f"table scaled by {scale:.3f}, cal_fail {failed - write} cycles after the write, "
                f"{len(presets)} presets")


@case
def calibration_fails_above_band_31(bench, result):
    calibration_failure(bench, result, 12, TOP_BAND)


@case
def calibration_fails_below_band_0(bench, result):
    calibration_failure(bench, result, 0, 0)


# ---------------------------------------------------------------------------
# Tracking cases
# ---------------------------------------------------------------------------
# These write CTRL with track set. Each run goes on well past the first lock,
# so that the centring and the first tracking steps are inside it.
def fields(entry):
    """Code, valid, trim and drift of a BAND_TABLE word."""
    return entry & 0x1f, (entry >> 8) & 1, (entry >> 12) & 0x3ff, (entry >> 22) & 0x3ff


def signed_drift(value):
    value &= 0x3ff
    return value - 1024 if value >= 512 else value


def drift_preset(code, trim, difference):
    """Band and trim that a preset loads for a drift difference since the entry."""
    whole = int(math.copysign(math.floor(abs(difference) / TRIM_PER_BAND + 0.5), difference))
    rest = difference - TRIM_PER_BAND * whole
    return min(max(code + whole, 0), TOP_BAND), min(max(trim + rest, 0), TRIM_MAX), whole


def dead_band(run, row):
    values = run.parameters
    return abs(run.value("vc1_v", row) - values["vmid"]) <= values["dead"]


def trim_steps(run, start, end=None):
    """Rows on which the trim differs from the row before."""
    end = run.rows if end is None else end
    return [row for row in range(max(start, 1), end) if run.value("trim", row) != run.value("trim", row - 1)]


def locked_from(run, start):
    return run.first(lambda row: run.value("state", row) == LOCKED, start)


@case
def centring(bench, result):
    """Cold start of the setting whose lock point lies furthest from vmid."""
    values, survey = bench.parameters, bench.survey()
    setting = max(survey, key=lambda s: abs(survey[s]["vc1"] - values["vmid"]))
    run = bench.run(result.name, ["reset", ctrl(setting, track=True), f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"run {CENTRED_RUN}", f"read 0x{band_entry(setting):02x}", f"read 0x{DRIFT:02x}"])
    write = run.writes()[0]
    centre = run.first(lambda row: run.value("state", row) == CENTRE, write)
    if not result.check(centre is not None, "CENTRE never entered"):
        return
    result.check(run.value("state", centre - 1) == SEARCH, f"CENTRE entered from state {run.value('state', centre - 1)}")
    settle = run.first(lambda row: run.value("state", row) == SETTLE, centre)
    locked = locked_from(run, centre)
    if not result.check(settle is not None and locked is not None, "no SETTLE or LOCKED after CENTRE"):
        return
    band = run.value("band", centre)
    result.check(all(run.value("band", row) == band for row in range(centre, run.rows)), "band stepped after CENTRE")
    moved = run.value("trim", settle) - TRIM_MID
    result.check(moved != 0, "the trim did not move in CENTRE")
    result.check(moved * (survey[setting]["vc1"] - values["vmid"]) > 0,
                 f"trim moved by {moved} for a lock point at {survey[setting]['vc1']:.4f} V")
    inner = (run.value("inner_above", settle), run.value("inner_below", settle))
    result.check(inner == (0, 0), f"CENTRE ended with inner samples {inner}")
    settled = run.settled_row(write)
    if result.check(settled is not None, "never locked and settled"):
        result.check((settled - write) * run.t_ref <= COLD_START_S, f"settled after {(settled - write) * run.t_ref * 1e6:.2f} us")
    result.check(dead_band(run, run.rows - 1), f"vc1 {run.value('vc1_v', run.rows - 1):.4f} V outside the dead band")
    code, valid, trim, drift = fields(run.read(0))
    result.check((code, valid, trim) == (band, 1, run.value("trim", run.rows - 1)),
                 f"BAND_TABLE reads code {code}, valid {valid}, trim {trim}")
    result.check(drift == run.read(1), f"entry drift {drift}, DRIFT {run.read(1)}")
    result.note(f"N = {N_MIN + setting}, lock point {survey[setting]['vc1']:.4f} V with track clear, "
                f"CENTRE {settle - centre} cycles, trim {run.value('trim', settle)}, "
                f"settled after {(settled - write) * run.t_ref * 1e6:.2f} us" if settled else "")


def tracking(bench, result, direction):
    """A ring slower (direction +1) or faster (-1) by OFFSET while locked."""
    setting = 6
    run = bench.run(result.name, ["reset", ctrl(setting, track=True), f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"run {CENTRED_RUN}", f"read 0x{DRIFT:02x}", "hold_lock",
                                  f"ring_offset {-direction * OFFSET:.4f}", f"run {TRACK_RUN}",
                                  f"read 0x{DRIFT:02x}", f"read 0x{STATUS:02x}", "release_lock"])
    offset = next(int(line.split()[-1]) for line in (bench.last_log.splitlines()) if line.startswith("ring offset"))
    start = run.trace["cycle"].index(offset)
    steps = trim_steps(run, start)
    if not result.check(steps, "no tracking step"):
        return
    moves = [run.value("trim", row) - run.value("trim", row - 1) for row in steps]
    result.check(all(move == direction for move in moves), f"trim moves {sorted(set(moves))}, not {direction:+d} each")
    gaps = [later - earlier for earlier, later in zip(steps, steps[1:])]
    result.check(not gaps or min(gaps) >= TRACK_STEP, f"steps {min(gaps or [0])} cycles apart")
    result.check(all(run.value("lock", row) == 1 and run.value("state", row) == LOCKED for row in range(start, run.rows)),
                 "left LOCKED")
    result.check(len(set(run.column("band", start))) == 1, "band stepped in lock")
    counted = signed_drift(run.read(1) - run.read(0))
    result.check(counted == direction * len(steps), f"DRIFT moved by {counted} for {len(steps)} steps")
    status = run.read(2)
    result.check(status & 1 and not status & END_STOP_BIT, f"STATUS reads 0x{status:08x}")
    rest = steps[-1] + TRACK_STEP + 2
    result.check(rest < run.rows and all(dead_band(run, row) for row in range(rest, run.rows)),
                 "vc1 not back in the dead band after the last step")
    result.note(f"N = {N_MIN + setting}, {len(steps)} steps from trim {run.value('trim', start)}, "
                f"last {(steps[-1] - start) * run.t_ref * 1e6:.2f} us after the offset")


@case
def tracking_up(bench, result):
    tracking(bench, result, +1)


@case
def tracking_down(bench, result):
    tracking(bench, result, -1)


@case
def rest_in_dead_band(bench, result):
    setting = 12
    run = bench.run(result.name, ["reset", ctrl(setting, track=True), f"until_settled {bench.cycles(COLD_START_S)}",
                                  f"run {CENTRED_RUN}", f"read 0x{DRIFT:02x}", "hold_lock", f"run {REST_RUN}",
                                  f"read 0x{DRIFT:02x}", "release_lock"])
    start = run.rows - REST_RUN
    result.check(not trim_steps(run, start), f"{len(trim_steps(run, start))} trim steps at rest")
    result.check(not any(run.value("inner_above", row) or run.value("inner_below", row) for row in range(start, run.rows)),
                 "inner comparators left the dead band")
    result.check(run.read(0) == run.read(1), f"DRIFT moved from {run.read(0)} to {run.read(1)}")
    result.note(f"N = {N_MIN + setting}, trim {run.value('trim', start)}, vc1 {run.value('vc1_v', run.rows - 1):.4f} V "
                f"over {REST_RUN} cycles")


def position_frequency(values, position, v):
    """Frequency at a band position (band plus trim units) on the table's curves."""
    lower = min(max(int(math.floor(position)), 0), TOP_BAND - 1)
    low = interpolate(v, values["vctrl_points"], values["band_freq"][lower])
    high = interpolate(v, values["vctrl_points"], values["band_freq"][lower + 1])
    return low + (position - lower) * (high - low)


def end_stop(bench, result, side):
    """Entry END_MARGIN codes from an end, with the ring offset so that it locks
    at vmid, then pushed by OFFSET towards the end."""
    values = bench.parameters
    setting = 12
    wanted = (N_MIN + setting) * values["f_ref"]
    stop = TRIM_MAX if side > 0 else 0
    trim = stop - side * END_MARGIN
    units = (trim - TRIM_MID) * values["trim_step"]
    code = min((c for c in range(TOP_BAND + 1) if 0 <= c + units <= TOP_BAND),
               key=lambda c: abs(position_frequency(values, c + units, values["vmid"]) - wanted))
    centred = wanted / position_frequency(values, code + units, values["vmid"]) - 1
    start_v = values["vmid"]
    run = bench.run(result.name, ["reset", f"ring_offset {centred:.6f}", f"state {start_v:.6f} {start_v:.6f}",
                                  f"write 0x{band_entry(setting):02x} 0x{band_word(code, True, trim):08x}",
                                  "release_error 0", ctrl(setting, warm=True, track=True),
                                  f"until_settled {bench.cycles(RELOCK_S)}", "run 100", "hold_lock",
                                  f"ring_offset {centred - side * OFFSET:.6f}", f"run {TRACK_RUN}",
                                  f"read 0x{STATUS:02x}", f"read 0x{band_entry(setting):02x}", "release_lock"])
    write = run.writes()[0]
    result.check((run.value("band", write), run.value("trim", write)) == (code, trim),
                 f"preset band {run.value('band', write)} trim {run.value('trim', write)}")
    result.check(all(0 <= value <= TRIM_MAX for value in run.column("trim")), "trim left 0 to 960")
    reached = run.first(lambda row: run.value("trim", row) == stop, write)
    if not result.check(reached is not None, f"trim never reached {stop}"):
        return
    result.check(all(run.value("trim", row) == stop for row in range(reached, run.rows)), "trim left the end stop")
    result.check(all(run.value("band", row) == code for row in range(write, run.rows)), "band stepped")
    status = run.read(0)
    result.check(status & END_STOP_BIT and status & 1, f"STATUS reads 0x{status:08x}, end_stop or lock clear")
    result.check(fields(run.read(1))[2] == stop, f"entry trim {fields(run.read(1))[2]}")
    vc1 = run.value("vc1_v", run.rows - 1)
    result.check(not dead_band(run, run.rows - 1), f"vc1 {vc1:.4f} V inside the dead band at the end stop")
    result.note(f"N = {N_MIN + setting}, band {code}, held at trim {stop} with vc1 {vc1:.4f} V")


@case
def end_stop_high(bench, result):
    end_stop(bench, result, +1)


@case
def end_stop_low(bench, result):
    end_stop(bench, result, -1)


@case
def setting_write_while_tracking(bench, result):
    """Warm write back to a stored setting while the trim is tracking."""
    first, second = 11, 12
    limit = bench.cycles(COLD_START_S)
    run = bench.run(result.name, ["reset", ctrl(first, track=True), f"until_settled {limit}", f"run {CENTRED_RUN}",
                                  ctrl(second, track=True), f"until_settled {limit}", f"run {CENTRED_RUN}",
                                  f"read 0x{band_entry(first):02x}", f"ring_offset {-OFFSET:.4f}", "run 500",
                                  ctrl(first, warm=True, track=True), f"until_settled {bench.cycles(RELOCK_S)}",
                                  f"read 0x{band_entry(second):02x}"])
    writes = run.writes()
    if not result.check(len(writes) == 3, f"{len(writes)} setting writes in the trace"):
        return
    code, valid, trim, drift = fields(run.read(0))
    locked = locked_from(run, writes[1])
    write = writes[2]
    difference = sum(run.value("trim", row) - run.value("trim", row - 1) for row in trim_steps(run, locked + 1, write)
                     if run.value("state", row - 1) == LOCKED)
    result.check(difference > 0, "no tracking step before the write")
    band, preset_trim, whole = drift_preset(code, trim, difference)
    result.check(run.value("state", write) == SETTLE, f"warm write entered state {run.value('state', write)}")
    result.check((run.value("band", write), run.value("trim", write)) == (band, preset_trim),
                 f"preset band {run.value('band', write)} trim {run.value('trim', write)}, "
                 f"expected {band} and {preset_trim} for {difference} steps of drift")
    result.check(not any(run.column("preset", write)), "preset asserted after the warm write")
    result.check(all(run.value("band", row) == band for row in range(write, run.rows)), "band stepped after the write")
    left = fields(run.read(1))
    result.check(left[:3] == (run.value("band", write - 1), 1, run.value("trim", write - 1))
                 and left[3] == (drift + difference) & 0x3ff,
                 f"entry of N = {N_MIN + second} reads {left}")
    settled = run.settled_row(write)
    if result.check(settled is not None, "no lock after the write"):
        result.note(f"{difference} steps of drift, preset band {band} trim {preset_trim}, "
                    f"settled {(settled - write) * run.t_ref * 1e6:.2f} us after the write")


@case
def revisit_after_drift(bench, result):
    """Entries stored at the table's temperature, revisited at the far end."""
    values = bench.parameters
    if not result.check("far_temp" in values, "the typical parameters hold no far-end table"):
        return
    first, second = 0, 12
    limit = bench.cycles(COLD_START_S)
    ramp = bench.cycles(abs(values["far_temp"] - values["temp"]) / (RAMP_K_PER_US * 1e6))
    run = bench.run(result.name, ["reset", ctrl(first, track=True), f"until_settled {limit}", f"run {CENTRED_RUN}",
                                  ctrl(second, track=True), f"until_settled {limit}", f"run {CENTRED_RUN}",
                                  f"read 0x{band_entry(first):02x}", "hold_lock",
                                  f"ramp {RAMP_K_PER_US} {values['far_temp']:g}", f"run {ramp + 200}",
                                  "release_lock", f"read 0x{DRIFT:02x}", ctrl(first, track=True),
                                  f"until_settled {bench.cycles(RELOCK_S)}", f"read 0x{band_entry(first):02x}"])
    writes = run.writes()
    if not result.check(len(writes) == 3, f"{len(writes)} setting writes in the trace"):
        return
    code, valid, trim, drift = fields(run.read(0))
    difference = signed_drift(run.read(1) - drift)
    band, preset_trim, whole = drift_preset(code, trim, difference)
    write = writes[2]
    result.check(run.value("temp_c", write) == values["far_temp"], f"revisit at {run.value('temp_c', write)} C")
    result.check(abs(difference) >= TRIM_PER_BAND / 2, f"drift of {difference} steps is under half a band")
    result.check((run.value("band", write), run.value("trim", write)) == (band, preset_trim),
                 f"preset band {run.value('band', write)} trim {run.value('trim', write)}, expected {band} and {preset_trim}")
    presets = run.presets(write)
    result.check(len(presets) == 1, f"{len(presets) - 1} band steps in the relock")
    result.check(all(run.value("band", row) == band for row in range(write, run.rows)), "band stepped in the relock")
    settled = run.settled_row(write)
    if result.check(settled is not None, "no relock at the far end"):
        seconds = (settled - write) * run.t_ref
        result.check(seconds <= RELOCK_S, f"relock took {seconds * 1e6:.2f} us")
        result.note(f"N = {N_MIN + first} stored at band {code} trim {trim}, {difference:+d} steps of drift at "
                    f"{values['far_temp']:g} C, preset band {band} trim {preset_trim}, relock {seconds * 1e6:.2f} us")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
class Bench:
    def __init__(self, folder, binary):
        self.folder = folder
        self.binary = binary
        self.parameters = params.read(TYPICAL)
        self.lock_points = None
        self.last_log = ""

    def cycles(self, seconds):
        return int(round(seconds * self.parameters["f_ref"]))

    def survey(self):
        """Band and lock point of every setting after a cold start, run once."""
        if self.lock_points is None:
            commands = []
            for setting in range(SETTINGS):
                commands += ["reset", ctrl(setting), f"until_settled {self.cycles(COLD_START_S)}"]
            run = self.run("survey", commands)
            self.lock_points = {}
            writes = run.writes() + [run.rows]
            for setting, (write, end) in enumerate(zip(writes, writes[1:])):
                settled = run.settled_row(write, end)
                if settled is not None and run.value("setting", write) == setting:
                    last = settled + SETTLED_RUN - 1
                    self.lock_points[setting] = {"band": run.value("band", last), "vc1": run.value("vc1_v", last)}
            if not self.lock_points:
                raise RuntimeError("no setting locked in the survey")
        return self.lock_points

    def params_variant(self, name, values):
        path = self.folder / f"{name}.params"
        params.write(path, values, f"{name}: typical parameters changed for this case")
        return path

    def run(self, name, commands, params_path=TYPICAL):
        commands_path = self.folder / f"{name}.commands"
        commands_path.write_text("\n".join(commands) + "\n")
        trace_path = self.folder / f"{name}.trace"
        log = harness.run(self.binary, params_path, commands_path, trace_path, self.folder)
        self.last_log = log
        return Run(harness.read_trace(trace_path), log, params.read(params_path))


def reset_test(folder):
    """Unknown output bits of the logic after reset, from Icarus."""
    binary = folder / "tb_reset.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [RESET_BENCH]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("reset test did not compile:\n" + compiled.stdout + compiled.stderr)
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(ran.stdout + ran.stderr)
    found = [line.split()[1] for line in ran.stdout.splitlines() if line.startswith("reset_unknowns ")]
    if ran.returncode != 0 or len(found) != 1 or not found[0].isdigit():
        raise RuntimeError("reset test ended without its count, see tb_reset.log")
    return int(found[0])


def main(arguments):
    folder = Path(os.environ.get("SIGNOFF_DIR") or (arguments[0] if arguments else ROOT / "build" / "logic"))
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.write_describe(folder)

    try:
        binary = harness.build(folder / "model")
        bench = Bench(folder, binary)
    except Exception as error:
        print(f"bench could not start: {error}")
        print("passed = 0")
        print(f"failed = {len(CASES)}")
        return 1

    # Case names after the folder run those cases alone, while designing.
    chosen = [function for function in CASES if function.__name__ in arguments[1:]] if len(arguments) > 1 else CASES
    if len(chosen) != len(arguments[1:]) and len(arguments) > 1:
        print(f"unknown case among {' '.join(arguments[1:])}")
        return 1

    passed = failed = 0
    for function in chosen:
        result = Case(function.__name__)
        try:
            function(bench, result)
        except Exception as error:
            result.problems.append(f"{type(error).__name__}: {error}")
            (folder / f"{result.name}.error").write_text(traceback.format_exc())
        if result.problems:
            failed += 1
            print(f"case {result.name} FAIL")
            for text in result.problems:
                print(f"    {text}")
        else:
            passed += 1
            print(f"case {result.name} pass" + (f" ({'; '.join(result.notes)})" if result.notes else ""))

    status = 0
    print(f"passed = {passed}")
    print(f"failed = {failed}")
    try:
        print(f"reset_unknowns = {reset_test(folder)}")
    except Exception as error:
        print(f"reset test failed to run: {error}")
        status = 1
    print(f"cpu_s = {spicerun.cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
