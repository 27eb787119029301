import dataclasses
import math
import re
import subprocess

import numpy as np
import pytest

from flop_slack import config
from flop_slack.characterise import DECKS, measure_fo4
from flop_slack.flop import (LONG_MARGIN_FO4, PUSHOUT, FlopBench, LatchBench, PointError,
                             UnsettledError, pin_capacitances)
from flop_slack.kit import model_lib
from flop_slack.measure import Edge, Thresholds
from flop_slack.spice.session import Session
from flop_slack.stimulus import BREAKPOINTS

CELL = "sky130_fd_sc_hd__dfxtp_1"
# A round FO4 serves these tests, because the bench only scales its windows and step by it.
FO4 = 110e-12
SLEW = 100e-12
LOAD = 3.4e-15


@pytest.fixture(scope="module")
def netlists(extracted):
    return {cell: extracted(cell) for cell in (CELL, "sky130_fd_sc_hd__inv_1")}


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    session = Session((DECKS / f"{CELL}.sp").read_text(), name=CELL, includes=[netlists[CELL]],
                      section="tt", temp=25.0, cache_dir=tmp_path_factory.mktemp("cache"))

    def simulate(params, step, stop):
        return session.run(params, step, stop, ["v(clk)", "v(d)", "v(q)", "i(vclk)", "i(vd)"])

    return FlopBench(simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_deep_violation_fails_and_ample_margin_passes(bench, kind, data_rising):
    long = LONG_MARGIN_FO4 * FO4
    found, holds, _ = bench.constraint_run(kind, data_rising, SLEW, SLEW, -0.5 * long)
    assert found.count == 0 and not holds
    found, holds, _ = bench.constraint_run(kind, data_rising, SLEW, SLEW, long)
    assert found.found and holds


def test_pushout_constraint_sits_at_five_percent(bench):
    point = bench.constraint_point("hold", False, SLEW, SLEW)
    reference = point["reference_cq"]
    tolerance = max(2e-12, 0.05 * reference) / 10

    # just inside, then just outside
    found, holds, clock = bench.constraint_run("hold", False, SLEW, SLEW, point["value"])
    assert found.found and holds and found.time - clock <= PUSHOUT * reference
    found, holds, clock = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] - 2 * tolerance)
    assert not (found.found and holds) or found.time - clock > PUSHOUT * reference


def test_passfail_offset_against_direct_runs_either_side(bench):
    point = bench.constraint_point("hold", False, SLEW, SLEW, rule="passfail")
    step = 1e-12
    _, holds_after, _ = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] + step)
    _, holds_before, _ = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] - step)
    assert holds_after and not holds_before

    # pushout needs more margin
    pushout = bench.constraint_point("hold", False, SLEW, SLEW)
    assert pushout["value"] > point["value"]


def test_write_one_and_write_zero_hold_differ(bench):
    # catches a swapped data edge
    falling = bench.constraint_point("hold", False, SLEW, SLEW)["value"]
    rising = bench.constraint_point("hold", True, SLEW, SLEW)["value"]
    assert abs(falling - rising) > 1e-12


