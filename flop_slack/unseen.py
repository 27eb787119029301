"""Direct runs of constraints at points the table was never built on."""

import json
import time

import numpy as np

from .flop import PointError, bound
from .spice.session import SpiceError, empty_counts
from .table import bilinear, geometric_middle, linear


def unseen_points(index_1, index_2):
    """First interval's middle, last interval's middle, and last interval of axis 1 on a grid
    value of axis 2."""
    first = (geometric_middle(index_1[0], index_1[1]), geometric_middle(index_2[0], index_2[1]))
    last = (geometric_middle(index_1[-2], index_1[-1]), geometric_middle(index_2[-2], index_2[-1]))
    edge = (geometric_middle(index_1[-2], index_1[-1]), index_2[len(index_2) // 2])
    return [first, last, edge]


def check_table(bench, kind, data_rising, index_1, index_2, values):
    """Seconds throughout. Returns one record a point."""
    records = []
    for x, y in unseen_points(index_1, index_2):
        table = bilinear(index_1, index_2, values, x, y)
        point = bench.constraint_point(kind, data_rising, x, y, guess=table)
        error = table - point["value"]
        limit = bound(point["reference_cq"])
        records.append({"clock_slew": x, "data_slew": y, "table": table,
                        "direct": point["value"], "reference_cq": point["reference_cq"],
                        "error": error, "bound": limit, "passed": abs(error) <= limit,
                        "runs": point["runs"]})
    return records


def refined_grid(index, records, axis):
    """Add the geometric middle of every interval that holds a missed point."""
    added = set()
    for record in records:
        if record["passed"]:
            continue
        value = record["clock_slew"] if axis == 1 else record["data_slew"]
        for low, high in zip(index[:-1], index[1:]):
            if low < value < high:
                added.add(geometric_middle(low, high))
    return sorted(set(index) | added)


def check_arc(bench, pin, timing_type, kind, tables_ns):
    """Unseen-point check of one constraint arc, refined once on a miss.

    `tables_ns` maps rise_constraint and fall_constraint to tables in ns, as in the
    characterisation record; `kind` is the bench's constraint kind. Returns the record, with
    refined tables where refinement ran.
    """
    result = {"pin": pin, "timing_type": timing_type, "tables": {}, "passed": True}
    for key, table in tables_ns.items():
        data_rising = key == "rise_constraint"
        index_1 = [v * 1e-9 for v in table["index_1"]]
        index_2 = [v * 1e-9 for v in table["index_2"]]
        values = np.asarray(table["values"]) * 1e-9
        entry = {"first": None, "refined": None}
        try:
            records = check_table(bench, kind, data_rising, index_1, index_2, values)
            entry["first"] = records
            final = (index_1, index_2, values)
            if not all(r["passed"] for r in records):
                new_1 = refined_grid(index_1, records, 1)
                new_2 = refined_grid(index_2, records, 2)
                new_values = np.array([[bench.constraint_point(
                    kind, data_rising, x, y, guess=bilinear(index_1, index_2, values, x, y))["value"]
                    for y in new_2] for x in new_1])
                records = check_table(bench, kind, data_rising, new_1, new_2, new_values)
                entry["refined"] = records
                final = (new_1, new_2, new_values)
            entry["passed"] = all(r["passed"] for r in records)
            entry["table"] = {"index_1": [v * 1e9 for v in final[0]],
                              "index_2": [v * 1e9 for v in final[1]],
                              "values": (np.asarray(final[2]) * 1e9).tolist()}
        except (PointError, SpiceError) as error:
            entry["passed"] = False
            entry["reason"] = str(error)
        result["tables"][key] = entry
        result["passed"] = result["passed"] and entry["passed"]
    return result


def pulse_points(index):
    """Geometric middles of the first and the last interval of a one-index table."""
    return [geometric_middle(index[0], index[1]), geometric_middle(index[-2], index[-1])]


def check_pulse_table(bench, pulse, levels, index, values):
    """Seconds throughout. The direct value is the largest over the side levels."""
    records = []
    for x in pulse_points(index):
        table = linear(index, values, x)
        found = [bench.pulse_point(pulse, level, x, guess=table) for level in levels]
        point = max(found, key=lambda entry: entry["value"])
        error = table - point["value"]
        limit = bound(point["reference_cq"])
        records.append({"clock_slew": x, "table": table, "direct": point["value"],
                        "reference_cq": point["reference_cq"], "error": error, "bound": limit,
                        "passed": abs(error) <= limit, "clipped": point["clipped"],
                        "runs": sum(entry["runs"] for entry in found)})
    return records


def check_pulse_arc(bench, pin, pulses, tables_ns):
    """Unseen-point check of a min_pulse_width group, refined once on a miss.

    `pulses` is the part's (table, pulse, levels) list."""
    result = {"pin": pin, "timing_type": "min_pulse_width", "tables": {}, "passed": True}
    for key, pulse, levels in pulses:
        table = tables_ns[key]
        index = [v * 1e-9 for v in table["index_1"]]
        values = [v * 1e-9 for v in table["values"]]
        entry = {"first": None, "refined": None}
        try:
            records = check_pulse_table(bench, pulse, levels, index, values)
            entry["first"] = records
            if not all(r["passed"] for r in records):
                added = refined_grid(index, records, 1)
                values = [max(bench.pulse_point(pulse, level, x, guess=linear(index, values, x))
                              ["value"] for level in levels) if x not in index
                          else values[index.index(x)] for x in added]
                index = added
                records = check_pulse_table(bench, pulse, levels, index, values)
                entry["refined"] = records
            entry["passed"] = all(r["passed"] for r in records)
            entry["table"] = {"index_1": [v * 1e9 for v in index],
                              "values": [v * 1e9 for v in values]}
        except (PointError, SpiceError) as error:
            entry["passed"] = False
            entry["reason"] = str(error)
        result["tables"][key] = entry
        result["passed"] = result["passed"] and entry["passed"]
    return result


def worst_error(record) -> dict:
    """Largest error over the final points of an arc, as ps and as a share of its bound."""
    worst = None
    for entry in record["tables"].values():
        for point in entry.get("refined") or entry.get("first") or []:
            share = abs(point["error"]) / point["bound"]
            if worst is None or share > worst["share"]:
                worst = {"error_ps": point["error"] * 1e12, "bound_ps": point["bound"] * 1e12,
                         "share": share}
    return worst


def unseen_part(cell, cv, name, char_dir):
    """The unseen-point record of one constraint or pulse part of a cell at a cv."""
    from .cells import cell as cell_spec
    from .characterise import conditions, flop_bench, state_benches, states_bench

    started = time.time()
    record = load(char_dir / f"{cell}.{name}.json")
    part = cell_spec(cell).part(name)
    if part.kind not in ("constraint", "pulse"):
        raise ValueError(f"{cell} part {name} has no constraint tables")
    arcs = []
    transients = empty_counts()
    if record.get("arcs"):
        where = conditions(cv)
        bench, session = flop_bench(cell, where, record["constraint_load"], part)
        # every side state, whose worst the table must cover at every point
        if part.states:
            bench = states_bench(state_benches(cell, where, record["constraint_load"], part,
                                               session))
        with bench.role("unseen"):
            for arc in record["arcs"]:
                if part.kind == "pulse":
                    arcs.append(check_pulse_arc(bench, arc["pin"], part.pulses, arc["tables"]))
                else:
                    arcs.append(check_arc(bench, arc["pin"], arc["timing_type"], part.constraint,
                                          arc["tables"]))
        transients = session.stats()
    return {"cell": cell, "cv": cv.name, "part": name, "arcs": arcs,
            "seconds": time.time() - started, "transients": transients}


def load(path):
    with open(path) as handle:
        return json.load(handle)
