import re
from pathlib import Path

import numpy as np
import pytest

from flop_slack.cells import CELLS, bench_pins, cell as cell_spec
from flop_slack.characterise import DECKS, POINTS, SLEW_FIRST, SLEW_LAST
from flop_slack.flop import FlopBench, LatchBench, pin_capacitances
from flop_slack.measure import Thresholds
from flop_slack.pincap import (DRIVER, HIGHEST_RATIO, LOWEST_RATIO, equivalent_load, judge,
                               pin_deck, side_pins, side_state, subckt_ports)
from flop_slack.spice.session import Session

CASES = Path(__file__).parent / "cases"
DFXTP, DFRTP, DLXTP = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2",
                       "sky130_fd_sc_hd__dlxtp_1")

CHARGE = {"rise_capacitance": 0.002, "fall_capacitance": 0.0018}


@pytest.mark.parametrize("ratio, passed", [
    (LOWEST_RATIO - 0.01, False), (LOWEST_RATIO + 0.01, True),
    (HIGHEST_RATIO - 0.01, True), (HIGHEST_RATIO + 0.01, False),
    (0.5, False), (2.0, False)])
def test_ratio_band(ratio, passed):
    equal_delay = {key: value * ratio for key, value in CHARGE.items()}
    rows = judge(CHARGE, equal_delay)
    assert rows["rise"]["passed"] is passed and rows["fall"]["passed"] is passed


def test_edges_are_judged_apart():
    equal_delay = {"rise_capacitance": 0.002 * 0.8, "fall_capacitance": 0.0018 * 0.3}
    rows = judge(CHARGE, equal_delay)
    assert rows["rise"]["passed"] and not rows["fall"]["passed"]


def test_missing_value_fails():
    with pytest.raises(ValueError):
        judge({"rise_capacitance": 0.002}, {"rise_capacitance": 0.002, "fall_capacitance": 0.002})


NAN, INF = float("nan"), float("inf")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("charge_value, equal_value", [
    (NAN, 0.0016), (0.002, NAN), (INF, 0.0016), (0.002, INF), (-0.002, -0.0016), (0.002, -0.0016)])
def test_garbled_value_fails(edge, charge_value, equal_value):
    key = f"{edge}_capacitance"
    charge = {**CHARGE, key: charge_value}
    equal_delay = {**{k: v * 0.8 for k, v in CHARGE.items()}, key: equal_value}
    with pytest.raises(ValueError, match=key):
        judge(charge, equal_delay)


# side state pick
def states(first, second):
    return [{"rise_capacitance": first, "fall_capacitance": 0.0017, "side": {"d": 0.0}},
            {"rise_capacitance": second, "fall_capacitance": 0.0017, "side": {"d": 1.0}}]


@pytest.mark.parametrize("first, second, level", [
    (0.00181, 0.00179, 0.0), (0.00179, 0.00181, 1.0), (0.0018, 0.0018, 0.0)])
def test_side_level_takes_larger_rise(first, second, level):
    assert side_state(states(first, second), ["d"]) == {"d": level}


def four_states(rises):
    return [{"rise_capacitance": rise, "fall_capacitance": 0.0017,
             "side": {"clk": float(number & 1), "d": float(number >> 1)}}
            for number, rise in enumerate(rises)]


@pytest.mark.parametrize("rises, side", [
    ((0.00190, 0.00180, 0.00181, 0.00182), {"clk": 0.0, "d": 0.0}),
    ((0.00180, 0.00181, 0.00182, 0.00190), {"clk": 1.0, "d": 1.0}),
    ((0.00180, 0.00190, 0.00190, 0.00180), {"clk": 1.0, "d": 0.0})])
def test_side_state_of_two_side_pins_takes_largest_rise(rises, side):
    assert side_state(four_states(rises), ["d", "clk"]) == side


def test_side_state_ignores_fall():
    picked = states(0.0018, 0.0017)
    picked[1]["fall_capacitance"] = 0.0030
    assert side_state(picked, ["d"]) == {"d": 0.0}


@pytest.mark.parametrize("garbled", [
    None, [], states(0.0018, 0.0017)[:1], states(0.0018, 0.0017) * 2,
    [{"fall_capacitance": 0.0017, "side": {"d": 0.0}},
     {"rise_capacitance": 0.0018, "fall_capacitance": 0.0017, "side": {"d": 1.0}}],
    [{"rise_capacitance": 0.0018, "fall_capacitance": 0.0017, "side": {"d": 0.0}}, None],
    states(NAN, 0.0017), states(0.0018, NAN), states(0.0018, INF),
    states(0.0018, -0.0017), states(0.0, 0.0017), states("0.0018", 0.0017),
    states(True, 0.0017)])
