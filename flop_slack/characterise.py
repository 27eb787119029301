"""Characterisation of one cell at one corner-voltage."""

import json
import os
import time
from pathlib import Path

import numpy as np

from . import config
from .flop import FlopBench, PointError
from .liberty import shipped
from .measure import Thresholds, edge
from .spice.session import Session, SpiceError
from .table import bilinear

DECKS = Path(__file__).resolve().parent / "decks"
BUILD = Path(os.environ.get("FLOP_SLACK_BUILD", config.ROOT / "build"))

# index at the nominal supply: input slew 10 ps to 1.5 ns, loads from 0.5 fF to max_capacitance
SLEW_FIRST, SLEW_LAST, POINTS = 10e-12, 1.5e-9, 7
LOAD_FIRST = 0.5e-15
STEPS_PER_FO4 = 16
CONSTRAINT_PARTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
REFINE_PCT, REFINE_PS = 2.0, 1.0
NOMINAL_VOLTS = 1.8


def netlist(cell: str) -> Path:
    path = BUILD / "extract" / f"{cell}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"extracted netlist {path} is missing; run make extract")
    return path


def open_session(deck: str, cells: list[str], cv: config.CornerVoltage) -> Session:
    template = (DECKS / deck).read_text()
    includes = [netlist(cell) for cell in cells]
    return Session(template, name=deck, includes=includes, section=cv.corner.section,
                   temp=cv.corner.temp, cache_dir=BUILD / "cache")


def thresholds(cv: config.CornerVoltage) -> Thresholds:
    return Thresholds.from_header(shipped.read_header(cv.corner.header))


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    os.replace(temporary, path)


# FO4
def measure_fo4(cv: config.CornerVoltage, session: Session | None = None) -> dict:
    session = session or open_session("fo4.sp", ["sky130_fd_sc_hd__inv_1"], cv)
    levels = thresholds(cv)
    # a missed window grows the guess eightfold, so twelve runs reach from 50 ps to
    # beyond the 0.5 ms that the slowest corner near threshold could need
    guess = 50e-12
    for _ in range(12):
        step = guess / 64
        ramp = 4 * guess
        start = 10 * guess
        fall = start + ramp + 60 * guess
        stop = fall + ramp + 60 * guess
        params = {"vdd": cv.volts, "in_t1": start, "in_t2": start + ramp,
                  "in_t3": fall, "in_t4": fall + ramp}
        waves = session.run(params, step, stop, ["v(n2)", "v(n3)"])
        delays, slews = [], []
        for input_rising, window in ((True, (start, fall)), (False, (fall, stop))):
            # n2 follows the input, n3 is its inverse
            into = edge(waves["time"], waves["v(n2)"], cv.volts, input_rising, levels, *window)
            out = edge(waves["time"], waves["v(n3)"], cv.volts, not input_rising, levels, *window)
            if into.found and out.found and np.isfinite(out.slew):
                delays.append(out.time - into.time)
                slews.append(out.slew)
        if len(delays) == 2 and all(d > 0 for d in delays):
            fo4 = float(np.mean(delays))
            # accept once the window and step were sized from a guess near the answer
            if abs(fo4 - guess) / fo4 < 0.25:
                return {"cv": cv.name, "fo4": fo4, "rise": delays[1], "fall": delays[0],
                        "rise_slew": slews[1], "fall_slew": slews[0], "step": step}
            guess = fo4
        else:
            guess *= 8
    raise PointError(f"FO4 at {cv.name} did not settle")


def fo4_of(cv: config.CornerVoltage) -> dict:
    path = BUILD / "char" / cv.name / "fo4.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make {path}")
    return json.loads(path.read_text())


# grids
def slew_index(cv: config.CornerVoltage) -> list[float]:
    nominal = config.CornerVoltage(cv.corner, NOMINAL_VOLTS)
    scale = fo4_of(cv)["fo4"] / fo4_of(nominal)["fo4"]
    return [float(x) * scale for x in np.geomspace(SLEW_FIRST, SLEW_LAST, POINTS)]


def load_index(max_capacitance: float) -> list[float]:
    return [float(x) for x in np.geomspace(LOAD_FIRST, max_capacitance, POINTS)]


def refine_limit(value: float, scale: float | None = None) -> float:
    return max(REFINE_PS * 1e-12, REFINE_PCT / 100 * abs(scale if scale is not None else value))


def _midpoints(index):
    return [0.5 * (a + b) for a, b in zip(index[:-1], index[1:])]


