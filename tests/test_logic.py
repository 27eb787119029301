import math
import re
from pathlib import Path

import numpy as np
import pytest

from flop_slack.bench import PointError, UnsettledError
from flop_slack.characterise import DECKS
from flop_slack.logic import LogicBench
from flop_slack.measure import MeasureError, Thresholds
from flop_slack.spice.session import Session, deck_defaults
from flop_slack.stimulus import BREAKPOINTS, Waveform

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "samples" / "netlists"
# A round FO4 serves these tests, because the bench only scales its waits and step by it.
FO4 = 110e-12
LOAD = 2e-15

# deck pins and output of each cell, in the order of its subcircuit ports
CELLS = {
    "sky130_fd_sc_hd__clkbuf_4": (["a"], "x"),
    "sky130_fd_sc_hd__mux2_2": (["a0", "a1", "s"], "x"),
    "sky130_fd_sc_hd__a21oi_1": (["a1", "a2", "b1"], "y"),
    "sky130_fd_sc_hd__inv_1": (["a"], "y"),
    "sky130_fd_sc_hd__nand2_1": (["a", "b"], "y"),
}


# stand-in cells, no ngspice
def pin_points(params, pin):
    times = [0.0] + [params[f"{pin}_t{k}"] for k in range(1, BREAKPOINTS)]
    levels = [params[f"{pin}_v{k}"] for k in range(BREAKPOINTS)]
    return times, levels


def input_crossings(params, pin, thresholds):
    """(time, rising) of every input ramp's threshold crossing."""
    times, levels = pin_points(params, pin)
    found = []
    for k in range(1, len(times)):
        if levels[k] != levels[k - 1]:
            rising = levels[k] > levels[k - 1]
            share = thresholds.input_crossing(rising)
            found.append((times[k - 1] + share * (times[k] - times[k - 1]), rising))
    return found


class Gate:
    """Stand-in gate on pin a: the output crosses half the supply a fixed delay after each input
    crossing, rising or falling with the input (or against it when inverting), with straight
    output ramps of the given 20-80% transitions."""

    def __init__(self, invert, rise=40e-12, fall=25e-12, rise_transition=30e-12,
                 fall_transition=20e-12, thresholds=Thresholds(), start=None):
        self.invert = invert
        self.delays = {True: rise, False: fall}
        self.transitions = {True: rise_transition, False: fall_transition}
        self.thresholds = thresholds
        self.start = start  # (level, time) the output starts from and leaves at, if not settled
        self.runs = []

    def __call__(self, params, step, stop):
        self.runs.append((params, step, stop))
        level = 1.0 if self.invert else 0.0
        points = [(0.0, level)]
        if self.start is not None:
            points = [(0.0, self.start[0]), (self.start[1], level)]
        for crossing, rising in input_crossings(params, "a", self.thresholds):
            out_rising = rising != self.invert
            full = self.transitions[out_rising] / 0.6
            middle = crossing + self.delays[out_rising]
            new = 1.0 if out_rising else 0.0
            points += [(middle - full / 2, level), (middle + full / 2, new)]
            level = new
        points.append((stop, level))
        time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
        wave = np.interp(time, *zip(*points)) * params["vdd"]
        return {"time": time, "v(y)": wave}


def stand_in(simulate, sense, held=None, thresholds=Thresholds()):
    return LogicBench(simulate, 1.8, FO4, thresholds, FO4 / 16, LOAD, data_pin="a",
                      held=held or {}, output="y", sense=sense)


@pytest.mark.parametrize("invert, sense", [(False, "positive_unate"), (True, "negative_unate")])
def test_known_delays_and_transitions(invert, sense):
    gate = Gate(invert)
    point = stand_in(gate, sense).logic_point(100e-12, LOAD)
    assert point["cell_rise"] == pytest.approx(40e-12, abs=0.01e-12)
    assert point["cell_fall"] == pytest.approx(25e-12, abs=0.01e-12)
    assert point["rise_transition"] == pytest.approx(30e-12, abs=0.01e-12)
    assert point["fall_transition"] == pytest.approx(20e-12, abs=0.01e-12)
    # a tenth of the faster output edge
    assert point["step"] == pytest.approx(2e-12)
    assert gate.runs[-1][1] == pytest.approx(2e-12)


