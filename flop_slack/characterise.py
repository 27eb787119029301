"""Characterisation of one cell at one corner-voltage."""

import json
import os
import time
from pathlib import Path

import numpy as np

from . import config, kit
from .flop import FlopBench, PointError
from .liberty import shipped
from .measure import Thresholds, edge
from .spice.session import Session, SpiceError
from .stimulus import Waveform
from .table import bilinear

DECKS = Path(__file__).resolve().parent / "decks"
BUILD = Path(os.environ.get("FLOP_SLACK_BUILD", config.ROOT / "build"))

# index at the nominal supply: input slew 10 ps to 1.5 ns, loads from 0.5 fF to max_capacitance
SLEW_FIRST, SLEW_LAST, POINTS = 10e-12, 1.5e-9, 7
LOAD_FIRST = 0.5e-15
STEPS_PER_FO4 = 16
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
    guess = 50e-12
    for _ in range(8):
        step = guess / 64
        ramp = 4 * guess
        start = 10 * guess
        fall = start + ramp + 60 * guess
        stop = fall + ramp + 60 * guess
        params = {"vdd": cv.volts, "in_t1": start, "in_t2": start + ramp,
                  "in_t3": fall, "in_t4": fall + ramp}
        waves = session.run(params, step, stop, ["v(n2)", "v(n3)"])
        delays = []
        for input_rising, window in ((True, (start, fall)), (False, (fall, stop))):
            # n2 follows the input, n3 is its inverse
            into = edge(waves["time"], waves["v(n2)"], cv.volts, input_rising, levels, *window)
            out = edge(waves["time"], waves["v(n3)"], cv.volts, not input_rising, levels, *window)
            if into.found and out.found:
                delays.append(out.time - into.time)
        if len(delays) == 2 and all(d > 0 for d in delays):
            fo4 = float(np.mean(delays))
            if fo4 < 4 * guess and fo4 > guess / 4:
                # accept once the window and step were sized from a guess near the answer
                if abs(fo4 - guess) / fo4 < 0.25:
                    return {"cv": cv.name, "fo4": fo4, "rise": delays[1], "fall": delays[0],
                            "step": step}
            guess = fo4
        else:
            guess *= 4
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

    return FlopBench(simulate, cv.volts, fo4, thresholds(cv), fo4 / STEPS_PER_FO4,
                     constraint_load=load_index_values[2])


