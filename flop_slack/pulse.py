"""Least pulse widths on the clock and the clear pin."""

import math

from .bench import FAST_FO4, LONG_MARGIN_FO4, PUSHOUT, PointError, Schedule, bound
from .bisect import search
from .constraint import DISTANCE_BAND
from .measure import edge, settled
from .stimulus import Waveform

# pause between the two ramps of a clipped pulse, as a share of the ramp time
PULSE_GAP = 1e-4
# reach of a seeded search, in tolerances
SEED_REACH = 4.0


class PulseArcs:
    """min_pulse_width points of a bench (mixed into FlopBench)."""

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
        D moves 2 FO4 after the clock settles, and the pulse comes the long margin after D.
        Returns (Q edge, Q settled at its new value, the time its delay
        counts from).
        """
        long = LONG_MARGIN_FO4 * self.fo4
        move = self.window("move") * FAST_FO4 * self.fo4
        fast = self.thresholds.ramp_time(FAST_FO4 * self.fo4)
        settle = self._q_settle(self.constraint_load) + self.thresholds.ramp_time(slew)
        start = 4 * self.fo4
        clock = Waveform(0.0).ramp(start, fast, 1.0)
        others = {}
        if pulse in ("clock_high", "clock_low"):
            old, new = 1.0 - level, level
            data = Waveform(old)
            if pulse == "clock_high":
                clock.ramp(start + fast + settle, fast, 0.0)
                middle = start + 2 * fast + settle + move
                self._data_ramp(data, middle, FAST_FO4 * self.fo4, new)
                crossing = middle + long
                reference = crossing
                end, _ = self._pulse(clock, crossing, width, slew, True)
            else:
                middle = start + fast + settle + move
                self._data_ramp(data, middle, FAST_FO4 * self.fo4, new)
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
                    doublings: int = 12, slope: float | None = None) -> dict:
        """Least pulse width at which Q still switches with its delay at most PUSHOUT times
        the delay of a long pulse and keeps the new value.

        Widths below the full pulse are clipped triangles with the table's slope. A cell that
        still works at the narrowest pulse the bench drives gives no bracket, and the point
        fails. A guess (the neighbouring slew's width) starts a search that looks `width`, or
        four tolerances, either side of it.
        """
        shape = self.pulse_shape(slew, pulse == "clock_high")
        long = LONG_MARGIN_FO4 * self.fo4 + shape["full"]
        with self.role("reference"):
            found, holds, reference = self.pulse_run(pulse, level, slew, long, step)
        delay = found.time - reference
        if not found.found or not holds or not (math.isfinite(delay) and delay > 0):
            raise PointError(f"{pulse} pulse of {long:g} s at slew {slew:g} s does not switch Q "
                             f"({found.count} crossings, settled {holds})")
        limit = bound(delay)
        tolerance = tolerance or limit / 10
        if not (math.isfinite(tolerance) and tolerance > 0):
            raise ValueError(f"tolerance must be finite and positive, not {tolerance!r}")
        if width is not None and not (math.isfinite(width) and width > 0):
            raise ValueError(f"width must be finite and positive, not {width!r}")
        narrowest = shape["narrowest"]

        def passes(width):
            found, holds, reference = self.pulse_run(pulse, level, slew, max(width, narrowest),
                                                     step)
            if not (found.found and holds):
                return False, None
            distance = (found.time - reference - PUSHOUT * delay) / delay
            informative = DISTANCE_BAND[0] < distance < DISTANCE_BAND[1]
            return distance <= 0, distance if informative else None

        if guess is not None and math.isfinite(guess):
            start, reach = min(max(guess, narrowest), long), width or SEED_REACH * tolerance
        else:
            start, reach = long, long - narrowest
        try:
            boundary = search(passes, start, tolerance, reach, floor=narrowest, slope=slope,
                              max_doublings=doublings)
        except RuntimeError as error:
            raise PointError(f"{pulse} pulse at slew {slew:g} s: {error}")
        value = boundary.value
        if value < shape["full"]:
            peak = ((value - PULSE_GAP * shape["ramp"]) / shape["ramp"] + shape["first"]
                    + shape["second"]) / 2.0
        else:
            peak = 1.0
        return {"value": value, "reference_cq": delay, "bound": limit,
                "runs": 1 + boundary.runs, "clipped": value < shape["full"], "peak": peak,
                "slope": boundary.slope}
