#!/usr/bin/env python3
"""Boost code for the lane: eye at the receiver against pre-emphasis, behavioural transmitter.

Writes doc/boost_code_sweep.md. The transmitter is a bench source with the
steady amplitude a = 100 mV and the transition bit at a + (g - 1) a, so the
sweep shows which emphasis the long channel wants, before the model exists.
"""

import sys
import tempfile
from pathlib import Path

import numpy as np

import chain
import measure
from measure import UI

ROOT = Path(__file__).resolve().parent.parent
# boost code against emphasis: full code is designed for 7 dB, and the boost
# current is linear in code, so the transition gain is too
FULL_CODE_GAIN = 10 ** (7 / 20)
CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)


def transition_gain(code):
    return 1 + (FULL_CODE_GAIN - 1) * code / 31


def eye_at(code, channel, folder):
    bits = measure.prbs7(300)
    time, _, rx = chain.run(chain.emphasised(bits, transition_gain(code)), channel, folder)
    t_end = time[-1] - 2 * UI
    return measure.check_bits(time, rx, bits, t_end - 130 * UI, t_end)


def main():
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        for channel in ("long", "short"):
            for code in CODES:
                result = eye_at(code, channel, Path(scratch))
                rows.append((channel, code, 20 * np.log10(transition_gain(code)),
                             result["eye_height"] * 1e3, result["eye_width_ui"], result["bit_errors"]))
                print(f"{channel} code {code}: {rows[-1][3]:.1f} mV, {rows[-1][4]:.3f} UI, "
                      f"{rows[-1][5]} errors")
    best = {channel: max((r for r in rows if r[0] == channel), key=lambda r: r[3]) for channel in ("long", "short")}

    lines = [
        "# Boost code for the lane",
        "",
        "Made by `python3 benches/boost_code_sweep.py` (this file is generated). Until the model's "
        "preset sweep exists, the lane's boost code comes from this sweep of a behavioural transmitter "
        "through the project's channels: a bench source with the steady amplitude a = 100 mV per pad, "
        "the transition bit raised to the emphasis that the boost code gives when full code is 7 dB, "
        "15 ps edges, pads of 150 fF and the 50 ohm receiver. The eye is taken over 128 PRBS7 bits at "
        "the best phase, as in the lane. These figures are from a behavioural source, not from the "
        "transistors.",
        "",
        "| Channel | Boost code | Emphasis (dB) | Eye height (mV) | Eye width (UI) | Bit errors |",
        "|---|---|---|---|---|---|",
    ]
    for channel, code, db, height, width, errors in rows:
        lines.append(f"| {channel} | {code} | {db:.2f} | {height:.1f} | {width:.3f} | {errors} |")
    lines += [
        "",
        f"The long channel's eye is highest at code {best['long'][1]} and the short channel's at code "
        f"{best['short'][1]}. The lane runs the long channel at code {best['long'][1]}.",
        "",
    ]
    (ROOT / "doc/boost_code_sweep.md").write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
