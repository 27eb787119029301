"""Tests of the shipped-Liberty reader and our Liberty writer."""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from flop_slack.kit import KitError
from flop_slack.liberty import shipped, writer
from flop_slack.liberty.shipped import LibertyError

CASES = Path(__file__).parent / "cases"
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80"
COLD_SLOW = "sky130_fd_sc_hd__ss_n40C_1v60"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
MUX2 = "sky130_fd_sc_hd__mux2_2"


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "liberty_dfxtp_cells.json").read_text())


@pytest.fixture(scope="module")
def written(case, tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "flop_slack__tt_025C_0v80.lib"
    return write(path, case["cells"], case)


def write(path, cells, case, **changes):
    arguments = dict(corner=case["corner"], volts=case["volts"], temp=case["temp"], header_name=case["header"])
    arguments.update(changes)
    return writer.write_library(path, cells=cells, **arguments)


def run_tool(command, cwd):
    executable = shutil.which(command[0])
    assert executable, f"{command[0]} is not installed"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    problems = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    assert not problems, "\n".join(problems)
    return output


def bilinear(table, slew, load):
    first, second, values = table["index_1"], table["index_2"], table["values"]
    row = max(i for i in range(len(first) - 1) if first[i] <= slew)
    column = max(j for j in range(len(second) - 1) if second[j] <= load)
    t = (slew - first[row]) / (first[row + 1] - first[row])
    u = (load - second[column]) / (second[column + 1] - second[column])
    return ((1 - t) * (1 - u) * values[row][column] + (1 - t) * u * values[row][column + 1]
            + t * (1 - u) * values[row + 1][column] + t * u * values[row + 1][column + 1])


def arc_tables(cells, timing_type):
    return next(arc for arc in cells[0]["arcs"] if arc["timing_type"] == timing_type)["tables"]


def fake_kit(tmp_path, monkeypatch, case_file):
    library = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    library.mkdir(parents=True)
    shutil.copy(CASES / case_file, library / f"{TYPICAL}.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


# Shipped headers and cells

def test_header_conventions():
    typical = shipped.read_header(TYPICAL)
    assert typical["library"] == TYPICAL
    assert typical["units"]["time_unit"] == "1ns"
    assert typical["units"]["capacitive_load_unit"] == [1.0, "pf"]
    assert typical["thresholds"]["input_threshold_pct_rise"] == 50.0
    assert typical["thresholds"]["slew_lower_threshold_pct_fall"] == 20.0
    assert typical["thresholds"]["slew_upper_threshold_pct_rise"] == 80.0
    assert typical["slew_derate_from_library"] == 1.0
    assert typical["delay_model"] == "table_lookup"
    assert typical["voltage_map"]["VPWR"] == 1.8 and typical["voltage_map"]["VGND"] == 0.0
    assert (typical["nom_voltage"], typical["nom_temperature"]) == (1.8, 25.0)

    cold = shipped.read_header(COLD_SLOW)
    assert (cold["nom_voltage"], cold["nom_temperature"]) == (1.6, -40.0)
    assert cold["default_operating_conditions"] == "ss_n40C_1v60"


def test_cell_conventions():
    flop = shipped.read_cell(TYPICAL, DFXTP)
    assert flop["area"] == pytest.approx(20.0192)
    assert flop["cell_footprint"] == "sky130_fd_sc_hd__dfxtp"
    assert flop["sequential"] == {"group": "ff", "names": ["IQ", "IQ_N"],
                                  "attributes": {"clocked_on": "CLK", "next_state": "D"}}
    assert [pin["name"] for pin in flop["pg_pins"]] == ["VGND", "VNB", "VPB", "VPWR"]
    assert flop["pins"]["CLK"]["clock"] and not flop["pins"]["D"]["clock"]
    assert flop["pins"]["Q"]["function"] == "IQ"
    clock_to_q = flop["pins"]["Q"]["timing"][0]
    assert (clock_to_q["related_pin"], clock_to_q["timing_type"], clock_to_q["timing_sense"]) == \
        ("CLK", "rising_edge", "non_unate")
    assert sorted(clock_to_q["tables"]) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert "values" not in json.dumps(flop)

    latch = shipped.read_cell(TYPICAL, "sky130_fd_sc_hd__dlxtp_1")
    assert latch["sequential"]["group"] == "latch"
    assert latch["sequential"]["attributes"] == {"data_in": "D", "enable": "GATE"}
    assert shipped.read_cell(TYPICAL, "sky130_fd_sc_hd__dfrtp_2")["sequential"]["attributes"]["clear"] == "!RESET_B"


def test_missing_header_or_cell_fails():
    with pytest.raises(KitError, match="not found"):
        shipped.read_header("nokit")
    with pytest.raises(KitError, match="nokit"):
        shipped.read_header(TYPICAL, kit="nokit")
    with pytest.raises(LibertyError, match="not found"):
        shipped.read_cell(TYPICAL, "nokit")


def test_garbled_header_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "liberty_garbled_header.lib")
    with pytest.raises(LibertyError, match="cannot parse header"):
        shipped.read_header(TYPICAL)


def test_truncated_cell_and_incomplete_header_fail(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "liberty_truncated_cell.lib")
    with pytest.raises(LibertyError, match="not closed"):
        shipped.read_cell(TYPICAL, DFXTP)
    with pytest.raises(LibertyError, match="time_unit"):
        shipped.read_header(TYPICAL)


# Library names

@pytest.mark.parametrize("corner, temp, volts, name", [
    ("tt", 25.0, 0.8, "tt_025C_0v80"),
    ("ss", -40.0, 1.6, "ss_n40C_1v60"),
    ("ff", 100.0, 1.95, "ff_100C_1v95"),
])
def test_cv_name(corner, temp, volts, name):
    assert writer.cv_name(corner, temp, volts) == name


@pytest.mark.parametrize("corner, temp, volts", [("tt", 25.0, 0.805), ("tt", 24.5, 0.8), ("TT", 25.0, 0.8)])
def test_cv_name_rejects_off_grid(corner, temp, volts):
    with pytest.raises(LibertyError):
        writer.cv_name(corner, temp, volts)


# Written library

def test_round_trip(written, case):
    library = parse_liberty(written.read_text())
    assert library.args[0] == "flop_slack__tt_025C_0v80"
    assert library["default_operating_conditions"] == "tt_025C_0v80"
    assert library.get_group("operating_conditions")["voltage"] == 0.8
    assert library["nom_voltage"] == 0.8 and library["nom_temperature"] == 25.0
    voltages = {str(name).strip('"'): value for name, value in library.get_attributes("voltage_map")}
    assert voltages["VPWR"] == voltages["VPB"] == 0.8 and voltages["VGND"] == voltages["VNB"] == 0.0
    assert library["slew_derate_from_library"] == 1.0

    measured = case["cells"][0]
    cell = library.get_group("cell", DFXTP)
    assert cell["area"] == pytest.approx(20.0192)
    assert cell.get_groups("leakage_power") == []

    for pin_name, values in measured["pins"].items():
        pin = cell.get_group("pin", pin_name)
        assert pin["rise_capacitance"] == values["rise_capacitance"]
        assert pin["fall_capacitance"] == values["fall_capacitance"]
        assert pin.get_groups("internal_power") == []
    # CLK rises heavier and D falls heavier, so max() is checked in both orders
    assert cell.get_group("pin", "CLK")["capacitance"] == 0.00188
    assert cell.get_group("pin", "D")["capacitance"] == 0.00174

    for arc in measured["arcs"]:
        pin = cell.get_group("pin", arc["pin"])
        timing = [group for group in pin.get_groups("timing") if group["timing_type"] == arc["timing_type"]]
        assert len(timing) == 1
        assert timing[0]["related_pin"] == arc["related_pin"]
        for table_name, table in arc["tables"].items():
            group = timing[0].get_group(table_name)
            assert group.get_array("index_1")[0].tolist() == table["index_1"]
            assert group.get_array("index_2")[0].tolist() == table["index_2"]
            assert group.get_array("values").tolist() == table["values"]


def test_opensta_reads_without_warning(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert "cells 1" in output


def test_yosys_reads_without_warning(written, tmp_path):
    output = run_tool(["yosys", "-p", f"read_liberty -lib {written}"], tmp_path)
    assert "Imported 1 cell types" in output


def test_opensta_interpolates_our_orientation(written, case, tmp_path):
    clock_slew, data_slew, load = 0.2, 0.4, 0.04
    (tmp_path / "top.v").write_text(
        "module top (clk, d, q);\n  input clk;\n  input d;\n  output q;\n"
        f"  {DFXTP} flop (.CLK(clk), .D(d), .Q(q));\nendmodule\n"
    )
    script = tmp_path / "dcalc.tcl"
    script.write_text(f"""read_liberty {written}
read_verilog top.v
link_design top
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition {clock_slew} [get_clocks clk]
set_input_transition {clock_slew} [get_ports clk]
set_input_transition {data_slew} [get_ports d]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
set_load {load} [get_ports q]
report_dcalc -from flop/CLK -to flop/Q -digits 6
report_checks -path_delay min -rise_to flop/D -digits 6
report_checks -path_delay max -fall_to flop/D -digits 6
""")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)

    rise_part, fall_part = output.split("CLK ^ -> Q v")
    rise_delay = float(re.search(r"Delay = ([-0-9.]+)", rise_part).group(1))
    fall_delay = float(re.search(r"Delay = ([-0-9.]+)", fall_part).group(1))
    hold = float(re.search(r"([-0-9.]+)\s+[-0-9.]+\s+library hold time", output).group(1))
    setup = float(re.search(r"([-0-9.]+)\s+[-0-9.]+\s+library setup time", output).group(1))

    delays = arc_tables(case["cells"], "rising_edge")
    holds = arc_tables(case["cells"], "hold_rising")
    setups = arc_tables(case["cells"], "setup_rising")
    expected_rise = bilinear(delays["cell_rise"], clock_slew, load)
    assert rise_delay == pytest.approx(expected_rise, abs=2e-6)
    assert fall_delay == pytest.approx(bilinear(delays["cell_fall"], clock_slew, load), abs=2e-6)
    assert hold == pytest.approx(bilinear(holds["rise_constraint"], clock_slew, data_slew), abs=2e-6)
    assert -setup == pytest.approx(bilinear(setups["fall_constraint"], clock_slew, data_slew), abs=2e-6)

    # Both fractions (0.25 and 0.75) differ, so a read with the axes swapped lands well
    # outside the tolerance.
    assert abs(bilinear(delays["cell_rise"], 0.4, 0.02) - expected_rise) > 1e-2


def test_ambiguous_arc_needs_sense(case, tmp_path):
    delay = arc_tables(case["cells"], "rising_edge")
    pins = {name: {"rise_capacitance": 0.0019, "fall_capacitance": 0.0018} for name in ("A0", "A1", "S")}
    arc = {"pin": "X", "related_pin": "S", "timing_type": "combinational", "tables": delay}
    cells = [{"cell": MUX2, "pins": pins, "arcs": [dict(arc, timing_sense="negative_unate"),
                                                     dict(arc, timing_sense="positive_unate")]}]
    library = parse_liberty(write(tmp_path / "mux.lib", cells, case).read_text())
    senses = [group["timing_sense"] for group in library.get_group("cell", MUX2).get_group("pin", "X").get_groups("timing")]
    assert senses == ["positive_unate", "negative_unate"]

    cells = [{"cell": MUX2, "pins": pins, "arcs": [arc]}]
    with pytest.raises(LibertyError, match="matches 2 shipped arcs"):
        write(tmp_path / "ambiguous.lib", cells, case)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mux.lib"]


# Failed writes

def _nan_value(cells):
    arc_tables(cells, "hold_rising")["rise_constraint"]["values"][2][1] = float("nan")


def _missing_capacitance(cells):
    del cells[0]["pins"]["D"]


def _missing_fall_capacitance(cells):
    del cells[0]["pins"]["CLK"]["fall_capacitance"]


def _zero_capacitance(cells):
    cells[0]["pins"]["D"]["rise_capacitance"] = 0.0


def _no_counterpart(cells):
    cells[0]["arcs"][0]["timing_type"] = "falling_edge"


def _incomplete_arc(cells):
    del arc_tables(cells, "rising_edge")["fall_transition"]


def _unsorted_index(cells):
    arc_tables(cells, "rising_edge")["cell_rise"]["index_2"] = [0.001, 0.01, 0.01]


def _short_row(cells):
    arc_tables(cells, "setup_rising")["fall_constraint"]["values"][1].pop()


@pytest.mark.parametrize("spoil, message", [
    (_nan_value, "not a finite number"),
    (_missing_capacitance, "no measured capacitance"),
    (_missing_fall_capacitance, "fall_capacitance"),
    (_zero_capacitance, "rise_capacitance is 0.0"),
    (_no_counterpart, "no counterpart"),
    (_incomplete_arc, "shipped arc has"),
    (_unsorted_index, "strictly increasing"),
    (_short_row, "every values row"),
])
def test_bad_input_leaves_no_file(case, tmp_path, spoil, message):
    cells = copy.deepcopy(case["cells"])
    spoil(cells)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path / "out.lib", cells, case)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("changes", [{"kit": "nokit"}, {"header_name": "nokit"}])
