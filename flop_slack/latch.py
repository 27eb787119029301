"""Setup, hold and D-to-Q of a D latch open while its enable (the deck's clock pin) is high."""

from .bench import LONG_MARGIN_FO4, PointError, Schedule
from .measure import edge
from .stimulus import Waveform

# constraint kinds of a latch closed by the falling enable: (schedule, rule, reference kind)
LATCH_KINDS = {
    "setup": ("setup", "pushout", "setup"),
    "hold": ("hold", "stays", "setup"),
}


class LatchArcs:
    """Setup and hold are taken against the closing edge. Setup passes when Q reaches the new
    value with D-to-Q at most PUSHOUT times the D-to-Q of a long margin and keeps it after
    the latch closes; hold passes when Q stays within 10% of the swing of the stored value.
    A reference run depends on the D slew, not on the enable's, so one may serve a D slew."""

    kinds = LATCH_KINDS
    shared_axis = "clock"

    def constraint_schedule(self, kind: str, data_rising: bool, clock_slew: float,
                            data_slew: float, margin: float, stretch: float = 1.0,
                            cutoff: float | None = None):
        """The enable opens, Q settles at the old value, D moves to the new value `margin`
        before (setup) or after (hold) the closing edge. Returns the schedule,
        the value Q must end at, the closing edge and the D edge. `stretch` lengthens the
        wait after the later of the two edges only. The closing edge must be followed by the
        full wait, so `cutoff` is not used."""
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

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None,
                       cutoff=None):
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
