import math

import pytest

from flop_slack.bisect import BisectError, search

# binary fractions, so that brackets close exactly
TOLERANCE = 2.0 ** -10
GUESS = 0.25


def linear_probe(boundary, slope=-10.0, calls=None, measured=True):
    """Passes at and above `boundary`, with a distance falling by `slope` per unit."""
    def probe(offset):
        if calls is not None:
            calls.append(offset)
        distance = slope * (offset - boundary)
        return offset >= boundary, distance if measured else None
    return probe


def test_ends_with_a_pass_and_a_fail_within_the_tolerance():
    found = search(linear_probe(0.37), guess=0.3, tolerance=TOLERANCE, width=0.01)
    assert found.passing >= 0.37 > found.failing
    assert found.passing - found.failing <= TOLERANCE
    assert found.value == found.passing


@pytest.mark.parametrize("boundary", [0.3 + 10 * TOLERANCE, 0.3 - 10 * TOLERANCE])
def test_distances_close_the_bracket_in_a_few_runs(boundary):
    # ten tolerances off either way, on a straight distance: guess, estimate, close
    calls = []
    found = search(linear_probe(boundary, calls=calls), guess=0.3, tolerance=TOLERANCE,
                   width=4 * TOLERANCE, slope=-10.0)
    assert found.passing >= boundary > found.failing
    assert len(calls) <= 3


def test_without_distances_the_search_halves():
    calls = []
    found = search(linear_probe(GUESS + 3.3 * TOLERANCE, calls=calls, measured=False),
                   guess=GUESS, tolerance=TOLERANCE, width=4 * TOLERANCE)
    # guess, reach, then halvings of the 4-tolerance bracket
    assert calls[:2] == pytest.approx([GUESS, GUESS + 4 * TOLERANCE])
    assert len(calls) == 4
    assert found.passing - found.failing <= TOLERANCE


def test_known_runs_are_used_and_not_run_again():
    calls = []
    probe = linear_probe(0.5, calls=calls)
    known = [(0.6, True, probe(0.6)[1]), (0.4, False, probe(0.4)[1])]
    calls.clear()
    found = search(probe, guess=0.5, tolerance=TOLERANCE, width=0.1, known=known)
    assert 0.6 not in calls and 0.4 not in calls
    assert found.passing >= 0.5 > found.failing
    assert len(calls) <= 2


def test_reach_doubles_on_each_miss():
    calls = []
    search(linear_probe(GUESS + 9 * TOLERANCE, calls=calls, measured=False), guess=GUESS,
           tolerance=TOLERANCE, width=2 * TOLERANCE)
    # 2, then 4, then 8 and 16 tolerances above the guess
    assert calls[:5] == pytest.approx([GUESS + k * TOLERANCE for k in (0, 2, 4, 8, 16)])


def test_doubling_limit_just_reached_and_just_past():
    probe = linear_probe(GUESS + 7.5 * TOLERANCE, measured=False)
    # two doublings reach 8 tolerances
    assert search(probe, GUESS, TOLERANCE, 2 * TOLERANCE, max_doublings=2).passing \
        >= GUESS + 7.5 * TOLERANCE
    with pytest.raises(BisectError, match="no bracket after 1 doublings"):
        search(probe, GUESS, TOLERANCE, 2 * TOLERANCE, max_doublings=1)


def test_run_limit_just_reached_and_just_past():
    probe = linear_probe(GUESS + 3.3 * TOLERANCE, measured=False)
    assert search(probe, GUESS, TOLERANCE, 4 * TOLERANCE, max_runs=4)
    with pytest.raises(BisectError, match="not converged"):
        search(probe, GUESS, TOLERANCE, 4 * TOLERANCE, max_runs=3)


def test_passing_at_the_floor_fails():
    with pytest.raises(BisectError, match="passes at the floor"):
        search(linear_probe(-5.0, measured=False), guess=0.0, tolerance=TOLERANCE, width=0.5,
               floor=-1.0)


def test_floor_is_never_passed():
    calls = []
    search(linear_probe(-0.95, calls=calls, measured=False), guess=0.0, tolerance=TOLERANCE,
           width=0.5, floor=-1.0)
    assert min(calls) >= -1.0


