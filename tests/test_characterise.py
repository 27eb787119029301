import contextlib
import math

import numpy as np
import pytest

from flop_slack import config
from flop_slack.characterise import (LOAD_FIRST, constraint_step_check, delay_step_check,
                                     measure_fo4, pulse_table, refine_limit, refine_nldm, slowest,
                                     top_load, worst_of)
from flop_slack.flop import PointError
from flop_slack.measure import Thresholds

KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class DelayBench:
    step = 4e-12

    def __init__(self, coarse, fine):
        self.values = {self.step: {**coarse, "step": self.step}, self.step / 4: fine}

    def delay_point(self, slew, load, step=None):
        return dict(self.values[step or self.step])


def test_delay_step_check_just_inside_and_just_past():
    coarse = {key: 400e-12 for key in KEYS}
    # limit 2 ps (0.5%)
    inside = delay_step_check(DelayBench(coarse, {key: 401.99e-12 for key in KEYS}).delay_point,
                              [(1e-10, 1e-15)], KEYS)
    past = delay_step_check(DelayBench(coarse, {key: 402.01e-12 for key in KEYS}).delay_point,
                            [(1e-10, 1e-15)], KEYS)
    assert all(entry["passed"] for entry in inside)
    assert not any(entry["passed"] for entry in past)


def test_delay_step_check_floor_of_0p2_ps():
    coarse = {key: 10e-12 for key in KEYS}
    inside = delay_step_check(DelayBench(coarse, {key: 10.19e-12 for key in KEYS}).delay_point,
                              [(1e-10, 1e-15)], KEYS)
    past = delay_step_check(DelayBench(coarse, {key: 10.21e-12 for key in KEYS}).delay_point,
                            [(1e-10, 1e-15)], KEYS)
    assert all(entry["passed"] for entry in inside)
    assert not any(entry["passed"] for entry in past)


class HoldBench:
    """Gives 100 ps at the step and a chosen value at a quarter step, as a bisection inside
    the bracket it is given would."""

    step = 4e-12

    def __init__(self, quarter):
        self.quarter = quarter

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, tolerance=None,
                         step=None, guess=None, width=None, doublings=12, slope=None):
        value = self.quarter if step == self.step / 4 else 100e-12
        if width is not None and abs(value - guess) > width and doublings == 0:
            raise PointError("no bracket after 0 doublings")
        return {"value": value, "bound": 20e-12, "reference_cq": 400e-12, "runs": 10}


def test_constraint_step_check_limit_is_a_tenth_of_the_bound():
    # limit 2 ps, bound/10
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
    entries = delay_step_check(DelayBench(coarse, {key: 401e-12 for key in KEYS}).delay_point,
                               [(1e-10, 1e-15), (1e-11, 5e-16)], KEYS)
    assert len(entries) == 8
    assert {(entry["slew"], entry["load"]) for entry in entries} == {(1e-10, 1e-15), (1e-11, 5e-16)}


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_refine_limit_rejects_a_garbled_value(value):
    with pytest.raises(ValueError):
        refine_limit(value)


@pytest.mark.parametrize("scale", [math.nan, math.inf, 0.0, -400e-12])
def test_refine_limit_rejects_a_garbled_scale(scale):
    with pytest.raises(ValueError):
        refine_limit(10e-12, scale=scale)


class BracketBench:
    """Hold of 100 ps at the first bisection and chosen values at the step and a quarter
    of it. A seeded bracket without doublings fails when the value lies outside it."""

    step = 4e-12

    def __init__(self, at_step, at_quarter):
        self.values = {self.step: at_step, self.step / 4: at_quarter}

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, tolerance=None,
                         step=None, guess=None, width=None, doublings=12, slope=None):
        value = self.values.get(step, 100e-12)
        if width is not None and doublings == 0 and not guess - width <= value <= guess + width:
            raise PointError("no bracket after 0 doublings")
        return {"value": value, "bound": 20e-12, "reference_cq": 400e-12, "runs": 10}


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_step_check_both_bisections_succeed(order):
    # limit and bracket 2 ps
    inside = constraint_step_check(BracketBench(*[99.05e-12, 101.04e-12][::order]), 1e-10)[0]
    past = constraint_step_check(BracketBench(*[99.0e-12, 101.01e-12][::order]), 1e-10)[0]
    assert inside["passed"] and inside["reason"] is None
    assert not past["passed"] and past["reason"] is None
    assert past["step"] is not None and past["quarter_step"] is not None


