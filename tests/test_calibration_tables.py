"""Tests of the calibration table generator's own arithmetic and of the committed tables."""

import json
import re
from pathlib import Path

import pytest

import calibration
import calibration_tables as tables

CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff", "sscold")


def test_calibrated_codes_pick_the_nearest():
    pull_up = [58000 / (0.875 * max(code, 1)) for code in range(128)]
    pull_down = [0.97 * value for value in pull_up]
    pcode, ncode = tables.calibrated(pull_up, pull_down, 800)
    assert pcode == 83
    assert abs(pull_down[ncode] - pull_up[pcode]) <= min(abs(pull_down[c] - pull_up[pcode]) for c in range(128))
    assert ncode == 81


def test_calibrated_codes_follow_rext():
    pull_up = [58000 / (0.875 * max(code, 1)) for code in range(128)]
    assert tables.calibrated(pull_up, pull_up, 1600)[0] == 41
    assert tables.calibrated(pull_up, pull_up, 400)[0] == 127


def test_crossing_in_both_directions():
    rising = [0.50 + 0.01 * code for code in range(32)]
    falling = [0.20 - 0.01 * code for code in range(32)]
    assert tables.crossing(rising, 0.574, True) == 8
    assert tables.crossing(falling, 0.126, False) == 8
    assert tables.crossing(rising, 0.9, True) == -1
    assert tables.crossing(list(reversed(rising)), 0.574, True) == 0


def test_header_names_the_corner():
    header = "* ss\n.include /pdk/models/ngspice/7nm_SS.pm\n.param vdd=0.665\n"
    assert tables.corner_of(header) == ("ss", 0.665)
    with pytest.raises(tables.TablesError):
        tables.corner_of("* nokit\n.include /pdk/nokit.pm\n")


def test_printed_values_are_parsed():
    log = "up0                 =  -5.2e-06\nup1 = -1.1e-05\nnoise up2 = 3\n"
    assert tables.values(log, r"up\d+") == {"up0": -5.2e-06, "up1": -1.1e-05}


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(tables.TablesError):
        tables.standalone_header("nokit", tmp_path)


def test_standalone_header_takes_another_temperature(tmp_path):
    path, rext = tables.standalone_header("ss", tmp_path, temp=0)
    text = path.read_text()
    assert ".temp 0\n" in text and ".param vdd=0.665\n" in text
    assert tables.corner_of(text) == ("ss", 0.665)
    assert rext == 800
    locked, _ = tables.standalone_header("ss", tmp_path)
    assert ".temp 100\n" in locked.read_text()


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_tables_follow_the_interface(corner):
    data = json.loads((CASES / f"calibration_tables_{corner}.json").read_text())
    assert data["generator"] == "benches/calibration_tables.py"
    assert data["corner"] == corner
    assert len(data["pull_up_ohm"]) == 128 and len(data["pull_down_ohm"]) == 128
    assert len(data["push_node_v"]) == 32 and len(data["pull_node_v"]) == 32
    for key in ("pull_up_ohm", "pull_down_ohm"):
        values = data[key][1:]
        assert all(a > b for a, b in zip(values, values[1:])), key
    assert data["tap_low_v"] < data["tap_mid_v"] < data["tap_high_v"]
    assert abs(data["tap_mid_v"] - data["vdd"] / 2) < 0.002
    assert data["push_node_v"][0] < data["tap_high_v"] < data["push_node_v"][-1]
    assert data["pull_node_v"][0] > data["tap_low_v"] > data["pull_node_v"][-1]
    # steps of the six-bit trim at its zero, the high one on the fine unit
    assert data["comparator_trim_zero"] == 32
    for level in ("mid", "high", "low"):
        assert 0.002 < data["comparator_trim_step_v"][level] < 0.008
        assert abs(data["comparator_offset_v"][level]) < 0.02
    assert 700 < data["pull_up_ohm"][data["replica_codes"]["pcode"]] < 900



