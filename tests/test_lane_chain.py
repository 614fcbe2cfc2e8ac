"""The lane's pads, long channel, receiver and bit checker with a behavioural transmitter.

The transmitter here is a bench source with 2-tap pre-emphasis, so the test
exercises the channel model and the measurement chain alone, before any
transistor block.
"""

import numpy as np
import pytest

import chain
import measure
from measure import UI


def test_long_channel_chain_opens_with_preemphasis(tmp_path):
    bits = measure.prbs7(300)
    time, pad, rx = chain.run(chain.emphasised(bits, 2.24), "long", tmp_path)
    t_end = time[-1] - 2 * UI
    result = measure.check_bits(time, rx, bits, t_end - 130 * UI, t_end)
    assert result["bits_checked"] >= 127
    assert result["bit_errors"] == 0
    # 14 dB at Nyquist with a 7 dB boost leaves an eye of the order of 100 mV
    assert 0.12 < result["eye_height"] < 0.25
    assert result["eye_width_ui"] > 0.4

    # the pad carries the launched stream at its full steady swing
    pad_result = measure.check_bits(time, pad, bits, t_end - 130 * UI, t_end)
    assert pad_result["bit_errors"] == 0
    assert 0.35 < pad_result["eye_height"] < 0.45

    # the source raises the transition bit by 2.24 (7.0 dB) and launches every phase on the grid
    t_bit0 = pad_result["t_first"] - pad_result["offset"] * UI
    first = pad_result["offset"]
    last = first + pad_result["bits_checked"] - 1
    offsets, t_centre0 = measure.pad_edge_phases(time, pad, bits, t_bit0, first, last)
    assert np.ptp(offsets) < 1e-12
    # PRBS7 repeats every 127 bits, so the grid is known up to whole periods. The pad
    # lags the source by less than the 3.75 ps of 25 ohm into cpad.
    late = (t_centre0 - chain.DELAY - chain.EDGE / 2 - UI / 2 + UI) % (127 * UI) - UI
    assert 0.5e-12 < late < 3.75e-12
    # the channel input loads the pad, which shows 5.8 dB of the source's 7.0 dB at the UI centre
    _, _, ratio = measure.transition_levels(time, pad, bits, t_centre0, first, last)
    assert 5.0 < ratio < 7.0


def test_long_channel_closes_without_preemphasis(tmp_path):
    bits = measure.prbs7(300)
    time, _, rx = chain.run(chain.emphasised(bits, 1.0), "long", tmp_path)
    t_end = time[-1] - 2 * UI
    result = measure.check_bits(time, rx, bits, t_end - 130 * UI, t_end)
    assert result["eye_height"] < 0.03
