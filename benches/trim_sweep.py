#!/usr/bin/env python3
"""Offset of cal_comparator at every trim code of one level, on the circuit of its bench."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import calibration  # noqa: E402
import calibration_tables  # noqa: E402
import cpu_slots  # noqa: E402

GENERATOR = "benches/trim_sweep.py"
CODES = 64
LEVEL_FRACTION = calibration_tables.LEVEL_FRACTION

# The first code is bisected over -400 to +400.1 mV. Every later code starts from the flip of the
# code before, because a higher code lowers the offset: the window runs from 10 mV below that flip
# to 30 mV above it. A bisection that never left one edge of its window fails the sweep, since the
# flip can then be a step the wrong way or one larger than the window.
FIRST_WINDOW_V = (-0.4, 0.4001)
STEPS_FIRST = 12
WINDOW_BELOW_V = 0.010
WINDOW_ABOVE_V = 0.030
STEPS = 8


class SweepError(RuntimeError):
    pass


def sweep_deck(header, netlist, level, trim_range):
    bench = (ROOT / "benches" / "cells" / "cal_comparator_tb.sp").read_text()
    circuit = bench.split("\n.control")[0].splitlines()[1:]
    lo, hi = FIRST_WINDOW_V
    lines = ["cal_comparator offset at every trim code", f".include {header}", f".include {netlist}"]
    lines += circuit
    lines += [".control", "let lo = 0", "let hi = 0", "let mid = 0", "let n = 0", "let decision = 0",
              "let flip = 0", "let offset = 0", "let edge = 0", "let steps = 0",
              f"alter vlevel dc = {LEVEL_FRACTION[level]}", f"alter vrange dc = {trim_range}"]
    for code in range(CODES):
        if code == 0:
            lines += [f"let lo = {lo}", f"let hi = {hi}", f"let steps = {STEPS_FIRST}"]
        else:
            lines += [f"let lo = flip - {WINDOW_BELOW_V}", f"let hi = flip + {WINDOW_ABOVE_V}", f"let steps = {STEPS}"]
        lines += [f"alter vtrim dc = {code}", "let n = 0",
                  "let edge = 0",
                  "while n < steps",
                  "  let mid = (lo + hi) / 2",
                  "  alter vdiff dc = $&mid",
                  f"  {calibration_tables.STROBE_RUN}",
                  f"  if time[length(time) - 1] < {calibration_tables.STROBE_END_S}",
                  "    echo sweep_failed",
                  "  end",
                  "  let decision = v(out)[length(time) - 1] - v(vdd)[length(time) - 1] / 2",
                  "  if decision > 0", "    let hi = mid", "  else", "    let lo = mid", "  end",
                  "  destroy",
                  "  let n = n + 1",
                  "end"]
        if code > 0:
            lines += [f"if lo < flip - {WINDOW_BELOW_V} + 1e-6", "  let edge = 1", "end",
                      f"if hi > flip + {WINDOW_ABOVE_V} - 1e-6", "  let edge = 1", "end"]
        lines += ["let flip = (lo + hi) / 2", "let offset = -1000 * flip",
                  f'echo "offset_{code}_mv = $&offset"', f'echo "edge_{code} = $&edge"']
    lines += ["echo sweep_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Offsets in mV by code from a sweep log; anything short of a whole clean sweep fails."""
    if "sweep_failed" in log or "sweep_done" not in log or calibration_tables.failed(log):
        raise SweepError("a transient of the sweep failed or the sweep stopped early")
    offsets = {int(m.group(1)): float(m.group(2))
               for m in re.finditer(r"^offset_(\d+)_mv = (\S+)$", log, re.MULTILINE)}
    edges = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^edge_(\d+) = (\S+)$", log, re.MULTILINE)}
    if sorted(offsets) != list(range(CODES)) or sorted(edges) != list(range(CODES)):
        raise SweepError(f"the sweep printed {len(offsets)} offsets and {len(edges)} window flags of {CODES}")
    hit = [code for code, flag in sorted(edges.items()) if flag]
    if hit:
        raise SweepError(f"the flip of code {hit[0]} lies at an edge of its window")
    return [offsets[code] for code in range(CODES)]


def figures(offsets, zero=calibration_tables.TRIM_ZERO):
    """Reach, steps and monotonicity of one level's offsets, in mV."""
    if len(offsets) != CODES:
        raise SweepError(f"{len(offsets)} offsets, expected {CODES}")
    steps = [offsets[code] - offsets[code + 1] for code in range(CODES - 1)]
    return {
        "reach_up_mv": offsets[0] - offsets[zero],
        "reach_down_mv": offsets[zero] - offsets[CODES - 1],
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "step_min_code": steps.index(min(steps)),
        "step_max_code": steps.index(max(steps)),
        "monotonic": int(all(step > 0 for step in steps)),
    }


