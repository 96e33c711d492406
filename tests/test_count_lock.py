import numpy as np
import pytest

import measure
from measure import MeasurementError

RING = 1 / 6e9
REF = 4e-9


def run(periods=None, delay=60e-12, lag=20e-12, cycles=11, jitter=0.0):
    """Ring edges at 6 GHz, fb edges after the given numbers of ring cycles, ref leading fb."""
    periods = [24] * (cycles - 1) if periods is None else periods
    rng = np.random.default_rng(3)
    ring = np.arange(40 * 24) * RING + 5e-12 + rng.normal(0, jitter, 40 * 24)
    index = 30 + np.concatenate(([0], np.cumsum(periods)))
    fb = ring[index] + delay
    ref = fb[0] - lag + np.arange(len(fb)) * REF
    return ref, fb, ring


def test_clean_run_is_locked():
    ref, fb, ring = run()
    result = measure.count_lock(ref, fb, ring, 5e7, 24)
    assert result["locked"] == 1
    assert list(result["counts"]) == [24] * 10
    assert result["period_error"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("short", [23, 25])
def test_one_wrong_period_is_not_locked(short):
    periods = [24] * 10
    periods[4] = short
    periods[5] = 48 - short
    ref, fb, ring = run(periods)
    result = measure.count_lock(ref, fb, ring, 5e7, 24)
    assert result["locked"] == 0
    assert sorted(result["counts"])[0 if short < 24 else -1] == short


def test_negative_slope_is_not_locked():
    ref, fb, ring = run()
    assert measure.count_lock(ref, fb, ring, -5e7, 24)["locked"] == 0


def test_wrong_modulus_is_not_locked():
    ref, fb, ring = run([20] * 10)
    result = measure.count_lock(ref, fb, ring, 5e7, 24)
    assert list(result["counts"]) == [20] * 10
    assert result["locked"] == 0


def test_fb_period_off_the_reference_is_not_locked():
    ref, fb, ring = run()
    ref = ref[0] + np.arange(ref.size) * REF * 1.003
    result = measure.count_lock(ref, fb, ring, 5e7, 24)
    assert result["period_error"] == pytest.approx(-0.003, rel=0.01)
    assert result["locked"] == 0


@pytest.mark.parametrize("delay", [0.0, RING - 0.2e-12, RING + 0.2e-12])
def test_fb_edge_on_a_ring_edge_counts_the_same(delay):
    ref, fb, ring = run(delay=delay, jitter=0.3e-12)
    assert list(measure.ring_counts(fb, ring)) == [24] * 10


def test_slipped_cycle_is_not_locked():
    ref, fb, ring = run()
    result = measure.count_lock(ref, np.delete(fb, 5), ring, 5e7, 24)
    assert result["locked"] == 0


@pytest.mark.parametrize("case", ["nan", "falling", "short ring", "few"])
def test_garbled_input_raises(case):
    ref, fb, ring = run()
    slope = 5e7
    if case == "nan":
        fb = fb.copy()
        fb[3] = np.nan
    elif case == "falling":
        ring = ring[::-1]
    elif case == "short ring":
        ring = ring[ring < fb[5]]
    else:
        ref, fb = ref[:2], fb[:2]
    with pytest.raises(MeasurementError):
        measure.count_lock(ref, fb, ring, slope, 24)


def test_slope_not_finite_raises():
    ref, fb, ring = run()
    with pytest.raises(MeasurementError):
        measure.count_lock(ref, fb, ring, float("nan"), 24)


def test_fb_period_inside_a_wider_tolerance_is_locked():
    ref, fb, ring = run()
    ref = ref[0] + np.arange(ref.size) * REF * 1.003
    assert measure.count_lock(ref, fb, ring, 5e7, 24, tolerance=5e-3)["locked"] == 1
