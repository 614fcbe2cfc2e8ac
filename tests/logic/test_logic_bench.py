"""Result readers of the logic bench, the cold reset test, and calibrations on hand-written tables."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
import make_replica_tables
from logic import BenchError

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
SLOW_TABLE = CASES / "logic_replica_slow.json"
HIGH_TRIM, BCAL_P = 3, 4


def junit(*cases):
    body = "".join(f'<testcase classname="tx_digital_cases" name="{name}">{inner}</testcase>'
                   for name, inner in cases)
    return f'<testsuites><testsuite name="tx_digital_cases">{body}</testsuite></testsuites>'


# cocotb results

def test_junit_counts_failures_and_errors():
    text = junit(("a", ""), ("b", '<failure message="x"/>'), ("c", ""), ("d", '<error message="y"/>'))
    assert logic.junit_results(text) == [("a", True), ("b", False), ("c", True), ("d", False)]


def test_junit_all_passed():
    assert logic.junit_results(junit(("a", ""), ("b", ""))) == [("a", True), ("b", True)]


@pytest.mark.parametrize("text", ["", "<testsuites><testsuite", junit(), junit(("", ""))])
def test_junit_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.junit_results(text)


def test_junit_skipped_case_fails():
    with pytest.raises(BenchError, match="skipped"):
        logic.junit_results(junit(("a", "<skipped/>")))


# Reset test log

RESET_LOG = "case = cold\nchecks = 12024\nreset_unknown_outputs = 3\nerrors = 1\n"


def test_reset_figures():
    assert logic.reset_figures(RESET_LOG) == {"checks": 12024, "reset_unknown_outputs": 3, "errors": 1}


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknown_outputs = 3\n", ""),
    RESET_LOG.replace("errors = 1", "errors = x"),
    RESET_LOG + "reset_unknown_outputs = 0\n",
    RESET_LOG.replace("checks = 12024", "checks = 0"),
])
def test_reset_figures_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        logic.reset_figures(text)


# Flagged time-outs

def test_flagged_counts_only_passed_cases():
    record = ('{"case": "unreachable_a", "flagged": 1}\n'
              '{"case": "unreachable_b", "flagged": 1}\n'
              '{"case": "unreachable_c", "flagged": 0}\n')
    passed = ["unreachable_a", "unreachable_c", "other"]
    assert logic.flagged_cases(record, passed) == 1
    assert logic.flagged_cases(record, passed + ["unreachable_b"]) == 2


@pytest.mark.parametrize("record", ['{"case": "unreachable_a"}\n', "unreachable_a 1\n",
                                    '{"case": "corner", "flagged": 1}\n'])
def test_flagged_garbled_record_fails(record):
    with pytest.raises(BenchError):
        logic.flagged_cases(record, ["unreachable_a", "corner"])


# The cold case must see a flop without reset that the running ck2 flushes during reset

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_cold_reset_finds_flop_without_reset(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    ser = rtl / "ser16to8.sv"
    launch = ("  always_ff @(negedge ck2_i or negedge rst_ni) begin\n"
              "    if (!rst_ni) begin\n"
              "      d_q <= '0;\n"
              "    end else begin\n"
              "      d_q <= half_d;\n"
              "    end\n"
              "  end\n")
    text = ser.read_text()
    assert launch in text
    ser.write_text(text.replace(launch, "  always_ff @(negedge ck2_i) d_q <= half_d;\n"))
    files = [str(tmp_path / name) for name in (ROOT / "rtl" / "tx_digital.f").read_text().split()]
    image = tmp_path / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), *files,
                    str(ROOT / "tests" / "tx_digital_reset_tb.sv")], check=True, capture_output=True)
    running = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    cold = subprocess.run(["vvp", "-n", str(image), "+cold"], check=True, capture_output=True, text=True)
    assert logic.reset_figures(running.stdout)["reset_unknown_outputs"] == 0
    assert logic.reset_figures(cold.stdout)["reset_unknown_outputs"] == 1
    assert "d_o is unknown" in cold.stdout


# One calibration on a table file, as other benches use it

# Right codes of the hand-written tables; a trim that locks a step off can move them by one more
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("name", ["typical", "slow", "fast"])
def test_codes_on_hand_written_tables(tmp_path, name):
    right = make_replica_tables.CORNERS[name]
    codes = logic.run_codes(tmp_path, CASES / f"logic_replica_{name}.json")
    assert codes["ready"] == 1 and codes["timed_out_steps"] == []
    for key in ("pcode", "ncode", "bcal_p", "bcal_n"):
        assert abs(codes[key] - right[key]) <= 2, f"{key} {codes[key]}, right code {right[key]}"

    # the fine trim unit serves the high trim and bcal_p, and nothing else
    fine_steps = {strobe["step"] for strobe in codes["trace"] if strobe["cmp_range"]}
    assert fine_steps == {HIGH_TRIM, BCAL_P}, f"cmp_range high in steps {sorted(fine_steps)}"


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_codes_on_garbled_table_fails(tmp_path):
    table = tmp_path / "garbled.json"
    table.write_text(SLOW_TABLE.read_text()[:500])
    with pytest.raises(BenchError):
        logic.run_codes(tmp_path / "run", table)


def offset_table(folder, offset_v):
    raw = json.loads((CASES / "logic_replica_typical.json").read_text())
    raw["comparator_offset_v"] = {level: offset_v for level in ("mid", "high", "low")}
    table = folder / "offset.json"
    table.write_text(json.dumps(raw))
    return raw, table


# Offsets of 3.5 sigma (28.94 mV rms) calibrate out on the typical table's 4.3 mV step, where
# five bits would have reached only 65 mV

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("offset_v", [0.1013, -0.1013])
def test_codes_with_offset_past_five_bits(tmp_path, offset_v):
    raw, table = offset_table(tmp_path, offset_v)
    codes = logic.run_codes(tmp_path / "run", table)
    assert codes["ready"] == 1 and codes["timed_out_steps"] == []
    trim = codes["trim_mid"]
    assert abs(trim - 32) > 16, f"mid trim {trim} is inside the reach of five bits"
    residual = offset_v - (trim - 32) * raw["comparator_trim_step_v"]["mid"]
    assert abs(residual) <= raw["comparator_trim_step_v"]["mid"], f"mid trim {trim} leaves {residual} V"


# Past the reach the trim pins at its end, never turns, and the mid trim step expires

@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("offset_v, end", [(0.2, 63), (-0.2, 0)])
def test_codes_with_offset_past_reach_expire(tmp_path, offset_v, end):
    _, table = offset_table(tmp_path, offset_v)
    codes = logic.run_codes(tmp_path / "run", table)
    assert codes["ready"] == 0 and codes["timed_out_steps"] == ["mid_trim"]
    trims = [strobe["trim"] for strobe in codes["trace"]]
    assert len(trims) == 200 and trims[-1] == end, f"trim ended on {trims[-1]} after {len(trims)} strobes"
    assert codes["trim_mid"] == 32, "an expired step moved the live trim"
