"""Link model: known pulse responses with eyes and bathtubs worked by hand."""

import json
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

import link
from link import UI, ParameterError
from spice_ac import trapezoid

CASE = Path(__file__).parent / "cases" / "model_params_tt.json"
CALIBRATION = CASE.parent / "model_calibration_tt.json"

# fine steps so that a rectangle's edges sit far from every sampling point
STEP = UI / 1250
PAD_STEP = 0.5e-12


def rectangle(height=1.0, post=0.0):
    """One UI at height centred on t = 0, then one UI at post."""
    i = np.arange(-3000, 3001)
    pulse = np.where(np.abs(i) < 625, height, 0.0)
    pulse[(i > 625) & (i < 1875)] = post
    # edge samples halfway, so that a run of equal bits adds up without a notch
    pulse[i == -625] = height / 2
    pulse[i == 625] = (height + post) / 2
    pulse[i == 1875] = post / 2
    return i * STEP, pulse


def clean_nrz(edge):
    """One UI at 1 with linear edges of the given width centred on +-UI/2."""
    t = np.arange(-2500, 2501) * UI / 125
    return t, np.clip((UI / 2 + edge / 2 - np.abs(t)) / edge, 0.0, 1.0)


def q_inverse(probability):
    return float(ndtri(1 - probability))


# Parameter file

def test_parameters():
    params = link.load_parameters(CASE)
    assert sorted(params["pulses"]) == [0, 31]
    assert params["rjrms_s"] == 0.5e-12 and params["vnoise_v"] == 1e-3
    assert params["phase_offsets"]["seed_1"][3] == pytest.approx(-1.25e-12)
    # code 64 of the hand-made table is 800 ohm, and the driver is 16 replicas
    assert link.driver_impedance(params) == (50.0, 50.0)


def test_offsets_default_to_ideal(tmp_path):
    raw = json.loads(CASE.read_text())
    del raw["phase_offsets_ps"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    (tmp_path / "model_calibration_tt.json").write_text(CALIBRATION.read_text())
    assert list(link.load_parameters(path)["phase_offsets"]) == ["ideal"]


def test_write_and_read_back(tmp_path):
    case = link.load_parameters(CASE)
    (tmp_path / "tables.json").write_text(CALIBRATION.read_text())
    channels = {name: {"frequency_hz": list(freq), "s21_re": list(s21.real), "s21_im": list(s21.imag)}
                for name, (freq, s21) in case["channels"].items()}
    params = link.write_parameters(
        tmp_path / "params.json", "tests/test_model_link.py", "ss",
        {"cpad": 150e-15, "rjrms": 0.5e-12, "vnoise": 1.0e-3}, "tables.json", case["codes"],
        case["step_s"], case["pulses"], channels, {"seed_7": [0.5, -0.5, 1.0, -1.0]})
    assert params["corner"] == "ss"
    assert np.array_equal(params["pulses"][31], case["pulses"][31])
    assert params["phase_offsets"]["seed_7"][2] == pytest.approx(1e-12)
    assert params["channels"]["short"][1][1] == case["channels"]["short"][1][1]


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="absent.json: cannot read model parameters"):
        link.load_parameters(tmp_path / "absent.json")


def test_truncated_file(tmp_path):
    path = tmp_path / "cut.json"
    path.write_text(CASE.read_text()[:900])
    with pytest.raises(ParameterError, match="cut.json: not valid JSON"):
        link.load_parameters(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text().replace('"ui_s": 6.25e-11', '"ui_s": 6.25e-1l'))
    with pytest.raises(ParameterError, match="garbled.json: not valid JSON"):
        link.load_parameters(path)


def edit(raw, key, value):
    *parents, last = key.split(".")
    for part in parents:
        raw = raw[part]
    if value is None:
        del raw[last]
    else:
        raw[last] = value


