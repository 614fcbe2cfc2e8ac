#!/usr/bin/env python3
"""Word capture of ser16to8: when the RTL takes a word, against the edge the constraints time.

The RTL's capture comes from Icarus alone. The constraints' edge comes from OpenSTA on a
generic synthesis of tx_digital with the flow's SDC, through the same report as the flow
bench. The setup edge must be the RTL's capture and the hold edge the launching edge.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import flow

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests" / "ser16to8_capture_tb.sv"
# within the tree under test, which may be a copy of the project
FILE_LIST = Path("rtl/tx_digital.f")
SERIALISER = Path("rtl/ser16to8.sv")
SDC = Path("flow/tx_digital.sdc")
CAPTURE_SCRIPT = Path("flow/word_capture.tcl")
TOOLS = ("iverilog", "vvp", "yosys", "sta")
LIB_DIR = Path(os.environ.get("ASAP7_LIB_DIR", "/opt/orfs/flow/platforms/asap7/lib/NLDM"))
LIBRARIES = (
    "asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz",
    "asap7sc7p5t_OA_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
)
MIN_WORDS = 8
# the report's three digits, so that 500.000 and 499.9995 agree and one ps apart does not
TOLERANCE_PS = 0.01


class CaptureError(RuntimeError):
    pass


# Readers

def rtl_capture_ps(log):
    """Capture delay in ps that every word of the Icarus probe shows; unequal or too few fail."""
    if re.search(r"^unexpected word", log, re.MULTILINE):
        raise CaptureError("word_q took a word that was never launched")
    delays = []
    for line in log.splitlines():
        if not line.startswith("capture_ps"):
            continue
        match = re.fullmatch(r"capture_ps = (\d+)", line.strip())
        if not match:
            raise CaptureError(f"unread probe line: {line}")
        delays.append(int(match.group(1)))
    count = re.findall(r"^captures = (\d+)\s*$", log, re.MULTILINE)
    if len(count) != 1 or int(count[0]) != len(delays):
        raise CaptureError(f"probe counted {count} captures and printed {len(delays)}")
    if len(delays) < MIN_WORDS:
        raise CaptureError(f"only {len(delays)} words taken, expected at least {MIN_WORDS}")
    if len(set(delays)) != 1:
        raise CaptureError(f"words taken at different delays: {sorted(set(delays))} ps")
    return delays[0]


def mismatches(rtl_ps, setup_ps, hold_ps):
    """Where the constraints' edges depart from the RTL's capture; empty when they agree."""
    found = []
    if abs(setup_ps - rtl_ps) > TOLERANCE_PS:
        found.append(f"setup is timed to {setup_ps:g} ps after the launch, the RTL takes the word at {rtl_ps} ps")
    if abs(hold_ps) > TOLERANCE_PS:
        found.append(f"hold is checked {hold_ps:g} ps from the launching edge, not at it")
    return found


# Runs

def run(command, log, cwd=None):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    text = done.stdout + done.stderr
    Path(log).write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise CaptureError(f"{command[0]} exited with {done.returncode}, see {log}:\n{tail}")
    return text


def simulate_rtl(tree, work):
    """The RTL's capture delay in ps, from the Icarus probe on the tree's ser16to8."""
    image = work / "capture_probe.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(PROBE),
         str(tree / SERIALISER)], work / "capture_probe_build.log")
    return rtl_capture_ps(run(["vvp", "-n", str(image)], work / "capture_probe.log"))


def synthesise(tree, work):
    """Generic synthesis of the tree's tx_digital onto the kit's cells, register names kept."""
    files = [tree / name for name in (tree / FILE_LIST).read_text().split()]
    absent = [str(path) for path in files if not path.is_file()]
    if absent or not files:
        raise CaptureError(f"RTL files missing: {', '.join(absent) or 'the file list is empty'}")
    libraries = [LIB_DIR / name for name in LIBRARIES]
    missing = [str(path) for path in libraries if not path.is_file()]
    if missing:
        raise CaptureError(f"missing Liberty: {', '.join(missing)}")
    sequential = next(path for path in libraries if "_SEQ_" in path.name)
    netlist = work / "tx_digital.v"
    liberty = " ".join(f"-liberty {path}" for path in libraries)
    script = "; ".join([
        f"read_slang {' '.join(str(path) for path in files)} --top tx_digital",
        "synth -top tx_digital -flatten",
        "rename -wire",
        "opt -purge",
        f"dfflibmap -liberty {sequential}",
        "opt",
        f"abc {liberty} -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*",
        "opt_clean -purge",
        f"write_verilog -noattr {netlist}",
    ])
    run(["yosys", "-q", "-m", "slang", "-p", script], work / "synth.log")
    return netlist


def constrained_capture_ps(tree, netlist, work):
    """(setup, hold) capture edges in ps that the tree's constraints time on the netlist."""
    libraries = " ".join(str(LIB_DIR / name) for name in LIBRARIES)
    script = work / "capture.tcl"
    script.write_text(
        f"foreach lib {{{libraries}}} {{ read_liberty $lib }}\n"
        f"read_verilog {netlist}\n"
        "link_design tx_digital\n"
        f"read_sdc {tree / SDC}\n"
        "set_propagated_clock [all_clocks]\n"
        "report_units\n"
        f"source {tree / CAPTURE_SCRIPT}\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], work / "capture_sta.log")
    if re.search(r"^Error", text, re.MULTILINE):
        raise CaptureError(f"OpenSTA reported an error, see {work / 'capture_sta.log'}")
    try:
        edges = flow.word_capture(text)
    except flow.FlowError as error:
        raise CaptureError(str(error)) from None
    return edges["setup"] * 1e12, edges["hold"] * 1e12


def compare(tree, work):
    """The tree's RTL capture, its constraints' setup and hold edges, and their mismatches."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise CaptureError(f"missing tool: {', '.join(missing)}")
    work.mkdir(parents=True, exist_ok=True)
    rtl_ps = simulate_rtl(tree, work)
    setup_ps, hold_ps = constrained_capture_ps(tree, synthesise(tree, work), work)
    return rtl_ps, setup_ps, hold_ps, mismatches(rtl_ps, setup_ps, hold_ps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tree", type=Path, default=ROOT, help="project tree or a copy of it")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory() as scratch:
            work = args.work or Path(scratch)
            rtl_ps, setup_ps, hold_ps, found = compare(args.tree.resolve(), work.resolve())
    except (OSError, CaptureError) as error:
        print(f"word_capture: {error}", file=sys.stderr)
        return 1
    print(f"rtl_capture_ps = {rtl_ps}")
    print(f"word_capture_setup_ps = {setup_ps:g}")
    print(f"word_capture_hold_ps = {hold_ps:g}")
    for line in found:
        print(f"mismatch: {line}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
