"""Characterisation of one cell at one corner-voltage."""

import json
import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config
from .cells import Cell, Part, State, bench_pins, cell as cell_spec
from .constraint import WorstOf
from .flop import FlopBench, LatchBench, PointError, pin_capacitances
from .logic import LogicBench
from .seed import SeedError, part_seed
from .liberty import shipped
from .measure import Thresholds, edge
from .spice.session import Session, SpiceError, empty_counts
from .table import bilinear

DECKS = Path(__file__).resolve().parent / "decks"
BUILD = Path(os.environ.get("FLOP_SLACK_BUILD", config.ROOT / "build"))

# grids at the nominal supply
SLEW_FIRST, SLEW_LAST, POINTS = 10e-12, 1.5e-9, 7
LOAD_FIRST = 0.5e-15
TOP_LOAD_GUESS = 10e-15
TOP_LOAD_RUNS = 8
STEPS_PER_FO4 = 16
# Constraint and pulse-width searches run at twice the clock-to-Q step; their quarter-step
# checks hold that step (doc/design.rst, Time step).
SEARCH_STEPS_PER_FO4 = 8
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


@dataclass(frozen=True)
class Conditions:
    """One corner-voltage with its thresholds, FO4 record, bench step and slew index."""

    cv: config.CornerVoltage
    thresholds: Thresholds
    fo4: dict
    step: float
    slews: tuple

    @property
    def middle_slew(self) -> float:
        return self.slews[len(self.slews) // 2]


def conditions(cv: config.CornerVoltage) -> Conditions:
    record = fo4_of(cv)
    nominal = config.CornerVoltage(cv.corner, NOMINAL_VOLTS)
    scale = record["fo4"] / fo4_of(nominal)["fo4"]
    slews = tuple(float(x) * scale for x in np.geomspace(SLEW_FIRST, SLEW_LAST, POINTS))
    return Conditions(cv, thresholds(cv), record, time_step(record), slews)


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + f".{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1))
    os.replace(temporary, path)


# FO4 of the inv_1 chain
def measure_fo4(cv: config.CornerVoltage, session: Session | None = None,
                levels: Thresholds | None = None) -> dict:
    """FO4 of the inv_1 chain at `cv`, from at most twelve runs whose window follows the guess."""
    session = session or open_session("fo4.sp", ["sky130_fd_sc_hd__inv_1"], cv)
    levels = levels or thresholds(cv)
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
            # n3 inverts n2
            into = edge(waves["time"], waves["v(n2)"], cv.volts, input_rising, levels, *window)
            out = edge(waves["time"], waves["v(n3)"], cv.volts, not input_rising, levels, *window)
            if into.found and out.found and np.isfinite(out.slew):
                delays.append(out.time - into.time)
                slews.append(out.slew)
        if len(delays) == 2 and all(d > 0 for d in delays):
            fo4 = float(np.mean(delays))
            # window sized near the answer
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


# slew and load grids
def load_index(max_capacitance: float) -> list[float]:
    if not (math.isfinite(max_capacitance) and max_capacitance > LOAD_FIRST):
        raise ValueError(f"top load {max_capacitance!r} F is not above {LOAD_FIRST} F")
    return [float(x) for x in np.geomspace(LOAD_FIRST, max_capacitance, POINTS)]


def top_load(transition, target: float, guess: float = TOP_LOAD_GUESS,
             runs: int = TOP_LOAD_RUNS) -> dict:
    """The load at which `transition(load)` reaches `target`, by secant steps from the
    lightest load of the index and `guess`.

    The search ends once the transition is within a tenth of the arc bound of the target,
    max(0.2 ps, 0.5%), and fails after `runs` evaluations.
    """
    if not (math.isfinite(target) and target > 0):
        raise PointError(f"target transition {target!r} s is not a positive number")
    tolerance = max(0.2e-12, 0.005 * target)
    history = []

    def evaluate(load):
        value = transition(load)
        if not math.isfinite(value) or value <= 0:
            raise PointError(f"transition {value!r} s at load {load:g} F")
        history.append((load, value))
        return value

    points = [(LOAD_FIRST, evaluate(LOAD_FIRST)), (guess, evaluate(guess))]
    if points[1][1] < points[0][1]:
        raise PointError(f"transition falls with load: {history}")
    while True:
        (low, low_value), (high, high_value) = points[-2], points[-1]
        if abs(high_value - target) <= tolerance:
            return {"load": high, "transition": high_value, "target": target,
                    "tolerance": tolerance, "history": history}
        if len(history) >= runs:
            raise PointError(f"transition did not reach {target:g} s within {runs} runs: {history}")
        if high_value == low_value:
            raise PointError(f"transition does not change with load: {history}")
        load = high + (target - high_value) * (high - low) / (high_value - low_value)
        if not load > 0:
            raise PointError(f"transition falls with load or stays above {target:g} s: {history}")
        points.append((load, evaluate(load)))


def refine_limit(value: float, scale: float | None = None) -> float:
    """Allowed gap between table and direct run: 1 ps or 2% of `scale`, else of `value`."""
    if not math.isfinite(value):
        raise ValueError(f"value must be finite, not {value!r}")
    if scale is not None and not (math.isfinite(scale) and scale > 0):
        raise ValueError(f"scale must be finite and positive, not {scale!r}")
    return max(REFINE_PS * 1e-12, REFINE_PCT / 100 * abs(scale if scale is not None else value))


def _midpoints(index):
    return [0.5 * (a + b) for a, b in zip(index[:-1], index[1:])]


def refine(node, check, index_1, index_2, keys, rounds):
    """Fill tables of `keys` from `node(x, y, guess)` and add the middle of every interval
    whose midpoint on a grid line fails `check(x, y, table)`, to that axis only.

    After the last of `rounds` rounds the grid is checked once more; misses left then are
    returned in "remaining", never dropped.
    """
    if rounds < 0:
        raise ValueError(f"rounds must not be negative, not {rounds!r}")
    grid = {1: sorted(index_1), 2: sorted(index_2)}
    for axis, index in grid.items():
        if len(index) < 2 or not all(math.isfinite(v) for v in index) \
                or len(set(index)) != len(index):
            raise ValueError(f"index_{axis} {index!r} needs two or more distinct finite values")
    nodes, checked = {}, {}
    runs = 0

    def counted(result):
        nonlocal runs
        runs += result.get("runs", 1)
        return result

    def at(axis, along, line):
        return (along, line) if axis == 1 else (line, along)

    def fill(coarse):
        tables = {key: np.zeros((len(grid[1]), len(grid[2]))) for key in keys}
        for i, x in enumerate(grid[1]):
            for j, y in enumerate(grid[2]):
                if (x, y) not in nodes:
                    # neighbour first, coarser table on refill
                    if coarse is not None:
                        guess = {key: bilinear(coarse[1], coarse[2], coarse[0][key], x, y)
                                 for key in keys}
                    elif j > 0:
                        guess = nodes[(x, grid[2][j - 1])]
                    elif i > 0:
                        guess = nodes[(grid[1][i - 1], y)]
                    else:
                        guess = None
                    point = counted(node(x, y, guess))
                    for key in keys:
                        if not math.isfinite(point[key]):
                            raise PointError(f"{key} at ({x:g}, {y:g}) is {point[key]!r}")
                    nodes[(x, y)] = point
                for key in keys:
                    tables[key][i, j] = nodes[(x, y)][key]
        return tables

    def sweep():
        new, misses = 0, []
        for axis in (1, 2):
            for (a, b), middle in zip(zip(grid[axis][:-1], grid[axis][1:]),
                                      _midpoints(grid[axis])):
                for line in grid[3 - axis]:
                    name = (axis, a, b, line)
                    if name not in checked:
                        # mean of the two nodes
                        ends = nodes[at(axis, a, line)], nodes[at(axis, b, line)]
                        table = {key: 0.5 * (ends[0][key] + ends[1][key]) for key in keys}
                        x, y = at(axis, middle, line)
                        checked[name] = {**counted(check(x, y, table)), "x": x, "y": y,
                                         "axis": axis}
                        # a measured miss is a node as soon as its middle joins the grid
                        if "node" in checked[name]:
                            nodes.setdefault((x, y), checked[name].pop("node"))
                        new += 1
                    if not checked[name]["passed"]:
                        misses.append(checked[name])
        return new, misses

    tables = fill(None)
    history = []
    for done in range(rounds + 1):
        new, misses = sweep()
        last = done == rounds or not misses
        added = {axis: [] if last else sorted({miss["x"] if axis == 1 else miss["y"]
                                               for miss in misses if miss["axis"] == axis})
                 for axis in (1, 2)}
        history.append({"checked": new, "missed": len(misses),
                        "axis_1": added[1], "axis_2": added[2]})
        if last:
            break
        coarse = (tables, grid[1], grid[2])
        grid = {axis: sorted(set(grid[axis]) | set(added[axis])) for axis in (1, 2)}
        tables = fill(coarse)
    remaining = [{k: v for k, v in miss.items() if k not in ("passed", "runs", "probes")}
                 for miss in misses]
    return {"index_1": grid[1], "index_2": grid[2], "tables": tables, "nodes": nodes,
            "rounds": history, "remaining": remaining, "runs": runs}


_TIME_FIELDS = ("table", "direct", "limit", "error", "reference_cq", "bound")


def refinement_record(refined: dict, x_scale: float, y_scale: float) -> dict:
    """The rounds and remaining misses of `refine`, in ns and index units."""
    def times(value):
        if isinstance(value, dict):
            return {key: times(item) for key, item in value.items()}
        return None if value is None else value * 1e9

    rounds = [{**entry, "axis_1": [v * x_scale for v in entry["axis_1"]],
               "axis_2": [v * y_scale for v in entry["axis_2"]]} for entry in refined["rounds"]]
    remaining = []
    for miss in refined["remaining"]:
        entry = {key: times(value) if key in _TIME_FIELDS else value for key, value in miss.items()}
        entry["x"], entry["y"] = miss["x"] * x_scale, miss["y"] * y_scale
        remaining.append(entry)
    return {"rounds": rounds, "remaining": remaining}


NLDM_KEYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def refine_nldm(measure, index_1, index_2, rounds=2, keys=NLDM_KEYS) -> dict:
    """NLDM tables of `keys` from `measure(slew, load)`, refined by direct runs at interval
    middles. A checked middle that becomes a node is not run again."""
    known = {}

    def at(x, y):
        fresh = (x, y) not in known
        if fresh:
            known[(x, y)] = measure(x, y)
        return {**known[(x, y)], "runs": 1 if fresh else 0}

    def check(x, y, table):
        direct = at(x, y)
        limits = {key: refine_limit(direct[key]) for key in keys}
        missed = [key for key in keys if abs(table[key] - direct[key]) > limits[key]]
        return {"passed": not missed, "keys": missed, "table": table,
                "direct": {key: direct[key] for key in keys}, "limit": limits,
                "runs": direct["runs"]}

    refined = refine(lambda x, y, guess: at(x, y), check, index_1, index_2, keys, rounds)
    # one remaining entry per missed table
    refined["remaining"] = [
        {"x": miss["x"], "y": miss["y"], "axis": miss["axis"], "key": key,
         "table": miss["table"][key], "direct": miss["direct"][key],
         "error": miss["table"][key] - miss["direct"][key], "limit": miss["limit"][key]}
        for miss in refined["remaining"] for key in miss["keys"]]
    return refined


# flop characterisation parts
def time_step(record: dict, steps: float = STEPS_PER_FO4) -> float:
    """Maximum transient step: a sixteenth of FO4, or of the faster FO4 output edge.

    Near threshold the hvt pull-up sets FO4 while the nfet pull-downs stay several times
    faster, and FO4/16 alone resolves their edges too coarsely.
    """
    return min(record["fo4"], record["rise_slew"], record["fall_slew"]) / steps


def bench_step(where: Conditions, part: Part | None) -> float:
    """The step of a part's bench: searched kinds take twice the clock-to-Q step."""
    if part is not None and part.kind in ("constraint", "pulse"):
        return time_step(where.fo4, SEARCH_STEPS_PER_FO4)
    return where.step


def limits_of(cell: str, cv: config.CornerVoltage) -> dict:
    path = BUILD / "char" / cv.name / f"{cell}.load.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make {path}")
    record = json.loads(path.read_text())
    if record.get("failed"):
        raise PointError(f"{cell} at {cv.name} has no top load: {record['failed'][0]['reason']}")
    return record