@pytest.mark.parametrize("invert, sense", [(False, "negative_unate"), (True, "positive_unate")])
def test_swapped_sense_fails(invert, sense):
    gate = Gate(invert)
    with pytest.raises(PointError):
        stand_in(gate, sense).logic_point(100e-12, LOAD)


@pytest.mark.parametrize("invert, sense", [(False, "positive_unate"), (True, "negative_unate")])
def test_delay_is_taken_from_the_input_threshold(invert, sense):
    # a slow input and uneven input thresholds, so timing from the ramp start or from its
    # middle would be hundreds of picoseconds out
    thresholds = Thresholds(input_rise=0.3, input_fall=0.7)
    gate = Gate(invert, thresholds=thresholds)
    point = stand_in(gate, sense, thresholds=thresholds).logic_point(500e-12, LOAD, step=1e-12)
    assert point["cell_rise"] == pytest.approx(40e-12, abs=0.01e-12)
    assert point["cell_fall"] == pytest.approx(25e-12, abs=0.01e-12)


def test_output_ahead_of_a_slow_input_gives_negative_delay():
    gate = Gate(True, rise=-30e-12, fall=-15e-12)
    point = stand_in(gate, "negative_unate").logic_point(1.5e-9, LOAD)
    assert point["cell_rise"] == pytest.approx(-30e-12, abs=0.01e-12)
    assert point["cell_fall"] == pytest.approx(-15e-12, abs=0.01e-12)


def test_input_waits_for_the_output_and_held_pins_stay():
    gate = Gate(True)
    bench = stand_in(gate, "negative_unate", held={"b": 1.0, "c": 0.0})
    bench.logic_point(100e-12, LOAD, step=1e-12)
    params, _, stop = gate.runs[0]
    times, levels = pin_points(params, "a")
    assert levels[:3] == [0.0, 0.0, 1.0]
    assert times[1] >= bench._q_settle(LOAD)
    for pin, level in (("b", 1.0), ("c", 0.0)):
        assert set(pin_points(params, pin)[1]) == {level}
    assert not any(name.startswith("clk_") for name in params)


def test_slow_start_gets_twice_the_wait():
    # the output reaches its starting level only after 1 ns, past the first wait
    gate = Gate(True, start=(0.0, 1e-9))
    bench = stand_in(gate, "negative_unate")
    assert bench._q_settle(LOAD) < 1e-9 < 2 * bench._q_settle(LOAD)
    point = bench.logic_point(100e-12, LOAD, step=1e-12)
    assert len(gate.runs) == 2
    assert point["cell_rise"] == pytest.approx(40e-12, abs=0.01e-12)


def test_output_that_never_starts_settled_fails():
    gate = Gate(True, start=(0.0, 10e-9))
    with pytest.raises(UnsettledError, match="not at 1.8 V"):
        stand_in(gate, "negative_unate").logic_point(100e-12, LOAD, step=1e-12)
    assert len(gate.runs) == 2


def test_output_that_never_settles_after_an_edge_fails():
    def sagging(params, step, stop):
        waves = Gate(False)(params, step, stop)
        waves["v(y)"] = np.minimum(waves["v(y)"], 0.6 * params["vdd"])
        return waves

    with pytest.raises(PointError):
        stand_in(sagging, "positive_unate").logic_point(100e-12, LOAD, step=1e-12)


@pytest.mark.parametrize("sense", ["non_unate", "positive", "", None])
def test_unknown_sense_raises(sense):
    with pytest.raises(ValueError, match="sense"):
        stand_in(Gate(False), sense)
    bench = stand_in(Gate(False), "positive_unate")
    bench.sense = sense
    with pytest.raises(ValueError, match="sense"):
        bench.logic_point(100e-12, LOAD)


@pytest.mark.parametrize("slew", [0.0, -10e-12, math.nan, math.inf])
def test_garbled_slew_raises(slew):
    gate = Gate(False)
    with pytest.raises(MeasureError):
        stand_in(gate, "positive_unate").logic_point(slew, LOAD)
    assert gate.runs == []


