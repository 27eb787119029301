import pytest

from flop_slack.pincap import HIGHEST_RATIO, LOWEST_RATIO, judge

CHARGE = {"rise_capacitance": 0.002, "fall_capacitance": 0.0018}


@pytest.mark.parametrize("ratio, passed", [
    (LOWEST_RATIO - 0.01, False), (LOWEST_RATIO + 0.01, True),
    (HIGHEST_RATIO - 0.01, True), (HIGHEST_RATIO + 0.01, False),
    (0.5, False), (2.0, False)])
def test_ratio_band(ratio, passed):
    equal_delay = {key: value * ratio for key, value in CHARGE.items()}
    rows = judge(CHARGE, equal_delay)
    assert rows["rise"]["passed"] is passed and rows["fall"]["passed"] is passed


def test_edges_are_judged_apart():
    equal_delay = {"rise_capacitance": 0.002 * 0.8, "fall_capacitance": 0.0018 * 0.3}
    rows = judge(CHARGE, equal_delay)
    assert rows["rise"]["passed"] and not rows["fall"]["passed"]


def test_missing_value_fails():
    with pytest.raises(ValueError):
        judge({"rise_capacitance": 0.002}, {"rise_capacitance": 0.002, "fall_capacitance": 0.002})


@pytest.mark.xfail(strict=True, reason="listed miss: charge over swing gives equal rise and fall "
                   "capacitance, so the second measure cannot see a swapped edge "
                   "(signoff/pending, flop-slack:test:pincap-swapped-edge)")
def test_swapped_edge_is_caught():
    # CLK of dfxtp_1 at tt_1v80 in the run of doc/results.rst
    charge = {"rise_capacitance": 0.002037, "fall_capacitance": 0.002037}
    equal_delay = {"rise_capacitance": 0.001664, "fall_capacitance": 0.001509}
    swapped = {"rise_capacitance": charge["fall_capacitance"],
               "fall_capacitance": charge["rise_capacitance"]}
    rows = judge(swapped, equal_delay)
    assert not (rows["rise"]["passed"] and rows["fall"]["passed"])
