"""Tests of the merge of per-cell libraries into one library of a corner-voltage."""

import copy
import json
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from flop_slack import config, provenance
from flop_slack.liberty.writer import write_library
from flop_slack.library import merge_cell, short_name, write_cell_library
from flop_slack.merge import MergeError, merge

CASES = Path(__file__).parent / "cases"
CV = config.corner_voltage("tt_0v80")
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"
NOTE = "input flop_slack/table.py sha256 " + "0" * 64

# small made-up cells: a pulse-width table on each clock pin, clock-to-Q on the latch
CELLS = {
    DFXTP: {"cell": DFXTP,
            "pins": {"CLK": {"rise_capacitance": 0.00181, "fall_capacitance": 0.00169},
                     "D": {"rise_capacitance": 0.00162, "fall_capacitance": 0.00171}},
            "arcs": [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
                      "tables": {"rise_constraint": {"index_1": [0.01, 0.1, 0.5],
                                                     "values": [0.2113, 0.2467, 0.3352]},
                                 "fall_constraint": {"index_1": [0.01, 0.1, 0.5],
                                                     "values": [0.1809, 0.2041, 0.2876]}}}]},
    DLXTP: {"cell": DLXTP,
            "pins": {"GATE": {"rise_capacitance": 0.00177, "fall_capacitance": 0.00173},
                     "D": {"rise_capacitance": 0.00158, "fall_capacitance": 0.00166}},
            "arcs": [{"pin": "GATE", "related_pin": "GATE", "timing_type": "min_pulse_width",
                      "tables": {"rise_constraint": {"index_1": [0.01, 0.1, 0.5],
                                                     "values": [0.2231, 0.2589, 0.3474]}}},
                     {"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge",
                      "tables": {key: {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05],
                                       "values": [[0.31 + k / 100 + i / 50 + j / 20 for j in range(3)]
                                                  for i in range(3)]}
                                 for k, key in enumerate(("cell_rise", "cell_fall",
                                                          "rise_transition", "fall_transition"))}}]},
}