def test_delay_step_check_takes_only_its_keys():
    coarse = {"cell_fall": 400e-12, "fall_transition": 90e-12}
    bench = DelayBench(coarse, {"cell_fall": 401e-12, "fall_transition": 91e-12})
    entries = delay_step_check(bench.delay_point, [(1e-10, 1e-15)], ("cell_fall", "fall_transition"))
    assert [entry["quantity"] for entry in entries] == ["cell_fall", "fall_transition"]
    assert [entry["passed"] for entry in entries] == [True, False]


# Side state and level picks

MIDDLE, CORNER = (1e-10, 2e-15), (1e-9, 8e-15)


def by_state(values):
    """A stand-in measure giving values[state][point] as cell_fall."""
    def measure(state, point, step=None):
        return {"cell_fall": values[state][point], "fall_transition": 50e-12, "step": 1e-12}
    return measure


@pytest.mark.parametrize("slow", [0.0, 1.0])
def test_slowest_takes_the_larger_at_each_point(slow):
    values = {slow: {MIDDLE: 301e-12, CORNER: 599e-12},
              1.0 - slow: {MIDDLE: 300e-12, CORNER: 600e-12}}
    at = slowest(by_state(values), (0.0, 1.0), ("cell_fall",))
    assert at(*MIDDLE) == {"cell_fall": 301e-12, "state": {"cell_fall": slow}, "step": 1e-12}
    assert at(*CORNER)["state"] == {"cell_fall": 1.0 - slow}


# Two side states that cross away from the diagonal of a delay table: the first is slower
# at the middle and at both ends of the diagonal, the second at the fastest slew into the
# largest load, as the clear arc's fall transition does.
CROSS_SLEWS = [10e-12, 100e-12, 1e-9]
CROSS_LOADS = [1e-15, 4e-15, 16e-15]


def crossing(state, point, step=None):
    slew, load = point
    base = 100e-12 + 0.1 * slew + 5e3 * load
    extra = 20e-12 if (state == "b") == (slew < 50e-12 and load > 8e-15) else 0.0
    return {"cell_fall": base + extra, "fall_transition": base, "step": 1e-12}


@pytest.mark.parametrize("order", [1, -1])
def test_delay_table_takes_the_other_state_where_states_cross(order):
    refined = refine_nldm(slowest(crossing, ("a", "b")[::order], ("cell_fall",)),
                          CROSS_SLEWS, CROSS_LOADS, rounds=0, keys=("cell_fall",))
    table = refined["tables"]["cell_fall"]
    # the off-diagonal corner is the second state's, 20 ps above the first's
    assert table[0][-1] == pytest.approx(crossing("b", (10e-12, 16e-15))["cell_fall"])
    assert table[0][-1] - crossing("a", (10e-12, 16e-15))["cell_fall"] == pytest.approx(20e-12)
    # and the diagonal is the first state's
    for i in range(3):
        assert table[i][i] == pytest.approx(crossing("a", (CROSS_SLEWS[i], CROSS_LOADS[i]))
                                            ["cell_fall"])


# The clear arc at tt_1v80, RESET_B slew 10 ps, 95.81 fF: CLK low is 0.33 ps slower, and CLK
# high has the slower fall transition by 16.7 ps.
CLEAR_LOW = {"cell_fall": 422.81e-12, "fall_transition": 238.70e-12, "step": 2e-12, "state": 0.0}
CLEAR_HIGH = {"cell_fall": 422.48e-12, "fall_transition": 255.43e-12, "step": 1e-12, "state": 1.0}


@pytest.mark.parametrize("order", [1, -1])
def test_each_table_takes_its_own_worst_state(order):
    worst = worst_of([CLEAR_LOW, CLEAR_HIGH][::order], ("cell_fall", "fall_transition"))
    assert worst["cell_fall"] == 422.81e-12 and worst["fall_transition"] == 255.43e-12
    assert worst["state"] == {"cell_fall": 0.0, "fall_transition": 1.0}
    # the quarter-step rerun starts from the finer of the two steps
    assert worst["step"] == 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_clear_point_takes_the_transition_of_the_other_state(order):
    records = {0.0: CLEAR_LOW, 1.0: CLEAR_HIGH}

    def measure(state, point, step=None):
        return {key: value for key, value in records[state].items() if key != "state"}

    at = slowest(measure, (0.0, 1.0)[::order], ("cell_fall", "fall_transition"))
    assert at(*MIDDLE)["fall_transition"] == 255.43e-12