def flop_bench(cell: str, where: Conditions, constraint_load: float | None = None,
               part: Part | None = None, state: State | None = None,
               session: Session | None = None):
    """The cell's bench for one part and side state, and its session. The part and the
    state set which deck pin moves as data and which are held. Benches of one part's
    states share its session."""
    spec: Cell = cell_spec(cell)
    session = session or open_session(f"{cell}.sp", [cell], where.cv)
    deck_pins = list(spec.pins.values())
    output = spec.output.lower()
    saved = ([f"v({pin})" for pin in deck_pins] + [f"v({output})"]
             + [f"i(v{pin})" for pin in deck_pins])

    def simulate(params, step, stop):
        return session.run(params, step, stop, saved)

    def on_role(name):
        session.role = name

    part = part or next(entry for entry in spec.parts if entry.kind in ("nldm", "logic"))
    if part.kind == "logic" and state is None and part.states:
        state = part.states[0]
    data, held, prelude = bench_pins(spec, part, state)
    options = dict(constraint_load=constraint_load, clock_pin=spec.clock, data_pin=data,
                   held=held, on_role=on_role, output=output)
    if spec.clock is None:
        bench = LogicBench(simulate, where.cv.volts, where.fo4["fo4"], where.thresholds,
                           bench_step(where, part), sense=part.sense or "positive_unate",
                           **options)
    else:
        kind = LatchBench if spec.latch else FlopBench
        bench = kind(simulate, where.cv.volts, where.fo4["fo4"], where.thresholds,
                     bench_step(where, part), next_state=spec.next_state, prelude=prelude,
                     **options)
    if part is not None and part.kind == "constraint":
        bench.shared_span = (where.slews[0], where.slews[-1])
    return bench, session


