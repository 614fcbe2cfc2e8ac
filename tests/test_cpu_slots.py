"""CPU slots: one holder a slot, the lowest waiting rank first, and no slot left by a dead run."""

import fcntl
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cpu_slots  # noqa: E402
from cpu_slots import SlotError, cpu_slot  # noqa: E402

POLL = 0.01


def waiter(folder, rank, order, started):
    def body():
        started.set()
        with cpu_slot(rank, folder, count=1, poll=POLL):
            order.append(rank)
    thread = threading.Thread(target=body)
    thread.start()
    assert started.wait(5)
    return thread


def start_taker(folder):
    """A thread that takes the only slot of folder at rank 0, and the event it sets once in."""
    got = threading.Event()

    def body():
        with cpu_slot(0, folder, count=1, poll=POLL):
            got.set()
    thread = threading.Thread(target=body)
    thread.start()
    return got, thread


def wait_for_marks(folder, count):
    for _ in range(500):
        if len(list(folder.glob("wait-*"))) == count:
            return
        time.sleep(POLL)
    raise AssertionError(f"{count} waiting marks never appeared")


def test_slot_count_reads_the_environment():
    assert cpu_slots.slot_count({"TOGGLETX_CPU_SLOTS": "3"}) == 3
    assert cpu_slots.slot_count({}) >= 1
    for garbled in ("0", "-2", "eight", "2.5", ""):
        with pytest.raises(SlotError):
            cpu_slots.slot_count({"TOGGLETX_CPU_SLOTS": garbled})


def test_one_holder_a_slot(tmp_path):
    inside, most = [0], [0]
    lock = threading.Lock()

    def body():
        with cpu_slot(0, tmp_path, count=2, poll=POLL):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.05)
            with lock:
                inside[0] -= 1
    threads = [threading.Thread(target=body) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(10)
    assert most[0] == 2
    assert inside[0] == 0


@pytest.mark.parametrize("ranks", [(10, 0), (0, 10)])
def test_lowest_waiting_rank_goes_first(tmp_path, ranks):
    order = []
    with cpu_slot(50, tmp_path, count=1, poll=POLL):
        threads = []
        for rank in ranks:
            threads.append(waiter(tmp_path, rank, order, threading.Event()))
            wait_for_marks(tmp_path, len(threads))
    for thread in threads:
        thread.join(10)
    assert order == [0, 10]


def test_a_newcomer_waits_behind_a_lower_rank(tmp_path):
    # a free slot is not taken while a live run of a lower rank waits
    mark = open(tmp_path / "wait-00-1-1", "w")
    fcntl.flock(mark, fcntl.LOCK_EX)
    order = []
    try:
        late = waiter(tmp_path, 10, order, threading.Event())
        time.sleep(0.3)
        assert order == []
    finally:
        mark.close()
    late.join(5)
    assert order == [10]


def test_a_stale_mark_holds_nobody_up(tmp_path):
    stale = tmp_path / "wait-00-99999-1"
    stale.write_text("")
    with cpu_slot(10, tmp_path, count=1, poll=POLL):
        pass
    assert not stale.exists()


def test_a_garbled_mark_fails(tmp_path):
    (tmp_path / "wait-xx").write_text("")
    with pytest.raises(SlotError):
        with cpu_slot(10, tmp_path, count=1, poll=POLL):
            pass


@pytest.mark.parametrize("rank", [-1, 100, 2.0, True, "0"])
def test_a_bad_rank_fails(tmp_path, rank):
    with pytest.raises(SlotError):
        with cpu_slot(rank, tmp_path, count=1, poll=POLL):
            pass


def test_the_slot_is_freed_when_the_block_raises(tmp_path):
    with pytest.raises(ValueError):
        with cpu_slot(0, tmp_path, count=1, poll=POLL):
            raise ValueError("simulation failed")
    done, thread = start_taker(tmp_path)
    assert done.wait(5)
    thread.join(5)


def test_a_killed_holder_frees_its_slot(tmp_path):
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import fcntl, sys, time\n"
         f"handle = open({str(tmp_path / 'slot-0')!r}, 'a')\n"
         "fcntl.flock(handle, fcntl.LOCK_EX)\n"
         "print('held', flush=True)\n"
         "time.sleep(60)\n"],
        stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        got, thread = start_taker(tmp_path)
        assert not got.wait(0.3)
    finally:
        holder.kill()
        holder.wait()
    assert got.wait(5)
    thread.join(5)