@pytest.mark.parametrize("key, value, message", [
    ("channels", None, "'channels' is missing"),
    ("vnoise_v", None, "'vnoise_v' is missing"),
    ("rjrms_s", -5e-13, "'rjrms_s' must be a positive number"),
    ("channels.short", None, "'channels.short' is missing"),
    ("channels.long.s21_im", [0.0, 0.0], "'channels.long.s21_im' holds 2 values, expected 3"),
    ("channels.long.frequency_hz", [1e6, 8e9, 40e9],
     "'channels.long.frequency_hz' must start at 0 Hz"),
    ("pulse.boost.31", [0.1] * 20, "'pulse.boost' has pulses of different lengths"),
    ("pulse.boost.0", [0.1] * 23 + ["x"], "'pulse.boost.0' must be a list of numbers"),
    ("pulse.boost.40", [0.0] * 24, "'pulse.boost.40' is not a boost code"),
    ("pulse.step_s", None, "'pulse.step_s' must be a positive number"),
    ("codes.pcode", 128, "'codes.pcode' must be an integer from 0 to 127"),
    ("ui_s", 1e-10, "'ui_s' is 1e-10 s, but the lane runs at 6.25e-11 s"),
    ("channels.short.s21_re", [0.95, 0.6, -0.1], "'channels.short' turns its phase by more than 90 degrees"),
    ("phase_offsets_ps.seed_1", [1.0, 2.0, 3.0], "'phase_offsets_ps.seed_1' holds 3 values, expected 4"),
    ("calibration", "absent.json", "'calibration':.*absent.json: cannot read"),
])
def test_bad_key(tmp_path, key, value, message):
    raw = json.loads(CASE.read_text())
    edit(raw, key, value)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw))
    (tmp_path / "model_calibration_tt.json").write_text(CALIBRATION.read_text())
    with pytest.raises(ParameterError, match=f"params.json: key {message}"):
        link.load_parameters(path)


def test_not_finite(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text().replace('"s21_re": [0.9,', '"s21_re": [NaN,'))
    (tmp_path / "model_calibration_tt.json").write_text(CALIBRATION.read_text())
    with pytest.raises(ParameterError, match="'channels.long.s21_re' has a value that is not finite"):
        link.load_parameters(path)


# Link pulse

def flat_channel(gain, delay, cpad=0.0):
    # swept to the FFT's Nyquist frequency, so that no band edge rings
    freq = np.linspace(0, 1e12, 20001)
    s21 = gain * np.exp(-2j * np.pi * freq * delay)
    pad = trapezoid(np.arange(600) * PAD_STEP, 20e-12, 10e-12, 52.5e-12, 10e-12, 0.1)
    return {"path": "flat", "step_s": PAD_STEP, "pulses": {0: pad}, "cpad_f": cpad,
            "channels": {"long": (freq, s21)}}, pad


def test_link_pulse_gain_and_delay():
    # 14.25 dB flat with 1 ns of delay: the pad pulse, scaled and 2000 samples
    # later, and 4000 more for the 2 ns guard
    gain = 10 ** (-14.25 / 20)
    params, pad = flat_channel(gain, 2000 * PAD_STEP)
    _, v_rx = link.link_pulse(params, "long", 0)
    assert v_rx[6000:6000 + len(pad)] == pytest.approx(gain * pad, abs=1e-6 * gain * pad.max())
    assert np.abs(v_rx[:5900]).max() < 1e-6 * gain * pad.max()