def load_part(cell: str, cv: config.CornerVoltage) -> dict:
    """Q's own limits at a cv: the load at which its slower edge reaches the top of the slew
    index at the middle clock slew."""
    where = conditions(cv)
    spec = cell_spec(cell)
    started = time.time()
    target = where.slews[-1]
    result = {"cell": cell, "cv": cv.name, "part": "load", "clock_slew": where.middle_slew,
              "pin": spec.output, "failed": []}
    transition, session = output_transition(cell, where)

    try:
        found = top_load(transition, target)
    except (PointError, SpiceError) as error:
        result["failed"].append({"pin": spec.output, "timing_type": "limits",
                                 "reason": str(error)})
    else:
        result.update({"max_capacitance": found["load"], "max_transition": target,
                       "transition": found["transition"], "tolerance": found["tolerance"],
                       "history": found["history"]})
    result["seconds"] = time.time() - started
    result["transients"] = session.stats()
    return result


def output_transition(cell: str, where: Conditions):
    """(transition(load), session): the output's slower transition at the middle input slew
    and `load`. A combinational output takes the slowest edge over every arc and side state,
    a flop's Q that of clock-to-Q."""
    spec = cell_spec(cell)
    bench, session = flop_bench(cell, where)
    if spec.clock is None:
        measures = [flop_bench(cell, where, None, part, state, session)[0].logic_point
                    for part in spec.parts if part.kind == "logic" for state in part.states]
    else:
        measures = [bench.delay_point]

    def transition(load):
        points = [measure(where.middle_slew, load) for measure in measures]
        return max(max(point["rise_transition"], point["fall_transition"]) for point in points)

    return transition, session


