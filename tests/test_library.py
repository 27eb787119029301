"""Tests of how part records and unseen-point results become the written cell."""

import copy
import json
from pathlib import Path

import pytest

from flop_slack import config, library
from flop_slack.library import _add_arc, lookup, merge_cell, merge_unseen, written_cell
from flop_slack.table import TableError

CASES = Path(__file__).parent / "cases"
PARTS = ["load", "nldm", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "pulse_clk", "pins"]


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
    assert [arc["timing_type"] for arc in merged["arcs"]] == ["rising_edge", "setup_rising", "hold_rising",
                                                               "min_pulse_width"]
    assert merged["failed"] == []
    assert len(merged["step_check"]) == 3
    assert merged["pins"]["D"]["fall_capacitance"] == 0.00171


@pytest.mark.parametrize("part", PARTS)
def test_missing_part_fails(case, tmp_path, part):
    write_parts(tmp_path, case, skip=part)
    with pytest.raises(FileNotFoundError, match=rf"\.{part}\.json"):
        merge_cell(tmp_path, case["cell"])


@pytest.mark.parametrize("part", ["nldm", "hold_fall", "pulse_clk"])
def test_step_check_that_never_ran_leaves_the_cell_out(case, tmp_path, part):
    spoilt = copy.deepcopy(case)
    del spoilt["parts"][part]["step_check"]
    write_parts(tmp_path, spoilt)
    merged = merge_cell(tmp_path, case["cell"])
    assert [(f["pin"], f["timing_type"]) for f in merged["failed"]] == [("*", "*")]
    assert f"no time-step check was made by part {part}" in merged["failed"][0]["reason"]
    cell, left_out = written_cell(merged, case["unseen"])
    assert cell is None and left_out == merged["failed"]


@pytest.mark.parametrize("part", ["nldm", "hold_fall"])
def test_failed_part_without_its_step_check_leaves_the_cell_out(case, tmp_path, part):
    spoilt = copy.deepcopy(case)
    record = spoilt["parts"][part]
    del record["step_check"]
    record.pop("arcs")
    record["failed"] = [{"pin": "Q", "timing_type": "rising_edge", "reason": "no bracket"}]
    write_parts(tmp_path, spoilt)
    merged = merge_cell(tmp_path, case["cell"])
    whole = [f for f in merged["failed"] if f["timing_type"] == "*"]
    assert len(whole) == 1 and "no bracket" in whole[0]["reason"]
    assert written_cell(merged, case["unseen"])[0] is None


def test_parts_without_a_step_check_need_none(case, tmp_path):
    # setup_rise takes no quarter-step check, so its missing entry is not a miss
    assert "step_check" not in case["parts"]["setup_rise"]
    write_parts(tmp_path, case)
    assert merge_cell(tmp_path, case["cell"], parts=["setup_rise", "setup_fall"])["failed"] == []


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
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge", "setup_rising", "min_pulse_width"]
    setup = cell["arcs"][1]
    checked = case["unseen"]["arcs"][0]["tables"]
    assert setup["tables"] == {key: entry["table"] for key, entry in checked.items()}
    assert len(setup["tables"]["rise_constraint"]["index_1"]) == 4
    assert cell["arcs"][0]["tables"] == merged["arcs"][0]["tables"]

    # one-index pulse tables as the check ended on them
    pulse = cell["arcs"][2]
    checked = case["unseen"]["arcs"][2]["tables"]
    assert pulse["tables"] == {key: entry["table"] for key, entry in checked.items()}
    assert pulse["tables"]["fall_constraint"]["index_1"] == [0.01, 0.12, 0.268, 0.6]
    assert "index_2" not in pulse["tables"]["rise_constraint"]

    # our own limits from the load part, in pF and ns
    assert cell["limits"]["Q"] == pytest.approx({"max_capacitance": 0.047, "max_transition": 0.75})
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
    # with no setup or hold group left, the pulse width goes too
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    reasons = {item["timing_type"]: item["reason"] for item in left_out}
    assert reasons == {"setup_rising": "no unseen-point check was run",
                       "hold_rising": "unseen-point check missed",
                       "min_pulse_width": "no setup, hold, recovery or removal group was "
                                          "written, and OpenSTA then reads a pulse width of 0"}

    cell, left_out = written_cell(merged, None)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    assert [item["reason"] for item in left_out] == ["no unseen-point check was run"] * 3
    assert [item["timing_type"] for item in left_out] == ["setup_rising", "hold_rising",
                                                          "min_pulse_width"]


