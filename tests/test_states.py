"""Side states: the worst over states of the flops' constraint tables, the schedules of the
scan and enable flops, and the combinational arcs' states."""

import math

import pytest

from flop_slack import cells
from flop_slack.cells import State, bench_pins, cell as cell_spec
from flop_slack.characterise import constraint_table, slowest, states_bench, worst_of
from flop_slack.constraint import WorstOf
from flop_slack.flop import FlopBench, PointError
from flop_slack.function import evaluate
from flop_slack.liberty import shipped
from flop_slack.measure import Thresholds

SLEWS = [10e-12, 120e-12, 1.5e-9]
MIDDLE, CORNER = (SLEWS[1], SLEWS[1]), (SLEWS[2], SLEWS[2])
SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"


class StateBench:
    """A stand-in bench whose boundary is a fixed value per point, with bracket checks
    against it. `references` gives each point's clock-to-Q."""

    def __init__(self, values, reference=300e-12):
        self.values = values
        self.reference = reference
        self.calls = []
        self.undecided = []
        self.reference_log = {}
        self.step = 1e-12

    def role(self, name):
        from contextlib import nullcontext
        return nullcontext()

    def boundary(self, x, y):
        return self.values.get((x, y), self.values.get("else"))

    def constraint_point(self, kind, data_rising, x, y, known=(), **options):
        self.calls.append(("point", (x, y)))
        return {"value": self.boundary(x, y), "reference_cq": self.reference,
                "bound": 15e-12, "runs": 5, "slope": None}

    def constraint_check(self, kind, data_rising, x, y, table, limit, step=None):
        self.calls.append(("check", (x, y)))
        width = limit(self.reference)
        above = self.boundary(x, y) <= table + width
        below = self.boundary(x, y) <= table - width if above else None
        return {"passed": above and not below, "reference_cq": self.reference,
                "limit": width, "passes_above": above, "passes_below": below,
                "probes": [(table + width, above, None)], "runs": 1 if not above else 2}


# a constraint table over side states
# The first state needs more at the middle node and along the diagonal; the second at the
# fastest clock slew with the slowest data slew, as edfxtp_1's DE setup did at tt_1v80.
def crossing_benches(order):
    first = {(x, y): 100e-12 + 50 * x + 20 * y for x in SLEWS for y in SLEWS}
    second = {point: value - 10e-12 for point, value in first.items()}
    second[(SLEWS[0], SLEWS[2])] = first[(SLEWS[0], SLEWS[2])] + 80e-12
    for values in (first, second):
        values["else"] = None
    benches = {"D=1": StateBench(first), "D=0": StateBench(second)}
    return dict(list(benches.items())[::order]), first, second


def grid_value(table, x, y):
    return table["values"][table["index_1"].index(x * 1e9)][table["index_2"].index(y * 1e9)]


@pytest.mark.parametrize("order", [1, -1])
def test_constraint_table_takes_the_worst_state_at_every_node(order):
    benches, first, second = crossing_benches(order)
    # a bench that knows only the grid nodes: refinement midpoints fall back to the worst node
    for bench, values in zip(benches.values(), (first, second)[::order]):
        bench.boundary = (lambda values: lambda x, y: values.get(
            (x, y), max(v for v in values.values() if v is not None)))(values)
    table = constraint_table(states_bench(benches), "setup", True, SLEWS, SLEWS, rounds=0)
    assert grid_value(table, SLEWS[0], SLEWS[2]) == pytest.approx(
        second[(SLEWS[0], SLEWS[2])] * 1e9)
    assert grid_value(table, *MIDDLE) == pytest.approx(first[MIDDLE] * 1e9)
    assert grid_value(table, *CORNER) == pytest.approx(first[CORNER] * 1e9)
    # every state ran at every node
    for bench in benches.values():
        points = {at for kind, at in bench.calls if kind == "point"}
        assert {(x, y) for x in SLEWS for y in SLEWS} <= points


def test_one_state_is_its_own_bench():
    bench = StateBench({"else": 1e-10})
    assert states_bench({"D=1": bench}) is bench
    assert isinstance(states_bench({"a": bench, "b": StateBench({"else": 2e-10})}), WorstOf)
    with pytest.raises(ValueError):
        states_bench({})


