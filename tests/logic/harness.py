"""Bench side of the tx_digital testbench: clocks, register port, comparator and loopback."""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

import calibration

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

# Register map
CTRL, STATUS, ZCODE, TRIM, PRESET_LONG, PRESET_SHORT, TIMEOUT, PRBS_ERRORS = range(8)
START, SHORT, PRBS, CHECK, OVERRIDE = 1, 2, 4, 8, 16
READY, ERROR, BUSY, DRIVER_EN = 1, 2, 4, 8
DONE_SHIFT, TIMEOUT_SHIFT = 4, 12

STEPS = ("mid_trim", "pcode", "ncode", "high_trim", "bcal_p", "low_trim", "bcal_n")
MID_TRIM, PCODE, NCODE, HIGH_TRIM, BCAL_P, LOW_TRIM, BCAL_N = range(7)
LEVEL = ("mid", "mid", "mid", "high", "high", "low", "low")
ALL_STEPS = (1 << len(STEPS)) - 1

CODE_DEFAULT = 64
TRIM_DEFAULT = 32
BCAL_DEFAULT = 16
SWING_DEFAULT = 4
TIMEOUT_DEFAULT = 200

# TRIM fields: shift and width
TRIM_FIELDS = {"trim_mid": (0, 6), "trim_high": (6, 6), "trim_low": (12, 6),
               "bcal_p": (18, 5), "bcal_n": (23, 5), "swing": (28, 3)}

# We take the largest of the seeds' offset rms over the three levels and the corners tt, ss, ff and
# ss at 0 C (28.94 mV, high tap at ss) on every level, because ten seeds pin a sigma down only to
# about 25% and the levels differ by less.
SIGMA_OFFSET_V = 0.02894

CK2_PS = 500
CMP_DELAY_PS = 150

# Nominal tables of the calibration cells, written by benches/calibration_tables.py. sscold
# is ss at 0 C, where the trim steps are smallest.
CORNER_TABLES = {corner: CASES / f"calibration_tables_{corner}.json"
                 for corner in ("tt", "ss", "ff", "sscold")}


def load(corner):
    path = CORNER_TABLES[corner]
    assert path.is_file(), f"calibration tables {path} are missing"
    return calibration.load_tables(path)


def with_offset(tables, offset_v):
    changed = dict(tables)
    changed["comparator_offset_v"] = {level: offset_v for level in calibration.LEVELS}
    return changed


def scaled(tables, key, factor):
    changed = dict(tables)
    changed[key] = tables[key] * factor
    return changed


def prbs7_errors(words):
    """Bits of a word stream, bit 0 first, that break s[n] = s[n-7] xor s[n-6]."""
    bits = [(word >> i) & 1 for word in words for i in range(16)]
    return sum(bits[n] != bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))


def preset_package_values():
    text = (ROOT / "rtl" / "tx_presets_pkg.sv").read_text()
    found = dict(re.findall(r"(PresetLong|PresetShort)\s*=\s*(?:5'd)?(\d+)", text))
    assert set(found) == {"PresetLong", "PresetShort"}, "presets not found in tx_presets_pkg.sv"
    return int(found["PresetLong"]), int(found["PresetShort"])


def record(case, **figures):
    """Appends one line for benches/logic.py, which counts the flagged time-outs."""
    path = os.environ.get("LOGIC_RECORD")
    if path:
        with open(path, "a") as handle:
            handle.write(json.dumps({"case": case, **figures}) + "\n")


@dataclass
class Strobe:
    step: int
    trim: int
    cmp_range: int
    rep_pcode: int
    rep_ncode: int
    rep_bcal_p: int
    rep_bcal_n: int
    decision: int


# Ideal codes: the code nearest the tap once the trim that the loop found is in place

def residual_v(tables, trim, level):
    return calibration.comparator_offset_v(tables, trim, level)


def ideal_trim(tables, level):
    return int(np.argmin([abs(residual_v(tables, t, level)) for t in range(calibration.TRIM_CODES)]))


def ideal_pcode(tables, trim_mid):
    r = residual_v(tables, trim_mid, "mid")
    nodes = [calibration.pull_up_node_v(tables, k) for k in range(128)]
    return int(np.argmin(np.abs(np.array(nodes) + r - tables["tap_mid_v"])))


def ideal_ncode(tables, pcode, trim_mid):
    r = residual_v(tables, trim_mid, "mid")
    nodes = [calibration.pull_down_node_v(tables, pcode, k) for k in range(128)]
    return int(np.argmin(np.abs(np.array(nodes) + r - tables["tap_mid_v"])))


