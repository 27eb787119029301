import numpy as np
import pytest

from flop_slack.measure import Edge, MeasureError, Thresholds, crossings, edge, settled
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
    # 20% to 80% of a 1.0 ramp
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
    # a rising ramp crosses 40% at 0.4 of its time, a falling one crosses 60% at 0.4 too
    assert levels.input_crossing(True) == pytest.approx(0.4)
    assert levels.input_crossing(False) == pytest.approx(0.4)
    del header["thresholds"]["slew_upper_threshold_pct_fall"]
    with pytest.raises(MeasureError):
        Thresholds.from_header(header)


def test_settled():
    time, wave = ramp_wave(2.0, 1.0)
    assert settled(time, wave, 5.0, 1.0, 1.0)
    assert not settled(time, wave, 2.5, 1.0, 1.0)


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
