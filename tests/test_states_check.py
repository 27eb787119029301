"""The side-state check: every state of a group that stands for two or more, at the grid
nodes of the written table, against stand-in benches."""

import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from flop_slack import states
from flop_slack.cells import CELLS, cell as cell_spec
from flop_slack.config import ROOT
from flop_slack.flop import bound

SCAN = "sky130_fd_sc_hd__sdfxtp_1"
A21OI = "sky130_fd_sc_hd__a21oi_1"
SLEWS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1.5e-9)
LOADS = [0.5e-15, 1e-15, 2e-15, 4e-15, 8e-15, 16e-15, 32e-15]
WHERE = SimpleNamespace(slews=SLEWS, cv=SimpleNamespace(name="tt_1v80"))
CV = SimpleNamespace(name="tt_1v80")
BASE = [SLEWS[0], SLEWS[3], SLEWS[6]]


class ConstraintStand:
    """A state whose boundary is `need(x, y)` seconds, with clock-to-Q 400 ps (bound 20 ps)."""

    def __init__(self, need):
        self.need = need
        self.searched = []

    def constraint_check(self, kind, rising, x, y, table, limit):
        width = limit(400e-12)
        above = self.need(x, y) <= table + width
        return {"limit": width, "reference_cq": 400e-12, "passes_above": above,
                "passes_below": None, "probes": [(table + width, above, None)]}

    def constraint_point(self, kind, rising, x, y, guess=None, known=()):
        self.searched.append((x, y))
        return {"value": self.need(x, y)}


class LogicStand:
    def __init__(self, delay):
        self.delay = delay
        self.runs = 0

    def logic_point(self, slew, load, step=None):
        self.runs += 1
        # numpy values, as the real bench gives
        value = np.float64(self.delay(slew, load))
        return {"cell_rise": value, "cell_fall": value, "rise_transition": value,
                "fall_transition": value}


def constraint_table(value):
    index = [x * 1e9 for x in (SLEWS[0], 0.06e-9, SLEWS[3], SLEWS[6])]
    return (index, index, [[value * 1e9] * 4 for _ in index])


def stands(monkeypatch, by_state):
    """flop_bench gives each state's stand-in bench, by the state's name."""
    def bench(cell, where, load, part, state, session):
        return by_state[state.name], SimpleNamespace(stats=lambda: {"simulated": 0})
    monkeypatch.setattr(states, "flop_bench", bench)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("excess, missed", [(19.9e-12, False), (20.1e-12, True)])
def test_constraint_state_past_the_bound_is_a_miss(monkeypatch, order, excess, missed):
    part = cell_spec(SCAN).part("SCE_setup_rise")
    names = [state.name for state in part.states]
    written = 600e-12
    # the second state needs more at the fast clock and slow data node only
    needs = {names[0]: ConstraintStand(lambda x, y: written - 5e-12),
             names[1]: ConstraintStand(lambda x, y: written + (excess if (x, y) == (
                 SLEWS[0], SLEWS[6]) else -30e-12))}
    stands(monkeypatch, needs)
    ordered = tuple(part.states)[::order]
    record = states.check_part(SCAN, CV, part, ordered,
                               {"rise_constraint": constraint_table(written)}, WHERE, LOADS)
    assert record["nodes"] == 9 * 2
    assert bool(record["misses"]) == missed
    if missed:
        (miss,) = record["misses"]
        assert miss["state"] == names[1] and (miss["x"], miss["y"]) == (SLEWS[0], SLEWS[6])
        assert miss["direct"] == pytest.approx(written + excess)
        assert miss["bound"] == pytest.approx(20e-12)
        # the refinement midpoint of the written grid is not a base node
        assert needs[names[1]].searched == [(SLEWS[0], SLEWS[6])]


def delay_table(value):
    return ([x * 1e9 for x in SLEWS], [c * 1e12 for c in LOADS],
            [[value * 1e9] * len(LOADS) for _ in SLEWS])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, missed", [(0.999, False), (1.001, True)])