def test_step_miss_leaves_cell_out(case, merged):
    failure = {"pin": "*", "timing_type": "*", "reason": "time-step check of cell_rise missed"}
    merged["failed"].append(failure)
    cell, left_out = written_cell(merged, case["unseen"])
    assert cell is None
    assert failure in left_out


def test_failed_top_load_writes_no_limits(case, tmp_path):
    spoilt = copy.deepcopy(case)
    load = spoilt["parts"]["load"]
    for key in ("max_capacitance", "max_transition", "transition"):
        del load[key]
    load["failed"] = [{"pin": "Q", "timing_type": "limits", "reason": "did not reach 0.75 ns"}]
    write_parts(tmp_path, spoilt)
    cell, left_out = written_cell(merge_cell(tmp_path, case["cell"]), case["unseen"])
    assert cell["limits"] == {}
    assert {"pin": "Q", "timing_type": "limits", "reason": "did not reach 0.75 ns"} in left_out


def test_failed_constraint_table_leaves_out_its_group(case, tmp_path):
    spoilt = copy.deepcopy(case)
    part = spoilt["parts"]["setup_fall"]
    del part["arcs"]
    part["passfail"] = []
    part["failed"] = [{"pin": "D", "timing_type": "setup_rising", "table": "fall_constraint",
                       "reason": "no bracket after 12 doublings"}]
    write_parts(tmp_path, spoilt)
    cell, left_out = written_cell(merge_cell(tmp_path, case["cell"]), case["unseen"])
    # the case's hold group misses its unseen check, so no constraint group is left
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    assert "min_pulse_width" in {item["timing_type"] for item in left_out}
    setup = [item for item in left_out if item["timing_type"] == "setup_rising"]
    assert [item["reason"] for item in setup] == [
        "no bracket after 12 doublings", "timing group left out, ['fall_constraint'] failed"]


def test_failed_pulse_check_leaves_out_its_group(case, merged):
    record = copy.deepcopy(case["unseen"])
    pulse = record["arcs"][2]
    pulse["passed"] = pulse["tables"]["rise_constraint"]["passed"] = False
    pulse["tables"]["rise_constraint"]["first"][1].update(error=-3.9e-11, passed=False)
    cell, left_out = written_cell(merged, record)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge", "setup_rising"]
    item = [item for item in left_out if item["timing_type"] == "min_pulse_width"][0]
    assert item["pin"] == "CLK" and item["reason"] == "unseen-point check missed"
    assert item["worst"]["error_ps"] == pytest.approx(-39.0)


def test_failed_pulse_table_leaves_out_its_group(case, tmp_path):
    spoilt = copy.deepcopy(case)
    part = spoilt["parts"]["pulse_clk"]
    del part["arcs"][0]["tables"]["fall_constraint"]
    write_parts(tmp_path, spoilt)
    cell, left_out = written_cell(merge_cell(tmp_path, case["cell"]), case["unseen"])
    assert "min_pulse_width" not in [arc["timing_type"] for arc in cell["arcs"]]
    assert {"pin": "CLK", "timing_type": "min_pulse_width",
            "reason": "timing group left out, ['fall_constraint'] failed"} in left_out


def test_group_no_part_makes_fails(case, merged):
    merged["arcs"][0]["timing_type"] = "falling_edge"
    with pytest.raises(ValueError, match="no part makes Q 'falling_edge'"):
        written_cell(merged, case["unseen"])


