"""The flop and latch benches, each made of the arc kinds it is measured for."""

import math
from dataclasses import dataclass

from .bench import (BOUND_PCT, BOUND_PS, FAST_FO4, LONG_MARGIN_FO4, PUSHOUT,  # noqa: F401
                    STEPS_PER_TRANSITION, Bench, PointError, Schedule, UnsettledError, bound,
                    constraint_reference)
from .constraint import (FLOP_KINDS, REST_DRIFT, REST_SHARE, SHORTEST_LOW_FO4,  # noqa: F401
                         STAYS_STRETCH, ConstraintArcs)
from .delay import DelayArcs
from .latch import LATCH_KINDS, LatchArcs  # noqa: F401
from .pulse import PULSE_GAP, PulseArcs  # noqa: F401


@dataclass
class FlopBench(DelayArcs, ConstraintArcs, PulseArcs, Bench):
    """Measurements on a D flop with pins CLK and D and output Q."""


@dataclass
class LatchBench(LatchArcs, FlopBench):
    """Measurements on a D latch open while its enable (the deck's clock pin) is high."""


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
