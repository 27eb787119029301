"""Result tables of a sample run, in reStructuredText, from the build records."""

import csv
import json
import math
import statistics
from pathlib import Path

from .cells import cell as cell_spec
from .characterise import BUILD
from .liberty.shipped import LibertyError, read_tables
from .table import bilinear

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# shared histogram edges, %
HISTOGRAM_EDGES = (-40, -20, -10, -5, -2, 0, 2, 5, 10, 20, 40, 60)

CONSTRAINT_VARIABLES = {"related_pin_transition", "constrained_pin_transition"}

# Signoff judges the kit median on delays and slews only. Constraint entries near zero
# give relative errors that would swamp the histogram.
DELAY_SLEW_TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")


class ResultsError(ValueError):
    pass


def _records(cv_name, cell, build=None):
    """Part records and their unseen records; merged records such as a subset's are not parts."""
    directory = (build or BUILD) / "char" / cv_name
    try:
        known = set(cell_spec(cell).part_names())
    except KeyError:
        known = None
    parts = {}
    for path in sorted(directory.glob(f"{cell}.*.json")):
        part = path.name[len(cell) + 1:-len(".json")]
        if known is not None and part.removesuffix(".unseen") not in known:
            continue
        parts[part] = json.loads(path.read_text())
    return parts


def step_columns(cv, records) -> list:
    """The clock-to-Q step and the searches' step in ps, from {cell: part records}, with "-"
    for a kind that no record gives, as in a subset. A cv with neither fails."""
    steps = {}
    for cell, parts in records.items():
        for name, record in parts.items():
            if name.endswith(".unseen") or "step" not in record:
                continue
            kind = cell_spec(cell).part(name).kind
            if kind in ("nldm", "constraint", "pulse"):
                steps.setdefault("search" if kind != "nldm" else "delay", record["step"])
    if not steps:
        raise ResultsError(f"{cv}: no part record gives a bench step")
    return [f"{steps[kind] * 1e12:.2f}" if kind in steps else "-" for kind in ("delay", "search")]


def rst_table(header, rows, strip=True) -> list:
    """A reStructuredText simple table. The committed result tables keep their trailing
    blanks (strip False), so that a regenerated file matches them."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(map(str, header), *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        text = "  ".join(cell.ljust(width) for cell, width in zip(map(str, cells), widths))
        return text.rstrip() if strip else text

    return [rule, line(header), rule, *(line(row) for row in rows), rule, ""]


def _table(title, header, rows):
    return [title, "", *rst_table(header, rows, strip=False)]


# Kit delay and slew comparison

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ResultsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ResultsError(f"{where}: {text!r} is not a finite number")
    return value


def reference_errors(reference_csv) -> dict:
    """{table: [(own - kit) / kit in %]} from signoff's reference CSV, in file order."""
    path = Path(reference_csv)
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != REFERENCE_COLUMNS:
        raise ResultsError(f"{path}: header is {rows[0] if rows else 'missing'}, "
                           f"not {','.join(REFERENCE_COLUMNS)}")
    if len(rows) == 1:
        raise ResultsError(f"{path}: no entries")

    tables = {}
    for number, row in enumerate(rows[1:], start=2):
        where = f"{path}:{number}"
        if len(row) != len(REFERENCE_COLUMNS):
            raise ResultsError(f"{where}: {len(row)} fields, not {len(REFERENCE_COLUMNS)}")
        entry = dict(zip(REFERENCE_COLUMNS, row))
        if not entry["table"]:
            raise ResultsError(f"{where}: no table name")
        own = _number(entry["own_ps"], where)
        kit = _number(entry["kit_ps"], where)
        if kit == 0:
            raise ResultsError(f"{where}: kit value is zero, so its relative error is undefined")
        tables.setdefault(entry["table"], []).append(100 * (own - kit) / kit)
    return tables


