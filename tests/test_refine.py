import math

import pytest

from flop_slack.characterise import (NLDM_KEYS, constraint_table, refine, refine_nldm,
                                     refinement_record)
from flop_slack.flop import FlopBench, PointError
from flop_slack.measure import Edge, Thresholds

SLEWS = [10e-12, 40e-12, 160e-12, 640e-12]
LOADS = [1e-15, 4e-15, 16e-15, 64e-15]
CLOCK_SLEWS = [20e-12, 200e-12, 2000e-12]
DATA_SLEWS = [30e-12, 300e-12, 3000e-12]


def bump(t, low, high, height):
    """A parabola of `height` over one interval, zero outside it."""
    if not low < t < high:
        return 0.0
    return height * 4 * (t - low) * (high - t) / (high - low) ** 2


def step_up(t, edge, height):
    return height if t > edge else 0.0


# NLDM refinement
def delay_surface(kink=None, axis=1, key="cell_fall"):
    """Bilinear delays near 500 ps whose corners all differ, with `kink(t)` added to `key`
    along one axis."""
    coefficients = {"cell_rise": (500e-12, 0.10, 1.0e3, 2e12),
                    "cell_fall": (520e-12, 0.15, 0.8e3, 1e12),
                    "rise_transition": (480e-12, 0.20, 1.5e3, 3e12),
                    "fall_transition": (510e-12, 0.05, 1.2e3, 4e12)}
    calls = []

    def measure(x, y):
        calls.append((x, y))
        values = {name: a + b * x + c * y + d * x * y for name, (a, b, c, d) in coefficients.items()}
        if kink is not None:
            values[key] += kink(x if axis == 1 else y)
        return {**values, "step": 1e-12}

    measure.calls = calls
    return measure


@pytest.mark.parametrize("axis", [1, 2])
def test_nldm_kink_gains_its_middle_and_nothing_else(axis):
    index = SLEWS if axis == 1 else LOADS
    low, high = index[1], index[2]
    # 30 ps bump, one halving
    measure = delay_surface(lambda t: bump(t, low, high, 30e-12), axis)
    refined = refine_nldm(measure, SLEWS, LOADS)
    middle = 0.5 * (low + high)
    grown, still = (refined["index_1"], refined["index_2"]) if axis == 1 else \
        (refined["index_2"], refined["index_1"])
    assert grown == sorted(index + [middle])
    assert still == (LOADS if axis == 1 else SLEWS)
    first = refined["rounds"][0]
    assert first[f"axis_{axis}"] == [middle] and first[f"axis_{3 - axis}"] == []
    assert first["missed"] == 4  # the middle on each of the four lines of the other axis
    assert refined["remaining"] == []
    # middle reused, no second run
    assert len(measure.calls) == len(set(measure.calls)) == refined["runs"]


def test_nldm_smooth_surface_adds_nothing():
    refined = refine_nldm(delay_surface(), SLEWS, LOADS)
    assert refined["index_1"] == SLEWS and refined["index_2"] == LOADS
    assert refined["rounds"] == [{"checked": 24, "missed": 0, "axis_1": [], "axis_2": []}]


def test_nldm_point_added_in_the_last_round_is_checked():
    low, high = SLEWS[1], SLEWS[2]
    # 100 ps bump, two halvings
    measure = delay_surface(lambda t: bump(t, low, high, 100e-12), 1)
    once = refine_nldm(measure, SLEWS, LOADS, rounds=1)
    middle = 0.5 * (low + high)
    assert once["index_1"] == sorted(SLEWS + [middle])
    assert {miss["x"] for miss in once["remaining"]} == {0.5 * (low + middle),
                                                         0.5 * (middle + high)}
    assert len(once["remaining"]) == 2 * len(LOADS)
    for miss in once["remaining"]:
        assert miss["axis"] == 1 and miss["key"] == "cell_fall"
        assert miss["error"] == pytest.approx(miss["table"] - miss["direct"])
        assert abs(miss["error"]) > miss["limit"] == pytest.approx(0.02 * miss["direct"])

    twice = refine_nldm(delay_surface(lambda t: bump(t, low, high, 100e-12), 1), SLEWS, LOADS,
                        rounds=2)
    assert twice["remaining"] == []
    assert len(twice["index_1"]) == len(SLEWS) + 3 and twice["index_2"] == LOADS


