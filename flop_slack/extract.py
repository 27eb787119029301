"""RC extraction of library cells with Magic, checked against the kit."""

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from flop_slack import kit as pdk

TEMPLATE = Path(__file__).with_name("templates") / "extract.tcl"
CELLS_FILE = Path(__file__).resolve().parents[1] / "config" / "cells.toml"
MAGIC = "magic"
MAGIC_TIMEOUT = 300
CAP_TOLERANCE = 0.02
RAILS = {"VGND", "VPWR", "VNB", "VPB"}
DEVICE_PARAMETERS = {"w", "l", "ad", "as", "pd", "ps"}
ACCESS_PARAMETERS = ("nrd", "nrs")
TYPICAL_VARIANTS = "(),(orig),(si)"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
SUBNODE = re.compile(r"\.[nt]\d+$")


class ExtractError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class Summary:
    cell: str
    devices: int
    resistors: int
    capacitors: int
    rc_total: float
    conly_total: float
    worst_net: str
    worst_ratio: float
    net_totals: dict
    net_resistance: dict = field(default_factory=dict)
    seconds: float = 0.0


# SPICE text

def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2)]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((len(lines) + 1, line))
    return lines


def parse_element(line, netlist, where):
    body = line.split("$", 1)[0].split()
    kind = body[0][0].upper() if body else ""
    try:
        if kind == "X":
            words = [word for word in body[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in body[1:] if "=" in word)
            if len(words) < 2:
                raise ValueError("no model")
            netlist.devices.append(Device(body[0], words[:-1], words[-1],
                                          {key.lower(): parse_value(value)
                                           for key, value in params.items()}))
        elif kind in "RC" and len(body) == 4:
            element = Element(body[0], body[1], body[2], parse_value(body[3]))
            (netlist.resistors if kind == "R" else netlist.capacitors).append(element)
        else:
            raise ValueError("unknown element")
    except ValueError as error:
        raise ExtractError(f"{where}: cannot read {line!r} ({error})") from None


def parse_netlist(text, where="netlist"):
    """Read a file that holds one subcircuit and nothing else."""
    netlist = None
    closed = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        place = f"{where} line {number}"
        words = line.split()
        keyword = words[0].lower()
        if closed:
            raise ExtractError(f"{place}: {line!r} after .ends")
        if keyword == ".subckt":
            if netlist is not None:
                raise ExtractError(f"{place}: second .subckt")
            if len(words) < 2:
                raise ExtractError(f"{place}: .subckt without a name")
            netlist = Netlist(words[1], words[2:])
        elif netlist is None:
            raise ExtractError(f"{place}: {line!r} outside the subcircuit")
        elif keyword == ".ends":
            closed = True
        else:
            parse_element(line, netlist, place)
    if netlist is None or not closed:
        raise ExtractError(f"{where}: no complete .subckt ... .ends")
    return netlist


def kit_subcircuit(cell, kit="sky130A"):
    path = pdk.spice_netlist(kit)
    if not path.is_file():
        raise pdk.KitError(f"kit SPICE netlist not found: {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise pdk.KitError(f"{cell} not found in {path}")
    return parse_netlist(match.group(0), where=str(path))


# Net names

def net_of(node):
    """Net of a node, for Magic names such as a_27_47#, a_27_47.t3 or D.n0."""
    return SUBNODE.sub("", node).rstrip("#")


def capacitance_by_net(netlist):
    totals = {}
    for cap in netlist.capacitors:
        for node in (cap.first, cap.second):
            net = net_of(node)
            totals[net] = totals.get(net, 0.0) + cap.value
    return totals


def resistance_by_net(netlist):
    totals = {}
    for resistor in netlist.resistors:
        net = net_of(resistor.first)
        totals[net] = totals.get(net, 0.0) + resistor.value
    return totals


def resistance_between(netlist, first, second):
    """Effective resistance between two nodes of the resistor network."""
    neighbours = {}
    for resistor in netlist.resistors:
        if resistor.value <= 0.0 or not math.isfinite(resistor.value):
            raise ExtractError(f"{resistor.name} has value {resistor.value:g}")
        neighbours.setdefault(resistor.first, []).append(resistor)
        neighbours.setdefault(resistor.second, []).append(resistor)
    for node in (first, second):
        if node not in neighbours:
            raise ExtractError(f"node {node} has no resistor")
    if first == second:
        return 0.0

    # nodes reachable from first
    reached, waiting = {first}, [first]
    while waiting:
        node = waiting.pop()
        for resistor in neighbours[node]:
            for other in (resistor.first, resistor.second):
                if other not in reached:
                    reached.add(other)
                    waiting.append(other)
    if second not in reached:
        raise ExtractError(f"{first} and {second} are not joined by resistors")

    # nodal solve, second grounded
    kept = sorted(reached - {second})
    index = {node: number for number, node in enumerate(kept)}
    conductance = numpy.zeros((len(kept), len(kept)))
    for resistor in {id(r): r for node in reached for r in neighbours[node]}.values():
        g = 1.0 / resistor.value
        ends = [index.get(resistor.first), index.get(resistor.second)]
        for end in ends:
            if end is not None:
                conductance[end, end] += g
        if None not in ends:
            conductance[ends[0], ends[1]] -= g
            conductance[ends[1], ends[0]] -= g
    current = numpy.zeros(len(kept))
    current[index[first]] = 1.0
    return float(numpy.linalg.solve(conductance, current)[index[first]])


def split_nets(netlist):
    """Nets whose nodes the resistors do not join into one piece, with the pieces."""
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in netlist.devices:
        for node in device.nodes:
            root(node)
    for element in netlist.capacitors:
        root(element.first)
        root(element.second)
    for resistor in netlist.resistors:
        parent[root(resistor.first)] = root(resistor.second)
    pieces = {}
    for node in parent:
        pieces.setdefault(net_of(node), {}).setdefault(root(node), []).append(node)
    return {net: sorted(sorted(piece) for piece in found.values())
            for net, found in sorted(pieces.items()) if len(found) > 1}


def merged_devices(netlist):
    """Sum W over parallel devices (same model, L and nets, D and S either way)."""
    merged = {}
    for device in netlist.devices:
        if len(device.nodes) != 4:
            raise ExtractError(f"{device.name}: expected 4 terminals, found {len(device.nodes)}")
        drain, gate, source, bulk = (net_of(node) for node in device.nodes)
        if "w" not in device.params or "l" not in device.params:
            raise ExtractError(f"{device.name}: no w or l")
        unknown = set(device.params) - DEVICE_PARAMETERS - set(ACCESS_PARAMETERS)
        if unknown:
            raise ExtractError(f"{device.name}: unexpected parameter {' '.join(sorted(unknown))}")
        for key in ACCESS_PARAMETERS:
            if device.params.get(key, 0.0) != 0.0:
                raise ExtractError(f"{device.name}: {key}={device.params[key]:g}, only 0 is allowed")
        length = round(device.params["l"], 9)
        key = (device.model, tuple(sorted((drain, source))), gate, bulk, length)
        merged[key] = merged.get(key, 0.0) + device.params["w"]
    return merged


def worst_net(ratios):
    """Net whose ratio is furthest from 1, and that ratio."""
    if not ratios:
        raise ExtractError("no net capacitance to compare")
    net = max(sorted(ratios), key=lambda name: abs(ratios[name] - 1.0))
    return net, ratios[net]


# Netlist checks

def check_netlist(netlist, cell, kit_netlist, conly):
    problems = []

    # subcircuit and ports
    if netlist.name != cell:
        problems.append(f"subcircuit is {netlist.name}, expected {cell}")
    if netlist.ports != kit_netlist.ports:
        problems.append(f"ports {' '.join(netlist.ports)} differ from the kit's "
                        f"{' '.join(kit_netlist.ports)}")
    wired = {node for device in netlist.devices for node in device.nodes}
    wired |= {node for resistor in netlist.resistors for node in (resistor.first, resistor.second)}
    for port in netlist.ports:
        if port not in wired:
            problems.append(f"port {port} is connected to no device or resistor")
    for net, pieces in split_nets(netlist).items():
        problems.append(f"net {net} falls into {len(pieces)} pieces not joined by resistors: "
                        f"{' | '.join(' '.join(piece) for piece in pieces)}")

    # layout-only access resistance
    for device in netlist.devices:
        missing = [key for key in ACCESS_PARAMETERS if key not in device.params]
        if missing:
            problems.append(f"device {device.name} has no {' '.join(f'{key}=0' for key in missing)}")

    # devices against the kit schematic
    ours = merged_devices(netlist)
    theirs = merged_devices(kit_netlist)
    for key in sorted(set(ours) | set(theirs)):
        model, (drain, source), gate, bulk, length = key
        label = f"{model} {drain}/{gate}/{source}/{bulk} l={length:g}"
        if key not in ours:
            problems.append(f"device {label} of the kit is missing")
        elif key not in theirs:
            problems.append(f"device {label} is not in the kit")
        elif not math.isclose(ours[key], theirs[key], rel_tol=1e-6):
            problems.append(f"device {label} has w={ours[key]:g}, kit w={theirs[key]:g}")

    # parasitics present
    if not netlist.resistors:
        problems.append("no resistor")
    if not netlist.capacitors:
        problems.append("no capacitor")
    for cap in netlist.capacitors:
        if cap.value < 0.0:
            problems.append(f"{cap.name} has value {cap.value:g}")
    for resistor in netlist.resistors:
        if resistor.value <= 0.0:
            problems.append(f"{resistor.name} has value {resistor.value:g}")
        if net_of(resistor.first) != net_of(resistor.second):
            problems.append(f"{resistor.name} joins nets {net_of(resistor.first)} "
                            f"and {net_of(resistor.second)}")

    # net capacitance against C-only
    ours_cap = capacitance_by_net(netlist)
    theirs_cap = capacitance_by_net(conly)
    ratios = {}
    for net in sorted(set(ours_cap) | set(theirs_cap)):
        rc, reference = ours_cap.get(net, 0.0), theirs_cap.get(net, 0.0)
        if reference == 0.0:
            if rc != 0.0:
                problems.append(f"net {net} has {rc * 1e15:.4g} fF, C-only has none")
            continue
        ratios[net] = rc / reference
        if abs(ratios[net] - 1.0) > CAP_TOLERANCE:
            problems.append(f"net {net} has {rc * 1e15:.4g} fF, C-only {reference * 1e15:.4g} fF "
                            f"(ratio {ratios[net]:.3f})")

    if problems:
        raise ExtractError("; ".join(problems))
    net, ratio = worst_net(ratios)
    return Summary(cell, len(netlist.devices), len(netlist.resistors), len(netlist.capacitors),
                   sum(cap.value for cap in netlist.capacitors),
                   sum(cap.value for cap in conly.capacitors), net, ratio, ours_cap,
                   resistance_by_net(netlist))


# Magic run

def read_weights(res_path):
    """Capacitance that extresist gave each subnode, used only as a weight.

    A name can stand on several rnode lines (a pin labelled twice), and ext2spice makes them
    one node, so their weights add.
    """
    weights = {}
    for number, line in enumerate(Path(res_path).read_text().splitlines(), 1):
        words = shlex.split(line)
        if not words or words[0] != "rnode":
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise ExtractError(f"{res_path} line {number}: cannot read {line!r}")
        weights[words[1]] = weights.get(words[1], 0.0) + value
    return {name: max(value, 0.0) for name, value in weights.items()}


def spread_capacitance(rc, conly, weights):
    """Rebuild the RC netlist's capacitors from the C-only pass, which counts each once.

    A signal-to-rail capacitor is split over the signal's subnodes by their extresist
    weight. Any other goes between the two nets' anchors (the pin, else the heaviest node).
    """
    subnodes = {}
    for device in rc.devices:
        for node in device.nodes:
            subnodes.setdefault(net_of(node), set()).add(node)
    for resistor in rc.resistors:
        for node in (resistor.first, resistor.second):
            subnodes.setdefault(net_of(node), set()).add(node)
    subnodes = {net: sorted(nodes) for net, nodes in subnodes.items()}

    def anchor(net):
        for node in subnodes[net]:
            if node in (net, net + "#"):
                return node
        return max(subnodes[net], key=lambda node: (weights.get(node, 0.0), node))

    def shares(net):
        nodes = subnodes[net]
        if len(nodes) == 1:
            return [(nodes[0], 1.0)]
        missing = [node for node in nodes if node not in weights]
        if missing:
            raise ExtractError(f"net {net}: no extresist weight for {' '.join(missing)}")
        total = sum(weights[node] for node in nodes)
        if total <= 0.0:
            raise ExtractError(f"net {net}: extresist weights add up to {total:g}")
        return [(node, weights[node] / total) for node in nodes]

    pieces = {}

    def add(first, second, value):
        pair = tuple(sorted((first, second)))
        pieces[pair] = pieces.get(pair, 0.0) + value

    for cap in conly.capacitors:
        if cap.value == 0.0:
            continue
        first, second = net_of(cap.first), net_of(cap.second)
        for net in (first, second):
            if net not in subnodes:
                raise ExtractError(f"net {net} of the C-only pass is not in the RC netlist")
        if first == second:
            raise ExtractError(f"{cap.name} of the C-only pass has both ends on {first}")
        if (first in RAILS) == (second in RAILS):
            add(anchor(first), anchor(second), cap.value)
            continue
        signal, rail = (second, first) if first in RAILS else (first, second)
        for node, share in shares(signal):
            if share > 0.0:
                add(node, anchor(rail), share * cap.value)

    return [Element(f"C{index}", first, second, value)
            for index, ((first, second), value) in enumerate(sorted(pieces.items()))]


def format_netlist(netlist, header):
    lines = [f"* {header}", f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        params = " ".join(f"{key}={value:.6g}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}")
    for index, resistor in enumerate(netlist.resistors):
        lines.append(f"R{index} {resistor.first} {resistor.second} {resistor.value:.6g}")
    for index, cap in enumerate(netlist.capacitors):
        lines.append(f"C{index} {cap.first} {cap.second} {cap.value * 1e15:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_magic(cell, layout, rcfile, work):
    if shutil.which(MAGIC) is None:
        raise ExtractError(f"{MAGIC} not found on PATH")
    if work.exists():
        shutil.rmtree(work)
    (work / "conly").mkdir(parents=True)
    (work / "rc").mkdir()

    # Extract a private copy, because Magic writes .ext files beside the layout and the
    # kit directory may be writable.
    shutil.copy(layout, work / layout.name)

    # script from the template
    script = TEMPLATE.read_text()
    for key, value in {"@CELL@": cell, "@CONLY@": str(work / "conly"),
                       "@RC@": str(work / "rc")}.items():
        script = script.replace(key, value)
    (work / "extract.tcl").write_text(script)

    # magic in batch mode
    environment = dict(os.environ, PDK_ROOT=str(pdk.pdk_root()))
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"]
    log = work / "magic.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic timed out after {MAGIC_TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise ExtractError(f"magic exited with {result.returncode}, see {log}")

    # Scan the log as well, because a Tcl error stops the script but magic still exits with 0.
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lstrip().lower().startswith("error")]
    if errors:
        raise ExtractError(f"magic reported {errors[0].strip()!r}, see {log}")

    # expected outputs
    outputs = [work / "conly" / f"{cell}.spice", work / "rc" / f"{cell}.spice",
               work / "rc" / f"{cell}.res.ext"]
    for path in outputs:
        if not path.is_file():
            raise ExtractError(f"magic wrote no {path.relative_to(work)}, see {log}")
    return outputs


def extract_cell(cell, out_dir, kit="sky130A"):
    return extract_with_summary(cell, out_dir, kit)[0]


def extract_with_summary(cell, out_dir, kit="sky130A"):
    start = time.monotonic()
    out_dir = Path(out_dir).resolve()
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # kit inputs
    layout = pdk.layout(cell, kit)
    rcfile = pdk.magicrc(kit)
    kit_netlist = kit_subcircuit(cell, kit)

    # extraction passes
    work = out_dir / "work" / cell
    conly_path, rc_path, res_path = run_magic(cell, layout, rcfile, work)
    conly = parse_netlist(conly_path.read_text(), where=str(conly_path))
    rc = parse_netlist(rc_path.read_text(), where=str(rc_path))

    # capacitors from the C-only pass
    rc.capacitors = spread_capacitance(rc, conly, read_weights(res_path))

    # Set nrd and nrs to 0, because Magic already extracts the contacts and diffusion that the
    # models' default nrd = nrs = 0.14/w would add a second time.
    for device in rc.devices:
        device.params.update({key: 0.0 for key in ACCESS_PARAMETERS})
    text = format_netlist(rc, f"{cell} from {kit} layout, Magic RC extraction with C-only capacitance")

    # check, then replace the target
    summary = check_netlist(parse_netlist(text, where=str(target)), cell, kit_netlist, conly)
    temporary = target.with_suffix(".spice.tmp")
    temporary.write_text(text)
    temporary.replace(target)
    summary.seconds = time.monotonic() - start
    return target, summary


# Tech file copies

def magic_tech(kit="sky130A"):
    path = pdk.kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.tech"
    if not path.is_file():
        raise pdk.KitError(f"Magic tech file not found: {path}")
    return path


def zeroed_extract_lines(text, zeroed):
    """Set the named lines of the typical variant block of the extract section to 0.

    A line is named by its keyword and layer types, as ("contact", "ndc,nsc").
    Returns the new text and the numbers of the lines set.
    """
    wanted = set(zeroed)
    lines = text.split("\n")
    found = {}
    section = block = None
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if section is None and line.rstrip() == words[0]:
            section = words[0]
            continue
        if section is not None and line.rstrip() == "end":
            section = block = None
            continue
        if section != "extract":
            continue
        if words[0] == "style":
            block = None
        elif words[0] == "variants":
            block = " ".join(words[1:])
            continue
        key = tuple(words[:2])
        if block == TYPICAL_VARIANTS and len(words) >= 3 and key in wanted:
            found.setdefault(key, []).append(number)
            head, tail = re.match(r"(\s*\S+\s+\S+\s+)\S+(.*)$", line).groups()
            lines[number] = head + "0" + tail

    missing = sorted(wanted - set(found))
    repeated = sorted(key for key, numbers in found.items() if len(numbers) > 1)
    if missing or repeated:
        raise ExtractError(f"extract lines of the {TYPICAL_VARIANTS} variants: "
                           f"not found {[' '.join(key) for key in missing]}, "
                           f"found more than once {[' '.join(key) for key in repeated]}")
    return "\n".join(lines), sorted(number + 1 for numbers in found.values() for number in numbers)


def tech_changes(original, copy):
    """Lines that differ between two tech files, as (line number, old, new)."""
    old = Path(original).read_text().split("\n")
    new = Path(copy).read_text().split("\n")
    if len(old) != len(new):
        raise ExtractError(f"{copy} has {len(new)} lines, {original} has {len(old)}")
    return [(number, first, second) for number, (first, second) in enumerate(zip(old, new), 1)
            if first != second]


def tech_copy(target_dir, zeroed, kit="sky130A"):
    """Write a Magic tech file and magicrc with the named extract lines set to 0.

    Returns the magicrc of the copy, for run_magic.
    """
    source = magic_tech(kit)
    rc_source = pdk.magicrc(kit)
    target_dir = Path(target_dir).resolve()
    kit_root = pdk.kit_dir(kit).resolve()
    if target_dir == kit_root or kit_root in target_dir.parents:
        raise ExtractError(f"{target_dir} is inside the kit {kit_root}")

    # zeroed tech and magicrc
    tech, numbers = zeroed_extract_lines(source.read_text(), zeroed)
    loading = f"tech load $PDK_ROOT/{kit}/libs.tech/magic/{kit}.tech"
    setup = rc_source.read_text()
    if setup.count(loading) != 1:
        raise ExtractError(f"{loading!r} found {setup.count(loading)} times in {rc_source}")

    # write the copies
    target_dir.mkdir(parents=True, exist_ok=True)
    tech_path = target_dir / source.name
    tech_path.write_text(tech)
    rcfile = target_dir / rc_source.name
    rcfile.write_text(setup.replace(loading, f"tech load {tech_path}"))

    # Read the copy back, so that a value that was already 0 or a line that moved is caught.
    changed = tech_changes(source, tech_path)
    if [number for number, _, _ in changed] != numbers:
        raise ExtractError(f"{tech_path} differs from {source} on lines "
                           f"{[number for number, _, _ in changed]}, expected {numbers}")
    for number, old, new in changed:
        if new.split()[:2] != old.split()[:2] or new.split()[2] != "0":
            raise ExtractError(f"{tech_path} line {number} is {new.strip()!r}, from {old.strip()!r}")
    return rcfile


def configured_cells():
    with CELLS_FILE.open("rb") as stream:
        return [entry["name"] for entry in tomllib.load(stream)["cell"]]


def print_nets(summary):
    print(f"  {'net':24} {'R/ohm':>10} {'C/fF':>9}")
    for net in sorted(set(summary.net_totals) | set(summary.net_resistance)):
        print(f"  {net:24} {summary.net_resistance.get(net, 0.0):10.1f} "
              f"{summary.net_totals.get(net, 0.0) * 1e15:9.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flop_slack.extract",
                                     description="Extract RC netlists of library cells with Magic.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell of config/cells.toml)")
    parser.add_argument("--out", default="build/extract", type=Path)
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)

    failed = []
    print(f"{'cell':28} {'dev':>4} {'R':>5} {'C':>5} {'C rc/fF':>9} {'C-only/fF':>9} "
          f"{'worst net':>14} {'ratio':>9} {'time/s':>7}")
    for cell in args.cells or configured_cells():
        try:
            _, summary = extract_with_summary(cell, args.out, args.kit)
        except (ExtractError, pdk.KitError) as error:
            print(f"extract: {cell}: {error}", file=sys.stderr)
            failed.append(cell)
            continue
        print(f"{cell:28} {summary.devices:4d} {summary.resistors:5d} {summary.capacitors:5d} "
              f"{summary.rc_total * 1e15:9.4f} {summary.conly_total * 1e15:9.4f} "
              f"{summary.worst_net:>14} {summary.worst_ratio:9.6f} {summary.seconds:7.2f}")
        print_nets(summary)
    if failed:
        print(f"extract: failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
