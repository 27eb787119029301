"""Tests of the input record in a per-cell library's opening comment."""

import shutil
from pathlib import Path

import pytest

from flop_slack import config, provenance
from flop_slack.liberty.writer import write_library

CV = config.corner_voltage("tt_0v80")
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
CELL = {"cell": DFXTP, "arcs": [],
        "pins": {"CLK": {"rise_capacitance": 0.00181, "fall_capacitance": 0.00169},
                 "D": {"rise_capacitance": 0.00162, "fall_capacitance": 0.00171}}}


@pytest.fixture
def tree(tmp_path):
    """Copies of the listed sources under a tmp root, and two stand-in netlists."""
    root, build = tmp_path / "root", tmp_path / "build"
    for pattern in provenance.SOURCES:
        for path in config.ROOT.glob(pattern):
            copy = root / path.relative_to(config.ROOT)
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, copy)
    (build / "extract").mkdir(parents=True)
    (root / "samples" / "netlists").mkdir(parents=True)
    for name in (DFXTP, "sky130_fd_sc_hd__inv_1"):
        text = f".subckt {name} A Y\nC1 A Y 1.00000f\nR1 A Y 100\n.ends\n"
        (build / "extract" / f"{name}.spice").write_text(text)
        (root / "samples" / "netlists" / f"{name}.spice").write_text(text)
    return root, build


def write(path, notes):
    return write_library(path, corner=CV.corner.name, volts=CV.volts, temp=CV.corner.temp,
                         header_name=CV.corner.header, cells=[CELL], name="dfxtp_1", notes=notes)


def test_fresh_library_passes(tree, tmp_path):
    root, build = tree
    notes = provenance.notes(DFXTP, root=root, build=build)
    path = write(tmp_path / "dfxtp_1.lib", notes)
    found, grid = provenance.recorded(path)
    assert set(found) >= {"flop_slack/table.py", "flop_slack/liberty/writer.py",
                          "config/corners.toml", f"build/extract/{DFXTP}.spice",
                          "build/extract/sky130_fd_sc_hd__inv_1.spice"}
    assert grid == provenance.grid()
    assert provenance.check([path], root, build) == []


def test_changed_input_fails(tree, tmp_path):
    root, build = tree
    name = "flop_slack/table.py"
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    (root / name).write_text((root / name).read_text() + "\n")
    assert provenance.check([path], root, build) == [
        f"{path}: {name} changed since the library was made"]


def test_changed_committed_netlist_fails(tree, tmp_path):
    root, build = tree
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    committed = root / "samples" / "netlists" / f"{DFXTP}.spice"
    committed.write_text(committed.read_text() + "\n")
    assert provenance.check([path], root, build) == [
        f"{path}: {committed} is not the netlist it was made from"]
    committed.unlink()
    problems = provenance.check([path], root, build)
    assert len(problems) == 1 and "is not committed" in problems[0]


@pytest.mark.parametrize("value, passes", [("1.00009f", True), ("1.00011f", False),
                                           ("0.99991f", True), ("0.99989f", False)])
def test_fresh_extraction_within_magic_noise(tree, tmp_path, value, passes):
    # the committed capacitor is 1 fF, and the tolerance 1e-4 of it
    root, build = tree
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    fresh = build / "extract" / f"{DFXTP}.spice"
    fresh.write_text(fresh.read_text().replace("1.00000f", value))
    problems = provenance.check([path], root, build)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("change", [("C1 A Y", "C1 A Z"), ("R1 A Y 100", "R1 A Y 100\nR2 Y Z 5"),
                                    ("R1 A Y 100\n", "")])
def test_fresh_extraction_with_other_elements_fails(tree, tmp_path, change):
    root, build = tree
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    fresh = build / "extract" / f"{DFXTP}.spice"
    fresh.write_text(fresh.read_text().replace(*change))
    assert provenance.check([path], root, build) != []


def test_missing_input_fails(tree, tmp_path):
    root, build = tree
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    (build / "extract" / "sky130_fd_sc_hd__inv_1.spice").unlink()
    problems = provenance.check([path], root, build)
    assert len(problems) == 1 and "is missing" in problems[0]
    (root / "flop_slack" / "table.py").unlink()
    problems = provenance.check([path], root, build)
    assert len(problems) == 1 and "flop_slack/table.py" in problems[0]


