"""The committed per-cell libraries: read by OpenSTA with their pulse-width checks, and two
written constraints against direct runs just either side of them."""

import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from flop_slack import config
from flop_slack.cells import bench_pins, cell as cell_spec
from flop_slack.characterise import DECKS, load_index, measure_fo4, thresholds, \
    time_step
from flop_slack.flop import FlopBench, LatchBench
from flop_slack.spice.session import Session

SAMPLES = config.ROOT / "samples"
DFXTP, DFRTP, DLXTP = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2",
                       "sky130_fd_sc_hd__dlxtp_1")


def library(cv, cell):
    path = SAMPLES / cv / f"{cell}.lib"
    assert path.is_file(), f"{path} is missing"
    return path


def group(path, pin, timing_type):
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    for found in cell.get_groups("pin"):
        if str(found.args[0]).strip('"') != pin:
            continue
        for timing in found.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') == timing_type:
                return cell, timing
    raise AssertionError(f"{path} has no {pin} {timing_type} group")


def first_value(table):
    values = table.get_array("values")
    return float(table.get_array("index_1")[0][0]), float(values[0][0])


# OpenSTA reads every committed library of a cv and reports its pulse widths

@pytest.mark.parametrize("cv", ["tt_1v80", "tt_0v80"])
def test_opensta_reports_pulse_widths_of_the_committed_libraries(cv, tmp_path):
    cells = [DFXTP, DFRTP, DLXTP]
    expected = {}
    for cell, pin, port in ((DFXTP, "CLK", "clk_a"), (DFRTP, "CLK", "clk_b"),
                            (DFRTP, "RESET_B", "rb"), (DLXTP, "GATE", "gate")):
        path = library(cv, cell)
        try:
            _, timing = group(path, pin, "min_pulse_width")
        except AssertionError:
            continue
        for table_name, sense in (("rise_constraint", "high"), ("fall_constraint", "low")):
            for table in timing.get_groups(table_name):
                slew, value = first_value(table)
                expected[(port, sense)] = (slew, value)
    assert {port for port, _ in expected} >= {"clk_a", "clk_b", "gate"}

    (tmp_path / "top.v").write_text("""module top (clk_a, clk_b, rb, gate, d, qa, qb, ql);
  input clk_a, clk_b, rb, gate, d;
  output qa, qb, ql;
  sky130_fd_sc_hd__dfxtp_1 a (.CLK(clk_a), .D(d), .Q(qa));
  sky130_fd_sc_hd__dfrtp_2 b (.CLK(clk_b), .D(d), .RESET_B(rb), .Q(qb));
  sky130_fd_sc_hd__dlxtp_1 l (.GATE(gate), .D(d), .Q(ql));
endmodule
""")
    # every pulsed port is a propagated clock at its table's first slew, so OpenSTA reads
    # the first entry of each table
    clocks = "\n".join(
        f"create_clock -name {port} -period 1000 [get_ports {port}]\n"
        f"set_input_transition {slew} [get_ports {port}]"
        for port, (slew, _) in sorted({port: value for (port, _), value in expected.items()}.items()))
    reads = "\n".join(f"read_liberty {library(cv, cell)}" for cell in cells)
    (tmp_path / "pulse.tcl").write_text(f"""{reads}
read_verilog top.v
link_design top
{clocks}
set_propagated_clock [all_clocks]
report_check_types -min_pulse_width -verbose -max_count 50 -digits 6
""")
    executable = shutil.which("sta")
    assert executable, "sta is not installed"
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "pulse.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output

    found = {}
    for block in output.split("Pin: ")[1:]:
        instance = block.split()[0]
        port = {"a/CLK": "clk_a", "b/CLK": "clk_b", "b/RESET_B": "rb", "l/GATE": "gate"}.get(instance)
        for value, sense in re.findall(r"([-0-9.]+)\s+required pulse width \((high|low)\)", block):
            found[(port, sense)] = float(value)
    assert set(found) == set(expected), output
    for key, (_, value) in expected.items():
        assert found[key] == pytest.approx(value, abs=2e-6), key


# written removal and latch hold against direct runs

@pytest.fixture(scope="module")
def fresh(extracted, tmp_path_factory):
    """Benches at tt_1v80 as the committed libraries were made: the flow's own FO4, step and
    constraint load, on fresh extractions."""
    cache = tmp_path_factory.mktemp("cache")
    cv = config.corner_voltage("tt_1v80")
    inverter = extracted("sky130_fd_sc_hd__inv_1")
    fo4_session = Session((DECKS / "fo4.sp").read_text(), name="fo4", includes=[inverter],
                          section=cv.corner.section, temp=cv.corner.temp, cache_dir=cache)
    record = measure_fo4(cv, fo4_session, thresholds(cv))
    netlists = {cell: extracted(cell) for cell in (DFRTP, DLXTP)}

    def bench(cell, part_name):
        spec = cell_spec(cell)
        path = library("tt_1v80", cell)
        lib_cell = parse_liberty(path.read_text()).get_groups("cell")[0]
        top = next(float(pin["max_capacitance"]) for pin in lib_cell.get_groups("pin")
                   if str(pin.args[0]).strip('"') == "Q") * 1e-12
        session = Session((DECKS / f"{cell}.sp").read_text(), name=cell,
                          includes=[netlists[cell]], section="tt", temp=25.0, cache_dir=cache)
        pins = list(spec.pins.values())
        vectors = [f"v({pin})" for pin in pins] + ["v(q)"] + [f"i(v{pin})" for pin in pins]
        data, held, _ = bench_pins(spec, spec.part(part_name))
        kind = LatchBench if spec.latch else FlopBench
        return kind(lambda params, step, stop: session.run(params, step, stop, vectors),
                    cv.volts, record["fo4"], thresholds(cv), time_step(record),
                    constraint_load=load_index(top)[2], clock_pin=spec.clock, data_pin=data,
                    held=held)

    return bench


def either_side(bench, kind, data_rising, path, pin, timing_type, table_name):
    """Runs a tenth of the bound past the written value and two tenths short of it, at the
    table's first grid node."""
    _, timing = group(path, pin, timing_type)
    table = timing.get_groups(table_name)[0]
    clock_slew = float(table.get_array("index_1")[0][0]) * 1e-9
    data_slew = float(table.get_array("index_2")[0][0]) * 1e-9
    value = float(table.get_array("values")[0][0]) * 1e-9
    reference = bench.reference_delay(kind, data_rising, clock_slew, data_slew)
    tolerance = max(2e-12, 0.05 * reference) / 10
    _, past, _ = bench.constraint_run(kind, data_rising, clock_slew, data_slew,
                                      value + tolerance)
    _, short, _ = bench.constraint_run(kind, data_rising, clock_slew, data_slew,
                                       value - 2 * tolerance)
    return past, short


def test_written_removal_against_direct_runs(fresh):
    bench = fresh(DFRTP, "removal_rise")
    past, short = either_side(bench, "removal", True, library("tt_1v80", DFRTP), "RESET_B",
                              "removal_rising", "rise_constraint")
    assert past and not short


def test_written_latch_hold_against_direct_runs(fresh):
    bench = fresh(DLXTP, "hold_fall")
    past, short = either_side(bench, "hold", False, library("tt_1v80", DLXTP), "D",
                              "hold_falling", "fall_constraint")
    assert past and not short