# bracket check over states
def limit(reference):
    return 10e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_passes_when_the_worst_state_is_bracketed(order):
    benches = {"a": StateBench({"else": 200e-12}), "b": StateBench({"else": 195e-12})}
    worst = WorstOf(dict(list(benches.items())[::order]))
    assert worst.constraint_check("setup", True, *MIDDLE, 201e-12, limit)["passed"]
    # the milder state alone would pass at 196 ps, the worst does not
    found = worst.constraint_check("setup", True, *MIDDLE, 189e-12, limit)
    assert not found["passed"] and found["passes_above"] is False and found["state"] == "a"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_check_misses_when_every_state_passes_below(order):
    benches = {"a": StateBench({"else": 150e-12}), "b": StateBench({"else": 160e-12})}
    worst = WorstOf(dict(list(benches.items())[::order]))
    found = worst.constraint_check("setup", True, *MIDDLE, 185e-12, limit)
    assert not found["passed"] and found["passes_above"] and found["passes_below"]
    # just inside: 169.9 - 10 = 159.9 ps lies below the worst state's 160 ps
    assert worst.constraint_check("setup", True, *MIDDLE, 169.9e-12, limit)["passed"]
    assert not worst.constraint_check("setup", True, *MIDDLE, 170.1e-12, limit)["passed"]


def test_worst_of_one_state_is_refused():
    with pytest.raises(ValueError):
        WorstOf({"a": StateBench({"else": 1e-12})})


def test_worst_point_hands_each_state_its_own_probes():
    benches = {"a": StateBench({"else": 1e-12}), "b": StateBench({"else": 2e-12})}
    seen = {}

    def record(name):
        def point(kind, rising, x, y, known=(), **options):
            seen[name] = known
            return {"value": benches[name].values["else"], "reference_cq": 1e-10,
                    "bound": 2e-12, "runs": 1}
        return point

    for name in benches:
        benches[name].constraint_point = record(name)
    WorstOf(benches).constraint_point("setup", True, *MIDDLE, known={"a": [1], "b": [2]})
    assert seen == {"a": [1], "b": [2]}


# combinational arcs: worst side state per table
A21OI_B1 = {
    "A1=0 A2=0": {"cell_rise": 80e-12, "rise_transition": 60e-12, "step": 1e-12},
    "A1=0 A2=1": {"cell_rise": 84e-12, "rise_transition": 58e-12, "step": 1e-12},
    "A1=1 A2=0": {"cell_rise": 83e-12, "rise_transition": 61e-12, "step": 0.5e-12},
}


@pytest.mark.parametrize("order", [1, -1])
def test_logic_arc_delay_and_transition_take_different_states(order):
    records = [dict(record, state=name) for name, record in A21OI_B1.items()][::order]
    worst = worst_of(records, ("cell_rise", "rise_transition"))
    assert worst["cell_rise"] == 84e-12 and worst["state"]["cell_rise"] == "A1=0 A2=1"
    assert worst["rise_transition"] == 61e-12
    assert worst["state"]["rise_transition"] == "A1=1 A2=0"
    assert worst["step"] == 0.5e-12


@pytest.mark.parametrize("order", [1, -1])
def test_logic_arc_takes_each_tables_worst_state_at_every_point(order):
    names = list(A21OI_B1)[::order]

    def measure(state, point, step=None):
        scale = 1.0 if point == MIDDLE else 2.0
        return {key: value * scale for key, value in A21OI_B1[state].items()}

    at = slowest(measure, names, ("cell_rise", "rise_transition"))
    assert at(*CORNER)["rise_transition"] == 122e-12
    assert at(*CORNER)["cell_rise"] == 168e-12


# states of the cells
def test_scan_states_select_their_pin():
    spec = cell_spec(SCAN)
    for pin in ("D", "SCD", "SCE"):
        part = spec.part(f"{pin}_setup_rise")
        for state in part.states:
            data, held, prelude = bench_pins(spec, part, state)
            assert data == pin.lower() and prelude == {}
            low = spec.next_state({**held, data: 0.0}, None)
            high = spec.next_state({**held, data: 1.0}, None)
            assert low != high, (pin, state.name)
    # SCE is taken with D and SCD apart, so it stores either level
    senses = {state.name: spec.next_state({**bench_pins(spec, part, state)[1], "sce": 1.0}, None)
              for state in spec.part("SCE_setup_rise").states}
    assert sorted(senses.values()) == [0.0, 1.0]


def test_enable_states_store_the_other_value():
    spec = cell_spec(ENABLE)
    for state in spec.part("DE_setup_rise").states:
        data, held, prelude = bench_pins(spec, spec.part("DE_setup_rise"), state)
        stored = spec.next_state({**held, **prelude}, None)
        assert stored is not None and stored != held["d"]


