"""Liberty writer for our characterised cells, in the conventions of the shipped kit."""

import math
import os
import re
import tempfile
from pathlib import Path

from flop_slack.liberty import shipped
from flop_slack.liberty.shipped import LibertyError

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

TEMPLATE_VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
}

INDENT = "    "


def cv_name(corner: str, temp: float, volts: float) -> str:
    if not re.fullmatch(r"[a-z][a-z0-9]*", corner or ""):
        raise LibertyError(f"corner name {corner!r} is not a short lower-case word")
    if not (math.isfinite(temp) and abs(temp - round(temp)) < 1e-9):
        raise LibertyError(f"temperature {temp!r} is not a whole number of degrees")
    centivolts = volts * 100.0
    if not (math.isfinite(volts) and volts > 0 and abs(centivolts - round(centivolts)) < 1e-6):
        raise LibertyError(f"supply {volts!r} V is not a positive multiple of 10 mV")

    # The kit pads to three characters with the sign as a letter (025C, 100C, n40C).
    degrees = int(round(temp))
    temperature = f"n{-degrees:02d}C" if degrees < 0 else f"{degrees:03d}C"
    centivolts = int(round(centivolts))
    return f"{corner}_{temperature}_{centivolts // 100}v{centivolts % 100:02d}"


def write_library(path, *, corner: str, volts: float, temp: float, header_name: str, cells: list,
                  kit: str = "sky130A", max_transition: float | None = None) -> Path:
    path = Path(path)
    suffix = cv_name(corner, temp, volts)
    header = shipped.read_header(header_name, kit)
    _check_units(header)
    if max_transition is not None:
        header["defaults"]["default_max_transition"] = max_transition

    if not cells:
        raise LibertyError(f"no cells to write to {path}")

    templates = {}
    cell_lines = []
    seen = set()
    for measured in cells:
        name = measured.get("cell")
        if name in seen:
            raise LibertyError(f"cell {name!r} given twice")
        seen.add(name)
        reference = shipped.read_cell(header_name, name, kit)
        cell_lines += _cell(measured, reference, templates)

    lines = _header(f"flop_slack__{suffix}", suffix, volts, temp, header)
    for template_name, (kind, rows, columns) in sorted(templates.items()):
        lines += _template(template_name, kind, rows, columns)
    lines += cell_lines
    lines.append("}")

    _replace(path, "\n".join(lines) + "\n")
    return path


# Header

def _check_units(header: dict) -> None:
    # Characterisation results are in ns and pF, so the reference header must use the same units.
    units = header["units"]
    if units["time_unit"] != "1ns":
        raise LibertyError(f"{header['path']}: time_unit {units['time_unit']!r}, we write ns")
    load_unit = units["capacitive_load_unit"]
    if not (isinstance(load_unit, list) and len(load_unit) == 2
            and load_unit[0] == 1.0 and str(load_unit[1]).lower() == "pf"):
        raise LibertyError(f"{header['path']}: capacitive_load_unit {load_unit!r}, we write pF")


def _header(library: str, suffix: str, volts: float, temp: float, header: dict) -> list:
    units = header["units"]
    lines = [
        f'library ("{library}") {{',
        f'{INDENT}technology ("cmos");',
        f'{INDENT}delay_model : "{header["delay_model"]}";',
    ]
    for name in shipped.UNITS:
        if name == "capacitive_load_unit":
            scale, unit = units[name]
            lines.append(f'{INDENT}capacitive_load_unit ({_number(scale)}, "{unit}");')
        else:
            lines.append(f'{INDENT}{name} : "{units[name]}";')

    for name, value in header["thresholds"].items():
        lines.append(f"{INDENT}{name} : {_number(value)};")
    lines.append(f"{INDENT}slew_derate_from_library : {_number(header['slew_derate_from_library'])};")
    if header["in_place_swap_mode"] is not None:
        lines.append(f'{INDENT}in_place_swap_mode : "{header["in_place_swap_mode"]}";')
    for name, value in header["defaults"].items():
        lines.append(f"{INDENT}{name} : {_number(value)};")

    # Process scaling stays at 1 because every table is simulated at this corner.
    lines += [
        f"{INDENT}nom_process : 1;",
        f"{INDENT}nom_temperature : {_number(temp)};",
        f"{INDENT}nom_voltage : {_number(volts)};",
    ]

    # Ground names stay at 0 V and every other rail moves to our supply.
    for name, reference_volts in header["voltage_map"].items():
        lines.append(f'{INDENT}voltage_map ("{name}", {_number(0.0 if reference_volts == 0 else volts)});')

    reference_conditions = header["operating_conditions"].get(header["default_operating_conditions"] or "", {})
    lines += [
        f'{INDENT}operating_conditions ("{suffix}") {{',
        f"{INDENT * 2}process : 1;",
        f"{INDENT * 2}temperature : {_number(temp)};",
        f"{INDENT * 2}voltage : {_number(volts)};",
    ]
    if "tree_type" in reference_conditions:
        lines.append(f'{INDENT * 2}tree_type : "{reference_conditions["tree_type"]}";')
    lines += [f"{INDENT}}}", f'{INDENT}default_operating_conditions : "{suffix}";']
    return lines


