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
    # three doublings reach -7
    assert bisect(threshold_probe(-6.5), 1.0, 0.0, 1e-2, max_doublings=3).passing >= -6.5
    with pytest.raises(BisectError, match="no bracket after 3 doublings"):
        bisect(threshold_probe(-7.5), 1.0, 0.0, 1e-2, max_doublings=3)


def test_iteration_limit_just_reached_and_just_past():
    # ten halvings reach 1e-3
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


@pytest.mark.parametrize("tolerance", [float("nan"), float("inf"), -float("inf"), 0.0, -1e-3])
def test_unusable_tolerance_fails(tolerance):
    calls = []
    with pytest.raises(ValueError, match="tolerance"):
        bisect(threshold_probe(0.3, calls), 1.0, 0.0, tolerance)
    assert calls == []


@pytest.mark.parametrize("passing, failing", [
    (float("nan"), 0.0), (1.0, float("nan")), (float("inf"), 0.0), (1.0, -float("inf"))])
def test_non_finite_bracket_end_fails(passing, failing):
    calls = []
    with pytest.raises(ValueError, match="finite"):
        bisect(threshold_probe(0.3, calls), passing, failing, 1e-3)
    assert calls == []


def test_negative_direction():
    # passing end below failing
    result = bisect(lambda offset: offset <= -0.2, passing=-1.0, failing=1.0, tolerance=1e-3)
    assert result.passing <= -0.2 < result.failing