def kit_errors(reference_csv) -> list:
    """Median and spread of (ours - kit) / kit per table, from signoff's reference CSV."""
    rows = []
    for table, errors in sorted(reference_errors(reference_csv).items()):
        rows.append((table, len(errors), f"{statistics.median(errors):+.1f}",
                     f"{statistics.median(abs(e) for e in errors):.1f}",
                     f"{min(errors):+.1f}", f"{max(errors):+.1f}"))
    return rows


def histogram_bin(error, edges=HISTOGRAM_EDGES) -> int:
    """Bin of an error in %: 0 below the first edge, len(edges) from the last edge up.
    An error on an edge belongs to the bin above it."""
    if not math.isfinite(error):
        raise ResultsError(f"error {error!r} has no bin")
    return sum(1 for edge in edges if error >= edge)


def histogram_labels(edges=HISTOGRAM_EDGES) -> list:
    labels = [f"below {edges[0]:+d}"]
    labels += [f"{low:+d} to {high:+d}" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:+d} and above"]


def kit_histogram(reference_csv, edges=HISTOGRAM_EDGES, kinds=DELAY_SLEW_TABLES):
    """(kinds, rows): per bin, the count of each delay and slew table kind and of all of them."""
    tables = reference_errors(reference_csv)
    tables = {kind: tables[kind] for kind in kinds if kind in tables}
    if not tables:
        raise ResultsError(f"{reference_csv}: no delay or slew entries")
    kinds = sorted(tables)
    counts = {kind: [0] * (len(edges) + 1) for kind in kinds}
    for kind, errors in tables.items():
        for error in errors:
            counts[kind][histogram_bin(error, edges)] += 1
    rows = []
    for position, label in enumerate(histogram_labels(edges)):
        row = [counts[kind][position] for kind in kinds]
        rows.append((label, *row, sum(row)))
    rows.append(("entries", *(len(tables[kind]) for kind in kinds),
                 sum(len(errors) for errors in tables.values())))
    return kinds, rows


# Kit constraint tables

def read_kit_constraints(path, cell, pin="D", related_pin="CLK") -> dict:
    """{(timing_type, table): table} of one pin's constraint tables in a Liberty file, each with
    its template's two variables, indices and values in ns."""
    try:
        tables = read_tables(path, cell, pin, related_pin)
    except LibertyError as error:
        raise ResultsError(str(error)) from error
    constraints = {}
    for (timing_type, name), table in tables.items():
        if name not in ("rise_constraint", "fall_constraint"):
            continue
        if set(table["variables"]) != CONSTRAINT_VARIABLES:
            raise ResultsError(f"{path}: {cell}/{pin} {timing_type} {name} has template "
                               f"variables {table['variables']}")
        constraints[timing_type, name] = table
    return constraints


def kit_constraint(table, clock_slew, data_slew) -> float:
    """The table at a clock (related pin) and data (constrained pin) slew, in ns."""
    by_variable = {"related_pin_transition": clock_slew, "constrained_pin_transition": data_slew}
    first, second = (by_variable[name] for name in table["variables"])
    return bilinear(table["index_1"], table["index_2"], table["values"], first, second)


def nearer(kit, pushout, passfail, tie=1e-4) -> str:
    """Which of our two criteria lies nearer the kit's value, all in ns. Within `tie`
    of each other, neither does."""
    to_pushout, to_passfail = abs(kit - pushout), abs(kit - passfail)
    if abs(to_pushout - to_passfail) < tie:
        return "neither"
    return "5% pushout" if to_pushout < to_passfail else "pass-fail"


def constraint_parts(cell) -> list:
    """(part, pin, related pin) of each constraint part of a cell."""
    return [(part.name, part.pin, part.related) for part in cell_spec(cell).parts
            if part.kind == "constraint"]


