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
FIGURES = ["boost_code0_db", "boost_full_db", "boost_full_fall_db", "push_full_db", "pull_full_db",
           "push_delay_ps", "pull_delay_ps", "push_current_ma", "pull_current_ma",
           "replica_push_ua", "replica_pull_ua"]


def simulate(corner, bcalp, bcaln, out_root):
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
          f"pull {values['pull_full_db']:.2f} dB", flush=True)
    return values


def search(out_root):
    # both codes are bisected together, since push on the P pad hardly sees bcal_n and pull hardly sees bcal_p
    low = {"p": 0, "n": 0}
    high = {"p": 31, "n": 31}
    seen = {"p": {}, "n": {}}
    while high["p"] - low["p"] > 1 or high["n"] - low["n"] > 1:
        code = {side: (low[side] + high[side]) // 2 for side in "pn"}
        values = simulate("tt", code["p"], code["n"], out_root)
        for side, name in (("p", "push_full_db"), ("n", "pull_full_db")):
            seen[side][code[side]] = values[name]
            if high[side] - low[side] > 1:
                if values[name] < TARGET_DB:
                    low[side] = code[side]
                else:
                    high[side] = code[side]

    # the ends of each bracket that were never run are run once
    while True:
        missing = {side: next((c for c in (low[side], high[side]) if c not in seen[side]), None) for side in "pn"}
        if missing["p"] is None and missing["n"] is None:
            break
        code = {side: missing[side] if missing[side] is not None else low[side] for side in "pn"}
        values = simulate("tt", code["p"], code["n"], out_root)
        seen["p"].setdefault(code["p"], values["push_full_db"])
        seen["n"].setdefault(code["n"], values["pull_full_db"])

    return {side: min((low[side], high[side]), key=lambda c: abs(seen[side][c] - TARGET_DB)) for side in "pn"}


def write_table(path, codes, results):
    rows = ["| Corner | boost_code0_db | boost_full_db | boost_full_fall_db | push_full_db | pull_full_db "
            "| push_delay_ps | pull_delay_ps | replica_push_ua | replica_pull_ua |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for corner, values in results.items():
        rows.append(f"| {corner} | " + " | ".join(f"{values[name]:.2f}" if name.endswith("db") else f"{values[name]:.1f}"
                                                for name in ("boost_code0_db", "boost_full_db", "boost_full_fall_db",
                                                             "push_full_db", "pull_full_db", "push_delay_ps",
                                                             "pull_delay_ps", "replica_push_ua", "replica_pull_ua"))
                    + " |")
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
    parser.add_argument("--doc", default="doc/boost_codes.md", help="document whose results table is rewritten")
    args = parser.parse_args()

    out_root = Path(args.out)
    if args.codes:
        codes = {"p": args.codes[0], "n": args.codes[1]}
    else:
        codes = search(out_root)

    results = {corner: simulate(corner, codes["p"], codes["n"], out_root) for corner in ("tt", "ss", "ff")}
    write_table(Path(args.doc), codes, results)


if __name__ == "__main__":
    main()
