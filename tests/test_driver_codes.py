"""Tests of the driver code sweep's arithmetic."""

import pytest

import driver_codes

LEAKAGE = 2e-8
UNIT = 1e-5


def group_runs(leakage=LEAKAGE):
    """Currents of the code-0 run and of each group alone, with the same leakage in every run."""
    runs = {0: leakage}
    for bit in range(7):
        runs[1 << bit] = (1 << bit) * UNIT + leakage
    return runs


def test_code_current_counts_leakage_once():
    current = driver_codes.code_currents(group_runs())
    assert current[0] == pytest.approx(LEAKAGE)
    assert current[1] == pytest.approx(UNIT + LEAKAGE)
    assert current[83] == pytest.approx(83 * UNIT + LEAKAGE)
    assert current[127] == pytest.approx(127 * UNIT + LEAKAGE)


def test_code_current_grows_with_code():
    current = driver_codes.code_currents(group_runs())
    assert current[84] > current[83]
    assert current[64] > current[63]


def test_missing_group_fails():
    runs = group_runs()
    del runs[16]
    with pytest.raises(ValueError, match='16'):
        driver_codes.code_currents(runs)


def test_missing_code_zero_fails():
    runs = group_runs()
    del runs[0]
    with pytest.raises(ValueError, match='0'):
        driver_codes.code_currents(runs)