def test_receiver_pads_slow_the_edge():
    # 100 ohm with 75 fF across it, fed from the 100 ohm line, is a 3.75 ps time
    # constant, so the DC level holds and the 8 GHz gain is 1 / |1 + j 0.1885| = 0.9827
    assert abs(link.receiver_gain(0.0, 150e-15)) == 1.0
    assert abs(link.receiver_gain(8e9, 150e-15)) == pytest.approx(0.9827, abs=1e-4)
    params, pad = flat_channel(1.0, 0.0, cpad=150e-15)
    _, v_rx = link.link_pulse(params, "long", 0, guard=0.0)
    assert v_rx.sum() == pytest.approx(pad.sum(), rel=1e-6)

    # 5 ps up the 10 ps ramp to 0.1 V the pad is at 50 mV, and the receiver at
    # 0.1 (5 - 3.75 (1 - exp(-5 / 3.75))) / 10 = 22.4 mV
    assert pad[50] == pytest.approx(0.05)
    assert v_rx[50] == pytest.approx(0.0224, abs=2e-4)


def test_link_pulse_unknown_code():
    params, _ = flat_channel(1.0, 0.0)
    with pytest.raises(KeyError, match="boost code 7"):
        link.link_pulse(params, "long", 7)


def test_zero_pulse_fails():
    time, pulse = rectangle()
    with pytest.raises(ValueError, match="zero everywhere"):
        link.statistical_eye(time, 0 * pulse, rj=0.5e-12, noise=1e-3)
    with pytest.raises(ValueError, match="zero everywhere"):
        link.prbs_eye(time, 0 * pulse)


# PRBS eye

@pytest.mark.parametrize("post", [0.25, -0.25])
def test_two_tap_eye_height(post):
    # cursor 1 and post-cursor a: ones lie at 1 +- a, zeros at -1 +- a, so the
    # height is (1 - |a|) - (-1 + |a|) = 2 (1 - |a|) = 1.5 for either sign
    time, pulse = rectangle(1.0, post)
    result = link.prbs_eye(time, pulse)
    assert result["bits_checked"] == 128
    assert result["bit_errors"] == 0
    assert result["eye_height"] == pytest.approx(1.5, abs=1e-9)
    assert result["eye_height_mv"] == pytest.approx(1500, abs=1e-6)


def test_all_ones_level():
    # a run of ones settles at the sum of the taps, 1 + 0.25
    time, pulse = rectangle(1.0, 0.25)
    grid, wave = link.superpose(time, pulse, np.ones(20, dtype=int))
    middle = (grid > 5 * UI) & (grid < 15 * UI)
    assert wave[middle] == pytest.approx(1.25)
    grid, wave = link.superpose(time, pulse, np.zeros(20, dtype=int))
    assert wave[middle] == pytest.approx(-1.25)


def test_swapped_polarity():
    time, pulse = rectangle(1.0, 0.25)
    result = link.prbs_eye(time, -pulse)
    assert result["bit_errors"] > 0
    assert result["eye_height"] < 0
    eye = link.statistical_eye(time, -pulse, rj=0.5e-12, noise=1e-3)
    centre = np.argmin(np.abs(eye["time"]))
    assert eye["ber"][centre] == pytest.approx(1.0)
    assert link.eye_width_at_ber(eye)[0] == 0.0


@pytest.mark.parametrize("late", [4e-12, 6e-12])
def test_phase_offset_narrows_prbs_eye(late):
    # Clean NRZ has its eye edges at the transitions. When phase 1 switches late,
    # the bit of phase 0 grows and the bit of phase 1 shrinks by that much, and
    # the eye that every bit shares is narrower by exactly the delay.
    time, pulse = clean_nrz(10e-12)
    result = link.prbs_eye(time, pulse, offsets=(0.0, late, 0.0, 0.0))
    assert result["eye_width_ui"] == pytest.approx(1 - late / UI, abs=1e-9)
    assert result["eye_height"] == pytest.approx(2.0)
    assert result["bit_errors"] == 0


