import importlib.util
import json
import re
import shutil
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"

_spec = importlib.util.spec_from_file_location("cost_side_by_side", SCRIPTS / "cost_side_by_side.py")
cost = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cost)

# CPU s (user + system) of cost_cold.time and cost_warm.time, added by hand
COLD = {"load": 2.30, "nldm": 41.00, "setup_rise": 815.33, "pins": 1.10, "unseen points": 91.40}
WARM = {"load": 2.40, "nldm": 40.50, "setup_rise": 304.00, "pins": 1.10, "unseen points": 30.50}
COLD_TOTAL = 951.13
WARM_TOTAL = 378.50


def constraint_table(rows, columns):
    return {"index_1": [0.01 * (i + 1) for i in range(rows)],
            "index_2": [0.01 * (j + 1) for j in range(columns)],
            "values": [[0.1] * columns for _ in range(rows)]}


def write_records(char, setup_simulated):
    folder = char / "tt_1v80"
    folder.mkdir(parents=True)
    records = {
        "load": {"part": "load", "transients": {"runs": 5, "hits": 5, "simulated": 0}},
        "nldm": {"part": "nldm", "transients": {"runs": 171, "hits": 171, "simulated": 0},
                 "arcs": [{"tables": {"cell_rise": constraint_table(7, 7)}}]},
        "setup_rise": {"part": "setup_rise",
                       "transients": {"runs": 452, "hits": 452 - setup_simulated,
                                      "simulated": setup_simulated},
                       "arcs": [{"tables": {"rise_constraint": constraint_table(5, 4)}}]},
        "pins": {"part": "pins", "pins": {"CLK": 0.0017}},
    }
    for part, record in records.items():
        (folder / f"{CELL}.{part}.json").write_text(json.dumps(dict(record, cell=CELL, cv="tt_1v80")))
    return char


@pytest.fixture
def runs(tmp_path):
    return {"cold": f"cold={CASES / 'cost_cold.time'}={write_records(tmp_path / 'cold', 13)}",
            "warm": f"warm={CASES / 'cost_warm.time'}={write_records(tmp_path / 'warm', 5)}"}


def run(capsys, *arguments):
    code = cost.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table(out, title):
    """Rows of the table under a section title, split on the column gaps."""
    lines = out.split(title + "\n")[1].splitlines()
    rules = [number for number, line in enumerate(lines) if line.startswith("=")]
    return [re.split(r"\s{2,}", line) for line in lines[rules[1] + 1:rules[2]]]


def test_parts_sum_by_hand(runs, capsys):
    code, out, err = run(capsys, "--run", runs["cold"], "--run", runs["warm"])
    assert code == 0, err
    rows = {row[1]: row for row in table(out, "CPU at tt_1v80\n--------------\n")}
    assert list(rows) == ["load", "nldm", "setup_rise", "pins", "unseen points", "total"]
    for part, seconds in COLD.items():
        assert rows[part][3] == f"{seconds:.1f}"
        assert rows[part][5] == f"{WARM[part]:.1f}"
    assert rows["total"][3:] == [f"{COLD_TOTAL:.1f}", "13", f"{WARM_TOTAL:.1f}", "5"]
    # nodes of each part's first table, simulated transients where the record has them
    assert rows["setup_rise"][2:] == ["20", "815.3", "13", "304.0", "5"]
    assert rows["nldm"][2] == "49"
    assert rows["load"][2] == "-"
    assert rows["pins"][4] == "-"


def test_fo4_and_checks_are_apart_per_cv(runs, capsys):
    _, out, _ = run(capsys, "--run", runs["cold"], "--run", runs["warm"])
    rows = table(out, "FO4 and checks\n--------------\n")
    assert rows == [["tt_1v80", "fo4", "3.6", "3.5"],
                    ["tt_1v80", "check-pincap", "37.5", "35.5"],
                    ["tt_1v80", "check-limits", "45.5", "44.4"]]