def test_missing_header_leaves_no_file(case, tmp_path, changes):
    with pytest.raises(KitError):
        write(tmp_path / "out.lib", case["cells"], case, **changes)
    assert list(tmp_path.iterdir()) == []


def test_empty_cell_list_fails(case, tmp_path):
    with pytest.raises(LibertyError, match="no cells"):
        write(tmp_path / "out.lib", [], case)
    assert list(tmp_path.iterdir()) == []


def test_failed_rewrite_keeps_previous_library(case, tmp_path):
    path = write(tmp_path / "out.lib", case["cells"], case)
    before = path.read_text()
    cells = copy.deepcopy(case["cells"])
    _nan_value(cells)
    with pytest.raises(LibertyError):
        write(path, cells, case)
    assert path.read_text() == before
    assert list(tmp_path.iterdir()) == [path]


# kit numbers and limits

def _numbers(group) -> set:
    """Every number of the group's simple attributes, outside tables, in its pins too."""
    found = set()
    for attribute in group.attributes:
        if isinstance(attribute.value, (int, float)) and not isinstance(attribute.value, bool):
            found.add(float(attribute.value))
    for pin in group.get_groups("pin"):
        found |= _numbers(pin)
    return found


def _pin_numbers(cell) -> set:
    return set().union(*(_numbers(pin) for pin in cell.get_groups("pin")))


