"""Seeds for a part's bisections, from the same part at the cv one step above."""

import json
import math
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import config
from .cells import cell as cell_spec
from .table import bilinear, linear

SEEDED_KINDS = ("constraint", "pulse")
# In voltage steps. A cv name gives volts to 0.01 V, so only float rounding comes this close.
GRID_TOLERANCE = 1e-6


class SeedError(RuntimeError):
    pass


def cv_above(cv: config.CornerVoltage) -> tuple:
    """The cv one voltage step up on the same corner, or None with the reason there is none."""
    # characterise imports this module, so its constant is read at call time
    from .characterise import NOMINAL_VOLTS
    step = config.load_corners()["step_volts"]
    steps = (NOMINAL_VOLTS - cv.volts) / step
    if steps < GRID_TOLERANCE:
        return None, "top of the grid"
    whole = round(steps)
    if abs(steps - whole) > GRID_TOLERANCE:
        return None, (f"{cv.volts:.2f} V is off the grid of {step:g} V steps "
                      f"below {NOMINAL_VOLTS:.2f} V")
    return config.CornerVoltage(cv.corner, round(NOMINAL_VOLTS - (whole - 1) * step, 6)), None


def part_seed(cell: str, part_name: str, cv: config.CornerVoltage, char_dir: Path) -> dict:
    """Seed functions for each table of a part at `cv`, made from the same part's record at
    the cv above and scaled by the FO4 ratio, or none with the reason the part runs cold.

    A constraint seed takes (clock slew, data slew) and a pulse seed takes a slew, all in
    seconds. Garbled input raises SeedError."""
    part = cell_spec(cell).part(part_name)
    if part.kind not in SEEDED_KINDS:
        return _cold("no seeded tables for this kind")
    fo4 = _fo4(char_dir / cv.name / "fo4.json")
    above, reason = cv_above(cv)
    if above is None:
        return _cold(reason)

    path = char_dir / above.name / f"{cell}.{part_name}.json"
    if not path.is_file():
        return _cold(f"no record at {path}")
    record = _record(path, cell, part_name, above)
    with _garbled(path):
        failure = _failure(record, part, path)
    # a part above whose unseen points were never run has not passed
    unseen = char_dir / above.name / f"{cell}.{part_name}.unseen.json"
    if failure is None and not unseen.is_file():
        return _cold(f"no unseen-point record at {unseen}")
    if failure is None:
        failure = _unseen_failure(unseen, cell, part_name, above)
    if failure is not None:
        return _cold(f"{part_name} failed at {above.name}: {failure}")

    ratio = fo4 / _fo4(char_dir / above.name / "fo4.json")
    with _garbled(path):
        arc = record["arcs"][0]
        tables = {name: _seed(path, name, arc["tables"][name], part.kind, ratio)
                  for name in part.tables}
    return {"seeded_from": above.name, "reason": "seeded", "ratio": ratio, "tables": tables}


def _cold(reason: str) -> dict:
    return {"seeded_from": None, "reason": reason, "ratio": None, "tables": {}}


# reading records
@contextmanager
def _garbled(path: Path):
    try:
        yield
    except KeyError as error:
        raise SeedError(f"{path}: missing key {error}") from error
    except (TypeError, IndexError, AttributeError) as error:
        raise SeedError(f"{path}: malformed record ({error})") from error


def _read(path: Path) -> dict:
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise SeedError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise SeedError(f"{path} does not hold a record")
    return data


def _record(path: Path, cell: str, part_name: str, cv: config.CornerVoltage) -> dict:
    record = _read(path)
    with _garbled(path):
        found = (record["cell"], record["part"], record["cv"])
    if found != (cell, part_name, cv.name):
        raise SeedError(f"{path} holds {' '.join(map(str, found))}, "
                        f"not {cell} {part_name} {cv.name}")
    return record