@pytest.mark.parametrize("cell", [SCAN, ENABLE])
def test_next_state_is_the_shipped_one(cell):
    spec = cell_spec(cell)
    reference = shipped.read_cell("sky130_fd_sc_hd__tt_025C_1v80", cell)
    function = reference["sequential"]["attributes"]["next_state"]
    inputs = [pin for pin in spec.pins if pin != "CLK"]
    for number in range(2 ** (len(inputs) + 1)):
        levels = {pin: (number >> k) & 1 for k, pin in enumerate(inputs)}
        stored = (number >> len(inputs)) & 1
        ours = spec.next_state({spec.pins[pin]: float(level) for pin, level in levels.items()},
                               float(stored))
        assert ours == evaluate(function, {**levels, "IQ": stored}), (levels, stored)


@pytest.mark.parametrize("cell", sorted(cells.LOGIC_CELLS))
def test_logic_cells_match_the_shipped_arcs(cell):
    reference = shipped.read_cell("sky130_fd_sc_hd__tt_025C_1v80", cell)
    spec = cell_spec(cell)
    output = reference["pins"][spec.output]
    assert output["function"] == spec.function
    shipped_arcs = sorted((timing["related_pin"], timing["timing_sense"])
                          for timing in output["timing"])
    ours = sorted((part.related, part.sense) for part in spec.parts if part.kind == "logic")
    assert ours == shipped_arcs
    assert list(spec.pins) == [name for name, pin in reference["pins"].items()
                               if pin["direction"] == "input"]


def test_logic_states_sensitise_their_arc():
    spec = cell_spec("sky130_fd_sc_hd__mux2_2")
    names = {part.name: [state.name for state in part.states] for part in spec.parts
             if part.kind == "logic"}
    assert names == {"arc_A0": ["A1=0 S=0", "A1=1 S=0"], "arc_A1": ["A0=0 S=1", "A0=1 S=1"],
                     "arc_S_positive": ["A0=0 A1=1"], "arc_S_negative": ["A0=1 A1=0"]}


def test_a_state_holding_the_moving_pin_is_refused():
    spec = cell_spec(SCAN)
    with pytest.raises(ValueError, match="moving pin"):
        bench_pins(spec, spec.part("D_setup_rise"), State((("D", 0.0),)))


# schedules of the scan and enable flops
def stand_in(**options):
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    return FlopBench(lambda params, step, stop: {}, 1.8, 20e-12, thresholds, 1e-12,
                     constraint_load=2e-15, **options)


def test_negative_sense_captures_the_other_level():
    spec = cell_spec(SCAN)
    part = spec.part("SCE_setup_rise")
    state = next(state for state in part.states if dict(state.levels)["D"] == 1.0)
    data, held, prelude = bench_pins(spec, part, state)
    bench = stand_in(data_pin=data, held=held, prelude=prelude, next_state=spec.next_state)
    schedule, captured, _ = bench.constraint_schedule("setup", True, 50e-12, 50e-12, 100e-12)
    # SCE rises, so SCD = 0 replaces D = 1
    assert captured == 0.0 and schedule.data.initial == 0.0


@pytest.mark.parametrize("kind, rising, stays_at", [("setup", False, "old"),
                                                    ("hold", True, "old"),
                                                    ("setup", True, "new"),
                                                    ("hold", False, "new")])
def test_enable_stimulus_stores_then_moves(kind, rising, stays_at):
    spec = cell_spec(ENABLE)
    part = spec.part("DE_setup_rise")
    state = part.states[0]
    data, held, prelude = bench_pins(spec, part, state)
    bench = stand_in(data_pin=data, held=held, prelude=prelude, next_state=spec.next_state)
    schedule, captured, reference = bench.constraint_schedule(kind, rising, 50e-12, 50e-12,
                                                              100e-12)
    old, new = prelude["d"], held["d"]
    assert captured == (old if stays_at == "old" else new)
    # D is at its old level for the storing edge and moves before the clock falls
    store_edge = schedule.active_edges[0]
    assert schedule.others["d"].level_at(store_edge) == old
    assert schedule.others["d"].level_at(schedule.falling_edges[0]) == new
    assert schedule.data.level_at(store_edge) == 1.0


def test_storing_edge_must_set_q():
    spec = cell_spec(ENABLE)
    bench = stand_in(data_pin="de", held={"d": 1.0}, next_state=spec.next_state)
    with pytest.raises(ValueError, match="unknown"):
        bench.constraint_schedule("setup", True, 50e-12, 50e-12, 100e-12)


