"""Tests of the zout bench's measurement code."""

import json
import math

import pytest

import zout
from zout import ZoutError

VDD = 0.7


def thevenin_points(open_v, resistance, far_levels=(0.34, 0.36), load=50.0):
    """Pad voltage and load current of a source with an output resistance into 50 ohm."""
    points = []
    for far in far_levels:
        current = (open_v - far) / (resistance + load)
        points.append((far + current * load, current))
    return points


def log_text(values, skip=None, extra=""):
    """Driver deck printout; values maps (pad, level) to (open-circuit volts, ohm)."""
    lines = []
    for state in zout.STATES:
        for step in (0, 1):
            for pad in zout.PADS:
                open_v, resistance = values[pad, zout.pad_state(pad, state)]
                v, i = thevenin_points(open_v, resistance)[step]
                for kind, number in (("v", v), ("i", i)):
                    name = f"{state}{step}_{kind}_{pad}"
                    if name != skip:
                        lines.append(f"{name} = {number:.12e}")
    return "\n".join(lines) + "\n" + extra


LEVELS = {
    ("txp", "high"): (0.55, 47.0),
    ("txp", "low"): (0.15, 52.5),
    ("txn", "high"): (0.55, 49.0),
    ("txn", "low"): (0.15, 54.0),
}


# Output resistance from two points

def test_known_resistor_gives_its_value():
    for resistance in (25.0, 50.0, 100.0):
        (v0, i0), (v1, i1) = thevenin_points(0.55, resistance)
        assert zout.output_resistance((v0, v1), (i0, i1)) == pytest.approx(resistance, rel=1e-9)


def test_sinking_pad_gives_its_value():
    (v0, i0), (v1, i1) = thevenin_points(0.15, 40.0)
    assert i0 < 0 and i1 < 0
    assert zout.output_resistance((v0, v1), (i0, i1)) == pytest.approx(40.0, rel=1e-9)


def test_swapped_current_sign_fails():
    (v0, i0), (v1, i1) = thevenin_points(0.55, 50.0)
    with pytest.raises(ZoutError, match="same way"):
        zout.output_resistance((v0, v1), (-i0, -i1))


def test_swapped_points_of_one_quantity_fail():
    (v0, i0), (v1, i1) = thevenin_points(0.55, 50.0)
    with pytest.raises(ZoutError):
        zout.output_resistance((v1, v0), (i0, i1))


@pytest.mark.parametrize("v_pad, i_out", [
    ((0.45, 0.45), (2e-3, 1.9e-3)),
    ((0.44, 0.45), (2e-3, 2e-3)),
    ((0.44, math.nan), (2e-3, 1.9e-3)),
    ((0.44,), (2e-3,)),
])
def test_degenerate_points_fail(v_pad, i_out):
    with pytest.raises(ZoutError):
        zout.output_resistance(v_pad, i_out)


# Driver deck printout

def test_printout_gives_each_pad_and_level():
    result = zout.impedances(zout.parse_points(log_text(LEVELS)), VDD)
    assert set(result) == set(LEVELS)
    for key, (_, resistance) in LEVELS.items():
        assert result[key] == pytest.approx(resistance, rel=1e-6)


def test_missing_point_fails():
    with pytest.raises(ZoutError, match="low1_i_txn"):
        zout.parse_points(log_text(LEVELS, skip="low1_i_txn"))


def test_garbled_point_fails():
    with pytest.raises(ZoutError, match="garbled"):
        zout.parse_points(log_text(LEVELS, extra="high0_v_txp = 4.45e-01 V\n"))
    with pytest.raises(ZoutError):
        zout.parse_points(log_text(LEVELS).replace("high1_v_txn = ", "high1_v_txn = x", 1))


def test_point_printed_twice_fails():
    text = log_text(LEVELS)
    first = text.splitlines()[0]
    with pytest.raises(ZoutError, match="twice"):
        zout.parse_points(text + first + "\n")


def test_empty_printout_fails():
    with pytest.raises(ZoutError, match="missing"):
        zout.parse_points("ngspice aborted\n")


def test_pad_on_the_wrong_side_fails():
    swapped = {("txp", "high"): LEVELS["txp", "low"], ("txp", "low"): LEVELS["txp", "high"],
               ("txn", "high"): LEVELS["txn", "high"], ("txn", "low"): LEVELS["txn", "low"]}
    with pytest.raises(ZoutError, match="txp"):
        zout.impedances(zout.parse_points(log_text(swapped)), VDD)


# Worst pick

@pytest.mark.parametrize("low, high, expected", [(48.0, 53.0, 53.0), (46.0, 53.0, 46.0)])
def test_worst_is_furthest_from_target_in_either_order(low, high, expected):
    assert zout.worst({"a": low, "b": high})[1] == expected
    assert zout.worst({"b": high, "a": low})[1] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ZoutError):
        zout.worst({})


# Deck and start values

