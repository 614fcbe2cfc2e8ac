"""Tests of the comparator seed table: log parsing, rms and the worst level and corner."""

import json
import math

import pytest

import calibration_tables
import comparator_seeds as seeds
from comparator_seeds import SeedsError


def deck_log(mid=-1.5, high=2.25, low=30.0, done=True):
    lines = [f"offset_mid_mv = {mid}", "trim_step_mid_mv = 3.6",
             f"offset_high_mv = {high}", "trim_step_high_mv = 4.9",
             f"offset_low_mv = {low}", "trim_step_low_mv = 6.0"]
    return "\n".join(lines + (["comparator_done"] if done else [])) + "\n"


def table_of(levels_by_seed, condition="tt"):
    return {condition: {seed: dict(levels_by_seed[index]) for index, seed in enumerate(seeds.SEEDS)}}


def plain(mid, high, low):
    return [{"mid": mid, "high": high, "low": low}] * len(seeds.SEEDS)


def test_log_gives_each_level():
    assert seeds.parse(deck_log()) == {"mid": -1.5, "high": 2.25, "low": 30.0}


@pytest.mark.parametrize("log", [
    deck_log(done=False),
    deck_log() + "comparator_failed\n",
    deck_log().replace("offset_high_mv", "offset_hi_mv"),
    deck_log(low="nan"),
    deck_log(mid="-1.5e"),
    deck_log() + "offset_low_mv = 4\n",
    deck_log() + "Error: timestep too small\n",
    "",
])
def test_partial_or_garbled_log_fails(log):
    with pytest.raises(SeedsError):
        seeds.parse(log)


def test_rms_of_known_offsets():
    # five seeds at +3 and five at -4 mV: rms sqrt((5 * 9 + 5 * 16) / 10) = 3.536 mV
    rows = [{"mid": 3.0 if index < 5 else -4.0, "high": 10.0, "low": -20.0} for index in range(10)]
    result = seeds.summary(table_of(rows))
    assert result["rms_mv"]["tt"]["mid"] == pytest.approx(math.sqrt(12.5))
    assert result["rms_mv"]["tt"]["high"] == pytest.approx(10.0)
    assert result["rms_mv"]["tt"]["low"] == pytest.approx(20.0)


def test_rms_is_about_zero_not_the_mean():
    # a common offset belongs to what the trim must reach
    result = seeds.summary(table_of(plain(5.0, -5.0, 5.0)))
    assert result["rms_mv"]["tt"] == {"mid": pytest.approx(5.0), "high": pytest.approx(5.0),
                                      "low": pytest.approx(5.0)}


@pytest.mark.parametrize("first, second, worst", [
    ("tt", "sscold", "sscold"),
    ("sscold", "tt", "sscold"),
])
def test_largest_rms_over_conditions_in_either_order(first, second, worst):
    table = {first: table_of(plain(10.0, 12.0, 11.0))["tt"],
             second: table_of(plain(10.0, 12.0, 11.0))["tt"]}
    table["sscold"]["seed04"] = {"mid": 10.0, "high": 12.0, "low": 60.0}
    result = seeds.summary(table)
    assert result["sigma_at"] == [worst, "low"]
    assert result["sigma_mv"] == pytest.approx(math.sqrt((9 * 121 + 3600) / 10))
    assert result["reach_needed_mv"] == pytest.approx(4.5 * result["sigma_mv"])


@pytest.mark.parametrize("levels, worst", [
    ((30.0, 20.0, 10.0), "mid"),
    ((10.0, 20.0, 30.0), "low"),
    ((10.0, -30.0, 20.0), "high"),
])
def test_largest_rms_over_levels_in_either_order(levels, worst):
    result = seeds.summary(table_of(plain(*levels)))
    assert result["sigma_at"] == ["tt", worst]
    assert result["sigma_mv"] == pytest.approx(30.0)


def test_missing_seed_fails():
    table = table_of(plain(1.0, 2.0, 3.0))
    del table["tt"]["seed07"]
    with pytest.raises(SeedsError, match="seed"):
        seeds.summary(table)


def test_extra_seed_fails():
    table = table_of(plain(1.0, 2.0, 3.0))
    table["tt"]["seed11"] = {"mid": 1.0, "high": 2.0, "low": 3.0}
    with pytest.raises(SeedsError):
        seeds.summary(table)


@pytest.mark.parametrize("change", [
    lambda row: row.pop("low"),
    lambda row: row.update(low="3.0"),
    lambda row: row.update(low=float("nan")),
    lambda row: row.update(low=None),
    lambda row: row.update(low=True),
    lambda row: row.update(top=1.0),
])
def test_garbled_table_fails(change):
    table = table_of(plain(1.0, 2.0, 3.0))
    change(table["tt"]["seed03"])
    with pytest.raises(SeedsError):
        seeds.summary(table)


@pytest.mark.parametrize("table", [{}, None, [], {"nokit": {}}, {"tt": []}])
def test_empty_or_unknown_table_fails(table):
    with pytest.raises(SeedsError):
        seeds.summary(table)


def test_printed_table_from_a_file(tmp_path, capsys):
    path = tmp_path / "offsets.json"
    path.write_text(json.dumps({"offsets_mv": table_of(plain(4.0, -8.0, 2.0))}))
    assert seeds.main(["--table", str(path)]) == 0
    out = capsys.readouterr().out
    assert "sigma_mv = 8.00\n" in out and "sigma_at = tt high\n" in out and "reach_needed_mv = 36.0\n" in out
    assert out.count("seed") == 10


@pytest.mark.parametrize("text", ["", "{}", '{"offsets_mv": {"tt": {}}}', "[1, 2]"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "offsets.json"
    path.write_text(text)
    assert seeds.main(["--table", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert seeds.main(["--table", str(tmp_path / "none.json")]) == 1


def test_one_seed_runs_the_tables_comparator_deck_at_every_level(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(folder, name, deck):
        decks.append((name, deck))
        if name == "comparator_op":
            (folder / "comparator_op.txt").write_text(" vdd xdut.q\n 0.7 0.01\n")
            return ""
        return deck_log(mid=-2.0, high=3.0, low=4.0)

    monkeypatch.setattr(calibration_tables, "ngspice", fake_ngspice)
    monkeypatch.setattr(calibration_tables, "standalone_netlist",
                        lambda folder, seed, sigvt: (folder / "cells.spice", seed, sigvt)[0])
    assert seeds.measure("sscold", "seed05", tmp_path) == {"mid": -2.0, "high": 3.0, "low": 4.0}
    assert [name for name, _ in decks] == ["comparator_op", "comparator"]
    deck = decks[-1][1]
    for level, fraction in calibration_tables.LEVEL_FRACTION.items():
        assert f"alter vlevel dc = {fraction}" in deck
    assert "alter vrange dc = 1" in deck
    assert ".temp 0\n" in (tmp_path / "header.spice").read_text()


def test_a_seed_whose_deck_fails_fails(tmp_path, monkeypatch):
    def fake_ngspice(folder, name, deck):
        raise calibration_tables.TablesError(f"ngspice failed on {name}.sp")

    monkeypatch.setattr(calibration_tables, "ngspice", fake_ngspice)
    monkeypatch.setattr(calibration_tables, "standalone_netlist", lambda folder, seed, sigvt: folder / "cells.spice")
    with pytest.raises(calibration_tables.TablesError):
        seeds.measure("tt", "seed01", tmp_path)
