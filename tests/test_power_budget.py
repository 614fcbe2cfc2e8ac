import pytest

import power_budget
from power_budget import BudgetError


def hand_case():
    # 100 fJ a bit is 1.6 mW at 16 Gb/s
    blocks = {block: 10.0 for block in power_budget.BLOCKS}
    blocks["driver_legs"] = 100.0
    blocks["boost_currents"] = 30.0
    return blocks


def test_sum_and_gap_of_a_hand_case():
    rows, summed, gap = power_budget.budget(hand_case(), 200.0)
    assert summed == pytest.approx(100 + 30 + 6 * 10)
    assert gap == pytest.approx(10.0)
    by_block = {block: (fj, uw, share) for block, fj, uw, share in rows}
    assert by_block["driver_legs"][1] == pytest.approx(1600.0)
    assert by_block["boost_currents"][2] == pytest.approx(30 / 190)
    assert [row[0] for row in rows] == list(power_budget.BLOCKS)


def test_missing_block_fails():
    blocks = hand_case()
    del blocks["clock_buffers"]
    with pytest.raises(BudgetError):
        power_budget.budget(blocks, 200.0)


def test_unknown_block_or_bad_value_fails():
    blocks = dict(hand_case(), pads=1.0)
    with pytest.raises(BudgetError):
        power_budget.budget(blocks, 200.0)
    blocks = dict(hand_case(), serialiser=float("nan"))
    with pytest.raises(BudgetError):
        power_budget.budget(blocks, 200.0)
    with pytest.raises(BudgetError):
        power_budget.budget(hand_case(), -5.0)


def test_table_lists_every_block_and_the_total():
    rows, summed, gap = power_budget.budget(hand_case(), 200.0)
    text = power_budget.table(rows, summed, gap, 200.0)
    for name in power_budget.BLOCKS.values():
        assert name in text
    assert "| Slice supply, measured | 200.0 | 3200 |" in text


def test_logic_energy_a_bit():
    # 1.6 mW at 16 Gb/s is 100 fJ a bit, and 1 mW is 62.5 fJ
    assert power_budget.logic_energy_fj(1600.0) == pytest.approx(100.0)
    assert power_budget.logic_energy_fj(1000.0) == pytest.approx(62.5)
    assert power_budget.logic_energy_fj() == pytest.approx(power_budget.LOGIC_POWER_UW * 0.0625)


def test_logic_power_is_the_routed_block_of_the_flow_run():
    # 105.0 uW in traffic, 6.56 fJ a bit
    assert power_budget.LOGIC_POWER_UW == 105.0
    assert power_budget.logic_energy_fj() == pytest.approx(6.5625)


def test_logic_energy_rejects_a_bad_power():
    for power in (float("nan"), -1.0, None):
        with pytest.raises(BudgetError):
            power_budget.logic_energy_fj(power)
