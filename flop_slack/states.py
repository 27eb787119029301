"""Every side state of a when-less group against the written table, at its grid nodes."""

import json
import math
import time
from pathlib import Path

from liberty.parser import parse_liberty

from .cells import cell as cell_spec
from .bench import BOUND_PCT, BOUND_PS
from .characterise import (BUILD, conditions, flop_bench, limits_of, load_index,
                           open_session)
from .flop import PointError, bound
from .spice.session import SpiceError

STATE_KINDS = ("constraint", "logic", "nldm", "clear")
# The clear arc's side state is the clock level (characterise.flop_part).
CLOCK_LEVELS = (0.0, 1.0)
# written index values carry ten significant digits
INDEX_RTOL = 1e-7


class StatesError(RuntimeError):
    pass


def _text(value) -> str:
    return str(value).strip('"')


def written_tables(path: Path) -> dict:
    """{(cell, pin, related_pin, timing_type, timing_sense, table): (index_1, index_2,
    values)} of every two-index table of the file, in its own units (ns and pF here).
    timing_sense is None where the group has none."""
    if not path.is_file():
        raise StatesError(f"library {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:  # the parser raises its own types on garbled text
        raise StatesError(f"library {path} cannot be read: {error}")
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                sense = timing["timing_sense"]
                head = (_text(cell.args[0]), _text(pin.args[0]), _text(timing["related_pin"]),
                        _text(timing["timing_type"]), None if sense is None else _text(sense))
                for group in timing.groups:
                    if not group.get_attributes("index_2"):
                        continue
                    values = [list(row) for row in group.get_array("values")]
                    found[(*head, group.group_name)] = (
                        list(group.get_array("index_1")[0]),
                        list(group.get_array("index_2")[0]), values)
    return found


def state_parts(cell: str) -> list:
    """The cell's parts whose tables stand for two or more side states, with those states."""
    parts = []
    for part in cell_spec(cell).parts:
        if part.kind == "clear":
            parts.append((part, CLOCK_LEVELS))
        elif part.kind in STATE_KINDS and len(part.states) > 1:
            parts.append((part, part.states))
    return parts


def group_of(cell: str, part) -> tuple:
    """(pin, related_pin, timing_type, timing_sense) of the group a part writes; the sense
    is None where the group's sense is not the part's own."""
    if part.kind == "constraint":
        return part.pin, part.related, part.timing_type, None
    return part.pin, part.related, part.timing_type, part.sense


def _position(index, value, name) -> int:
    """Where `value` (seconds or farads, already in the file's units) stands in a written
    index; a base node missing from it is a garbled or foreign table."""
    for number, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=INDEX_RTOL):
            return number
    raise StatesError(f"{name}: grid value {value:g} is not in the written index {index}")


def _tables_of(tables: dict, cell: str, part) -> dict:
    """The written tables of one part, by table name; empty where the group is left out."""
    pin, related, timing_type, sense = group_of(cell, part)
    names = (part.table,) if part.kind == "constraint" else part.tables
    found = {}
    for (c, p, r, t, s, name), table in tables.items():
        if (c, p, r, t) == (cell, pin, related, timing_type) and name in names \
                and (sense is None or s == sense):
            found[name] = table
    return found


def _state_name(state) -> str:
    return state.name if hasattr(state, "name") else f"CLK={int(state)}"