def _template(name: str, kind: str, rows: int, columns: int) -> list:
    first, second = TEMPLATE_VARIABLES[kind]
    return [
        f'{INDENT}lu_table_template ("{name}") {{',
        f"{INDENT * 2}variable_1 : {first};",
        f"{INDENT * 2}variable_2 : {second};",
        f'{INDENT * 2}index_1 ("{_numbers(range(1, rows + 1))}");',
        f'{INDENT * 2}index_2 ("{_numbers(range(1, columns + 1))}");',
        f"{INDENT}}}",
    ]


# Cells

def _cell(measured: dict, reference: dict, templates: dict) -> list:
    name = reference["cell"]
    capacitances = measured.get("pins") or {}
    for pin in capacitances:
        if pin not in reference["pins"]:
            raise LibertyError(f"{name}: measured pin {pin!r} is not in the shipped cell")
        if reference["pins"][pin]["direction"] not in ("input", "inout"):
            raise LibertyError(f"{name}/{pin}: capacitance given for a {reference['pins'][pin]['direction']} pin")

    arcs = {}
    for arc in measured.get("arcs") or []:
        pin, index = _match_arc(name, arc, reference)
        if (pin, index) in arcs:
            raise LibertyError(f"{name}: arc {_arc_label(arc)} given twice")
        arcs[(pin, index)] = arc

    lines = [f'{INDENT}cell ("{name}") {{', f"{INDENT * 2}area : {_number(reference['area'])};"]
    if reference["cell_footprint"] is not None:
        lines.append(f'{INDENT * 2}cell_footprint : "{reference["cell_footprint"]}";')
    lines += _sequential(reference["sequential"], 2)

    for pg_pin in reference["pg_pins"]:
        lines.append(f'{INDENT * 2}pg_pin ("{pg_pin["name"]}") {{')
        for key in shipped.PG_PIN_ATTRIBUTES:
            if pg_pin[key] is not None:
                lines.append(f'{INDENT * 3}{key} : "{pg_pin[key]}";')
        lines.append(f"{INDENT * 2}}}")

    for pin_name, pin in reference["pins"].items():
        lines.append(f'{INDENT * 2}pin ("{pin_name}") {{')
        lines += _pin_attributes(pin, 3, limits=(measured.get("limits") or {}).get(pin_name))
        if pin["direction"] in ("input", "inout"):
            lines += _capacitance(name, pin_name, capacitances.get(pin_name))
        for index, timing in enumerate(pin["timing"]):
            arc = arcs.get((pin_name, index))
            if arc is not None:
                lines += _timing(name, pin_name, timing, arc, templates)
        lines.append(f"{INDENT * 2}}}")

    if reference["test_cell"] is not None:
        lines.append(f"{INDENT * 2}test_cell () {{")
        lines += _sequential(reference["test_cell"]["sequential"], 3)
        for pin_name, pin in reference["test_cell"]["pins"].items():
            lines.append(f'{INDENT * 3}pin ("{pin_name}") {{')
            lines += _pin_attributes(pin, 4, functional_only=True)
            lines.append(f"{INDENT * 3}}}")
        lines.append(f"{INDENT * 2}}}")

    lines.append(f"{INDENT}}}")
    return lines


def _sequential(sequential, depth: int) -> list:
    if sequential is None:
        return []
    names = ", ".join(f'"{name}"' for name in sequential["names"])
    lines = [f"{INDENT * depth}{sequential['group']} ({names}) {{"]
    for key, value in sequential["attributes"].items():
        lines.append(f'{INDENT * (depth + 1)}{key} : "{value}";')
    lines.append(f"{INDENT * depth}}}")
    return lines


def _pin_attributes(pin: dict, depth: int, functional_only: bool = False, limits=None) -> list:
    pad = INDENT * depth
    lines = [f'{pad}direction : "{pin["direction"]}";']
    if not functional_only and pin["direction"] in ("input", "inout"):
        lines.append(f'{pad}clock : "{"true" if pin["clock"] else "false"}";')
    for key in ("function", "three_state", "nextstate_type", "signal_type"):
        if pin[key] is not None:
            lines.append(f'{pad}{key} : "{pin[key]}";')
    if functional_only:
        return lines

    for key in ("power_down_function", "related_power_pin", "related_ground_pin"):
        if pin[key] is not None:
            lines.append(f'{pad}{key} : "{pin[key]}";')
    if pin["direction"] in ("output", "inout"):
        # our own limits, where measured, replace the shipped cell's 1.8 V ones
        for key in ("max_capacitance", "max_transition"):
            value = (limits or {}).get(key, pin[key])
            if value is not None:
                lines.append(f"{pad}{key} : {_number(value)};")
    return lines


