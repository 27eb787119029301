import numpy as np
import pytest

from flop_slack.measure import Edge, MeasureError, Thresholds, crossings, edge, settled, stays
from flop_slack.stimulus import Waveform

LEVELS = Thresholds()


def ramp_wave(start, duration, rising=True, vdd=1.0, stop=10.0, step=0.01):
    time = np.arange(0.0, stop, step)
    fraction = np.clip((time - start) / duration, 0.0, 1.0)
    return time, vdd * (fraction if rising else 1.0 - fraction)


def test_rising_edge_time_and_slew_by_hand():
    time, wave = ramp_wave(2.0, 1.0, vdd=1.8)
    found = edge(time, wave, 1.8, True, LEVELS)
    assert found.found
    assert found.time == pytest.approx(2.5, abs=1e-9)
    # 20-80% of a 1.0 ramp
    assert found.slew == pytest.approx(0.6, abs=1e-9)


def test_falling_edge_is_not_a_rising_one():
    time, wave = ramp_wave(2.0, 1.0, rising=False)
    assert edge(time, wave, 1.0, True, LEVELS).count == 0
    found = edge(time, wave, 1.0, False, LEVELS)
    assert found.time == pytest.approx(2.5, abs=1e-9)
    assert found.slew == pytest.approx(0.6, abs=1e-9)


def test_no_crossing_and_several_crossings_are_outcomes():
    time = np.linspace(0, 10, 1001)
    assert edge(time, np.zeros_like(time), 1.0, True, LEVELS) == Edge(0)
    glitch = 0.5 + 0.5 * np.sin(time * 2)
    assert edge(time, glitch, 1.0, True, LEVELS).count > 1


def test_window_limits_the_search():
    time, wave = ramp_wave(2.0, 1.0)
    assert edge(time, wave, 1.0, True, LEVELS, start=3.0).count == 0
    assert edge(time, wave, 1.0, True, LEVELS, stop=2.4).count == 0
    assert edge(time, wave, 1.0, True, LEVELS, start=2.4, stop=2.6).found


def test_garbled_waveform_fails():
    time = np.linspace(0, 1, 10)
    with pytest.raises(MeasureError):
        crossings(time, np.full(10, np.nan), 0.5, True)
    with pytest.raises(MeasureError):
        crossings(time, np.zeros(9), 0.5, True)


def test_thresholds_from_header_and_missing_key():
    header = {"thresholds": {
        "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
        "input_threshold_pct_rise": 40, "input_threshold_pct_fall": 60,
        "slew_lower_threshold_pct_rise": 20, "slew_upper_threshold_pct_rise": 80,
        "slew_lower_threshold_pct_fall": 20, "slew_upper_threshold_pct_fall": 80},
        "slew_derate_from_library": 1.0}
    levels = Thresholds.from_header(header)
    assert levels.ramp_time(0.6e-9) == pytest.approx(1.0e-9)
    # 40% rising, 60% falling
    assert levels.input_crossing(True) == pytest.approx(0.4)
    assert levels.input_crossing(False) == pytest.approx(0.4)
    del header["thresholds"]["slew_upper_threshold_pct_fall"]
    with pytest.raises(MeasureError):
        Thresholds.from_header(header)


def test_settled():
    time, wave = ramp_wave(2.0, 1.0)
    assert settled(time, wave, 5.0, 1.0, 1.0)
    assert not settled(time, wave, 2.5, 1.0, 1.0)


@pytest.mark.parametrize("slew", [float("nan"), float("inf"), 0.0, -0.6e-9])
def test_unusable_slew_fails(slew):
    with pytest.raises(MeasureError, match="slew"):
        LEVELS.ramp_time(slew)
    with pytest.raises(MeasureError, match="slew"):
        LEVELS.ramp_time(slew, rising=False)


@pytest.mark.parametrize("levels", [
    Thresholds(slew_derate=float("nan")),
    Thresholds(slew_lower_rise=0.8, slew_upper_rise=0.2)])
def test_garbled_thresholds_give_no_ramp(levels):
    with pytest.raises(MeasureError):
        levels.ramp_time(0.6e-9)


# settled() limit, both rails
SETTLE_VDD = 1.8


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("away, passed", [(0.099, True), (0.101, False)])
def test_settled_just_inside_and_past_limit(high, away, passed):
    time = np.linspace(0.0, 10.0, 11)
    target = SETTLE_VDD if high else 0.0
    level = SETTLE_VDD * (1.0 - away) if high else SETTLE_VDD * away
    wave = np.where(np.abs(time - 5.0) <= 1.0, level, SETTLE_VDD - target)
    assert settled(time, wave, 5.5, target, SETTLE_VDD) is passed


@pytest.mark.parametrize("at, target, vdd, fraction", [
    (float("nan"), 1.8, 1.8, 0.1), (5.0, float("nan"), 1.8, 0.1),
    (5.0, float("inf"), 1.8, 0.1), (5.0, 1.8, float("nan"), 0.1),
    (5.0, 1.8, float("inf"), 0.1), (5.0, 1.8, 1.8, float("nan")),
    (5.0, 1.8, 1.8, float("inf")), (5.0, 1.8, 0.0, 0.1), (5.0, 1.8, 1.8, 0.0)])
def test_settled_garbled_number_fails(at, target, vdd, fraction):
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError):
        settled(time, np.full_like(time, 1.8), at, target, vdd, fraction)


