# ---------------------------------------------------------------------------
# test_flow.py  known answers for the flow bench figures
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow as bench                                 # noqa: E402
from measure import MeasureError                                  # noqa: E402
from measure.flow import corner_slacks, derate_pct, route_violations  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
def test_derate_of_final_sdc():
    assert derate_pct(case("flow_final.sdc")) == pytest.approx(5.0, abs=1e-9)


def test_derate_takes_least_early_side():
    assert derate_pct(case("flow_derate_early_low.sdc")) == pytest.approx(3.0, abs=1e-9)


def test_derate_takes_least_late_side():
    assert derate_pct(case("flow_derate_late_low.sdc")) == pytest.approx(3.0, abs=1e-9)


def test_derate_on_wrong_side_is_negative():
    assert derate_pct("set_timing_derate -early 1.05\nset_timing_derate -late 1.05\n") == pytest.approx(-5.0)
    assert derate_pct("set_timing_derate 0.95\n") == pytest.approx(-5.0)


def test_no_derate_is_zero():
    assert derate_pct(case("flow_derate_none.sdc")) == 0.0


@pytest.mark.parametrize("name", ["flow_derate_garbled.sdc", "flow_derate_no_factor.sdc"])
def test_garbled_derate_fails(name):
    with pytest.raises(MeasureError):
        derate_pct(case(name))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_slacks_in_ps_are_given_in_ns():
    slacks = corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(1.2345)
    assert slacks[("slow", "hold")] == pytest.approx(0.061)
    assert slacks[("fast", "setup")] == pytest.approx(2.3456)
    assert slacks[("fast", "hold")] == pytest.approx(0.0221)


def test_slacks_in_ns_keep_sign():
    slacks = corner_slacks(case("flow_corner_slack_ns.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(1.234)
    assert slacks[("fast", "hold")] == pytest.approx(-0.022)


@pytest.mark.parametrize("name", ["flow_corner_slack_missing.rpt", "flow_corner_slack_garbled.rpt",
                                  "flow_corner_slack_no_path.rpt", "flow_corner_slack_no_unit.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(MeasureError):
        corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(MeasureError):
        corner_slacks("")


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def test_violations_after_last_iteration():
    assert route_violations(case("flow_route.log")) == 0


def test_violations_left_are_counted():
    assert route_violations(case("flow_route_left.log")) == 3


@pytest.mark.parametrize("name", ["flow_route_unfinished.log", "flow_route_garbled.log",
                                  "flow_route_no_count.log"])
def test_bad_route_log_fails(name):
    with pytest.raises(MeasureError):
        route_violations(case(name))


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def fake_flow(tmp_path, monkeypatch, status):
    script = tmp_path / "run.sh"
    script.write_text(f"mkdir -p \"$1\"\nexit {status}\n")
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return tmp_path / "run"


def test_bench_fails_when_flow_fails(tmp_path, monkeypatch, capsys):
    assert bench.main([str(fake_flow(tmp_path, monkeypatch, 2))]) == 1
    assert "flow failed" in capsys.readouterr().out


def test_bench_fails_without_reports(tmp_path, monkeypatch, capsys):
    assert bench.main([str(fake_flow(tmp_path, monkeypatch, 0))]) == 1
    output = capsys.readouterr().out
    assert "missing flow output" in output
    assert "derate_pct =" not in output
    assert "route_violations =" not in output


# ---------------------------------------------------------------------------
# Design note
# ---------------------------------------------------------------------------
def report_folder(tmp_path, text):
    logs = bench.stage_folder(tmp_path, "logs")
    logs.mkdir(parents=True)
    (logs / "6_report.json").write_text(text)
    return tmp_path


def test_design_note_leaves_fill_out(tmp_path):
    note = bench.design_note(report_folder(tmp_path, case("flow_report.json")))
    assert note == ("design: 2325 instances without fill, 254.3 um2 in a 555.6 um2 core "
                    "(45.8 % utilisation)")


def test_design_note_without_fill_count_fails(tmp_path):
    with pytest.raises(KeyError):
        bench.design_note(report_folder(tmp_path, '{"finish__design__instance__count": 5060}'))


# ---------------------------------------------------------------------------
# Constraints ahead of the flow
# ---------------------------------------------------------------------------
def run_bench(monkeypatch, tmp_path, constraints):
    script = tmp_path / "run.sh"
    script.write_text("echo flow ran > \"$1.ran\"\nexit 3\n")
    monkeypatch.setattr(bench, "CONSTRAINTS", constraints)
    monkeypatch.setattr(bench, "RUN_SCRIPT", script)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = tmp_path / "run"
    return bench.main([str(folder)]), folder


def test_constraints_without_derate_stop_before_the_flow(monkeypatch, tmp_path, capsys):
    status, folder = run_bench(monkeypatch, tmp_path, CASES / "flow_derate_none.sdc")
    out = capsys.readouterr().out
    assert status == 0
    assert "derate_pct = 0.0000" in out
    assert "slack" not in out
    assert not (folder / "orfs.ran").exists()


def test_constraints_with_derate_run_the_flow(monkeypatch, tmp_path, capsys):
    status, folder = run_bench(monkeypatch, tmp_path, CASES / "flow_final.sdc")
    out = capsys.readouterr().out
    assert status == 1
    assert "flow failed with exit status 3" in out
    assert (folder / "orfs.ran").exists()


def test_missing_constraints_fail(monkeypatch, tmp_path, capsys):
    status, folder = run_bench(monkeypatch, tmp_path, tmp_path / "none.sdc")
    assert status == 1
    assert "constraints could not be read" in capsys.readouterr().out
    assert not (folder / "orfs.ran").exists()
