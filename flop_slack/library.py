"""Assemble the written library of one corner-voltage from characterisation records."""

import json
from pathlib import Path

from . import unseen

NLDM = "nldm"
CONSTRAINTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
PINS = "pins"


def _load(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"characterisation record {path} is missing")
    with open(path) as handle:
        return json.load(handle)


def merge_cell(char_dir: Path, cell: str) -> dict:
    """Combine a flop's part records into one record of arcs, pins and failures."""
    merged = {"cell": cell, "arcs": [], "failed": [], "passfail": [], "step_check": [],
              "parts": {}}
    for part in (NLDM, *CONSTRAINTS, PINS):
        record = _load(char_dir / f"{cell}.{part}.json")
        merged["parts"][part] = {key: record.get(key) for key in ("seconds", "runs", "transients")}
        for arc in record.get("arcs", []):
            _add_arc(merged["arcs"], arc)
        merged["failed"].extend(record.get("failed", []))
        merged["passfail"].extend(record.get("passfail", []))
        merged["step_check"].extend(record.get("step_check", []))
        if part == PINS:
            merged["pins"] = record["pins"]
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


def _add_arc(arcs: list, arc: dict) -> None:
    """Join the rise and fall tables of one arc, which come from separate parts."""
    for known in arcs:
        if all(known[k] == arc[k] for k in ("pin", "related_pin", "timing_type")):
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
    """Join the unseen-point records of a cell's constraint parts into one."""
    arcs = []
    for part in CONSTRAINTS:
        record = _load(char_dir / f"{cell}.{part}.unseen.json")
        for arc in record["arcs"]:
            for known in arcs:
                if known["timing_type"] == arc["timing_type"]:
                    known["tables"].update(arc["tables"])
                    known["passed"] = known["passed"] and arc["passed"]
                    break
            else:
                arcs.append({**arc, "tables": dict(arc["tables"])})
    return {"cell": cell, "arcs": arcs}


def largest_load(tables: dict, max_transition: float) -> float:
    """The largest load of the index at which no transition table exceeds `max_transition`,
    interpolated linearly inside the interval where the worst row crosses it."""
    index_2 = None
    worst = None
    for key in ("rise_transition", "fall_transition"):
        table = tables[key]
        index_2 = table["index_2"]
        rows = table["values"]
        column_worst = [max(row[j] for row in rows) for j in range(len(index_2))]
        worst = column_worst if worst is None else [max(a, b) for a, b in zip(worst, column_worst)]
    if worst[0] > max_transition:
        raise ValueError(f"the transition exceeds {max_transition} even at the lightest load")
    for j in range(1, len(index_2)):
        if worst[j] > max_transition:
            share = (max_transition - worst[j - 1]) / (worst[j] - worst[j - 1])
            return index_2[j - 1] + share * (index_2[j] - index_2[j - 1])
    return index_2[-1]


def written_cell(merged: dict, unseen_record: dict | None) -> tuple[dict | None, list]:
    """The cell as the writer takes it, and the arcs left out with their reasons.

    A time-step miss leaves the whole cell out. A constraint arc is written only when its
    unseen-point check passed, with the tables that check ended on.
    """
    left_out = list(merged["failed"])
    if any(f["timing_type"] == "*" for f in left_out):
        return None, left_out
    arcs = []
    checked = {arc["timing_type"]: arc for arc in (unseen_record or {}).get("arcs", [])}
    for arc in merged["arcs"]:
        if arc["timing_type"] in ("setup_rising", "hold_rising"):
            check = checked.get(arc["timing_type"])
            if check is None:
                left_out.append({"pin": arc["pin"], "timing_type": arc["timing_type"],
                                 "reason": "no unseen-point check was run"})
                continue
            if not check["passed"]:
                worst = unseen.worst_error(check)
                left_out.append({"pin": arc["pin"], "timing_type": arc["timing_type"],
                                 "reason": "unseen-point check missed", "worst": worst})
                continue
            arc = dict(arc)
            arc["tables"] = {key: entry["table"] for key, entry in check["tables"].items()}
        arcs.append({k: arc[k] for k in ("pin", "related_pin", "timing_type", "tables")})

    # the outputs are characterised up to the largest input slew of the index, not beyond,
    # and may drive only the load at which their own transition stays within it
    limits = {}
    for arc in arcs:
        if "cell_rise" in arc["tables"]:
            max_transition = max(arc["tables"]["cell_rise"]["index_1"])
            limits[arc["pin"]] = {"max_transition": max_transition,
                                  "max_capacitance": largest_load(arc["tables"], max_transition)}
    return {"cell": merged["cell"], "limits": limits, "pins": {pin: {k: v for k, v in values.items()
                                                   if k in ("rise_capacitance", "fall_capacitance")}
                                             for pin, values in merged["pins"].items()},
            "arcs": arcs}, left_out
