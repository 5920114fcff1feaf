# ----------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement code
# ----------------------------------------------------------------------
import numpy as np
import pytest

from donquad import measure
from donquad.measure import MeasureError


def biquad_bandpass(freq, fo, q):
    s = 2j * np.pi * freq
    wo = 2 * np.pi * fo
    return np.abs(s * wo / q / (s * s + s * wo / q + wo * wo))


FREQ = np.logspace(np.log10(2e5), np.log10(1e8), 540)


# ---------------------------------------------------------------- bandpass peak

@pytest.mark.parametrize("fo, q", [(4.5e6, 1.0), (9e6, 0.85), (2.7e6, 1.15), (14.4e6, 2.0)])
def test_bandpass_peak_known_answer(fo, q):
    found_fo, peak_db, found_q = measure.bandpass_peak(FREQ, biquad_bandpass(FREQ, fo, q))
    assert found_fo == pytest.approx(fo, rel=2e-4)
    assert found_q == pytest.approx(q, rel=2e-3)
    assert peak_db == pytest.approx(0.0, abs=1e-3)


def test_bandpass_peak_gain_scales():
    _, peak_db, _ = measure.bandpass_peak(FREQ, 0.5 * biquad_bandpass(FREQ, 4.5e6, 1.0))
    assert peak_db == pytest.approx(-6.0206, abs=1e-3)


def test_bandpass_peak_at_sweep_end_fails():
    with pytest.raises(MeasureError):
        measure.bandpass_peak(FREQ, biquad_bandpass(FREQ, 1e9, 1.0))


def test_bandpass_without_3db_points_fails():
    narrow = FREQ[(FREQ > 4e6) & (FREQ < 5e6)]
    with pytest.raises(MeasureError):
        measure.bandpass_peak(narrow, biquad_bandpass(narrow, 4.5e6, 1.0))


@pytest.mark.parametrize("freq, magnitude", [
    ([1, 2, 3], [1, 2]),
    ([3, 2, 1, 0.5, 0.1], [1, 2, 3, 2, 1]),
    ([1, 2, 3, 4, 5], [1, np.nan, 3, 2, 1]),
    ([1, 2, 3, 4, 5], [1, -2, 3, 2, 1]),
])
def test_bandpass_garbled_input_fails(freq, magnitude):
    with pytest.raises(MeasureError):
        measure.bandpass_peak(freq, magnitude)


