#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# params.py  parameter files of the real-number model
# ---------------------------------------------------------------------------
# One entry a line holds a name and its values, and # starts a comment.
# Each band has its own band_freq line, led by the band number. The
# SystemVerilog model reads the same file at run time, so one build serves
# every corner. far_temp and far_freq, the band table at the far end of the
# temperature range, come together or not at all, and far_freq may leave
# out the bands that no run visits.
import math
import sys
from pathlib import Path

BANDS = 32
CODES = 32

TEXT = ("corner",)
SCALARS = ("vdd", "f_ref", "r", "c1", "c2", "vmid", "vl", "vh", "pfd_reset", "div_delay",
           "dead", "trim_step", "temp")
LISTS = ("pump_up", "pump_dn", "vctrl_points")
TABLE = "band_freq"
FAR_TEMP = "far_temp"
FAR_TABLE = "far_freq"
NAMES = TEXT + SCALARS + LISTS + (TABLE,)
OPTIONAL = (FAR_TEMP, FAR_TABLE)

TEMP_RANGE = (-40.0, 125.0)

# Stand-ins until the transistor comparators at vmid +- dead and the trim's
# step per code are measured: a 24 mV dead band, and 1/96 of a band unit of
# current a trim code.
DEAD = 0.012
TRIM_STEP = 1 / 96

POSITIVE = ("vdd", "f_ref", "r", "c1", "c2", "pfd_reset")


class ParameterError(ValueError):
    """A parameter set or file that the model cannot use."""


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{what} is not finite: {value!r}")
    return value


def _numbers(values, what, length=None):
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ParameterError(f"{what} is not a list: {values!r}")
    values = [_number(value, f"{what}[{index}]") for index, value in enumerate(values)]
    if length is not None and len(values) != length:
        raise ParameterError(f"{what} holds {len(values)} values, not {length}")
    return values


def check(params):
    """Return a clean copy of params, or raise ParameterError."""
    if not isinstance(params, dict):
        raise ParameterError("parameters are not a dict")
    missing = [name for name in NAMES if name not in params]
    unknown = sorted(set(params) - set(NAMES) - set(OPTIONAL))
    if missing:
        raise ParameterError("missing " + ", ".join(missing))
    if unknown:
        raise ParameterError("unknown " + ", ".join(unknown))

    clean = {}
    corner = params["corner"]
    if not isinstance(corner, str) or not corner or any(c.isspace() or c == "#" for c in corner):
        raise ParameterError(f"corner must be one word: {corner!r}")
    clean["corner"] = corner
    for name in SCALARS:
        clean[name] = _number(params[name], name)
    for name in POSITIVE:
        if clean[name] <= 0:
            raise ParameterError(f"{name} must be above zero: {clean[name]!r}")
    if clean["div_delay"] < 0:
        raise ParameterError(f"div_delay is negative: {clean['div_delay']!r}")
    if not 0 < clean["vl"] < clean["vmid"] < clean["vh"] < clean["vdd"]:
        raise ParameterError("trip points must lie as 0 < vl < vmid < vh < vdd")
    if not (clean["dead"] > 0 and clean["vl"] < clean["vmid"] - clean["dead"]
            and clean["vmid"] + clean["dead"] < clean["vh"]):
        raise ParameterError("dead must be above zero and keep vmid +- dead inside vl to vh")
    if clean["trim_step"] <= 0:
        raise ParameterError(f"trim_step must be above zero: {clean['trim_step']!r}")
    _in_range(clean["temp"], "temp")

    for name in ("pump_up", "pump_dn"):
        clean[name] = _numbers(params[name], name, CODES)
        if min(clean[name]) < 0:
            raise ParameterError(f"{name} holds a negative current; give magnitudes")

    points = _numbers(params["vctrl_points"], "vctrl_points")
    if len(points) < 2:
        raise ParameterError("vctrl_points needs at least two voltages")
    if any(later <= earlier for earlier, later in zip(points, points[1:])):
        raise ParameterError("vctrl_points must ascend")
    clean["vctrl_points"] = points

    table = params[TABLE]
    if isinstance(table, (str, bytes)) or not hasattr(table, "__len__") or len(table) != BANDS:
        raise ParameterError(f"{TABLE} must hold {BANDS} lists")
    clean[TABLE] = [_numbers(row, f"{TABLE}[{band}]", len(points)) for band, row in enumerate(table)]
    if min(min(row) for row in clean[TABLE]) <= 0:
        raise ParameterError(f"{TABLE} holds a frequency at or below zero")

    # Far-end table
    if (FAR_TEMP in params) != (FAR_TABLE in params):
        raise ParameterError(f"{FAR_TEMP} and {FAR_TABLE} come together")
    if FAR_TEMP in params:
        clean[FAR_TEMP] = _in_range(_number(params[FAR_TEMP], FAR_TEMP), FAR_TEMP)
        if clean[FAR_TEMP] == clean["temp"]:
            raise ParameterError(f"{FAR_TEMP} equals temp")
        far = params[FAR_TABLE]
        if not isinstance(far, dict) or not far:
            raise ParameterError(f"{FAR_TABLE} must map band numbers to lists")
        clean[FAR_TABLE] = {}
        for band in sorted(far):
            if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
                raise ParameterError(f"{FAR_TABLE} has a band that is not 0 to {BANDS - 1}: {band!r}")
            clean[FAR_TABLE][band] = _numbers(far[band], f"{FAR_TABLE}[{band}]", len(points))
            if min(clean[FAR_TABLE][band]) <= 0:
                raise ParameterError(f"{FAR_TABLE}[{band}] holds a frequency at or below zero")
    return clean


