"""Calibration tables of one corner: replica resistance, boost replica nodes, taps and comparator."""

import json
import math
from pathlib import Path

import numpy as np

LEVELS = ("mid", "high", "low")
TRIM_CODES = 64

# key: kind, and the length of a list or the number of codes
TABLE_KEYS = {
    "generator": ("string", None),
    "corner": ("string", None),
    "vdd": ("number", None),
    "rext_ohm": ("number", None),
    "pull_up_ohm": ("list", 128),
    "pull_down_ohm": ("list", 128),
    "push_node_v": ("list", 32),
    "pull_node_v": ("list", 32),
    "tap_mid_v": ("number", None),
    "tap_high_v": ("number", None),
    "tap_low_v": ("number", None),
    "comparator_offset_v": ("levels", None),
    "comparator_trim_step_v": ("levels", None),
    "comparator_trim_zero": ("code", TRIM_CODES),
}

# Optional curve of the trim, the offset at every code of each level, with a record of the run
# that measured it. The logic trims the high tap on the fine unit (cmp_range high) and the other
# levels on the normal one, so a curve swept on another unit is the wrong curve.
CURVE_KEY = "comparator_trim_offset_v"
CURVE_RUN_KEY = "comparator_trim_offset_run"
CURVE_RANGE = {"mid": 0, "high": 1, "low": 0}
# The curve's mean step over the four codes around the zero must agree with the table's step
# within this fraction. The two come from separate decks on the same circuit.
CURVE_STEP_TOLERANCE = 0.15


class TableError(ValueError):
    pass


def _number(value):
    # bool is an int to Python, but true is never a voltage
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _checked(path, key, value, kind, length):
    def fail(reason):
        raise TableError(f"{path}: key {key!r} {reason}")

    if kind == "string":
        if not isinstance(value, str) or not value:
            fail("must be a non-empty string")
        return value
    if kind == "number":
        if not _number(value):
            fail(f"must be a finite number, found {value!r}")
        return float(value)
    if kind == "code":
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < length:
            fail(f"must be an integer from 0 to {length - 1}, found {value!r}")
        return value
    if kind == "list":
        if not isinstance(value, list):
            fail(f"must be a list of {length} numbers")
        if len(value) != length:
            fail(f"holds {len(value)} values, expected {length}")
        bad = [i for i, x in enumerate(value) if not _number(x)]
        if bad:
            fail(f"has a value that is not a finite number at index {bad[0]}")
        return np.array(value, dtype=float)
    if not isinstance(value, dict):
        fail(f"must be an object with keys {', '.join(LEVELS)}")
    missing = [level for level in LEVELS if level not in value]
    if missing:
        fail(f"lacks level {missing[0]!r}")
    bad = [level for level in LEVELS if not _number(value[level])]
    if bad:
        fail(f"level {bad[0]!r} must be a finite number, found {value[bad[0]]!r}")
    return {level: float(value[level]) for level in LEVELS}