def _capacitance(cell: str, pin: str, measured) -> list:
    if not measured:
        raise LibertyError(f"{cell}/{pin}: no measured capacitance")
    values = {}
    for key in ("rise_capacitance", "fall_capacitance"):
        value = measured.get(key)
        if not _finite(value) or value <= 0:
            raise LibertyError(f"{cell}/{pin}: {key} is {value!r}")
        values[key] = float(value)

    # The kit's capacitance sits near the mean of rise and fall. We write the larger one, so
    # tools that read only capacitance (Yosys, ABC) never see less load than either edge.
    pad = INDENT * 3
    return [
        f"{pad}capacitance : {_number(max(values.values()))};",
        f"{pad}rise_capacitance : {_number(values['rise_capacitance'])};",
        f"{pad}fall_capacitance : {_number(values['fall_capacitance'])};",
    ]


# Timing arcs

def _arc_label(arc: dict) -> str:
    return f"{arc.get('related_pin')}->{arc.get('pin')} {arc.get('timing_type')}"


def _match_arc(cell: str, arc: dict, reference: dict):
    pin = reference["pins"].get(arc.get("pin"))
    if pin is None:
        raise LibertyError(f"{cell}: arc {_arc_label(arc)} names a pin the shipped cell lacks")
    candidates = []
    for index, timing in enumerate(pin["timing"]):
        if timing["related_pin"] != arc.get("related_pin") or timing["timing_type"] != arc.get("timing_type"):
            continue
        if any(key in arc and arc[key] != timing[key] for key in ("timing_sense", "when")):
            continue
        candidates.append(index)
    if not candidates:
        raise LibertyError(f"{cell}: arc {_arc_label(arc)} has no counterpart in the shipped cell")
    if len(candidates) > 1:
        raise LibertyError(f"{cell}: arc {_arc_label(arc)} matches {len(candidates)} shipped arcs, "
                           "give timing_sense or when to pick one")
    return pin["name"], candidates[0]


def _timing(cell: str, pin: str, timing: dict, arc: dict, templates: dict) -> list:
    label = f"{cell}: arc {_arc_label(arc)}"
    tables = arc.get("tables") or {}
    if set(tables) != set(timing["tables"]):
        raise LibertyError(f"{label} has tables {sorted(tables)}, the shipped arc has {sorted(timing['tables'])}")

    pad = INDENT * 3
    lines = [f"{pad}timing () {{"]
    for key in shipped.TIMING_ATTRIBUTES:
        if timing[key] is not None:
            lines.append(f'{pad}{INDENT}{key} : "{timing[key]}";')
    for table_name in DELAY_TABLES + CONSTRAINT_TABLES:
        if table_name in tables:
            lines += _table(f"{label} {table_name}", table_name, tables[table_name], templates)
    lines.append(f"{pad}}}")
    return lines


def _table(label: str, table_name: str, table: dict, templates: dict) -> list:
    kind = "delay" if table_name in DELAY_TABLES else "constraint"
    first = _index(label, "index_1", table.get("index_1"))
    second = _index(label, "index_2", table.get("index_2"))
    values = table.get("values")
    if not isinstance(values, list) or len(values) != len(first):
        raise LibertyError(f"{label}: values need {len(first)} rows")
    for row in values:
        if not isinstance(row, list) or len(row) != len(second):
            raise LibertyError(f"{label}: every values row needs {len(second)} entries")
        for value in row:
            if not _finite(value):
                raise LibertyError(f"{label}: value {value!r} is not a finite number")
    if kind == "delay" and (first[0] < 0 or second[0] < 0):
        raise LibertyError(f"{label}: negative slew or load index")

    template_name = f"{kind}_{len(first)}x{len(second)}"
    templates[template_name] = (kind, len(first), len(second))

    pad = INDENT * 4
    lines = [
        f'{pad}{table_name} ("{template_name}") {{',
        f'{pad}{INDENT}index_1 ("{_numbers(first)}");',
        f'{pad}{INDENT}index_2 ("{_numbers(second)}");',
    ]
    separator = ", \\\n" + pad + INDENT * 2
    rows = separator.join(f'"{_numbers(row)}"' for row in values)
    lines.append(f"{pad}{INDENT}values ({rows});")
    lines.append(f"{pad}}}")
    return lines


def _index(label: str, name: str, index) -> list:
    if not isinstance(index, list) or len(index) < 2:
        raise LibertyError(f"{label}: {name} needs at least two points")
    if not all(_finite(value) for value in index):
        raise LibertyError(f"{label}: {name} holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{label}: {name} is not strictly increasing")
    return [float(value) for value in index]


# Output

def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(value) -> str:
    return format(float(value), ".10g")


def _numbers(values) -> str:
    return ", ".join(_number(value) for value in values)


def _replace(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
