#!/usr/bin/env python3
"""Find the bcal_p and bcal_n codes that give 7 dB at full boost code, and check them at every corner."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/toggletx.toml"
BENCH = "boost_tb"
TARGET_DB = 7.0
STEP_DB = 0.13
MAX_RUNS = 8
FIGURES = ["boost_code0_db", "boost_full_db", "boost_full_fall_db", "push_full_db", "pull_full_db",
           "main_rise_ps", "push_delay_ps", "pull_delay_ps", "boost_align_ps", "push_current_ma",
           "pull_current_ma", "replica_push_ua", "replica_pull_ua", "toggle_width_ps",
           "boost_on_min_ps", "boost_on_max_ps", "boost_gap_min_ps"]
COLUMNS = ["boost_code0_db", "boost_full_db", "boost_full_fall_db", "push_full_db", "pull_full_db",
           "boost_align_ps", "toggle_width_ps", "boost_on_min_ps", "boost_on_max_ps", "boost_gap_min_ps",
           "replica_push_ua", "replica_pull_ua"]


RUNS = {}


def simulate(corner, bcalp, bcaln, out_root):
    if (corner, bcalp, bcaln) in RUNS:
        return RUNS[corner, bcalp, bcaln]
    out = out_root / f"{corner}_p{bcalp}_n{bcaln}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
               "--at", f"bcalp={bcalp}", "--at", f"bcaln={bcaln}", "--out", str(out)]
    subprocess.run(command, check=True, capture_output=True, text=True)
    logs = list(out.glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != 1:
        sys.exit(f"no single run log under {out}")
    text = logs[0].read_text()
    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match or match.group(1) == "failed":
            sys.exit(f"{name} missing or failed in {logs[0]}")
        values[name] = float(match.group(1))
    print(f"{corner} bcal_p={bcalp} bcal_n={bcaln}: push {values['push_full_db']:.2f} dB, "
          f"pull {values['pull_full_db']:.2f} dB, alignment {values['boost_align_ps']:.1f} ps", flush=True)
    RUNS[corner, bcalp, bcaln] = values
    return values


def search(out_root, start):
    # Both codes move together, since push on the P pad hardly sees bcal_n and pull hardly sees bcal_p.
    # Each run steps a code by its distance from the target over the step of about 0.13 dB, and the
    # search ends when every code has a run on each side of the target.
    seen = {"p": {}, "n": {}}
    code = dict(start)
    for _ in range(MAX_RUNS):
        values = simulate("tt", code["p"], code["n"], out_root)
        seen["p"][code["p"]] = values["push_full_db"]
        seen["n"][code["n"]] = values["pull_full_db"]
        done = True
        for side in "pn":
            below = [c for c, db in seen[side].items() if db < TARGET_DB]
            above = [c for c, db in seen[side].items() if db >= TARGET_DB]
            if below and above and min(above) - max(below) == 1:
                continue
            if not above and max(seen[side]) == 31 or not below and min(seen[side]) == 0:
                continue
            done = False
            db = seen[side][code[side]]
            step = round((TARGET_DB - db) / STEP_DB)
            if step == 0:
                step = 1 if db < TARGET_DB else -1
            target = min(31, max(0, code[side] + step))
            if below and above:
                target = min(max(target, max(below) + 1), min(above) - 1)
            while target in seen[side]:
                target += 1 if db < TARGET_DB else -1
            code[side] = min(31, max(0, target))
        if done:
            break
    else:
        sys.exit(f"no bracket around {TARGET_DB} dB after {MAX_RUNS} runs")
    return {side: min(seen[side], key=lambda c: abs(seen[side][c] - TARGET_DB)) for side in "pn"}


def write_table(path, codes, results):
    rows = ["| Corner | " + " | ".join(COLUMNS) + " |", "|---" * (len(COLUMNS) + 1) + "|"]
    for corner, values in results.items():
        cells = [f"{values[name]:.2f}" if name.endswith("db") else f"{values[name]:.1f}" for name in COLUMNS]
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    table = "\n".join(rows)
    text = path.read_text()
    begin, end = "<!-- results begin -->", "<!-- results end -->"
    if begin in text and end in text:
        head, rest = text.split(begin, 1)
        tail = rest.split(end, 1)[1]
        text = f"{head}{begin}\n\nbcal_p = {codes['p']}, bcal_n = {codes['n']}\n\n{table}\n\n{end}{tail}"
        path.write_text(text)
    print(f"bcal_p = {codes['p']}, bcal_n = {codes['n']}")
    print(table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/boost_sweep", help="folder for the runs")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("BCALP", "BCALN"),
                        help="skip the search and check these codes")
    parser.add_argument("--start", nargs=2, type=int, default=(15, 13), metavar=("BCALP", "BCALN"),
                        help="codes of the first run of the search")
    parser.add_argument("--doc", default="doc/boost_codes.md", help="document whose results table is rewritten")
    args = parser.parse_args()

    out_root = Path(args.out)
    if args.codes:
        codes = {"p": args.codes[0], "n": args.codes[1]}
    else:
        codes = search(out_root, {"p": args.start[0], "n": args.start[1]})

    results = {corner: simulate(corner, codes["p"], codes["n"], out_root) for corner in ("tt", "ss", "ff")}
    write_table(Path(args.doc), codes, results)


if __name__ == "__main__":
    main()
