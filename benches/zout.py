#!/usr/bin/env python3
"""zout bench: output impedance of both pads after the RTL calibration, over fixed mismatch seeds."""

import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))

import calibration  # noqa: E402
import cpu_slots  # noqa: E402
import measure  # noqa: E402
import logic  # noqa: E402
import mismatch  # noqa: E402

SEEDS = mismatch.SEEDS
PADS = ("txp", "txn")
STATES = ("high", "low")
TARGET_OHM = 50.0
LOAD_OHM = 50.0
# the far end moves this much either side of VDD/2 between the two operating points
FAR_STEP_V = 0.01
ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_VDD", "SIGNOFF_REXT", "SIGNOFF_REXTDEV", "SIGNOFF_SIGVT")


class ZoutError(RuntimeError):
    pass


# Measurement

def output_resistance(v_pad, i_out):
    """Output resistance from two operating points of one pad.

    v_pad holds the pad voltages and i_out the currents out of the pad into its load. Raising the
    far end pushes the pad up and the current down, so anything but a positive slope is an error.
    """
    if len(v_pad) != 2 or len(i_out) != 2:
        raise ZoutError(f"need two operating points, got {len(v_pad)} voltages and {len(i_out)} currents")
    values = [float(x) for x in (*v_pad, *i_out)]
    if not all(math.isfinite(x) for x in values):
        raise ZoutError(f"operating point is not a finite number: {values}")
    dv = v_pad[1] - v_pad[0]
    di = i_out[1] - i_out[0]
    if di == 0 or dv == 0:
        raise ZoutError("the two operating points do not differ")
    resistance = -dv / di
    if resistance <= 0:
        raise ZoutError(f"pad voltage and load current moved the same way ({dv:+.3e} V, {di:+.3e} A)")
    return resistance


POINT = re.compile(r"^(high|low)([01])_([vi])_(txp|txn) = (\S+)\s*$")


