"""Conventions read from the kit's shipped Liberty headers and cell groups."""

import functools
import re
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from flop_slack import kit as pdk


class LibertyError(pdk.KitError):
    pass


UNITS = (
    "time_unit",
    "voltage_unit",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

TABLES = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

PIN_ATTRIBUTES = (
    "direction",
    "function",
    "three_state",
    "related_power_pin",
    "related_ground_pin",
    "max_capacitance",
    "max_transition",
    "power_down_function",
    "nextstate_type",
    "signal_type",
)

TIMING_ATTRIBUTES = ("related_pin", "timing_type", "timing_sense", "when", "sdf_cond")

PG_PIN_ATTRIBUTES = ("pg_type", "voltage_name", "related_bias_pin", "physical_connection")

_CELL_START = re.compile(r"\bcell\s*\(")
_CELL_GROUP = re.compile(r'\bcell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*\{')


def read_header(header_name: str, kit: str = "sky130A") -> dict:
    path = pdk.shipped_liberty(header_name, kit)
    text = _text(path)
    first_cell = _CELL_START.search(text)
    if first_cell is None:
        raise LibertyError(f"{path}: no cell group found, file is not a cell library")
    library = _parse(text[: first_cell.start()] + "\n}\n", path, "header")

    # name and attributes
    if _argument(library, path) != header_name:
        raise LibertyError(f"{path}: library is named {_argument(library, path)!r}, not {header_name!r}")

    header = {
        "library": header_name,
        "path": str(path),
        "units": {name: _required(library, name, path) for name in UNITS},
        "thresholds": {name: _required(library, name, path) for name in THRESHOLDS},
        "slew_derate_from_library": _required(library, "slew_derate_from_library", path),
        "delay_model": _required(library, "delay_model", path),
        "in_place_swap_mode": _optional(library, "in_place_swap_mode"),
        "nom_voltage": _required(library, "nom_voltage", path),
        "nom_temperature": _required(library, "nom_temperature", path),
        "nom_process": _required(library, "nom_process", path),
        "default_operating_conditions": _optional(library, "default_operating_conditions"),
        "operating_conditions": {},
        "voltage_map": {},
    }

    # voltage map
    for value in library.get_attributes("voltage_map"):
        value = _plain(value)
        if not (isinstance(value, list) and len(value) == 2 and isinstance(value[1], float)):
            raise LibertyError(f"{path}: voltage_map entry {value!r} is not (name, volts)")
        header["voltage_map"][str(value[0])] = value[1]
    if not header["voltage_map"]:
        raise LibertyError(f"{path}: header has no voltage_map")

    # operating conditions
    for group in library.get_groups("operating_conditions"):
        header["operating_conditions"][_argument(group, path)] = _attributes(group)

    # numeric attributes
    for name in ("nom_voltage", "nom_temperature", "nom_process", "slew_derate_from_library"):
        if not isinstance(header[name], float):
            raise LibertyError(f"{path}: {name} is {header[name]!r}, not a number")
    for name, value in header["thresholds"].items():
        if not isinstance(value, float):
            raise LibertyError(f"{path}: {name} is {value!r}, not a number")

    return header


def cell_group(header_name: str, cell: str, kit: str = "sky130A"):
    """The shipped cell's parsed group, cut out of the library on its own."""
    path = pdk.shipped_liberty(header_name, kit)
    text = _text(path)
    found = _cell_index(str(path), text).get(cell, [])
    if not found:
        raise LibertyError(f"{path}: cell {cell!r} not found")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {cell!r} appears {len(found)} times")

    start, opening = found[0]
    end = _closing_brace(text, opening, path, cell)
    wrapper = _parse('library ("cut") {\n' + text[start : end + 1] + "\n}\n", path, cell)
    groups = wrapper.get_groups("cell")
    if len(groups) != 1:
        raise LibertyError(f"{path}: cell {cell!r} did not parse to exactly one group")
    return groups[0]


def read_cell(header_name: str, cell: str, kit: str = "sky130A") -> dict:
    path = pdk.shipped_liberty(header_name, kit)
    group = cell_group(header_name, cell, kit)

    for unsupported in ("bus", "bundle"):
        if group.get_groups(unsupported):
            raise LibertyError(f"{path}: cell {cell!r} has {unsupported} groups, which we do not read")

    area = _plain(group.get_attribute("area"))
    if not isinstance(area, float):
        raise LibertyError(f"{path}: cell {cell!r} has no numeric area")

    result = {
        "cell": cell,
        "area": area,
        "cell_footprint": _optional(group, "cell_footprint"),
        "pg_pins": [],
        "sequential": _sequential(group, path, cell),
        "pins": _pins(group, path, cell),
        "test_cell": None,
    }
    for pg_pin in group.get_groups("pg_pin"):
        entry = {"name": _argument(pg_pin, path)}
        entry.update({name: _optional(pg_pin, name) for name in PG_PIN_ATTRIBUTES})
        result["pg_pins"].append(entry)

    # test cell
    test_cells = group.get_groups("test_cell")
    if len(test_cells) > 1:
        raise LibertyError(f"{path}: cell {cell!r} has more than one test_cell")
    if test_cells:
        result["test_cell"] = {
            "sequential": _sequential(test_cells[0], path, cell),
            "pins": _pins(test_cells[0], path, cell),
        }
    return result


# Text access

@functools.lru_cache(maxsize=4)
def _cached_text(path: str, mtime_ns: int, size: int) -> str:
    with open(path, encoding="utf-8", errors="strict") as handle:
        return handle.read()


def _text(path: Path) -> str:
    status = path.stat()
    try:
        return _cached_text(str(path), status.st_mtime_ns, status.st_size)
    except UnicodeDecodeError as error:
        raise LibertyError(f"{path}: not a text file ({error})") from error


@functools.lru_cache(maxsize=4)
def _cell_index(path: str, text: str) -> dict:
    index = {}
    for match in _CELL_GROUP.finditer(text):
        index.setdefault(match.group(1), []).append((match.start(), match.end() - 1))
    return index


def _closing_brace(text: str, opening: int, path: Path, cell: str) -> int:
    depth = 0
    index = opening
    length = len(text)
    while index < length:
        char = text[index]
        if char == '"':
            index = text.find('"', index + 1)
            if index < 0:
                break
        elif char == "/" and text.startswith("/*", index):
            index = text.find("*/", index + 2)
            if index < 0:
                break
            index += 1
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise LibertyError(f"{path}: cell {cell!r} is not closed before the end of the file")


def _parse(text: str, path: Path, part: str):
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        raise LibertyError(f"{path}: cannot parse {part}: {error}") from error


# Value access

def _plain(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, list):
        return [_plain(item) for item in value]
    if isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    if isinstance(value, (float, str)):
        return value
    return str(value)


def _required(group, name: str, path: Path):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{path}: expected one {name} in the header, found {len(values)}")
    return _plain(values[0])


def _optional(group, name: str):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise LibertyError(f"{group.group_name} {group.args}: {name} given {len(values)} times")
    return _plain(values[0]) if values else None


def _argument(group, path: Path) -> str:
    if len(group.args) != 1:
        raise LibertyError(f"{path}: {group.group_name} group needs one name, has {group.args!r}")
    return str(_plain(group.args[0]))


def _attributes(group) -> dict:
    return {attribute.name: _plain(attribute.value) for attribute in group.attributes}


def _sequential(group, path: Path, cell: str):
    found = [(kind, g) for kind in ("ff", "latch") for g in group.get_groups(kind)]
    if not found:
        return None
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {cell!r} has {len(found)} ff or latch groups")
    kind, sequential = found[0]
    return {
        "group": kind,
        "names": [str(_plain(name)) for name in sequential.args],
        "attributes": _attributes(sequential),
    }


def _pins(group, path: Path, cell: str) -> dict:
    pins = {}
    for pin in group.get_groups("pin"):
        name = _argument(pin, path)
        if name in pins:
            raise LibertyError(f"{path}: cell {cell!r} has pin {name!r} twice")
        entry = {"name": name}
        entry.update({key: _optional(pin, key) for key in PIN_ATTRIBUTES})
        entry["clock"] = _optional(pin, "clock") == "true"
        if entry["direction"] not in ("input", "output", "inout", "internal"):
            raise LibertyError(f"{path}: pin {cell}/{name} has direction {entry['direction']!r}")

        entry["timing"] = []
        for timing in pin.get_groups("timing"):
            arc = {key: _optional(timing, key) for key in TIMING_ATTRIBUTES}
            if arc["related_pin"] is None:
                raise LibertyError(f"{path}: pin {cell}/{name} has a timing group without related_pin")
            if arc["timing_type"] is None:
                arc["timing_type"] = "combinational"
            arc["tables"] = [table.group_name for table in timing.groups if table.group_name in TABLES]
            entry["timing"].append(arc)
        pins[name] = entry
    return pins


# Timing tables

def _word(value) -> str:
    return str(_plain(value)).strip().strip('"')


def _single(group, name: str, where) -> str:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} {name} attributes, not one")
    return _word(values[0])


