import numpy as np
import pytest

import loop
import measure

VDD = 0.7
STEP = 0.5e-12


def buffer(delays_ps, first_ns=1.0, period_ns=4.0, stop_ns=24.0):
    """ref_buf rising 20 ps after each source edge start plus its delay, high for half a period."""
    time = np.arange(0, stop_ns * 1e-9, STEP)
    wave = np.zeros_like(time)
    for index, delay in enumerate(delays_ps):
        edge = (first_ns + period_ns * index) * 1e-9 + delay * 1e-12
        wave += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * np.clip((edge + 2e-9 - time) / 10e-12 + 0.5, 0, 1)
    return time, VDD * np.clip(wave, 0, 1)


def test_buffer_delay_known_answer():
    time, wave = buffer([22.0] * 6)
    assert loop.buffer_delay(time, wave, VDD, 1.0, 4.0) == pytest.approx(22e-12, abs=0.1e-12)


def test_buffer_delay_uses_the_settled_half():
    time, wave = buffer([60.0, 40.0, 30.0, 22.0, 22.0, 22.0])
    assert loop.buffer_delay(time, wave, VDD, 1.0, 4.0) == pytest.approx(22e-12, abs=0.1e-12)


def test_buffer_delay_moving_raises():
    time, wave = buffer([22.0, 22.0, 22.0, 22.0, 25.0, 28.0])
    with pytest.raises(measure.MeasurementError):
        loop.buffer_delay(time, wave, VDD, 1.0, 4.0)


def test_buffer_delay_without_edges_raises():
    time, wave = buffer([22.0, 22.0])
    with pytest.raises(measure.MeasurementError):
        loop.buffer_delay(time, wave, VDD, 1.0, 4.0)


def pin(delays_ps, first_ns=1.0, period_ns=4.0, stop_ns=24.0):
    """The ref pin rising 14 ps after each source edge start, and ref_buf its delay later."""
    time, ref = buffer([14.0] * len(delays_ps), first_ns, period_ns, stop_ns)
    _, ref_buf = buffer([14.0 + delay for delay in delays_ps], first_ns, period_ns, stop_ns)
    return time, ref, ref_buf


def test_pin_delay_known_answer():
    time, ref, ref_buf = pin([9.0] * 6)
    assert loop.pin_delay(time, ref, ref_buf, VDD, 4.0) == pytest.approx(9e-12, abs=0.1e-12)
    assert loop.buffer_delay(time, ref_buf, VDD, 1.0, 4.0) == pytest.approx(23e-12, abs=0.1e-12)


def test_pin_delay_doubled_buffer():
    time, ref, ref_buf = pin([18.0] * 6)
    assert loop.pin_delay(time, ref, ref_buf, VDD, 4.0) == pytest.approx(18e-12, abs=0.1e-12)


def test_pin_delay_swapped_waves_raise():
    # ref_buf ahead of ref pairs each edge with the previous cycle's, far over half a period
    time, ref, ref_buf = pin([9.0] * 6)
    with pytest.raises(measure.MeasurementError):
        loop.pin_delay(time, ref_buf, ref, VDD, 4.0)


def test_pin_delay_without_ref_edges_raises():
    time, ref, ref_buf = pin([9.0] * 6)
    with pytest.raises(measure.MeasurementError):
        loop.pin_delay(time, np.zeros_like(ref), ref_buf, VDD, 4.0)


def test_pin_delay_moving_raises():
    time, ref, ref_buf = pin([9.0, 9.0, 9.0, 9.0, 12.0, 15.0])
    with pytest.raises(measure.MeasurementError):
        loop.pin_delay(time, ref, ref_buf, VDD, 4.0)
