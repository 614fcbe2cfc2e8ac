"""Pulse cutting, edge phases, netlist copies and parameter assembly of the characterisation."""

import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

import characterise
import link
import mismatch
import presets
from characterise import STEP, UI, CharacteriseError

CALIBRATION = Path(__file__).parent / "cases" / "model_calibration_tt.json"
ZERO_LEVEL = -0.2
CODES = {"pcode": 83, "ncode": 81, "bcal_p": 15, "bcal_n": 13}


def known_pulse(t):
    """Pad pulse starting at t = 0: 0.3 V for one UI with 10 ps edges, then -0.1 V for one UI."""
    def ramp(t0):
        return np.clip((t - t0) / 10e-12 + 0.5, 0.0, 1.0)
    return 0.3 * (ramp(0.0) - ramp(UI)) - 0.1 * (ramp(UI) - ramp(2 * UI))


def plain_nrz(t):
    return -ZERO_LEVEL * (np.clip(t / 10e-12 + 0.5, 0.0, 1.0) - np.clip((t - UI) / 10e-12 + 0.5, 0.0, 1.0))


def pad_wave(serial, t_bit0, pulse=known_pulse, offsets=(0.0,) * 4):
    """Differential pad of a 0/1 pattern as a sum of +-pulses, bit n starting at t_bit0 + (n - 0.5) UI.

    A bit of phase q starts late by offsets[q] and ends on the next phase's edge.
    """
    time = np.arange(0.0, t_bit0 + (len(serial) + 4) * UI, STEP / 2)
    wave = np.full_like(time, ZERO_LEVEL)
    for n, bit in enumerate(serial):
        if bit:
            start = t_bit0 + (n - 0.5) * UI + offsets[n % 4]
            end = t_bit0 + (n + 0.5) * UI + offsets[(n + 1) % 4]
            # stretch the pulse's first UI to the bit's own length
            t = time - start
            t = np.where(t < UI, t * UI / (end - start), t - (end - start) + UI)
            wave += 2 * pulse(t)
    return time, wave


def test_prbs_edge_phases_finds_each_late_phase():
    serial = characterise.measure.prbs7(48)
    sent = np.concatenate((np.zeros(16, dtype=int), serial, np.zeros(16, dtype=int)))
    offsets = (1e-12, -2e-12, 0.0, 1e-12)
    # plain NRZ, because a post-cursor would move the crossings with the pattern
    time, wave = pad_wave(sent, 0.3e-9, plain_nrz, offsets)
    # the stream on d[7:0] runs on after the record ends
    found = characterise.prbs_edge_phases(time, wave, np.concatenate((sent, np.zeros(16, dtype=int))), 0.1e-9)
    assert found == pytest.approx([1.0, -2.0, 0.0, 1.0], abs=0.15)


def test_prbs_edge_phases_fails_on_a_wrong_bit():
    serial = characterise.measure.prbs7(48)
    sent = np.concatenate((np.zeros(16, dtype=int), serial, np.zeros(16, dtype=int)))
    time, wave = pad_wave(sent, 0.3e-9)
    garbled = np.concatenate((sent, np.zeros(16, dtype=int)))
    garbled[40] ^= 1
    with pytest.raises(CharacteriseError, match="wrong at the pad"):
        characterise.prbs_edge_phases(time, wave, garbled, 0.1e-9)


# Data on d[7:0]

def test_serial_bits_go_out_in_order_on_d():
    serial = np.arange(16) % 3 == 0
    levels = characterise.data_levels(serial.astype(int), 3)
    assert levels.shape == (8, 3)
    assert list(levels[:, 0]) == [1, 0, 0, 1, 0, 0, 1, 0]
    assert list(levels[:, 1]) == [0, 1, 0, 0, 1, 0, 0, 1]
    assert list(levels[:, 2]) == [0] * 8


def test_sent_stream_holds_the_pattern_after_the_lead():
    serial = np.array([1, 0, 1, 1])
    sent = characterise.sent_stream(serial, 3e-9)
    lead = 8 * characterise.lead_cycles()
    assert list(sent[lead:lead + 4]) == [1, 0, 1, 1]
    assert list(np.flatnonzero(sent[:lead])) == [lead - 8]
    assert not sent[lead + 4:].any()


# Netlist copies for mismatch

