"""Calibration tables: reader, replica nodes and comparator rule on a hand-made table."""

import json
from pathlib import Path

import pytest

import calibration
from calibration import TableError

CASE = Path(__file__).parent / "cases" / "model_calibration_tt.json"


@pytest.fixture
def tables():
    return calibration.load_tables(CASE)


def write(tmp_path, change):
    raw = json.loads(CASE.read_text())
    change(raw)
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(raw))
    return path


def test_reads_every_key(tables):
    assert tables["corner"] == "tt"
    assert len(tables["pull_up_ohm"]) == 128
    assert tables["pull_up_ohm"][64] == pytest.approx(800.0)
    assert tables["pull_down_ohm"][64] == pytest.approx(800.0)
    assert tables["comparator_offset_v"]["high"] == -0.006
    assert tables["comparator_trim_zero"] == 32


def test_pull_up_node(tables):
    # 800 ohm against 800 ohm halves the supply; code 0 is 4000 ohm, so 0.7 * 800 / 4800
    assert calibration.pull_up_node_v(tables, 64) == pytest.approx(0.35)
    assert calibration.pull_up_node_v(tables, 0) == pytest.approx(0.7 / 6)
    assert calibration.pull_up_node_v(tables, 127) > calibration.pull_up_node_v(tables, 126)


def test_pull_down_node(tables):
    # pull-up 800 ohm (code 64) over pull-down 4000 ohm (code 4): 0.7 * 4000 / 4800
    assert calibration.pull_down_node_v(tables, 64, 64) == pytest.approx(0.35)
    assert calibration.pull_down_node_v(tables, 64, 4) == pytest.approx(0.7 * 4000 / 4800)
    assert calibration.pull_down_node_v(tables, 0, 64) == pytest.approx(0.7 * 800 / 4800)


def test_boost_nodes_and_taps(tables):
    assert calibration.push_node_v(tables, 20) == pytest.approx(0.50)
    assert calibration.pull_node_v(tables, 20) == pytest.approx(0.20)
    assert calibration.tap_v(tables, "high") == 0.5
    assert calibration.tap_v(tables, "low") == 0.2
    with pytest.raises(ValueError, match="tap level"):
        calibration.tap_v(tables, "top")


def test_comparator_rule(tables):
    # mid: offset 4 mV at the zero code 32, 4 mV a code, so trim 33 leaves zero and trim 34 -4 mV
    assert calibration.comparator_offset_v(tables, 32, "mid") == pytest.approx(0.004)
    assert calibration.comparator_offset_v(tables, 33, "mid") == pytest.approx(0.0, abs=1e-12)
    assert calibration.comparator_offset_v(tables, 34, "mid") == pytest.approx(-0.004)
    assert calibration.comparator_offset_v(tables, 0, "mid") == pytest.approx(0.004 + 32 * 0.004)
    assert calibration.comparator_offset_v(tables, 63, "mid") == pytest.approx(0.004 - 31 * 0.004)
    assert calibration.comparator(tables, 0.35, 0.35, 32, "mid") == 1
    assert calibration.comparator(tables, 0.35, 0.35, 34, "mid") == 0
    assert calibration.comparator(tables, 0.353, 0.35, 34, "mid") == 0
    assert calibration.comparator(tables, 0.355, 0.35, 34, "mid") == 1

    # high: offset -6 mV, so an input 5 mV above the tap still reads 0 at trim 32
    assert calibration.comparator(tables, 0.505, 0.5, 32, "high") == 0
    assert calibration.comparator(tables, 0.505, 0.5, 30, "high") == 1

    # swapped inputs flip the decision away from the offset
    assert calibration.comparator(tables, 0.22, 0.2, 32, "low") == 1
    assert calibration.comparator(tables, 0.2, 0.22, 32, "low") == 0


def test_trim_zero_comes_from_the_table(tmp_path):
    tables = calibration.load_tables(write(tmp_path, lambda raw: raw.update(comparator_trim_zero=16)))
    assert calibration.comparator_offset_v(tables, 16, "low") == pytest.approx(0.008)
    assert calibration.comparator_offset_v(tables, 32, "low") == pytest.approx(0.008 - 16 * 0.003)


@pytest.mark.parametrize("call", [
    lambda t: calibration.pull_up_node_v(t, 128),
    lambda t: calibration.pull_down_node_v(t, 64, -1),
    lambda t: calibration.push_node_v(t, 32),
    lambda t: calibration.pull_node_v(t, 3.0),
    lambda t: calibration.comparator(t, 0.3, 0.3, 64, "mid"),
    lambda t: calibration.comparator(t, 0.3, 0.3, -1, "mid"),
    lambda t: calibration.comparator(t, 0.3, 0.3, 32, "peak"),
])
def test_codes_out_of_range(tables, call):
    with pytest.raises(ValueError):
        call(tables)


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match="absent.json.*cannot read"):
        calibration.load_tables(tmp_path / "absent.json")


