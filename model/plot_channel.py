"""Make doc/plots/channel_loss.png from an ngspice ac run of both channels."""

import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from spice_ac import loss_db, read_table, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"
MARK = 8e9

DECK = """channel insertion loss
.include {root}/spice/channel_long.sp
.include {root}/spice/channel_short.sp
vlp lsp 0 dc 0 ac 1
vln lsn 0 dc 0 ac 1 180
rlsp lsp lip 50
rlsn lsn lin 50
xlong lip lin lop lon channel_long
rlop lop 0 50
rlon lon 0 50
vsp ssp 0 dc 0 ac 1
vsn ssn 0 dc 0 ac 1 180
rssp ssp sip 50
rssn ssn sin 50
xshort sip sin sop son channel_short
rsop sop 0 50
rson son 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 321 0 16g
let long = v(lop) - v(lon)
let short = v(sop) - v(son)
wrdata ac.txt long short
.endc
.end
"""


def main():
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(DECK.format(root=ROOT), folder)
        freq, vectors = read_table(Path(folder) / "ac.txt", complex_values=True)

    # 2 V differential into 100 ohm, so the differential output is Sdd21
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in (("long", "tab:red"), ("short", "tab:blue")):
        s21 = vectors[name]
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