def flop_part(cell: str, cv: config.CornerVoltage, part: str) -> dict:
    shipped_cell = shipped.read_cell(cv.corner.header, cell)
    max_capacitance = float(shipped_cell["pins"]["Q"]["max_capacitance"]) * 1e-12
    loads = load_index(max_capacitance)
    slews = slew_index(cv)
    session = open_session(f"{cell}.sp", [cell], cv)
    bench = _flop_bench(cv, session, loads)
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

            # time-step check at the middle grid point
            x, y = slews[3], loads[3]
            coarse = bench.delay_point(x, y)
            fine = bench.delay_point(x, y, step=bench.step / 4)
            result["step_check"] = []
            for key in keys:
                limit = max(0.2e-12, 0.005 * abs(coarse[key]))
                result["step_check"].append({
                    "quantity": key, "step": coarse[key], "quarter_step": fine[key],
                    "limit": limit, "passed": abs(coarse[key] - fine[key]) <= limit})

    elif part in ("setup", "hold"):
        constraint_slews = [slews[0], slews[3], slews[6]]
        arcs = {}
        passfail = []
        runs = 0
        for data_rising, key in ((True, "rise_constraint"), (False, "fall_constraint")):
            try:
                values = np.zeros((3, 3))
                references = np.zeros((3, 3))
                for i, clock_slew in enumerate(constraint_slews):
                    for j, data_slew in enumerate(constraint_slews):
                        point = bench.constraint_point(part, data_rising, clock_slew, data_slew)
                        values[i, j] = point["value"]
                        references[i, j] = point["reference_cq"]
                        runs += point["runs"]
                index_1, index_2, values, refinement, extra = refine_constraint(
                    bench, part, data_rising, constraint_slews, values, references)
                runs += extra
                arcs[key] = {"index_1": _ns(index_1), "index_2": _ns(index_2),
                             "values": _ns(values), "reference_cq": _ns(references),
                             "refinement": refinement}

                # pass-fail criterion beside the pushout at the middle point
                middle = bench.constraint_point(part, data_rising, constraint_slews[1],
                                                constraint_slews[1], rule="passfail")
                runs += middle["runs"]
                passfail.append({"table": key, "clock_slew": constraint_slews[1] * 1e9,
                                 "data_slew": constraint_slews[1] * 1e9,
                                 "pushout": values[1, 1] * 1e9 if len(index_1) == 3 else
                                 float(bilinear(index_1, index_2, values, constraint_slews[1],
                                                constraint_slews[1])) * 1e9,
                                 "passfail": middle["value"] * 1e9,
                                 "reference_cq": middle["reference_cq"] * 1e9})
            except (PointError, SpiceError) as error:
                result["failed"].append({"pin": "D", "timing_type": f"{part}_rising",
                                         "table": key, "reason": str(error)})
        if len(arcs) == 2:
            result["arcs"] = [{"pin": "D", "related_pin": "CLK", "timing_type": f"{part}_rising",
                               "tables": {key: {k: v for k, v in table.items()
                                                if k in ("index_1", "index_2", "values")}
                                          for key, table in arcs.items()},
                               "reference_cq": {key: table["reference_cq"]
                                                for key, table in arcs.items()},
                               "refinement": {key: table["refinement"]
                                              for key, table in arcs.items()}}]
        result["passfail"] = passfail
        result["runs"] = runs

        if part == "hold":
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
    result["transients"] = session.stats() if hasattr(session, "stats") else None
    return result


def refine_constraint(bench, kind, data_rising, index, values, references):
    """Check the centre of every interval cell and add both middles where it misses."""
    runs = 0
    misses = []
    add = set()
    for i in range(len(index) - 1):
        for j in range(len(index) - 1):
            x = 0.5 * (index[i] + index[i + 1])
            y = 0.5 * (index[j] + index[j + 1])
            point = bench.constraint_point(kind, data_rising, x, y)
            runs += point["runs"]
            table = bilinear(index, index, values, x, y)
            error = abs(table - point["value"])
            if error > refine_limit(point["value"], point["reference_cq"]):
                misses.append({"clock_slew": x * 1e9, "data_slew": y * 1e9,
                               "error_ps": error * 1e12})
                add.update((x, y))
    if not add:
        return index, index, values, {"misses": misses}, runs

    # rebuild on the union grid; points already taken come from the cache
    grid = sorted(set(index) | add)
    table = np.zeros((len(grid), len(grid)))
    refs = np.zeros_like(table)
    for i, x in enumerate(grid):
        for j, y in enumerate(grid):
            point = bench.constraint_point(kind, data_rising, x, y)
            runs += point["runs"]
            table[i, j] = point["value"]
            refs[i, j] = point["reference_cq"]
    references.resize(refs.shape, refcheck=False)
    references[...] = refs
    return grid, grid, table, {"misses": misses, "added": [g * 1e9 for g in sorted(add)]}, runs


def constraint_step_check(bench, slew):
    coarse = bench.constraint_point("hold", False, slew, slew, tolerance=None)
    bound = coarse["bound"]
    tight = bound / 100
    coarse = bench.constraint_point("hold", False, slew, slew, tolerance=tight)
    fine = bench.constraint_point("hold", False, slew, slew, tolerance=tight,
                                  step=bench.step / 4)
    difference = abs(coarse["value"] - fine["value"])
    return [{"quantity": "hold fall_constraint", "step": coarse["value"],
             "quarter_step": fine["value"], "limit": bound / 10,
             "passed": difference <= bound / 10}]


def _ns(values):
    return (np.asarray(values, dtype=float) * 1e9).tolist()


def _pf(values):
    return (np.asarray(values, dtype=float) * 1e12).tolist()
