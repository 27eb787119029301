"""Tests of the unseen-point gate on a small written library."""

import copy
import json
import math
from pathlib import Path

import pytest

from flop_slack import config, gates, unseen
from flop_slack.liberty import writer
from flop_slack.table import bilinear, linear

CASES = Path(__file__).parent / "cases"
CV = config.corner_voltage("tt_0v80")
BOUND = 2e-12


@pytest.fixture(scope="module")
def case():
    return json.loads((CASES / "gates_dfxtp_cells.json").read_text())


def write(path, cells, case):
    return writer.write_library(path, corner=case["corner"], volts=case["volts"], temp=case["temp"],
                                header_name=case["header"], cells=cells)


@pytest.fixture(scope="module")
def library_text(case, tmp_path_factory):
    return write(tmp_path_factory.mktemp("lib") / "tt_0v80.lib", case["cells"], case).read_text()


@pytest.fixture
def build(tmp_path, library_text):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{CV.name}.lib").write_text(library_text)
    return tmp_path


def write_record(build, case, shares=None):
    """Direct values placed at a given share of the bound from the table, ±0.99 unless named."""
    cell = case["cells"][0]
    arcs = []
    for arc in cell["arcs"]:
        tables = {}
        for key, table in arc["tables"].items():
            index_1 = [v * 1e-9 for v in table["index_1"]]
            index_2 = [v * 1e-9 for v in table["index_2"]]
            points = []
            for number, (x, y) in enumerate(unseen.unseen_points(index_1, index_2)):
                share = (shares or {}).get((arc["timing_type"], key, number), 0.99 * (-1) ** number)
                value = bilinear(table["index_1"], table["index_2"], table["values"], x * 1e9, y * 1e9) * 1e-9
                # 5% of this clock-to-Q is the bound; the record's own bound is set wrong on
                # purpose, because the gate must work the bound out again
                points.append({"clock_slew": x, "data_slew": y, "direct": value - share * BOUND,
                               "reference_cq": BOUND / 0.05, "bound": 10 * BOUND,
                               "passed": abs(share) <= 1})
            tables[key] = {"first": points, "refined": None, "passed": True}
        arcs.append({"pin": arc["pin"], "timing_type": arc["timing_type"], "tables": tables,
                     "passed": True})
    path = build / "char" / CV.name / f"{cell['cell']}.unseen.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": cell["cell"], "cv": CV.name, "arcs": arcs}))
    write_parts(build, case, {})


def write_parts(build, case, misses):
    """Part records whose only content is the refinement misses left, keyed by part."""
    cell = case["cells"][0]
    for arc in cell["arcs"]:
        for key in arc["tables"]:
            part = f"{arc['timing_type'].split('_')[0]}_{key.split('_')[0]}"
            remaining = misses.get(part, [])
            record = {"arcs": [{"pin": arc["pin"], "timing_type": arc["timing_type"],
                                "refinement": {key: {"rounds": [], "remaining": remaining}}}]}
            (build / "char" / CV.name / f"{cell['cell']}.{part}.json").write_text(json.dumps(record))


def result_rows(output):
    return [line.split() for line in output.splitlines() if line.endswith((" pass", " MISS"))]


# Outcomes

def test_points_within_bound_pass(build, case, capsys):
    write_record(build, case)
    assert gates.check_unseen([CV], build) == 0
    rows = result_rows(capsys.readouterr().out)
    assert len(rows) == 12
    assert {row[-1] for row in rows} == {"pass"}


@pytest.mark.parametrize("share", [1.01, -1.01])
def test_point_just_past_bound_fails(build, case, capsys, share):
    write_record(build, case, {("hold_rising", "fall_constraint", 1): share})
    assert gates.check_unseen([CV], build) == 1
    rows = result_rows(capsys.readouterr().out)
    missed = [row for row in rows if row[-1] == "MISS"]
    assert len(rows) == 12 and len(missed) == 1
    assert missed[0][2:6] == ["D", "hold_rising", "fall_constraint", "unseen"]
    assert float(missed[0][10]) == pytest.approx(share * 2.0, abs=0.006)


