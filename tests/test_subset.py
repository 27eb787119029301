"""Tests of the CI subset: part lists in the merges, the latch's D-to-Q rule and the check
of a subset library against its full library."""

import copy
import json
import subprocess
from pathlib import Path

import pytest

from flop_slack import cli, config
from flop_slack.liberty.writer import write_library
from flop_slack.library import merge_cell, merge_unseen, written_cell
from flop_slack.merge import check_subset

CASES = Path(__file__).parent / "cases"
CV = config.corner_voltage("tt_0v80")
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(scope="module")
def records():
    return json.loads((CASES / "library_dfxtp_records.json").read_text())


@pytest.fixture(scope="module")
def full_cell():
    cells = json.loads((CASES / "liberty_dfxtp_cells.json").read_text())["cells"]
    return cells[0]


# Part lists in the merges

def write_parts(directory, records, names):
    for name in names:
        (directory / f"{DFXTP}.{name}.json").write_text(json.dumps(records["parts"][name]))


def test_merge_takes_the_named_parts_and_load(records, tmp_path):
    # only these records exist, so any other part read would fail
    write_parts(tmp_path, records, ["load", "nldm", "pins"])
    merged = merge_cell(tmp_path, DFXTP, ["pins", "nldm"])
    assert list(merged["parts"]) == ["load", "nldm", "pins"]
    assert [arc["timing_type"] for arc in merged["arcs"]] == ["rising_edge"]
    assert merged["limits"]["Q"]["max_capacitance"] == 4.7e-14
    assert set(merged["pins"]) == {"CLK", "D"}


@pytest.mark.parametrize("unknown", ["clear", "setup_rsie"])
def test_merge_refuses_an_unknown_part(records, tmp_path, unknown):
    write_parts(tmp_path, records, records["parts"])
    with pytest.raises(ValueError, match=unknown):
        merge_cell(tmp_path, DFXTP, ["nldm", unknown])


def write_unseen(directory, records):
    """Unseen-point records of setup_rise and pulse_clk only."""
    setup = copy.deepcopy(records["unseen"]["arcs"][0])
    setup["tables"] = {"rise_constraint": setup["tables"]["rise_constraint"]}
    pulse = [arc for arc in records["unseen"]["arcs"] if arc["timing_type"] == "min_pulse_width"]
    for part, arcs in (("setup_rise", [setup]), ("pulse_clk", pulse)):
        (directory / f"{DFXTP}.{part}.unseen.json").write_text(
            json.dumps({"cell": DFXTP, "arcs": arcs}))


def test_merge_unseen_takes_the_named_unseen_parts(records, tmp_path):
    write_unseen(tmp_path, records)
    joined = merge_unseen(tmp_path, DFXTP, ["nldm", "setup_rise", "pulse_clk", "pins"])
    found = {(arc["pin"], arc["timing_type"]): set(arc["tables"]) for arc in joined["arcs"]}
    assert found == {("D", "setup_rising"): {"rise_constraint"},
                     ("CLK", "min_pulse_width"): {"rise_constraint", "fall_constraint"}}


def test_merge_unseen_refuses_an_unknown_part(records, tmp_path):
    write_unseen(tmp_path, records)
    with pytest.raises(ValueError, match="setup_rsie"):
        merge_unseen(tmp_path, DFXTP, ["setup_rsie", "pulse_clk"])


# A latch's D-to-Q group

def nldm(base):
    return {key: {"index_1": [0.01, 0.1, 0.5], "index_2": [0.001, 0.01, 0.05],
                  "values": [[base + k / 100 + i / 50 + j / 20 for j in range(3)] for i in range(3)]}
            for k, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}


def latch(gate_tables=(), data_tables=None, failed=()):
    """A merged dlxtp_1 record with the GATE-to-Q tables named and the D-to-Q tables given."""
    gate = {key: table for key, table in nldm(0.31).items() if key in gate_tables}
    arcs = [{"pin": "Q", "related_pin": "D", "timing_type": "combinational",
             "tables": data_tables or nldm(0.27)}]
    if gate:
        arcs.insert(0, {"pin": "Q", "related_pin": "GATE", "timing_type": "rising_edge",
                        "tables": gate})
    return {"cell": DLXTP, "arcs": arcs, "failed": list(failed),
            "pins": {"GATE": {"rise_capacitance": 0.00177, "fall_capacitance": 0.00173},
                     "D": {"rise_capacitance": 0.00158, "fall_capacitance": 0.00166}},
            "limits": {"Q": {"max_capacitance": 4.1e-14, "max_transition": 7.2e-10}}}


ALL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LATCH_REASON = "the enable-to-Q group was left out"


def test_latch_writes_both_groups():
    cell, left_out = written_cell(latch(ALL), None)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge", "combinational"]
    assert left_out == []


def test_latch_without_its_enable_group_leaves_d_to_q_out():
    cell, left_out = written_cell(latch(), None)
    assert cell["arcs"] == []
    assert [(item["pin"], item["timing_type"]) for item in left_out] == [("Q", "combinational")]
    assert left_out[0]["reason"].startswith(LATCH_REASON)


def test_latch_with_a_failed_enable_group_leaves_d_to_q_out():
    failure = {"pin": "Q", "timing_type": "rising_edge", "table": "fall_transition",
               "reason": "no crossing at 0.5 ns"}
    cell, left_out = written_cell(latch(ALL[:3], failed=[failure]), None)
    assert cell["arcs"] == []
    assert left_out[0] == failure
    assert left_out[1]["reason"] == "timing group left out, ['fall_transition'] failed"
    assert left_out[2]["timing_type"] == "combinational"
    assert left_out[2]["reason"].startswith(LATCH_REASON)