# the enable flop's two pass rules in ngspice
class EnableRuns:
    def __init__(self, netlist, cache):
        from flop_slack.characterise import DECKS
        from flop_slack.spice.session import Session
        self.session = Session((DECKS / f"{ENABLE}.sp").read_text(), name=ENABLE,
                               includes=[netlist], section="tt", temp=25.0, cache_dir=cache)

    def __call__(self, params, step, stop):
        return self.session.run(params, step, stop, ["v(clk)", "v(d)", "v(de)", "v(q)"])


@pytest.fixture(scope="module")
def enable(extracted, tmp_path_factory):
    runs = EnableRuns(extracted(ENABLE), tmp_path_factory.mktemp("cache"))
    spec = cell_spec(ENABLE)

    def bench(part_name):
        part = spec.part(part_name)
        data, held, prelude = bench_pins(spec, part, part.states[0])
        fo4 = 110e-12
        return FlopBench(runs, 1.8, fo4, Thresholds(), fo4 / 8, 3.4e-15, data_pin=data,
                         held=held, prelude=prelude, next_state=spec.next_state), part

    return bench


@pytest.mark.parametrize("part_name, rule", [("DE_setup_rise", "pushout"),
                                             ("DE_setup_fall", "stays")])
def test_enable_pass_rules_at_ample_margin_and_deep_violation(enable, part_name, rule):
    bench, part = enable(part_name)
    assert bench.kinds[part.constraint][1] == rule
    long = 20 * bench.fo4
    found, holds, reference = bench.constraint_run(part.constraint, part.data_rising, 100e-12,
                                                   100e-12, long)
    assert holds
    # Q switches where DE rises in time, and keeps its value where DE falls in time
    assert found.found == (rule == "pushout")
    found, holds, _ = bench.constraint_run(part.constraint, part.data_rising, 100e-12, 100e-12,
                                           -long / 2)
    assert not holds
    passes = bench._probe(part.constraint, part.data_rising, 100e-12, 100e-12,
                          bench.reference_delay(part.constraint, part.data_rising, 100e-12,
                                                100e-12), None, None)
    assert passes(long)[0] and not passes(-long / 2)[0]


# a hold below the usual floor
def deep_bench(boundary_fo4):
    """A stand-in flop whose runs pass at margins above `boundary_fo4` FO4."""
    bench = stand_in()
    bench.reference_delay = lambda *args, **options: 2e-9
    runs = []

    def probe(kind, rising, clock, data, reference, rule, step):
        def passes(margin):
            runs.append(margin)
            return margin > boundary_fo4 * bench.fo4, None
        return passes

    bench._probe = probe
    return bench, runs


@pytest.mark.parametrize("boundary", [-15.0, -18.0])
def test_hold_below_the_floor_is_searched_to_the_long_margin(boundary):
    bench, runs = deep_bench(boundary)
    point = bench.constraint_point("hold", False, 1e-9, 1e-9)
    assert point["value"] == pytest.approx(boundary * bench.fo4, abs=point["bound"] / 10)
    assert min(runs) >= -20 * bench.fo4
    assert point["runs"] == len(runs)


def test_hold_passing_at_the_long_margin_fails():
    bench, _ = deep_bench(-25.0)
    with pytest.raises(PointError, match="below the floor"):
        bench.constraint_point("hold", False, 1e-9, 1e-9)


@pytest.mark.parametrize("kind", ["setup", "setup_keep"])
def test_setup_passing_at_the_floor_is_not_searched_deeper(kind):
    bench, runs = deep_bench(-15.0)
    with pytest.raises(PointError, match="passes at the floor"):
        bench.constraint_point(kind, True, 1e-9, 1e-9)
    assert min(runs) >= -10 * bench.fo4 - 1e-18


@pytest.mark.parametrize("order", [1, -1])
def test_step_check_of_every_state_takes_the_state_of_the_node(order):
    # As with the enable flop's DE setup_fall at tt_0v80, where the two states' boundaries
    # lay at 33.1 and 14.3 ns, a narrow search from the worse cannot bracket the milder one.
    from flop_slack.characterise import constraint_step_check
    boundaries = {"D=1": 8.0, "D=0": -6.0}
    benches = {}
    for name, boundary in list(boundaries.items())[::order]:
        benches[name] = deep_bench(boundary)[0]
    worst = WorstOf(benches)
    first = worst.constraint_point("setup_keep", False, 1e-9, 1e-9)
    assert first["state"] == "D=1"
    entry = constraint_step_check(worst, 1e-9, "setup_keep", False, "fall_constraint",
                                  first=first)[0]
    assert entry["passed"], entry
