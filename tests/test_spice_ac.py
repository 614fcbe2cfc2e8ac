import numpy as np
import pytest

from spice_ac import SpiceError, apply_transfer, loss_db, peak, read_table, run_ngspice, trapezoid

AC_TABLE = """ frequency       transfer        transfer
 0.00000000e+00  5.00000000e-01  0.00000000e+00
 1.00000000e+09  3.00000000e-01 -4.00000000e-01
"""


def test_read_complex_table(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(AC_TABLE)
    freq, vectors = read_table(path, complex_values=True)
    assert list(freq) == [0.0, 1e9]
    assert vectors["transfer"][1] == 0.3 - 0.4j


def test_read_real_table(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" time out other\n 0 1 2\n 1e-12 3 4\n")
    _, vectors = read_table(path)
    assert list(vectors["other"]) == [2.0, 4.0]


def test_missing_table(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" frequency a a\n 0 1\n 1 2 3\n", "columns"),
    (" frequency a a\n 0 1 0\n 1 nan- 3\n", "not a number"),
    (" frequency a\n 0 1 0\n 1 2 3\n", "header"),
    (" volts a\n 0 1\n 1 2\n", "header"),
    (" frequency a a\n 0 1 0\n", "fewer than two"),
    (" time a\n 0 1\n 1 nan\n", "non-finite"),
])
def test_garbled_table(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(SpiceError, match=message):
        read_table(path, complex_values=text.startswith(" frequency"))


def test_loss_db():
    freq = np.array([0.0, 8e9, 16e9])
    s21 = np.array([1.0, 0.5, 0.25])
    assert loss_db(freq, s21, 8e9) == pytest.approx(6.0206, abs=1e-4)
    assert loss_db(freq, s21, 12e9) == pytest.approx(9.0309, abs=1e-4)
    with pytest.raises(ValueError, match="outside"):
        loss_db(freq, s21, 20e9)


def test_transfer_delays_and_scales():
    step, points, delay = 1e-12, 4096, 100e-12
    time = np.arange(points) * step
    pulse = trapezoid(time, 20e-12, 10e-12, 52.5e-12, 10e-12)
    freq = np.fft.rfftfreq(points, step)
    out = apply_transfer(freq, 0.5 * np.exp(-2j * np.pi * freq * delay), step, pulse)

    assert out.max() == pytest.approx(0.5, abs=1e-9)
    assert np.allclose(out, 0.5 * np.roll(pulse, 100), atol=1e-9)


def test_transfer_needs_dc():
    freq = np.array([1e9, 2e9])
    with pytest.raises(ValueError, match="0 Hz"):
        apply_transfer(freq, np.ones(2), 1e-12, np.zeros(64))


def test_trapezoid_width():
    time = np.arange(200) * 1e-12
    pulse = trapezoid(time, 20e-12, 10e-12, 52.5e-12, 10e-12)
    above = time[pulse >= 0.5]
    assert above[-1] - above[0] == pytest.approx(62e-12)
    assert pulse[[19, 25, 30]] == pytest.approx([0.0, 0.5, 1.0])


def test_failed_run(tmp_path):
    deck = "broken deck\nr1 a 0\n.tran 1p 10p\n.end\n"
    with pytest.raises(SpiceError, match="ngspice failed"):
        run_ngspice(deck, tmp_path)


def test_peak_between_samples():
    time = np.arange(100) * 1e-12
    signal = 2.0 - ((time - 40.3e-12) / 1e-12) ** 2
    at, height = peak(time, signal)
    assert at == pytest.approx(40.3e-12, abs=1e-16)
    assert height == pytest.approx(2.0)


def test_peak_at_edge():
    time = np.arange(5) * 1.0
    with pytest.raises(ValueError, match="edge"):
        peak(time, [5.0, 4, 3, 2, 1])
    with pytest.raises(ValueError, match="edge"):
        peak(time, [1.0, 2, 3, 4, 5])


def test_peak_of_plateau():
    at, height = peak(np.arange(5) * 1.0, [0.0, 1, 1, 1, 0])
    assert at == pytest.approx(1.5) and height == pytest.approx(1.125)
