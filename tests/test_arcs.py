"""Clear, recovery, removal, latch and pulse-width benches in ngspice on fresh extractions."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flop_slack.cells import bench_pins, cell as cell_spec
from flop_slack.characterise import DECKS, POINTS, SLEW_FIRST, SLEW_LAST
from flop_slack.flop import LONG_MARGIN_FO4, FlopBench, LatchBench
from flop_slack.liberty import writer
from flop_slack.measure import Thresholds, crossings
from flop_slack.spice.session import Session

CASES = Path(__file__).parent / "cases"
DFRTP, DLXTP = "sky130_fd_sc_hd__dfrtp_2", "sky130_fd_sc_hd__dlxtp_1"
VDD = 1.8
# A round FO4 serves these tests, because the bench only scales its windows and step by it.
FO4 = 110e-12
LONG = LONG_MARGIN_FO4 * FO4
SLEW = 100e-12
MIDDLE_SLEW = float(np.geomspace(SLEW_FIRST, SLEW_LAST, POINTS)[POINTS // 2])
FAST = 10e-12
LOAD = 3.4e-15
# Stimulus ramps are straight, so their crossings land on the schedule's times.
EXACT = 0.1e-12


class Runs:
    """One cell's deck session, keeping the vectors of its latest transient."""

    def __init__(self, cell, netlist, cache):
        self.spec = cell_spec(cell)
        self.session = Session((DECKS / f"{cell}.sp").read_text(), name=cell, includes=[netlist],
                               section="tt", temp=25.0, cache_dir=cache)
        pins = list(self.spec.pins.values())
        self.vectors = [f"v({pin})" for pin in pins] + ["v(q)"] + [f"i(v{pin})" for pin in pins]
        self.last = None

    def __call__(self, params, step, stop):
        self.last = self.session.run(params, step, stop, self.vectors)
        return self.last

    def bench(self, part):
        data, held, _ = bench_pins(self.spec, self.spec.part(part))
        kind = LatchBench if self.spec.latch else FlopBench
        return kind(self, VDD, FO4, Thresholds(), FO4 / 16, LOAD, clock_pin=self.spec.clock,
                    data_pin=data, held=held)


@pytest.fixture(scope="module")
def runs(extracted, tmp_path_factory):
    cache = tmp_path_factory.mktemp("cache")
    return {cell: Runs(cell, extracted(cell), cache) for cell in (DFRTP, DLXTP)}


def never(params, step, stop):
    raise AssertionError("no transient may run")


# waveform reading
def crossing(waves, node, rising, start=0.0):
    return crossings(waves["time"], waves[f"v({node})"], 0.5 * VDD, rising, start)


def after(waves, node, start):
    return waves[f"v({node})"][waves["time"] >= start]


def at(waves, node, time):
    return float(np.interp(time, waves["time"], waves[f"v({node})"]))


def last_pulse(waves, node, high):
    """Start and end crossings of the node's last high or low pulse."""
    rises, falls = crossing(waves, node, True), crossing(waves, node, False)
    return (rises[-1], falls[-1]) if high else (falls[-1], rises[-1])


# recovery and removal of dfrtp_2
def test_recovery_deep_violation_fails_and_long_margin_passes(runs):
    flop = runs[DFRTP]
    bench = flop.bench("recovery_rise")
    assert (bench.data_pin, bench.held) == ("rb", {"d": 1.0})

    # RESET_B released after the clock, here so late that the release lies past the run's end
    found, holds, clock = bench.constraint_run("recovery", True, SLEW, SLEW, -0.5 * LONG)
    waves = flop.last
    assert at(waves, "rb", clock) < 0.1 * VDD
    assert all(time > clock for time in crossing(waves, "rb", True))
    assert found.count == 0 and not holds
    assert after(waves, "q", clock).max() < 0.1 * VDD

    found, holds, clock = bench.constraint_run("recovery", True, SLEW, SLEW, LONG)
    waves = flop.last
    assert crossing(waves, "rb", True) == pytest.approx([clock - LONG], abs=EXACT)
    assert found.found and holds and found.time > clock
    assert crossing(waves, "q", True, clock) == pytest.approx([found.time], abs=EXACT)
    assert waves["v(q)"][-1] > 0.9 * VDD


@pytest.fixture(scope="module")
def removal(runs):
    bench = runs[DFRTP].bench("removal_rise")
    return bench, bench.constraint_point("removal", True, SLEW, SLEW)


