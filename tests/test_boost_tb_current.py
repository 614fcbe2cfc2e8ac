"""Current on-time block of benches/cells/boost_tb.sp, run on stand-in pad currents with a kick."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent.parent / "benches" / "cells" / "boost_tb.sp"
START = "* On-time: the current above half its plateau."
END = "* On-time of the bit-4 switch gates"
VDD = 0.7
EDGE = 2
STARTS = [550, 1050, 1300, 1550, 1612.5]
RISING = [True, False, True, False, True]

# Pulse in mA against ps from its start: overshoot, dip, plateau and the turn-off kick
PLATEAU = 6.0
OVERSHOOT = 5.4
DIP = 4.0
KICK = 8.3

# first and last crossing of PLATEAU/2, from the straight segments of pulse()
RISE_AT = (PLATEAU / 2) / OVERSHOOT * 4
FALL_AT = -4 + (KICK - PLATEAU / 2) / KICK * 6


def pulse(start, width):
    return [(start, 0), (start + 4, OVERSHOOT), (start + 8, DIP), (start + 14, PLATEAU),
            (start + width - 6, PLATEAU), (start + width - 4, KICK), (start + width + 2, 0)]


def expected(width):
    return width + FALL_AT - RISE_AT


def block():
    text = DECK.read_text()
    return text[text.index(START):text.index(END)]


def pwl(points):
    return "pwl(" + " ".join("%gp %g" % point for point in points) + ")"


def gate(widths, on_level, rising_windows):
    """Bit-4 switch gate of one side, on for each width of a window of that direction."""
    idle = VDD * (1 - on_level)
    points = [(0, idle)]
    for start, width, rising in zip(STARTS, widths, RISING):
        if width is None or rising != rising_windows:
            continue
        on = start + 30
        points += [(on - EDGE / 2, idle), (on + EDGE / 2, VDD * on_level),
                   (on + width - EDGE / 2, VDD * on_level), (on + width + EDGE / 2, idle)]
    return pwl(points)


def current(widths, sign):
    """Pad current in A, positive on rising windows (push on the P pad, pull on the N pad)."""
    points = [(0, 0)]
    for start, width, rising in zip(STARTS, widths, RISING):
        if width is not None:
            direction = sign if rising else -sign
            points += [(time, direction * value * 1e-3) for time, value in pulse(start + 31, width)]
    return pwl(points)


def run(tmp_path, p_widths, n_widths, p_sign=1):
    parts = []
    for pad, widths, push_rising, sign in (("p", p_widths, True, p_sign), ("n", n_widths, False, 1)):
        parts.append(f".subckt gates_{pad} vdd\n"
                     f"vpush push_switch_gate4 0 {gate(widths, 0, push_rising)}\n"
                     f"vpull pull_switch_gate4 0 {gate(widths, 1, not push_rising)}\n"
                     "rpush push_switch_gate4 0 1k\nrpull pull_switch_gate4 0 1k\n.ends\n"
                     f"xboost{pad}_full vdd gates_{pad}\n"
                     f"visense{pad}_full sense_{pad} 0 0\n"
                     f"isource_{pad} 0 sense_{pad} {current(widths, sign)}\n")
    deck = ("current on-time block\n" + "".join(parts) + f"vdd vdd 0 {VDD}\n"
            ".tran 0.5p 1950p\n.control\nrun\nlet vmid = v(vdd)[0]/2\nlet main_source_s = 25e-12\n" +
            block() + "quit\n.endc\n.end\n")
    (tmp_path / "current.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "current.sp"], cwd=tmp_path, capture_output=True, text=True)
    return {name: float(value) for name, value in
            re.findall(r"^(\w+_(?:ps|ma))\s*=\s*(\S+)", result.stdout, re.M)}


P_WIDTHS = [62, 70, 66, 55, 57]
N_WIDTHS = [64, 68, 67, 52, 58.5]
NAMES = ["run4", "run12", "run16", "alt20", "alt21"]


def test_known_widths_under_a_kick(tmp_path):
    figures = run(tmp_path, P_WIDTHS, N_WIDTHS)
    for name, p_width, n_width in zip(NAMES, P_WIDTHS, N_WIDTHS):
        assert figures[f"on_p_{name}_ps"] == pytest.approx(expected(p_width), abs=0.1), name
        assert figures[f"on_n_{name}_ps"] == pytest.approx(expected(n_width), abs=0.1), name
    assert figures["boost_on_min_ps"] == pytest.approx(expected(52), abs=0.1)
    assert figures["boost_on_max_ps"] == pytest.approx(expected(70), abs=0.1)
    assert figures["plateau_min_ma"] == pytest.approx(PLATEAU, abs=0.01)
    assert figures["plateau_max_ma"] == pytest.approx(PLATEAU, abs=0.01)


def test_worst_in_either_order(tmp_path):
    figures = run(tmp_path, N_WIDTHS, P_WIDTHS)
    assert figures["on_p_alt20_ps"] == pytest.approx(expected(52), abs=0.1)
    assert figures["on_n_alt20_ps"] == pytest.approx(expected(55), abs=0.1)
    assert figures["on_p_run12_ps"] == pytest.approx(expected(68), abs=0.1)
    assert figures["boost_on_min_ps"] == pytest.approx(expected(52), abs=0.1)
    assert figures["boost_on_max_ps"] == pytest.approx(expected(70), abs=0.1)


def test_missing_gate_pulse_gives_no_figure(tmp_path):
    figures = run(tmp_path, P_WIDTHS[:4] + [None], N_WIDTHS)
    assert "boost_on_min_ps" not in figures


def test_current_of_the_wrong_sign_gives_no_figure(tmp_path):
    figures = run(tmp_path, P_WIDTHS, N_WIDTHS, p_sign=-1)
    assert "boost_on_min_ps" not in figures
