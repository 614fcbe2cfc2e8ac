"""CPU slots: at most one simulation a core on the whole machine, the lowest rank first.

signoff starts every run of a group at once, and the benches between them start about 45
simulations. Left to the kernel, those share the cores in turn, and the lanes' long decks end
late behind the wide benches' many short ones; 32 copies of one deck on eight cores cost only
3.2% more CPU time a copy than eight (the design note *CI wall time*), so the slots are for
the order, not for the cost. Every simulator run of a bench holds one of as many slots as the
machine has cores. A slot is a file locked with flock: the kernel frees it when its holder
ends, however it ends, so a crashed bench leaves no slot taken.

A run that waits marks itself with a locked file named by its rank, and takes a free slot
only while no live run of a lower rank waits, so the lanes' long decks go first and the
wide benches fill the cores they leave.
"""

import contextlib
import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path


class SlotError(RuntimeError):
    pass


# Seconds between two looks at the slots while all are held: short beside the shortest
# simulation that waits (an operating point of about a second).
POLL_S = 0.2


def slot_count(environ=os.environ):
    """TOGGLETX_CPU_SLOTS, or the number of cores; anything but a whole number from 1 up fails."""
    text = environ.get("TOGGLETX_CPU_SLOTS")
    if text is None:
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise SlotError(f"TOGGLETX_CPU_SLOTS must be a whole number, got {text!r}") from None
    if count < 1:
        raise SlotError(f"TOGGLETX_CPU_SLOTS must be at least 1, got {count}")
    return count


def slot_folder(environ=os.environ):
    """TOGGLETX_CPU_SLOT_DIR, or one folder a user in the system's temporary folder."""
    text = environ.get("TOGGLETX_CPU_SLOT_DIR")
    return Path(text) if text else Path(tempfile.gettempdir()) / f"toggletx-cpu-slots-{os.getuid()}"


def _locked_by_other(path):
    """Whether a live process holds path's lock; a file that is gone counts as not held."""
    try:
        handle = open(path, "r")
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        return False


def _wait_rank(name):
    try:
        return int(name.split("-")[1])
    except (IndexError, ValueError):
        raise SlotError(f"a waiting mark without a rank: {name}") from None


def lower_rank_waits(folder, rank):
    """Whether a live run of a rank below rank waits for a slot; stale marks are removed."""
    for path in folder.glob("wait-*"):
        if _wait_rank(path.name) >= rank:
            continue
        if _locked_by_other(path):
            return True
        with contextlib.suppress(FileNotFoundError):
            path.unlink()
    return False


def _try_slots(folder, count):
    for index in range(count):
        handle = open(folder / f"slot-{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def _take(folder, rank, count):
    """A free slot while no lower rank waits. The look is made again once a slot is held, and
    the slot given back if a lower rank began to wait in between."""
    if lower_rank_waits(folder, rank):
        return None
    slot = _try_slots(folder, count)
    if slot is not None and lower_rank_waits(folder, rank):
        slot.close()
        return None
    return slot


def _mark_waiting(folder, rank):
    """A locked file wait-RANK-PID-THREAD; it is locked before it gets its name, so no other
    run can take it for stale."""
    unique = f"{os.getpid()}-{threading.get_ident()}"
    temporary = folder / f"mark-{unique}"
    handle = open(temporary, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    path = folder / f"wait-{rank:02d}-{unique}"
    os.replace(temporary, path)
    return handle, path


def own_rank(extra=0):
    """The rank of a run: the niceness its simulator will have."""
    return os.nice(0) + extra


@contextlib.contextmanager
def cpu_slot(rank=None, folder=None, count=None, poll=POLL_S):
    """Hold one CPU slot while the block runs; rank defaults to this process's niceness."""
    rank = own_rank() if rank is None else rank
    if isinstance(rank, bool) or not isinstance(rank, int) or not 0 <= rank < 100:
        raise SlotError(f"a rank must be a whole number from 0 to 99, got {rank!r}")
    folder = slot_folder() if folder is None else Path(folder)
    count = slot_count() if count is None else count
    folder.mkdir(parents=True, exist_ok=True)
    slot = _take(folder, rank, count)
    if slot is None:
        mark, path = _mark_waiting(folder, rank)
        try:
            while slot is None:
                time.sleep(poll)
                slot = _take(folder, rank, count)
        finally:
            with contextlib.suppress(FileNotFoundError):
                path.unlink()
            mark.close()
    try:
        yield
    finally:
        slot.close()
