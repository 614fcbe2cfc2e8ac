"""Run ngspice decks and turn their wrdata tables into S21 and pulse responses."""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpu_slots  # noqa: E402


class SpiceError(RuntimeError):
    pass


def run_ngspice(deck, folder, name="run"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    with cpu_slots.cpu_slot():
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an aborted analysis, so the log is searched too
    failed = [line for line in log.splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower()]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed on {folder / name}.sp: {reason}")
    return log


def read_table(path, complex_values=False):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. Complex vectors take two columns
    each (real, imaginary) under the same name.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: missing, ngspice wrote no table")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise SpiceError(f"{path}: empty table")

    header = lines[0].split()
    scale, names = header[0], header[1:]
    width = 2 if complex_values else 1
    if scale not in ("frequency", "time") or not names or len(names) % width:
        raise SpiceError(f"{path}: unexpected header {lines[0].strip()!r}")
    names = names[::width]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        if len(row) != len(header):
            raise SpiceError(f"{path}, line {number}: {len(row)} columns, header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: non-finite values")
    vectors = {}
    for index, name in enumerate(names):
        column = 1 + width * index
        if complex_values:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]
    return data[:, 0], vectors


def loss_db(freq, s21, at):
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def apply_transfer(freq, transfer, step, signal):
    """Filter a signal, sampled every step seconds, by a transfer function.

    The sweep must start at 0 Hz. Bins above the sweep get zero, so the sweep
    should reach past the signal's bandwidth. The result is circular in the
    record length.
    """
    freq = np.asarray(freq)
    if freq[0] != 0.0:
        raise ValueError("the sweep must start at 0 Hz to give the DC gain")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("sweep frequencies must increase")

    bins = np.fft.rfftfreq(len(signal), step)
    inside = bins <= freq[-1]
    response = np.zeros(len(bins), dtype=complex)
    response[inside] = (np.interp(bins[inside], freq, np.real(transfer))
                        + 1j * np.interp(bins[inside], freq, np.imag(transfer)))
    return np.fft.irfft(np.fft.rfft(signal) * response, len(signal))


def trapezoid(time, start, rise, width, fall, level=1.0):
    """Samples of a ngspice PULSE with one period (width is the flat top)."""
    corners = [start, start + rise, start + rise + width, start + rise + width + fall]
    return np.interp(time, corners, [0.0, level, level, 0.0], left=0.0, right=0.0)


def peak(time, signal):
    """Time and height of the largest sample, refined by a parabola through three samples."""
    signal = np.asarray(signal)
    index = int(np.argmax(signal))
    if index == 0 or index == len(signal) - 1:
        raise ValueError("the peak lies at the edge of the record")
    # argmax takes the first of equal samples, so the curvature is negative
    before, top, after = signal[index - 1:index + 2]
    offset = 0.5 * (before - after) / (before - 2 * top + after)
    step = time[index + 1] - time[index]
    return time[index] + offset * step, top - 0.25 * (before - after) * offset
