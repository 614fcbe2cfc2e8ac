"""Decks that several runs of one signoff run simulate alike are simulated once.

The zout bench runs each corner at three ends of rext, and each of those runs makes the
calibration tables of the same ten mismatch seeds. The replica and comparator decks of a seed
do not hold rext (it enters only the codes that the logic then picks from the tables), so the
three runs would simulate the same circuit three times. The lane, energy, model and boost benches
each make the nominal tables of their corner on netlists that differ only in cells that the
table decks do not instantiate. A deck is known by a key made from its text with every .include
written out in place, without comment lines, without the subcircuits that nothing instantiates
and without the .param lines that nothing reads (such as rextdev). The first run to reach a key
simulates the deck under a lock and keeps its log and output files in the signoff run's own
folder; a run that reaches the key later waits on that lock, holding no CPU slot, and takes a
copy. The copy goes beside a NAME.shared file that names the run that simulated it.

Only runs of one signoff run share: the folder lies in the run's folder, which signoff empties
at the start of every run, and a bench run outside signoff simulates everything itself.
"""

import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
from collections import Counter
from pathlib import Path


class SharedRunError(RuntimeError):
    pass


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
PARAM_NAME = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=")
WRDATA = re.compile(r"^\s*wrdata\s+(\S+)", re.IGNORECASE)
# a name is a whole run of these characters
WORD = re.compile(r"[a-z0-9_]+")


def share_folder(environ=os.environ):
    """ROOT/shared_runs for a bench folder ROOT/spec/BENCH/CORNER of a signoff run, else None."""
    text = environ.get("SIGNOFF_DIR")
    if not text:
        return None
    folder = Path(text).resolve()
    if len(folder.parents) < 3 or folder.parents[1].name != "spec":
        return None
    return folder.parents[2] / "shared_runs"


def expand(text, base, depth=0):
    """text with each .include line replaced by the file's text; a relative path is taken from base."""
    if depth > 8:
        raise SharedRunError("includes nested more than eight deep")
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        path = Path(found.group(1).strip("'\""))
        path = path if path.is_absolute() else Path(base) / path
        try:
            included = path.read_text()
        except OSError as error:
            raise SharedRunError(f"cannot read the include {path}: {error}") from None
        lines.extend(expand(included, path.parent, depth + 1).splitlines())
    return "\n".join(lines)


def significant_lines(text):
    """Lines that can change a simulation: no comment or blank line, continuation lines joined,
    no subcircuit that nothing instantiates, and no .param line of which no name is read
    anywhere else (SPICE names have no case)."""
    lines = []
    for line in text.splitlines():
        line = line.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    lines = used_subcircuits(lines)
    uses = Counter(WORD.findall("\n".join(lines).lower()))
    kept = []
    for line in lines:
        found = PARAM.match(line)
        if found:
            names = [name.lower() for name in PARAM_NAME.findall(found.group(1))]
            if not names:
                raise SharedRunError(f"a .param line without a name: {line}")
            own = Counter(WORD.findall(line.lower()))
            if not any(uses[name] > own[name] for name in names):
                continue
        kept.append(line)
    return kept


def _instance_of(line):
    """Subcircuit name of an X instance line: its last word that is no parameter."""
    words = line.split()
    if "params:" in (word.lower() for word in words):
        words = words[:[word.lower() for word in words].index("params:")]
    words = [word for word in words[1:] if "=" not in word]
    if not words:
        raise SharedRunError(f"an instance without a subcircuit: {line}")
    return words[-1].lower()


def used_subcircuits(lines):
    """lines without the .subckt blocks that no instance reaches from the top level. Nested
    definitions keep every block, since their names are local."""
    top, blocks, current = [], {}, None
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            if current is not None:
                return lines
            # a name defined twice keeps the instances of both definitions
            current = line.split()[1].lower()
            blocks.setdefault(current, []).append(line)
        elif current is not None:
            blocks[current].append(line)
            if head == ".ends":
                current = None
        else:
            top.append(line)
    if current is not None:
        raise SharedRunError(f"subcircuit {current} has no .ends")
    wanted = [_instance_of(line) for line in top if line[0] in "xX"]
    used = set()
    while wanted:
        name = wanted.pop()
        if name in used or name not in blocks:
            continue
        used.add(name)
        wanted += [_instance_of(line) for line in blocks[name] if line[0] in "xX"]
    kept, keep = [], True
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            keep = line.split()[1].lower() in used
        if keep:
            kept.append(line)
        if head == ".ends":
            keep = True
    return kept


def deck_key(deck, folder):
    """Key of a deck about to run in folder: its significant text and the folder's .spiceinit."""
    folder = Path(folder)
    init = folder / ".spiceinit"
    text = expand(deck, folder)
    if init.is_file():
        text += "\n.spiceinit\n" + init.read_text()
    return hashlib.sha256("\n".join(significant_lines(text)).encode()).hexdigest()


def outputs_of(deck):
    """Files that the deck's control block writes with wrdata, by the names it gives them."""
    return [found.group(1) for line in deck.splitlines() if (found := WRDATA.match(line))]


def run(folder, name, deck, simulate, share=None):
    """The log of NAME.sp in folder, which must already hold the deck; simulate() runs it there,
    leaves its log in NAME.log and returns it. With share (a folder) a deck simulated before in
    the same signoff run is copied from there instead, NAME.log and its wrdata files with it;
    without it, simulate() is just called."""
    if share is None:
        return simulate()
    folder = Path(folder)
    outputs = outputs_of(deck) + [f"{name}.log"]
    for output in outputs:
        if Path(output).name != output:
            raise SharedRunError(f"{name}.sp writes {output} outside its folder")
    key = deck_key(deck, folder)
    share = Path(share)
    share.mkdir(parents=True, exist_ok=True)
    entry = share / key
    with open(share / f"{key}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        record = entry / "record.json"
        if record.is_file():
            made = json.loads(record.read_text())
            for output in outputs:
                shutil.copyfile(entry / output, folder / output)
            (folder / f"{name}.shared").write_text(f"simulated in {made['folder']}\n")
            return (folder / f"{name}.log").read_text()
        log = simulate()
        staging = share / f"{key}.staging"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for output in outputs:
            shutil.copyfile(folder / output, staging / output)
        (staging / "record.json").write_text(json.dumps({"folder": str(folder.resolve())}))
        with contextlib.suppress(FileNotFoundError):
            shutil.rmtree(entry)
        os.replace(staging, entry)
        return log
