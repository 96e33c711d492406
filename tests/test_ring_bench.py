"""Ring bench measurements"""

from pathlib import Path

import numpy as np
import pytest

import measure
import plot_tuning
import ring

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def comparator_run(trip, rising, start=0.17, stop=0.25, period=1e-9, chatter=()):
    """A ramp from start to stop volts, a clock falling every period, and a flag that takes
    each sample's decision 50 ps after the falling edge; chatter lists sample indices whose
    decision is inverted."""
    samples = int(round((stop - start) / 0.003)) + 1
    time = np.linspace(0.0, (samples + 1) * period, 40 * (samples + 1) + 1)
    vctrl = start + (stop - start) * time / (samples * period)
    phase = (time / period) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    clock = np.interp(time, time, clock)
    falls = period * (np.arange(samples + 1) + 0.5)
    flag = np.zeros_like(time)
    level = 0.0 if rising else VDD
    for index, edge in enumerate(falls):
        above = start + (stop - start) * edge / (samples * period) > trip
        decided = above if rising else not above
        if index in chatter:
            decided = not decided
        flag[time >= edge + 50e-12] = VDD if decided else 0.0
    flag[time < falls[0] + 50e-12] = level
    return time, vctrl, clock, flag, falls


def sample_volts(falls, start=0.17, stop=0.25, period=1e-9):
    samples = int(round((stop - start) / 0.003)) + 1
    return start + (stop - start) * falls / (samples * period)


# trip points

@pytest.mark.parametrize("rising", [False, True])
def test_trip_point_between_the_samples_around_it(rising):
    time, vctrl, clock, flag, falls = comparator_run(0.2105, rising)
    found = ring.trip_point(time, vctrl, clock, flag, VDD, 0.0, time[-1], rising)
    volts = sample_volts(falls)
    below = volts[volts < 0.2105].max()
    above = volts[volts > 0.2105].min()
    assert found == pytest.approx((below + above) / 2, abs=1e-4)
    assert abs(found - 0.2105) <= 0.0016


def test_trip_point_follows_the_trip():
    lower = ring.trip_point(*comparator_run(0.195, False)[:4], VDD, 0.0, 1.0, False)
    upper = ring.trip_point(*comparator_run(0.230, False)[:4], VDD, 0.0, 1.0, False)
    assert upper - lower == pytest.approx(0.035, abs=0.0031)


def test_trip_point_with_the_wrong_direction_fails():
    time, vctrl, clock, flag, _ = comparator_run(0.2105, rising=True)
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl, clock, flag, VDD, 0.0, time[-1], rising=False)


def test_trip_point_outside_the_ramp_fails():
    time, vctrl, clock, flag, _ = comparator_run(0.30, rising=True)
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl, clock, flag, VDD, 0.0, time[-1], rising=True)


def test_small_chatter_is_taken_at_its_middle():
    time, vctrl, clock, flag, falls = comparator_run(0.2105, True)
    volts = sample_volts(falls)
    first = int(np.nonzero(volts > 0.2105)[0][0])
    time, vctrl, clock, flag, _ = comparator_run(0.2105, True, chatter=(first + 1,))
    found = ring.trip_point(time, vctrl, clock, flag, VDD, 0.0, time[-1], True)
    assert found == pytest.approx((volts[first] + volts[first + 1]) / 2, abs=1e-4)


def test_wide_chatter_fails():
    time, vctrl, clock, flag, falls = comparator_run(0.2105, True)
    volts = sample_volts(falls)
    first = int(np.nonzero(volts > 0.2105)[0][0])
    time, vctrl, clock, flag, _ = comparator_run(0.2105, True, chatter=(first + 3,))
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl, clock, flag, VDD, 0.0, time[-1], True)


def test_flag_between_levels_fails():
    time, vctrl, clock, flag, _ = comparator_run(0.2105, True)
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl, clock, np.full_like(flag, VDD / 2), VDD, 0.0, time[-1], True)


def test_falling_vctrl_fails():
    time, vctrl, clock, flag, _ = comparator_run(0.2105, True)
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl[::-1].copy(), clock, flag, VDD, 0.0, time[-1], True)


def test_missing_or_garbled_waveform_fails():
    time, vctrl, clock, flag, _ = comparator_run(0.2105, True)
    with pytest.raises(measure.MeasurementError):
        ring.trip_point(time, vctrl[:-5], clock, flag, VDD, 0.0, time[-1], True)
    broken = flag.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        ring.trip_point(time, vctrl, clock, broken, VDD, 0.0, time[-1], True)
    with pytest.raises(ring.RingError):
        ring.trip_point(time, vctrl, clock, flag, VDD, 2.0, 2.5, True)


