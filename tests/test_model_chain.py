"""Link model against ngspice: channel loss, and the behavioural chain's PRBS eye through the long channel."""

from pathlib import Path

import numpy as np
import pytest

import chain
import link
import measure
from link import UI
from spice_ac import loss_db, read_table, run_ngspice

# transition gain of about 7 dB, as in the lane chain test
GAIN = 2.24
STEP = 0.25e-12

PAD_DECK = """pad pulse of the behavioural transmitter into 100 ohm
vp sp 0 pwl({plus})
vn sn 0 pwl({minus})
rp sp txp 50
rn sn txn 50
cpadtp txp 0 150f
cpadtn txn 0 150f
rtp txp cm 50
rtn txn cm 50
ccm cm 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} 1n 0 {step}
linearize
let pad = v(txp) - v(txn)
wrdata pad.txt pad
.endc
.end
"""


@pytest.fixture(scope="module")
def channels(tmp_path_factory):
    entries = link.channel_s21(tmp_path_factory.mktemp("s21"))
    return {name: (np.array(entry["frequency_hz"]), np.array(entry["s21_re"]) + 1j * np.array(entry["s21_im"]))
            for name, entry in entries.items()}


def pad_pulse(folder):
    """Pad response to one emphasised bit of chain's source, 0.35 V +- twice the drive through 50 ohm.

    The chain's drive is linear in the bits, so one bit is the 2-tap pulse
    c0 = a (1 + g) / 2 followed by c1 = a (1 - g) / 2, with the chain's edges.
    """
    a, edge, start = chain.AMPLITUDE, chain.EDGE, 100e-12
    c0, c1 = a * (1 + GAIN) / 2, a * (1 - GAIN) / 2
    corners = [(0.0, 0.0), (start, 0.0), (start + edge, c0), (start + UI, c0), (start + UI + edge, c1),
               (start + 2 * UI, c1), (start + 2 * UI + edge, 0.0)]

    def pwl(sign):
        return " ".join(f"{t:.6e} {0.35 + sign * 2 * v:.6f}" for t, v in corners)

    run_ngspice(PAD_DECK.format(plus=pwl(1), minus=pwl(-1), step=STEP), folder, "pad")
    time, vectors = read_table(Path(folder) / "pad.txt")
    grid = np.arange(0, 1e-9, STEP)
    return np.interp(grid, time, vectors["pad"])


def test_channel_loss(channels):
    assert 14.0 <= loss_db(*channels["long"], 8e9) <= 14.5
    assert 4.0 <= loss_db(*channels["short"], 8e9) <= 4.5


def test_link_keeps_channel_loss(channels):
    # An 8 GHz tone on the pad, with no receiver pads, loses exactly the ladder's
    # loss. The channel delays it by about 1 ns, so 2 ns of steady tone are
    # compared 1 ns in (16 whole cycles each).
    step = 0.5e-12
    time = np.arange(8192) * step
    tone = np.sin(2 * np.pi * 8e9 * time)
    params = {"path": "tone", "step_s": step, "pulses": {0: tone}, "cpad_f": 0.0, "channels": channels}
    _, v_rx = link.link_pulse(params, "long", 0, record=4e-9, guard=0.0)
    into = np.abs(np.fft.rfft(tone[1000:5000]))[16]
    out = np.abs(np.fft.rfft(v_rx[3000:7000]))[16]
    assert 20 * np.log10(into / out) == pytest.approx(loss_db(*channels["long"], 8e9), abs=0.05)


def test_prbs_eye_matches_transient_chain(channels, tmp_path):
    pad = pad_pulse(tmp_path)
    params = {"path": "chain", "step_s": STEP, "pulses": {31: pad}, "cpad_f": 150e-15,
              "channels": channels}
    time, pulse = link.link_pulse(params, "long", 31)
    model = link.prbs_eye(time, pulse)

    bits = measure.prbs7(300)
    t, _, rx = chain.run(chain.emphasised(bits, GAIN), "long", tmp_path)
    t_end = t[-1] - 2 * UI
    spice = measure.check_bits(t, rx, bits, t_end - 130 * UI, t_end)

    # ngspice gave 180.7 mV, the model 181.8 mV, when this test was written
    assert model["bit_errors"] == spice["bit_errors"] == 0
    assert model["eye_height"] == pytest.approx(spice["eye_height"], rel=0.03)
    assert model["eye_width_ui"] == pytest.approx(spice["eye_width_ui"], abs=0.02)