def test_nldm_record_in_ns_and_pf():
    refined = refine_nldm(delay_surface(lambda t: bump(t, SLEWS[1], SLEWS[2], 100e-12), 1),
                          SLEWS, LOADS, rounds=1)
    record = refinement_record(refined, 1e9, 1e12)
    assert record["rounds"][0]["axis_1"] == pytest.approx([0.5 * (SLEWS[1] + SLEWS[2]) * 1e9])
    for entry, miss in zip(record["remaining"], refined["remaining"]):
        assert entry["x"] == pytest.approx(miss["x"] * 1e9)
        assert entry["y"] == pytest.approx(miss["y"] * 1e12)
        for key in ("table", "direct", "error", "limit"):
            assert entry[key] == pytest.approx(miss[key] * 1e9)
        assert entry["key"] == miss["key"] and entry["axis"] == miss["axis"]


def test_nldm_step_still_missing_after_the_last_round_is_returned():
    # halving never resolves a step
    refined = refine_nldm(delay_surface(lambda t: step_up(t, 50e-12, 100e-12), 1), SLEWS, LOADS)
    assert len(refined["rounds"]) == 3
    assert refined["remaining"]
    assert [miss["x"] for miss in refined["remaining"]] == pytest.approx([55e-12] * len(LOADS))
    assert {miss["y"] for miss in refined["remaining"]} == set(LOADS)


def test_nldm_non_finite_run_raises():
    def measure(x, y):
        return {**{key: 100e-12 for key in NLDM_KEYS}, "cell_rise": math.nan if x > 1e-10 else 1e-10}

    with pytest.raises(PointError):
        refine_nldm(measure, SLEWS, LOADS)


# refine() itself
def test_refine_checks_each_interval_and_line_once():
    """A check whose interval and line did not change is not run again."""
    checks = []

    def node(x, y, guess):
        return {"value": x + 2 * y + bump(x, 2.0, 4.0, 1.0), "runs": 1}

    def check(x, y, table):
        checks.append((x, y))
        return {"passed": abs(table["value"] - node(x, y, None)["value"]) <= 0.3, "runs": 1}

    refined = refine(node, check, [1.0, 2.0, 4.0, 8.0], [1.0, 3.0, 5.0, 7.0], ("value",), 2)
    assert refined["index_1"] == [1.0, 2.0, 3.0, 4.0, 8.0]
    assert refined["index_2"] == [1.0, 3.0, 5.0, 7.0]
    assert len(checks) == len(set(checks))
    # 12 + 12 checks on 4 x 4, then two new intervals on 4 lines and 3 on the new line
    assert [entry["checked"] for entry in refined["rounds"]] == [24, 11]
    assert refined["runs"] == 16 + 4 + 35


def test_refine_first_fill_seeds_from_the_neighbour_and_refill_from_the_coarse_table():
    guesses = {}

    def surface(x, y):
        return 10 * x + y + bump(x, 1.0, 3.0, 4.0)

    def node(x, y, guess):
        guesses[(x, y)] = guess and guess["value"]
        return {"value": surface(x, y)}

    def check(x, y, table):
        return {"passed": abs(table["value"] - surface(x, y)) <= 1.0}

    refine(node, check, [1.0, 3.0], [1.0, 2.0], ("value",), 1)
    # same x, else same y
    assert guesses[(1.0, 1.0)] is None
    assert guesses[(1.0, 2.0)] == 11.0
    assert guesses[(3.0, 1.0)] == 11.0 and guesses[(3.0, 2.0)] == 31.0
    # new node, bilinear seed
    assert guesses[(2.0, 1.0)] == pytest.approx(21.0)
    assert guesses[(2.0, 2.0)] == pytest.approx(22.0)


@pytest.mark.parametrize("index_1", [[1.0], [1.0, 1.0], [1.0, math.nan]])
def test_refine_rejects_a_garbled_index(index_1):
    with pytest.raises(ValueError):
        refine(lambda x, y, g: {"value": 0.0}, lambda x, y, t: {"passed": True}, index_1,
               [1.0, 2.0], ("value",), 1)