def test_delay_state_past_its_own_bound_is_a_miss(monkeypatch, order, share, missed):
    # 5% of the direct value: a state misses from written / 0.95 up, 105.26 ps over 100 ps
    written = 100e-12
    over = written / 0.95 * share
    part = cell_spec(A21OI).part("arc_B1")
    names = [state.name for state in part.states]
    stand_benches = {names[0]: LogicStand(lambda s, c: written),
                     names[1]: LogicStand(lambda s, c: over if (s, c) == (SLEWS[-1], LOADS[0])
                                          else written - 1e-12),
                     names[2]: LogicStand(lambda s, c: written - 2e-12)}
    stands(monkeypatch, stand_benches)
    ordered = tuple(part.states)[::order]
    tables = {key: delay_table(written) for key in part.tables}
    record = json.loads(json.dumps(states.check_part(A21OI, CV, part, ordered, tables, WHERE,
                                                     LOADS)))
    assert record["nodes"] == len(part.tables) * 49 * 3
    # one run a state and node serves all four tables
    assert [stand.runs for stand in stand_benches.values()] == [49, 49, 49]
    misses = record["misses"]
    assert bool(misses) == missed
    assert (over - written > bound(over)) == missed
    if missed:
        assert {miss["state"] for miss in misses} == {names[1]}
        assert {(miss["x"], miss["y"]) for miss in misses} == {(SLEWS[-1], LOADS[0])}


def test_a_base_node_missing_from_the_written_index_fails(monkeypatch):
    part = cell_spec(SCAN).part("SCE_setup_rise")
    stands(monkeypatch, {state.name: ConstraintStand(lambda x, y: 0.0) for state in part.states})
    index, _, values = constraint_table(600e-12)
    garbled = ([index[0] * 1.01] + index[1:], index, values)
    with pytest.raises(states.StatesError, match="not in the written index"):
        states.check_part(SCAN, CV, part, part.states, {"rise_constraint": garbled}, WHERE, LOADS)


def test_a_group_left_out_is_not_run(monkeypatch):
    part = cell_spec(SCAN).part("SCE_setup_rise")
    stands(monkeypatch, {})
    record = states.check_part(SCAN, CV, part, part.states, {}, WHERE, LOADS)
    assert record["written"] is False and record["nodes"] == 0


# reading the written library
CASE = ROOT / "tests" / "cases" / "states_case.lib"


def test_written_tables_reads_each_group_by_its_sense():
    tables = states.written_tables(CASE)
    rise = tables[(A21OI, "Y", "B1", "combinational", "negative_unate", "cell_rise")]
    assert rise[0] == [0.01, 1.5] and rise[1] == [0.0005, 0.03]
    assert rise[2] == [[0.1, 0.2], [0.3, 0.4]]
    constraint = tables[(SCAN, "SCE", "CLK", "setup_rising", None, "rise_constraint")]
    assert constraint[2][1][0] == 0.7
    found = states._tables_of(tables, SCAN, cell_spec(SCAN).part("SCE_setup_rise"))
    assert list(found) == ["rise_constraint"]


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(states.StatesError, match="missing"):
        states.written_tables(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CASE.read_text()[:400])
    with pytest.raises(states.StatesError):
        states.written_tables(garbled)


# the gate on the records
def record(cv, cell, misses, failed=()):
    return {"cell": cell, "cv": cv, "failed": list(failed), "parts": [{
        "pin": "SCE", "related_pin": "CLK", "timing_type": "setup_rising",
        "timing_sense": None, "nodes": 18, "misses": [
            {"table": "rise_constraint", "state": "D=0 SCD=1", "x": 1e-11, "y": 1.5e-9,
             "written": 6e-10, "direct": 6.6e-10, "bound": 2e-11} for _ in range(misses)]}]}