def parse_points(text, states=STATES):
    """Operating points printed by the driver decks: {(state, step): {pad: (volts, amps)}}."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"^(high|low)\d_[vi]_tx[pn]\b", line):
            continue
        match = POINT.match(line)
        if not match:
            raise ZoutError(f"garbled operating point line: {line!r}")
        state, step, kind, pad, value = match.groups()
        if state not in states:
            raise ZoutError(f"operating point of an unexpected state: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise ZoutError(f"operating point value is not a number: {line!r}") from None
        key = (state, int(step), kind, pad)
        if key in found:
            raise ZoutError(f"operating point {state}{step} {kind} {pad} printed twice")
        found[key] = number
    points = {}
    for state in states:
        for step in (0, 1):
            missing = [f"{state}{step}_{kind}_{pad}" for pad in PADS for kind in "vi"
                       if (state, step, kind, pad) not in found]
            if missing:
                raise ZoutError(f"operating points missing: {', '.join(missing)}")
            points[state, step] = {pad: (found[state, step, "v", pad], found[state, step, "i", pad])
                                   for pad in PADS}
    return points


def pad_state(pad, state):
    """State of a pad when txp is in the given state; txn is always the complement."""
    if pad == "txp":
        return state
    return "low" if state == "high" else "high"


def impedances(points, vdd):
    """zout of each pad and each pad state, checking that the pad sits on the right side of VDD/2."""
    result = {}
    for state in STATES:
        for pad in PADS:
            first, second = points[state, 0][pad], points[state, 1][pad]
            level = pad_state(pad, state)
            above = first[0] > vdd / 2
            if above != (level == "high"):
                raise ZoutError(f"{pad} sits at {first[0]:.4f} V in its {level} state")
            result[pad, level] = output_resistance((first[0], second[0]), (first[1], second[1]))
    return result


def worst(figures):
    """Entry furthest from the target, as (key, value); figures maps any key to ohm."""
    if not figures:
        raise ZoutError("no impedance to judge")
    return max(figures.items(), key=lambda item: abs(item[1] - TARGET_OHM))


# Driver deck

def tie(value, width):
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in range(width))


def driver_deck(header, netlist, vdd, pcode, ncode, state, nodeset=None):
    """Deck for one state of S_P: two operating points with the far end either side of VDD/2."""
    for code, name in ((pcode, "pcode"), (ncode, "ncode")):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 128:
            raise ZoutError(f"{name} must be an integer from 0 to 127, found {code!r}")
    if state not in STATES:
        raise ZoutError(f"unknown state {state!r}")
    sp, sn = (vdd, 0.0) if state == "high" else (0.0, vdd)
    lines = [
        f"tx_driver output impedance, txp {state}, pcode {pcode}, ncode {ncode}",
        f".include {header}",
        f".include {netlist}",
    ]
    if nodeset:
        lines.append(f".include {nodeset}")
    lines += [
        "",
        "vdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* S_P and S_N as the latch holds them",
        f"vsp sp_source 0 {sp:g}",
        "rsp sp_source sp {100*rscale}",
        f"vsn sn_source 0 {sn:g}",
        "rsn sn_source sn {100*rscale}",
        "",
        f"xdriver vdd vss sp sn {tie(pcode, 7)}",
        f"+ {tie(ncode, 7)} txp txn tx_driver",
        "",
        "* 50 ohm to the far end, read through zero-volt sources",
        f"rload_p txp far_p {LOAD_OHM:g}",
        f"rload_n txn far_n {LOAD_OHM:g}",
        "vsense_p far_p far 0",
        "vsense_n far_n far 0",
        "vfar far 0 {vdd/2}",
        "",
        ".control",
        "set wr_vecnames",
        "set numdgt=12",
    ]
    # the second point continues from the first, so only one of them can need gmin stepping
    lines.append(f"dc vfar {vdd / 2 - FAR_STEP_V:.6g} {vdd / 2 + FAR_STEP_V:.6g} {2 * FAR_STEP_V:.6g}")
    for step in (0, 1):
        names = []
        for pad, sense in (("txp", "vsense_p"), ("txn", "vsense_n")):
            lines.append(f"let {state}{step}_v_{pad} = v({pad})[{step}]")
            lines.append(f"let {state}{step}_i_{pad} = i({sense})[{step}]")
            names += [f"{state}{step}_v_{pad}", f"{state}{step}_i_{pad}"]
        lines.append("print " + " ".join(names))
    lines.append(f"wrdata solution_{state}.txt all")
    lines += ["echo driver_op_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def solution_values(text):
    """Node voltages of the driver and the pads in a wrdata dump of one operating point.

    Without a start the predriver chains need dynamic gmin stepping, about 4 s a point. We keep
    only the nets of the driver and the pads, never the internal nodes of the kit devices.
    """
    rows = text.splitlines()
    if len(rows) < 2:
        raise ZoutError("operating point dump holds no values")
    names, values = rows[0].split(), rows[1].split()
    if len(names) != len(values) or len(names) % 2:
        raise ZoutError("operating point dump is garbled")
    found = {}
    for name, value in zip(names[1::2], values[1::2]):
        if "#" in name or name in found or not (name.startswith("xdriver.") or name in PADS):
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise ZoutError(f"operating point dump holds {value!r} for {name}") from None
    if not found:
        raise ZoutError("operating point dump holds no driver net")
    return found


def nodeset_text(values):
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in values.items())


def nodeset_lines(text):
    """.nodeset lines from a wrdata dump of one operating point."""
    return nodeset_text(solution_values(text))


NUMBERED = re.compile(r"^(.*?)(\d+)$")


def bit_net(net):
    """(code bit, pattern) of a driver net, whose last numbered name part is its bit (xdriver.gpp3,
    xdriver.xdtxp3.mid, xdriver.xhold.force_stack3), or (None, net) for a net of no bit (txp)."""
    parts = net.split(".")
    for index in range(len(parts) - 1, -1, -1):
        found = NUMBERED.match(parts[index])
        if found:
            pattern = ".".join(parts[:index] + [found.group(1) + "{}"] + parts[index + 1:])
            return int(found.group(2)), pattern
    return None, net


def start_values(solutions, codes):
    """Start values at codes (pcode, ncode) from solutions, a list of (values, codes) of the seeds
    before, the latest last.

    A start from a seed at other codes leaves the predriver chains of the changed bits on the
    wrong rails, and the operating point then takes gmin stepping as if it had no start. So the
    nets of a bit take the values of the same net of the nearest bit that held the same pair of
    pcode and ncode bits, in the latest solution that has one: their own values where the pair
    did not change. A net whose pair no bit held is left out.
    """
    def pair(pair_codes, bit):
        return tuple(code >> bit & 1 for code in pair_codes)

    if not solutions:
        return {}
    donors = {}
    for values, held in reversed(solutions):
        for net, value in values.items():
            bit, pattern = bit_net(net)
            if bit is not None:
                donors.setdefault((pair(held, bit), pattern), {}).setdefault(bit, value)
    start = {}
    for net, value in solutions[-1][0].items():
        bit, pattern = bit_net(net)
        if bit is None:
            start[net] = value
            continue
        held = donors.get((pair(codes, bit), pattern))
        if held:
            start[net] = held[min(held, key=lambda other: (abs(other - bit), other))]
    return start


def run_ngspice(folder, name, deck, done_marker):
    """Run one deck in folder; returns the log text, or raises on any sign of a failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    measure.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    with cpu_slots.cpu_slot(), open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or done_marker not in text or errors:
        tail = "\n".join(text.splitlines()[-12:])
        raise ZoutError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}):\n{tail}")
    return text


