"""Each window cut to what its measurement needs, doubled at one point per kind in ngspice.

Doubling must move the result by less than a tenth of the search tolerance, a hundredth of
the bound, so both values are searched to a thousandth of it."""

import dataclasses

import numpy as np
import pytest

from flop_slack.cells import bench_pins, cell as cell_spec
from flop_slack.characterise import DECKS
from flop_slack.flop import FlopBench, LatchBench, bound
from flop_slack.measure import Thresholds
from flop_slack.spice.session import Session

DFXTP, DFRTP, DLXTP = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_2",
                       "sky130_fd_sc_hd__dlxtp_1")
# The latch's open time is not cut. With the cut in place, this test moved the latch setup by
# 0.21 ps on doubling, over a hundredth of its 17.6 ps bound.
# A round FO4 serves these tests, because the bench only scales its windows and step by it.
FO4 = 110e-12
SLEW = 100e-12
# The wait after a setup run is cut only where a slow clock ramp makes it long.
SLOW = 1.5e-9
LOAD = 3.4e-15
# tt at 0.80 V, the lower sample cv, at the top of its slew index: FO4 there is about 11 ns,
# so the slews scale by about 100
LOW_VDD, LOW_FO4, LOW_SCALE = 0.8, 11e-9, 100.0


@pytest.fixture(scope="module")
def benches(extracted, tmp_path_factory):
    cache = tmp_path_factory.mktemp("cache")
    made = {}

    def bench(cell, part, vdd=1.8, fo4=FO4):
        if (cell, part, vdd) not in made:
            spec = cell_spec(cell)
            session = Session((DECKS / f"{cell}.sp").read_text(), name=cell,
                              includes=[extracted(cell)], section="tt", temp=25.0,
                              cache_dir=cache)
            pins = list(spec.pins.values())
            vectors = [f"v({pin})" for pin in pins] + ["v(q)"]

            def simulate(params, step, stop):
                return session.run(params, step, stop, vectors)

            data, held, _ = bench_pins(spec, spec.part(part))
            kind = LatchBench if spec.latch else FlopBench
            made[(cell, part, vdd)] = kind(simulate, vdd, fo4, Thresholds(), fo4 / 16, LOAD,
                                           clock_pin=spec.clock, data_pin=data, held=held)
        return made[(cell, part, vdd)]

    return bench


def doubled(bench, window):
    return dataclasses.replace(bench, windows={window: 2.0})


CONSTRAINTS = [
    (DFXTP, "setup_rise", "setup", True, "store"),
    (DFXTP, "setup_rise", "setup", True, "wait"),
    (DFXTP, "hold_fall", "hold", False, "store"),
    (DFRTP, "recovery_rise", "recovery", True, "store"),
    (DFRTP, "recovery_rise", "recovery", True, "wait"),
    (DFRTP, "removal_rise", "removal", True, "store"),
]


@pytest.mark.parametrize("cell, part, kind, data_rising, window", CONSTRAINTS)
def test_doubled_window_leaves_the_constraint(benches, cell, part, kind, data_rising, window):
    bench = benches(cell, part)
    clock_slew = SLOW if window == "wait" else SLEW
    first = bench.constraint_point(kind, data_rising, clock_slew, SLEW)
    fine = first["bound"] / 1000
    values = []
    for each in (bench, doubled(bench, window)):
        point = each.constraint_point(kind, data_rising, clock_slew, SLEW, tolerance=fine,
                                      guess=first["value"], slope=first["slope"])
        values.append(point["value"])
    assert abs(values[1] - values[0]) < first["bound"] / 100, values


@pytest.mark.parametrize("pulse", ["clock_high", "clock_low"])
def test_doubled_data_move_leaves_the_pulse_width(benches, pulse):
    bench = benches(DFXTP, "pulse_clk")
    first = bench.pulse_point(pulse, 1.0, SLEW)
    fine = first["bound"] / 1000
    values = [each.pulse_point(pulse, 1.0, SLEW, tolerance=fine, guess=first["value"],
                               slope=first["slope"])["value"]
              for each in (bench, doubled(bench, "move"))]
    assert abs(values[1] - values[0]) < first["bound"] / 100, values


@pytest.mark.parametrize("cell", [DFXTP, DLXTP])
@pytest.mark.parametrize("window", ["store", "hold"])
def test_doubled_wait_leaves_the_delays(benches, cell, window):
    bench = benches(cell, "nldm")
    points = [each.delay_point(SLEW, LOAD) for each in (bench, doubled(bench, window))]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        limit = bound(points[0]["cell_rise" if "rise" in key else "cell_fall"]) / 100
        assert abs(points[1][key] - points[0][key]) < limit, (key, points)


@pytest.mark.parametrize("window", ["store", "wait", "move", "hold"])
@pytest.mark.parametrize("scale", [0.0, -1.0, float("nan"), float("inf")])
def test_garbled_window_scale_is_refused(window, scale):
    bench = FlopBench(None, 1.8, FO4, Thresholds(), FO4 / 16, LOAD, windows={window: scale})
    with pytest.raises(ValueError, match="window"):
        bench.window(window)


def test_unknown_window_is_refused():
    with pytest.raises(ValueError, match="no window"):
        FlopBench(None, 1.8, FO4, Thresholds(), FO4 / 16, LOAD).window("settle")


def test_doubled_window_lengthens_the_run(benches):
    # the scale reaches the schedule, so the doubling above is a real one
    bench = benches(DFXTP, "setup_rise")
    stops = [each.constraint_schedule("setup", True, SLOW, SLEW, 0.0, cutoff=400e-12)[0].stop
             for each in (bench, doubled(bench, "wait"), doubled(bench, "store"))]
    settle = bench._q_settle(LOAD)
    assert stops[1] - stops[0] == pytest.approx(settle)
    assert stops[2] - stops[0] == pytest.approx(settle)
    assert np.isfinite(stops).all()


@pytest.mark.parametrize("part, kind, data_rising, window", [
    ("setup_rise", "setup", True, "store"),
    ("setup_rise", "setup", True, "wait"),
    ("hold_fall", "hold", False, "store"),
])
def test_doubled_window_leaves_the_constraint_at_0v80(benches, part, kind, data_rising, window):
    bench = benches(DFXTP, part, LOW_VDD, LOW_FO4)
    clock_slew, data_slew = SLOW * LOW_SCALE, SLEW * LOW_SCALE
    first = bench.constraint_point(kind, data_rising, clock_slew, data_slew)
    fine = first["bound"] / 1000
    values = [each.constraint_point(kind, data_rising, clock_slew, data_slew, tolerance=fine,
                                    guess=first["value"], slope=first["slope"])["value"]
              for each in (bench, doubled(bench, window))]
    assert abs(values[1] - values[0]) < first["bound"] / 100, values


@pytest.mark.parametrize("window", ["store", "hold"])
def test_doubled_wait_leaves_the_delays_at_0v80(benches, window):
    bench = benches(DFXTP, "nldm", LOW_VDD, LOW_FO4)
    heavy = 10 * LOAD
    points = [each.delay_point(SLOW * LOW_SCALE, heavy)
              for each in (bench, doubled(bench, window))]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        limit = bound(points[0]["cell_rise" if "rise" in key else "cell_fall"]) / 100
        assert abs(points[1][key] - points[0][key]) < limit, (key, points)
