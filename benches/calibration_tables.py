#!/usr/bin/env python3
"""Calibration tables of one corner from transistor runs of the calibration cells."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import calibration  # noqa: E402
import cpu_slots  # noqa: E402
import mismatch  # noqa: E402

GENERATOR = "benches/calibration_tables.py"
CELLS = ("zcal_replica", "sst_segment", "ref_divider", "cal_comparator", "boost_bias")
LEVELS = ("mid", "high", "low")

# cmp_trim is six bits in binary offset, and the step is read two codes either side of the zero
TRIM_ZERO = 32
TRIM_STEP_CODES = (30, 34)
# one strobe of the cal_comparator bench, read at its end, precharged again
STROBE_RUN = "tran 5p 1.5n"
STROBE_END_S = 1.499e-9
# The tables' strobe is the bench's 1 ns strobe from 50 ps and read 0.11 ns after its falling
# edge, on the bench's 5 ps step. A coarser step lost transients at ff.
TABLE_CLOCK = "vclk clk_src 0 pulse(0 {vdd} 0.05n 20p 20p 1n 10n)"
TABLE_STROBE_RUN = "tran 5p 1.2n"
TABLE_STROBE_END_S = 1.199e-9
# A comparator deck that fails runs once more with its bisection window moved by this much, a
# twentieth of its 0.23 mV resolution, so that no strobe repeats an input that failed.
WINDOW_SHIFT_V = 13e-6
BISECTION_LO_V = -0.12
BISECTION_HI_V = 0.1201

# The replica is read at code 0 and as its groups come on one by one, 400 ps a step, and every
# code is built from the change that each group makes (see codes_deck).
GROUP_WINDOW_PS = 400
GROUP_STEP_PS = 50
BCAL_WINDOW_NS = 4
BCAL_STEP_PS = 200


class TablesError(RuntimeError):
    pass


# Corner and netlist

def corner_of(header_text):
    """Corner name and supply from a signoff header."""
    model = re.search(r"7nm_(TT|SS|FF)\.pm", header_text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header_text, re.MULTILINE)
    if not model or not vdd:
        raise TablesError("the header names no ASAP7 corner or no vdd")
    return model.group(1).lower(), float(vdd.group(1))


def corner_row(corner):
    """The corner's row of the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "toggletx.limits.toml").read_text())
    rows = [row for row in limits["corner"] if row["name"] == corner]
    if not rows:
        raise TablesError(f"no corner {corner!r} in the limits")
    return rows[0]


def standalone_header(corner, folder, temp=None):
    """The header that signoff writes for a corner, from the locked limits, at another temperature
    if temp is given (as `signoff sim --at temp=T` does)."""
    row = corner_row(corner)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    model = pdk / "models" / "ngspice" / f"7nm_{row['process'].upper()}.pm"
    if not model.exists():
        raise TablesError(f"{model} is missing")
    lines = [f"* {corner}", f".include {model}", ".option seed=1 rshunt=1e9",
             f".temp {row['temp'] if temp is None else temp}",
             f".param vdd={row['vdd']}"]
    lines += [f".param {name}={value}" for name, value in row["params"].items()]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, row["params"]["rext"] * (1 + row["params"]["rextdev"])


def standalone_netlist(folder, seed, sigvt):
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise TablesError(f"{path} is missing; run make cells")
        parts.append(path.read_text())
    path = folder / "cells.spice"
    path.write_text(mismatch.apply("\n".join(parts), seed, sigvt))
    return path


def spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
                                       f"osdi {pdk}/models/osdi/bsimcmg.osdi\n")


def ngspice(folder, name, deck):
    """Log of the deck run as NAME.sp in folder, also left in NAME.log."""
    (folder / f"{name}.sp").write_text(deck)
    with cpu_slots.cpu_slot():
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or failed(log):
        raise TablesError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return log


def failed(log):
    """Whether an ngspice log shows a failed analysis. A batch run goes on after a failed
    transient, and the next decision would be read from an empty or stale plot."""
    return bool(re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted|solution failed|"
                          r"Data Rows : 0$|[Tt]imestep too small", log, re.M))


