"""Agreement of rebuilt per-cell libraries with the libraries they replace.

Usage, from the project's root:
    .venv/bin/python scripts/sample_agreement.py OLD_DIR NEW_DIR CHAR_DIR [--cv CV]
OLD_DIR and NEW_DIR hold the per-cell libraries of one cv, CHAR_DIR the new part records of
that cv. Exit 1 when a point is over half its bound or anything is missing, 2 when a file
cannot be read.
"""

import argparse
import json
import math
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from flop_slack.flop import BOUND_PCT, BOUND_PS, bound
from flop_slack.liberty import shipped
from flop_slack.results import rst_table
from flop_slack.table import TableError, bilinear, linear

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

# Record indices are written to the library as they stand, so the two must agree to this
# relative tolerance (the writer keeps ten significant digits).
INDEX_TOLERANCE = 1e-6


class AgreementError(RuntimeError):
    """A file that cannot be read or matched. The comparison cannot run."""


# Liberty reading

def _word(value) -> str:
    return shipped._word(value)


def _name(group, where: str) -> str:
    if len(group.args) != 1:
        raise AgreementError(f"{where}: {group.group_name} group needs one name, has {group.args!r}")
    return _word(group.args[0])


def _one(group, name: str, where: str, required: bool = True):
    values = group.get_attributes(name)
    if len(values) > 1 or (required and not values):
        raise AgreementError(f"{where}: {len(values)} {name} attributes, not one")
    return _word(values[0]) if values else None


def _rows(group, name: str, where: str) -> list:
    try:
        return shipped._rows(group, name, where)
    except shipped.LibertyError as error:
        raise AgreementError(str(error)) from None


def _table(group, templates: dict, where: str) -> dict:
    template = _name(group, where)
    if template not in templates:
        raise AgreementError(f"{where}: template {template!r} is not in the header")
    variables = templates[template]
    index_1 = _rows(group, "index_1", where)
    values = _rows(group, "values", where)
    if len(index_1) != 1:
        raise AgreementError(f"{where}: index_1 has {len(index_1)} rows")
    table = {"variables": variables, "index_1": index_1[0]}
    if len(variables) == 1:
        if len(values) != 1 or len(values[0]) != len(index_1[0]):
            raise AgreementError(f"{where}: values are not one row of {len(index_1[0])}")
        table["values"] = values[0]
        return table
    index_2 = _rows(group, "index_2", where)
    if len(index_2) != 1:
        raise AgreementError(f"{where}: index_2 has {len(index_2)} rows")
    if len(values) != len(index_1[0]) or any(len(row) != len(index_2[0]) for row in values):
        raise AgreementError(f"{where}: values are not {len(index_1[0])} by {len(index_2[0])}")
    table["index_2"] = index_2[0]
    table["values"] = values
    return table


def read_library(path) -> tuple:
    """(capacitive load unit, {cell: {arc key: {table name: table}}}) of one Liberty file.
    An arc key is (pin, related pin, timing type, timing sense, when), times are in ns."""
    path = Path(path)
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise AgreementError(f"{path}: cannot read: {error}") from error
    if library.group_name != "library":
        raise AgreementError(f"{path}: top group is {library.group_name!r}, not library")
    time_unit = _one(library, "time_unit", str(path))
    if time_unit != "1ns":
        raise AgreementError(f"{path}: time_unit is {time_unit!r}, not 1ns")
    load_unit = [_word(value) for value in library.get_attributes("capacitive_load_unit")]

    # templates
    templates = {}
    for template in library.get_groups("lu_table_template"):
        where = f"{path}: template {template.args}"
        first = _one(template, "variable_1", where)
        second = _one(template, "variable_2", where, required=False)
        templates[_name(template, where)] = (first,) if second is None else (first, second)

    # cells
    cells = {}
    for cell in library.get_groups("cell"):
        name = _name(cell, str(path))
        if name in cells:
            raise AgreementError(f"{path}: cell {name!r} appears twice")
        arcs = cells[name] = {}
        for pin in cell.get_groups("pin"):
            pin_name = _name(pin, f"{path}: {name}")
            for timing in pin.get_groups("timing"):
                where = f"{path}: {name}/{pin_name}"
                key = (pin_name, _one(timing, "related_pin", where),
                       _one(timing, "timing_type", where, required=False) or "combinational",
                       _one(timing, "timing_sense", where, required=False),
                       _one(timing, "when", where, required=False))
                if key in arcs:
                    raise AgreementError(f"{where}: timing group {_arc_label(key)} appears twice")
                arcs[key] = {}
                for group in timing.groups:
                    if group.group_name in DELAY_TABLES + CONSTRAINT_TABLES:
                        label = f"{where} {_arc_label(key)} {group.group_name}"
                        if group.group_name in arcs[key]:
                            raise AgreementError(f"{label}: given twice")
                        arcs[key][group.group_name] = _table(group, templates, label)
    if not cells:
        raise AgreementError(f"{path}: no cell group")
    return load_unit, cells


