"""Setup, hold, recovery and removal of an edge-triggered flop."""

import math
from typing import Callable

from .bench import (FAST_FO4, LONG_MARGIN_FO4, PUSHOUT, PointError, Schedule, bound,
                    constraint_reference)
from .bisect import BisectError, search
from .measure import edge, settled, stays, still
from .stimulus import Waveform

SHORTEST_LOW_FO4 = 10.0
# A stays run that ends with Q still moving inside its band is run again with six settling
# times, because near the boundary a metastable Q can drift for several (doc/design.rst,
# Pass rules). Q is at rest when it moves by at most 1% of the swing over the last quarter
# of the settling time.
STAYS_STRETCH = 6.0
REST_SHARE = 0.25
REST_DRIFT = 0.01
# reach of a seeded search, in tolerances
SEED_REACH = 4.0
# Two reference runs at the ends of the other slew axis serve every point between them when
# they move the constraint by at most a hundredth of the bound, a tenth of the tolerance.
SHARE_LIMIT = 0.01
# Distances outside this band carry no place for the search: a Q delay within 0.5% of the
# reference lies on the flat part of the pushout curve, and one past 1.55 times it near
# metastability, where the curve is far from straight.
DISTANCE_BAND = (-0.045, 0.5)

# constraint kinds of an edge-triggered flop: (schedule, pass rule, reference kind)
# Recovery is a setup of the clear pin and removal a hold of it. Q must switch under the
# pushout rule; under the stays rule it must keep its value, and the bound scales with the
# clock-to-Q of the kind that switches it.
FLOP_KINDS = {
    "setup": ("setup", "pushout", "setup"),
    "hold": ("hold", "pushout", "hold"),
    "recovery": ("setup", "pushout", "recovery"),
    "removal": ("hold", "stays", "recovery"),
    # an enable pin that leaves Q at its stored value: falling before the edge, rising after
    "setup_keep": ("setup", "stays", "hold"),
    "hold_keep": ("hold", "stays", "setup"),
}


