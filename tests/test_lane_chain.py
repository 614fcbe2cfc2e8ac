"""The lane's pads, long channel, receiver and bit checker with a behavioural transmitter.

The transmitter here is a bench source with 2-tap pre-emphasis, so the test
exercises the channel model and the measurement chain alone, before any
transistor block.
"""

import subprocess

import numpy as np
import pytest

import measure
from measure import UI

ROOT = __import__("pathlib").Path(__file__).resolve().parent.parent

AMPLITUDE = 0.1
PEAK = 2.24 * AMPLITUDE
EDGE = 15e-12
DELAY = 100e-12


def emphasised(bits):
    """Single-ended swing around the common mode: the transition bit at the peak."""
    level = np.where(bits > 0, 1.0, -1.0)
    swing = np.full(len(bits), AMPLITUDE)
    swing[1:][bits[1:] != bits[:-1]] = PEAK
    return level * swing


def pwl(values):
    points = [f"0 {values[0]:.5f}"]
    for n in range(1, len(values)):
        t = DELAY + n * UI
        points.append(f"{t:.6e} {values[n - 1]:.5f}")
        points.append(f"{t + EDGE:.6e} {values[n]:.5f}")
    return " ".join(points)


def test_long_channel_chain_opens_with_preemphasis(tmp_path):
    bits = measure.prbs7(300)
    drive = emphasised(bits)
    t_stop = DELAY + len(bits) * UI
    # a 50 ohm source driving +-2x the pad swing into a matched line
    deck = f"""behavioural transmitter through the long channel
.include {ROOT}/spice/channel_long.sp
vp sp 0 pwl({pwl(0.35 + 2 * drive)})
vn sn 0 pwl({pwl(0.35 - 2 * drive)})
rp sp txp 50
rn sn txn 50
cpadtp txp 0 150f
cpadtn txn 0 150f
x1 txp txn rxp rxn channel_long
cpadrp rxp 0 150f
cpadrn rxn 0 150f
rtp rxp rxcm 50
rtn rxn rxcm 50
ccm rxcm 0 10p
.tran 0.5p {t_stop:.6e}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
linearize
wrdata chain.txt v(rxp) v(rxn) v(txp) v(txn)
echo chain_done
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "chain.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and "chain_done" in run.stdout, run.stdout[-2000:]
    assert "Error" not in run.stdout + run.stderr, (run.stdout + run.stderr)[-2000:]

    data = measure.read_wrdata(tmp_path / "chain.txt", ["time", "v(rxp)", "v(rxn)", "v(txp)", "v(txn)"])
    time = data["time"]
    measure.check_complete(time, t_stop)
    rx = data["v(rxp)"] - data["v(rxn)"]
    t_end = t_stop - 2 * UI
    result = measure.check_bits(time, rx, bits, t_end - 130 * UI, t_end)
    assert result["bits_checked"] >= 127
    assert result["bit_errors"] == 0
    # 14 dB at Nyquist with a 7 dB boost leaves an eye of the order of 100 mV
    assert 0.12 < result["eye_height"] < 0.25
    assert result["eye_width_ui"] > 0.4

    # the pad carries the launched stream at its full steady swing
    pad = data["v(txp)"] - data["v(txn)"]
    pad_result = measure.check_bits(time, pad, bits, t_end - 130 * UI, t_end)
    assert pad_result["bit_errors"] == 0
    assert pad_result["offset"] in range(0, len(bits))
