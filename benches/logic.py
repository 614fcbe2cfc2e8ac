#!/usr/bin/env python3
"""logic bench: cocotb cases of tx_digital, its generic synthesis and the Icarus reset test.

With --codes TABLES it instead runs one calibration of the RTL on a calibration table
file and prints the codes that the loops found.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FILE_LIST = ROOT / "rtl" / "tx_digital.f"
CASES_DIR = ROOT / "tests" / "logic"
RESET_TB = ROOT / "tests" / "tx_digital_reset_tb.sv"
SYNTH_SCRIPT = ROOT / "tests" / "tx_digital_synth.ys"
TOOLS = ("iverilog", "vvp", "yosys")
COCOTB_SEED = 1
UNREACHABLE_PREFIX = "unreachable"


class BenchError(RuntimeError):
    pass


# Result readers

def junit_results(text):
    """(name, passed) for every test case of a cocotb results file."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file is not valid XML: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError("a test case in the results file has no name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error"))
        skipped = case.find("skipped") is not None
        if skipped:
            raise BenchError(f"test {name} was skipped")
        cases.append((name, not failed))
    if not cases:
        raise BenchError("results file holds no test case")
    return cases


def reset_figures(text):
    """Figures that the reset testbench prints at its end."""
    figures = {}
    for key in ("checks", "reset_unknown_outputs", "errors"):
        found = re.findall(rf"^{key} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"reset test printed {len(found)} lines of {key}, expected one")
        figures[key] = int(found[0])
    if figures["checks"] == 0:
        raise BenchError("reset test checked no output")
    return figures


def flagged_cases(record_text, passed_names):
    """Unreachable-replica cases that passed and recorded a flagged time-out."""
    flagged = set()
    for number, line in enumerate(record_text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            entry = json.loads(line)
            case, value = entry["case"], entry["flagged"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise BenchError(f"record line {number} is garbled: {line!r}") from None
        if not case.startswith(UNREACHABLE_PREFIX):
            raise BenchError(f"record line {number} names {case!r}, which is no unreachable case")
        if value == 1:
            flagged.add(case)
    return len(flagged & set(passed_names))


# Runs

def sources():
    names = FILE_LIST.read_text().split()
    paths = [ROOT / name for name in names]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise BenchError(f"missing RTL: {', '.join(missing)}")
    return paths


def cocotb_run(build, module, env):
    from cocotb_tools.runner import get_runner

    build.mkdir(parents=True, exist_ok=True)
    for folder in (str(ROOT / "model"), str(CASES_DIR)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tx_digital", build_dir=build,
                 timescale=("1ps", "1ps"), always=True, log_file=build / "build.log")
    try:
        results = runner.test(hdl_toplevel="tx_digital", test_module=module,
                              build_dir=build, test_dir=build, seed=COCOTB_SEED, extra_env=env,
                              results_xml=str(build / "results.xml"), log_file=build / "sim.log")
    except SystemExit as stop:
        raise BenchError(f"cocotb simulation exited with {stop.code}, see {build / 'sim.log'}") from None
    if not Path(results).is_file():
        raise BenchError(f"cocotb wrote no results, see {build / 'sim.log'}")
    return junit_results(Path(results).read_text())


def run_cocotb(work):
    build = work / "cocotb"
    record = build / "record.jsonl"
    build.mkdir(parents=True, exist_ok=True)
    record.write_text("")
    cases = cocotb_run(build, "tx_digital_cases", {"LOGIC_RECORD": str(record)})
    passed = [name for name, ok in cases if ok]
    if not any(name.startswith(UNREACHABLE_PREFIX) for name, _ in cases):
        raise BenchError("no unreachable-replica case ran")
    return cases, flagged_cases(record.read_text(), passed)


def run(command, log, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def run_reset_test(work):
    image = work / "tx_digital_reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), *map(str, sources()), str(RESET_TB)],
        work / "reset_build.log", ROOT)
    cases = []
    for case, plusargs in (("reset_running", []), ("reset_cold", ["+cold"])):
        figures = reset_figures(run(["vvp", "-n", str(image), *plusargs], work / f"{case}.log", work))
        cases.append((case, figures))
    return cases


def run_synthesis(work):
    with open(work / "synth.log", "w") as handle:
        done = subprocess.run(["yosys", "-s", str(SYNTH_SCRIPT)], cwd=ROOT,
                              stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "TMPDIR": os.environ.get("TMPDIR", "/tmp")})
    return done.returncode == 0


def run_codes(work, tables):
    build = work / "codes"
    codes = build / "codes.json"
    build.mkdir(parents=True, exist_ok=True)
    codes.unlink(missing_ok=True)
    cases = cocotb_run(build, "tx_digital_codes",
                       {"LOGIC_TABLES": str(Path(tables).resolve()), "LOGIC_CODES": str(codes)})
    if not all(ok for _, ok in cases) or not codes.is_file():
        raise BenchError(f"calibration run failed, see {build / 'sim.log'}")
    return json.loads(codes.read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--codes", metavar="TABLES", help="calibrate on this table file and print the codes")
    args = parser.parse_args()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"missing tool: {', '.join(missing)}", file=sys.stderr)
        return 2
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        print("missing Python package: cocotb", file=sys.stderr)
        return 2

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if args.codes:
        try:
            codes = run_codes(work, args.codes)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1
        for key in ("pcode", "ncode", "bcal_p", "bcal_n", "trim_mid", "trim_high", "trim_low",
                    "ready", "strobes"):
            print(f"{key} = {codes[key]}")
        if codes["timed_out_steps"]:
            print(f"expired steps: {', '.join(codes['timed_out_steps'])}")
        return 0

    try:
        cocotb_cases, flagged = run_cocotb(work)
        reset_cases = run_reset_test(work)
        synthesised = run_synthesis(work)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    results = list(cocotb_cases)
    unknown = 0
    for case, figures in reset_cases:
        unknown += figures["reset_unknown_outputs"]
        results.append((case, figures["errors"] == 0 and figures["reset_unknown_outputs"] == 0))
    results.append(("synthesis", synthesised))

    for name, ok in results:
        print(f"{'pass' if ok else 'FAIL'}  {name}")
    print(f"tests = {len(results)}")
    print(f"failures = {sum(not ok for _, ok in results)}")
    print(f"cal_timeout_flagged = {flagged}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
