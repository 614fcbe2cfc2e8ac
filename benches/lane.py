#!/usr/bin/env python3
"""PRBS7 lane on transistors: words through ser16to8, the analog slice, the pads and the channel."""

import math
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
from measure import UI, MeasureError

ROOT = Path(__file__).resolve().parent.parent

# the all-ones start state of the PRBS7 register
SEED_ALL_ONES = 0x7F

PROBES = {
    "wclk": "v(wclk)",
    "txp": "v(txp)",
    "txn": "v(txn)",
    "rxp": "v(rxp)",
    "rxn": "v(rxn)",
    "tp": "v(xtx.tp)",
    "tn": "v(xtx.tn)",
    "sp": "v(xtx.sp)",
    "sn": "v(xtx.sn)",
}
for side in ("p", "n"):
    PROBES[f"push_gate_{side}"] = f"v(xtx.xboost{side}.push_switch_gate4)"
    PROBES[f"pull_gate_{side}"] = f"v(xtx.xboost{side}.pull_switch_gate4)"
for k, phase in enumerate(("0", "90", "180", "270")):
    PROBES[f"ck{k}"] = f"v(xtx.xser.ck4_{phase}_l)"
    PROBES[f"q{k}"] = f"v(xtx.xser.q{k})"
    PROBES[f"rzp{k}"] = f"v(xtx.xser.rzp{k})"
    PROBES[f"rzn{k}"] = f"v(xtx.xser.rzn{k})"


CLOCKS = ("ck2", "ck2b", "ck4_0", "ck4_90", "ck4_180", "ck4_270")

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def unique_leaves(text):
    """The leaf netlist with every subcircuit defined once.

    zcal_replica carries its own copy of sst_segment, and ngspice drops the
    parameter defaults of a subcircuit that is defined twice. Copies that
    differ in more than their comments stop the lane.
    """
    definitions, order, block = {}, [], None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            block = [line]
        elif block is not None:
            block.append(line)
            if keyword == ".ends":
                name = block[0].split()[1].lower()
                devices = [entry.strip() for entry in block[1:-1] if entry.strip() and not entry.lstrip().startswith("*")]
                if name not in definitions:
                    definitions[name] = (devices, "\n".join(block))
                    order.append(name)
                elif definitions[name][0] != devices:
                    raise MeasureError(f"subcircuit {name} is defined twice, differently")
                block = None
    if block is not None:
        raise MeasureError(f"subcircuit {block[0].split()[1]} has no .ends")
    return "\n".join(definitions[name][1] for name in order) + "\n"


def bits_to_pwl(name, node, levels, times, vdd, edge, source_ohm):
    points = [f"0 {levels[0] * vdd:g}"]
    for t, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        if level != previous:
            points.append(f"{t:.6e} {previous * vdd:g}")
            points.append(f"{t + edge:.6e} {level * vdd:g}")
    lines = [f"v{name} {name}_src 0 pwl({' '.join(points)})"]
    lines.append(f"r{name} {name}_src {node} {source_ohm:g}")
    return lines


def clock_wave(vdd, first_rise, edge, period):
    """Clock voltage as an expression of time: low until its first edge, then a square wave.

    The edges are tanh of a sine, with the 10-90% time of a linear ramp over edge
    and the midpoint of the first rise at first_rise. The expression is smooth, so
    ngspice sets no breakpoints at the edges. A pulse source sets two at every edge,
    and each one restarts the integration at first order with at most a tenth of the gap
    to the next as its step.
    """
    omega = 2 * math.pi / period
    sharpness = 2 * math.atanh(0.8) / (omega * 0.8 * edge)
    # the wave is flat at 0 V a quarter period before its first rise, where the gate opens
    start = first_rise - period / 4
    gate_time = 2e-12
    return (f"{vdd / 2:g}*(1+tanh({sharpness:.6g}*sin({omega:.9g}*(time-{first_rise:.6e})))"
            f"/{math.tanh(sharpness):.12g})*0.5*(1+tanh((time-{start:.6e})/{gate_time:g}))")


