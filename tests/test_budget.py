import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from flop_slack import budget
from flop_slack.cells import CELLS, cell as cell_spec

ROOT = Path(__file__).resolve().parents[1]
FLOP = "sky130_fd_sc_hd__dfxtp_1"
RESET = "sky130_fd_sc_hd__dfrtp_2"
LATCH = "sky130_fd_sc_hd__dlxtp_1"


def paths(build, cv, cell):
    spec = cell_spec(cell)
    directory = build / "char" / cv
    parts = [directory / f"{cell}.{part}.json" for part in spec.part_names()]
    unseen = [directory / f"{cell}.{part}.unseen.json"
              for part in spec.part_names("constraint", "pulse")]
    return parts, unseen


def write_cell(build, cv, cell, seconds, seeded=0):
    """Records of every part and unseen part of a cell, sharing `seconds` equally; the first
    `seeded` part records say they were seeded from the cv above."""
    parts, unseen = paths(build, cv, cell)
    parts[0].parent.mkdir(parents=True, exist_ok=True)
    share = seconds / (len(parts) + len(unseen))
    for number, path in enumerate(parts):
        record = {"seconds": share, "transients": {"simulated": 1, "hits": 0}}
        if number < seeded:
            record["start"] = {"seeded_from": "tt_0v80"}
        path.write_text(json.dumps(record))
    for path in unseen:
        path.write_text(json.dumps({"seconds": share, "arcs": []}))


SCAN = "sky130_fd_sc_hd__sdfxtp_1"
ENABLE = "sky130_fd_sc_hd__edfxtp_1"
LOGIC = [name for name in CELLS if cell_spec(name).clock is None]


def write_cold(build, cv, flop, reset, latch, scan=None, enable=None, logic=None):
    """Every cell's records; the scan and enable flops take twice and once the flop's
    seconds and each combinational cell a tenth of it, unless given."""
    write_cell(build, cv, FLOP, flop)
    write_cell(build, cv, RESET, reset)
    write_cell(build, cv, LATCH, latch)
    write_cell(build, cv, SCAN, 2 * flop if scan is None else scan)
    write_cell(build, cv, ENABLE, flop if enable is None else enable)
    for name in LOGIC:
        write_cell(build, cv, name, flop / 10 if logic is None else logic)


@pytest.fixture
def build(tmp_path):
    # CPU-hours: dfxtp_1 1 and 1.5, dfrtp_2 2 and 2.5, dlxtp_1 0.5 and 0.75, sdfxtp_1 2 and
    # 3, edfxtp_1 1 and 1.5, each combinational cell 0.1 and 0.15, warm dfxtp_1 0.5
    write_cold(tmp_path, "tt_1v80", 3600, 7200, 1800)
    write_cold(tmp_path, "tt_0v80", 5400, 9000, 2700)
    write_cell(tmp_path, "tt_0v70", FLOP, 1800, seeded=6)
    return tmp_path


# Estimate by hand

@pytest.mark.parametrize("order", [1, -1])
def test_estimate_by_hand(build, order):
    result = budget.estimate(["tt_1v80", "tt_0v80"][::order], "tt_0v70", build)
    # ten cells: 1 + 2 + 0.5 + 2 + 1 + 5 x 0.1 = 7 and 1.5 + 2.5 + 0.75 + 3 + 1.5 + 5 x 0.15
    # = 10, mean 8.5
    assert result["cold"]["tt_1v80"]["hours"] == pytest.approx(7.0)
    assert result["cold"]["tt_0v80"]["hours"] == pytest.approx(10.0)
    assert result["cold_hours"] == pytest.approx(8.5)
    assert result["dearest"] == "tt_0v80"
    # warm: 0.5 / 1.25 of a cold cv
    assert result["ratio"] == pytest.approx(0.4)
    assert result["warm_hours"] == pytest.approx(3.4)
    assert result["warm"] == {"seconds": pytest.approx(1800), "parts": 8, "seeded": 6,
                              "floor": pytest.approx(1800), "searches": 0}
    # 5 x 8.5 + 15 x 3.4; swapped counts would give 144.5
    assert result["sweep_hours"] == pytest.approx(93.5)
    assert result["wall_hours"] == pytest.approx(11.6875)
    assert not result["within"]


