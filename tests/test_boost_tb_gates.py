"""Switch-gate on-time block of benches/cells/boost_tb.sp, run on gate pulses of known width."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "benches" / "cells" / "boost_tb.sp"
START = "* On-time of the bit-4 switch gates"
END = "* Gap from the switch gate"

# (gate, on level, start in ps, width in ps) for the six toggle windows of each cell
P_PULSES = [
    ("push", 0, 600, 61), ("pull", 1, 1100, 72), ("push", 0, 1350, 63),
    ("pull", 1, 1600, 55), ("push", 0, 1662, 57), ("pull", 1, 1725, 59),
]
N_PULSES = [
    ("pull", 1, 600, 66), ("push", 0, 1100, 70), ("pull", 1, 1350, 68),
    ("push", 0, 1600, 52), ("pull", 1, 1662, 58.5), ("push", 0, 1725, 60.5),
]
VDD = 0.7
EDGE = 4


def block():
    text = DECK.read_text()
    return text[text.index(START):text.index(END)]


def pwl(pulses, gate):
    on = [(start, width, level) for name, level, start, width in pulses if name == gate]
    idle = VDD if on[0][2] == 0 else 0.0
    points = ["0p %g" % idle]
    for start, width, level in on:
        value = VDD * level
        points += ["%gp %g" % (start - EDGE / 2, idle), "%gp %g" % (start + EDGE / 2, value),
                   "%gp %g" % (start + width - EDGE / 2, value), "%gp %g" % (start + width + EDGE / 2, idle)]
    return "pwl(" + " ".join(points) + ")"


def run(tmp_path, p_pulses, n_pulses):
    subckts = []
    for cell, pulses in (("gates_p", p_pulses), ("gates_n", n_pulses)):
        subckts.append(f".subckt {cell} vdd\n"
                       f"vpush push_switch_gate4 0 {pwl(pulses, 'push')}\n"
                       f"vpull pull_switch_gate4 0 {pwl(pulses, 'pull')}\n"
                       f"rpush push_switch_gate4 0 1k\nrpull pull_switch_gate4 0 1k\n.ends\n")
    deck = ("gate on-time block\n" + "".join(subckts) +
            f"vdd vdd 0 {VDD}\nxboostp_full vdd gates_p\nxboostn_full vdd gates_n\n"
            ".tran 0.5p 1950p\n.control\nrun\nlet vmid = v(vdd)[0]/2\n" + block() + "quit\n.endc\n.end\n")
    (tmp_path / "gates.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "gates.sp"], cwd=tmp_path, capture_output=True, text=True)
    return dict(re.findall(r"^(gate_\w+)\s*=\s*(\S+)", result.stdout, re.M))


def test_known_widths(tmp_path):
    figures = run(tmp_path, P_PULSES, N_PULSES)
    expect = {
        "gate_p_push4_ps": 61, "gate_p_pull12_ps": 72, "gate_p_push16_ps": 63,
        "gate_p_pull20_ps": 55, "gate_p_push21_ps": 57, "gate_p_pull22_ps": 59,
        "gate_n_pull4_ps": 66, "gate_n_push12_ps": 70, "gate_n_pull16_ps": 68,
        "gate_n_push20_ps": 52, "gate_n_pull21_ps": 58.5, "gate_n_push22_ps": 60.5,
        "gate_on_min_ps": 52, "gate_on_max_ps": 72, "gate_alt_min_ps": 52, "gate_alt_max_ps": 60.5,
    }
    for name, value in expect.items():
        assert float(figures[name]) == pytest.approx(value, abs=0.05), name


def test_swapped_cells_give_other_figures(tmp_path):
    figures = run(tmp_path, N_PULSES, P_PULSES)
    assert float(figures["gate_p_push4_ps"]) == pytest.approx(70, abs=0.05)
    assert float(figures["gate_n_pull4_ps"]) == pytest.approx(72, abs=0.05)


def test_missing_pulse_gives_no_figure(tmp_path):
    figures = run(tmp_path, P_PULSES[:-1] + [("push", 0, 1725, 59)], N_PULSES)
    assert "gate_on_min_ps" not in figures
