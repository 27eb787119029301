"""Accuracy gates on what was written: constraints against direct runs off the grid."""

import json
import math

from liberty.parser import parse_liberty

from .cells import cell as cell_spec
from .characterise import BUILD
from .table import bilinear, linear
from .unseen import bound

CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising", "min_pulse_width")


class GateError(RuntimeError):
    pass


def _text(value) -> str:
    return str(value).strip('"')


def written_constraints(path):
    """{(cell, pin, timing_type, table): (index_1, index_2, values)} in ns, read from the file.
    A one-index table (min_pulse_width) has index_2 None and one row of values."""
    if not path.is_file():
        raise GateError(f"library {path} is missing")
    library = parse_liberty(path.read_text())
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = _text(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = _text(pin.args[0])
            for timing in pin.get_groups("timing"):
                timing_type = _text(timing["timing_type"])
                if timing_type not in CONSTRAINT_TYPES:
                    continue
                for key in ("rise_constraint", "fall_constraint"):
                    for table in timing.get_groups(key):
                        one_index = not table.get_attributes("index_2")
                        values = table.get_array("values")
                        found[(cell_name, pin_name, timing_type, key)] = (
                            table.get_array("index_1")[0],
                            None if one_index else table.get_array("index_2")[0],
                            values[0] if one_index else values)
    return found


def refinement_points(char_dir, cell, pin, timing_type, key) -> list:
    """Direct values at the refinement midpoints that still missed after the last round,
    as unseen points in seconds. Those points were never nodes of the table. A pulse-width
    table has no refinement rounds, so it has none."""
    parts = [part.name for part in cell_spec(cell).parts if part.kind == "constraint"
             and (part.pin, part.timing_type, part.table) == (pin, timing_type, key)]
    if len(parts) != 1:
        return []
    path = char_dir / f"{cell}.{parts[0]}.json"
    if not path.is_file():
        raise GateError(f"characterisation record {path} is missing")
    record = json.loads(path.read_text())
    points = []
    for arc in record.get("arcs", []):
        if (arc["pin"], arc["timing_type"]) != (pin, timing_type):
            continue
        for miss in arc.get("refinement", {}).get(key, {}).get("remaining", []):
            if miss.get("direct") is None:
                raise GateError(f"refinement miss at {miss['x']:g}, {miss['y']:g} ns has no "
                                f"measured value")
            points.append(("refinement", {
                "clock_slew": miss["x"] * 1e-9, "data_slew": miss["y"] * 1e-9,
                "direct": miss["direct"] * 1e-9, "reference_cq": miss["reference_cq"] * 1e-9}))
    return points


def check_unseen(cvs, build=None) -> int:
    """Print every unseen point, and every refinement midpoint that missed, of every written
    constraint table; 1 if any misses the bound or is missing."""
    build = BUILD if build is None else build
    failures = 0
    rows = []
    for cv in cvs:
        try:
            tables = written_constraints(build / "lib" / f"{cv.name}.lib")
        except Exception as error:
            print(f"{cv.name}: cannot read library: {error}")
            failures += 1
            continue
        records = {}
        for (cell, pin, timing_type, key) in tables:
            if cell not in records:
                path = build / "char" / cv.name / f"{cell}.unseen.json"
                if not path.is_file():
                    print(f"{cv.name} {cell}: unseen-point record {path} is missing")
                    failures += 1
                    records[cell] = {}
                    continue
                data = json.loads(path.read_text())
                records[cell] = {(arc["pin"], arc["timing_type"]): arc for arc in data["arcs"]}
        for (cell, pin, timing_type, key), (index_1, index_2, values) in sorted(tables.items()):
            arc = records.get(cell, {}).get((pin, timing_type))
            entry = arc["tables"].get(key) if arc else None
            points = (entry.get("refined") or entry.get("first")) if entry else None
            if not points:
                print(f"{cv.name} {cell} {pin} {timing_type} {key}: no unseen points recorded")
                failures += 1
                continue
            try:
                extra = refinement_points(build / "char" / cv.name, cell, pin, timing_type, key)
            except GateError as problem:
                print(f"{cv.name} {cell} {pin} {timing_type} {key}: {problem}")
                failures += 1
                continue
            for kind, point in [("unseen", point) for point in points] + extra:
                if index_2 is None:
                    table = linear(index_1, values, point["clock_slew"] * 1e9) * 1e-9
                else:
                    table = bilinear(index_1, index_2, values, point["clock_slew"] * 1e9,
                                     point["data_slew"] * 1e9) * 1e-9
                error = table - point["direct"]
                # the bound is worked out again here, never taken from the record
                try:
                    limit = bound(point["reference_cq"])
                except ValueError as problem:
                    print(f"{cv.name} {cell} {pin} {timing_type} {key}: {problem}")
                    failures += 1
                    continue
                passed = abs(error) <= limit
                failures += not passed
                rows.append((cv.name, cell, pin, timing_type, key, kind, point["clock_slew"] * 1e12,
                             point.get("data_slew", math.nan) * 1e12, table * 1e12, point["direct"] * 1e12,
                             error * 1e12, limit * 1e12, "pass" if passed else "MISS"))
    print("cv cell pin timing_type table point clock_slew_ps data_slew_ps table_ps direct_ps "
          "error_ps bound_ps result")
    for row in rows:
        print(" ".join(f"{v:.2f}" if isinstance(v, float) else str(v) for v in row))
    if not rows:
        print("no constraint table was checked")
        failures += 1
    print(f"unseen-point gate: {len(rows) - sum(r[-1] == 'MISS' for r in rows)} passed, "
          f"{failures} failed")
    return 1 if failures else 0


def pending_keys(path) -> set:
    if not path.is_file():
        raise GateError(f"pending list {path} is missing")
    keys = set()
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def left_out_keys(cv_name: str, record: dict) -> set:
    keys = set()
    for cell, entry in record.items():
        if not entry["written"]:
            keys.add(f"flop-slack:miss:{cv_name}/{cell}")
            continue
        for item in entry["left_out"]:
            key = f"flop-slack:miss:{cv_name}/{cell}/{item['pin']}/{item['timing_type']}"
            # a combinational arc by its input and sense (mux2_2 has two from S)
            if item.get("related_pin"):
                key += f":{item['related_pin']}:{item['timing_sense']}"
            if item.get("check"):
                key += f"/{item['check']}"
            keys.add(key)
    return keys


def built(key: str, cvs, build) -> bool:
    """Whether this build made the part that a miss row names: its cv is one of `cvs`, its
    cell was merged, and one of the merged parts makes the row's pin and timing type. A run
    of a subset of cells or parts leaves the other rows alone."""
    name = key[len("flop-slack:miss:"):]
    fields = name.split("/")
    if fields[0] not in {cv.name for cv in cvs} or len(fields) < 2:
        return False
    path = build / "char" / fields[0] / f"{fields[1]}.json"
    if not path.is_file():
        return False
    if len(fields) < 4:
        return True
    merged = set(json.loads(path.read_text()).get("parts") or {})
    try:
        parts = cell_spec(fields[1]).parts
    except KeyError:
        return True
    return any(part.name in merged
               and (part.pin, part.timing_type) == (fields[2], fields[3].split(":")[0])
               for part in parts)


def check_pending(cvs, pending, build=None) -> int:
    """Every part left out of a written library stands in the pending list by name, and
    every miss row there names a part that is still left out."""
    build = build or BUILD
    try:
        listed = {key for key in pending_keys(pending) if key.startswith("flop-slack:miss:")}
    except GateError as error:
        print(error)
        return 1
    missing = set()
    for cv in cvs:
        path = build / "lib" / f"{cv.name}.left_out.json"
        if not path.is_file():
            print(f"{cv.name}: record of left-out parts {path} is missing")
            return 1
        missing |= left_out_keys(cv.name, json.loads(path.read_text()))
    unlisted = sorted(missing - listed)
    stale = sorted(key for key in listed - missing if built(key, cvs, build))
    for key in unlisted:
        print(f"left out of the library or unmet but not in {pending}: {key}")
    for key in stale:
        print(f"listed in {pending} but no longer left out or unmet: {key}")
    print(f"pending check: {len(missing) - len(unlisted)} left-out or unmet parts listed, "
          f"{len(unlisted)} unlisted, {len(stale)} stale rows")
    return 1 if unlisted or stale else 0


ACCURACY_CHECKS = ("reference", "arcs", "gate")


def accuracy_rows(pending) -> list:
    """Rows of the pending list that would hold an accuracy check open: a key whose check
    part is signoff's reference or arcs check, or one of our own gates."""
    rows = []
    for key in sorted(pending_keys(pending)):
        parts = key.split(":")
        if len(parts) < 2 or not all(parts):
            raise GateError(f"{pending}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        if parts[1] in ACCURACY_CHECKS:
            rows.append(key)
    return rows


def check_list(pending) -> int:
    try:
        rows = accuracy_rows(pending)
    except GateError as error:
        print(error)
        return 1
    for key in rows:
        print(f"an accuracy check stands in {pending}: {key}")
    return 1 if rows else 0


# Output limits

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15}


def written_limits(path) -> list:
    """[(cell, pin, max_capacitance F, max_transition s)] of every output pin with a
    max_capacitance, in the units the library declares."""
    if not path.is_file():
        raise GateError(f"library {path} is missing")
    library = parse_liberty(path.read_text())
    time_unit = _text(library["time_unit"])
    load_unit = library.get_attributes("capacitive_load_unit")
    if time_unit not in TIME_UNITS or len(load_unit) != 1:
        raise GateError(f"{path}: units {time_unit!r}, {load_unit!r} not understood")
    scale, name = load_unit[0]
    if _text(name).lower() not in CAPACITANCE_UNITS:
        raise GateError(f"{path}: capacitive_load_unit {load_unit!r} not understood")
    # declared units
    farads = float(scale) * CAPACITANCE_UNITS[_text(name).lower()]
    seconds = TIME_UNITS[time_unit]
    default = library.get_attributes("default_max_transition")

    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if _text(pin["direction"]) != "output" or not pin.get_attributes("max_capacitance"):
                continue
            transition = pin.get_attributes("max_transition") or default
            label = f"{_text(cell.args[0])}/{_text(pin.args[0])}"
            if not transition:
                raise GateError(f"{path}: {label} has max_capacitance but no max_transition")
            found.append((_text(cell.args[0]), _text(pin.args[0]),
                          float(pin["max_capacitance"]) * farads, float(transition[0]) * seconds))
    return found


def judge_limit(transition: float, max_transition: float) -> dict:
    """The direct transition at max_capacitance against max_transition, within the arc bound."""
    for value in (transition, max_transition):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"transition {value!r} s is not a positive number")
    # the arc bound, 2 ps or 5%, as at an unseen point
    limit = bound(max_transition)
    error = transition - max_transition
    return {"transition": transition, "max_transition": max_transition, "error": error,
            "bound": limit, "passed": abs(error) <= limit}


