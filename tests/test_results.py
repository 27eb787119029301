import json
from pathlib import Path

import pytest

from flop_slack.results import (HISTOGRAM_EDGES, ResultsError, constraint_rows, histogram_bin,
                                histogram_labels, kit_constraint, kit_errors, kit_histogram,
                                nearer, read_kit_constraints, reference_errors)

CASES = Path(__file__).parent / "cases"
REFERENCE = CASES / "results_reference.csv"
CONSTRAINTS = CASES / "results_constraints.lib"


def counts(rows, label):
    return next(row[1:] for row in rows if row[0] == label)


# Histogram of the kit error

def test_bins_either_side_of_an_edge():
    assert histogram_bin(1.999) == HISTOGRAM_EDGES.index(0) + 1
    assert histogram_bin(2.001) == HISTOGRAM_EDGES.index(2) + 1
    assert histogram_bin(2.0) == HISTOGRAM_EDGES.index(2) + 1
    assert histogram_bin(-40.001) == 0
    assert histogram_bin(60.5) == len(HISTOGRAM_EDGES)


def test_histogram_of_case():
    kinds, rows = kit_histogram(REFERENCE)
    assert kinds == ["cell_rise", "rise_transition"]
    assert [row[0] for row in rows[:-1]] == histogram_labels()
    assert counts(rows, "below -40") == (1, 0, 1)
    assert counts(rows, "-2 to +0") == (0, 1, 1)
    assert counts(rows, "+0 to +2") == (1, 1, 2)
    assert counts(rows, "+2 to +5") == (1, 0, 1)
    # negative kit value, +25.25%
    assert counts(rows, "+20 to +40") == (0, 1, 1)
    assert counts(rows, "+60 and above") == (1, 0, 1)
    assert counts(rows, "entries") == (4, 3, 7)
    assert sum(row[-1] for row in rows[:-1]) == 7


def test_histogram_leaves_constraints_out():
    assert reference_errors(REFERENCE)["rise_constraint"] == [pytest.approx(-2600.0)]
    with pytest.raises(ResultsError, match="no delay or slew entries"):
        kit_histogram(REFERENCE, kinds=("cell_fall",))


def test_medians_of_case():
    rows = {row[0]: row for row in kit_errors(REFERENCE)}
    # cell_rise: -40.001, +1.999, +2.001, +60.5
    assert rows["cell_rise"][1:3] == (4, "+2.0")
    assert rows["rise_transition"][1:3] == (3, "+0.0")
    assert reference_errors(REFERENCE)["rise_transition"][2] == pytest.approx(25.25)


def test_garbled_csv_fails():
    with pytest.raises(ResultsError, match=r"results_reference_garbled\.csv:3: '1O2\.1'"):
        kit_histogram(CASES / "results_reference_garbled.csv")


def test_missing_csv_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_histogram(tmp_path / "reference.tt_1v80.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("cell,arc,timing_type,table,index,own_ps\n", "header"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\n", "no entries"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,a,t,cell_rise,0 0,10\n", "6 fields"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,a,t,cell_rise,0 0,10,0\n", "zero"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,a,t,cell_rise,0 0,nan,10\n", "finite"),
    ("cell,arc,timing_type,table,index,own_ps,kit_ps\nc,a,t,,0 0,10,10\n", "no table"),
])
def test_unreadable_csv_fails(tmp_path, text, message):
    path = tmp_path / "reference.tt_1v80.csv"
    path.write_text(text)
    with pytest.raises(ResultsError, match=message):
        kit_errors(path)


# Constraint tables of the kit

def test_interpolation_by_hand():
    table = read_kit_constraints(CONSTRAINTS, "flop_clock_first")[("setup_rising", "rise_constraint")]
    # clock slew 0.25 ns is 0.375 of 0.1 to 0.5 and data slew 0.3 ns is 0.25 of 0.2 to 0.6,
    # both in the last interval
    by_hand = (0.625 * 0.75 * 0.25 + 0.375 * 0.75 * 0.47
               + 0.625 * 0.25 * 0.34 + 0.375 * 0.25 * 0.62)
    assert kit_constraint(table, 0.25, 0.3) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(0.360625)