def test_library_without_limits_holds_no_kit_number(case, tmp_path):
    path = write(tmp_path / "out.lib", case["cells"], case)
    library = parse_liberty(path.read_text())
    ours = library.get_group("cell", DFXTP)
    theirs = shipped.cell_group(TYPICAL, DFXTP)
    assert _pin_numbers(ours) & _pin_numbers(theirs) == set()
    q = ours.get_group("pin", "Q")
    assert q.get_attributes("max_capacitance") == [] and q.get_attributes("max_transition") == []
    for name in ("default_max_transition", "default_fanout_load", "default_input_pin_cap",
                 "default_output_pin_cap", "default_inout_pin_cap"):
        assert library.get_attributes(name) == [], name


def test_own_limits_are_written(case, tmp_path):
    cells = copy.deepcopy(case["cells"])
    cells[0]["limits"] = {"Q": {"max_capacitance": 0.0471, "max_transition": 0.612}}
    path = write(tmp_path / "out.lib", cells, case, max_transition=0.612)
    library = parse_liberty(path.read_text())
    q = library.get_group("cell", DFXTP).get_group("pin", "Q")
    assert q["max_capacitance"] == 0.0471 and q["max_transition"] == 0.612
    assert library["default_max_transition"] == 0.612


@pytest.mark.parametrize("value", [0.0, -0.01, float("nan")])
def test_bad_limit_fails(case, tmp_path, value):
    cells = copy.deepcopy(case["cells"])
    cells[0]["limits"] = {"Q": {"max_capacitance": value, "max_transition": 0.612}}
    with pytest.raises(LibertyError, match="max_capacitance"):
        write(tmp_path / "out.lib", cells, case)
    with pytest.raises(LibertyError, match="default_max_transition"):
        write(tmp_path / "out.lib", case["cells"], case, max_transition=value)
    assert list(tmp_path.iterdir()) == []