def test_record_of_another_pin_fails(build, case, capsys):
    write_record(build, case)
    path = build / "char" / CV.name / f"{case['cells'][0]['cell']}.unseen.json"
    record = json.loads(path.read_text())
    record["arcs"][0]["pin"] = "SCD"
    path.write_text(json.dumps(record))
    assert gates.check_unseen([CV], build) == 1
    output = capsys.readouterr().out
    assert "D setup_rising rise_constraint: no unseen points recorded" in output


@pytest.mark.parametrize("reference_cq", [float("nan"), 0.0, -4e-11])
def test_garbled_reference_fails(build, case, capsys, reference_cq):
    write_record(build, case)
    path = build / "char" / CV.name / f"{case['cells'][0]['cell']}.unseen.json"
    record = json.loads(path.read_text())
    record["arcs"][0]["tables"]["rise_constraint"]["first"][0]["reference_cq"] = reference_cq
    path.write_text(json.dumps(record))
    assert gates.check_unseen([CV], build) == 1
    assert "setup_rising rise_constraint" in capsys.readouterr().out


def refinement_miss(case, share):
    """A refinement midpoint of the setup rise table whose direct value lies `share` of the
    2 ps bound from the written table."""
    table = case["cells"][0]["arcs"][0]["tables"]["rise_constraint"]
    x, y = 0.055, 0.1
    value = bilinear(table["index_1"], table["index_2"], table["values"], x, y)
    return {"x": x, "y": y, "axis": 1, "direct": value - share * 0.002, "reference_cq": 0.04,
            "limit": 0.001, "table": value}


@pytest.mark.parametrize("share, result", [(0.99, 0), (1.01, 1), (-1.01, 1)])
def test_refinement_midpoint_is_held_to_the_bound(build, case, capsys, share, result):
    write_record(build, case)
    write_parts(build, case, {"setup_rise": [refinement_miss(case, share)]})
    assert gates.check_unseen([CV], build) == result
    rows = [row for row in result_rows(capsys.readouterr().out) if row[5] == "refinement"]
    assert len(rows) == 1 and rows[0][2:5] == ["D", "setup_rising", "rise_constraint"]
    assert float(rows[0][10]) == pytest.approx(share * 2.0, abs=0.006)


def test_refinement_record_missing_or_unmeasured_fails(build, case, capsys):
    write_record(build, case)
    miss = dict(refinement_miss(case, 0.5), direct=None)
    write_parts(build, case, {"hold_fall": [miss]})
    assert gates.check_unseen([CV], build) == 1
    assert "has no measured value" in capsys.readouterr().out
    write_parts(build, case, {})
    (build / "char" / CV.name / f"{case['cells'][0]['cell']}.setup_fall.json").unlink()
    assert gates.check_unseen([CV], build) == 1
    assert "setup_fall.json is missing" in capsys.readouterr().out


def test_missing_unseen_record_fails(build, capsys):
    assert gates.check_unseen([CV], build) == 1
    assert "unseen-point record" in capsys.readouterr().out


def test_missing_library_fails(tmp_path, capsys):
    assert gates.check_unseen([CV], tmp_path) == 1
    assert "cannot read library" in capsys.readouterr().out