def test_latch_keeps_its_enable_group_without_d_to_q():
    data = {key: table for key, table in nldm(0.27).items() if key != "cell_fall"}
    cell, left_out = written_cell(latch(ALL, data), None)
    assert [arc["timing_type"] for arc in cell["arcs"]] == ["rising_edge"]
    assert [item["reason"] for item in left_out] == ["timing group left out, ['cell_fall'] failed"]


@pytest.mark.parametrize("gate_tables", [ALL, ()])
def test_written_latch_reads_without_warning(tmp_path, gate_tables):
    cell, _ = written_cell(latch(gate_tables), None)
    path = tmp_path / "dlxtp_1.lib"
    write_library(path, corner=CV.corner.name, volts=CV.volts, temp=CV.corner.temp,
                  header_name=CV.corner.header, cells=[cell], name="dlxtp_1")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0
    assert "warning" not in (result.stdout + result.stderr).lower()


# Subset library against the full one

def write_cell(path, cell, max_transition=0.75, cells=None, name="dfxtp_1"):
    write_library(path, corner=CV.corner.name, volts=CV.volts, temp=CV.corner.temp,
                  header_name=CV.corner.header, cells=cells or [cell],
                  max_transition=max_transition, name=name)
    return path


def without(cell, timing_type):
    cell = copy.deepcopy(cell)
    cell["arcs"] = [arc for arc in cell["arcs"] if arc["timing_type"] != timing_type]
    return cell


@pytest.fixture
def full(full_cell, tmp_path):
    return write_cell(tmp_path / "full.lib", full_cell)


def test_subset_matches(full_cell, full, tmp_path):
    subset = write_cell(tmp_path / "subset.lib", without(full_cell, "setup_rising"))
    assert check_subset(subset, full) == []
    assert check_subset(full, full) == []


def test_one_digit_in_a_table_differs(full_cell, full, tmp_path):
    cell = without(full_cell, "setup_rising")
    hold = [arc for arc in cell["arcs"] if arc["timing_type"] == "hold_rising"][0]
    hold["tables"]["fall_constraint"]["values"][2][1] = -0.0403
    problems = check_subset(write_cell(tmp_path / "subset.lib", cell), full)
    assert len(problems) == 1 and "hold_rising group is not in" in problems[0]


def test_pin_capacitance_differs(full_cell, full, tmp_path):
    cell = without(full_cell, "setup_rising")
    cell["pins"]["D"]["rise_capacitance"] = 0.00167
    problems = check_subset(write_cell(tmp_path / "subset.lib", cell), full)
    assert problems == [f"{DFXTP}/D: pin attributes differ"]


def test_group_the_full_file_lacks(full_cell, tmp_path):
    full = write_cell(tmp_path / "full.lib", without(full_cell, "setup_rising"))
    problems = check_subset(write_cell(tmp_path / "subset.lib", full_cell), full)
    assert any("setup_rising group is not in" in problem for problem in problems)


@pytest.mark.parametrize("change", [{"max_transition": 0.76}, {"name": "dfxtp_2"}])
def test_header_differs(full_cell, full, tmp_path, change):
    subset = write_cell(tmp_path / "subset.lib", without(full_cell, "setup_rising"), **change)
    assert check_subset(subset, full) == [f"{subset}: library header differs from {full}"]


def test_subset_without_timing_groups(full_cell, full, tmp_path):
    cell = dict(full_cell, arcs=[])
    problems = check_subset(write_cell(tmp_path / "subset.lib", cell), full)
    assert problems == [f"{tmp_path / 'subset.lib'} holds no timing group"]


@pytest.mark.parametrize("missing", ["subset", "full"])
def test_missing_file(full_cell, full, tmp_path, missing):
    subset = write_cell(tmp_path / "subset.lib", without(full_cell, "setup_rising"))
    gone = {"subset": subset, "full": full}[missing]
    gone.unlink()
    assert check_subset(subset, full) == [f"{gone} is missing"]


def test_garbled_subset(full_cell, full, tmp_path):
    subset = write_cell(tmp_path / "subset.lib", without(full_cell, "setup_rising"))
    subset.write_text(subset.read_text()[:-300])
    assert check_subset(subset, full)[0].startswith("cannot read")


def test_subset_with_two_cells(full_cell, full, tmp_path):
    latch_cell = {"cell": DLXTP, "arcs": [],
                  "pins": {"GATE": {"rise_capacitance": 0.00177, "fall_capacitance": 0.00173},
                           "D": {"rise_capacitance": 0.00158, "fall_capacitance": 0.00166}}}
    subset = write_cell(tmp_path / "subset.lib", None,
                        cells=[without(full_cell, "setup_rising"), latch_cell])
    assert any("holds 2 cells" in problem for problem in check_subset(subset, full))


# check-subset command

def run_check(*words):
    with pytest.raises(SystemExit) as stop:
        cli.main(["check-subset", *words])
    return stop.value.code


def test_check_subset_command(full_cell, tmp_path, capsys):
    write_cell(tmp_path / "full" / CV.name / f"{DFXTP}.lib", full_cell)
    subset = write_cell(tmp_path / "subset" / CV.name / f"{DFXTP}.lib",
                        without(full_cell, "setup_rising"))
    assert run_check("--full", str(tmp_path / "full"), str(subset)) == 0

    write_cell(subset, without(full_cell, "setup_rising"), 0.76)
    assert run_check("--full", str(tmp_path / "full"), str(subset)) == 1
    assert "header differs" in capsys.readouterr().out

    assert run_check("--full", str(tmp_path / "full")) == 1
