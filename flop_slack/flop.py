"""Clock-to-Q, constraint and pin-capacitance measurements on an edge-triggered flop."""

import math
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from .bisect import Boundary, bisect
from .measure import Thresholds, edge, settled, stays, still
from .stimulus import Waveform

# held margin and allowed pushout, after "A timing characteristic model of flip-flops
# operating over a wide voltage range", section 3.1
LONG_MARGIN_FO4 = 20.0
PUSHOUT = 1.05
# accuracy bound at a point
BOUND_PS = 2.0
BOUND_PCT = 5.0
# pause between the two ramps of a clipped pulse, as a share of the ramp time
PULSE_GAP = 1e-4
SHORTEST_LOW_FO4 = 10.0
STEPS_PER_TRANSITION = 10
# A stays run that ends with Q still moving inside its band is run again with six settling
# times, because near the boundary a metastable Q can drift for several (doc/design.rst,
# Pass rules). Q is at rest when it moves by at most 1% of the swing over the last quarter
# of the settling time.
STAYS_STRETCH = 6.0
REST_SHARE = 0.25
REST_DRIFT = 0.01


def bound(reference_cq: float) -> float:
    """Allowed error at a point: 2 ps or 5% of clock-to-Q there, whichever is larger (seconds)."""
    if not math.isfinite(reference_cq) or reference_cq <= 0:
        raise ValueError(f"reference clock-to-Q must be finite and positive, not {reference_cq!r}")
    return max(BOUND_PS * 1e-12, BOUND_PCT / 100 * reference_cq)


class PointError(RuntimeError):
    """A measurement point that cannot be taken. The arc that needs it fails."""


class UnsettledError(PointError):
    """Q had not settled when the run ended."""


# constraint kinds of an edge-triggered flop: (schedule, pass rule, reference kind)
# Recovery is a setup of the clear pin and removal a hold of it. Q must switch under the
# pushout rule; under the stays rule it must keep its value, and the bound scales with the
# clock-to-Q of the kind that switches it.
FLOP_KINDS = {
    "setup": ("setup", "pushout", "setup"),
    "hold": ("hold", "pushout", "hold"),
    "recovery": ("setup", "pushout", "recovery"),
    "removal": ("hold", "stays", "recovery"),
}


