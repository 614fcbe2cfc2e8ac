"""Tests of the trim sweep's parsing and figures."""

import json
from pathlib import Path

import pytest

import calibration
import trim_sweep
from trim_sweep import SweepError


def sweep_log(offsets, edges=None, done=True):
    edges = edges or [0] * len(offsets)
    lines = [f"offset_{code}_mv = {value}" for code, value in enumerate(offsets)]
    lines += [f"edge_{code} = {flag}" for code, flag in enumerate(edges)]
    return "\n".join(lines + (["sweep_done"] if done else [])) + "\n"


def linear(step=3.0, zero_offset=1.5):
    return [zero_offset - (code - 32) * step for code in range(64)]


def test_linear_trim_gives_its_step_and_reach():
    result = trim_sweep.figures(trim_sweep.parse(sweep_log(linear())))
    assert result["reach_up_mv"] == pytest.approx(96.0)
    assert result["reach_down_mv"] == pytest.approx(93.0)
    assert result["step_min_mv"] == pytest.approx(3.0)
    assert result["step_max_mv"] == pytest.approx(3.0)
    assert result["monotonic"] == 1


def test_a_step_the_wrong_way_is_found():
    offsets = linear()
    offsets[40], offsets[41] = offsets[41], offsets[40]
    result = trim_sweep.figures(offsets)
    assert result["monotonic"] == 0
    assert result["step_min_mv"] == pytest.approx(-3.0)
    assert result["step_min_code"] == 40


@pytest.mark.parametrize("large, small", [(0, 62), (62, 0)])
def test_largest_step_names_its_code_at_either_end(large, small):
    offsets = linear()
    offsets[:large + 1] = [value + 2.0 for value in offsets[:large + 1]]
    offsets[:small + 1] = [value + 0.5 for value in offsets[:small + 1]]
    result = trim_sweep.figures(offsets)
    assert result["step_max_code"] == large
    assert result["step_max_mv"] == pytest.approx(5.0)
    assert result["step_min_code"] not in (large, small)


def test_growing_steps_toward_the_ends():
    offsets = [40 * ((32 - code) / 32) ** 3 + 3 * (32 - code) for code in range(64)]
    result = trim_sweep.figures(offsets)
    assert result["monotonic"] == 1
    assert result["step_max_mv"] > 2 * result["step_min_mv"]
    assert result["reach_up_mv"] == pytest.approx(136.0)


@pytest.mark.parametrize("log", [
    sweep_log(linear()[:63]),
    sweep_log(linear(), done=False),
    sweep_log(linear()) + "sweep_failed\n",
    sweep_log(linear()).replace("offset_5_mv", "offset_5_m"),
    "",
])
def test_missing_or_garbled_sweep_fails(log):
    with pytest.raises(SweepError):
        trim_sweep.parse(log)


def test_flip_at_a_window_edge_fails():
    edges = [0] * 64
    edges[33] = 1
    with pytest.raises(SweepError, match="code 33"):
        trim_sweep.parse(sweep_log(linear(), edges))


def test_deck_starts_each_code_from_the_flip_before():
    deck = trim_sweep.sweep_deck("h.spice", "n.spice", "high", 1)
    assert "alter vrange dc = 1" in deck and "alter vlevel dc = 0.82" in deck
    assert deck.count("tran 5p 1.5n") == 64
    assert "alter vtrim dc = 63" in deck and "alter vtrim dc = 64" not in deck
    assert "let lo = flip - 0.01" in deck
    assert deck.rstrip().endswith(".end")


# Curve written into a calibration table

COLD_TABLE = Path(__file__).parent / "cases" / "calibration_tables_sscold.json"


def bare_table(tmp_path):
    raw = json.loads(COLD_TABLE.read_text())
    for key in (calibration.CURVE_KEY, calibration.CURVE_RUN_KEY):
        raw.pop(key, None)
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(raw, indent=1) + "\n")
    return path, raw


def table_curves(raw, scale=1.0):
    # each level stepping the table's own step near code 32, in mV, with 7 mV more at code 0
    return {level: [scale * (1000 * -step * (code - 32) + (7.0 if code == 0 else 0.0)) for code in range(64)]
            for level, step in raw["comparator_trim_step_v"].items()}