def test_cell_without_constraint_group_is_read_by_opensta(case, tmp_path):
    cells = copy.deepcopy(case["cells"])
    cells[0]["arcs"] = [arc for arc in cells[0]["arcs"] if arc["timing_type"] != "setup_rising"]
    path = write(tmp_path / "out.lib", cells, case)
    script = tmp_path / "read.tcl"
    # the arc sets OpenSTA built: clock-to-Q and hold, without setup
    script.write_text(f"read_liberty {path}\n"
                      f"set sets [get_timing_edges -of_objects [get_lib_cells */{DFXTP}]]\n"
                      f"puts \"arc sets [regexp -all TimingArcSet $sets]\"\n")
    output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    timing_types = [group["timing_type"] for pin in parse_liberty(path.read_text())
                    .get_group("cell", DFXTP).get_groups("pin") for group in pin.get_groups("timing")]
    assert "setup_rising" not in timing_types and "hold_rising" in timing_types
    assert "arc sets 2" in output


# One-index pulse-width tables

PULSE = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "tables": {
    "rise_constraint": {"index_1": [0.01, 0.1, 0.5], "values": [0.2113, 0.2467, 0.3352]},
    "fall_constraint": {"index_1": [0.01, 0.1, 0.5], "values": [0.1809, 0.2041, 0.2876]}}}