def test_counts_and_cores_are_arguments(build):
    result = budget.estimate(["tt_1v80", "tt_0v80"], "tt_0v70", build, cold_count=1,
                             warm_count=15, cores=4)
    assert result["sweep_hours"] == pytest.approx(8.5 + 51.0)
    assert result["wall_hours"] == pytest.approx(59.5 / 4)


def test_without_warm_cv_warm_is_cold(build, capsys):
    assert budget.run(["tt_1v80"], build=build) == 1
    out = capsys.readouterr().out
    # 20 cvs of 7 CPU-hours
    assert "140.0 CPU-hours, 17.50 hours on 8 cores" in out
    assert "a warm cv is costed as a cold one" in out
    assert "warm cv taken equal to cold" in out


def test_report_names_its_inputs(build, capsys):
    assert budget.run(["tt_1v80", "tt_0v80"], "tt_0v70", build=build) == 1
    lines = capsys.readouterr().out.splitlines()
    row = lines[-1]
    assert row.startswith("flop-slack:budget:sweep-cost ")
    assert "(ss: 5 cold and 15 warm cvs) is estimated at 93.5 CPU-hours, 11.69 hours" in row
    assert f"the mean of tt_1v80 and tt_0v80 in {build}" in row
    assert "(10.00 at tt_0v80)" in row
    assert "6 of 8 parts seeded, 2 cold" in row
    assert any("all 8 cores are busy" in line for line in lines)
    assert any("Every cell is costed from its own records" in line for line in lines)
    assert any(line.split()[:2] == ["tt_0v70", "warm"] for line in lines)


def test_row_alone(build, capsys):
    assert budget.run(["tt_1v80", "tt_0v80"], "tt_0v70", build=build, row_only=True) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("flop-slack:budget:sweep-cost ")


# Goal of two hours

@pytest.mark.parametrize("hours, code", [(1.999, 0), (2.001, 1)])
def test_either_side_of_the_goal(tmp_path, capsys, hours, code):
    # every cell alike: 20 cvs x 10 cells x seconds / 8 cores
    seconds = hours * 3600 * 8 / 200
    write_cold(tmp_path, "tt_1v80", seconds, seconds, seconds, seconds, seconds, seconds)
    assert budget.run(["tt_1v80"], build=tmp_path) == code
    out = capsys.readouterr().out
    assert ("within" if code == 0 else "over") + " the 2-hour goal" in out
    assert out.splitlines()[-1].startswith("flop-slack:budget:sweep-cost ")


# Missing and garbled records

@pytest.mark.parametrize("cv, cell, which", [
    ("tt_0v80", LATCH, "part"), ("tt_1v80", RESET, "unseen"), ("tt_0v70", FLOP, "part")])
def test_missing_record_fails(build, capsys, cv, cell, which):
    parts, unseen = paths(build, cv, cell)
    gone = (parts if which == "part" else unseen)[-1]
    gone.unlink()
    assert budget.run(["tt_1v80", "tt_0v80"], "tt_0v70", build=build) == 2
    out = capsys.readouterr().out
    assert f"{gone} is missing" in out and "sweep-cost" not in out


@pytest.mark.parametrize("text, message", [
    ('{"seconds": 12', "not JSON"),
    ('{"transients": {}}', "seconds None"),
    ('{"seconds": "12"}', "seconds '12'"),
    ('{"seconds": NaN}', "seconds nan"),
    ('{"seconds": -1}', "seconds -1"),
    ('[12]', "not an object"),
    ('{"seconds": 12, "start": "tt_0v80"}', "start 'tt_0v80'"),
    ('{"seconds": 12, "start": {"seeded_from": 7}}', "seeded_from 7"),
])
def test_garbled_record_fails(build, capsys, text, message):
    parts, _ = paths(build, "tt_0v70", FLOP)
    parts[2].write_text(text)
    assert budget.run(["tt_1v80", "tt_0v80"], "tt_0v70", build=build) == 2
    assert message in capsys.readouterr().out


