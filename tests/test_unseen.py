import json
import math
from contextlib import contextmanager

import numpy as np
import pytest

from flop_slack import unseen
from flop_slack.flop import PointError

# slew axes, unequal ratios
INDEX_1 = [10e-12, 100e-12, 500e-12]
INDEX_2 = [20e-12, 150e-12, 600e-12]
REFERENCE_CQ = 100e-12
BOUND = 5e-12


def plane(x, y, data_rising=True):
    """Bilinear in x and y, so a table built on any grid reproduces it exactly."""
    return 80e-12 - 0.15 * x + 0.25 * y + 4e8 * x * y


class Bench:
    def __init__(self, function=plane, error=None):
        self.function = function
        self.error = error
        self.calls = []

    def constraint_point(self, kind, data_rising, x, y, guess=None):
        self.calls.append((kind, data_rising, x, y))
        if self.error:
            raise self.error
        return {"value": self.function(x, y, data_rising), "reference_cq": REFERENCE_CQ, "runs": 1}


def grid_values(index_1, index_2):
    return [[plane(x, y) for y in index_2] for x in index_1]


# Error bound

@pytest.mark.parametrize("reference_cq, expected", [(38e-12, 2e-12), (42e-12, 2.1e-12)])
def test_bound_floor_and_share(reference_cq, expected):
    assert unseen.bound(reference_cq) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("reference_cq", [float("nan"), float("inf"), -float("inf"), 0.0, -42e-12])
def test_bound_unusable_reference_fails(reference_cq):
    with pytest.raises(ValueError, match="clock-to-Q"):
        unseen.bound(reference_cq)


def test_garbled_reference_in_a_point_fails():
    class Garbled(Bench):
        def constraint_point(self, *args, **kwargs):
            return {**super().constraint_point(*args, **kwargs), "reference_cq": float("nan")}

    with pytest.raises(ValueError, match="clock-to-Q"):
        unseen.check_table(Garbled(), "setup", True, INDEX_1, INDEX_2, grid_values(INDEX_1, INDEX_2))


# Points off the grid

def test_unseen_points_sit_in_first_and_last_intervals():
    first, last, edge = unseen.unseen_points(INDEX_1, INDEX_2)
    assert first == pytest.approx((math.sqrt(10e-12 * 100e-12), math.sqrt(20e-12 * 150e-12)), rel=1e-12)
    assert last == pytest.approx((math.sqrt(100e-12 * 500e-12), math.sqrt(150e-12 * 600e-12)), rel=1e-12)
    assert edge == pytest.approx((math.sqrt(100e-12 * 500e-12), 150e-12), rel=1e-12)
    for x, y in (first, last, edge):
        assert not (x in INDEX_1 and y in INDEX_2)
        assert x not in INDEX_1


# Table against direct runs

def test_bilinear_table_passes():
    records = unseen.check_table(Bench(), "setup", True, INDEX_1, INDEX_2, grid_values(INDEX_1, INDEX_2))
    assert [r["passed"] for r in records] == [True, True, True]
    assert max(abs(r["error"]) for r in records) < 1e-18
    assert all(r["bound"] == pytest.approx(BOUND) for r in records)


@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False)])
def test_pushed_corner_against_bound(factor, passed):
    # first point's corner weight
    x = math.sqrt(INDEX_1[0] * INDEX_1[1])
    y = math.sqrt(INDEX_2[0] * INDEX_2[1])
    u = (x - INDEX_1[0]) / (INDEX_1[1] - INDEX_1[0])
    v = (y - INDEX_2[0]) / (INDEX_2[1] - INDEX_2[0])
    values = grid_values(INDEX_1, INDEX_2)
    values[0][0] += factor * BOUND / ((1 - u) * (1 - v))

    records = unseen.check_table(Bench(), "hold", False, INDEX_1, INDEX_2, values)
    assert records[0]["error"] == pytest.approx(factor * BOUND, rel=1e-6)
    assert [r["passed"] for r in records] == [passed, True, True]


# Grid refinement

