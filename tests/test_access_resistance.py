import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from flop_slack import extract
from flop_slack.kit import KitError, kit_dir, layout

CELL = "sky130_fd_sc_hd__dfxtp_1"

# Q label box, .mag units
LABEL = (1390, 85, 1424, 119)

# The diffusion term is known only to about its own size, because the drain contacts
# face about half of the gate width. It is 9% of the NMOS total in hand_terms.
TOLERANCE = 0.10


@dataclass(frozen=True)
class Drain:
    model: str
    diffusion: str
    contact: str
    box: tuple
    contacts: tuple
    cuts: int
    gap: float
    width: float
    wiring: tuple


# The contact resistance splits the drain current about evenly over the cuts, so
# li1 is measured from the centre of the contact row.

# Q pull-down, gate x 1355..1385
NMOS = Drain(
    model="sky130_fd_pr__nfet_01v8", diffusion="ndiff", contact="ndiffc",
    box=(1385, 47, 1437, 177),
    contacts=((1395, 62, 1429, 96), (1395, 130, 1429, 164)),
    cuts=2,      # one 0.17 um licon in each
    gap=0.05,    # x 1385 to 1395
    width=0.65,  # y 47 to 177
    wiring=((0.055, 0.33),),  # li1 x 1379..1445, contact row centre y 113 to label centre y 102
)

# Q pull-up, gate x 1353..1383
PMOS = Drain(
    model="sky130_fd_pr__pfet_01v8_hvt", diffusion="pdiff", contact="pdiffc",
    box=(1383, 297, 1435, 497),
    contacts=((1393, 309, 1427, 343), (1393, 377, 1427, 411), (1393, 445, 1427, 479)),
    cuts=3,      # one 0.17 um licon in each
    gap=0.05,    # x 1383 to 1393
    width=1.0,   # y 297 to 497
    wiring=(
        (0.475, 0.33),   # x 1377..1443, contact row centre y 394 down to 299
        (0.05, 0.215),   # x 1412..1455, y 289..299
        (0.58, 0.17),    # x 1421..1455, y 173..289
        (0.04, 0.225),   # x 1410..1455, y 165..173
        (0.315, 0.33),   # x 1379..1445, y 165 down to label centre y 102
    ),
)

DRAINS = {"nmos": NMOS, "pmos": PMOS}


# Magic tech file

@dataclass
class Tech:
    sheet: dict
    cut: dict
    squares: dict
    lambda_nm: float


def tech_path(kit="sky130A"):
    return kit_dir(kit) / "libs.tech" / "magic" / f"{kit}.tech"


def tech_sections(path):
    assert Path(path).is_file(), f"Magic tech file not found: {path}"
    sections, name = {}, None
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if name is None:
            name = line
            sections[name] = []
        elif line == "end":
            name = None
        else:
            sections[name].append(line.split())
    for needed in ("types", "aliases", "cifoutput", "extract"):
        assert needed in sections, f"{path} has no {needed} section"
    return sections


def read_tech(path):
    sections = tech_sections(path)
    names = {}
    for words in sections["types"]:
        for name in words[1].split(","):
            names[name] = set(words[1].split(","))
    aliases = {words[0]: words[1] for words in sections["aliases"]}

    def expand(text):
        found = set()
        for name in text.split("/")[0].strip("()").split(","):
            name = name.lstrip("*")
            found |= expand(aliases[name]) if name in aliases else names.get(name, {name})
        return found

    # sheet and cut values, ohms
    lines = sections["extract"]
    assert lines[0][0] == "style", f"extract section starts with {' '.join(lines[0])}"
    default = lines[0][3].split(",")[0] if lines[0][2:3] == ["variants"] else None
    active, sheet, cut = True, {}, {}
    for words in lines[1:]:
        if words[0] == "style":
            break
        if words[0] == "variants":
            active = words[1] == "*" or default in words[1].split(",")
        elif active and words[0] in ("resist", "contact") and words[2] != "None":
            table = sheet if words[0] == "resist" else cut
            for name in expand(words[1]):
                table.setdefault(name, []).append(float(words[2]) / 1000.0)

    # GDS-style cut rule
    lines = sections["cifoutput"]
    scale = next(words for words in lines if words[0] == "scalefactor")
    lambda_nm = float(scale[1]) * (1.0 if scale[2:3] == ["nanometers"] else 10.0)
    squares, layer = {}, None
    for words in lines[1:]:
        if words[0] == "style":
            break
        if words[0] in ("layer", "templayer"):
            layer = expand(words[2]) if words[0] == "layer" and len(words) > 2 else set()
        elif words[0] in ("squares", "squares-grid") and layer:
            rule = tuple(int(value) for value in words[1:4])
            for name in layer:
                squares.setdefault(name, []).append(rule)
    return Tech(sheet, cut, squares, lambda_nm)