def test_swapped_axes_by_hand():
    table = read_kit_constraints(CONSTRAINTS, "flop_data_first")[("setup_rising", "rise_constraint")]
    assert table["variables"] == ("constrained_pin_transition", "related_pin_transition")
    # data slew 0.3 ns is now 0.5 of index_1's 0.1 to 0.5, clock slew 0.25 ns is 0.125 of
    # index_2's 0.2 to 0.6
    by_hand = (0.5 * 0.875 * 0.25 + 0.5 * 0.875 * 0.47
               + 0.5 * 0.125 * 0.34 + 0.5 * 0.125 * 0.62)
    assert kit_constraint(table, 0.25, 0.3) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(0.375)
    assert by_hand != pytest.approx(0.360625)


def test_garbled_table_fails(tmp_path):
    text = CONSTRAINTS.read_text().replace("0.4700000000", "0.47OO", 1)
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(ResultsError, match="0.47OO"):
        read_kit_constraints(path, "flop_clock_first")


def test_unknown_template_variable_fails(tmp_path):
    text = CONSTRAINTS.read_text().replace('variable_2 : "constrained_pin_transition"',
                                           'variable_2 : "total_output_net_capacitance"', 1)
    path = tmp_path / "variables.lib"
    path.write_text(text)
    with pytest.raises(ResultsError, match="variables"):
        read_kit_constraints(path, "flop_clock_first")


def test_missing_cell_fails():
    with pytest.raises(ResultsError, match="appears 0 times"):
        read_kit_constraints(CONSTRAINTS, "nokit_flop")


def test_nearer():
    assert nearer(0.10, 0.12, 0.20) == "5% pushout"
    assert nearer(0.10, 0.02, 0.09) == "pass-fail"
    assert nearer(0.10, 0.08, 0.12) == "neither"


def test_missing_records_fail(tmp_path):
    (tmp_path / "char" / "tt_1v80").mkdir(parents=True)
    with pytest.raises(ResultsError, match="no setup_rise record"):
        constraint_rows("tt_1v80", "flop_clock_first", CONSTRAINTS, build=tmp_path,
                        parts=D_PARTS)