@dataclass
class Schedule:
    clock: Waveform
    data: Waveform
    stop: float
    active_edges: list  # 50% times of the rising clock edges, in order
    falling_edges: list
    settle: float = 0.0  # wait for Q after the last input edge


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
    # deck names of the clock and the moved data pin, and the levels of pins held still
    clock_pin: str = "clk"
    data_pin: str = "d"
    held: dict = field(default_factory=dict)
    kinds = FLOP_KINDS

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

    def _run(self, schedule: Schedule, load: float, step: float | None = None,
             others: dict | None = None) -> dict:
        """One transient. `others` gives waveforms of further pins; the rest of `held` stay still."""
        params = {"vdd": self.vdd, "cload": load}
        pins = {name: Waveform(level) for name, level in self.held.items()}
        pins.update(others or {})
        pins[self.clock_pin] = schedule.clock
        pins[self.data_pin] = schedule.data
        for name, wave in pins.items():
            params.update(wave.params(name, schedule.stop))
        return self.simulate(params, step or self.step, schedule.stop)

    def _q(self, waves):
        return waves["time"], waves["v(q)"]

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
        return self._resolved(self._delay_schedule_run, clock_slew, load, step)

    def _resolved(self, run, slew, load, step):
        if step is not None:
            return self._retried(run, slew, load, step)
        result = self._retried(run, slew, load, self.step)
        fastest = min(result[key] for key in ("rise_transition", "fall_transition") if key in result)
        if fastest < STEPS_PER_TRANSITION * self.step:
            result = self._retried(run, slew, load, fastest / STEPS_PER_TRANSITION)
        return result

    @staticmethod
    def _retried(run, slew, load, step):
        try:
            return run(slew, load, step, 1.0)
        except UnsettledError:
            return run(slew, load, step, 2.0)

    def _edges(self, waves, edges, settle, stop, label) -> dict:
        """Delay and transition of each (reference, rising, key) Q edge, each within `settle`."""
        time, q = self._q(waves)
        result = {}
        for reference, rising_q, key in edges:
            window_end = min(reference + settle, stop)
            found = edge(time, q, self.vdd, rising_q, self.thresholds, reference, window_end)
            if not settled(time, q, window_end, self.vdd if rising_q else 0.0, self.vdd):
                raise UnsettledError(f"Q {key} at {label} not settled {settle:g} s after its input")
            if not found.found or not np.isfinite(found.slew):
                raise PointError(f"Q {key} at {label}: {found.count} crossings")
            result[f"cell_{key}"] = found.time - reference
            result[f"{key}_transition"] = found.slew
        return result

    def _delay_schedule_run(self, clock_slew, load, step, stretch) -> dict:
        """Q rises at the second active edge and falls at the third.

        D moves while the clock is low, long before each edge, so a latch whose clock pin is
        its enable passes it at the opening edge just as a flop captures it."""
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
        self._data_ramp(data, rising[2] - long, fast, 0.0)
        schedule = Schedule(clock, data, stop, rising, falling)
        waves = self._run(schedule, load, step)
        result = self._edges(waves, [(rising[1], True, "rise"), (rising[2], False, "fall")],
                             settle, stop, f"slew {clock_slew:g} s, load {load:g} F")
        result["step"] = step
        return result

    # clear arc
    def clear_point(self, reset_slew: float, load: float, step: float | None = None,
                    clock_level: float = 0.0, reset_pin: str = "rb") -> dict:
        """Clear-to-Q fall at one grid point: the clock stores D = 1, then the clear pin falls
        with the clock held at `clock_level`."""
        if clock_level not in (0.0, 1.0):
            raise ValueError(f"clock level {clock_level!r} is not 0 or 1")

        def run(slew, load, step, stretch):
            settle = stretch * self._q_settle(load) + self.thresholds.ramp_time(slew)
            clock, start, crossing = self._stored_one(settle, clock_level)
            reset = Waveform(1.0)
            self._data_ramp(reset, crossing, slew, 0.0)
            stop = crossing + settle
            schedule = Schedule(clock, Waveform(1.0), stop, [start], [])
            waves = self._run(schedule, load, step, {reset_pin: reset})
            result = self._edges(waves, [(crossing, False, "fall")], settle, stop,
                                 f"clear slew {slew:g} s, load {load:g} F")
            result["step"] = step
            return result

        return self._resolved(run, reset_slew, load, step)

    def _stored_one(self, settle: float, clock_level: float):
        """The clock stores D = 1 with a 2 FO4 edge and, after `settle`, falls again or stays
        high. Returns the clock, its rising edge's start and the time the long margin later."""
        fast = self.thresholds.ramp_time(2 * self.fo4)
        start = 4 * self.fo4
        clock = Waveform(0.0).ramp(start, fast, 1.0)
        time = start + fast + settle
        if clock_level == 0.0:
            clock.ramp(time, fast, 0.0)
            time += fast
        return clock, start, time + LONG_MARGIN_FO4 * self.fo4

    # minimum pulse width
    def pulse_shape(self, slew: float, high: bool) -> dict:
        """Edges of a pulse at `slew`: the ramp time, the distances from the resting level to
        the first and second input thresholds as shares of the swing, the least width with
        both ramps at the rail (full), and the least width whose peak still lies 1% of the
        swing past both thresholds (narrowest)."""
        ramp = self.thresholds.ramp_time(slew)
        first = self.thresholds.input_crossing(high)
        second = 1.0 - self.thresholds.input_crossing(not high)
        full = ramp * (2.0 - first - second) * (1.0 + 1e-3)
        narrowest = ramp * (2.0 * (max(first, second) + 0.01) - first - second) + PULSE_GAP * ramp
        return {"ramp": ramp, "first": first, "second": second, "full": full,
                "narrowest": narrowest}

    def _pulse(self, wave: Waveform, crossing: float, width: float, slew: float, high: bool):
        """A pulse whose threshold crossings lie `width` apart, the first at `crossing`.

        Below the full width the two ramps keep their slope and turn back before the rail,
        so the pulse is a clipped triangle whose peak, as a share of the swing, is returned
        with the second crossing."""
        shape = self.pulse_shape(slew, high)
        ramp, first, second = shape["ramp"], shape["first"], shape["second"]
        if width < shape["narrowest"]:
            raise ValueError(f"width {width:g} s is below the narrowest pulse "
                             f"{shape['narrowest']:g} s that crosses both thresholds")
        rest, target = (0.0, 1.0) if high else (1.0, 0.0)
        if width >= shape["full"]:
            wave.ramp(crossing - first * ramp, ramp, target)
            wave.ramp(crossing + width - (1.0 - second) * ramp, ramp, rest)
            return crossing + width, 1.0
        gap = PULSE_GAP * ramp
        peak = ((width - gap) / ramp + first + second) / 2.0
        top = rest + (target - rest) * peak
        begin = crossing - first * ramp
        wave.ramp(begin, peak * ramp, top)
        wave.ramp(begin + peak * ramp + gap, peak * ramp, rest)
        return crossing + width, peak

    def pulse_run(self, pulse: str, level: float, slew: float, width: float, step=None):
        """One pulse of `width` on the clock (high or low) or on the clear pin (low).

        clock_high: the clock stores 1 - level, D moves to `level`, and the pulse must pass it.
        clock_low: the clock stores 1 - level and stays high while D moves to `level`; the
        low pulse must let it in, and Q switches at the rising edge that ends the pulse.
        reset_low: the clock stores D = 1 and the clock sits at `level`; the pulse must clear Q.
        Returns (Q edge, Q settled at its new value, the time its delay counts from).
        """
        long = LONG_MARGIN_FO4 * self.fo4
        fast = self.thresholds.ramp_time(2 * self.fo4)
        settle = self._q_settle(self.constraint_load) + self.thresholds.ramp_time(slew)
        start = 4 * self.fo4
        clock = Waveform(0.0).ramp(start, fast, 1.0)
        others = {}
        if pulse in ("clock_high", "clock_low"):
            old, new = 1.0 - level, level
            data = Waveform(old)
            if pulse == "clock_high":
                clock.ramp(start + fast + settle, fast, 0.0)
                middle = start + 2 * fast + settle + long
                self._data_ramp(data, middle, 2 * self.fo4, new)
                crossing = middle + long
                reference = crossing
                end, _ = self._pulse(clock, crossing, width, slew, True)
            else:
                middle = start + fast + settle + long
                self._data_ramp(data, middle, 2 * self.fo4, new)
                crossing = middle + long
                end, _ = self._pulse(clock, crossing, width, slew, False)
                reference = end
        elif pulse == "reset_low":
            if level not in (0.0, 1.0):
                raise ValueError(f"clock level {level!r} is not 0 or 1")
            new = 0.0
            data = Waveform(1.0)
            clock, _, crossing = self._stored_one(settle, level)
            reset = Waveform(1.0)
            end, _ = self._pulse(reset, crossing, width, slew, False)
            reference = crossing
            others["rb"] = reset
        else:
            raise ValueError(f"unknown pulse {pulse!r}")
        stop = max(end, reference) + settle
        schedule = Schedule(clock, data, stop, [reference], [])
        waves = self._run(schedule, self.constraint_load, step, others)
        time, q = self._q(waves)
        found = edge(time, q, self.vdd, new == 1.0, self.thresholds, reference, stop)
        holds = settled(time, q, stop, new * self.vdd, self.vdd)
        return found, holds, reference

    def pulse_point(self, pulse: str, level: float, slew: float, guess: float | None = None,
                    tolerance: float | None = None, step=None, width: float | None = None,
                    doublings: int = 12) -> dict:
        """Least pulse width at which Q still switches with its delay at most PUSHOUT times
        the delay of a long pulse and keeps the new value.

        Widths below the full pulse are clipped triangles with the table's slope. A cell that
        still works at the narrowest pulse the bench drives gives no bracket, and the point
        fails.
        """
        shape = self.pulse_shape(slew, pulse == "clock_high")
        long = LONG_MARGIN_FO4 * self.fo4 + shape["full"]
        found, holds, reference = self.pulse_run(pulse, level, slew, long, step)
        delay = found.time - reference
        if not found.found or not holds or not (math.isfinite(delay) and delay > 0):
            raise PointError(f"{pulse} pulse of {long:g} s at slew {slew:g} s does not switch Q "
                             f"({found.count} crossings, settled {holds})")
        limit = bound(delay)
        tolerance = tolerance or limit / 10
        if not (math.isfinite(tolerance) and tolerance > 0):
            raise ValueError(f"tolerance must be finite and positive, not {tolerance!r}")
        narrowest = shape["narrowest"]

        def passes(width):
            found, holds, reference = self.pulse_run(pulse, level, slew, max(width, narrowest),
                                                     step)
            return found.found and holds and found.time - reference <= PUSHOUT * delay

        if width is not None and not (math.isfinite(width) and width > 0):
            raise ValueError(f"width must be finite and positive, not {width!r}")
        if guess is not None and math.isfinite(guess):
            width = width or max(0.5 * self.fo4, 3 * limit)
            passing, failing = guess + width, max(guess - width, narrowest)
            if passing <= failing:
                passing, failing = long, narrowest
        else:
            passing, failing = long, narrowest
        try:
            boundary = bisect(passes, passing, failing, tolerance, max_doublings=doublings)
        except RuntimeError as error:
            raise PointError(f"{pulse} pulse at slew {slew:g} s: {error}")
        value = boundary.value
        if value < shape["full"]:
            peak = ((value - PULSE_GAP * shape["ramp"]) / shape["ramp"] + shape["first"]
                    + shape["second"]) / 2.0
        else:
            peak = 1.0
        return {"value": value, "reference_cq": delay, "bound": limit,
                "runs": 1 + boundary.runs, "clipped": value < shape["full"], "peak": peak}

    # setup and hold
    def constraint_schedule(self, kind: str, data_rising: bool, clock_slew: float,
                            data_slew: float, margin: float, stretch: float = 1.0):
        """Stimulus for one setup or hold run. `stretch` lengthens the wait for Q at the end.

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
        wait = settle + (stretch - 1.0) * self._q_settle(self.constraint_load)
        halves = [settle, before + 2 * self.fo4, after + wait]
        clock, rising, falling = self._clock_train(clock_slew, halves, 4 * self.fo4)
        reference = constraint_reference(Schedule(clock, Waveform(0.0), 0.0, rising, falling))
        stop = reference + after + wait

        # D waveform
        data = Waveform(1.0 - captured)
        if kind == "setup":
            self._data_ramp(data, reference - margin, data_slew, captured)
        else:
            # captured value, then hold edge
            self._data_ramp(data, reference - long - data_ramp, data_slew, captured)
            self._data_ramp(data, reference + margin, data_slew, 1.0 - captured)
        return Schedule(clock, data, stop, rising, falling, wait), captured, reference

    def _kind(self, kind: str) -> tuple:
        if kind not in self.kinds:
            raise ValueError(f"unknown constraint kind {kind!r}")
        return self.kinds[kind]

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None):
        """One run at `margin`: (Q edge after the reference, whether Q ends or stays as the
        kind's rule needs, the reference time that delays count from)."""
        schedule_kind, rule, _ = self._kind(kind)

        def attempt(stretch):
            try:
                schedule, captured, reference = self.constraint_schedule(
                    schedule_kind, data_rising, clock_slew, data_slew, margin, stretch)
            except ValueError as error:
                raise PointError(f"{kind} margin {margin:g} s gives no valid stimulus: {error}")
            time, q = self._q(self._run(schedule, self.constraint_load, step))
            found = edge(time, q, self.vdd, captured == 1.0, self.thresholds, reference,
                         schedule.stop)
            return found, time, q, schedule, captured * self.vdd, reference, reference

        return self._judged(rule, attempt, f"{kind} margin {margin:g} s")

    def _judged(self, rule, attempt, label):
        """(Q edge, verdict, reference) of `attempt(stretch)`, which runs once and returns
        (Q edge, time, Q, schedule, Q's target level, start of the stays window, reference).

        A pushout or pass-fail run is judged by where Q ends. A stays run still moving inside
        its band is run again with STAYS_STRETCH, and fails the point if it still moves."""
        for stretch in (1.0, STAYS_STRETCH):
            found, time, q, schedule, target, start, reference = attempt(stretch)
            if rule != "stays":
                return found, settled(time, q, schedule.stop, target, self.vdd), reference
            holds = self._stays(time, q, start, schedule, target)
            if holds is not None:
                return found, holds, reference
        raise UnsettledError(f"{label}: Q still moving inside its band {STAYS_STRETCH:g} "
                             f"settling times after the last input edge")

    def _stays(self, time, q, start, schedule: Schedule, target: float) -> bool | None:
        """The stays rule: False once Q has left the band around `target`, True when it has
        also come to rest by the end of the run, None while it still moves inside the band.

        Leaving the band is final, because a longer run repeats the same waveform up to the
        old end."""
        if not stays(time, q, start, schedule.stop, target, self.vdd):
            return False
        tail = REST_SHARE * schedule.settle
        if not tail > 0:
            raise ValueError(f"schedule has no settling time to judge rest by: {schedule.settle!r}")
        return True if still(time, q, schedule.stop - tail, schedule.stop, self.vdd,
                             REST_DRIFT) else None

    def reference_delay(self, kind, data_rising, clock_slew, data_slew, step=None) -> float:
        """Clock-to-Q of the kind's switching run at the long margin: the pushout reference,
        and the scale of the bound for a kind whose rule keeps Q still."""
        long = LONG_MARGIN_FO4 * self.fo4
        reference_kind = self._kind(kind)[2]
        found, holds, reference = self.constraint_run(reference_kind, data_rising, clock_slew,
                                                      data_slew, long, step)
        if not found.found or not holds:
            raise PointError(f"{kind} reference run with {long:g} s margin does not switch Q "
                             f"({found.count} Q crossings, settled {holds})")
        delay = found.time - reference
        if not math.isfinite(delay) or delay <= 0:
            raise PointError(f"{kind} reference clock-to-Q is {delay!r} s")
        return delay

    def _probe(self, kind, data_rising, clock_slew, data_slew, reference_cq, rule, step):
        """Whether a run at a given margin passes `rule` (the kind's own when None) against
        `reference_cq`."""
        rule = rule or self._kind(kind)[1]
        if rule not in ("pushout", "passfail", "stays"):
            raise ValueError(f"unknown constraint rule {rule!r}")

        def passes(margin):
            found, holds, reference = self.constraint_run(kind, data_rising, clock_slew,
                                                          data_slew, margin, step)
            if rule in ("passfail", "stays"):
                return holds
            return found.found and holds and found.time - reference <= PUSHOUT * reference_cq

        return passes

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, rule=None,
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
        limit = bound(reference_cq)
        if tolerance is None:
            tolerance = limit / 10
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq, rule, step)

        # bisection bracket
        long = LONG_MARGIN_FO4 * self.fo4
        if guess is None:
            passing, failing = long, -0.5 * long
        else:
            width = width or max(0.5 * self.fo4, 3 * limit)
            passing, failing = guess + width, max(guess - width, -0.5 * long)
            if failing >= passing:
                passing, failing = long, -0.5 * long
        try:
            boundary: Boundary = bisect(passes, passing, failing, tolerance,
                                        max_doublings=doublings)
        except RuntimeError as error:
            raise PointError(f"{kind} {'rise' if data_rising else 'fall'} at clock slew "
                             f"{clock_slew:g} s, data slew {data_slew:g} s: {error}")
        return {"value": boundary.value, "reference_cq": reference_cq, "bound": limit,
                "runs": boundary.runs + 1, "history": boundary.history}

    def constraint_check(self, kind, data_rising, clock_slew, data_slew, table,
                         limit: Callable[[float], float], step=None) -> dict:
        """Whether the kind's boundary lies within `limit(reference_cq)` of `table`: a run
        passes at table + limit and fails at table - limit (three transients)."""
        if not math.isfinite(table):
            raise ValueError(f"table value must be finite, not {table!r}")
        reference_cq = self.reference_delay(kind, data_rising, clock_slew, data_slew, step)
        width = limit(reference_cq)
        if not (math.isfinite(width) and width > 0):
            raise ValueError(f"check limit must be finite and positive, not {width!r}")
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq, None, step)
        above = bool(passes(table + width))
        below = bool(passes(table - width))
        return {"passed": above and not below, "reference_cq": reference_cq, "limit": width,
                "passes_above": above, "passes_below": below, "runs": 3}

    # pin capacitance
    def pin_charge(self, pin: str, side: dict, slew: float) -> dict:
        """Charge drawn from the deck source of `pin` over a rise and a fall, divided by the
        swing, with every other pin at its level in `side`."""
        ramp = self.thresholds.ramp_time(slew)
        settle = 20 * self.fo4
        start = 4 * self.fo4
        moving = Waveform(0.0).ramp(start, ramp, 1.0).ramp(start + ramp + settle, ramp, 0.0)
        stop = start + 2 * (ramp + settle)
        names = {self.clock_pin, self.data_pin, *self.held}
        if pin not in names:
            raise ValueError(f"no pin {pin}")
        if set(side) != names - {pin}:
            raise ValueError(f"side levels {sorted(side)} do not name every other pin of {sorted(names)}")
        waves = {name: Waveform(level) for name, level in side.items()}
        waves[pin] = moving
        schedule = Schedule(waves.pop(self.clock_pin), waves.pop(self.data_pin), stop, [], [])
        waves = self._run(schedule, self.constraint_load, None, waves)
        time = waves["time"]
        current = waves[f"i(v{pin})"]
        middle = start + ramp + 0.5 * settle
        rise = (time <= middle)
        # The branch current flows into the source's plus node, so the delivered charge is its negative.
        charge_rise = -_integral(current[rise], time[rise])
        charge_fall = _integral(current[~rise], time[~rise])
        return {"rise_capacitance": charge_rise / self.vdd, "fall_capacitance": charge_fall / self.vdd}


