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