def test_seeded_record_at_a_cold_cv_fails(build):
    write_cell(build, "tt_0v80", RESET, 9000, seeded=1)
    with pytest.raises(budget.BudgetError, match="tt_0v80 is given as cold"):
        budget.estimate(["tt_1v80", "tt_0v80"], None, build)


@pytest.mark.parametrize("cold, warm, message", [
    (["tt_1v80", "tt_1v80"], None, "different cvs"),
    (["tt_1v80"], "tt_1v80", "both cold and warm"),
])
def test_unusable_cv_lists_fail(build, cold, warm, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.estimate(cold, warm, build)


def test_unknown_cv_fails(build, capsys):
    assert budget.run(["tt_1v8"], build=build) == 2
    assert "not a corner-voltage name" in capsys.readouterr().out


# Command line

def test_command_reads_the_build_folder(build):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), FLOP_SLACK_BUILD=str(build))
    command = [sys.executable, "-m", "flop_slack.cli", "budget", "tt_1v80", "tt_0v80",
               "--warm", "tt_0v70", "--cold", "1", "--warm-count", "15", "--row"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 1, done.stderr
    assert "(ss: 1 cold and 15 warm cvs) is estimated at 59.5 CPU-hours, 7.44 hours" in done.stdout
    assert str(build) in done.stdout


# Floor of a warm cv

def seeded_record(seconds, role, runs, simulated, simulate_seconds, searches):
    return {"seconds": seconds, "start": {"seeded_from": "tt_0v80"},
            "seed_error": {"table": {"nodes": searches, "median": 1.0, "largest": 2.0}},
            "transients": {"simulated": simulated, "hits": 0,
                           "simulate_seconds": simulate_seconds,
                           "roles": {role: {"simulated": runs}}}}


def test_warm_floor_by_hand(build):
    directory = build / "char" / "tt_0v70"
    # 30 node runs for 9 seeded nodes at 2 s a transient save 24 s, 40 pulse runs for 14
    # seeded widths at 1 s save 12 s
    (directory / f"{FLOP}.setup_rise.json").write_text(json.dumps(
        seeded_record(300.0, "node", 30, 100, 200.0, 9)))
    (directory / f"{FLOP}.pulse_clk.json").write_text(json.dumps(
        seeded_record(150.0, "pulse", 40, 80, 80.0, 14)))
    found = budget.warm_floor(build, "tt_0v70", FLOP)
    # the fixture shares 1800 s over 8 part and 5 unseen records
    others = 1800 - 2 * 1800 / 13
    assert found["seconds"] == pytest.approx(others + 450.0)
    assert found["floor"] == pytest.approx(others + 450.0 - 36.0)
    assert found["searches"] == 23


def test_warm_floor_never_adds_runs(build):
    # fewer runs than two a seeded node: nothing to save, never a negative saving
    directory = build / "char" / "tt_0v70"
    (directory / f"{FLOP}.setup_rise.json").write_text(json.dumps(
        seeded_record(300.0, "node", 10, 100, 200.0, 9)))
    found = budget.warm_floor(build, "tt_0v70", FLOP)
    assert found["floor"] == pytest.approx(found["seconds"])


def test_warm_floor_without_costs_by_role_fails(build):
    directory = build / "char" / "tt_0v70"
    record = seeded_record(300.0, "node", 30, 100, 200.0, 9)
    del record["transients"]["roles"]
    (directory / f"{FLOP}.setup_rise.json").write_text(json.dumps(record))
    with pytest.raises(budget.BudgetError, match="cost by role"):
        budget.warm_floor(build, "tt_0v70", FLOP)
