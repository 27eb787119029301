"""Input-to-output delay and transition tables of combinational cells."""

from dataclasses import dataclass

from .bench import Bench, Schedule, UnsettledError
from .delay import DelayArcs
from .function import SENSES
from .measure import settled
from .stimulus import Waveform


def check_sense(sense: str) -> None:
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} is not one of {SENSES}")


class LogicArcs:
    """Delay and transition points of the arc from the moved pin to the output (mixed into
    LogicBench). `sense` says whether the output follows the pin or inverts it."""

    def logic_point(self, input_slew: float, load: float, step: float | None = None) -> dict:
        """cell_rise, cell_fall and both transitions at one grid point, and the step used.

        The input rises, the output settles, then the input falls, with the held pins at their
        levels. Fast output edges are run again at a finer step as in delay_point."""
        check_sense(self.sense)
        return self._resolved(self._logic_run, input_slew, load, step)

    def _logic_run(self, slew, load, step, stretch) -> dict:
        positive = self.sense == "positive_unate"
        wait = stretch * self._q_settle(load)
        ramps = {True: self.thresholds.ramp_time(slew, True),
                 False: self.thresholds.ramp_time(slew, False)}
        window = wait + max(ramps.values())

        # input rise after the starting wait, fall one window later
        rise_start = wait
        fall_start = rise_start + window
        data = Waveform(0.0).ramp(rise_start, ramps[True], 1.0).ramp(fall_start, ramps[False], 0.0)
        stop = fall_start + window
        waves = self._run(Schedule(Waveform(0.0), data, stop, [], []), load, step)
        label = f"{self.data_pin} slew {slew:g} s, load {load:g} F"

        # starting level
        time, output = self._q(waves)
        initial = 0.0 if positive else self.vdd
        if not settled(time, output, rise_start, initial, self.vdd):
            raise UnsettledError(f"{self.output} at {label} is not at {initial:g} V when "
                                 f"{self.data_pin} starts to rise")

        # Each output edge is searched from the start of its input ramp, because a slow input
        # can drive a light output through its threshold before the input crosses its own.
        # The delay is then taken from the input crossing and can be negative.
        inputs = [(rise_start, True, "rise" if positive else "fall"),
                  (fall_start, False, "fall" if positive else "rise")]
        result = self._edges(waves, [(start, key == "rise", key) for start, _, key in inputs],
                             window, stop, label)
        for start, rising, key in inputs:
            crossing = start + self.thresholds.input_crossing(rising) * ramps[rising]
            result[f"cell_{key}"] -= crossing - start
        result["step"] = step
        return result


@dataclass
class LogicBench(LogicArcs, DelayArcs, Bench):
    """Measurements on a combinational cell: one input pin moves, the others are held."""

    clock_pin: str | None = None
    sense: str = "positive_unate"

    def __post_init__(self):
        check_sense(self.sense)