def measure_driver(header, netlist, vdd, folder, pcode, ncode, starts):
    """zout of both pads in both states. starts maps a state to the solutions of the seeds before
    and their codes, and is updated."""
    points = {}
    for state in STATES:
        solutions = starts.setdefault(state, [])
        start = None
        if solutions:
            start = folder / f"start_{state}.inc"
            start.write_text(nodeset_text(start_values(solutions, (pcode, ncode))))
        deck = driver_deck(header, netlist, vdd, pcode, ncode, state, start)
        text = run_ngspice(folder, f"driver_{state}", deck, "driver_op_done")
        points.update(parse_points(text, (state,)))
        solutions.append((solution_values((folder / f"solution_{state}.txt").read_text()), (pcode, ncode)))
    return impedances(points, vdd)


# Netlist

def unique_subcircuits(text):
    """The netlist with repeated identical subcircuit definitions dropped.

    signoff writes a child cell again under each listed parent, and ngspice mixes up the
    parameters of two definitions of one name (units of sst_segment), so we keep the first.
    """
    kept = {}
    out = []
    block = None
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if block is None and keyword == ".subckt":
            if len(fields) < 2:
                raise ZoutError(f"subcircuit without a name: {line!r}")
            block = (fields[1].lower(), [line])
            continue
        if block is not None:
            block[1].append(line)
            if keyword == ".ends":
                name, lines = block
                body = [" ".join(k.split()) for k in lines[:-1]]
                if name not in kept:
                    kept[name] = body
                    out += lines
                elif kept[name] != body:
                    raise ZoutError(f"two different definitions of subcircuit {name}")
                block = None
            continue
        out.append(line)
    if block is not None:
        raise ZoutError(f"subcircuit {block[0]} has no .ends")
    return "\n".join(out) + "\n"


# Calibration of one seed

def driver_level():
    """tx_driver as text, so that the seeds give each of its legs and predrivers their own draws."""
    path = ROOT / "spice" / "driver.sp"
    text = path.read_text()
    if any(line.split()[:1] == [".include"] for line in text.splitlines()):
        raise ZoutError(f"{path} includes another file, which the seeded netlist would not carry")
    return text