def refine_nldm(measure, index_1, index_2, keys, rounds=2):
    """Fill a table and add index points where the arithmetic middle of an interval,
    simulated directly, misses bilinear interpolation."""
    points = {}

    def at(x, y):
        if (x, y) not in points:
            points[(x, y)] = measure(x, y)
        return points[(x, y)]

    def fill():
        return {key: np.array([[at(x, y)[key] for y in index_2] for x in index_1])
                for key in keys}

    def misses(middles, others, axis):
        found = set()
        for middle in middles:
            for other in others:
                x, y = (middle, other) if axis == 1 else (other, middle)
                for key in keys:
                    direct = at(x, y)[key]
                    if abs(bilinear(index_1, index_2, tables[key], x, y) - direct) > refine_limit(direct):
                        found.add(middle)
        return found

    checks = []
    tables = fill()
    for _ in range(rounds):
        add_1 = misses(_midpoints(index_1), index_2, 1)
        add_2 = misses(_midpoints(index_2), index_1, 2)
        checks.append({"axis_1": sorted(add_1), "axis_2": sorted(add_2)})
        if not add_1 and not add_2:
            break
        index_1 = sorted(set(index_1) | add_1)
        index_2 = sorted(set(index_2) | add_2)
        tables = fill()
    return list(index_1), list(index_2), tables, checks, len(points)


# flop characterisation parts
def _flop_bench(cv, session, load_index_values):
    fo4 = fo4_of(cv)["fo4"]

    def simulate(params, step, stop):
        return session.run(params, step, stop, ["v(clk)", "v(d)", "v(q)", "i(vclk)", "i(vd)"])

    return FlopBench(simulate, cv.volts, fo4, thresholds(cv), time_step(cv),
                     constraint_load=load_index_values[2])


def time_step(cv: config.CornerVoltage) -> float:
    """Maximum transient step: a sixteenth of FO4, or of the faster FO4 output edge.

    Near threshold the hvt pull-up sets FO4 while nfet pull-downs stay several times
    faster, so FO4/16 alone left a 2.4 ns fall transition with three steps at tt 0.80 V
    and missed the quarter-step check.
    """
    record = fo4_of(cv)
    return min(record["fo4"], record["rise_slew"], record["fall_slew"]) / STEPS_PER_FO4


def flop_bench(cell: str, cv: config.CornerVoltage):
    """The cell's bench at a cv, with its session and its slew and load indices."""
    shipped_cell = shipped.read_cell(cv.corner.header, cell)
    max_capacitance = float(shipped_cell["pins"]["Q"]["max_capacitance"]) * 1e-12
    loads = load_index(max_capacitance)
    session = open_session(f"{cell}.sp", [cell], cv)
    return _flop_bench(cv, session, loads), session, slew_index(cv), loads


def flop_part(cell: str, cv: config.CornerVoltage, part: str) -> dict:
    bench, session, slews, loads = flop_bench(cell, cv)
    started = time.time()
    result = {"cell": cell, "cv": cv.name, "part": part, "fo4": bench.fo4, "step": bench.step,
              "constraint_load": bench.constraint_load, "failed": []}

    if part == "nldm":
        keys = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        try:
            index_1, index_2, tables, checks, runs = refine_nldm(
                bench.delay_point, slews, loads, keys)
        except (PointError, SpiceError) as error:
            result["failed"].append({"pin": "Q", "timing_type": "rising_edge", "reason": str(error)})
        else:
            result["arcs"] = [{
                "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                "tables": {key: {"index_1": _ns(index_1), "index_2": _pf(index_2),
                                 "values": _ns(tables[key])} for key in keys}}]
            result["refinement"] = checks
            result["runs"] = runs

            # the middle point, and the lightest load at the sharpest slew, where Q is fastest
            result["step_check"] = delay_step_check(bench, [(slews[3], loads[3]),
                                                            (slews[0], loads[0])])

    elif part in CONSTRAINT_PARTS:
        kind, edge_name = part.split("_")
        key = f"{edge_name}_constraint"
        constraint_slews = [slews[0], slews[3], slews[6]]
        try:
            table = constraint_table(bench, kind, edge_name == "rise", constraint_slews)
        except (PointError, SpiceError) as error:
            result["failed"].append({"pin": "D", "timing_type": f"{kind}_rising",
                                     "table": key, "reason": str(error)})
        else:
            result["arcs"] = [{"pin": "D", "related_pin": "CLK", "timing_type": f"{kind}_rising",
                               "tables": {key: {k: table[k] for k in ("index_1", "index_2", "values")}},
                               "reference_cq": {key: table["reference_cq"]},
                               "refinement": {key: table["refinement"]}}]
            result["passfail"] = [dict(table["passfail"], table=key)]
            result["runs"] = table["runs"]

        # time-step check on one constraint point of the cell
        if part == "hold_fall":
            result["step_check"] = constraint_step_check(bench, constraint_slews[1])

    elif part == "pins":
        pins = {}
        for pin in ("CLK", "D"):
            states = [bench.pin_charge(pin, level, slews[3]) for level in (0.0, 1.0)]
            pins[pin] = {key: max(state[key] for state in states) * 1e12
                         for key in ("rise_capacitance", "fall_capacitance")}
            pins[pin]["states"] = [{k: v * 1e12 for k, v in state.items()} for state in states]
        result["pins"] = pins
    else:
        raise ValueError(f"unknown part {part!r}")

    result["seconds"] = time.time() - started
    result["transients"] = session.stats()
    return result