def test_input_no_longer_listed_fails(tree, tmp_path):
    root, build = tree
    notes = provenance.notes(DFXTP, root=root, build=build)
    gone = "input flop_slack/gone.py sha256 " + "1" * 64
    path = write(tmp_path / "dfxtp_1.lib", notes[:1] + [gone] + notes[1:])
    assert provenance.check([path], root, build) == [
        f"{path}: records flop_slack/gone.py, which is no longer an input"]


def test_unrecorded_input_fails(tree, tmp_path):
    root, build = tree
    notes = [note for note in provenance.notes(DFXTP, root=root, build=build)
             if "flop_slack/table.py" not in note]
    path = write(tmp_path / "dfxtp_1.lib", notes)
    assert provenance.check([path], root, build) == [
        f"{path}: does not record input flop_slack/table.py"]


@pytest.mark.parametrize("line", ["input flop_slack/table.py sha256 0123abcd",
                                  "input flop_slack/table.py " + "0" * 64])
def test_garbled_input_line_fails(tree, tmp_path, line):
    root, build = tree
    notes = provenance.notes(DFXTP, root=root, build=build)
    path = write(tmp_path / "dfxtp_1.lib", notes + [line])
    problems = provenance.check([path], root, build)
    assert len(problems) == 1 and "unreadable input line" in problems[0]


def test_library_without_opening_comment_fails(tree, tmp_path):
    root, build = tree
    path = write(tmp_path / "dfxtp_1.lib", provenance.notes(DFXTP, root=root, build=build))
    text = path.read_text()
    path.write_text(text[text.index("*/") + 2:].lstrip())
    problems = provenance.check([path], root, build)
    assert len(problems) == 1 and "has no opening comment" in problems[0]


def test_no_library_fails(tree, tmp_path):
    root, build = tree
    assert provenance.check([], root, build) == ["no library to check"]
    problems = provenance.check([tmp_path / "nokit.lib"], root, build)
    assert len(problems) == 1


# import closure of the modules that make the numbers

def _imports(path: Path) -> set:
    import ast
    package = path.relative_to(config.ROOT).with_suffix("").parts[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = list(package[:len(package) - node.level + 1])
                module = base + (node.module.split(".") if node.module else [])
                names = [module] + [module + [alias.name] for alias in node.names]
            else:
                names = [node.module.split(".")] if node.module else []
        elif isinstance(node, ast.Import):
            names = [alias.name.split(".") for alias in node.names]
        else:
            continue
        for parts in names:
            if not parts or parts[0] != "flop_slack":
                continue
            for candidate in (config.ROOT.joinpath(*parts).with_suffix(".py"),
                              config.ROOT.joinpath(*parts, "__init__.py")):
                if candidate.is_file():
                    found.add(candidate)
    return found


def test_sources_hold_the_import_closure_of_the_numbers():
    entry = [config.ROOT / "flop_slack" / name for name in
             ("characterise.py", "unseen.py", "library.py", "provenance.py")]
    closure, queue = set(entry), list(entry)
    while queue:
        for module in _imports(queue.pop()):
            if module not in closure:
                closure.add(module)
                queue.append(module)
    listed = {path for pattern in provenance.SOURCES for path in config.ROOT.glob(pattern)}
    # The extraction reaches the numbers only through the netlists, whose digests are
    # recorded; provenance imports it to read netlists.
    listed.add(config.ROOT / "flop_slack" / "extract.py")
    missing = sorted(path.relative_to(config.ROOT).as_posix() for path in closure - listed)
    assert not missing, f"imported by the characterisation but not an input: {missing}"
    # the entry points' packages too
    assert config.ROOT / "flop_slack" / "spice" / "session.py" in closure


def test_zero_valued_device_parameters_match(tmp_path):
    # every transistor of an extracted netlist carries nrd=0 nrs=0
    committed = Path(__file__).parent / "cases" / "extract_inv_1_good.spice"
    fresh = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    shutil.copyfile(committed, fresh)
    assert "nrd=0" in fresh.read_text()
    assert provenance.same_netlist(committed, fresh) == []

    fresh.write_text(committed.read_text().replace("nrd=0 nrs=0\nX1", "nrd=1e-5 nrs=0\nX1"))
    assert provenance.same_netlist(committed, fresh) != []
