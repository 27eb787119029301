"""Tests of how part records and unseen-point results become the written cell."""

import copy
import json
from pathlib import Path

import pytest

from flop_slack.library import merge_cell, written_cell

CASES = Path(__file__).parent / "cases"
PARTS = ["nldm", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pins"]


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "library_dfxtp_records.json").read_text())


def write_parts(directory, case, skip=None):
    for part, record in case["parts"].items():
        if part != skip:
            (directory / f"{case['cell']}.{part}.json").write_text(json.dumps(record))


@pytest.fixture
def merged(case, tmp_path):
    write_parts(tmp_path, case)
    return merge_cell(tmp_path, case["cell"])


# Merging part records

def test_merge_joins_parts(merged):
    assert [arc["timing_type"] for arc in merged["arcs"]] == ["rising_edge", "setup_rising", "hold_rising"]
    assert merged["failed"] == []
    assert len(merged["step_check"]) == 2
    assert merged["pins"]["D"]["fall_capacitance"] == 0.00171


@pytest.mark.parametrize("part", PARTS)
def test_missing_part_fails(case, tmp_path, part):
    write_parts(tmp_path, case, skip=part)
    with pytest.raises(FileNotFoundError, match=rf"\.{part}\.json"):
        merge_cell(tmp_path, case["cell"])


def test_step_miss_becomes_failed_entry(case, tmp_path):
    spoilt = copy.deepcopy(case)
    spoilt["parts"]["hold_fall"]["step_check"][0].update(quarter_step=-1.171e-10, passed=False)
    write_parts(tmp_path, spoilt)
    merged = merge_cell(tmp_path, case["cell"])
    assert len(merged["failed"]) == 1
    failure = merged["failed"][0]
    assert (failure["pin"], failure["timing_type"]) == ("*", "*")
    assert "time-step check of hold missed" in failure["reason"]


# Cell as written

def test_passing_arc_uses_final_tables(case, merged):
    cell, left_out = written_cell(merged, case["unseen"])
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge", "setup_rising"]
    setup = cell["arcs"][1]
    checked = case["unseen"]["arcs"][0]["tables"]
    assert setup["tables"] == {key: entry["table"] for key, entry in checked.items()}
    assert len(setup["tables"]["rise_constraint"]["index_1"]) == 4
    assert cell["arcs"][0]["tables"] == merged["arcs"][0]["tables"]

    # largest input slew of the delay table, not of a load or constraint index
    from flop_slack.library import largest_load
    assert cell["limits"]["Q"]["max_transition"] == 0.75
    assert cell["limits"]["Q"]["max_capacitance"] == largest_load(cell["arcs"][0]["tables"], 0.75)
    assert cell["pins"]["CLK"] == {"rise_capacitance": 0.00181, "fall_capacitance": 0.00169}


def test_failed_arc_left_out_with_worst_error(case, merged):
    cell, left_out = written_cell(merged, case["unseen"])
    assert "hold_rising" not in [arc["timing_type"] for arc in cell["arcs"]]
    assert len(left_out) == 1
    assert left_out[0]["timing_type"] == "hold_rising"
    assert left_out[0]["reason"] == "unseen-point check missed"

    # the refined -3.1 ps against 2.5 ps, not the 9 ps of the superseded first check
    assert left_out[0]["worst"] == pytest.approx({"error_ps": -3.1, "bound_ps": 2.5, "share": 1.24})


def test_arc_without_unseen_record_left_out(case, merged):
    record = copy.deepcopy(case["unseen"])
    record["arcs"] = [arc for arc in record["arcs"] if arc["timing_type"] != "setup_rising"]
    cell, left_out = written_cell(merged, record)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    reasons = {item["timing_type"]: item["reason"] for item in left_out}
    assert reasons == {"setup_rising": "no unseen-point check was run",
                       "hold_rising": "unseen-point check missed"}

    cell, left_out = written_cell(merged, None)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    assert [item["reason"] for item in left_out] == ["no unseen-point check was run"] * 2


def test_step_miss_leaves_cell_out(case, merged):
    failure = {"pin": "*", "timing_type": "*", "reason": "time-step check of cell_rise missed"}
    merged["failed"].append(failure)
    cell, left_out = written_cell(merged, case["unseen"])
    assert cell is None
    assert failure in left_out


def test_largest_load_by_hand():
    from flop_slack.library import largest_load
    tables = {
        "rise_transition": {"index_2": [0.001, 0.01, 0.1],
                            "values": [[0.05, 0.3, 2.0], [0.06, 0.4, 2.2]]},
        "fall_transition": {"index_2": [0.001, 0.01, 0.1],
                            "values": [[0.04, 0.5, 1.0], [0.05, 0.2, 1.1]]},
    }
    # the worst column values are 0.06, 0.5 and 2.2; 1.5 is crossed at 0.01 + (1.0 / 1.7) * 0.09
    assert largest_load(tables, 1.5) == pytest.approx(0.01 + 1.0 / 1.7 * 0.09)
    # the fall table sets the limit where it is the worse one
    assert largest_load(tables, 0.45) == pytest.approx(0.001 + (0.39 / 0.44) * 0.009)
    assert largest_load(tables, 3.0) == 0.1
    with pytest.raises(ValueError):
        largest_load(tables, 0.01)
