"""Merge the per-cell libraries of a corner-voltage into one library.

The cell list comes from the characterisation outcomes beside the per-cell files: a cell
written there must have its file, and a cell left out must have none, so a resumed run
never merges a stale cell.
"""

import json
import re
from pathlib import Path

from .liberty.writer import _replace

INDENT = "    "
TEMPLATE = re.compile(r'^    lu_table_template \("([^"]+)"\) \{$')
CELL = re.compile(r'^    cell \("([^"]+)"\) \{$')
LIBRARY = re.compile(r'^library \("([^"]+)"\) \{$')
MAX_TRANSITION = re.compile(r"^    default_max_transition : ([^;]+);$")


class MergeError(RuntimeError):
    pass


def _blocks(path: Path) -> dict:
    """Split a library written by flop_slack/liberty/writer.py into its name, header lines,
    templates and cells."""
    lines = path.read_text().splitlines()
    try:
        end = next(k for k, line in enumerate(lines) if line.rstrip().endswith("*/"))
    except StopIteration:
        raise MergeError(f"{path}: no opening comment")
    body = lines[end + 1:]
    if not body or not LIBRARY.match(body[0]) or body[-1] != "}":
        raise MergeError(f"{path}: not a library written by flop-slack")
    name = LIBRARY.match(body[0]).group(1)
    header, templates, cells, max_transition = [], {}, {}, None
    k = 1
    while k < len(body) - 1:
        line = body[k]
        opening = TEMPLATE.match(line) or CELL.match(line)
        if opening:
            close = next((j for j in range(k + 1, len(body) - 1) if body[j] == f"{INDENT}}}"), None)
            if close is None:
                raise MergeError(f"{path}: group {opening.group(1)} is not closed")
            block = body[k:close + 1]
            target = templates if TEMPLATE.match(line) else cells
            if opening.group(1) in target:
                raise MergeError(f"{path}: {opening.group(1)} given twice")
            target[opening.group(1)] = block
            k = close + 1
            continue
        if cells or templates:
            raise MergeError(f"{path}: header line after a group: {line!r}")
        match = MAX_TRANSITION.match(line)
        if match:
            max_transition = float(match.group(1))
        else:
            header.append(line)
        k += 1
    return {"name": name, "header": header, "templates": templates, "cells": cells,
            "max_transition": max_transition}


def merge(cv_name: str, cells: list, folder: Path, output: Path) -> dict:
    """Merge folder/CELL.lib of every written cell into `output`. Returns the outcome of each
    cell that was left out whole or in part, as {cell: {"written", "left_out"}}."""
    if not cells:
        raise MergeError("no cells to merge")
    parts, left_out = [], {}
    for cell in cells:
        outcome_path = folder / f"{cell}.json"
        library = folder / f"{cell}.lib"
        if not outcome_path.is_file():
            raise MergeError(f"{cell} has no outcome at {outcome_path}; its library step did not run")
        try:
            outcome = json.loads(outcome_path.read_text())
        except ValueError as error:
            raise MergeError(f"{outcome_path} is not readable: {error}")
        if outcome.get("cell") != cell or outcome.get("cv") != cv_name \
                or not isinstance(outcome.get("written"), bool) \
                or not isinstance(outcome.get("left_out"), list):
            raise MergeError(f"{outcome_path} is not the outcome of {cell} at {cv_name}")
        if outcome["written"]:
            if not library.is_file():
                raise MergeError(f"{cell} was written but {library} is missing")
            blocks = _blocks(library)
            if list(blocks["cells"]) != [cell]:
                raise MergeError(f"{library} holds {list(blocks['cells'])}, not {cell}")
            parts.append(blocks)
        elif library.exists():
            raise MergeError(f"{cell} is listed as left out at {cv_name}, yet {library} exists")
        if outcome["left_out"] or not outcome["written"]:
            left_out[cell] = {"written": outcome["written"], "left_out": outcome["left_out"]}
    if not parts:
        raise MergeError(f"no cell was written at {cv_name}")
    _join(cv_name, parts, output)
    return left_out


def join_files(label: str, libraries: list, output: Path) -> None:
    """Join per-cell libraries written by flop-slack (committed samples, say) into one, as
    the merge does, with no outcome files to consult."""
    if not libraries:
        raise MergeError(f"no libraries to join for {label}")
    _join(label, [_blocks(Path(path)) for path in sorted(libraries)], output)


