# ---------------------------------------------------------------------------
# test_model_harness.py  parameter files, harness and model known answers
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import harness, params   # noqa: E402
from model.harness import ModelError   # noqa: E402
from model.params import ParameterError   # noqa: E402

T_REF = 4e-9


def plan(**changes):
    values = params.plan_typical()
    values.update(changes)
    return values


def ctrl(setting, warm=False):
    return f"write 0x00 0x{(setting << 8) | (int(warm) << 1) | 1:08x}"


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------
def test_params_read_back_exactly(tmp_path):
    path = tmp_path / "typical.params"
    params.write(path, plan(), "a comment\nover two lines")
    assert params.read(path) == params.check(plan())
    assert path.read_text().startswith("# a comment\n# over two lines\n")


def test_params_refuse_a_missing_or_unknown_entry(tmp_path):
    values = plan()
    del values["c1"]
    with pytest.raises(ParameterError, match="missing c1"):
        params.write(tmp_path / "p", values)
    with pytest.raises(ParameterError, match="unknown"):
        params.write(tmp_path / "p", plan(kvco=2e9))

    path = tmp_path / "cut.params"
    params.write(path, plan())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("band_freq  17")) + "\n")
    with pytest.raises(ParameterError, match="lacks bands 17"):
        params.read(path)
    path.write_text("\n".join(line for line in lines if not line.startswith("div_delay")) + "\n")
    with pytest.raises(ParameterError, match="missing div_delay"):
        params.read(path)
    with pytest.raises(ParameterError, match="no parameter file"):
        params.read(tmp_path / "absent.params")


@pytest.mark.parametrize("old, new, message", [
    ("vdd           0.7", "vdd           0.7x", "not a number"),
    ("vdd           0.7", "vdd           nan", "not finite"),
    ("vdd           0.7", "vdd           0.7 0.8", "needs one value"),
    ("vctrl_points  0.0 0.05", "vctrl_points  0.05 0.0", "ascend"),
    ("band_freq  31", "band_freq  32", "band number"),
    ("band_freq  31", "band_freq  30", "given twice"),
    ("pfd_reset", "pfd_delay", "unknown entry"),
    ("corner        typical", "corner        typical\ncorner        slow", "given twice"),
])
def test_params_refuse_garbled_lines(tmp_path, old, new, message):
    path = tmp_path / "garbled.params"
    params.write(path, plan())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ParameterError, match=message):
        params.read(path)


def test_params_refuse_wrong_lengths_and_signs(tmp_path):
    with pytest.raises(ParameterError, match="31 values, not 32"):
        params.write(tmp_path / "p", plan(pump_up=[1e-6] * 31))
    with pytest.raises(ParameterError, match="negative current"):
        params.write(tmp_path / "p", plan(pump_dn=[-1e-6] * 32))
    with pytest.raises(ParameterError, match="trip points"):
        params.write(tmp_path / "p", plan(vl=0.5))
    short = plan()
    short["band_freq"] = short["band_freq"][:31]
    with pytest.raises(ParameterError, match="32 lists"):
        params.write(tmp_path / "p", short)


# ---------------------------------------------------------------------------
# Trace reader
# ---------------------------------------------------------------------------
HEADER = " ".join(harness.TRACE_COLUMNS)
ROW = "5 2.2e-08 12 24 16 2 0 0 0 0 nan 0.35 0.35 0 0 0 0 480 25.0"


def test_trace_reader(tmp_path):
    path = tmp_path / "good.trace"
    path.write_text(f"{HEADER}\n{ROW}\n")
    trace = harness.read_trace(path)
    assert trace["band"] == [16] and trace["vctrl_v"] == [0.35] and math.isnan(trace["phase_error_s"][0])