def test_truncated_file(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(CASE.read_text()[:700])
    with pytest.raises(TableError, match="cut.json.*not valid JSON"):
        calibration.load_tables(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text().replace("800.0", "8OO.0", 1))
    with pytest.raises(TableError, match="garbled.json.*not valid JSON"):
        calibration.load_tables(path)


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("tap_high_v"), "'tap_high_v' is missing"),
    (lambda raw: raw.pop("generator"), "'generator' is missing"),
    (lambda raw: raw["pull_up_ohm"].pop(), "'pull_up_ohm' holds 127 values, expected 128"),
    (lambda raw: raw.update(push_node_v=raw["push_node_v"] + [0.6]), "'push_node_v' holds 33"),
    (lambda raw: raw["pull_down_ohm"].__setitem__(5, "800"), "'pull_down_ohm'.*index 5"),
    (lambda raw: raw["pull_down_ohm"].__setitem__(7, None), "'pull_down_ohm'.*index 7"),
    (lambda raw: raw.update(vdd="0.7"), "'vdd' must be a finite number"),
    (lambda raw: raw.update(vdd=True), "'vdd' must be a finite number"),
    (lambda raw: raw.update(rext_ohm=0), "'rext_ohm' must be positive"),
    (lambda raw: raw["pull_up_ohm"].__setitem__(9, -1.0), "'pull_up_ohm'.*code 9"),
    (lambda raw: raw["comparator_offset_v"].pop("low"), "'comparator_offset_v' lacks level 'low'"),
    (lambda raw: raw.update(comparator_trim_step_v=[0.004] * 3), "'comparator_trim_step_v' must be an object"),
    (lambda raw: raw.update(corner=""), "'corner' must be a non-empty string"),
    (lambda raw: raw.pop("comparator_trim_zero"), "'comparator_trim_zero' is missing"),
    (lambda raw: raw.update(comparator_trim_zero=32.0), "'comparator_trim_zero' must be an integer from 0 to 63"),
    (lambda raw: raw.update(comparator_trim_zero=64), "'comparator_trim_zero' must be an integer"),
    (lambda raw: raw.update(comparator_trim_zero=True), "'comparator_trim_zero' must be an integer"),
    (lambda raw: raw.update(comparator_trim_zero="32"), "'comparator_trim_zero' must be an integer"),
])
def test_bad_key(tmp_path, change, message):
    path = write(tmp_path, change)
    with pytest.raises(TableError, match=f"tables.json: key {message}"):
        calibration.load_tables(path)


def test_infinite_value(tmp_path):
    path = tmp_path / "tables.json"
    path.write_text(CASE.read_text().replace('"tap_mid_v": 0.35', '"tap_mid_v": Infinity'))
    with pytest.raises(TableError, match="'tap_mid_v' must be a finite number"):
        calibration.load_tables(path)