def _join(cv_name: str, parts: list, output: Path) -> None:
    # one header, the union of templates, every cell
    header = parts[0]["header"]
    templates = {}
    for part in parts:
        if part["header"] != header:
            raise MergeError(f"{list(part['cells'])[0]}: library header differs from "
                             f"{list(parts[0]['cells'])[0]}'s")
        for name, block in part["templates"].items():
            if templates.setdefault(name, block) != block:
                raise MergeError(f"template {name} differs between cells")
    name = parts[0]["name"].rsplit("__", 1)[0] if parts[0]["name"].count("__") > 1 else parts[0]["name"]
    slews = [part["max_transition"] for part in parts if part["max_transition"] is not None]
    lines = ["/* Merged by flop-slack (flop_slack/merge.py) from the per-cell libraries of",
             f"   {cv_name}: {', '.join(c for p in parts for c in p['cells'])}. Each holds",
             "   the SHA-256 of the inputs it was made from. */",
             f'library ("{name}") {{']
    lines += header[:1] + ([f"{INDENT}default_max_transition : {max(slews):.10g};"] if slews else [])
    lines += header[1:]
    for block in templates.values():
        lines += block
    for part in parts:
        for block in part["cells"].values():
            lines += block
    lines.append("}")
    _replace(output, "\n".join(lines) + "\n")


def _written(items) -> list:
    """Attributes or groups as the parser writes them back. liberty-parser's Attribute has
    no equality of its own, so two equal files would otherwise always differ."""
    return [str(item) for item in items]


def _name(value) -> str:
    return str(value).strip('"')


def _groups_except(group, *names) -> list:
    return _written(item for item in group.groups if item.group_name not in names)


def check_subset(subset: Path, full: Path) -> list:
    """Differences that keep `subset` from being `full` with some timing groups left out:
    the library name and header, the operating conditions, every cell and pin attribute and
    every other cell or pin group must be equal, each template of the subset must stand in
    the full file, and each timing group of the subset must stand, once, in the full file's
    same pin. Empty when none."""
    from liberty.parser import parse_liberty

    problems = []
    for path in (subset, full):
        if not path.is_file():
            return [f"{path} is missing"]
    try:
        small, large = (parse_liberty(path.read_text()) for path in (subset, full))
    except Exception as error:
        return [f"cannot read {subset} or {full}: {error}"]

    # library header, operating conditions and templates
    if _written(small.args) != _written(large.args) \
            or _written(small.attributes) != _written(large.attributes) \
            or _groups_except(small, "cell", "lu_table_template") \
            != _groups_except(large, "cell", "lu_table_template"):
        problems.append(f"{subset}: library header differs from {full}")
    templates = _written(large.get_groups("lu_table_template"))
    for template in small.get_groups("lu_table_template"):
        if str(template) not in templates:
            problems.append(f"{subset}: template {_name(template.args[0])} is not in {full}")

    # the one cell
    cells = {_name(cell.args[0]): cell for cell in large.get_groups("cell")}
    if len(small.get_groups("cell")) != 1:
        return problems + [f"{subset} holds {len(small.get_groups('cell'))} cells, not one"]
    cell = small.get_groups("cell")[0]
    name = _name(cell.args[0])
    if name not in cells:
        return problems + [f"{full} has no cell {name}"]
    other = cells[name]
    if _written(cell.attributes) != _written(other.attributes) \
            or _groups_except(cell, "pin") != _groups_except(other, "pin"):
        problems.append(f"{name}: cell attributes differ")

    # pins and their timing groups
    pins = {_name(pin.args[0]): pin for pin in other.get_groups("pin")}
    if [_name(pin.args[0]) for pin in cell.get_groups("pin")] != list(pins):
        problems.append(f"{name}: the two files have different pins")
    groups = 0
    for pin in cell.get_groups("pin"):
        label = f"{name}/{_name(pin.args[0])}"
        match = pins.get(_name(pin.args[0]))
        if match is None:
            continue
        if _written(pin.attributes) != _written(match.attributes) \
                or _groups_except(pin, "timing") != _groups_except(match, "timing"):
            problems.append(f"{label}: pin attributes differ")
        known = _written(match.get_groups("timing"))
        for timing in pin.get_groups("timing"):
            groups += 1
            if str(timing) in known:
                known.remove(str(timing))
            else:
                problems.append(f"{label}: a {_name(timing['timing_type'])} group is not in {full}")
    if groups == 0:
        problems.append(f"{subset} holds no timing group")
    return problems