def test_garbled_library_fails(build, case, library_text, capsys):
    write_record(build, case)
    (build / "lib" / f"{CV.name}.lib").write_text(library_text[: len(library_text) // 2])
    assert gates.check_unseen([CV], build) == 1
    assert "cannot read library" in capsys.readouterr().out


def test_library_without_constraints_fails(tmp_path, case, capsys):
    cells = copy.deepcopy(case["cells"])
    cells[0]["arcs"] = []
    write(tmp_path / "lib" / f"{CV.name}.lib", cells, case)
    assert gates.check_unseen([CV], tmp_path) == 1
    assert "no constraint table was checked" in capsys.readouterr().out


# Table value at one point

def test_table_value_against_hand_calculation(build, case, capsys):
    write_record(build, case)
    gates.check_unseen([CV], build)
    rows = result_rows(capsys.readouterr().out)

    # first point of the setup rise table: middle of 0.01..0.1 ns clock slew and 0.02..0.1 ns data slew
    x = math.sqrt(0.01 * 0.1)
    y = math.sqrt(0.02 * 0.1)
    u = (x - 0.01) / (0.1 - 0.01)
    v = (y - 0.02) / (0.1 - 0.02)
    expected = ((1 - u) * (1 - v) * 0.1021 + u * (1 - v) * 0.0847
                + (1 - u) * v * 0.1402 + u * v * 0.1236) * 1e3

    row = next(row for row in rows if row[3:8] == ["setup_rising", "rise_constraint", "unseen",
                                                   f"{x * 1e3:.2f}", f"{y * 1e3:.2f}"])
    assert float(row[8]) == pytest.approx(expected, abs=0.006)

    # a gate that read clock slew as data slew would land this far off
    table = case["cells"][0]["arcs"][0]["tables"]["rise_constraint"]
    swapped = bilinear(table["index_1"], table["index_2"], table["values"], y, x) * 1e3
    assert abs(swapped - expected) > BOUND * 1e12


# One-index pulse-width tables beside a two-index table

PULSE = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "tables": {
    "rise_constraint": {"index_1": [0.01, 0.1, 0.5], "values": [0.2113, 0.2467, 0.3352]},
    "fall_constraint": {"index_1": [0.01, 0.1, 0.5], "values": [0.1809, 0.2041, 0.2876]}}}


@pytest.fixture
def pulse_build(tmp_path, case):
    cells = copy.deepcopy(case["cells"])
    cells[0]["arcs"] = [cells[0]["arcs"][0], PULSE]
    write(tmp_path / "lib" / f"{CV.name}.lib", cells, case)
    return tmp_path, cells


def write_pulse_record(build, cells, pulse_share=0.99, with_pulse=True):
    """Unseen points of the setup tables at 0.99 of the bound, and of the pulse tables at
    `pulse_share` of it with alternating sign."""
    setup, pulse = cells[0]["arcs"]
    arcs = []
    for arc in ([setup, pulse] if with_pulse else [setup]):
        tables = {}
        for key, table in arc["tables"].items():
            index_1 = [v * 1e-9 for v in table["index_1"]]
            points = []
            if "index_2" in table:
                index_2 = [v * 1e-9 for v in table["index_2"]]
                for x, y in unseen.unseen_points(index_1, index_2):
                    value = bilinear(table["index_1"], table["index_2"], table["values"],
                                     x * 1e9, y * 1e9) * 1e-9
                    points.append({"clock_slew": x, "data_slew": y, "direct": value - 0.99 * BOUND,
                                   "reference_cq": BOUND / 0.05})
            else:
                for number, x in enumerate(unseen.pulse_points(index_1)):
                    value = linear(table["index_1"], table["values"], x * 1e9) * 1e-9
                    points.append({"clock_slew": x, "direct": value - pulse_share * (-1) ** number * BOUND,
                                   "reference_cq": BOUND / 0.05})
            tables[key] = {"first": points, "refined": None, "passed": True}
        arcs.append({"pin": arc["pin"], "timing_type": arc["timing_type"], "tables": tables,
                     "passed": True})
    folder = build / "char" / CV.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cells[0]['cell']}.unseen.json").write_text(
        json.dumps({"cell": cells[0]["cell"], "cv": CV.name, "arcs": arcs}))
    for part in ("setup_rise", "setup_fall"):
        key = f"{part.split('_')[1]}_constraint"
        record = {"arcs": [{"pin": "D", "timing_type": "setup_rising",
                            "refinement": {key: {"rounds": [], "remaining": []}}}]}
        (folder / f"{cells[0]['cell']}.{part}.json").write_text(json.dumps(record))