def _in_range(value, what):
    low, high = TEMP_RANGE
    if not low <= value <= high:
        raise ParameterError(f"{what} {value:g} C is outside {low:g} to {high:g} C")
    return value


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------
def _line(name, values):
    return f"{name:<14}" + " ".join(repr(value) for value in values)


def write(path, params, comment=None):
    """Write a parameter file. comment lines go at the top, after #."""
    clean = check(params)
    lines = [f"# {text}".rstrip() for text in (comment or "").splitlines()]
    lines.append(f"{'corner':<14}{clean['corner']}")
    lines += [_line(name, [clean[name]]) for name in SCALARS]
    lines += [_line(name, clean[name]) for name in LISTS]
    lines += [f"{TABLE:<10}{band:>3} " + " ".join(repr(value) for value in row)
              for band, row in enumerate(clean[TABLE])]
    if FAR_TEMP in clean:
        lines.append(_line(FAR_TEMP, [clean[FAR_TEMP]]))
        lines += [f"{FAR_TABLE:<10}{band:>3} " + " ".join(repr(value) for value in row)
                  for band, row in clean[FAR_TABLE].items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _float(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ParameterError(f"{where}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{where}: not finite: {word!r}")
    return value


def read(path):
    """Read a parameter file back into a dict, or raise ParameterError."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    params, table, far = {}, {}, {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        name, values = words[0], words[1:]
        if name not in NAMES and name not in OPTIONAL:
            raise ParameterError(f"{where}: unknown entry {name!r}")
        if name in (TABLE, FAR_TABLE):
            rows = table if name == TABLE else far
            if len(values) < 2 or not values[0].isdigit() or int(values[0]) >= BANDS:
                raise ParameterError(f"{where}: {name} needs a band number from 0 to {BANDS - 1} and values")
            band = int(values[0])
            if band in rows:
                raise ParameterError(f"{where}: {name} {band} given twice")
            rows[band] = [_float(word, where) for word in values[1:]]
            continue
        if name in params:
            raise ParameterError(f"{where}: {name} given twice")
        if name in TEXT:
            if len(values) != 1:
                raise ParameterError(f"{where}: {name} needs one word")
            params[name] = values[0]
        elif name in SCALARS or name == FAR_TEMP:
            if len(values) != 1:
                raise ParameterError(f"{where}: {name} needs one value")
            params[name] = _float(values[0], where)
        else:
            if not values:
                raise ParameterError(f"{where}: {name} has no values")
            params[name] = [_float(word, where) for word in values]

    if table:
        missing = [band for band in range(BANDS) if band not in table]
        if missing:
            raise ParameterError(f"{path.name}: {TABLE} lacks bands " + ", ".join(map(str, missing)))
        params[TABLE] = [table[band] for band in range(BANDS)]
    if far:
        params[FAR_TABLE] = far
    return check(params)


# ---------------------------------------------------------------------------
# Plan values at typical
# ---------------------------------------------------------------------------
PLAN_COMMENT = """\
Plan values at typical, from the achtileclock architecture (section 2,
blocks and ports, and section 5, budgets). Bands run from 2.0 GHz (band 0)
to 7.6 GHz (band 31) at vmid with a KVCO of 2 GHz/V, and Icp is code x 1.5 uA.
div_delay is not in the plan, and 20 ps stands in for it. dead (12 mV) and
trim_step (1/96 band unit a code) stand in until they are measured.
Generated by python3 model/params.py --plan PATH. The model bench replaces
this file with values fitted at typical."""


def plan_typical():
    vdd = 0.7
    points = [round(0.05 * step, 2) for step in range(15)]
    low, high, kvco = 2.0e9, 7.6e9, 2.0e9
    band_step = (high - low) / (BANDS - 1)
    return {
        "corner":       "typical",
        "vdd":          vdd,
        "f_ref":        250e6,
        "r":            10.5e3,
        "c1":           14e-12,
        "c2":           0.7e-12,
        "vmid":         round(0.50 * vdd, 6),
        "vl":           round(0.35 * vdd, 6),
        "vh":           round(0.65 * vdd, 6),
        "pfd_reset":    40e-12,
        "div_delay":    20e-12,
        "dead":         DEAD,
        "trim_step":    TRIM_STEP,
        "temp":         25.0,
        "pump_up":      [round(1.5e-6 * code, 12) for code in range(CODES)],
        "pump_dn":      [round(1.5e-6 * code, 12) for code in range(CODES)],
        "vctrl_points": points,
        "band_freq":    [[round(low + band * band_step + kvco * (point - 0.50 * vdd)) for point in points]
                         for band in range(BANDS)],
    }


def main(arguments):
    if len(arguments) != 2 or arguments[0] != "--plan":
        print("usage: params.py --plan PATH", file=sys.stderr)
        return 2
    write(arguments[1], plan_typical(), PLAN_COMMENT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