def test_phase_pulses():
    # a late edge of phase 1 lengthens the bit of phase 0 and shortens its own
    time, pulse = rectangle()
    grid, pulses = link.phase_pulses(time, pulse, (0.0, 5e-12, 0.0, 0.0))
    area = pulses.sum(axis=1) * (grid[1] - grid[0])
    assert area == pytest.approx([UI + 5e-12, UI - 5e-12, UI, UI], abs=STEP)
    assert np.interp(UI / 2 + 4e-12, grid, pulses[0]) == 1.0
    assert np.interp(-UI / 2 + 4e-12, grid, pulses[1]) == 0.0

    # equal offsets only move the pulse
    grid, pulses = link.phase_pulses(time, pulse, (3e-12,) * 4)
    assert np.array_equal(grid, time + 3e-12)
    assert np.array_equal(pulses[2], pulse)


def test_phase_pulses_of_their_own():
    # each phase keeps its own pulse, and a late edge of phase 1 still moves the boundary
    time, pulse = rectangle()
    rows = np.array([pulse, 1.5 * pulse, pulse, pulse])
    grid, pulses = link.phase_pulses(time, rows, (0.0,) * 4)
    assert np.array_equal(pulses[1], 1.5 * pulse)
    grid, pulses = link.phase_pulses(time, rows, (0.0, 5e-12, 0.0, 0.0))
    area = pulses.sum(axis=1) * (grid[1] - grid[0])
    assert area == pytest.approx([UI + 5e-12, 1.5 * (UI - 5e-12), UI, UI], abs=2 * STEP)


@pytest.mark.parametrize("strong", (0, 2))
def test_prbs_eye_takes_the_weakest_phase(strong):
    # a two-tap pulse on one phase and a plain one on the others: the eye is set by the plain ones
    time, plain = rectangle(1.0)
    _, tapped = rectangle(1.0, -0.25)
    rows = np.array([tapped if q == strong else plain for q in range(4)])
    eye = link.prbs_eye(time, rows, checked_bits=64)
    # a bit that follows a tapped one of the same sign sits at 1 - 0.25
    assert eye["eye_height_mv"] == pytest.approx(1500.0, abs=5.0)
    assert eye["bit_errors"] == 0


def test_phase_pulses_in_the_parameter_file(tmp_path):
    case = link.load_parameters(CASE)
    (tmp_path / "tables.json").write_text(CALIBRATION.read_text())
    channels = {name: {"frequency_hz": list(freq), "s21_re": list(s21.real), "s21_im": list(s21.imag)}
                for name, (freq, s21) in case["channels"].items()}
    rows = np.array([case["pulses"][31] * scale for scale in (1.0, 0.9, 1.1, 1.0)])
    params = link.write_parameters(
        tmp_path / "params.json", "tests/test_model_link.py", "ss",
        {"cpad": 150e-15, "rjrms": 0.5e-12, "vnoise": 1.0e-3}, "tables.json", case["codes"],
        case["step_s"], case["pulses"], channels, None, {31: rows})
    assert np.array_equal(params["phase_pulses"][31], rows)
    time, pulses = link.link_phase_pulses(params, "long", 31)
    assert pulses.shape == (4, len(time))
    assert pulses[2].max() == pytest.approx(1.1 * pulses[0].max(), rel=1e-9)
    # a code without its phases gives its one pulse to every phase
    _, same = link.link_phase_pulses(params, "long", 0)
    assert np.array_equal(same[0], same[3])

    raw = json.loads((tmp_path / "params.json").read_text())
    raw["pulse"]["phases"]["31"] = raw["pulse"]["phases"]["31"][:3]
    (tmp_path / "bad.json").write_text(json.dumps(raw))
    with pytest.raises(ParameterError, match="must hold 4 pulses"):
        link.load_parameters(tmp_path / "bad.json")
    raw["pulse"]["phases"] = {"7": [[0.0]] * 4}
    (tmp_path / "bad.json").write_text(json.dumps(raw))
    with pytest.raises(ParameterError, match="names no code"):
        link.load_parameters(tmp_path / "bad.json")


