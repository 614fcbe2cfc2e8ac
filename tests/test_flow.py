import os
import sys
import subprocess
from pathlib import Path

import pytest

import flow
import measure
from flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def logs():
    return {corner: case(f"flow_timing_{corner}.log") for corner in ("slow", "fast", "typical")}


# A known run

def test_figures_of_a_routed_run():
    result = flow.figures(logs(), case("flow_timing_slow.sdc"), case("flow_route.log"))
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.329471)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.057878)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.070172)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.021533)
    assert result["route_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["serial_clock_period_ns"] == pytest.approx(0.5)
    assert result["word_clock_period_ns"] == pytest.approx(1.0)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["max_fanout_limit"] == 32
    for corner in ("slow", "fast"):
        for check in ("max_slew", "max_capacitance", "max_fanout"):
            assert result[f"{check}_violators_{corner}"] == 0
    assert result["word_capture_setup_ps"] == pytest.approx(500.0)
    assert result["word_capture_hold_ps"] == pytest.approx(0.0)
    assert result["power_tt_uw"] == pytest.approx(94.499)
    assert result["power_tt_prbs_check_uw"] == pytest.approx(1421.0)


def test_slack_follows_the_time_unit():
    text = "time 1ps\nworst slack max 250.000\nworst slack min -12.500\n"
    assert flow.worst_slacks(text) == pytest.approx((250e-12, -12.5e-12))
    text = text.replace("time 1ps", "time 1ns")
    assert flow.worst_slacks(text) == pytest.approx((250e-9, -12.5e-9))


def test_setup_and_hold_in_either_order():
    text = "time 1ps\nworst slack min 3.000\nworst slack max 40.000\n"
    assert flow.worst_slacks(text) == pytest.approx((40e-12, 3e-12))


def test_clock_periods_in_seconds():
    periods = flow.clock_periods(case("flow_timing_slow.log"))
    assert periods == pytest.approx({"ck2": 500e-12, "wclk": 1000e-12})


# Word capture

def capture_sections(corner="slow"):
    text = case(f"flow_timing_{corner}.log")
    setup = text.index("word capture setup")
    hold = text.index("word capture hold")
    end = text.index("violators max_slew")
    return text[:setup], text[setup:hold], text[hold:end], text[end:]


def test_word_capture_edges_of_a_routed_run():
    for corner in ("slow", "fast"):
        edges = flow.word_capture(case(f"flow_timing_{corner}.log"))
        assert edges["setup"] == pytest.approx(500e-12)
        assert edges["hold"] == pytest.approx(0.0, abs=1e-18)


def test_word_capture_in_either_order():
    before, setup, hold, after = capture_sections()
    edges = flow.word_capture(before + hold + setup + after)
    assert edges["setup"] == pytest.approx(500e-12)
    assert edges["hold"] == pytest.approx(0.0, abs=1e-18)


def test_word_capture_a_word_clock_late():
    before, setup, hold, after = capture_sections()
    later = setup.replace(" 500.000  500.000   clock ck2 (rise edge)", "1000.000 1000.000   clock ck2 (rise edge)")
    earlier = hold.replace("   0.000    0.000   clock ck2 (rise edge)", "-500.000 -500.000   clock ck2 (rise edge)")
    edges = flow.word_capture(before + later + earlier + after)
    assert edges["setup"] == pytest.approx(1000e-12)
    assert edges["hold"] == pytest.approx(-500e-12)


def test_word_capture_with_swapped_clocks_fails():
    text = case("flow_timing_slow.log")
    swapped = text.replace("clock wclk (rise edge)", "clock TEMP (rise edge)")
    swapped = swapped.replace("clock ck2 (rise edge)", "clock wclk (rise edge)").replace("TEMP", "ck2")
    with pytest.raises(FlowError):
        flow.word_capture(swapped)


def test_word_capture_on_a_falling_edge_fails():
    before, setup, hold, after = capture_sections()
    with pytest.raises(FlowError):
        flow.word_capture(before + setup.replace("clock ck2 (rise edge)", "clock ck2 (fall edge)") + hold + after)


@pytest.mark.parametrize("change", [
    ("word capture hold\n", ""),
    ("Endpoint: u_ser16to8.word_q[14]", "Endpoint: u_regs.ctrl_q[1]"),
    ("Path Type: min", "Path Type: max"),
    ("   0.000    0.000   clock wclk (rise edge)", "   0.000    x.000   clock wclk (rise edge)"),
])
def test_word_capture_garbled_fails(change):
    with pytest.raises(FlowError):
        flow.word_capture(case("flow_timing_slow.log").replace(*change))


def test_word_capture_without_a_path_fails():
    before, setup, hold, after = capture_sections()
    with pytest.raises(FlowError):
        flow.word_capture(before + "word capture setup\nNo paths found.\n\n" + hold + after)


def test_word_capture_that_differs_by_corner_fails():
    slow = case("flow_timing_slow.log")
    text = logs()
    text["fast"] = text["fast"].replace(" 500.000  500.000   clock ck2 (rise edge)",
                                        "1000.000 1000.000   clock ck2 (rise edge)")
    assert text["fast"] != case("flow_timing_fast.log") and text["slow"] == slow
    with pytest.raises(FlowError):
        flow.figures(text, case("flow_timing_slow.sdc"), case("flow_route.log"))


# Slew, capacitance and fanout violators

def test_violators_of_a_known_report():
    text = case("flow_violators.log")
    slews = flow.limit_violators(text, "max_slew")
    assert len(slews) == 4
    assert slews[0] == ("_086_/Y", pytest.approx(320.0), pytest.approx(849.489), pytest.approx(-529.489))
    assert slews[3][2] == pytest.approx(426.626)
    assert len(flow.limit_violators(text, "max_capacitance")) == 3
    fanouts = flow.limit_violators(text, "max_fanout")
    assert len(fanouts) == 5
    assert fanouts[0] == ("rst_ni", 8, 28, -20)


def test_no_violators_reads_zero():
    for check in flow.LIMIT_CHECKS:
        assert flow.limit_violators(case("flow_timing_slow.log"), check) == []


def test_violator_lists_in_either_order():
    text = case("flow_violators.log")
    sections = text.split("violators ")[1:]
    reordered = "".join("violators " + section for section in reversed(sections))
    for check, count in (("max_slew", 4), ("max_capacitance", 3), ("max_fanout", 5)):
        assert len(flow.limit_violators(reordered, check)) == count


@pytest.mark.parametrize("change", [
    ("violator count max_slew 4", "violator count max_slew 3"),
    ("violator count max_fanout 5\n", ""),
    ("violators max_capacitance\n", ""),
    ("violator count max_slew 4", "violator count max_slew four"),
    ("_154_/Y                               320.000  426.626 -106.626 (VIOLATED)",
     "_154_/Y                               320.000  426.626"),
    ("rst_ni                                    8     28    -20 (VIOLATED)",
     "rst_ni                                    8     28    -20 (VIOLATED) extra"),
])
def test_garbled_violator_list_fails(change):
    text = case("flow_violators.log")
    assert change[0] in text
    broken = text.replace(*change)
    with pytest.raises(FlowError):
        for check in flow.LIMIT_CHECKS:
            flow.limit_violators(broken, check)


def test_violators_reach_the_figures_of_their_corner():
    text = logs()
    text["fast"] = text["fast"].replace(
        "violators max_slew\nviolator count max_slew 0\n",
        "violators max_slew\nmax slew\n\nPin   Limit   Slew   Slack\n-----\n"
        "u1/Y   320.000  400.000  -80.000 (VIOLATED)\nviolator count max_slew 1\n")
    result = flow.figures(text, case("flow_timing_slow.sdc"), case("flow_route.log"))
    assert result["max_slew_violators_fast"] == 1
    assert result["max_slew_violators_slow"] == 0


def test_fanout_limit_of_the_constraints():
    assert flow.fanout_limit(case("flow_timing_slow.sdc")) == 32


@pytest.mark.parametrize("sdc", [
    "set_timing_derate -early 0.9500\n",
    "set_max_fanout 32.0000 [current_design]\nset_max_fanout 16.0000 [current_design]\n",
    "set_max_fanout thirty [current_design]\n",
    "set_max_fanout 0.0000 [current_design]\n",
])
def test_missing_or_garbled_fanout_limit_fails(sdc):
    with pytest.raises(FlowError):
        flow.fanout_limit(sdc)


# Derate

def test_least_derate_in_either_order():
    assert flow.derate_pct("set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n") == pytest.approx(3.0)
    assert flow.derate_pct("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n") == pytest.approx(2.0)


def test_derate_on_cells_only_leaves_the_nets_at_zero():
    sdc = "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late -cell_delay 1.0500\n"
    assert flow.derate_pct(sdc) == 0.0
    assert flow.derate_pct("") == 0.0


def test_instance_derate_is_not_the_design_derate():
    sdc = ("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
           "set_timing_derate -late 1.1000 [get_cells {u1}]\n")
    assert flow.derate_pct(sdc) == pytest.approx(5.0)


# Corners

def test_swapped_corner_logs_fail():
    swapped = logs()
    swapped["slow"], swapped["fast"] = swapped["fast"], swapped["slow"]
    with pytest.raises(FlowError):
        flow.figures(swapped, case("flow_timing_slow.sdc"), case("flow_route.log"))


def test_slow_log_on_fast_liberty_fails():
    text = case("flow_timing_slow.log").replace("_SS_", "_FF_")
    with pytest.raises(FlowError):
        flow.corner_of(text, "slow")


# Route log

def test_last_route_pass_counts():
    text = case("flow_route.log")
    assert flow.route_violations(text) == 0
    earlier = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
    assert flow.route_violations(earlier + "[INFO DRT-0198] Complete detail routing.\n") == 7


def test_unfinished_route_fails():
    text = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowError):
        flow.route_violations(text)


