"""One calibration of tx_digital on the tables in LOGIC_TABLES; the codes go to LOGIC_CODES."""

import dataclasses
import json
import os

import cocotb

import calibration
import harness as h
from harness import Bench


@cocotb.test()
async def codes_on_tables(dut):
    tables = calibration.load_tables(os.environ["LOGIC_TABLES"])
    bench = Bench(dut, tables)
    await bench.start()
    status = await bench.calibrate()
    codes = await bench.codes()
    codes["ready"] = int(bool(status & h.READY))
    codes["timed_out_steps"] = [name for step, name in enumerate(h.STEPS)
                                if status >> (h.TIMEOUT_SHIFT + step) & 1]
    codes["strobes"] = len(bench.strobes)
    codes["trace"] = [dataclasses.asdict(strobe) for strobe in bench.strobes]
    with open(os.environ["LOGIC_CODES"], "w") as handle:
        json.dump(codes, handle, indent=1)
