"""Lookup tables and their interpolation as OpenSTA applies it."""

from bisect import bisect_right

import numpy as np


class TableError(ValueError):
    pass


def _interval(index: np.ndarray, x: float) -> int:
    # OpenSTA-style end extrapolation
    position = bisect_right(list(index), x) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(index_1, index_2, values, x: float, y: float) -> float:
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"table shape {values.shape} does not match its indices "
                         f"({index_1.size}, {index_2.size})")
    if index_1.size < 2 or index_2.size < 2:
        raise TableError("a table needs two points in each axis")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("table indices must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a missing value")
    if not (np.isfinite(x) and np.isfinite(y)):
        raise TableError(f"query point ({x!r}, {y!r}) is not finite")

    # bilinear weights
    i = _interval(index_1, x)
    j = _interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def geometric_index(first: float, last: float, count: int) -> list[float]:
    return [float(x) for x in np.geomspace(first, last, count)]


def geometric_middle(low: float, high: float) -> float:
    if low <= 0:
        return 0.5 * (low + high)
    return float(np.sqrt(low * high))


def linear(index, values, x: float) -> float:
    """One-index lookup with OpenSTA-style end extrapolation."""
    index = np.asarray(index, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != index.shape:
        raise TableError(f"table shape {values.shape} does not match its index {index.shape}")
    if index.size < 2:
        raise TableError("a table needs two points")
    if np.any(np.diff(index) <= 0):
        raise TableError("table index must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a missing value")
    if not np.isfinite(x):
        raise TableError(f"query point {x!r} is not finite")
    i = _interval(index, x)
    u = (x - index[i]) / (index[i + 1] - index[i])
    return float((1 - u) * values[i] + u * values[i + 1])
