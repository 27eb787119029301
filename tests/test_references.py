"""Shared reference runs, the distance band and seeded constraint tables, on stand-in flops."""

import math

import pytest

from flop_slack.characterise import constraint_table
from flop_slack.constraint import DISTANCE_BAND
from flop_slack.flop import LONG_MARGIN_FO4, PUSHOUT, FlopBench, bound
from flop_slack.measure import Edge, Thresholds

FO4 = 100e-12
LONG = LONG_MARGIN_FO4 * FO4
SLEWS = [10e-12, 100e-12, 1e-9]


class CurveFlop(FlopBench):
    """Clock-to-Q cq(data slew) + k / (margin - edge) past its setup edge, failing below it.

    The edge is a plane in the two slews; the clock-to-Q at the long margin follows
    `reference(clock slew, data slew)`. Every run is counted, references apart."""

    def __init__(self, reference, edge=lambda x, y: 50e-12, k=0.2e-21):
        super().__init__(simulate=None, vdd=1.8, fo4=FO4, thresholds=Thresholds(),
                         step=FO4 / 16, constraint_load=1e-15)
        self.reference, self.edge, self.k = reference, edge, k
        self.calls, self.long_calls = 0, 0

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None,
                       cutoff=None):
        self.calls += 1
        if margin == LONG:
            self.long_calls += 1
        over = margin - self.edge(clock_slew, data_slew)
        if over <= 0:
            return Edge(0), False, 0.0
        return Edge(1, time=self.reference(clock_slew, data_slew) + self.k / over,
                    slew=50e-12), True, 0.0


def flat(value):
    return lambda x, y: value


def test_reference_is_shared_when_the_ends_agree():
    bench = CurveFlop(flat(400e-12))
    bench.shared_span = (SLEWS[0], SLEWS[-1])
    for y in SLEWS:
        bench.constraint_point("setup", True, SLEWS[1], y, guess=60e-12)
    # the two ends, once each
    assert bench.long_calls == 2
    entry, = bench.reference_log.values()
    assert entry["shared"] and entry["gain"] > 0


@pytest.mark.parametrize("share, shared", [(0.99, True), (1.01, False)])
def test_reference_share_just_inside_and_just_past_its_limit(share, shared):
    # the gain is 1.05 over the clock-to-Q slope of the first node, so the limit on the
    # difference of the two ends is a hundredth of the bound divided by that gain
    probe = CurveFlop(flat(400e-12))
    probe.shared_span = (SLEWS[0], SLEWS[-1])
    first = probe.constraint_point("setup", True, SLEWS[1], SLEWS[0], guess=60e-12)
    slope = -first["slope"] * first["reference_cq"]
    difference = share * 0.01 * bound(400e-12) * slope / PUSHOUT

    def reference(x, y):
        return 400e-12 + (difference if y == SLEWS[-1] else 0.0)

    bench = CurveFlop(reference)
    bench.shared_span = (SLEWS[0], SLEWS[-1])
    bench.constraint_point("setup", True, SLEWS[1], SLEWS[0], guess=60e-12)
    bench.constraint_point("setup", True, SLEWS[1], SLEWS[1], guess=60e-12)
    entry = bench.reference_log[("setup", True, SLEWS[1])]
    assert entry["shared"] is shared


@pytest.mark.parametrize("order", [1, -1])
def test_reference_ends_in_either_order_are_compared(order):
    values = [400e-12, 440e-12][::order]
    bench = CurveFlop(lambda x, y: values[0] if y == SLEWS[0] else values[1])
    bench.shared_span = (SLEWS[0], SLEWS[-1])
    bench.constraint_point("setup", True, SLEWS[1], SLEWS[0], guess=60e-12)
    point = bench.constraint_point("setup", True, SLEWS[1], SLEWS[1], guess=60e-12)
    assert not bench.reference_log[("setup", True, SLEWS[1])]["shared"]
    # its own reference, the middle slew's
    assert point["reference_cq"] == pytest.approx(values[1], rel=1e-3)


def test_no_sharing_before_any_slope_is_known():
    bench = CurveFlop(flat(400e-12))
    bench.shared_span = (SLEWS[0], SLEWS[-1])
    point = bench.constraint_point("setup", True, SLEWS[1], SLEWS[1], guess=60e-12)
    assert not getattr(bench, "reference_log", {})
    assert point["reference_cq"] == pytest.approx(400e-12, rel=1e-3)


def test_distance_outside_its_band_places_nothing():
    bench = CurveFlop(flat(400e-12))
    passes = bench._probe("setup", True, SLEWS[1], SLEWS[1], 400e-12, None, None)
    # far past the edge the delay is the reference, on the flat part of the curve
    passed, distance = passes(LONG)
    assert passed and distance is None
    # near the boundary the distance is kept
    near = 50e-12 + bench.k / (0.03 * 400e-12)
    passed, distance = passes(near)
    assert DISTANCE_BAND[0] < distance < DISTANCE_BAND[1]


def test_guess_above_the_long_margin_starts_there():
    bench = CurveFlop(flat(400e-12))
    point = bench.constraint_point("setup", True, SLEWS[1], SLEWS[1], guess=3 * LONG)
    assert point["history"][0][0] == LONG


def test_seeded_table_records_its_seed_error():
    edge = lambda x, y: 50e-12 + 0.02 * x + 0.01 * y
    bench = CurveFlop(flat(400e-12), edge=edge)
    # the boundary lies 10 ps past the edge, where k over the excess is 5% of 400 ps, and
    # the seed is 10 ps past the boundary everywhere
    table = constraint_table(bench, "setup", True, SLEWS, SLEWS, rounds=0,
                             seed=lambda x, y: edge(x, y) + 20e-12)
    record = table["seed_error"]
    assert record["nodes"] == 9
    # the first seed misses by about 10 ps, a tolerance being 2 ps
    assert record["largest"] == pytest.approx(5.0, abs=1.0)
    # the later ones start from the first node's error and land within a tolerance
    assert record["median"] < 1.0
    assert math.isfinite(table["values"][0][0])