def nominal_tables(header):
    """Committed nominal tables of the header's process corner, whose boost part the seeds borrow."""
    import calibration_tables

    try:
        process = calibration_tables.corner_of(Path(header).read_text())[0]
    except calibration_tables.TablesError as error:
        raise ZoutError(str(error)) from None
    path = ROOT / "tests" / "cases" / f"calibration_tables_{process}.json"
    if not path.is_file():
        raise ZoutError(f"{path} is missing")
    return path


def tables_for_seed(header, netlist, rext, folder, boost_from, starts):
    # imported here, so the measurement tests need neither the kit nor the calibration cells
    import calibration_tables

    # the replica and comparator decks side by side, each in a CPU slot of its own
    try:
        return calibration_tables.write(header, netlist, rext, folder, workers=2, boost_from=boost_from,
                                        starts=starts)
    except calibration_tables.TablesError as error:
        raise ZoutError(f"calibration tables in {folder}: {error}") from None


def calibrate(seed_folder, tables):
    """Codes that the RTL finds on the seed's tables, as benches/logic.py reports them."""
    try:
        codes = logic.run_codes(seed_folder, tables)
    except logic.BenchError as error:
        raise ZoutError(f"logic run on {tables}: {error}") from None
    for key in ("pcode", "ncode", "trim_mid", "ready", "timed_out_steps"):
        if key not in codes:
            raise ZoutError(f"logic run on {tables} reported no {key}")
    return codes


def environment():
    try:
        return measure.signoff_environment(ENVIRONMENT)
    except measure.MeasureError as error:
        raise ZoutError(str(error)) from None


def main():
    try:
        measure.give_way(measure.SHORT_NICE)
        env = environment()
        vdd = float(env["SIGNOFF_VDD"])
        sigvt = float(env["SIGNOFF_SIGVT"])
        rext = float(env["SIGNOFF_REXT"]) * (1 + float(env["SIGNOFF_REXTDEV"]))
        folder = Path(env["SIGNOFF_DIR"]).resolve()
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist_text = unique_subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text() + driver_level())
        boost_from = nominal_tables(header)
        print(f"boost part of every seed's tables: {boost_from.relative_to(ROOT)}")

        starts = {}
        table_starts = {}
        figures = {}
        for seed in SEEDS:
            seed_folder = folder / seed
            seed_folder.mkdir(parents=True, exist_ok=True)
            netlist = seed_folder / "cells.spice"
            netlist.write_text(mismatch.apply(netlist_text, seed, sigvt))

            tables = tables_for_seed(header, netlist, rext, seed_folder / "tables", boost_from, table_starts)
            codes = calibrate(seed_folder, tables)
            zouts = measure_driver(header, netlist, vdd, seed_folder, codes["pcode"], codes["ncode"], starts)

            try:
                table = calibration.load_tables(tables)
            except calibration.TableError as error:
                raise ZoutError(str(error)) from None
            offset = table["comparator_offset_v"]["mid"]
            residual = calibration.comparator_offset_v(table, codes["trim_mid"], "mid")
            expired = ", ".join(codes["timed_out_steps"]) or "none"
            print(f"{seed}: pcode {codes['pcode']}, ncode {codes['ncode']}, trim_mid {codes['trim_mid']}, "
                  f"mid offset {1e3 * offset:.1f} mV, residual {1e3 * residual:.1f} mV, "
                  f"ready {codes['ready']}, expired steps {expired}")
            for pad in PADS:
                for level in STATES:
                    print(f"{seed} {pad} {level}:")
                    print(f"zout_ohm = {zouts[pad, level]:.3f}")
                    figures[seed, pad, level] = zouts[pad, level]
    except (ZoutError, OSError, ValueError) as error:
        print(f"zout bench: {error}", file=sys.stderr)
        return 1

    (seed, pad, level), value = worst(figures)
    print(f"worst: {seed} {pad} {level}")
    print(f"zout_worst_ohm = {value:.3f}")
    print(f"mismatch_seeds = {len({key[0] for key in figures})}")
    print(f"cpu_s = {measure.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