def build(tmp_path, records, pending_rows):
    for entry in records:
        path = tmp_path / "states" / entry["cv"] / f"{entry['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(entry))
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{row} reason\n" for row in pending_rows))
    return pending


KEY = f"flop-slack:states:tt_1v80/{SCAN}/SCE/setup_rising"


@pytest.mark.parametrize("misses, rows, status", [
    (1, [KEY], 0),     # a listed miss
    (1, [], 1),        # an unlisted miss
    (0, [KEY], 1),     # a stale row
    (0, [], 0),
])
def test_gate_holds_misses_to_the_pending_list(tmp_path, misses, rows, status):
    pending = build(tmp_path, [record("tt_1v80", SCAN, misses)], rows)
    assert states.check_states([CV], [SCAN], pending, tmp_path) == status


def test_gate_fails_on_a_part_that_did_not_run_or_a_missing_record(tmp_path):
    pending = build(tmp_path, [record("tt_1v80", SCAN, 0, [{"part": "nldm", "reason": "x"}])],
                    [])
    assert states.check_states([CV], [SCAN], pending, tmp_path) == 1
    assert states.check_states([CV], [A21OI], pending, tmp_path) == 1


def test_makefile_lists_the_cells_with_side_states():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    listed = re.search(r"^STATE_CELLS := (.*)$", text, re.M).group(1).split()
    assert listed == [cell for cell in CELLS if states.state_parts(cell)]


@pytest.mark.parametrize("direct, limit", [(-7.9e-12, 2e-12), (-100e-12, 5e-12), (100e-12, 5e-12),
                                           (1e-12, 2e-12)])
def test_delay_bound_takes_the_size_of_a_negative_delay(direct, limit):
    assert states.delay_bound(direct) == pytest.approx(limit)


def test_check_cell_writes_a_record_of_every_part(monkeypatch, tmp_path):
    part = cell_spec(SCAN).part("SCE_setup_rise")
    names = [state.name for state in part.states]
    needs = {names[0]: ConstraintStand(lambda x, y: 590e-12),
             names[1]: ConstraintStand(lambda x, y: 650e-12)}

    # a session's counts hold nested ones, as the real session's do
    cell_session = SimpleNamespace(stats=lambda: {"simulated": 1, "roles": {}})
    sessions = []

    def bench(cell, where, load, part, state, session):
        sessions.append(session)
        return needs[state.name], session

    monkeypatch.setattr(states, "flop_bench", bench)
    monkeypatch.setattr(states, "open_session", lambda deck, cells, cv: cell_session)
    monkeypatch.setattr(states, "state_parts", lambda cell: [(part, part.states)])
    monkeypatch.setattr(states, "conditions", lambda cv: WHERE)
    monkeypatch.setattr(states, "limits_of", lambda cell, cv: {"max_capacitance": 32e-15})
    monkeypatch.setattr(states, "written_tables", lambda path: {
        (SCAN, "SCE", "CLK", "setup_rising", None, "rise_constraint"): constraint_table(600e-12)})
    library = tmp_path / f"{SCAN}.lib"
    library.write_text("")
    result = json.loads(json.dumps(states.check_cell(SCAN, CV, library)))
    (record,) = result["parts"]
    assert record["written"] and len(record["misses"]) == 9
    assert {miss["state"] for miss in record["misses"]} == {names[1]}
    assert not result["failed"]
    # every bench runs in the cell's one session
    assert sessions and all(session is cell_session for session in sessions)
    assert result["transients"] == {"simulated": 1, "roles": {}}


def test_a_node_is_named_in_its_own_units():
    assert states.where({"table": "fall_constraint", "x": 1.5e-9, "y": 10e-12}) == \
        "1500.0 ps, 10.0 ps"
    assert states.where({"table": "rise_transition", "x": 161.129e-9, "y": 0.5e-15}) == \
        "161129.0 ps, 0.50 fF"
