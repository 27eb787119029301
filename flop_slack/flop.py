"""Clock-to-Q, constraint and pin-capacitance measurements on an edge-triggered flop."""

import math
from dataclasses import dataclass
from typing import Callable

import numpy as np

from .bisect import Boundary, bisect
from .measure import Thresholds, edge, settled
from .stimulus import Waveform

# held margin and allowed pushout, after "A timing characteristic model of flip-flops
# operating over a wide voltage range", section 3.1
LONG_MARGIN_FO4 = 20.0
PUSHOUT = 1.05
SHORTEST_LOW_FO4 = 10.0
STEPS_PER_TRANSITION = 10


class PointError(RuntimeError):
    """A measurement point that cannot be taken. The arc that needs it fails."""


class UnsettledError(PointError):
    """Q had not settled when the run ended."""


@dataclass
class Schedule:
    clock: Waveform
    data: Waveform
    stop: float
    active_edges: list  # 50% times of the rising clock edges, in order
    falling_edges: list


def constraint_reference(schedule: Schedule) -> float:
    """Clock reference of every constraint run, for offsets and clock-to-Q alike."""
    return schedule.active_edges[1]


def _integral(values, time) -> float:
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


@dataclass
class FlopBench:
    """Measurements on a D flop with pins CLK and D and output Q.

    `simulate(params, step, stop)` returns the saved vectors of one transient.
    """

    simulate: Callable[[dict, float, float], dict]
    vdd: float
    fo4: float
    thresholds: Thresholds
    step: float
    constraint_load: float

    # stimulus schedules
    def _clock_train(self, clock_slew: float, half_periods: list[float], start: float):
        ramp = self.thresholds.ramp_time(clock_slew)
        clock = Waveform(0.0)
        time = start
        rising, falling = [], []
        level = 0.0
        for half in half_periods:
            level = 1.0 - level
            clock.ramp(time, ramp, level)
            crossing = time + self.thresholds.input_crossing(level == 1.0) * ramp
            (rising if level == 1.0 else falling).append(crossing)
            time += ramp + half
        return clock, rising, falling

    def _data_ramp(self, data: Waveform, crossing: float, slew: float, level: float):
        """A data ramp that crosses the input threshold at `crossing`."""
        ramp = self.thresholds.ramp_time(slew)
        data.ramp(crossing - self.thresholds.input_crossing(level == 1.0) * ramp, ramp, level)

    def _run(self, schedule: Schedule, load: float, step: float | None = None) -> dict:
        params = {"vdd": self.vdd, "cload": load}
        params.update(schedule.clock.params("clk", schedule.stop))
        params.update(schedule.data.params("d", schedule.stop))
        return self.simulate(params, step or self.step, schedule.stop)

    def _q_settle(self, load: float) -> float:
        """Wait for Q to cross and settle after the clock. settled() catches a wait that is too short."""
        return 6 * self.fo4 + 0.25 * self.fo4 * load / 1e-15

    # clock-to-Q tables
    def delay_point(self, clock_slew: float, load: float, step: float | None = None) -> dict:
        """Clock-to-Q and output transitions at one grid point, with D held long.

        Without a given step, a point whose faster output transition spans fewer than
        STEPS_PER_TRANSITION bench steps is run again at a step that resolves it, because
        lightly loaded edges are faster than the FO4 stage that sets the bench step. A point
        that has not settled is run once more with twice the wait.
        """
        if step is not None:
            return self._delay_run(clock_slew, load, step)
        result = self._delay_run(clock_slew, load, self.step)
        fastest = min(result["rise_transition"], result["fall_transition"])
        if fastest < STEPS_PER_TRANSITION * self.step:
            result = self._delay_run(clock_slew, load, fastest / STEPS_PER_TRANSITION)
        return result

    def _delay_run(self, clock_slew: float, load: float, step: float) -> dict:
        try:
            return self._delay_schedule_run(clock_slew, load, step, 1.0)
        except UnsettledError:
            return self._delay_schedule_run(clock_slew, load, step, 2.0)

    def _delay_schedule_run(self, clock_slew, load, step, stretch) -> dict:
        """Q rises at the second active edge and falls at the third."""
        long = LONG_MARGIN_FO4 * self.fo4
        fast = 2 * self.fo4
        data_ramp = self.thresholds.ramp_time(fast)
        # Add the clock ramp to the wait, because Q only starts once a slow clock ramp is near its end.
        settle = stretch * self._q_settle(load) + self.thresholds.ramp_time(clock_slew)
        halves = [settle, long + data_ramp, max(settle, long + data_ramp), long + data_ramp, settle]
        clock, rising, falling = self._clock_train(clock_slew, halves, 4 * self.fo4)
        stop = rising[2] + settle
        data = Waveform(0.0)
        self._data_ramp(data, rising[1] - long, fast, 1.0)
        self._data_ramp(data, rising[1] + long, fast, 0.0)
        schedule = Schedule(clock, data, stop, rising, falling)
        waves = self._run(schedule, load, step)

        # both Q edges
        result = {"step": step}
        for number, rising_q, key in ((1, True, "rise"), (2, False, "fall")):
            reference = schedule.active_edges[number]
            window_end = min(reference + settle, stop)
            found = edge(waves["time"], waves["v(q)"], self.vdd, rising_q, self.thresholds,
                         reference, window_end)
            if not settled(waves["time"], waves["v(q)"], window_end,
                           self.vdd if rising_q else 0.0, self.vdd):
                raise UnsettledError(f"Q {key} at slew {clock_slew:g} s, load {load:g} F "
                                     f"not settled {settle:g} s after the clock")
            if not found.found or not np.isfinite(found.slew):
                raise PointError(f"Q {key} at slew {clock_slew:g} s, load {load:g} F: "
                                 f"{found.count} crossings")
            result[f"cell_{key}"] = found.time - reference
            result[f"{key}_transition"] = found.slew
        return result

    # setup and hold
    def constraint_schedule(self, kind: str, data_rising: bool, clock_slew: float,
                            data_slew: float, margin: float):
        """Stimulus for one setup or hold run.

        Setup moves the D edge that writes the new value, `margin` before the active edge.
        Hold moves the D edge that undoes it, `margin` after the active edge. The first
        active edge stores the old value.
        """
        long = LONG_MARGIN_FO4 * self.fo4
        data_ramp = self.thresholds.ramp_time(data_slew)

        # The low time before a setup edge and the wait after a hold edge shrink with the
        # margin. The low time stays at SHORTEST_LOW_FO4 or more to keep the clock pulse wide.
        if kind == "setup":
            captured = 1.0 if data_rising else 0.0
            before = max(SHORTEST_LOW_FO4 * self.fo4, margin) + data_ramp
            after = 0.0
        elif kind == "hold":
            captured = 0.0 if data_rising else 1.0
            before = long + 2 * data_ramp
            after = max(margin, 0.0) + data_ramp
        else:
            raise ValueError(f"unknown constraint kind {kind!r}")
        settle = self._q_settle(self.constraint_load) + self.thresholds.ramp_time(clock_slew)
        halves = [settle, before + 2 * self.fo4, after + settle]
        clock, rising, falling = self._clock_train(clock_slew, halves, 4 * self.fo4)
        reference = constraint_reference(Schedule(clock, Waveform(0.0), 0.0, rising, falling))
        stop = reference + after + settle

        # D waveform
        data = Waveform(1.0 - captured)
        if kind == "setup":
            self._data_ramp(data, reference - margin, data_slew, captured)
        else:
            # captured value, then hold edge
            self._data_ramp(data, reference - long - data_ramp, data_slew, captured)
            self._data_ramp(data, reference + margin, data_slew, 1.0 - captured)
        return Schedule(clock, data, stop, rising, falling), captured, reference

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None):
        try:
            schedule, captured, reference = self.constraint_schedule(
                kind, data_rising, clock_slew, data_slew, margin)
        except ValueError as error:
            raise PointError(f"{kind} margin {margin:g} s gives no valid stimulus: {error}")
        waves = self._run(schedule, self.constraint_load, step)
        found = edge(waves["time"], waves["v(q)"], self.vdd, captured == 1.0, self.thresholds,
                     reference, schedule.stop)
        holds = settled(waves["time"], waves["v(q)"], schedule.stop, captured * self.vdd, self.vdd)
        return found, holds, reference

    def reference_delay(self, kind, data_rising, clock_slew, data_slew, step=None) -> float:
        long = LONG_MARGIN_FO4 * self.fo4
        found, holds, reference = self.constraint_run(kind, data_rising, clock_slew, data_slew,
                                                      long, step)
        if not found.found or not holds:
            raise PointError(f"{kind} reference run with {long:g} s margin does not capture "
                             f"({found.count} Q crossings, settled {holds})")
        delay = found.time - reference
        if not math.isfinite(delay) or delay <= 0:
            raise PointError(f"{kind} reference clock-to-Q is {delay!r} s")
        return delay

    def _probe(self, kind, data_rising, clock_slew, data_slew, reference_cq, rule, step):
        """Whether a run at a given margin passes `rule` against `reference_cq`."""
        if rule not in ("pushout", "passfail"):
            raise ValueError(f"unknown constraint rule {rule!r}")

        def passes(margin):
            found, holds, reference = self.constraint_run(kind, data_rising, clock_slew,
                                                          data_slew, margin, step)
            if rule == "passfail":
                return holds
            return found.found and holds and found.time - reference <= PUSHOUT * reference_cq

        return passes

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, rule="pushout",
                         tolerance=None, step=None, guess=None, width=None,
                         doublings=12) -> dict:
        """Bisect the margin at which `rule` turns from pass to fail.

        Without a guess the bracket runs from the long margin down to minus half of it.
        A guess (a neighbour's value, or the table's) starts a bracket half an FO4 or three
        bounds either side of it, or `width` when given, which the bisection widens by
        doubling when it misses.
        """
        for name, number in (("tolerance", tolerance), ("width", width)):
            if number is not None and not (math.isfinite(number) and number > 0):
                raise ValueError(f"{name} must be finite and positive, not {number!r}")
        if guess is not None and not math.isfinite(guess):
            raise ValueError(f"guess must be finite, not {guess!r}")
        reference_cq = self.reference_delay(kind, data_rising, clock_slew, data_slew, step)
        bound = max(2e-12, 0.05 * reference_cq)
        if tolerance is None:
            tolerance = bound / 10
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq, rule, step)

        # bisection bracket
        long = LONG_MARGIN_FO4 * self.fo4
        if guess is None:
            passing, failing = long, -0.5 * long
        else:
            width = width or max(0.5 * self.fo4, 3 * bound)
            passing, failing = guess + width, max(guess - width, -0.5 * long)
            if failing >= passing:
                passing, failing = long, -0.5 * long
        try:
            boundary: Boundary = bisect(passes, passing, failing, tolerance,
                                        max_doublings=doublings)
        except RuntimeError as error:
            raise PointError(f"{kind} {'rise' if data_rising else 'fall'} at clock slew "
                             f"{clock_slew:g} s, data slew {data_slew:g} s: {error}")
        return {"value": boundary.value, "reference_cq": reference_cq, "bound": bound,
                "runs": boundary.runs + 1, "history": boundary.history}

    def constraint_check(self, kind, data_rising, clock_slew, data_slew, table,
                         limit: Callable[[float], float], step=None) -> dict:
        """Whether the pushout boundary lies within `limit(reference_cq)` of `table`: a run
        passes at table + limit and fails at table - limit (three transients)."""
        if not math.isfinite(table):
            raise ValueError(f"table value must be finite, not {table!r}")
        reference_cq = self.reference_delay(kind, data_rising, clock_slew, data_slew, step)
        width = limit(reference_cq)
        if not (math.isfinite(width) and width > 0):
            raise ValueError(f"check limit must be finite and positive, not {width!r}")
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq,
                             "pushout", step)
        above = bool(passes(table + width))
        below = bool(passes(table - width))
        return {"passed": above and not below, "reference_cq": reference_cq, "limit": width,
                "passes_above": above, "passes_below": below, "runs": 3}

    # pin capacitance
    def pin_charge(self, pin: str, side_level: float, slew: float) -> dict:
        """Charge drawn from the pin's source over a rise and a fall, divided by the swing."""
        ramp = self.thresholds.ramp_time(slew)
        settle = 20 * self.fo4
        start = 4 * self.fo4
        moving = Waveform(0.0).ramp(start, ramp, 1.0).ramp(start + ramp + settle, ramp, 0.0)
        stop = start + 2 * (ramp + settle)
        held = Waveform(side_level)
        if pin == "CLK":
            clock, data = moving, held
        elif pin == "D":
            clock, data = held, moving
        else:
            raise ValueError(f"no pin {pin}")
        schedule = Schedule(clock, data, stop, [], [])
        waves = self._run(schedule, self.constraint_load)
        time = waves["time"]
        current = waves[f"i(v{pin.lower()})"]
        middle = start + ramp + 0.5 * settle
        rise = (time <= middle)
        # The branch current flows into the source's plus node, so the delivered charge is its negative.
        charge_rise = -_integral(current[rise], time[rise])
        charge_fall = _integral(current[~rise], time[~rise])
        return {"rise_capacitance": charge_rise / self.vdd, "fall_capacitance": charge_fall / self.vdd}


def pin_capacitances(states: list) -> dict:
    """The larger rise and the larger fall capacitance over a pin's side states."""
    if not states:
        raise ValueError("no side states to pick from")
    picked = {}
    for key in ("rise_capacitance", "fall_capacitance"):
        values = [state[key] for state in states]
        for value in values:
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{key} {value!r} is not a finite positive capacitance")
        picked[key] = max(values)
    return picked