def test_prbs_stream_is_the_lane_one():
    assert link.lane_checked_bits() == 128
    time, pulse = rectangle(1.0)
    result = link.prbs_eye(time, pulse)
    sent = link.measure.prbs7(300, link.lane.SEED_ALL_ONES)
    decided = np.interp(result["t_first"] + UI * np.arange(128), result["time"], result["wave"]) > 0
    assert np.array_equal(decided, sent[result["offset"]:result["offset"] + 128] > 0)


# Statistical eye

def test_gaussian_jitter_width():
    # A clean one-UI rectangle fails only where the sampling instant crosses an
    # edge into a neighbour that differs, which half of them do. At one edge the
    # BER is 0.5 Q(x / rj), so the 1e-12 point sits Q^-1(2e-12) = 6.94 rj inside
    # each edge (not the 7.03 of Q^-1(1e-12)): width = 1 UI - 2 * 6.94 rj.
    time, pulse = rectangle()
    for rj in (0.5e-12, 1e-12):
        eye = link.statistical_eye(time, pulse, rj=rj, noise=0.0)
        width, left, right = link.eye_width_at_ber(eye)
        assert width == pytest.approx(1 - 2 * rj * q_inverse(2e-12) / UI, abs=5e-4)
        assert left == pytest.approx(-right, abs=1e-15)
    assert q_inverse(2e-12) == pytest.approx(6.937, abs=1e-3)
    assert q_inverse(1e-12) == pytest.approx(7.035, abs=1e-3)


def test_two_tap_noise_ber():
    # at the UI centre a one lies at 1 + a or 1 - a with equal odds
    time, pulse = rectangle(1.0, 0.25)
    sigma = 0.2
    eye = link.statistical_eye(time, pulse, rj=0.0, noise=sigma)
    centre = np.argmin(np.abs(eye["time"]))
    expected = 0.5 * (ndtr(-0.75 / sigma) + ndtr(-1.25 / sigma))
    assert eye["ber"][centre] == pytest.approx(expected, rel=1e-6)


def test_phase_offset_narrows_statistical_eye():
    # Phase 1 switches T/16 late, so its bit starts at L = -T/2 + T/16 and the
    # bit of phase 0 ends at T/2 + T/16. Worked by hand over the four phases,
    # the BER near the left edge is 0.5 / 4 Q((t - L) / rj), and near the right
    # edge 3 * 0.5 / 4 Q((T/2 - t) / rj) from the phases that end on time.
    time, pulse = rectangle()
    rj, delta = 0.5e-12, UI / 16
    eye = link.statistical_eye(time, pulse, rj=rj, noise=0.0, offsets=(0.0, delta, 0.0, 0.0))
    width, left, right = link.eye_width_at_ber(eye)
    assert left == pytest.approx(-UI / 2 + delta + rj * q_inverse(1e-12 / 0.125), abs=0.01e-12)
    assert right == pytest.approx(UI / 2 - rj * q_inverse(1e-12 / 0.375), abs=0.01e-12)

    # the same offset on every phase only moves the eye
    moved = link.statistical_eye(time, pulse, rj=rj, noise=0.0, offsets=(delta,) * 4)
    ideal = link.statistical_eye(time, pulse, rj=rj, noise=0.0)
    assert link.eye_width_at_ber(moved)[0] == pytest.approx(link.eye_width_at_ber(ideal)[0], abs=1e-9)
    assert width < link.eye_width_at_ber(ideal)[0] - 0.06


def test_lumped_taps_match_enumeration():
    # ten large taps are enumerated either way; six of about 2 mV are either
    # enumerated too or lumped into the 10 mV noise, which must not lower the BER
    rng = np.random.default_rng(20261220)
    row = np.hstack([rng.normal(0, 0.05, 10), rng.normal(0, 0.002, 6)])
    isi = np.tile(row, (3, 1))
    cursor = np.array([0.43, 0.44, 0.45])
    exact = link.error_probability(cursor, isi, 0.01, exact_taps=16)
    lumped = link.error_probability(cursor, isi, 0.01, exact_taps=10)
    assert 1e-13 < exact[0] < 1e-10
    assert np.all(lumped >= exact)
    assert np.all(lumped < 2 * exact)