def ideal_bcal(tables, key, tap, trim, level):
    r = residual_v(tables, trim, level)
    return int(np.argmin(np.abs(tables[key] + r - tables[tap])))


# Code under search at a strobe, and the direction in which a high decision moves it
SEARCHED = {
    MID_TRIM: ("trim", 1), PCODE: ("rep_pcode", -1), NCODE: ("rep_ncode", 1),
    HIGH_TRIM: ("trim", 1), BCAL_P: ("rep_bcal_p", -1), LOW_TRIM: ("trim", 1),
    BCAL_N: ("rep_bcal_n", 1),
}


def check_searches(strobes, steps):
    """Each step moves its code by one a strobe, the right way, and locks on its third turn."""
    for step in steps:
        field, sign = SEARCHED[step]
        run = [s for s in strobes if s.step == step]
        assert run, f"no strobes in step {STEPS[step]}"
        codes = [getattr(s, field) for s in run]
        wants = [sign if s.decision else -sign for s in run]
        top = {"rep_pcode": 127, "rep_ncode": 127, "trim": calibration.TRIM_CODES - 1}.get(field, 31)
        for i in range(len(run) - 1):
            expected = min(max(codes[i] + wants[i], 0), top)
            assert codes[i + 1] == expected, \
                f"{STEPS[step]} went from {codes[i]} to {codes[i + 1]} on decision {run[i].decision}"
        turns = [i for i in range(1, len(run)) if wants[i] != wants[i - 1]]
        assert len(turns) == 3 and turns[-1] == len(run) - 1, \
            f"{STEPS[step]} ended after {len(run)} strobes with turns at {turns}"