def test_curve_part_is_in_volts_with_its_run():
    part = trim_sweep.curve_part({"mid": linear(3.0), "high": linear(4.0), "low": linear(5.0)}, "ss", 0)
    curve = part["comparator_trim_offset_v"]
    assert curve["mid"][32] == pytest.approx(0.0015)
    assert curve["high"][0] == pytest.approx(0.0015 + 0.128)
    assert curve["low"][63] == pytest.approx(0.0015 - 0.155)
    run = part["comparator_trim_offset_run"]
    assert run == {"generator": "benches/trim_sweep.py", "corner": "ss", "temp": 0,
                   "cmp_range": {"mid": 0, "high": 1, "low": 0}}


@pytest.mark.parametrize("offsets", [
    {"mid": linear(), "high": linear()},
    {"mid": linear(), "high": linear(), "low": linear()[:63]},
    {"mid": linear(), "high": linear(), "low": linear(), "top": linear()},
])
def test_curve_part_needs_every_level_whole(offsets):
    with pytest.raises(SweepError):
        trim_sweep.curve_part(offsets, "ss", 0)


def test_curve_goes_into_the_table(tmp_path):
    path, raw = bare_table(tmp_path)
    trim_sweep.add_curve(path, trim_sweep.curve_part(table_curves(raw), "ss", 0))
    written = json.loads(path.read_text())
    assert written["generator"] == "benches/calibration_tables.py"
    assert written["comparator_trim_offset_run"]["generator"] == "benches/trim_sweep.py"
    assert {key: written[key] for key in raw} == raw
    tables = calibration.load_tables(path)
    offset = raw["comparator_offset_v"]["mid"]
    step = raw["comparator_trim_step_v"]["mid"]
    assert calibration.comparator_offset_v(tables, 40, "mid") == pytest.approx(offset - 8 * step)
    assert calibration.comparator_offset_v(tables, 0, "mid") == pytest.approx(offset + 32 * step + 0.007)


def test_a_new_curve_replaces_the_old(tmp_path):
    path, raw = bare_table(tmp_path)
    trim_sweep.add_curve(path, trim_sweep.curve_part(table_curves(raw), "ss", 0))
    trim_sweep.add_curve(path, trim_sweep.curve_part(table_curves(raw, 1.05), "ss", 0))
    tables = calibration.load_tables(path)
    offset = raw["comparator_offset_v"]["low"]
    step = raw["comparator_trim_step_v"]["low"]
    assert calibration.comparator_offset_v(tables, 63, "low") == pytest.approx(offset - 1.05 * 31 * step)


@pytest.mark.parametrize("scale", [-1.0, 2.0])
def test_a_bad_curve_leaves_the_table_alone(tmp_path, scale):
    path, raw = bare_table(tmp_path)
    before = path.read_text()
    with pytest.raises(SweepError, match="tables.json: key 'comparator_trim_offset_v.mid'"):
        trim_sweep.add_curve(path, trim_sweep.curve_part(table_curves(raw, scale), "ss", 0))
    assert path.read_text() == before
    assert sorted(p.name for p in tmp_path.iterdir()) == ["tables.json"]


@pytest.mark.parametrize("change", [
    lambda raw: raw.update(generator="tests/logic/make_replica_tables.py"),
    lambda raw: raw.update(comparator_trim_zero=16),
])
def test_curve_only_into_a_table_of_the_generator(tmp_path, change):
    path, raw = bare_table(tmp_path)
    change(raw)
    path.write_text(json.dumps(raw))
    with pytest.raises(SweepError):
        trim_sweep.add_curve(path, trim_sweep.curve_part(table_curves(raw), "ss", 0))


@pytest.mark.parametrize("text", ["", '{"generator": "benches/calib', None])
def test_curve_into_a_missing_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "tables.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SweepError, match="tables.json"):
        trim_sweep.add_curve(path, trim_sweep.curve_part(
            {"mid": linear(), "high": linear(), "low": linear()}, "ss", 0))


@pytest.mark.parametrize("argv", [
    ["--corner", "ss", "--out", "x"],
    ["--corner", "ss", "--out", "x", "--level", "mid", "--table", "t.json"],
    ["--corner", "ss", "--out", "x", "--table", "t.json", "--range", "1"],
])
def test_command_takes_a_level_or_a_table(argv):
    with pytest.raises(SystemExit) as stop:
        trim_sweep.main(argv)
    assert stop.value.code == 2


def test_corner_temperature_comes_from_the_limits():
    assert trim_sweep.corner_temp("ss") == 100
    with pytest.raises(SweepError):
        trim_sweep.corner_temp("nokit")