@pytest.mark.parametrize("share, result", [(0.99, 0), (1.01, 1)])
def test_pulse_table_point_against_bound(pulse_build, capsys, share, result):
    build, cells = pulse_build
    write_pulse_record(build, cells, share)
    assert gates.check_unseen([CV], build) == result
    rows = result_rows(capsys.readouterr().out)
    pulse = [row for row in rows if row[3] == "min_pulse_width"]
    assert len(rows) == 10 and len(pulse) == 4
    assert {row[2] for row in pulse} == {"CLK"}
    assert {row[-1] for row in rows if row[3] == "setup_rising"} == {"pass"}
    assert [row[-1] for row in pulse] == ["pass" if share < 1 else "MISS"] * 4
    # first point of the rise table: middle of 0.01..0.1 ns, read along the one index
    x = math.sqrt(0.01 * 0.1)
    expected = (0.2113 + (x - 0.01) / 0.09 * (0.2467 - 0.2113)) * 1e3
    first = next(row for row in pulse if row[4] == "rise_constraint" and row[6] == f"{x * 1e3:.2f}")
    assert float(first[8]) == pytest.approx(expected, abs=0.006)
    assert float(first[10]) == pytest.approx(share * 2.0, abs=0.006)


def test_missing_pulse_record_fails(pulse_build, capsys):
    build, cells = pulse_build
    write_pulse_record(build, cells, with_pulse=False)
    assert gates.check_unseen([CV], build) == 1
    output = capsys.readouterr().out
    assert "CLK min_pulse_width rise_constraint: no unseen points recorded" in output
    assert "CLK min_pulse_width fall_constraint: no unseen points recorded" in output


# Left-out parts against the pending list
LEFT_OUT = {"sky130_fd_sc_hd__dfxtp_1": {"written": True, "left_out": [
    {"pin": "D", "timing_type": "hold_rising", "reason": "unseen-point check missed"}]}}


def write_left_out(build, record):
    (build / "lib").mkdir(exist_ok=True)
    (build / "lib" / f"{CV.name}.left_out.json").write_text(json.dumps(record))


def test_left_out_arc_listed_passes(tmp_path):
    write_left_out(tmp_path, LEFT_OUT)
    pending = tmp_path / "pending"
    pending.write_text(f"# open items\nflop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/D/hold_rising  "
                       "error 3.1 ps against 2.5 ps\nflop-slack:unbuilt:sweep  not built\n")
    assert gates.check_pending([CV], pending, tmp_path) == 0


def test_left_out_arc_unlisted_fails(tmp_path):
    write_left_out(tmp_path, LEFT_OUT)
    pending = tmp_path / "pending"
    pending.write_text("flop-slack:unbuilt:sweep  not built\n")
    assert gates.check_pending([CV], pending, tmp_path) == 1


def write_merged(build, parts):
    folder = build / "char" / CV.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sky130_fd_sc_hd__dfxtp_1.json").write_text(
        json.dumps({"parts": {part: {} for part in parts}}))


def test_stale_miss_row_fails(tmp_path):
    write_left_out(tmp_path, {"sky130_fd_sc_hd__dfxtp_1": {"written": True, "left_out": []}})
    write_merged(tmp_path, ["load", "nldm", "hold_rise", "hold_fall", "pins"])
    pending = tmp_path / "pending"
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/D/hold_rising  old\n")
    assert gates.check_pending([CV], pending, tmp_path) == 1


@pytest.mark.parametrize("parts", [None, ["load", "nldm", "setup_rise", "pins"]])
def test_miss_row_of_a_part_not_built_here_is_left_alone(tmp_path, parts):
    # a subset run without the cell, or without the part that makes the row's group
    write_left_out(tmp_path, {})
    if parts is not None:
        write_merged(tmp_path, parts)
    pending = tmp_path / "pending"
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/D/hold_rising  old\n")
    assert gates.check_pending([CV], pending, tmp_path) == 0


def test_whole_cell_left_out_needs_its_own_row(tmp_path):
    write_left_out(tmp_path, {"sky130_fd_sc_hd__dfxtp_1": {"written": False, "left_out": []}})
    pending = tmp_path / "pending"
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/D/hold_rising  arc only\n")
    assert gates.check_pending([CV], pending, tmp_path) == 1
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1  time-step miss\n")
    assert gates.check_pending([CV], pending, tmp_path) == 0


def test_missing_inputs_fail(tmp_path):
    pending = tmp_path / "pending"
    assert gates.check_pending([CV], pending, tmp_path) == 1
    pending.write_text("flop-slack:unbuilt:sweep  not built\n")
    assert gates.check_pending([CV], pending, tmp_path) == 1


