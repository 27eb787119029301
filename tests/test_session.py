import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from flop_slack.kit import KitError
from flop_slack.spice.cache import Cache, CacheError
from flop_slack.spice.session import Session, SpiceError, failures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
DECK = CASES / "session_inverter.sp"
CELL = CASES / "session_inverter_cell.sp"
SEED_DECK = CASES / "session_seed.sp"
STEP, STOP = 5e-12, 1.6e-9
WAVES = ["v(in)", "v(a)"]

# worker for a fresh circuit
WORKER = """
import json, sys
from pathlib import Path
import numpy as np
from flop_slack.spice import session as session_module
from flop_slack.spice.session import Session, SpiceError
job = json.loads(sys.argv[1])
session = Session(Path(job["deck"]).read_text(), name=job["name"], includes=[Path(job["cell"])],
                  temp=job["temp"], cache_dir=Path(job["cache"]))
try:
    waves = session.run(job["params"], job["step"], job["stop"], job["vectors"])
except SpiceError as error:
    print(json.dumps({"error": str(error)}))
    sys.exit(0)
np.savez(job["out"], **waves)
print(json.dumps({"stats": session.stats(), "engine_loads": session_module.engine().loads}))
"""


def start(directory: Path, name: str, deck: Path = DECK, temp: float = 25.0, params=None,
          cache: Path | None = None) -> tuple[subprocess.Popen, Path]:
    out = directory / f"{name}.npz"
    job = {"deck": str(deck), "name": name, "cell": str(CELL), "temp": temp,
           "cache": str(cache or directory / name), "params": params or {"vdd": 0.8},
           "step": STEP, "stop": STOP, "vectors": WAVES, "out": str(out)}
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-c", WORKER, json.dumps(job)], cwd=ROOT, env=environment,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    return process, out


def finish(process: subprocess.Popen) -> dict:
    out, err = process.communicate(timeout=300)
    assert process.returncode == 0, err
    return json.loads(out.strip().splitlines()[-1])


def fall_delay(waves, vdd: float) -> float:
    """Input rising to A falling, at half supply."""
    time = waves["time"]

    def crossing(wave, rising):
        level = wave - vdd / 2
        if rising:
            found = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0))
        else:
            found = np.flatnonzero((level[:-1] > 0) & (level[1:] <= 0))
        assert len(found), "no crossing"
        i = found[0]
        return time[i] + (time[i + 1] - time[i]) * level[i] / (level[i] - level[i + 1])

    return crossing(waves["v(a)"], False) - crossing(waves["v(in)"], True)


@pytest.fixture(scope="module")
def workers(tmp_path_factory):
    directory = tmp_path_factory.mktemp("workers")
    jobs = {
        "fresh_cold": start(directory, "fresh_cold", temp=-40.0),
        "garbled": start(directory, "garbled", deck=CASES / "session_garbled.sp"),
    }
    yield jobs
    for process, _ in jobs.values():
        if process.poll() is None:
            process.kill()
            process.communicate()


@pytest.fixture(scope="module")
def warm(workers, tmp_path_factory):
    return Session(DECK.read_text(), name="inverter_25C", includes=[CELL], temp=25.0,
                   cache_dir=tmp_path_factory.mktemp("warm_cache"))


# analysis runs
def test_transient_reaches_stop(warm):
    waves = warm.run({"vdd": 0.8}, STEP, STOP, WAVES + ["i(vs)"])
    assert sorted(waves) == ["i(vs)", "time", "v(a)", "v(in)"]
    assert waves["time"][0] == 0.0 and waves["time"][-1] == pytest.approx(STOP)
    assert {len(wave) for wave in waves.values()} == {len(waves["time"])}
    assert np.max(np.diff(waves["time"])) <= STEP * (1 + 1e-9)
    assert 100e-12 < fall_delay(waves, 0.8) < 1e-9
    assert warm.ngspice_version == "ngspice-45"


def test_supply_changes_in_place(warm):
    low = fall_delay(warm.run({"vdd": 0.8}, STEP, STOP, WAVES), 0.8)
    high = fall_delay(warm.run({"vdd": 1.8}, STEP, STOP, WAVES), 1.8)
    assert high < low / 3
    assert warm.stats()["loads"] <= 1


