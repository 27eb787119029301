from pathlib import Path

import pytest

from flop_slack import mapping

CASES = Path(__file__).parent / "cases"
LIBRARY = CASES / "mapping_cells.lib"
INV, NAND, DFXTP, DFRTP = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1",
                           "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2")

NETLIST = """module mapped_counter(clk, count);
  input clk;
  wire clk;
  output count;
  wire count;
  wire _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(count),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(count)
  );
endmodule
"""
COUNTS = {INV: 1, DFXTP: 1}


def without(tmp_path, *cells):
    """The hand-written library with some of its cell groups cut out."""
    text = LIBRARY.read_text()
    for cell in cells:
        start = text.index(f'    cell ("{cell}")')
        end = text.index("\n    }\n", start) + len("\n    }\n")
        text = text[:start] + text[end:]
    path = tmp_path / "library.lib"
    path.write_text(text)
    assert set(mapping.library_cells(text)) == {INV, NAND, DFXTP, DFRTP} - set(cells)
    return path


def failed(record, reason):
    assert not record["passed"], record
    assert reason in record["reason"], record
    return record


# library cells and case

def test_cells_and_flops_are_read_from_the_library():
    assert mapping.library_cells(LIBRARY.read_text()) == {INV: False, NAND: False, DFXTP: True,
                                                          DFRTP: True}


def test_case_follows_the_reset_flop():
    assert mapping.pick_case({INV: False, DFXTP: True, DFRTP: True}) == mapping.ASYNC_CASE
    assert mapping.pick_case({INV: False, DFXTP: True}) == mapping.SYNC_CASE
    assert mapping.pick_case({INV: False, "sky130_fd_sc_hd__edfxtp_1": True}) == mapping.SYNC_CASE
    with pytest.raises(mapping.MappingError, match="neither"):
        mapping.pick_case({INV: False, NAND: False, "sky130_fd_sc_hd__sdfxtp_1": True})


# mapping and simulation that pass

def test_asynchronous_case_maps_onto_the_reset_flop():
    record = mapping.check_library(LIBRARY)
    assert record["passed"], record
    assert record["case"] == str(mapping.ASYNC_CASE)
    assert record["cells"][DFRTP] == 4 and DFXTP not in record["cells"]
    assert record["cells"][INV] > 0 and record["cells"][NAND] > 0
    assert record["cycles"] == mapping.CYCLES


def test_synchronous_case_maps_onto_the_plain_flop(tmp_path):
    record = mapping.check_library(without(tmp_path, DFRTP))
    assert record["passed"], record
    assert record["case"] == str(mapping.SYNC_CASE)
    assert record["cells"][DFXTP] == 4 and set(record["cells"]) == {INV, NAND, DFXTP}
    assert record["cycles"] == mapping.CYCLES


# libraries that cannot map the case

@pytest.mark.parametrize("cell", [INV, NAND])
def test_library_without_a_gate_fails(tmp_path, cell):
    failed(mapping.check_library(without(tmp_path, cell)), "lacks the support cells")


def test_asynchronous_case_without_the_reset_flop_fails(tmp_path):
    record = mapping.check_library(without(tmp_path, DFRTP), case=mapping.ASYNC_CASE)
    assert not record["passed"], record


def test_missing_library_fails(tmp_path):
    failed(mapping.check_library(tmp_path / "none.lib"), "not found")


def test_library_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    failed(mapping.check_library(path), "no cell groups")


# cases

def test_missing_case_fails(tmp_path):
    failed(mapping.check_library(LIBRARY, case=tmp_path / "none.v"), "not found")


def test_garbled_case_fails():
    failed(mapping.check_library(LIBRARY, case=CASES / "mapping_garbled.v"), "yosys exited")


# netlist scan

def test_clean_netlist_passes():
    assert mapping.check_netlist(NETLIST, COUNTS, mapping.library_cells(LIBRARY.read_text())) is None