def load_tables(path):
    """Read and check the calibration tables of one corner; raises TableError naming file and key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read calibration tables: {error.strerror or error}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not valid JSON (truncated or garbled) at line {error.lineno}: "
                         f"{error.msg}") from None
    if not isinstance(raw, dict):
        raise TableError(f"{path}: calibration tables must be a JSON object")

    tables = {}
    for key, (kind, length) in TABLE_KEYS.items():
        if key not in raw:
            raise TableError(f"{path}: key {key!r} is missing")
        tables[key] = _checked(path, key, raw[key], kind, length)

    # resistances and the reference must be positive, or the divider below is meaningless
    for key in ("rext_ohm", "vdd"):
        if tables[key] <= 0:
            raise TableError(f"{path}: key {key!r} must be positive, found {tables[key]:g}")
    for key in ("pull_up_ohm", "pull_down_ohm"):
        if np.any(tables[key] <= 0):
            index = int(np.flatnonzero(tables[key] <= 0)[0])
            raise TableError(f"{path}: key {key!r} has a resistance that is not positive at code {index}")
    curve = _curve(path, raw, tables)
    if curve is not None:
        tables[CURVE_KEY] = curve
    tables["path"] = str(path)
    return tables


def _curve(path, raw, tables):
    """The table's trim curve by level as arrays in V, or None when the table has none."""
    if CURVE_KEY not in raw and CURVE_RUN_KEY not in raw:
        return None

    def fail(key, reason):
        raise TableError(f"{path}: key {key!r} {reason}")

    for key in (CURVE_KEY, CURVE_RUN_KEY):
        if key not in raw:
            other = CURVE_RUN_KEY if key == CURVE_KEY else CURVE_KEY
            fail(key, f"is missing, though {other!r} is there")
    run = raw[CURVE_RUN_KEY]
    if not isinstance(run, dict) or not isinstance(run.get("generator"), str) or not run["generator"]:
        fail(CURVE_RUN_KEY, "must be an object naming its generator")
    if run.get("cmp_range") != CURVE_RANGE:
        fail(CURVE_RUN_KEY, f"must give cmp_range {CURVE_RANGE}, found {run.get('cmp_range')!r}")

    value = raw[CURVE_KEY]
    if not isinstance(value, dict) or sorted(value) != sorted(LEVELS):
        found = sorted(value) if isinstance(value, dict) else value
        fail(CURVE_KEY, f"must be an object with exactly the levels {', '.join(LEVELS)}, found {found!r}")
    zero = tables["comparator_trim_zero"]
    near = (max(zero - 2, 0), min(zero + 2, TRIM_CODES - 1))
    curve = {}
    for level in LEVELS:
        offsets = _checked(path, f"{CURVE_KEY}.{level}", value[level], "list", TRIM_CODES)
        rising = np.flatnonzero(np.diff(offsets) >= 0)
        if rising.size:
            fail(f"{CURVE_KEY}.{level}", f"must fall with every code, but code {rising[0] + 1} "
                 f"is not below code {rising[0]}")
        step = (offsets[near[0]] - offsets[near[1]]) / (near[1] - near[0])
        table_step = tables["comparator_trim_step_v"][level]
        if abs(step - table_step) > CURVE_STEP_TOLERANCE * abs(table_step):
            fail(f"{CURVE_KEY}.{level}", f"steps {1000 * step:.3f} mV a code around the zero, "
                 f"against {1000 * table_step:.3f} mV in 'comparator_trim_step_v'")
        curve[level] = offsets
    return curve


def _code(code, count, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < count:
        raise ValueError(f"{name} must be an integer from 0 to {count - 1}, found {code!r}")
    return int(code)


# Replica nodes

def pull_up_node_v(tables, pcode):
    """Pad-replica node in the pull-up step: the replica pull-up set against rext to ground."""
    r_up = tables["pull_up_ohm"][_code(pcode, 128, "rep_pcode")]
    return tables["vdd"] * tables["rext_ohm"] / (tables["rext_ohm"] + r_up)


def pull_down_node_v(tables, pcode, ncode):
    """Pad-replica node in the pull-down step: the calibrated pull-up set against the pull-down set."""
    r_up = tables["pull_up_ohm"][_code(pcode, 128, "rep_pcode")]
    r_down = tables["pull_down_ohm"][_code(ncode, 128, "rep_ncode")]
    return tables["vdd"] * r_down / (r_up + r_down)


def push_node_v(tables, code):
    return float(tables["push_node_v"][_code(code, 32, "rep_bcal_p")])


def pull_node_v(tables, code):
    return float(tables["pull_node_v"][_code(code, 32, "rep_bcal_n")])


def tap_v(tables, level):
    if level not in LEVELS:
        raise ValueError(f"tap level must be one of {', '.join(LEVELS)}, found {level!r}")
    return tables[f"tap_{level}_v"]


# Comparator

def comparator_offset_v(tables, trim, level):
    """Input-referred offset left at a trim code, counted from the table's trim zero.

    With a trim curve the offset moves by the curve's change from the zero code, and without
    one by the table's step a code.
    """
    if level not in LEVELS:
        raise ValueError(f"comparator level must be one of {', '.join(LEVELS)}, found {level!r}")
    trim = _code(trim, TRIM_CODES, "cmp_trim")
    offset = tables["comparator_offset_v"][level]
    zero = tables["comparator_trim_zero"]
    if CURVE_KEY in tables:
        curve = tables[CURVE_KEY][level]
        return offset + float(curve[trim] - curve[zero])
    step = tables["comparator_trim_step_v"][level]
    return offset - (trim - zero) * step


def comparator(tables, v_inp, v_inn, trim, level):
    """Decision of cal_comparator: 1 when inp, with the residual offset, is above inn."""
    return int(v_inp - v_inn + comparator_offset_v(tables, trim, level) > 0)
