"""Clock-to-Q and clear-to-Q tables."""

from .bench import FAST_FO4, LONG_MARGIN_FO4, STEPS_PER_TRANSITION, Schedule, UnsettledError
from .stimulus import Waveform


class DelayArcs:
    """Delay and transition points of a bench (mixed into FlopBench)."""

    def delay_point(self, clock_slew: float, load: float, step: float | None = None) -> dict:
        """Clock-to-Q and output transitions at one grid point, with D held long.

        Without a given step, a point whose faster output transition spans fewer than
        STEPS_PER_TRANSITION bench steps is run again at a step that resolves it, because
        lightly loaded edges are faster than the FO4 stage that sets the bench step. A point
        that has not settled is run once more with twice the wait.
        """
        return self._resolved(self._delay_schedule_run, clock_slew, load, step)

    def _resolved(self, run, slew, load, step):
        """The run at `step`, or at the bench step made finer where the output edges need it.

        A load that needed a finer step at another slew starts at that step, so most light
        points run once instead of twice. A run that the bench step would have resolved
        sets the load back to the bench step."""
        if step is not None:
            return self._retried(run, slew, load, step)
        hints = self._step_hints
        first = hints.get(load, self.step)
        result = self._retried(run, slew, load, first)
        fastest = min(result[key] for key in ("rise_transition", "fall_transition") if key in result)
        if fastest < STEPS_PER_TRANSITION * first:
            result = self._retried(run, slew, load, fastest / STEPS_PER_TRANSITION)
            fastest = min(result[key] for key in ("rise_transition", "fall_transition")
                          if key in result)
        hints[load] = (self.step if fastest >= STEPS_PER_TRANSITION * self.step
                       else result["step"])
        return result

    @staticmethod
    def _retried(run, slew, load, step):
        try:
            return run(slew, load, step, 1.0)
        except UnsettledError:
            return run(slew, load, step, 2.0)

    def _delay_schedule_run(self, clock_slew, load, step, stretch) -> dict:
        """Q rises at the second active edge and falls at the third.

        D moves while the clock is low, long before each edge, so a latch whose clock pin is
        its enable passes it at the opening edge just as a flop captures it. The first edge
        only stores D = 0, so it is fast and followed by the wait for Q alone. The clock stays
        high for Q's settling time after the first measured edge, and D falls once it is low
        again, so a latch passes nothing early."""
        long = LONG_MARGIN_FO4 * self.fo4
        fast = FAST_FO4 * self.fo4
        data_ramp = self.thresholds.ramp_time(fast)
        # Add the clock ramp to the wait, because Q only starts once a slow clock ramp is near its end.
        settle = stretch * self._q_settle(load) + self.thresholds.ramp_time(clock_slew)
        store = self.window("store") * stretch * self._q_settle(load)
        halves = [store, long + data_ramp, self.window("hold") * settle, long + data_ramp, settle]
        clock, rising, falling = self._clock_train(clock_slew, halves, 4 * self.fo4, first_slew=fast)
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