def test_not_an_object(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(TableError, match="list.json.*JSON object"):
        calibration.load_tables(path)


# Trim curve: the offset at every code of each level, as the cell's steps grow toward the ends

STEPS = {"mid": 0.004, "high": 0.005, "low": 0.003}
RUN = {"generator": "benches/trim_sweep.py", "corner": "tt", "temp": 25,
       "cmp_range": {"mid": 0, "high": 1, "low": 0}}


def grown(step, code, scale=1.0):
    # 2 uV times the cube of the distance from 32 on top of the step, so the ends step harder
    return scale * (-step * (code - 32) - 2e-6 * (code - 32) ** 3)


def with_curve(raw, scale=1.0):
    raw["comparator_trim_offset_v"] = {level: [grown(step, code, scale) for code in range(64)]
                                       for level, step in STEPS.items()}
    raw["comparator_trim_offset_run"] = json.loads(json.dumps(RUN))


def test_table_without_curve_keeps_one_step(tables):
    assert calibration.CURVE_KEY not in tables
    assert calibration.comparator_offset_v(tables, 0, "mid") == pytest.approx(0.004 + 32 * 0.004)


def test_curve_gives_its_offsets(tmp_path):
    tables = calibration.load_tables(write(tmp_path, with_curve))
    # mid: 4 mV at the zero code, then the curve's change from code 32
    assert calibration.comparator_offset_v(tables, 32, "mid") == pytest.approx(0.004)
    assert calibration.comparator_offset_v(tables, 33, "mid") == pytest.approx(-2e-6, abs=1e-12)
    assert calibration.comparator_offset_v(tables, 0, "mid") == pytest.approx(0.004 + 0.128 + 0.065536)
    assert calibration.comparator_offset_v(tables, 63, "mid") == pytest.approx(0.004 - 0.124 - 0.059582)
    # high: -6 mV at the zero, 5 mV a code near it
    assert calibration.comparator_offset_v(tables, 30, "high") == pytest.approx(-0.006 + 0.010 + 16e-6)
    assert calibration.comparator(tables, 0.5 - 0.19, 0.5, 0, "mid") == 1
    assert calibration.comparator(tables, 0.5 - 0.20, 0.5, 0, "mid") == 0


def test_curve_reaches_past_one_step(tmp_path):
    tables = calibration.load_tables(write(tmp_path, with_curve))
    one_step = calibration.load_tables(CASE)
    for trim in (0, 63):
        curved = calibration.comparator_offset_v(tables, trim, "low")
        flat = calibration.comparator_offset_v(one_step, trim, "low")
        assert abs(curved - 0.008) > abs(flat - 0.008) + 0.05


def test_curve_follows_the_table_zero(tmp_path):
    def change(raw):
        with_curve(raw)
        raw["comparator_trim_zero"] = 33
    tables = calibration.load_tables(write(tmp_path, change))
    assert calibration.comparator_offset_v(tables, 33, "mid") == pytest.approx(0.004)
    assert calibration.comparator_offset_v(tables, 32, "mid") == pytest.approx(0.004 + 0.004 + 2e-6)


def curve_change(change):
    def apply(raw):
        with_curve(raw)
        change(raw)
    return apply


@pytest.mark.parametrize("change, message", [
    (lambda raw: raw.pop("comparator_trim_offset_run"), "'comparator_trim_offset_run' is missing"),
    (lambda raw: raw.pop("comparator_trim_offset_v"), "'comparator_trim_offset_v' is missing"),
    (lambda raw: raw["comparator_trim_offset_v"].pop("low"), "'comparator_trim_offset_v' must be an object"),
    (lambda raw: raw["comparator_trim_offset_v"].update(top=[0.0] * 64),
     "'comparator_trim_offset_v' must be an object with exactly the levels mid, high, low"),
    (lambda raw: raw.update(comparator_trim_offset_v=[0.0] * 64), "'comparator_trim_offset_v' must be an object"),
    (lambda raw: raw["comparator_trim_offset_v"]["high"].pop(), "'comparator_trim_offset_v.high' holds 63"),
    (lambda raw: raw["comparator_trim_offset_v"]["mid"].__setitem__(7, "0.1"),
     r"'comparator_trim_offset_v.mid'.*index 7"),
    (lambda raw: raw["comparator_trim_offset_v"]["low"].__setitem__(9, None),
     r"'comparator_trim_offset_v.low'.*index 9"),
    (lambda raw: raw["comparator_trim_offset_run"].pop("generator"), "'comparator_trim_offset_run' must be an object naming"),
    (lambda raw: raw["comparator_trim_offset_run"]["cmp_range"].update(high=0),
     "'comparator_trim_offset_run' must give cmp_range"),
])
def test_bad_curve(tmp_path, change, message):
    with pytest.raises(TableError, match=f"tables.json: key {message}"):
        calibration.load_tables(write(tmp_path, curve_change(change)))


def test_curve_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(TableError, match=r"'comparator_trim_offset_v.mid' must fall with every code, "
                                         r"but code 1 is not below code 0"):
        calibration.load_tables(write(tmp_path, lambda raw: with_curve(raw, -1.0)))


def test_curve_with_one_step_the_wrong_way_fails(tmp_path):
    def change(raw):
        curve = raw["comparator_trim_offset_v"]["low"]
        curve[40], curve[41] = curve[41], curve[40]
    with pytest.raises(TableError, match=r"'comparator_trim_offset_v.low'.*code 41 is not below code 40"):
        calibration.load_tables(write(tmp_path, curve_change(change)))


@pytest.mark.parametrize("scale", [2.0, 0.5, 1000.0])
def test_curve_of_another_size_than_the_step_fails(tmp_path, scale):
    with pytest.raises(TableError, match=r"'comparator_trim_offset_v.mid' steps .* mV a code around the zero"):
        calibration.load_tables(write(tmp_path, lambda raw: with_curve(raw, scale)))