def check_part(cell: str, cv, part, states, written: dict, where, loads,
               session=None) -> dict:
    """Every state of one part at every node of the grid its written tables were built on
    (before refinement). A constraint misses where a state fails at the written value plus
    its bound, a delay or transition where a state's direct value is above the written one
    by more than the bound of that value. The benches run in `session`, the cell's."""
    slews = list(where.slews)
    record = {"part": part.name, "pin": part.pin, "related_pin": part.related,
              "timing_type": part.timing_type, "timing_sense": part.sense,
              "states": [_state_name(state) for state in states], "tables": {},
              "misses": [], "nodes": 0}
    if not written:
        record["written"] = False
        return record
    record["written"] = True

    # one bench a state; the clear arc's states are clock levels of one bench
    benches = {}
    for state in states:
        if part.kind != "clear" or not benches:
            bench, session = flop_bench(cell, where, loads[2], part,
                                        None if part.kind == "clear" else state, session)
        benches[_state_name(state)] = (state, bench)

    # base grid of the written tables
    if part.kind == "constraint":
        base = [slews[0], slews[len(slews) // 2], slews[-1]]
        axes, scale = (base, base), (1e-9, 1e-9)
    else:
        axes, scale = (slews, loads), (1e-9, 1e-12)
    nodes = {}
    for name, (index_1, index_2, values) in sorted(written.items()):
        label = f"{cv.name} {cell} {part.name} {name}"
        record["tables"][name] = []
        for x in axes[0]:
            i = _position(index_1, x / scale[0], label)
            for y in axes[1]:
                j = _position(index_2, y / scale[1], label)
                if not math.isfinite(values[i][j]):
                    raise StatesError(f"{label}: written value {values[i][j]!r} at ({x:g}, {y:g})")
                nodes.setdefault((x, y), {})[name] = values[i][j] * 1e-9

    # each state once at each node, judged against every table there
    for (x, y), tables in nodes.items():
        for state_name, (state, bench) in benches.items():
            for name, entry in _node(part, state, bench, x, y, tables).items():
                entry.update(state=state_name, x=x, y=y, written=tables[name])
                record["tables"][name].append(entry)
                record["nodes"] += 1
                if entry["missed"]:
                    record["misses"].append({"table": name, **entry})
    return record


def _node(part, state, bench, x, y, tables: dict) -> dict:
    """One state at one node against the written value of each table there: whether it
    needs more by over the bound, and what it needs (seconds), by table."""
    if part.kind == "constraint":
        found = {}
        for name, table in tables.items():
            check = bench.constraint_check(part.constraint, part.data_rising, x, y, table,
                                           bound)
            entry = {"bound": check["limit"], "reference_cq": check["reference_cq"],
                     "missed": not check["passes_above"], "direct": None}
            if entry["missed"]:
                point = bench.constraint_point(part.constraint, part.data_rising, x, y,
                                               guess=table + check["limit"],
                                               known=check["probes"])
                entry["direct"] = point["value"]
            found[name] = entry
        return found
    if part.kind == "clear":
        point = bench.clear_point(x, y, clock_level=state)
    elif part.kind == "logic":
        point = bench.logic_point(x, y)
    else:
        point = bench.delay_point(x, y)
    found = {}
    for name, table in tables.items():
        direct = float(point[name])
        if not math.isfinite(direct):
            raise PointError(f"{name} {direct!r} at ({x:g}, {y:g})")
        found[name] = {"bound": delay_bound(direct), "direct": direct,
                       "missed": bool(direct - table > delay_bound(direct))}
    return found


def delay_bound(direct: float) -> float:
    """The bound of a delay or transition, 2 ps or 5% of its size; a delay from a slow input
    into a light load can be negative (doc/design.rst, Combinational cells)."""
    return max(BOUND_PS * 1e-12, BOUND_PCT / 100 * abs(direct))


def check_cell(cell: str, cv, library: Path) -> dict:
    """The record of one cell at one cv: every table with two or more side states. A
    library that is missing fails, unless the cell's outcome beside it says it was not
    written."""
    started = time.time()
    result = {"cell": cell, "cv": cv.name, "library": str(library), "parts": [],
              "failed": []}
    parts = state_parts(cell)
    if not parts:
        result["seconds"] = time.time() - started
        return result
    if not library.is_file():
        outcome = library.with_suffix(".json")
        if outcome.is_file() and not json.loads(outcome.read_text()).get("written", True):
            result["written"] = False
            result["seconds"] = time.time() - started
            return result
        raise StatesError(f"library {library} is missing")
    tables = written_tables(library)
    where = conditions(cv)
    loads = load_index(limits_of(cell, cv)["max_capacitance"])
    # every part's benches load the models once, in the cell's session
    session = open_session(f"{cell}.sp", [cell], cv)
    for part, states in parts:
        try:
            record = check_part(cell, cv, part, states, _tables_of(tables, cell, part),
                                where, loads, session)
        except (PointError, SpiceError) as error:
            result["failed"].append({"part": part.name, "reason": str(error)})
            continue
        result["parts"].append(record)
    result["transients"] = session.stats()
    result["seconds"] = time.time() - started
    return result


def miss_key(cv_name: str, cell: str, part: dict) -> str:
    """The pending row of a group with a miss: its cv, cell, pin and timing type, and for a
    combinational group its input and sense."""
    key = f"flop-slack:states:{cv_name}/{cell}/{part['pin']}/{part['timing_type']}"
    if part["timing_type"] == "combinational":
        key += f":{part['related_pin']}:{part['timing_sense']}"
    return key


def where(miss: dict) -> str:
    """A miss's node: two slews for a constraint, a slew and a load for a delay."""
    second = (f"{miss['y'] * 1e12:.1f} ps" if miss["table"].endswith("_constraint")
              else f"{miss['y'] * 1e15:.2f} fF")
    return f"{miss['x'] * 1e12:.1f} ps, {second}"


def records(cvs, cells, build=None) -> list:
    build = Path(build or BUILD)
    found = []
    for cv in cvs:
        for cell in cells:
            if not state_parts(cell):
                continue
            path = build / "states" / cv.name / f"{cell}.json"
            if not path.is_file():
                raise StatesError(f"side-state record {path} is missing")
            found.append(json.loads(path.read_text()))
    return found


def check_states(cvs, cells, pending, build=None) -> int:
    """Every group with a miss stands in the pending list by name, every listed group of a
    checked cell still misses, and no part failed to run."""
    from .gates import GateError, pending_keys

    try:
        found = records(cvs, cells, build)
        listed = {key for key in pending_keys(pending) if key.startswith("flop-slack:states:")}
    except (StatesError, GateError, json.JSONDecodeError) as error:
        print(error)
        return 1
    failures = 0
    missed, checked, nodes = set(), set(), 0
    for record in found:
        for failure in record.get("failed", []):
            print(f"{record['cv']} {record['cell']} {failure['part']}: did not run: "
                  f"{failure['reason']}")
            failures += 1
        for part in record.get("parts", []):
            key = miss_key(record["cv"], record["cell"], part)
            checked.add(key)
            nodes += part["nodes"]
            for miss in part["misses"]:
                direct = "not measured" if miss["direct"] is None else \
                    f"{miss['direct'] * 1e12:.1f} ps"
                print(f"{key} {miss['table']} {miss['state']} at {where(miss)}: written "
                      f"{miss['written'] * 1e12:.1f} ps, needs {direct}, bound "
                      f"{miss['bound'] * 1e12:.1f} ps")
            if part["misses"]:
                missed.add(key)
    unlisted = sorted(missed - listed)
    stale = sorted(key for key in listed & checked if key not in missed)
    for key in unlisted:
        print(f"a side state needs more than the written table, not in {pending}: {key}")
    for key in stale:
        print(f"listed in {pending} but every side state is now within the bound: {key}")
    print(f"side-state check: {nodes} state-nodes run, {len(missed)} groups with a miss "
          f"({len(missed) - len(unlisted)} listed), {len(stale)} stale rows, "
          f"{failures} parts that did not run")
    return 1 if unlisted or stale or failures else 0