class ConstraintArcs:
    """Constraint points of a bench (mixed into FlopBench).

    `shared_span`, when set to the least and greatest slew of a table, lets one reference
    run serve every point of a clock slew (a latch: of a data slew) where the references
    at the two ends of the span agree within SHARE_LIMIT of the bound."""

    kinds = FLOP_KINDS
    shared_span = None
    # the slew axis a reference does not depend on, data for a flop
    shared_axis = "data"

    # stimulus
    def constraint_schedule(self, kind: str, data_rising: bool, clock_slew: float,
                            data_slew: float, margin: float, stretch: float = 1.0,
                            cutoff: float | None = None):
        """Stimulus for one setup or hold run. `stretch` lengthens the wait for Q at the end.

        Setup moves the D edge that writes the new value, `margin` before the active edge.
        Hold moves the D edge that undoes it, `margin` after the active edge. The first
        active edge is fast and only stores the old value, and Q gets its settling time to
        follow it. A setup run under the pushout rule ends `cutoff`, the latest Q may cross,
        plus Q's settling time after the active edge.
        """
        long = LONG_MARGIN_FO4 * self.fo4
        data_ramp = self.thresholds.ramp_time(data_slew)
        before_edge = 0.0 if data_rising else 1.0

        # The low time before a setup edge and the wait after a hold edge shrink with the
        # margin. The low time stays at SHORTEST_LOW_FO4 or more to keep the clock pulse wide.
        if kind == "setup":
            stored_level, active_level = before_edge, 1.0 - before_edge
            before = max(SHORTEST_LOW_FO4 * self.fo4, margin) + data_ramp
            after = 0.0
        elif kind == "hold":
            stored_level, active_level = 1.0 - before_edge, before_edge
            before = long + 2 * data_ramp
            after = max(margin, 0.0) + data_ramp
        else:
            raise ValueError(f"unknown constraint kind {kind!r}")
        captured = self._captured(stored_level, active_level)
        q_settle = self._q_settle(self.constraint_load)
        settle = q_settle + self.thresholds.ramp_time(clock_slew)
        wait = settle + (stretch - 1.0) * q_settle
        if cutoff is not None and kind == "setup":
            if not (math.isfinite(cutoff) and cutoff > 0):
                raise ValueError(f"cutoff {cutoff!r} is not a finite positive time")
            wait = min(wait, cutoff + self.window("wait") * q_settle)
        store = self.window("store") * q_settle
        # side pins move from their storing levels while the clock is still high
        moved = {pin: level for pin, level in self.prelude.items()
                 if level != (stored_level if pin == self.data_pin else self.held[pin])}
        fast = self.thresholds.ramp_time(FAST_FO4 * self.fo4)
        prelude_time = fast + 2 * self.fo4 if moved else 0.0
        halves = [store + prelude_time, before + 2 * self.fo4, after + wait]
        clock, rising, falling = self._clock_train(clock_slew, halves, 4 * self.fo4,
                                                   first_slew=FAST_FO4 * self.fo4)
        reference = constraint_reference(Schedule(clock, Waveform(0.0), 0.0, rising, falling))
        stop = reference + after + wait
        move_time = 4 * self.fo4 + fast + store
        others = {pin: Waveform(level).ramp(move_time, fast, self.held[pin])
                  for pin, level in moved.items() if pin != self.data_pin}

        # data pin waveform
        if self.data_pin in moved:
            data = Waveform(moved[self.data_pin]).ramp(move_time, fast, stored_level)
        else:
            data = Waveform(stored_level)
        if kind == "setup":
            self._data_ramp(data, reference - margin, data_slew, active_level)
        else:
            # captured value, then hold edge
            self._data_ramp(data, reference - long - data_ramp, data_slew, active_level)
            self._data_ramp(data, reference + margin, data_slew, stored_level)
        return Schedule(clock, data, stop, rising, falling, wait, others), captured, reference

    def _captured(self, stored_level: float, active_level: float) -> float:
        """Q's level after the active edge when the data pin is at `active_level` there,
        having stored with it at `stored_level` (and the prelude's levels). Without a
        next_state the data pin is D itself."""
        if self.next_state is None:
            return active_level
        storing = {**self.held, self.data_pin: stored_level, **self.prelude}
        stored = self.next_state(storing, None)
        if stored is None:
            raise ValueError(f"the storing edge leaves Q unknown with levels {storing}")
        return float(self.next_state({**self.held, self.data_pin: active_level}, stored))

    def _kind(self, kind: str) -> tuple:
        if kind not in self.kinds:
            raise ValueError(f"unknown constraint kind {kind!r}")
        return self.kinds[kind]

    # one run and its verdict
    def constraint_run(self, kind, data_rising, clock_slew, data_slew, margin, step=None,
                       cutoff=None):
        """One run at `margin`: (Q edge after the reference, whether Q ends or stays as the
        kind's rule needs, the reference time that delays count from)."""
        schedule_kind, rule, _ = self._kind(kind)

        def attempt(stretch):
            try:
                schedule, captured, reference = self.constraint_schedule(
                    schedule_kind, data_rising, clock_slew, data_slew, margin, stretch, cutoff)
            except ValueError as error:
                raise PointError(f"{kind} margin {margin:g} s gives no valid stimulus: {error}")
            time, q = self._q(self._run(schedule, self.constraint_load, step))
            found = edge(time, q, self.vdd, captured == 1.0, self.thresholds, reference,
                         schedule.stop)
            return found, time, q, schedule, captured * self.vdd, reference, reference

        return self._judged(rule, attempt, f"{kind} margin {margin:g} s")

    def _judged(self, rule, attempt, label):
        """(Q edge, verdict, reference) of `attempt(stretch)`, which runs once and returns
        (Q edge, time, Q, schedule, Q's target level, start of the stays window, reference).

        A pushout or pass-fail run is judged by where Q ends. A stays run still moving inside
        its band is run again with STAYS_STRETCH. If Q still moves then, it has not been shown
        to keep its value, so the run fails, which moves the boundary to the safe side, and
        the run is listed in `undecided`."""
        for stretch in (1.0, STAYS_STRETCH):
            found, time, q, schedule, target, start, reference = attempt(stretch)
            if rule != "stays":
                return found, settled(time, q, schedule.stop, target, self.vdd), reference
            holds = self._stays(time, q, start, schedule, target)
            if holds is not None:
                return found, holds, reference
        self.undecided.append(
            f"{label}: Q still moving inside its band {STAYS_STRETCH:g} settling times after "
            f"the last input edge")
        return found, False, reference

    def _stays(self, time, q, start, schedule: Schedule, target: float) -> bool | None:
        """The stays rule: False once Q has left the band around `target`, True when it has
        also come to rest by the end of the run, None while it still moves inside the band.

        Leaving the band is final, because a longer run repeats the same waveform up to the
        old end."""
        if not stays(time, q, start, schedule.stop, target, self.vdd):
            return False
        tail = REST_SHARE * schedule.settle
        if not tail > 0:
            raise ValueError(f"schedule has no settling time to judge rest by: {schedule.settle!r}")
        return True if still(time, q, schedule.stop - tail, schedule.stop, self.vdd,
                             REST_DRIFT) else None

    # reference clock-to-Q
    def reference_delay(self, kind, data_rising, clock_slew, data_slew, step=None) -> float:
        """Clock-to-Q of the kind's switching run at the long margin: the pushout reference,
        and the scale of the bound for a kind whose rule keeps Q still.

        Within `shared_span`, at the bench step, the runs at the span's two ends decide
        whether one reference serves the whole span (see the class)."""
        reference_kind = self._kind(kind)[2]
        shared = self._shared_reference(kind, reference_kind, data_rising, clock_slew, data_slew,
                                        step)
        if shared is not None:
            return shared
        return self._reference_run(reference_kind, data_rising, clock_slew, data_slew, step)

    def _reference_run(self, reference_kind, data_rising, clock_slew, data_slew, step):
        memo = self._references
        key = (reference_kind, data_rising, clock_slew, data_slew, step)
        if key in memo:
            return memo[key]
        long = LONG_MARGIN_FO4 * self.fo4
        with self.role("reference"):
            found, holds, reference = self.constraint_run(reference_kind, data_rising, clock_slew,
                                                          data_slew, long, step)
        self._reference_runs += 1
        if not found.found or not holds:
            raise PointError(f"{reference_kind} reference run with {long:g} s margin does not "
                             f"switch Q ({found.count} Q crossings, settled {holds})")
        delay = found.time - reference
        if not math.isfinite(delay) or delay <= 0:
            raise PointError(f"{reference_kind} reference clock-to-Q is {delay!r} s")
        memo[key] = delay
        return delay

    def _shared_reference(self, kind, reference_kind, data_rising, clock_slew, data_slew, step):
        if step is not None or self.shared_span is None:
            return None
        low, high = self.shared_span
        moving = data_slew if self.shared_axis == "data" else clock_slew
        if not low <= moving <= high:
            return None

        def at(slew):
            if self.shared_axis == "data":
                return self._reference_run(reference_kind, data_rising, clock_slew, slew, None)
            return self._reference_run(reference_kind, data_rising, slew, data_slew, None)

        # Under the pushout rule a reference off by d moves the boundary by 1.05 d over the
        # slope of clock-to-Q against the margin, taken at the nearest node searched so far.
        held = clock_slew if self.shared_axis == "data" else data_slew
        gain = None
        if self._kind(kind)[1] == "pushout":
            slopes = self._slopes.get((kind, data_rising), [])
            if not slopes:
                return None
            gain = PUSHOUT / min(slopes, key=lambda entry: abs(entry[0] - held))[1]
        ends = at(low), at(high)
        moved = abs(ends[0] - ends[1]) * (gain or 1.0)
        shared = moved <= SHARE_LIMIT * bound(min(ends))
        self.reference_log[(kind, data_rising, held)] = {"low": ends[0], "high": ends[1],
                                                         "gain": gain, "shared": shared}
        return ends[0] if shared else None

    def reference_runs(self) -> int:
        """Reference runs made so far, memoised ones counted once."""
        return self._reference_runs

    # pass rules
    def _probe(self, kind, data_rising, clock_slew, data_slew, reference_cq, rule, step):
        """(passes, distance) of a run at a given margin under `rule` (the kind's own when
        None) against `reference_cq`. The distance is the pushout rule's excess delay as a
        share of the reference, and None under the other rules."""
        rule = rule or self._kind(kind)[1]
        if rule not in ("pushout", "passfail", "stays"):
            raise ValueError(f"unknown constraint rule {rule!r}")
        cutoff = PUSHOUT * reference_cq if rule == "pushout" else None

        def passes(margin):
            found, holds, reference = self.constraint_run(kind, data_rising, clock_slew,
                                                          data_slew, margin, step, cutoff=cutoff)
            if rule in ("passfail", "stays"):
                return bool(holds), None
            if not (found.found and holds):
                return False, None
            distance = (found.time - reference - PUSHOUT * reference_cq) / reference_cq
            informative = DISTANCE_BAND[0] < distance < DISTANCE_BAND[1]
            return distance <= 0, distance if informative else None

        return passes

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, rule=None,
                         tolerance=None, step=None, guess=None, width=None,
                         doublings=12, slope=None, known=()) -> dict:
        """The margin at which `rule` turns from pass to fail.

        Without a guess the search starts at the long margin and reaches down to minus half
        of it. A guess (a neighbour's value, the table's, or a seed) starts it there, looking
        `width`, or four tolerances, either side before doubling. `slope` and `known` runs
        of the same probe help it place its runs (bisect.search).
        """
        for name, number in (("tolerance", tolerance), ("width", width)):
            if number is not None and not (math.isfinite(number) and number > 0):
                raise ValueError(f"{name} must be finite and positive, not {number!r}")
        if guess is not None and not math.isfinite(guess):
            raise ValueError(f"guess must be finite, not {guess!r}")
        before = self.reference_runs()
        reference_cq = self.reference_delay(kind, data_rising, clock_slew, data_slew, step)
        limit = bound(reference_cq)
        if tolerance is None:
            tolerance = limit / 10
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq, rule, step)

        # search start
        long = LONG_MARGIN_FO4 * self.fo4
        floor = -0.5 * long
        if guess is None:
            start, reach = long, 1.5 * long
        else:
            # the long margin passes by definition
            start, reach = min(max(guess, floor), long), width or SEED_REACH * tolerance
        label = (f"{kind} {'rise' if data_rising else 'fall'} at clock slew {clock_slew:g} s, "
                 f"data slew {data_slew:g} s")
        try:
            boundary = search(passes, start, tolerance, reach, floor=floor, slope=slope,
                              known=known, max_doublings=doublings)
        except BisectError as error:
            boundary = self._below_floor(kind, passes, error, floor, tolerance, doublings, label)
        except RuntimeError as error:
            raise PointError(f"{label}: {error}")
        if boundary.slope is not None and step is None:
            held = clock_slew if self.shared_axis == "data" else data_slew
            self._slopes.setdefault((kind, data_rising), []).append(
                (held, -boundary.slope * reference_cq))
        return {"value": boundary.value, "reference_cq": reference_cq, "bound": limit,
                "runs": boundary.runs + self.reference_runs() - before,
                "history": boundary.history, "slope": boundary.slope,
                "probes": boundary.probes}

    def _below_floor(self, kind, passes, error, floor, tolerance, doublings, label):
        """A hold that still passes at the floor of minus half the long margin is searched
        again down to the long margin itself, the least offset the hold schedule can place
        while its two data ramps do not overlap. A slow data ramp at a low supply puts the
        hold of the enable flop there (edfxtp_1 at tt_0v80, 161 ns of D slew)."""
        long = LONG_MARGIN_FO4 * self.fo4
        deepest = -long + tolerance
        if not (str(error).startswith(f"passes at the floor {floor:g}")
                and self._kind(kind)[0] == "hold" and deepest < floor):
            raise PointError(f"{label}: {error}")
        try:
            boundary = search(passes, floor, tolerance, floor - deepest, floor=deepest,
                              known=[(floor, True, None)], max_doublings=doublings)
        except RuntimeError as again:
            raise PointError(f"{label}: {error}; below the floor: {again}")
        boundary.history = list(error.history) + boundary.history
        return boundary

    def constraint_check(self, kind, data_rising, clock_slew, data_slew, table,
                         limit: Callable[[float], float], step=None) -> dict:
        """Whether the kind's boundary lies within `limit(reference_cq)` of `table`: a run
        passes at table + limit and fails at table - limit. A failing run at table + limit
        decides the miss alone, so the second run is then not made (passes_below None). The
        runs are returned as `probes`, so a search at the same point can start from them."""
        if not math.isfinite(table):
            raise ValueError(f"table value must be finite, not {table!r}")
        before = self.reference_runs()
        reference_cq = self.reference_delay(kind, data_rising, clock_slew, data_slew, step)
        width = limit(reference_cq)
        if not (math.isfinite(width) and width > 0):
            raise ValueError(f"check limit must be finite and positive, not {width!r}")
        passes = self._probe(kind, data_rising, clock_slew, data_slew, reference_cq, None, step)
        above = passes(table + width)
        probes = [(table + width, *above)]
        below = (None, None)
        if above[0]:
            below = passes(table - width)
            probes.append((table - width, *below))
        return {"passed": above[0] and not below[0], "reference_cq": reference_cq,
                "limit": width, "passes_above": above[0], "passes_below": below[0],
                "probes": probes, "runs": len(probes) + self.reference_runs() - before}


