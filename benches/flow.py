#!/usr/bin/env python3
"""flow bench: tx_digital through the stock OpenROAD flow, timed on the routed block."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import cpu_slots
import measure

ROOT = Path(__file__).resolve().parents[1]
RUN_SCRIPT = ROOT / "flow" / "run_flow.sh"
TIMING_SCRIPT = ROOT / "flow" / "final_timing.tcl"
TOOLS = ("make", "openroad", "yosys", "klayout")
DESIGN = "tx_digital"
SERIAL_CLOCK = "ck2"
WORD_CLOCK = "wclk"
WORD_FLOPS = "word_q"
CAPTURE_CHECKS = {"setup": "max", "hold": "min"}
LIMIT_CHECKS = ("max_slew", "max_capacitance", "max_fanout")

# The flow is one chain of single-threaded steps of about ten minutes, so it takes a CPU slot
# first, beside the lanes, and runs at the wide benches' niceness for its few threaded steps.
SLOT_RANK = 0

# Liberty of each timing corner: the flow's variable and the process in the library names
CORNERS = {
    "slow": ("SLOW_LIB_FILES", "SS"),
    "fast": ("FAST_LIB_FILES", "FF"),
    "typical": ("TC_NLDM_LIB_FILES", "TT"),
}

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


# Report readers

def time_unit(text):
    """Seconds in one time unit of report_units."""
    found = re.findall(rf"^\s*time\s+({NUMBER})?\s*([a-z]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one time unit in report_units, found {len(found)}")
    scale, unit = found[0]
    if unit not in TIME_UNITS:
        raise FlowError(f"unknown time unit {unit}")
    return (float(scale) if scale else 1.0) * TIME_UNITS[unit]


def clock_periods(text):
    """Period in seconds of every clock of report_clock_properties."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if re.match(r"^Clock\s+Period\s+Waveform\s*$", line))
    except StopIteration:
        raise FlowError("no clock table in the report") from None
    if start + 1 >= len(lines) or not re.match(r"^-+$", lines[start + 1].strip()):
        raise FlowError("clock table has no rule under its header")
    unit = time_unit(text)
    periods = {}
    for line in lines[start + 2:]:
        row = re.match(rf"^(\S+)\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}(\s+\(generated\))?\s*$", line)
        if not row:
            break
        period = float(row.group(2))
        if period <= 0:
            raise FlowError(f"clock {row.group(1)} has period {row.group(2)}")
        periods[row.group(1)] = period * unit
    if not periods:
        raise FlowError("clock table lists no clock")
    return periods


