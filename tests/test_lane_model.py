"""The lane's side of model agreement: the error figure and the boost preset it runs at."""

import numpy as np
import pytest

import lane
import link
import presets
from measure import UI, MeasureError


def test_error_is_relative_to_the_lane():
    assert lane.model_error_pct(60.0, 80.0) == pytest.approx(25.0)
    assert lane.model_error_pct(80.0, 60.0) == pytest.approx(100.0 / 3)
    assert lane.model_error_pct(-8.0, 80.0) == pytest.approx(110.0)


@pytest.mark.parametrize("model, lane_mv", [(50.0, 0.0), (50.0, -3.0), (float("nan"), 80.0),
                                            (50.0, float("inf")), (None, 80.0)])
def test_error_without_an_open_lane_eye_fails(model, lane_mv):
    with pytest.raises(MeasureError):
        lane.model_error_pct(model, lane_mv)


def test_model_eyes_at_pad_and_receiver(tmp_path):
    # a flat channel: S21 = 1 up to 50 GHz, so the receiver eye is the pad eye less the pads' pole
    step = UI / 128
    pulse = np.zeros(8 * 128)
    pulse[256:384] = 0.2
    pulse[384:512] = -0.05
    params = {"step_s": step, "pulses": {7: pulse}, "cpad_f": 1e-18, "path": "flat",
              "channels": {"long": (np.array([0.0, 50e9]), np.array([1.0, 1.0]) + 0j)}}
    pad, rx = lane.model_eyes(params, 7)
    # two-tap NRZ: the inner eye is 2 (0.2 - 0.05)
    assert pad == pytest.approx(300.0, abs=2.0)
    assert rx == pytest.approx(300.0, abs=15.0)
    with pytest.raises(KeyError):
        lane.model_eyes(params, 31)


PACKAGE = """// presets
package tx_presets_pkg;
  localparam logic [4:0] PresetLong  = 5'd{long};
  localparam logic [4:0] PresetShort = 5'd{short};
endpackage
"""


def test_presets_read_back(tmp_path):
    path = tmp_path / "tx_presets_pkg.sv"
    path.write_text(PACKAGE.format(long=24, short=8))
    assert presets.read_presets(path) == {"long": 24, "short": 8}
    path.write_text(PACKAGE.format(long=8, short=24))
    assert presets.read_presets(path) == {"long": 8, "short": 24}


def test_generated_package_reads_back(tmp_path):
    path = tmp_path / "tx_presets_pkg.sv"
    path.write_text(presets.package_text(31, 16, "ss", "long: why", "short: why"))
    assert presets.read_presets(path) == {"long": 31, "short": 16}
    with pytest.raises(presets.PresetError):
        presets.package_text(32, 16, "ss", "", "")


def test_committed_package_is_readable():
    found = presets.read_presets()
    assert set(found) == {"long", "short"}


@pytest.mark.parametrize("text, message", [
    (PACKAGE.format(long=40, short=8), "no boost code"),
    (PACKAGE.format(long="x", short=8), "no boost code"),
    (PACKAGE.replace("PresetLong", "PresetLng").format(long=1, short=8), "PresetLong is defined 0 times"),
    (PACKAGE.format(long=1, short=8) + "  localparam logic [4:0] PresetShort = 5'd2;\n", "defined 2 times"),
    ("// PresetLong = 5'd3;\n" + PACKAGE.replace("PresetLong", "Other").format(long=1, short=8), "0 times"),
    ("", "defined 0 times"),
])
def test_garbled_presets_fail(tmp_path, text, message):
    path = tmp_path / "tx_presets_pkg.sv"
    path.write_text(text)
    with pytest.raises(presets.PresetError, match=message):
        presets.read_presets(path)


def test_missing_presets_fail(tmp_path):
    with pytest.raises(presets.PresetError, match="cannot read"):
        presets.read_presets(tmp_path / "none.sv")


def test_bias_goes_ahead_of_the_control_block():
    deck = "title\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    out = lane.with_initial_bias(deck, ".ic v(xtx.veqp)=0.33")
    assert out.index(".ic v(xtx.veqp)=0.33") < out.index(".control")
    assert out.count(".ic") == 1
    with pytest.raises(MeasureError, match="no single .control"):
        lane.with_initial_bias("title\n.end\n", ".ic v(a)=1")