def test_unmet_refinement_needs_its_own_row(tmp_path):
    item = {"pin": "Q", "timing_type": "rising_edge", "check": "refinement", "table": "delay",
            "reason": "2 interval midpoints still miss"}
    write_left_out(tmp_path, {"sky130_fd_sc_hd__dfxtp_1": {"written": True, "left_out": [item]}})
    pending = tmp_path / "pending"
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/Q/rising_edge  left out\n")
    assert gates.check_pending([CV], pending, tmp_path) == 1
    pending.write_text(f"flop-slack:miss:{CV.name}/sky130_fd_sc_hd__dfxtp_1/Q/rising_edge/refinement"
                       "  2 midpoints over the refinement limit\n")
    assert gates.check_pending([CV], pending, tmp_path) == 0


# Output limits against a direct run

LIMITS = {"max_capacitance": 0.0471, "max_transition": 0.612}


def write_limits(build, case, limits=LIMITS, max_transition=0.612):
    cells = copy.deepcopy(case["cells"])
    cells[0]["limits"] = {"Q": limits}
    return writer.write_library(build / "lib" / f"{CV.name}.lib", corner=case["corner"],
                                volts=case["volts"], temp=case["temp"], header_name=case["header"],
                                cells=cells, max_transition=max_transition)


def linear_transition(share=1.0):
    """A stand-in Q whose slower transition is 0.612 ns times `share` at 47.1 fF and
    proportional to the load."""
    def transition(cell, cv, load):
        return share * 0.612e-9 * load / 47.1e-15
    return transition


@pytest.mark.parametrize("share, passed", [(1.0, True), (1.0499, True), (0.9501, True),
                                           (1.0501, False), (0.9499, False)])
def test_limit_within_arc_bound(tmp_path, case, capsys, share, passed):
    write_limits(tmp_path, case)
    assert gates.check_limits([CV], tmp_path, linear_transition(share)) == (0 if passed else 1)
    row = [line for line in capsys.readouterr().out.splitlines() if "dfxtp_1 Q" in line][0].split()
    assert float(row[3]) == pytest.approx(0.0471)
    assert float(row[4]) == pytest.approx(612 * share, rel=1e-5)


def test_limit_floor_of_two_ps(tmp_path, case):
    # 5% of 30 ps is 1.5 ps, so the 2 ps floor decides
    write_limits(tmp_path, case, {"max_capacitance": 0.0471, "max_transition": 0.030}, 0.030)
    assert gates.check_limits([CV], tmp_path, lambda cell, cv, load: 31.9e-12) == 0
    assert gates.check_limits([CV], tmp_path, lambda cell, cv, load: 32.1e-12) == 1


@pytest.mark.parametrize("max_capacitance", [2 * 0.0471, 47.1])
def test_doubled_or_femtofarad_limit_fails(tmp_path, case, capsys, max_capacitance):
    write_limits(tmp_path, case, {"max_capacitance": max_capacitance, "max_transition": 0.612})
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 1
    assert "MISS" in capsys.readouterr().out


def test_pin_default_max_transition_is_used(tmp_path, case):
    write_limits(tmp_path, case, {"max_capacitance": 0.0471}, max_transition=0.612)
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 0


def test_limit_without_transition_fails(tmp_path, case, capsys):
    write_limits(tmp_path, case, {"max_capacitance": 0.0471}, max_transition=None)
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 1
    assert "no max_transition" in capsys.readouterr().out


def test_no_limit_or_no_library_fails(tmp_path, case, capsys):
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 1
    assert "cannot read limits" in capsys.readouterr().out
    write(tmp_path / "lib" / f"{CV.name}.lib", case["cells"], case)
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 1
    assert "no max_capacitance was checked" in capsys.readouterr().out


@pytest.mark.parametrize("value", [float("nan"), 0.0])
def test_failed_or_garbled_run_fails(tmp_path, case, capsys, value):
    write_limits(tmp_path, case)

    def broken(cell, cv, load):
        raise RuntimeError("ngspice stopped")

    assert gates.check_limits([CV], tmp_path, broken) == 1
    assert "ngspice stopped" in capsys.readouterr().out
    assert gates.check_limits([CV], tmp_path, lambda cell, cv, load: value) == 1


