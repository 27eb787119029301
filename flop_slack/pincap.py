"""Second measure of a pin's capacitance: the capacitor that gives an inv_1 driver the same delay."""

import json
import math
from pathlib import Path
from string import Template

from .bisect import bisect
from .cells import cell as cell_spec
from .characterise import BUILD, conditions, netlist
from .measure import edge
from .spice.session import Session

# The equal-delay load leaves out the Miller charge drawn after the pin crosses 50%, so it
# sits below the charge measure (doc/results.rst gives the measured ratios and their run).
# The band still fails a charge measure that is off by a factor of 2.
LOWEST_RATIO, HIGHEST_RATIO = 0.6, 1.2

DRIVER = "sky130_fd_sc_hd__inv_1"
SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
OUTPUTS = ("Q", "Q_N", "X", "Y")

# The driven pin is node pin; every other input has a DC source named after its deck pin.
DECK = Template("""\
* inv_1 driving $cell pin $pin, beside inv_1 driving a capacitor
* The capacitor that gives the second inverter the same delay is a second measure of
* the pin's capacitance.
.param vdd=1.8 cx=1f in_t1=1 in_t2=2 in_t3=3 in_t4=4$levels

Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PWL(0 0 {in_t1} 0 {in_t2} {vdd} {in_t3} {vdd} {in_t4} 0)
$sources
Xdrive_pin in vgnd vgnd vpwr vpwr pin sky130_fd_sc_hd__inv_1
Xdrive_cap in vgnd vgnd vpwr vpwr load sky130_fd_sc_hd__inv_1
Cx load 0 {cx}
Xdut $ports $cell

.save v(in) v(pin) v(load)
""")


def subckt_ports(path: Path, cell: str) -> list[str]:
    """Port order of `cell` in an extracted netlist."""
    joined = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{path} holds no .subckt {cell} with ports")


def side_pins(cell: str, pin: str) -> list[str]:
    """Deck names of the inputs held at a side level while `pin` is driven."""
    spec = cell_spec(cell)
    if pin not in spec.pins:
        raise ValueError(f"{cell} has no input {pin!r}; its inputs are {', '.join(spec.pins)}")
    return [deck for name, deck in spec.pins.items() if name != pin]


def pin_deck(cell: str, pin: str, ports: list[str]) -> str:
    """Deck text for one input of a cell whose subcircuit has `ports` in this order."""
    spec = cell_spec(cell)
    side = side_pins(cell, pin)
    if len(set(ports)) != len(ports):
        raise ValueError(f"{cell} names a port twice: {' '.join(ports)}")
    missing = [name for name in spec.pins if name not in ports]
    if missing:
        raise ValueError(f"{cell} subcircuit has no port {', '.join(missing)}")

    # port to node
    nodes = []
    for port in ports:
        if port == pin:
            nodes.append("pin")
        elif port in spec.pins:
            nodes.append(spec.pins[port])
        elif port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in OUTPUTS:
            nodes.append(port.lower())
        else:
            raise ValueError(f"{cell} port {port!r} is no input, supply or output of the cell")

    levels = "".join(f" {name}_level=0" for name in side)
    sources = "".join(f"V{name} {name} 0 {{{name}_level*vdd}}\n" for name in side)
    return DECK.substitute(cell=cell, pin=pin, levels=levels, sources=sources,
                           ports=" ".join(nodes))


def equivalent_load(session, vdd, side, levels, fo4):
    """Capacitance in pF that gives the inv_1 the pin's delay, for the pin falling and rising."""
    ramp = 2 * fo4
    start, settle = 4 * fo4, 40 * fo4
    fall = start + ramp + settle
    stop = fall + ramp + settle
    base = {"vdd": vdd, "in_t1": start, "in_t2": start + ramp, "in_t3": fall,
            "in_t4": fall + ramp, **{f"{name}_level": level for name, level in side.items()}}

    def delays(cx):
        waves = session.run({**base, "cx": cx}, fo4 / 32, stop, ["v(pin)", "v(load)"])
        out = {}
        # falling pin, then rising pin
        for name, window, rising in (("fall", (start, fall), False), ("rise", (fall, stop), True)):
            pin_edge = edge(waves["time"], waves["v(pin)"], vdd, rising, levels, *window)
            cap_edge = edge(waves["time"], waves["v(load)"], vdd, rising, levels, *window)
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
    charge = record.get("pins", {}).get(pin)
    if charge is None:
        raise ValueError(f"{cell} at {cv.name} has no pin capacitance of {pin}")
    side = side_state(charge.get("states"), side_pins(cell, pin))

    # deck from the cell's own port order
    cell_netlist = netlist(cell)
    deck = pin_deck(cell, pin, subckt_ports(cell_netlist, cell))
    # inv_1 is both the driver and, for its own pin, the cell; its netlist is read once
    includes = [netlist(DRIVER)] + ([cell_netlist] if cell != DRIVER else [])
    session = Session(deck, name=f"pincap_{cell.split('__')[1]}_{pin}", includes=includes,
                      section=cv.corner.section, temp=cv.corner.temp,
                      cache_dir=BUILD / "cache")

    where = conditions(cv)
    equal_delay = equivalent_load(session, cv.volts, side, where.thresholds, where.fo4["fo4"])
    sides = " ".join(f"{name}={level:g}" for name, level in side.items())
    print(f"{cell} {pin} at {cv.name}, side {sides}: edge charge_pF equal_delay_pF ratio result")
    failures = 0
    for name, row in judge(charge, equal_delay).items():
        failures += not row["passed"]
        print(f"{name} {row['charge']:.6f} {row['equal_delay']:.6f} {row['ratio']:.3f} "
              f"{'pass' if row['passed'] else 'MISS'}")
    return 1 if failures else 0


def side_state(states, names) -> dict:
    """Side levels of the state that drew the largest rise charge, the first one on a tie.

    `names` are the deck pins held still, and `states` must set them to every combination
    of 0 and 1 once."""
    names = set(names)
    if not isinstance(states, (list, tuple)) or len(states) != 2 ** len(names):
        raise ValueError(f"pin needs {2 ** len(names)} side states of {sorted(names)}, "
                         f"not {states!r}")
    seen, picked = set(), None
    for number, state in enumerate(states):
        if not isinstance(state, dict):
            raise ValueError(f"side state {number} is not a record: {state!r}")
        for key in ("rise_capacitance", "fall_capacitance"):
            value = state.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"side state {number} has no usable {key}: {state!r}")
        side = state.get("side")
        if not isinstance(side, dict) or set(side) != names or any(
                isinstance(level, bool) or level not in (0.0, 1.0) for level in side.values()):
            raise ValueError(f"side state {number} does not set each of {sorted(names)} "
                             f"to 0 or 1: {state!r}")
        levels = tuple(sorted(side.items()))
        if levels in seen:
            raise ValueError(f"side state {number} repeats the levels {side}")
        seen.add(levels)
        if picked is None or state["rise_capacitance"] > picked["rise_capacitance"]:
            picked = state
    return {name: float(level) for name, level in picked["side"].items()}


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