CELLS = """.subckt inv vdd vss a y
Nup y a vdd vdd pmos_rvt l=20n nfin=2
Ndown y a vss vss nmos_rvt l=20n nfin=2
.ends
.subckt leg vdd vss a pad
Nup pad a vdd vdd pmos_rvt l=20n nfin=leg_fins
+ delvtrand=0
.param units=1
.param leg_fins={2*units}
.ends
"""

LEVEL = """* two inverters and a leg
.subckt top vdd vss a y pad
xone vdd vss a mid inv
xtwo vdd vss mid y
+ inv
xleg vdd vss y pad leg units=8
.ends top
"""


def offsets_of(text, cell):
    block = characterise.subcircuits(text)[cell]
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", block)]


def test_every_instance_gets_its_own_draws():
    leaves = characterise.subcircuits(CELLS)
    text = mismatch.apply(characterise.unique_instances(leaves, [LEVEL]), "seed01", 0.015)
    one = offsets_of(text, "inv__top__xone")
    two = offsets_of(text, "inv__top__xtwo")
    assert len(one) == len(two) == 2
    assert one != two
    assert "xtwo vdd vss mid y inv__top__xtwo" in text
    assert "xleg vdd vss y pad leg__top__xleg units=8" in text
    assert len(offsets_of(text, "leg__top__xleg")) == 1


def test_repeated_cell_is_kept_once_and_unused_cells_are_left_out():
    # the leg again as a parent's netlist carries it, with other comments
    again = CELLS.split(".ends\n")[1].replace(".subckt leg", "* leg\n.subckt leg") + ".ends leg\n"
    unused = ".subckt spare a\nN1 a a 0 0 nmos_rvt\n.ends\n"
    leaves = characterise.subcircuits(CELLS + again + unused)
    assert list(leaves) == ["inv", "leg", "spare"]
    assert list(characterise.used_cells(leaves, [LEVEL])) == ["inv", "leg"]


def test_repeated_cell_that_differs_fails():
    again = CELLS.split(".ends\n")[1].replace("nfin=leg_fins", "nfin=4") + ".ends\n"
    with pytest.raises(CharacteriseError, match="leg is defined twice"):
        characterise.subcircuits(CELLS + again)


def test_slice_netlist_of_a_seed_and_of_the_nominal_run(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS + ".subckt spare a\nN1 a a 0 0 nmos_rvt\n.ends\n")
    (tmp_path / "top.sp").write_text(LEVEL)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "SLICE_LEVELS", ("top.sp",))
    env = {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "sigvt": 0.015}

    nominal = characterise.slice_netlist(env)
    assert nominal == CELLS + LEVEL
    seeded = characterise.slice_netlist(env, "seed02")
    assert "spare" not in seeded
    assert ".subckt inv vdd" in seeded
    assert len(offsets_of(seeded, "inv__top__xone")) == 2
    assert 0.0 not in offsets_of(seeded, "leg__top__xleg")