def test_codes_are_tied_bit_zero_first():
    deck = zout.driver_deck("header.spice", "cells.spice", VDD, 1, 64, "high")
    line = next(k for k in deck.splitlines() if k.startswith("xdriver"))
    assert line.split()[5:12] == ["vdd"] + ["vss"] * 6
    following = deck.splitlines()[deck.splitlines().index(line) + 1].split()
    assert following[1:8] == ["vss"] * 6 + ["vdd"]


def test_state_sets_s_p_and_s_n():
    high = zout.driver_deck("h", "n", VDD, 80, 80, "high").splitlines()
    low = zout.driver_deck("h", "n", VDD, 80, 80, "low").splitlines()
    assert "vsp sp_source 0 0.7" in high and "vsn sn_source 0 0" in high
    assert "vsp sp_source 0 0" in low and "vsn sn_source 0 0.7" in low


@pytest.mark.parametrize("pcode, ncode, state", [(128, 80, "high"), (80, -1, "high"), (80, 80, "middle"),
                                                 (True, 80, "high")])
def test_bad_deck_arguments_fail(pcode, ncode, state):
    with pytest.raises(ZoutError):
        zout.driver_deck("h", "n", VDD, pcode, ncode, state)


def test_nodeset_keeps_driver_nets_only():
    dump = (" v-sweep  txp  v-sweep  xdriver.gate0  v-sweep  n.xdriver.xa.nup#t  v-sweep  vdd\n"
            " 0.34  4.45e-01  0.34  7.0e-01  0.34  2.5e+01  0.34  7.0e-01\n")
    lines = zout.nodeset_lines(dump).splitlines()
    assert lines == [".nodeset v(txp)=0.445", ".nodeset v(xdriver.gate0)=0.7"]


@pytest.mark.parametrize("dump", ["", " v-sweep txp\n 0.34\n", " v-sweep vdd\n 0.34 0.7\n"])
def test_bad_nodeset_dump_fails(dump):
    with pytest.raises(ZoutError):
        zout.nodeset_lines(dump)


@pytest.mark.parametrize("net, expected", [
    ("xdriver.gpp3", (3, "xdriver.gpp{}")),
    ("xdriver.xdtxp6.mid", (6, "xdriver.xdtxp{}.mid")),
    ("xdriver.xhold.force_stack0", (0, "xdriver.xhold.force_stack{}")),
    ("txp", (None, "txp")),
])
def test_driver_nets_are_told_by_their_bit(net, expected):
    assert zout.bit_net(net) == expected


def test_start_values_move_the_nets_of_changed_bits():
    # pcode 0b101 and ncode 0b001 put the pairs (1, 1), (0, 0) and (1, 0) on bits 0 to 2
    values = {"txp": 0.445, "xdriver.gpp0": 0.70, "xdriver.gpp1": 0.01, "xdriver.gpp2": 0.69,
              "xdriver.xdtxp0.mid": 0.45, "xdriver.xdtxp1.mid": 0.67, "xdriver.xdtxp2.mid": 0.46}
    start = zout.start_values([(values, (0b101, 0b001))], (0b011, 0b001))
    # bit 0 keeps its pair; bit 1 takes (1, 0) from bit 2, and bit 2 takes (0, 0) from bit 1
    assert start == {"txp": 0.445, "xdriver.gpp0": 0.70, "xdriver.gpp1": 0.69, "xdriver.gpp2": 0.01,
                     "xdriver.xdtxp0.mid": 0.45, "xdriver.xdtxp1.mid": 0.46, "xdriver.xdtxp2.mid": 0.67}
    assert zout.start_values([(values, (0b101, 0b001))], (0b101, 0b001)) == values
    assert zout.start_values([], (0b101, 0b001)) == {}


def test_start_values_take_the_nearest_bit_and_leave_out_an_unheld_pair():
    values = {f"xdriver.gpp{bit}": 0.1 * bit for bit in range(7)}
    # pcode 0b1000001: bits 0 and 6 hold (1, 0), the others (0, 0)
    for bit, donor in ((1, 0), (5, 6)):
        start = zout.start_values([(values, (0b1000001, 0))], (0b1000001 | 1 << bit, 0))
        assert start[f"xdriver.gpp{bit}"] == pytest.approx(0.1 * donor)
    # no bit held (1, 1), so a bit that moves there has no start
    start = zout.start_values([(values, (0b1000001, 0))], (0b1000001, 0b1001001))
    assert "xdriver.gpp3" not in start and start["xdriver.gpp2"] == pytest.approx(0.2)


def test_start_values_reach_back_to_an_older_seed_and_prefer_the_latest():
    older = {"txp": 0.40, "xdriver.gpp0": 0.11, "xdriver.gpp1": 0.12}
    latest = {"txp": 0.44, "xdriver.gpp0": 0.21, "xdriver.gpp1": 0.22}
    # the older seed held (1, 1) on bit 0, the latest holds (0, 0) on both bits
    solutions = [(older, (0b01, 0b01)), (latest, (0b00, 0b00))]
    start = zout.start_values(solutions, (0b11, 0b11))
    assert start == {"txp": 0.44, "xdriver.gpp0": 0.11, "xdriver.gpp1": 0.11}
    # where both held the pair on a bit, the latest one's value is taken, in either order
    assert zout.start_values(solutions, (0b00, 0b00)) == {"txp": 0.44, "xdriver.gpp0": 0.21, "xdriver.gpp1": 0.22}
    assert zout.start_values(solutions[::-1], (0b00, 0b00)) == {"txp": 0.40, "xdriver.gpp0": 0.21,
                                                                 "xdriver.gpp1": 0.12}