# constraint refinement
class SurfaceFlop(FlopBench):
    """A flop whose D must move `surface(clock_slew, data_slew)` or more before the clock to
    be captured, with clock-to-Q `reference_cq` whenever it is. Every run is counted."""

    def __init__(self, surface, reference_cq=400e-12):
        super().__init__(simulate=None, vdd=1.8, fo4=100e-12, thresholds=Thresholds(),
                         step=100e-12 / 16, constraint_load=1e-15)
        self.surface = surface
        self.reference_cq = reference_cq
        self.calls = 0

    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None,
                       cutoff=None):
        self.calls += 1
        if margin >= self.surface(clock_slew, data_slew):
            return Edge(1, time=self.reference_cq, slew=50e-12), True, 0.0
        return Edge(0), False, 0.0


def hold_surface(kink=None, axis=1):
    """Bilinear hold near 50 ps whose corners all differ, with `kink(t)` along one axis."""
    def surface(x, y):
        value = 50e-12 + 0.02 * x - 0.01 * y + 2e7 * x * y
        if kink is not None:
            value += kink(x if axis == 1 else y)
        return value
    return surface


@pytest.mark.parametrize("axis", [1, 2])
def test_constraint_kink_gains_its_middle_and_nothing_else(axis):
    index = CLOCK_SLEWS if axis == 1 else DATA_SLEWS
    low, high = index[1], index[2]
    # The limit is 8 ps (2% of 400 ps). A 20 ps bump misses it, and a quarter of the bump plus
    # the 2 ps bisection does not.
    bench = SurfaceFlop(hold_surface(lambda t: bump(t, low, high, 20e-12), axis))
    table = constraint_table(bench, "hold", False, CLOCK_SLEWS, DATA_SLEWS)
    middle = 0.5 * (low + high)
    grown, still = ("index_1", "index_2") if axis == 1 else ("index_2", "index_1")
    assert table[grown] == pytest.approx([v * 1e9 for v in sorted(index + [middle])])
    assert table[still] == pytest.approx([v * 1e9 for v in (DATA_SLEWS if axis == 1 else CLOCK_SLEWS)])
    record = table["refinement"]
    assert len(record["rounds"]) == 2
    assert record["rounds"][0][f"axis_{axis}"] == pytest.approx([middle * 1e9])
    assert record["rounds"][0][f"axis_{3 - axis}"] == []
    assert record["remaining"] == []
    assert table["runs"] == bench.calls


def test_constraint_separate_indices_keep_their_own_values():
    bench = SurfaceFlop(hold_surface())
    table = constraint_table(bench, "hold", False, CLOCK_SLEWS, DATA_SLEWS)
    assert table["index_1"] == pytest.approx([v * 1e9 for v in CLOCK_SLEWS])
    assert table["index_2"] == pytest.approx([v * 1e9 for v in DATA_SLEWS])
    surface = hold_surface()
    for i, x in enumerate(CLOCK_SLEWS):
        for j, y in enumerate(DATA_SLEWS):
            # passing end, within 2 ps
            assert 0 <= table["values"][i][j] - surface(x, y) * 1e9 <= 2e-3
    assert table["passfail"]["clock_slew"] == pytest.approx(CLOCK_SLEWS[1] * 1e9)
    assert table["passfail"]["data_slew"] == pytest.approx(DATA_SLEWS[1] * 1e9)


def test_constraint_point_added_in_the_last_round_is_checked():
    low, high = CLOCK_SLEWS[1], CLOCK_SLEWS[2]
    # 60 ps bump, one round
    surface = hold_surface(lambda t: bump(t, low, high, 60e-12), 1)
    table = constraint_table(SurfaceFlop(surface), "hold", False, CLOCK_SLEWS, DATA_SLEWS,
                             rounds=1)
    middle = 0.5 * (low + high)
    remaining = table["refinement"]["remaining"]
    assert {round(miss["x"], 9) for miss in remaining} == {round(0.5 * (low + middle) * 1e9, 9),
                                                          round(0.5 * (middle + high) * 1e9, 9)}
    for miss in remaining:
        assert miss["axis"] == 1 and miss["limit"] == pytest.approx(8e-3)
        # table below the boundary
        assert not miss["passes_above"] and not miss["passes_below"]
        direct = surface(miss["x"] * 1e-9, miss["y"] * 1e-9) * 1e9
        assert 0 <= miss["direct"] - direct <= miss["limit"] / 2
        assert miss["error"] == pytest.approx(miss["table"] - miss["direct"])
        assert miss["error"] < -miss["limit"]
        # 5% of the 400 ps clock-to-Q, the unseen-point bound there
        assert miss["bound"] == pytest.approx(20e-3)


