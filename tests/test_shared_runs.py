"""Shared runs: one simulation for decks alike, none shared for decks that differ."""

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import shared_runs  # noqa: E402
from shared_runs import SharedRunError  # noqa: E402

HEADER = """* tt rextdev={rextdev}
.temp 25
.param vdd={vdd}
.param rext=800
.param rextdev={rextdev}
"""

DECK = """replica currents
.include {header}
vdd vdd 0 {{vdd}}
r1 vdd out {r}
wrdata dump.txt all
.end
"""


def make_run(folder, rextdev=0.0, vdd=0.7, r="1k"):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(rextdev=rextdev, vdd=vdd))
    deck = DECK.format(header=header, r=r)
    (folder / "codes.sp").write_text(deck)
    return deck


def simulator(folder, calls, text="up0 = 1.5e-05"):
    def simulate():
        calls.append(folder)
        (folder / "dump.txt").write_text(f"dump of {folder.name}\n")
        (folder / "codes.log").write_text(text)
        return text
    return simulate


def test_share_folder_is_the_signoff_runs_own():
    root = Path("/x/build/signoff/toggletx")
    assert shared_runs.share_folder({"SIGNOFF_DIR": str(root / "spec/zout/tt")}) == root / "shared_runs"
    assert shared_runs.share_folder({"SIGNOFF_DIR": "/x/build/zout/tt"}) is None
    assert shared_runs.share_folder({}) is None


def test_keys_alike_across_folders_and_unread_params(tmp_path):
    first = make_run(tmp_path / "tt", rextdev=-0.01)
    second = make_run(tmp_path / "tt_rextdev_0.01", rextdev=0.01)
    assert first != second
    assert shared_runs.deck_key(first, tmp_path / "tt") == shared_runs.deck_key(second, tmp_path / "tt_rextdev_0.01")


@pytest.mark.parametrize("change", [{"vdd": 0.665}, {"r": "2k"}])
def test_keys_differ_on_a_read_param_or_a_device(tmp_path, change):
    first = make_run(tmp_path / "a")
    second = make_run(tmp_path / "b", **change)
    assert shared_runs.deck_key(first, tmp_path / "a") != shared_runs.deck_key(second, tmp_path / "b")


def test_key_follows_the_spiceinit(tmp_path):
    deck = make_run(tmp_path / "a")
    before = shared_runs.deck_key(deck, tmp_path / "a")
    (tmp_path / "a" / ".spiceinit").write_text("set num_threads=1\n")
    assert shared_runs.deck_key(deck, tmp_path / "a") != before


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(SharedRunError):
        shared_runs.deck_key(".include nothing_here.spice\n.end\n", tmp_path)


def test_a_param_line_without_a_name_fails():
    with pytest.raises(SharedRunError):
        shared_runs.significant_lines(".param 5\n")


def test_outputs_of_reads_wrdata():
    assert shared_runs.outputs_of(".control\nop\nwrdata codes_op.txt all\nwrdata x.txt v(a)\n.endc") == [
        "codes_op.txt", "x.txt"]


def test_second_run_copies_the_first(tmp_path):
    share, calls = tmp_path / "shared", []
    runs = [tmp_path / "tt", tmp_path / "tt_rextdev_0.01"]
    decks = [make_run(runs[0], rextdev=0.0), make_run(runs[1], rextdev=0.01)]
    logs = [shared_runs.run(run, "codes", deck, simulator(run, calls), share) for run, deck in zip(runs, decks)]
    assert calls == [runs[0]]
    assert logs == ["up0 = 1.5e-05", "up0 = 1.5e-05"]
    assert (runs[1] / "dump.txt").read_text() == "dump of tt\n"
    assert (runs[1] / "codes.log").read_text() == "up0 = 1.5e-05"
    assert str(runs[0].resolve()) in (runs[1] / "codes.shared").read_text()
    assert not (runs[0] / "codes.shared").exists()


def test_different_decks_each_simulate(tmp_path):
    share, calls = tmp_path / "shared", []
    runs = [tmp_path / "tt", tmp_path / "ss"]
    decks = [make_run(runs[0]), make_run(runs[1], vdd=0.665)]
    for run, deck in zip(runs, decks):
        shared_runs.run(run, "codes", deck, simulator(run, calls), share)
    assert calls == runs


def test_without_a_share_folder_every_run_simulates(tmp_path):
    calls = []
    for run in (tmp_path / "a", tmp_path / "b"):
        shared_runs.run(run, "codes", make_run(run), simulator(run, calls), None)
    assert len(calls) == 2


def test_a_failed_simulation_is_not_kept(tmp_path):
    share, calls = tmp_path / "shared", []
    run = tmp_path / "tt"
    deck = make_run(run)

    def failing():
        calls.append(run)
        raise RuntimeError("ngspice failed")
    with pytest.raises(RuntimeError):
        shared_runs.run(run, "codes", deck, failing, share)
    shared_runs.run(run, "codes", deck, simulator(run, calls), share)
    assert len(calls) == 2


def test_runs_at_once_simulate_once(tmp_path):
    share, calls = tmp_path / "shared", []
    runs = [tmp_path / f"run{index}" for index in range(4)]
    decks = [make_run(run, rextdev=0.01 * index) for index, run in enumerate(runs)]
    logs = {}

    def slow(run):
        inner = simulator(run, calls)

        def simulate():
            time.sleep(0.2)
            return inner()
        return simulate

    def body(run, deck):
        logs[run] = shared_runs.run(run, "codes", deck, slow(run), share)
    threads = [threading.Thread(target=body, args=pair) for pair in zip(runs, decks)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert len(calls) == 1
    assert set(logs.values()) == {"up0 = 1.5e-05"}
    assert all((run / "dump.txt").is_file() for run in runs)


def test_an_output_outside_the_folder_fails(tmp_path):
    run = tmp_path / "a"
    run.mkdir()
    with pytest.raises(SharedRunError):
        shared_runs.run(run, "codes", "t\nwrdata ../x.txt all\n", lambda: "", tmp_path / "shared")


NETLIST = """.subckt leg a b
r1 a b {rleg}
.ends leg
.subckt replica a b
xleg a b leg
+ rleg=2k
.ends replica
"""


def keyed(tmp_path, name, netlist):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "cells.spice").write_text(netlist)
    return shared_runs.deck_key("t\n.include cells.spice\nxrep vdd 0 replica\nvdd vdd 0 0.7\n.end\n", folder)


def test_an_unused_subcircuit_leaves_the_key(tmp_path):
    unused = ".subckt clkbuf a y\nr9 a y 1k\n.ends clkbuf\n"
    assert keyed(tmp_path, "a", NETLIST) == keyed(tmp_path, "b", unused + NETLIST)


@pytest.mark.parametrize("old, new", [("{rleg}", "{2*rleg}"), ("rleg=2k", "rleg=3k")])
def test_a_change_in_a_reached_subcircuit_moves_the_key(tmp_path, old, new):
    # leg is reached only through replica, and its parameter only through the continuation line
    assert keyed(tmp_path, "a", NETLIST) != keyed(tmp_path, "b", NETLIST.replace(old, new))


def test_both_definitions_of_a_name_are_followed(tmp_path):
    twice = NETLIST + ".subckt replica a b\nxother a b other\n.ends replica\n.subckt other a b\nr1 a b 5k\n.ends other\n"
    assert keyed(tmp_path, "a", twice) != keyed(tmp_path, "b", twice.replace("r1 a b 5k", "r1 a b 6k"))


def test_a_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(SharedRunError):
        keyed(tmp_path, "a", ".subckt leg a b\nr1 a b 1k\n")