def test_refined_grid_adds_middle_of_missed_interval():
    records = [
        {"clock_slew": math.sqrt(10e-12 * 100e-12), "data_slew": math.sqrt(20e-12 * 150e-12), "passed": True},
        {"clock_slew": math.sqrt(100e-12 * 500e-12), "data_slew": math.sqrt(150e-12 * 600e-12), "passed": False},
    ]
    assert unseen.refined_grid(INDEX_1, records, 1) == pytest.approx(
        [10e-12, 100e-12, math.sqrt(100e-12 * 500e-12), 500e-12], rel=1e-12)
    assert unseen.refined_grid(INDEX_2, records, 2) == pytest.approx(
        [20e-12, 150e-12, math.sqrt(150e-12 * 600e-12), 600e-12], rel=1e-12)


def tables_ns():
    index_1 = [v * 1e9 for v in INDEX_1]
    index_2 = [v * 1e9 for v in INDEX_2]
    values = (np.array(grid_values(INDEX_1, INDEX_2)) * 1e9).tolist()
    return {key: {"index_1": index_1, "index_2": index_2, "values": values}
            for key in ("rise_constraint", "fall_constraint")}


@pytest.mark.parametrize("factor, passed", [(1.3, True), (10.0, False)])
def test_miss_refines_once_and_rechecks(factor, passed):
    # The direct run is off by `factor` bounds at the last point of the rise table only.
    # After refinement that point is a grid node, and the new last and edge points see
    # 0.35 and 0.6 of its offset.
    missed = (math.sqrt(INDEX_1[1] * INDEX_1[2]), math.sqrt(INDEX_2[1] * INDEX_2[2]))

    def direct(x, y, data_rising):
        hit = data_rising and math.isclose(x, missed[0], rel_tol=1e-9) and math.isclose(y, missed[1], rel_tol=1e-9)
        return plane(x, y) + (factor * BOUND if hit else 0.0)

    bench = Bench(direct)
    result = unseen.check_arc(bench, "D", "setup_rising", "setup", tables_ns())
    rise, fall = result["tables"]["rise_constraint"], result["tables"]["fall_constraint"]

    assert [r["passed"] for r in rise["first"]] == [True, False, True]
    assert len(rise["refined"]) == 3
    assert rise["passed"] is passed and result["passed"] is passed
    assert rise["table"]["index_1"] == pytest.approx([0.01, 0.1, math.sqrt(0.05), 0.5], rel=1e-9)
    assert rise["table"]["index_2"] == pytest.approx([0.02, 0.15, 0.3, 0.6], rel=1e-9)
    assert fall["passed"] and fall["refined"] is None
    assert fall["table"]["index_1"] == pytest.approx([0.01, 0.1, 0.5])

    # 3 first points, 16 grid points and 3 rechecks for rise, 3 first points for fall
    assert sum(1 for call in bench.calls if call[1]) == 22
    assert sum(1 for call in bench.calls if not call[1]) == 3
    assert {call[0] for call in bench.calls} == {"setup"}


def test_point_error_fails_table_with_reason():
    bench = Bench(error=PointError("bracket cannot be formed at 0.1 ns"))
    result = unseen.check_arc(bench, "D", "hold_rising", "hold", tables_ns())
    assert result["passed"] is False
    assert result["timing_type"] == "hold_rising"
    for entry in result["tables"].values():
        assert entry["passed"] is False
        assert "bracket cannot be formed" in entry["reason"]
        assert "table" not in entry


# Pulse-width tables

def width(slew):
    """Linear in slew, so a table on any grid reproduces it exactly."""
    return 150e-12 + 0.2 * slew


class PulseBench:
    def __init__(self, function, larger):
        self.function = function
        self.larger = larger
        self.calls = []

    def pulse_point(self, pulse, level, slew, guess=None):
        self.calls.append((pulse, level, slew))
        value = self.function(slew) - (0.0 if level == self.larger else 1e-12)
        return {"value": value, "reference_cq": REFERENCE_CQ, "clipped": False, "peak": 1.0, "runs": 1}


def pulse_tables_ns():
    return {"rise_constraint": {"index_1": [v * 1e9 for v in INDEX_1],
                                "values": [width(x) * 1e9 for x in INDEX_1]}}


@pytest.mark.parametrize("larger", [0.0, 1.0])
def test_pulse_check_takes_the_larger_level(larger):
    bench = PulseBench(width, larger)
    result = unseen.check_pulse_arc(bench, "CLK", [("rise_constraint", "clock_high", (0.0, 1.0))],
                                    pulse_tables_ns())
    entry = result["tables"]["rise_constraint"]
    assert result["passed"] and entry["refined"] is None
    assert [r["clock_slew"] for r in entry["first"]] == pytest.approx(unseen.pulse_points(INDEX_1))
    assert max(abs(r["error"]) for r in entry["first"]) < 1e-18
    assert {call[0] for call in bench.calls} == {"clock_high"} and len(bench.calls) == 4