def test_side_level_garbled_state_fails(garbled):
    with pytest.raises(ValueError):
        side_state(garbled, ["d"])


def garble(number, **changes):
    picked = states(0.0018, 0.0017)
    picked[number] = {**picked[number], **changes}
    picked[number] = {key: value for key, value in picked[number].items() if value is not None}
    return picked


@pytest.mark.parametrize("number", [0, 1])
@pytest.mark.parametrize("changes", [
    {"fall_capacitance": None}, {"fall_capacitance": NAN}, {"fall_capacitance": 0.0},
    {"side": None}, {"side": {}}, {"side": {"clk": 0.0}}, {"side": {"d": 0.5}},
    {"side": {"d": "1"}}, {"side": {"d": True}}, {"side": {"d": 0.0, "clk": 1.0}},
    {"side": [("d", 0.0)]}])
def test_garbled_side_or_fall_fails(number, changes):
    with pytest.raises(ValueError):
        side_state(garble(number, **changes), ["d"])


def test_repeated_side_fails():
    repeated = states(0.0018, 0.0017)
    repeated[1]["side"] = {"d": 0.0}
    with pytest.raises(ValueError, match="repeats"):
        side_state(repeated, ["d"])


def test_side_names_come_from_the_cell():
    with pytest.raises(ValueError):
        side_state(states(0.0018, 0.0017), ["clk"])
    assert side_pins(DFRTP, "RESET_B") == ["clk", "d"]
    assert side_pins(DLXTP, "GATE") == ["d"]
    assert side_pins(DFXTP, "CLK") == ["d"] and side_pins(DFXTP, "D") == ["clk"]
    with pytest.raises(ValueError, match="no input"):
        side_pins(DLXTP, "CLK")


# equal-delay deck
PORTS = {DFXTP: "CLK D VGND VNB VPB VPWR Q", DFRTP: "CLK D RESET_B VGND VNB VPB VPWR Q",
         DLXTP: "D GATE VGND VNB VPB VPWR Q"}


def instance(deck):
    lines = [line for line in deck.splitlines() if line.startswith("Xdut ")]
    assert len(lines) == 1
    return lines[0].split()[1:]


def sources(deck):
    return sorted(line.split()[1] for line in deck.splitlines()
                  if line.startswith("V") and line.split()[0] not in ("Vpwr", "Vgnd", "Vin"))


@pytest.mark.parametrize("cell, pin, nodes", [
    (DFXTP, "CLK", "pin d vgnd vgnd vpwr vpwr q"), (DFXTP, "D", "clk pin vgnd vgnd vpwr vpwr q"),
    (DFRTP, "RESET_B", "clk d pin vgnd vgnd vpwr vpwr q"),
    (DFRTP, "CLK", "pin d rb vgnd vgnd vpwr vpwr q"),
    (DLXTP, "GATE", "d pin vgnd vgnd vpwr vpwr q"), (DLXTP, "D", "pin gate vgnd vgnd vpwr vpwr q")])
def test_deck_drives_the_pin_and_holds_the_others(cell, pin, nodes):
    deck = pin_deck(cell, pin, PORTS[cell].split())
    assert instance(deck) == nodes.split() + [cell]
    assert sources(deck) == sorted(side_pins(cell, pin))
    for name in side_pins(cell, pin):
        assert f" {name}_level=0" in deck and f"{{{name}_level*vdd}}" in deck
    assert "$" not in deck


@pytest.mark.parametrize("ports", [
    "CLK D VGND VNB VPB VPWR Q",
    "CLK D RESET_B SET_B VGND VNB VPB VPWR Q",
    "CLK D RESET_B VGND VNB VPB VPWR Q Q", "CLK D RESET_B VGND VNB VPB VPWR QN", ""])
def test_deck_refuses_ports_that_do_not_fit(ports):
    with pytest.raises(ValueError):
        pin_deck(DFRTP, "RESET_B", ports.split())


def test_ports_are_read_across_a_continuation_line():
    path = CASES / "pincap_dfrtp_2_ports.spice"
    assert subckt_ports(path, DFRTP) == PORTS[DFRTP].split()
    with pytest.raises(ValueError):
        subckt_ports(path, DLXTP)


@pytest.mark.xfail(strict=True, reason="listed miss: charge over swing gives equal rise and fall "
                   "capacitance, so the second measure cannot see a swapped edge "
                   "(signoff/pending, flop-slack:test:pincap-swapped-edge)")