# Accuracy checks on the pending list
@pytest.mark.parametrize("key, listed", [
    ("sample:reference:tt_1v80/extracted", True),
    ("sample:arcs", True),
    ("flop-slack:gate:unseen", True),
    ("sample:liberty:tt_1v80/present", False),
    ("flop-slack:miss:tt_0v80/sky130_fd_sc_hd__dfxtp_1/D/hold_rising", False),
    ("flop-slack:unbuilt:path-gate", False),
])
def test_accuracy_rows(tmp_path, key, listed):
    pending = tmp_path / "pending"
    pending.write_text(f"# comment\n\n{key}  reason\nflop-slack:unbuilt:sdc  not built\n")
    assert (gates.accuracy_rows(pending) == [key]) is listed
    assert gates.check_list(pending) == (1 if listed else 0)


def test_accuracy_rows_garbled_or_missing(tmp_path):
    pending = tmp_path / "pending"
    assert gates.check_list(pending) == 1
    pending.write_text("sample  reason without a check part\n")
    assert gates.check_list(pending) == 1


class FixedPoint:
    """Stand-in bench whose every delay point has the given Q transitions."""

    def __init__(self, rise, fall):
        self.point = {"rise_transition": rise, "fall_transition": fall}
        self.calls = []

    def delay_point(self, slew, load):
        self.calls.append((slew, load))
        return self.point


@pytest.mark.parametrize("rise, fall", [(0.61e-9, 0.48e-9), (0.48e-9, 0.61e-9)])
def test_flop_transition_takes_the_slower_edge(monkeypatch, rise, fall):
    bench = FixedPoint(rise, fall)
    where = type("Where", (), {"middle_slew": 0.1e-9})()
    monkeypatch.setattr("flop_slack.characterise.conditions", lambda cv: where)
    monkeypatch.setattr("flop_slack.characterise.flop_bench", lambda cell, where: (bench, None))
    assert gates.flop_transition("sky130_fd_sc_hd__dfxtp_1", CV, 47.1e-15) == 0.61e-9
    assert bench.calls == [(0.1e-9, 47.1e-15)]


@pytest.mark.parametrize("order", [1, -1])
def test_combinational_transition_takes_the_slowest_arc_and_state(monkeypatch, order):
    # a21oi_1: B1 has three side states, A1 and A2 one each
    slow = {("arc_B1", "A1=0 A2=1"): 0.70e-9, ("arc_A2", "A1=1 B1=0"): 0.66e-9}
    where = type("Where", (), {"middle_slew": 0.1e-9})()
    calls = []

    class Arc:
        def __init__(self, key):
            self.key = key

        def logic_point(self, slew, load):
            calls.append(self.key)
            value = slow.get(self.key, 0.5e-9)
            return {"rise_transition": value, "fall_transition": 0.4e-9}

    def bench(cell, where, load=None, part=None, state=None, session=None):
        return (Arc((part.name, state.name)) if part is not None else None), None

    from flop_slack import cells
    spec = cells.cell("sky130_fd_sc_hd__a21oi_1")
    reordered = cells.Cell(**{**spec.__dict__, "parts": spec.parts[::order]})
    monkeypatch.setattr("flop_slack.characterise.conditions", lambda cv: where)
    monkeypatch.setattr("flop_slack.characterise.flop_bench", bench)
    monkeypatch.setattr("flop_slack.characterise.cell_spec", lambda name: reordered)
    assert gates.flop_transition("sky130_fd_sc_hd__a21oi_1", CV, 20e-15) == 0.70e-9
    assert len(calls) == 5


def test_limit_gate_counts(tmp_path, case, capsys):
    write(tmp_path / "lib" / f"{CV.name}.lib", case["cells"], case)
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 1
    assert "limit gate: 0 passed, 1 failed" in capsys.readouterr().out

    write_limits(tmp_path, case)
    assert gates.check_limits([CV], tmp_path, linear_transition()) == 0
    assert "limit gate: 1 passed, 0 failed" in capsys.readouterr().out
    assert gates.check_limits([CV], tmp_path, linear_transition(1.0501)) == 1
    assert "limit gate: 0 passed, 1 failed" in capsys.readouterr().out
