import shutil
import subprocess
from pathlib import Path

import pytest

import word_capture
from word_capture import CaptureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def tree_copy(tmp_path, *patches):
    """A copy of the RTL and the flow scripts with the named case patches applied."""
    tree = tmp_path / "tree"
    for folder in ("rtl", "flow"):
        shutil.copytree(ROOT / folder, tree / folder)
    for name in patches:
        with open(CASES / name) as patch:
            subprocess.run(["patch", "-p1", "-s", "-d", str(tree)], stdin=patch, check=True)
    return tree


def probe_log(*delays):
    lines = [f"capture_ps = {delay}" for delay in delays]
    return "\n".join(lines + [f"captures = {len(delays)}", ""])


# Probe reader

def test_capture_delay_of_the_probe():
    assert word_capture.rtl_capture_ps(probe_log(*[500] * 9)) == 500
    assert word_capture.rtl_capture_ps(probe_log(*[1000] * 8)) == 1000


@pytest.mark.parametrize("delays", [[500] * 7 + [1000], [1000] + [500] * 7])
def test_words_taken_at_different_delays_fail(delays):
    with pytest.raises(CaptureError):
        word_capture.rtl_capture_ps(probe_log(*delays))


@pytest.mark.parametrize("log", [
    probe_log(*[500] * 7),
    probe_log(*[500] * 8).replace("captures = 8", "captures = 9"),
    probe_log(*[500] * 8).replace("captures = 8\n", ""),
    probe_log(*[500] * 8).replace("capture_ps = 500", "capture_ps = 5e2", 1),
    probe_log(*[500] * 8) + "unexpected word 1357 at 2750 ps\n",
    "",
])
def test_short_garbled_or_wrong_probe_fails(log):
    with pytest.raises(CaptureError):
        word_capture.rtl_capture_ps(log)


# Comparison

def test_mismatches_name_setup_and_hold():
    assert word_capture.mismatches(500, 500.0, 0.0) == []
    assert word_capture.mismatches(1000, 1000.0, 0.0) == []
    assert len(word_capture.mismatches(500, 1000.0, 0.0)) == 1
    assert len(word_capture.mismatches(1000, 500.0, 0.0)) == 1
    assert len(word_capture.mismatches(500, 500.0, -500.0)) == 1
    assert len(word_capture.mismatches(500, 500.0, 500.0)) == 1
    assert len(word_capture.mismatches(500, 1000.0, -500.0)) == 2


# The RTL against the constraints, each found on its own

def test_constraints_time_the_rtl_capture(tmp_path):
    rtl_ps, setup_ps, hold_ps, found = word_capture.compare(tree_copy(tmp_path), tmp_path / "work")
    assert rtl_ps == 500
    assert setup_ps == pytest.approx(500.0)
    assert hold_ps == pytest.approx(0.0)
    assert found == []


def test_leftover_multicycle_is_caught(tmp_path):
    tree = tree_copy(tmp_path, "word_capture_leftover_multicycle.patch")
    rtl_ps, setup_ps, hold_ps, found = word_capture.compare(tree, tmp_path / "work")
    assert rtl_ps == 500
    assert setup_ps == pytest.approx(1000.0)
    assert hold_ps == pytest.approx(-500.0)
    assert len(found) == 2


def test_later_capture_on_single_cycle_constraints_is_caught(tmp_path):
    tree = tree_copy(tmp_path, "ser16to8_full_word_capture.patch")
    rtl_ps, setup_ps, hold_ps, found = word_capture.compare(tree, tmp_path / "work")
    assert rtl_ps == 1000
    assert setup_ps == pytest.approx(500.0)
    assert len(found) == 1


def test_later_capture_with_end_multicycle_agrees(tmp_path):
    tree = tree_copy(tmp_path, "ser16to8_full_word_capture.patch", "word_capture_end_multicycle.patch")
    rtl_ps, setup_ps, hold_ps, found = word_capture.compare(tree, tmp_path / "work")
    assert (rtl_ps, setup_ps, hold_ps) == (1000, pytest.approx(1000.0), pytest.approx(0.0))
    assert found == []


def test_missing_word_flops_fail(tmp_path):
    tree = tree_copy(tmp_path)
    script = tree / "flow" / "word_capture.tcl"
    script.write_text(script.read_text().replace("*word_q*", "*word_register*"))
    with pytest.raises(CaptureError):
        word_capture.compare(tree, tmp_path / "work")


def test_missing_rtl_fails(tmp_path):
    tree = tree_copy(tmp_path)
    (tree / "rtl" / "tx_regs.sv").unlink()
    with pytest.raises(CaptureError):
        word_capture.compare(tree, tmp_path / "work")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(word_capture, "TOOLS", ("iverilog", "no_such_timer"))
    with pytest.raises(CaptureError, match="missing tool"):
        word_capture.compare(tree_copy(tmp_path), tmp_path / "work")