@pytest.mark.parametrize("text, message", [
    (f"{ROW}\n", "header"),
    (f"{HEADER}\n", "no rows"),
    (f"{HEADER}\n5 2.2e-08 12 24 16 2 0 0 0 0 nan 0.35 0.35 0 0 0 0 480\n", "18 columns"),
    (f"{HEADER}\n5 2.2e-08 12 24 sixteen 2 0 0 0 0 nan 0.35 0.35 0 0 0 0 480 25.0\n", "band is not a number"),
    (f"{HEADER}\n5 2.2e-08 12 24 16 2 0 0 0 0 nan inf 0.35 0 0 0 0 480 25.0\n", "not finite"),
])
def test_trace_reader_refuses_garbled(tmp_path, text, message):
    path = tmp_path / "bad.trace"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        harness.read_trace(path)


# ---------------------------------------------------------------------------
# Model known answers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def binary(model_binary):
    return model_binary


def simulate(binary, folder, values, commands):
    params_path = folder / "case.params"
    params.write(params_path, values)
    commands_path = folder / "case.commands"
    commands_path.write_text("\n".join(commands) + "\n")
    trace_path = folder / "case.trace"
    log = harness.run(binary, params_path, commands_path, trace_path, folder)
    return harness.read_trace(trace_path), log


def mean(trace, row, values):
    c1, c2 = values["c1"], values["c2"]
    return (c1 * trace["vc1_v"][row] + c2 * trace["vctrl_v"][row]) / (c1 + c2)


@pytest.mark.parametrize("error", [100e-12, -100e-12])
def test_first_pulse_charge(binary, tmp_path, error):
    up, dn, overlap = 40e-6, 30e-6, 40e-12
    values = plan(pfd_reset=overlap)
    values["pump_up"] = [up] * 32
    values["pump_dn"] = [dn] * 32
    trace, _ = simulate(binary, tmp_path, values, ["reset", f"release_error {error:g}", ctrl(12), "run 12"])

    released = trace["state"].index(2)
    assert trace["phase_error_s"][released + 1] == pytest.approx(error, abs=0.5e-12)
    if error > 0:
        charge = up * (error + overlap) - dn * overlap
    else:
        charge = up * overlap - dn * (-error + overlap)
    step = mean(trace, released + 2, values) - mean(trace, released, values)
    assert step == pytest.approx(charge / (values["c1"] + values["c2"]), rel=0.02, abs=2e-6)


@pytest.mark.parametrize("setting, vctrl, f_expected", [
    (8, 0.32, 4.9e9 + 0.4 * 0.4e9),     # inside the table
    (11, 0.40, 5.3e9 + 1.0 * 0.4e9),    # extrapolated from the last segment
])
def test_open_loop_frequency(binary, tmp_path, setting, vctrl, f_expected):
    values = plan(vctrl_points=[0.20, 0.25, 0.30, 0.35], pump_up=[0.0] * 32, pump_dn=[0.0] * 32)
    values["band_freq"] = [[4.0e9, 4.6e9, 4.9e9, 5.3e9] for _ in range(32)]
    trace, _ = simulate(binary, tmp_path, values,
                        ["reset", f"state {vctrl} {vctrl}", f"write 0x{0x10 + 4 * setting:02x} 0x00000110",
                         "release_error 0", ctrl(setting, warm=True), "run 10"])

    write = trace["written"].index(1)
    assert trace["state"][write] == 3
    # the divider stays held one cycle after a write that finds it held
    assert math.isnan(trace["phase_error_s"][write + 1])
    errors = trace["phase_error_s"][write + 2:write + 8]
    slope = (12 + setting) / f_expected - T_REF
    assert errors[0] == pytest.approx(0.0, abs=0.5e-12)
    for cycle, value in enumerate(errors):
        assert value == pytest.approx(cycle * slope, abs=0.05e-12)


def test_first_edge_after_release(binary, tmp_path):
    values = plan(pump_up=[0.0] * 32, pump_dn=[0.0] * 32, div_delay=30e-12)
    f_ring = 24 * 250e6
    values["band_freq"] = [[f_ring] * len(values["vctrl_points"]) for _ in range(32)]
    trace, _ = simulate(binary, tmp_path, values, ["reset", ctrl(12), "run 12"])

    released = trace["state"].index(2)
    first = trace["phase_error_s"][released + 1]
    assert 30e-12 - 1 / f_ring < first <= 30e-12 + 1e-15
    for value in trace["phase_error_s"][released + 2:released + 8]:
        assert value == pytest.approx(first, abs=0.01e-12)


