"""Assemble the written library of one corner-voltage from characterisation records."""

import json
from pathlib import Path

from . import unseen
from .cells import cell as cell_spec
from .table import bilinear, linear

LOAD = "load"
PINS = "pins"


def group_key(pin, related, timing_type, sense=None) -> tuple:
    """A timing group: a flop's by pin and type, a combinational arc's also by related pin
    and sense (mux2_2 has two from S)."""
    if timing_type == "combinational":
        return (pin, timing_type, related, sense)
    return (pin, timing_type)


def group_tables(cell: str) -> dict:
    """{group key: (tables a written group needs, whether it is a constraint)}."""
    groups = {}
    for part in cell_spec(cell).parts:
        if part.kind in ("load", "pins"):
            continue
        key = group_key(part.pin, part.related, part.timing_type, part.sense)
        tables, _ = groups.get(key, (set(), False))
        groups[key] = (tables | set(part.tables), part.kind in ("constraint", "pulse"))
    return groups


def _arc_key(arc: dict) -> tuple:
    return group_key(arc["pin"], arc["related_pin"], arc["timing_type"], arc.get("timing_sense"))


def unseen_parts(cell: str) -> list:
    """Parts whose tables the unseen-point check runs on."""
    return cell_spec(cell).part_names("constraint", "pulse")


def _load(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"characterisation record {path} is missing")
    with open(path) as handle:
        return json.load(handle)


def _chosen(cell: str, parts, every: list) -> list:
    """The parts to merge: all of `every` when `parts` is None, else those named, in order.
    A named part the cell lacks fails."""
    if parts is None:
        return every
    unknown = sorted(set(parts) - set(every))
    if unknown:
        raise ValueError(f"{cell} has no parts {unknown} here")
    return [part for part in every if part in parts]


def merge_cell(char_dir: Path, cell: str, parts=None) -> dict:
    """Combine a flop's part records into one record of arcs, limits, pins and failures."""
    merged = {"cell": cell, "arcs": [], "failed": [], "passfail": [], "step_check": [],
              "parts": {}}
    spec = cell_spec(cell)
    unchecked = []
    for part in _chosen(cell, None if parts is None else {"load", *parts}, spec.part_names()):
        record = _load(char_dir / f"{cell}.{part}.json")
        # a part that failed before its quarter-step check leaves the step untested
        if spec.part(part).step_checked and not record.get("step_check"):
            failed = record.get("failed") or [{}]
            unchecked.append(f"{part} ({failed[0].get('reason', 'no failure recorded')})")
        merged["parts"][part] = {key: record.get(key) for key in ("seconds", "runs", "transients")}
        for arc in record.get("arcs", []):
            _add_arc(merged["arcs"], arc)
        merged["failed"].extend(record.get("failed", []))
        merged["passfail"].extend(record.get("passfail", []))
        merged["step_check"].extend(record.get("step_check", []))
        if part == LOAD and not record.get("failed"):
            merged["limits"] = {spec.output: {"max_capacitance": record["max_capacitance"],
                                              "max_transition": record["max_transition"]}}
        if part == PINS and "pins" in record:
            merged["pins"] = record["pins"]
        if part != LOAD:
            merged["fo4"] = record["fo4"]
            merged["step"] = record["step"]
    for check in merged["step_check"]:
        if not check["passed"]:
            if check.get("reason"):
                detail = check["reason"]
            else:
                detail = (f"{check['step']:.4g} s against {check['quarter_step']:.4g} s "
                          f"at a quarter step, limit {check['limit']:.3g} s")
            merged["failed"].append({"pin": "*", "timing_type": "*",
                                     "reason": f"time-step check of {check['quantity']} missed: {detail}"})
    for entry in unchecked:
        merged["failed"].append({"pin": "*", "timing_type": "*",
                                 "reason": f"no time-step check was made by part {entry}"})
    return merged


def _same_group(first: dict, second: dict) -> bool:
    return all(first.get(k) == second.get(k)
               for k in ("pin", "related_pin", "timing_type", "timing_sense"))


def _add_arc(arcs: list, arc: dict) -> None:
    """Join the rise and fall tables of one arc, which come from separate parts."""
    for known in arcs:
        if _same_group(known, arc):
            overlap = set(known["tables"]) & set(arc["tables"])
            if overlap:
                raise ValueError(f"{arc['pin']} {arc['timing_type']}: {sorted(overlap)} given twice")
            known["tables"].update(arc["tables"])
            for extra in ("reference_cq", "refinement", "pulses"):
                if extra in arc:
                    known.setdefault(extra, {}).update(arc[extra])
            return
    arcs.append({**arc, "tables": dict(arc["tables"])})