def test_fo4_against_ngspice_measure(netlists, tmp_path, monkeypatch):
    """FO4 from our session and edge code, against ngspice's own .meas on the same chain."""
    monkeypatch.setattr("flop_slack.characterise.netlist", lambda cell: netlists[cell])
    monkeypatch.setattr("flop_slack.characterise.BUILD", tmp_path)
    cv = config.corner_voltage("tt_1v80")
    ours = measure_fo4(cv)["fo4"]

    step = ours / 64
    start, ramp = 10 * ours, 4 * ours
    fall = start + ramp + 60 * ours
    stop = fall + ramp + 60 * ours
    body = (DECKS / "fo4.sp").read_text().splitlines()
    deck = [body[0], f".lib {model_lib()} tt", ".temp 25", f".include {netlists['sky130_fd_sc_hd__inv_1']}",
            *body[1:],
            f".param vdd=1.8 in_t1={start} in_t2={start + ramp} in_t3={fall} in_t4={fall + ramp}",
            f".tran {step} {stop} 0 {step}",
            ".meas tran fall_delay trig v(n2) val=0.9 rise=1 targ v(n3) val=0.9 fall=1",
            ".meas tran rise_delay trig v(n2) val=0.9 fall=1 targ v(n3) val=0.9 rise=1",
            ".end"]
    path = tmp_path / "fo4_meas.sp"
    path.write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=300).stdout
    values = {name: float(value) for name, value in
              re.findall(r"^(fall_delay|rise_delay)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}
    assert set(values) == {"fall_delay", "rise_delay"}, output[-2000:]
    assert ours == pytest.approx(0.5 * (values["fall_delay"] + values["rise_delay"]), rel=0.02)


def test_fast_edge_is_run_again_at_a_finer_step(bench):
    # a fresh bench, without the step hints of earlier tests
    bench = dataclasses.replace(bench)
    # light load, fast edges
    light = bench.delay_point(10e-12, 0.5e-15)
    coarse = bench.delay_point(10e-12, 0.5e-15, step=bench.step)
    # tenth of the faster edge
    assert light["step"] == pytest.approx(
        min(coarse["rise_transition"], coarse["fall_transition"]) / 10)
    assert light["step"] < bench.step
    heavy = bench.delay_point(SLEW, 20e-15)
    assert heavy["step"] == bench.step
    # the same light load at another slew starts at the finer step and runs once
    calls = []
    simulate = bench.simulate
    bench.simulate = lambda *args: calls.append(args[1]) or simulate(*args)
    again = bench.delay_point(2 * SLEW, 0.5e-15)
    assert calls[0] == light["step"] and again["step"] <= light["step"] * 1.01


# stand-in benches, no ngspice
def clock_rises(params):
    """50% times of the rising clock ramps in a run's parameters."""
    times = [0.0] + [params[f"clk_t{k}"] for k in range(1, BREAKPOINTS)]
    levels = [params[f"clk_v{k}"] for k in range(BREAKPOINTS)]
    return [0.5 * (times[k - 1] + times[k]) for k in range(1, len(times))
            if levels[k - 1] == 0.0 and levels[k] == 1.0]


class QRuns:
    """Stand-in transient: Q rises 300 ps after the second rising clock edge and falls 300 ps
    after the third. A run listed as unsettled leaves Q at 60% of the supply after rising."""

    def __init__(self, unsettled):
        self.unsettled = list(unsettled)
        self.stops = []

    def __call__(self, params, step, stop):
        self.stops.append(stop)
        high = 0.6 if self.unsettled[len(self.stops) - 1] else 1.0
        rises = clock_rises(params)
        vdd = params["vdd"]
        times = [0.0]
        values = [0.0]
        for clock, level_from, level_to in ((rises[1], 0.0, high), (rises[2], high, 0.0)):
            times += [clock + 250e-12, clock + 350e-12]
            values += [level_from * vdd, level_to * vdd]
        times.append(stop)
        values.append(0.0)
        return {"time": np.array(times), "v(q)": np.array(values)}


def stand_in_bench(simulate):
    return FlopBench(simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD)


def test_unsettled_run_is_run_again_with_twice_the_wait():
    runs = QRuns([True, False])
    bench = stand_in_bench(runs)
    load = 2e-15
    point = bench.delay_point(SLEW, load, step=bench.step)
    assert len(runs.stops) == 2
    # the storing wait, the high phase after the rise and the wait after the fall double
    assert runs.stops[1] - runs.stops[0] == pytest.approx(3 * bench._q_settle(load))
    assert point["cell_rise"] == pytest.approx(300e-12)
    assert point["cell_fall"] == pytest.approx(300e-12)


def test_second_unsettled_run_fails():
    runs = QRuns([True, True, False])
    with pytest.raises(UnsettledError):
        stand_in_bench(runs).delay_point(SLEW, 2e-15, step=FO4 / 16)
    assert len(runs.stops) == 2


def test_settled_first_run_is_not_repeated():
    runs = QRuns([False, False])
    stand_in_bench(runs).delay_point(SLEW, 2e-15, step=FO4 / 16)
    assert len(runs.stops) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitances_take_the_larger_of_each_edge(order):
    low_side = {"rise_capacitance": 2.0e-15, "fall_capacitance": 1.0e-15}
    high_side = {"rise_capacitance": 1.5e-15, "fall_capacitance": 3.0e-15}
    picked = pin_capacitances([low_side, high_side][::order])
    assert picked == {"rise_capacitance": 2.0e-15, "fall_capacitance": 3.0e-15}


@pytest.mark.parametrize("states", [
    [],
    [{"rise_capacitance": 1e-15, "fall_capacitance": math.nan}],
    [{"rise_capacitance": 1e-15, "fall_capacitance": 1e-15},
     {"rise_capacitance": -1e-15, "fall_capacitance": 1e-15}],
    [{"rise_capacitance": 1e-15}],
])
def test_pin_capacitances_reject_missing_or_garbled_states(states):
    with pytest.raises((ValueError, KeyError)):
        pin_capacitances(states)


class CaptureFlop(FlopBench):
    """Captures at a margin of 50 ps or more with the given clock-to-Q, and counts its runs."""

    def __init__(self, reference_cq=400e-12):
        super().__init__(None, 1.8, FO4, Thresholds(), FO4 / 16, LOAD)
        self.reference_cq = reference_cq
        self.calls = 0

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None,
                       cutoff=None):
        self.calls += 1
        if margin >= 50e-12:
            return Edge(1, time=self.reference_cq, slew=50e-12), True, 0.0
        return Edge(0), False, 0.0


def test_capture_flop_bisects_to_its_boundary():
    point = CaptureFlop().constraint_point("hold", False, SLEW, SLEW)
    assert 0 <= point["value"] - 50e-12 <= point["bound"] / 10


@pytest.mark.parametrize("reference_cq", [math.nan, math.inf, 0.0, -100e-12])
def test_garbled_reference_clock_to_q_raises(reference_cq):
    with pytest.raises(PointError, match="reference clock-to-Q"):
        CaptureFlop(reference_cq).constraint_point("hold", False, SLEW, SLEW)


@pytest.mark.parametrize("name", ["tolerance", "width"])
@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0, -1e-12])
def test_garbled_tolerance_or_width_raises_before_any_run(name, value):
    bench = CaptureFlop()
    with pytest.raises(ValueError, match=name):
        bench.constraint_point("hold", False, SLEW, SLEW, guess=60e-12, **{name: value})
    assert bench.calls == 0