def test_bench_has_no_clock():
    bench = stand_in(Gate(False), "positive_unate")
    assert bench.clock_pin is None and bench.sense == "positive_unate"


# deck templates
def subcircuit_ports(cell):
    path = SAMPLES / f"{cell}.spice"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise AssertionError(f"no .subckt {cell} in {path}")


@pytest.mark.parametrize("cell", list(CELLS))
def test_deck_matches_the_extracted_ports(cell):
    pins, output = CELLS[cell]
    text = (DECKS / f"{cell}.sp").read_text()
    lines = text.splitlines()
    assert lines[0] == f"* {cell} characterisation bench"
    assert not any(re.match(r"\.(include|inc|lib)\b", line, re.IGNORECASE) for line in lines)

    # instance in port order
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    instance = [line.split() for line in lines if line.startswith("Xdut ")]
    assert len(instance) == 1
    expected = [supplies.get(port, port.lower()) for port in subcircuit_ports(cell)]
    assert instance[0][1:] == expected + [cell]
    assert [port.lower() for port in subcircuit_ports(cell)
            if port not in supplies] == pins + [output]
    assert f"Cload {output} 0 {{cload}}" in lines

    # every waveform parameter is on the deck
    defaults = deck_defaults(lines[1:])
    wave = Waveform(0.0).ramp(1e-9, 1e-10, 1.0)
    for pin in pins:
        assert set(wave.params(pin, 5e-9)) <= set(defaults)
        assert f"V{pin} {pin} 0 PWL(0 {{{pin}_v0*vdd}}" in text
    assert {"vdd", "cload"} <= set(defaults)

    saved = [line for line in lines if line.startswith(".save")]
    assert saved == [".save " + " ".join([f"v({pin})" for pin in pins] + [f"v({output})"]
                                         + [f"i(v{pin})" for pin in pins])]


# real ngspice runs
def saved_vectors(cell):
    pins, output = CELLS[cell]
    return [f"v({pin})" for pin in pins] + [f"v({output})"] + [f"i(v{pin})" for pin in pins]


def real_bench(cell, netlist, cache, data_pin, held, sense):
    session = Session((DECKS / f"{cell}.sp").read_text(), name=cell, includes=[netlist],
                      section="tt", temp=25.0, cache_dir=cache)
    vectors = saved_vectors(cell)

    def simulate(params, step, stop):
        return session.run(params, step, stop, vectors)

    return LogicBench(simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD, data_pin=data_pin,
                      held=held, output=CELLS[cell][1], sense=sense)


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    cell = "sky130_fd_sc_hd__inv_1"
    netlist = SAMPLES / f"{cell}.spice"
    if not netlist.is_file():
        netlist = SAMPLES / f"{cell}.spice"
    return real_bench(cell, netlist, tmp_path_factory.mktemp("inverter"), "a", {},
                      "negative_unate")


def test_inverter_delays(inverter):
    point = inverter.logic_point(10e-12, 2e-15)
    for key in ("cell_rise", "cell_fall"):
        assert 0 < point[key] < 200e-12, key
    light = inverter.logic_point(10e-12, 1e-15)["cell_fall"]
    heavy = inverter.logic_point(10e-12, 4e-15)["cell_fall"]
    assert heavy > light


def test_inverter_as_a_buffer_fails(inverter):
    bench = LogicBench(inverter.simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD, data_pin="a",
                       output="y", sense="positive_unate")
    with pytest.raises(PointError):
        bench.logic_point(10e-12, 2e-15)


def test_mux2_deck_passes_a0_with_s_low(tmp_path):
    cell = "sky130_fd_sc_hd__mux2_2"
    netlist = SAMPLES / f"{cell}.spice"
    assert netlist.is_file(), f"extracted netlist {netlist} is missing"
    for level in (0.0, 1.0):
        bench = real_bench(cell, netlist, tmp_path, "a0", {"a1": level, "s": 0.0},
                           "positive_unate")
        point = bench.logic_point(10e-12, 2e-15)
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert 0 < point[key] < 500e-12, (level, key)
