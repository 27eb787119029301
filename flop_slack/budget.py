"""Estimate of one corner's sweep cost from the CPU time of the cvs built so far."""

import json
import math
import statistics
from pathlib import Path

from . import config
from .cells import CELLS, cell as cell_spec

FLOP = "sky130_fd_sc_hd__dfxtp_1"

# every cell of the list once, each from its own records
WEIGHTS = {cell: 1 for cell in CELLS}

GOAL_HOURS = 2.0
KEY = "flop-slack:budget:sweep-cost"


class BudgetError(ValueError):
    pass


def short(cell: str) -> str:
    return cell.removeprefix("sky130_fd_sc_hd__")


def _record(path: Path) -> dict:
    if not path.is_file():
        raise BudgetError(f"record {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"record {path} is not JSON: {error}") from None
    if not isinstance(record, dict):
        raise BudgetError(f"record {path} is not an object")
    return record


def _seconds(record: dict, path: Path) -> float:
    value = record.get("seconds")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise BudgetError(f"record {path}: seconds {value!r} is not a CPU time")
    return float(value)


def seeded(record: dict, path: Path) -> bool:
    """Whether a part started warm, which its record says by naming the cv it was seeded from."""
    start = record.get("start")
    if start is None:
        return False
    if not isinstance(start, dict):
        raise BudgetError(f"record {path}: start {start!r} is not an object")
    source = start.get("seeded_from")
    if source is None:
        return False
    if not isinstance(source, str) or not source:
        raise BudgetError(f"record {path}: seeded_from {source!r} is not a cv")
    return True


def cell_cost(build: Path, cv_name: str, cell: str) -> dict:
    """CPU seconds of one cell at one cv over its part and unseen records (load included), and
    how many of its parts were seeded. Every record must be there."""
    spec = cell_spec(cell)
    directory = Path(build) / "char" / cv_name
    seconds, warm = 0.0, 0
    parts = spec.part_names()
    for part in parts:
        path = directory / f"{cell}.{part}.json"
        record = _record(path)
        seconds += _seconds(record, path)
        warm += seeded(record, path)
    for part in spec.part_names("constraint", "pulse"):
        path = directory / f"{cell}.{part}.unseen.json"
        seconds += _seconds(_record(path), path)
    return {"seconds": seconds, "parts": len(parts), "seeded": warm}


def warm_floor(build: Path, cv_name: str, cell: str) -> dict:
    """The least CPU a warm cell could take under the search rules: its measured CPU less
    the node and pulse-width runs above two per seeded search, at each part's own seconds
    per transient. A search needs a passing and a failing run however good its seed, and
    nothing else takes a seed (doc/design.rst, Warm start)."""
    spec = cell_spec(cell)
    directory = Path(build) / "char" / cv_name
    seconds, floor, searches = 0.0, 0.0, 0
    for part in spec.part_names():
        path = directory / f"{cell}.{part}.json"
        record = _record(path)
        part_seconds = _seconds(record, path)
        seconds += part_seconds
        floor += part_seconds
        errors = record.get("seed_error")
        if not seeded(record, path) or not errors:
            continue
        try:
            counts = record["transients"]
            role = "node" if spec.part(part).kind == "constraint" else "pulse"
            runs = counts["roles"].get(role, {}).get("simulated", 0)
            simulated = counts["simulated"]
            per_run = counts["simulate_seconds"] / simulated if simulated else 0.0
            seeded_searches = sum(entry["nodes"] for entry in errors.values() if entry)
        except (KeyError, TypeError, AttributeError) as error:
            raise BudgetError(f"record {path}: no cost by role ({error!r})") from None
        floor -= max(0, runs - 2 * seeded_searches) * per_run
        searches += seeded_searches
    for part in spec.part_names("constraint", "pulse"):
        path = directory / f"{cell}.{part}.unseen.json"
        part_seconds = _seconds(_record(path), path)
        seconds += part_seconds
        floor += part_seconds
    return {"seconds": seconds, "floor": floor, "searches": searches}


def estimate(cold_cvs, warm_cv=None, build=None, cold_count=5, warm_count=15, cores=8) -> dict:
    """CPU-hours of a cold cv of ten cells, of a warm one, and of a corner's sweep of
    `cold_count` cold and `warm_count` warm cvs."""
    if build is None:
        from .characterise import BUILD
        build = BUILD
    cold_cvs = list(cold_cvs)
    if not cold_cvs or len(set(cold_cvs)) != len(cold_cvs):
        raise BudgetError(f"cold cvs {cold_cvs} must be one or more different cvs")
    if warm_cv in cold_cvs:
        raise BudgetError(f"{warm_cv} is given both cold and warm")
    for name, value in (("cold cvs", cold_count), ("warm cvs", warm_count)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise BudgetError(f"{value!r} {name} is not a count")
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise BudgetError(f"{cores!r} cores is not a count")
    unknown = sorted(set(WEIGHTS) - set(CELLS))
    if unknown:
        raise BudgetError(f"no parts are listed for {unknown}")

    # cold cvs
    cold = {}
    for cv_name in cold_cvs:
        cells = {cell: cell_cost(build, cv_name, cell) for cell in WEIGHTS}
        for cell, cost in cells.items():
            if cost["seeded"]:
                raise BudgetError(f"{cv_name} is given as cold, but {cost['seeded']} parts of "
                                  f"{cell} were seeded")
        hours = sum(WEIGHTS[cell] * cost["seconds"] for cell, cost in cells.items()) / 3600
        cold[cv_name] = {"cells": cells, "hours": hours}
    cold_hours = statistics.fmean(entry["hours"] for entry in cold.values())
    flop_seconds = statistics.fmean(entry["cells"][FLOP]["seconds"] for entry in cold.values())
    if flop_seconds <= 0:
        raise BudgetError(f"{short(FLOP)} took no CPU time at {', '.join(cold_cvs)}")
    dearest = max(cold, key=lambda name: cold[name]["hours"])

    # warm cv, scaled by dfxtp_1 alone
    warm = None
    ratio = 1.0
    if warm_cv is not None:
        warm = cell_cost(build, warm_cv, FLOP)
        warm.update(warm_floor(build, warm_cv, FLOP))
        ratio = warm["seconds"] / flop_seconds
    warm_hours = cold_hours * ratio

    sweep = cold_count * cold_hours + warm_count * warm_hours
    return {"build": str(build), "cold": cold, "cold_hours": cold_hours, "dearest": dearest,
            "flop_seconds": flop_seconds, "warm_cv": warm_cv, "warm": warm, "ratio": ratio,
            "warm_hours": warm_hours, "cold_count": cold_count, "warm_count": warm_count,
            "cores": cores, "sweep_hours": sweep, "wall_hours": sweep / cores,
            "within": sweep / cores <= GOAL_HOURS}


def reason(result: dict, corner: str = "ss") -> str:
    cold = result["cold"]
    names = list(cold)
    read = names[0] if len(names) == 1 else f"the mean of {', '.join(names[:-1])} and {names[-1]}"
    text = (f"one corner's sweep of ten cells ({corner}: {result['cold_count']} cold and "
            f"{result['warm_count']} warm cvs) is estimated at {result['sweep_hours']:.1f} "
            f"CPU-hours, {result['wall_hours']:.2f} hours on {result['cores']} cores at full use, "
            f"against {GOAL_HOURS:g} hours; cold cv {result['cold_hours']:.2f} CPU-hours from "
            f"{read} in {result['build']}")
    if len(names) > 1:
        text += f" ({cold[result['dearest']]['hours']:.2f} at {result['dearest']})"
    warm = result["warm"]
    if warm is None:
        text += ", warm cv taken equal to cold because no warm cv was read"
    else:
        text += (f", warm cv {result['warm_hours']:.2f} from {short(FLOP)} at {result['warm_cv']} "
                 f"({result['ratio']:.2f} of its cold CPU, {warm['seeded']} of {warm['parts']} "
                 f"parts seeded, {warm['parts'] - warm['seeded']} cold)")
    return text


def row(result: dict, corner: str = "ss") -> str:
    return f"{KEY:<47} {reason(result, corner)}"


def table(result: dict) -> list:
    cells = list(WEIGHTS)
    header = ("cv", "start", *(f"{short(cell)} CPU-h" for cell in cells), "ten cells CPU-h")
    rows = []
    for cv_name, entry in result["cold"].items():
        rows.append((cv_name, "cold", *(f"{entry['cells'][cell]['seconds'] / 3600:.2f}"
                                        for cell in cells), f"{entry['hours']:.2f}"))
    means = [statistics.fmean(entry["cells"][cell]["seconds"] for entry in result["cold"].values())
             for cell in cells]
    rows.append(("mean", "cold", *(f"{seconds / 3600:.2f}" for seconds in means),
                 f"{result['cold_hours']:.2f}"))
    if result["warm"] is not None:
        rows.append((result["warm_cv"], "warm", f"{result['warm']['seconds'] / 3600:.2f}",
                     *("-" for _ in cells[1:]), f"{result['warm_hours']:.2f}"))
    widths = [max(len(str(value)) for value in column) for column in zip(header, *rows)]
    return ["  ".join(str(value).ljust(width) for value, width in zip(line, widths)).rstrip()
            for line in (header, *rows)]


def run(cold_cvs, warm_cv=None, build=None, cold_count=5, warm_count=15, cores=8, corner="ss",
        row_only=False) -> int:
    """Print the estimate and its pending row. 0 within the goal, 1 over it, 2 when a record
    is missing or unreadable."""
    try:
        cold_cvs = [config.corner_voltage(name).name for name in cold_cvs]
        warm_cv = config.corner_voltage(warm_cv).name if warm_cv is not None else None
        result = estimate(cold_cvs, warm_cv, build, cold_count, warm_count, cores)
    except (BudgetError, config.ConfigError, OSError) as error:
        print(f"budget: {error}")
        return 2

    if not row_only:
        print("\n".join(table(result)))
        print()
        print(f"{corner} sweep: {result['cold_count']} cold cvs at {result['cold_hours']:.2f} and "
              f"{result['warm_count']} warm cvs at {result['warm_hours']:.2f} CPU-hours give "
              f"{result['sweep_hours']:.1f} CPU-hours, {result['wall_hours']:.2f} hours on "
              f"{result['cores']} cores")
        print(f"The hours assume that all {result['cores']} cores are busy for the whole sweep.")
        print(f"Every cell is costed from its own records. A warm cv is scaled by "
              f"{short(FLOP)} alone.")
        if result["warm"] is None:
            print("No warm cv was given, so a warm cv is costed as a cold one.")
        else:
            warm = result["warm"]
            print(f"{result['warm_cv']}: {warm['seeded']} of {warm['parts']} {short(FLOP)} parts "
                  f"were seeded and {warm['parts'] - warm['seeded']} ran cold. Its CPU was "
                  f"{warm['seconds']:.0f} s, and with two runs for each of its "
                  f"{warm['searches']} seeded searches it would have been {warm['floor']:.0f} s "
                  f"(the floor).")
        verdict = "within" if result["within"] else "over"
        print(f"The estimate is {verdict} the {GOAL_HOURS:g}-hour goal. Pending row:")
    print(row(result, corner))
    return 0 if result["within"] else 1