# Only the cold table carries the trim's measured curve, since only its cases reach past one step
@pytest.mark.parametrize("corner, curve", [("tt", False), ("ss", False), ("ff", False), ("sscold", True)])
def test_committed_tables_read_with_their_curve(corner, curve):
    read = calibration.load_tables(CASES / f"calibration_tables_{corner}.json")
    assert (calibration.CURVE_KEY in read) == curve
    if curve:
        data = json.loads((CASES / f"calibration_tables_{corner}.json").read_text())
        assert data["comparator_trim_offset_run"]["generator"] == "benches/trim_sweep.py"
        assert (data["comparator_trim_offset_run"]["corner"], data["comparator_trim_offset_run"]["temp"]) == ("ss", 0)

def test_codes_add_group_currents():
    # reading k holds groups 0 to k - 1, code 2^k - 1, and group g adds 2^g units
    unit = -1e-6
    currents = [unit * (2 ** k - 1) - 0.01e-6 for k in range(8)]
    ohms = tables.by_code(currents, 0.7)
    assert ohms[1] == pytest.approx(0.35 / (1e-6 + 0.01e-6))
    assert ohms[80] == pytest.approx(0.35 / (80e-6 + 0.01e-6))
    assert ohms[127] == pytest.approx(0.35 / (127e-6 + 0.01e-6))
    assert ohms[0] == pytest.approx(0.35 / 0.01e-6)
    # a group that adds a different current moves exactly the codes that enable it
    currents = [current - (0.5e-6 if k > 4 else 0) for k, current in enumerate(currents)]
    ohms = tables.by_code(currents, 0.7)
    assert ohms[16] == pytest.approx(0.35 / (16.5e-6 + 0.01e-6))
    assert ohms[15] == pytest.approx(0.35 / (15e-6 + 0.01e-6))


def test_leakage_of_the_other_sign_is_kept():
    currents = [1e-8 - 1e-6 * (2 ** k - 1) for k in range(8)]
    ohms = tables.by_code(currents, 0.7)
    assert ohms[3] == pytest.approx(0.35 / (3e-6 - 1e-8))
    assert ohms[0] == pytest.approx(0.35 / 1e-8)


def test_start_values_keep_only_nets_inside_instances():
    dump = (" vdd  vdd  vdd  xdut.dn_p  vdd  n.xdut.nn_inp#dint  vdd  inp  vdd  vdd#branch  vdd  xup.xa0.mid\n"
            " 0.7  0.7  0.7  6.9e-01  0.7  0.1  0.7  0.35  0.7  -1e-6  0.7  2.5e-01\n")
    assert tables.nodeset_lines(dump).splitlines() == [".nodeset v(xdut.dn_p)=0.69",
                                                       ".nodeset v(xup.xa0.mid)=0.25"]


@pytest.mark.parametrize("dump", ["", " vdd vdd\n 0.7\n", " vdd inp\n 0.7 0.35\n"])
def test_bad_start_dump_fails(dump):
    with pytest.raises(tables.TablesError):
        tables.nodeset_lines(dump)


def test_boost_part_is_taken_whole(tmp_path):
    data = json.loads((CASES / "calibration_tables_tt.json").read_text())
    path = tmp_path / "nominal.json"
    path.write_text(json.dumps(data))
    part = tables.boost_part(path)
    assert part["push_node_v"] == data["push_node_v"] and part["pull_node_v"] == data["pull_node_v"]
    assert set(part["comparator_offset_v"]) == {"high", "low"}
    assert part["comparator_trim_step_v"]["low"] == data["comparator_trim_step_v"]["low"]
    del data["pull_node_v"][3]
    path.write_text(json.dumps(data))
    with pytest.raises(tables.TablesError, match="pull_node_v"):
        tables.boost_part(path)


@pytest.mark.parametrize("zero", [16, None])
def test_boost_part_of_another_trim_fails(tmp_path, zero):
    data = json.loads((CASES / "calibration_tables_tt.json").read_text())
    if zero is None:
        del data["comparator_trim_zero"]
    else:
        data["comparator_trim_zero"] = zero
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    with pytest.raises(tables.TablesError, match="comparator_trim_zero"):
        tables.boost_part(path)
    path.write_text("{garbled")
    with pytest.raises(tables.TablesError):
        tables.boost_part(path)
    with pytest.raises(tables.TablesError):
        tables.boost_part(tmp_path / "missing.json")