def merge_unseen(char_dir: Path, cell: str, parts=None) -> dict:
    """Join the unseen-point records of a cell's constraint parts into one, by pin and
    timing type."""
    arcs = {}
    named = _chosen(cell, parts, cell_spec(cell).part_names())
    for part in [part for part in unseen_parts(cell) if parts is None or part in named]:
        record = _load(char_dir / f"{cell}.{part}.unseen.json")
        for arc in record["arcs"]:
            key = (arc["pin"], arc["timing_type"])
            if key not in arcs:
                arcs[key] = {**arc, "tables": dict(arc["tables"])}
                continue
            known = arcs[key]
            overlap = set(known["tables"]) & set(arc["tables"])
            if overlap:
                raise ValueError(f"{key[0]} {key[1]}: unseen {sorted(overlap)} given twice")
            known["tables"].update(arc["tables"])
            known["passed"] = known["passed"] and arc["passed"]
    return {"cell": cell, "arcs": list(arcs.values())}


def _miss_bound(miss: dict) -> float:
    """The accuracy bound at a refinement miss, in ns: the unseen-point bound of clock-to-Q
    for a constraint, the same share of the delay or slew itself for a clock-to-Q table."""
    scale = miss.get("reference_cq")
    if scale is None:
        scale = abs(miss["direct"])
    return unseen.bound(scale * 1e-9) * 1e9


def _refinement_outcome(arc: dict, tables: dict) -> tuple[list, list]:
    """Refinement misses left when the rounds ran out, as (over the accuracy bound, under it),
    each judged against the table that will be written.

    A final-check point was never a node, so a miss over the bound there is an unseen point
    that missed, and one whose error could not be measured is undecided. Either leaves the
    arc out. Misses under the bound leave the arc written and are listed as unmet.
    """
    over, unmet = [], []
    label = {"pin": arc["pin"], "timing_type": arc["timing_type"]}
    if arc["timing_type"] == "combinational" and arc.get("timing_sense"):
        label.update(related_pin=arc["related_pin"], timing_sense=arc["timing_sense"])
    for name, entry in sorted((arc.get("refinement") or {}).items()):
        remaining = entry.get("remaining") if isinstance(entry, dict) else None
        if not remaining:
            continue
        unmeasured = [miss for miss in remaining if miss.get("direct") is None]
        if unmeasured:
            over.append({**label, "table": name,
                         "reason": f"{len(unmeasured)} refinement misses of {name} could not be "
                                   f"measured: {unmeasured[0].get('reason')}"})
            continue
        worst_over, errors = None, []
        for miss in remaining:
            table = tables[miss.get("key", name)]
            error = lookup(table, miss["x"], miss["y"]) - miss["direct"]
            errors.append(abs(error) / miss["limit"])
            bound = _miss_bound(miss)
            share = abs(error) / bound
            if share > 1 and (worst_over is None or share > worst_over["share"]):
                worst_over = {"error_ps": error * 1e3, "bound_ps": bound * 1e3,
                              "share": share}
        if worst_over is not None:
            over.append({**label, "table": name, "worst": worst_over,
                         "reason": f"a refinement midpoint of {name} misses the accuracy bound, "
                                   f"{worst_over['error_ps']:.2f} ps against "
                                   f"{worst_over['bound_ps']:.2f} ps"})
            continue
        worst = max(errors)
        if worst <= 1:
            continue
        unmet.append({**label, "check": "refinement", "table": name, "count": len(remaining),
                      "worst_share": worst,
                      "reason": f"{len(remaining)} of the interval midpoints of {name} still "
                                f"over the refinement limit after the last round, worst "
                                f"{worst:.2f} times the limit and within the accuracy bound"})
    return over, unmet


def lookup(table: dict, x: float, y: float | None = None) -> float:
    """A written table's value as OpenSTA reads it: linear in one index, bilinear in two."""
    if "index_2" in table:
        return bilinear(table["index_1"], table["index_2"], table["values"], x, y)
    return linear(table["index_1"], table["values"], x)


