"""Edge, phase-error, lock, duty and power measurements"""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, by linear interpolation."""
    time, signal = _check(time, signal)
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges are not a list of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges do not rise")
    return edges


def phase_errors(ref_edges, fb_edges):
    """fb edge minus the nearest reference edge, for every reference edge.

    Positive means fb lags the reference. An fb edge is paired only within half
    the mean reference period; a reference edge without one gets NaN.
    """
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "fb")
    if ref.size < 2 or fb.size < 1:
        raise MeasurementError("too few edges to pair")
    half = 0.5 * np.mean(np.diff(ref))
    index = np.searchsorted(fb, ref)
    before = fb[np.clip(index - 1, 0, fb.size - 1)]
    after = fb[np.clip(index, 0, fb.size - 1)]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = nearest - ref
    return np.where(np.abs(error) < half, error, np.nan)


def lock(ref_edges, fb_edges, out_edges, period, cycles=20, band=5e-12, tolerance=1e-3):
    """Lock over the last cycles reference edges.

    Locked when the phase error stays within band (largest less smallest) and the
    mean output period over the same interval lies within tolerance of period. The
    static phase error is the mean error there. A reference edge with no fb edge
    near it means a slipped cycle, so the loop is not locked.
    """
    ref = _edges(ref_edges, "reference")
    out = _edges(out_edges, "output")
    if ref.size < cycles + 1:
        raise MeasurementError(f"only {ref.size} reference edges, {cycles + 1} needed")
    errors = phase_errors(ref, fb_edges)[-cycles:]
    first, last = ref[-cycles], ref[-1]
    out = out[(out >= first) & (out <= last)]
    if out.size < 2:
        raise MeasurementError("no output edges in the lock window")
    mean_period = (out[-1] - out[0]) / (out.size - 1)
    period_error = float(mean_period / period - 1)
    if np.any(np.isnan(errors)):
        spread, static = float("inf"), float("nan")
    else:
        spread, static = float(np.max(errors) - np.min(errors)), float(np.mean(errors))
    return {
        "locked": int(spread <= band and abs(period_error) <= tolerance),
        "phase_error": static,
        "spread": spread,
        "period": float(mean_period),
        "period_error": period_error,
        "start": float(first),
        "stop": float(last),
    }


def duty(time, signal, level, start, stop):
    """Mean high time over period, for whole cycles from rising edge to rising edge in [start, stop]."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError("a cycle without exactly one falling edge")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop].

    current is the source's branch current as ngspice gives it, which is negative
    while the source delivers power, so the sign is turned.
    """
    time, current = _check(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window is outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(-volts * charge / (stop - start))


def correction(errors, levels):
    """Slope of the control voltage's change over each cycle against that cycle's phase error.

    errors[k] is the phase error at reference edge k and levels[k] the control voltage
    before that edge's pulses, so levels[k + 1] - levels[k] is the correction that
    errors[k] made. A positive slope means a lagging fb raises the control voltage.
    """
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if errors.ndim != 1 or errors.shape != levels.shape or errors.size < 3:
        raise MeasurementError("need equal lists of at least three errors and levels")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(levels))):
        raise MeasurementError("an error or level is not finite")
    change = np.diff(levels)
    spread = errors[:-1] - np.mean(errors[:-1])
    if np.sum(spread ** 2) == 0:
        raise MeasurementError("the phase error does not vary, so no slope can be fitted")
    return float(np.sum(spread * (change - np.mean(change))) / np.sum(spread ** 2))


def ring_counts(fb_edges, ring_edges):
    """Ring cycles in each fb period.

    Each period is counted between points half a ring period away from the ring edges, at the
    fb edges less their mean delay after a ring edge, so an fb edge that falls close to a ring
    edge is counted the same way every time.
    """
    fb = _edges(fb_edges, "fb")
    ring = _edges(ring_edges, "ring")
    if fb.size < 2 or ring.size < 3:
        raise MeasurementError("need two fb edges and three ring edges")
    period = float(np.median(np.diff(ring)))
    before = ring[np.searchsorted(ring, fb) - 1]
    angle = 2 * np.pi * (fb - before) / period
    delay = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi) * period
    marks = fb - delay + period / 2
    if not (ring[0] < marks[0] and marks[-1] < ring[-1]):
        raise MeasurementError("the ring edges do not span the fb periods")
    return np.diff(np.searchsorted(ring, marks, side="right"))


def count_lock(ref_edges, fb_edges, ring_edges, slope, modulus, tolerance=1e-3):
    """Lock of a short run on transistors.

    Locked when every fb period holds exactly modulus ring cycles, every reference edge has an
    fb edge within half a period, the mean fb period matches the mean reference period within
    tolerance, and the correction slope is positive (a lagging fb raises the control voltage).
    """
    ref = _edges(ref_edges, "reference")
    fb = _edges(fb_edges, "fb")
    if ref.size < 3 or fb.size < 3:
        raise MeasurementError("need three reference and three fb edges")
    if not np.isfinite(slope):
        raise MeasurementError("the correction slope is not finite")
    counts = ring_counts(fb, ring_edges)
    errors = phase_errors(ref, fb)
    period_error = float(np.mean(np.diff(fb)) / np.mean(np.diff(ref)) - 1)
    paired = not np.any(np.isnan(errors)) and fb.size == ref.size
    locked = bool(np.all(counts == modulus) and paired and abs(period_error) <= tolerance and slope > 0)
    return {
        "locked": int(locked),
        "counts": counts,
        "period_error": period_error,
        "paired": int(paired),
    }


def sideband(time, signal, frequency, gain, start, stop):
    """First FM sideband, in dBc, that a ripple on a control voltage puts on an oscillator.

    The ripple's amplitude at frequency is fitted by least squares over start to stop, with a
    straight line beside it so that a slow drift of the control is not taken for ripple. gain
    is the oscillator's Hz per volt. Returns the sideband in dBc and the ripple amplitude in V.
    """
    from scipy.special import jv

    time, signal = _check(time, signal)
    if not (frequency > 0 and np.isfinite(gain) and gain != 0):
        raise MeasurementError("the ripple's frequency and the oscillator's gain must be finite and nonzero")
    if not (time[0] <= start < stop <= time[-1]) or (stop - start) * frequency < 2:
        raise MeasurementError("the window must lie inside the waveform and span two ripple periods")

    # fit on a uniform grid fine enough for the pump's pulses, which last a few percent of a period
    inside = np.count_nonzero((time >= start) & (time <= stop))
    count = int(max(1000 * (stop - start) * frequency, 2 * inside))
    grid = np.linspace(start, stop, count)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    amplitude = float(np.hypot(coefficients[2], coefficients[3]))

    # narrow-band FM: deviation over modulating frequency, sideband J1 against the carrier's J0
    beta = abs(gain) * amplitude / frequency
    if amplitude == 0:
        raise MeasurementError("the control shows no ripple at all, which a real loop cannot give")
    return float(20 * np.log10(jv(1, beta) / jv(0, beta))), amplitude


def transitions(time, signal, low, high, start, stop):
    """Mean rise time from low to high, and fall time from high to low, of the edges inside
    start to stop."""
    time, signal = _check(time, signal)
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    found = {}
    for name, rising, first, second in (("rise", True, low, high), ("fall", False, high, low)):
        begins = crossings(time, signal, first, rising)
        ends = crossings(time, signal, second, rising)
        begins = begins[(begins >= start) & (begins < stop)]
        spans = []
        for begin in begins:
            later = ends[ends > begin]
            if later.size and later[0] <= stop:
                spans.append(later[0] - begin)
        if not spans:
            raise MeasurementError(f"no whole {name} between {start:.4g} and {stop:.4g} s")
        found[name] = float(np.mean(spans))
    return found["rise"], found["fall"]
