"""Link model: driver pulse through the channel, PRBS eye as the lane takes it, statistical eye and bathtub."""

import argparse
import json
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.special import ndtr

import calibration
from spice_ac import read_table, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import cpu_slots  # noqa: E402
import measure  # noqa: E402

UI = measure.UI
Z0 = 100.0
PHASES = 4
TARGET_BER = 1e-12
CHANNELS = ("long", "short")
LANE_SETTINGS = ROOT / "benches" / "lane.toml"


class ParameterError(ValueError):
    pass


# Parameter file

def _finite_list(path, key, value, length=None, minimum=2):
    if not isinstance(value, list) or any(isinstance(x, bool) or not isinstance(x, (int, float))
                                          for x in value):
        raise ParameterError(f"{path}: key {key!r} must be a list of numbers")
    if length is not None and len(value) != length:
        raise ParameterError(f"{path}: key {key!r} holds {len(value)} values, expected {length}")
    if len(value) < minimum:
        raise ParameterError(f"{path}: key {key!r} holds {len(value)} values, at least {minimum} needed")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{path}: key {key!r} has a value that is not finite")
    return array


def _positive(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise ParameterError(f"{path}: key {key!r} must be a positive number, found {value!r}")
    return float(value)


def _section(path, raw, key):
    if key not in raw:
        raise ParameterError(f"{path}: key {key!r} is missing")
    if not isinstance(raw[key], dict) or not raw[key]:
        raise ParameterError(f"{path}: key {key!r} must be a non-empty object")
    return raw[key]


def load_parameters(path):
    """Read the model parameters of one corner; raises ParameterError naming the file and key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read model parameters: {error.strerror or error}") from None
    try:
        raw = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON (truncated or garbled) at line {error.lineno}: "
                             f"{error.msg}") from None
    if not isinstance(raw, dict):
        raise ParameterError(f"{path}: model parameters must be a JSON object")

    for key in ("generator", "corner", "calibration"):
        if not isinstance(raw.get(key), str) or not raw[key]:
            raise ParameterError(f"{path}: key {key!r} is missing or not a string")
    params = {"path": str(path), "generator": raw["generator"], "corner": raw["corner"]}
    for key in ("ui_s", "cpad_f", "rjrms_s", "vnoise_v"):
        if key not in raw:
            raise ParameterError(f"{path}: key {key!r} is missing")
        params[key] = _positive(path, key, raw[key])
    if abs(params["ui_s"] - UI) > 1e-6 * UI:
        raise ParameterError(f"{path}: key 'ui_s' is {params['ui_s']:g} s, but the lane runs at {UI:g} s")

    # calibration tables sit beside the parameter file
    try:
        params["tables"] = calibration.load_tables(path.parent / raw["calibration"])
    except calibration.TableError as error:
        raise ParameterError(f"{path}: key 'calibration': {error}") from None

    codes = _section(path, raw, "codes")
    params["codes"] = {}
    for name, count in (("pcode", 128), ("ncode", 128), ("bcal_p", 32), ("bcal_n", 32)):
        value = codes.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < count:
            raise ParameterError(f"{path}: key 'codes.{name}' must be an integer from 0 to {count - 1}")
        params["codes"][name] = value

    # driver pulse responses at the pad
    pulse = _section(path, raw, "pulse")
    step = _positive(path, "pulse.step_s", pulse.get("step_s"))
    boost = pulse.get("boost")
    if not isinstance(boost, dict) or not boost:
        raise ParameterError(f"{path}: key 'pulse.boost' is missing or empty")
    params["step_s"] = step
    params["pulses"] = {}
    for code, samples in boost.items():
        if not code.isdigit() or not 0 <= int(code) < 32:
            raise ParameterError(f"{path}: key 'pulse.boost.{code}' is not a boost code from 0 to 31")
        params["pulses"][int(code)] = _finite_list(path, f"pulse.boost.{code}", samples, minimum=8)
    lengths = {len(p) for p in params["pulses"].values()}
    if len(lengths) != 1:
        raise ParameterError(f"{path}: key 'pulse.boost' has pulses of different lengths {sorted(lengths)}")

    # a pulse for each quarter-rate phase, optional
    phases = pulse.get("phases", {})
    if not isinstance(phases, dict):
        raise ParameterError(f"{path}: key 'pulse.phases' must be an object of boost codes")
    params["phase_pulses"] = {}
    for code, rows in phases.items():
        if not code.isdigit() or int(code) not in params["pulses"]:
            raise ParameterError(f"{path}: key 'pulse.phases.{code}' names no code of 'pulse.boost'")
        if not isinstance(rows, list) or len(rows) != PHASES:
            raise ParameterError(f"{path}: key 'pulse.phases.{code}' must hold {PHASES} pulses")
        params["phase_pulses"][int(code)] = np.array([
            _finite_list(path, f"pulse.phases.{code}[{q}]", row, len(params["pulses"][int(code)]))
            for q, row in enumerate(rows)])

    # channel S21 from ngspice ac
    channels = _section(path, raw, "channels")
    params["channels"] = {}
    for name in CHANNELS:
        if name not in channels or not isinstance(channels[name], dict):
            raise ParameterError(f"{path}: key 'channels.{name}' is missing")
        entry = channels[name]
        for part in ("frequency_hz", "s21_re", "s21_im"):
            if part not in entry:
                raise ParameterError(f"{path}: key 'channels.{name}.{part}' is missing")
        freq = _finite_list(path, f"channels.{name}.frequency_hz", entry["frequency_hz"])
        count = len(freq)
        real = _finite_list(path, f"channels.{name}.s21_re", entry["s21_re"], count)
        imag = _finite_list(path, f"channels.{name}.s21_im", entry["s21_im"], count)
        if freq[0] != 0.0 or np.any(np.diff(freq) <= 0):
            raise ParameterError(f"{path}: key 'channels.{name}.frequency_hz' must start at 0 Hz "
                                 "and increase")
        # the phase is interpolated after unwrapping, which needs small steps
        s21 = real + 1j * imag
        turn = np.abs(np.diff(np.unwrap(np.angle(s21))))
        if np.any(turn > np.pi / 2):
            at = freq[1 + int(np.argmax(turn))]
            raise ParameterError(f"{path}: key 'channels.{name}' turns its phase by more than 90 degrees "
                                 f"in one step at {at:g} Hz, so the sweep is too coarse")
        params["channels"][name] = (freq, s21)

    # edge offsets of the four phases, one set for each mismatch seed
    offsets = raw.get("phase_offsets_ps", {"ideal": [0.0, 0.0, 0.0, 0.0]})
    if not isinstance(offsets, dict) or not offsets:
        raise ParameterError(f"{path}: key 'phase_offsets_ps' must be a non-empty object of seeds")
    params["phase_offsets"] = {
        seed: _finite_list(path, f"phase_offsets_ps.{seed}", values, PHASES) * 1e-12
        for seed, values in offsets.items()
    }
    return params


def write_parameters(path, generator, corner, corner_params, calibration_file, codes, step, pulses,
                     channels, phase_offsets_ps=None, phase_pulses=None):
    """Write one corner's parameter file and read it back through load_parameters.

    corner_params holds the corner's cpad, rjrms and vnoise as signoff gives
    them, pulses maps boost codes to pad pulse samples, phase_pulses (optional)
    maps some of them to a pulse for each phase, and channels is what
    channel_s21 returns.
    """
    raw = {
        "generator": generator,
        "corner": corner,
        "ui_s": UI,
        "cpad_f": float(corner_params["cpad"]),
        "rjrms_s": float(corner_params["rjrms"]),
        "vnoise_v": float(corner_params["vnoise"]),
        "calibration": str(calibration_file),
        "codes": {name: int(codes[name]) for name in ("pcode", "ncode", "bcal_p", "bcal_n")},
        "pulse": {"step_s": float(step),
                  "boost": {str(code): [float(x) for x in samples] for code, samples in pulses.items()}},
        "channels": channels,
    }
    if phase_pulses:
        raw["pulse"]["phases"] = {str(code): [[float(x) for x in row] for row in rows]
                                  for code, rows in phase_pulses.items()}
    if phase_offsets_ps is not None:
        raw["phase_offsets_ps"] = {seed: [float(x) for x in values] for seed, values in phase_offsets_ps.items()}
    path = Path(path)
    path.write_text(json.dumps(raw, indent=1) + "\n")
    return load_parameters(path)


def driver_impedance(params):
    """Pull-up and pull-down resistance of the driver at the calibrated codes (replica over 16)."""
    tables, codes = params["tables"], params["codes"]
    return (float(tables["pull_up_ohm"][codes["pcode"]]) / 16,
            float(tables["pull_down_ohm"][codes["ncode"]]) / 16)


# Channel S21 from ngspice

CHANNEL_DECK = """channel S21 for the link model
.include {root}/spice/channel_long.sp
.include {root}/spice/channel_short.sp
vlp lsp 0 dc 0 ac 1
vln lsn 0 dc 0 ac 1 180
rlsp lsp lip 50
rlsn lsn lin 50
xlong lip lin lop lon channel_long
rlop lop 0 50
rlon lon 0 50
vsp ssp 0 dc 0 ac 1
vsn ssn 0 dc 0 ac 1 180
rssp ssp sip 50
rssn ssn sin 50
xshort sip sin sop son channel_short
rsop sop 0 50
rson son 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin {points} 0 {stop}
let long = v(lop) - v(lon)
let short = v(sop) - v(son)
wrdata s21.txt long short
.endc
.end
"""


def channel_s21(folder, stop_hz=50e9, points=2001):
    """S21 of both channel ladders, 100 ohm differential, as the parameter file's channels entry."""
    run_ngspice(CHANNEL_DECK.format(root=ROOT, points=points, stop=f"{stop_hz:.6g}"), folder, "s21")
    freq, vectors = read_table(Path(folder) / "s21.txt", complex_values=True)
    return {name: {"frequency_hz": freq.tolist(), "s21_re": vectors[name].real.tolist(),
                   "s21_im": vectors[name].imag.tolist()} for name in CHANNELS}


# Link pulse response

def interpolate_s21(freq, s21, f):
    """S21 at the bins f from magnitude and unwrapped phase, zero above the sweep."""
    magnitude = np.interp(f, freq, np.abs(s21), right=0.0)
    phase = np.interp(f, freq, np.unwrap(np.angle(s21)))
    return magnitude * np.exp(1j * phase)


def receiver_gain(f, cpad):
    """Voltage across the bench receiver (100 ohm with cpad on each line) per unit of S21.

    The receiver is 100 ohm in parallel with cpad / 2 differentially, so the
    reflection gain 1 + gamma against the 100 ohm reference is 1 / (1 + j w R C / 2).
    """
    return 1.0 / (1.0 + 1j * np.pi * f * Z0 * cpad / 2)


def link_pulse(params, channel, boost_code, record=32e-9, guard=2e-9):
    """Differential pulse response at the receiver input: (time, volts).

    The response is delayed by guard, so that anything the S21 table puts
    ahead of the pulse stays ahead of it instead of folding to the record's end.
    """
    if channel not in params["channels"]:
        raise KeyError(f"no channel {channel!r} in {params['path']}")
    if boost_code not in params["pulses"]:
        raise KeyError(f"no pulse response for boost code {boost_code} in {params['path']}, "
                       f"only {sorted(params['pulses'])}")
    step = params["step_s"]
    pad = params["pulses"][boost_code]

    # The long channel's skin-effect tail still holds 2% of the peak in its sum
    # after 200 UI, so the record is long to keep the circular convolution from
    # folding it back ahead of the pulse.
    points = 1 << int(np.ceil(np.log2(len(pad) + (record + guard) / step)))
    f = np.fft.rfftfreq(points, step)
    freq, s21 = params["channels"][channel]
    h = interpolate_s21(freq, s21, f) * receiver_gain(f, params["cpad_f"]) * np.exp(-2j * np.pi * f * guard)
    v_rx = np.fft.irfft(np.fft.rfft(pad, points) * h, points)
    return np.arange(points) * step, v_rx


def link_phase_pulses(params, channel, boost_code, **options):
    """Receiver pulse of a bit of each phase: (time, array of PHASES pulses).

    Where the parameter file holds no pulse for each phase, every phase
    takes the code's one pulse.
    """
    if boost_code not in params.get("phase_pulses", {}):
        time, pulse = link_pulse(params, channel, boost_code, **options)
        return time, np.tile(pulse, (PHASES, 1))
    rows = []
    for q in range(PHASES):
        single = dict(params, pulses={boost_code: params["phase_pulses"][boost_code][q]})
        time, pulse = link_pulse(single, channel, boost_code, **options)
        rows.append(pulse)
    return time, np.array(rows)


def trim_pulse(time, pulse, fraction=1e-4, margin=2):
    """Cut the pulse to where it exceeds fraction of its peak, with margin UI either side.

    A pulse for each phase (one row each) is cut where the largest of them is.
    """
    size = np.abs(pulse) if pulse.ndim == 1 else np.abs(pulse).max(axis=0)
    if not size.max() > 0:
        raise ValueError("the pulse response is zero everywhere")
    above = np.flatnonzero(size > fraction * size.max())
    step = time[1] - time[0]
    pad = int(np.ceil(margin * UI / step))
    first = max(above[0] - pad, 0)
    last = min(above[-1] + pad, len(time) - 1)
    return time[first:last + 1], pulse[..., first:last + 1]


def pulse_centre(time, pulse):
    """Middle of the samples at the pulse's largest magnitude (a flat top counts as one peak).

    The magnitude is used so that a pulse of the wrong sign is centred and fails
    the eye, rather than being sampled where it is zero. A pulse for each
    phase is centred on their mean.
    """
    size = np.abs(pulse if pulse.ndim == 1 else pulse.mean(axis=0))
    top = np.flatnonzero(size >= size.max() * (1 - 1e-9))
    return 0.5 * (time[top[0]] + time[top[-1]])


# PRBS eye, as the transistor lane takes it

def lane_checked_bits():
    return tomllib.loads(LANE_SETTINGS.read_text())["stream"]["checked_bits"]


def phase_pulses(time, pulse, offsets=(0.0,) * PHASES, ui=UI):
    """Pulse of a bit of each phase, on a grid that covers all four.

    A bit of phase q starts on its own phase's edge (offset e_q) and ends on
    the next phase's edge, so with r(t) = sum_j p(t - j ui), the response to
    one transition, its pulse is r(t - e_q) - r(t - ui - e_(q+1)). Equal
    offsets reduce this to the pulse shifted by e. pulse is one pulse, or one
    for each phase (rows), and each phase then takes its own r. Returns
    (grid, pulses[q]).
    """
    offsets = np.asarray(offsets, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    rows = pulse if pulse.ndim == 2 else np.tile(pulse, (PHASES, 1))
    step = time[1] - time[0]
    if np.all(offsets == offsets[0]):
        return time + offsets[0], rows.copy()

    start = time[0] + offsets.min()
    stop = time[-1] + ui + offsets.max()
    grid = start + step * np.arange(int(np.ceil((stop - start) / step)) + 1)

    # r on a step that divides the UI, summed as a running sum over each UI column
    count = max(1, round(ui / step))
    fine = ui / count
    columns = int(np.ceil((stop - offsets.min() - time[0]) / ui)) + 2
    t_fine = time[0] + fine * np.arange(columns * count)
    r = [np.interp(t_fine, time, row, left=0.0, right=0.0).reshape(columns, count).cumsum(axis=0).ravel()
         for row in rows]

    def transition(q, t):
        return np.interp(t, t_fine, r[q], left=0.0)

    pulses = np.array([transition(q, grid - offsets[q]) - transition(q, grid - ui - offsets[(q + 1) % PHASES])
                       for q in range(PHASES)])
    return grid, pulses


def superpose(time, pulse, bits, offsets=(0.0,) * PHASES, ui=UI):
    """Waveform of the bit stream (0/1) with bit n sent as +-pulse of phase n % 4 at n*ui."""
    grid, pulses = phase_pulses(time, pulse, offsets, ui)
    step = grid[1] - grid[0]
    t = np.arange(int(np.ceil((len(bits) * ui + grid[-1]) / step))) * step
    wave = np.zeros(len(t))
    for n, bit in enumerate(bits):
        window = (t >= n * ui + grid[0]) & (t <= n * ui + grid[-1])
        sign = 1.0 if bit else -1.0
        wave[window] += sign * np.interp(t[window] - n * ui, grid, pulses[n % PHASES])
    return t, wave


def prbs_eye(time, pulse, offsets=(0.0,) * PHASES, checked_bits=None, ui=UI):
    """Eye of the PRBS7 stream that the lane sends, with the lane's bit checker.

    The stream, its alignment and the best-phase rule are those of the
    transistor lane, so the height is comparable with the lane's eye_height_mv.
    """
    checked = lane_checked_bits() if checked_bits is None else checked_bits
    time, pulse = trim_pulse(np.asarray(time), np.asarray(pulse))
    span = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    count = 2 * span + checked + 8
    sent = measure.prbs7(count, lane.SEED_ALL_ONES)
    grid, wave = superpose(time, pulse, sent, offsets, ui)

    # the window ends where every bit in it has all of its neighbours
    t_peak = pulse_centre(time, pulse)
    t_end = t_peak + (count - span - 2) * ui
    t_begin = t_end - (checked + 2) * ui
    result = measure.check_bits(grid, wave, sent, t_begin, t_end, ui)
    result["eye_height_mv"] = result["eye_height"] * 1e3
    result["time"], result["wave"] = grid, wave
    return result


# Statistical eye

def sampled_taps(time, pulse, t_sample, offsets, ui=UI):
    """Cursor and ISI taps seen by a bit of each phase when sampled at t_sample.

    Returns an array (phase, sample time, tap) and the tap indices, where tap
    k is the bit k UI earlier and tap 0 is the cursor.
    """
    grid, pulses = phase_pulses(time, pulse, offsets, ui)
    before = int(np.ceil((grid[-1] - t_sample.min()) / ui)) + 1
    after = int(np.ceil((t_sample.max() - grid[0]) / ui)) + 1
    k = np.arange(-after, before + 1)
    at = t_sample[:, None] + k[None, :] * ui
    taps = np.empty((PHASES, len(t_sample), len(k)))
    for q in range(PHASES):
        for i, tap in enumerate(k):
            taps[q][:, i] = np.interp(at[:, i], grid, pulses[(q - tap) % PHASES], left=0.0, right=0.0)
    return taps, k


def error_probability(cursor, isi, noise, exact_taps=32, resolution=0.05e-3):
    """Probability that cursor + sum(b_k h_k) + noise falls below zero, b_k equally likely +-1.

    The largest exact_taps ISI terms of each row are summed exactly, as a
    distribution on a voltage grid of the given resolution (each tap rounded
    to the grid), and the noise is applied to every level of it. The rest,
    and what the rounding left of each large term, are lumped into the noise
    as a Gaussian of the same variance, which overstates the far tail, so
    only terms far below the noise should be left to it.
    """
    cursor = np.asarray(cursor, dtype=float)
    isi = np.asarray(isi, dtype=float)
    order = np.argsort(-np.abs(isi), axis=1)
    ranked = np.take_along_axis(isi, order, axis=1)
    major, minor = ranked[:, :exact_taps], ranked[:, exact_taps:]
    sigma = np.sqrt(noise ** 2 + np.sum(minor ** 2, axis=1))

    # Distribution of the major taps' sum, one row a sampling time. Each row
    # sits in a zero margin as wide as the largest tap, so that both shifted
    # halves can be read with flat indices and no bounds test.
    shifts = np.rint(np.abs(major) / resolution).astype(int)
    # what rounding to the grid takes off each tap joins the lumped terms
    sigma = np.sqrt(sigma ** 2 + np.sum((np.abs(major) - shifts * resolution) ** 2, axis=1))
    reach = int(shifts.sum(axis=1).max())
    bins = 2 * reach + 1
    margin = int(shifts.max()) if shifts.size else 0
    width = bins + 2 * margin
    padded = np.zeros((len(cursor), width))
    padded[:, margin + reach] = 1.0
    base = (np.arange(len(cursor)) * width)[:, None] + margin + np.arange(bins)[None, :]
    for shift in shifts.T:
        if not shift.any():
            continue
        flat = padded.ravel()
        moved = 0.5 * (flat[base - shift[:, None]] + flat[base + shift[:, None]])
        padded[:, margin:margin + bins] = moved
    pmf = padded[:, margin:margin + bins]
    levels = cursor[:, None] + (np.arange(bins) - reach)[None, :] * resolution
    with np.errstate(divide="ignore", invalid="ignore"):
        tail = ndtr(-levels / sigma[:, None])
    # without noise the decision is a step, and a level of exactly zero is a coin toss
    silent = sigma == 0
    if silent.any():
        step = levels[silent]
        tail[silent] = np.where(step < 0, 1.0, np.where(step == 0, 0.5, 0.0))
    return np.sum(pmf * tail, axis=1)


def jitter_convolve(edges, ber, rj):
    """Spread a BER that is constant across each cell by Gaussian jitter of the sampling instant."""
    centres = 0.5 * (edges[:-1] + edges[1:])
    if rj == 0:
        return ber.copy()
    bounds = edges.copy()
    bounds[0], bounds[-1] = -np.inf, np.inf
    upper = (bounds[None, 1:] - centres[:, None]) / rj
    lower = (bounds[None, :-1] - centres[:, None]) / rj
    # the weight of a cell as the difference of the smaller tails, to keep 1e-15 weights exact
    weight = np.where(lower >= 0, ndtr(-lower) - ndtr(-upper), ndtr(upper) - ndtr(lower))
    return weight @ ber


def statistical_eye(time, pulse, rj, noise, offsets=(0.0,) * PHASES, ui=UI, phases=128,
                    exact_taps=32):
    """BER against sampling time over all patterns, with Gaussian jitter and noise.

    Bit n uses the pulse of phase n % 4 (see phase_pulses). The BER of each
    phase is taken over two UI of sampling times around the pulse peak, and
    the four are averaged, as every bit is sampled at the same point of its UI.
    """
    time, pulse = trim_pulse(np.asarray(time, dtype=float), np.asarray(pulse, dtype=float))
    offsets = np.asarray(offsets, dtype=float)
    t_centre = pulse_centre(time, pulse)
    edges = t_centre + (np.arange(2 * phases + 1) - phases) * ui / phases
    t_sample = 0.5 * (edges[:-1] + edges[1:])

    taps, k = sampled_taps(time, pulse, t_sample, offsets, ui)
    ber_phase = np.empty((PHASES, len(t_sample)))
    for q in range(PHASES):
        cursor = taps[q][:, k == 0][:, 0]
        isi = taps[q][:, k != 0]
        ber_phase[q] = error_probability(cursor, isi, noise, exact_taps)
    ber_voltage = ber_phase.mean(axis=0)
    return {
        "time": t_sample - t_centre,
        "edges": edges - t_centre,
        "ber_phase": ber_phase,
        "ber_voltage": ber_voltage,
        "ber": jitter_convolve(edges, ber_voltage, rj),
        "rj": rj,
        "noise": noise,
        "offsets": offsets,
        "ui": ui,
    }


def eye_width_at_ber(eye, target=TARGET_BER):
    """Open width in UI around the lowest BER, crossings interpolated in log BER.

    Returns (width, left, right) with left and right in seconds from the pulse peak.
    """
    t, ber = eye["time"], eye["ber"]
    best = int(np.argmin(ber))
    if ber[best] >= target:
        return 0.0, float(t[best]), float(t[best])
    log_ber = np.log10(np.maximum(ber, 1e-300))
    log_target = math.log10(target)

    def crossing(step):
        i = best
        while 0 <= i + step < len(t):
            j = i + step
            if ber[j] >= target:
                fraction = (log_target - log_ber[i]) / (log_ber[j] - log_ber[i])
                return t[i] + fraction * (t[j] - t[i])
            i = j
        return t[i]

    left, right = crossing(-1), crossing(1)
    return float((right - left) / eye["ui"]), float(left), float(right)


def worst_of(eyes, widths):
    """Seed of the narrowest eye; among closed eyes, the one whose best sampling point has the highest BER."""
    return min(widths, key=lambda seed: (widths[seed], -eyes[seed]["ber"].min(), seed))


def worst_seed_eye(time, pulse, phase_offsets, rj, noise, target=TARGET_BER, **options):
    """Statistical eye of every seed's offsets; returns the narrowest at target and all widths."""
    widths, eyes = {}, {}
    for seed, offsets in phase_offsets.items():
        eyes[seed] = statistical_eye(time, pulse, rj, noise, offsets, **options)
        widths[seed] = eye_width_at_ber(eyes[seed], target)[0]
    worst = worst_of(eyes, widths)
    return worst, eyes[worst], widths


def summary(worst, eye, widths):
    return {"seed": worst, "eye": eye, "widths": widths, "width_ui": widths[worst],
            "lowest_ber": float(eye["ber"].min())}


def channel_eye(params, channel, boost_code, target=TARGET_BER, **options):
    time, pulse = link_phase_pulses(params, channel, boost_code)
    return summary(*worst_seed_eye(time, pulse, params["phase_offsets"], params["rjrms_s"],
                                   params["vnoise_v"], target, **options))


def seed_eye_job(job):
    """Statistical eye of one seed on one channel and code, and its width at the target."""
    params, channel, boost_code, seed, target = job
    with cpu_slots.cpu_slot():
        time, pulse = link_phase_pulses(params, channel, boost_code)
        eye = statistical_eye(time, pulse, params["rjrms_s"], params["vnoise_v"], params["phase_offsets"][seed])
    return eye, eye_width_at_ber(eye, target)[0]


def widest(eyes):
    """Boost code of the widest worst-seed eye among {code: channel_eye}.

    Codes of equal width, closed ones above all, go to the one with the lowest
    BER at its best sampling point, and then to the lower code.
    """
    return max(eyes, key=lambda code: (eyes[code]["width_ui"], -eyes[code]["lowest_ber"], -code))


def best_boost_code(params, channel, target=TARGET_BER, **options):
    """Boost code with the widest worst-seed eye at target, and every code's width."""
    eyes = {code: channel_eye(params, channel, code, target, **options) for code in sorted(params["pulses"])}
    return widest(eyes), {code: eye["width_ui"] for code, eye in eyes.items()}


def channel_eyes(params, pairs, target=TARGET_BER, workers=1):
    """channel_eye of each (channel, boost code) pair, one seed a job in that many processes at once.

    An eye costs 4 to 16 s, most on the short channel at high codes, so those jobs go first and no
    process is left with a whole pair at the end.
    """
    pairs = list(pairs)
    if workers <= 1 or len(pairs) * len(params["phase_offsets"]) <= 1:
        return {pair: channel_eye(params, *pair, target) for pair in pairs}
    jobs = [(params, channel, code, seed, target) for channel, code in pairs for seed in params["phase_offsets"]]
    jobs.sort(key=lambda job: (job[1] == "short", job[2]), reverse=True)
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        results = list(pool.map(seed_eye_job, jobs))
    eyes, widths = {pair: {} for pair in pairs}, {pair: {} for pair in pairs}
    for (_, channel, code, seed, _), (eye, width) in zip(jobs, results):
        eyes[channel, code][seed], widths[channel, code][seed] = eye, width
    worst = {pair: worst_of(eyes[pair], widths[pair]) for pair in pairs}
    return {pair: summary(worst[pair], eyes[pair][worst[pair]], widths[pair]) for pair in pairs}


def lane_eye(params, channel, boost_code):
    """PRBS eye at nominal timing, the model's side of the lane's model_eye_height_mv."""
    time, pulse = link_phase_pulses(params, channel, boost_code)
    return prbs_eye(time, pulse)


def model_figures(params, boost_long=None, boost_short=None, target=TARGET_BER, workers=1):
    """Figures of the model bench: 1e-12 widths of both channels and what the eye assumed.

    A channel without its boost code given takes its best code. The eyes of every code
    are worked out once, in up to workers processes.
    """
    codes = sorted(params["pulses"])
    chosen = {"long": boost_long, "short": boost_short}
    pairs = [(channel, code) for channel, fixed in chosen.items()
             for code in (codes if fixed is None else [fixed])]
    eyes = channel_eyes(params, pairs, target, workers)
    for channel, fixed in chosen.items():
        if fixed is None:
            chosen[channel] = widest({code: eyes[channel, code] for code in codes})
    boost_long, boost_short = chosen["long"], chosen["short"]
    long = eyes["long", boost_long]
    short = eyes["short", boost_short]
    return {
        "eye_width_1e12_ui": long["width_ui"],
        "short_eye_width_1e12_ui": short["width_ui"],
        "rj_ps_rms": params["rjrms_s"] * 1e12,
        "noise_mv_rms": params["vnoise_v"] * 1e3,
        "model_eye_height_mv": lane_eye(params, "long", boost_long)["eye_height_mv"],
        "long_boost_code": boost_long,
        "short_boost_code": boost_short,
        "long_worst_seed": long["seed"],
        "short_worst_seed": short["seed"],
        "eyes": {"long": long["eye"], "short": short["eye"]},
    }


# Bathtub plot

def plot_bathtub(path, eyes, title, target=TARGET_BER):
    """Bathtub curves of named statistical eyes, log10 BER against sampling time in UI."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4.8), dpi=100)
    for label, eye in eyes.items():
        width = eye_width_at_ber(eye, target)[0]
        axes.plot(eye["time"] / eye["ui"], np.log10(np.maximum(eye["ber"], 1e-30)),
                  label=f"{label}, {width:.3f} UI at {target:.0e}")
    axes.axhline(math.log10(target), color="gray", linestyle="--", linewidth=1)
    axes.set_xlim(-1, 1)
    axes.set_ylim(-18, 0)
    axes.set_xlabel("Sampling time from the pulse peak (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    # below the axes, because the bathtub's walls fill both lower corners
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def plot_model_bathtubs(path, params, figures):
    """Bathtubs of both channels at their boost codes and worst seeds, as model_figures found them."""
    eyes = {f"{name} channel, boost {figures[name + '_boost_code']}, {figures[name + '_worst_seed']}":
            figures["eyes"][name] for name in CHANNELS}
    title = (f"Model bathtub at {params['corner']}: rj {params['rjrms_s'] * 1e12:g} ps rms, "
             f"noise {params['vnoise_v'] * 1e3:g} mV rms ({Path(params['path']).name})")
    plot_bathtub(path, eyes, title)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the link model from one corner's parameter file.")
    parser.add_argument("parameters", help="model parameter file (JSON)")
    parser.add_argument("--boost-long", type=int, help="boost code on the long channel, else its best code")
    parser.add_argument("--boost-short", type=int, help="boost code on the short channel, else its best code")
    parser.add_argument("--bathtub", help="write the bathtub plot to this PNG")
    args = parser.parse_args(argv)

    try:
        params = load_parameters(args.parameters)
        figures = model_figures(params, args.boost_long, args.boost_short)
    except (ParameterError, KeyError, measure.MeasureError) as error:
        print(f"link: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name != "eyes":
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if args.bathtub:
        plot_model_bathtubs(args.bathtub, params, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