def test_each_seed_starts_from_the_seeds_before_at_its_own_codes(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(folder, name, deck, marker):
        decks.append(deck)
        state = name.split("_")[1]
        (folder / f"solution_{state}.txt").write_text(
            " v-sweep txp v-sweep xdriver.gpp0 v-sweep xdriver.gpp1\n 0.34 0.44 0.34 0.7 0.34 0.0\n")
        return "".join(line + "\n" for line in log_text(LEVELS).splitlines() if line.startswith(state))

    monkeypatch.setattr(zout, "run_ngspice", fake_ngspice)
    starts = {}
    first, second = tmp_path / "seed01", tmp_path / "seed02"
    for folder in (first, second):
        folder.mkdir()
    zout.measure_driver("h", "n", VDD, first, 0b01, 0, starts)
    assert not any("start_" in deck for deck in decks)
    assert starts["high"] == [({"txp": 0.44, "xdriver.gpp0": 0.7, "xdriver.gpp1": 0.0}, (0b01, 0))]
    zout.measure_driver("h", "n", VDD, second, 0b10, 0, starts)
    assert f".include {second / 'start_high.inc'}" in decks[2]
    assert len(starts["high"]) == 2 and len(starts["low"]) == 2
    # bit 0 and bit 1 swap their pairs between the two seeds
    assert (second / "start_high.inc").read_text().splitlines() == [
        ".nodeset v(txp)=0.44", ".nodeset v(xdriver.gpp0)=0", ".nodeset v(xdriver.gpp1)=0.7"]


def test_a_solution_value_that_is_no_number_fails():
    with pytest.raises(ZoutError, match="holds"):
        zout.solution_values(" v-sweep txp\n 0.34 nan7\n")


# Calibration of a seed

def test_missing_table_file_fails(tmp_path):
    with pytest.raises(ZoutError, match="logic run"):
        zout.calibrate(tmp_path, tmp_path / "no_such_tables.json")


# Netlist

SEGMENT = """.subckt sst_segment vdd vss gp gn pad
.param units=1
Rleg mid pad {rscale*54k/units }
.ends sst_segment
"""


def test_identical_copy_of_a_subcircuit_is_dropped():
    text = "* a\n" + SEGMENT + "* b\n" + SEGMENT.replace("54k/units }", "54k/units  }") + "x1 a b c d e sst_segment\n"
    result = zout.unique_subcircuits(text)
    assert result.count(".subckt sst_segment") == 1
    assert "* b" in result and "x1 a b c d e sst_segment" in result


def test_different_copies_of_a_subcircuit_fail():
    with pytest.raises(ZoutError, match="sst_segment"):
        zout.unique_subcircuits(SEGMENT + SEGMENT.replace("54k", "27k"))


def test_unterminated_subcircuit_fails():
    with pytest.raises(ZoutError, match="no .ends"):
        zout.unique_subcircuits(SEGMENT.replace(".ends sst_segment\n", ""))


# Seeded netlist and borrowed boost part

def test_driver_level_is_a_definition_without_includes():
    text = zout.driver_level()
    assert ".subckt tx_driver" in text and ".include" not in text


def test_driver_deck_takes_the_driver_from_the_seeded_netlist():
    deck = zout.driver_deck("h", "seeded.spice", VDD, 80, 80, "high")
    includes = [line for line in deck.splitlines() if line.startswith(".include")]
    assert includes == [".include h", ".include seeded.spice"]


@pytest.mark.parametrize("process", ["TT", "SS", "FF"])
def test_borrowed_comparator_figures_are_those_of_the_six_bit_trim(tmp_path, process):
    import calibration_tables

    header = tmp_path / "header.spice"
    header.write_text(f"* x\n.include /pdk/models/ngspice/7nm_{process}.pm\n.param vdd=0.7\n")
    path = zout.nominal_tables(header)
    part = calibration_tables.boost_part(path)
    assert json.loads(path.read_text())["comparator_trim_zero"] == 32
    # the high step is on the fine unit, under 8 mV, and the low one on the normal unit
    assert 0.002 < part["comparator_trim_step_v"]["high"] < 0.008
    assert 0.002 < part["comparator_trim_step_v"]["low"] < 0.008


def test_nominal_tables_follow_the_process_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include /pdk/models/ngspice/7nm_SS.pm\n.param vdd=0.665\n")
    assert zout.nominal_tables(header).name == "calibration_tables_ss.json"
    header.write_text("* nothing\n")
    with pytest.raises(ZoutError):
        zout.nominal_tables(header)