# constraint kinds of a latch closed by the falling enable: (schedule, rule, reference kind)
LATCH_KINDS = {
    "setup": ("setup", "pushout", "setup"),
    "hold": ("hold", "stays", "setup"),
}


@dataclass
class LatchBench(FlopBench):
    """Measurements on a D latch open while its enable (the deck's clock pin) is high.

    Setup and hold are taken against the closing edge. Setup passes when Q reaches the new
    value with D-to-Q at most PUSHOUT times the D-to-Q of a long margin and keeps it after
    the latch closes; hold passes when Q stays within 10% of the swing of the stored value.
    """

    kinds = LATCH_KINDS

    def constraint_schedule(self, kind: str, data_rising: bool, clock_slew: float,
                            data_slew: float, margin: float, stretch: float = 1.0):
        """The enable opens, Q settles at the old value, D moves to the new value `margin`
        before (setup) or after (hold) the closing edge. Returns the schedule, the value Q
        must end at, the closing edge and the D edge. `stretch` lengthens the wait after the
        later of the two edges only."""
        if kind not in ("setup", "hold"):
            raise ValueError(f"unknown constraint kind {kind!r}")
        data_ramp = self.thresholds.ramp_time(data_slew)
        settle = self._q_settle(self.constraint_load) + self.thresholds.ramp_time(clock_slew)
        old = 0.0 if data_rising else 1.0
        new = 1.0 - old
        # open long enough that Q holds the old value before D moves, at either sign of margin
        open_time = settle + 2 * data_ramp + abs(margin) + 2 * self.fo4
        clock, rising, falling = self._clock_train(clock_slew, [open_time, 0.0], 4 * self.fo4)
        reference = falling[0]
        moved = reference - margin if kind == "setup" else reference + margin
        data = Waveform(old)
        self._data_ramp(data, moved, data_slew, new)
        wait = settle + (stretch - 1.0) * self._q_settle(self.constraint_load)
        stop = max(reference, moved) + data_ramp + wait
        schedule = Schedule(clock, data, stop, rising, falling, wait)
        return schedule, (new if kind == "setup" else old), reference, moved

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None):
        """Setup: the Q edge after the D edge and whether Q ends at the new value, with D-to-Q
        counted from the D edge. Hold: whether Q stays at the stored value from the D ramp on."""
        schedule_kind, rule, _ = self._kind(kind)

        def attempt(stretch):
            try:
                schedule, target, closing, moved = self.constraint_schedule(
                    schedule_kind, data_rising, clock_slew, data_slew, margin, stretch)
            except ValueError as error:
                raise PointError(f"{kind} margin {margin:g} s gives no valid stimulus: {error}")
            time, q = self._q(self._run(schedule, self.constraint_load, step))
            ramp_start = moved - self.thresholds.input_crossing(data_rising) \
                * self.thresholds.ramp_time(data_slew)
            found = edge(time, q, self.vdd, data_rising, self.thresholds, ramp_start,
                         schedule.stop)
            return (found, time, q, schedule, target * self.vdd, min(ramp_start, closing),
                    moved)

        return self._judged(rule, attempt, f"{kind} margin {margin:g} s")

    def data_delay_point(self, data_slew: float, load: float, step: float | None = None) -> dict:
        """D-to-Q through the open latch: the enable held high, D rises and then falls."""
        def run(slew, load, step, stretch):
            long = LONG_MARGIN_FO4 * self.fo4
            settle = stretch * self._q_settle(load) + self.thresholds.ramp_time(slew)
            data = Waveform(0.0)
            first = 4 * self.fo4 + self.thresholds.ramp_time(slew)
            second = first + max(settle, long)
            self._data_ramp(data, first, slew, 1.0)
            self._data_ramp(data, second, slew, 0.0)
            stop = second + settle
            schedule = Schedule(Waveform(1.0), data, stop, [], [])
            waves = self._run(schedule, load, step)
            result = self._edges(waves, [(first, True, "rise"), (second, False, "fall")],
                                 settle, stop, f"D slew {slew:g} s, load {load:g} F")
            result["step"] = step
            return result

        return self._resolved(run, data_slew, load, step)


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
