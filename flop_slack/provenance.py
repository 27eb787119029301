"""SHA-256 of the inputs that a per-cell library is made from, and the check that a
committed per-cell library still matches the tree.

signoff judges a committed library by its own runs, which find a constraint that fails at
its value or still works 30% short of it; a stale table a few ps off passes that. So each
per-cell file records what it was made from, and `check` fails when any of it changed.

Magic does not give the same netlist twice to the last digit: its capacitor order and its
extresist node weights move in the sixth significant digit between runs. The netlists a
committed library was made from are therefore committed beside it, their digests are held
to those copies, and a fresh extraction is held to the copies within NETLIST_TOLERANCE.
"""

import hashlib
import re
from pathlib import Path

from . import config

# Sources that decide a per-cell library's numbers and text: the benches, measurement,
# refinement and its seeds, the unseen-point check, the writer and this file. The command
# line, the gates, the merge and the result tables only call or judge these, so they are not
# inputs. The Makefile's SOURCES and LIBRARY_SOURCES name the same files.
SOURCES = (
    "flop_slack/__init__.py",
    "flop_slack/bench.py",
    "flop_slack/bisect.py",
    "flop_slack/cells.py",
    "flop_slack/characterise.py",
    "flop_slack/config.py",
    "flop_slack/constraint.py",
    "flop_slack/delay.py",
    "flop_slack/flop.py",
    "flop_slack/function.py",
    "flop_slack/kit.py",
    "flop_slack/latch.py",
    "flop_slack/library.py",
    "flop_slack/logic.py",
    "flop_slack/measure.py",
    "flop_slack/provenance.py",
    "flop_slack/pulse.py",
    "flop_slack/seed.py",
    "flop_slack/stimulus.py",
    "flop_slack/table.py",
    "flop_slack/unseen.py",
    "flop_slack/spice/*.py",
    "flop_slack/liberty/*.py",
    "flop_slack/decks/*.sp",
    "config/corners.toml",
    "config/cells.toml",
)

LINE = re.compile(r"^\s*input (\S+) sha256 ([0-9a-f]{64})\s*(?:\*/)?\s*$")
GRID_LINE = re.compile(r"^\s*grid (.+?)\s*(?:\*/)?\s*$")
CV_LINE = re.compile(r"^\s*cv (\S+)\s*(?:\*/)?\s*$")
SECTION = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


# relative difference allowed between a fresh extraction and the committed netlist, a
# hundred times the run-to-run noise seen in Magic's output
NETLIST_TOLERANCE = 1e-4
NETLIST_PREFIX = "build/extract/"


class ProvenanceError(RuntimeError):
    pass


def _elements(netlist) -> dict:
    """Every element of a parsed netlist by what it joins: devices by name, resistors and
    capacitors by their sorted node pair, parallel values added."""
    found = {}
    for device in netlist.devices:
        found[("X", device.name)] = (tuple(device.nodes), device.model, dict(device.params))
    for kind, elements in (("R", netlist.resistors), ("C", netlist.capacitors)):
        for element in elements:
            key = (kind, *sorted((element.first, element.second)))
            found[key] = found.get(key, 0.0) + element.value
    return found


def _close(first: float, second: float) -> bool:
    return abs(first - second) <= NETLIST_TOLERANCE * max(abs(first), abs(second))


def same_netlist(committed: Path, fresh: Path) -> list:
    """Differences between two extractions of a cell beyond Magic's run-to-run noise."""
    from .extract import ExtractError, parse_netlist
    for path in (committed, fresh):
        if not path.is_file():
            return [f"netlist {path} is missing"]
    try:
        old, new = (parse_netlist(path.read_text(), str(path)) for path in (committed, fresh))
    except ExtractError as error:
        return [str(error)]
    if (old.name, old.ports) != (new.name, new.ports):
        return [f"{fresh}: subcircuit {new.name} {new.ports} is not {old.name} {old.ports}"]
    before, after = _elements(old), _elements(new)
    problems = [f"{fresh}: element {' '.join(key[1:])} is not in {committed}"
                for key in sorted(set(after) - set(before))]
    problems += [f"{fresh}: element {' '.join(key[1:])} of {committed} is missing"
                 for key in sorted(set(before) - set(after))]
    for key in sorted(set(before) & set(after)):
        first, second = before[key], after[key]
        if key[0] == "X":
            same = first[:2] == second[:2] and set(first[2]) == set(second[2]) and all(
                _close(first[2][name], second[2][name]) for name in first[2])
        else:
            same = _close(first, second)
        if not same:
            problems.append(f"{fresh}: {' '.join(key[1:])} is {second!r}, committed {first!r}")
    return problems