def test_exact_sum_matches_pattern_enumeration():
    # ten taps in both orders of size, every one of the 1024 patterns counted by hand
    rng = np.random.default_rng(20261221)
    taps = rng.normal(0, 0.012, 10)
    cursor, noise = 0.13, 0.004
    patterns = np.array(np.meshgrid(*[[-1.0, 1.0]] * 10)).reshape(10, -1).T
    expected = np.mean(ndtr(-(cursor + patterns @ taps) / noise))
    # the 0.05 mV grid is within 5% at 4.7 sigma, and a fine one converges
    for row in (taps, taps[::-1]):
        found = link.error_probability(np.array([cursor]), row[None, :], noise)[0]
        assert found == pytest.approx(expected, rel=0.05)
        fine = link.error_probability(np.array([cursor]), row[None, :], noise, resolution=0.005e-3)[0]
        assert fine == pytest.approx(expected, rel=0.005)
    assert 1e-8 < expected < 1e-3


def test_closed_eye_width():
    eye = {"time": np.linspace(-1, 1, 5) * UI, "ber": np.full(5, 1e-3), "ui": UI}
    assert link.eye_width_at_ber(eye)[0] == 0.0


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_worst_seed(order):
    time, pulse = rectangle()
    sets = {"narrow": (0.0, 3e-12, 0.0, 0.0), "wide": (0.0, 1e-12, 0.0, 0.0)}
    offsets = {seed: sets[seed] for seed in order}
    worst, eye, widths = link.worst_seed_eye(time, pulse, offsets, rj=0.5e-12, noise=0.0)
    assert worst == "narrow"
    assert widths["narrow"] < widths["wide"]
    assert np.array_equal(eye["offsets"], sets["narrow"])


@pytest.mark.parametrize("codes", [(0, 31), (31, 0)])
def test_best_boost_code(codes):
    # the boosted pulse carries the larger cursor into the same flat channel
    params = link.load_parameters(CASE)
    pulses = params["pulses"]
    params["pulses"] = {code: pulses[code] for code in codes}
    best, widths = link.best_boost_code(params, "long")
    assert best == 31
    assert widths[31] > widths[0]


@pytest.mark.parametrize("codes", [(0, 31), (31, 0)])
def test_closed_codes_go_to_the_lowest_ber(codes):
    # 40 mV of noise closes both eyes at 1e-12, and the boosted pulse carries the larger cursor
    params = link.load_parameters(CASE)
    params["vnoise_v"] = 0.04
    pulses = params["pulses"]
    params["pulses"] = {code: pulses[code] for code in codes}
    best, widths = link.best_boost_code(params, "long")
    assert widths == {0: 0.0, 31: 0.0}
    assert best == 31


def test_model_figures():
    params = link.load_parameters(CASE)
    figures = link.model_figures(params, boost_long=31)
    assert figures["rj_ps_rms"] == pytest.approx(0.5)
    assert figures["noise_mv_rms"] == pytest.approx(1.0)
    assert figures["short_boost_code"] in (0, 31)
    assert 0 < figures["eye_width_1e12_ui"] < 1
    assert figures["model_eye_height_mv"] == pytest.approx(
        link.lane_eye(params, "long", 31)["eye_height_mv"])


def test_bathtub_plot(tmp_path):
    time, pulse = rectangle()
    eye = link.statistical_eye(time, pulse, rj=0.5e-12, noise=0.0)
    path = tmp_path / "bathtub.png"
    link.plot_bathtub(path, {"rectangle": eye}, "bathtub of a clean rectangle")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"



