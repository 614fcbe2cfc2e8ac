#!/usr/bin/env python3
"""energy bench: supply energy of the slice a bit at full boost, block by block, on PRBS7."""

import json
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import lane  # noqa: E402
import measure  # noqa: E402
import power_budget  # noqa: E402
from measure import UI, MeasureError  # noqa: E402

BOOST_CODE = 31
BITS = 64
# the bias lines start at their operating point, so the slice is in steady traffic one word
# after the first bit reaches the pads
SETTLE_NS = 1.0
WIRESCALES = (1.0, 2.0)

# Supply groups. Every instance of the levels above the leaf cells takes its group's supply,
# a global net fed from vdd through a 0 V source. In boost_cell the current sources and the
# switch drive share the cell's vdd pin, so its devices are split by name.
GROUPS = {
    "spice/serializer.sp": {"xbuf_": "clock_buffers", "x": "serialiser"},
    "spice/driver.sp": {"xp": "predrivers", "xhold": "predrivers", "x": "driver_legs"},
    "spice/tx_datapath.sp": {"xbias": "bias_replica"},
}
BOOST_SOURCES = "boost_currents"
BOOST_DRIVE = "boost_switch_drive"
RTL = "ser16to8"
BLOCKS = tuple(power_budget.BLOCKS)


class EnergyError(RuntimeError):
    pass


# Measurement

def window_energy(time, current, volts, t_start, t_stop):
    """Energy (J) that a supply at volts delivers with current (A, out of the supply) over the window.

    The current is integrated by the trapezoid rule, with both ends interpolated.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise EnergyError("time and current must be one-dimensional and of one length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise EnergyError("time or current holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise EnergyError("time does not rise")
    if not t_start < t_stop:
        raise EnergyError(f"the window ends ({t_stop:.4e} s) before it starts ({t_start:.4e} s)")
    if t_start < time[0] or t_stop > time[-1]:
        raise EnergyError(f"the window {t_start:.4e} to {t_stop:.4e} s leaves the run {time[0]:.4e} to {time[-1]:.4e} s")
    inside = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inside], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inside], [np.interp(t_stop, time, current)]))
    return float(volts * np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))


def per_bit_fj(energy_j, bits):
    if bits <= 0:
        raise EnergyError(f"no bits in the window ({bits})")
    return energy_j / bits * 1e15


# Instrumented netlists

def group_of(instance, groups):
    """Supply group of an instance line's name: the longest matching prefix, or None."""
    matches = [prefix for prefix in groups if instance.lower().startswith(prefix)]
    return groups[max(matches, key=len)] if matches else None


