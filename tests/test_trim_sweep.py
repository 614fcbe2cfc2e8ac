"""Tests of the trim sweep's parsing and figures."""

import pytest

import trim_sweep
from trim_sweep import SweepError


def sweep_log(offsets, edges=None, done=True):
    edges = edges or [0] * len(offsets)
    lines = [f"offset_{code}_mv = {value}" for code, value in enumerate(offsets)]
    lines += [f"edge_{code} = {flag}" for code, flag in enumerate(edges)]
    return "\n".join(lines + (["sweep_done"] if done else [])) + "\n"


def linear(step=3.0, zero_offset=1.5):
    return [zero_offset - (code - 32) * step for code in range(64)]


def test_linear_trim_gives_its_step_and_reach():
    result = trim_sweep.figures(trim_sweep.parse(sweep_log(linear())))
    assert result["reach_up_mv"] == pytest.approx(96.0)
    assert result["reach_down_mv"] == pytest.approx(93.0)
    assert result["step_min_mv"] == pytest.approx(3.0)
    assert result["step_max_mv"] == pytest.approx(3.0)
    assert result["monotonic"] == 1


def test_a_step_the_wrong_way_is_found():
    offsets = linear()
    offsets[40], offsets[41] = offsets[41], offsets[40]
    result = trim_sweep.figures(offsets)
    assert result["monotonic"] == 0
    assert result["step_min_mv"] == pytest.approx(-3.0)
    assert result["step_min_code"] == 40


@pytest.mark.parametrize("large, small", [(0, 62), (62, 0)])
def test_largest_step_names_its_code_at_either_end(large, small):
    offsets = linear()
    offsets[:large + 1] = [value + 2.0 for value in offsets[:large + 1]]
    offsets[:small + 1] = [value + 0.5 for value in offsets[:small + 1]]
    result = trim_sweep.figures(offsets)
    assert result["step_max_code"] == large
    assert result["step_max_mv"] == pytest.approx(5.0)
    assert result["step_min_code"] not in (large, small)


def test_growing_steps_toward_the_ends():
    offsets = [40 * ((32 - code) / 32) ** 3 + 3 * (32 - code) for code in range(64)]
    result = trim_sweep.figures(offsets)
    assert result["monotonic"] == 1
    assert result["step_max_mv"] > 2 * result["step_min_mv"]
    assert result["reach_up_mv"] == pytest.approx(136.0)


@pytest.mark.parametrize("log", [
    sweep_log(linear()[:63]),
    sweep_log(linear(), done=False),
    sweep_log(linear()) + "sweep_failed\n",
    sweep_log(linear()).replace("offset_5_mv", "offset_5_m"),
    "",
])
def test_missing_or_garbled_sweep_fails(log):
    with pytest.raises(SweepError):
        trim_sweep.parse(log)


def test_flip_at_a_window_edge_fails():
    edges = [0] * 64
    edges[33] = 1
    with pytest.raises(SweepError, match="code 33"):
        trim_sweep.parse(sweep_log(linear(), edges))


def test_deck_starts_each_code_from_the_flip_before():
    deck = trim_sweep.sweep_deck("h.spice", "n.spice", "high", 1)
    assert "alter vrange dc = 1" in deck and "alter vlevel dc = 0.82" in deck
    assert deck.count("tran 5p 1.5n") == 64
    assert "alter vtrim dc = 63" in deck and "alter vtrim dc = 64" not in deck
    assert "let lo = flip - 0.01" in deck
    assert deck.rstrip().endswith(".end")