@pytest.mark.parametrize("width", [None, 30e-12])
def test_guess_starts_the_search_at_it_and_reaches_width_below(width):
    # bound 5% of 400 ps, so the default reach is four tolerances, 8 ps
    bench = CaptureFlop()
    point = bench.constraint_point("hold", False, SLEW, SLEW, guess=60e-12, width=width)
    reach = width or 8e-12
    assert [margin for margin, _ in point["history"][:2]] == pytest.approx(
        [60e-12, 60e-12 - reach])
    assert 0 <= point["value"] - 50e-12 <= point["bound"] / 10


def pin_wave(params, pin, time):
    """A pin's level, as a share of the supply, from a run's parameters."""
    times = [0.0] + [params[f"{pin}_t{k}"] for k in range(1, BREAKPOINTS)]
    levels = [params[f"{pin}_v{k}"] for k in range(BREAKPOINTS)]
    return np.interp(time, times, levels)


def gate_latch(params, step, stop):
    """Stand-in latch on the clock pin: Q follows D 100 ps late while the clock is above half
    the supply, and holds otherwise."""
    time = np.arange(0.0, stop, 2e-12)
    late = time - 100e-12
    transparent = pin_wave(params, "clk", late) > 0.5
    data = pin_wave(params, "d", late)
    q = np.empty_like(time)
    q[0] = data[0]
    for k in range(1, len(time)):
        q[k] = data[k] if transparent[k] else q[k - 1]
    return {"time": time, "v(q)": params["vdd"] * q}


@pytest.mark.parametrize("slew", [10e-12, 500e-12, 1.5e-9])
@pytest.mark.parametrize("level", [0.0, 1.0])
def test_gate_pulse_moves_d_while_the_latch_is_closed(slew, level):
    # a latch passes a D edge during the storing pulse at once, so Q would move too early
    bench = LatchBench(gate_latch, 1.8, FO4, Thresholds(), FO4 / 16, LOAD)
    width = LONG_MARGIN_FO4 * FO4 + bench.pulse_shape(slew, True)["full"]
    found, holds, reference = bench.pulse_run("clock_high", level, slew, width)
    assert found.found and holds
    assert found.time - reference == pytest.approx(100e-12, abs=5e-12)