def test_a_pass_below_a_fail_is_refused():
    # passes only in a window, and a run above it failed earlier
    def probe(offset):
        return 0.2 <= offset <= 0.25, None
    with pytest.raises(BisectError, match="passes below one that fails"):
        search(probe, guess=0.22, tolerance=TOLERANCE, width=0.05,
               known=[(0.3, False, None), (0.22, True, None)])
    with pytest.raises(BisectError, match="passes below one that fails"):
        search(probe, guess=0.22, tolerance=TOLERANCE, width=0.05,
               known=[(0.22, True, None), (0.3, False, None)])


def test_a_wild_distance_falls_back_to_halving():
    # a distance that points the wrong way cannot stall the search
    calls = []

    def probe(offset):
        calls.append(offset)
        return offset >= 0.31, 1.0 if offset >= 0.31 else -1.0

    found = search(probe, guess=0.3, tolerance=TOLERANCE, width=0.02)
    assert found.passing >= 0.31 > found.failing
    assert len(calls) <= 10


@pytest.mark.parametrize("name, value", [("tolerance", 0.0), ("tolerance", math.nan),
                                         ("width", -1.0), ("width", math.inf)])
def test_garbled_tolerance_or_width_is_refused_before_any_run(name, value):
    calls = []
    arguments = {"guess": 0.3, "tolerance": TOLERANCE, "width": 0.01, name: value}
    with pytest.raises(ValueError, match=name):
        search(linear_probe(0.3, calls=calls), **arguments)
    assert calls == []


def test_garbled_guess_is_refused():
    with pytest.raises(ValueError, match="guess"):
        search(linear_probe(0.3), guess=math.nan, tolerance=TOLERANCE, width=0.01)


def test_slope_of_the_final_bracket():
    found = search(linear_probe(0.37, slope=-10.0), guess=0.3, tolerance=TOLERANCE, width=0.01)
    assert found.slope == pytest.approx(-10.0)
    found = search(linear_probe(0.37, measured=False), guess=0.3, tolerance=TOLERANCE, width=0.01)
    assert found.slope is None


def test_distances_that_fall_short_cannot_creep():
    # Q's delay grows without limit towards the boundary from the failing side, so a line
    # through two failing runs always lands short of it
    boundary = GUESS + 40 * TOLERANCE
    calls = []

    def probe(offset):
        calls.append(offset)
        if offset >= boundary:
            return True, -(offset - boundary)
        return False, math.sqrt(boundary - offset)

    found = search(probe, guess=GUESS, tolerance=TOLERANCE, width=4 * TOLERANCE)
    assert found.passing >= boundary > found.failing
    # the guess, a short estimate, then the doubled reach past the boundary
    first_pass = next(number for number, offset in enumerate(calls) if offset >= boundary)
    assert first_pass <= 3


def test_a_curved_distance_closes_within_a_few_runs():
    # the pushout curve near its boundary: delay = reference + k / (margin - edge), as a
    # share of the reference less 1.05, with the boundary 20 tolerances past the guess
    edge, k = GUESS, 0.05 * 20 * TOLERANCE
    boundary = edge + 20 * TOLERANCE
    calls = []

    def probe(offset):
        calls.append(offset)
        if offset <= edge:
            return False, None
        distance = k / (offset - edge) - 0.05
        return distance <= 0, distance

    found = search(probe, guess=GUESS + 10 * TOLERANCE, tolerance=TOLERANCE,
                   width=4 * TOLERANCE)
    assert found.passing >= boundary > found.failing
    assert len(calls) <= 8


@pytest.mark.parametrize("short", [True, False])
def test_a_short_miss_goes_to_the_reach_before_doubling(short):
    # no doubling allowed: the reach itself must still be tried after a short estimate
    boundary = GUESS - 3.5 * TOLERANCE
    calls = []

    def probe(offset):
        calls.append(offset)
        distance = -(offset - boundary) * (0.25 if short else 1.0)
        return offset >= boundary, distance

    found = search(probe, guess=GUESS, tolerance=TOLERANCE, width=4 * TOLERANCE,
                   slope=-1.0, max_doublings=0)
    assert found.passing >= boundary > found.failing
    assert GUESS - 4 * TOLERANCE in calls or not short
