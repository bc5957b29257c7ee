# ---------------------------------------------------------------------------
# flow.py  figures from the OpenROAD flow's reports
# ---------------------------------------------------------------------------
import re

from measure import MeasureError, to_number

CHECKS       = ("setup", "hold")
NO_PATH      = 1e29
FLOAT        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VIOLATIONS   = re.compile(r"\[INFO DRT-0199\]\s+Number of violations\s*=\s*(\S+?)\.?\s*$")
ROUTE_DONE   = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
def derate_pct(sdc_text):
    """Least derate of the set_timing_derate lines, in percent.

    A late factor counts as late - 1 and an early one as 1 - early, so a
    factor on the wrong side gives a negative figure. A line with neither
    -early nor -late sets both. 0 when the SDC holds no derate.
    """
    found = []
    for number, line in enumerate(sdc_text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        factors = [word for word in words[1:] if not word.startswith("-") and not word.startswith("[")]
        if not factors:
            raise MeasureError(f"SDC line {number} has no derate factor: {line.strip()}")
        factor = to_number(factors[0], f"SDC line {number}")
        early, late = "-early" in words, "-late" in words
        if not early and not late:
            early = late = True
        if late:
            found.append(100 * (factor - 1))
        if early:
            found.append(100 * (1 - factor))
    return min(found) if found else 0.0


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def corner_slacks(report_text, corners=("slow", "fast")):
    """{(corner, check): worst slack in ns} from the routed corner report.

    The report opens with 'time_unit_s SCALE' and a header, then holds one
    'CORNER CHECK SLACK' row for each corner and check, in the time unit.
    """
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("corner slack report is empty")
    unit = lines[0].split()
    if len(unit) != 2 or unit[0] != "time_unit_s":
        raise MeasureError(f"corner slack report has no time unit line: {lines[0]}")
    scale = to_number(unit[1], "time unit")
    if not 1e-15 <= scale <= 1e-6:
        raise MeasureError(f"time unit of {scale} s is out of range")
    if lines[1].split() != ["corner", "check", "worst_slack"]:
        raise MeasureError(f"corner slack report has no header: {lines[1]}")

    slacks = {}
    for line in lines[2:]:
        words = line.split()
        if len(words) != 3 or words[1] not in CHECKS:
            raise MeasureError(f"unparsed corner slack row: {line}")
        key = (words[0], words[1])
        if key in slacks:
            raise MeasureError(f"corner slack row repeated: {line}")
        value = to_number(words[2], f"{words[0]} {words[1]} slack")
        if abs(value) >= NO_PATH:
            raise MeasureError(f"{words[0]} {words[1]}: no constrained path")
        slacks[key] = value * scale * 1e9

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"corner slack report lacks {', '.join(missing)}")
    return slacks


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
def route_violations(log_text):
    """Violations left by detailed routing, from the last count in its log."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match:
            raise MeasureError(f"unparsed violation count: {line.strip()}")
        value = to_number(match.group(1), "violation count")
        if value < 0 or value != int(value):
            raise MeasureError(f"violation count {match.group(1)} is not a count")
        counts.append(int(value))
    if not counts:
        raise MeasureError("route log holds no violation count")
    if not ROUTE_DONE.search(log_text):
        raise MeasureError("route log does not reach the end of detailed routing")
    return counts[-1]