def read_folder(folder) -> tuple:
    """({cell: arcs}, {cell: (capacitive load unit, file)}) over every library in a folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AgreementError(f"{folder}: not a folder")
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise AgreementError(f"{folder}: no .lib files")
    cells, units = {}, {}
    for path in paths:
        load_unit, found = read_library(path)
        for name, arcs in found.items():
            if name in cells:
                raise AgreementError(f"{folder}: cell {name!r} is in {units[name][1].name} and {path.name}")
            cells[name] = arcs
            units[name] = (load_unit, path)
    return cells, units


def _arc_label(key) -> str:
    _, _, timing_type, sense, when = key
    extra = [text for text in (sense, f"when {when}" if when else None) if text]
    return timing_type + (f" ({', '.join(extra)})" if extra else "")


# Part records

def read_records(char_dir: Path, cell: str, cv: str) -> list:
    """(record path, arc) of every arc in a cell's part records. Unseen-point and merged
    records are not parts."""
    found = []
    for path in sorted(char_dir.glob(f"{cell}.*.json")):
        if path.name.endswith(".unseen.json"):
            continue
        try:
            record = json.loads(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise AgreementError(f"{path}: cannot read: {error}") from error
        if not isinstance(record, dict):
            raise AgreementError(f"{path}: not a record")
        if "part" not in record:
            continue
        if record.get("cell") != cell or record.get("cv", cv) != cv:
            raise AgreementError(f"{path}: record of {record.get('cell')} at {record.get('cv')}, "
                                 f"not {cell} at {cv}")
        arcs = record.get("arcs", [])
        if not isinstance(arcs, list) or not all(isinstance(arc, dict) for arc in arcs):
            raise AgreementError(f"{path}: arcs is not a list of arcs")
        found += [(path, arc) for arc in arcs]
    return found


def part_arc(records: list, cell: str, key, name: str):
    """The record arc holding one table, or None when no part holds it."""
    pin, _, timing_type, _, _ = key
    matches = [(path, arc) for path, arc in records
               if (arc.get("pin"), arc.get("related_pin"), arc.get("timing_type")) == key[:3]
               and name in (arc.get("tables") or {})]
    if len(matches) > 1:
        raise AgreementError(f"{cell}/{pin} {timing_type} {name} is held by "
                             f"{', '.join(path.name for path, _ in matches)}")
    return matches[0] if matches else None


def reference_table(path: Path, arc: dict, name: str, new_table: dict) -> dict:
    """The part's reference clock-to-Q as a table on the new table's axes, in ns."""
    where = f"{path}: {arc.get('pin')} {arc.get('timing_type')} {name}"
    grid = arc["tables"][name]
    reference = (arc.get("reference_cq") or {}).get(name)
    if not isinstance(grid, dict) or reference is None:
        raise AgreementError(f"{where}: no reference clock-to-Q")
    table = {"variables": new_table["variables"], "index_1": grid.get("index_1"), "values": reference}
    if len(new_table["variables"]) == 2:
        table["index_2"] = grid.get("index_2")
    for axis in ("index_1", "index_2"):
        if axis not in table:
            continue
        ours, theirs = table[axis], new_table[axis]
        if (not isinstance(ours, list) or len(ours) != len(theirs)
                or any(not isinstance(a, (int, float)) or not math.isclose(a, b, rel_tol=INDEX_TOLERANCE)
                       for a, b in zip(ours, theirs))):
            raise AgreementError(f"{where}: record {axis} {ours} is not the new library's {theirs}")
    return table


# Comparison

def read_at(table: dict, point: dict) -> float:
    """A table at a point given by template variable, with OpenSTA's interpolation."""
    coordinates = [point[variable] for variable in table["variables"]]
    if len(coordinates) == 2:
        return bilinear(table["index_1"], table["index_2"], table["values"], *coordinates)
    return linear(table["index_1"], table["values"], coordinates[0])


def grid_points(table: dict):
    """(point by variable, coordinates, value) at every node of a table."""
    if len(table["variables"]) == 1:
        for x, value in zip(table["index_1"], table["values"]):
            yield {table["variables"][0]: x}, (x,), value
        return
    for x, row in zip(table["index_1"], table["values"]):
        for y, value in zip(table["index_2"], row):
            yield dict(zip(table["variables"], (x, y))), (x, y), value


def delay_bound(old: float) -> float:
    """Allowed error of a delay or transition, in ns."""
    return max(BOUND_PS * 1e-3, BOUND_PCT / 100 * abs(old))


def constraint_bound(reference: dict, point: dict) -> float:
    """Allowed error of a constraint or pulse width, from the reference clock-to-Q, in ns."""
    reference_cq = read_at(reference, point)
    try:
        return bound(reference_cq * 1e-9) * 1e9
    except ValueError as error:
        raise AgreementError(f"reference clock-to-Q at {point}: {error}") from error


