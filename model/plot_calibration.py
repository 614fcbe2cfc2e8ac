#!/usr/bin/env python3
"""Calibration trace of one RTL run: the code under search at every comparator strobe."""

import argparse
import json
import sys
from pathlib import Path

# bring-up steps in the order of cal_step, with the code each one searches
STEPS = (("mid_trim", "trim"), ("pcode", "rep_pcode"), ("ncode", "rep_ncode"), ("high_trim", "trim"),
         ("bcal_p", "rep_bcal_p"), ("low_trim", "trim"), ("bcal_n", "rep_bcal_n"))


class TraceError(RuntimeError):
    pass


def searched(trace):
    """(strobe index, step name, code under search) for every strobe of the trace."""
    if not trace:
        raise TraceError("the trace holds no strobe")
    points = []
    for index, strobe in enumerate(trace):
        step = strobe.get("step")
        if not isinstance(step, int) or not 0 <= step < len(STEPS):
            raise TraceError(f"strobe {index} has step {step!r}")
        name, field = STEPS[step]
        if field not in strobe:
            raise TraceError(f"strobe {index} of step {name} has no {field}")
        points.append((index, name, strobe[field]))
    return points


def plot(points, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axis = plt.subplots(figsize=(5.0, 2.8), dpi=100)
    for name, _ in STEPS:
        run = [(index, code) for index, step, code in points if step == name]
        if run:
            axis.step([i for i, _ in run], [c for _, c in run], where="post", label=name)
    axis.set_xlabel("comparator strobe")
    axis.set_ylabel("code under search")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes.json of a logic --codes run")
    parser.add_argument("png")
    parser.add_argument("--title", default="tx_digital calibration on the model's tables")
    args = parser.parse_args(argv)
    try:
        points = searched(json.loads(Path(args.codes).read_text()).get("trace"))
        plot(points, args.title, args.png)
    except (OSError, ValueError, TraceError) as error:
        print(f"calibration trace: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