def worst_slacks(text):
    """(setup, hold) worst slack in seconds from report_worst_slack -max and -min."""
    unit = time_unit(text)
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst slack {kind}, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {kind} is {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst slack {kind} is {found[0]}: no constrained path")
        slacks.append(value * unit)
    return tuple(slacks)


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if len(found) != 1:
        raise FlowError(f"expected one antenna net count, found {len(found)}")
    return int(found[0])


def route_violations(text):
    """DRC violations left by the detailed router's last pass."""
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not found:
        raise FlowError("detailed route log has no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("detailed routing did not complete")
    return int(found[-1])


def derate_pct(sdc):
    """Least early or late derate over cell and net delays, in %, from write_sdc.

    Only derates on the whole design count. A class of delay that no line covers has no
    derate, so the figure is 0 and fails its row.
    """
    factors = {}
    for line in sdc.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "set_timing_derate":
            continue
        options = [token for token in tokens[1:] if token.startswith("-")]
        values = [token for token in tokens[1:] if not token.startswith("-")]
        if len(values) != 1:
            continue
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"derate is not a number: {line}") from None
        unknown = set(options) - {"-early", "-late", "-cell_delay", "-net_delay", "-data", "-clock",
                                  "-rise", "-fall", "-cell_check"}
        if unknown:
            raise FlowError(f"unknown derate option in: {line}")
        if "-cell_check" in options:
            continue
        edges = [edge for edge in ("early", "late") if f"-{edge}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in options] or ["cell", "net"]
        paths = [path for path in ("data", "clock") if f"-{path}" in options] or ["data", "clock"]
        for edge in edges:
            for kind in kinds:
                for path in paths:
                    factors[edge, kind, path] = factor
    margins = []
    for edge in ("early", "late"):
        for kind in ("cell", "net"):
            for path in ("data", "clock"):
                factor = factors.get((edge, kind, path), 1.0)
                margins.append(1.0 - factor if edge == "early" else factor - 1.0)
    return round(100.0 * min(margins), 6)


def section_after(text, heading, what):
    """The text after the one line that reads heading; none or several fail."""
    starts = [match.end() for match in re.finditer(rf"^{heading}\s*$", text, re.MULTILINE)]
    if len(starts) != 1:
        raise FlowError(f"expected one {what}, found {len(starts)}")
    return text[starts[0]:]


def word_capture(text):
    """Capture edge of the worst word path from the word clock into word_q, for setup and hold.

    Each edge is in seconds after the word-clock edge that launched the path, as the
    constraints time it, from the report_checks of flow/word_capture.tcl.
    """
    unit = time_unit(text)
    edges = {}
    for check, delay in CAPTURE_CHECKS.items():
        section = section_after(text, f"word capture {check}", f"word capture {check} report")
        end = re.search(r"^\s*\S+\s+slack \((MET|VIOLATED)\)\s*$", section, re.MULTILINE)
        if not end:
            raise FlowError(f"word capture {check} report has no complete path")
        section = section[:end.end()]
        if re.search(r"^(word capture|violators) ", section, re.MULTILINE):
            raise FlowError(f"word capture {check} report is cut short")
        path_type = re.findall(r"^Path Type: (\S+)\s*$", section, re.MULTILINE)
        if path_type != [delay]:
            raise FlowError(f"word capture {check} report is of path type {path_type}, expected {delay}")
        endpoint = re.findall(r"^Endpoint: (\S+)", section, re.MULTILINE)
        if len(endpoint) != 1 or WORD_FLOPS not in endpoint[0]:
            raise FlowError(f"word capture {check} path ends at {endpoint}, not at a {WORD_FLOPS} flop")
        clocks = re.findall(rf"^\s*{NUMBER}\s+({NUMBER})\s+clock (\S+) \((rise|fall) edge\)\s*$",
                            section, re.MULTILINE)
        if len(clocks) != 2:
            raise FlowError(f"word capture {check} path has {len(clocks)} clock edges, expected 2")
        (launch, launch_clock, launch_edge), (capture, capture_clock, capture_edge) = clocks
        if (launch_clock, launch_edge) != (WORD_CLOCK, "rise"):
            raise FlowError(f"word capture {check} path starts on {launch_clock} {launch_edge}")
        if (capture_clock, capture_edge) != (SERIAL_CLOCK, "rise"):
            raise FlowError(f"word capture {check} path is captured on {capture_clock} {capture_edge}")
        edges[check] = (float(capture) - float(launch)) * unit
    return edges


def limit_violators(text, check):
    """Pins over the limit of one check of report_check_types, between its fence and its count.

    Returns (pin, limit, value, slack) for each violator. The rows must add up to the count
    that closes the fence, and a line that is neither header nor row fails.
    """
    section = section_after(text, f"violators {check}", f"list of {check} violators")
    count = re.search(rf"^violator count {check} (\S+)\s*$", section, re.MULTILINE)
    if not count:
        raise FlowError(f"the list of {check} violators has no count")
    try:
        expected = int(count.group(1))
    except ValueError:
        raise FlowError(f"the count of {check} violators is {count.group(1)}, not a number") from None
    title = check.replace("_", " ")
    rows = []
    for line in section[:count.start()].splitlines():
        stripped = line.strip()
        if not stripped or stripped == title or re.fullmatch(r"-+", stripped):
            continue
        if re.fullmatch(r"Pin\s+Limit\s+\S+\s+Slack", stripped):
            continue
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \(VIOLATED\)", stripped)
        if not row:
            raise FlowError(f"unread line in the {check} violators: {line}")
        rows.append((row.group(1), float(row.group(2)), float(row.group(3)), float(row.group(4))))
    if len(rows) != expected:
        raise FlowError(f"{len(rows)} {check} violators listed, the count says {expected}")
    return rows


def fanout_limit(sdc):
    """Fanout limit on the whole design, from write_sdc; a design without one fails."""
    found = re.findall(rf"^set_max_fanout\s+(\S+)\s+\[current_design\]\s*$", sdc, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one fanout limit on the design, found {len(found)}, so the fanout check sees nothing")
    try:
        limit = float(found[0])
    except ValueError:
        raise FlowError(f"fanout limit is {found[0]}, not a number") from None
    if not math.isfinite(limit) or limit < 1:
        raise FlowError(f"fanout limit is {found[0]}")
    return limit


def total_power(text, case):
    """Total power in watts of one case of report_power, the one after the line 'power CASE'."""
    section = section_after(text, f"power {case}", f"power report for {case}")
    following = re.search(r"^power \S+\s*$", section, re.MULTILINE)
    if following:
        section = section[:following.start()]
    if not re.search(r"Power \(Watts\)", section):
        raise FlowError(f"power report for {case} has no header in watts")
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", section, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one Total row in the power report for {case}, found {len(found)}")
    total = float(found[0][3])
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"total power for {case} is {found[0][3]} W")
    return total


def corner_of(text, corner):
    """Check that a timing log is the named corner's, on that corner's Liberty only."""
    named = re.findall(r"^corner (\S+)\s*$", text, re.MULTILINE)
    if named != [corner]:
        raise FlowError(f"log is of corner {named}, expected {corner}")
    libraries = re.findall(r"^library (\S+)\s*$", text, re.MULTILINE)
    if not libraries:
        raise FlowError(f"{corner} log lists no library")
    process = CORNERS[corner][1]
    wrong = [name for name in libraries if f"_{process}_" not in name]
    if wrong:
        raise FlowError(f"{corner} log has libraries of another corner: {', '.join(wrong)}")


def figures(logs, sdc, route_log):
    """Figures of the bench from the corner logs, the constraints as read and the route log."""
    for corner, text in logs.items():
        corner_of(text, corner)
    result = {}
    for corner in ("slow", "fast"):
        setup, hold = worst_slacks(logs[corner])
        result[f"setup_slack_{corner}_ns"] = setup * 1e9
        result[f"hold_slack_{corner}_ns"] = hold * 1e9
    result["route_violations"] = route_violations(route_log)
    result["antenna_violations"] = antenna_violations(logs["slow"])
    periods = clock_periods(logs["slow"])
    for name, clock in (("serial", SERIAL_CLOCK), ("word", WORD_CLOCK)):
        if clock not in periods:
            raise FlowError(f"clock {clock} is not defined")
        result[f"{name}_clock_period_ns"] = periods[clock] * 1e9
    result["derate_pct"] = derate_pct(sdc)
    result["max_fanout_limit"] = fanout_limit(sdc)
    for corner in ("slow", "fast"):
        for check in LIMIT_CHECKS:
            result[f"{check}_violators_{corner}"] = len(limit_violators(logs[corner], check))
    captures = {corner: word_capture(logs[corner]) for corner in ("slow", "fast")}
    if captures["slow"] != captures["fast"]:
        raise FlowError(f"the word capture edge differs between corners: {captures}")
    for check, edge in captures["slow"].items():
        result[f"word_capture_{check}_ps"] = edge * 1e12
    result["power_tt_uw"] = total_power(logs["typical"], "traffic") * 1e6
    result["power_tt_prbs_check_uw"] = total_power(logs["typical"], "prbs_check") * 1e6
    return result


# Flow runs

def run_flow(run_dir, log, *targets):
    with cpu_slots.cpu_slot(SLOT_RANK), open(log, "w") as handle:
        done = subprocess.run([str(RUN_SCRIPT), str(run_dir), *targets], stdout=handle,
                              stderr=subprocess.STDOUT, cwd=ROOT)
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").splitlines()[-20:])
        raise FlowError(f"flow exited with {done.returncode}, see {log}:\n{tail}")


def library_files(run_dir, log):
    run_flow(run_dir, log, *(f"print-{variable}" for variable, _ in CORNERS.values()))
    text = Path(log).read_text()
    files = {}
    for corner, (variable, _) in CORNERS.items():
        found = re.findall(rf"^{variable}: (.+)$", text, re.MULTILINE)
        if len(found) != 1 or not found[0].split():
            raise FlowError(f"flow gives no {variable}")
        files[corner] = found[0].split()
    return files


def time_corner(results_dir, corner, libraries, work):
    log = work / f"timing_{corner}.log"
    env = dict(os.environ, RESULTS_DIR=str(results_dir), CORNER_NAME=corner,
               CORNER_LIB_FILES=" ".join(libraries), CORNER_SDC=str(work / f"timing_{corner}.sdc"))
    if corner == "typical":
        env["POWER_REPORT"] = "1"
    with cpu_slots.cpu_slot(SLOT_RANK), open(log, "w") as handle:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1",
                               str(TIMING_SCRIPT)], stdout=handle, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {done.returncode}, see {log}")
    return log.read_text(errors="replace")


def main():
    measure.give_way(measure.WIDE_NICE)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"missing tool: {', '.join(missing)}", file=sys.stderr)
        return 2
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        print(f"missing OpenROAD-flow-scripts under {flow_home}", file=sys.stderr)
        return 2

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow" / "bench")).resolve()
    run_dir = work / "run"
    shutil.rmtree(run_dir, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    try:
        start, cpu_start = time.monotonic(), measure.cpu_seconds()
        run_flow(run_dir, work / "flow.log")
        wall, cpu = time.monotonic() - start, measure.cpu_seconds() - cpu_start

        libraries = library_files(run_dir, work / "libraries.log")
        results_dir = run_dir / "results" / "asap7" / DESIGN / "base"
        logs = {corner: time_corner(results_dir, corner, libraries[corner], work) for corner in CORNERS}
        sdc = (work / "timing_slow.sdc").read_text()
        route_log = (run_dir / "logs" / "asap7" / DESIGN / "base" / "5_2_route.log").read_text()
        result = figures(logs, sdc, route_log)
    except (OSError, FlowError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    (work / "flow.json").write_text(json.dumps(dict(result, flow_wall_s=wall, flow_cpu_s=cpu), indent=2))
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