def two_pin_case(case, failing_pin):
    """dfxtp_1's records with a second constrained pin, SCD, whose tables differ from D's;
    the unseen-point check of `failing_pin`'s setup_rising misses."""
    merged_arcs, unseen_arcs = [], []
    for arc in case["parts"]["setup_rise"]["arcs"] + case["parts"]["setup_fall"]["arcs"]:
        merged_arcs.append(copy.deepcopy(arc))
    second = []
    for arc in merged_arcs:
        other = copy.deepcopy(arc)
        other["pin"] = "SCD"
        for table in other["tables"].values():
            table["values"] = [[value + 0.05 for value in row] for row in table["values"]]
        second.append(other)
    for pin in ("D", "SCD"):
        record = copy.deepcopy(case["unseen"]["arcs"][0])
        record["pin"] = pin
        if pin == "SCD":
            for entry in record["tables"].values():
                entry["table"]["values"] = [[v + 0.05 for v in row] for row in entry["table"]["values"]]
        if pin == failing_pin:
            record["passed"] = False
            entry = record["tables"]["rise_constraint"]
            entry["passed"] = False
            entry["refined"][1].update(error=3.0e-12, passed=False)
        unseen_arcs.append(record)
    return merged_arcs + second, {"cell": case["cell"], "arcs": unseen_arcs}


@pytest.mark.parametrize("failing_pin", ["D", "SCD"])
def test_unseen_check_is_keyed_by_pin(case, merged, failing_pin, monkeypatch):
    # SCD as a second pin with D's setup group
    groups = library.group_tables(case["cell"])
    monkeypatch.setattr(library, "group_tables", lambda cell: {
        **groups, ("SCD", "setup_rising"): groups[("D", "setup_rising")]})
    arcs, unseen_record = two_pin_case(case, failing_pin)
    merged["arcs"] = [arc for arc in merged["arcs"] if arc["timing_type"] == "rising_edge"]
    for arc in arcs:
        _add_arc(merged["arcs"], arc)
    cell, left_out = written_cell(merged, unseen_record)
    written = {(arc["pin"], arc["timing_type"]) for arc in cell["arcs"]}
    passing_pin = "SCD" if failing_pin == "D" else "D"
    assert written == {("Q", "rising_edge"), (passing_pin, "setup_rising")}
    assert [(item["pin"], item["timing_type"]) for item in left_out] == [(failing_pin, "setup_rising")]

    # each pin keeps the tables of its own check
    setup = [arc for arc in cell["arcs"] if arc["timing_type"] == "setup_rising"][0]
    own = [arc for arc in unseen_record["arcs"] if arc["pin"] == passing_pin][0]
    assert setup["tables"]["rise_constraint"] == own["tables"]["rise_constraint"]["table"]


def test_merge_unseen_keeps_pins_apart(case, tmp_path):
    _, unseen_record = two_pin_case(case, "SCD")
    for part, key in (("setup_rise", "rise_constraint"), ("setup_fall", "fall_constraint"),
                      ("hold_rise", "rise_constraint"), ("hold_fall", "fall_constraint")):
        arcs = []
        for arc in unseen_record["arcs"]:
            arc = copy.deepcopy(arc)
            arc["timing_type"] = f"{part.split('_')[0]}_rising"
            arc["tables"] = {key: arc["tables"]["rise_constraint"]}
            arc["passed"] = arc["tables"][key]["passed"]
            arcs.append(arc)
        (tmp_path / f"{case['cell']}.{part}.unseen.json").write_text(
            json.dumps({"cell": case["cell"], "arcs": arcs}))
    pulse = [arc for arc in case["unseen"]["arcs"] if arc["timing_type"] == "min_pulse_width"]
    (tmp_path / f"{case['cell']}.pulse_clk.unseen.json").write_text(
        json.dumps({"cell": case["cell"], "arcs": pulse}))
    joined = merge_unseen(tmp_path, case["cell"])
    found = {(arc["pin"], arc["timing_type"]): arc for arc in joined["arcs"]}
    assert sorted(found) == [("CLK", "min_pulse_width"), ("D", "hold_rising"), ("D", "setup_rising"),
                             ("SCD", "hold_rising"), ("SCD", "setup_rising")]
    assert found[("D", "setup_rising")]["passed"]
    assert not found[("SCD", "setup_rising")]["passed"]
    assert set(found[("D", "setup_rising")]["tables"]) == {"rise_constraint", "fall_constraint"}