@pytest.mark.parametrize("records", [
    [],
    [CLEAR_LOW, {**CLEAR_HIGH, "fall_transition": math.nan}],
    [CLEAR_LOW, {key: value for key, value in CLEAR_HIGH.items() if key != "fall_transition"}],
])
def test_worst_of_refuses_missing_or_garbled_states(records):
    with pytest.raises((ValueError, KeyError, PointError)):
        worst_of(records, ("cell_fall", "fall_transition"))


class PulseBench:
    """Least pulse widths by (level, slew), each with its own clock-to-Q."""

    def __init__(self, widths):
        self.widths = widths
        self.calls = []

    def role(self, name):
        return contextlib.nullcontext()

    def pulse_point(self, pulse, level, slew, guess=None, slope=None):
        self.calls.append((pulse, level, slew))
        value = self.widths[(level, slew)]
        return {"value": value, "reference_cq": 2 * value, "clipped": False, "peak": 1.0, "runs": 9}


@pytest.mark.parametrize("levels", [(0.0, 1.0), (1.0, 0.0)])
def test_pulse_table_takes_the_larger_level(levels):
    slews = [1e-11, 1e-10]
    bench = PulseBench({(0.0, 1e-11): 201e-12, (1.0, 1e-11): 200e-12,
                        (0.0, 1e-10): 250e-12, (1.0, 1e-10): 252e-12})
    table = pulse_table(bench, "clock_high", levels, slews)
    assert table["index_1"] == pytest.approx([0.01, 0.1])
    assert table["values"] == pytest.approx([0.201, 0.252])
    assert table["reference_cq"] == pytest.approx([0.402, 0.504])
    assert table["runs"] == 36
    assert [entry["level"] for entry in table["points"][1]["levels"]] == list(levels)
    assert {call[0] for call in bench.calls} == {"clock_high"}


class ChainSession:
    """Stand-in FO4 session: n2 follows the input ramps, n3 follows n2 inverted after the
    fall and rise delays that `delays(guess)` gives. The guess is a quarter of the ramp."""

    def __init__(self, delays):
        self.delays = delays
        self.runs = 0

    def run(self, params, step, stop, vectors):
        self.runs += 1
        t1, t2, t3, t4 = (params[f"in_t{k}"] for k in range(1, 5))
        fall, rise = self.delays((t2 - t1) / 4)
        vdd = params["vdd"]
        n2_times = [0.0, t1, t2, t3, t4, stop]
        n3_times = [0.0, t1 + fall, t2 + fall, t3 + rise, t4 + rise, stop]
        time = np.array(sorted(set(n2_times + n3_times)))
        return {"time": time,
                "v(n2)": np.interp(time, n2_times, [0, 0, vdd, vdd, 0, 0]),
                "v(n3)": np.interp(time, n3_times, [vdd, vdd, 0, 0, vdd, vdd])}


@pytest.mark.parametrize("fo4, runs", [
    # error against 50 ps guess
    (66.6e-12, 1),    # 24.92%, accepted
    (66.7e-12, 2),    # 25.04%, run again
    (40.01e-12, 1),   # 24.97%
    (39.99e-12, 2),   # 25.03%
])
def test_fo4_accepts_within_a_quarter_of_the_guess(fo4, runs):
    session = ChainSession(lambda guess: (fo4 + 4e-12, fo4 - 4e-12))
    record = measure_fo4(config.corner_voltage("tt_1v80"), session, Thresholds())
    assert session.runs == runs
    assert record["fo4"] == pytest.approx(fo4, rel=1e-9)
    assert record["fall"] == pytest.approx(fo4 + 4e-12, rel=1e-9)
    assert record["rise"] == pytest.approx(fo4 - 4e-12, rel=1e-9)


@pytest.mark.parametrize("delays", [
    lambda guess: (2 * guess, 2 * guess),   # always twice the guess
    lambda guess: (-guess, -guess),         # never a positive delay
])
def test_fo4_gives_up_after_twelve_runs(delays):
    session = ChainSession(delays)
    with pytest.raises(PointError, match="did not settle"):
        measure_fo4(config.corner_voltage("tt_1v80"), session, Thresholds())
    assert session.runs == 12


def test_top_load_step_to_zero_fails():
    # Powers of two keep the secant step exact: from 0.5 and 1 fF the straight line meets
    # the target at exactly 0 F, where the stand-in also returns the target.
    target, rise = 2.0 ** -32, 2.0 ** -34
    loads = []

    def transition(load):
        loads.append(load)
        return target + rise * (load / LOAD_FIRST)

    with pytest.raises(PointError, match="falls with load or stays above"):
        top_load(transition, target, guess=2 * LOAD_FIRST)
    assert loads == [LOAD_FIRST, 2 * LOAD_FIRST]