def regroup_level(text, groups):
    """A level's netlist with the supply pin (first node) of each instance on its group's net."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) > 2:
            group = group_of(words[0], groups)
            if group is not None:
                if words[1] != "vdd":
                    raise EnergyError(f"instance {words[0]} has {words[1]!r} and not vdd as its first node")
                line = re.sub(r"^(\S+\s+)vdd\b", rf"\1vdd_{group}", line, count=1)
                moved += 1
        lines.append(line)
    if not moved:
        raise EnergyError("no instance of the level was put on a supply group")
    return "\n".join(lines) + "\n"


def regroup_boost(text):
    """boost_cell with the sources of its current devices on the boost-current net and every other
    device source on vdd moved to the switch-drive net. Bulks stay on vdd."""
    out, inside, sources, drive = [], False, 0, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "boost_cell"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "nN" and len(words) > 4:
            if words[3] == "vdd":
                group = BOOST_SOURCES if words[0].lower().startswith("npush_source") else BOOST_DRIVE
                words[3] = f"vdd_{group}"
                sources += group == BOOST_SOURCES
                drive += group == BOOST_DRIVE
                line = " ".join(words)
            elif words[1] == "vdd":
                raise EnergyError(f"boost_cell device {words[0]} has its drain on vdd")
        out.append(line)
    if not sources or not drive:
        raise EnergyError(f"boost_cell split into {sources} source and {drive} drive devices")
    return "\n".join(out) + "\n"


def instrument_deck(deck, folder, leaves_text):
    """The lane deck with the word-launch latches on their own supply, ser16to8 and every slice
    block behind 0 V sources, and only the supply currents and pads saved."""
    folder = Path(folder)
    swaps = [("xlaunch vdd vss", "xlaunch vdd_launch vss"), ("xrtl vdd vss", f"xrtl vdd_{RTL} vss")]
    leaves = folder / "leaves_energy.spice"
    leaves.write_text(regroup_boost(leaves_text))
    swaps.append((f".include {folder / 'leaves.spice'}\n", f".include {leaves}\n"))
    for path, groups in GROUPS.items():
        copy = folder / f"energy_{Path(path).name}"
        copy.write_text(regroup_level((ROOT / path).read_text(), groups))
        swaps.append((f".include {ROOT / path}\n", f".include {copy}\n"))
    supplies = ["vvss vss 0 0", "vlaunch vdd_launch 0 pwl(0 0 200p {vdd})",
                ".global " + " ".join(f"vdd_{block}" for block in BLOCKS if block != RTL)]
    supplies += [f"vam_{block} vdd vdd_{block} 0" for block in BLOCKS]
    swaps.append(("vvss vss 0 0", "\n".join(supplies)))

    probes = ["v(txp)", "v(txn)", "i(vdd)", "i(vlaunch)"] + [f"i(vam_{block})" for block in BLOCKS]
    saved = re.search(r"^\.save .*$", deck, re.M)
    written = re.search(r"^wrdata lane\.txt .*$", deck, re.M)
    if not saved or not written:
        raise EnergyError("the lane deck has no .save or wrdata line")
    swaps += [(saved.group(0), ".save " + " ".join(probes)),
              (written.group(0), "wrdata energy.txt " + " ".join(probes))]
    for old, new in swaps:
        if deck.count(old) != 1:
            raise EnergyError(f"the lane deck holds {old.strip()!r} {deck.count(old)} times, not once")
        deck = deck.replace(old, new)
    return deck, probes


def wirescale_header(text, wirescale):
    """A signoff header with its wire-load scale replaced."""
    new, count = re.subn(r"^\.param wirescale=\S+$", f".param wirescale={wirescale:g}", text, flags=re.M)
    if count != 1:
        raise EnergyError(f"the header sets wirescale {count} times, not once")
    return new


# Run

def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    measure.write_spiceinit(folder)
    (folder / "energy.sp").write_text(deck)
    # the lane deck's done line
    usage = measure.run_batch(folder, "energy", "lane_transient_done")
    return usage.ru_utime + usage.ru_stime


def figures_of(folder, probes, sent, vdd, t_begin, t_end):
    data = measure.read_wrdata(folder / "energy.txt", ["time"] + probes)
    time = data["time"]
    measure.check_complete(time, t_end)
    pad = data["v(txp)"] - data["v(txn)"]
    checked = measure.check_bits(time, pad, sent, t_begin, t_end)
    bits = round((t_end - t_begin) / UI)
    # ngspice counts a source's current into its positive node, so the supply gives -i(vdd)
    total = per_bit_fj(window_energy(time, -data["i(vdd)"], vdd, t_begin, t_end), bits)
    blocks = {block: per_bit_fj(window_energy(time, data[f"i(vam_{block})"], vdd, t_begin, t_end), bits)
              for block in BLOCKS}
    launch = per_bit_fj(window_energy(time, -data["i(vlaunch)"], vdd, t_begin, t_end), bits)
    if total <= 0:
        raise EnergyError(f"the slice's supply delivered {total:.3g} fJ a bit, not a positive energy")
    return {"total_fj": total, "blocks_fj": blocks, "launch_fj": launch, "bits": bits,
            "pad_bit_errors": checked["bit_errors"], "pad_bits_checked": checked["bits_checked"]}


def main():
    import characterise

    env = lane.environment()
    try:
        model_env = characterise.environment()
    except characterise.CharacteriseError as error:
        raise EnergyError(str(error)) from None
    folder = Path(env["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    settings = tomllib.loads((ROOT / "benches/lane.toml").read_text())
    stream = settings["stream"]

    leaves_text = lane.unique_leaves(Path(env["SIGNOFF_NETLIST"]).read_text())
    (folder / "leaves.spice").write_text(leaves_text)
    env = dict(env, SIGNOFF_NETLIST=str(folder / "leaves.spice"))
    model_env = dict(model_env, SIGNOFF_NETLIST=str(folder / "leaves.spice"))

    # the logic's codes on the corner's tables, at full boost
    codes, _ = lane.lane_codes(model_env, folder / "model")
    codes = dict(codes, boost=BOOST_CODE)
    driver_codes = {name: codes[name] for name in ("pcode", "ncode", "bcal_p", "bcal_n")}
    try:
        bias, _ = characterise.bias_point(model_env, driver_codes, folder / "model" / "bias")
    except characterise.CharacteriseError as error:
        raise EnergyError(f"bias point: {error}") from None

    # The window is whole bits at the pads, from one word after the first bit arrives.
    settings = dict(settings, codes=codes, stream=dict(stream, checked_bits=BITS))
    word_times, _, _, _ = lane.schedule(settings)
    t_divider = word_times[0] + 1e-9 - stream["word_change_ps"] * 1e-12
    t_begin = t_divider + (stream["wclk_lag_ns"] + stream["latency_ns"] + SETTLE_NS) * 1e-9
    t_end = t_begin + BITS * UI
    t_stop = np.ceil((t_end + stream["tail_ps"] * 1e-12) / 1e-12 - 1e-6) * 1e-12
    word_times = word_times[word_times < t_stop]
    sent = measure.prbs7(16 * len(word_times), lane.SEED_ALL_ONES)

    header_text = Path(env["SIGNOFF_HEADER"]).read_text()
    jobs = []
    for wirescale in WIRESCALES:
        run_folder = folder / f"wirescale_{wirescale:g}"
        run_folder.mkdir(parents=True, exist_ok=True)
        header = run_folder / "header.spice"
        header.write_text(wirescale_header(header_text, wirescale))
        run_env = dict(env, SIGNOFF_HEADER=str(header))
        deck = lane.with_initial_bias(lane.build_deck(run_env, settings, sent, word_times, t_stop),
                                      characterise.initial_bias(bias, "xtx", vdd))
        deck, probes = instrument_deck(deck, folder, leaves_text)
        jobs.append((run_folder, deck))

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        cpu = sum(pool.map(lambda job: run(*job), jobs))
    results = {wirescale: figures_of(run_folder, probes, sent, vdd, t_begin, t_end)
               for wirescale, (run_folder, _) in zip(WIRESCALES, jobs)}
    (folder / "energy.json").write_text(json.dumps(
        {"generator": "benches/energy.py", "corner": env["SIGNOFF_CORNER"], "vdd": vdd, "codes": codes,
         "runs": {f"{wirescale:g}": result for wirescale, result in results.items()}}, indent=1) + "\n")

    nominal, doubled = results[1.0], results[2.0]
    for wirescale, result in results.items():
        if result["pad_bit_errors"]:
            raise EnergyError(f"{result['pad_bit_errors']} of {result['pad_bits_checked']} bits wrong at the pads "
                              f"at wirescale {wirescale:g}")
    figures = {"energy_pj_per_bit": nominal["total_fj"] / 1000,
               "energy_wires2x_pj_per_bit": doubled["total_fj"] / 1000,
               "power_mw": nominal["total_fj"] * 1e-15 / UI * 1e3}
    figures.update({f"{block}_fj_per_bit": value for block, value in nominal["blocks_fj"].items()})
    figures["unassigned_fj_per_bit"] = nominal["total_fj"] - sum(nominal["blocks_fj"].values())
    figures["word_launch_fj_per_bit"] = nominal["launch_fj"]
    figures.update({"bits_in_window": nominal["bits"], "pad_bits_checked": nominal["pad_bits_checked"],
                    "pad_bit_errors": nominal["pad_bit_errors"], "boost_code": BOOST_CODE})
    figures.update(driver_codes)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EnergyError, MeasureError, OSError) as error:
        print(f"energy bench: {error}", file=sys.stderr)
        sys.exit(1)
