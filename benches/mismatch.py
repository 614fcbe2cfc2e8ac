#!/usr/bin/env python3
"""Threshold mismatch for ASAP7 netlists, which have no mismatch models of their own."""

import argparse
import hashlib
import os
import re
import sys

import numpy as np

SEEDS = ["seed%02d" % k for k in range(1, 11)]
NOMINAL = "nominal"

DELVT = re.compile(r"\bdelvtrand\s*=\s*\S+", re.IGNORECASE)


def logical_lines(text):
    """Join SPICE continuation lines, keeping each physical line for the rewrite."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1].append(line)
        else:
            lines.append([line])
    return lines


def draw(seed, scope, device, sigvt):
    digest = hashlib.sha256(("%s/%s/%s" % (seed, scope, device)).encode()).digest()
    rng = np.random.default_rng(int.from_bytes(digest[:8], "little"))
    return rng.normal(0.0, sigvt)


def words_of(group):
    return " ".join([group[0]] + [line[1:] for line in group[1:]]).split()


def called(group):
    """Subcircuit name that an X line calls, or None for any other line."""
    words = words_of(group)
    if not words or not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1] if plain else None


def body(groups):
    """Devices and parameters of a definition, without comments or the name after .ends."""
    lines = [" ".join(words_of(group)) for group in groups[1:-1]]
    return [line for line in lines if line and not line.startswith("*")]


def parse(text):
    """Top-level line groups and the definitions, each as (name, groups), keyed by lower-case name.

    signoff writes a child cell again under each listed parent, so a second copy that agrees
    with the first is dropped, and one that differs fails.
    """
    top, definitions = [], {}
    current = None
    for group in logical_lines(text):
        words = words_of(group)
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise ValueError("subcircuit %s opens inside %s" % (words[1:2], current[0]))
            if len(words) < 2:
                raise ValueError("subcircuit without a name: %r" % group[0])
            current = (words[1], [group])
            continue
        if current is None:
            top.append(group)
            continue
        current[1].append(group)
        if keyword == ".ends":
            key = current[0].lower()
            if key not in definitions:
                definitions[key] = current
                top.append(("subckt", key))
            elif body(definitions[key][1]) != body(current[1]):
                raise ValueError("subcircuit %s is defined twice, differently" % current[0])
            current = None
    if current is not None:
        raise ValueError("subcircuit %s has no .ends" % current[0])
    return top, definitions


def instance_counts(top, definitions):
    """How many instance paths reach each definition; one that nothing calls counts once."""
    callers = {key: [] for key in definitions}
    for key, (_, groups) in definitions.items():
        for group in groups:
            cell = called(group)
            if cell and cell.lower() in definitions:
                callers[cell.lower()].append(key)
    for group in top:
        cell = called(group) if isinstance(group, list) else None
        if cell and cell.lower() in definitions:
            callers[cell.lower()].append(None)

    counts = {}

    def count(key, stack=()):
        if key in stack:
            raise ValueError("subcircuit %s calls itself" % definitions[key][0])
        if key not in counts:
            total = sum(1 if parent is None else count(parent, stack + (key,)) for parent in callers[key])
            counts[key] = max(total, 1)
        return counts[key]

    for key in definitions:
        count(key)
    return counts


def apply(text, seed, sigvt):
    """Return the netlist with delvtrand set on every N instance, or unchanged for the nominal run.

    Every instance draws its own offsets, keyed by the seed, the device name and the instance
    path from the nearest definition that is reached once. A definition reached by more than one
    path gets a copy for each instance, named cell__path. A cell reached once keeps its name and
    its draws wherever it sits, so a block benched alone sees the offsets it has in the slice.
    """
    if seed in (None, "", NOMINAL):
        return text
    if not sigvt > 0:
        raise ValueError("sigvt must be positive, got %r" % (sigvt,))
    top, definitions = parse(text)
    counts = instance_counts(top, definitions)
    devices = [0]
    copies = []

    def rewrite(groups, scope):
        out = []
        for group in groups:
            head = words_of(group)
            if head and head[0][0] in "Nn":
                devices[0] += 1
                value = "delvtrand=%.6g" % draw(seed, scope, head[0].lower(), sigvt)
                if any(DELVT.search(line) for line in group):
                    group = [DELVT.sub(value, line) for line in group]
                else:
                    group = group[:-1] + [group[-1] + " " + value]
                out += group
                continue
            cell = called(group)
            if cell and counts.get(cell.lower(), 1) > 1:
                path = "%s/%s" % (scope, head[0].lower()) if scope else head[0].lower()
                name = copy(cell.lower(), path)
                index = len(head) - 1 - [word.lower() for word in head][::-1].index(cell.lower())
                head[index] = name
                out.append(" ".join(head))
                continue
            out += group
        return out

    def copy(key, path):
        original, groups = definitions[key]
        name = "%s__%s" % (original, path.replace("/", "__"))
        body = rewrite(groups[1:-1], path)
        header = re.sub(r"^(\s*\.subckt\s+)\S+", lambda m: m.group(1) + name, groups[0][0], flags=re.I)
        ends = words_of(groups[-1])
        copies.extend([header] + groups[0][1:] + body + [".ends" if len(ends) < 2 else ".ends " + name])
        return name

    out = []
    for item in top:
        if isinstance(item, tuple):
            original, groups = definitions[item[1]]
            out += groups[0] + rewrite(groups[1:-1], original) + groups[-1]
        else:
            out += rewrite([item], "")
    if devices[0] == 0:
        raise ValueError("no transistor instance (name starting with N) in the netlist")
    return "\n".join(out + copies) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="netlist or deck, for example $SIGNOFF_NETLIST")
    parser.add_argument("--seed", default=NOMINAL, help="seed name such as seed03, or nominal")
    parser.add_argument("--sigvt", type=float, default=None, help="threshold sigma in volts (default $SIGNOFF_SIGVT)")
    parser.add_argument("-o", "--output", default="-")
    args = parser.parse_args(argv)

    sigvt = args.sigvt
    if sigvt is None:
        if "SIGNOFF_SIGVT" not in os.environ:
            parser.error("no --sigvt and no SIGNOFF_SIGVT")
        sigvt = float(os.environ["SIGNOFF_SIGVT"])
    with open(args.netlist) as f:
        text = apply(f.read(), args.seed, sigvt)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        with open(args.output, "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