# Missing or garbled reports

@pytest.mark.parametrize("cut", [
    "worst slack max",
    "worst slack min",
    "time 1ps",
    "Clock                   Period          Waveform",
    "[INFO ANT-0002]",
    "Power (Watts)",
    "Total ",
    "word capture setup",
    "violator count max_capacitance",
])
def test_missing_report_section_fails(cut):
    broken = logs()
    for corner, text in broken.items():
        broken[corner] = "\n".join(line for line in text.splitlines() if cut not in line) + "\n"
    with pytest.raises(FlowError):
        flow.figures(broken, case("flow_timing_slow.sdc"), case("flow_route.log"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks("time 1ps\nworst slack max INF\nworst slack min 2.0\n")


def test_garbled_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slacks("time 1ps\nworst slack max 1.2.3\nworst slack min 2.0\n")


# Power

def power_sections():
    text = case("flow_timing_typical.log")
    start = text.index("power traffic")
    middle = text.index("power prbs_check")
    return text[:start], text[start:middle], text[middle:]


def test_each_power_case_in_either_order():
    before, traffic, check = power_sections()
    for text in (before + traffic + check, before + check + traffic):
        assert flow.total_power(text, "traffic") == pytest.approx(94.499e-6)
        assert flow.total_power(text, "prbs_check") == pytest.approx(1421.0e-6)


def test_missing_power_case_fails():
    before, traffic, check = power_sections()
    with pytest.raises(FlowError):
        flow.total_power(before + traffic, "prbs_check")


def test_garbled_power_fails():
    text = case("flow_timing_typical.log").replace("Total                6.6364e-05", "Total                x.6364e-05")
    with pytest.raises(FlowError):
        flow.total_power(text, "traffic")


def test_bench_fails_when_the_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "run_flow.sh"
    script.write_text("#!/bin/sh\necho routing failed\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    monkeypatch.setattr(measure, "give_way", lambda increment: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    assert flow.main() != 0


def test_bench_fails_without_its_tools(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "bench"))
    done = subprocess.run([sys.executable, str(Path(flow.__file__))], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing tool" in done.stderr
