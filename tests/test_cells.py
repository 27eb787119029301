"""The Makefile's lists against flop_slack/cells.py and the provenance inputs."""

import re
from pathlib import Path

import pytest

from flop_slack import cells, config, provenance

MAKEFILE = Path(__file__).parent.parent / "Makefile"


def variables(text: str) -> dict:
    """Simple `NAME := words` assignments, with backslash continuations joined."""
    joined = re.sub(r"\\\n", " ", text)
    found = {}
    for line in joined.splitlines():
        match = re.fullmatch(r"([A-Za-z0-9_]+)\s*:=(.*)", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    return found


@pytest.fixture(scope="module")
def make():
    return variables(MAKEFILE.read_text())


def test_continuation_lines_are_joined():
    found = variables("A := one two \\\n\tthree\nB := four\n")
    assert found == {"A": ["one", "two", "three"], "B": ["four"]}


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_parts_match(make, name):
    spec = cells.cell(name)
    assert make[f"PARTS_{name}"] == [part for part in spec.part_names() if part != "load"]
    assert make.get(f"UNSEEN_{name}", []) == spec.part_names("constraint", "pulse")
    assert spec.part_names()[0] == "load"


def test_every_made_cell_has_a_spec(make):
    assert make["CELLS"]
    for name in make["CELLS"]:
        assert cells.cell(name).name == name
    assert sorted(make["CELLS"]) == sorted(cells.CELLS)


def expand(words: list) -> set:
    """Paths of a list that uses $(addprefix P,NAMES) and $(wildcard PATTERNS)."""
    text = " ".join(words)
    text = re.sub(r"\$\(addprefix ([^,]+),([^)]*)\)",
                  lambda m: " ".join(m.group(1) + name for name in m.group(2).split()), text)
    text = re.sub(r"\$\(wildcard ([^)]*)\)",
                  lambda m: " ".join(path.relative_to(config.ROOT).as_posix()
                                     for pattern in m.group(1).split()
                                     for path in config.ROOT.glob(pattern)), text)
    assert "$(" not in text, text
    return set(text.split())


def test_library_inputs_match_provenance(make):
    listed = expand(make["SOURCES"]) | expand(make["LIBRARY_SOURCES"])
    recorded = {path.relative_to(config.ROOT).as_posix() for pattern in provenance.SOURCES
                for path in config.ROOT.glob(pattern)}
    assert listed == recorded


def test_unknown_cell_fails():
    with pytest.raises(KeyError, match="nokit"):
        cells.cell("sky130_fd_sc_hd__nokit")


@pytest.mark.parametrize("part, data, held", [
    ("setup_rise", "d", {"rb": 1.0}),
    ("recovery_rise", "rb", {"d": 1.0}),
    ("clear", "d", {"rb": 1.0}),
])
def test_bench_pins_of_the_clear_flop(part, data, held):
    spec = cells.cell("sky130_fd_sc_hd__dfrtp_2")
    assert cells.bench_pins(spec, spec.part(part)) == (data, held, {})
