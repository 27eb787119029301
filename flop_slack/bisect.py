"""Bisection of a pass/fail boundary on one offset."""

import math
from dataclasses import dataclass, field
from typing import Callable


# how much further than the reach a probe placed by the distances may go
ESTIMATE_REACH = 8.0


class BisectError(RuntimeError):
    def __init__(self, message: str, history: list):
        super().__init__(f"{message}; history: {history}")
        self.history = history


@dataclass
class Boundary:
    passing: float
    failing: float
    history: list = field(default_factory=list)
    points: dict = field(default_factory=dict)  # offset: (passed, distance)

    @property
    def value(self) -> float:
        return self.passing

    @property
    def slope(self) -> float | None:
        """Change of distance with offset across the final bracket, where both ends have one."""
        ends = [self.points.get(self.passing, (None, None))[1],
                self.points.get(self.failing, (None, None))[1]]
        if None in ends or self.passing == self.failing:
            return None
        slope = (ends[0] - ends[1]) / (self.passing - self.failing)
        return slope if math.isfinite(slope) and slope < 0 else None

    @property
    def probes(self) -> list:
        """Every run as (offset, passed, distance), to hand to a later search of the same probe."""
        return [(offset, passed, distance) for offset, (passed, distance) in self.points.items()]

    @property
    def runs(self) -> int:
        return len(self.history)


def bisect(probe: Callable[[float], bool], passing: float, failing: float, tolerance: float,
           max_iterations: int = 30, max_doublings: int = 12) -> Boundary:
    """Find the offset where `probe` turns from pass to fail.

    Both ends are simulated before halving. An end that gives the wrong answer is pushed
    away from the other by doubling the bracket width, up to `max_doublings` times.
    """
    if not math.isfinite(tolerance) or tolerance <= 0:
        raise ValueError(f"tolerance must be finite and positive, not {tolerance!r}")
    if not (math.isfinite(passing) and math.isfinite(failing)):
        raise ValueError(f"bracket ends must be finite, not {passing!r} and {failing!r}")
    if passing == failing:
        raise ValueError("bracket ends must differ")
    history: list[tuple[float, bool]] = []

    def run(offset: float) -> bool:
        result = bool(probe(offset))
        history.append((offset, result))
        return result

    # confirm the bracket
    passes_at_pass = run(passing)
    passes_at_fail = run(failing)
    doublings = 0
    while not (passes_at_pass and not passes_at_fail):
        if not passes_at_pass and passes_at_fail:
            raise BisectError("bracket ends give reversed results", history)
        if doublings == max_doublings:
            raise BisectError(f"no bracket after {max_doublings} doublings", history)
        width = passing - failing
        if passes_at_pass:
            failing = passing - 2 * width
            passes_at_fail = run(failing)
        else:
            passing = failing + 2 * width
            passes_at_pass = run(passing)
        doublings += 1

    # halve to tolerance
    iterations = 0
    while abs(passing - failing) > tolerance:
        if iterations == max_iterations:
            raise BisectError(f"not converged to {tolerance:g} after {max_iterations} halvings", history)
        middle = 0.5 * (passing + failing)
        if run(middle):
            passing = middle
        else:
            failing = middle
        iterations += 1
    return Boundary(passing, failing, history)


def _root(a, b) -> float | None:
    """Where the straight line through two (offset, distance) points crosses zero."""
    (x0, d0), (x1, d1) = a, b
    if d0 == d1 or x0 == x1:
        return None
    root = x0 - d0 * (x1 - x0) / (d1 - d0)
    return root if math.isfinite(root) else None