def test_slice_levels_drop_their_includes_of_one_another(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "inner.sp").write_text(".subckt inner a\nxone a b inv\n.ends\n")
    (tmp_path / "top.sp").write_text(".include inner.sp\n" + LEVEL)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "SLICE_LEVELS", ("inner.sp", "top.sp"))
    text = characterise.slice_netlist({"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "sigvt": 0.015})
    assert ".include" not in text
    assert text.index(".subckt inner") < text.index(".subckt top")

    (tmp_path / "top.sp").write_text(".include other.sp\n" + LEVEL)
    with pytest.raises(CharacteriseError, match="includes other.sp"):
        characterise.read_levels()


def test_slice_netlist_fails_on_a_missing_level(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "SLICE_LEVELS", ("top.sp",))
    with pytest.raises(CharacteriseError, match="top.sp is missing"):
        characterise.slice_netlist({"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "sigvt": 0.015})


def test_subcircuit_without_end_fails():
    with pytest.raises(CharacteriseError, match="no .ends"):
        characterise.subcircuits(".subckt inv a y\nN1 y a 0 0 nmos_rvt\n")


# Codes of the logic

def test_codes_of_a_finished_calibration():
    found = dict(CODES, ready=1, timed_out_steps=[], trim_mid=16, strobes=400)
    assert characterise.checked_codes(found) == CODES


@pytest.mark.parametrize("change, message", [
    ({"ready": 0}, "did not finish"),
    ({"timed_out_steps": ["pull_up"]}, "pull_up"),
    ({"bcal_n": 32}, "bcal_n = 32"),
    ({"pcode": True}, "pcode"),
])
def test_codes_of_a_failed_calibration_fail(change, message):
    found = dict(CODES, ready=1, timed_out_steps=[])
    found.update(change)
    with pytest.raises(CharacteriseError, match=message):
        characterise.checked_codes(found)


def test_missing_code_fails():
    found = dict(CODES, ready=1, timed_out_steps=[])
    del found["ncode"]
    with pytest.raises(CharacteriseError, match="no ncode"):
        characterise.checked_codes(found)


def test_calibrate_fails_without_the_tables_generator(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "calibration_tables", None)
    with pytest.raises(CharacteriseError, match="calibration_tables.py"):
        characterise.calibrate({}, tmp_path)


def test_calibrate_fails_when_the_tables_fail(monkeypatch, tmp_path):
    generator = type(sys)("calibration_tables")

    def write(header, netlist, rext, folder, corner, workers):
        raise RuntimeError("ngspice failed on codes.sp")

    generator.write = write
    monkeypatch.setitem(sys.modules, "calibration_tables", generator)
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_CORNER": "tt"}
    with pytest.raises(CharacteriseError, match="calibration tables: ngspice failed on codes.sp"):
        characterise.calibrate(env, tmp_path)


def test_calibrate_fails_on_a_generator_without_its_function(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "calibration_tables", type(sys)("calibration_tables"))
    with pytest.raises(CharacteriseError, match="has no write"):
        characterise.calibrate({}, tmp_path)


# Parameter file

def corner_env(tmp_path):
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "cpad": 150e-15, "rjrms": 0.5e-12, "vnoise": 1e-3}


def channels():
    freq = np.linspace(0.0, 50e9, 201)
    s21 = np.exp(-2j * np.pi * freq * 0.2e-9) * 10 ** (-freq / 8e9 * 4.25 / 20)
    entry = {"frequency_hz": freq.tolist(), "s21_re": s21.real.tolist(), "s21_im": s21.imag.tolist()}
    return {"long": entry, "short": entry}


def test_parameters_carry_every_part(tmp_path):
    t = STEP * np.arange(1024) - 2 * UI
    pulses = {0: known_pulse(t), 31: 1.5 * known_pulse(t)}
    offsets = {"seed01": [1.0, -1.0, 0.5, -0.5]}
    params = characterise.parameters(corner_env(tmp_path), CALIBRATION, CODES, STEP, pulses, channels(), offsets,
                                     tmp_path / "model" / "model_tt.json")
    assert params["codes"] == CODES
    assert sorted(params["pulses"]) == [0, 31]
    assert params["pulses"][31].max() == pytest.approx(0.45, abs=1e-3)
    assert params["phase_offsets"]["seed01"] == pytest.approx([1e-12, -1e-12, 0.5e-12, -0.5e-12])
    assert params["cpad_f"] == 150e-15
    raw = json.loads((tmp_path / "model" / "model_tt.json").read_text())
    assert raw["generator"] == "benches/characterise.py"
    assert (tmp_path / "model" / raw["calibration"]).is_file()


def test_parameters_without_tables_fail(tmp_path):
    t = STEP * np.arange(1024)
    with pytest.raises(FileNotFoundError):
        characterise.parameters(corner_env(tmp_path), tmp_path / "none.json", CODES, STEP, {31: known_pulse(t)},
                                channels(), path=tmp_path / "model_tt.json")


def test_parameters_with_a_garbled_pulse_fail(tmp_path):
    t = STEP * np.arange(1024)
    pulse = known_pulse(t)
    pulse[10] = np.nan
    with pytest.raises(CharacteriseError, match="pulse.boost.31"):
        characterise.parameters(corner_env(tmp_path), CALIBRATION, CODES, STEP, {31: pulse}, channels(),
                                path=tmp_path / "model_tt.json")


def test_environment_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(CharacteriseError, match="SIGNOFF_HEADER"):
        characterise.environment()


def test_link_reads_what_the_writer_wrote(tmp_path):
    t = STEP * np.arange(1024) - 2 * UI
    params = characterise.parameters(corner_env(tmp_path), CALIBRATION, CODES, STEP, {31: known_pulse(t)},
                                     channels(), path=tmp_path / "model_tt.json")
    again = link.load_parameters(tmp_path / "model_tt.json")
    assert np.array_equal(again["pulses"][31], params["pulses"][31])


def stub_transistors(monkeypatch, calls):
    t = STEP * np.arange(1024) - 2 * UI
    pulses = {0: known_pulse(t), 31: 1.4 * known_pulse(t) - 0.1 * known_pulse(t - UI)}

    def pad_pulses(env, codes, boost_codes, folder, bias):
        calls["pulse_bias"] = bias
        return STEP, pulses, [0.5, -0.5, 0.0, 0.0], 1.0, {code: 1e-3 for code in pulses}

    def phase_offsets(env, codes, boost, seeds, folder, bias):
        calls["boost"] = boost
        calls["seeds"] = seeds
        calls["seed_bias"] = bias
        return {seed: [0.2 * k + 0.1, -0.2 * k, 0.0, 0.0] for k, seed in enumerate(seeds)}, 2.0

    monkeypatch.setattr(characterise, "bias_point", lambda env, codes, folder: ({"veqp": 0.33, "veqn": 0.35}, 0.5))

    monkeypatch.setattr(characterise, "calibrate", lambda env, folder: (CALIBRATION, CODES))
    monkeypatch.setattr(characterise, "pad_pulses", pad_pulses)
    monkeypatch.setattr(characterise, "phase_offsets", phase_offsets)
    monkeypatch.setattr(link, "channel_s21", lambda folder: channels())


def test_slow_corner_takes_the_seeds_at_the_long_channel_code(monkeypatch, tmp_path):
    calls = {}
    stub_transistors(monkeypatch, calls)
    env = dict(corner_env(tmp_path), SIGNOFF_CORNER="ss")
    params, codes, cpu = characterise.characterise(env, folder=tmp_path)
    assert codes == CODES
    assert sorted(params["phase_offsets"]) == list(characterise.PHASE_SEEDS)
    assert len(params["phase_offsets"]) == 8
    assert (tmp_path / "nominal.json").is_file()
    assert calls["boost"] == presets.read_presets()["long"]
    # a deck without mismatch comes first, and every seed counts from it
    assert calls["seeds"][0] == "nominal"
    assert params["phase_offsets"]["seed02"] == pytest.approx([0.4e-12, -0.4e-12, 0.0, 0.0])
    assert calls["pulse_bias"] == calls["seed_bias"] == {"veqp": 0.33, "veqn": 0.35}
    assert cpu == {"bias": 0.5, "pulses": 1.0, "phases": 2.0}
    assert (tmp_path / "model_ss.json").is_file()


def test_slow_corner_fails_without_a_long_preset(monkeypatch, tmp_path):
    calls = {}
    stub_transistors(monkeypatch, calls)

    def broken(path=None):
        raise presets.PresetError("PresetLong is defined 0 times, expected once")

    monkeypatch.setattr(presets, "read_presets", broken)
    with pytest.raises(CharacteriseError, match="PresetLong"):
        characterise.characterise(dict(corner_env(tmp_path), SIGNOFF_CORNER="ss"), folder=tmp_path)
    assert "boost" not in calls


def test_typical_corner_keeps_the_nominal_offsets(monkeypatch, tmp_path):
    calls = {}
    stub_transistors(monkeypatch, calls)
    params, _, cpu = characterise.characterise(corner_env(tmp_path), folder=tmp_path)
    assert "boost" not in calls
    # the fitted pulses carry the nominal timing, so the nominal set is zero
    assert list(params["phase_offsets"]) == ["nominal"]
    assert params["phase_offsets"]["nominal"] == pytest.approx([0.0] * 4)
    assert cpu == {"bias": 0.5, "pulses": 1.0}


# The model bench

def bench_stubs(monkeypatch, tmp_path, figures=None):
    import measure
    import model_bench

    monkeypatch.setattr(measure, "give_way", lambda increment: None)

    t = STEP * np.arange(1024) - 2 * UI
    params = characterise.parameters(corner_env(tmp_path), CALIBRATION, CODES, STEP, {31: known_pulse(t)},
                                     channels(), {"seed01": [1.0, 0.0, 0.0, -1.0]}, tmp_path / "model_ss.json")
    monkeypatch.setattr(characterise, "environment", lambda: corner_env(tmp_path))
    monkeypatch.setattr(characterise, "characterise", lambda env, folder: (params, CODES, {}))
    if figures is not None:
        monkeypatch.setattr(link, "model_figures", lambda params, workers=1: figures)
    return model_bench


def test_model_bench_prints_every_figure(monkeypatch, tmp_path, capsys):
    model_bench = bench_stubs(monkeypatch, tmp_path)
    assert model_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in model_bench.FIGURES + ("pcode", "ncode", "bcal_p", "bcal_n", "seeds", "cpu_s"):
        assert name in printed
    assert printed["seeds"] == "1"
    assert printed["long_boost_code"] == "31"
    assert float(printed["rj_ps_rms"]) == pytest.approx(0.5)
    assert float(printed["cpu_s"]) > 0
    assert (tmp_path / "bathtub.png").is_file()


def test_model_bench_fails_on_a_missing_figure(monkeypatch, tmp_path):
    figures = {"eye_width_1e12_ui": float("nan"), "short_eye_width_1e12_ui": 0.5, "rj_ps_rms": 0.5,
               "noise_mv_rms": 1.0, "model_eye_height_mv": 100.0, "long_boost_code": 31, "short_boost_code": 8,
               "long_worst_seed": "seed01", "short_worst_seed": "seed01", "eyes": {}}
    model_bench = bench_stubs(monkeypatch, tmp_path, figures)
    with pytest.raises(CharacteriseError, match="eye_width_1e12_ui"):
        model_bench.main()


# Pulse fitted over PRBS

def prbs_record(pulse=known_pulse, offsets=(0.0,) * 4):
    serial = characterise.measure.prbs7(characterise.PULSE_BITS)
    sent = np.concatenate((np.zeros(24, dtype=int), serial, np.zeros(16, dtype=int)))
    t_bit0 = 0.3e-9
    time, wave = pad_wave(sent, t_bit0, pulse, offsets)
    return time, wave, np.concatenate((sent, np.zeros(16, dtype=int))), t_bit0


def best_shift(pulse, reference):
    """Shift (s) of reference that fits pulse best, and the largest error there."""
    t = STEP * np.arange(len(pulse)) - characterise.PULSE_BEFORE_UI * UI
    shifts = np.arange(-40, 41) * 0.1e-12
    errors = [np.max(np.abs(pulse - reference(t - shift))) for shift in shifts]
    return shifts[int(np.argmin(errors))], min(errors)


def test_fitted_pulse_is_the_known_pulse():
    time, wave, sent, t_bit0 = prbs_record()
    pulses, _, residual = characterise.prbs_pulse(time, wave, sent, t_bit0 + 20 * UI)
    assert pulses.shape == (4, len(pulses[0]))
    # the grid sits on the mean crossing, under a picosecond from the pulse's own centre
    for pulse in pulses:
        shift, error = best_shift(pulse, known_pulse)
        assert abs(shift) < 1.5e-12
        assert error < 2e-3
    assert residual < 1e-4


def test_fitted_pulse_of_a_squashing_driver_leaves_a_residual():
    # the driver gives 20% less on a one that follows a one, which no single pulse holds
    time, wave, sent, t_bit0 = prbs_record()
    squashed = np.where(wave > 0.25, 0.25 + 0.2 * (wave - 0.25), wave)
    pulse, _, residual = characterise.prbs_pulse(time, squashed, sent, t_bit0 + 20 * UI)
    assert residual > 5e-3
    assert pulse.max() < 0.3


def test_fitted_pulse_finds_the_late_phase():
    time, wave, sent, t_bit0 = prbs_record(plain_nrz, (0.0, 0.0, 3e-12, 0.0))
    _, offsets, _ = characterise.prbs_pulse(time, wave, sent, t_bit0 + 20 * UI)
    assert offsets[2] == pytest.approx(2.25, abs=0.2)
    assert max(offsets) == offsets[2]


@pytest.mark.parametrize("strong", (1, 3))
def test_each_phase_gets_its_own_pulse(strong):
    # bits of one phase carry a fifth more than the others, either sign
    time, _, sent, t_bit0 = prbs_record()
    wave = np.zeros_like(time)
    for n, bit in enumerate(sent):
        sign = 1.0 if bit else -1.0
        wave += sign * (1.2 if n % 4 == strong else 1.0) * known_pulse(time - t_bit0 - (n - 0.5) * UI)
    pulses, _, residual = characterise.prbs_pulse(time, wave, sent, t_bit0 + 20 * UI)
    peaks = pulses.max(axis=1)
    assert peaks[strong] == pytest.approx(0.36, abs=3e-3)
    assert np.delete(peaks, strong) == pytest.approx([0.3] * 3, abs=3e-3)
    assert residual < 2e-3


def test_fit_fails_on_too_few_bits_or_a_regular_pattern():
    time, wave, sent, t_bit0 = prbs_record()
    with pytest.raises(CharacteriseError, match="too few"):
        characterise.fit_pulse(time, wave, sent, t_bit0, 30, 50)
    alternating = np.arange(len(sent)) % 2
    with pytest.raises(CharacteriseError, match="do not separate"):
        characterise.fit_pulse(time, wave, alternating, t_bit0, 24, 70)


def test_fitted_pulse_of_a_wrong_bit_fails():
    time, wave, sent, t_bit0 = prbs_record()
    garbled = sent.copy()
    garbled[40] ^= 1
    with pytest.raises(CharacteriseError, match="wrong at the pad"):
        characterise.prbs_pulse(time, wave, garbled, t_bit0 + 20 * UI)


def test_fitted_pulse_of_an_inverted_pad_fails():
    time, wave, sent, t_bit0 = prbs_record()
    with pytest.raises(CharacteriseError):
        characterise.prbs_pulse(time, -wave, sent, t_bit0 + 20 * UI)


# Bias operating point

BIAS_LOG = """Note: op done
v(xtx_bias.veqp) = 3.257062e-01
v(xtx_bias.veqn) = 3.549278e-01
v(xtx_bias.xbias.vp_a) = 3.257060e-01
v(xtx_bias.xbias.vn_a) = 3.549281e-01
v(xtx_bias.xbias.vp_b) = 3.639556e-01
v(xtx_bias.xbias.vn_b) = 3.270619e-01
bias_op_done
"""


def test_bias_is_read_from_the_log():
    bias = characterise.read_bias(BIAS_LOG, 0, "bias.sp")
    assert bias["veqp"] == pytest.approx(0.3257062)
    assert bias["xbias.vn_b"] == pytest.approx(0.3270619)
    assert len(bias) == len(characterise.BIAS_NODES)
    line = characterise.initial_bias(bias, "xtx", 0.665)
    # a node decoupled to vdd starts a supply below its operating point, one decoupled to vss at it
    assert "v(xtx.veqp)=-0.339294 " in line
    assert "v(xtx.veqn)=0.354928 " in line
    assert line.endswith("v(xtx.xbias.vn_b)=0.327062")


@pytest.mark.parametrize("text, code, message", [
    (BIAS_LOG, 1, "no operating point"),
    (BIAS_LOG.replace("bias_op_done", ""), 0, "no operating point"),
    (BIAS_LOG + "Error: singular matrix\n", 0, "no operating point"),
    (BIAS_LOG.replace("v(xtx_bias.veqn) = 3.549278e-01\n", ""), 0, "no value of veqn"),
    (BIAS_LOG.replace("3.257062e-01", "nan"), 0, "outside the supply"),
    (BIAS_LOG.replace("3.549278e-01", "-1.0e-02"), 0, "outside the supply"),
])
def test_bias_of_a_failed_run_fails(text, code, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_bias(text, code, "bias.sp")


def test_seed_offsets_count_from_the_deck_without_mismatch():
    measured = {"nominal": [1.0, -1.0, 0.5, -0.5], "seed01": [2.0, -1.0, 0.0, -1.0], "seed02": [1.0, -1.0, 0.5, -0.5]}
    relative = characterise.relative_offsets(measured)
    assert relative == {"seed01": [1.0, 0.0, -0.5, -0.5], "seed02": [0.0, 0.0, 0.0, 0.0]}
    with pytest.raises(CharacteriseError, match="no run without mismatch"):
        characterise.relative_offsets({"seed01": [0.0] * 4})


def test_bias_point_without_boost_bias_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clkbuf vdd vss a y\n.ends\n")
    env = {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": "h", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(CharacteriseError, match="no boost_bias"):
        characterise.bias_point(env, CODES, tmp_path / "bias")
