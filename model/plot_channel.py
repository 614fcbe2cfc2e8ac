"""Make doc/plots/channel_loss.png from an ngspice ac run of both channels."""

import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from link import channel_s21
from spice_ac import loss_db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
MARK = 8e9


def main():
    with tempfile.TemporaryDirectory() as folder:
        channels = channel_s21(folder, stop_hz=16e9, points=321)

    # 2 V differential into 100 ohm, so the differential output is Sdd21
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in (("long", "tab:red"), ("short", "tab:blue")):
        freq = np.array(channels[name]["frequency_hz"])
        s21 = np.array(channels[name]["s21_re"]) + 1j * np.array(channels[name]["s21_im"])
        at_mark = loss_db(freq, s21, MARK)
        axes.plot(freq / 1e9, -20 * np.log10(np.abs(s21)), color=color,
                  label=f"{name} channel, {at_mark:.2f} dB at 8 GHz")
        axes.plot(MARK / 1e9, at_mark, "o", color=color)

    axes.axvline(MARK / 1e9, color="gray", linestyle="--", linewidth=1)
    axes.set_xlim(0, 16)
    axes.set_ylim(0, None)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("Channel insertion loss, 100 ohm differential")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