def values(log, pattern):
    found = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^(%s)\s*=\s*([-+0-9.eE]+)" % pattern, log, re.MULTILINE)}
    return found


# Decks

def codes_deck(header, netlist, start=None, dump=None):
    """Replica current of the rext pull-up set and the pull-down set as their groups come on.

    Both copies hold their pins at VDD/2, so every group passes its own current into a fixed node
    and the current at any code is the code-0 current plus the change of each group it enables.
    A sweep of all 128 codes was still up to 2% short of its final value 30 ps after a carry,
    because the leg mid-nodes settle slowly, and a window long enough for all codes costs 25 ns.
    Window 0 holds code 0, and group g comes on 30 ps into window g + 1 and stays on, so window k
    holds code 2^k - 1. The taps are read at the end, with the divider loaded by both copies.

    The trapezoidal rule rings in the current of the forcing sources, so it needed a 5 ps step and
    still left the table up to 0.043% off the operating points of the replica. Gear integration
    does not ring, and on a 50 ps step it reads the table within 0.001% of them from code 60 up.
    A coarser step is no cheaper, because the truncation error then sets the step, and the time
    points gather after the edges of the code sources. Groups that stay on need one edge a window
    where each group alone needed two, and three quarters of the time points.
    """
    window = GROUP_WINDOW_PS
    lines = ["zcal_replica group currents", f".include {header}", f".include {netlist}"]
    if start:
        lines.append(f".include {start}")
    # KLU takes the operating point without start values in about 0.8 of the iterations
    lines += [".option klu", "vdd vdd 0 {vdd}"]
    for group in range(7):
        rise = (group + 1) * window + 30
        lines.append(f"vcode{group} c{group} 0 pwl(0 0 {rise}p 0 {rise + 5}p {{vdd}})")
    lines += ["xup vdd 0 vdd vdd 0 0 c0 c1 c2 c3 c4 c5 c6 0 0 0 0 0 0 0",
              "+ vdd 0 tap_high tap_mid tap_low node_up inp_up inn_up open_up zcal_replica",
              "vforce_up node_up 0 {vdd/2}",
              "xdown vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6",
              "+ vdd 0 tap_high tap_mid tap_low open_down inp_down inn_down node_down zcal_replica",
              "vforce_down node_down 0 {vdd/2}",
              "xdiv vdd 0 vdd tap_high tap_mid tap_low ref_divider"]
    if dump:
        return "\n".join(lines + control(dump) + [".end"]) + "\n"
    lines += [".option method=gear", f".tran 1p {8 * window}p 0 {GROUP_STEP_PS}p"]
    for slot in range(8):
        at = (slot + 1) * window - 1
        lines.append(f".meas tran up{slot} find i(vforce_up) at={at}p")
        lines.append(f".meas tran down{slot} find i(vforce_down) at={at}p")
    for tap in ("mid", "high", "low"):
        lines.append(f".meas tran tap_{tap} find v(tap_{tap}) at={8 * window - 1}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def control(dump):
    """Control block that writes the operating point; the deck must then hold no other analysis,
    because batch mode runs that as well."""
    return [".control", "set wr_vecnames", "set numdgt=10", "op", f"wrdata {dump} all", ".endc"]


def nodeset_lines(text):
    """.nodeset lines from a wrdata dump of one operating point, as a start for the next seed.

    Without a start the operating point of the replica takes about a thousand Newton iterations,
    and the comparator's can end in NaN. Only the nets inside the cell instances are kept: a
    .nodeset on a net that a source drives makes the matrix singular, and the branch currents
    and the internal nodes of the kit devices are no nets.
    """
    rows = text.splitlines()
    if len(rows) < 2:
        raise TablesError("operating point dump holds no values")
    names, numbers = rows[0].split(), rows[1].split()
    if len(names) != len(numbers) or len(names) % 2:
        raise TablesError("operating point dump is garbled")
    lines, seen = [], set()
    for name, value in zip(names[1::2], numbers[1::2]):
        if "#" in name or name in seen or name.startswith("n.") or "." not in name:
            continue
        seen.add(name)
        lines.append(f".nodeset v({name})={float(value):.6g}")
    if not lines:
        raise TablesError("operating point dump holds no node")
    return "\n".join(lines) + "\n"


def by_code(currents, vdd):
    """Resistance at every code from the currents at codes 2^k - 1 for k from 0 to 7, where groups
    0 to k - 1 are on.

    The currents keep their signs, because the leakage of the disabled legs at code 0 can flow
    the other way. At code 0 the table holds that leakage as a resistance.
    """
    sign = 1.0 if currents[7] > 0 else -1.0
    base = sign * currents[0]
    steps = [sign * (currents[group + 1] - currents[group]) for group in range(7)]
    return [vdd / 2 / abs(base + sum(steps[g] for g in range(7) if code >> g & 1)) for code in range(128)]


def bcal_deck(header, netlist, rext, pcode, ncode):
    """Pad-replica node in the push and pull steps against the bias code.

    The push copy runs step 4 and the pull copy step 6, both at the calibrated codes, each with
    rext on its pin as in the chip. One boost_bias takes the code under search on both sides of
    the branch that is not live (b, with bias_swap low), whose outputs bias the replicas.
    A code is held for BCAL_WINDOW_NS while the search branch settles (1 pF on its node, 0.5 pF
    on rep_veqp). Operating points needed gmin stepping and cost more. Each code starts from the
    settled node of the one before, so the slow first step (code 0 to 1, time constant about
    1.3 ns at ss) decides the window. Against 10 ns windows and a 50 ps step ceiling, 4 ns and
    200 ps read the nodes to 0.43 mV at code 1 and 0.04 mV from code 4 on at ss, and to 0.05 mV
    at tt and ff, for a third of the CPU time. KLU and Gear integration move no node by more than
    0.021 mV and save about 30% of the CPU time, in the operating point at code 0 and in the
    sweep alike.
    """
    pbits = " ".join("vdd" if pcode >> k & 1 else "0" for k in range(7))
    nbits = " ".join("vdd" if ncode >> k & 1 else "0" for k in range(7))
    window = BCAL_WINDOW_NS
    lines = ["zcal_replica push and pull nodes against the bias code", f".include {header}",
             f".include {netlist}", "vdd vdd 0 {vdd}"]
    # bit k of the code is a square wave of period 2^(k+1) windows
    for k in range(5):
        half = 2 ** k * window
        lines.append(f"vcode{k} c{k} 0 pulse(0 {{vdd}} {half}n 20p 20p {half * 1000 - 20}p {2 * half}n)")
    lines += [f"xpush vdd 0 vdd 0 0 vdd {pbits} {nbits}",
              "+ veqp veqn tap_high tap_mid tap_low rext_push inp_push inn_push node_push zcal_replica",
              f"rrext_push rext_push 0 {rext:g}",
              f"xpull vdd 0 vdd 0 vdd vdd {pbits} {nbits}",
              "+ veqp veqn tap_high tap_mid tap_low rext_pull inp_pull inn_pull node_pull zcal_replica",
              f"rrext_pull rext_pull 0 {rext:g}",
              "xdiv vdd 0 vdd tap_high tap_mid tap_low ref_divider",
              "xbias vdd 0 0 0 0 0 0 0 0 0 0 0 veqp_live veqn_live c0 c1 c2 c3 c4 c0 c1 c2 c3 c4 0",
              "+ veqp veqn vdd boost_bias",
              ".option klu method=gear",
              f".tran 1p {32 * window}n 0 {BCAL_STEP_PS}p"]
    for code in range(32):
        at = (code + 1) * window * 1000 - 1
        lines.append(f".meas tran push{code} find v(node_push) at={at:g}p")
        lines.append(f".meas tran pull{code} find v(node_pull) at={at:g}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


LEVEL_FRACTION = {"mid": 0.5, "high": 0.82, "low": 0.18}
# the logic trims and applies the high trim on the fine unit
LEVEL_RANGE = calibration.CURVE_RANGE
# Code 30 is bisected on the zero code's grid in a window centred two steps below the zero
# code's flip, as (two steps, width) in cells of 0.23 mV. The two steps are those of the
# nominal tables at tt. On the nominal netlist and ten seeds at tt, ss and ff, code 30 fell
# 6.6 to 9.6 mV at the mid tap, 8.4 to 12.2 mV at the high tap and 9.6 to 19.2 mV at the low
# tap, at least 1.4 mV inside its window.
STEP_WINDOWS = {"mid": (31, 32), "high": (42, 32), "low": (51, 128)}
# Code 34 is bisected in a window of this many cells centred as far above the zero code's flip
# as code 30 fell below it. In the same runs it rose up to 2.1 mV less than that at the mid and
# high taps and up to 6.8 mV less at the low tap (seed01 at ss).
MIRROR_WINDOW_CELLS = {"mid": 32, "high": 32, "low": 128}
ZERO_STEPS = 10


def bisection(lines, steps):
    """Control lines that halve lo to hi steps times, one strobe each. The comparator decides 1
    when diff + offset > 0, so the flip lies between lo (0) and hi (1)."""
    lines += ["let n = 0",
              f"while n < {steps}",
              "  let mid = (lo + hi) / 2",
              "  alter vdiff dc = $&mid",
              # a transient that leaves no plot leaves this value, never the last decision
              "  let decision = 10",
              f"  {TABLE_STROBE_RUN}",
              "  if length(time) < 2",
              "    echo comparator_failed",
              "  end",
              f"  if time[length(time) - 1] < {TABLE_STROBE_END_S}",
              "    echo comparator_failed",
              "  end",
              "  let decision = v(out)[length(time) - 1] - v(vdd)[length(time) - 1] / 2",
              "  if abs(decision) > 1", "    echo comparator_failed", "  end",
              "  if decision > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
              "  destroy",
              "  let n = n + 1",
              "  let strobes = strobes + 1",
              "end"]


def comparator_deck(header, netlist, levels=LEVELS, start=None, dump=None, shift=0.0):
    """Offset at the zero code and trim step at each level, on the circuit of the cal_comparator bench.

    The zero code is bisected in ten strobes over -120 to +120.1 mV (0.23 mV), one transient each.
    No strobe falls on exactly zero, where the operating point of some seeds fails on equal inputs
    even from good start values (doc/notes/zout_comparator_deck_op.md). The comparator decides 1
    when diff + offset > 0, so the offset is minus the diff where the decision flips. The step
    comes from the offsets two codes either side of the zero, and the high level runs with
    cmp_range set, as the logic trims it. A transient that stops short of its end prints
    comparator_failed, so a lost operating point can never pass as a decision.

    A higher code lowers the offset, so code 30 flips about two steps below the zero code's flip
    and code 34 about as far above it. Each is bisected on the same grid in a window around that
    place (STEP_WINDOWS, MIRROR_WINDOW_CELLS), which finds the cell that the whole window would
    find in fewer strobes. A bisection that never left one edge of its window prints
    window_missed and runs over the whole window again.
    """
    bench = (ROOT / "benches" / "cells" / "cal_comparator_tb.sp").read_text()
    circuit = bench.split("\n.control")[0].splitlines()[1:]
    clocks = [index for index, line in enumerate(circuit) if line.startswith("vclk ")]
    if len(clocks) != 1:
        raise TablesError(f"the cal_comparator bench has {len(clocks)} vclk lines, not one")
    circuit[clocks[0]] = TABLE_CLOCK
    lines = ["cal_comparator offsets and trim steps", f".include {header}", f".include {netlist}"]
    if start:
        # the start values replace the bench's own, which only seed the first operating point
        lines.append(f".include {start}")
        circuit = [line for line in circuit if not line.startswith(".nodeset")]
    lines += circuit
    if dump:
        return "\n".join(lines + control(dump) + [".end"]) + "\n"
    below, above = TRIM_STEP_CODES
    names = (["lo", "hi", "mid", "n", "decision", "step", "strobes", "edge", "edge_lo", "edge_hi",
              "flip_lo", "flip_hi", "fall"] + [f"offset_{code}" for code in (TRIM_ZERO, below, above)])
    # every vector the loop keeps is made before the first analysis, or it would belong to that plot
    lines += [".control"] + [f"let {name} = 0" for name in names]
    whole = (f"let lo = {BISECTION_LO_V + shift:.7g}", f"let hi = {BISECTION_HI_V + shift:.7g}")
    cell = (BISECTION_HI_V - BISECTION_LO_V) / 2 ** ZERO_STEPS
    for level in levels:
        lines += [f"alter vlevel dc = {LEVEL_FRACTION[level]}", f"alter vrange dc = {LEVEL_RANGE[level]}",
                  f"alter vtrim dc = {TRIM_ZERO}", *whole]
        bisection(lines, ZERO_STEPS)
        lines += [f"let offset_{TRIM_ZERO} = -500 * (lo + hi)", "let flip_lo = lo", "let flip_hi = hi"]
        steps, width = STEP_WINDOWS[level]
        # the edges lie on the grid, so every digit of them is printed
        windows = ((below, width, f"let edge_lo = flip_lo - {(steps + width // 2) * cell!r}"),
                   (above, MIRROR_WINDOW_CELLS[level],
                    f"let edge_lo = flip_lo + fall - {MIRROR_WINDOW_CELLS[level] // 2 * cell!r}"))
        for trim, cells, low_edge in windows:
            lines += [f"alter vtrim dc = {trim}", low_edge, f"let edge_hi = edge_lo + {cells * cell!r}",
                      "let lo = edge_lo", "let hi = edge_hi"]
            bisection(lines, cells.bit_length() - 1)
            # a flip on either edge may lie outside the window
            lines += ["let edge = 0",
                      f"if lo < edge_lo + {cell / 10:.3g}", "  let edge = 1", "end",
                      f"if hi > edge_hi - {cell / 10:.3g}", "  let edge = 1", "end",
                      "if edge > 0", f"  echo window_missed_{level}_{trim}", f"  {whole[0]}", f"  {whole[1]}"]
            bisection(lines, ZERO_STEPS)
            lines += ["end", f"let offset_{trim} = -500 * (lo + hi)"]
            if trim == below:
                lines.append("let fall = flip_lo - lo")
        lines += [f"let step = (offset_{below} - offset_{above}) / {above - below}",
                  f'echo "offset_{level}_mv = $&offset_{TRIM_ZERO}"',
                  f'echo "trim_step_{level}_mv = $&step"']
    lines += ['echo "comparator_strobes = $&strobes"', "echo comparator_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Tables

def calibrated(pull_up, pull_down, rext):
    """The codes where the searches settle: pull-up nearest rext, pull-down nearest that pull-up."""
    pcode = min(range(128), key=lambda code: abs(pull_up[code] - rext))
    ncode = min(range(128), key=lambda code: abs(pull_down[code] - pull_up[pcode]))
    return pcode, ncode


def run_with_start(folder, name, make_deck, starts):
    """Run a deck from start values, found first by an operating point of this netlist if need be.

    starts maps a deck name to its .nodeset file, from an earlier seed or from here, and is filled
    in. The start values only seed Newton, so they cannot change the answer.
    """
    if name not in starts:
        dump = f"{name}_op.txt"
        ngspice(folder, f"{name}_op", make_deck(None, dump))
        start = folder / f"{name}_start.inc"
        start.write_text(nodeset_lines((folder / dump).read_text()))
        starts[name] = start
    return ngspice(folder, name, make_deck(starts[name], None))


def run_comparator(folder, header, netlist, levels, starts):
    """Log of the comparator deck, run a second time with its window moved if the first run fails.

    Now and then a strobe of the six-bit comparator loses its operating point or its transient
    (seed01 of the boost bench at ff, two strobes of 90, doc/notes/comparator_deck_retry.md).
    The second run moves every bisection step by WINDOW_SHIFT_V, which cannot move an offset by
    more than the resolution, and a second failure fails the tables.
    """
    def deck(shift):
        return lambda start, dump: comparator_deck(header, netlist, levels, start, dump, shift)

    try:
        return run_with_start(folder, "comparator", deck(0.0), starts)
    except TablesError as error:
        print(f"{error}; the comparator deck runs again with its window moved by "
              f"{WINDOW_SHIFT_V * 1e6:.0f} uV", file=sys.stderr)
    return ngspice(folder, "comparator_again", deck(WINDOW_SHIFT_V)(starts.get("comparator"), None))


def boost_part(path):
    """Push and pull nodes and the peak-tap comparator figures of a finished table."""
    try:
        nominal = json.loads(Path(path).read_text())
        part = {key: nominal[key] for key in ("push_node_v", "pull_node_v")}
        for key in ("comparator_offset_v", "comparator_trim_step_v"):
            part[key] = {level: float(nominal[key][level]) for level in ("high", "low")}
        zero = nominal["comparator_trim_zero"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TablesError(f"no boost part in {path}: {error}") from None
    # figures of another trim would be read around the wrong code
    if zero != TRIM_ZERO:
        raise TablesError(f"{path}: comparator_trim_zero is {zero!r}, not {TRIM_ZERO}")
    for key in ("push_node_v", "pull_node_v"):
        column = part[key]
        if not isinstance(column, list) or len(column) != 32 or not all(
                isinstance(v, (int, float)) and math.isfinite(v) for v in column):
            raise TablesError(f"{path}: {key} is not 32 finite numbers")
    return part


def write(header, netlist, rext, folder, corner=None, workers=2, boost_from=None, starts=None):
    """Run the calibration cells at the header's corner and write calibration_tables.json into folder.

    With boost_from (a finished table, such as the committed nominal one of the corner) the bias
    deck is not run: the push and pull nodes and the comparator figures at the peak taps come from
    that table, and the comparator is bisected at the mid tap only. The impedance steps then see
    this netlist's own replica, taps and mid-tap comparator, and the boost steps run through on
    the other table. starts, a dict, carries start values from one seed to the next.
    """
    starts = {} if starts is None else starts
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    name, vdd = corner_of(header.read_text())
    corner = corner or name
    levels = LEVELS if boost_from is None else ("mid",)
    borrowed = None if boost_from is None else boost_part(boost_from)

    def replica():
        log = run_with_start(folder, "codes", lambda start, dump: codes_deck(header, netlist, start, dump), starts)
        found = values(log, r"(?:up|down)\d+|tap_(?:mid|high|low)")
        if len(found) != 19:
            raise TablesError(f"codes deck printed {len(found)} of 19 values")
        pull_up = by_code([found[f"up{slot}"] for slot in range(8)], vdd)
        pull_down = by_code([found[f"down{slot}"] for slot in range(8)], vdd)
        pcode, ncode = calibrated(pull_up, pull_down, rext)
        bcal_log = None
        if borrowed is None:
            bcal_log = ngspice(folder, "bcal", bcal_deck(header, netlist, rext, pcode, ncode))
        return found, pull_up, pull_down, pcode, ncode, bcal_log

    # the bias-code deck needs the replica's codes, and runs beside the comparator
    with ThreadPoolExecutor(max_workers=workers) as pool:
        replica_run = pool.submit(replica)
        comparator_run = pool.submit(run_comparator, folder, header, netlist, levels, starts)
        errors = [run.exception() for run in (replica_run, comparator_run)]
    for error in errors:
        if error is not None:
            raise error
    found, pull_up, pull_down, pcode, ncode, bcal_log = replica_run.result()
    comparator_log = comparator_run.result()

    if "comparator_failed" in comparator_log or "comparator_done" not in comparator_log:
        raise TablesError(f"a comparator transient stopped early, see {folder / 'comparator.log'}")
    figures = values(comparator_log, r"(?:offset|trim_step)_(?:mid|high|low)_mv")
    if len(figures) != 2 * len(levels):
        raise TablesError(f"comparator deck printed {len(figures)} of {2 * len(levels)} figures")
    offset = {level: figures[f"offset_{level}_mv"] / 1000 for level in levels}
    step = {level: figures[f"trim_step_{level}_mv"] / 1000 for level in levels}

    if borrowed is None:
        nodes = values(bcal_log, r"(?:push|pull)\d+")
        if len(nodes) != 64:
            raise TablesError(f"bcal deck printed {len(nodes)} of 64 values")
        push = [nodes[f"push{code}"] for code in range(32)]
        pull = [nodes[f"pull{code}"] for code in range(32)]
    else:
        push, pull = borrowed["push_node_v"], borrowed["pull_node_v"]
        offset.update(borrowed["comparator_offset_v"])
        step.update(borrowed["comparator_trim_step_v"])

    tables = {
        "generator": GENERATOR,
        "corner": corner,
        "vdd": vdd,
        "rext_ohm": rext,
        "pull_up_ohm": pull_up,
        "pull_down_ohm": pull_down,
        "push_node_v": push,
        "pull_node_v": pull,
        "tap_mid_v": found["tap_mid"],
        "tap_high_v": found["tap_high"],
        "tap_low_v": found["tap_low"],
        "comparator_offset_v": {level: offset[level] for level in LEVELS},
        "comparator_trim_step_v": {level: step[level] for level in LEVELS},
        "comparator_trim_zero": TRIM_ZERO,
        "replica_codes": {"pcode": pcode, "ncode": ncode},
    }
    if boost_from is not None:
        tables["boost_from"] = str(boost_from)
    for key, value in tables.items():
        if isinstance(value, list) and not all(math.isfinite(v) for v in value):
            raise TablesError(f"{key} holds a value that is not finite")
    path = folder / "calibration_tables.json"
    path.write_text(json.dumps(tables, indent=1) + "\n")
    return path


def write_tables(env, folder):
    """write() with the names that signoff sets for a command bench."""
    rext = float(env.get("SIGNOFF_REXT", os.environ.get("SIGNOFF_REXT", 800))) * \
        (1 + float(env.get("SIGNOFF_REXTDEV", os.environ.get("SIGNOFF_REXTDEV", 0))))
    return write(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], rext, folder, env.get("SIGNOFF_CORNER"))


def crossing(nodes, target, rising):
    """First bias code whose node passes the target, or -1."""
    for code, value in enumerate(nodes):
        if (value >= target) if rising else (value <= target):
            return code
    return -1


def report(path):
    tables = json.loads(Path(path).read_text())
    print(f"pcode_table = {tables['replica_codes']['pcode']}")
    print(f"ncode_table = {tables['replica_codes']['ncode']}")
    print(f"bcal_p_table = {crossing(tables['push_node_v'], tables['tap_high_v'], True)}")
    print(f"bcal_n_table = {crossing(tables['pull_node_v'], tables['tap_low_v'], False)}")
    for level in LEVELS:
        print(f"offset_{level}_mv = {1000 * tables['comparator_offset_v'][level]:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run standalone at this corner of the limits (tt, ss, ff)")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own (standalone)")
    parser.add_argument("--name", help="corner name written into the tables, by default --corner (standalone)")
    parser.add_argument("--out", help="JSON file to write (standalone)")
    parser.add_argument("--seed", default=mismatch.NOMINAL, help="mismatch seed name (standalone)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            if not args.out:
                parser.error("--corner needs --out")
            name = args.name or args.corner
            folder = ROOT / "build" / "cal" / f"tables_{name}_{args.seed}"
            folder.mkdir(parents=True, exist_ok=True)
            header, rext = standalone_header(args.corner, folder, args.temp)
            netlist = standalone_netlist(folder, args.seed, corner_row(args.corner)["params"]["sigvt"])
            path = write(header, netlist, rext, folder, name, args.workers)
            Path(args.out).write_text(path.read_text())
        else:
            names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            missing = [name for name in names if not os.environ.get(name)]
            if missing:
                raise TablesError(f"not run by signoff and no --corner: {', '.join(missing)} unset")
            path = write_tables(dict(os.environ), Path(os.environ["SIGNOFF_DIR"]) / "tables")
        report(path)
    except (TablesError, OSError, ValueError, KeyError) as error:
        print(f"calibration_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
