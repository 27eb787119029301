import re
import subprocess

import pytest

from flop_slack import config
from flop_slack.characterise import DECKS, measure_fo4
from flop_slack.extract import extract_cell
from flop_slack.flop import LONG_MARGIN_FO4, PUSHOUT, FlopBench
from flop_slack.kit import model_lib
from flop_slack.measure import Thresholds
from flop_slack.spice.session import Session

CELL = "sky130_fd_sc_hd__dfxtp_1"
# FO4 of the extracted inv_1 at tt 1.80 V is near 110 ps; the bench only scales its
# windows and step by it, so a round figure serves these tests
FO4 = 110e-12
SLEW = 100e-12
LOAD = 3.4e-15


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    return {cell: extract_cell(cell, folder) for cell in (CELL, "sky130_fd_sc_hd__inv_1")}


@pytest.fixture(scope="module")
def bench(netlists, tmp_path_factory):
    session = Session((DECKS / f"{CELL}.sp").read_text(), name=CELL, includes=[netlists[CELL]],
                      section="tt", temp=25.0, cache_dir=tmp_path_factory.mktemp("cache"))

    def simulate(params, step, stop):
        return session.run(params, step, stop, ["v(clk)", "v(d)", "v(q)", "i(vclk)", "i(vd)"])

    return FlopBench(simulate, 1.8, FO4, Thresholds(), FO4 / 16, LOAD)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("data_rising", [True, False])
def test_deep_violation_fails_and_ample_margin_passes(bench, kind, data_rising):
    long = LONG_MARGIN_FO4 * FO4
    found, holds, _ = bench.constraint_run(kind, data_rising, SLEW, SLEW, -0.5 * long)
    assert found.count == 0 and not holds
    found, holds, _ = bench.constraint_run(kind, data_rising, SLEW, SLEW, long)
    assert found.found and holds


def test_pushout_constraint_sits_at_five_percent(bench):
    point = bench.constraint_point("hold", False, SLEW, SLEW)
    reference = point["reference_cq"]
    tolerance = max(2e-12, 0.05 * reference) / 10

    # just inside: clock-to-Q at most 5% over the reference; just outside: more, or no capture
    found, holds, clock = bench.constraint_run("hold", False, SLEW, SLEW, point["value"])
    assert found.found and holds and found.time - clock <= PUSHOUT * reference
    found, holds, clock = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] - 2 * tolerance)
    assert not (found.found and holds) or found.time - clock > PUSHOUT * reference


def test_passfail_offset_against_direct_runs_either_side(bench):
    point = bench.constraint_point("hold", False, SLEW, SLEW, rule="passfail")
    step = 1e-12
    _, holds_after, _ = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] + step)
    _, holds_before, _ = bench.constraint_run("hold", False, SLEW, SLEW, point["value"] - step)
    assert holds_after and not holds_before

    # the pushout point needs more margin than the wrong-value point
    pushout = bench.constraint_point("hold", False, SLEW, SLEW)
    assert pushout["value"] > point["value"]


def test_write_one_and_write_zero_hold_differ(bench):
    # a swapped data edge would give the same value twice
    falling = bench.constraint_point("hold", False, SLEW, SLEW)["value"]
    rising = bench.constraint_point("hold", True, SLEW, SLEW)["value"]
    assert abs(falling - rising) > 1e-12


def test_fo4_against_ngspice_measure(netlists, tmp_path, monkeypatch):
    """FO4 from our session and edge code, against ngspice's own .meas on the same chain."""
    monkeypatch.setattr("flop_slack.characterise.netlist", lambda cell: netlists[cell])
    monkeypatch.setattr("flop_slack.characterise.BUILD", tmp_path)
    cv = config.corner_voltage("tt_1v80")
    ours = measure_fo4(cv)["fo4"]

    step = ours / 64
    start, ramp = 10 * ours, 4 * ours
    fall = start + ramp + 60 * ours
    stop = fall + ramp + 60 * ours
    body = (DECKS / "fo4.sp").read_text().splitlines()
    deck = [body[0], f".lib {model_lib()} tt", ".temp 25", f".include {netlists['sky130_fd_sc_hd__inv_1']}",
            *body[1:],
            f".param vdd=1.8 in_t1={start} in_t2={start + ramp} in_t3={fall} in_t4={fall + ramp}",
            f".tran {step} {stop} 0 {step}",
            ".meas tran fall_delay trig v(n2) val=0.9 rise=1 targ v(n3) val=0.9 fall=1",
            ".meas tran rise_delay trig v(n2) val=0.9 fall=1 targ v(n3) val=0.9 rise=1",
            ".end"]
    path = tmp_path / "fo4_meas.sp"
    path.write_text("\n".join(deck) + "\n")
    output = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=300).stdout
    values = {name: float(value) for name, value in
              re.findall(r"^(fall_delay|rise_delay)\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)}
    assert set(values) == {"fall_delay", "rise_delay"}, output[-2000:]
    assert ours == pytest.approx(0.5 * (values["fall_delay"] + values["rise_delay"]), rel=0.02)


def test_fast_edge_is_run_again_at_a_finer_step(bench):
    # with 0.5 fF the output edges are a few bench steps long
    light = bench.delay_point(10e-12, 0.5e-15)
    coarse = bench.delay_point(10e-12, 0.5e-15, step=bench.step)
    # the finer step is a tenth of the faster edge as the first run measured it
    assert light["step"] == pytest.approx(
        min(coarse["rise_transition"], coarse["fall_transition"]) / 10)
    assert light["step"] < bench.step
    heavy = bench.delay_point(SLEW, 20e-15)
    assert heavy["step"] == bench.step
