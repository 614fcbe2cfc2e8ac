#!/usr/bin/env python3
"""Offset of cal_comparator at every trim code of one level, on the circuit of its bench."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibration_tables  # noqa: E402
import cpu_slots  # noqa: E402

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
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    calibration_tables.spiceinit(folder)
    header, _ = calibration_tables.standalone_header(corner, folder, temp)
    netlist = ROOT / "build" / "cells" / "cal_comparator.spice"
    if not netlist.exists():
        raise SweepError(f"{netlist} is missing; run make cells")
    (folder / "sweep.sp").write_text(sweep_deck(header, netlist, level, trim_range))
    with cpu_slots.cpu_slot():
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed, see {folder / 'sweep.log'}")
    return parse(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, help="corner of the limits (tt, ss, ff)")
    parser.add_argument("--temp", type=float, help="temperature in C instead of the corner's own")
    parser.add_argument("--level", required=True, choices=sorted(LEVEL_FRACTION))
    parser.add_argument("--range", type=int, default=0, choices=(0, 1), help="cmp_range")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        offsets = run(args.corner, args.level, args.range, args.out, args.temp)
        result = figures(offsets)
    except (SweepError, calibration_tables.TablesError, OSError) as error:
        print(f"trim_sweep: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{code}:{value:.2f}" for code, value in enumerate(offsets)))
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0 if result["monotonic"] else 2


if __name__ == "__main__":
    sys.exit(main())