def digest(path: Path) -> str:
    if not path.is_file():
        raise ProvenanceError(f"input {path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def grid() -> str:
    """The grid settings, as one line."""
    from . import characterise as c
    return (f"slews {c.SLEW_FIRST:g}..{c.SLEW_LAST:g} s x{c.POINTS} scaled by FO4, loads "
            f"{c.LOAD_FIRST:g} F to the top load x{c.POINTS}, {c.STEPS_PER_FO4} steps a FO4 "
            f"({c.SEARCH_STEPS_PER_FO4} in searches), "
            f"refinement {c.REFINE_PCT:g}% or {c.REFINE_PS:g} ps")


def kit_inputs(cv) -> dict:
    """{name: sha256} of what the kit and the simulator give a cv's runs: the model library,
    the files its section includes, the shipped Liberty whose header sets thresholds and
    ramps, and libngspice."""
    from . import kit
    from .spice.session import engine

    models = kit.model_lib()
    found = {f"kit:{models.relative_to(kit.kit_dir()).as_posix()}": digest(models)}
    section, inside = cv.corner.section, False
    for line in models.read_text().splitlines():
        line = line.strip()
        match = SECTION.match(line)
        if match:
            inside = match.group(1) == section
        elif line.lower().startswith(".endl"):
            inside = False
        elif inside and INCLUDE.match(line):
            path = models.parent / INCLUDE.match(line).group(1)
            found[f"kit:{path.relative_to(kit.kit_dir()).as_posix()}"] = digest(path)
    if not any(name != next(iter(found)) for name in found):
        raise ProvenanceError(f"{models} has no includes under section {section!r}")
    header = kit.shipped_liberty(cv.corner.header)
    found[f"kit:{header.relative_to(kit.kit_dir()).as_posix()}"] = digest(header)
    found["ngspice:libngspice"] = engine().library_digest
    return found


def inputs(cell: str, root: Path | None = None, build: Path | None = None, cv=None) -> dict:
    """{name: sha256} of every input of `cell`'s library. Names under build/ are the
    extracted netlists of the cell and of inv_1, which sets FO4 and so the slew index. With
    a cv, the kit's and the simulator's files of that cv too."""
    root = config.ROOT if root is None else root
    if build is None:
        from .characterise import BUILD as build
    found = {}
    for pattern in SOURCES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise ProvenanceError(f"no input matches {pattern}")
        for path in paths:
            found[path.relative_to(root).as_posix()] = digest(path)
    for name in sorted({cell, "sky130_fd_sc_hd__inv_1"}):
        found[f"build/extract/{name}.spice"] = digest(build / "extract" / f"{name}.spice")
    if cv is not None:
        found.update(kit_inputs(cv))
    return found


def notes(cell: str, cv=None, **where) -> list:
    """Comment lines for the library: the cv, one line an input, then the grid."""
    lines = [f"cv {cv.name}"] if cv is not None else []
    return lines + [f"input {name} sha256 {value}"
                    for name, value in inputs(cell, cv=cv, **where).items()] + [f"grid {grid()}"]


def recorded(path: Path) -> tuple[dict, str | None]:
    """The inputs and grid line that a library's opening comment records, with the cv under
    the name "cv" of the grid's dict entry when given (see recorded_cv)."""
    if not path.is_file():
        raise ProvenanceError(f"library {path} is missing")
    text = path.read_text()
    end = text.find("*/")
    if not text.startswith("/*") or end < 0:
        raise ProvenanceError(f"{path} has no opening comment")
    found, grid_line = {}, None
    for line in text[:end + 2].splitlines():
        match = LINE.match(line)
        if match:
            if match.group(1) in found:
                raise ProvenanceError(f"{path} records {match.group(1)} twice")
            found[match.group(1)] = match.group(2)
            continue
        match = GRID_LINE.match(line)
        if match:
            grid_line = match.group(1)
        elif CV_LINE.match(line):
            continue
        elif "input " in line or "sha256" in line:
            raise ProvenanceError(f"{path}: unreadable input line {line.strip()!r}")
    if not found:
        raise ProvenanceError(f"{path} records no inputs")
    return found, grid_line


def recorded_cv(path: Path):
    """The cv a library's opening comment names, or None."""
    text = path.read_text()
    end = text.find("*/")
    for line in text[:max(end, 0)].splitlines():
        match = CV_LINE.match(line)
        if match:
            return match.group(1)
    return None


def cell_of(path: Path) -> str:
    """The one cell group of a per-cell library."""
    cells = re.findall(r'^\s*cell \("([^"]+)"\)', path.read_text(), flags=re.MULTILINE)
    if len(cells) != 1:
        raise ProvenanceError(f"{path} holds {len(cells)} cells, not one")
    return cells[0]


def check(paths, root: Path | None = None, build: Path | None = None,
          netlists: Path | None = None) -> list:
    """Differences between what each library records and the tree now; empty when all match.

    A recorded netlist is held by digest to its committed copy in `netlists`
    (samples/netlists), and the fresh extraction under `build` to that copy within
    NETLIST_TOLERANCE."""
    root = config.ROOT if root is None else root
    if build is None:
        from .characterise import BUILD as build
    netlists = root / "samples" / "netlists" if netlists is None else netlists
    problems = []
    if not paths:
        return ["no library to check"]
    compared = set()
    for path in paths:
        path = Path(path)
        try:
            cell = cell_of(path)
            found, grid_line = recorded(path)
            cv_name = recorded_cv(path)
            cv = config.corner_voltage(cv_name) if cv_name else None
            now = inputs(cell, root, build, cv)
        except (ProvenanceError, OSError) as error:
            problems.append(f"{path}: {error}")
            continue
        for name in sorted(set(found) | set(now)):
            if name not in now:
                problems.append(f"{path}: records {name}, which is no longer an input")
            elif name not in found:
                problems.append(f"{path}: does not record input {name}")
            elif name.startswith(NETLIST_PREFIX):
                committed = netlists / name[len(NETLIST_PREFIX):]
                if not committed.is_file():
                    problems.append(f"{path}: the netlist it was made from, {committed}, "
                                    f"is not committed")
                elif digest(committed) != found[name]:
                    problems.append(f"{path}: {committed} is not the netlist it was made from")
                elif name not in compared:
                    compared.add(name)
                    problems += same_netlist(committed, build / "extract" / committed.name)
            elif found[name] != now[name]:
                problems.append(f"{path}: {name} changed since the library was made")
        if grid_line != grid():
            problems.append(f"{path}: grid {grid_line!r} is not {grid()!r}")
    return problems
