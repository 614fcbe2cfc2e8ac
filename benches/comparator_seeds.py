#!/usr/bin/env python3
"""cal_comparator offset at its zero code over the mismatch seeds, at each level and corner."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calibration_tables  # noqa: E402
import mismatch  # noqa: E402

SEEDS = mismatch.SEEDS
LEVELS = calibration_tables.LEVELS
# name: (corner of the limits, temperature in C or None for the corner's own)
CONDITIONS = {"tt": ("tt", None), "ss": ("ss", None), "ff": ("ff", None), "sscold": ("ss", 0)}
# the trim must reach this many sigma of the offset (project row comparator_trim_reach)
REACH_SIGMAS = 4.5
GENERATOR = "benches/comparator_seeds.py"


class SeedsError(RuntimeError):
    pass


# One seed

def parse(log):
    """Offsets in mV by level from a comparator deck's log; a partial or garbled log fails."""
    if "comparator_failed" in log or "comparator_done" not in log or calibration_tables.failed(log):
        raise SeedsError("a comparator transient failed or the deck stopped early")
    offsets = {}
    for level in LEVELS:
        found = re.findall(rf"^offset_{level}_mv\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SeedsError(f"the deck printed offset_{level}_mv {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise SeedsError(f"offset_{level}_mv is {found[0]!r}") from None
        if not math.isfinite(value):
            raise SeedsError(f"offset_{level}_mv is {value}")
        offsets[level] = value
    return offsets


def measure(condition, seed, folder):
    """Bisect one seed's offsets at every level with the tables' comparator deck."""
    corner, temp = CONDITIONS[condition]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    calibration_tables.spiceinit(folder)
    header, _ = calibration_tables.standalone_header(corner, folder, temp)
    sigvt = calibration_tables.corner_row(corner)["params"]["sigvt"]
    netlist = calibration_tables.standalone_netlist(folder, seed, sigvt)
    log = calibration_tables.run_comparator(folder, header, netlist, LEVELS, {})
    return parse(log)


# Table of every seed

def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def check(table):
    """Raise unless the table holds every seed at every level, as finite numbers, for each condition."""
    if not isinstance(table, dict) or not table:
        raise SeedsError("the table holds no condition")
    for condition, seeds in table.items():
        if condition not in CONDITIONS:
            raise SeedsError(f"unknown condition {condition!r}")
        if not isinstance(seeds, dict) or sorted(seeds) != SEEDS:
            found = sorted(seeds) if isinstance(seeds, dict) else seeds
            raise SeedsError(f"{condition}: seeds {found} instead of {SEEDS[0]} to {SEEDS[-1]}")
        for seed, offsets in seeds.items():
            if not isinstance(offsets, dict) or sorted(offsets) != sorted(LEVELS):
                raise SeedsError(f"{condition} {seed}: levels {offsets!r}")
            for level, value in offsets.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SeedsError(f"{condition} {seed} {level}: {value!r} is no offset")


def summary(table):
    """rms by condition and level, and the largest of them with where it lies."""
    check(table)
    spread = {condition: {level: rms([seeds[seed][level] for seed in SEEDS]) for level in LEVELS}
              for condition, seeds in table.items()}
    worst = max(((value, condition, level) for condition, row in spread.items() for level, value in row.items()),
                key=lambda item: item[0])
    return {"rms_mv": spread, "sigma_mv": worst[0], "sigma_at": [worst[1], worst[2]],
            "reach_needed_mv": REACH_SIGMAS * worst[0]}


def report(table):
    result = summary(table)
    lines = []
    for condition, seeds in table.items():
        lines.append(f"{condition}: offset at the zero code (mV), " + ", ".join(LEVELS))
        for seed in SEEDS:
            lines.append(f"  {seed} " + " ".join(f"{seeds[seed][level]:8.2f}" for level in LEVELS))
        lines.append("  rms    " + " ".join(f"{result['rms_mv'][condition][level]:8.2f}" for level in LEVELS))
    lines.append(f"sigma_mv = {result['sigma_mv']:.2f}")
    lines.append(f"sigma_at = {' '.join(result['sigma_at'])}")
    lines.append(f"reach_needed_mv = {result['reach_needed_mv']:.1f}")
    return "\n".join(lines) + "\n"


def run(conditions, folder, workers):
    jobs = [(condition, seed) for condition in conditions for seed in SEEDS]

    def one(job):
        condition, seed = job
        offsets = measure(condition, seed, Path(folder) / condition / seed)
        print(f"{condition} {seed} " + " ".join(f"{offsets[level]:.2f}" for level in LEVELS), file=sys.stderr)
        return offsets

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    table = {condition: {} for condition in conditions}
    for (condition, seed), offsets in zip(jobs, results):
        table[condition][seed] = offsets
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=sorted(CONDITIONS), default=["tt", "ss", "ff", "sscold"],
                        help="sscold is ss at 0 C")
    parser.add_argument("--out", help="run folder; offsets.json goes into it")
    parser.add_argument("--table", help="print the summary of an offsets.json instead of simulating")
    parser.add_argument("--workers", type=int, default=2, help="seeds at once")
    args = parser.parse_args(argv)
    if bool(args.out) == bool(args.table):
        parser.error("give --out or --table")
    try:
        if args.table:
            data = json.loads(Path(args.table).read_text())
            table = data.get("offsets_mv") if isinstance(data, dict) else None
        else:
            table = run(args.corners, args.out, args.workers)
            check(table)
            path = Path(args.out) / "offsets.json"
            path.write_text(json.dumps({"generator": GENERATOR, "offsets_mv": table}, indent=1) + "\n")
        sys.stdout.write(report(table))
    except (SeedsError, calibration_tables.TablesError, OSError, ValueError) as error:
        print(f"comparator_seeds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
