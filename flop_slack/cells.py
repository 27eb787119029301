"""The characterised cells: their deck pins and the parts that make their tables.

Each part is one make target and one record under build/char/CV/. The Makefile names the
same parts (tests/test_cells.py holds the two lists equal).
"""

import sys
from dataclasses import dataclass, field
from typing import Callable

from .function import sensitising_states

# Liberty names of the tables of each part kind
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLEAR_TABLES = ("cell_fall", "fall_transition")


@dataclass(frozen=True)
class State:
    """A side state of a part: Liberty pins held at a level while the part is measured,
    the pin that moves instead of the part's own (`data`), and the levels that differ at
    the edge that stores Q's old value (`prelude`)."""

    levels: tuple = ()
    data: str | None = None
    prelude: tuple = ()

    @property
    def name(self) -> str:
        words = [f"{pin}={int(level)}" for pin, level in self.levels]
        if self.data:
            words.insert(0, f"moving {self.data}")
        if self.prelude:
            words.append("stored with " + " ".join(f"{pin}={int(level)}"
                                                   for pin, level in self.prelude))
        return " ".join(words) or "default"


@dataclass(frozen=True)
class Part:
    """One part of a cell's tables.

    kind: load, nldm (clock-to-Q), data (D-to-Q through an open latch), clear, constraint,
    pulse or pins. A constraint part makes one table of one timing group; `constraint` is the
    bench's kind (setup, hold, recovery, removal), `data_rising` the constrained pin's edge.
    A pulse part makes the min_pulse_width group of one pin: `pulses` maps each table to the
    bench's pulse and the side levels whose largest width it takes. A constraint part with
    `step_check` also takes its value again at a quarter of the bench step; every nldm,
    data, clear and pulse part does.
    """

    name: str
    kind: str
    pin: str = "Q"
    related: str = "CLK"
    timing_type: str = "rising_edge"
    table: str | None = None
    constraint: str | None = None
    data_rising: bool = True
    pulses: tuple = ()
    step_check: bool = False
    states: tuple = ()
    sense: str | None = None

    @property
    def step_checked(self) -> bool:
        """Whether the part's record must hold a quarter-step check."""
        return self.kind in ("nldm", "data", "clear", "pulse", "logic") or self.step_check

    @property
    def tables(self) -> tuple:
        if self.kind in ("nldm", "data", "logic"):
            return NLDM_TABLES
        if self.kind == "clear":
            return CLEAR_TABLES
        if self.kind == "constraint":
            return (self.table,)
        if self.kind == "pulse":
            return tuple(table for table, _, _ in self.pulses)
        return ()


@dataclass(frozen=True)
class Cell:
    """A sequential cell: Liberty pin to deck source, the deck's clock pin, and which deck
    pins are held at which level while another is the constrained one. `next_state` gives
    the value a clock edge stores from the deck pins' levels and the stored value (None
    where it is not known), as the Liberty ff group's next_state does."""

    name: str
    latch: bool
    pins: dict
    clock: str | None
    held: dict = field(default_factory=dict)
    parts: tuple = ()
    next_state: Callable | None = None
    output: str = "Q"
    function: str | None = None

    def part(self, name: str) -> Part:
        for part in self.parts:
            if part.name == name:
                return part
        raise KeyError(f"{self.name} has no part {name!r}")

    def part_names(self, *kinds) -> list:
        return [part.name for part in self.parts if not kinds or part.kind in kinds]


def _constraints(pin, related, types, constraint_kinds, data_pin_edges=("rise", "fall"),
                 checked=("hold_fall",), states=(), prefix_pin=False):
    """Constraint parts. `constraint_kinds` gives the bench's kind per timing type, or per
    timing type and edge as a dict."""
    parts = []
    for (prefix, timing_type), kind in zip(types, constraint_kinds):
        for edge in data_pin_edges:
            name = f"{prefix}_{edge}"
            if prefix_pin:
                name = f"{pin}_{name}"
            parts.append(Part(name, "constraint", pin=pin, related=related,
                              timing_type=timing_type, table=f"{edge}_constraint",
                              constraint=kind[edge] if isinstance(kind, dict) else kind,
                              data_rising=edge == "rise", step_check=name in checked,
                              states=states))
    return parts


def _levels(**levels) -> tuple:
    return tuple(sorted((pin, float(level)) for pin, level in levels.items()))