def test_constraint_second_round_reuses_measured_misses_as_nodes():
    low, high = CLOCK_SLEWS[1], CLOCK_SLEWS[2]
    surface = hold_surface(lambda t: bump(t, low, high, 60e-12), 1)
    bench = SurfaceFlop(surface)
    calls = []
    measure = bench.constraint_point

    def counted(*args, **kwargs):
        calls.append(args[2:4])
        return measure(*args, **kwargs)

    bench.constraint_point = counted
    table = constraint_table(bench, "hold", False, CLOCK_SLEWS, DATA_SLEWS)
    assert table["refinement"]["remaining"] == []
    assert len(table["refinement"]["rounds"]) == 3
    # every point is bisected once, whether first as a miss or as a node, plus the pass-fail
    points = [point for point in calls]
    assert len(points) - 1 == len(set(points))
    grid = {(x * 1e-9, y * 1e-9) for x in table["index_1"] for y in table["index_2"]}
    assert {(round(x, 18), round(y, 18)) for x, y in grid} <= {
        (round(x, 18), round(y, 18)) for x, y in points}


def test_constraint_miss_whose_error_cannot_be_measured_is_still_returned():
    class Reversed(SurfaceFlop):
        """Cannot bisect off the grid, so the error of a miss cannot be measured."""

        def constraint_point(self, kind, data_rising, clock_slew, data_slew, **kwargs):
            if clock_slew not in CLOCK_SLEWS or data_slew not in DATA_SLEWS:
                raise PointError("no bracket")
            return super().constraint_point(kind, data_rising, clock_slew, data_slew, **kwargs)

    low, high = CLOCK_SLEWS[1], CLOCK_SLEWS[2]
    bench = Reversed(hold_surface(lambda t: bump(t, low, high, 60e-12), 1))
    # no round, so the missed middles never become nodes
    table = constraint_table(bench, "hold", False, CLOCK_SLEWS, DATA_SLEWS, rounds=0)
    remaining = table["refinement"]["remaining"]
    assert remaining and all(miss["direct"] is None and miss["reason"] == "no bracket"
                             for miss in remaining)


@pytest.mark.parametrize("offset, passed, above, below", [
    (8e-12 - 1e-15, True, True, False),     # boundary just inside table + limit
    (8e-12 + 1e-15, False, False, None),    # just past it: the run at table + limit fails
    (-8e-12 + 1e-15, True, True, False),    # just inside table - limit
    (-8e-12 - 1e-15, False, True, True),    # just past it: the run at table - limit passes
])
def test_constraint_check_bracket_just_inside_and_just_past(offset, passed, above, below):
    table = 100e-12
    bench = SurfaceFlop(lambda x, y: table + offset)
    found = bench.constraint_check("hold", False, 1e-10, 1e-10, table, lambda cq: 0.02 * cq)
    assert (found["passed"], found["passes_above"], found["passes_below"]) == (passed, above, below)
    assert found["limit"] == pytest.approx(8e-12) and found["reference_cq"] == 400e-12
    # the reference, then one run when the run above fails, else two
    assert found["runs"] == bench.calls == (2 if above is False else 3)


@pytest.mark.parametrize("limit", [math.nan, 0.0, -1e-12, math.inf])
def test_constraint_check_rejects_a_garbled_limit(limit):
    with pytest.raises(ValueError):
        SurfaceFlop(hold_surface()).constraint_check("hold", False, 1e-10, 1e-10, 50e-12,
                                                     lambda cq: limit)


def test_constraint_check_rejects_a_garbled_table_value():
    with pytest.raises(ValueError):
        SurfaceFlop(hold_surface()).constraint_check("hold", False, 1e-10, 1e-10, math.nan,
                                                     lambda cq: 8e-12)