def part_failure(spec: Cell, part: Part, reason: str) -> dict:
    """The failure record of a whole part; a cell without pin capacitance is not written."""
    if part.kind == "pins":
        return {"pin": "*", "timing_type": "*", "reason": f"pin capacitance: {reason}"}
    failure = {"pin": part.pin, "timing_type": part.timing_type, "reason": reason}
    if part.kind == "constraint":
        failure["table"] = part.table
    return failure


def worst_of(records: list, keys) -> dict:
    """Every table of `keys` at its own worst, the largest value over the side states'
    `records`, with the state that gave it. An arc without a `when` must cover every state,
    and the state with the slower delay need not give the slower transition."""
    if not records:
        raise ValueError("no side states to take the worst of")
    worst = {"state": {}}
    for key in keys:
        values = [record[key] for record in records]
        for record, value in zip(records, values):
            if not math.isfinite(value):
                raise PointError(f"{key} {value!r} in state {record.get('state')!r}")
        picked = int(np.argmax(values))
        worst[key] = values[picked]
        worst["state"][key] = records[picked].get("state")
    # a quarter-step rerun goes finer than the finest step any state took
    worst["step"] = min(record["step"] for record in records)
    return worst


def slowest(measure, states, keys):
    """At each point, every table of `keys` at its worst over the states (`worst_of`)."""
    def at(x, y, step=None):
        return worst_of([dict(measure(state, (x, y), step), state=state) for state in states],
                        keys)
    return at