def test_omitted_parameter_returns_to_deck_value(warm):
    slow_edge = warm.run({"vdd": 0.8, "tr": 400e-12}, STEP, STOP, WAVES)
    omitted = warm.run({"vdd": 0.9}, STEP, STOP, WAVES)
    explicit = warm.run({"vdd": 0.9, "tr": 50e-12}, STEP, STOP, WAVES)
    assert not np.allclose(slow_edge["v(in)"][:100], explicit["v(in)"][:100])
    for name in ["time", *WAVES]:
        np.testing.assert_allclose(omitted[name], explicit[name], rtol=1e-9, atol=1e-15)


def test_dc_sweep(warm):
    sweep = warm.dc({"vdd": 0.8}, "vin", 0.0, 0.8, 0.1, ["v(a)"])
    np.testing.assert_allclose(sweep["sweep"], np.linspace(0.0, 0.8, 9), atol=1e-12)
    assert sweep["v(a)"][0] > 0.79 and sweep["v(a)"][-1] < 0.01
    with pytest.raises(SpiceError, match="not a V or I source"):
        warm.dc({"vdd": 0.8}, "rtrap", 0.0, 0.8, 0.1, ["v(a)"])


# counts by role
def test_roles_counted_apart(warm):
    before = warm.stats()
    try:
        warm.role = "reference"
        first = warm.run({"vdd": 0.95}, STEP, STOP, WAVES)
        warm.role = "node"
        second = warm.run({"vdd": 1.05}, STEP, 1.5 * STOP, WAVES)
        again = warm.run({"vdd": 0.95}, STEP, STOP, WAVES)
        warm.role = "check"
        warm.dc({"vdd": 0.8}, "vin", 0.0, 0.8, 0.2, ["v(a)"])
    finally:
        warm.role = "other"
    after = warm.stats()

    # unequal step counts, so a swap of the two roles shows
    assert len(second["time"]) > len(first["time"]) + 100
    assert "reference" not in before["roles"] and "node" not in before["roles"]
    reference, node, check = (after["roles"][role] for role in ("reference", "node", "check"))
    assert (reference["runs"], reference["hits"], reference["simulated"]) == (1, 0, 1)
    assert reference["steps"] == len(first["time"])
    assert (node["runs"], node["hits"], node["simulated"]) == (2, 1, 1)
    assert node["steps"] == len(second["time"])
    np.testing.assert_array_equal(again["time"], first["time"])
    assert (check["runs"], check["simulated"], check["steps"]) == (1, 1, 0)
    assert reference["simulate_seconds"] > 0 and node["simulate_seconds"] > 0

    assert after["steps"] - before["steps"] == len(first["time"]) + len(second["time"])
    assert after["hits"] - before["hits"] == 1
    assert after["simulated"] - before["simulated"] == 3


def test_roles_add_up_to_the_totals(warm):
    warm.run({"vdd": 0.8}, STEP, STOP, WAVES)
    stats = warm.stats()
    assert warm.role == "other" and stats["roles"]["other"]["runs"] >= 1
    for name in ("runs", "hits", "simulated", "steps"):
        assert sum(role[name] for role in stats["roles"].values()) == stats[name]
    assert sum(role["simulate_seconds"] for role in stats["roles"].values()) == pytest.approx(
        stats["simulate_seconds"])

    # a copy, not the live counts
    stats["roles"]["other"]["runs"] = -1
    assert warm.stats()["roles"]["other"]["runs"] >= 1


def test_hit_adds_no_steps(warm):
    waves = warm.run({"vdd": 1.15}, STEP, STOP, WAVES)
    before = warm.stats()
    warm.role = "miss"
    try:
        again = warm.run({"vdd": 1.15}, STEP, STOP, WAVES)
    finally:
        warm.role = "other"
    after = warm.stats()
    assert len(again["time"]) == len(waves["time"]) > 100
    assert after["roles"]["miss"] == {"runs": 1, "hits": 1, "simulated": 0, "steps": 0,
                                      "simulate_seconds": 0.0}
    assert after["steps"] == before["steps"] and after["simulated"] == before["simulated"]


@pytest.mark.parametrize("role", ["", None, 3])
def test_unnamed_role_refused(warm, role):
    warm.role = role
    try:
        with pytest.raises(SpiceError, match="role"):
            warm.run({"vdd": 0.8}, STEP, STOP, WAVES)
    finally:
        warm.role = "other"


# run failures
def test_unknown_parameter_fails(warm):
    with pytest.raises(SpiceError) as caught:
        warm.run({"vdd": 0.8, "nosuch": 1.0}, STEP, STOP, WAVES)
    assert caught.value.deck == "inverter_25C"
    assert caught.value.params == {"vdd": 0.8, "nosuch": 1.0}
    assert any("nosuch" in line and "Error" in line for line in caught.value.lines)
    assert len(warm.run({"vdd": 1.1}, STEP, STOP, WAVES)["time"]) > 100


