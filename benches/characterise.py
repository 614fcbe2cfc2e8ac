"""Characterisation of one corner's transistor blocks into the link model's parameter file."""

import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import link  # noqa: E402
import cpu_slots  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import presets  # noqa: E402
from measure import UI, MeasureError  # noqa: E402

SETTINGS = tomllib.loads((ROOT / "benches" / "lane.toml").read_text())

# Every code costs one slice deck (about 280 CPU s at ss), so the presets are chosen in steps of 8.
BOOST_CODES = (0, 8, 16, 24, 31)
PHASE_SEEDS = tuple(mismatch.SEEDS[:8])
PHASE_SEED_CORNERS = ("ss",)
PHASE_BITS = 48
# Pulse decks at once: one for each core, two on a two-core machine. The seed decks run beside
# them, all at once. signoff counts the model bench as one job, so on a busy machine its decks
# share the cores with the other benches.
WORKERS = max(2, min(len(PHASE_SEEDS) + 1, len(os.sched_getaffinity(0))))
# The seed decks are half as long as the pulse decks, so they take the cores that those leave.
SEED_NICE = 5

# levels above the leaf cells, in the order they are written into a slice deck
# The calibration level is idle with cal_en low and touches no data-path net, so the decks run the
# data path alone, as the lane does. That saves a quarter of each deck's CPU time.
SLICE_LEVELS = ("spice/serializer.sp", "spice/driver.sp", "spice/tx_datapath.sp")

# The pad pulse has died to 0.01 mV of its 330 mV peak 6 UI after its start at tt.
PULSE_BEFORE_UI = 2
PULSE_AFTER_UI = 6
# PRBS7 bits of a pulse deck: a fit of 32 taps and a level wants three bits an unknown
PULSE_BITS = 100
STEP = UI / 128

# the first data bit reaches d[7:0] after the supply ramp has settled
SETTLE_NS = 1.5
# time from d[7:0] to the pads (7.5 UI at tt) with margin for ss
LATENCY_UI = 12
# d[7:0] changes this long after the falling edge of ck2, as a kit flop launching on that edge would
LAUNCH_PS = 40
MAX_STEP_PS = 2
# Nodes of tx_datapath that the decks start at their operating point, with the rail
# that each one's decoupling capacitor returns to.
BIAS_NODES = {
    "veqp": "vdd", "veqn": "vss",
    "xbias.vp_a": "vdd", "xbias.vn_a": "vss", "xbias.vp_b": "vdd", "xbias.vn_b": "vss",
}


class CharacteriseError(RuntimeError):
    pass


# Corner