def constraint_rows(cv_name, cell, kit_liberty, build=None, parts=None) -> list:
    """Kit value at our middle point beside our pushout and pass-fail values, per
    constraint part. A part without its pass-fail entry fails."""
    kit, records = {}, _records(cv_name, cell, build)
    rows = []
    for part, pin, related in parts if parts is not None else constraint_parts(cell):
        if (pin, related) not in kit:
            kit[pin, related] = read_kit_constraints(kit_liberty, cell, pin, related)
        record = records.get(part)
        if record is None:
            raise ResultsError(f"{cv_name} {cell}: no {part} record")
        entries = record.get("passfail") or []
        arcs = record.get("arcs") or []
        if len(entries) != 1 or len(arcs) != 1:
            raise ResultsError(f"{cv_name} {cell} {part}: {len(entries)} pass-fail entries and "
                               f"{len(arcs)} arcs, not one each")
        entry = entries[0]
        key = (arcs[0]["timing_type"], entry["table"])
        if key not in kit[pin, related]:
            raise ResultsError(f"{kit_liberty}: {cell} has no {key[0]} {key[1]} table")
        value = kit_constraint(kit[pin, related][key], entry["clock_slew"], entry["data_slew"])
        rows.append((cv_name, f"{pin} {key[0]}", key[1], f"{entry['clock_slew'] * 1e3:.1f}",
                     f"{entry['data_slew'] * 1e3:.1f}", f"{value * 1e3:.1f}",
                     f"{entry['pushout'] * 1e3:.1f}", f"{entry['passfail'] * 1e3:.1f}",
                     nearer(value, entry["pushout"], entry["passfail"])))
    return rows