def test_non_finite_parameter_refused(warm):
    # refused before ngspice
    with pytest.raises(SpiceError, match="not a finite number"):
        warm.run({"vdd": float("nan")}, STEP, STOP, WAVES)
    assert len(warm.run({"vdd": 1.2}, STEP, STOP, WAVES)["time"]) > 100


def test_transient_stopped_short_fails(warm):
    with pytest.raises(SpiceError) as caught:
        warm.run({"vdd": 0.8, "trap_time": 1e-9}, STEP, STOP, WAVES)
    assert any("Timestep too small" in line for line in caught.value.lines)
    assert "trap_time=1e-09" in str(caught.value)
    assert len(warm.run({"vdd": 1.3}, STEP, STOP, WAVES)["time"]) > 100


def test_missing_vector_fails(warm):
    # b exists but is unsaved
    with pytest.raises(SpiceError, match=r"v\(b\)"):
        warm.run({"vdd": 0.8}, STEP, STOP, ["v(a)", "v(b)"])
    with pytest.raises(SpiceError, match="differ in length"):
        warm.run({"vdd": 0.8}, STEP, STOP, ["v(a)", "pi"])


def test_bad_transient_refused(warm):
    with pytest.raises(SpiceError, match="not usable"):
        warm.run({"vdd": 0.8}, STOP, STEP, WAVES)


def test_reserved_cards_refused():
    with pytest.raises(SpiceError, match=r"\.temp"):
        Session(DECK.read_text() + ".temp 27\n", includes=[CELL])
    with pytest.raises(SpiceError, match="temperature"):
        Session(DECK.read_text(), includes=[CELL], options="temp=-40")


def test_missing_include_fails(tmp_path):
    with pytest.raises(SpiceError, match="not found"):
        Session(DECK.read_text(), includes=[tmp_path / "gone.sp"])


def test_wrong_kit_fails():
    with pytest.raises(KitError):
        Session(DECK.read_text(), includes=[CELL], kit_name="nokit")


def test_garbled_deck_fails(workers):
    process, _ = workers["garbled"]
    result = finish(process)
    assert "error" in result
    assert "garbled" in result["error"] and "unknown subckt" in result["error"]


# result cache
def test_key_follows_included_contents(tmp_path):
    cell = tmp_path / "cell.sp"
    shutil.copy(CELL, cell)
    params = {"vdd": 0.8}
    first = Session(DECK.read_text(), includes=[cell], cache_dir=tmp_path)
    before = first.key(params, STEP, STOP, WAVES)

    cell.write_text(CELL.read_text().replace("w=0.65", "w=0.70"))
    changed = Session(DECK.read_text(), includes=[cell], cache_dir=tmp_path)
    assert changed.key(params, STEP, STOP, WAVES) != before
    with pytest.raises(SpiceError, match="changed since"):
        first.run(params, STEP, STOP, WAVES)

    shutil.copy(CELL, cell)
    again = Session(DECK.read_text(), includes=[cell], cache_dir=tmp_path)
    assert again.key(params, STEP, STOP, WAVES) == before
    forward = again.key({"vdd": 0.8, "tr": 5e-11}, STEP, STOP, WAVES)
    assert again.key({"tr": 5e-11, "vdd": 0.8}, STEP, STOP, WAVES) == forward
    assert again.key(params, STEP / 2, STOP, WAVES) != before
    assert again.key(params, STEP, STOP, WAVES[::-1]) != before
    cold = Session(DECK.read_text(), includes=[cell], cache_dir=tmp_path, temp=-40.0)
    assert cold.key(params, STEP, STOP, WAVES) != before


def test_key_follows_seed(tmp_path):
    params = {"vdd": 0.8}
    default = Session(DECK.read_text(), includes=[CELL], cache_dir=tmp_path)
    first = Session(DECK.read_text(), includes=[CELL], cache_dir=tmp_path, seed=1)
    second = Session(DECK.read_text(), includes=[CELL], cache_dir=tmp_path, seed=2)
    assert ".options seed=1" in default.circuit and ".options seed=2" in second.circuit
    assert first.key(params, STEP, STOP, WAVES) == default.key(params, STEP, STOP, WAVES)
    assert second.key(params, STEP, STOP, WAVES) != first.key(params, STEP, STOP, WAVES)


