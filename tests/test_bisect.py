import pytest

from flop_slack.bisect import BisectError, bisect


def threshold_probe(boundary, calls=None):
    def probe(offset):
        if calls is not None:
            calls.append(offset)
        return offset >= boundary
    return probe


def test_finds_boundary_within_tolerance():
    result = bisect(threshold_probe(0.37), passing=1.0, failing=-1.0, tolerance=1e-3)
    assert result.passing >= 0.37 > result.failing
    assert result.passing - result.failing <= 1e-3
    assert result.value == result.passing


def test_boundary_below_both_ends_widens_by_doubling():
    result = bisect(threshold_probe(-5.0), passing=1.0, failing=0.0, tolerance=1e-3)
    assert result.passing >= -5.0 > result.failing


def test_boundary_above_both_ends_widens_the_passing_end():
    result = bisect(threshold_probe(7.0), passing=1.0, failing=0.0, tolerance=1e-3)
    assert result.passing >= 7.0 > result.failing


def test_doubling_limit_just_reached_and_just_past():
    # width 1 doubles to 2, 4, 8: three doublings bring the failing end to -7
    assert bisect(threshold_probe(-6.5), 1.0, 0.0, 1e-2, max_doublings=3).passing >= -6.5
    with pytest.raises(BisectError, match="no bracket after 3 doublings"):
        bisect(threshold_probe(-7.5), 1.0, 0.0, 1e-2, max_doublings=3)


def test_iteration_limit_just_reached_and_just_past():
    # 1 / 2**10 < 1e-3 needs exactly ten halvings
    assert bisect(threshold_probe(0.3), 1.0, 0.0, 1e-3, max_iterations=10)
    with pytest.raises(BisectError, match="not converged"):
        bisect(threshold_probe(0.3), 1.0, 0.0, 1e-3, max_iterations=9)


def test_reversed_bracket_fails_with_history():
    with pytest.raises(BisectError) as caught:
        bisect(lambda offset: offset < 0.5, passing=1.0, failing=0.0, tolerance=1e-3)
    assert caught.value.history == [(1.0, False), (0.0, True)]


def test_bracket_ends_are_simulated_first():
    calls = []
    bisect(threshold_probe(0.5, calls), passing=1.0, failing=0.0, tolerance=0.1)
    assert calls[:2] == [1.0, 0.0]


def test_bad_arguments():
    with pytest.raises(ValueError):
        bisect(threshold_probe(0), 1.0, 1.0, 1e-3)
    with pytest.raises(ValueError):
        bisect(threshold_probe(0), 1.0, 0.0, 0.0)


def test_negative_direction():
    # setup-like sense: the passing end may lie below the failing one
    result = bisect(lambda offset: offset <= -0.2, passing=-1.0, failing=1.0, tolerance=1e-3)
    assert result.passing <= -0.2 < result.failing