def with_pulse(case):
    cells = copy.deepcopy(case["cells"])
    cells[0]["arcs"].append(copy.deepcopy(PULSE))
    return cells


def test_pulse_width_table_has_one_index(case, tmp_path):
    path = write(tmp_path / "out.lib", with_pulse(case), case)
    library = parse_liberty(path.read_text())
    template = library.get_group("lu_table_template", "constraint_3")
    assert template["variable_1"] == "related_pin_transition"
    assert template.get_attributes("variable_2") == [] and template.get_attributes("index_2") == []
    assert library.get_group("lu_table_template", "constraint_3x3")["variable_2"] == \
        "constrained_pin_transition"

    timing = library.get_group("cell", DFXTP).get_group("pin", "CLK").get_group("timing")
    assert timing["timing_type"] == "min_pulse_width"
    for table_name, table in PULSE["tables"].items():
        group = timing.get_group(table_name)
        assert group.args[0] == "constraint_3"
        assert group.get_array("index_1")[0].tolist() == table["index_1"]
        assert group.get_attributes("index_2") == []
        assert group.get_array("values").tolist() == [table["values"]]


def test_pulse_width_table_is_read_by_opensta(case, tmp_path):
    path = write(tmp_path / "out.lib", with_pulse(case), case)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    assert "cells 1" in run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)


