import shutil
from pathlib import Path

import pytest

from flop_slack import characterise, cli, config
from flop_slack.seed import SeedError, cv_above, part_seed

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__dfxtp_1"
HERE = config.corner_voltage("tt_0v70")
# FO4 of 15 ns here and 10 ns above
RATIO = 1.5


def place(char_dir, cv_name, case, name):
    folder = char_dir / cv_name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / case, folder / name)


@pytest.fixture
def char_dir(tmp_path):
    place(tmp_path, "tt_0v70", "seed_fo4.json", "fo4.json")
    place(tmp_path, "tt_0v80", "seed_fo4_above.json", "fo4.json")
    return tmp_path


PASSED = {"setup_rise": "seed_setup_rise_unseen_passed.json",
          "pulse_clk": "seed_pulse_clk_unseen_passed.json"}


def seeded(char_dir, part, record, unseen="passed"):
    """The seed of `part` from `record` above, with the unseen-point record `unseen` beside
    it: a passed one by default, or none."""
    place(char_dir, "tt_0v80", record, f"{CELL}.{part}.json")
    if unseen == "passed":
        unseen = PASSED.get(part)
    if unseen:
        place(char_dir, "tt_0v80", unseen, f"{CELL}.{part}.unseen.json")
    return part_seed(CELL, part, HERE, char_dir)


# The cv above

@pytest.mark.parametrize("tenths", range(1, 18))
def test_cv_above_is_one_step_up(tenths):
    cv = config.corner_voltage(f"tt_{tenths // 10}v{tenths % 10}0")
    above, reason = cv_above(cv)
    assert reason is None
    assert above.name == f"tt_{(tenths + 1) // 10}v{(tenths + 1) % 10}0"
    assert above.corner == cv.corner


@pytest.mark.parametrize("name, reason", [
    ("tt_1v80", "top of the grid"),
    ("ff_1v95", "top of the grid"),
    ("ss_1v76", "off the grid"),
    ("tt_0v75", "off the grid"),
])
def test_no_cv_above(name, reason):
    above, found = cv_above(config.corner_voltage(name))
    assert above is None
    assert reason in found


# Seeds

def test_constraint_seed_off_the_grid_in_the_last_interval(char_dir):
    seed = seeded(char_dir, "setup_rise", "seed_setup_rise.json")
    assert seed["seeded_from"] == "tt_0v80"
    assert seed["reason"] == "seeded"
    assert seed["ratio"] == pytest.approx(RATIO, rel=1e-12)
    function = seed["tables"]["rise_constraint"]
    # (0.7 ns, 1.25 ns) above: weights 0.25 along index_1 and 0.5 along index_2 of the
    # last cell, 5.5 8.5 / 9.5 15.0 ns
    middle = 0.375 * 5.5 + 0.125 * 9.5 + 0.375 * 8.5 + 0.125 * 15.0
    assert middle == pytest.approx(8.3125)
    assert function(0.7e-9 * RATIO, 1.25e-9 * RATIO) == pytest.approx(RATIO * middle * 1e-9,
                                                                      rel=1e-9)
    assert function(0.4e-9 * RATIO, 0.5e-9 * RATIO) == pytest.approx(RATIO * 5.5e-9, rel=1e-9)


def test_pulse_seed_takes_one_slew(char_dir):
    seed = seeded(char_dir, "pulse_clk", "seed_pulse_clk.json")
    assert seed["seeded_from"] == "tt_0v80"
    assert sorted(seed["tables"]) == ["fall_constraint", "rise_constraint"]
    # 1.3 ns above: three quarters into the last interval
    assert seed["tables"]["rise_constraint"](1.3e-9 * RATIO) == pytest.approx(
        RATIO * 6.0e-9, rel=1e-9)
    assert seed["tables"]["fall_constraint"](1.3e-9 * RATIO) == pytest.approx(
        RATIO * 8.625e-9, rel=1e-9)


def test_seed_with_a_passed_unseen_record(char_dir):
    seed = seeded(char_dir, "setup_rise", "seed_setup_rise.json",
                  "seed_setup_rise_unseen_passed.json")
    assert seed["seeded_from"] == "tt_0v80"


def test_cold_without_an_unseen_record_above(char_dir):
    # its unseen points never ran, so the part has not passed there
    seed = seeded(char_dir, "setup_rise", "seed_setup_rise.json", unseen=None)
    assert seed["seeded_from"] is None and seed["tables"] == {}
    assert "no unseen-point record" in seed["reason"]


# Cold starts

@pytest.mark.parametrize("part", ["load", "nldm", "pins"])
def test_other_kinds_run_cold(tmp_path, part):
    seed = part_seed(CELL, part, HERE, tmp_path)
    assert seed == {"seeded_from": None, "reason": "no seeded tables for this kind",
                    "ratio": None, "tables": {}}


@pytest.mark.parametrize("name, reason", [("tt_1v80", "top of the grid"),
                                          ("ss_1v76", "off the grid")])
