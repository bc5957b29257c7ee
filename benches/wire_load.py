#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# wire_load.py  margins at the estimated and doubled wire load
# ---------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff/achtileclock.toml"
LIMITS  = ROOT / "signoff/achtileclock.limits.toml"
DOUBLED = 3e-16
HEADER  = ["row", "where", "value", "unit", "netlist"]
BEGIN   = ".. Generated table begins."
END     = ".. Generated table ends."
MISSING = "missing"


class WireLoadError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Rows and margins
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False
    at: tuple = ()

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    def margin(self, value):
        """Signed distance to the nearer limit, positive when the row is met."""
        if value is None:
            return None
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        if not distances:
            raise WireLoadError(f"row {self.name} has no limit")
        return min(distances)

    @property
    def limit(self):
        if self.minimum is not None and self.minimum == self.maximum:
            return f"{self.minimum:g}"
        words = []
        if self.minimum is not None:
            words.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            words.append(f"at most {self.maximum:g}")
        return ", ".join(words)


def conditions(settings):
    """A row's own settings (temp, rscale and so on) in a form that compares."""
    return tuple(sorted((name, float(value)) for name, value in settings.items()))


def read_rows(limits=LIMITS, config=CONFIG):
    """Every [[spec]] row of the limits and the configuration, with its corners."""
    locked = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(config).read_text())
    every_corner = tuple(corner["name"] for corner in locked.get("corner", []))
    rows = []
    for entry in locked.get("spec", []) + own.get("spec", []):
        rows.append(Row(name=entry["name"], figure=entry["figure"],
                        minimum=entry.get("min"), maximum=entry.get("max"),
                        unit=entry.get("unit", ""),
                        corners=tuple(entry.get("corners", every_corner)),
                        stretch=entry.get("stretch", False),
                        at=conditions(entry.get("at", {}))))
    if not rows:
        raise WireLoadError(f"{limits} holds no [[spec]] row")
    return rows


def read_benches(config=CONFIG):
    """{bench name: its no_corners reason, or empty}"""
    data = tomllib.loads(Path(config).read_text())
    return {entry["name"]: entry.get("no_corners", "") for entry in data.get("bench", [])}


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def read_values(path, cwire=None):
    """{(row, corner, settings): value} from a values.csv that signoff writes.

    settings are those of the row's own besides cwire. Every line must be
    held at exactly the wire load asked for (None is the corner's own), so
    that a run at the wrong load can't pass for another.
    """
    path = Path(path)
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise WireLoadError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise WireLoadError(f"{path}:{number}: {len(fields)} fields in place of {len(HEADER)}")
        name, where, text = fields[0], fields[1], fields[2]
        try:
            value = float(text)
        except ValueError:
            raise WireLoadError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise WireLoadError(f"{path}:{number}: {name} is {text}")
        corner, changes = parse_where(where, f"{path}:{number}")
        held = changes.pop("cwire", None)
        if (held is None) != (cwire is None) or held is not None and not math.isclose(held, cwire):
            wanted = "the corner's own load" if cwire is None else f"cwire={cwire:g}"
            raise WireLoadError(f"{path}:{number}: held at {where}, in place of {wanted}")
        key = (name, corner, conditions(changes))
        if key in values:
            raise WireLoadError(f"{path}:{number}: {name} at {where} is given twice")
        values[key] = value
    return values


def parse_where(where, place):
    """('typical', {'cwire': 3e-16}) from 'typical cwire=3e-16'."""
    words = where.split()
    if not words or not re.fullmatch(r"\w+", words[0]):
        raise WireLoadError(f"{place}: {where!r} names no corner")
    changes = {}
    for word in words[1:]:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if not match:
            raise WireLoadError(f"{place}: {where!r} is not a corner with settings")
        try:
            changes[match[1]] = float(match[2])
        except ValueError:
            raise WireLoadError(f"{place}: {match[2]!r} in {where!r} is not a number") from None
    return words[0], changes


@dataclass
class Run:
    folder: Path
    values: dict | None
    status: str
    describe: str
    cpu_s: float | None


def read_run(folder, cwire):
    """The figures of one signoff sim --out folder; values is None when it left none."""
    folder = Path(folder)
    status_file = folder / "exit_status"
    status = status_file.read_text().strip() if status_file.exists() else MISSING
    table = folder / "spec/values.csv"
    values = read_values(table, cwire) if table.exists() else None
    # one log for each set of conditions that the run held
    describe, cpu_s = MISSING, None
    for log in sorted(folder.glob("spec/*/*/command.log")):
        found = re.findall(r"^cpu_s\s*=\s*(\d+(?:\.\d*)?)\s*$", log.read_text(errors="replace"), re.M)
        if found:
            cpu_s = (cpu_s or 0) + float(found[-1])
        text = log.parent / "describe.txt"
        if text.exists():
            describe = text.read_text().strip()
    return Run(folder, values, status, describe, cpu_s)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

@dataclass
class Line:
    row: Row
    corner: str
    estimated: float | None
    doubled: float | None
    note: str = ""

    @property
    def before(self):
        return self.row.margin(self.estimated)

    @property
    def after(self):
        return self.row.margin(self.doubled)

    @property
    def change(self):
        if self.before is None or self.after is None:
            return None
        return self.after - self.before

    @property
    def share(self):
        """Change as a percentage of the margin before, when that is not zero."""
        if self.change is None or not self.before:
            return None
        return 100 * self.change / abs(self.before)


