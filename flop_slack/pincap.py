"""Second measure of a pin's capacitance: the capacitor that gives an inv_1 driver the same delay."""

import json
import math

from .bisect import bisect
from .characterise import BUILD, conditions, open_session
from .measure import edge

# The equal-delay load leaves out the Miller charge drawn after the pin crosses 50%, so it
# sits below the charge measure (doc/results.rst gives the measured ratios and their run).
# The band still fails a charge measure that is off by a factor of 2.
LOWEST_RATIO, HIGHEST_RATIO = 0.6, 1.2


def equivalent_load(session, cv, pin, level_other, levels, fo4):
    ramp = 2 * fo4
    start, settle = 4 * fo4, 40 * fo4
    fall = start + ramp + settle
    stop = fall + ramp + settle
    base = {"vdd": cv.volts, "in_t1": start, "in_t2": start + ramp, "in_t3": fall,
            "in_t4": fall + ramp, "clk_level": level_other, "d_level": level_other}
    node = f"v(pin_{pin.lower()})"

    def delays(cx):
        waves = session.run({**base, "cx": cx}, fo4 / 32, stop, [node, "v(load)"])
        out = {}
        # falling pin, then rising pin
        for name, window, rising in (("fall", (start, fall), False), ("rise", (fall, stop), True)):
            pin_edge = edge(waves["time"], waves[node], cv.volts, rising, levels, *window)
            cap_edge = edge(waves["time"], waves["v(load)"], cv.volts, rising, levels, *window)
            if not (pin_edge.found and cap_edge.found):
                raise RuntimeError(f"no single edge at {name} with cx = {cx:g} F")
            out[name] = (pin_edge.time, cap_edge.time)
        return out

    # equal-delay bisection per edge
    result = {}
    for name in ("rise", "fall"):
        # lighter than the pin passes
        def lighter(cx):
            pin_time, cap_time = delays(cx)[name]
            return cap_time <= pin_time

        boundary = bisect(lighter, passing=0.1e-15, failing=20e-15, tolerance=0.005e-15)
        result[f"{name}_capacitance"] = boundary.value * 1e12
    return result


def check_pin(cell, pin, cv) -> int:
    record = json.loads((BUILD / "char" / cv.name / f"{cell}.json").read_text())
    charge = record["pins"][pin]
    where = conditions(cv)
    session = open_session(f"pincap_{cell.split('__')[1]}.sp", ["sky130_fd_sc_hd__inv_1", cell], cv)
    level = side_level(charge.get("states"))
    equal_delay = equivalent_load(session, cv, pin, level, where.thresholds, where.fo4["fo4"])
    print(f"{cell} {pin} at {cv.name}: edge charge_pF equal_delay_pF ratio result")
    failures = 0
    for name, row in judge(charge, equal_delay).items():
        failures += not row["passed"]
        print(f"{name} {row['charge']:.6f} {row['equal_delay']:.6f} {row['ratio']:.3f} "
              f"{'pass' if row['passed'] else 'MISS'}")
    return 1 if failures else 0


def side_level(states) -> float:
    """Side input level (0.0 or 1.0) whose state drew the larger rise charge, 0.0 on a tie."""
    if not isinstance(states, (list, tuple)) or len(states) != 2:
        raise ValueError(f"pin needs two side states, not {states!r}")
    rise = []
    for level, state in enumerate(states):
        value = state.get("rise_capacitance") if isinstance(state, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"side state {level} has no usable rise_capacitance: {state!r}")
        rise.append(value)
    return 0.0 if rise[0] >= rise[1] else 1.0


def judge(charge: dict, equal_delay: dict) -> dict:
    """Ratio of the two measures for each edge, and whether it lies in the allowed band."""
    rows = {}
    for name in ("rise", "fall"):
        key = f"{name}_capacitance"
        if not charge.get(key) or not equal_delay.get(key):
            raise ValueError(f"no {key} to compare")
        for value in (charge[key], equal_delay[key]):
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{key} {value!r} is not a finite positive capacitance")
        ratio = equal_delay[key] / charge[key]
        rows[name] = {"charge": charge[key], "equal_delay": equal_delay[key], "ratio": ratio,
                      "passed": LOWEST_RATIO <= ratio <= HIGHEST_RATIO}
    return rows
