"""Deck preparation of the transistor lane."""

import tomllib
from pathlib import Path

import numpy as np
import pytest

import lane
from measure import UI, MeasureError

SETTINGS = tomllib.loads((Path(__file__).resolve().parents[1] / "benches/lane.toml").read_text())

SEGMENT = """.subckt sst_segment vdd vss gp gn pad
.param units=1
Nup mid gp vdd vdd pmos_rvt l=20n nfin=2
.ends sst_segment
"""


def test_leaf_defined_twice_is_kept_once():
    text = "* listed cells\n" + SEGMENT + ".subckt zcal_replica vdd vss\nxa vdd vss a b c sst_segment\n.ends\n"
    text += "** sch_path: another copy\n" + SEGMENT.replace(".param", "* from zcal_replica\n.param")
    out = lane.unique_leaves(text)
    assert out.count(".subckt sst_segment") == 1
    assert out.count(".subckt zcal_replica") == 1
    assert ".param units=1" in out


def test_leaf_defined_twice_differently_fails():
    text = SEGMENT + SEGMENT.replace("nfin=2", "nfin=4")
    with pytest.raises(MeasureError, match="sst_segment is defined twice"):
        lane.unique_leaves(text)
    with pytest.raises(MeasureError, match="no .ends"):
        lane.unique_leaves(SEGMENT.replace(".ends sst_segment\n", ""))


def test_schedule_of_words_and_window():
    word_times, t_begin, t_end, t_stop = lane.schedule(SETTINGS)
    stream, clocks = SETTINGS["stream"], SETTINGS["clocks"]
    first = clocks["ck2_first_rise_ps"] * 1e-12

    # word 1 reaches din 950 ps after the divider's first ck2 edge, one word apart after that
    t_divider = word_times[1] - stream["word_change_ps"] * 1e-12
    assert (t_divider - first) / 500e-12 == pytest.approx(round((t_divider - first) / 500e-12))
    assert t_divider > stream["reset_release_ns"] * 1e-9
    assert np.diff(word_times) == pytest.approx(1e-9)

    # the window opens after lag, latency, channel and settling, and holds the checked bits
    delay = stream["wclk_lag_ns"] + stream["latency_ns"] + stream["channel_delay_ns"] + stream["settle_ns"]
    assert t_begin - t_divider == pytest.approx(delay * 1e-9)
    assert int((t_end - t_begin) / UI) - 2 == stream["checked_bits"]
    assert t_stop / 1e-12 == pytest.approx(round(t_stop / 1e-12), abs=1e-6)
    assert word_times[-1] > t_stop - 1e-9
