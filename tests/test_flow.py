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
    assert result["setup_slack_slow_ns"] == pytest.approx(-0.116996)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.039893)
    assert result["setup_slack_fast_ns"] == pytest.approx(0.080146)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.02011)
    assert result["route_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["serial_clock_period_ns"] == pytest.approx(0.5)
    assert result["word_clock_period_ns"] == pytest.approx(1.0)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["power_tt_uw"] == pytest.approx(116.67)
    assert result["power_tt_prbs_check_uw"] == pytest.approx(1314.9)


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
        assert flow.total_power(text, "traffic") == pytest.approx(116.67e-6)
        assert flow.total_power(text, "prbs_check") == pytest.approx(1314.9e-6)


def test_missing_power_case_fails():
    before, traffic, check = power_sections()
    with pytest.raises(FlowError):
        flow.total_power(before + traffic, "prbs_check")


def test_garbled_power_fails():
    text = case("flow_timing_typical.log").replace("Total                8.2085e-05", "Total                x.2085e-05")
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
