import os
import re
import subprocess
from pathlib import Path

import pytest

from flop_slack import extract
from flop_slack.kit import KitError, model_lib

CASES = Path(__file__).parent / "cases"
INV = "sky130_fd_sc_hd__inv_1"


def case(name):
    path = CASES / f"extract_inv_1_{name}.spice"
    return extract.parse_netlist(path.read_text(), where=str(path))


def check(netlist):
    return extract.check_netlist(netlist, INV, extract.kit_subcircuit(INV), case("conly"))


def shifted(netlist, amount):
    """Move capacitance from Y to A through VGND, leaving VGND unchanged."""
    for cap in netlist.capacitors:
        if cap.name == "C0":
            cap.value += amount
        if cap.name == "C4":
            cap.value -= amount
    return netlist


# checks on written netlists

def test_good_netlist_passes():
    summary = check(case("good"))
    assert summary.resistors == 4 and summary.capacitors == 7
    assert summary.net_totals["Y"] == pytest.approx(0.8e-15)
    assert summary.net_resistance == pytest.approx({"A": 260.0, "Y": 140.0})


# access resistance counted once

def test_device_without_access_parameters_fails():
    netlist = case("good")
    del netlist.devices[0].params["nrd"]
    del netlist.devices[1].params["nrs"]
    with pytest.raises(extract.ExtractError) as caught:
        check(netlist)
    assert "device X0 has no nrd=0" in str(caught.value)
    assert "device X1 has no nrs=0" in str(caught.value)


@pytest.mark.parametrize("key, value", [("nrd", 1e-6), ("nrs", 1e-6), ("nrd", 0.215), ("nrs", -1e-6)])
def test_nonzero_access_parameter_fails(key, value):
    netlist = case("good")
    netlist.devices[1].params[key] = value
    with pytest.raises(extract.ExtractError, match=f"X1: {key}={value:g}, only 0 is allowed"):
        check(netlist)


@pytest.mark.parametrize("key", ["mult", "nf", "sa"])
def test_unknown_device_parameter_fails(key):
    netlist = case("good")
    netlist.devices[0].params[key] = 0.0
    with pytest.raises(extract.ExtractError, match=f"X0: unexpected parameter {key}"):
        check(netlist)


def test_kit_schematic_needs_no_access_parameters():
    kit = extract.kit_subcircuit(INV)
    assert all("nrd" not in device.params for device in kit.devices)
    assert len(extract.merged_devices(kit)) == 2


# resistance between two nodes

def ladder():
    netlist = extract.Netlist("ladder", ["a", "d"])
    for name, first, second, value in [("R0", "a", "b", 100.0), ("R1", "b", "c", 200.0),
                                       ("R2", "c", "b", 200.0), ("R3", "c", "d", 50.0),
                                       ("R4", "e", "f", 10.0)]:
        netlist.resistors.append(extract.Element(name, first, second, value))
    return netlist


def test_resistance_between_by_hand():
    # 100 + 200||200 + 50
    assert extract.resistance_between(ladder(), "a", "d") == pytest.approx(250.0)
    assert extract.resistance_between(ladder(), "d", "a") == pytest.approx(250.0)
    assert extract.resistance_between(ladder(), "b", "c") == pytest.approx(100.0)
    assert extract.resistance_between(ladder(), "e", "f") == pytest.approx(10.0)


@pytest.mark.parametrize("first, second, message", [
    ("a", "e", "not joined"), ("a", "x", "node x has no resistor"), ("x", "a", "node x has no resistor")])