class WorstOf:
    """Constraint points as the worst over several side states, each on its own bench.

    A boundary is the largest of the states' boundaries. A check passes when every state
    passes at table + limit and one fails at table - limit, each against its own limit. The
    benches share one session, so the first one's role serves all."""

    def __init__(self, benches: dict):
        if len(benches) < 2:
            raise ValueError("the worst of side states needs two or more")
        self.benches = dict(benches)
        first = next(iter(self.benches.values()))
        self.step = first.step
        self.role = first.role

    @property
    def undecided(self) -> list:
        return [entry for bench in self.benches.values() for entry in bench.undecided]

    @property
    def reference_log(self) -> dict:
        log = {}
        for name, bench in self.benches.items():
            for (kind, rising, held), entry in bench.reference_log.items():
                log[(kind, rising, held, name)] = entry
        return log

    def constraint_point(self, kind, data_rising, clock_slew, data_slew, known=None,
                         **options) -> dict:
        points = {}
        for name, bench in self.benches.items():
            own = (known or {}).get(name, ()) if isinstance(known, dict) else ()
            points[name] = bench.constraint_point(kind, data_rising, clock_slew, data_slew,
                                                  known=own, **options)
        worst = max(points, key=lambda name: points[name]["value"])
        return {**points[worst], "state": worst,
                "states": {name: point["value"] for name, point in points.items()},
                "runs": sum(point["runs"] for point in points.values())}

    def constraint_check(self, kind, data_rising, clock_slew, data_slew, table, limit,
                         step=None) -> dict:
        checks, runs = {}, 0
        above, below, binding = True, True, None
        for name, bench in self.benches.items():
            check = bench.constraint_check(kind, data_rising, clock_slew, data_slew, table,
                                           limit, step)
            checks[name] = check
            runs += check["runs"]
            if not check["passes_above"]:
                above, binding = False, name
                break
            if not check["passes_below"] and binding is None:
                below, binding = False, name
        binding = binding or max(checks, key=lambda name: checks[name]["reference_cq"])
        chosen = checks[binding]
        return {"passed": above and not below, "reference_cq": chosen["reference_cq"],
                "limit": chosen["limit"], "passes_above": above,
                "passes_below": below if above else None,
                "probes": {name: check["probes"] for name, check in checks.items()},
                "runs": runs, "state": binding}