class Bench:
    def __init__(self, dut, tables):
        self.dut = dut
        self.tables = tables
        self.ctrl = 0
        self.strobes = []
        self.inject = {}
        self.loopback_words = 0
        self.received = []
        self.samples = []
        self.sampling = False

    # Start-up

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 0
        dut.word_i.value = 0
        dut.loopback_i.value = 0
        dut.reg_addr_i.value = STATUS
        dut.reg_we_i.value = 0
        dut.reg_wdata_i.value = 0
        dut.cmp_out_i.value = 0
        Clock(dut.ck2_i, CK2_PS, unit="ps").start(start_high=False)
        await Timer(10 * CK2_PS, unit="ps")
        dut.rst_ni.value = 1
        await ClockCycles(dut.wclk_o, 4)
        self.wclk = dut.wclk_o
        cocotb.start_soon(self._comparator())
        cocotb.start_soon(self._loopback())
        cocotb.start_soon(self._sampler())

    # Register port

    async def write(self, addr, value):
        await FallingEdge(self.wclk)
        self.dut.reg_addr_i.value = addr
        self.dut.reg_wdata_i.value = value
        self.dut.reg_we_i.value = 1
        await FallingEdge(self.wclk)
        self.dut.reg_we_i.value = 0
        if addr == CTRL:
            self.ctrl = value & ~START

    async def read(self, addr):
        await FallingEdge(self.wclk)
        self.dut.reg_addr_i.value = addr
        await FallingEdge(self.wclk)
        return int(self.dut.reg_rdata_o.value)

    async def set_ctrl(self, bits):
        await self.write(CTRL, bits)

    async def calibrate(self, max_cycles=40000):
        """Starts the sequencer and waits until it leaves busy; returns STATUS."""
        self.strobes = []
        await self.write(CTRL, self.ctrl | START)
        for _ in range(max_cycles // 64):
            await ClockCycles(self.wclk, 64)
            status = await self.read(STATUS)
            if not status & BUSY:
                return status
        raise AssertionError(f"sequencer still busy after {max_cycles} word clocks")

    # Comparator on the tables

    def _inputs(self, step, rep_pcode, rep_ncode, rep_bcal_p, rep_bcal_n):
        t = self.tables
        if step in (MID_TRIM, HIGH_TRIM, LOW_TRIM):
            tap = calibration.tap_v(t, LEVEL[step])
            return tap, tap
        if step == PCODE:
            return calibration.pull_up_node_v(t, rep_pcode), t["tap_mid_v"]
        if step == NCODE:
            return calibration.pull_down_node_v(t, rep_pcode, rep_ncode), t["tap_mid_v"]
        if step == BCAL_P:
            return calibration.push_node_v(t, rep_bcal_p), t["tap_high_v"]
        if step == BCAL_N:
            return calibration.pull_node_v(t, rep_bcal_n), t["tap_low_v"]
        raise AssertionError(f"strobe with cal_step {step}, which is no step")

    async def _comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk_o)
            await ReadOnly()
            assert int(dut.cal_en_o.value) == 1, "strobe while cal_en is low"
            step = int(dut.cal_step_o.value)
            codes = [int(dut.rep_pcode_o.value), int(dut.rep_ncode_o.value),
                     int(dut.rep_bcal_p_o.value), int(dut.rep_bcal_n_o.value)]
            trim = int(dut.cmp_trim_o.value)
            cmp_range = int(dut.cmp_range_o.value)
            # The tables' high step is the one of the fine unit, and only the high tap uses it
            assert cmp_range == (LEVEL[step] == "high"), \
                f"cmp_range {cmp_range} in step {STEPS[step]}"
            inp, inn = self._inputs(step, *codes)
            decision = calibration.comparator(self.tables, inp, inn, trim, LEVEL[step])
            self.strobes.append(Strobe(step, trim, cmp_range, *codes, decision))
            await Timer(CMP_DELAY_PS, unit="ps")
            dut.cmp_out_i.value = decision

    # Loopback: the two half-words of d_o make the word again, with errors injected on request

    async def _loopback(self):
        dut = self.dut
        while True:
            await RisingEdge(self.wclk)
            low = int(dut.d_o.value)
            await FallingEdge(self.wclk)
            high = int(dut.d_o.value)
            word = (high << 8) | low
            self.received.append(word)
            word ^= self.inject.pop(self.loopback_words, 0)
            dut.loopback_i.value = word
            self.loopback_words += 1

    def inject_errors(self, after_words, mask):
        self.inject[self.loopback_words + after_words] = mask

    # Driver-side outputs, one sample a word clock, while sampling is on

    async def _sampler(self):
        dut = self.dut
        while True:
            await RisingEdge(self.wclk)
            if not self.sampling:
                continue
            await ReadOnly()
            self.samples.append({name: int(getattr(dut, name).value) for name in (
                "pcode_o", "ncode_o", "bcal_p_o", "bcal_n_o", "bias_swap_o", "cal_step_o",
                "cal_en_o", "rep_pcode_o", "rep_ncode_o", "rep_bcal_p_o", "rep_bcal_n_o", "d_o")})

    # Checks

    async def codes(self):
        zcode = await self.read(ZCODE)
        trim = await self.read(TRIM)
        codes = {"pcode": zcode & 127, "ncode": (zcode >> 8) & 127}
        for name, (shift, width) in TRIM_FIELDS.items():
            codes[name] = (trim >> shift) & ((1 << width) - 1)
        return codes

    async def check_calibrated(self, status, skip_impedance=False):
        """Checks a calibration that should have passed, against the ideal codes of the tables."""
        t = self.tables
        assert status & READY and not status & ERROR, f"not ready, STATUS = {status:#x}"
        assert (status >> DONE_SHIFT) & ALL_STEPS == ALL_STEPS, f"steps not all done, STATUS = {status:#x}"
        assert (status >> TIMEOUT_SHIFT) & ALL_STEPS == 0, f"time-out flagged, STATUS = {status:#x}"
        searched = [step for step in range(len(STEPS))
                    if not (skip_impedance and step in (PCODE, NCODE))]
        check_searches(self.strobes, searched)
        c = await self.codes()
        for level in calibration.LEVELS:
            found = c[f"trim_{level}"]
            ideal = ideal_trim(t, level)
            assert abs(found - ideal) <= 1, f"{level} trim {found}, ideal {ideal}"
        if not skip_impedance:
            ideal = ideal_pcode(t, c["trim_mid"])
            assert abs(c["pcode"] - ideal) <= 1, f"pcode {c['pcode']}, ideal {ideal}"
            ideal = ideal_ncode(t, c["pcode"], c["trim_mid"])
            assert abs(c["ncode"] - ideal) <= 1, f"ncode {c['ncode']}, ideal {ideal}"
        ideal = ideal_bcal(t, "push_node_v", "tap_high_v", c["trim_high"], "high")
        assert abs(c["bcal_p"] - ideal) <= 1, f"bcal_p {c['bcal_p']}, ideal {ideal}"
        ideal = ideal_bcal(t, "pull_node_v", "tap_low_v", c["trim_low"], "low")
        assert abs(c["bcal_n"] - ideal) <= 1, f"bcal_n {c['bcal_n']}, ideal {ideal}"

        # The driver and the live bias carry the register values
        dut = self.dut
        assert int(dut.pcode_o.value) == c["pcode"] and int(dut.ncode_o.value) == c["ncode"]
        assert int(dut.bcal_p_o.value) == c["bcal_p"] and int(dut.bcal_n_o.value) == c["bcal_n"]
        assert int(dut.cal_en_o.value) == 0, "cal_en still high after ready"
        return c