def test_resistance_between_unjoined_nodes_fails(first, second, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.resistance_between(ladder(), first, second)


def test_resistance_between_garbled_value_fails():
    netlist = ladder()
    netlist.resistors[1].value = float("nan")
    with pytest.raises(extract.ExtractError, match="R1 has value nan"):
        extract.resistance_between(netlist, "a", "d")


def test_wrong_subcircuit_name_fails():
    with pytest.raises(extract.ExtractError) as caught:
        check(case("name"))
    assert str(caught.value) == "subcircuit is nokit__inv_1, expected sky130_fd_sc_hd__inv_1"


def test_port_connected_to_nothing_fails():
    with pytest.raises(extract.ExtractError) as caught:
        check(case("noport"))
    assert str(caught.value) == "port VNB is connected to no device or resistor"


def test_port_on_a_capacitor_only_fails():
    with pytest.raises(extract.ExtractError) as caught:
        check(case("capport"))
    assert str(caught.value) == ("port VNB is connected to no device or resistor; "
                                 "net VNB falls into 2 pieces not joined by resistors: VNB | VNB.t0")


def test_net_in_two_pieces_fails():
    with pytest.raises(extract.ExtractError) as caught:
        check(case("split"))
    assert str(caught.value) == "net A falls into 2 pieces not joined by resistors: A A.t0 | A.t1"


@pytest.mark.parametrize("name, count", [("three", 3), ("five", 5)])
def test_device_without_four_terminals_fails(name, count):
    with pytest.raises(extract.ExtractError, match=f"^X0: expected 4 terminals, found {count}$"):
        check(case(name))


def test_capacitance_on_a_net_without_c_only_capacitance_fails():
    with pytest.raises(extract.ExtractError) as caught:
        check(case("extranet"))
    assert str(caught.value) == ("net a_91_199 has 0.01 fF, C-only has none; "
                                 "net a_91_47 has 0.01 fF, C-only has none")

    # C-only nets the RC lacks
    path = CASES / "extract_inv_1_conly_extranet.spice"
    conly = extract.parse_netlist(path.read_text(), where=str(path))
    with pytest.raises(extract.ExtractError) as caught:
        extract.check_netlist(case("good"), INV, extract.kit_subcircuit(INV), conly)
    assert str(caught.value) == ("net a_91_199 has 0 fF, C-only 0.01 fF (ratio 0.000); "
                                 "net a_91_47 has 0 fF, C-only 0.01 fF (ratio 0.000)")


def test_ports_out_of_order_fail():
    with pytest.raises(extract.ExtractError, match="ports Y VGND VNB VPB VPWR A differ"):
        check(case("ports"))


def test_device_width_mismatch_fails():
    with pytest.raises(extract.ExtractError, match="w=0.64, kit w=0.65"):
        check(case("width"))


def test_parallel_fingers_merge():
    check(case("fingers"))


def test_fingers_of_unequal_length_fail():
    with pytest.raises(extract.ExtractError, match="l=0.18 is not in the kit"):
        check(case("lengths"))


def test_netlist_without_resistors_fails():
    with pytest.raises(extract.ExtractError, match="no resistor"):
        check(case("nores"))


def test_netlist_without_capacitors_fails():
    netlist = case("good")
    netlist.capacitors = []
    with pytest.raises(extract.ExtractError, match="no capacitor"):
        check(netlist)


def test_double_counted_capacitance_fails():
    with pytest.raises(extract.ExtractError, match=r"net Y has 1.05 fF, C-only 0.8 fF"):
        check(case("double"))


@pytest.mark.parametrize("ratio", [1.021, 0.979])
def test_capacitance_just_past_limit_fails(ratio):
    # A moves further than Y
    netlist = shifted(case("good"), (ratio - 1) * 0.7e-15)
    with pytest.raises(extract.ExtractError, match=f"net A has .* \\(ratio {ratio:.3f}\\)$"):
        check(netlist)


@pytest.mark.parametrize("ratio", [1.019, 0.981])
def test_capacitance_just_inside_limit_passes(ratio):
    summary = check(shifted(case("good"), (ratio - 1) * 0.7e-15))
    assert summary.worst_net == "A"
    assert summary.worst_ratio == pytest.approx(ratio)


def test_worst_net_in_both_orders():
    assert extract.worst_net({"A": 1.019, "Y": 0.985}) == ("A", 1.019)
    assert extract.worst_net({"A": 1.015, "Y": 0.981}) == ("Y", 0.981)
    assert extract.worst_net({"Y": 0.981, "A": 1.015}) == ("Y", 0.981)


@pytest.mark.parametrize("name, message", [
    ("trailer", r"'\.end' after \.ends"),
    ("garbled", "cannot read 'R2 Y Y.t0 sixty'"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(extract.ExtractError, match=message):
        case(name)


# capacitors rebuilt from C-only

WEIGHTS = CASES / "extract_inv_1_spread.res.ext"


def spread(weights_text=None, tmp_path=None):
    rc = case("spread")
    path = WEIGHTS
    if weights_text is not None:
        path = tmp_path / WEIGHTS.name
        path.write_text(weights_text)
    rc.capacitors = extract.spread_capacitance(rc, case("conly"), extract.read_weights(path))
    return rc


def test_rail_capacitance_lands_on_subnodes_by_weight():
    rc = spread()
    placed = {(cap.first, cap.second): cap.value for cap in rc.capacitors}

    # weights: A 0 (written as -2.5), A.t0 10, A.t1 30, Y 10, Y.n0 20, Y.t0 40, Y.t1 30
    expected = {
        ("A.t0", "VGND"): 0.2e-15 * 10 / 40, ("A.t1", "VGND"): 0.2e-15 * 30 / 40,
        ("A.t0", "VNB"): 0.1e-15 * 10 / 40, ("A.t1", "VNB"): 0.1e-15 * 30 / 40,
        ("A.t0", "VPB"): 0.1e-15 * 10 / 40, ("A.t1", "VPB"): 0.1e-15 * 30 / 40,
        ("A", "Y"): 0.3e-15,
        ("VGND", "VPWR"): 0.05e-15,
    }
    for rail in ("VGND", "VPWR"):
        for node, weight in [("Y", 10), ("Y.n0", 20), ("Y.t0", 40), ("Y.t1", 30)]:
            expected[tuple(sorted((node, rail)))] = 0.25e-15 * weight / 100
    assert sorted(placed) == sorted(expected)
    for pair, value in expected.items():
        assert placed[pair] == pytest.approx(value, rel=1e-12, abs=0.0), pair

    # rebuilt netlist passes checks
    for device in rc.devices:
        device.params.update(nrd=0.0, nrs=0.0)
    summary = check(rc)
    assert summary.worst_ratio == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('rnode "Y.t1" 0 30 150 397 0\n', "", "net Y: no extresist weight for Y.t1"),
    ('rnode "A.t1" 0 30 ', 'rnode "A.t1" 0 thirty ', "line 2: cannot read"),
    ('rnode "A.t1" 0 30 ', 'rnode "A.t1" 0 nan ', "line 2: cannot read"),
    ('rnode "A.t1" 0 30 135 397 0', 'rnode "A.t1" 0', "line 2: cannot read"),
])
def test_missing_or_garbled_weight_fails(old, new, message, tmp_path):
    text = WEIGHTS.read_text()
    assert text.count(old) == 1
    with pytest.raises(extract.ExtractError, match=message):
        spread(text.replace(old, new), tmp_path)


def zeroed(nodes):
    text = WEIGHTS.read_text()
    for node, weight in nodes:
        old = f'rnode "{node}" 0 {weight} '
        assert text.count(old) == 1
        text = text.replace(old, f'rnode "{node}" 0 -{weight} ')
    return text


def test_net_without_weight_fails(tmp_path):
    text = zeroed([("Y", 10), ("Y.n0", 20), ("Y.t0", 40), ("Y.t1", 30)])
    with pytest.raises(extract.ExtractError, match="net Y: extresist weights add up to 0"):
        spread(text, tmp_path)


def test_net_with_one_weighted_subnode_passes(tmp_path):
    rc = spread(zeroed([("Y", 10), ("Y.n0", 20), ("Y.t1", 30)]), tmp_path)
    placed = {(cap.first, cap.second): cap.value for cap in rc.capacitors}
    assert placed[("VGND", "Y.t0")] == pytest.approx(0.25e-15, rel=1e-12)
    assert not [pair for pair in placed if "VGND" in pair and {"Y", "Y.n0", "Y.t1"} & set(pair)]


@pytest.mark.parametrize("first, second, total", [(4, 6, 10), (6, 4, 10), (-1.5, 6, 4.5),
                                                  (-7, 6, 0)])
def test_repeated_rnode_weights_add(tmp_path, first, second, total):
    path = tmp_path / "repeated.res.ext"
    path.write_text(f'rnode "Y" 0 {first} 164 289 0\nrnode "Y" 0 {second} 164 221 0\n'
                    'rnode "Y.n0" 0 3 187 297 0\nresist "Y" "Y.n0" 18.9\n')
    assert extract.read_weights(path) == {"Y": pytest.approx(total), "Y.n0": pytest.approx(3)}


def test_spice_numbers():
    assert extract.parse_value("420000u") == pytest.approx(0.42)
    assert extract.parse_value("1e+06u") == pytest.approx(1.0)
    assert extract.parse_value("0.13899f") == pytest.approx(0.13899e-15)
    assert extract.parse_value("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        extract.parse_value("0.1.2f")


# Magic runs

def test_wrong_kit_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        extract.extract_cell(INV, tmp_path, kit="nokit")


def test_missing_layout_fails(tmp_path, capsys):
    with pytest.raises(KitError, match="layout of nokit__inv_1 not found"):
        extract.extract_cell("nokit__inv_1", tmp_path)
    assert extract.main(["nokit__inv_1", "--out", str(tmp_path)]) == 1
    assert "nokit__inv_1: layout" in capsys.readouterr().err


def test_all_cells_extract(tmp_path, capsys):
    assert extract.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for cell in extract.configured_cells():
        netlist = extract.parse_netlist((tmp_path / f"{cell}.spice").read_text())
        assert netlist.name == cell
        assert netlist.ports == extract.kit_subcircuit(cell).ports
        for device in netlist.devices:
            assert device.params["nrd"] == 0.0 and device.params["nrs"] == 0.0
    assert re.search(r"^  Q\s+\d+\.\d\s+\d+\.\d{4}$", printed, re.MULTILINE)


def inverter_deck(extracted, references):
    lines = ["* inv_1 extracted against the C-only pass and the kit schematic",
             f".lib {model_lib()} tt", f".include {extracted}"]
    lines += [f".include {path}" for path in references.values()]
    lines += [".temp 25", ".option num_threads=1", "Vpwr vpwr 0 1.8",
              "Vin in 0 pulse(0 1.8 1n 50p 50p 2n 4n)", ".tran 1p 5n"]
    for name, subcircuit in [("rc", INV)] + [(name, f"{name}_inv_1") for name in references]:
        lines += [f"X{name} in 0 0 vpwr vpwr out_{name} {subcircuit}",
                  f"Cload_{name} out_{name} 0 2f",
                  f".meas tran {name}_fall trig v(in) val=0.9 rise=1 targ v(out_{name}) val=0.9 fall=1",
                  f".meas tran {name}_rise trig v(in) val=0.9 fall=1 targ v(out_{name}) val=0.9 rise=1"]
    lines += [".meas tran rc_low min v(out_rc) from=2n to=3n",
              ".meas tran rc_high max v(out_rc) from=4n to=5n", ".end"]
    return "\n".join(lines) + "\n"


def test_inverter_simulates_in_ngspice(tmp_path):
    netlist = extract.extract_cell(INV, tmp_path)
    sources = {"conly": extract.parse_netlist((tmp_path / "work" / INV / "conly" / f"{INV}.spice").read_text()),
               "kit": extract.kit_subcircuit(INV)}
    references = {}
    for name, block in sources.items():
        references[name] = tmp_path / f"{name}_inv_1.spice"
        text = extract.format_netlist(block, f"{name} copy of {INV}")
        references[name].write_text(text.replace(f".subckt {INV} ", f".subckt {name}_inv_1 "))
    deck = tmp_path / "inverter.cir"
    deck.write_text(inverter_deck(netlist, references))

    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    found = dict(re.findall(r"^(\w+)\s+=\s+([-+0-9.e]+)", result.stdout, re.MULTILINE))
    names = [f"{name}_{edge}" for name in ("rc", "conly", "kit") for edge in ("fall", "rise")]
    values = {name: float(found[name]) for name in names + ["rc_low", "rc_high"]}
    assert values["rc_low"] < 0.05 and values["rc_high"] > 1.75

    # RC slower than both references
    for edge in ("fall", "rise"):
        assert 1.0 < values[f"rc_{edge}"] / values[f"conly_{edge}"] < 1.1, values
        assert 1.0 < values[f"rc_{edge}"] / values[f"kit_{edge}"] < 1.5, values


def test_negative_capacitor_and_shorting_resistor_fail():
    netlist = shifted(case("good"), 0.3e-15)
    netlist.resistors[0].second = "Y.t0"
    with pytest.raises(extract.ExtractError) as caught:
        check(netlist)
    assert "C4 has value -5e-17" in str(caught.value)
    assert "R0 joins nets A and Y" in str(caught.value)


def test_magic_script_error_fails(tmp_path, monkeypatch):
    template = tmp_path / "broken.tcl"
    template.write_text("load @CELL@\nextract nosuchoption\nquit -noprompt\n")
    monkeypatch.setattr(extract, "TEMPLATE", template)
    with pytest.raises(extract.ExtractError, match="magic"):
        extract.extract_cell(INV, tmp_path / "out")


# tech file copies

COMPARISON_LINES = {("resist", "(*ndiff,nsd)/active"), ("resist", "(*pdiff,*psd)/active"),
                    ("contact", "ndc,nsc"), ("contact", "pdc,psc")}


def diff_lines(first, second):
    """Changed line numbers and lines of `diff first second`, old and new."""
    result = subprocess.run(["diff", str(first), str(second)], capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    numbers, old, new = [], [], []
    for line in result.stdout.splitlines():
        if line.startswith("< "):
            old.append(line[2:])
        elif line.startswith("> "):
            new.append(line[2:])
        elif line != "---":
            match = re.fullmatch(r"(\d+)(?:,(\d+))?c\1(?:,\2)?", line)
            assert match, f"diff reports more than changed lines: {line!r}"
            numbers += range(int(match.group(1)), int(match.group(2) or match.group(1)) + 1)
    return numbers, old, new


def fake_kit(root, files):
    magic = root / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    for path in files:
        (magic / path.name).write_bytes(path.read_bytes())
    return root


def test_tech_copy_zeroes_exactly_the_named_lines(tmp_path):
    rcfile = extract.tech_copy(tmp_path / "tech", COMPARISON_LINES)
    kit_tech = extract.magic_tech()
    copy = tmp_path / "tech" / kit_tech.name

    numbers, old, new = diff_lines(kit_tech, copy)
    assert len(numbers) == len(old) == len(new) == 4
    assert {tuple(line.split()[:2]) for line in old} == COMPARISON_LINES
    for before, after in zip(old, new):
        assert after.split() == before.split()[:2] + ["0"]

    # changes in the typical block
    lines = kit_tech.read_text().split("\n")
    blocks = [number for number, line in enumerate(lines, 1) if line.split()[:1] == ["variants"]]
    typical = lines.index("variants (),(orig),(si)") + 1
    following = min(number for number in blocks if number > typical)
    assert all(typical < number < following for number in numbers)

    numbers, old, new = diff_lines(extract.pdk.magicrc(), rcfile)
    assert old == ["tech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"]
    assert new == [f"tech load {copy}"]


def test_tech_copy_of_unknown_line_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match=r"not found \['resist \(nokit\)/active'\]"):
        extract.tech_copy(tmp_path / "tech", COMPARISON_LINES | {("resist", "(nokit)/active")})
    assert not (tmp_path / "tech").exists()


def test_tech_copy_without_tech_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "pdk", [extract.pdk.magicrc()])))
    with pytest.raises(KitError, match="Magic tech file not found"):
        extract.tech_copy(tmp_path / "tech", COMPARISON_LINES)
    with pytest.raises(KitError, match="nokit"):
        extract.tech_copy(tmp_path / "tech", COMPARISON_LINES, kit="nokit")
    assert not (tmp_path / "tech").exists()


def test_tech_copy_into_the_kit_fails(tmp_path, monkeypatch):
    files = [extract.magic_tech(), extract.pdk.magicrc()]
    root = fake_kit(tmp_path / "pdk", files)
    monkeypatch.setenv("PDK_ROOT", str(root))
    target = root / "sky130A" / "libs.tech" / "magic"
    for place in (target, target.parent):
        with pytest.raises(extract.ExtractError, match="inside the kit"):
            extract.tech_copy(place, COMPARISON_LINES)
    assert sorted(path.name for path in target.iterdir()) == sorted(path.name for path in files)
    for path in files:
        assert (target / path.name).read_bytes() == path.read_bytes()