def test_removal_deep_violation_fails_and_ample_margin_passes(runs):
    flop = runs[DFRTP]
    bench = flop.bench("removal_rise")

    # released long before the clock, which then stores the 1 on D
    _, holds, clock = bench.constraint_run("removal", True, SLEW, SLEW, -0.5 * LONG)
    waves = flop.last
    assert crossing(waves, "rb", True) == pytest.approx([clock - 0.5 * LONG], abs=EXACT)
    assert not holds
    assert len(crossing(waves, "q", True, clock)) == 1 and waves["v(q)"][-1] > 0.9 * VDD

    _, holds, clock = bench.constraint_run("removal", True, SLEW, SLEW, LONG)
    waves = flop.last
    assert crossing(waves, "rb", True) == pytest.approx([clock + LONG], abs=EXACT)
    assert holds and after(waves, "q", clock).max() < 0.1 * VDD


def test_removal_against_direct_runs_either_side(runs, removal):
    flop = runs[DFRTP]
    bench, point = removal
    value = point["value"]
    tolerance = point["bound"] / 10

    # just past the value, Q stays cleared
    _, holds, clock = bench.constraint_run("removal", True, SLEW, SLEW, value + tolerance)
    waves = flop.last
    assert crossing(waves, "rb", True) == pytest.approx([clock + value + tolerance], abs=EXACT)
    assert holds and after(waves, "q", clock).max() < 0.1 * VDD
    # the clock stays high from its edge to the end, past the release
    assert after(waves, "clk", clock + SLEW / 0.6).min() > 0.99 * VDD

    # just short of it, Q moves
    _, holds, clock = bench.constraint_run("removal", True, SLEW, SLEW, value - 2 * tolerance)
    waves = flop.last
    assert crossing(waves, "rb", True) == pytest.approx([clock + value - 2 * tolerance], abs=EXACT)
    assert not holds and after(waves, "q", clock).max() > 0.1 * VDD


def test_release_before_the_clock_lets_q_rise(runs, removal):
    flop = runs[DFRTP]
    bench, point = removal
    margin = -point["value"] if point["value"] > 0 else -0.5 * LONG
    _, holds, clock = bench.constraint_run("removal", True, SLEW, SLEW, margin)
    waves = flop.last
    (release,) = crossing(waves, "rb", True)
    assert release < clock
    assert not holds
    assert len(crossing(waves, "q", True, clock)) == 1 and waves["v(q)"][-1] > 0.9 * VDD


# clear arc
@pytest.mark.parametrize("clock_level", [0.0, 1.0])
def test_clear_delay_at_both_clock_levels(runs, clock_level):
    flop = runs[DFRTP]
    point = flop.bench("clear").clear_point(MIDDLE_SLEW, LOAD, clock_level=clock_level)
    assert point["cell_fall"] > 0 and point["fall_transition"] > 0

    # counted from RESET_B, with the clock at its level
    waves = flop.last
    (reset,) = crossing(waves, "rb", False)
    assert at(waves, "clk", reset) == pytest.approx(clock_level * VDD, abs=1e-3)
    q_fall = crossing(waves, "q", False, reset)[0]
    assert q_fall - reset == pytest.approx(point["cell_fall"], abs=EXACT)


# minimum pulse width
def check_pulses(source, part, pulse, level):
    """A long pulse switches Q and Q settles; the shortest full pulse at FAST does not, nor
    does a clipped pulse below it."""
    bench = source.bench(part)
    pin = "rb" if pulse == "reset_low" else source.spec.clock
    high = pulse == "clock_high"
    new = 0.0 if pulse == "reset_low" else level
    shortest = bench.pulse_shape(FAST, high)["full"]

    width = LONG + shortest
    found, holds, reference = bench.pulse_run(pulse, level, FAST, width)
    waves = source.last
    start, end = last_pulse(waves, pin, high)
    assert end - start == pytest.approx(width, abs=EXACT)
    assert found.found and holds and found.time > reference
    assert abs(waves["v(q)"][-1] - new * VDD) < 0.1 * VDD

    found, holds, reference = bench.pulse_run(pulse, level, FAST, shortest)
    waves = source.last
    start, end = last_pulse(waves, pin, high)
    assert end - start == pytest.approx(shortest, abs=EXACT)
    # both ramps reach the rail
    inside = waves[f"v({pin})"][(waves["time"] >= start) & (waves["time"] <= end)]
    assert (inside.max() > 0.999 * VDD) if high else (inside.min() < 0.001 * VDD)
    assert not holds
    assert abs(waves["v(q)"][-1] - (1.0 - new) * VDD) < 0.1 * VDD

    # a clipped pulse of half that width keeps the slope and turns back at its peak
    found, holds, reference = bench.pulse_run(pulse, level, FAST, 0.5 * shortest)
    waves = source.last
    start, end = last_pulse(waves, pin, high)
    assert end - start == pytest.approx(0.5 * shortest, abs=EXACT)
    inside = waves[f"v({pin})"][(waves["time"] >= start - shortest) & (waves["time"] <= end + shortest)]
    extreme = inside.max() if high else VDD - inside.min()
    assert extreme == pytest.approx(0.75 * VDD, rel=2e-3)
    assert not holds


