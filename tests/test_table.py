import numpy as np
import pytest

from flop_slack.table import TableError, bilinear, geometric_middle, linear

INDEX_1 = [0.01, 0.1, 0.5]
INDEX_2 = [0.001, 0.01, 0.05]
# distinct values expose swapped axes
VALUES = [[0.10, 0.13, 0.31],
          [0.15, 0.19, 0.40],
          [0.32, 0.37, 0.61]]


def by_hand(x, y, i, j):
    u = (x - INDEX_1[i]) / (INDEX_1[i + 1] - INDEX_1[i])
    v = (y - INDEX_2[j]) / (INDEX_2[j + 1] - INDEX_2[j])
    return ((1 - u) * (1 - v) * VALUES[i][j] + u * (1 - v) * VALUES[i + 1][j]
            + (1 - u) * v * VALUES[i][j + 1] + u * v * VALUES[i + 1][j + 1])


def test_on_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_off_grid_first_interval_both_axes():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.04, 0.004) == pytest.approx(by_hand(0.04, 0.004, 0, 0))


def test_off_grid_last_interval_both_axes():
    value = bilinear(INDEX_1, INDEX_2, VALUES, 0.3, 0.03)
    assert value == pytest.approx(by_hand(0.3, 0.03, 1, 1))
    # last cell centre
    assert value == pytest.approx(0.25 * (0.19 + 0.40 + 0.37 + 0.61))


def test_axes_are_not_swapped():
    forward = bilinear(INDEX_1, INDEX_2, VALUES, 0.1, 0.05)
    assert forward == pytest.approx(0.40)
    transposed = bilinear(INDEX_1, INDEX_2, np.array(VALUES).T, 0.1, 0.05)
    assert transposed != pytest.approx(forward)


def test_extrapolates_from_the_end_intervals():
    assert bilinear(INDEX_1, INDEX_2, VALUES, 1.0, 0.05) == pytest.approx(by_hand(1.0, 0.05, 1, 1))
    assert bilinear(INDEX_1, INDEX_2, VALUES, 0.0, 0.001) == pytest.approx(by_hand(0.0, 0.001, 0, 0))


@pytest.mark.parametrize("values, index_1", [
    ([[0.1, 0.2], [0.3, 0.4]], INDEX_1),
    ([[0.1, 0.2, float("nan")]] * 3, INDEX_1),
    (VALUES, [0.01, 0.01, 0.5]),
    (VALUES, [0.5, 0.1, 0.01]),
])
def test_garbled_tables_fail(values, index_1):
    with pytest.raises(TableError):
        bilinear(index_1, INDEX_2, values, 0.05, 0.005)


@pytest.mark.parametrize("x, y", [
    (float("nan"), 0.005), (0.05, float("nan")), (float("inf"), 0.005), (0.05, -float("inf"))])
def test_non_finite_query_fails(x, y):
    with pytest.raises(TableError, match="not finite"):
        bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_geometric_middle():
    assert geometric_middle(0.01, 1.0) == pytest.approx(0.1)


# One-index tables

# unequal slopes in the two intervals
LINE = [0.12, 0.17, 0.41]


def test_linear_on_grid_and_off_grid():
    for x, value in zip(INDEX_1, LINE):
        assert linear(INDEX_1, LINE, x) == pytest.approx(value)
    assert linear(INDEX_1, LINE, 0.04) == pytest.approx(0.12 + 0.05 / 3)
    assert linear(INDEX_1, LINE, 0.3) == pytest.approx(0.29)


def test_linear_extrapolates_from_the_end_intervals():
    assert linear(INDEX_1, LINE, 1.0) == pytest.approx(0.17 + 2.25 * 0.24)
    assert linear(INDEX_1, LINE, 0.0) == pytest.approx(0.12 - 0.05 / 9)


@pytest.mark.parametrize("index, values", [
    (INDEX_1, [0.12, float("nan"), 0.41]),
    ([0.01, 0.01, 0.5], LINE),
    ([0.5, 0.1, 0.01], LINE),
    (INDEX_1, [0.12, 0.17]),
    ([0.01], [0.12]),
])
def test_linear_garbled_tables_fail(index, values):
    with pytest.raises(TableError):
        linear(index, values, 0.05)


@pytest.mark.parametrize("x", [float("nan"), float("inf"), -float("inf")])
def test_linear_non_finite_query_fails(x):
    with pytest.raises(TableError, match="not finite"):
        linear(INDEX_1, LINE, x)
