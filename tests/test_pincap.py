import pytest

from flop_slack.pincap import HIGHEST_RATIO, LOWEST_RATIO, judge, side_level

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


NAN, INF = float("nan"), float("inf")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("charge_value, equal_value", [
    (NAN, 0.0016), (0.002, NAN), (INF, 0.0016), (0.002, INF), (-0.002, -0.0016), (0.002, -0.0016)])
def test_garbled_value_fails(edge, charge_value, equal_value):
    key = f"{edge}_capacitance"
    charge = {**CHARGE, key: charge_value}
    equal_delay = {**{k: v * 0.8 for k, v in CHARGE.items()}, key: equal_value}
    with pytest.raises(ValueError, match=key):
        judge(charge, equal_delay)


# side level pick
def states(first, second):
    return [{"rise_capacitance": first, "fall_capacitance": 0.0017},
            {"rise_capacitance": second, "fall_capacitance": 0.0017}]


@pytest.mark.parametrize("first, second, level", [
    (0.00181, 0.00179, 0.0), (0.00179, 0.00181, 1.0), (0.0018, 0.0018, 0.0)])
def test_side_level_takes_larger_rise(first, second, level):
    assert side_level(states(first, second)) == level


@pytest.mark.parametrize("garbled", [
    None, [], states(0.0018, 0.0017)[:1], states(0.0018, 0.0017) * 2,
    [{"fall_capacitance": 0.0017}, {"rise_capacitance": 0.0018}],
    [{"rise_capacitance": 0.0018}, None],
    states(NAN, 0.0017), states(0.0018, NAN), states(0.0018, INF),
    states(0.0018, -0.0017), states(0.0, 0.0017), states("0.0018", 0.0017)])
def test_side_level_garbled_state_fails(garbled):
    with pytest.raises(ValueError):
        side_level(garbled)


@pytest.mark.xfail(strict=True, reason="listed miss: charge over swing gives equal rise and fall "
                   "capacitance, so the second measure cannot see a swapped edge "
                   "(signoff/pending, flop-slack:test:pincap-swapped-edge)")
def test_swapped_edge_is_caught():
    # dfxtp_1 CLK, tt_1v80 (doc/results.rst)
    charge = {"rise_capacitance": 0.002037, "fall_capacitance": 0.002037}
    equal_delay = {"rise_capacitance": 0.001664, "fall_capacitance": 0.001509}
    swapped = {"rise_capacitance": charge["fall_capacitance"],
               "fall_capacitance": charge["rise_capacitance"]}
    rows = judge(swapped, equal_delay)
    assert not (rows["rise"]["passed"] and rows["fall"]["passed"])