def test_merge_unseen_needs_the_pulse_record(case, tmp_path):
    for part in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        (tmp_path / f"{case['cell']}.{part}.unseen.json").write_text(
            json.dumps({"cell": case["cell"], "arcs": []}))
    with pytest.raises(FileNotFoundError, match=r"\.pulse_clk\.unseen\.json"):
        merge_unseen(tmp_path, case["cell"])


# Table lookup as OpenSTA reads it

def test_lookup_one_and_two_indices():
    line = {"index_1": [0.01, 0.1, 0.5], "values": [0.12, 0.17, 0.41]}
    assert lookup(line, 0.04) == pytest.approx(0.12 + 0.05 / 3)
    assert lookup(line, 1.0) == pytest.approx(0.17 + 2.25 * 0.24)
    grid = {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05],
            "values": [[0.10, 0.13, 0.31], [0.15, 0.19, 0.40], [0.32, 0.37, 0.61]]}
    # last cell centre, then clock slew on a grid line
    assert lookup(grid, 0.3, 0.03) == pytest.approx(0.25 * (0.19 + 0.40 + 0.37 + 0.61))
    assert lookup(grid, 0.1, 0.03) == pytest.approx(0.5 * (0.19 + 0.40))
    with pytest.raises(TableError):
        lookup(dict(line, values=[0.12, 0.17]), 0.04)


def delay_miss(direct):
    """A final-check miss of cell_rise at 65 ps and 1 fF, where the written table gives
    0.625 ns."""
    return {"x": 0.065, "y": 0.001, "axis": 1, "key": "cell_rise", "direct": direct,
            "table": 0.625, "error": 0.625 - direct, "limit": max(1e-3, 0.02 * direct)}


def test_refinement_miss_within_the_bound_is_written_and_listed(case, merged):
    # 20 ps over 2% of 605 ps (12.1 ps) and under 5% of it (30.25 ps)
    merged["arcs"][0]["refinement"] = {"delay": {"rounds": [], "remaining": [
        delay_miss(0.605), delay_miss(0.62)]}}
    cell, left_out = written_cell(merged, case["unseen"])
    assert "rising_edge" in [arc["timing_type"] for arc in cell["arcs"]]
    listed = [item for item in left_out if item.get("check") == "refinement"]
    assert len(listed) == 1
    assert listed[0]["worst_share"] == pytest.approx(0.020 / 0.0121)
    assert (listed[0]["pin"], listed[0]["timing_type"], listed[0]["count"]) == ("Q", "rising_edge", 2)


@pytest.mark.parametrize("share, written", [(0.99, True), (1.01, False)])
def test_refinement_miss_just_inside_and_past_the_bound(case, merged, share, written):
    # error = share * 5% of direct
    direct = 0.625 / (1 + 0.05 * share)
    merged["arcs"][0]["refinement"] = {"delay": {"rounds": [], "remaining": [
        delay_miss(0.62), delay_miss(direct)]}}
    cell, left_out = written_cell(merged, case["unseen"])
    assert ("rising_edge" in [arc["timing_type"] for arc in cell["arcs"]]) is written
    if not written:
        item = [item for item in left_out if item["timing_type"] == "rising_edge"][0]
        assert item["worst"]["share"] == pytest.approx(share, rel=1e-6)
        assert "accuracy bound" in item["reason"]


def test_refinement_miss_is_judged_on_the_written_table(case, merged):
    """Against the characterised 3 x 3 table the miss is 17 ps over a 15 ps bound; the unseen
    check wrote a 4 x 4 table, against which it is 13.1 ps."""
    setup = [arc for arc in merged["arcs"] if arc["timing_type"] == "setup_rising"][0]
    miss = {"x": 0.36, "y": 0.12, "axis": 1, "direct": 0.183, "table": 0.2, "error": 0.017,
            "limit": 0.006, "reference_cq": 0.3, "bound": 0.015}
    setup["refinement"] = {"rise_constraint": {"rounds": [], "remaining": [miss]}}
    cell, left_out = written_cell(merged, case["unseen"])
    assert "setup_rising" in [arc["timing_type"] for arc in cell["arcs"]]
    listed = [item for item in left_out if item.get("check") == "refinement"]
    table = 0.21 - (0.36 - 0.268) / (0.6 - 0.268) * 0.05
    assert listed[0]["worst_share"] == pytest.approx((table - 0.183) / 0.006)