def test_gain_at_interpolates_and_refuses_outside():
    gain = measure.gain_at([1e6, 1e7], [1.0, 0.1], np.sqrt(1e13))
    assert gain == pytest.approx(-10.0, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.gain_at([1e6, 1e7], [1.0, 0.1], 2e7)


# ---------------------------------------------------------------- waveforms

TIME = np.linspace(0, 8e-6, 16001)


def test_sine_fit_amplitude():
    wave = 1.65 + 0.05 * np.sin(2 * np.pi * 1e6 * TIME + 0.3)
    amplitude, _ = measure.sine_fit(TIME, wave, 1e6, 4e-6, 8e-6)
    assert amplitude == pytest.approx(0.05, rel=1e-4)


def test_thd_known_answer():
    # HD2 at -40 dBc and HD3 at -46 dBc give -39.03 dBc
    wave = (0.05 * np.sin(2 * np.pi * 1e6 * TIME)
            + 0.0005 * np.sin(2 * np.pi * 2e6 * TIME)
            + 0.05 * 10 ** (-46 / 20) * np.sin(2 * np.pi * 3e6 * TIME + 1.0))
    assert measure.thd_dbc(TIME, wave, 1e6, 4) == pytest.approx(-39.03, abs=0.05)


def test_thd_ignores_dc_and_catches_doubled_harmonic():
    clean = 1.65 + 0.05 * np.sin(2 * np.pi * 1e6 * TIME)
    assert measure.thd_dbc(TIME, clean, 1e6, 4) < -80
    twice = clean + 0.001 * np.sin(2 * np.pi * 2e6 * TIME)
    once = clean + 0.0005 * np.sin(2 * np.pi * 2e6 * TIME)
    assert measure.thd_dbc(TIME, twice, 1e6, 4) - measure.thd_dbc(TIME, once, 1e6, 4) == pytest.approx(6.02, abs=0.05)


def test_thd_window_outside_waveform_fails():
    with pytest.raises(MeasureError):
        measure.thd_dbc(TIME, np.sin(2 * np.pi * 1e6 * TIME), 1e6, 20)


def step_response(time, start, final, step_time, zeta=0.5, fo=9e6):
    wn = 2 * np.pi * fo
    wd = wn * np.sqrt(1 - zeta ** 2)
    t = np.clip(time - step_time, 0, None)
    shape = 1 - np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return start + (final - start) * shape


@pytest.mark.parametrize("start, final", [(1.60, 1.65), (1.65, 1.60)])
def test_overshoot_known_answer_both_edges(start, final):
    time = np.linspace(0, 6e-6, 60001)
    wave = step_response(time, start, final, 4e-6)
    # Q = 1 gives exp(-pi/sqrt(3)) = 16.30 %
    assert measure.overshoot_pct(time, wave, 4e-6, 5.5e-6) == pytest.approx(16.30, abs=0.05)


def test_overshoot_without_step_fails():
    time = np.linspace(0, 6e-6, 100)
    with pytest.raises(MeasureError):
        measure.overshoot_pct(time, np.full_like(time, 1.65), 4e-6, 5.5e-6)


# ---------------------------------------------------------------- gm law

def test_line_error_of_a_straight_line_is_zero():
    current = np.linspace(21, 52.5, 8)
    assert measure.line_error_pct(current, 5.5 * current) == pytest.approx(0, abs=1e-12)


def test_line_error_of_a_drop():
    # a 12 % drop of gm/IB gives d/(2 - d) = 6.38 %
    current = np.array([21.0, 30.0, 40.0, 52.5])
    ratio = np.array([0.88, 0.95, 0.98, 1.0])
    assert measure.line_error_pct(current, ratio * current) == pytest.approx(100 * 0.12 / 1.88, rel=1e-9)
    assert measure.ratio_drop_pct(current, ratio * current) == pytest.approx(12.0, rel=1e-9)


def test_line_error_is_relative_not_absolute():
    # a fixed offset in gm is a larger share at the lowest current
    current = np.array([20.0, 50.0])
    assert measure.line_error_pct(current, 5 * current + 10) == pytest.approx(100 * (5.5 - 5.2) / 10.7)


def test_ratio_drop_sign_follows_the_law():
    current = np.array([21.0, 52.5])
    assert measure.ratio_drop_pct(current, np.array([0.9, 1.0]) * current) > 0
    assert measure.ratio_drop_pct(current, np.array([1.1, 1.0]) * current) < 0


def test_line_error_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.line_error_pct([21, 52.5], [100, 0])
    with pytest.raises(MeasureError):
        measure.line_error_pct([52.5, 21], [100, 200])


# ---------------------------------------------------------------- worst of several

def test_lowest_picks_in_either_order():
    assert measure.lowest({"lp": -0.5, "bp": -2.0, "hp": -1.0}) == ("bp", -2.0)
    assert measure.lowest({"hp": -1.0, "bp": -2.0, "lp": -0.5}) == ("bp", -2.0)
    assert measure.lowest({"a": -3.0, "b": -1.0}) == ("a", -3.0)
    assert measure.lowest({"b": -1.0, "a": -3.0}) == ("a", -3.0)


def test_lowest_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        measure.lowest({})
    with pytest.raises(MeasureError):
        measure.lowest({"lp": float("nan"), "bp": 0.0})


def test_first_reach_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.first_reach(time, value, 0.25) == pytest.approx(1.25)
    assert measure.first_reach(time, value, 1.0) == pytest.approx(2.0)


def test_first_reach_takes_the_first_of_two_crossings():
    time = np.arange(6.0)
    value = np.array([0.0, 2.0, 0.0, 0.0, 2.0, 2.0])
    assert measure.first_reach(time, value, 1.0) == pytest.approx(0.5)


@pytest.mark.parametrize("value", [[0.0, 0.1, 0.2], [1.0, 1.2, 1.4]])
def test_first_reach_refuses_never_or_already(value):
    with pytest.raises(MeasureError):
        measure.first_reach(np.arange(3.0), np.array(value), 0.5)


def test_thd_window_ending_early_sees_only_its_periods():
    # distortion only in the last 4 us: the window ending at 4 us is clean
    tone = 0.05 * np.sin(2 * np.pi * 1e6 * TIME)
    late = np.where(TIME > 4e-6, 0.0005 * np.sin(2 * np.pi * 2e6 * TIME), 0.0)
    assert measure.thd_dbc(TIME, tone + late, 1e6, 4, stop=4e-6) < -80
    assert measure.thd_dbc(TIME, tone + late, 1e6, 4) == pytest.approx(-40.0, abs=0.05)


def test_window_mean_of_a_ramp_and_outside_fails():
    ramp = 1.0 + 1e3 * TIME
    assert measure.window_mean(TIME, ramp, 2e-6, 4e-6) == pytest.approx(1.003, abs=1e-6)
    assert measure.window_mean(TIME, ramp, 4e-6, 6e-6) - measure.window_mean(TIME, ramp, 2e-6, 4e-6) \
        == pytest.approx(2e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        measure.window_mean(TIME, ramp, 4e-6, 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_time_known_answer_both_edges(sign):
    # first-order step with tau = 100 ns settles to 1 % in 460.5 ns and to 0.1 % in 690.8 ns
    time = np.linspace(0, 4e-6, 40001)
    wave = 1.65 + sign * 0.05 * np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / 100e-9), 0.0)
    assert measure.settling_time(time, wave, 1e-6, 1e-2) == pytest.approx(460.5e-9, abs=0.2e-9)
    assert measure.settling_time(time, wave, 1e-6, 1e-3) == pytest.approx(690.8e-9, abs=0.2e-9)


def test_settling_time_without_step_or_unsettled_fails():
    time = np.linspace(0, 4e-6, 4001)
    with pytest.raises(MeasureError, match="no step"):
        measure.settling_time(time, np.full_like(time, 1.65), 1e-6, 1e-3)
    ringing = 1.65 + 0.05 * (time > 1e-6) * (1 + 0.1 * np.sin(2 * np.pi * 3e6 * time))
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling_time(time, ringing, 1e-6, 1e-3)


def test_largest_magnitude_keeps_the_sign_in_either_order():
    assert measure.largest_magnitude({"low": 0.04, "high": -0.07}) == ("high", -0.07)
    assert measure.largest_magnitude({"high": -0.07, "low": 0.04}) == ("high", -0.07)
    assert measure.largest_magnitude({"low": 0.09, "high": -0.02}) == ("low", 0.09)
    assert measure.largest_magnitude({"high": -0.02, "low": 0.09}) == ("low", 0.09)


def test_largest_magnitude_refuses_nothing_or_nan():
    with pytest.raises(MeasureError):
        measure.largest_magnitude({})
    with pytest.raises(MeasureError):
        measure.largest_magnitude({"low": float("nan"), "high": 0.0})
