"""Long channel: transient pulse response against the inverse FFT of its ac S21."""

from pathlib import Path

import numpy as np
import pytest

from spice_ac import apply_transfer, peak, read_table, run_ngspice, trapezoid

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12
POINTS = 2 ** 15
SWEEP_TOP = 100e9
WINDOW = 6e-9

# one UI of 62.5 ps at 50 %, 10 ps edges
START, EDGE, TOP = 20e-12, 10e-12, 52.5e-12

DECK = """long channel pulse response
.include {root}/spice/channel_long.sp
vp sp 0 dc 0 pulse(0 1 {start} {edge} {edge} {top}) ac 1
vn sn 0 dc 0 pulse(0 -1 {start} {edge} {edge} {top}) ac 1 180
rsp sp ip 50
rsn sn in 50
xchannel ip in op on channel_long
rop op 0 50
ron on 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {points} 0 {sweep_top}
let transfer = (v(op) - v(on)) / (v(sp) - v(sn))
wrdata ac.txt transfer
tran {step} {window} 0 {step}
let out = v(op) - v(on)
wrdata tran.txt out
.endc
.end
"""


@pytest.fixture(scope="module")
def responses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    bins = int(np.ceil(SWEEP_TOP * POINTS * STEP))
    run_ngspice(DECK.format(root=ROOT, start=START, edge=EDGE, top=TOP, step=STEP,
                            window=WINDOW, points=bins + 1,
                            sweep_top=bins / (POINTS * STEP)), folder)

    freq, vectors = read_table(folder / "ac.txt", complex_values=True)
    time = np.arange(POINTS) * STEP
    differential_source = 2 * trapezoid(time, START, EDGE, TOP, EDGE)
    from_ac = apply_transfer(freq, vectors["transfer"], STEP, differential_source)

    tran_time, tran_vectors = read_table(folder / "tran.txt")
    shown = time <= WINDOW
    from_tran = np.interp(time[shown], tran_time, tran_vectors["out"])
    return time[shown], from_tran, from_ac[shown]


def test_peak_height(responses):
    time, from_tran, from_ac = responses
    assert peak(time, from_tran)[1] == pytest.approx(peak(time, from_ac)[1], rel=0.01)


def test_peak_time(responses):
    time, from_tran, from_ac = responses
    assert peak(time, from_tran)[0] == pytest.approx(peak(time, from_ac)[0], abs=0.5e-12)


def test_waveform_rms(responses):
    _, from_tran, from_ac = responses
    error = np.sqrt(np.mean((from_tran - from_ac) ** 2))
    assert error <= 0.005 * from_ac.max()