def test_unmeasured_refinement_miss_leaves_the_arc_out(case, merged):
    setup = [arc for arc in merged["arcs"] if arc["timing_type"] == "setup_rising"][0]
    setup["refinement"] = {"rise_constraint": {"rounds": [], "remaining": [
        {"x": 0.1, "y": 0.2, "axis": 2, "limit": 0.004, "error": None, "direct": None,
         "passes_above": False, "passes_below": False, "reason": "no bracket"}]}}
    cell, left_out = written_cell(merged, case["unseen"])
    assert "setup_rising" not in [arc["timing_type"] for arc in cell["arcs"]]
    item = [item for item in left_out if item["timing_type"] == "setup_rising"][0]
    assert "could not be measured: no bracket" in item["reason"]


def test_pulse_width_is_written_with_a_constraint_group_only(case, merged):
    cell, left_out = written_cell(merged, case["unseen"])
    kinds = [arc["timing_type"] for arc in cell["arcs"]]
    assert "min_pulse_width" in kinds and "setup_rising" in kinds
    assert "min_pulse_width" not in {item["timing_type"] for item in left_out}


@pytest.mark.parametrize("garble", ["truncate", "non-number in a table"])
def test_garbled_record_of_a_new_part_fails_the_library_step(case, tmp_path, garble):
    write_parts(tmp_path, case)
    path = tmp_path / f"{case['cell']}.pulse_clk.json"
    if garble == "truncate":
        path.write_text(path.read_text()[:40])
        with pytest.raises(ValueError):
            merge_cell(tmp_path, case["cell"])
        return
    record = json.loads(path.read_text())
    record["arcs"][0]["tables"]["rise_constraint"]["values"] = ["0.2", None]
    path.write_text(json.dumps(record))
    merged = merge_cell(tmp_path, case["cell"])
    cell, _ = written_cell(merged, case["unseen"])
    from flop_slack.liberty.shipped import LibertyError
    from flop_slack.liberty.writer import write_library
    cv = config.corner_voltage("tt_1v80")
    # the part's own table, as the writer would get it without an unseen-point check
    arcs = [arc for arc in merged["arcs"] if arc["timing_type"] == "min_pulse_width"]
    cell = dict(cell, arcs=[*[a for a in cell["arcs"] if a["timing_type"] != "min_pulse_width"],
                            {k: arcs[0][k] for k in ("pin", "related_pin", "timing_type", "tables")}])
    with pytest.raises(LibertyError):
        write_library(tmp_path / "out.lib", corner=cv.corner.name, volts=cv.volts,
                      temp=cv.corner.temp, header_name=cv.corner.header, cells=[cell])


def test_missing_clear_part_of_dfrtp_2_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match=r"\.load\.json"):
        merge_cell(tmp_path, "sky130_fd_sc_hd__dfrtp_2")
    with pytest.raises(ValueError, match="clear"):
        merge_cell(tmp_path, "sky130_fd_sc_hd__dfxtp_1", ["clear"])


def test_left_out_refinement_group_reports_its_error_and_bound(case, merged):
    # 1.01 times 5% of the direct value, the worse of two misses
    direct = 0.625 / (1 + 0.05 * 1.01)
    merged["arcs"][0]["refinement"] = {"delay": {"rounds": [], "remaining": [
        delay_miss(0.62), delay_miss(direct)]}}
    _, left_out = written_cell(merged, case["unseen"])
    item = [item for item in left_out if item["timing_type"] == "rising_edge"][0]
    error_ps, bound_ps = (0.625 - direct) * 1e3, 0.05 * direct * 1e3
    assert item["worst"] == pytest.approx({"error_ps": error_ps, "bound_ps": bound_ps,
                                           "share": 1.01})
    assert f"{error_ps:.2f} ps against {bound_ps:.2f} ps" in item["reason"]