@pytest.mark.parametrize("part, pulse, level", [
    ("pulse_clk", "clock_high", 0.0), ("pulse_clk", "clock_high", 1.0),
    ("pulse_clk", "clock_low", 0.0), ("pulse_clk", "clock_low", 1.0),
    ("pulse_reset", "reset_low", 0.0), ("pulse_reset", "reset_low", 1.0),
])
def test_flop_pulses(runs, part, pulse, level):
    check_pulses(runs[DFRTP], part, pulse, level)


def test_pulse_of_unknown_kind_or_below_the_narrowest_width_is_refused():
    bench = FlopBench(never, VDD, FO4, Thresholds(), FO4 / 16, LOAD, held={"rb": 1.0})
    for pulse, high in (("clock_high", True), ("clock_low", False), ("reset_low", False)):
        narrowest = bench.pulse_shape(FAST, high)["narrowest"]
        with pytest.raises(ValueError, match="below the narrowest pulse"):
            bench.pulse_run(pulse, 1.0, FAST, narrowest * (1 - 1e-6))
    with pytest.raises(ValueError, match="unknown pulse"):
        bench.pulse_run("clock_middle", 1.0, FAST, LONG)
    with pytest.raises(ValueError, match="clock level"):
        bench.pulse_run("reset_low", 0.5, FAST, LONG)


# pin capacitance side states
def test_pin_charge_takes_clock_with_data_and_reset_given(runs):
    flop = runs[DFRTP]
    bench = flop.bench("pins")
    # levels opposite to the ones held, so a side level lost to `held` shows
    charge = bench.pin_charge("clk", {"d": 0.0, "rb": 0.0}, MIDDLE_SLEW)
    waves = flop.last
    assert waves["v(d)"].max() < 1e-3 and waves["v(rb)"].max() < 1e-3
    assert waves["v(clk)"].max() > 0.999 * VDD
    for value in charge.values():
        assert np.isfinite(value) and value > 0


@pytest.mark.parametrize("pin, side", [
    ("clk", {"d": 0.0}),
    ("clk", {}),
    ("clk", {"d": 0.0, "rb": 1.0, "q": 0.0}),
    ("clk", {"clk": 0.0, "d": 0.0, "rb": 1.0}),
    ("rb", {"clk": 0.0}),
])
def test_pin_charge_refuses_a_side_without_every_other_pin(pin, side):
    bench = FlopBench(never, VDD, FO4, Thresholds(), FO4 / 16, LOAD, held={"rb": 1.0})
    with pytest.raises(ValueError, match="do not name every other pin"):
        bench.pin_charge(pin, side, SLEW)


def test_pin_charge_refuses_a_pin_the_bench_does_not_drive():
    bench = FlopBench(never, VDD, FO4, Thresholds(), FO4 / 16, LOAD, held={"rb": 1.0})
    with pytest.raises(ValueError, match="no pin q"):
        bench.pin_charge("q", {"clk": 0.0, "d": 0.0, "rb": 1.0}, SLEW)


# latch setup and hold of dlxtp_1
@pytest.mark.parametrize("data_rising", [True, False])
def test_latch_setup_deep_violation_fails_and_ample_margin_passes(runs, data_rising):
    latch = runs[DLXTP]
    bench = latch.bench("setup_rise" if data_rising else "setup_fall")
    new = VDD if data_rising else 0.0

    # D moves long after GATE closes
    found, holds, moved = bench.constraint_run("setup", data_rising, SLEW, SLEW, -0.5 * LONG)
    waves = latch.last
    assert crossing(waves, "d", data_rising) == pytest.approx([moved], abs=EXACT)
    assert crossing(waves, "gate", False) == pytest.approx([moved - 0.5 * LONG], abs=EXACT)
    assert found.count == 0 and not holds
    assert abs(waves["v(q)"][-1] - new) > 0.9 * VDD

    found, holds, moved = bench.constraint_run("setup", data_rising, SLEW, SLEW, LONG)
    waves = latch.last
    assert crossing(waves, "d", data_rising) == pytest.approx([moved], abs=EXACT)
    assert crossing(waves, "gate", False) == pytest.approx([moved + LONG], abs=EXACT)
    assert found.found and holds and found.time > moved
    assert abs(waves["v(q)"][-1] - new) < 0.1 * VDD