def run(corner, level, trim_range, folder, temp=None):
    """Offsets in mV by code, and the CPU seconds of the ngspice run."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    calibration_tables.spiceinit(folder)
    header, _ = calibration_tables.standalone_header(corner, folder, temp)
    netlist = ROOT / "build" / "cells" / "cal_comparator.spice"
    if not netlist.exists():
        raise SweepError(f"{netlist} is missing; run make cells")
    (folder / "sweep.sp").write_text(sweep_deck(header, netlist, level, trim_range))
    with cpu_slots.cpu_slot(), open(folder / "sweep.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise SweepError(f"ngspice failed, see {folder / 'sweep.log'}")
    return parse((folder / "sweep.log").read_text()), usage.ru_utime + usage.ru_stime


# Trim curve of a calibration table: each level swept on the unit that the logic trims it on

def curve_part(offsets_mv, corner, temp):
    """The table keys of a trim curve from each level's offsets in mV."""
    if sorted(offsets_mv) != sorted(calibration.LEVELS):
        raise SweepError(f"a curve needs the levels {', '.join(calibration.LEVELS)}, "
                         f"found {', '.join(sorted(offsets_mv))}")
    for level, offsets in offsets_mv.items():
        if len(offsets) != CODES:
            raise SweepError(f"{len(offsets)} offsets at level {level}, expected {CODES}")
    return {
        calibration.CURVE_KEY: {level: [value / 1000 for value in offsets_mv[level]]
                                for level in calibration.LEVELS},
        calibration.CURVE_RUN_KEY: {"generator": GENERATOR, "corner": corner, "temp": temp,
                                    "cmp_range": dict(calibration.CURVE_RANGE)},
    }


def add_curve(table, part):
    """Writes a trim curve into a table file of benches/calibration_tables.py, replacing any
    curve it had. The file is changed only if the table with the curve reads back clean."""
    table = Path(table)
    try:
        raw = json.loads(table.read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"cannot read the table {table}: {error}") from None
    if not isinstance(raw, dict) or raw.get("generator") != calibration_tables.GENERATOR:
        raise SweepError(f"{table} was not written by {calibration_tables.GENERATOR}")
    if raw.get("comparator_trim_zero") != calibration_tables.TRIM_ZERO:
        raise SweepError(f"{table}: comparator_trim_zero is {raw.get('comparator_trim_zero')!r}, "
                         f"not {calibration_tables.TRIM_ZERO}")
    raw.update(part)
    trial = table.with_name(table.name + ".new")
    trial.write_text(json.dumps(raw, indent=1) + "\n")
    try:
        calibration.load_tables(trial)
    except calibration.TableError as error:
        trial.unlink()
        raise SweepError(str(error).replace(trial.name, table.name)) from None
    trial.replace(table)


def corner_temp(corner):
    try:
        return calibration_tables.corner_row(corner)["temp"]
    except calibration_tables.TablesError as error:
        raise SweepError(str(error)) from None


def sweep_table(corner, temp, folder, table, workers=3):
    """Sweeps every level and writes the curve into the table; returns offsets and CPU s by level."""
    folder = Path(folder)
    temp = corner_temp(corner) if temp is None else temp
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {level: pool.submit(run, corner, level, calibration.CURVE_RANGE[level], folder / level, temp)
                for level in calibration.LEVELS}
        errors = [(level, result.exception()) for level, result in runs.items()]
    for level, error in errors:
        if error is not None:
            raise SweepError(f"level {level}: {error}") from error
    done = {level: result.result() for level, result in runs.items()}
    add_curve(table, curve_part({level: offsets for level, (offsets, _) in done.items()}, corner, temp))
    return done


def print_sweep(offsets, cpu_s, prefix=""):
    result = figures(offsets)
    print(" ".join(f"{code}:{value:.2f}" for code, value in enumerate(offsets)))
    for name, value in result.items():
        print(f"{prefix}{name} = {value:.3f}" if isinstance(value, float) else f"{prefix}{name} = {value}")
    print(f"{prefix}cpu_s = {cpu_s:.0f}")
    return result["monotonic"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corner of the limits (tt, ss, ff)")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own")
    parser.add_argument("--level", choices=sorted(LEVEL_FRACTION))
    parser.add_argument("--range", type=int, default=0, choices=(0, 1), help="cmp_range")
    parser.add_argument("--table", help="calibration table file to write every level's curve into")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once (with --table)")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    if bool(args.level) == bool(args.table):
        parser.error("give either --level or --table")
    if args.table and args.range:
        parser.error("--table sweeps each level on the unit that the logic trims it on; --range is not taken")
    try:
        if args.table:
            done = sweep_table(args.corner, args.temp, args.out, args.table, args.workers)
        else:
            done = {args.level: run(args.corner, args.level, args.range, args.out, args.temp)}
        monotonic = [print_sweep(offsets, cpu_s, f"{level}_" if args.table else "")
                     for level, (offsets, cpu_s) in done.items()]
    except (SweepError, calibration_tables.TablesError, OSError) as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    return 0 if all(monotonic) else 2


if __name__ == "__main__":
    sys.exit(main())
