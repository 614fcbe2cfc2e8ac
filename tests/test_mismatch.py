"""Tests of the mismatch seeds."""

import re

import numpy as np
import pytest

import mismatch

CELL = """** sch_path: cells/example.sch
.subckt example vdd vss a y
Nup y a vdd vdd pmos_rvt l=20n nfin=2 asej={7.29e-16*2 }
+ delvtrand=0
Ndown y a vss vss nmos_rvt l=20n nfin=2 delvtrand=0
Rload y vss {rscale*1k }
.ends
"""


def offsets(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


def many_devices(count):
    return "".join("N%d d g s b nmos_rvt l=20n nfin=1\n" % k for k in range(count))


def test_nominal_leaves_the_netlist_alone():
    assert mismatch.apply(CELL, None, 0.015) == CELL
    assert mismatch.apply(CELL, "nominal", 0.015) == CELL


def test_every_transistor_gets_one_offset_and_nothing_else_changes():
    text = mismatch.apply(CELL, "seed01", 0.015)
    assert len(offsets(text)) == 2
    assert all(v != 0 for v in offsets(text))
    assert "Rload y vss {rscale*1k }" in text
    assert text.count("delvtrand") == 2


def test_missing_delvtrand_is_appended():
    text = mismatch.apply(many_devices(3), "seed02", 0.015)
    assert len(offsets(text)) == 3


def test_sigma_follows_sigvt():
    values = np.array(offsets(mismatch.apply(many_devices(4000), "seed03", 0.015)))
    assert abs(values.mean()) < 0.0015
    assert 0.0135 < values.std() < 0.0165
    doubled = np.array(offsets(mismatch.apply(many_devices(4000), "seed03", 0.030)))
    assert np.allclose(doubled, 2 * values, rtol=1e-4)


def test_seeds_repeat_and_differ():
    first = mismatch.apply(CELL, "seed04", 0.015)
    assert mismatch.apply(CELL, "seed04", 0.015) == first
    assert offsets(mismatch.apply(CELL, "seed05", 0.015)) != offsets(first)


def test_draw_depends_on_the_device_not_its_place():
    swapped = "\n".join(reversed(many_devices(2).splitlines())) + "\n"
    forward = dict(zip(["N0", "N1"], offsets(mismatch.apply(many_devices(2), "seed06", 0.015))))
    backward = dict(zip(["N1", "N0"], offsets(mismatch.apply(swapped, "seed06", 0.015))))
    assert forward == backward


def test_netlist_without_transistors_fails():
    with pytest.raises(ValueError):
        mismatch.apply("Rload y vss 1k\n", "seed01", 0.015)


def test_bad_sigma_fails():
    with pytest.raises(ValueError):
        mismatch.apply(CELL, "seed01", 0.0)
    with pytest.raises(ValueError):
        mismatch.apply(CELL, "seed01", float("nan"))


def test_command_line(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL)
    out = tmp_path / "seeded.spice"
    mismatch.main([str(netlist), "--seed", "seed07", "--sigvt", "0.015", "-o", str(out)])
    assert len(offsets(out.read_text())) == 2
    with pytest.raises(FileNotFoundError):
        mismatch.main([str(tmp_path / "missing.spice"), "--seed", "seed07", "--sigvt", "0.015"])


def test_ten_named_seeds():
    assert len(set(mismatch.SEEDS)) == 10