@pytest.mark.parametrize("data_rising", [True, False])
def test_latch_hold_deep_violation_fails_and_ample_margin_passes(runs, data_rising):
    latch = runs[DLXTP]
    bench = latch.bench("hold_rise" if data_rising else "hold_fall")
    stored = 0.0 if data_rising else VDD

    # D moves long before GATE closes
    _, holds, moved = bench.constraint_run("hold", data_rising, SLEW, SLEW, -0.5 * LONG)
    waves = latch.last
    assert crossing(waves, "gate", False) == pytest.approx([moved + 0.5 * LONG], abs=EXACT)
    assert not holds
    assert abs(waves["v(q)"][-1] - stored) > 0.9 * VDD

    _, holds, moved = bench.constraint_run("hold", data_rising, SLEW, SLEW, LONG)
    waves = latch.last
    assert crossing(waves, "gate", False) == pytest.approx([moved - LONG], abs=EXACT)
    assert holds
    assert np.abs(after(waves, "q", moved - LONG) - stored).max() < 0.1 * VDD


def test_latch_hold_against_direct_runs_either_side(runs):
    latch = runs[DLXTP]
    bench = latch.bench("hold_fall")
    point = bench.constraint_point("hold", False, SLEW, SLEW)
    value = point["value"]
    tolerance = point["bound"] / 10
    ramp = Thresholds().ramp_time(SLEW)

    # just past the value, Q keeps the stored 1
    _, holds, moved = bench.constraint_run("hold", False, SLEW, SLEW, value + tolerance)
    waves = latch.last
    assert crossing(waves, "d", False) == pytest.approx([moved], abs=EXACT)
    assert crossing(waves, "gate", False) == pytest.approx([moved - value - tolerance], abs=EXACT)
    assert holds and after(waves, "q", moved - ramp).min() > 0.9 * VDD

    # just short of it, Q drops
    _, holds, moved = bench.constraint_run("hold", False, SLEW, SLEW, value - 2 * tolerance)
    waves = latch.last
    assert crossing(waves, "gate", False) == pytest.approx([moved - value + 2 * tolerance],
                                                           abs=EXACT)
    assert not holds and after(waves, "q", moved - ramp).min() < 0.9 * VDD


def test_data_to_q_through_the_open_latch(runs):
    latch = runs[DLXTP]
    point = latch.bench("data").data_delay_point(MIDDLE_SLEW, LOAD)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert point[key] > 0

    # counted from D, with GATE held open
    waves = latch.last
    assert waves["v(gate)"].min() > 0.999 * VDD
    for rising, key in ((True, "cell_rise"), (False, "cell_fall")):
        (data,) = crossing(waves, "d", rising)
        assert crossing(waves, "q", rising, data)[0] - data == pytest.approx(point[key], abs=EXACT)


@pytest.mark.parametrize("level", [0.0, 1.0])
def test_latch_gate_pulse(runs, level):
    check_pulses(runs[DLXTP], "pulse_gate", "clock_high", level)


# pulse-width checks in OpenSTA
def test_opensta_reads_pulse_width_from_written_library(tmp_path):
    case = json.loads((CASES / "liberty_pulse_width_cells.json").read_text())
    library = writer.write_library(tmp_path / "pulse.lib", corner=case["corner"],
                                   volts=case["volts"], temp=case["temp"],
                                   header_name=case["header"], cells=case["cells"])
    (tmp_path / "top.v").write_text(
        "module top (clk, d, q);\n  input clk;\n  input d;\n  output q;\n"
        "  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    tables = case["cells"][0]["arcs"][0]["tables"]
    slew = tables["rise_constraint"]["index_1"][1]
    # An ideal clock ignores the input transition, so the clock is propagated.
    (tmp_path / "pulse.tcl").write_text(f"""read_liberty {library}
read_verilog top.v
link_design top
create_clock -name clk -period 10 -waveform {{0 4}} [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition {slew} [get_ports clk]
report_check_types -min_pulse_width -verbose -max_count 2 -digits 6
""")
    executable = shutil.which("sta")
    assert executable, "sta is not installed"
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", "pulse.tcl"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output

    assert "Pin: flop/CLK" in output and "sequential_clock_pulse_width" in output
    required = {sense: float(value) for value, sense in
                re.findall(r"([-0-9.]+)\s+required pulse width \((high|low)\)", output)}
    assert required == pytest.approx({"high": tables["rise_constraint"]["values"][1],
                                      "low": tables["fall_constraint"]["values"][1]}, abs=1e-6)
