"""The characterised cells: their deck pins and the parts that make their tables.

Each part is one make target and one record under build/char/CV/. The Makefile names the
same parts (tests/test_cells.py holds the two lists equal).
"""

import sys
from dataclasses import dataclass, field

# Liberty names of the tables of each part kind
NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLEAR_TABLES = ("cell_fall", "fall_transition")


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

    @property
    def step_checked(self) -> bool:
        """Whether the part's record must hold a quarter-step check."""
        return self.kind in ("nldm", "data", "clear", "pulse") or self.step_check

    @property
    def tables(self) -> tuple:
        if self.kind in ("nldm", "data"):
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
    pins are held at which level while another is the constrained one."""

    name: str
    latch: bool
    pins: dict
    clock: str
    held: dict = field(default_factory=dict)
    parts: tuple = ()

    def part(self, name: str) -> Part:
        for part in self.parts:
            if part.name == name:
                return part
        raise KeyError(f"{self.name} has no part {name!r}")

    def part_names(self, *kinds) -> list:
        return [part.name for part in self.parts if not kinds or part.kind in kinds]


def _constraints(pin, related, types, constraint_kinds, data_pin_edges=("rise", "fall"),
                 checked=("hold_fall",)):
    parts = []
    for (prefix, timing_type), kind in zip(types, constraint_kinds):
        for edge in data_pin_edges:
            name = f"{prefix}_{edge}"
            parts.append(Part(name, "constraint", pin=pin, related=related,
                              timing_type=timing_type, table=f"{edge}_constraint",
                              constraint=kind, data_rising=edge == "rise",
                              step_check=name in checked))
    return parts


CLOCK_PULSES = Part("pulse_clk", "pulse", pin="CLK", related="CLK",
                    timing_type="min_pulse_width",
                    pulses=(("rise_constraint", "clock_high", (0.0, 1.0)),
                            ("fall_constraint", "clock_low", (0.0, 1.0))))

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
}


def cell(name: str) -> Cell:
    if name not in CELLS:
        raise KeyError(f"no characterisation parts for cell {name!r}")
    return CELLS[name]


def bench_pins(spec: Cell, part: Part) -> tuple[str, dict]:
    """The deck pin a part moves as data, and the levels of the pins held still.

    The clear pin is held inactive unless it is the constrained pin, and D is held at 1 when
    the clear pin is, so that the clock has a 1 to store after release."""
    if part.kind == "constraint":
        data = spec.pins[part.pin]
    else:
        data = spec.pins.get("D", "d")
    held = {pin: level for pin, level in spec.held.items() if pin != data}
    if data != spec.pins["D"]:
        held[spec.pins["D"]] = 1.0
    return data, held


if __name__ == "__main__":
    # flop_slack.cells parts CELL [KIND ...]: the part names, for a shell
    if len(sys.argv) >= 3 and sys.argv[1] == "parts":
        print(" ".join(cell(sys.argv[2]).part_names(*sys.argv[3:])))
    else:
        sys.exit("usage: python -m flop_slack.cells parts CELL [KIND ...]")
