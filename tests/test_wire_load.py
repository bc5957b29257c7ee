# ---------------------------------------------------------------------------
# test_wire_load.py  margins of the doubled wire load table
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import wire_load                                   # noqa: E402
from benches.wire_load import Row, WireLoadError                # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table_rows(text):
    """{(row, corner): cells} of the generated simple table, cut at its rules."""
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("="))
    spans, start = [], 0
    for width in map(len, rule.split("  ")):
        spans.append((start, start + width))
        start += width + 2
    found = {}
    for line in lines[lines.index(rule) + 3:]:
        if line == rule:
            break
        cells = [line[left:right].strip() for left, right in spans]
        found[(cells[0].split()[0], cells[1])] = cells
    return found


def run_table(tmp_path, slow_values="wire_load_slow_no_high.csv"):
    runs = tmp_path / "runs"
    for key, name in (("vco-typical", "wire_load_typical.csv"), ("vco-slow", slow_values)):
        (runs / key / "spec").mkdir(parents=True)
        shutil.copy(CASES / name, runs / key / "spec/values.csv")
    document = tmp_path / "wire_load.rst"
    document.write_text(f"Before\n\n{wire_load.BEGIN}\n{wire_load.END}\n\nAfter\n")
    status = wire_load.main(["--ci", str(CASES / "wire_load_ci.csv"), "--runs", str(runs),
                             "--doc", str(document),
                             "--limits", str(CASES / "wire_load_limits.toml"),
                             "--config", str(CASES / "wire_load_config.toml")])
    return status, document.read_text()


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------

def test_margin_of_a_max_row():
    row = Row("range_low", "vco.fmin_ghz", maximum=3.0)
    assert row.margin(1.9) == pytest.approx(1.1)
    assert row.margin(3.5) == pytest.approx(-0.5)


def test_margin_of_a_min_row():
    row = Row("range_high", "vco.fmax_ghz", minimum=6.0)
    assert row.margin(7.4) == pytest.approx(1.4)
    assert row.margin(5.5) == pytest.approx(-0.5)


def test_margin_of_an_exact_row_is_the_nearer_side():
    row = Row("lock_division", "loop.division", minimum=24, maximum=24)
    assert row.margin(24) == 0
    assert row.margin(23) == -1
    assert row.margin(25) == -1


def test_missing_figure_has_no_margin():
    assert Row("range_low", "vco.fmin_ghz", maximum=3.0).margin(None) is None


# ---------------------------------------------------------------------------
# Value files
# ---------------------------------------------------------------------------

def test_doubled_values_are_read_by_corner():
    values = wire_load.read_values(CASES / "wire_load_typical.csv", 3e-16)
    assert values == {("range_low", "typical", ()): 1.7, ("range_high", "typical", ()): 6.9}


def test_run_at_the_estimated_load_is_refused_as_doubled():
    with pytest.raises(WireLoadError, match="in place of cwire=3e-16"):
        wire_load.read_values(CASES / "wire_load_ci.csv", 3e-16)


def test_doubled_run_is_refused_as_estimated():
    with pytest.raises(WireLoadError, match="corner's own load"):
        wire_load.read_values(CASES / "wire_load_typical.csv", None)


def test_garbled_value_fails():
    with pytest.raises(WireLoadError, match="not a number"):
        wire_load.read_values(CASES / "wire_load_garbled.csv", 3e-16)


# ---------------------------------------------------------------------------
# Generated table
# ---------------------------------------------------------------------------

def test_table_margins_and_changes(tmp_path):
    status, text = run_table(tmp_path)
    cells = table_rows(text)
    assert cells[("range_low", "typical")][3:] == ["1.9", "1.7", "+1.1", "+1.3", "+0.2", "+18.2"]
    assert cells[("range_high", "typical")][3:] == ["7.4", "6.9", "+1.4", "+0.9", "-0.5", "-35.7"]
    assert cells[("range_low", "slow")][3:] == ["1.8", "1.6", "+1.2", "+1.4", "+0.2", "+16.7"]
    assert text.startswith("Before\n") and text.endswith("After\n")