def write_cell(folder, name, max_transition=None, volts=CV.volts, written=True, left_out=()):
    """One cell's library and outcome as the library step leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    if written:
        write_library(folder / f"{name}.lib", corner=CV.corner.name, volts=volts,
                      temp=CV.corner.temp, header_name=CV.corner.header, cells=[CELLS[name]],
                      max_transition=max_transition, name=short_name(name), notes=[NOTE])
    outcome = {"cell": name, "cv": CV.name, "written": written, "left_out": list(left_out)}
    (folder / f"{name}.json").write_text(json.dumps(outcome))


def merged_library(path):
    return parse_liberty(path.read_text())


# Merged library

def test_two_cells_merge_under_one_header(tmp_path):
    write_cell(tmp_path, DFXTP, 0.61)
    write_cell(tmp_path, DLXTP, 0.75)
    output = tmp_path / "tt_0v80.lib"
    assert merge(CV.name, [DFXTP, DLXTP], tmp_path, output) == {}

    text = output.read_text()
    library = merged_library(output)
    assert library.args[0] == "flop_slack__tt_025C_0v80"
    assert [cell.args[0] for cell in library.get_groups("cell")] == [DFXTP, DLXTP]
    assert text.count("library (") == 1
    assert len(library.get_groups("operating_conditions")) == 1
    for name in ("time_unit", "nom_voltage", "default_operating_conditions"):
        assert len(library.get_attributes(name)) == 1, name
    templates = [str(group.args[0]).strip('"') for group in library.get_groups("lu_table_template")]
    assert sorted(templates) == ["constraint_3", "delay_3x3"]
    pulse = library.get_group("cell", DLXTP).get_group("pin", "GATE").get_group("timing")
    assert pulse.get_group("rise_constraint").get_array("values").tolist() == [[0.2231, 0.2589, 0.3474]]

    # OpenSTA reads it whole
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {output}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "cells 2" in result.stdout
    assert "warning" not in (result.stdout + result.stderr).lower()


@pytest.mark.parametrize("order", [1, -1])
def test_default_max_transition_is_the_larger(tmp_path, order):
    write_cell(tmp_path, DFXTP, 0.61)
    write_cell(tmp_path, DLXTP, 0.75)
    output = tmp_path / "tt_0v80.lib"
    merge(CV.name, [DFXTP, DLXTP][::order], tmp_path, output)
    assert merged_library(output).get_attributes("default_max_transition") == [0.75]

    write_cell(tmp_path, DFXTP, 0.83)
    merge(CV.name, [DFXTP, DLXTP][::order], tmp_path, output)
    assert merged_library(output).get_attributes("default_max_transition") == [0.83]
    assert output.read_text().count("default_max_transition") == 1


def test_left_out_cell_is_listed_and_absent(tmp_path):
    write_cell(tmp_path, DFXTP)
    reason = {"pin": "*", "timing_type": "*", "reason": "no pin capacitance"}
    write_cell(tmp_path, DLXTP, written=False, left_out=[reason])
    output = tmp_path / "tt_0v80.lib"
    left_out = merge(CV.name, [DFXTP, DLXTP], tmp_path, output)
    assert left_out == {DLXTP: {"written": False, "left_out": [reason]}}
    assert [cell.args[0] for cell in merged_library(output).get_groups("cell")] == [DFXTP]


# Inputs that must stop the merge

def test_left_out_cell_with_a_library_fails(tmp_path):
    write_cell(tmp_path, DFXTP)
    write_cell(tmp_path, DLXTP)
    write_cell(tmp_path, DLXTP, written=False)
    assert (tmp_path / f"{DLXTP}.lib").exists()
    with pytest.raises(MergeError, match="listed as left out"):
        merge(CV.name, [DFXTP, DLXTP], tmp_path, tmp_path / "tt_0v80.lib")
    assert not (tmp_path / "tt_0v80.lib").exists()


def test_written_cell_without_its_library_fails(tmp_path):
    write_cell(tmp_path, DFXTP)
    write_cell(tmp_path, DLXTP)
    (tmp_path / f"{DLXTP}.lib").unlink()
    with pytest.raises(MergeError, match="was written but"):
        merge(CV.name, [DFXTP, DLXTP], tmp_path, tmp_path / "tt_0v80.lib")


def test_missing_outcome_fails(tmp_path):
    write_cell(tmp_path, DFXTP)
    with pytest.raises(MergeError, match="has no outcome"):
        merge(CV.name, [DFXTP, DLXTP], tmp_path, tmp_path / "tt_0v80.lib")


@pytest.mark.parametrize("change", [
    {"cv": "tt_1v80"}, {"cell": DLXTP}, {"written": "yes"}, {"left_out": None}])
def test_garbled_outcome_fails(tmp_path, change):
    write_cell(tmp_path, DFXTP)
    path = tmp_path / f"{DFXTP}.json"
    path.write_text(json.dumps({**json.loads(path.read_text()), **change}))
    with pytest.raises(MergeError, match="is not the outcome"):
        merge(CV.name, [DFXTP], tmp_path, tmp_path / "tt_0v80.lib")


def test_unreadable_outcome_fails(tmp_path):
    write_cell(tmp_path, DFXTP)
    path = tmp_path / f"{DFXTP}.json"
    path.write_text(path.read_text()[:20])
    with pytest.raises(MergeError, match="not readable"):
        merge(CV.name, [DFXTP], tmp_path, tmp_path / "tt_0v80.lib")


@pytest.mark.parametrize("order", [1, -1])
def test_differing_headers_fail(tmp_path, order):
    write_cell(tmp_path, DFXTP)
    write_cell(tmp_path, DLXTP, volts=0.9)
    with pytest.raises(MergeError, match="header differs"):
        merge(CV.name, [DFXTP, DLXTP][::order], tmp_path, tmp_path / "tt_0v80.lib")


def test_no_written_cell_fails(tmp_path):
    write_cell(tmp_path, DFXTP, written=False)
    with pytest.raises(MergeError, match="no cell was written"):
        merge(CV.name, [DFXTP], tmp_path, tmp_path / "tt_0v80.lib")
    with pytest.raises(MergeError, match="no cells"):
        merge(CV.name, [], tmp_path, tmp_path / "tt_0v80.lib")


# A cell that passed once and then fails

def test_cell_that_passed_then_fails_is_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(provenance, "inputs", lambda cell, **where: {"flop_slack/table.py": "0" * 64})
    case = json.loads((CASES / "library_dfxtp_records.json").read_text())
    char_dir, lib_dir = tmp_path / "char", tmp_path / "lib"
    char_dir.mkdir()
    for part, record in case["parts"].items():
        (char_dir / f"{DFXTP}.{part}.json").write_text(json.dumps(record))
    merged = merge_cell(char_dir, DFXTP)
    (char_dir / f"{DFXTP}.json").write_text(json.dumps(merged))
    (char_dir / f"{DFXTP}.unseen.json").write_text(json.dumps(case["unseen"]))
    write_cell(lib_dir / CV.name, DLXTP)
    output = tmp_path / "tt_0v80.lib"

    # passes
    assert write_cell_library(DFXTP, CV, char_dir, lib_dir)["written"]
    merge(CV.name, [DFXTP, DLXTP], lib_dir / CV.name, output)
    assert [cell.args[0] for cell in merged_library(output).get_groups("cell")] == [DFXTP, DLXTP]

    # then misses its time-step check
    failure = {"pin": "*", "timing_type": "*", "reason": "time-step check of cell_rise missed"}
    failed = copy.deepcopy(merged)
    failed["failed"].append(failure)
    (char_dir / f"{DFXTP}.json").write_text(json.dumps(failed))
    outcome = write_cell_library(DFXTP, CV, char_dir, lib_dir)
    assert not outcome["written"] and failure in outcome["left_out"]
    assert not (lib_dir / CV.name / f"{DFXTP}.lib").exists()

    left_out = merge(CV.name, [DFXTP, DLXTP], lib_dir / CV.name, output)
    assert [cell.args[0] for cell in merged_library(output).get_groups("cell")] == [DLXTP]
    assert DFXTP not in output.read_text()
    assert left_out[DFXTP]["written"] is False and failure in left_out[DFXTP]["left_out"]