# narrowest window

@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_narrowest_window_in_either_order(order):
    lows = np.array([0.205, 0.222, 0.186, 0.214])[order]
    highs = np.array([0.421, 0.436, 0.408, 0.426])[order]
    assert ring.narrowest(lows, highs) == (0.222, 0.408)


def test_closed_or_missing_window_fails():
    with pytest.raises(ring.RingError):
        ring.narrowest([0.30, 0.21], [0.28, 0.42])
    with pytest.raises(ring.RingError):
        ring.narrowest([], [])
    with pytest.raises(ring.RingError):
        ring.narrowest([0.21, np.nan], [0.42, 0.42])
    with pytest.raises(ring.RingError):
        ring.narrowest([0.21, 0.22], [0.42])


# frequency of one step

def steady_edges(begin, period, count, first=0.3):
    return begin + period * (first + np.arange(count))


def from_periods(start, periods):
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_step_frequency_known_answer():
    rising = steady_edges(1e-9, 200e-12, 12)
    falling = steady_edges(1e-9, 200e-12, 12, first=0.8)
    assert ring.step_frequency(rising, falling, 1e-9, 3.5e-9, 100e-12) == pytest.approx(5e9, rel=1e-9)


def test_step_frequency_uses_the_last_cycles():
    early = 1e-9 + np.array([0.05, 0.30, 0.55]) * 1e-9
    late = early[-1] + 200e-12 * np.arange(1, 8)
    rising = np.concatenate((early, late))
    falling = rising[:-1] + 100e-12
    found = ring.step_frequency(rising, falling, 1e-9, late[-1] + 1e-12, 50e-12)
    assert found == pytest.approx(5e9, rel=1e-9)


def test_alternating_periods_cancel():
    rising = from_periods(1e-9, np.tile([199e-12, 201e-12], 4))
    falling = rising[:-1] + 90e-12
    assert ring.step_frequency(rising, falling, 0.9e-9, 3e-9, 0.0) == pytest.approx(5e9, rel=1e-9)


@pytest.mark.parametrize("periods", [[200e-12, 200e-12, 201.8e-12], [201.8e-12, 200e-12, 200e-12]])
def test_unsettled_step_fails(periods):
    rising = from_periods(1e-9, periods)
    with pytest.raises(ring.UnsettledError):
        ring.step_frequency(rising, rising[:2] + 0.1e-9, 0.9e-9, 3e-9, 0.0)


@pytest.mark.parametrize("later", ["rising", "falling"])
def test_step_takes_the_polarity_that_ends_later(later):
    first = steady_edges(1e-9, 200e-12, 6)
    second = steady_edges(1e-9, 250e-12, 6, first=0.5)
    edges = {"rising": second, "falling": first} if later == "rising" else {"rising": first, "falling": second}
    found = ring.step_frequency(edges["rising"], edges["falling"], 1e-9, 3e-9, 0.0)
    assert found == pytest.approx(4e9, rel=1e-9)


def test_step_with_too_few_or_garbled_edges_fails():
    few = steady_edges(1e-9, 200e-12, 3)
    with pytest.raises(ring.ShortStepError):
        ring.step_frequency(few, few + 0.1e-9, 1e-9, 3e-9, 0.0)
    many = steady_edges(1e-9, 200e-12, 12)
    with pytest.raises(ring.RingError):
        ring.step_frequency(many, many + 0.1e-9, 1e-9, 3e-9, 1.5e-9)
    with pytest.raises(measure.MeasurementError):
        ring.step_frequency(many[::-1], many + 0.1e-9, 1e-9, 3e-9, 0.0)
    with pytest.raises(measure.MeasurementError):
        ring.step_frequency(many, np.array([np.nan]), 1e-9, 3e-9, 0.0)


# band overlap

def bands(ratio=1.10, first=4.0e9, step=1.05, count=8):
    low = first * step ** np.arange(count)
    return np.arange(count), low, low * ratio


def test_overlap_known_answer():
    codes, low, high = bands()
    value, code = ring.least_overlap(codes, low, high)
    assert value == pytest.approx(100 * (1.10 / 1.05 - 1), rel=1e-9)
    assert 0 <= code < 7