def one(table, name, what):
    values = table.get(name, [])
    assert len(values) == 1, f"tech file gives {len(values)} {what} for {name}: {values}"
    return values[0]


def cuts_in(rectangle, tech, contact, scale):
    """Cuts of one contact area by the squares rule, lengths in nm."""
    border, size, spacing = one(tech.squares, contact, "squares rules")
    count = 1
    for side in (rectangle[2] - rectangle[0], rectangle[3] - rectangle[1]):
        count *= max(0, (round(side * scale) - 2 * border + spacing) // (size + spacing))
    return count


# Hand calculation

def hand_terms(drain, tech, cuts=None):
    return {
        "contact": one(tech.cut, drain.contact, "contact values") / (drain.cuts if cuts is None else cuts),
        "diffusion": one(tech.sheet, drain.diffusion, "sheet values") * drain.gap / drain.width,
        "li1": one(tech.sheet, "locali", "sheet values")
        * sum(length / width for length, width in drain.wiring),
    }


class Mismatch(AssertionError):
    pass


def within(hand, extracted):
    return abs(extracted / hand - 1.0) <= TOLERANCE


# Layout shapes

def read_layout(path):
    text = Path(path).read_text()
    match = re.search(r"^magscale (\d+) (\d+)$", text, re.MULTILINE)
    assert match, f"{path} has no magscale line"
    shapes, layer = set(), None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["<<"]:
            layer = words[1]
        elif words[:1] == ["rect"]:
            shapes.add((layer, tuple(int(value) for value in words[1:5])))
        elif words[:1] == ["flabel"] and words[-1] == "Q":
            shapes.add(("label Q", tuple(int(value) for value in words[3:7])))
    return shapes, int(match.group(1)) / int(match.group(2))


def inside(rectangle, box):
    return (box[0] <= rectangle[0] and box[1] <= rectangle[1]
            and rectangle[2] <= box[2] and rectangle[3] <= box[3])


def area(rectangle):
    return (rectangle[2] - rectangle[0]) * (rectangle[3] - rectangle[1])


# Extracted netlist

def q_device(netlist, model):
    found = []
    for device in netlist.devices:
        if device.model != model:
            continue
        for node in (device.nodes[0], device.nodes[2]):
            if extract.net_of(node) == "Q":
                found.append((device, node))
    assert len(found) == 1, f"{netlist.name}: expected one {model} on Q, found {len(found)}"
    return found[0]


@pytest.fixture(scope="module")
def tech():
    return read_tech(tech_path())


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = extract.extract_cell(CELL, tmp_path_factory.mktemp("extract"))
    return extract.parse_netlist(path.read_text(), where=str(path))


def extracted_resistance(netlist, drain):
    assert "Q" in netlist.ports, f"{netlist.name} has no Q port"
    _, node = q_device(netlist, drain.model)
    return extract.resistance_between(netlist, node, "Q")


# counted layout and tech

def test_tech_values(tech):
    assert one(tech.cut, "ndiffc", "contact values") == pytest.approx(185.0)
    assert one(tech.cut, "pdiffc", "contact values") == pytest.approx(585.0)
    assert one(tech.sheet, "ndiff", "sheet values") == pytest.approx(120.0)
    assert one(tech.sheet, "pdiff", "sheet values") == pytest.approx(197.0)
    assert one(tech.sheet, "locali", "sheet values") == pytest.approx(12.8)
    assert one(tech.squares, "ndiffc", "squares rules") == (0, 170, 170)


@pytest.mark.parametrize("name", DRAINS)
def test_layout_holds_the_counted_shapes(name, tech):
    drain = DRAINS[name]
    shapes, magscale = read_layout(layout(CELL))
    scale = tech.lambda_nm * magscale
    assert ("label Q", LABEL) in shapes

    # drain box fill and contacts
    filled = [rectangle for layer, rectangle in shapes
              if layer in (drain.diffusion, drain.contact) and inside(rectangle, drain.box)]
    assert sum(area(rectangle) for rectangle in filled) == area(drain.box)
    contacts = sorted(rectangle for layer, rectangle in shapes
                      if layer == drain.contact and inside(rectangle, drain.box))
    assert contacts == sorted(drain.contacts)
    assert sum(cuts_in(rectangle, tech, drain.contact, scale) for rectangle in contacts) == drain.cuts

    # gap and width in microns
    assert (min(rectangle[0] for rectangle in contacts) - drain.box[0]) * scale / 1000 == pytest.approx(drain.gap)
    assert (drain.box[3] - drain.box[1]) * scale / 1000 == pytest.approx(drain.width)


def test_q_devices_share_the_gate(netlist):
    devices = {name: q_device(netlist, drain.model)[0] for name, drain in DRAINS.items()}
    assert extract.net_of(devices["nmos"].nodes[1]) == extract.net_of(devices["pmos"].nodes[1])
    for name, device in devices.items():
        assert device.params["w"] == pytest.approx(DRAINS[name].width)


# hand calculation against Magic

@pytest.mark.parametrize("name", [
    pytest.param("nmos", marks=pytest.mark.xfail(strict=True, raises=Mismatch, reason=(
        "Magic 134.9 ohm against 103.9 ohm by hand (ratio 1.30): extresist ties the drain to "
        "one point in the middle of the gate edge (rnode at 1385 112), and in a copy of the "
        "tech file with contact and li1 resistance switched off Magic gives 39.2 ohm of ndiff against "
        "9.2 ohm over the full 0.65 um"))),
    pytest.param("pmos", marks=pytest.mark.xfail(strict=True, raises=Mismatch, reason=(
        "Magic 325.2 ohm against 284.4 ohm by hand (ratio 1.14): in copies of the tech file "
        "with the other terms switched off Magic gives 26.6 ohm of pdiff against 9.9 ohm, from "
        "the same one-point drain at 1383 397, and 85.8 ohm of li1 from the nearest contact "
        "against 66.4 ohm by hand"))),
])
def test_access_resistance_by_hand(name, tech, netlist):
    drain = DRAINS[name]
    terms = hand_terms(drain, tech)
    hand = sum(terms.values())
    extracted = extracted_resistance(netlist, drain)
    shown = ", ".join(f"{term} {value:.2f}" for term, value in terms.items())
    if not within(hand, extracted):
        raise Mismatch(f"{name}: Magic {extracted:.2f} ohm, hand {hand:.2f} ohm ({shown}), "
                       f"ratio {extracted / hand:.3f}, tolerance {TOLERANCE:.0%}")


# wrong hand counts caught

CHANGES = {
    "one cut fewer": (-1, None),
    "one cut more": (1, None),
    "per-cut value doubled": (0, "contact"),
    "diffusion doubled": (0, "diffusion"),
    "li1 doubled": (0, "li1"),
}

UNRESOLVED = {
    ("nmos", "diffusion doubled"): "9.2 ohm more is 8.9% of the 103.9 ohm hand total",
    ("nmos", "li1 doubled"): "2.1 ohm more is 2.1% of the 103.9 ohm hand total",
    ("pmos", "diffusion doubled"): "9.9 ohm more is 3.5% of the 284.4 ohm hand total",
}


def change_cases():
    cases = []
    for name in DRAINS:
        for change in CHANGES:
            reason = UNRESOLVED.get((name, change))
            marks = [pytest.mark.xfail(strict=True, raises=Mismatch, reason=reason)] if reason else []
            cases.append(pytest.param(name, change, marks=marks, id=f"{name}-{change.replace(' ', '-')}"))
    return cases


@pytest.mark.parametrize("name, change", change_cases())
def test_wrong_hand_count_is_caught(name, change, tech, netlist):
    drain = DRAINS[name]
    extra, doubled = CHANGES[change]
    terms = hand_terms(drain, tech, cuts=drain.cuts + extra)
    if doubled:
        terms[doubled] *= 2.0
    wrong = sum(terms.values())
    right = sum(hand_terms(drain, tech).values())

    # The change alone must leave the band, so that a miss of the unchanged count cannot
    # stand in for it.
    extracted = extracted_resistance(netlist, drain)
    assert not within(wrong, extracted), f"{name} {change}: {wrong:.2f} ohm against Magic {extracted:.2f} ohm"
    if within(wrong, right):
        raise Mismatch(f"{name} {change}: {wrong:.2f} ohm against {right:.2f} ohm")


# missing inputs fail

def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(AssertionError, match="Magic tech file not found"):
        read_tech(tmp_path / "sky130A.tech")
    with pytest.raises(KitError, match="nokit"):
        tech_path("nokit")


@pytest.mark.parametrize("name", DRAINS)
def test_missing_q_device_fails(name, netlist):
    model = DRAINS[name].model
    kept = extract.Netlist(netlist.name, netlist.ports,
                           [device for device in netlist.devices if device.model != model],
                           netlist.resistors, netlist.capacitors)
    with pytest.raises(AssertionError, match=f"expected one {model} on Q, found 0"):
        extracted_resistance(kept, DRAINS[name])


# contact resistance alone

SHEETS = {("resist", "(*ndiff,nsd)/active"), ("resist", "(*pdiff,*psd)/active"),
          ("resist", "(allli)/locali")}

# Only the licon cuts are left on the path, so the comparison resolves down to the six
# digits Magic writes. We allow 0.1%, far below the 25% that one cut more on the PMOS makes.
CONTACT_TOLERANCE = 0.001


def contact_only_netlist(directory):
    rcfile = extract.tech_copy(directory / "tech", SHEETS)
    conly_path, rc_path, res_path = extract.run_magic(CELL, layout(CELL), rcfile, directory / "work")
    conly = extract.parse_netlist(conly_path.read_text(), where=str(conly_path))
    rc = extract.parse_netlist(rc_path.read_text(), where=str(rc_path))
    rc.capacitors = extract.spread_capacitance(rc, conly, extract.read_weights(res_path))
    for device in rc.devices:
        device.params.update({key: 0.0 for key in extract.ACCESS_PARAMETERS})
    extract.check_netlist(rc, CELL, extract.kit_subcircuit(CELL), conly)
    return rc


@pytest.fixture(scope="module")
def contact_netlist(tmp_path_factory):
    return contact_only_netlist(tmp_path_factory.mktemp("contact"))


def counted_cuts(drain, tech):
    shapes, magscale = read_layout(layout(CELL))
    return sum(cuts_in(rectangle, tech, drain.contact, tech.lambda_nm * magscale)
               for layer, rectangle in shapes
               if layer == drain.contact and inside(rectangle, drain.box))


def compare_contact(name, tech, netlist, cuts, factor=1.0):
    drain = DRAINS[name]
    hand = factor * hand_terms(drain, tech, cuts=cuts)["contact"]
    extracted = extracted_resistance(netlist, drain)
    if abs(extracted / hand - 1.0) > CONTACT_TOLERANCE:
        raise Mismatch(f"{name}: Magic {extracted:.4f} ohm with contacts only, hand {hand:.4f} ohm "
                       f"({cuts} cuts), ratio {extracted / hand:.5f}, tolerance {CONTACT_TOLERANCE:.1%}")
    return extracted, hand


def test_contact_only_copy_keeps_the_cuts(tech, tmp_path):
    extract.tech_copy(tmp_path, SHEETS)
    copy = read_tech(tmp_path / tech_path().name)
    for name in ("ndiff", "pdiff", "locali"):
        assert one(copy.sheet, name, "sheet values") == 0.0
    for drain in DRAINS.values():
        assert one(copy.cut, drain.contact, "contact values") == one(tech.cut, drain.contact, "contact values")


@pytest.mark.parametrize("name", DRAINS)
def test_contact_resistance_by_hand(name, tech, contact_netlist):
    cuts = counted_cuts(DRAINS[name], tech)
    assert cuts == DRAINS[name].cuts
    compare_contact(name, tech, contact_netlist, cuts)


CONTACT_CHANGES = {
    "one cut fewer": (-1, 1.0),
    "one cut more": (1, 1.0),
    "per-cut value doubled": (0, 2.0),
}


@pytest.mark.parametrize("change", CONTACT_CHANGES)
@pytest.mark.parametrize("name", DRAINS)
def test_wrong_contact_count_is_caught(name, change, tech, contact_netlist):
    extra, factor = CONTACT_CHANGES[change]
    cuts = counted_cuts(DRAINS[name], tech)

    # The right count must pass, so that the wrong one fails on its own account.
    compare_contact(name, tech, contact_netlist, cuts)
    with pytest.raises(Mismatch):
        compare_contact(name, tech, contact_netlist, cuts + extra, factor)


def test_contact_only_extraction_without_tech_file_fails(tmp_path, monkeypatch):
    magic = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    setup = tech_path().with_suffix(".magicrc")
    (magic / setup.name).write_bytes(setup.read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(KitError, match="Magic tech file not found"):
        contact_only_netlist(tmp_path / "out")


@pytest.mark.parametrize("name", DRAINS)
def test_contact_check_without_q_device_fails(name, tech, contact_netlist):
    model = DRAINS[name].model
    kept = extract.Netlist(contact_netlist.name, contact_netlist.ports,
                           [device for device in contact_netlist.devices if device.model != model],
                           contact_netlist.resistors, contact_netlist.capacitors)
    with pytest.raises(AssertionError, match=f"expected one {model} on Q, found 0"):
        compare_contact(name, tech, kept, DRAINS[name].cuts)
