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


# Draws for each instance

PARENT = CELL + """.subckt pair vdd vss a y
xleft vdd vss a mid example
xright vdd vss mid y
+ example
.ends pair
"""


def block(text, name):
    match = re.search(r"^\.subckt %s\b.*?^\.ends\b.*?$" % re.escape(name), text, re.M | re.S)
    assert match, name
    return match.group(0)


def test_two_instances_draw_their_own_offsets():
    text = mismatch.apply(PARENT, "seed01", 0.015)
    left = offsets(block(text, "example__pair__xleft"))
    right = offsets(block(text, "example__pair__xright"))
    assert left == pytest.approx([mismatch.draw("seed01", "pair/xleft", "nup", 0.015),
                                  mismatch.draw("seed01", "pair/xleft", "ndown", 0.015)], abs=1e-7)
    assert right == pytest.approx([mismatch.draw("seed01", "pair/xright", "nup", 0.015),
                                   mismatch.draw("seed01", "pair/xright", "ndown", 0.015)], abs=1e-7)
    assert left != right
    assert "xleft vdd vss a mid example__pair__xleft" in text
    assert "xright vdd vss mid y example__pair__xright" in text


def test_cell_reached_once_keeps_its_draws():
    alone = offsets(mismatch.apply(CELL, "seed02", 0.015))
    once = CELL + ".subckt wrap vdd vss a y\nxonly vdd vss a y example\n.ends\n"
    text = mismatch.apply(once, "seed02", 0.015)
    assert offsets(block(text, "example")) == alone
    assert "xonly vdd vss a y example" in text
    assert "example__" not in text


def test_nested_paths_and_top_level_instances():
    text = mismatch.apply(PARENT + "xa vdd 0 in out pair\nxb vdd 0 out end pair\n", "seed03", 0.015)
    inner = offsets(block(text, "example__xb__xright"))
    assert inner[0] == pytest.approx(mismatch.draw("seed03", "xb/xright", "nup", 0.015), abs=1e-7)
    names = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    assert {"example__xa__xleft", "example__xa__xright", "example__xb__xleft", "example__xb__xright",
            "pair__xa", "pair__xb"} <= names
    assert "xb vdd 0 out end pair__xb" in text


def test_copies_of_the_model_bench_keep_their_own_names_as_keys():
    text = CELL.replace("example", "example__top__xone") + "xone 1 0 a y example__top__xone\n"
    value = offsets(mismatch.apply(text, "seed04", 0.015))[0]
    assert value == pytest.approx(mismatch.draw("seed04", "example__top__xone", "nup", 0.015), abs=1e-7)


def test_undefined_cells_are_called_as_they_are():
    text = mismatch.apply(CELL + "xkit 1 0 a y INVx1_ASAP7_75t_R\n", "seed05", 0.015)
    assert "xkit 1 0 a y INVx1_ASAP7_75t_R" in text


def test_repeated_definitions():
    again = CELL.replace("** sch_path: cells/example.sch\n", "* again\n")
    assert mismatch.apply(CELL + again, "seed06", 0.015).count(".subckt example") == 1
    with pytest.raises(ValueError, match="differently"):
        mismatch.apply(CELL + again.replace("nfin=2", "nfin=3"), "seed06", 0.015)


def test_broken_hierarchy_fails():
    with pytest.raises(ValueError, match="no .ends"):
        mismatch.apply(CELL.replace(".ends\n", ""), "seed07", 0.015)
    with pytest.raises(ValueError, match="calls itself"):
        mismatch.apply(".subckt loop a\nN1 a a 0 0 nmos_rvt\nxself a loop\n.ends\n", "seed07", 0.015)
    with pytest.raises(ValueError, match="opens inside"):
        mismatch.apply(".subckt outer a\n.subckt inner a\n.ends\n.ends\n", "seed07", 0.015)