def test_gap_is_negative():
    codes, low, high = bands(ratio=1.02)
    value, _ = ring.least_overlap(codes, low, high)
    assert value == pytest.approx(100 * (1.02 / 1.05 - 1), rel=1e-9)


@pytest.mark.parametrize("pair", [2, 5])
def test_least_pair_is_found_wherever_it_lies(pair):
    codes, low, high = bands(step=1.04)
    low[pair + 1:] *= 1.03
    high[pair + 1:] *= 1.03
    value, code = ring.least_overlap(codes, low, high)
    assert code == pair
    assert value == pytest.approx(100 * (1.10 / (1.04 * 1.03) - 1), rel=1e-9)


def test_band_that_does_not_rise_with_the_code_is_no_overlap():
    codes, low, high = bands()
    low[4], high[4] = low[2], high[2]
    overlaps = ring.pair_overlaps(codes, low, high)
    assert high[3] / low[4] > 1.1
    assert overlaps[3] == 0.0
    assert overlaps[4] == pytest.approx(100 * (1.10 / 1.05 ** 3 - 1), rel=1e-9)


def test_band_that_falls_with_vctrl_is_no_overlap():
    codes, low, high = bands()
    low[3], high[3] = high[3], low[3]
    overlaps = ring.pair_overlaps(codes, low, high)
    assert overlaps[2] <= 0.0 and overlaps[3] <= 0.0
    assert overlaps[1] > 4 and overlaps[4] > 4


def test_pairs_outside_the_range_do_not_count():
    codes = np.arange(6)
    low = np.array([2.0, 2.2, 5.5, 5.8, 6.5, 6.6]) * 1e9
    high = np.array([2.1, 2.3, 5.9, 6.1, 6.55, 6.9]) * 1e9
    overlaps = ring.pair_overlaps(codes, low, high)
    assert sorted(overlaps) == [1, 2, 3]
    assert overlaps[3] == pytest.approx(100 * (6.1 / 6.5 - 1), rel=1e-9)


def test_no_band_in_range_fails():
    codes, low, high = bands(first=7e9)
    with pytest.raises(ring.RingError):
        ring.least_overlap(codes, low, high)


def test_garbled_curves_fail():
    codes, low, high = bands()
    broken = low.copy()
    broken[3] = np.nan
    with pytest.raises(ring.RingError):
        ring.least_overlap(codes, broken, high)
    with pytest.raises(ring.RingError):
        ring.least_overlap(codes[::-1], low, high)
    with pytest.raises(ring.RingError):
        ring.least_overlap(codes, low[:-1], high)
    with pytest.raises(ring.RingError):
        ring.least_overlap(codes, -low, high)


def test_overlap_of_a_written_table():
    _, volts, codes, ghz = plot_tuning.read(CASES / "ring_bench_tuning.txt")
    assert list(volts) == [0.2222, 0.4083]
    value, code = ring.least_overlap(codes, ghz[:, 0] * 1e9, ghz[:, 1] * 1e9)
    assert code == 61
    assert value == pytest.approx(100 * (6.25 / 6.10 - 1), rel=1e-9)


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        plot_tuning.read(CASES / "ring_bench_tuning_garbled.txt")


def test_table_round_trip(tmp_path):
    codes, low, high = bands()
    path = tmp_path / "table.txt"
    ring.write_table(path, "tt", 0.7, 25, (0.2222, 0.4083), codes, (low, high))
    header, volts, read_codes, ghz = plot_tuning.read(path)
    assert header[0] == "ring tuning, tt, vdd 0.7 V, 25 C, window under 4 seeds"
    assert list(read_codes) == list(codes)
    assert ghz[:, 1] * 1e9 == pytest.approx(high, rel=1e-6)


# band holding 6.0 GHz and supply sensitivity

@pytest.mark.parametrize("order", [False, True])
def test_band_holding_the_target_nearest_mid_window(order):
    codes = np.arange(3)
    low = np.array([5.6e9, 5.8e9, 6.3e9])
    high = np.array([6.1e9, 6.3e9, 6.8e9])
    if order:
        low, high = low[[0, 1, 2]], high[[0, 1, 2]]
    code, vctrl = ring.band_holding(codes, low, high, 0.2, 0.4)
    assert code == 1
    assert vctrl == pytest.approx(0.2 + 0.2 * 0.2 / 0.5, rel=1e-9)
    low[1], high[1] = 5.95e9, 6.45e9
    low[0], high[0] = 5.7e9, 6.2e9
    code, vctrl = ring.band_holding(codes, low, high, 0.2, 0.4)
    assert code == 0
    assert vctrl == pytest.approx(0.2 + 0.2 * 0.3 / 0.5, rel=1e-9)