def report(cvs, cells, signoff_reports=(), reference_csvs=(), kit_constraints=(),
           command="flop-slack results", run=None) -> str:
    source = run or f"the records under {BUILD}"
    lines = [f".. Generated by `{command}` from {source}.", ""]

    def records():
        for cv in cvs:
            for cell in cells:
                yield cv, cell, _records(cv, cell)

    # FO4 and step
    rows = []
    for cv in cvs:
        fo4 = json.loads((BUILD / "char" / cv / "fo4.json").read_text())
        shown = step_columns(cv, {cell: _records(cv, cell) for cell in cells})
        rows.append((cv, f"{fo4['fo4'] * 1e12:.1f}", f"{fo4['rise_slew'] * 1e12:.1f}",
                     f"{fo4['fall_slew'] * 1e12:.1f}", *shown))
    lines += _table("FO4 and time step", ("cv", "FO4 ps", "FO4 rise slew ps",
                                          "FO4 fall slew ps", "clock-to-Q max step ps",
                                          "search max step ps"), rows)

    # own output limits
    rows = []
    for cv, cell, parts in records():
        load = parts.get("load")
        if load is None:
            raise ResultsError(f"{cv} {cell}: no load record")
        if load.get("failed"):
            rows.append((cv, cell, "-", "-", "-", "-", load["failed"][0]["reason"]))
            continue
        rows.append((cv, cell, f"{load['clock_slew'] * 1e12:.1f}",
                     f"{load['max_transition'] * 1e12:.1f}",
                     f"{load['max_capacitance'] * 1e15:.2f}", f"{load['transition'] * 1e12:.1f}",
                     len(load["history"])))
    lines += _table("Own output limits of Q, from the top-load search at the middle clock slew",
                    ("cv", "cell", "clock slew ps", "max_transition ps", "max_capacitance fF",
                     "transition there ps", "runs"), rows)

    # quarter-step checks
    rows = []
    for cv, cell, parts in records():
        for part, record in parts.items():
            for entry in record.get("step_check", []):
                scale = 1e12
                if "load" in entry:
                    where = f"{entry['slew'] * 1e12:.1f} ps, {entry['load'] * 1e15:.2f} fF"
                elif "level" in entry:
                    where = f"{entry['slew'] * 1e12:.1f} ps, side level {entry['level']:g}"
                elif "slew" in entry:
                    where = f"{entry['slew'] * 1e12:.1f} ps on both pins"
                else:
                    where = "middle slews"
                if entry.get("step") is None or entry.get("quarter_step") is None:
                    rows.append((cv, cell, entry["quantity"], where, "-", "-", "-",
                                 f"{entry['limit'] * scale:.3f}", "miss"))
                    continue
                rows.append((cv, cell, entry["quantity"], where, f"{entry['step'] * scale:.2f}",
                             f"{entry['quarter_step'] * scale:.2f}",
                             f"{abs(entry['step'] - entry['quarter_step']) * scale:.3f}",
                             f"{entry['limit'] * scale:.3f}",
                             "pass" if entry["passed"] else "miss"))
    lines += _table("Quarter-step checks: each value at the bench step and at a quarter of it",
                    ("cv", "cell", "quantity", "point", "step ps", "quarter step ps", "moved ps",
                     "limit ps", "result"), rows)

    # pin capacitance
    rows = []
    for cv, cell, parts in records():
        for pin, values in sorted(((parts.get("pins") or {}).get("pins") or {}).items()):
            states = values.get("states", [])
            rows.append((cv, cell, pin, f"{values['rise_capacitance'] * 1e3:.3f}",
                         f"{values['fall_capacitance'] * 1e3:.3f}", len(states),
                         f"{min(state['rise_capacitance'] for state in states) * 1e3:.3f}",
                         f"{min(state['fall_capacitance'] for state in states) * 1e3:.3f}"))
    lines += _table("Pin capacitance by charge over swing, the largest over the side states",
                    ("cv", "cell", "pin", "rise fF", "fall fF", "side states",
                     "least rise fF", "least fall fF"), rows)

    # side states
    rows = []
    for cv, cell, parts in records():
        for part, record in parts.items():
            states = (record.get("side_state") or {}).get("states") or []
            if len(states) > 1:
                rows.append((cv, cell, part, record["side_state"]["pin"],
                             " / ".join(_state(state) for state in states)))
    lines += _table("Side states of each part with more than one, whose worst every table "
                    "takes at every point",
                    ("cv", "cell", "part", "side pin", "states"), rows)

    # refinement
    rows = []
    for cv, cell, parts in records():
        for part, record in parts.items():
            for arc in record.get("arcs", []) if not part.endswith(".unseen") else []:
                for name, entry in sorted(arc.get("refinement", {}).items()):
                    table = arc["tables"].get(name) or next(iter(arc["tables"].values()))
                    shares = [abs(miss["error"]) / miss["limit"] for miss in entry["remaining"]
                              if miss.get("error") is not None]
                    rows.append((cv, cell, part, name,
                                 f"{len(table['index_1'])} x {len(table['index_2'])}",
                                 " + ".join(str(step["checked"]) for step in entry["rounds"]),
                                 len(entry["remaining"]),
                                 f"{max(shares):.2f}" if shares else "-"))
    lines += _table("Refinement of each table: midpoints tried in each pass, and those still "
                    "over the limit after the last round",
                    ("cv", "cell", "part", "table", "grid", "midpoints tried", "misses left",
                     "worst miss / limit"), rows)

    # pushout against pass-fail
    rows = []
    for cv, cell, parts in records():
        for part, record in parts.items():
            for entry in record.get("passfail", []):
                rows.append((cv, cell, part, f"{entry['clock_slew'] * 1e3:.1f}",
                             f"{entry['pushout'] * 1e3:.1f}", f"{entry['passfail'] * 1e3:.1f}",
                             f"{entry['reference_cq'] * 1e3:.1f}"))
    lines += _table("Constraint by its own rule beside the pass-fail offset, at the middle point "
                    "(clock and data slew equal)",
                    ("cv", "cell", "part", "slew ps", "own rule ps", "pass-fail ps",
                     "reference delay ps"), rows)

    # pulse widths
    rows = []
    for cv, cell, parts in records():
        for part, record in parts.items():
            for arc in record.get("arcs", []) if not part.endswith(".unseen") else []:
                for name, points in sorted((arc.get("pulses") or {}).items()):
                    for point in points:
                        levels = " / ".join(
                            f"{entry['value'] * 1e3:.1f}"
                            + (f" (peak {entry['peak']:.2f})" if entry.get("clipped") else "")
                            for entry in point["levels"])
                        rows.append((cv, cell, arc["pin"], name, point["pulse"],
                                     f"{point['slew'] * 1e3:.1f}", levels))
    lines += _table("Least pulse width at each slew, side levels 0 / 1; a peak marks a pulse "
                    "narrower than its own ramps, which turns back before the rail",
                    ("cv", "cell", "pin", "table", "pulse", "slew ps", "width ps"), rows)

    # cost per part
    every = list(records())
    rows = [row for cv, cell, parts in every for row in cost_rows(cv, cell, parts)]
    lines += _table("Cost per characterisation part",
                    ("cv", "cell", "part", "transients simulated", "cache hits",
                     "simulated per grid node", "time steps per simulated transient", "CPU s"),
                    rows)
    roles, rows = role_rows(every)
    lines += _table("Simulated transients by role", ("cv", "cell", "part", *roles, "all"), rows)

    # unseen points
    rows = []
    for cv, cell, parts in records():
        for part in cell_spec(cell).part_names("constraint", "pulse"):
            record = parts.get(f"{part}.unseen")
            if not record:
                continue
            for arc in record["arcs"]:
                for key, entry in arc["tables"].items():
                    for point in entry.get("refined") or entry.get("first") or []:
                        data_slew = point.get("data_slew")
                        rows.append((cv, cell, part, key, f"{point['clock_slew'] * 1e12:.1f}",
                                     "-" if data_slew is None else f"{data_slew * 1e12:.1f}",
                                     f"{point['error'] * 1e12:+.2f}", f"{point['bound'] * 1e12:.2f}",
                                     "pass" if point["passed"] else "miss"))
    lines += _table("Unseen-point check of the constraint and pulse-width tables",
                    ("cv", "cell", "part", "table", "related slew ps", "constrained slew ps",
                     "table - direct ps", "bound ps", "result"), rows)

    # kit delays and slews
    for path in reference_csvs:
        lines += _table(f"Against the kit's tables, from {path}",
                        ("table", "entries", "median error %", "median absolute error %",
                         "least %", "greatest %"), kit_errors(path))
        kinds, rows = kit_histogram(path)
        lines += _table(f"Entries per error bin, (own - kit) / kit in %, from {path}",
                        ("error %", *kinds, "all"), rows)

    # kit constraints
    for cv, kit_liberty in kit_constraints:
        rows = [row for cell in cells for row in
                [(cell, *r) for r in constraint_rows(cv, cell, kit_liberty)]]
        lines += _table(f"Constraints at the middle point against the kit's tables, "
                        f"from {Path(kit_liberty).name}",
                        ("cell", "cv", "arc", "table", "clock slew ps", "data slew ps", "kit ps",
                         "own rule ps", "pass-fail ps", "kit is nearer"), rows)

    # signoff direct runs
    for signoff_report in signoff_reports:
        data = json.loads(open(signoff_report).read())
        lines += _table(f"signoff's direct runs of delay and slew, {signoff_report} "
                        f"({data.get('verdict', '?')})",
                        ("item", "table ps", "ngspice ps", "error % to the nearer end",
                         "result"), signoff_rows(data))
    return "\n".join(lines)