def _rows(group, name: str, where) -> list:
    """Rows of a table attribute. liberty-parser's own get_array stops quietly at the
    first field it cannot read, so we split and convert the strings ourselves."""
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} {name} attributes, not one")
    strings = values[0] if isinstance(values[0], list) else [values[0]]
    rows = []
    for item in strings:
        text = str(getattr(item, "value", item)).strip().strip('"').replace("\\\n", "")
        row = []
        for field in text.split(","):
            try:
                number = float(field.strip())
            except ValueError:
                raise LibertyError(f"{where} {name}: {field.strip()!r} is not a number") from None
            if number != number or number in (float("inf"), float("-inf")):
                raise LibertyError(f"{where} {name}: {field.strip()!r} is not a finite number")
            row.append(number)
        rows.append(row)
    if not rows or len({len(row) for row in rows}) != 1:
        raise LibertyError(f"{where}: {name} rows differ in length")
    return rows


def read_tables(path, cell: str, pin: str, related_pin: str) -> dict:
    """{(timing_type, table): table} of one pin's timing groups from related_pin. Each table
    holds its template's two variables, index_1, index_2 and values, times in ns."""
    path = Path(path)
    text = _text(path)
    first_cell = _CELL_START.search(text)
    if first_cell is None:
        raise LibertyError(f"{path}: no cell group")
    header = _parse(text[:first_cell.start()] + "\n}\n", path, "header")
    time_unit = _single(header, "time_unit", path)
    if time_unit != "1ns":
        raise LibertyError(f"{path}: time_unit is {time_unit!r}, not 1ns")
    templates = {}
    for template in header.get_groups("lu_table_template"):
        templates[_word(template.args[0])] = tuple(
            _word(template.get_attributes(name)[0]) if template.get_attributes(name) else None
            for name in ("variable_1", "variable_2"))

    found = _cell_index(str(path), text).get(cell, [])
    if len(found) != 1:
        raise LibertyError(f"{path}: cell {cell!r} appears {len(found)} times")
    start, opening = found[0]
    end = _closing_brace(text, opening, path, cell)
    groups = _parse('library ("cut") {\n' + text[start:end + 1] + "\n}\n", path, cell).get_groups("cell")
    if len(groups) != 1:
        raise LibertyError(f"{path}: cell {cell!r} did not parse to one group")
    pins = [group for group in groups[0].get_groups("pin") if _word(group.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{path}: cell {cell!r} has {len(pins)} pins {pin!r}")

    tables = {}
    for timing in pins[0].get_groups("timing"):
        if _single(timing, "related_pin", path) != related_pin:
            continue
        timing_type = _single(timing, "timing_type", path)
        for table in timing.groups:
            if table.group_name not in TABLES:
                continue
            where = f"{path}: {cell}/{pin} {timing_type} {table.group_name}"
            template = _word(table.args[0]) if table.args else ""
            if template not in templates:
                raise LibertyError(f"{where}: template {template!r} is not in the header")
            key = (timing_type, table.group_name)
            if key in tables:
                raise LibertyError(f"{where}: given twice")
            index_1 = _rows(table, "index_1", where)
            index_2 = _rows(table, "index_2", where)
            values = _rows(table, "values", where)
            if len(index_1) != 1 or len(index_2) != 1:
                raise LibertyError(f"{where}: an index has more than one row")
            if len(values) != len(index_1[0]) or len(values[0]) != len(index_2[0]):
                raise LibertyError(f"{where}: values are not {len(index_1[0])} by {len(index_2[0])}")
            tables[key] = {"variables": templates[template], "index_1": index_1[0],
                           "index_2": index_2[0], "values": values}
    return tables