def test_no_band_holding_the_target_fails():
    codes, low, high = bands(first=2e9, ratio=1.01)
    with pytest.raises(ring.RingError):
        ring.band_holding(codes, low, high, 0.2, 0.4)


def test_supply_sensitivity_known_answer_and_sign():
    assert ring.supply_sensitivity(6.05e9, 5.95e9) == pytest.approx(50.0, rel=1e-9)
    assert ring.supply_sensitivity(5.95e9, 6.05e9) == pytest.approx(-50.0, rel=1e-9)
    assert ring.supply_sensitivity(6.05e9, 5.95e9, step=5e-3) == pytest.approx(100.0, rel=1e-9)


def test_supply_sensitivity_of_missing_values_fails():
    with pytest.raises(ring.RingError):
        ring.supply_sensitivity(np.nan, 5.95e9)
    with pytest.raises(ring.RingError):
        ring.supply_sensitivity(6.05e9, 0.0)


# step schedule

@pytest.mark.parametrize("reverse", [False, True])
def test_periods_are_linear_between_pilot_codes(reverse):
    codes, values = [0, 63], [2e9, 8e9]
    if reverse:
        codes, values = codes[::-1], values[::-1]
    periods = ring.estimate_periods(codes, values)
    assert periods[0] == pytest.approx(500e-12)
    assert periods[63] == pytest.approx(125e-12)
    assert periods[21] == pytest.approx(500e-12 - 375e-12 / 3)


def test_pilot_without_values_fails():
    with pytest.raises(ring.RingError):
        ring.estimate_periods([0], [2e9])
    with pytest.raises(ring.RingError):
        ring.estimate_periods([0, 63], [2e9, 0.0])


def test_wide_code_changes_settle_longer():
    cycles = ring.settle_cycles([0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32])
    one, two, wide, widest = ring.SETTLE_CYCLES
    assert cycles == [widest, one, two, one, wide, two, wide, wide, widest, wide, widest]


def test_schedule_fits_every_step():
    periods = [400e-12, 150e-12]
    segments = ring.schedule([0, 63], periods)
    for (begin, end, settle), period in zip(segments, periods):
        assert end - begin - settle >= (ring.MEASURED_CYCLES + 0.5) * period
    assert segments[1][0] == segments[0][1]


# steps run again

def test_rerun_leads_each_group_in_with_the_step_before():
    assert ring.rerun_order([32]) == [(31, False), (32, True)]
    assert ring.rerun_order([33, 2, 32]) == [(1, False), (2, True), (31, False), (32, True), (33, True)]


def test_rerun_of_the_first_or_neighbouring_steps_needs_no_lead_in():
    assert ring.rerun_order([0]) == [(0, True)]
    assert ring.rerun_order([1, 0, 3]) == [(0, True), (1, True), (2, False), (3, True)]
    assert ring.rerun_order([]) == []


def code_hz(code):
    return 4e9 * (1 + 0.02 * code)


def fake_code_runs(monkeypatch, drifting):
    """run_codes on a made-up ring: every step a steady sine at its code's frequency, but the
    drifting code in the first run, whose frequency rises 2% over its step."""
    runs, decks = [], []
    real = ring.schedule

    def schedule(codes, *args, **kwargs):
        runs.append((list(codes), real(codes, *args, **kwargs)))
        return runs[-1][1]

    def waves(folder, name, probes):
        codes, segments = runs[-1]
        time = np.arange(0.0, segments[-1][1], 0.5e-12)
        frequency = np.full(time.size, code_hz(codes[0]))
        for code, (begin, end, _) in zip(codes, segments):
            inside = (time >= begin) & (time < end)
            frequency[inside] = code_hz(code)
            if code == drifting and len(runs) == 1:
                frequency[inside] *= 1 + 0.02 * (time[inside] - begin) / (end - begin)
        phase = 2 * np.pi * np.cumsum(frequency) * 0.5e-12
        return {"time": time, probes[0]: VDD / 2 * (1 + np.sin(phase))}

    monkeypatch.setattr(ring, "schedule", schedule)
    monkeypatch.setattr(ring, "run_steps", lambda build, folder, name, steps: decks.append(name))
    monkeypatch.setattr(ring, "waves", waves)
    monkeypatch.setattr(ring.sim, "corner_value", lambda key: VDD)
    return runs, decks