def test_comparator_deck_bisects_only_the_levels_asked_for():
    deck = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    assert deck.count("alter vlevel dc = 0.5") == 1 and "alter vlevel dc = 0.82" not in deck
    # the zero code, and codes 30 and 34 each in its window and over the whole window again
    assert deck.count(tables.TABLE_STROBE_RUN) == 5
    assert "offset_mid_mv" in deck and "offset_high_mv" not in deck
    assert "comparator_failed" in deck
    full = tables.comparator_deck("h.spice", "n.spice")
    assert all(f"trim_step_{level}_mv" in full for level in ("mid", "high", "low"))


def test_comparator_deck_reads_the_step_around_the_zero_code():
    deck = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    codes = [int(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alter vtrim dc")]
    assert codes == [32, 30, 34]
    assert "let step = (offset_30 - offset_34) / 4" in deck
    assert 'echo "offset_mid_mv = $&offset_32"' in deck


def test_only_the_high_level_uses_the_fine_range():
    for level, bit in (("mid", 0), ("high", 1), ("low", 0)):
        deck = tables.comparator_deck("h.spice", "n.spice", levels=(level,))
        ranges = [line for line in deck.splitlines() if line.startswith("alter vrange dc")]
        assert ranges == [f"alter vrange dc = {bit}"], level
    dump = tables.comparator_deck("h.spice", "n.spice", dump="op.txt")
    assert "wrdata op.txt all" in dump and "tran" not in dump.split(".control")[1]


def test_codes_deck_reads_the_taps_and_takes_a_start():
    deck = tables.codes_deck("h.spice", "n.spice", start="start.inc")
    assert ".include start.inc" in deck
    assert all(f".meas tran tap_{tap}" in deck for tap in ("mid", "high", "low"))
    assert ".control" not in deck


@pytest.mark.parametrize("log, bad", [
    ("No. of Data Rows : 234\noffset_mid_mv = 1.6\n", False),
    ("Transient solution failed -\n", True),
    ("No. of Data Rows : 0\n", True),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint\n", True),
    ("Error: The operating point could not be simulated successfully.\n", True),
    ("tran simulation(s) aborted\n", True),
])
def test_failed_runs_are_recognised(log, bad):
    assert tables.failed(log) is bad


def test_dump_decks_hold_no_other_analysis():
    codes = tables.codes_deck("h.spice", "n.spice", dump="op.txt")
    assert "wrdata op.txt all" in codes and ".tran" not in codes and ".meas" not in codes


def test_comparator_bisection_never_lands_on_zero():
    deck = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    lo = float(deck.split("let lo = -")[1].split()[0]) * -1
    hi = float(deck.split("alter vtrim dc = 32")[1].split("let hi = ")[1].split()[0])
    steps = int(deck.split("while n < ")[1].split()[0])
    assert lo < 0 < hi and steps == 10
    points = []
    for _ in range(steps):
        mid = (lo + hi) / 2
        points.append(mid)
        lo, hi = (lo, mid) if len(points) % 2 else (mid, hi)
    assert min(abs(point) for point in points) > 1e-5
    assert lo > -0.121 and hi < 0.121


def test_start_values_replace_the_bench_start():
    bench = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    assert ".nodeset" in bench and "v(xdut.dn_p)={vdd}" in bench
    started = tables.comparator_deck("h.spice", "n.spice", levels=("mid",), start="start.inc")
    assert ".include start.inc" in started and ".nodeset" not in started


def test_failed_comparator_deck_runs_again_with_its_window_moved(tmp_path, monkeypatch):
    decks = []

    def fake_ngspice(folder, name, deck):
        decks.append((name, deck))
        if name == "comparator":
            raise tables.TablesError("ngspice failed on comparator.sp")
        return "comparator_done\n"

    monkeypatch.setattr(tables, "ngspice", fake_ngspice)
    starts = {"comparator": tmp_path / "start.inc"}
    log = tables.run_comparator(tmp_path, "h.spice", "n.spice", ("mid",), starts)
    assert log == "comparator_done\n"
    assert [name for name, _ in decks] == ["comparator", "comparator_again"]
    first, again = decks[0][1], decks[1][1]
    assert "let lo = -0.12\n" in first and "let hi = 0.1201\n" in first
    assert "let lo = -0.119987\n" in again and "let hi = 0.120113\n" in again
    assert f".include {tmp_path / 'start.inc'}" in again


def test_comparator_deck_that_fails_twice_fails(tmp_path, monkeypatch):
    def fake_ngspice(folder, name, deck):
        raise tables.TablesError(f"ngspice failed on {name}.sp")

    monkeypatch.setattr(tables, "ngspice", fake_ngspice)
    with pytest.raises(tables.TablesError, match="comparator_again"):
        tables.run_comparator(tmp_path, "h.spice", "n.spice", ("mid",), {"comparator": tmp_path / "s.inc"})


# The comparator deck's control block on a model comparator

def control_block(deck):
    body = deck.split("\n.control\n")[1].split("\n.endc")[0]
    return [line.strip() for line in body.splitlines() if line.strip()]


def parse_block(lines, index=0):
    """Statements up to the matching end or else, as (kind, text, body, other) tuples."""
    block = []
    while index < len(lines):
        line = lines[index]
        word = line.split()[0]
        if word in ("end", "else"):
            return block, index
        if word in ("while", "if"):
            body, index = parse_block(lines, index + 1)
            other = []
            if lines[index] == "else":
                other, index = parse_block(lines, index + 1)
            block.append((word, line[len(word):].strip(), body, other))
        else:
            block.append(("line", line, None, None))
        index += 1
    return block, index


class MissingVector(Exception):
    pass


class ModelComparator:
    """Runs the deck's control lines; a strobe decides 1 when diff + offset(level, trim) > 0.

    offsets maps a level fraction to a function of the trim code. fail_at names strobes (counted
    from 1) whose transient stops early, and lost_at those that leave no plot at all. As in
    ngspice, a line that reads a vector of a missing plot does nothing, and so does such an if.
    """

    def __init__(self, offsets, vdd=0.7, fail_at=(), lost_at=()):
        self.offsets, self.vdd, self.fail_at, self.lost_at = offsets, vdd, set(fail_at), set(lost_at)
        self.sources = {"vlevel": 0.5, "vrange": 0, "vtrim": 32, "vdiff": 0.0}
        self.names, self.echoes, self.strobes, self.plot = {}, [], 0, None

    def value(self, text):
        text = text.replace("$&", "")
        text = re.sub(r"length\(time\)", "len(time)", text)
        text = text.replace("v(out)", "out").replace("v(vdd)", "vdd")
        names = dict(self.names, abs=abs, len=len)
        if self.plot is not None:
            names.update(self.plot)
        try:
            return eval(text, {"__builtins__": {}}, names)
        except NameError:
            raise MissingVector(text) from None

    def strobe(self, line):
        self.strobes += 1
        end = float(re.search(r"tran \S+ (\S+)n", line).group(1)) * 1e-9
        if self.strobes in self.lost_at:
            self.plot = None
            return
        if self.strobes in self.fail_at:
            self.plot = {"time": [0.0, end / 3], "out": [0.0, 0.0], "vdd": [self.vdd, self.vdd]}
            return
        offset = self.offsets[self.sources["vlevel"]](round(self.sources["vtrim"]))
        out = self.vdd if self.sources["vdiff"] + offset > 0 else 0.0
        self.plot = {"time": [0.0, end], "out": [0.0, out], "vdd": [self.vdd, self.vdd]}

    def run(self, block):
        for kind, text, body, other in block:
            if kind == "while":
                while self.value(text):
                    self.run(body)
            elif kind == "if":
                try:
                    self.run(body if self.value(text) else other)
                except MissingVector:
                    continue
            elif text.startswith("let "):
                name, expression = text[4:].split("=", 1)
                try:
                    self.names[name.strip()] = self.value(expression)
                except MissingVector:
                    continue
            elif text.startswith("alter "):
                source, expression = re.match(r"alter (\w+) dc = (.+)", text).groups()
                self.sources[source] = self.value(expression)
            elif text.startswith("tran "):
                self.strobe(text)
            elif text == "destroy":
                self.plot = None
            elif text.startswith("echo "):
                message = text[5:].strip('"')
                self.echoes.append(re.sub(r"\$&(\w+)", lambda m: repr(float(self.names[m.group(1)])), message))
            else:
                raise AssertionError(f"no model for the control line {text!r}")

    def figures(self, deck):
        self.run(parse_block(control_block(deck))[0])
        return tables.values("\n".join(self.echoes), r"\w+")


def linear_trim(offset_mv, step_mv):
    """Offset in volts of a trim that falls by step_mv a code from offset_mv at code 32."""
    return lambda code: 1e-3 * (offset_mv - step_mv * (code - 32))


CELL_MV = 1000 * (tables.BISECTION_HI_V - tables.BISECTION_LO_V) / 2 ** tables.ZERO_STEPS
FRACTIONS = {level: tables.LEVEL_FRACTION[level] for level in tables.LEVELS}


def test_model_comparator_offsets_and_steps_are_read_back():
    known = {"mid": (12.4, 3.63), "high": (-27.0, 4.92), "low": (41.3, 6.57)}
    model = ModelComparator({FRACTIONS[level]: linear_trim(*known[level]) for level in known})
    figures = model.figures(tables.comparator_deck("h.spice", "n.spice"))
    for level, (offset, step) in known.items():
        assert figures[f"offset_{level}_mv"] == pytest.approx(offset, abs=CELL_MV / 2)
        assert figures[f"trim_step_{level}_mv"] == pytest.approx(step, abs=CELL_MV / 4)
    assert "comparator_done" in model.echoes
    assert not [line for line in model.echoes if "failed" in line or "missed" in line]
    # ten strobes at the zero code, then five in each window but seven in both at the low tap
    assert figures["comparator_strobes"] == model.strobes == 10 * 3 + 5 + 5 + 5 + 5 + 7 + 7


@pytest.mark.parametrize("offset, step", [(0.03, 3.2), (-63.1, 3.7), (66.3, 7.2), (-5.0, 0.4), (100.0, 5.0)])
def test_windows_find_the_cell_of_the_whole_bisection(offset, step):
    """Codes 30 and 34 flip in the cell that ten strobes over the whole window would find."""
    def whole(level_offset):
        lo, hi = tables.BISECTION_LO_V, tables.BISECTION_HI_V
        for _ in range(tables.ZERO_STEPS):
            mid = (lo + hi) / 2
            lo, hi = (lo, mid) if mid + level_offset > 0 else (mid, hi)
        return -500 * (lo + hi)

    trim = linear_trim(offset, step)
    model = ModelComparator({0.5: trim})
    figures = model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert figures["offset_mid_mv"] == pytest.approx(whole(trim(32)), abs=1e-9)
    assert figures["trim_step_mid_mv"] == pytest.approx((whole(trim(30)) - whole(trim(34))) / 4, abs=1e-9)


def test_a_flip_past_its_window_is_bisected_again_over_the_whole_window():
    # two steps of 9 mV pass the window of code 30, which ends 11 mV below the zero code's flip,
    # and code 34 then lands where code 30 fell
    model = ModelComparator({0.5: linear_trim(2.0, 9.0)})
    figures = model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert figures["trim_step_mid_mv"] == pytest.approx(9.0, abs=CELL_MV / 4)
    assert [line for line in model.echoes if "missed" in line] == ["window_missed_mid_30"]
    assert model.strobes == 10 + 5 + 10 + 5


def test_code_34_far_from_the_mirror_of_code_30_is_bisected_again():
    def uneven(code):
        # 3.6 mV a code below the zero code and 9 mV above it
        return 1e-3 * (4.0 + (3.6 * (32 - code) if code < 32 else -9.0 * (code - 32)))

    model = ModelComparator({0.5: uneven})
    figures = model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert figures["trim_step_mid_mv"] == pytest.approx((7.2 + 18.0) / 4, abs=CELL_MV / 4)
    assert [line for line in model.echoes if "missed" in line] == ["window_missed_mid_34"]


def test_a_trim_that_moves_the_wrong_way_is_still_read():
    model = ModelComparator({0.5: linear_trim(-8.0, -3.6)})
    figures = model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert figures["offset_mid_mv"] == pytest.approx(-8.0, abs=CELL_MV / 2)
    assert figures["trim_step_mid_mv"] == pytest.approx(-3.6, abs=CELL_MV / 4)


def test_a_short_transient_is_flagged():
    model = ModelComparator({0.5: linear_trim(5.0, 3.6)}, fail_at=(14,))
    model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert model.echoes.count("comparator_failed") == 1


def test_a_strobe_that_leaves_no_plot_is_flagged_and_not_read():
    model = ModelComparator({0.5: linear_trim(5.0, 3.6)}, lost_at=(14,))
    model.figures(tables.comparator_deck("h.spice", "n.spice", levels=("mid",)))
    assert model.echoes.count("comparator_failed") == 1


def test_the_stale_decision_check_comes_around_every_strobe():
    deck = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    lines = control_block(deck)
    sentinel = lines.index("let decision = 10")
    assert lines[sentinel + 1].startswith("tran ")
    check = lines.index("if abs(decision) > 1")
    assert lines[check + 1] == "echo comparator_failed"
    assert sentinel < lines.index(tables.TABLE_STROBE_RUN) < check


def test_tables_strobe_keeps_the_bench_circuit_but_its_clock():
    deck = tables.comparator_deck("h.spice", "n.spice", levels=("mid",))
    bench = (tables.ROOT / "benches" / "cells" / "cal_comparator_tb.sp").read_text()
    assert tables.TABLE_CLOCK in deck and "0.2n 20p 20p 1n 10n" not in deck
    # the strobe stays 1 ns wide with 20 ps edges, and the run ends after its falling edge
    assert re.search(r"pulse\(0 \{vdd\} \S+ 20p 20p 1n 10n\)", bench)
    assert "20p 20p 1n 10n" in tables.TABLE_CLOCK
    assert tables.TABLE_STROBE_END_S > 0.05e-9 + 1.04e-9
    for line in ("rinp srcp inp 13k", "cinp inp 0 0.5p", "rclk clk_src clk 1k"):
        assert line in bench and line in deck


def test_a_bench_without_one_clock_fails(monkeypatch, tmp_path):
    bench = tmp_path / "benches" / "cells"
    bench.mkdir(parents=True)
    (bench / "cal_comparator_tb.sp").write_text("title\nvdd vdd 0 {vdd}\n.control\n.endc\n.end\n")
    monkeypatch.setattr(tables, "ROOT", tmp_path)
    with pytest.raises(tables.TablesError, match="vclk"):
        tables.comparator_deck("h.spice", "n.spice")


def test_replica_decks_take_gear_and_their_step():
    codes = tables.codes_deck("h.spice", "n.spice", start="start.inc")
    assert ".option method=gear\n.tran 1p 3200p 0 50p\n" in codes
    # group g comes on 30 ps into window g + 1 and stays on
    sources = [line for line in codes.splitlines() if line.startswith("vcode")]
    assert sources[0] == "vcode0 c0 0 pwl(0 0 430p 0 435p {vdd})"
    assert sources[6] == "vcode6 c6 0 pwl(0 0 2830p 0 2835p {vdd})"
    assert ".meas tran up7 find i(vforce_up) at=3199p" in codes and ".meas tran down0 find i(vforce_down) at=399p" in codes
    assert ".option klu\n" in codes and ".option klu\n" in tables.codes_deck("h.spice", "n.spice", dump="op.txt")
    bcal = tables.bcal_deck("h.spice", "n.spice", 800, 83, 81)
    assert ".option klu method=gear\n.tran 1p 128n 0 200p\n" in bcal
