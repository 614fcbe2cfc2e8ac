"""The lane's pads, long channel, receiver and bit checker with a behavioural transmitter.

The transmitter here is a bench source with 2-tap pre-emphasis, so the test
exercises the channel model and the measurement chain alone, before any
transistor block.
"""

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


def test_long_channel_closes_without_preemphasis(tmp_path):
    bits = measure.prbs7(300)
    time, _, rx = chain.run(chain.emphasised(bits, 1.0), "long", tmp_path)
    t_end = time[-1] - 2 * UI
    result = measure.check_bits(time, rx, bits, t_end - 130 * UI, t_end)
    assert result["eye_height"] < 0.03