def clock_lines(vdd, clocks, suffix=""):
    """ck2, ck2b and the four ck4 phases from smooth sources behind their source resistors."""
    edge = clocks["edge_ps"] * 1e-12
    first = clocks["ck2_first_rise_ps"] * 1e-12
    phase = clocks["ck4_phase_ps"] * 1e-12
    half2 = 250e-12
    delays = [first, first + half2] + [first + phase + k * UI for k in range(4)]
    lines = []
    for clock, delay in zip(CLOCKS, delays):
        name = clock + suffix
        period = 500e-12 if clock.startswith("ck2") else 250e-12
        wave = clock_wave(vdd, delay + edge / 2, edge, period)
        lines.append(f"b{name} {name}_src 0 v={{{wave}}}")
        lines.append(f"r{name} {name}_src {name} {clocks['source_ohm']:g}")
    return lines


def build_deck(env, settings, sent, word_times, t_stop):
    vdd = float(env["SIGNOFF_VDD"])
    clocks, codes, stream = settings["clocks"], settings["codes"], settings["stream"]
    edge = clocks["edge_ps"] * 1e-12
    r_data = stream["source_ohm"]

    lines = [f"toggletx lane, PRBS7 through the {stream['channel']} channel"]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    for path in ("build/rtl/asap7_cells.sp", "build/rtl/ser16to8.sp", "spice/word_launch.sp",
                 "spice/serializer.sp", "spice/driver.sp", "spice/tx_datapath.sp",
                 f"spice/channel_{stream['channel']}.sp"):
        full = ROOT / path
        if not full.exists():
            raise MeasureError(f"{path} is missing; run make first")
        lines.append(f".include {full}")

    # the slice powers up from zero, because an operating point of the whole lane does not converge
    lines += ["", "* supplies", "vdd vdd 0 pwl(0 0 200p {vdd})", "vvss vss 0 0"]

    # clocks from bench sources with real edges through a source impedance
    lines.append("* clocks")
    lines += clock_lines(vdd, clocks)

    # reset and words
    lines.append("* reset of the word-clock divider, then PRBS7 words launched on wclk")
    release = stream["reset_release_ns"] * 1e-9
    lines.append(f"vrst rst_src 0 pwl(0 0 {release:.6e} 0 {release + edge:.6e} {vdd:g})")
    lines.append(f"rrst rst_src rst_n {r_data:g}")
    words = len(word_times)
    for i in range(16):
        levels = [int(sent[16 * w + i]) for w in range(words)]
        lines += bits_to_pwl(f"din{i}", f"din{i}", levels, word_times, vdd, edge, r_data)
    din = " ".join(f"din{i}" for i in range(16))
    word = " ".join(f"word{i}" for i in range(16))
    d = " ".join(f"d{i}" for i in range(8))
    lines.append(f"xlaunch vdd vss wclk {din} {word} word_launch")
    lines.append(f"xrtl vdd vss ck2 rst_n {word} {d} wclk ser16to8")

    # static codes
    def tie(value, width):
        return " ".join("vdd" if (value >> b) & 1 else "vss" for b in range(width))

    # The calibration level is idle with cal_en low and touches no data-path net, so the
    # lane runs the data path alone. The idle bias branch is off with cal_en low but keeps its
    # switches on veqp and veqn.
    lines.append("* data path of the slice with the calibrated codes")
    lines.append(f"xtx vdd vss {d} ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270")
    lines.append(f"+ {tie(codes['pcode'], 7)}")
    lines.append(f"+ {tie(codes['ncode'], 7)}")
    lines.append(f"+ {tie(codes['boost'], 5)}")
    lines.append(f"+ {tie(codes['bcal_p'], 5)} {tie(codes['bcal_n'], 5)}")
    lines.append("+ txp txn")
    lines.append(f"+ {tie(0, 5)} {tie(0, 5)} vss rep_veqp rep_veqn vss tx_datapath")

    lines += [
        "* pads, channel and bench receiver",
        "cpad_txp txp 0 {cpad}",
        "cpad_txn txn 0 {cpad}",
        f"xchannel txp txn rxp rxn channel_{stream['channel']}",
        "cpad_rxp rxp 0 {cpad}",
        "cpad_rxn rxn 0 {cpad}",
        "rterm_p rxp rxcm 50",
        "rterm_n rxn rxcm 50",
        "cterm rxcm 0 10p",
    ]

    solver = settings["solver"]
    probes = " ".join(PROBES.values())
    options = "method=gear maxord=2 rshunt=1e9"
    if solver["klu"]:
        options += " klu"
    lines += [
        # the step ceiling sets the run time; edges are still followed by the error control
        f".tran 1p {t_stop:.6e} 0 {solver['max_step_ps']:g}p uic",
        f".option {options}",
        # keeping only the probed nodes saves storing every kit-cell node at every step
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "linearize",
        f"wrdata lane.txt {probes}",
        "echo lane_transient_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck):
    measure.write_spiceinit(folder)
    (folder / "lane.sp").write_text(deck)
    # the deck's own user time, as the pulse deck runs beside it
    return measure.run_batch(folder, "lane", "lane_transient_done").ru_utime


def eye_plot(path, time, diff, t_first, corner, result):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    start = t_first - UI
    for n in range(result["bits_checked"] - 2):
        t0 = start + n * UI
        window = (time >= t0) & (time <= t0 + 2 * UI)
        ax.plot((time[window] - t0) / 1e-12, diff[window] * 1e3, color="tab:blue", lw=0.6, antialiased=False)
    ax.axvline(UI / 1e-12, color="k", lw=0.5, ls=":")
    ax.set_xlabel("time (ps)")
    ax.set_ylabel("receiver input, differential (mV)")
    ax.set_title(f"Transistor lane at {corner}: {result['bits_checked']} PRBS7 bits, "
                 f"height {result['eye_height'] * 1e3:.0f} mV, width {result['eye_width_ui']:.2f} UI",
                 fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def schedule(settings):
    """Word change times, the checked window and the stop time of the run."""
    stream, clocks = settings["stream"], settings["clocks"]
    first = clocks["ck2_first_rise_ps"] * 1e-12
    release = stream["reset_release_ns"] * 1e-9
    checked = stream["checked_bits"]

    # The divider's first wclk edge follows the first ck2 edge after reset, late by the
    # word-clock net's delay (up to about 250 ps at ss). din changes while wclk is low,
    # and the launch latches pass it on at the next wclk rise. Word 0 sits on din from
    # the start and leaves on the first wclk edge, word w on the edge w ns later.
    t_divider = first + 500e-12 * np.ceil((release - first) / 500e-12)
    t_word0 = t_divider + stream["word_change_ps"] * 1e-12 - 1e-9

    # The first checked bit comes after the measured latency, the channel and the
    # settling of the long-channel tail.
    delay = stream["wclk_lag_ns"] + stream["latency_ns"] + stream["channel_delay_ns"] + stream["settle_ns"]
    t_begin = t_divider + delay * 1e-9
    # half a UI spare, so that rounding never drops a checked bit
    t_end = t_begin + (checked + 2.5) * UI
    # on a whole picosecond, so that the 1 ps output grid ends exactly at the stop time
    t_stop = np.ceil((t_end + stream["tail_ps"] * 1e-12) / 1e-12 - 1e-6) * 1e-12

    words = int(np.ceil((t_stop - t_word0) / 1e-9)) + 1
    word_times = t_word0 + 1e-9 * np.arange(words)
    return word_times, t_begin, t_end, t_stop


def model_error_pct(model_mv, lane_mv):
    """Model eye height against the transistor lane's, in percent of the lane's."""
    for name, value in (("model", model_mv), ("lane", lane_mv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise MeasureError(f"the {name} eye height {value!r} is not a number")
    if lane_mv <= 0:
        raise MeasureError(f"the lane's eye is closed ({lane_mv:.1f} mV), so the model has nothing to agree with")
    return 100.0 * abs(model_mv - lane_mv) / lane_mv


def lane_codes(env, folder):
    """Codes that the RTL's loops find on the corner's calibration tables, and the long-channel preset.

    Returns the driver codes with the boost code, and the tables file.
    """
    import characterise
    import presets

    try:
        boost = presets.read_presets()["long"]
        tables, codes = characterise.calibrate(env, folder / "calibration", workers=2)
    except (characterise.CharacteriseError, presets.PresetError) as error:
        raise MeasureError(f"model: {error}") from None
    return dict(codes, boost=boost), tables


def with_initial_bias(deck, line):
    """The deck with an .ic line ahead of its control block.

    From power-up the decoupling of the boost bias lines charges for several
    ns at ss, so without it the first checked bits carry only part of the boost.
    """
    if deck.count("\n.control\n") != 1:
        raise MeasureError("the lane deck has no single .control block to put the bias .ic ahead of")
    return deck.replace("\n.control\n", f"\n{line}\n.control\n", 1)


def model_eyes(params, boost):
    """The model's PRBS eyes at the pad and at the receiver, over the lane's checked bits."""
    import link

    pulse = params["pulses"][boost]
    pad = link.prbs_eye(params["step_s"] * np.arange(len(pulse)), pulse)
    rx = link.lane_eye(params, "long", boost)
    return pad["eye_height_mv"], rx["eye_height_mv"]


def main():
    import characterise
    from spice_ac import SpiceError

    model_errors = (characterise.CharacteriseError, characterise.link.ParameterError, SpiceError)
    env = environment()
    try:
        model_env = characterise.environment()
    except characterise.CharacteriseError as error:
        raise MeasureError(str(error)) from None
    settings = tomllib.loads((ROOT / "benches/lane.toml").read_text())
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    stream = settings["stream"]

    leaves = folder / "leaves.spice"
    leaves.write_text(unique_leaves(Path(env["SIGNOFF_NETLIST"]).read_text()))
    env = dict(env, SIGNOFF_NETLIST=str(leaves))
    model_env = dict(model_env, SIGNOFF_NETLIST=str(leaves))

    # codes from the RTL on the model, as the logic would set them
    model_folder = folder / "model"
    codes, tables = lane_codes(model_env, model_folder)
    settings = dict(settings, codes=codes)

    word_times, t_begin, t_end, t_stop = schedule(settings)
    sent = measure.prbs7(16 * len(word_times), SEED_ALL_ONES)

    # The boost bias lines start at their operating point, in the lane as in the model's decks.
    driver_codes = {name: codes[name] for name in ("pcode", "ncode", "bcal_p", "bcal_n")}
    try:
        bias, _ = characterise.bias_point(model_env, driver_codes, model_folder / "bias")
    except characterise.CharacteriseError as error:
        raise MeasureError(f"model: {error}") from None
    deck = with_initial_bias(build_deck(env, settings, sent, word_times, t_stop),
                             characterise.initial_bias(bias, "xtx", vdd))

    # the lane deck and the model's pulse deck side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        lane_run = pool.submit(run_ngspice, folder, deck)
        model_run = pool.submit(characterise.nominal_parameters, model_env, tables, driver_codes,
                                (codes["boost"],), model_folder, None, bias)
        cpu = lane_run.result()
        try:
            params, _, _, residuals = model_run.result()
        except model_errors as error:
            raise MeasureError(f"model: {error}") from None

    data = measure.read_wrdata(folder / "lane.txt", ["time"] + list(PROBES.values()))
    time = data["time"]
    measure.check_complete(time, t_stop)
    wave = {key: data[name] for key, name in PROBES.items()}
    rx = wave["rxp"] - wave["rxn"]
    pad = wave["txp"] - wave["txn"]

    # bits at the receiver over the checked window
    result = measure.check_bits(time, rx, sent, t_begin, t_end)

    # the same bits at the pad, one channel delay earlier
    t_pad_begin = t_begin - stream["channel_delay_ns"] * 1e-9
    pad_result = measure.check_bits(time, pad, sent, t_pad_begin, t_end)
    t_bit0 = pad_result["t_first"] - pad_result["offset"] * UI
    first_bit = pad_result["offset"]
    last_bit = first_bit + pad_result["bits_checked"] - 1

    # latency: wclk edge that launched a word to the pad crossing of its first bit
    wclk_edges = measure.crossings(time, wave["wclk"], vdd / 2, 1)
    latencies = []
    for w, t_word in enumerate(word_times):
        n = 16 * w
        t_pad = t_bit0 + n * UI
        if n == 0 or sent[n] == sent[n - 1] or not (t_begin - 1e-9 < t_pad < t_end - UI):
            continue
        launch = wclk_edges[wclk_edges > t_word]
        if len(launch) == 0:
            continue
        crossing = measure.first_bit_crossing(time, pad, t_bit0, n, sent)
        latencies.append(crossing - launch[0])
    if not latencies:
        raise MeasureError("no word in the window starts with a transition, so latency is not measured")

    # pad edges of the four phases and the transition bit against a run of four
    edge_offsets, t_centre0 = measure.pad_edge_phases(time, pad, sent, t_bit0, first_bit, last_bit)
    transition_level, run_level, transition_db = measure.transition_levels(
        time, pad, sent, t_centre0, first_bit, last_bit)

    # serialiser timing after the words have settled
    t_settle = t_pad_begin - 1e-9
    setup, hold = np.inf, np.inf
    glitch = 0.0
    for k in range(4):
        s, h = measure.handoff_margins(time, wave[f"ck{k}"], wave[f"q{k}"], vdd / 2, t_settle)
        setup, hold = min(setup, s), min(hold, h)
        glitch = max(glitch, measure.rz_glitch(time, wave[f"rzp{k}"], wave[f"rzn{k}"],
                                               wave[f"ck{k}"], vdd / 2, t_settle))
    skew = measure.crossing_skew(time, wave["sp"], wave["sn"], vdd / 2, t_settle)
    gap = measure.toggle_gap(time, wave["tp"], wave["tn"], vdd / 2, t_settle)

    # toggle widths, and boost on-time from the switch gates of the largest boost bit
    toggle_min, toggle_max = measure.width_range({
        name: measure.pulse_widths(time, wave[name], vdd / 2, t_settle) for name in ("tp", "tn")})
    gates = {}
    for side in ("p", "n"):
        gates[f"push_gate_{side}"] = measure.on_times(
            time, wave[f"push_gate_{side}"], vdd / 2, t_settle, on_high=False)
        gates[f"pull_gate_{side}"] = measure.on_times(
            time, wave[f"pull_gate_{side}"], vdd / 2, t_settle)
    boost_min, boost_max = measure.width_range(gates)

    eye_plot(folder / "eye.png", time, rx, result["t_first"], env["SIGNOFF_CORNER"], result)

    simulated_bits = t_stop / UI
    figures = {
        "bits_checked": result["bits_checked"],
        "bit_errors": result["bit_errors"],
        "eye_height_mv": result["eye_height"] * 1e3,
        "eye_width_ui": result["eye_width_ui"],
        "latency_ns": max(latencies) * 1e9,
        "handoff_setup_ps": setup * 1e12,
        "handoff_hold_ps": hold * 1e12,
        "sp_sn_skew_ps": skew * 1e12,
        "toggle_gap_ps": gap * 1e12,
        "toggle_width_min_ps": toggle_min * 1e12,
        "toggle_width_max_ps": toggle_max * 1e12,
        "boost_on_min_ps": boost_min * 1e12,
        "boost_on_max_ps": boost_max * 1e12,
        "rz_glitch_mv": glitch * 1e3,
        "pad_eye_height_mv": pad_result["eye_height"] * 1e3,
        "pad_transition_ratio_db": transition_db,
        "pad_transition_mv": transition_level * 1e3,
        "pad_run_mv": run_level * 1e3,
    }
    for k in range(4):
        figures[f"pad_edge_phase{k}_ps"] = edge_offsets[k] * 1e12
    figures["pad_edge_spread_ps"] = (edge_offsets.max() - edge_offsets.min()) * 1e12
    figures.update({
        "bits_simulated": int(simulated_bits),
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / simulated_bits,
    })

    # the model on the same codes and bits
    model_pad_mv, model_mv = model_eyes(params, codes["boost"])
    figures.update(codes)
    figures["boost_code"] = figures.pop("boost")
    figures["model_pad_eye_height_mv"] = model_pad_mv
    figures["model_eye_height_mv"] = model_mv
    figures["model_fit_residual_mv"] = residuals[codes["boost"]] * 1e3
    closed = None
    try:
        figures["model_error_pct"] = model_error_pct(model_mv, figures["eye_height_mv"])
    except MeasureError as error:
        closed = error
    # everything but the lane deck: tables, RTL calibration, pulse deck, S21 and the model
    figures["model_cpu_s"] = cpu_seconds() - cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if closed is not None:
        print(f"lane: no model_error_pct: {closed}", file=sys.stderr)
    return 0


def cpu_seconds():
    # user time only, as the lane deck's cpu_s
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
