#!/usr/bin/env python3
"""ser16to8 on the project's copies of the kit cells, at the corner signoff gives."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cpu_slots  # noqa: E402
import measure  # noqa: E402

DECK = ROOT / "benches/cells/ser16to8_tb.sp"
FIGURES = ("delay_min_ps", "delay_max_ps", "latency_ps", "order_errors")
BUILT = ("build/rtl/asap7_cells.sp", "build/rtl/ser16to8.sp")


class BenchError(RuntimeError):
    pass


def build_deck(header):
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    return f"{title}\n.include {header}\n{body.replace('$ROOT', str(ROOT))}"


def figures(log):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if match:
            found[name] = float(match.group(1))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    absent = [path for path in BUILT if not (ROOT / path).exists()]
    if absent:
        raise BenchError(f"{', '.join(absent)} missing; run make rtl first")

    # The deck includes the converted kit cells itself, because a deck run by signoff
    # would get the kit netlists with every parasitic resistor in place of them.
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    measure.write_spiceinit(folder)
    (folder / "ser16to8_tb.sp").write_text(build_deck(os.environ["SIGNOFF_HEADER"]))
    with cpu_slots.cpu_slot():
        result = subprocess.run(["ngspice", "-b", "ser16to8_tb.sp"], cwd=folder,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ser16to8_tb.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or "Timestep too small" in log:
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice did not finish the bench (exit {result.returncode}):\n{tail}")

    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"ser16to8_bench: {error}", file=sys.stderr)
        sys.exit(1)
