"""Threshold crossings on sampled waveforms."""

import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    delay_rise: float = 0.5
    delay_fall: float = 0.5
    input_rise: float = 0.5
    input_fall: float = 0.5
    slew_lower_rise: float = 0.2
    slew_upper_rise: float = 0.8
    slew_lower_fall: float = 0.2
    slew_upper_fall: float = 0.8
    slew_derate: float = 1.0

    @classmethod
    def from_header(cls, header: dict) -> "Thresholds":
        levels = header.get("thresholds", {})

        def fraction(key):
            if key not in levels:
                raise MeasureError(f"header has no {key}")
            return float(levels[key]) / 100.0

        if "slew_derate_from_library" not in header:
            raise MeasureError("header has no slew_derate_from_library")
        return cls(
            delay_rise=fraction("output_threshold_pct_rise"),
            delay_fall=fraction("output_threshold_pct_fall"),
            input_rise=fraction("input_threshold_pct_rise"),
            input_fall=fraction("input_threshold_pct_fall"),
            slew_lower_rise=fraction("slew_lower_threshold_pct_rise"),
            slew_upper_rise=fraction("slew_upper_threshold_pct_rise"),
            slew_lower_fall=fraction("slew_lower_threshold_pct_fall"),
            slew_upper_fall=fraction("slew_upper_threshold_pct_fall"),
            slew_derate=float(header["slew_derate_from_library"]),
        )

    def input_crossing(self, rising: bool) -> float:
        """Share of a straight input ramp's duration at which it crosses the input threshold."""
        return self.input_rise if rising else 1.0 - self.input_fall

    def ramp_time(self, slew: float, rising: bool = True) -> float:
        """Full 0-100% time of a straight ramp whose table slew is `slew`."""
        if not math.isfinite(slew) or slew <= 0:
            raise MeasureError(f"slew must be finite and positive, not {slew!r}")
        if rising:
            span = self.slew_upper_rise - self.slew_lower_rise
        else:
            span = self.slew_upper_fall - self.slew_lower_fall
        ramp = slew / self.slew_derate / span
        if not math.isfinite(ramp) or ramp <= 0:
            raise MeasureError(f"slew {slew!r} gives ramp time {ramp!r}")
        return ramp


@dataclass(frozen=True)
class Edge:
    """Outcome of looking for one edge: count of crossings, the first one's time and slew."""

    count: int
    time: float = float("nan")
    slew: float = float("nan")

    @property
    def found(self) -> bool:
        return self.count == 1


def crossings(time: np.ndarray, wave: np.ndarray, level: float, rising: bool,
              start: float = -np.inf, stop: float = np.inf) -> list[float]:
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("waveform and time axis differ in length or are empty")
    if not np.all(np.isfinite(wave)):
        raise MeasureError("waveform holds NaN or infinite samples")
    above = wave >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for i in index:
        t0, t1 = time[i], time[i + 1]
        v0, v1 = wave[i], wave[i + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= t <= stop:
            found.append(float(t))
    return found


def edge(time, wave, vdd: float, rising: bool, thresholds: Thresholds,
         start: float = -np.inf, stop: float = np.inf) -> Edge:
    """Find one output edge in [start, stop] by its delay threshold.

    More than one delay crossing in the window is reported as such, never averaged.
    """
    delay_level = (thresholds.delay_rise if rising else thresholds.delay_fall) * vdd
    times = crossings(time, wave, delay_level, rising, start, stop)
    if len(times) != 1:
        return Edge(len(times))

    # slew from the outer thresholds
    if rising:
        lower, upper = thresholds.slew_lower_rise * vdd, thresholds.slew_upper_rise * vdd
    else:
        lower, upper = thresholds.slew_upper_fall * vdd, thresholds.slew_lower_fall * vdd
    first = crossings(time, wave, lower, rising, start, times[0])
    second = crossings(time, wave, upper, rising, times[0], stop)
    if not first or not second:
        return Edge(1, times[0])
    slew = (second[0] - first[-1]) * thresholds.slew_derate
    return Edge(1, times[0], slew)


def settled(time, wave, at: float, target: float, vdd: float, fraction: float = 0.1) -> bool:
    """True when the wave sits within `fraction` of the swing of `target` at time `at`."""
    for name, number in (("time", at), ("target", target), ("vdd", vdd), ("fraction", fraction)):
        if not math.isfinite(number):
            raise MeasureError(f"settled() {name} is {number!r}")
    if vdd <= 0 or not 0 < fraction < 1:
        raise MeasureError(f"settled() needs vdd > 0 and 0 < fraction < 1, not {vdd!r}, {fraction!r}")
    value = float(np.interp(at, time, wave))
    if not math.isfinite(value):
        raise MeasureError(f"waveform is {value!r} at {at!r}")
    return abs(value - target) <= fraction * vdd


def _window(name, time, wave, start, stop) -> np.ndarray:
    """Samples of the wave from `start` to `stop`, both ends interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("waveform and time axis differ in length or are empty")
    # The run's last sample may fall a rounding short of its stop time.
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"{name}() window {start!r} to {stop!r} s lies outside the run")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    values = np.concatenate([np.interp([start, stop], time, wave), wave[inside]])
    if not np.all(np.isfinite(values)):
        raise MeasureError("waveform holds NaN or infinite samples")
    return values


def stays(time, wave, start: float, stop: float, target: float, vdd: float,
          fraction: float = 0.1) -> bool:
    """True when the wave sits within `fraction` of the swing of `target` at every sample
    from `start` to `stop`, both ends interpolated."""
    for name, number in (("start", start), ("stop", stop), ("target", target), ("vdd", vdd),
                         ("fraction", fraction)):
        if not math.isfinite(number):
            raise MeasureError(f"stays() {name} is {number!r}")
    if vdd <= 0 or not 0 < fraction < 1 or not start < stop:
        raise MeasureError(f"stays() needs vdd > 0, 0 < fraction < 1 and start < stop")
    values = _window("stays", time, wave, start, stop)
    return bool(np.all(np.abs(values - target) <= fraction * vdd))


def still(time, wave, start: float, stop: float, vdd: float, drift: float = 0.01) -> bool:
    """True when the wave moves by at most `drift` of the swing from `start` to `stop`: its
    largest and least samples there, both ends interpolated, lie no further apart."""
    for name, number in (("start", start), ("stop", stop), ("vdd", vdd), ("drift", drift)):
        if not math.isfinite(number):
            raise MeasureError(f"still() {name} is {number!r}")
    if vdd <= 0 or not 0 < drift < 1 or not start < stop:
        raise MeasureError("still() needs vdd > 0, 0 < drift < 1 and start < stop")
    values = _window("still", time, wave, start, stop)
    return bool(values.max() - values.min() <= drift * vdd)
