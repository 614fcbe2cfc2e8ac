#!/usr/bin/env python3
"""Power budget of the slice, block by block, from the energy bench's supply currents."""

import argparse
import json
import math
import sys
from pathlib import Path

UI_S = 62.5e-12

# Routed tx_digital at tt from OpenROAD in traffic, with random words on word_i and every
# other input still (flow bench, power_tt_uw, of the run the flow document names). It covers
# the whole logic, ser16to8 included, which the energy bench measures on its own as the
# ser16to8 block. A PRBS check with random loopback words raises it to 1133 uW
# (power_tt_prbs_check_uw).
LOGIC_POWER_UW = 105.0

# supply groups of the energy bench, in the order of the budget table
BLOCKS = {
    "driver_legs": "SST driver legs and shunt legs",
    "predrivers": "predrivers",
    "boost_currents": "boost current sources",
    "boost_switch_drive": "boost switch drive",
    "bias_replica": "boost bias replica",
    "serialiser": "serialiser (8:4 muxes, RZ flops, toggle, latch)",
    "clock_buffers": "local clock buffers",
    "ser16to8": "ser16to8 (kit cells)",
}


class BudgetError(RuntimeError):
    pass


def budget(blocks_fj, total_fj):
    """Rows (block, fJ a bit, uW, share of the sum), the sum of the blocks and its gap to the total.

    blocks_fj holds each block's energy a bit and total_fj the slice supply's. Every block must be
    there, because a missing one would pass as a budget that closes.
    """
    missing = [block for block in BLOCKS if block not in blocks_fj]
    unknown = [block for block in blocks_fj if block not in BLOCKS]
    if missing or unknown:
        raise BudgetError(f"missing blocks {missing}, unknown blocks {unknown}")
    values = [blocks_fj[block] for block in BLOCKS] + [total_fj]
    if not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values):
        raise BudgetError(f"a block's energy is not a finite number: {values}")
    if total_fj <= 0:
        raise BudgetError(f"the slice's total energy is {total_fj} fJ a bit, not positive")
    summed = sum(blocks_fj[block] for block in BLOCKS)
    rows = [(block, blocks_fj[block], blocks_fj[block] * 1e-15 / UI_S * 1e6, blocks_fj[block] / summed)
            for block in BLOCKS]
    return rows, summed, total_fj - summed


def logic_energy_fj(power_uw=LOGIC_POWER_UW):
    """Energy a bit of tx_digital at 16 Gb/s, from its power in uW."""
    if not isinstance(power_uw, (int, float)) or isinstance(power_uw, bool) or not math.isfinite(power_uw) \
            or power_uw < 0:
        raise BudgetError(f"logic power is {power_uw} uW, not a finite number of at least 0")
    return power_uw * 1e-6 * UI_S * 1e15


def table(rows, summed, gap, total_fj):
    lines = ["| Block | fJ/bit | uW | Share |", "|---|---|---|---|"]
    lines += [f"| {BLOCKS[block]} | {fj:.1f} | {uw:.0f} | {share:.1%} |" for block, fj, uw, share in rows]
    lines.append(f"| Sum of the blocks | {summed:.1f} | {summed * 1e-15 / UI_S * 1e6:.0f} | |")
    lines.append(f"| Slice supply, measured | {total_fj:.1f} | {total_fj * 1e-15 / UI_S * 1e6:.0f} | |")
    lines.append(f"| Not in a block | {gap:.2f} | {gap * 1e-15 / UI_S * 1e6:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("energy", help="energy.json of an energy bench run")
    parser.add_argument("--wirescale", default="1", help="run of the file to tabulate")
    args = parser.parse_args(argv)
    try:
        runs = json.loads(Path(args.energy).read_text())["runs"]
        run = runs[args.wirescale]
        rows, summed, gap = budget(run["blocks_fj"], run["total_fj"])
    except (OSError, KeyError, ValueError, BudgetError) as error:
        print(f"power budget: {error}", file=sys.stderr)
        return 1
    print(table(rows, summed, gap, run["total_fj"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