def test_missing_figure_is_printed_missing_and_fails(tmp_path):
    status, text = run_table(tmp_path)
    assert table_rows(text)[("range_high", "slow")][3:] == ["6.5", "missing", "+0.5", "missing", "missing", "missing"]
    assert status == 1


def test_complete_table_passes(tmp_path):
    status, text = run_table(tmp_path, slow_values="wire_load_slow.csv")
    assert table_rows(text)[("range_high", "slow")][3:] == ["6.5", "6.2", "+0.5", "+0.2", "-0.3", "-60.0"]
    assert "missing" not in text
    assert status == 0


def test_missing_run_is_printed_missing(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    document = tmp_path / "wire_load.rst"
    document.write_text(f"{wire_load.BEGIN}\n{wire_load.END}\n")
    status = wire_load.main(["--ci", str(CASES / "wire_load_ci.csv"), "--runs", str(runs),
                             "--doc", str(document),
                             "--limits", str(CASES / "wire_load_limits.toml"),
                             "--config", str(CASES / "wire_load_config.toml")])
    cells = table_rows(document.read_text())
    assert cells[("range_low", "typical")][4:] == ["missing", "+1.1", "missing", "missing", "missing"]
    assert status == 1


def test_logic_rows_say_no_corner(tmp_path):
    _, text = run_table(tmp_path)
    assert table_rows(text)[("logic_failed", "typical")][3:] == ["0", "no corner", "0", "n/a", "n/a", "n/a"]
    assert "no wire load reaches its rows" in text


def test_row_with_its_own_settings_takes_only_its_own_figures(tmp_path):
    runs = tmp_path / "runs"
    for key, name in (("vco-typical", "wire_load_typical.csv"), ("vco-slow", "wire_load_slow_crossing.csv"),
                      ("estimated/vco-slow", "wire_load_slow_crossing_estimated.csv")):
        (runs / key / "spec").mkdir(parents=True)
        shutil.copy(CASES / name, runs / key / "spec/values.csv")
    document = tmp_path / "wire_load.rst"
    document.write_text(f"{wire_load.BEGIN}\n{wire_load.END}\n")
    status = wire_load.main(["--ci", str(CASES / "wire_load_ci.csv"), "--runs", str(runs),
                             "--doc", str(document),
                             "--limits", str(CASES / "wire_load_limits.toml"),
                             "--config", str(CASES / "wire_load_config_crossing.toml")])
    cells = table_rows(document.read_text())
    assert cells[("range_high_slow_cold", "slow temp=-40")][3:] == ["6.7", "6.3", "+0.7", "+0.3", "-0.4", "-57.1"]
    assert cells[("range_high", "slow")][3:] == ["6.5", "6.2", "+0.5", "+0.2", "-0.3", "-60.0"]
    assert status == 0


def test_garbled_run_fails_and_leaves_the_document(tmp_path):
    runs = tmp_path / "runs"
    (runs / "vco-typical/spec").mkdir(parents=True)
    shutil.copy(CASES / "wire_load_garbled.csv", runs / "vco-typical/spec/values.csv")
    document = tmp_path / "wire_load.rst"
    original = f"{wire_load.BEGIN}\nold table\n{wire_load.END}\n"
    document.write_text(original)
    status = wire_load.main(["--ci", str(CASES / "wire_load_ci.csv"), "--runs", str(runs),
                             "--doc", str(document),
                             "--limits", str(CASES / "wire_load_limits.toml"),
                             "--config", str(CASES / "wire_load_config.toml")])
    assert status == 1
    assert document.read_text() == original


def test_run_tree_comes_from_the_benches_describe(tmp_path):
    for bench, corner in (("vco", "typical"), ("spur", "slow")):
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "describe.txt").write_text("9310904\n")
    assert wire_load.run_tree(tmp_path / "spec") == "9310904"


def test_run_tree_of_mixed_trees_fails(tmp_path):
    for bench, tree in (("vco", "9310904"), ("spur", "1282244")):
        folder = tmp_path / "spec" / bench / "typical"
        folder.mkdir(parents=True)
        (folder / "describe.txt").write_text(tree + "\n")
    with pytest.raises(WireLoadError):
        wire_load.run_tree(tmp_path / "spec")