# Side states in which each pin of the scan flop is selected. SCE is taken with D and SCD
# apart, which stores either level.
SCAN_STATES = {
    "D": (State(_levels(SCE=0, SCD=0)), State(_levels(SCE=0, SCD=1))),
    "SCD": (State(_levels(SCE=1, D=0)), State(_levels(SCE=1, D=1))),
    "SCE": (State(_levels(D=0, SCD=1)), State(_levels(D=1, SCD=0))),
}
SCAN_DELAY_STATES = (*SCAN_STATES["D"],
                     *(State(state.levels, data="SCD") for state in SCAN_STATES["SCD"]))

# The enable flop's DE is taken with D apart from the stored Q, in both orders. The storing
# edge writes the old value through D with DE = 1, after which D moves to the new one.
ENABLE_STATES = {
    "D": (State(_levels(DE=1)),),
    "DE": (State(_levels(D=1), prelude=_levels(DE=1, D=0)),
           State(_levels(D=0), prelude=_levels(DE=1, D=1))),
}
# Q must switch where DE rises before the edge or falls after it, and keep its value where
# DE falls before the edge or rises after it.
ENABLE_KINDS = [{"rise": "setup", "fall": "setup_keep"}, {"rise": "hold_keep", "fall": "hold"}]


CLOCK_PULSES = Part("pulse_clk", "pulse", pin="CLK", related="CLK",
                    timing_type="min_pulse_width",
                    pulses=(("rise_constraint", "clock_high", (0.0, 1.0)),
                            ("fall_constraint", "clock_low", (0.0, 1.0))))

def _scan_next(levels, stored):
    return levels["scd"] if levels["sce"] >= 0.5 else levels["d"]


def _enable_next(levels, stored):
    return levels["d"] if levels["de"] >= 0.5 else stored


def _logic(name, pins, output, function, arcs):
    """A combinational cell: one part per arc, each over the side states that let its pin
    move the output with the arc's sense."""
    parts = [Part("load", "load", pin=output)]
    for pin, sense in arcs:
        states = tuple(State(_levels(**side)) for side in
                       sensitising_states(function, pin, list(pins), sense))
        suffix = f"_{sense.split('_')[0]}" if sum(p == pin for p, _ in arcs) > 1 else ""
        parts.append(Part(f"arc_{pin}{suffix}", "logic", pin=output, related=pin,
                          timing_type="combinational", states=states, sense=sense))
    parts.append(Part("pins", "pins"))
    return Cell(name, latch=False, pins={pin: pin.lower() for pin in pins}, clock=None,
                parts=tuple(parts), output=output, function=function)


