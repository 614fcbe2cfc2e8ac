#!/usr/bin/env python3
"""PRBS7 lane on transistors: words through ser16to8, the analog slice, the pads and the channel."""

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

import measure
from measure import UI, MeasureError

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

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
for k, phase in enumerate(("0", "90", "180", "270")):
    PROBES[f"ck{k}"] = f"v(xtx.xser.ck4_{phase}_l)"
    PROBES[f"q{k}"] = f"v(xtx.xser.q{k})"
    PROBES[f"rzp{k}"] = f"v(xtx.xser.rzp{k})"
    PROBES[f"rzn{k}"] = f"v(xtx.xser.rzn{k})"


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def bits_to_pwl(name, node, levels, times, vdd, edge, source_ohm):
    points = [f"0 {levels[0] * vdd:g}"]
    for t, previous, level in zip(times[1:], levels[:-1], levels[1:]):
        if level != previous:
            points.append(f"{t:.6e} {previous * vdd:g}")
            points.append(f"{t + edge:.6e} {level * vdd:g}")
    lines = [f"v{name} {name}_src 0 pwl({' '.join(points)})"]
    lines.append(f"r{name} {name}_src {node} {source_ohm:g}")
    return lines


def build_deck(env, settings, sent, word_times, t_stop):
    vdd = float(env["SIGNOFF_VDD"])
    clocks, codes, stream = settings["clocks"], settings["codes"], settings["stream"]
    edge = clocks["edge_ps"] * 1e-12
    first = clocks["ck2_first_rise_ps"] * 1e-12
    phase = clocks["ck4_phase_ps"] * 1e-12
    r_clock = clocks["source_ohm"]
    r_data = stream["source_ohm"]

    lines = [f"toggletx lane, PRBS7 through the {stream['channel']} channel"]
    lines.append(f".include {env['SIGNOFF_HEADER']}")
    lines.append(f".include {env['SIGNOFF_NETLIST']}")
    for path in ("build/rtl/asap7_cells.sp", "build/rtl/ser16to8.sp", "spice/word_launch.sp",
                 "spice/serializer.sp", "spice/driver.sp", "spice/tx_analog.sp",
                 f"spice/channel_{stream['channel']}.sp"):
        full = ROOT / path
        if not full.exists():
            raise MeasureError(f"{path} is missing; run make first")
        lines.append(f".include {full}")

    # the slice powers up from zero, because an operating point of the whole lane does not converge
    lines += ["", "* supplies", "vdd vdd 0 pwl(0 0 200p {vdd})", "vvss vss 0 0"]

    # clocks from bench sources with real edges through a source impedance
    lines.append("* clocks")
    half2, half4 = 250e-12, 125e-12
    clock_list = [("ck2", first), ("ck2b", first + half2)]
    clock_list += [(f"ck4_{deg}", first + phase + k * UI) for k, deg in enumerate((0, 90, 180, 270))]
    for name, delay in clock_list:
        period = 500e-12 if name.startswith("ck2") else 250e-12
        high = (half2 if name.startswith("ck2") else half4) - edge
        lines.append(f"v{name} {name}_src 0 pulse(0 {vdd:g} {delay:.6e} {edge:.3e} {edge:.3e} "
                     f"{high:.6e} {period:.6e})")
        lines.append(f"r{name} {name}_src {name} {r_clock:g}")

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

    lines.append("* analog slice with fixed codes")
    lines.append(f"xtx vdd vss {d} ck2 ck2b ck4_0 ck4_90 ck4_180 ck4_270")
    lines.append(f"+ {tie(codes['pcode'], 7)}")
    lines.append(f"+ {tie(codes['ncode'], 7)}")
    lines.append(f"+ {tie(codes['boost'], 5)}")
    lines.append(f"+ {tie(codes['bcal_p'], 5)} {tie(codes['bcal_n'], 5)}")
    lines.append("+ txp txn")
    lines.append("+ vss vss vss vss")
    lines.append(f"+ {tie(0, 7)} {tie(0, 7)}")
    lines.append(f"+ vss cmp_out {tie(0, 5)}")
    lines.append(f"+ {tie(0, 5)} {tie(0, 5)} vss rext tx_analog")
    lines.append("rrext rext 0 {rext*(1+rextdev)}")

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

    probes = " ".join(PROBES.values())
    lines += [
        # the 2 ps ceiling on the step sets the run time; edges are still followed by the error control
        f".tran 1p {t_stop:.6e} 0 2p uic",
        ".option method=gear maxord=2 rshunt=1e9",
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
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        f"osdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    (folder / "lane.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "lane.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    text = (folder / "lane.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or "lane_transient_done" not in text or errors:
        tail = "\n".join(text.splitlines()[-15:])
        raise MeasureError(f"ngspice did not finish the lane (exit {result.returncode}):\n{tail}")
    return cpu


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


def main():
    env = environment()
    settings = tomllib.loads((ROOT / "benches/lane.toml").read_text())
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    stream = settings["stream"]
    clocks = settings["clocks"]

    # The divider's first wclk edge follows the first ck2 edge after reset, late by the
    # word-clock net's delay (up to about 250 ps at ss). Words change 700 ps after that
    # ck2 edge, halfway between two wclk edges at every corner.
    first = clocks["ck2_first_rise_ps"] * 1e-12
    release = stream["reset_release_ns"] * 1e-9
    t_word0 = first + 500e-12 * np.ceil((release - first) / 500e-12) + 700e-12
    checked = stream["checked_bits"]
    margin = 300e-12
    settle = (stream["latency_bound_ns"] + stream["channel_delay_ns"] + stream["settle_ns"]) * 1e-9
    t_stop = t_word0 + settle + (checked + 4) * UI + margin
    words = int(np.ceil((t_stop - t_word0) / 1e-9)) + 1
    word_times = t_word0 + 1e-9 * np.arange(words)
    sent = measure.prbs7(16 * words, SEED_ALL_ONES)

    deck = build_deck(env, settings, sent, word_times, t_stop)
    cpu = run_ngspice(folder, deck)

    data = measure.read_wrdata(folder / "lane.txt", ["time"] + list(PROBES.values()))
    time = data["time"]
    measure.check_complete(time, t_stop)
    wave = {key: data[name] for key, name in PROBES.items()}
    rx = wave["rxp"] - wave["rxn"]
    pad = wave["txp"] - wave["txn"]

    # bits at the receiver over the last checked window
    t_end = t_stop - margin
    t_begin = t_end - (checked + 2) * UI
    result = measure.check_bits(time, rx, sent, t_begin, t_end)

    # latency: wclk edge that launched a word to the pad crossing of its first bit
    pad_result = measure.check_bits(time, pad, sent, t_begin - stream["channel_delay_ns"] * 1e-9, t_end)
    t_bit0 = pad_result["t_first"] - pad_result["offset"] * UI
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

    # serialiser timing after the words have settled
    t_settle = t_begin - 2e-9
    setup, hold = np.inf, np.inf
    glitch = 0.0
    for k in range(4):
        s, h = measure.handoff_margins(time, wave[f"ck{k}"], wave[f"q{k}"], vdd / 2, t_settle)
        setup, hold = min(setup, s), min(hold, h)
        glitch = max(glitch, measure.rz_glitch(time, wave[f"rzp{k}"], wave[f"rzn{k}"],
                                               wave[f"ck{k}"], vdd / 2, t_settle))
    skew = measure.crossing_skew(time, wave["sp"], wave["sn"], vdd / 2, t_settle)
    gap = measure.toggle_gap(time, wave["tp"], wave["tn"], vdd / 2, t_settle)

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
        "rz_glitch_mv": glitch * 1e3,
        "pad_eye_height_mv": pad_result["eye_height"] * 1e3,
        "bits_simulated": int(simulated_bits),
        "cpu_s": cpu,
        "cpu_s_per_bit": cpu / simulated_bits,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