def test_only_the_unsettled_step_is_run_again(monkeypatch, tmp_path):
    runs, decks = fake_code_runs(monkeypatch, drifting=3)
    codes = list(range(6))
    found = ring.run_codes(tmp_path, "codes", {"low": 0.2}, codes, [1 / code_hz(code) for code in codes], ("2p",))
    assert decks == ["codes", "codes_rerun1"]
    assert runs[1][0] == [2, 3]
    settles = [settle for _, _, settle in runs[1][1]]
    assert settles[0] > ring.TAIL_SETTLE and settles[1] > ring.TAIL_SETTLE
    assert found["low"] == pytest.approx([code_hz(code) for code in codes], rel=1e-4)


def test_a_step_that_never_settles_stops_the_run(monkeypatch, tmp_path):
    runs, decks = fake_code_runs(monkeypatch, drifting=3)
    monkeypatch.setattr(ring, "ATTEMPTS", 1)
    codes = list(range(6))
    with pytest.raises(ring.UnsettledError):
        ring.run_codes(tmp_path, "codes", {"low": 0.2}, codes, [1 / code_hz(code) for code in codes], ("2p",))


def test_lead_in_is_settled_and_left_out(monkeypatch, tmp_path):
    runs, decks = fake_code_runs(monkeypatch, drifting=None)
    codes = [40, 41, 42]
    found = ring.run_codes(tmp_path, "codes_fast", {"high": 0.4}, codes, [1 / code_hz(code) for code in codes],
                           ("2p",), lead_in=True)
    assert decks == ["codes_fast"]
    assert runs[0][1][0][2] > ring.TAIL_SETTLE > runs[0][1][1][2]
    assert found["high"] == pytest.approx([code_hz(41), code_hz(42)], rel=1e-4)


def test_every_bit_step_settles_from_the_first_run():
    extra = ring.every_bit(list(range(64)))
    assert extra[32] == ring.TAIL_SETTLE
    assert np.count_nonzero(extra) == 1
    assert not ring.every_bit([0, 31, 63]).any()


# split of the codes run

def test_slower_codes_split_off_where_the_longest_step_holds():
    periods = 500e-12 - 400e-12 * np.arange(64) / 63
    split = ring.split_point(range(64), periods, np.zeros(64))
    assert split == 56
    assert periods[split - 1] / (1 + ring.FASTER_AT_HIGH) / ring.STEPS_PER_CYCLE >= ring.LONGEST_STEP
    assert periods[split] / (1 + ring.FASTER_AT_HIGH) / ring.STEPS_PER_CYCLE < ring.LONGEST_STEP


@pytest.mark.parametrize("fastest", [150e-12, 140e-12, 135e-12])
def test_no_split_where_it_saves_little(fastest):
    periods = np.linspace(300e-12, fastest, 64)
    assert ring.split_point(range(64), periods, np.zeros(64)) is None


# finer step after "timestep too small"

def fake_runs(monkeypatch, tmp_path, outcomes):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        outcome = outcomes[len(calls) - 1]
        (tmp_path / f"{name}.log").write_text(outcome)
        if outcome != "ok":
            raise ring.sim.SimulationError(f"{name}: ngspice exit 1")
        return outcome

    monkeypatch.setattr(ring.sim, "run", run)
    return calls


def test_run_again_at_a_finer_step(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small", "ok"])
    assert ring.run_steps(lambda step: step, tmp_path, "deck", (3e-12, 2.4e-12)) == "ok"
    assert calls == ["3.00p", "2.40p"]


def test_the_stop_time_is_reported(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 1.782e-09, timestep = 5e-24", "ok"])
    assert ring.run_steps(lambda step: step, tmp_path, "deck", (3e-12, 2.4e-12)) == "ok"
    assert "timestep too small at 1.78 ns at a 3.00p maximum step" in capsys.readouterr().err


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, tmp_path, ["Error: unknown subckt", "ok"])
    with pytest.raises(ring.sim.SimulationError):
        ring.run_steps(lambda step: step, tmp_path, "deck", ("8p", "5p"))
    assert calls == ["8p"]


def test_failure_at_the_finest_step_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, ["Timestep too small", "Timestep too small"])
    with pytest.raises(ring.sim.SimulationError):
        ring.run_steps(lambda step: step, tmp_path, "deck", ("8p", "5p"))