@pytest.mark.parametrize("cell", [r"\$_NOT_", "sky130_fd_sc_hd__xor2_1"])
def test_netlist_with_a_foreign_cell_fails(cell):
    netlist = NETLIST.replace(f"{INV} _1_", f"{cell} _1_")
    counts = {cell.lstrip("\\"): 1, DFXTP: 1}
    reason = mapping.check_netlist(netlist, counts, mapping.library_cells(LIBRARY.read_text()))
    assert reason == f"cells outside the library: {cell.lstrip(chr(92))}"


def test_foreign_cell_in_the_counts_alone_fails():
    counts = dict(COUNTS, **{"$_DFF_P_": 1})
    reason = mapping.check_netlist(NETLIST, counts, mapping.library_cells(LIBRARY.read_text()))
    assert reason == "cells outside the library: $_DFF_P_"


def test_behavioural_netlist_fails():
    netlist = NETLIST.replace("endmodule", "  assign _0_ = ~count;\nendmodule")
    reason = mapping.check_netlist(netlist, COUNTS, mapping.library_cells(LIBRARY.read_text()))
    assert reason.startswith("logic left unmapped")


@pytest.mark.parametrize("inverters, found", [(2, "netlist holds 2 cells, yosys stat counts 3"),
                                              (0, "netlist holds 2 cells, yosys stat counts 1")])
def test_counts_that_disagree_with_the_netlist_fail(inverters, found):
    counts = {INV: inverters, DFXTP: 1} if inverters else {DFXTP: 1}
    assert mapping.check_netlist(NETLIST, counts, mapping.library_cells(LIBRARY.read_text())) == found


def test_netlist_without_a_flop_fails():
    cells = {INV: False, DFXTP: False}
    assert mapping.check_netlist(NETLIST, COUNTS, cells) == "no flop of the library was used"


# simulation

def test_different_rtl_fails():
    record = mapping.check_library(LIBRARY, reference=CASES / "mapping_counter_decade.v")
    failed(record, "mismatches")
    assert record["cycles"] == 0


def test_missing_reference_fails(tmp_path):
    failed(mapping.check_library(LIBRARY, reference=tmp_path / "none.v"), "not found")


def test_simulation_summary_passes():
    assert mapping.read_simulation("done compared 8 mismatches 0 unknown 0\n", cycles=4) is None


@pytest.mark.parametrize("output, reason", [
    ("done compared 7 mismatches 0 unknown 0", "7 samples compared, 8 expected"),
    ("done compared 9 mismatches 0 unknown 0", "9 samples compared, 8 expected"),
    ("", "without its summary line"),
    ("mismatch cycle 1 time 10000 expected 00000 actual 00001", "without its summary line"),
    ("mismatch cycle 1 time 10000 expected 00000 actual 00001\n"
     "done compared 8 mismatches 1 unknown 0", "1 mismatches and 0 unknown"),
    ("unknown cycle 0 time 10000 expected 00000 actual 0x000\n"
     "done compared 8 mismatches 0 unknown 1", "0 mismatches and 1 unknown"),
    ("done compared 8 mismatches 0 unknown 0\ndone compared 8 mismatches 0 unknown 0",
     "unexpected simulator output"),
    ("VCD info: dumpfile\ndone compared 8 mismatches 0 unknown 0", "unexpected simulator output"),
])
def test_simulation_output_that_does_not_pass(output, reason):
    assert reason in mapping.read_simulation(output, cycles=4)


# tools and kit

@pytest.mark.parametrize("tool", ["YOSYS", "IVERILOG", "VVP"])
def test_missing_tool_fails(monkeypatch, tool):
    monkeypatch.setattr(mapping, tool, "nokit_tool")
    failed(mapping.check_library(LIBRARY), "nokit_tool not found on PATH")


def test_empty_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    failed(mapping.check_library(LIBRARY), "yosys not found on PATH")


def test_time_out_fails(monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT", 0.01)
    failed(mapping.check_library(LIBRARY), "timed out")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    failed(mapping.check_library(LIBRARY), "not found")


# command line

def test_command_line_fails_when_one_library_fails(tmp_path, capsys):
    assert mapping.main([str(LIBRARY)]) == 0
    assert mapping.main([str(LIBRARY), str(without(tmp_path, INV))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == ["pass", "pass", "FAIL"]
    assert "dfrtp_2=4" in lines[0]
