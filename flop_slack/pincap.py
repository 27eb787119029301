"""Second measure of a pin's capacitance: the capacitor that gives an inv_1 driver the same delay."""

import json

from .bisect import bisect
from .characterise import BUILD, fo4_of, open_session, thresholds
from .measure import edge

# The equal-delay load counts only the charge drawn before the pin crosses 50%, while the
# charge measure also counts the Miller charge of the gate behind the pin. On dfxtp_1 at
# tt_1v80 the first came out at 0.74 to 0.82 of the second on all four edges, so we pass
# ratios from 0.6 to 1.2. A charge measure off by a factor of 2 gives about 0.4 or 1.6.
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
        # the inverters invert: input rise gives a falling pin, input fall a rising one
        for name, window, rising in (("fall", (start, fall), False), ("rise", (fall, stop), True)):
            pin_edge = edge(waves["time"], waves[node], cv.volts, rising, levels, *window)
            cap_edge = edge(waves["time"], waves["v(load)"], cv.volts, rising, levels, *window)
            if not (pin_edge.found and cap_edge.found):
                raise RuntimeError(f"no single edge at {name} with cx = {cx:g} F")
            out[name] = (pin_edge.time, cap_edge.time)
        return out

    result = {}
    for name in ("rise", "fall"):
        # a load passes while it is lighter than the pin, so the boundary is the equal load
        def lighter(cx):
            pin_time, cap_time = delays(cx)[name]
            return cap_time <= pin_time

        boundary = bisect(lighter, passing=0.1e-15, failing=20e-15, tolerance=0.005e-15)
        result[f"{name}_capacitance"] = boundary.value * 1e12
    return result


def check_pin(cell, pin, cv) -> int:
    record = json.loads((BUILD / "char" / cv.name / f"{cell}.json").read_text())
    charge = record["pins"][pin]
    session = open_session(f"pincap_{cell.split('__')[1]}.sp", ["sky130_fd_sc_hd__inv_1", cell], cv)
    fo4 = fo4_of(cv)["fo4"]
    # the side input level that gave the larger charge
    states = charge["states"]
    level = 0.0 if states[0]["rise_capacitance"] >= states[1]["rise_capacitance"] else 1.0
    equal_delay = equivalent_load(session, cv, pin, level, thresholds(cv), fo4)
    print(f"{cell} {pin} at {cv.name}: edge charge_pF equal_delay_pF ratio result")
    failures = 0
    for name, row in judge(charge, equal_delay).items():
        failures += not row["passed"]
        print(f"{name} {row['charge']:.6f} {row['equal_delay']:.6f} {row['ratio']:.3f} "
              f"{'pass' if row['passed'] else 'MISS'}")
    return 1 if failures else 0


def judge(charge: dict, equal_delay: dict) -> dict:
    """Ratio of the two measures for each edge, and whether it lies in the allowed band."""
    rows = {}
    for name in ("rise", "fall"):
        key = f"{name}_capacitance"
        if not charge.get(key) or not equal_delay.get(key):
            raise ValueError(f"no {key} to compare")
        ratio = equal_delay[key] / charge[key]
        rows[name] = {"charge": charge[key], "equal_delay": equal_delay[key], "ratio": ratio,
                      "passed": LOWEST_RATIO <= ratio <= HIGHEST_RATIO}
    return rows
