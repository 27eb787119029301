"""Assemble the written library of one corner-voltage from characterisation records."""

import json
from pathlib import Path

from . import unseen
from .table import bilinear

LOAD = "load"
NLDM = "nldm"
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
PINS = "pins"
PARTS = (LOAD, NLDM, *CONSTRAINTS, PINS)

# tables of each timing group
GROUP_TABLES = {
    "rising_edge": {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
    "setup_rising": {"rise_constraint", "fall_constraint"},
    "hold_rising": {"rise_constraint", "fall_constraint"},
}


def _load(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"characterisation record {path} is missing")
    with open(path) as handle:
        return json.load(handle)


def merge_cell(char_dir: Path, cell: str) -> dict:
    """Combine a flop's part records into one record of arcs, limits, pins and failures."""
    merged = {"cell": cell, "arcs": [], "failed": [], "passfail": [], "step_check": [],
              "parts": {}}
    for part in PARTS:
        record = _load(char_dir / f"{cell}.{part}.json")
        merged["parts"][part] = {key: record.get(key) for key in ("seconds", "runs", "transients")}
        for arc in record.get("arcs", []):
            _add_arc(merged["arcs"], arc)
        merged["failed"].extend(record.get("failed", []))
        merged["passfail"].extend(record.get("passfail", []))
        merged["step_check"].extend(record.get("step_check", []))
        if part == LOAD and not record.get("failed"):
            merged["limits"] = {"Q": {"max_capacitance": record["max_capacitance"],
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
    return merged


def _same_group(first: dict, second: dict) -> bool:
    return all(first[k] == second[k] for k in ("pin", "related_pin", "timing_type"))


def _add_arc(arcs: list, arc: dict) -> None:
    """Join the rise and fall tables of one arc, which come from separate parts."""
    for known in arcs:
        if _same_group(known, arc):
            overlap = set(known["tables"]) & set(arc["tables"])
            if overlap:
                raise ValueError(f"{arc['pin']} {arc['timing_type']}: {sorted(overlap)} given twice")
            known["tables"].update(arc["tables"])
            for extra in ("reference_cq", "refinement"):
                if extra in arc:
                    known.setdefault(extra, {}).update(arc[extra])
            return
    arcs.append({**arc, "tables": dict(arc["tables"])})


def merge_unseen(char_dir: Path, cell: str) -> dict:
    """Join the unseen-point records of a cell's constraint parts into one, by pin and
    timing type."""
    arcs = {}
    for part in CONSTRAINTS:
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
            error = bilinear(table["index_1"], table["index_2"], table["values"],
                             miss["x"], miss["y"]) - miss["direct"]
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
    for arc in merged["arcs"]:
        label = {"pin": arc["pin"], "timing_type": arc["timing_type"]}
        needed = GROUP_TABLES.get(arc["timing_type"])
        if needed is None:
            raise ValueError(f"{merged['cell']}: unknown timing type {arc['timing_type']!r}")
        if set(arc["tables"]) != needed:
            missing = sorted(needed - set(arc["tables"]))
            left_out.append({**label, "reason": f"timing group left out, {missing} failed"})
            continue
        if arc["timing_type"] in ("setup_rising", "hold_rising"):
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
        arcs.append({k: arc[k] for k in ("pin", "related_pin", "timing_type", "tables")})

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