def environment():
    """Names and corner parameters that signoff sets for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"not run by signoff: {', '.join(missing)} unset")
    env = {name: os.environ[name] for name in names}
    for key in ("cpad", "rjrms", "vnoise", "sigvt"):
        name = f"SIGNOFF_{key.upper()}"
        try:
            env[key] = float(os.environ[name])
        except KeyError:
            raise CharacteriseError(f"corner parameter {name} is unset") from None
        except ValueError:
            raise CharacteriseError(f"corner parameter {name} is not a number: {os.environ[name]!r}") from None
    return env


# Calibration tables and the codes of the logic

def work_folder(env, folder, name):
    return Path(folder if folder is not None else Path(env["SIGNOFF_DIR"]) / name).resolve()


def calibrate(env, folder=None, workers=None):
    """Calibration tables of the corner from the calibration cells, and the codes the RTL finds on them.

    Returns the tables file and the codes (pcode, ncode, bcal_p, bcal_n).
    """
    folder = work_folder(env, folder, "calibration")
    try:
        import calibration_tables
    except ModuleNotFoundError as error:
        if error.name != "calibration_tables":
            raise
        raise CharacteriseError("benches/calibration_tables.py is not in the tree, so the corner has "
                                "no calibration tables and no codes") from None
    if not hasattr(calibration_tables, "write"):
        raise CharacteriseError("benches/calibration_tables.py has no write(header, netlist, rext, folder, "
                                "corner, workers)")
    rext = float(env.get("SIGNOFF_REXT", os.environ.get("SIGNOFF_REXT", 800))) * \
        (1 + float(env.get("SIGNOFF_REXTDEV", os.environ.get("SIGNOFF_REXTDEV", 0))))
    try:
        tables = Path(calibration_tables.write(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], rext, folder / "tables",
                                               env["SIGNOFF_CORNER"], workers or WORKERS))
    except (RuntimeError, ValueError, OSError) as error:
        raise CharacteriseError(f"calibration tables: {error}") from None
    codes = find_codes(tables, folder / "logic")
    return tables, codes


def find_codes(tables, folder):
    """One calibration of the RTL in Icarus on the tables (the logic bench's --codes mode)."""
    import logic

    try:
        found = logic.run_codes(Path(folder).resolve(), tables)
    except logic.BenchError as error:
        raise CharacteriseError(f"RTL calibration: {error}") from None
    return checked_codes(found)


def checked_codes(found):
    """The four codes of a finished calibration; a time-out or a missing code fails."""
    limits = {"pcode": 128, "ncode": 128, "bcal_p": 32, "bcal_n": 32}
    missing = [name for name in limits if name not in found]
    if missing:
        raise CharacteriseError(f"the RTL calibration gave no {', '.join(missing)}")
    if not found.get("ready") or found.get("timed_out_steps"):
        steps = ", ".join(found.get("timed_out_steps") or []) or "none named"
        raise CharacteriseError(f"the RTL calibration did not finish (expired steps: {steps})")
    codes = {}
    for name, count in limits.items():
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
            raise CharacteriseError(f"the RTL calibration gave {name} = {value!r}")
        codes[name] = value
    return codes


# Netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Definitions of a netlist by name, each as its own text.

    A cell can come twice, once listed and once inside a parent's netlist
    (sst_segment in zcal_replica), and ngspice then loses the parameters of
    the second. Copies that agree are kept once, and copies that differ fail.
    """
    found, name, block = {}, None, []
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            name, block = words[1], [line]
        elif name is not None:
            block.append(line)
            if keyword == ".ends":
                definition = "\n".join(block) + "\n"
                if name in found and body(found[name]) != body(definition):
                    raise CharacteriseError(f"subcircuit {name} is defined twice, differently")
                found.setdefault(name, definition)
                name = None
    if name is not None:
        raise CharacteriseError(f"subcircuit {name} has no .ends")
    return found


def body(definition):
    """Devices and parameters of a definition, without comments, blank lines or the name after .ends."""
    lines = [line.strip() for line in logical_lines(definition)]
    return [line for line in lines if line and not line.startswith("*") and not line.lower().startswith(".ends")]


def instances(text):
    """Subcircuit names that the X lines of a netlist call."""
    called = set()
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            plain = [w for w in words[1:] if "=" not in w]
            if plain:
                called.add(plain[-1])
    return called


def used_cells(leaves, levels):
    """Leaf definitions that the levels reach, in the order of the netlist."""
    wanted = set()
    pending = set().union(*(instances(text) for text in levels))
    while pending:
        name = pending.pop()
        if name in leaves and name not in wanted:
            wanted.add(name)
            pending |= instances(leaves[name])
    return {name: text for name, text in leaves.items() if name in wanted}


def unique_instances(leaves, levels):
    """Give every leaf instance of the levels above its own copy of the leaf definition.

    mismatch.apply draws one offset for each device of a definition, so four
    rz_flop instances would share theirs. A copy for each instance (named
    cell__parent__instance) gives every phase its own draws. leaves maps the
    leaf names to their definitions. The originals stay for the leaves that
    other leaves call (sst_segment in zcal_replica).
    """
    copies, rewritten = list(leaves.values()), []
    for text in levels:
        parent = ""
        out = []
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".subckt":
                parent = words[1]
            if keyword.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                cell = plain[-1] if plain else ""
                if cell in leaves:
                    unique = f"{cell}__{parent}__{words[0].lower()}"
                    copies.append(re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{unique}",
                                         leaves[cell], count=1, flags=re.IGNORECASE | re.MULTILINE))
                    index = len(words) - 1 - words[::-1].index(cell)
                    words[index] = unique
                    line = " ".join(words)
            out.append(line)
        rewritten.append("\n".join(out) + "\n")
    return "".join(copies) + "".join(rewritten)


def read_levels():
    """Texts of SLICE_LEVELS, without the includes that name one another."""
    paths = [ROOT / path for path in SLICE_LEVELS]
    levels = []
    for path in paths:
        if not path.exists():
            raise CharacteriseError(f"{path.relative_to(ROOT)} is missing")
        lines = []
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".include":
                target = (path.parent / words[1].strip("'\"")).resolve()
                if target not in paths:
                    raise CharacteriseError(f"{path.relative_to(ROOT)} includes {words[1]}, which is no slice level")
                continue
            lines.append(line)
        levels.append("\n".join(lines) + "\n")
    return levels


def slice_netlist(env, seed=None):
    """Leaf cells of the slice and the levels above them for one mismatch seed (nominal for None)."""
    levels = read_levels()
    leaves = used_cells(subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text()), levels)
    if seed in (None, mismatch.NOMINAL):
        return "".join(leaves.values()) + "".join(levels)
    return mismatch.apply(unique_instances(leaves, levels), seed, env["sigvt"])


# Decks

def tie(value, width):
    return " ".join("vdd" if (value >> b) & 1 else "vss" for b in range(width))


def data_levels(serial, cycles):
    """Level of d[j] in each ck2 cycle: serial bit 8m + j goes out on d[j] in cycle m."""
    padded = np.zeros(8 * cycles, dtype=int)
    count = min(len(serial), 8 * cycles)
    padded[:count] = serial[:count]
    return padded.reshape(cycles, 8).T


def lead_cycles():
    """ck2 cycles on d[7:0] ahead of the pattern, which starts after SETTLE_NS."""
    first_fall = SETTINGS["clocks"]["ck2_first_rise_ps"] * 1e-12 + 250e-12
    return int(np.ceil((SETTLE_NS * 1e-9 - first_fall - LAUNCH_PS * 1e-12) / 500e-12)) + 1


def pattern_start():
    """Time at which the pattern's bit 0 leaves the bench sources on d[0]."""
    first_fall = SETTINGS["clocks"]["ck2_first_rise_ps"] * 1e-12 + 250e-12
    return first_fall + LAUNCH_PS * 1e-12 + 500e-12 * (lead_cycles() - 1)


def run_length(bits):
    """Stop time of a deck whose pattern holds this many bits."""
    return pattern_start() + (bits + LATENCY_UI) * UI


def slice_copy(name, env, codes, boost, serial, t_stop):
    """One tx_datapath with its own bench sources and pads; node names end in _name.

    Returns the lines and the time at which serial bit 0 leaves the bench sources.
    """
    vdd = float(env["SIGNOFF_VDD"])
    clocks = SETTINGS["clocks"]
    edge = clocks["edge_ps"] * 1e-12
    first = clocks["ck2_first_rise_ps"] * 1e-12
    r_data = SETTINGS["stream"]["source_ohm"]

    lines = [f"* slice {name}, boost code {boost}"]
    lines += lane.clock_lines(vdd, clocks, suffix=f"_{name}")

    t_first_fall = first + 250e-12
    cycles = int(np.ceil((t_stop - t_first_fall) / 500e-12)) + 1
    times = t_first_fall + LAUNCH_PS * 1e-12 + 500e-12 * (np.arange(cycles) - 1)
    times[0] = 0.0
    levels = data_levels(sent_stream(serial, t_stop), cycles)
    for j in range(8):
        lines += lane.bits_to_pwl(f"d{j}_{name}", f"d{j}_{name}", list(levels[j]), times, vdd, edge, r_data)

    d = " ".join(f"d{j}_{name}" for j in range(8))
    ck = " ".join(f"{clock}_{name}" for clock in lane.CLOCKS)
    lines += [
        f"xtx_{name} vdd vss {d} {ck}",
        f"+ {tie(codes['pcode'], 7)}",
        f"+ {tie(codes['ncode'], 7)}",
        f"+ {tie(boost, 5)}",
        f"+ {tie(codes['bcal_p'], 5)} {tie(codes['bcal_n'], 5)}",
        f"+ txp_{name} txn_{name}",
        # idle bias branch held off, as in the lane
        f"+ {tie(0, 5)} {tie(0, 5)} vss rep_veqp_{name} rep_veqn_{name} vss tx_datapath",
        f"cpad_txp_{name} txp_{name} 0 {{cpad}}",
        f"cpad_txn_{name} txn_{name} 0 {{cpad}}",
        f"rterm_p_{name} txp_{name} cm_{name} 50",
        f"rterm_n_{name} txn_{name} cm_{name} 50",
        f"cterm_{name} cm_{name} 0 10p",
    ]
    return lines, pattern_start()


def sent_stream(serial, t_stop):
    """Every bit that d[7:0] carries in a deck: the preamble, the pattern and zeros after it.

    The SR latch powers up in either state and zeros never toggle it, so a
    single one in the last lead cycle puts the pads in the zero state first.
    """
    count = 8 * int(np.ceil(t_stop / 500e-12)) + 8
    sent = np.zeros(count, dtype=int)
    lead = 8 * lead_cycles()
    sent[lead - 8] = 1
    sent[lead:lead + len(serial)] = serial
    return sent


def initial_bias(bias, instance, vdd):
    """.ic line that puts the boost bias nodes of one tx_datapath instance at their operating point.

    The decks start with uic and ramp the supply from zero, and a node whose
    decoupling goes to vdd rides up with the ramp. Such a node therefore
    starts vdd below its operating point, which is where the ramp leaves it.
    """
    values = []
    for node, rail in BIAS_NODES.items():
        value = bias[node] - (vdd if rail == "vdd" else 0.0)
        values.append(f"v({instance}.{node})={value:.6g}")
    return ".ic " + " ".join(values)


def slice_deck(title, env, netlist_file, copies, t_stop, bias):
    """Deck of several slice copies; copies maps a name to its lines from slice_copy.

    bias holds the operating point of the boost bias lines, at which every copy starts.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = [title, f".include {env['SIGNOFF_HEADER']}", f".include {netlist_file}", ""]
    # the slice powers up from zero, as in the lane
    lines += ["vdd vdd 0 pwl(0 0 200p {vdd})", "vvss vss 0 0", ""]
    for name, copy in copies.items():
        lines += copy + [initial_bias(bias, f"xtx_{name}", vdd), ""]
    probes = " ".join(f"v(txp_{name}) v(txn_{name})" for name in copies)
    lines += [
        f".tran {STEP:.6e} {t_stop:.6e} 0 {MAX_STEP_PS}p uic",
        ".option method=gear maxord=2 rshunt=1e9 klu",
        f".save {probes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        "linearize",
        f"wrdata pads.txt {probes}",
        "echo slice_transient_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_point(env, codes, folder=None):
    """Operating point of the boost bias nodes at the codes, from boost_bias alone.

    The decks power up from zero, and the decoupling of the bias lines then
    charges for several ns at ss, so the boost of the first bits falls short.
    The decks therefore start those nodes here. At DC boost_bias drives only
    gates, so the cell alone gives the slice's values, and an operating point
    of the whole slice took 12 minutes at tt and failed. The branch-select and
    replica inputs are tied as in the lane. Returns {node: volts} and the CPU
    seconds.
    """
    folder = work_folder(env, folder, "bias")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "boost_bias.sp"
    leaves = subcircuits(Path(env["SIGNOFF_NETLIST"]).read_text())
    if "boost_bias" not in leaves:
        raise CharacteriseError(f"{env['SIGNOFF_NETLIST']} holds no boost_bias")
    netlist.write_text("".join(used_cells(leaves, [".subckt top\nxb boost_bias\n.ends\n"]).values()))
    probes = " ".join(f"v(xtx_bias.{node})" for node in BIAS_NODES)
    lines = [f"toggletx boost bias operating point at bcal {codes['bcal_p']}/{codes['bcal_n']}",
             f".include {env['SIGNOFF_HEADER']}", f".include {netlist}", "",
             ".subckt bias_point vdd vss",
             f"xbias vdd vss {tie(codes['bcal_p'], 5)} {tie(codes['bcal_n'], 5)} veqp veqn",
             f"+ {tie(0, 5)} {tie(0, 5)} vss rep_veqp rep_veqn vss boost_bias",
             ".ends", "",
             "vdd vdd 0 {vdd}", "vvss vss 0 0", "xtx_bias vdd vss bias_point", "",
             ".option rshunt=1e9", ".control", "op", f"print {probes}", "echo bias_op_done", ".endc", ".end"]
    measure.write_spiceinit(folder)
    (folder / "bias.sp").write_text("\n".join(lines) + "\n")
    with cpu_slots.cpu_slot(), open(folder / "bias.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "bias.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / "bias.log").read_text(errors="replace")
    return read_bias(text, os.waitstatus_to_exitcode(status), folder / "bias.sp"), usage.ru_utime


def read_bias(text, code, deck):
    """Bias line voltages printed by the operating-point deck; a failed run or a missing value fails."""
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if code != 0 or "bias_op_done" not in text or errors:
        tail = "\n".join(text.splitlines()[-15:])
        raise CharacteriseError(f"ngspice found no operating point in {deck} (exit {code}):\n{tail}")
    bias = {}
    for node in BIAS_NODES:
        found = re.findall(rf"^\s*v\(xtx_bias\.{re.escape(node)}\)\s*=\s*(\S+)", text,
                           re.MULTILINE | re.IGNORECASE)
        try:
            value = float(found[-1])
        except (IndexError, ValueError):
            raise CharacteriseError(f"{deck} printed no value of {node}") from None
        if not 0 < value < 1:
            # ngspice prints nan for every node when the operating point fails
            raise CharacteriseError(f"{deck} put {node} at {value:g} V, outside the supply")
        bias[node] = value
    return bias


def run_deck(folder, deck, t_stop, names, nice=0):
    """Run one deck in its own folder; returns CPU seconds and the differential pad of each copy."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    measure.write_spiceinit(folder)
    (folder / "slice.sp").write_text(deck)
    try:
        usage = measure.run_batch(folder, "slice", "slice_transient_done", nice)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    columns = ["time"] + [f"v(tx{side}_{name})" for name in names for side in "pn"]
    try:
        data = measure.read_wrdata(folder / "pads.txt", columns)
        # linearize can end one step short of the stop time
        measure.check_complete(data["time"], t_stop - 2 * STEP)
    except MeasureError as error:
        raise CharacteriseError(str(error)) from None
    pads = {name: data[f"v(txp_{name})"] - data[f"v(txn_{name})"] for name in names}
    return usage.ru_utime + usage.ru_stime, data["time"], pads


def run_decks(jobs, workers=WORKERS, nice=0):
    """Run (folder, deck, t_stop, names) jobs, at most workers at a time, in order of the jobs."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job, nice=nice), jobs))


# Pad pulses

def fit_pulse(time, diff, sent, t_bit0, first, last, step=STEP, before=PULSE_BEFORE_UI, after=PULSE_AFTER_UI,
              ui=UI, phases=1):
    """Least-squares pad pulse of a record: the pulse whose superposition over sent best fits diff.

    sent holds every bit the record carried (0/1), bit n centred at
    t_bit0 + n ui. Each sample time of the pulse window is fitted on its own,
    from bits first..last: its before + after taps and a common level. With
    phases 4, bit n takes the pulse of phase n % 4, and each is fitted.
    Returns the pulse (one row a phase when phases > 1), from before UI ahead
    of the bit's start, and the rms residual in volts.
    """
    taps = before + after
    unknowns = taps * phases + 1
    if first < taps or last >= len(sent) or last - first + 1 < 3 * unknowns:
        raise CharacteriseError(f"bits {first} to {last} of {len(sent)} are too few to fit {unknowns - 1} taps")
    samples_per_ui = int(round(ui / step))
    bits = np.arange(first, last + 1)
    signs = np.where(np.asarray(sent) > 0, 1.0, -1.0)
    # row m, column (q, k): the sign of bit m - k if that bit is of phase q
    columns = []
    for q in range(phases):
        for k in range(taps):
            columns.append(signs[bits - k] * ((bits - k) % phases == q))
    design = np.column_stack(columns + [np.ones(len(bits))])
    if np.linalg.matrix_rank(design) < unknowns:
        raise CharacteriseError("the fitted bits do not separate the taps (too regular a pattern)")
    pulse = np.empty((phases, taps * samples_per_ui))
    squares, count = 0.0, 0
    for s in range(samples_per_ui):
        # s steps into the window of bit m, which is k UI into the window of bit m - k
        t = t_bit0 + (bits - 0.5 - before) * ui + s * step
        if t[0] < time[0] or t[-1] > time[-1]:
            raise CharacteriseError("the fitted bits run off the record")
        level = np.interp(t, time, diff)
        solution = np.linalg.lstsq(design, level, rcond=None)[0]
        pulse[:, s::samples_per_ui] = solution[:-1].reshape(phases, taps)
        squares += float(np.sum((design @ solution - level) ** 2))
        count += len(level)
    mean = pulse.mean(axis=0)
    if not np.all(np.isfinite(pulse)) or not mean.max() > -mean.min():
        raise CharacteriseError("the fitted pulse is not positive at its peak, so the pads are swapped or dead")
    return (pulse[0] if phases == 1 else pulse), math.sqrt(squares / count)


def prbs_pulse(time, diff, sent, t_data, ui=UI):
    """Pad pulse of each phase fitted over a PRBS record, with the edge offsets of the four phases.

    sent holds every bit on d[7:0] and t_data is when the pattern left the
    bench sources. Every bit must arrive. Returns the pulses (one row a
    phase), the offsets (ps) and the rms residual of the fit (V).
    """
    try:
        result = measure.check_bits(time, diff, sent, t_data + 2 * ui, time[-1] - 2 * ui, ui)
    except MeasureError as error:
        raise CharacteriseError(f"PRBS7 at the pad: {error}") from None
    if result["bit_errors"]:
        raise CharacteriseError(f"{result['bit_errors']} of {result['bits_checked']} PRBS7 bits wrong at the pad")
    first = result["offset"]
    last = first + result["bits_checked"] - 1
    try:
        offsets, t_bit0 = measure.pad_edge_phases(time, diff, sent, result["t_first"] - first * ui, first, last, ui)
    except MeasureError as error:
        raise CharacteriseError(f"pad edges: {error}") from None
    pulses, residual = fit_pulse(time, diff, sent, t_bit0, first, last, ui=ui, phases=link.PHASES)
    return pulses, [float(v * 1e12) for v in offsets], residual


def pad_pulses(env, codes, boost_codes=BOOST_CODES, folder=None, copies_per_deck=1, bias=None):
    """Pad pulse of each boost code at the given codes, fitted over PRBS7 on the real serialiser.

    Returns the sample step, the pulses by boost code (one row a phase), the
    edge offsets of the four phases (ps) from the first code's copy, the CPU
    seconds and the rms residual of each code's fit (V).
    """
    folder = work_folder(env, folder, "pulses")
    folder.mkdir(parents=True, exist_ok=True)
    cpu = 0.0
    if bias is None:
        bias, cpu = bias_point(env, codes, folder / "bias")
    netlist = folder / "slice_nominal.sp"
    netlist.write_text(slice_netlist(env))
    serial = measure.prbs7(PULSE_BITS, lane.SEED_ALL_ONES)
    t_stop = run_length(len(serial))

    boost_codes = list(boost_codes)
    per_deck = copies_per_deck
    groups = [boost_codes[k:k + per_deck] for k in range(0, len(boost_codes), per_deck)]
    jobs, starts = [], {}
    for group in groups:
        copies = {}
        for boost in group:
            name = f"boost{boost}"
            copies[name], starts[boost] = slice_copy(name, env, codes, boost, serial, t_stop)
        title = f"toggletx pad pulses at boost codes {', '.join(map(str, group))}"
        jobs.append((folder / f"pulses_{'_'.join(map(str, group))}", slice_deck(title, env, netlist, copies, t_stop, bias),
                     t_stop, list(copies)))

    pulses, residuals, offsets = {}, {}, None
    sent = sent_stream(serial, t_stop)
    for group, (seconds, time, pads) in zip(groups, run_decks(jobs)):
        cpu += seconds
        for boost in group:
            pulses[boost], phase, residuals[boost] = prbs_pulse(time, pads[f"boost{boost}"], sent, starts[boost])
            if offsets is None:
                offsets = phase
    return STEP, pulses, offsets, cpu, residuals


def phase_offsets(env, codes, boost, seeds=PHASE_SEEDS, bits=PHASE_BITS, folder=None, bias=None):
    """Edge offsets (ps) of the four phases at the pads for each mismatch seed, on PRBS7.

    Every seed starts at the nominal bias point, and every deck at once, because a last deck
    left alone would hold the bench for its whole run. Returns the offsets by seed and the CPU
    seconds.
    """
    folder = work_folder(env, folder, "phases")
    cpu = 0.0
    if bias is None:
        bias, cpu = bias_point(env, codes, folder / "bias")
    serial = measure.prbs7(bits, lane.SEED_ALL_ONES)
    t_stop = run_length(bits)
    jobs, starts = [], {}
    for seed in seeds:
        netlist = folder / seed / "slice.sp.inc"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(slice_netlist(env, seed))
        lines, starts[seed] = slice_copy("pads", env, codes, boost, serial, t_stop)
        title = f"toggletx pad edges of the four phases, mismatch {seed}"
        jobs.append((folder / seed, slice_deck(title, env, netlist, {"pads": lines}, t_stop, bias), t_stop,
                     ["pads"]))
    offsets = {}
    for seed, (seconds, time, pads) in zip(seeds, run_decks(jobs, len(jobs), SEED_NICE)):
        cpu += seconds
        offsets[seed] = prbs_edge_phases(time, pads["pads"], sent_stream(serial, t_stop), starts[seed])
    return offsets, cpu


def prbs_edge_phases(time, diff, sent, t_data, ui=UI):
    """Edge offsets (ps) of the four phases over every bit the pad carried after t_data."""
    t_end = time[-1] - 2 * ui
    t_begin = t_data + 2 * ui
    try:
        result = measure.check_bits(time, diff, sent, t_begin, t_end, ui)
    except MeasureError as error:
        raise CharacteriseError(f"PRBS7 at the pad: {error}") from None
    if result["bit_errors"]:
        raise CharacteriseError(f"{result['bit_errors']} of {result['bits_checked']} PRBS7 bits wrong at the pad")
    t_bit0 = result["t_first"] - result["offset"] * ui
    first = result["offset"]
    last = first + result["bits_checked"] - 1
    try:
        values, _ = measure.pad_edge_phases(time, diff, sent, t_bit0, first, last, ui)
    except MeasureError as error:
        raise CharacteriseError(f"pad edges: {error}") from None
    return [float(v * 1e12) for v in values]


# Parameter file

def parameters(env, tables, codes, step, pulses, channels, offsets=None, path=None):
    """Write the corner's parameter file beside a copy of its tables and read it back.

    A pulse given as one row a phase goes in as their mean and as the phases.
    """
    if path is None:
        path = Path(env["SIGNOFF_DIR"]) / f"model_{env['SIGNOFF_CORNER']}.json"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tables = Path(tables)
    local = path.parent / f"calibration_{env['SIGNOFF_CORNER']}.json"
    if tables.resolve() != local.resolve():
        local.write_text(tables.read_text())
    try:
        means = {code: np.mean(pulse, axis=0) if np.ndim(pulse) == 2 else pulse for code, pulse in pulses.items()}
        phases = {code: pulse for code, pulse in pulses.items() if np.ndim(pulse) == 2}
        return link.write_parameters(path, "benches/characterise.py", env["SIGNOFF_CORNER"], env, local.name,
                                     codes, step, means, channels, offsets, phases)
    except link.ParameterError as error:
        raise CharacteriseError(str(error)) from None


def relative_offsets(measured):
    """Each seed's phase offsets less those of the deck without mismatch, which is dropped."""
    if mismatch.NOMINAL not in measured:
        raise CharacteriseError("the seed decks hold no run without mismatch to count the offsets from")
    base = np.asarray(measured[mismatch.NOMINAL], dtype=float)
    return {seed: [float(v) for v in np.asarray(values, dtype=float) - base]
            for seed, values in measured.items() if seed != mismatch.NOMINAL}


def nominal_parameters(env, tables, codes, boost_codes, folder, name=None, bias=None):
    """Pad pulses at the codes, channel S21 and the nominal phase offsets, as a parameter file.

    Returns the parameters, the pieces they were built from, the CPU seconds
    of the pulse decks and the rms residual of each pulse's fit (V).
    """
    folder = Path(folder)
    step, pulses, nominal, cpu, residuals = pad_pulses(env, codes, boost_codes, folder / "pulses", bias=bias)
    channels = link.channel_s21(folder / "channels")
    # The fitted pulses already hold each phase's own timing, so the nominal
    # offsets are zero and the seeds' offsets count from the nominal ones.
    offsets = {mismatch.NOMINAL: [0.0] * link.PHASES}
    path = folder / (name or f"model_{env['SIGNOFF_CORNER']}.json")
    params = parameters(env, tables, codes, step, pulses, channels, offsets, path)
    return params, (step, pulses, channels, offsets, nominal), cpu, residuals


def characterise(env, seeds=None, boost_codes=BOOST_CODES, folder=None):
    """Tables, codes, pad pulses, channel S21 and phase offsets of one corner, as a parameter file.

    seeds None takes the corner's default: the mismatch seeds at ss and the
    nominal offsets of the pulse decks elsewhere. An empty tuple gives the
    nominal characterisation. Returns the parameters, the codes and the CPU
    seconds of the transistor decks.
    """
    folder = work_folder(env, folder, ".")
    cpu = {}
    tables, codes = calibrate(env, folder / "calibration")
    if seeds is None:
        seeds = PHASE_SEEDS if env["SIGNOFF_CORNER"] in PHASE_SEED_CORNERS else ()
    bias, cpu["bias"] = bias_point(env, codes, folder / "bias")
    if not seeds:
        _, (step, pulses, channels, offsets, _), cpu["pulses"], _ = nominal_parameters(
            env, tables, codes, boost_codes, folder, "nominal.json", bias)
        params = parameters(env, tables, codes, step, pulses, channels, offsets,
                            folder / f"model_{env['SIGNOFF_CORNER']}.json")
        return params, codes, cpu

    # The seed decks run at the long channel's preset, the code that the logic sets there, so
    # they need no pulse and start beside the pulse decks. They count from a deck without
    # mismatch at the same code and pattern.
    try:
        boost = presets.read_presets()["long"]
    except presets.PresetError as error:
        raise CharacteriseError(str(error)) from None
    with ThreadPoolExecutor(max_workers=2) as pool:
        pulse_run = pool.submit(nominal_parameters, env, tables, codes, boost_codes, folder, "nominal.json", bias)
        phase_run = pool.submit(phase_offsets, env, codes, boost, (mismatch.NOMINAL,) + tuple(seeds),
                                folder=folder / "phases", bias=bias)
        _, (step, pulses, channels, offsets, _), cpu["pulses"], _ = pulse_run.result()
        measured, cpu["phases"] = phase_run.result()

    offsets = relative_offsets(measured)
    params = parameters(env, tables, codes, step, pulses, channels, offsets,
                        folder / f"model_{env['SIGNOFF_CORNER']}.json")
    return params, codes, cpu
