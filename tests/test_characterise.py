import pytest

from flop_slack.characterise import constraint_step_check, delay_step_check, refine_limit
from flop_slack.flop import PointError

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DelayBench:
    step = 4e-12

    def __init__(self, coarse, fine):
        self.values = {self.step: {**coarse, "step": self.step}, self.step / 4: fine}

    def delay_point(self, slew, load, step=None):
        return dict(self.values[step or self.step])


def test_delay_step_check_just_inside_and_just_past():
    coarse = {key: 400e-12 for key in KEYS}
    # 0.5% of 400 ps is 2 ps
    inside = delay_step_check(DelayBench(coarse, {key: 401.99e-12 for key in KEYS}), [(1e-10, 1e-15)])
    past = delay_step_check(DelayBench(coarse, {key: 402.01e-12 for key in KEYS}), [(1e-10, 1e-15)])
    assert all(entry["passed"] for entry in inside)
    assert not any(entry["passed"] for entry in past)


def test_delay_step_check_floor_of_0p2_ps():
    coarse = {key: 10e-12 for key in KEYS}
    inside = delay_step_check(DelayBench(coarse, {key: 10.19e-12 for key in KEYS}), [(1e-10, 1e-15)])
    past = delay_step_check(DelayBench(coarse, {key: 10.21e-12 for key in KEYS}), [(1e-10, 1e-15)])
    assert all(entry["passed"] for entry in inside)
    assert not any(entry["passed"] for entry in past)


class HoldBench:
    """Gives 100 ps at the step and a chosen value at a quarter step, as a bisection inside
    the bracket it is given would."""

    step = 4e-12

    def __init__(self, quarter):
        self.quarter = quarter

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, tolerance=None,
                         step=None, guess=None, width=None, doublings=12):
        value = self.quarter if step == self.step / 4 else 100e-12
        if width is not None and abs(value - guess) > width and doublings == 0:
            raise PointError("no bracket after 0 doublings")
        return {"value": value, "bound": 20e-12, "reference_cq": 400e-12, "runs": 10}


def test_constraint_step_check_limit_is_a_tenth_of_the_bound():
    # the bound is 20 ps, so the quarter step may move the hold by 2 ps
    assert constraint_step_check(HoldBench(101.9e-12), 1e-10)[0]["passed"]
    assert constraint_step_check(HoldBench(98.1e-12), 1e-10)[0]["passed"]
    entry = constraint_step_check(HoldBench(102.1e-12), 1e-10)[0]
    assert not entry["passed"] and "no bracket" in entry["reason"]


def test_refine_limit_floor_and_share():
    assert refine_limit(10e-12) == pytest.approx(1e-12)
    assert refine_limit(100e-12) == pytest.approx(2e-12)
    assert refine_limit(10e-12, scale=400e-12) == pytest.approx(8e-12)


def test_delay_step_check_takes_every_point():
    coarse = {key: 400e-12 for key in KEYS}
    entries = delay_step_check(DelayBench(coarse, {key: 401e-12 for key in KEYS}),
                               [(1e-10, 1e-15), (1e-11, 5e-16)])
    assert len(entries) == 8
    assert {(entry["slew"], entry["load"]) for entry in entries} == {(1e-10, 1e-15), (1e-11, 5e-16)}
