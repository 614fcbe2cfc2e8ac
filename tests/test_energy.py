import numpy as np
import pytest

import energy
import power_budget
from energy import EnergyError


# window energy

def test_constant_current_over_a_window():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 2e-3)
    assert energy.window_energy(time, current, 0.7, 1e-9, 5e-9) == pytest.approx(0.7 * 2e-3 * 4e-9, rel=1e-9)


def test_ramp_current_with_window_ends_between_samples():
    time = np.linspace(0, 10e-9, 11)
    current = 1e6 * time
    t0, t1 = 1.5e-9, 6.25e-9
    assert energy.window_energy(time, current, 0.5, t0, t1) == pytest.approx(0.5 * 1e6 * (t1 ** 2 - t0 ** 2) / 2,
                                                                              rel=1e-9)


def test_energy_keeps_the_sign_of_the_current():
    time = np.linspace(0, 1e-9, 11)
    assert energy.window_energy(time, -np.ones(11), 1.0, 0, 1e-9) == pytest.approx(-1e-9)


def test_per_bit_in_femtojoules():
    assert energy.per_bit_fj(64e-12, 64) == pytest.approx(1000.0)
    with pytest.raises(EnergyError):
        energy.per_bit_fj(1e-12, 0)


@pytest.mark.parametrize("t0, t1", [(5e-9, 1e-9), (2e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 11e-9)])
def test_window_out_of_order_or_outside_the_run_fails(t0, t1):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(EnergyError):
        energy.window_energy(time, np.ones_like(time), 0.7, t0, t1)


def test_garbled_waves_fail():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(EnergyError):
        energy.window_energy(time, np.ones(100), 0.7, 1e-9, 2e-9)
    bad = np.ones_like(time)
    bad[50] = np.nan
    with pytest.raises(EnergyError):
        energy.window_energy(time, bad, 0.7, 1e-9, 2e-9)
    with pytest.raises(EnergyError):
        energy.window_energy(time[::-1], np.ones_like(time), 0.7, 1e-9, 2e-9)
    with pytest.raises(EnergyError):
        energy.window_energy([], [], 0.7, 1e-9, 2e-9)


# supply groups

def test_group_takes_the_longest_prefix():
    groups = energy.GROUPS["spice/driver.sp"]
    assert energy.group_of("xhold", groups) == "predrivers"
    assert energy.group_of("xpup", groups) == "predrivers"
    assert energy.group_of("xhtxp0", groups) == "driver_legs"
    assert energy.group_of("cw_sp", groups) is None


def test_regroup_moves_only_the_supply_pin():
    text = "\n".join([".subckt serializer vdd vss a", "xbuf_ck2 vdd vss ck2 ck2_l clkbuf",
                      "xmux0 vdd vss ck2_l vdd q0 mux2_latched", "cw_q0 q0 vss 1f", ".ends serializer"])
    lines = energy.regroup_level(text, energy.GROUPS["spice/serializer.sp"]).splitlines()
    assert lines[1] == "xbuf_ck2 vdd_clock_buffers vss ck2 ck2_l clkbuf"
    assert lines[2] == "xmux0 vdd_serialiser vss ck2_l vdd q0 mux2_latched"
    assert lines[3] == "cw_q0 q0 vss 1f"


def test_regroup_fails_on_another_supply_or_no_instance():
    with pytest.raises(EnergyError):
        energy.regroup_level("xbuf_ck2 vss vdd ck2 ck2_l clkbuf\n", energy.GROUPS["spice/serializer.sp"])
    with pytest.raises(EnergyError):
        energy.regroup_level("cw_q0 q0 vss 1f\n", energy.GROUPS["spice/serializer.sp"])


BOOST = """.subckt boost_cell vdd vss tpush tpull veqp veqn b0 b1 b2 b3 b4 pad
Npush_gate0_up_a push_gate0 push_front vdd vdd pmos_rvt l=20n nfin=1
Npush_source0_0 push_node0 veqp vdd vdd pmos_rvt l=20n nfin=2
Npull_sink0_0 pull_node0 veqn vss vss nmos_rvt l=20n nfin=2
.ends boost_cell
.subckt other vdd vss
Nother_up a b vdd vdd pmos_rvt l=20n nfin=1
.ends other
"""


def test_boost_cell_split_by_device():
    lines = energy.regroup_boost(BOOST).splitlines()
    assert lines[1].split()[3:5] == ["vdd_boost_switch_drive", "vdd"]
    assert lines[2].split()[3:5] == ["vdd_boost_currents", "vdd"]
    assert lines[3] == "Npull_sink0_0 pull_node0 veqn vss vss nmos_rvt l=20n nfin=2"
    assert lines[6] == "Nother_up a b vdd vdd pmos_rvt l=20n nfin=1"


def test_boost_cell_without_sources_fails():
    text = BOOST.replace("Npush_source0_0", "Npush_extra0_0")
    with pytest.raises(EnergyError):
        energy.regroup_boost(text)


def test_every_supply_group_is_a_budget_block():
    groups = {group for level in energy.GROUPS.values() for group in level.values()}
    groups |= {energy.BOOST_SOURCES, energy.BOOST_DRIVE, energy.RTL}
    assert groups == set(power_budget.BLOCKS)


def test_wirescale_header():
    text = "* tt\n.param vdd=0.7\n.param wirescale=1.0\n.param cwire=1.5e-16\n"
    assert ".param wirescale=2\n" in energy.wirescale_header(text, 2.0)
    with pytest.raises(EnergyError):
        energy.wirescale_header("* tt\n.param vdd=0.7\n", 2.0)


def test_lane_deck_instrumented(tmp_path):
    import tomllib

    import lane

    settings = tomllib.loads((energy.ROOT / "benches/lane.toml").read_text())
    settings = dict(settings, codes={"pcode": 85, "ncode": 81, "boost": 31, "bcal_p": 12, "bcal_n": 12})
    (tmp_path / "leaves.spice").write_text(BOOST)
    env = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "leaves.spice"),
           "SIGNOFF_VDD": "0.7"}
    word_times, _, _, t_stop = lane.schedule(settings)
    deck = lane.build_deck(env, settings, lane.measure.prbs7(16 * len(word_times)), word_times, t_stop)
    deck, probes = energy.instrument_deck(deck, tmp_path, BOOST)

    assert "xlaunch vdd_launch vss" in deck and "vlaunch vdd_launch 0 " in deck
    assert "xrtl vdd_ser16to8 vss" in deck
    for block in power_budget.BLOCKS:
        assert f"vam_{block} vdd vdd_{block} 0" in deck
        assert f"i(vam_{block})" in probes
    for name in ("energy_serializer.sp", "energy_driver.sp", "energy_tx_datapath.sp", "leaves_energy.spice"):
        assert f".include {tmp_path / name}\n" in deck
    assert "spice/serializer.sp\n" not in deck
    assert "wrdata energy.txt v(txp) v(txn) i(vdd)" in deck
    text = (tmp_path / "energy_tx_datapath.sp").read_text()
    assert "xbias vdd_bias_replica vss" in text and "xser vdd vss" in text
    with pytest.raises(EnergyError):
        energy.instrument_deck(deck, tmp_path, BOOST)