@pytest.mark.parametrize("seed", [0, 2**31, -1, 1.0, True, "1"])
def test_unusable_seed_refused(seed):
    with pytest.raises(SpiceError, match="seed"):
        Session(DECK.read_text(), includes=[CELL], seed=seed)


def test_seed_limits_accepted_and_options_seed_refused():
    for seed in (1, 2**31 - 1):
        assert f".options seed={seed}" in Session(DECK.read_text(), includes=[CELL], seed=seed).circuit
    with pytest.raises(SpiceError, match="seed must come from `seed`"):
        Session(DECK.read_text(), includes=[CELL], options="seed=3")


def test_cache_hit_needs_no_models(warm, tmp_path):
    params = {"vdd": 0.85}
    waves = warm.run(params, STEP, STOP, WAVES)
    process, out = start(tmp_path, "hit", params=params, cache=warm.cache.directory)
    result = finish(process)
    assert result["stats"]["hits"] == 1 and result["stats"]["loads"] == 0
    assert result["engine_loads"] == 0
    with np.load(out) as stored:
        for name in ["time", *WAVES]:
            np.testing.assert_array_equal(stored[name], waves[name])


def test_garbled_cache_entry_fails(tmp_path):
    cache = Cache(tmp_path)
    key = "ab" * 32
    path = cache.store(key, {"time": np.arange(3.0), "v(q)": np.ones(3)})
    assert list(cache.load(key)) == ["time", "v(q)"]
    path.write_bytes(path.read_bytes()[:40])
    with pytest.raises(CacheError, match=key):
        cache.load(key)
    assert cache.load("cd" * 32) is None


# temperature canary
def test_cold_session_keeps_its_temperature(warm, workers, tmp_path):
    warm_delay = fall_delay(warm.run({"vdd": 0.8}, STEP, STOP, WAVES), 0.8)

    # second circuit, cycled first
    cold = Session(DECK.read_text(), name="inverter_m40C", includes=[CELL], temp=-40.0, cache_dir=tmp_path)
    for params in ({"vdd": 1.8, "tr": 20e-12}, {"vdd": 1.2}, {"vdd": 0.8, "tr": 200e-12}, {"vdd": 1.0}):
        cold.run(params, STEP, STOP, WAVES)
    cycled = fall_delay(cold.run({"vdd": 0.8}, STEP, STOP, WAVES), 0.8)
    assert cold.stats()["loads"] == 1 and cold.stats()["simulated"] == 5

    process, out = workers["fresh_cold"]
    result = finish(process)
    assert "stats" in result, result
    with np.load(out) as stored:
        fresh = fall_delay(stored, 0.8)

    assert cycled == pytest.approx(fresh, rel=1e-3)
    assert cycled > 1.3 * warm_delay
    assert fresh > 1.3 * warm_delay


# random seed
def test_seed_reaches_ngspice(tmp_path):
    deck = SEED_DECK.read_text()

    def draw(session, scale):
        return float(session.op({"scale": scale}, ["v(x)"])["v(x)"])

    first = Session(deck, name="seed_1", seed=1, cache_dir=tmp_path / "first")
    one, two = draw(first, 1.0), draw(first, 2.0)
    assert first.stats()["loads"] == 1 and first.stats()["simulated"] == 2
    assert one != 0.0
    assert two == pytest.approx(2.0 * one, rel=1e-9)

    other = draw(Session(deck, name="seed_2", seed=2, cache_dir=tmp_path / "other"), 1.0)
    again = draw(Session(deck, name="seed_1", seed=1, cache_dir=tmp_path / "again"), 1.0)
    assert other != one
    assert again == one


# ngspice messages that fail a run
GMIN = ["stderr Note: Starting dynamic gmin stepping", "stderr Note: Dynamic gmin stepping completed"]


def test_completed_gmin_stepping_is_accepted():
    assert failures(["stdout Doing analysis at TEMP = 25.000000", *GMIN, "stat --ready--"]) == []


@pytest.mark.parametrize("lines", [
    GMIN[:1],
    [GMIN[0], "stderr Warning: Dynamic gmin stepping failed"],
    [*GMIN, "stderr Note: Starting true gmin stepping"],
    [*GMIN, "stderr Warning: singular matrix:  check node q"],
    ["stdout Error: timestep too small"],
])
def test_other_stepping_and_stderr_lines_fail(lines):
    assert failures(lines)
