"""The stays rule of removal and latch hold: decided only once Q is at rest or has left its band."""

import math

import numpy as np
import pytest

from flop_slack.flop import REST_DRIFT, STAYS_STRETCH, FlopBench, LatchBench
from flop_slack.measure import MeasureError, Thresholds, still

FO4 = 110e-12
SLEW = 100e-12
LOAD = 3.4e-15
VDD = 1.8
# Q moves in the last 100 ps of a run, inside the last quarter of any settling time here.
TAIL = 100e-12


class EndingRuns:
    """Stand-in transient: Q sits at `start` share of the supply and, in the last 100 ps of
    the run, goes as each listed ending says: rest (stays), drift (to 8% of the swing, inside
    the 10% band) or leave (to 50%)."""

    ends = {"rest": 0.0, "drift": 0.08, "leave": 0.5}

    def __init__(self, endings, start=0.0):
        self.endings = list(endings)
        self.start = start
        self.stops = []
        self.params = []

    def __call__(self, params, step, stop):
        ending = self.endings[len(self.stops)]
        self.stops.append(stop)
        self.params.append(params)
        level = self.start * VDD
        move = self.ends[ending] * VDD * (1 if self.start == 0.0 else -1)
        time = np.array([0.0, stop - TAIL, stop])
        return {"time": time, "v(q)": np.array([level, level, level + move])}


def removal(runs):
    bench = FlopBench(runs, VDD, FO4, Thresholds(), FO4 / 16, LOAD)
    return bench, lambda: bench.constraint_run("removal", True, SLEW, SLEW, 50e-12)


def latch_hold(runs):
    bench = LatchBench(runs, VDD, FO4, Thresholds(), FO4 / 16, LOAD, clock_pin="gate")
    return bench, lambda: bench.constraint_run("hold", False, SLEW, SLEW, 50e-12)


BENCHES = {"removal": (removal, 0.0), "latch hold": (latch_hold, 1.0)}


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("second, holds", [("rest", True), ("leave", False)])
def test_drift_inside_the_band_is_run_again_with_a_longer_wait(name, second, holds):
    make, start = BENCHES[name]
    runs = EndingRuns(["drift", second], start)
    bench, run = make(runs)
    assert run()[1] is holds
    assert len(runs.stops) == 2
    assert runs.stops[1] - runs.stops[0] == pytest.approx(
        (STAYS_STRETCH - 1) * bench._q_settle(LOAD), rel=1e-9)


@pytest.mark.parametrize("name", BENCHES)
def test_drift_after_the_longer_wait_fails_the_run(name):
    # not shown to keep its value, so the run fails and is listed
    make, start = BENCHES[name]
    runs = EndingRuns(["drift", "drift"], start)
    bench, run = make(runs)
    assert run()[1] is False
    assert len(runs.stops) == 2
    assert "still moving" in bench.undecided[0]


@pytest.mark.parametrize("name", BENCHES)
@pytest.mark.parametrize("first, holds", [("rest", True), ("leave", False)])
def test_run_at_rest_or_out_of_its_band_is_decided_at_once(name, first, holds):
    make, start = BENCHES[name]
    runs = EndingRuns([first], start)
    _, run = make(runs)
    assert run()[1] is holds
    assert len(runs.stops) == 1


@pytest.mark.parametrize("name", BENCHES)
def test_longer_run_repeats_the_stimulus_up_to_the_old_end(name):
    make, start = BENCHES[name]
    runs = EndingRuns(["drift", "rest"], start)
    make(runs)[1]()
    short, long = runs.params
    assert set(short) == set(long)
    changed = {key for key in short if short[key] != long[key]}
    # only padding breakpoints after the old stop move
    assert all(key.split("_")[-1].startswith("t") for key in changed)
    assert all(min(short[key], long[key]) > runs.stops[0] for key in changed)


def test_pushout_kinds_are_never_run_again():
    runs = EndingRuns(["drift", "rest"])
    bench = FlopBench(runs, VDD, FO4, Thresholds(), FO4 / 16, LOAD)
    bench.constraint_run("recovery", True, SLEW, SLEW, 50e-12)
    assert len(runs.stops) == 1


# still(): Q over the last stretch of a run

def ramp_to(share):
    return np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 0.0, share * VDD])


@pytest.mark.parametrize("share, expected", [(0.0099, True), (0.0101, False)])
def test_still_just_inside_and_past_its_drift(share, expected):
    time, wave = ramp_to(share)
    assert still(time, wave, 0.5e-9, 2e-9, VDD) is expected
    assert REST_DRIFT == 0.01


@pytest.mark.parametrize("order", [1, -1])
def test_still_takes_the_largest_and_least_samples(order):
    # a dip and a bump 1.2% apart, either way round, each within 1% of the ends
    time = np.array([0.0, 1e-9, 1.2e-9, 1.4e-9, 2e-9])
    wave = np.array([0.0, 0.0, 0.006 * order, -0.006 * order, 0.0]) * VDD
    assert not still(time, wave, 0.5e-9, 2e-9, VDD)


@pytest.mark.parametrize("arguments", [
    (0.5e-9, 3e-9, VDD),          # past the end of the run
    (1.5e-9, 1.0e-9, VDD),        # start after stop
    (0.5e-9, 2e-9, 0.0),          # no swing
    (math.nan, 2e-9, VDD),
])
def test_still_refuses_a_garbled_window(arguments):
    time, wave = ramp_to(0.0)
    with pytest.raises(MeasureError):
        still(time, wave, *arguments)


def test_still_refuses_a_garbled_wave():
    time, wave = ramp_to(0.0)
    with pytest.raises(MeasureError):
        still(time, np.array([0.0, math.nan, 0.0]), 0.5e-9, 2e-9, VDD)
    with pytest.raises(MeasureError):
        still(time[:2], wave, 0.5e-9, 2e-9, VDD)


def test_schedule_without_a_settling_time_is_refused():
    runs = EndingRuns(["rest"])
    bench = FlopBench(runs, VDD, FO4, Thresholds(), FO4 / 16, LOAD)
    schedule = bench.constraint_schedule("hold", True, SLEW, SLEW, 50e-12)[0]
    schedule.settle = 0.0
    time = np.array([0.0, 0.5 * schedule.stop, schedule.stop])
    with pytest.raises(ValueError, match="settling time"):
        bench._stays(time, np.zeros(3), 0.5 * schedule.stop, schedule, 0.0)
