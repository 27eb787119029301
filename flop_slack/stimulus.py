"""Piecewise-linear pin waveforms for the deck templates."""

import math
from dataclasses import dataclass, field

BREAKPOINTS = 12


@dataclass
class Waveform:
    """A pin level (0 or 1, as a share of vdd) and its straight ramps in time order."""

    initial: float
    ramps: list = field(default_factory=list)

    def __post_init__(self):
        if not math.isfinite(self.initial):
            raise ValueError(f"initial level {self.initial!r} is not finite")

    def ramp(self, start: float, duration: float, level: float) -> "Waveform":
        if not all(math.isfinite(number) for number in (start, duration, level)):
            raise ValueError(f"ramp ({start!r}, {duration!r}, {level!r}) is not finite")
        if self.ramps and start <= self.ramps[-1][0] + self.ramps[-1][1]:
            raise ValueError(f"ramp at {start:g} s overlaps the one before")
        if start <= 0 or duration <= 0:
            raise ValueError("ramps must start after zero and take time")
        self.ramps.append((start, duration, level))
        return self

    def level_at(self, time: float) -> float:
        level = self.initial
        for start, duration, new in self.ramps:
            if time >= start + duration:
                level = new
            elif time > start:
                return level + (new - level) * (time - start) / duration
        return level

    def params(self, pin: str, stop: float) -> dict[str, float]:
        if not math.isfinite(stop):
            raise ValueError(f"stop {stop!r} is not finite")
        points = [(0.0, self.initial)]
        level = self.initial
        for start, duration, new in self.ramps:
            points.append((start, level))
            points.append((start + duration, new))
            level = new
        if len(points) > BREAKPOINTS:
            raise ValueError(f"{pin} needs {len(points)} breakpoints, the deck has {BREAKPOINTS}")

        # flat padding past the stop
        last = max(points[-1][0], stop)
        while len(points) < BREAKPOINTS:
            last += 1e-9
            points.append((last, level))

        # deck parameters
        values = {f"{pin}_v0": points[0][1]}
        for k, (time, value) in enumerate(points[1:], start=1):
            values[f"{pin}_t{k}"] = time
            values[f"{pin}_v{k}"] = value
        return values