def search(probe: Callable[[float], tuple], guess: float, tolerance: float, width: float,
           floor: float = -math.inf, slope: float | None = None, known=(),
           max_runs: int = 42, max_doublings: int = 12) -> Boundary:
    """Find the offset where `probe` turns from fail (below) to pass (above).

    `probe(offset)` returns (passed, distance), where distance is a continuous figure that
    crosses zero at the boundary, negative on the passing side, or None where the run gives
    none. Each probe goes where the line through the nearest distances on either side
    crosses zero, nudged a quarter tolerance past it, so a good estimate closes the bracket
    in one run. Without distances the search halves. It ends, like `bisect`, with a passing
    and a failing run at most `tolerance` apart, both simulated.

    The first run is at `guess`. A side with no run yet is looked for no further than
    `width` either side of the guess, or ESTIMATE_REACH times that where the distances place
    the run; that reach doubles on every miss, up to `max_doublings` times, and never goes
    below `floor`. `known` holds runs of the same probe made earlier,
    as (offset, passed, distance), which are used and not run again.
    """
    for name, number in (("tolerance", tolerance), ("width", width)):
        if not (math.isfinite(number) and number > 0):
            raise ValueError(f"{name} must be finite and positive, not {number!r}")
    if not math.isfinite(guess):
        raise ValueError(f"guess must be finite, not {guess!r}")
    if slope is not None and not (math.isfinite(slope) and slope < 0):
        slope = None
    history: list[tuple[float, bool]] = []
    points: dict[float, tuple[bool, float | None]] = {}
    for offset, passed, distance in known:
        points[float(offset)] = (bool(passed), distance)
    runs = 0
    doublings = 0
    nudge = 0.25 * tolerance
    widths: list[float] = []
    # how the last run that looked for a missing side was placed: "reach" or "short"
    searching = None
    # weight of each end's distance, and the verdict of the last run
    weights = {True: 1.0, False: 1.0}
    last = None

    def run(offset: float):
        nonlocal runs, last
        if offset in points:
            raise BisectError(f"offset {offset!r} would be run twice", history)
        passed, distance = probe(offset)
        passed = bool(passed)
        # the other end was kept once more
        if searching is None and last is not None:
            weights[not passed] = weights[not passed] * 0.5 if last == passed else 1.0
            weights[passed] = 1.0
        last = passed
        if distance is not None and not math.isfinite(distance):
            distance = None
        points[offset] = (passed, distance)
        history.append((offset, passed))
        runs += 1

    def measured(offset):
        distance = points[offset][1]
        return None if distance is None else (offset, distance)

    if not points:
        run(guess)
    while True:
        passing = [x for x, (p, _) in points.items() if p]
        failing = [x for x, (p, _) in points.items() if not p]
        low_pass = min(passing) if passing else None
        high_fail = max(failing) if failing else None
        if low_pass is not None and high_fail is not None:
            if low_pass <= high_fail:
                raise BisectError("a run passes below one that fails", history)
            if low_pass - high_fail <= tolerance:
                return Boundary(low_pass, high_fail, history, dict(points))
        if runs >= max_runs:
            raise BisectError(f"not converged to {tolerance:g} after {max_runs} runs", history)

        # zero of the distance
        estimate = None
        near = [m for m in (measured(low_pass) if low_pass is not None else None,
                            measured(high_fail) if high_fail is not None else None) if m]
        if len(near) == 2:
            # Illinois: an end kept twice running counts half, so a curved distance cannot
            # pull every run to the same side
            (x_pass, d_pass), (x_fail, d_fail) = near
            estimate = _root((x_pass, d_pass * weights[True]), (x_fail, d_fail * weights[False]))
        elif len(near) == 1:
            side = sorted((m for x in points if (m := measured(x))),
                          key=lambda m: abs(m[0] - near[0][0]))
            if slope is not None:
                estimate = near[0][0] - near[0][1] / slope
            elif len(side) >= 2 and (side[1][1] - side[0][1]) / (side[1][0] - side[0][0]) < 0:
                estimate = _root(side[0], side[1])

        if low_pass is not None and high_fail is not None:
            # inside the bracket
            searching = None
            span = low_pass - high_fail
            widths.append(span)
            slow = len(widths) >= 3 and widths[-1] > 0.5 * widths[-3]
            if estimate is None or slow or not high_fail <= estimate <= low_pass:
                offset = 0.5 * (low_pass + high_fail)
            elif estimate - high_fail < tolerance:
                offset = min(estimate + nudge, high_fail + tolerance)
            elif low_pass - estimate < tolerance:
                offset = max(estimate - nudge, low_pass - tolerance)
            else:
                offset = estimate
            offset = min(max(offset, high_fail + tolerance / 16), low_pass - tolerance / 16)
        else:
            # One side still missing. A run short of the reach that misses sends the next
            # to the reach itself, and a miss at the reach doubles it, so a distance that
            # keeps falling short cannot creep.
            origin = low_pass if low_pass is not None else high_fail
            sign = -1.0 if low_pass is not None else 1.0
            if searching is not None:
                if searching == "reach":
                    if doublings == max_doublings:
                        raise BisectError(f"no bracket after {max_doublings} doublings", history)
                    doublings += 1
                else:
                    estimate = None
            while True:
                edge = guess + sign * width * 2 ** doublings
                if sign < 0:
                    edge = max(edge, floor)
                offset = edge
                if estimate is not None and sign * (estimate - origin) > 0:
                    # an estimate may look further than a blind step
                    offset = estimate + sign * nudge
                    far = guess + sign * ESTIMATE_REACH * width * 2 ** doublings
                    if sign * (offset - far) > 0:
                        offset = far
                    if sign < 0:
                        offset = max(offset, floor)
                if sign * (offset - origin) > 0 and offset not in points:
                    break
                if sign < 0 and edge == floor and floor in points:
                    raise BisectError(f"passes at the floor {floor:g}", history)
                if doublings == max_doublings:
                    raise BisectError(f"no bracket after {max_doublings} doublings", history)
                doublings += 1
                estimate = None
            searching = "reach" if sign * (offset - edge) >= 0 else "short"
        run(offset)