@pytest.mark.parametrize("order, ratio", [(("cold", "warm"), "0.40"), (("warm", "cold"), "2.51")])
def test_ratio_of_the_second_run_to_the_first(runs, capsys, order, ratio):
    first, second = order
    code, out, _ = run(capsys, "--run", runs[first], "--run", runs[second])
    assert code == 0
    totals = {"cold": f"{COLD_TOTAL:.1f}", "warm": f"{WARM_TOTAL:.1f}"}
    assert table(out, "Total CPU per cell\n------------------\n") == [
        ["dfxtp_1", "tt_1v80", totals[first], totals[second], ratio]]
    assert f"{second} / {first}" in out


def test_baseline_ratio(runs, capsys):
    code, out, _ = run(capsys, "--run", runs["cold"], "--run", runs["warm"],
                       "--baseline", f"{CELL}:tt_1v80=1902.26")
    assert code == 0
    row = table(out, "Total CPU per cell\n------------------\n")[0]
    # 951.13 / 1902.26 and 378.5 / 1902.26
    assert row[-2:] == ["0.50", "0.20"]


def test_cell_or_cv_without_lines_fails(runs, capsys):
    code, _, err = run(capsys, "--run", runs["cold"], "--run", runs["warm"],
                       "--cell", CELL, "--cell", "sky130_fd_sc_hd__dfrtp_2")
    assert code == 1
    assert "no lines of sky130_fd_sc_hd__dfrtp_2 at tt_1v80" in err

    code, _, err = run(capsys, "--run", runs["cold"], "--cv", "tt_0v80")
    assert code == 1
    assert f"no lines of {CELL} at tt_0v80" in err


def test_missing_record_fails(runs, capsys, tmp_path):
    (tmp_path / "warm" / "tt_1v80" / f"{CELL}.nldm.json").unlink()
    code, out, err = run(capsys, "--run", runs["cold"], "--run", runs["warm"])
    assert code == 1
    assert "no record" in out
    assert f"run warm has no record of {CELL} nldm at tt_1v80" in err


def test_garbled_record_fails(runs, capsys, tmp_path):
    path = tmp_path / "cold" / "tt_1v80" / f"{CELL}.setup_rise.json"
    path.write_text(path.read_text()[:-20])
    code, out, err = run(capsys, "--run", runs["cold"])
    assert code == 2
    assert out == ""
    assert str(path) in err


@pytest.mark.parametrize("log, message", [
    ("cost_garbled.time", "cost_garbled.time:2: not 'user system wall command'"),
    ("cost_unknown.time", "cost_unknown.time:2: unknown command 'merge'"),
])
def test_unreadable_line_fails(tmp_path, capsys, log, message):
    code, out, err = run(capsys, "--run", f"only={CASES / log}={write_records(tmp_path, 0)}")
    assert code == 2
    assert out == ""
    assert message in err


@pytest.mark.parametrize("line", [
    "Command exited with non-zero status 1",
    f"1.00 0.10 1.20 .venv/bin/python -m flop_slack.cli characterise {CELL} tt_1v80",
    f"1.00 0.10 1.20 .venv/bin/python -m flop_slack.cli characterise {CELL} tt_1v80 nldm --cold",
    "1.00 0.10 1.20 .venv/bin/python -m flop_slack.cli check-limits",
    "-1.00 0.10 1.20 .venv/bin/python -m flop_slack.cli fo4 tt_1v80",
    f"1.00 0.10 1.20 ngspice -b {CELL}.sp",
])
def test_other_bad_lines_fail(tmp_path, capsys, line):
    log = tmp_path / "run.log"
    shutil.copy(CASES / "cost_cold.time", log)
    with log.open("a") as handle:
        handle.write(line + "\n")
    code, _, err = run(capsys, "--run", f"only={log}={write_records(tmp_path / 'char', 0)}")
    assert code == 2
    assert f"{log}:11:" in err
