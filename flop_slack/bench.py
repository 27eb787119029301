"""The testbench shared by every arc kind: pins, clock trains, runs and Q edges."""

import math
from contextlib import contextmanager
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from .measure import Thresholds, edge, settled
from .stimulus import Waveform

# held margin and allowed pushout, after "A timing characteristic model of flip-flops
# operating over a wide voltage range", section 3.1
LONG_MARGIN_FO4 = 20.0
PUSHOUT = 1.05
# accuracy bound at a point
BOUND_PS = 2.0
BOUND_PCT = 5.0
# storing edges and the data edge of reference runs
FAST_FO4 = 2.0
STEPS_PER_TRANSITION = 10


def bound(reference_cq: float) -> float:
    """Allowed error at a point: 2 ps or 5% of clock-to-Q there, whichever is larger (seconds)."""
    if not math.isfinite(reference_cq) or reference_cq <= 0:
        raise ValueError(f"reference clock-to-Q must be finite and positive, not {reference_cq!r}")
    return max(BOUND_PS * 1e-12, BOUND_PCT / 100 * reference_cq)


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
    settle: float = 0.0  # wait for Q after the last input edge
    others: dict = field(default_factory=dict)  # waveforms of further pins


def constraint_reference(schedule: Schedule) -> float:
    """Clock reference of every constraint run, for offsets and clock-to-Q alike."""
    return schedule.active_edges[1]


def _integral(values, time) -> float:
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


@dataclass
class Bench:
    """A cell with pins CLK and D and output Q on its deck.

    `simulate(params, step, stop)` returns the saved vectors of one transient. `on_role`,
    when given, is told which kind of run follows, for the cost record. `windows` scales the
    waits that were cut to what their measurement needs (store, wait, move, hold), so a test can
    show that doubling one moves nothing.
    """

    simulate: Callable[[dict, float, float], dict]
    vdd: float
    fo4: float
    thresholds: Thresholds
    step: float
    constraint_load: float
    # deck names of the clock, the moved data pin and the output, and the levels of pins
    # held still; a combinational cell has no clock
    clock_pin: str | None = "clk"
    data_pin: str = "d"
    held: dict = field(default_factory=dict)
    output: str = "q"
    # the cell's next state from pin levels and the stored value, and the levels that differ
    # at the edge storing Q's old value (cells.Cell, cells.State)
    next_state: Callable | None = None
    prelude: dict = field(default_factory=dict)
    on_role: Callable[[str], None] | None = None
    windows: dict = field(default_factory=dict)

    # what the bench has learnt in this part: reference runs, their sharing, the slopes of
    # finished searches, stays runs left undecided, finer steps per load, the current role
    _references: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _reference_runs: int = field(default=0, init=False, repr=False, compare=False)
    reference_log: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _slopes: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    undecided: list = field(default_factory=list, init=False, repr=False, compare=False)
    _step_hints: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    _current_role: str = field(default="other", init=False, repr=False, compare=False)

    def window(self, name: str) -> float:
        if name not in ("store", "wait", "move", "hold"):
            raise ValueError(f"no window {name!r}")
        scale = self.windows.get(name, 1.0)
        if not (math.isfinite(scale) and scale > 0):
            raise ValueError(f"window {name} scale {scale!r} is not finite and positive")
        return scale

    @contextmanager
    def role(self, name: str):
        if self.on_role is None:
            yield
            return
        before = self._current_role
        self._current_role = name
        self.on_role(name)
        try:
            yield
        finally:
            self._current_role = before
            self.on_role(before)

    # stimulus schedules
    def _clock_train(self, clock_slew: float, half_periods: list[float], start: float,
                     first_slew: float | None = None):
        """A clock from low through `half_periods`. The first edge takes `first_slew` when
        given, because an edge that only stores a value need not have the table's slew."""
        clock = Waveform(0.0)
        time = start
        rising, falling = [], []
        level = 0.0
        for number, half in enumerate(half_periods):
            ramp = self.thresholds.ramp_time(first_slew if number == 0 and first_slew
                                             else clock_slew)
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
        pins.update(schedule.others)
        pins.update(others or {})
        if self.clock_pin is not None:
            pins[self.clock_pin] = schedule.clock
        pins[self.data_pin] = schedule.data
        for name, wave in pins.items():
            params.update(wave.params(name, schedule.stop))
        return self.simulate(params, step or self.step, schedule.stop)

    def _q(self, waves):
        return waves["time"], waves[f"v({self.output})"]

    def _q_settle(self, load: float) -> float:
        """Wait for Q to cross and settle after the clock. settled() catches a wait that is too short."""
        return 6 * self.fo4 + 0.25 * self.fo4 * load / 1e-15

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

    def _stored_one(self, settle: float, clock_level: float):
        """The clock stores D = 1 with a fast edge and, after `settle`, falls again or stays
        high. Returns the clock, its rising edge's start and the time the long margin later."""
        fast = self.thresholds.ramp_time(FAST_FO4 * self.fo4)
        start = 4 * self.fo4
        clock = Waveform(0.0).ramp(start, fast, 1.0)
        time = start + fast + settle
        if clock_level == 0.0:
            clock.ramp(time, fast, 0.0)
            time += fast
        return clock, start, time + LONG_MARGIN_FO4 * self.fo4

    # pin capacitance
    def pin_charge(self, pin: str, side: dict, slew: float) -> dict:
        """Charge drawn from the deck source of `pin` over a rise and a fall, divided by the
        swing, with every other pin at its level in `side`."""
        ramp = self.thresholds.ramp_time(slew)
        settle = 20 * self.fo4
        start = 4 * self.fo4
        moving = Waveform(0.0).ramp(start, ramp, 1.0).ramp(start + ramp + settle, ramp, 0.0)
        stop = start + 2 * (ramp + settle)
        names = {self.data_pin, *self.held} | ({self.clock_pin} if self.clock_pin else set())
        if pin not in names:
            raise ValueError(f"no pin {pin}")
        if set(side) != names - {pin}:
            raise ValueError(f"side levels {sorted(side)} do not name every other pin of {sorted(names)}")
        waves = {name: Waveform(level) for name, level in side.items()}
        waves[pin] = moving
        clock = waves.pop(self.clock_pin) if self.clock_pin else Waveform(0.0)
        schedule = Schedule(clock, waves.pop(self.data_pin), stop, [], [])
        waves = self._run(schedule, self.constraint_load, None, waves)
        time = waves["time"]
        current = waves[f"i(v{pin})"]
        middle = start + ramp + 0.5 * settle
        rise = (time <= middle)
        # The branch current flows into the source's plus node, so the delivered charge is its negative.
        charge_rise = -_integral(current[rise], time[rise])
        charge_fall = _integral(current[~rise], time[~rise])
        return {"rise_capacitance": charge_rise / self.vdd, "fall_capacitance": charge_fall / self.vdd}