def flop_part(cell: str, cv: config.CornerVoltage, name: str, warm: bool = False) -> dict:
    """One part's record. A warm part takes its search starts from the same part at the cv
    0.1 V above where that part passed (seed.part_seed), and runs cold otherwise."""
    spec = cell_spec(cell)
    part = spec.part(name)
    if part.kind == "load":
        raise ValueError("the load part is made by load_part")
    started = time.time()
    where = conditions(cv)
    slews = list(where.slews)
    result = {"cell": cell, "cv": cv.name, "part": name, "fo4": where.fo4["fo4"],
              "step": bench_step(where, part), "failed": [],
              "start": {"seeded_from": None, "reason": "cold"},
              "seconds": 0.0, "transients": empty_counts()}

    # seeds from the cv above, never a prerequisite
    seeds = {}
    if warm:
        try:
            found = part_seed(cell, name, cv, BUILD / "char")
        except SeedError as error:
            result["failed"].append(part_failure(spec, part, f"seed: {error}"))
            result["seconds"] = time.time() - started
            return result
        result["start"] = {"seeded_from": found["seeded_from"], "reason": found["reason"]}
        seeds = found["tables"] if found["seeded_from"] else {}

    # every part stands on the load index, so a failed top load fails them all
    try:
        loads = load_index(limits_of(cell, cv)["max_capacitance"])
    except PointError as error:
        result["failed"].append(part_failure(spec, part, str(error)))
        result["seconds"] = time.time() - started
        return result
    bench, session = flop_bench(cell, where, constraint_load=loads[2], part=part)
    result["constraint_load"] = bench.constraint_load
    constraint_slews = [slews[0], slews[3], slews[6]]
    label = {"pin": part.pin, "related_pin": part.related, "timing_type": part.timing_type}

    try:
        if part.kind in ("nldm", "data", "clear", "logic"):
            keys = part.tables
            if part.kind == "logic":
                label["timing_sense"] = part.sense
            if part.kind == "logic" and len(part.states) == 1:
                measure = bench.logic_point
            elif part.kind == "logic" or (part.kind == "nldm" and part.states):
                # Each table takes its own slowest side state at every point: the group has
                # no `when`, and states cross within a table (doc/design.rst, Side states).
                benches = {state: flop_bench(cell, where, loads[2], part, state, session)[0]
                           for state in part.states}
                method = "logic_point" if part.kind == "logic" else "delay_point"

                def state_at(state, point, step=None):
                    return getattr(benches[state], method)(*point, step=step)

                measure = slowest(state_at, part.states, keys)
                result["side_state"] = every_state(
                    part.related if part.kind == "logic" else "Q", part.states)
            elif part.kind == "nldm":
                measure = bench.delay_point
            elif part.kind == "data":
                measure = bench.data_delay_point
            else:
                # each table takes its own slowest clock level at every point
                states = (0.0, 1.0)

                def clear_at(state, point, step=None):
                    return bench.clear_point(*point, step=step, clock_level=state)

                measure = slowest(clear_at, states, keys)
                result["side_state"] = every_state("CLK", states)

            with bench.role("delay"):
                refined = refine_nldm(measure, slews, loads, keys=keys)
            result["arcs"] = [{
                **label,
                "tables": {key: {"index_1": _ns(refined["index_1"]),
                                 "index_2": _pf(refined["index_2"]),
                                 "values": _ns(refined["tables"][key])} for key in keys},
                "refinement": {"delay": refinement_record(refined, 1e9, 1e12)}}]
            result["runs"] = refined["runs"]
            # middle and fastest points
            with bench.role("step_check"):
                result["step_check"] = delay_step_check(measure, [(slews[3], loads[3]),
                                                                  (slews[0], loads[0])], keys)

        elif part.kind == "constraint":
            if part.states:
                # A table over two or more side states takes the worst of them at every node,
                # check and unseen point (doc/design.rst, Side states).
                bench = states_bench(state_benches(cell, where, loads[2], part, session))
                result["side_state"] = every_state(part.pin, part.states)
            table = constraint_table(bench, part.constraint, part.data_rising, constraint_slews,
                                     constraint_slews, seed=seeds.get(part.table))
            result["arcs"] = [{**label,
                               "tables": {part.table: {k: table[k] for k in
                                                       ("index_1", "index_2", "values")}},
                               "reference_cq": {part.table: table["reference_cq"]},
                               "refinement": {part.table: table["refinement"]}}]
            result["passfail"] = [dict(table["passfail"], table=part.table)]
            result["runs"] = table["runs"]
            result["seed_error"] = {part.table: table["seed_error"]}
            result["references"] = [
                {"kind": kind, "data_rising": rising, "held_slew": held * 1e9,
                 "low": entry["low"] * 1e9, "high": entry["high"] * 1e9,
                 "gain": entry["gain"], "shared": entry["shared"]}
                for (kind, rising, held, *_), entry in sorted(
                    bench.reference_log.items(), key=lambda item: str(item[0]))]
            if part.step_check:
                with bench.role("step_check"):
                    result["step_check"] = constraint_step_check(
                        bench, constraint_slews[1], part.constraint, part.data_rising,
                        part.table, first=table["middle"])

        elif part.kind == "pulse":
            # The least width bends with slew once pulses are clipped, so pulse tables take
            # the whole slew index rather than the constraints' three points.
            tables, runs = {}, 0
            for table_name, pulse, levels in part.pulses:
                table = pulse_table(bench, pulse, levels, slews, seed=seeds.get(table_name))
                tables[table_name] = table
                runs += table["runs"]
            result["arcs"] = [{**label,
                               "tables": {key: {"index_1": t["index_1"], "values": t["values"]}
                                          for key, t in tables.items()},
                               "reference_cq": {key: t["reference_cq"] for key, t in tables.items()},
                               "pulses": {key: t["points"] for key, t in tables.items()}}]
            result["runs"] = runs
            # the first table's widest side level at the middle slew
            table_name, pulse, _ = part.pulses[0]
            middle = tables[table_name]["points"][len(slews) // 2]
            first = tables[table_name]["raw"][len(slews) // 2]
            level = max(middle["levels"], key=lambda entry: entry["value"])["level"]
            with bench.role("step_check"):
                result["step_check"] = pulse_step_check(
                    bench, pulse, level, slews[len(slews) // 2], table_name,
                    first=first[level])
            result["seed_error"] = {key: t["seed_error"] for key, t in tables.items()}

        else:
            pins = {}
            for pin, deck_pin in spec.pins.items():
                others = [other for other in spec.pins.values() if other != deck_pin]
                states = []
                for number in range(2 ** len(others)):
                    side = {other: float((number >> k) & 1) for k, other in enumerate(others)}
                    charge = bench.pin_charge(deck_pin, side, where.middle_slew)
                    states.append({**charge, "side": side})
                pins[pin] = {key: value * 1e12 for key, value in pin_capacitances(
                    [{k: v for k, v in state.items() if k != "side"} for state in states]).items()}
                pins[pin]["states"] = [{k: (v * 1e12 if k != "side" else v) for k, v in state.items()}
                                       for state in states]
            result["pins"] = pins
    except (PointError, SpiceError) as error:
        result["failed"].append(part_failure(spec, part, str(error)))
        result.pop("arcs", None)

    result["undecided"] = list(bench.undecided)
    result["seconds"] = time.time() - started
    result["transients"] = session.stats()
    return result


def every_state(pin: str, states) -> dict:
    """The record of a part whose tables take the worst over all its side states."""
    names = [state.name if isinstance(state, State) else state for state in states]
    return {"pin": pin, "states": names}


def states_bench(benches: dict):
    """The bench a constraint table is built on, from its side states' benches by name: the
    one state's, or the worst over two or more at every point (WorstOf)."""
    if not benches:
        raise ValueError("a constraint part with side states needs one bench or more")
    return WorstOf(benches) if len(benches) > 1 else next(iter(benches.values()))


def state_benches(cell, where, constraint_load, part, session, names=None) -> dict:
    """A bench for each of the part's side states (those named, when given), by name."""
    states = [state for state in part.states if names is None or state.name in names]
    if names is not None and len(states) != len(set(names)):
        raise ValueError(f"{part.name} has no side states {sorted(set(names) - {s.name for s in states})}")
    return {state.name: flop_bench(cell, where, constraint_load, part, state, session)[0]
            for state in states}


def pulse_table(bench, pulse, levels, slews, seed=None) -> dict:
    """Least pulse width at each slew, the largest over the side levels, in ns. Each side
    level's search starts from `seed(slew)` (a warm start) moved by its error at the slew
    before, or from a straight line through its widths at the slews before."""
    values, references, points, runs = [], [], [], 0
    taken = {level: [] for level in levels}
    seed_errors, raw = [], []
    bias = {level: 0.0 for level in levels}
    for slew in slews:
        found = []
        for level in levels:
            before = taken[level]
            options = {}
            if seed is not None:
                options["guess"] = seed(slew) + bias[level]
            elif len(before) >= 2:
                (a, first), (b, second) = before[-2], before[-1]
                options["guess"] = _line(a, first["value"], b, second["value"], slew)
            elif before:
                options["guess"] = before[-1][1]["value"]
            if before:
                options["slope"] = before[-1][1].get("slope")
            with bench.role("pulse"):
                point = bench.pulse_point(pulse, level, slew, **options)
            if seed is not None:
                seed_errors.append(abs(point["value"] - options["guess"]) / (point["bound"] / 10))
                bias[level] = point["value"] - (options["guess"] - bias[level])
            taken[level].append((slew, point))
            found.append(dict(point, level=level))
        runs += sum(entry["runs"] for entry in found)
        worst = max(found, key=lambda entry: entry["value"])
        values.append(worst["value"] * 1e9)
        references.append(worst["reference_cq"] * 1e9)
        points.append({"slew": slew * 1e9, "pulse": pulse,
                       "levels": [{"level": e["level"], "value": e["value"] * 1e9,
                                   "clipped": e["clipped"], "peak": e["peak"]}
                                  for e in found]})
        raw.append({e["level"]: e for e in found})
    seed_errors.sort()
    return {"index_1": _ns(slews), "values": values, "reference_cq": references,
            "points": points, "raw": raw, "runs": runs,
            "seed_error": ({"nodes": len(seed_errors), "median": seed_errors[len(seed_errors) // 2],
                            "largest": seed_errors[-1]} if seed_errors else None)}


def _line(a, first, b, second, at):
    """The straight line through (a, first) and (b, second), read at `at`."""
    return second + (second - first) * (at - b) / (b - a)


def _trend(done, x, y):
    """A guess at (x, y) from the nodes already taken on its grid lines: a straight line
    through the two nearest before it along axis 2, else along axis 1, else the nearest one.
    Returns (guess, slope of the nearest) or (None, None)."""
    for axis in (2, 1):
        line = sorted(((at[1] if axis == 2 else at[0]), point) for at, point in done.items()
                      if (at[0] == x if axis == 2 else at[1] == y)
                      and (at[1] < y if axis == 2 else at[0] < x))
        if len(line) >= 2:
            (a, first), (b, second) = line[-2], line[-1]
            guess = _line(a, first["value"], b, second["value"], y if axis == 2 else x)
            return guess, second.get("slope")
        if line:
            return line[-1][1]["value"], line[-1][1].get("slope")
    return None, None


def constraint_table(bench, kind, data_rising, index_1, index_2, rounds=2,
                     seed=None) -> dict:
    """A constraint table on clock slews `index_1` and data slews `index_2`, refined by
    bracket checks, with the pass-fail value at its middle point. Seconds here, ns in the record.

    A node starts its search from the runs of a check made at the same point, else from the
    coarser table on a refill, else from `seed(x, y)` (a warm start) moved by the error of
    the last seeded node, else from a straight line through the nodes before it. The error of
    each seeded guess is recorded in tolerances."""
    done, checks, seed_errors = {}, {}, []
    bias = [0.0]

    def node(x, y, guess):
        check = checks.get((x, y))
        options = {}
        trend, slope = _trend(done, x, y)
        if check is not None and check.get("probes"):
            options = {"guess": check["table"], "known": check["probes"]}
        elif guess is not None and "bound" not in guess:
            # refill: the coarser table
            options = {"guess": guess["value"]}
        elif seed is not None:
            # the error of the last seeded node moves the next seed
            options = {"guess": seed(x, y) + bias[0], "seeded": True}
        elif trend is not None:
            options = {"guess": trend}
        seeded = options.pop("seeded", False)
        with bench.role("node"):
            point = bench.constraint_point(kind, data_rising, x, y, slope=slope, **options)
        if seeded:
            seed_errors.append((point["value"] - options["guess"]) / (point["bound"] / 10))
            bias[0] = point["value"] - (options["guess"] - bias[0])
        done[(x, y)] = point
        return point

    def check(x, y, table):
        value = table["value"]
        with bench.role("check"):
            found = bench.constraint_check(kind, data_rising, x, y, value,
                                           lambda reference_cq: refine_limit(value, reference_cq))
        found = dict(found, table=value)
        checks[(x, y)] = found
        if found["passed"]:
            return found
        # A miss is searched as a node would be, from the check's own runs, so its value can
        # serve as one and its error is resolved as finely as an unseen point's.
        found.update(direct=None, error=None, bound=None, reason=None)
        try:
            with bench.role("miss"):
                point = bench.constraint_point(kind, data_rising, x, y, guess=value,
                                               known=found["probes"],
                                               slope=_trend(done, x, y)[1])
        except PointError as error:
            found["reason"] = str(error)
        else:
            done[(x, y)] = point
            found.update(direct=point["value"], error=value - point["value"],
                         bound=point["bound"], runs=found["runs"] + point["runs"], node=point)
        return found

    refined = refine(node, check, index_1, index_2, ("value", "reference_cq"), rounds)
    for found in checks.values():
        found.pop("probes", None)

    # pass-fail at the middle point
    middle = (index_1[len(index_1) // 2], index_2[len(index_2) // 2])
    pushout = refined["nodes"][middle]
    with bench.role("passfail"):
        passfail = bench.constraint_point(kind, data_rising, *middle, rule="passfail",
                                          guess=pushout["value"])
    errors = sorted(abs(error) for error in seed_errors)
    return {"index_1": _ns(refined["index_1"]), "index_2": _ns(refined["index_2"]),
            "values": _ns(refined["tables"]["value"]),
            "reference_cq": _ns(refined["tables"]["reference_cq"]),
            "refinement": refinement_record(refined, 1e9, 1e9),
            "passfail": {"clock_slew": middle[0] * 1e9, "data_slew": middle[1] * 1e9,
                         "pushout": pushout["value"] * 1e9, "passfail": passfail["value"] * 1e9,
                         "reference_cq": pushout["reference_cq"] * 1e9},
            "seed_error": ({"nodes": len(errors), "median": errors[len(errors) // 2],
                            "largest": errors[-1]} if errors else None),
            "middle": pushout, "runs": refined["runs"] + passfail["runs"]}


def delay_step_check(measure, points, keys=NLDM_KEYS):
    """Each table of `keys` at each point, at the step it was taken with and at a quarter of
    that. The values must agree within a tenth of the arc bound, 0.2 ps or 0.5%."""
    entries = []
    for slew, load in points:
        coarse = measure(slew, load)
        fine = measure(slew, load, step=coarse["step"] / 4)
        for key in keys:
            limit = max(0.2e-12, 0.005 * abs(coarse[key]))
            entries.append({"quantity": key, "slew": slew, "load": load, "step": coarse[key],
                            "quarter_step": fine[key], "limit": limit,
                            "passed": abs(coarse[key] - fine[key]) <= limit})
    return entries


def constraint_step_check(bench, slew, kind="hold", data_rising=False, table="fall_constraint",
                          first=None):
    """A constraint at the middle slews of both pins, at the step and at a quarter of it.
    `first` is the table's own node there, when the table has one. A table over every side
    state checks the state that gave its node, because the narrow searches of the check
    cannot reach a milder state's boundary far below it."""
    if isinstance(bench, WorstOf) and first is not None and first.get("state") in bench.benches:
        bench = bench.benches[first["state"]]
    def point(**options):
        return bench.constraint_point(kind, data_rising, slew, slew, **options)
    return _bisected_step_check(point, bench.step, f"{kind} {table}", first, slew=slew)


def pulse_step_check(bench, pulse, level, slew, table, first=None):
    """A least pulse width at one slew and side level, at the step and at a quarter of it.
    `first` is the table's own point there, when the table has one."""
    def point(**options):
        return bench.pulse_point(pulse, level, slew, **options)
    return _bisected_step_check(point, bench.step, f"{pulse} pulse {table}", first, slew=slew,
                                level=level)


def _bisected_step_check(point, step, quantity, first=None, **where):
    """A bisected value (`first`, or bisected here), then again at `step` and at a quarter
    of it.

    Both searches run to a hundredth of the bound within a tenth of the bound either side
    of the first value, which is all the check allows. A value outside that reach is a miss
    and widens nothing.
    """
    first = first or point()
    bound = first["bound"]
    limit = bound / 10
    tight = bound / 100
    values = {}
    try:
        for name, size in (("step", step), ("quarter_step", step / 4)):
            values[name] = point(tolerance=tight, step=size, guess=first["value"], width=limit,
                                 doublings=0, slope=first.get("slope"))["value"]
        passed = abs(values["step"] - values["quarter_step"]) <= limit
        reason = None
    except PointError as error:
        passed = False
        reason = str(error)
    return [{"quantity": quantity, **where, "step": values.get("step"),
             "quarter_step": values.get("quarter_step"), "limit": limit, "resolution": tight,
             "passed": passed, "reason": reason}]


def _ns(values):
    return (np.asarray(values, dtype=float) * 1e9).tolist()


def _pf(values):
    return (np.asarray(values, dtype=float) * 1e12).tolist()
