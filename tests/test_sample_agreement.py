import importlib.util
import json
import shutil
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
SETUP = ("D", "CLK", "setup_rising", None, None)
PULSE = ("CLK", "CLK", "min_pulse_width", None, None)

_spec = importlib.util.spec_from_file_location("sample_agreement", SCRIPTS / "sample_agreement.py")
agreement = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(agreement)

# New setup table at clock 0.5 ns, data 0.6 ns: both lie off the new grid, in its last
# interval of each axis (clock 0.3..0.6, data 0.4..0.8).
U = (0.5 - 0.3) / (0.6 - 0.3)
V = (0.6 - 0.4) / (0.8 - 0.4)
SETUP_AT = (1 - U) * (1 - V) * 0.11 + U * (1 - V) * 0.08 + (1 - U) * V * 0.19 + U * V * 0.17
SETUP_REFERENCE_AT = (1 - U) * (1 - V) * 0.34 + U * (1 - V) * 0.40 + (1 - U) * V * 0.38 + U * V * 0.46
# new pulse width and its reference at clock 0.5 ns, last interval
PULSE_AT = 0.26 + U * (0.41 - 0.26)
PULSE_REFERENCE_AT = 0.32 + U * (0.37 - 0.32)


@pytest.fixture
def folders(tmp_path):
    old, new, char = tmp_path / "old", tmp_path / "new", tmp_path / "tt_1v80"
    for folder in (old, new, char):
        folder.mkdir()
    shutil.copy(CASES / "agreement_old.lib", old / f"{CELL}.lib")
    shutil.copy(CASES / "agreement_new.lib", new / f"{CELL}.lib")
    for part in ("setup_rise", "pulse_clk"):
        shutil.copy(CASES / f"agreement_dfxtp_1.{part}.json", char / f"{CELL}.{part}.json")
    return old, new, char


def edit(path, before, after):
    text = path.read_text()
    assert text.count(before) == 1
    path.write_text(text.replace(before, after))


def run(folders, capsys):
    code = agreement.main([str(folder) for folder in folders])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def over_points(out):
    """(old, new, bound) in ps of every point listed as over half its bound."""
    listing = out.split("Points over half the bound:")[1]
    return [line.split()[-3:] for line in listing.splitlines() if line.startswith(CELL)]


def table_of(path, key, name):
    _, cells = agreement.read_library(path)
    return cells[CELL][key][name]


# Interpolation

def test_new_setup_read_off_grid_in_the_last_interval():
    table = table_of(CASES / "agreement_new.lib", SETUP, "rise_constraint")
    point = {"related_pin_transition": 0.5, "constrained_pin_transition": 0.6}
    assert agreement.read_at(table, point) == pytest.approx(SETUP_AT, rel=1e-12)
    assert SETUP_AT == pytest.approx(0.1333333, abs=1e-7)
    # the table read with its axes swapped gives 0.1517
    transposed = dict(table, values=[list(column) for column in zip(*table["values"])])
    assert agreement.read_at(transposed, point) == pytest.approx(0.1516667, abs=1e-7)


def test_new_pulse_width_read_off_grid_in_the_last_interval():
    table = table_of(CASES / "agreement_new.lib", PULSE, "rise_constraint")
    assert agreement.read_at(table, {"related_pin_transition": 0.5}) == pytest.approx(PULSE_AT, rel=1e-12)
    assert PULSE_AT == pytest.approx(0.36)


def test_template_order_of_the_axes_is_followed(folders, capsys):
    plain = table_of(CASES / "agreement_old.lib", SETUP, "rise_constraint")
    swapped = table_of(CASES / "agreement_old_swapped.lib", SETUP, "rise_constraint")
    for point, _, value in agreement.grid_points(plain):
        assert agreement.read_at(swapped, point) == pytest.approx(value, rel=1e-12)
    point = {"related_pin_transition": 0.1, "constrained_pin_transition": 0.6}
    assert agreement.read_at(swapped, point) == pytest.approx(0.174137931)

    old, _, _ = folders
    shutil.copy(CASES / "agreement_old_swapped.lib", old / f"{CELL}.lib")
    code, out, _ = run(folders, capsys)
    assert code == 0
    assert "0 of 16 points are over half the bound." in out


# Bounds

def test_constraint_bound_is_five_percent_of_the_reference():
    new = table_of(CASES / "agreement_new.lib", SETUP, "rise_constraint")
    record = CASES / "agreement_dfxtp_1.setup_rise.json"
    arc = json.loads(record.read_text())["arcs"][0]
    reference = agreement.reference_table(record, arc, "rise_constraint", new)
    point = {"related_pin_transition": 0.5, "constrained_pin_transition": 0.6}
    assert SETUP_REFERENCE_AT == pytest.approx(0.4066667, abs=1e-7)
    assert agreement.constraint_bound(reference, point) == pytest.approx(0.05 * SETUP_REFERENCE_AT,
                                                                         rel=1e-12)


