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


def apply(text, seed, sigvt):
    """Return the netlist with delvtrand set on every N instance, or unchanged for the nominal run.

    The draw depends only on the seed name, the enclosing subcircuit and the device name, so a
    device keeps its offset when other cells change. Every instance of one subcircuit shares
    the draws of its definition.
    """
    if seed in (None, "", NOMINAL):
        return text
    if not sigvt > 0:
        raise ValueError("sigvt must be positive, got %r" % (sigvt,))
    scope = ""
    out = []
    devices = 0
    for group in logical_lines(text):
        head = group[0].split()
        keyword = head[0].lower() if head else ""
        if keyword == ".subckt" and len(head) > 1:
            scope = head[1]
        elif keyword == ".ends":
            scope = ""
        if not head or not head[0][0] in "Nn":
            out += group
            continue
        devices += 1
        value = "delvtrand=%.6g" % draw(seed, scope, head[0].lower(), sigvt)
        if any(DELVT.search(line) for line in group):
            group = [DELVT.sub(value, line) for line in group]
        else:
            group[-1] = group[-1] + " " + value
        out += group
    if devices == 0:
        raise ValueError("no transistor instance (name starting with N) in the netlist")
    return "\n".join(out) + "\n"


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