def constraint_table(bench, kind, data_rising, index) -> dict:
    """A constraint table on `index` in both axes, refined once, with the pass-fail value
    at its middle point. Seconds throughout, ns in the record."""
    runs = 0
    points = {}

    def at(x, y, guess):
        nonlocal runs
        if (x, y) not in points:
            point = bench.constraint_point(kind, data_rising, x, y, guess=guess)
            runs += point["runs"]
            points[(x, y)] = point
        return points[(x, y)]

    def fill(grid, seed):
        values = np.zeros((len(grid), len(grid)))
        references = np.zeros_like(values)
        for i, x in enumerate(grid):
            for j, y in enumerate(grid):
                if seed is not None:
                    guess = seed(x, y)
                elif j > 0:
                    guess = values[i, j - 1]
                elif i > 0:
                    guess = values[i - 1, j]
                else:
                    guess = None
                point = at(x, y, guess)
                values[i, j] = point["value"]
                references[i, j] = point["reference_cq"]
        return values, references

    values, references = fill(index, None)

    # centre of every interval cell against bilinear interpolation
    misses, added = [], set()
    for i in range(len(index) - 1):
        for j in range(len(index) - 1):
            x = 0.5 * (index[i] + index[i + 1])
            y = 0.5 * (index[j] + index[j + 1])
            table = bilinear(index, index, values, x, y)
            point = at(x, y, table)
            error = abs(table - point["value"])
            if error > refine_limit(point["value"], point["reference_cq"]):
                misses.append({"clock_slew": x * 1e9, "data_slew": y * 1e9, "error_ps": error * 1e12})
                added.update((x, y))
    grid = list(index)
    if added:
        coarse = (list(index), values)
        grid = sorted(set(index) | added)
        values, references = fill(grid, lambda x, y: bilinear(coarse[0], coarse[0], coarse[1], x, y))

    # pass-fail criterion beside the pushout at the middle point
    middle = index[len(index) // 2]
    pushout = points[(middle, middle)]
    passfail = bench.constraint_point(kind, data_rising, middle, middle, rule="passfail",
                                      guess=pushout["value"])
    runs += passfail["runs"]
    return {"index_1": _ns(grid), "index_2": _ns(grid), "values": _ns(values),
            "reference_cq": _ns(references),
            "refinement": {"misses": misses, "added": _ns(sorted(added))},
            "passfail": {"clock_slew": middle * 1e9, "data_slew": middle * 1e9,
                         "pushout": pushout["value"] * 1e9, "passfail": passfail["value"] * 1e9,
                         "reference_cq": pushout["reference_cq"] * 1e9},
            "runs": runs}


def delay_step_check(bench, points):
    """Clock-to-Q at each point, at the step it was taken with and at a quarter of that.
    The four values must agree within a tenth of the arc bound, 0.2 ps or 0.5%."""
    entries = []
    for slew, load in points:
        coarse = bench.delay_point(slew, load)
        fine = bench.delay_point(slew, load, step=coarse["step"] / 4)
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            limit = max(0.2e-12, 0.005 * abs(coarse[key]))
            entries.append({"quantity": key, "slew": slew, "load": load, "step": coarse[key],
                            "quarter_step": fine[key], "limit": limit,
                            "passed": abs(coarse[key] - fine[key]) <= limit})
    return entries


def constraint_step_check(bench, slew):
    """Write-1 hold at the middle point, at the step and at a quarter of it.

    Both bisections run to a hundredth of the bound inside a bracket of a tenth of the
    bound either side of the first value, which is all the check allows. A value outside
    that bracket is a miss and widens nothing.
    """
    first = bench.constraint_point("hold", False, slew, slew)
    bound = first["bound"]
    limit = bound / 10
    tight = bound / 100
    values = {}
    try:
        for name, step in (("step", bench.step), ("quarter_step", bench.step / 4)):
            values[name] = bench.constraint_point(
                "hold", False, slew, slew, tolerance=tight, step=step, guess=first["value"],
                width=limit, doublings=0)["value"]
        passed = abs(values["step"] - values["quarter_step"]) <= limit
        reason = None
    except PointError as error:
        passed = False
        reason = str(error)
    return [{"quantity": "hold fall_constraint", "step": values.get("step"),
             "quarter_step": values.get("quarter_step"), "limit": limit, "resolution": tight,
             "passed": passed, "reason": reason}]


def _ns(values):
    return (np.asarray(values, dtype=float) * 1e9).tolist()


def _pf(values):
    return (np.asarray(values, dtype=float) * 1e12).tolist()