def open_loop_plan():
    """No pump current and every band at 6 GHz: the phase moves only by the commands."""
    values = plan(pump_up=[0.0] * 32, pump_dn=[0.0] * 32)
    values["band_freq"] = [[24 * 250e6] * len(values["vctrl_points"]) for _ in range(32)]
    return values


@pytest.mark.parametrize("step", [50e-12, -80e-12])
def test_reference_step(binary, tmp_path, step):
    values = open_loop_plan()
    trace, log = simulate(binary, tmp_path, values, ["reset", ctrl(12), "run 12", f"ref_step {step:g}", "run 4"])

    (line,) = [line for line in log.splitlines() if line.startswith("ref step")]
    moved = trace["cycle"].index(int(line.split()[-1]))
    before = trace["phase_error_s"][moved - 1]
    assert trace["phase_error_s"][moved - 2] == pytest.approx(before, abs=0.01e-12)
    for value in trace["phase_error_s"][moved:moved + 4]:
        assert value == pytest.approx(before - step, abs=0.01e-12)
    assert trace["time_s"][moved] - trace["time_s"][moved - 1] == pytest.approx(T_REF + step, abs=1e-15)


@pytest.mark.parametrize("offset", [2e-3, -1e-3])
def test_ring_offset_moves_the_phase_by_its_share_of_each_period(binary, tmp_path, offset):
    # Open loop (no pump current): a ring faster by the offset brings each fb
    # edge earlier by offset/(1 + offset) of a reference period a cycle.
    values = open_loop_plan()
    trace, log = simulate(binary, tmp_path, values, ["reset", ctrl(12), "run 12", f"ring_offset {offset:g}", "run 5"])

    (line,) = [line for line in log.splitlines() if line.startswith("ring offset")]
    start = trace["cycle"].index(int(line.split()[-1]))
    errors = trace["phase_error_s"][start:start + 5]
    per_cycle = -T_REF * offset / (1 + offset)
    for before, after in zip(errors[1:], errors[2:]):
        assert after - before == pytest.approx(per_cycle, abs=0.02e-12)


def test_filter_relaxes_to_the_charge_mean(binary, tmp_path):
    values = plan()
    trace, _ = simulate(binary, tmp_path, values, ["reset", "state 0.30 0.40", "run 30"])

    first = next(row for row, value in enumerate(trace["vc1_v"]) if value != values["vmid"])
    c1, c2, r = values["c1"], values["c2"], values["r"]
    tau = r * c1 * c2 / (c1 + c2)
    diffs = [trace["vctrl_v"][row] - trace["vc1_v"][row] for row in range(first, first + 4)]
    for earlier, later in zip(diffs, diffs[1:]):
        assert later / earlier == pytest.approx(math.exp(-T_REF / tau), abs=2e-3)
    settled = (c1 * 0.30 + c2 * 0.40) / (c1 + c2)
    assert trace["vc1_v"][-1] == pytest.approx(settled, abs=2e-6)
    assert trace["vctrl_v"][-1] == pytest.approx(settled, abs=2e-6)


def test_comparator_levels(binary, tmp_path):
    trace, _ = simulate(binary, tmp_path, plan(),
                        ["reset", "state 0.46 0.46", "run 2", "state 0.24 0.24", "run 2", "state 0.35 0.35", "run 2"])
    for vc1, above, below in [(0.46, 1, 0), (0.24, 0, 1), (0.35, 0, 0)]:
        row = trace["vc1_v"].index(vc1) + 1
        assert (trace["above"][row], trace["below"][row]) == (above, below)


