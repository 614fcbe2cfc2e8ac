#!/usr/bin/env python3
"""Preset sweep: the boost code of each channel from the statistical eye, written as rtl/tx_presets_pkg.sv."""

import argparse
import sys
from pathlib import Path

import link
import presets


def sweep(params):
    """Best code of each channel, with every code's width and the worst seed at the best code."""
    found = {}
    for channel in link.CHANNELS:
        best, widths = link.best_boost_code(params, channel)
        eye = link.channel_eye(params, channel, best)
        found[channel] = {"code": best, "widths": widths, "seed": eye["seed"], "lowest_ber": eye["lowest_ber"]}
    return found


def reason(channel, result):
    widths = ", ".join(f"{code}: {width:.3f}" for code, width in sorted(result["widths"].items()))
    line = f"{channel} channel, worst-seed width at 1e-12 by code (UI): {widths}"
    if result["widths"][result["code"]] == 0:
        line += f"; every code is closed, so the code whose worst seed has the lowest BER ({result['lowest_ber']:.1e}) is taken"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="model parameter file of the slow corner, as the model bench writes it")
    parser.add_argument("--package", default=str(presets.PACKAGE), help="package to write")
    args = parser.parse_args(argv)

    try:
        params = link.load_parameters(args.parameters)
    except link.ParameterError as error:
        print(f"preset sweep: {error}", file=sys.stderr)
        return 1
    if params["corner"] != "ss":
        print(f"preset sweep: {args.parameters} is of corner {params['corner']}, and the presets are "
              "chosen at ss", file=sys.stderr)
        return 1

    found = sweep(params)
    for channel, result in found.items():
        print(reason(channel, result))
        print(f"{channel}_preset = {result['code']}")
    text = presets.package_text(found["long"]["code"], found["short"]["code"], params["corner"],
                                reason("long", found["long"]), reason("short", found["short"]))
    Path(args.package).write_text(text)
    presets.read_presets(args.package)
    return 0


if __name__ == "__main__":
    sys.exit(main())