# combinational cells: inputs in the kit's port order, output, function and arcs, as the
# shipped cells give them (tests/test_cells.py compares)
LOGIC_CELLS = {
    "sky130_fd_sc_hd__clkbuf_4": (("A",), "X", "(A)", (("A", "positive_unate"),)),
    "sky130_fd_sc_hd__mux2_2": (("A0", "A1", "S"), "X", "(A0&!S) | (A1&S)",
                                (("A0", "positive_unate"), ("A1", "positive_unate"),
                                 ("S", "positive_unate"), ("S", "negative_unate"))),
    "sky130_fd_sc_hd__a21oi_1": (("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)",
                                 (("A1", "negative_unate"), ("A2", "negative_unate"),
                                  ("B1", "negative_unate"))),
    "sky130_fd_sc_hd__inv_1": (("A",), "Y", "(!A)", (("A", "negative_unate"),)),
    "sky130_fd_sc_hd__nand2_1": (("A", "B"), "Y", "(!A) | (!B)",
                                 (("A", "negative_unate"), ("B", "negative_unate"))),
}

CELLS = {
    "sky130_fd_sc_hd__dfxtp_1": Cell(
        "sky130_fd_sc_hd__dfxtp_1", latch=False, pins={"CLK": "clk", "D": "d"}, clock="clk",
        parts=(Part("load", "load"), Part("nldm", "nldm"),
               *_constraints("D", "CLK", [("setup", "setup_rising"), ("hold", "hold_rising")],
                             ["setup", "hold"]),
               CLOCK_PULSES, Part("pins", "pins"))),
    "sky130_fd_sc_hd__dfrtp_2": Cell(
        "sky130_fd_sc_hd__dfrtp_2", latch=False,
        pins={"CLK": "clk", "D": "d", "RESET_B": "rb"}, clock="clk", held={"rb": 1.0},
        parts=(Part("load", "load"), Part("nldm", "nldm"),
               Part("clear", "clear", pin="Q", related="RESET_B", timing_type="clear"),
               *_constraints("D", "CLK", [("setup", "setup_rising"), ("hold", "hold_rising")],
                             ["setup", "hold"]),
               *_constraints("RESET_B", "CLK", [("recovery", "recovery_rising"),
                                                ("removal", "removal_rising")],
                             ["recovery", "removal"], data_pin_edges=("rise",),
                             checked=("recovery_rise", "removal_rise")),
               CLOCK_PULSES,
               Part("pulse_reset", "pulse", pin="RESET_B", related="RESET_B",
                    timing_type="min_pulse_width",
                    pulses=(("fall_constraint", "reset_low", (0.0, 1.0)),)),
               Part("pins", "pins"))),
    "sky130_fd_sc_hd__dlxtp_1": Cell(
        "sky130_fd_sc_hd__dlxtp_1", latch=True, pins={"GATE": "gate", "D": "d"}, clock="gate",
        parts=(Part("load", "load"), Part("nldm", "nldm", related="GATE"),
               Part("data", "data", related="D", timing_type="combinational"),
               *_constraints("D", "GATE", [("setup", "setup_falling"), ("hold", "hold_falling")],
                             ["setup", "hold"], checked=("setup_rise", "hold_fall")),
               Part("pulse_gate", "pulse", pin="GATE", related="GATE",
                    timing_type="min_pulse_width",
                    pulses=(("rise_constraint", "clock_high", (0.0, 1.0)),)),
               Part("pins", "pins"))),
    "sky130_fd_sc_hd__sdfxtp_1": Cell(
        "sky130_fd_sc_hd__sdfxtp_1", latch=False,
        pins={"CLK": "clk", "D": "d", "SCD": "scd", "SCE": "sce"}, clock="clk",
        held={"sce": 0.0, "scd": 0.0}, next_state=_scan_next,
        parts=(Part("load", "load"), Part("nldm", "nldm", states=SCAN_DELAY_STATES),
               *[part for pin in ("D", "SCD", "SCE") for part in _constraints(
                   pin, "CLK", [("setup", "setup_rising"), ("hold", "hold_rising")],
                   ["setup", "hold"], checked=("D_hold_fall",), states=SCAN_STATES[pin],
                   prefix_pin=True)],
               CLOCK_PULSES, Part("pins", "pins"))),
    "sky130_fd_sc_hd__edfxtp_1": Cell(
        "sky130_fd_sc_hd__edfxtp_1", latch=False,
        pins={"CLK": "clk", "D": "d", "DE": "de"}, clock="clk", held={"de": 1.0},
        next_state=_enable_next,
        parts=(Part("load", "load"), Part("nldm", "nldm"),
               *_constraints("D", "CLK", [("setup", "setup_rising"), ("hold", "hold_rising")],
                             ["setup", "hold"], checked=("D_hold_fall",),
                             states=ENABLE_STATES["D"], prefix_pin=True),
               *_constraints("DE", "CLK", [("setup", "setup_rising"), ("hold", "hold_rising")],
                             ENABLE_KINDS, checked=("DE_setup_fall",),
                             states=ENABLE_STATES["DE"], prefix_pin=True),
               CLOCK_PULSES, Part("pins", "pins"))),
    **{name: _logic(name, *row) for name, row in LOGIC_CELLS.items()},
}


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise KeyError(f"no characterisation parts for cell {name!r}")
    return CELLS[name]


def bench_pins(spec: Cell, part: Part, state: State | None = None) -> tuple:
    """The deck pin a part moves as data, the levels of the pins held still, and the
    levels that differ at the storing edge (the state's prelude).

    The clear pin is held inactive unless it is the constrained pin, and D is held at 1 when
    the clear pin is, so that the clock has a 1 to store after release. A side state's
    levels override both."""
    if state is not None and state.data:
        data = spec.pins[state.data]
    elif part.kind == "constraint":
        data = spec.pins[part.pin]
    elif part.kind == "logic":
        data = spec.pins[part.related]
    elif spec.clock is None:
        data = next(iter(spec.pins.values()))
    else:
        data = spec.pins.get("D", "d")
    held = {pin: level for pin, level in spec.held.items() if pin != data}
    if spec.clock is None:
        held = {pin: 0.0 for pin in spec.pins.values() if pin != data}
    elif data != spec.pins["D"]:
        held[spec.pins["D"]] = 1.0
    prelude = {}
    if state is not None:
        for pin, level in state.levels:
            if spec.pins[pin] == data:
                raise ValueError(f"state {state.name} holds the moving pin {pin}")
            held[spec.pins[pin]] = level
        prelude = {spec.pins[pin]: level for pin, level in state.prelude}
    return data, held, prelude


if __name__ == "__main__":
    # flop_slack.cells parts CELL [KIND ...]: the part names, for a shell
    if len(sys.argv) >= 3 and sys.argv[1] == "parts":
        print(" ".join(cell(sys.argv[2]).part_names(*sys.argv[3:])))
    else:
        sys.exit("usage: python -m flop_slack.cells parts CELL [KIND ...]")