def _fo4(path: Path) -> float:
    if not path.is_file():
        raise SeedError(f"{path} is missing")
    with _garbled(path):
        fo4 = _read(path)["fo4"]
    if isinstance(fo4, bool) or not isinstance(fo4, (int, float)) \
            or not math.isfinite(fo4) or fo4 <= 0:
        raise SeedError(f"{path}: FO4 {fo4!r} is not a positive time")
    return float(fo4)


def _passed(entry: dict, path: Path) -> bool:
    if not isinstance(entry["passed"], bool):
        raise SeedError(f"{path}: passed is {entry['passed']!r}, not true or false")
    return entry["passed"]


# failures above
def _failure(record: dict, part, path: Path) -> str | None:
    if record["failed"]:
        return record["failed"][0]["reason"]
    checks = record.get("step_check") or []
    for check in checks:
        if not _passed(check, path):
            if check.get("reason"):
                detail = check["reason"]
            else:
                detail = (f"{check['step']:.4g} s against {check['quarter_step']:.4g} s "
                          f"at a quarter step, limit {check['limit']:.3g} s")
            return f"time-step check of {check['quantity']} missed: {detail}"
    if part.step_checked and not checks:
        return "no time-step check was made"
    return None


def _unseen_failure(path: Path, cell: str, part_name: str, cv: config.CornerVoltage) -> str | None:
    """The first miss of the part's unseen-point record."""
    record = _record(path, cell, part_name, cv)
    with _garbled(path):
        if not record["arcs"]:
            return f"{path.name} holds no arcs"
        for arc in record["arcs"]:
            if _passed(arc, path):
                continue
            for name, entry in arc["tables"].items():
                if _passed(entry, path):
                    continue
                if entry.get("reason"):
                    return f"unseen-point check of {name}: {entry['reason']}"
                for point in entry.get("refined") or entry.get("first") or []:
                    if not _passed(point, path):
                        return (f"unseen-point check of {name} missed, error "
                                f"{point['error'] * 1e12:.2f} ps against "
                                f"{point['bound'] * 1e12:.2f} ps")
                return f"unseen-point check of {name} missed"
            return f"unseen-point check of {arc['pin']} {arc['timing_type']} missed"
    return None


# seed functions
def _numbers(path: Path, label: str, value, dimensions: int) -> np.ndarray:
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise SeedError(f"{path}: {label} is not a table of numbers ({error})") from error
    if array.ndim != dimensions:
        raise SeedError(f"{path}: {label} has {array.ndim} dimensions, not {dimensions}")
    if not np.all(np.isfinite(array)):
        raise SeedError(f"{path}: {label} holds a value that is not finite")
    return array


def _index(path: Path, label: str, value) -> np.ndarray:
    index = _numbers(path, label, value, 1)
    if index.size < 2 or np.any(np.diff(index) <= 0):
        raise SeedError(f"{path}: {label} does not rise strictly over two or more points")
    return index


def _seed(path: Path, name: str, table: dict, kind: str, ratio: float):
    """A table in ns as a function in seconds at this cv: both slews and the value scale
    with FO4."""
    index_1 = _index(path, f"{name} index_1", table["index_1"])
    if kind == "pulse":
        values = _numbers(path, f"{name} values", table["values"], 1)
        if values.shape != index_1.shape:
            raise SeedError(f"{path}: {name} has {values.size} values on {index_1.size} slews")

        def pulse_seed(x):
            return ratio * 1e-9 * linear(index_1, values, x * 1e9 / ratio)
        return pulse_seed

    index_2 = _index(path, f"{name} index_2", table["index_2"])
    values = _numbers(path, f"{name} values", table["values"], 2)
    if values.shape != (index_1.size, index_2.size):
        raise SeedError(f"{path}: {name} values are {values.shape[0]} by {values.shape[1]} on "
                        f"indices of {index_1.size} and {index_2.size}")

    def constraint_seed(x, y):
        return ratio * 1e-9 * bilinear(index_1, index_2, values, x * 1e9 / ratio, y * 1e9 / ratio)
    return constraint_seed