def _one_index_delay(cells):
    del arc_tables(cells, "rising_edge")["cell_fall"]["index_2"]


def _long_pulse_row(cells):
    arc_tables(cells, "min_pulse_width")["rise_constraint"]["values"].append(0.4)


def _short_pulse_row(cells):
    arc_tables(cells, "min_pulse_width")["fall_constraint"]["values"].pop()


@pytest.mark.parametrize("spoil, message", [
    (_one_index_delay, "a delay table needs index_2"),
    (_long_pulse_row, "every values row needs 3 entries"),
    (_short_pulse_row, "every values row needs 3 entries"),
])
def test_bad_one_index_table_leaves_no_file(case, tmp_path, spoil, message):
    cells = with_pulse(case)
    spoil(cells)
    with pytest.raises(LibertyError, match=message):
        write(tmp_path / "out.lib", cells, case)
    assert list(tmp_path.iterdir()) == []


SAMPLES = Path(__file__).parent.parent / "samples"


def test_sample_load_index_is_our_own():
    """The committed 0.80 V sample's Q load index and limits differ from every number of the
    kit's dfxtp_1 at 1.80 V."""
    ours = parse_liberty((SAMPLES / "tt_0v80" / f"{DFXTP}.lib").read_text())
    kit_q = shipped.cell_group(TYPICAL, DFXTP).get_group("pin", "Q")
    kit_loads = set()
    for timing in kit_q.get_groups("timing"):
        for name in ("cell_rise", "rise_transition"):
            kit_loads |= {round(v, 9) for v in timing.get_group(name).get_array("index_2")[0]}
    q = ours.get_group("cell", DFXTP).get_group("pin", "Q")
    loads = [round(v, 9) for v in q.get_groups("timing")[0].get_group("cell_rise").get_array("index_2")[0]]
    # only the lightest load, 0.5 fF, is a round number both choose
    assert set(loads[1:]) & kit_loads == set()
    assert q["max_capacitance"] != kit_q["max_capacitance"]
    assert q["max_capacitance"] == pytest.approx(loads[-1], rel=1e-6)


# timing tables of a Liberty file

TABLE_CASE = Path(__file__).parent / "cases" / "results_constraints.lib"


def test_read_tables_of_case():
    tables = shipped.read_tables(TABLE_CASE, "flop_clock_first", "D", "CLK")
    table = tables["setup_rising", "rise_constraint"]
    assert table["variables"] == ("related_pin_transition", "constrained_pin_transition")
    assert table["index_1"] == [0.01, 0.1, 0.5]
    assert table["values"][2] == [0.4, 0.47, 0.62]
    assert shipped.read_tables(TABLE_CASE, "flop_clock_first", "D", "nokit_pin") == {}


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', "not 1ns"),
    ('"0.4000000000, 0.4700000000, 0.6200000000"', '"0.4000000000, 0.4700000000"', "rows differ"),
    ('"0.4000000000, 0.4700000000, 0.6200000000"', '"0.4000000000, 0.4700000000, nan"', "not a finite"),
])
def test_read_tables_refuses_bad_input(tmp_path, old, new, message):
    path = tmp_path / "bad.lib"
    path.write_text(TABLE_CASE.read_text().replace(old, new, 1))
    with pytest.raises(shipped.LibertyError, match=message):
        shipped.read_tables(path, "flop_clock_first", "D", "CLK")


def test_brace_or_quote_in_a_comment_does_not_end_the_cell(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, "liberty_comment_brace.lib")
    flop = shipped.read_cell(TYPICAL, DFXTP)
    assert {name: pin["direction"] for name, pin in flop["pins"].items()} == \
        {"CLK": "input", "D": "input", "Q": "output"}
    assert flop["pins"]["CLK"]["clock"] and flop["pins"]["Q"]["function"] == "IQ"
    assert list(shipped.read_cell(TYPICAL, "sky130_fd_sc_hd__dfxtp_2")["pins"]) == ["Q"]
