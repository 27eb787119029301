"""Quarter-step checks of recovery, removal, latch setup and pulse widths."""

import math

import pytest

from flop_slack.cells import CELLS, cell as cell_spec
from flop_slack.characterise import constraint_step_check, pulse_step_check
from flop_slack.flop import FlopBench, PointError
from flop_slack.measure import Edge, Thresholds

STEP = 4e-12


class PulseBench:
    """A least width of 200 ps at the bench step and a chosen width at a quarter of it, as a
    bisection inside the bracket it is given would find. The bound is 20 ps."""

    step = STEP

    def __init__(self, quarter):
        self.quarter = quarter
        self.calls = []

    def pulse_point(self, pulse, level, slew, guess=None, tolerance=None, step=None, width=None,
                    doublings=12, slope=None):
        self.calls.append({"pulse": pulse, "level": level, "slew": slew, "step": step,
                           "tolerance": tolerance, "width": width, "doublings": doublings})
        value = self.quarter if step == self.step / 4 else 200e-12
        if width is not None and doublings == 0 and abs(value - guess) > width:
            raise PointError("no bracket after 0 doublings")
        return {"value": value, "bound": 20e-12, "reference_cq": 400e-12, "runs": 9}


@pytest.mark.parametrize("quarter, passed", [(201.9e-12, True), (198.1e-12, True),
                                             (202.1e-12, False), (197.9e-12, False)])
def test_pulse_step_check_limit_is_a_tenth_of_the_bound(quarter, passed):
    bench = PulseBench(quarter)
    entry, = pulse_step_check(bench, "reset_low", 1.0, 1e-10, "fall_constraint")
    assert entry["passed"] is passed
    assert entry["limit"] == pytest.approx(2e-12) and entry["resolution"] == pytest.approx(0.2e-12)
    assert entry["quantity"] == "reset_low pulse fall_constraint"
    assert (entry["slew"], entry["level"]) == (1e-10, 1.0)
    # first the table's own bisection, then at the step and at a quarter of it
    assert [call["step"] for call in bench.calls] == [None, STEP, STEP / 4]
    assert all(call["pulse"] == "reset_low" and call["level"] == 1.0 for call in bench.calls)
    assert all(call["doublings"] == 0 for call in bench.calls[1:])


class KindBench:
    """Records the kind, edge and table of each constraint bisection."""

    step = STEP

    def __init__(self):
        self.calls = []

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, **options):
        self.calls.append((kind, data_rising, clock_slew, data_slew))
        return {"value": 100e-12, "bound": 20e-12, "reference_cq": 400e-12, "runs": 5}


@pytest.mark.parametrize("kind, data_rising, table", [("recovery", True, "rise_constraint"),
                                                      ("removal", True, "rise_constraint"),
                                                      ("setup", True, "rise_constraint")])
def test_constraint_step_check_takes_the_kind_and_table_it_is_given(kind, data_rising, table):
    bench = KindBench()
    entry, = constraint_step_check(bench, 1e-10, kind, data_rising, table)
    assert entry["quantity"] == f"{kind} {table}" and entry["passed"]
    assert set(bench.calls) == {(kind, data_rising, 1e-10, 1e-10)}


# which parts carry a check

def test_new_kinds_carry_a_step_check():
    dfrtp, dlxtp = cell_spec("sky130_fd_sc_hd__dfrtp_2"), cell_spec("sky130_fd_sc_hd__dlxtp_1")
    for part in ("recovery_rise", "removal_rise", "pulse_clk", "pulse_reset", "hold_fall"):
        assert dfrtp.part(part).step_checked
    for part in ("setup_rise", "hold_fall", "pulse_gate", "nldm", "data"):
        assert dlxtp.part(part).step_checked
    assert not dfrtp.part("setup_rise").step_checked


@pytest.mark.parametrize("name", CELLS)
def test_every_cell_has_a_delay_and_a_constraint_step_check(name):
    spec = cell_spec(name)
    kinds = {part.kind for part in spec.parts if part.step_checked}
    if spec.clock is None:
        # every arc of a combinational cell is its own delay part
        assert all(part.step_checked for part in spec.parts if part.kind == "logic")
        assert "logic" in kinds
    else:
        assert "nldm" in kinds and "constraint" in kinds


# garbled bracket width of a pulse bisection

class NeverRuns:
    def __call__(self, params, step, stop):
        raise AssertionError("no run may start")


@pytest.mark.parametrize("width", [math.nan, math.inf, 0.0, -1e-12])
def test_garbled_pulse_width_bracket_is_refused(width):
    # the long pulse runs first, so the stand-in passes it and then must not be called again
    bench = FlopBench(NeverRuns(), 1.8, 110e-12, Thresholds(), 110e-12 / 16, 3.4e-15)
    bench.pulse_run = lambda *arguments: (Edge(1, time=400e-12, slew=50e-12), True, 0.0)
    with pytest.raises(ValueError, match="width"):
        bench.pulse_point("clock_high", 1.0, 1e-10, guess=200e-12, width=width)


class SeededBench:
    """Records the guess of each constraint bisection; the value is 100 ps everywhere."""

    step = STEP

    def __init__(self):
        self.guesses = []

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, guess=None, **options):
        self.guesses.append(guess)
        return {"value": 100e-12, "bound": 20e-12, "reference_cq": 400e-12, "runs": 5}


def test_constraint_step_check_starts_from_the_tables_own_node():
    bench = SeededBench()
    node = {"value": 101e-12, "bound": 20e-12, "reference_cq": 400e-12}
    entry, = constraint_step_check(bench, 1e-10, "removal", True, "rise_constraint", first=node)
    # no bisection of its own at the step before the two checked ones
    assert bench.guesses == [101e-12, 101e-12]
    assert entry["passed"] and entry["limit"] == pytest.approx(2e-12)
    bench = SeededBench()
    constraint_step_check(bench, 1e-10, "removal", True, "rise_constraint")
    assert bench.guesses == [None, 100e-12, 100e-12]
