"""Bisection of a pass/fail boundary on one offset."""

import math
from dataclasses import dataclass, field
from typing import Callable


class BisectError(RuntimeError):
    def __init__(self, message: str, history: list):
        super().__init__(f"{message}; history: {history}")
        self.history = history


@dataclass
class Boundary:
    passing: float
    failing: float
    history: list = field(default_factory=list)

    @property
    def value(self) -> float:
        return self.passing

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