@pytest.mark.parametrize("factor, passed", [(0.99, True), (10.0, False)])
def test_pulse_miss_refines_once(factor, passed):
    # the direct run is off by `factor` bounds at the last interval's middle only
    missed = math.sqrt(INDEX_1[1] * INDEX_1[2])

    def direct(slew):
        return width(slew) + (factor * BOUND if math.isclose(slew, missed, rel_tol=1e-9) else 0.0)

    result = unseen.check_pulse_arc(PulseBench(direct, 1.0), "CLK",
                                    [("rise_constraint", "clock_high", (0.0, 1.0))], pulse_tables_ns())
    entry = result["tables"]["rise_constraint"]
    assert [r["passed"] for r in entry["first"]] == [True, factor < 1]
    assert (entry["refined"] is None) is (factor < 1)
    assert entry["passed"] is passed and result["passed"] is passed
    if factor > 1:
        assert entry["table"]["index_1"] == pytest.approx([0.01, 0.1, math.sqrt(0.05), 0.5], rel=1e-9)


# Worst error of an arc

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_takes_largest_share(order):
    larger_share = {"error": -3e-12, "bound": 2e-12}
    larger_error = {"error": 4e-12, "bound": 10e-12}
    superseded = {"error": 50e-12, "bound": 2e-12}
    record = {"tables": {
        "rise_constraint": {"first": [superseded], "refined": [larger_share, larger_error][::order]},
        "fall_constraint": {"first": [larger_error, larger_share][::order], "refined": None},
    }}
    worst = unseen.worst_error(record)
    assert worst == pytest.approx({"error_ps": -3.0, "bound_ps": 2.0, "share": 1.5})


# Cost of an unseen part

class CountingSession:
    def __init__(self):
        self.role = "other"
        self.roles = []

    def stats(self):
        return {"runs": len(self.roles), "simulated": len(self.roles),
                "roles": {role: {"runs": self.roles.count(role)} for role in set(self.roles)}}


def test_unseen_part_records_its_cost(tmp_path, monkeypatch):
    session = CountingSession()

    class Counted(Bench):
        current = "other"

        @contextmanager
        def role(self, name):
            before, self.current = self.current, name
            session.role = name
            try:
                yield
            finally:
                self.current = before
                session.role = before

        def constraint_point(self, *args, **kwargs):
            # a nested role, as the bench's reference run takes, and the run after it
            with self.role("reference"):
                session.roles.append(session.role)
            session.roles.append(session.role)
            return super().constraint_point(*args, **kwargs)

    bench = Counted()
    monkeypatch.setattr("flop_slack.characterise.conditions", lambda cv: None)
    monkeypatch.setattr("flop_slack.characterise.flop_bench",
                        lambda cell, where, load, part: (bench, session))
    cell = "sky130_fd_sc_hd__dfxtp_1"
    arc = {"pin": "D", "timing_type": "setup_rising", "tables": tables_ns()}
    (tmp_path / f"{cell}.setup_rise.json").write_text(
        json.dumps({"arcs": [arc], "constraint_load": 2e-15}))

    class Where:
        name = "tt_1v80"

    record = unseen.unseen_part(cell, Where(), "setup_rise", tmp_path)
    # three points in each of two tables, each with one nested reference run
    assert record["transients"] == {"runs": 12, "simulated": 12,
                                    "roles": {"unseen": {"runs": 6}, "reference": {"runs": 6}}}
    assert session.role == "other"
    assert 0 <= record["seconds"] < 60
    assert record["arcs"][0]["passed"]


def test_unseen_part_without_arcs_runs_nothing(tmp_path, monkeypatch):
    def never(*args):
        raise AssertionError("no bench is needed")

    monkeypatch.setattr("flop_slack.characterise.flop_bench", never)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    (tmp_path / f"{cell}.hold_fall.json").write_text(json.dumps({"arcs": [], "failed": [{}]}))

    class Where:
        name = "tt_0v80"

    record = unseen.unseen_part(cell, Where(), "hold_fall", tmp_path)
    assert record["arcs"] == [] and record["transients"]["simulated"] == 0
    assert record["transients"]["roles"] == {} and record["seconds"] >= 0