def test_cold_without_a_cv_above(tmp_path, name, reason):
    place(tmp_path, name, "seed_fo4.json", "fo4.json")
    seed = part_seed(CELL, "setup_rise", config.corner_voltage(name), tmp_path)
    assert seed["seeded_from"] is None and seed["ratio"] is None and seed["tables"] == {}
    assert reason in seed["reason"]


def test_cold_without_a_record_above(char_dir):
    seed = part_seed(CELL, "setup_rise", HERE, char_dir)
    assert seed["seeded_from"] is None and seed["tables"] == {}
    assert str(char_dir / "tt_0v80" / f"{CELL}.setup_rise.json") in seed["reason"]


@pytest.mark.parametrize("part, record, unseen, reason", [
    ("setup_rise", "seed_setup_rise_failed.json", None,
     "setup at (1e-10, 2e-10): no passing end"),
    ("hold_fall", "seed_hold_fall_step_missed.json", None,
     "time-step check of hold fall_constraint missed: -3.1e-09 s against -3.5e-09 s"),
    ("hold_fall", "seed_hold_fall_unchecked.json", None, "no time-step check"),
    ("setup_rise", "seed_setup_rise.json", "seed_setup_rise_unseen_missed.json",
     "unseen-point check of rise_constraint missed, error 3.10 ps against 2.00 ps"),
    ("setup_rise", "seed_setup_rise.json", "seed_setup_rise_unseen_empty.json", "no arcs"),
])
def test_part_that_failed_above_is_refused(char_dir, part, record, unseen, reason):
    seed = seeded(char_dir, part, record, unseen)
    assert seed["seeded_from"] is None and seed["ratio"] is None and seed["tables"] == {}
    assert seed["reason"].startswith(f"{part} failed at tt_0v80: ")
    assert reason in seed["reason"]


# Garbled input

@pytest.mark.parametrize("record, message", [
    ("seed_garbled.json", "not valid JSON"),
    ("seed_missing_key.json", "missing key 'index_2'"),
    ("seed_shape.json", "3 by 2 on indices of 3 and 3"),
    ("seed_falling_index.json", "index_2 does not rise"),
    ("seed_nan.json", "not finite"),
    ("seed_other_part.json", "not sky130_fd_sc_hd__dfxtp_1 setup_rise tt_0v80"),
])
def test_garbled_record_fails(char_dir, record, message):
    with pytest.raises(SeedError) as caught:
        seeded(char_dir, "setup_rise", record)
    assert message in str(caught.value)
    assert str(char_dir / "tt_0v80" / f"{CELL}.setup_rise.json") in str(caught.value)


@pytest.mark.parametrize("unseen, message", [
    ("seed_garbled.json", "not valid JSON"),
    ("seed_setup_rise_unseen_flag.json", "passed is 'yes'"),
])
def test_garbled_unseen_record_fails(char_dir, unseen, message):
    with pytest.raises(SeedError, match="setup_rise.unseen.json") as caught:
        seeded(char_dir, "setup_rise", "seed_setup_rise.json", unseen)
    assert message in str(caught.value)


@pytest.mark.parametrize("cv_name, case, message", [
    ("tt_0v70", "seed_garbled.json", "not valid JSON"),
    ("tt_0v80", "seed_garbled.json", "not valid JSON"),
    ("tt_0v80", "seed_fo4_zero.json", "not a positive time"),
    ("tt_0v80", "seed_fo4_missing.json", "missing key 'fo4'"),
])
def test_garbled_fo4_fails(char_dir, cv_name, case, message):
    place(char_dir, cv_name, case, "fo4.json")
    with pytest.raises(SeedError, match=f"{cv_name}/fo4.json") as caught:
        seeded(char_dir, "setup_rise", "seed_setup_rise.json")
    assert message in str(caught.value)


def test_missing_fo4_here_fails(char_dir):
    (char_dir / "tt_0v70" / "fo4.json").unlink()
    with pytest.raises(SeedError, match="tt_0v70/fo4.json is missing"):
        seeded(char_dir, "setup_rise", "seed_setup_rise.json")


# Command line

@pytest.fixture
def calls(tmp_path, monkeypatch):
    found = []

    def flop_part(cell, cv, part, **options):
        found.append((cell, cv.name, part, options))
        return {"cell": cell, "cv": cv.name, "part": part, "failed": []}

    monkeypatch.setattr(characterise, "flop_part", flop_part)
    monkeypatch.setattr(characterise, "BUILD", tmp_path)
    return found


def test_characterise_runs_cold_by_default(calls):
    cli.main(["characterise", CELL, "tt_0v70", "setup_rise"])
    assert calls == [(CELL, "tt_0v70", "setup_rise", {})]


def test_characterise_warm(calls, tmp_path):
    cli.main(["characterise", CELL, "tt_0v70", "setup_rise", "--warm"])
    assert calls == [(CELL, "tt_0v70", "setup_rise", {"warm": True})]
    assert (tmp_path / "char" / "tt_0v70" / f"{CELL}.setup_rise.json").is_file()