def signoff_rows(data) -> list:
    """signoff's delay and slew items. Over several side states signoff gives a range, and
    the error is taken to its nearer end, zero inside it."""
    rows = []
    for item in data["checks"]["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        low, high = min(item["ngspice_ps"]), max(item["ngspice_ps"])
        nearest = min(max(item["table_ps"], low), high)
        simulated = f"{low:.1f}" if low == high else f"{low:.1f} to {high:.1f}"
        rows.append((item["name"], f"{item['table_ps']:.1f}", simulated,
                     f"{100 * (item['table_ps'] - nearest) / nearest:+.2f}", item["status"]))
    return rows


# Cost of the parts

def _state(state) -> str:
    """A side state as a clock level (clear arc) or by its name."""
    return f"{state:g}" if isinstance(state, (int, float)) else str(state)


# Run roles in the order of a constraint node's work. A record's other roles go before "other".
ROLES = ("reference", "node", "check", "miss", "passfail", "step_check", "other")


def _count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ResultsError(f"{where}: {value!r} is not a count")
    return value


def _seconds(record, where):
    value = record.get("seconds")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise ResultsError(f"{where}: seconds {value!r} is not a time")
    return float(value)


def _transients(record, where):
    counts = record.get("transients")
    if not isinstance(counts, dict):
        raise ResultsError(f"{where}: no transient counts")
    for name in ("simulated", "hits"):
        _count(counts.get(name), f"{where} {name}")
    if "steps" in counts:
        _count(counts["steps"], f"{where} steps")
    return counts


def _cost_row(cv, cell, label, counts, seconds, points):
    simulated = counts["simulated"]
    per_node = f"{simulated / points:.1f}" if points else "-"
    steps = counts.get("steps")
    per_transient = f"{steps / simulated:.0f}" if steps is not None and simulated else "-"
    return (cv, cell, label, simulated, counts["hits"], per_node, per_transient, f"{seconds:.0f}")


def cost_rows(cv, cell, parts) -> list:
    """One row a part and unseen part that has a record, then the cell's CPU seconds in all.
    A part record without its counts or seconds fails."""
    spec = cell_spec(cell)
    rows, total, complete = [], 0.0, True
    for part in spec.part_names():
        record = parts.get(part)
        if record is None:
            continue
        where = f"{cv} {cell} {part}"
        seconds = _seconds(record, where)
        rows.append(_cost_row(cv, cell, part, _transients(record, where), seconds, _points(record)))
        total += seconds
    for part in spec.part_names("constraint", "pulse"):
        record = parts.get(f"{part}.unseen")
        if record is None:
            continue
        label = f"{part} unseen"
        # Unseen records written before their cost was kept hold neither field, so their row
        # and the cell's total are left blank rather than counted as free.
        if "transients" not in record and "seconds" not in record:
            rows.append((cv, cell, label, "-", "-", "-", "-", "-"))
            complete = False
            continue
        where = f"{cv} {cell} {label}"
        seconds = _seconds(record, where)
        rows.append(_cost_row(cv, cell, label, _transients(record, where), seconds, 0))
        total += seconds
    if rows:
        rows.append((cv, cell, "all parts", "", "", "", "", f"{total:.0f}" if complete else "-"))
    return rows


def role_rows(records) -> tuple:
    """(roles, rows): simulated transients of each constraint and pulse part by run role,
    then in all. A record from before roles were counted shows "-" for each role."""
    found = []
    for cv, cell, parts in records:
        for part in cell_spec(cell).part_names("constraint", "pulse"):
            record = parts.get(part)
            if record is None:
                continue
            where = f"{cv} {cell} {part}"
            counts = _transients(record, where)
            by_role = counts.get("roles")
            if by_role is not None:
                if not isinstance(by_role, dict) or not all(isinstance(entry, dict)
                                                            for entry in by_role.values()):
                    raise ResultsError(f"{where}: roles {by_role!r} are not counts by role")
                by_role = {role: _count(entry.get("simulated"), f"{where} {role}")
                           for role, entry in by_role.items()}
                if sum(by_role.values()) != counts["simulated"]:
                    raise ResultsError(f"{where}: roles add up to {sum(by_role.values())} "
                                       f"simulated transients, not {counts['simulated']}")
            found.append((cv, cell, part, by_role, counts["simulated"]))

    named = {role for *_, by_role, _ in found for role in by_role or {}}
    roles = [*ROLES[:-1], *sorted(named - set(ROLES)), ROLES[-1]]
    rows = [(cv, cell, part,
             *(("-",) * len(roles) if by_role is None else (by_role.get(role, 0) for role in roles)),
             simulated) for cv, cell, part, by_role, simulated in found]
    return roles, rows


def _points(record):
    """Grid nodes of a part; the tables of one arc share their nodes."""
    count = 0
    for arc in record.get("arcs", []):
        table = next(iter(arc["tables"].values()))
        count += len(table["index_1"]) * len(table.get("index_2") or [0])
    return count