def test_settled_garbled_wave_fails():
    time = np.linspace(0.0, 10.0, 11)
    wave = np.full_like(time, 1.8)
    wave[5] = np.nan
    with pytest.raises(MeasureError):
        settled(time, wave, 5.0, 1.8, 1.8)


# A level held over a window

@pytest.mark.parametrize("target, sign", [(0.0, 1), (SETTLE_VDD, -1), (0.9, 1), (0.9, -1)])
@pytest.mark.parametrize("away, passed", [(0.099, True), (0.101, False)])
def test_stays_just_inside_and_past_limit(target, sign, away, passed):
    time = np.linspace(0.0, 10.0, 101)
    wave = np.full_like(time, target)
    # one sample inside the window strays
    wave[50] = target + sign * away * SETTLE_VDD
    assert stays(time, wave, 2.0, 8.0, target, SETTLE_VDD) is passed
    # the same sample outside the window is not seen
    assert stays(time, wave, 6.0, 8.0, target, SETTLE_VDD) is True


def test_stays_takes_the_window_ends_interpolated():
    time = np.linspace(0.0, 10.0, 11)
    wave = np.where(time >= 6.0, SETTLE_VDD, 0.0)
    # 0.2 of the swing at 5.2, between samples
    assert stays(time, wave, 1.0, 5.0, 0.0, SETTLE_VDD) is True
    assert stays(time, wave, 1.0, 5.2, 0.0, SETTLE_VDD) is False


@pytest.mark.parametrize("start, stop", [(-0.5, 5.0), (5.0, 10.5)])
def test_stays_window_outside_the_run_fails(start, stop):
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        stays(time, np.zeros_like(time), start, stop, 0.0, SETTLE_VDD)


def test_stays_nan_sample_fails():
    time = np.linspace(0.0, 10.0, 101)
    wave = np.zeros_like(time)
    wave[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        stays(time, wave, 2.0, 8.0, 0.0, SETTLE_VDD)


@pytest.mark.parametrize("start, stop", [(5.0, 5.0), (6.0, 4.0)])
def test_stays_empty_window_fails(start, stop):
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(MeasureError, match="start < stop"):
        stays(time, np.zeros_like(time), start, stop, 0.0, SETTLE_VDD)


def test_waveform_breakpoints_and_padding():
    wave = Waveform(0.0).ramp(1e-9, 0.5e-9, 1.0).ramp(3e-9, 0.5e-9, 0.0)
    params = wave.params("d", stop=5e-9)
    assert params["d_v0"] == 0.0
    assert (params["d_t1"], params["d_v1"]) == (1e-9, 0.0)
    assert (params["d_t2"], params["d_v2"]) == pytest.approx((1.5e-9, 1.0))
    assert (params["d_t4"], params["d_v4"]) == pytest.approx((3.5e-9, 0.0))
    times = [params[f"d_t{k}"] for k in range(1, 12)]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[-1] > 5e-9
    assert wave.level_at(1.25e-9) == pytest.approx(0.5)


def test_waveform_overlap_and_overflow_fail():
    with pytest.raises(ValueError):
        Waveform(0.0).ramp(1e-9, 1e-9, 1.0).ramp(1.5e-9, 1e-9, 0.0)
    wave = Waveform(0.0)
    for k in range(6):
        wave.ramp((2 * k + 1) * 1e-9, 0.5e-9, float(k % 2 == 0))
    with pytest.raises(ValueError):
        wave.params("d", stop=20e-9)


@pytest.mark.parametrize("build", [
    lambda: Waveform(float("nan")),
    lambda: Waveform(0.0).ramp(float("nan"), 1e-9, 1.0),
    lambda: Waveform(0.0).ramp(1e-9, float("inf"), 1.0),
    lambda: Waveform(0.0).ramp(1e-9, 1e-9, float("nan")),
    lambda: Waveform(0.0).ramp(1e-9, 1e-9, 1.0).params("d", stop=float("nan"))])
def test_waveform_non_finite_fails(build):
    with pytest.raises(ValueError, match="not finite"):
        build()


def header_with_outputs(rise, fall):
    levels = {f"{name}_threshold_pct_{edge}": 50 for name in ("output", "input")
              for edge in ("rise", "fall")}
    levels.update({f"slew_{end}_threshold_pct_{edge}": pct for end, pct in (("lower", 20), ("upper", 80))
                   for edge in ("rise", "fall")})
    levels.update(output_threshold_pct_rise=rise, output_threshold_pct_fall=fall)
    return {"thresholds": levels, "slew_derate_from_library": 1.0}


@pytest.mark.parametrize("rise, fall", [(40, 30), (30, 40)])
def test_each_output_edge_is_timed_at_its_own_threshold(rise, fall):
    levels = Thresholds.from_header(header_with_outputs(rise, fall))
    assert (levels.delay_rise, levels.delay_fall) == pytest.approx((rise / 100, fall / 100))

    # a 1 s ramp from 2 s crosses x% of the swing x/100 s in, or (100 - x)/100 s when falling
    time, wave = ramp_wave(2.0, 1.0, vdd=1.8)
    assert edge(time, wave, 1.8, True, levels).time == pytest.approx(2.0 + rise / 100, abs=1e-9)
    time, wave = ramp_wave(2.0, 1.0, rising=False, vdd=1.8)
    assert edge(time, wave, 1.8, False, levels).time == pytest.approx(3.0 - fall / 100, abs=1e-9)
