"""Tests of the top-load search that sets a flop's own max_capacitance."""

import math

import pytest

from flop_slack.characterise import LOAD_FIRST, load_index, top_load
from flop_slack.flop import PointError

TARGET = 1.5e-9


def straight(offset=20e-12, slope=10e-9 / 1e-12):
    """A transition that grows linearly with load, in seconds per farad."""
    calls = []

    def transition(load):
        calls.append(load)
        return offset + slope * load
    return transition, calls


def test_straight_line_is_found_in_three_runs():
    transition, calls = straight()
    found = top_load(transition, TARGET)
    # two starting loads, then one secant step lands on the line exactly
    assert len(calls) == 3
    assert found["load"] == pytest.approx((TARGET - 20e-12) / (10e-9 / 1e-12), rel=1e-9)
    assert found["tolerance"] == pytest.approx(0.005 * TARGET)
    assert [load for load, _ in found["history"]] == calls


@pytest.mark.parametrize("share, stops", [(0.99, True), (-0.99, True), (1.01, False),
                                          (-1.01, False)])
def test_tolerance_just_inside_and_just_past(share, stops):
    """The third run lands `share` of the tolerance off the target: inside it ends there,
    past it the search goes on."""
    tolerance = 0.005 * TARGET
    calls = []

    def transition(load):
        calls.append(load)
        if len(calls) == 3:
            return TARGET + share * tolerance
        return 20e-12 + 10e-9 / 1e-12 * load

    found = top_load(transition, TARGET)
    assert (len(calls) == 3) is stops
    if stops:
        assert found["transition"] == TARGET + share * tolerance


def test_floor_of_0p2_ps():
    # 0.5% of 30 ps is 0.15 ps, so 0.2 ps decides
    assert top_load(straight(offset=1e-12, slope=1e-12 / 1e-15)[0], 30e-12)["tolerance"] == 0.2e-12


def test_run_limit_just_reached_and_just_past():
    # a curve whose secant steps need five runs in all
    def curve(load):
        return 20e-12 + 1.5e-9 * math.sqrt(load / 100e-15)

    runs = len(top_load(curve, TARGET, runs=8)["history"])
    assert top_load(curve, TARGET, runs=runs)["load"] > 0
    with pytest.raises(PointError, match=f"within {runs - 1} runs"):
        top_load(curve, TARGET, runs=runs - 1)


@pytest.mark.parametrize("value", [float("nan"), 0.0, -1e-12, float("inf")])
def test_garbled_transition_fails(value):
    with pytest.raises(PointError):
        top_load(lambda load: value, TARGET)


@pytest.mark.parametrize("target", [float("nan"), 0.0, -1e-9])
def test_garbled_target_fails(target):
    with pytest.raises(PointError):
        top_load(straight()[0], target)


def test_falling_or_flat_transition_fails():
    with pytest.raises(PointError, match="falls with load"):
        top_load(lambda load: 2e-9 - 1e-9 / 100e-15 * load, TARGET)
    with pytest.raises(PointError, match="does not change"):
        top_load(lambda load: 1e-9, TARGET)


def test_load_index_ends_at_the_top_load():
    index = load_index(137.7e-15)
    assert len(index) == 7
    assert index[0] == LOAD_FIRST and index[-1] == pytest.approx(137.7e-15)
    ratios = [b / a for a, b in zip(index, index[1:])]
    assert max(ratios) == pytest.approx(min(ratios))


@pytest.mark.parametrize("top", [LOAD_FIRST, 0.1e-15, float("nan")])
def test_load_index_needs_a_top_above_the_first_load(top):
    with pytest.raises(ValueError):
        load_index(top)


@pytest.mark.parametrize("part, pin, timing_type", [
    ("nldm", "Q", "rising_edge"), ("hold_fall", "D", "hold_rising"), ("pins", "*", "*")])
def test_failed_top_load_fails_every_part(tmp_path, monkeypatch, part, pin, timing_type):
    import json

    from flop_slack import characterise, config

    cell = "sky130_fd_sc_hd__dfxtp_1"
    cv = config.corner_voltage("tt_0v80")
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    for name, fo4 in (("tt_1v80", 104e-12), ("tt_0v80", 11.2e-9)):
        directory = tmp_path / "char" / name
        directory.mkdir(parents=True)
        (directory / "fo4.json").write_text(json.dumps(
            {"fo4": fo4, "rise_slew": 1.2 * fo4, "fall_slew": 0.6 * fo4}))
    (tmp_path / "char" / "tt_0v80" / f"{cell}.load.json").write_text(json.dumps(
        {"failed": [{"pin": "Q", "timing_type": "limits", "reason": "no bracket"}]}))

    record = characterise.flop_part(cell, cv, part)
    assert "arcs" not in record and "pins" not in record
    assert [(f["pin"], f["timing_type"]) for f in record["failed"]] == [(pin, timing_type)]
    assert "no top load" in record["failed"][0]["reason"]