def test_statistical_eye_matches_monte_carlo():
    # random bits, noise and sampling jitter on a smooth pulse with skewed phases,
    # counted at the left-edge cell where the model gives about 1e-2
    time = np.arange(-400, 1200) * 0.25e-12
    pulse = (0.1 * np.exp(-0.5 * (time / 20e-12) ** 2)
             + 0.03 * np.exp(-0.5 * ((time - 70e-12) / 30e-12) ** 2)
             - 0.01 * np.exp(-0.5 * ((time + 60e-12) / 20e-12) ** 2))
    offsets = np.array([0.0, 3e-12, -1e-12, 1e-12])
    rj, noise = 2e-12, 5e-3
    eye = link.statistical_eye(time, pulse, rj, noise, offsets)
    left = eye["time"] < 0
    cell = np.flatnonzero(left)[np.argmin(np.abs(np.log10(eye["ber"][left]) + 2))]
    t_sample = link.pulse_centre(time, pulse) + eye["time"][cell]

    rng = np.random.default_rng(20261220)
    count = 200000
    bits = rng.choice([-1.0, 1.0], count)
    m = np.arange(20, count - 20)
    v = rng.normal(0, noise, len(m))
    instant = t_sample + rng.normal(0, rj, len(m))
    grid, pulses = link.phase_pulses(time, pulse, offsets)
    for k in range(-20, 20):
        phase = (m - k) % 4
        for q in range(4):
            chosen = phase == q
            v[chosen] += bits[m - k][chosen] * np.interp(instant[chosen] + k * UI, grid, pulses[q],
                                                         left=0.0, right=0.0)
    errors = np.mean(np.sign(v) != bits[m])
    assert errors == pytest.approx(eye["ber"][cell], abs=4 * np.sqrt(eye["ber"][cell] / len(m)))


def test_model_figures_in_processes_equal_one_process(monkeypatch):
    # cheap stand-in eyes, unequal over channels, codes and seeds, and in both orders of each
    widths = {("long", 0): (0.10, 0.12), ("long", 8): (0.32, 0.30), ("long", 31): (0.25, 0.27),
              ("short", 0): (0.60, 0.61), ("short", 8): (0.56, 0.55), ("short", 31): (0.20, 0.22)}
    seeds = {"seed01": (1.0, 0.0, 0.0, 0.0), "seed02": (0.0, 1.0, 0.0, 0.0)}

    def eye(time, pulse, rj, noise, offsets, **options):
        seed = list(seeds.values()).index(tuple(offsets))
        return {"ber": np.array([1e-20]), "width": widths[time, pulse][seed]}

    monkeypatch.setattr(link, "link_phase_pulses", lambda params, channel, code: (channel, code))
    monkeypatch.setattr(link, "statistical_eye", eye)
    monkeypatch.setattr(link, "eye_width_at_ber", lambda eye, target=link.TARGET_BER: (eye["width"], 0.0, 0.0))
    monkeypatch.setattr(link, "lane_eye", lambda params, channel, code: {"eye_height_mv": float(code)})
    params = {"pulses": {31: None, 0: None, 8: None}, "rjrms_s": 0.5e-12, "vnoise_v": 1e-3,
              "phase_offsets": seeds}
    alone = link.model_figures(params)
    shared = link.model_figures(params, workers=2)
    assert (alone["long_boost_code"], alone["short_boost_code"]) == (8, 0)
    assert alone["eye_width_1e12_ui"] == 0.30 and alone["short_eye_width_1e12_ui"] == 0.60
    assert alone["long_worst_seed"] == "seed02" and alone["short_worst_seed"] == "seed01"
    assert alone["model_eye_height_mv"] == 8.0
    for name in ("eye_width_1e12_ui", "short_eye_width_1e12_ui", "long_boost_code", "short_boost_code",
                 "long_worst_seed", "short_worst_seed", "model_eye_height_mv"):
        assert shared[name] == alone[name], name
    assert link.model_figures(params, boost_long=31)["eye_width_1e12_ui"] == 0.25
    assert link.model_figures(params, boost_long=31, workers=2)["long_worst_seed"] == "seed01"
