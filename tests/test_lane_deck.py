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


def clock_voltage(line, time):
    """Evaluate a bench clock source line of the deck at the given times."""
    name, _, _, value = line.split(" ", 3)
    assert name.startswith("b") and value.startswith("v={") and value.endswith("}")
    return eval(value[3:-1], {"__builtins__": {}}, {"time": time, "tanh": np.tanh, "sin": np.sin})


def crossings(time, wave, level):
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    t = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return t, rising


def test_clock_sources_have_their_edges_and_phases():
    clocks = SETTINGS["clocks"]
    vdd = 0.7
    lines = lane.clock_lines(vdd, clocks, suffix="_x")
    sources = {line.split()[0][1:]: line for line in lines if line.startswith("b")}
    assert sorted(sources) == sorted(f"{clock}_x" for clock in lane.CLOCKS)
    assert f"rck2_x ck2_x_src ck2_x {clocks['source_ohm']:g}" in lines

    edge = clocks["edge_ps"] * 1e-12
    first = clocks["ck2_first_rise_ps"] * 1e-12 + edge / 2
    phase = clocks["ck4_phase_ps"] * 1e-12
    time = np.arange(0, 3e-9, 0.05e-12)
    expected = {"ck2": (first, 500e-12), "ck2b": (first + 250e-12, 500e-12)}
    for k, name in enumerate(("ck4_0", "ck4_90", "ck4_180", "ck4_270")):
        expected[name] = (first + phase + k * UI, 250e-12)

    for clock, (rise, period) in expected.items():
        wave = clock_voltage(sources[f"{clock}_x"], time)
        # low from power-up until the first edge, then between 0 V and vdd
        assert np.abs(wave[time < rise - period / 4 - 20e-12]).max() < 1e-6
        assert wave.min() > -1e-6 and wave.max() < vdd + 1e-6
        t, rising = crossings(time, wave, vdd / 2)
        assert rising[0]
        assert np.diff(t) == pytest.approx(period / 2, abs=0.01e-12)
        assert t[0] == pytest.approx(rise, abs=0.01e-12)
        # 10-90% rise time of a linear ramp over the edge
        low, _ = crossings(time, wave, 0.1 * vdd)
        high, _ = crossings(time, wave, 0.9 * vdd)
        assert high[0] - low[0] == pytest.approx(0.8 * edge, abs=0.05e-12)
