import numpy as np
import pytest

import measure
from measure import MeasurementError


def square(period, high, delay, stop, rise=10e-12, step=1e-12, vdd=0.7):
    """Trapezoid clock with linear edges on an uneven time grid."""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(stop / step)) * step)
    phase = np.mod(time - delay, period)
    level = np.clip(phase / rise, 0, 1)
    level = np.where(phase > high, np.clip(1 - (phase - high) / rise, 0, 1), level)
    return time, vdd * level


def test_rising_crossings_at_known_times():
    time, wave = square(200e-12, 100e-12, 30e-12, 2e-9)
    edges = measure.crossings(time, wave, 0.35)
    assert np.allclose(np.diff(edges), 200e-12, atol=0.05e-12)
    assert edges[0] == pytest.approx(35e-12, abs=0.05e-12)


def test_falling_crossings_are_not_rising():
    time, wave = square(200e-12, 60e-12, 30e-12, 2e-9)
    rises = measure.crossings(time, wave, 0.35, rising=True)
    falls = measure.crossings(time, wave, 0.35, rising=False)
    assert falls[0] - rises[0] == pytest.approx(60e-12, abs=0.05e-12)


def test_phase_error_sign_and_size():
    ref = np.arange(10) * 4e-9 + 1e-9
    assert np.allclose(measure.phase_errors(ref, ref + 50e-12), 50e-12)
    assert np.allclose(measure.phase_errors(ref, ref - 30e-12), -30e-12)


def test_phase_error_gap_for_missing_edge():
    ref = np.arange(10) * 4e-9
    fb = np.delete(ref + 10e-12, 4)
    errors = measure.phase_errors(ref, fb)
    assert np.isnan(errors[4])
    assert np.allclose(np.delete(errors, 4), 10e-12)


def lock_case(errors, period=1 / 6e9, count=40):
    ref = np.arange(count) * 4e-9
    fb = ref + np.asarray(errors)
    out = np.arange(0, ref[-1] + 1e-9, period)
    return ref, fb, out