def compare_table(old: dict, new: dict, reference: dict | None) -> list:
    """(coordinates, old, new, bound) at every node of the old table, in ns."""
    points = []
    for point, coordinates, old_value in grid_points(old):
        new_value = read_at(new, point)
        limit = delay_bound(old_value) if reference is None else constraint_bound(reference, point)
        points.append((coordinates, old_value, new_value, limit))
    return points


def summary(points: list) -> tuple:
    """(worst |new - old|, worst share of the half bound, points over half the bound)."""
    shares = [abs(new - old) / (limit / 2) for _, old, new, limit in points]
    worst = max(abs(new - old) for _, old, new, _ in points)
    return worst, max(shares), [point for point, share in zip(points, shares) if share > 1]


def compare(old_dir, new_dir, char_dir, cv: str) -> tuple:
    """(rows, points over half the bound, problems) of every old table."""
    old_cells, old_units = read_folder(old_dir)
    new_cells, new_units = read_folder(new_dir)
    char_dir = Path(char_dir)
    if not char_dir.is_dir():
        raise AgreementError(f"{char_dir}: not a folder")

    rows, over, problems = [], [], 0
    for cell, arcs in sorted(old_cells.items()):
        if cell not in new_cells:
            rows.append((cv, cell, "-", "-", "-", "-", "-", "-", "-", "-", "cell missing in new"))
            problems += 1
            continue
        if old_units[cell][0] != new_units[cell][0]:
            raise AgreementError(f"{cell}: capacitive_load_unit {old_units[cell][0]} in "
                                 f"{old_units[cell][1]}, {new_units[cell][0]} in {new_units[cell][1]}")
        records = read_records(char_dir, cell, cv)
        for key, tables in arcs.items():
            for name, old in tables.items():
                pin, related_pin = key[:2]
                head = (cv, cell, pin, related_pin, _arc_label(key), name)
                new = new_cells[cell].get(key, {}).get(name)
                note = None
                if new is None:
                    note = "missing in new"
                elif set(new["variables"]) != set(old["variables"]):
                    note = f"new template has {', '.join(new['variables'])}"
                reference = None
                if note is None and name in CONSTRAINT_TABLES:
                    found = part_arc(records, cell, key, name)
                    if found is None:
                        note = f"no part record in {char_dir}"
                    else:
                        reference = reference_table(*found, name, new)
                if note is not None:
                    rows.append(head + ("-", "-", "-", "-", note))
                    problems += 1
                    continue

                where = f"{cell}/{pin} {_arc_label(key)} {name}"
                try:
                    points = compare_table(old, new, reference)
                except TableError as error:
                    raise AgreementError(f"{where}: {error}") from error
                worst, worst_share, outside = summary(points)
                rows.append(head + (len(points), f"{worst * 1e3:.2f}", f"{worst_share:.2f}",
                                    len(outside), ""))
                over += [head[1:] + point for point in outside]
    return rows, over, problems


# Report

def report(old_dir, new_dir, char_dir, cv, rows, over, problems) -> list:
    lines = [f"Agreement at {cv} of the libraries in {new_dir} (new) with those in {old_dir} (old),",
             f"constraint bounds from the reference clock-to-Q of the part records in {char_dir}.", ""]
    lines += rst_table(("cv", "cell", "pin", "related pin", "timing type", "table", "points",
                        "worst ps", "worst / half bound", "over", "note"), rows)
    if over:
        lines += ["Points over half the bound:", ""]
        lines += rst_table(("cell", "pin", "related pin", "timing type", "table", "index",
                            "old ps", "new ps", "bound ps"),
                           [(cell, pin, related_pin, timing_type, name,
                             ", ".join(f"{x:.4g}" for x in coordinates), f"{old * 1e3:.2f}",
                             f"{new * 1e3:.2f}", f"{limit * 1e3:.2f}")
                            for cell, pin, related_pin, timing_type, name, coordinates, old, new, limit
                            in over])
    points = sum(row[6] for row in rows if isinstance(row[6], int))
    lines += [f"{len(over)} of {points} points are over half the bound.",
              f"Missing tables, cells or part records: {problems}."]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("old_dir", type=Path)
    parser.add_argument("new_dir", type=Path)
    parser.add_argument("char_dir", type=Path)
    parser.add_argument("--cv", help="the cv of all three folders (default: CHAR_DIR's name)")
    arguments = parser.parse_args(argv)
    cv = arguments.cv or arguments.char_dir.resolve().name

    try:
        rows, over, problems = compare(arguments.old_dir, arguments.new_dir, arguments.char_dir, cv)
    except AgreementError as error:
        print(f"sample_agreement: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(arguments.old_dir, arguments.new_dir, arguments.char_dir, cv,
                           rows, over, problems)))
    return 1 if over or problems else 0


if __name__ == "__main__":
    sys.exit(main())
