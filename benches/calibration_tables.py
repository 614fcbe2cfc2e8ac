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
sys.path.insert(0, str(ROOT / "benches"))

import mismatch  # noqa: E402

GENERATOR = "benches/calibration_tables.py"
CELLS = ("zcal_replica", "sst_segment", "ref_divider", "cal_comparator", "boost_bias")
LEVELS = ("mid", "high", "low")

# The replica is read at code 0 and at each single group, 400 ps a code, and the other codes
# are built from those by adding group currents (see codes_deck).
GROUP_WINDOW_PS = 400
BCAL_WINDOW_NS = 10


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


def standalone_header(corner, folder):
    """The header that signoff writes for a corner, from the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "toggletx.limits.toml").read_text())
    rows = [row for row in limits["corner"] if row["name"] == corner]
    if not rows:
        raise TablesError(f"no corner {corner!r} in the limits")
    row = rows[0]
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    model = pdk / "models" / "ngspice" / f"7nm_{row['process'].upper()}.pm"
    if not model.exists():
        raise TablesError(f"{model} is missing")
    lines = [f"* {corner}", f".include {model}", ".option seed=1 rshunt=1e9", f".temp {row['temp']}",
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
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Simulation interrupted", log, re.M):
        raise TablesError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return log


def values(log, pattern):
    found = {m.group(1): float(m.group(2)) for m in re.finditer(
        r"^(%s)\s*=\s*([-+0-9.eE]+)" % pattern, log, re.MULTILINE)}
    return found


# Decks

def codes_deck(header, netlist):
    """Replica current of the rext pull-up set and the pull-down set at code 0 and each single group.

    Both copies hold their pins at VDD/2, so every group passes its own current into a fixed node
    and the current at any code is the code-0 current plus the change of each group it enables.
    A sweep of all 128 codes was still up to 2% short of its final value 30 ps after a carry,
    because the leg mid-nodes settle slowly, and a window long enough for all codes costs 25 ns.
    Group g is on in window g + 1 and rises 30 ps after the previous group has fallen.
    """
    window = GROUP_WINDOW_PS
    lines = ["zcal_replica group currents", f".include {header}", f".include {netlist}", "vdd vdd 0 {vdd}"]
    for group in range(7):
        start = (group + 1) * window + 30
        lines.append(f"vcode{group} c{group} 0 pulse(0 {{vdd}} {start}p 5p 5p {window - 35}p 1)")
    lines += ["xup vdd 0 vdd vdd 0 0 c0 c1 c2 c3 c4 c5 c6 0 0 0 0 0 0 0",
              "+ vdd 0 tap_high tap_mid tap_low node_up inp_up inn_up open_up zcal_replica",
              "vforce_up node_up 0 {vdd/2}",
              "xdown vdd 0 vdd 0 vdd 0 0 0 0 0 0 0 0 c0 c1 c2 c3 c4 c5 c6",
              "+ vdd 0 tap_high tap_mid tap_low open_down inp_down inn_down node_down zcal_replica",
              "vforce_down node_down 0 {vdd/2}",
              "xdiv vdd 0 vdd tap_high tap_mid tap_low ref_divider",
              f".tran 1p {8 * window}p 0 5p"]
    for slot in range(8):
        at = (slot + 1) * window - 1
        lines.append(f".meas tran up{slot} find i(vforce_up) at={at}p")
        lines.append(f".meas tran down{slot} find i(vforce_down) at={at}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def by_code(currents, vdd):
    """Resistance at every code from the code-0 current and the current of each group alone.

    The currents keep their signs, because the leakage of the disabled legs at code 0 can flow
    the other way. At code 0 the table holds that leakage as a resistance.
    """
    sign = 1.0 if currents[7] > 0 else -1.0
    base = sign * currents[0]
    steps = [sign * currents[group + 1] - base for group in range(7)]
    return [vdd / 2 / abs(base + sum(steps[g] for g in range(7) if code >> g & 1)) for code in range(128)]


def bcal_deck(header, netlist, rext, pcode, ncode):
    """Pad-replica node in the push and pull steps against the bias code.

    The push copy runs step 4 and the pull copy step 6, both at the calibrated codes, each with
    rext on its pin as in the chip. One boost_bias takes the code under search on both sides of
    the branch that is not live (b, with bias_swap low), whose outputs bias the replicas.
    A code is held for BCAL_WINDOW_NS, well past the settling of the search branch (1 pF on its
    node, 0.5 pF on rep_veqp). Operating points needed gmin stepping and cost more.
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
              "+ veqp veqn boost_bias",
              f".tran 1p {32 * window}n 0 50p"]
    for code in range(32):
        at = (code + 1) * window * 1000 - 1
        lines.append(f".meas tran push{code} find v(node_push) at={at:g}p")
        lines.append(f".meas tran pull{code} find v(node_pull) at={at:g}p")
    for tap in ("mid", "high", "low"):
        lines.append(f".meas tran tap_{tap} find v(tap_{tap}) at={32 * window * 1000 - 1:g}p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def comparator_deck(header, netlist):
    bench = (ROOT / "benches" / "cells" / "cal_comparator_tb.sp").read_text().splitlines()
    return "\n".join(["cal_comparator offsets and trim steps", f".include {header}",
                      f".include {netlist}"] + bench[1:]) + "\n"


# Tables

def calibrated(pull_up, pull_down, rext):
    """The codes where the searches settle: pull-up nearest rext, pull-down nearest that pull-up."""
    pcode = min(range(128), key=lambda code: abs(pull_up[code] - rext))
    ncode = min(range(128), key=lambda code: abs(pull_down[code] - pull_up[pcode]))
    return pcode, ncode


def write(header, netlist, rext, folder, corner=None, workers=2):
    """Run the calibration cells at the header's corner and write calibration_tables.json into folder."""
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    name, vdd = corner_of(header.read_text())
    corner = corner or name

    with ThreadPoolExecutor(max_workers=workers) as pool:
        codes_run = pool.submit(ngspice, folder, "codes", codes_deck(header, netlist))
        comparator_run = pool.submit(ngspice, folder, "comparator", comparator_deck(header, netlist))
        codes_log = codes_run.result()
        comparator_log = comparator_run.result()

    found = values(codes_log, r"(?:up|down)\d+")
    if len(found) != 16:
        raise TablesError(f"codes deck printed {len(found)} of 16 currents")
    pull_up = by_code([found[f"up{slot}"] for slot in range(8)], vdd)
    pull_down = by_code([found[f"down{slot}"] for slot in range(8)], vdd)
    pcode, ncode = calibrated(pull_up, pull_down, rext)

    bcal_log = ngspice(folder, "bcal", bcal_deck(header, netlist, rext, pcode, ncode))
    nodes = values(bcal_log, r"(?:push|pull)\d+|tap_(?:mid|high|low)")
    if len(nodes) != 67:
        raise TablesError(f"bcal deck printed {len(nodes)} of 67 values")

    offsets = values(comparator_log, r"(?:offset|trim_step)_(?:mid|high|low)_mv")
    if len(offsets) != 6:
        raise TablesError(f"comparator deck printed {len(offsets)} of 6 figures")

    tables = {
        "generator": GENERATOR,
        "corner": corner,
        "vdd": vdd,
        "rext_ohm": rext,
        "pull_up_ohm": pull_up,
        "pull_down_ohm": pull_down,
        "push_node_v": [nodes[f"push{code}"] for code in range(32)],
        "pull_node_v": [nodes[f"pull{code}"] for code in range(32)],
        "tap_mid_v": nodes["tap_mid"],
        "tap_high_v": nodes["tap_high"],
        "tap_low_v": nodes["tap_low"],
        "comparator_offset_v": {level: offsets[f"offset_{level}_mv"] / 1000 for level in LEVELS},
        "comparator_trim_step_v": {level: offsets[f"trim_step_{level}_mv"] / 1000 for level in LEVELS},
        "replica_codes": {"pcode": pcode, "ncode": ncode},
    }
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
    parser.add_argument("--out", help="JSON file to write (standalone)")
    parser.add_argument("--seed", default=mismatch.NOMINAL, help="mismatch seed name (standalone)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            if not args.out:
                parser.error("--corner needs --out")
            folder = ROOT / "build" / "cal" / f"tables_{args.corner}_{args.seed}"
            folder.mkdir(parents=True, exist_ok=True)
            header, rext = standalone_header(args.corner, folder)
            limits = tomllib.loads((ROOT / "signoff" / "toggletx.limits.toml").read_text())
            sigvt = [row for row in limits["corner"] if row["name"] == args.corner][0]["params"]["sigvt"]
            netlist = standalone_netlist(folder, args.seed, sigvt)
            path = write(header, netlist, rext, folder, args.corner, args.workers)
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