def test_lock_with_static_error():
    ref, fb, out = lock_case(np.full(40, 10e-12) + np.linspace(0, 1e-12, 40))
    result = measure.lock(ref, fb, out, 1 / 6e9)
    assert result["locked"] == 1
    assert result["phase_error"] == pytest.approx(10.75e-12, abs=0.05e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_spread_in_both_orders(order):
    errors = np.full(40, 0.0)
    errors[-20:] = np.linspace(0, 6e-12, 20)[::order]
    ref, fb, out = lock_case(errors)
    result = measure.lock(ref, fb, out, 1 / 6e9)
    assert result["spread"] == pytest.approx(6e-12, rel=1e-6, abs=0)
    assert result["locked"] == 0


def test_lock_wrong_period():
    ref, fb, out = lock_case(np.zeros(40), period=1 / 6e9 * 1.002)
    result = measure.lock(ref, fb, out, 1 / 6e9)
    assert result["period_error"] == pytest.approx(0.002, rel=0.05)
    assert result["locked"] == 0


def test_lock_slipped_cycle():
    ref, fb, out = lock_case(np.zeros(40))
    result = measure.lock(ref, np.delete(fb, 35), out, 1 / 6e9)
    assert result["locked"] == 0


def test_lock_too_short_raises():
    ref, fb, out = lock_case(np.zeros(10), count=10)
    with pytest.raises(MeasurementError):
        measure.lock(ref, fb, out, 1 / 6e9)


@pytest.mark.parametrize("high", [60e-12, 140e-12])
def test_duty_known_answer(high):
    time, wave = square(200e-12, high, 30e-12, 4e-9)
    assert measure.duty(time, wave, 0.35, 0.5e-9, 3.9e-9) == pytest.approx(high / 200e-12, abs=1e-3)


def test_power_time_weighted():
    time = np.array([0, 1e-9, 1.1e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    expected = 0.7 * (1e-3 * 1e-9 + 2e-3 * 0.1e-9 + 3e-3 * 2.9e-9) / 4e-9
    assert measure.power(time, current, 0.7, 0, 4e-9) == pytest.approx(expected)


def test_power_sign():
    time = np.linspace(0, 1e-9, 11)
    assert measure.power(time, np.full(11, -2e-3), 0.7, 0, 1e-9) == pytest.approx(1.4e-3)


@pytest.mark.parametrize("time, wave", [
    (np.array([0, 1, 1, 2.0]), np.zeros(4)),
    (np.array([0, 1, np.nan, 3.0]), np.zeros(4)),
    (np.array([0, 1, 2.0]), np.zeros(4)),
])
def test_garbled_waveform_raises(time, wave):
    with pytest.raises(MeasurementError):
        measure.crossings(time, wave, 0.35)


def test_power_window_outside_raises():
    with pytest.raises(MeasurementError):
        measure.power(np.linspace(0, 1e-9, 5), np.zeros(5), 0.7, 0, 2e-9)


def test_duty_without_edges_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        measure.duty(time, np.zeros(100), 0.35, 0, 1e-9)


@pytest.mark.parametrize("slope", [2e7, -2e7])
def test_correction_slope_and_sign(slope):
    errors = np.array([10, 6, 0, -5, -10, -14, -17]) * 1e-12
    levels = np.concatenate(([0.3375], 0.3375 + np.cumsum(slope * errors[:-1])))
    assert measure.correction(errors, levels) == pytest.approx(slope, rel=1e-6)


def test_correction_ignores_common_drift():
    errors = np.array([10, 5, 0, -5, -10]) * 1e-12
    levels = 0.3 + np.arange(5) * 1e-3 + np.concatenate(([0], np.cumsum(1e7 * errors[:-1])))
    assert measure.correction(errors, levels) == pytest.approx(1e7, rel=1e-6)


@pytest.mark.parametrize("errors, levels", [
    ([1e-12, 2e-12], [0.3, 0.31]),
    ([1e-12, 2e-12, 3e-12], [0.3, 0.31]),
    ([1e-12, 1e-12, 1e-12], [0.3, 0.31, 0.32]),
    ([1e-12, np.nan, 3e-12], [0.3, 0.31, 0.32]),
])
def test_correction_bad_input_raises(errors, levels):
    with pytest.raises(MeasurementError):
        measure.correction(errors, levels)


def ripple(amplitude, drift=0.0, frequency=250e6, stop=40e-9, step=2e-12):
    time = np.linspace(0, stop, int(round(stop / step)) + 1)
    return time, 0.3 + drift * time + amplitude * np.sin(2 * np.pi * frequency * time + 0.4)


def test_sideband_known_answer():
    # 1 mV at 250 MHz on 3 GHz/V is beta 0.012, a sideband of 20 log10(0.006)
    time, signal = ripple(1e-3)
    spur, amplitude = measure.sideband(time, signal, 250e6, 3e9, 8e-9, 40e-9)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert spur == pytest.approx(-44.44, abs=0.02)


def test_sideband_doubles_by_six_db():
    low = measure.sideband(*ripple(0.5e-3), 250e6, 3e9, 8e-9, 40e-9)[0]
    high = measure.sideband(*ripple(1e-3), 250e6, 3e9, 8e-9, 40e-9)[0]
    assert high - low == pytest.approx(6.02, abs=0.02)


def test_sideband_ignores_drift_and_other_tones():
    time, signal = ripple(1e-3, drift=2e5)
    signal = signal + 2e-3 * np.sin(2 * np.pi * 500e6 * time)
    assert measure.sideband(time, signal, 250e6, 3e9, 8e-9, 40e-9)[1] == pytest.approx(1e-3, rel=1e-2)


def test_sideband_gain_sign_does_not_matter():
    time, signal = ripple(1e-3)
    assert measure.sideband(time, signal, 250e6, -3e9, 8e-9, 40e-9)[0] == pytest.approx(
        measure.sideband(time, signal, 250e6, 3e9, 8e-9, 40e-9)[0])


@pytest.mark.parametrize("start, stop", [(8e-9, 12e-9), (-1e-9, 20e-9), (8e-9, 50e-9), (20e-9, 10e-9)])
def test_sideband_bad_window_raises(start, stop):
    with pytest.raises(MeasurementError):
        measure.sideband(*ripple(1e-3), 250e6, 3e9, start, stop)


def test_sideband_garbled_input_raises():
    time, signal = ripple(1e-3)
    signal[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.sideband(time, signal, 250e6, 3e9, 8e-9, 40e-9)
    with pytest.raises(MeasurementError):
        measure.sideband(time[:0], signal[:0], 250e6, 3e9, 8e-9, 40e-9)
    with pytest.raises(MeasurementError):
        measure.sideband(time, signal, 250e6, 0.0, 8e-9, 40e-9)


def test_sideband_narrow_pulses():
    # a 30 ps, 1 mV pulse every 4 ns has a fundamental of 2 * 1 mV * 30 / 4000
    time = np.linspace(0, 40e-9, 400001)
    signal = np.where(time % 4e-9 < 30e-12, 1e-3, 0.0)
    assert measure.sideband(time, signal, 250e6, 3e9, 8e-9, 40e-9)[1] == pytest.approx(15e-6, rel=2e-3)


def test_transitions_known_answer():
    # 0 to 100% in 20 ps rising and 30 ps falling gives 12 and 18 ps from 20 to 80%
    time = np.linspace(0, 2e-9, 20001)
    phase = np.mod(time, 200e-12)
    wave = 0.7 * np.where(phase < 100e-12, np.clip(phase / 20e-12, 0, 1),
                          np.clip(1 - (phase - 100e-12) / 30e-12, 0, 1))
    rise, fall = measure.transitions(time, wave, 0.14, 0.56, 0.2e-9, 1.8e-9)
    assert rise == pytest.approx(12e-12, rel=0.01)
    assert fall == pytest.approx(18e-12, rel=0.01)


def test_transitions_need_edges_and_levels():
    time, wave = square(period=200e-12, high=100e-12, delay=10e-12, stop=2e-9)
    with pytest.raises(MeasurementError):
        measure.transitions(time, wave, 0.56, 0.14, 0.2e-9, 1.8e-9)
    with pytest.raises(MeasurementError):
        measure.transitions(time, np.full_like(wave, 0.3), 0.14, 0.56, 0.2e-9, 1.8e-9)