def test_delay_bound_is_five_percent_of_the_old_value_or_two_ps():
    assert agreement.delay_bound(0.6) == pytest.approx(0.030)
    assert agreement.delay_bound(0.03) == pytest.approx(0.002)
    assert agreement.delay_bound(0.041) == pytest.approx(0.00205)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    # the larger difference and the larger share of the half bound fall on different points
    points = [((0.1,), 0.30, 0.305, 0.040), ((0.5,), 0.40, 0.397, 0.008)][::order]
    worst, share, outside = agreement.summary(points)
    assert worst == pytest.approx(0.005)
    assert share == pytest.approx(0.003 / 0.004)
    assert outside == []

    points = [((0.1,), 0.30, 0.302, 0.040), ((0.5,), 0.40, 0.4041, 0.008)][::order]
    worst, share, outside = agreement.summary(points)
    assert worst == pytest.approx(0.0041)
    assert share == pytest.approx(0.0041 / 0.004)
    assert [point[0] for point in outside] == [(0.5,)]


# Whole comparison

def test_equal_tables_pass_and_name_the_folders(folders, capsys):
    code, out, err = run(folders, capsys)
    assert code == 0, err
    for folder in folders:
        assert str(folder) in out
    rows = [line.split() for line in out.splitlines() if line.startswith("tt_1v80")]
    assert [row[2:7] for row in rows] == [["CLK", "CLK", "min_pulse_width", "rise_constraint", "3"],
                                          ["D", "CLK", "setup_rising", "rise_constraint", "9"],
                                          ["Q", "CLK", "rising_edge", "(non_unate)", "cell_rise"]]
    assert "0 of 16 points are over half the bound." in out
    assert "Missing tables, cells or part records: 0." in out


@pytest.mark.parametrize("share, code", [(0.99, 0), (1.01, 1)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("written, new, reference", [
    ('0.1333333333"', SETUP_AT, SETUP_REFERENCE_AT),
    ("0.36\"", PULSE_AT, PULSE_REFERENCE_AT),
])
def test_constraint_point_against_half_its_bound(folders, capsys, written, new, reference, sign,
                                                 share, code):
    half = 0.05 * reference / 2
    old = new + sign * share * half
    edit(folders[0] / f"{CELL}.lib", written, f'{old:.10g}"')
    result, out, _ = run(folders, capsys)
    assert result == code
    if code:
        assert over_points(out) == [[f"{old * 1e3:.2f}", f"{new * 1e3:.2f}", f"{2 * half * 1e3:.2f}"]]
        assert "1 of 16 points are over half the bound." in out


@pytest.mark.parametrize("difference, code", [(0.0145, 0), (0.01475, 1)])
def test_delay_point_bound_follows_the_old_value(folders, capsys, difference, code):
    # 14.75 ps is inside half of 5% of the new 600 ps but past half of 5% of the old 585.25 ps
    old = 0.6 - difference
    edit(folders[0] / f"{CELL}.lib", "0.35, 0.6", f"0.35, {old:.10g}")
    result, out, _ = run(folders, capsys)
    assert result == code
    if code:
        assert over_points(out) == [[f"{old * 1e3:.2f}", "600.00", f"{0.05 * old * 1e3:.2f}"]]


# Missing inputs

def test_missing_table_fails(folders, capsys):
    edit(folders[1] / f"{CELL}.lib", "cell_rise (", "cell_fall (")
    code, out, _ = run(folders, capsys)
    assert code == 1
    assert any("cell_rise" in line and "missing in new" in line for line in out.splitlines())


def test_missing_cell_fails(folders, capsys):
    edit(folders[1] / f"{CELL}.lib", f'cell ("{CELL}")', 'cell ("sky130_fd_sc_hd__dfxtp_2")')
    code, out, _ = run(folders, capsys)
    assert code == 1
    assert "cell missing in new" in out


def test_missing_record_fails(folders, capsys):
    (folders[2] / f"{CELL}.setup_rise.json").unlink()
    code, out, _ = run(folders, capsys)
    assert code == 1
    assert any("setup_rising" in line and "no part record" in line for line in out.splitlines())
    assert "0 of 7 points are over half the bound." in out
    assert "Missing tables, cells or part records: 1." in out


def truncate(path):
    path.write_text(path.read_text()[:-40])


@pytest.mark.parametrize("spoil", [
    lambda old, new, char: truncate(old / f"{CELL}.lib"),
    lambda old, new, char: edit(new / f"{CELL}.lib", "0.14,", "0.1x4,"),
    lambda old, new, char: edit(new / f"{CELL}.lib", 'time_unit : "1ns"', 'time_unit : "1ps"'),
    lambda old, new, char: edit(new / f"{CELL}.lib", '("0.01, 0.5")', '("0.5, 0.01")'),
    lambda old, new, char: truncate(char / f"{CELL}.setup_rise.json"),
    lambda old, new, char: edit(char / f"{CELL}.setup_rise.json", '"index_1": [0.01, 0.3, 0.6]',
                                '"index_1": [0.01, 0.31, 0.6]'),
    lambda old, new, char: edit(char / f"{CELL}.pulse_clk.json", '"reference_cq"', '"reference"'),
    lambda old, new, char: (old / f"{CELL}.lib").unlink(),
], ids=["truncated library", "garbled value", "time unit", "falling index", "truncated record",
        "record index", "no reference", "empty folder"])
def test_unreadable_input_exits_2(folders, capsys, spoil):
    spoil(*folders)
    code, out, err = run(folders, capsys)
    assert code == 2
    assert out == ""
    assert err.startswith("sample_agreement: ")