def test_comparator_latches_on_the_falling_edge(binary, tmp_path):
    values = plan()
    start = values["vh"] - 0.0045
    trace, _ = simulate(binary, tmp_path, values, ["reset", f"state {start} {start}", "drift 10e-6", "run 6"])

    row = trace["above"].index(1)
    halfway = [(trace["vc1_v"][k - 1] + trace["vc1_v"][k]) / 2 for k in (row - 1, row)]
    assert halfway[0] < values["vh"] < halfway[1]
    # The crossing comes after a falling edge, so a comparator read on the
    # rising edge would have reported it one row earlier.
    assert trace["vc1_v"][row - 1] > values["vh"]


def test_trace_rows_writes_and_reads(binary, tmp_path):
    trace, log = simulate(binary, tmp_path, plan(), ["reset", ctrl(5), "run 20", "read 0x00", "read 0x64"])
    assert trace["cycle"] == list(range(len(trace["cycle"])))
    assert trace["written"].count(1) == 1
    write = trace["written"].index(1)
    assert trace["n"][write] == 17 and trace["preset"][write] == 1 and trace["n"][write - 1] == 12
    assert harness.reads(log) == [(0x00, 0x501), (0x64, 17)]


@pytest.mark.parametrize("commands, message", [
    (["reset", "state 0.90 0.90", "run 2"], "outside the rails"),
    (["reset", "jump 3"], "cannot read the command"),
    (["reset", "write 0x00 12"], "cannot read the command"),
    (["reset", "run -4"], "cannot read the command"),
    (["reset", "ref_step 1.1e-9"], "cannot read the command"),
    (["reset", "ring_offset 0.2"], "cannot read the command"),
    (["reset", "ring_offset fast"], "cannot read the command"),
])
def test_model_run_fails_loudly(binary, tmp_path, commands, message):
    with pytest.raises(ModelError, match=message):
        simulate(binary, tmp_path, plan(), commands)


def test_harness_refuses_missing_inputs(binary, tmp_path):
    params.write(tmp_path / "good.params", plan())
    (tmp_path / "good.commands").write_text("reset\n")
    with pytest.raises(ModelError, match="no command file"):
        harness.run(binary, tmp_path / "good.params", tmp_path / "absent.commands", tmp_path / "t", tmp_path)
    with pytest.raises(ParameterError):
        harness.run(binary, tmp_path / "absent.params", tmp_path / "good.commands", tmp_path / "t", tmp_path)
    with pytest.raises(ModelError, match="no model binary"):
        harness.run(tmp_path / "absent", tmp_path / "good.params", tmp_path / "good.commands", tmp_path / "t", tmp_path)


# ---------------------------------------------------------------------------
# Trim and temperature
# ---------------------------------------------------------------------------
def slope_after_warm_write(binary, folder, values, entry, extra=()):
    """Phase error change a cycle, open loop, after a warm write at setting 12."""
    trace, log = simulate(binary, folder, values,
                          ["reset", "state 0.35 0.35", *extra, f"write 0x40 0x{entry:08x}", "release_error 0",
                           f"write 0x00 0x{(12 << 8) | 0x7:08x}", "run 12"])
    write = trace["written"].index(1)
    errors = trace["phase_error_s"][write + 4:write + 9]
    return [later - earlier for earlier, later in zip(errors, errors[1:])], trace, write


def flat_bands(low=5.8e9, step=0.2e9):
    values = plan(pump_up=[0.0] * 32, pump_dn=[0.0] * 32)
    values["band_freq"] = [[low + step * (band - 20)] * len(values["vctrl_points"]) for band in range(32)]
    return values


@pytest.mark.parametrize("trim, f_expected", [
    (480 + 96, 6.0e9),        # one band unit up: the curve of band 21
    (480 + 48, 5.9e9),        # half way to band 21
    (480 - 24, 5.75e9),       # a quarter down towards band 19
])
def test_trim_adds_band_units(binary, tmp_path, trim, f_expected):
    slopes, trace, write = slope_after_warm_write(binary, tmp_path, flat_bands(), (trim << 12) | 0x100 | 20)
    assert trace["trim"][write] == trim and trace["band"][write] == 20
    for slope in slopes:
        assert slope == pytest.approx(24 / f_expected - T_REF, abs=0.05e-12)