def written_cell(merged: dict, unseen_record: dict | None) -> tuple[dict | None, list]:
    """The cell as the writer takes it, and the parts left out or unmet with their reasons.

    A time-step miss or a missing pin capacitance leaves the whole cell out. A timing group
    is written only with all its tables, and a constraint group only when its unseen-point
    check passed, with the tables that check ended on. An output pin without our own limits
    is written without them.
    """
    left_out = list(merged["failed"])
    whole_cell = any(f["timing_type"] == "*" for f in left_out)
    if "pins" not in merged and not whole_cell:
        left_out.append({"pin": "*", "timing_type": "*", "reason": "no pin capacitance"})
        whole_cell = True
    if whole_cell:
        return None, left_out

    # timing groups
    arcs = []
    checked = {(arc["pin"], arc["timing_type"]): arc
               for arc in (unseen_record or {}).get("arcs", [])}
    groups = group_tables(merged["cell"])
    for arc in merged["arcs"]:
        label = {"pin": arc["pin"], "timing_type": arc["timing_type"]}
        if arc["timing_type"] == "combinational" and arc.get("timing_sense"):
            label.update(related_pin=arc["related_pin"], timing_sense=arc["timing_sense"])
        if _arc_key(arc) not in groups:
            raise ValueError(f"{merged['cell']}: no part makes {arc['pin']} {arc['timing_type']!r}")
        needed, constraint = groups[_arc_key(arc)]
        if set(arc["tables"]) != needed:
            missing = sorted(needed - set(arc["tables"]))
            left_out.append({**label, "reason": f"timing group left out, {missing} failed"})
            continue
        if constraint:
            check = checked.get((arc["pin"], arc["timing_type"]))
            if check is None:
                left_out.append({**label, "reason": "no unseen-point check was run"})
                continue
            if not check["passed"]:
                worst = unseen.worst_error(check)
                left_out.append({**label, "reason": "unseen-point check missed", "worst": worst})
                continue
            arc = dict(arc)
            arc["tables"] = {key: entry["table"] for key, entry in check["tables"].items()}
        over, unmet = _refinement_outcome(arc, arc["tables"])
        if over:
            left_out.extend(over)
            continue
        left_out.extend(unmet)
        arcs.append({k: arc[k] for k in ("pin", "related_pin", "timing_type", "timing_sense",
                                         "tables") if k in arc})

    # OpenSTA 3.1 reads a required pulse width of 0 from a cell that has no setup, hold,
    # recovery or removal group, so a pulse-width group is not written alone.
    checks = ("setup", "hold", "recovery", "removal")
    if not any(a["timing_type"].startswith(checks) for a in arcs):
        for arc in [a for a in arcs if a["timing_type"] == "min_pulse_width"]:
            arcs.remove(arc)
            left_out.append({"pin": arc["pin"], "timing_type": arc["timing_type"],
                             "reason": "no setup, hold, recovery or removal group was written, "
                                       "and OpenSTA then reads a pulse width of 0"})

    # A latch's D-to-Q group needs its enable-to-Q group, or OpenSTA finds no latch enable.
    if cell_spec(merged["cell"]).latch and not any(a["timing_type"] == "rising_edge" for a in arcs):
        for arc in [a for a in arcs if a["timing_type"] == "combinational"]:
            arcs.remove(arc)
            left_out.append({"pin": arc["pin"], "timing_type": arc["timing_type"],
                             "reason": "the enable-to-Q group was left out, and a latch's "
                                       "D-to-Q group is not written without it"})

    # limits in pF and ns
    limits = {}
    for pin, values in (merged.get("limits") or {}).items():
        limits[pin] = {"max_capacitance": values["max_capacitance"] * 1e12,
                       "max_transition": values["max_transition"] * 1e9}
    return {"cell": merged["cell"], "limits": limits,
            "pins": {pin: {k: v for k, v in values.items()
                           if k in ("rise_capacitance", "fall_capacitance")}
                     for pin, values in merged["pins"].items()},
            "arcs": arcs}, left_out


def short_name(cell: str) -> str:
    """The cell's name without its library prefix, for file and library names."""
    return cell.split("__")[-1]


def write_cell_library(cell: str, cv, char_dir: Path, lib_dir: Path, name: str = "") -> dict:
    """Write one cell's library at a cv under lib_dir/CV/, with the outcome beside it. A
    `name` reads the merged records of that name (CELL.NAME.json), as a subset of parts.

    Both files are deleted first, so a cell that misses after it once passed leaves no
    library behind for the merge to take."""
    from . import provenance
    from .characterise import write_json
    from .liberty.writer import write_library

    folder = lib_dir / cv.name
    library, outcome = folder / f"{cell}.lib", folder / f"{cell}.json"
    library.unlink(missing_ok=True)
    outcome.unlink(missing_ok=True)
    stem = f"{cell}.{name}" if name else cell
    merged = _load(char_dir / f"{stem}.json")
    unseen_record = _load(char_dir / f"{stem}.unseen.json") if unseen_parts(cell) else None
    written, left_out = written_cell(merged, unseen_record)
    if written:
        slews = [limit["max_transition"] for limit in written["limits"].values()]
        write_library(library, corner=cv.corner.name, volts=cv.volts, temp=cv.corner.temp,
                      header_name=cv.corner.header, cells=[written],
                      max_transition=max(slews) if slews else None, name=short_name(cell),
                      notes=provenance.notes(cell, cv))
    record = {"cell": cell, "cv": cv.name, "written": bool(written), "left_out": left_out}
    write_json(outcome, record)
    return record