D_PARTS = [(part, "D", "CLK") for part in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")]


def write_records(directory, cell):
    directory.mkdir(parents=True)
    for part in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        kind, edge = part.split("_")
        record = {"arcs": [{"timing_type": f"{kind}_rising"}],
                  "passfail": [{"clock_slew": 0.25, "data_slew": 0.3, "pushout": 0.37,
                                "passfail": 0.30, "reference_cq": 0.3,
                                "table": f"{edge}_constraint"}]}
        (directory / f"{cell}.{part}.json").write_text(json.dumps(record))


def test_rows_from_records(tmp_path):
    # four copies of one table
    text = CONSTRAINTS.read_text()
    start = text.index("            timing () {", text.index('cell ("flop_clock_first")'))
    end = text.index("            }\n", text.index("}\n            }", start)) + len("            }\n")
    timing = text[start:end]
    tables = timing[timing.index("                rise_constraint"):timing.rindex("            }")]
    both = tables + tables.replace("rise_constraint", "fall_constraint")
    setup = timing.replace(tables, both)
    text = text[:start] + setup + setup.replace("setup_rising", "hold_rising") + text[end:]
    library = tmp_path / "four.lib"
    library.write_text(text)

    write_records(tmp_path / "char" / "tt_1v80", "flop_clock_first")
    rows = constraint_rows("tt_1v80", "flop_clock_first", library, build=tmp_path, parts=D_PARTS)
    assert [row[1:3] for row in rows] == [("D setup_rising", "rise_constraint"),
                                          ("D setup_rising", "fall_constraint"),
                                          ("D hold_rising", "rise_constraint"),
                                          ("D hold_rising", "fall_constraint")]
    assert rows[0] == ("tt_1v80", "D setup_rising", "rise_constraint", "250.0", "300.0", "360.6",
                       "370.0", "300.0", "5% pushout")


def test_missing_kit_table_fails(tmp_path):
    write_records(tmp_path / "char" / "tt_1v80", "flop_clock_first")
    # case holds setup_rising rise_constraint only
    with pytest.raises(ResultsError, match="no setup_rising fall_constraint"):
        constraint_rows("tt_1v80", "flop_clock_first", CONSTRAINTS, build=tmp_path,
                        parts=D_PARTS)


def test_signoff_error_is_to_the_nearer_end_of_a_range():
    from flop_slack.results import signoff_rows
    items = [{"name": "one", "table_ps": 101.0, "ngspice_ps": [100.0, 100.0], "status": "pass"},
             {"name": "inside", "table_ps": 105.0, "ngspice_ps": [100.0, 110.0], "status": "pass"},
             {"name": "above", "table_ps": 121.0, "ngspice_ps": [110.0, 100.0], "status": "pass"},
             {"name": "below", "table_ps": 95.0, "ngspice_ps": [100.0, 110.0], "status": "pass"},
             {"name": "note", "status": "pass"}]
    rows = signoff_rows({"checks": {"arcs": {"items": items}}})
    assert {row[0]: row[3] for row in rows} == {"one": "+1.00", "inside": "+0.00",
                                                "above": "+10.00", "below": "-5.00"}
    assert rows[1][2] == "100.0 to 110.0"


# Cost of the parts

FLOP = "sky130_fd_sc_hd__dfxtp_1"


def grid(size_1, size_2):
    return {"index_1": [0.1] * size_1, "index_2": [1.0] * size_2, "values": []}


def counted(simulated, hits, steps=None, roles=None):
    counts = {"runs": simulated + hits, "simulated": simulated, "hits": hits}
    if steps is not None:
        counts["steps"] = steps
    if roles is not None:
        counts["roles"] = {role: {"simulated": count} for role, count in roles.items()}
    return counts


def write_cost(build, records, cv="tt_1v80"):
    directory = build / "char" / cv
    directory.mkdir(parents=True, exist_ok=True)
    for part, record in records.items():
        (directory / f"{FLOP}.{part}.json").write_text(json.dumps(record))
    from flop_slack.results import _records
    return _records(cv, FLOP, build=build)


def cost_records():
    return {
        "load": {"seconds": 24.0, "transients": counted(5, 0, steps=5000)},
        # 3 x 3 nodes, 16 simulated runs a node, 2500 steps a run
        "setup_rise": {"seconds": 300.4, "transients": counted(144, 12, steps=360000),
                       "arcs": [{"tables": {"rise_constraint": grid(3, 3)}}]},
        # written before steps and roles were counted
        "hold_rise": {"seconds": 250.0, "transients": counted(90, 0),
                      "arcs": [{"tables": {"rise_constraint": grid(3, 3)}}]},
        "setup_rise.unseen": {"seconds": 60.0, "transients": counted(27, 3, steps=54000),
                              "arcs": [{"tables": {"rise_constraint": {"first": []}}}]},
    }


def test_cost_rows_by_hand(tmp_path):
    from flop_slack.results import cost_rows
    rows = cost_rows("tt_1v80", FLOP, write_cost(tmp_path, cost_records()))
    by_part = {row[2]: row[3:] for row in rows}
    assert list(by_part) == ["load", "setup_rise", "hold_rise", "setup_rise unseen", "all parts"]
    assert by_part["load"] == (5, 0, "-", "1000", "24")
    assert by_part["setup_rise"] == (144, 12, "16.0", "2500", "300")
    assert by_part["hold_rise"] == (90, 0, "10.0", "-", "250")
    assert by_part["setup_rise unseen"] == (27, 3, "-", "2000", "60")
    # 24 + 300.4 + 250 + 60
    assert by_part["all parts"][-1] == "634"


def test_unseen_record_without_cost_blanks_the_total(tmp_path):
    from flop_slack.results import cost_rows
    records = cost_records()
    records["hold_rise.unseen"] = {"arcs": [{"tables": {"rise_constraint": {"first": []}}}]}
    rows = cost_rows("tt_1v80", FLOP, write_cost(tmp_path, records))
    by_part = {row[2]: row[3:] for row in rows}
    assert by_part["hold_rise unseen"] == ("-",) * 5
    assert by_part["all parts"][-1] == "-"


@pytest.mark.parametrize("part, change, message", [
    ("setup_rise", {"transients": None}, "no transient counts"),
    ("load", {"seconds": None}, "seconds None"),
    ("load", {"seconds": "24"}, "seconds '24'"),
    ("setup_rise", {"transients": {"simulated": 144}}, "hits: None is not a count"),
    ("setup_rise", {"transients": counted(-1, 0)}, "-1 is not a count"),
    ("setup_rise", {"transients": counted(144, 12, steps=2.5)}, "steps: 2.5 is not a count"),
    ("setup_rise.unseen", {"transients": None}, "setup_rise unseen: no transient counts"),
])
def test_garbled_cost_record_fails(tmp_path, part, change, message):
    from flop_slack.results import cost_rows
    records = cost_records()
    records[part] = {key: value for key, value in {**records[part], **change}.items()
                     if value is not None}
    with pytest.raises(ResultsError, match=message):
        cost_rows("tt_1v80", FLOP, write_cost(tmp_path, records))


def test_role_rows(tmp_path):
    from flop_slack.results import role_rows
    records = cost_records()
    records["setup_rise"]["transients"] = counted(
        144, 12, roles={"reference": 9, "node": 101, "step_check": 14, "delay": 20})
    records["hold_fall"] = {"seconds": 1.0, "transients": counted(
        7, 0, roles={"passfail": 3, "miss": 4})}
    parts = write_cost(tmp_path, records)
    roles, rows = role_rows([("tt_1v80", FLOP, parts)])
    assert roles == ["reference", "node", "check", "miss", "passfail", "step_check", "delay",
                     "other"]
    by_part = {row[2]: row[3:] for row in rows}
    # constraint and pulse parts only, so neither load nor the unseen record
    assert list(by_part) == ["setup_rise", "hold_rise", "hold_fall"]
    assert by_part["setup_rise"] == (9, 101, 0, 0, 0, 14, 20, 0, 144)
    assert by_part["hold_fall"] == (0, 0, 0, 4, 3, 0, 0, 0, 7)
    assert by_part["hold_rise"] == ("-",) * 8 + (90,)


@pytest.mark.parametrize("roles, message", [
    ({"reference": {"simulated": 9}, "node": {"simulated": 100}}, "add up to 109"),
    ({"reference": 9}, "not counts by role"),
    ({"reference": {"runs": 144}}, "reference: None is not a count"),
])
def test_garbled_roles_fail(tmp_path, roles, message):
    from flop_slack.results import role_rows
    records = cost_records()
    records["setup_rise"]["transients"]["roles"] = roles
    parts = write_cost(tmp_path, records)
    with pytest.raises(ResultsError, match=message):
        role_rows([("tt_1v80", FLOP, parts)])


def test_role_rows_need_counts(tmp_path):
    from flop_slack.results import role_rows
    records = cost_records()
    del records["hold_rise"]["transients"]
    with pytest.raises(ResultsError, match="hold_rise: no transient counts"):
        role_rows([("tt_1v80", FLOP, write_cost(tmp_path, records))])


@pytest.mark.parametrize("parts, shown", [
    ({"nldm": {"step": 4.29e-12}, "setup_rise": {"step": 8.58e-12}}, ["4.29", "8.58"]),
    ({"setup_rise": {"step": 8.58e-12}, "nldm": {"step": 4.29e-12}}, ["4.29", "8.58"]),
    # a subset without clock-to-Q tables
    ({"setup_rise": {"step": 8.58e-12}, "pins": {"step": 4.29e-12}}, ["-", "8.58"]),
])
def test_step_columns_take_each_kind(parts, shown):
    from flop_slack.results import step_columns
    assert step_columns("tt_1v80", {FLOP: parts}) == shown


def test_step_columns_without_any_step_fail():
    from flop_slack.results import ResultsError, step_columns
    with pytest.raises(ResultsError, match="no part record"):
        step_columns("tt_1v80", {FLOP: {"pins": {}, "setup_rise.unseen": {"step": 1e-12}}})