def far_plan(scale=1.1, bands=range(32)):
    values = flat_bands()
    values["far_temp"] = 125.0
    values["far_freq"] = {band: [f * scale for f in values["band_freq"][band]] for band in bands}
    return values


@pytest.mark.parametrize("celsius, share", [(75.0, 0.5), (125.0, 1.0), (25.0, 0.0)])
def test_temperature_interpolates_the_tables(binary, tmp_path, celsius, share):
    slopes, trace, write = slope_after_warm_write(binary, tmp_path, far_plan(), 0x100 | (480 << 12) | 20,
                                                  [f"temperature {celsius}"])
    assert trace["temp_c"][write] == celsius
    for slope in slopes:
        assert slope == pytest.approx(24 / (5.8e9 * (1 + 0.1 * share)) - T_REF, abs=0.05e-12)


def test_ramp_moves_the_temperature_at_its_rate(binary, tmp_path):
    trace, log = simulate(binary, tmp_path, far_plan(), ["reset", "ramp 1.65 125", "run 100"])
    temps = trace["temp_c"]
    moving = [row for row in range(1, len(temps)) if temps[row] != temps[row - 1]]
    rise = temps[moving[-1]] - temps[moving[0]]
    assert rise / ((moving[-1] - moving[0]) * T_REF * 1e6) == pytest.approx(1.65, rel=1e-3)
    assert "temperature ramp 25.00 to 125.00 C at 1.6500 K/us" in log


@pytest.mark.parametrize("values, commands, message", [
    (far_plan(bands=range(21)), ["temperature 60"], "band 21 is not in the far-end table"),
    (far_plan(), ["temperature 130"], "outside -40 to 125 C"),
    (far_plan(), ["temperature -10"], "outside the tables' 25.0 to 125.0 C"),
    (flat_bands(), ["temperature 60"], "no far-end table"),
])
def test_temperature_refuses_what_the_tables_do_not_cover(binary, tmp_path, values, commands, message):
    with pytest.raises(ModelError, match=message):
        slope_after_warm_write(binary, tmp_path, values, 0x100 | (576 << 12) | 20, commands)


def test_hold_lock_fails_on_a_drop(binary, tmp_path):
    with pytest.raises(ModelError, match="lock dropped at cycle"):
        simulate(binary, tmp_path, plan(), ["reset", "write 0x00 0x00000c01", "until_settled 3750", "hold_lock",
                                             "fb_skip 1", "run 80"])


def test_params_refuse_a_far_table_apart_from_its_temperature(tmp_path):
    values = far_plan()
    del values["far_temp"]
    with pytest.raises(ParameterError, match="come together"):
        params.write(tmp_path / "p", values)
    with pytest.raises(ParameterError, match="outside -40 to 125 C"):
        params.write(tmp_path / "p", plan(temp=130.0))
    values = far_plan(bands=[3, 7])
    params.write(tmp_path / "far.params", values)
    assert params.read(tmp_path / "far.params") == params.check(values)


# ---------------------------------------------------------------------------
# Build environment
# ---------------------------------------------------------------------------
def test_build_shares_objects_through_ccache(monkeypatch):
    monkeypatch.setattr(harness.shutil, "which", lambda name: "/usr/bin/ccache" if name == "ccache" else None)
    environment = harness.build_environment()
    assert environment["OBJCACHE"] == "ccache"
    assert environment["CCACHE_DIR"] == str(harness.ROOT / "build" / "ccache")


def test_build_without_ccache_compiles_plainly(monkeypatch):
    monkeypatch.setattr(harness.shutil, "which", lambda name: None)
    monkeypatch.delenv("OBJCACHE", raising=False)
    assert "OBJCACHE" not in harness.build_environment()
