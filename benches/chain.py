"""Behavioural transmitter through pads, a project channel and the bench receiver."""

import subprocess
from pathlib import Path

import numpy as np

import cpu_slots
import measure
from measure import UI

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = 0.1
EDGE = 15e-12
DELAY = 100e-12


def emphasised(bits, gain):
    """Single-ended swing around the common mode, the transition bit raised by gain."""
    level = np.where(bits > 0, 1.0, -1.0)
    swing = np.full(len(bits), AMPLITUDE)
    swing[1:][bits[1:] != bits[:-1]] = AMPLITUDE * gain
    return level * swing


def pwl(values):
    points = [f"0 {values[0]:.5f}"]
    for n in range(1, len(values)):
        t = DELAY + n * UI
        points.append(f"{t:.6e} {values[n - 1]:.5f}")
        points.append(f"{t + EDGE:.6e} {values[n]:.5f}")
    return " ".join(points)


def run(drive, channel, folder):
    """Simulate a 50 ohm source of the given pad swing; returns time, pad and receiver voltages."""
    t_stop = DELAY + len(drive) * UI
    # a 50 ohm source driving twice the pad swing into a matched line
    deck = f"""behavioural transmitter through the {channel} channel
.include {ROOT}/spice/channel_{channel}.sp
vp sp 0 pwl({pwl(0.35 + 2 * drive)})
vn sn 0 pwl({pwl(0.35 - 2 * drive)})
rp sp txp 50
rn sn txn 50
cpadtp txp 0 150f
cpadtn txn 0 150f
x1 txp txn rxp rxn channel_{channel}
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
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "chain.sp").write_text(deck)
    with cpu_slots.cpu_slot():
        result = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "chain_done" not in output or "Error" in output:
        raise measure.MeasureError(f"ngspice failed on the behavioural chain:\n{output[-1500:]}")
    data = measure.read_wrdata(folder / "chain.txt", ["time", "v(rxp)", "v(rxn)", "v(txp)", "v(txn)"])
    measure.check_complete(data["time"], t_stop)
    return data["time"], data["v(txp)"] - data["v(txn)"], data["v(rxp)"] - data["v(rxn)"]