def flop_transition(cell: str, cv, load: float) -> float:
    """The output's slower transition at the middle input slew and `load`, by direct runs:
    Q's clock-to-Q edges, or every arc and side state of a combinational cell."""
    from .characterise import conditions, output_transition
    return output_transition(cell, conditions(cv))[0](load)


def check_limits(cvs, build=None, transition=flop_transition) -> int:
    """A direct run at each written max_capacitance must give max_transition; 1 if any
    misses, cannot run, or no limit was written."""
    build = BUILD if build is None else build
    failures, rows = 0, []
    for cv in cvs:
        try:
            limits = written_limits(build / "lib" / f"{cv.name}.lib")
        except Exception as error:
            print(f"{cv.name}: cannot read limits: {error}")
            failures += 1
            continue
        for cell, pin, max_capacitance, max_transition in limits:
            try:
                row = judge_limit(transition(cell, cv, max_capacitance), max_transition)
            except Exception as error:
                print(f"{cv.name} {cell} {pin}: direct run at max_capacitance failed: {error}")
                failures += 1
                continue
            failures += not row["passed"]
            rows.append((cv.name, cell, pin, max_capacitance * 1e12, row["transition"] * 1e12,
                         max_transition * 1e12, row["error"] * 1e12, row["bound"] * 1e12,
                         "pass" if row["passed"] else "MISS"))
    print("cv cell pin max_capacitance_pF transition_ps max_transition_ps error_ps bound_ps result")
    for row in rows:
        print(" ".join(f"{v:.6g}" if isinstance(v, float) else str(v) for v in row))
    if not rows:
        print("no max_capacitance was checked")
        failures += 1
    print(f"limit gate: {sum(r[-1] == 'pass' for r in rows)} passed, {failures} failed")
    return 1 if failures else 0