def test_swapped_edge_is_caught():
    # dfxtp_1 CLK, tt_1v80 (doc/results.rst)
    charge = {"rise_capacitance": 0.002037, "fall_capacitance": 0.002037}
    equal_delay = {"rise_capacitance": 0.001664, "fall_capacitance": 0.001509}
    swapped = {"rise_capacitance": charge["fall_capacitance"],
               "fall_capacitance": charge["rise_capacitance"]}
    rows = judge(swapped, equal_delay)
    assert not (rows["rise"]["passed"] and rows["fall"]["passed"])


def test_makefile_checks_one_pin_of_every_cell():
    text = (Path(__file__).parent.parent / "Makefile").read_text()
    found = dict(re.findall(r"^PINCAP_PINS_(\S+) := (.+)$", text, re.MULTILINE))
    assert {cell: pins.split() for cell, pins in found.items()} == {
        DFXTP: ["D", "CLK"], DFRTP: ["RESET_B"], DLXTP: ["GATE"],
        "sky130_fd_sc_hd__sdfxtp_1": ["SCE"], "sky130_fd_sc_hd__edfxtp_1": ["DE"],
        "sky130_fd_sc_hd__clkbuf_4": ["A"], "sky130_fd_sc_hd__mux2_2": ["S"],
        "sky130_fd_sc_hd__a21oi_1": ["B1"], "sky130_fd_sc_hd__inv_1": ["A"],
        "sky130_fd_sc_hd__nand2_1": ["B"]}
    assert sorted(found) == sorted(CELLS)
    for cell, pins in found.items():
        for pin in pins.split():
            assert pin in cell_spec(cell).pins

# both measures on freshly extracted netlists
FO4 = 110e-12
LOAD = 3.4e-15
SLEW = float(np.geomspace(SLEW_FIRST, SLEW_LAST, POINTS)[POINTS // 2])


@pytest.fixture(scope="module")
def netlists(extracted):
    return {cell: extracted(cell) for cell in (DFRTP, DLXTP, DRIVER)}


def charge_states(cell, pin, netlist, cache):
    """Charge over swing at every side state, as the pins part takes it, in pF."""
    spec = cell_spec(cell)
    session = Session((DECKS / f"{cell}.sp").read_text(), name=cell, includes=[netlist],
                      section="tt", temp=25.0, cache_dir=cache)
    deck_pins = list(spec.pins.values())
    saved = [f"v({name})" for name in deck_pins] + ["v(q)"] + [f"i(v{name})" for name in deck_pins]

    def simulate(params, step, stop):
        return session.run(params, step, stop, saved)

    data, held, _ = bench_pins(spec, spec.part("pins"))
    kind = LatchBench if spec.latch else FlopBench
    bench = kind(simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD, clock_pin=spec.clock,
                 data_pin=data, held=held)
    others = side_pins(cell, pin)
    states = []
    for number in range(2 ** len(others)):
        side = {name: float((number >> k) & 1) for k, name in enumerate(others)}
        charge = bench.pin_charge(spec.pins[pin], side, SLEW)
        states.append({**{key: value * 1e12 for key, value in charge.items()}, "side": side})
    return states


# One pin end to end here; make check-pincap runs RESET_B and GATE in CI as well.
@pytest.mark.parametrize("cell, pin", [(DLXTP, "GATE")])
def test_equal_delay_load_lies_in_band_of_charge(netlists, tmp_path_factory, cell, pin):
    cache = tmp_path_factory.mktemp("cache")
    assert subckt_ports(netlists[cell], cell) == PORTS[cell].split()
    states = charge_states(cell, pin, netlists[cell], cache)
    side = side_state(states, side_pins(cell, pin))
    assert side == max(states, key=lambda state: state["rise_capacitance"])["side"]

    deck = pin_deck(cell, pin, subckt_ports(netlists[cell], cell))
    session = Session(deck, name=f"pincap_{pin}", includes=[netlists[DRIVER], netlists[cell]],
                      section="tt", temp=25.0, cache_dir=cache)
    equal_delay = equivalent_load(session, 1.8, side, Thresholds(), FO4)
    rows = judge(pin_capacitances([{key: value for key, value in state.items() if key != "side"}
                                   for state in states]), equal_delay)
    assert rows["rise"]["passed"] and rows["fall"]["passed"], rows


@pytest.mark.parametrize("ratio", [LOWEST_RATIO, HIGHEST_RATIO])
def test_ratio_on_the_band_edge_passes(ratio):
    # power-of-two charges, so each ratio comes out exactly on the edge
    charge = {"rise_capacitance": 2.0 ** -9, "fall_capacitance": 2.0 ** -10}
    equal_delay = {key: value * ratio for key, value in charge.items()}
    rows = judge(charge, equal_delay)
    assert rows["rise"]["ratio"] == ratio and rows["fall"]["ratio"] == ratio
    assert rows["rise"]["passed"] and rows["fall"]["passed"]