def collect(rows, benches, ci_values, runs_folder):
    """A Line for each row and corner, and the runs that were read."""
    runs_folder = Path(runs_folder)
    doubled_runs, estimated_runs, lines = {}, {}, []
    for row in rows:
        for corner in row.corners:
            key = f"{row.bench}-{corner}"
            wanted = (row.name, corner, row.at)
            estimated = ci_values.get(wanted)
            if row.bench not in benches:
                lines.append(Line(row, corner, estimated, None, "no bench"))
                continue
            if benches[row.bench]:
                lines.append(Line(row, corner, estimated, None, "no corner"))
                continue
            if estimated is None:
                if key not in estimated_runs:
                    estimated_runs[key] = read_run(runs_folder / "estimated" / key, None)
                found = estimated_runs[key].values
                estimated = found.get(wanted) if found is not None else None
            if key not in doubled_runs:
                doubled_runs[key] = read_run(runs_folder / key, DOUBLED)
            found = doubled_runs[key].values
            doubled = found.get(wanted) if found is not None else None
            lines.append(Line(row, corner, estimated, doubled))
    return lines, doubled_runs, estimated_runs


def number(value, sign=False):
    if value is None:
        return MISSING
    if sign and value == 0:
        return "0"
    return f"{value:+.4g}" if sign else f"{value:.4g}"


def cells_of(line):
    name = line.row.name + (f" ({line.row.unit})" if line.row.unit else "") + " (stretch)" * line.row.stretch
    doubled, after, change = number(line.doubled), number(line.after, True), number(line.change, True)
    if line.before == 0:
        share = "n/a"
    else:
        share = MISSING if line.share is None else f"{line.share:+.1f}"
        share = "0.0" if share in ("+0.0", "-0.0") else share
    if line.note == "no corner":
        doubled, after, change, share = line.note, "n/a", "n/a", "n/a"
    elif line.note:
        doubled = line.note
    corner = " ".join([line.corner] + [f"{setting}={value:g}" for setting, value in line.row.at])
    return [name, corner, line.row.limit, number(line.estimated), doubled,
            number(line.before, True), after, change, share]


def simple_table(heads, body):
    widths = [max(len(text) for text in column) for column in zip(heads, *body)]
    rule = "  ".join("=" * width for width in widths)
    shown = [rule, "  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip(), rule]
    shown += ["  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip() for cells in body]
    return shown + [rule]


def run_tree(spec_folder):
    """Tree of a sign-off run, from the describe.txt that its benches wrote."""
    trees = sorted({path.read_text().strip() for path in Path(spec_folder).glob("*/*/describe.txt")})
    if len(trees) == 1:
        return trees[0]
    if trees:
        raise WireLoadError(f"{spec_folder} holds runs of trees {', '.join(trees)}")
    return re.sub(r"^ci-", "", Path(spec_folder).parent.name)


def render(lines, benches, estimated_runs, ci_name):
    heads = ["Row", "Corner", "Limit", "Estimated", "Doubled", "Margin before", "Margin after", "Change",
             "Change (%)"]
    own = sorted({key.partition("-")[0] for key in estimated_runs})
    sources = f"the CI run at tree {ci_name}"
    if own:
        names = own[0] if len(own) == 1 else ", ".join(own[:-1]) + " and " + own[-1]
        sources += f", and for the {names} bench{'es' * (len(own) > 1)} from runs without --at"
    intro = (f"The table below is generated by benches/wire_load.py (make wire_load). The "
             f"estimated figures come from {sources}. The doubled figures come from signoff sim "
             f"with --at cwire={DOUBLED:g}. A margin is the signed distance to the limit in the "
             f"row's unit, zero or positive when the row is met. The change is the margin "
             f"after less the margin before, also given as a percentage of the margin before.")
    text = [BEGIN, "", *textwrap.wrap(intro, 78), ""]
    text += simple_table(heads, [cells_of(line) for line in lines])
    for bench, reason in benches.items():
        if reason and any(line.row.bench == bench for line in lines):
            sentence = f"The {bench} bench is given no corners ({reason}), so no wire load reaches its rows."
            text += ["", *textwrap.wrap(sentence, 78)]
    return text + ["", END]


def replace_table(document, table):
    """The document with the text between the markers replaced."""
    lines = document.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1 or lines.index(BEGIN) > lines.index(END):
        raise WireLoadError(f"the document needs one line '{BEGIN}' and one '{END}' after it")
    return "\n".join(lines[:lines.index(BEGIN)] + table + lines[lines.index(END) + 1:]) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="margins at the estimated and doubled wire load")
    parser.add_argument("--ci", required=True, help="values.csv of the CI run at the estimated load")
    parser.add_argument("--runs", required=True, help="folder of the BENCH-CORNER runs")
    parser.add_argument("--doc", required=True, help="document whose generated table is replaced")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    try:
        ci_values = read_values(args.ci)
        ci_name = run_tree(Path(args.ci).resolve().parent)
        benches = read_benches(args.config)
        rows = read_rows(args.limits, args.config)
        lines, doubled_runs, estimated_runs = collect(rows, benches, ci_values, args.runs)
        document = Path(args.doc).read_text()
        Path(args.doc).write_text(replace_table(document, render(lines, benches, estimated_runs, ci_name)))
    except (WireLoadError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"wire_load: {error}", file=sys.stderr)
        return 1

    # runs for the hand-written text
    for title, runs in (("doubled", doubled_runs), ("estimated", estimated_runs)):
        for key, run in runs.items():
            cpu = MISSING if run.cpu_s is None else f"{run.cpu_s:.0f}"
            print(f"{title:9s} {key:15s} exit {run.status:7s} tree {run.describe:20s} cpu_s {cpu}")

    # anything missing fails, though the table is written
    missing = [line for line in lines if not line.note and (line.estimated is None or line.doubled is None)]
    missing += [line for line in lines if line.note == "no bench"]
    for line in missing:
        print(f"missing: {line.row.name} at {line.corner}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
