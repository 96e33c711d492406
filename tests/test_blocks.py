import numpy as np
import pytest

import blocks
from blocks import BlockError

VDD = 0.7
PERIOD = 2e-9
STEP = 0.5e-12
EDGE = 10e-12


def trapezoid(time, starts, stops):
    """0 to VDD pulses with linear edges, high from each start to its stop."""
    wave = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        wave += np.clip((time - start) / EDGE + 0.5, 0, 1) * np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return VDD * np.clip(wave, 0, 1)


def pfd_pump(offsets, up_current, down_current, reset=40e-12, first=1e-9):
    """Waveforms of an ideal PFD and pump: each pulse ends reset after the later input edge."""
    ref = first + PERIOD * np.arange(len(offsets))
    fb = ref + np.asarray(offsets)
    end = np.maximum(ref, fb) + reset
    time = np.arange(0, ref[-1] + PERIOD, STEP)
    up = trapezoid(time, ref, end)
    down = trapezoid(time, fb, end)
    return {
        "time": time,
        "ref_buf": trapezoid(time, ref, ref + PERIOD / 2),
        "fb": trapezoid(time, fb, fb + PERIOD / 2),
        "up": up,
        "dn": down,
        "i(vmeter)": up_current * up / VDD - down_current * down / VDD,
    }


SWEEP = np.array(blocks.SWEEP_PS) * 1e-12


@pytest.mark.parametrize("up_current, down_current, expected", [
    (110e-6, 100e-6, -4e-12),
    (100e-6, 110e-6, 4e-12),
])
def test_zero_charge_offset_of_unequal_currents(up_current, down_current, expected):
    result = blocks.charge_figures(pfd_pump(SWEEP, up_current, down_current), VDD, PERIOD)
    assert result["offset"] == pytest.approx(expected, abs=0.15e-12)
    assert result["reset"] == pytest.approx(40e-12, abs=0.5e-12)
    assert 100e-6 < result["gain"] < 110e-6


def test_zero_charge_follows_the_reset_width():
    short = blocks.charge_figures(pfd_pump(SWEEP, 110e-6, 100e-6, reset=20e-12), VDD, PERIOD)
    assert short["offset"] == pytest.approx(-2e-12, abs=0.15e-12)
    assert short["reset"] == pytest.approx(20e-12, abs=0.5e-12)


def test_zero_charge_outside_the_sweep_raises():
    with pytest.raises(BlockError):
        blocks.charge_figures(pfd_pump(SWEEP, 100e-6, 200e-6), VDD, PERIOD)


def test_charge_not_rising_raises():
    with pytest.raises(BlockError):
        blocks.zero_charge([-2e-12, 0, 2e-12], [-1e-16, 1e-16, 0.5e-16])


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 1e-12], [1e-16]),
    ([0.0, np.nan, 2e-12], [-1e-16, 0, 1e-16]),
    ([0.0], [0.0]),
])
def test_zero_charge_bad_input_raises(offsets, charges):
    with pytest.raises(BlockError):
        blocks.zero_charge(offsets, charges)


def test_missing_pulse_raises():
    waves = pfd_pump(SWEEP, 100e-6, 100e-6)
    waves["dn"] = np.where(waves["time"] > 5e-9, 0.0, waves["dn"])
    with pytest.raises(BlockError):
        blocks.charge_figures(waves, VDD, PERIOD)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_both_orders(order):
    results = [{"seed": 1, "offset": 2e-12}, {"seed": 2, "offset": -4.5e-12}, {"seed": 3, "offset": 4e-12}]
    assert blocks.worst_seed(results[::order])["seed"] == 2


def test_worst_seed_of_none_raises():
    with pytest.raises(BlockError):
        blocks.worst_seed([])


def divider(first, modulus, ring_period=125e-12, pre_delay=30e-12, fb_delay=60e-12, count=8):
    """Edges of a ring and a divide-by-4 prescaler and counter released at t = 0.2 ns."""
    release = 0.2e-9
    ring = release + ring_period * (0.75 + np.arange(400))
    prescaled = ring[3::4] + pre_delay
    firsts = [first] + [modulus] * count
    made = np.cumsum(firsts) - 1
    fb = ring[made] + pre_delay + fb_delay
    return release, ring, prescaled, fb


@pytest.mark.parametrize("modulus", [16, 20, 24])
def test_divider_counts_exact_modulus(modulus):
    result = blocks.divider_counts(*divider(modulus, modulus))
    assert result["first"] == modulus
    assert result["later"] == [modulus] * 8
    assert result["first_phase"] == pytest.approx(modulus - 0.25 + 90 / 125, abs=1e-6)


def test_divider_counts_early_first_edge():
    result = blocks.divider_counts(*divider(16, 24))
    assert result["first"] == 16
    assert result["later"] == [24] * 8


def test_divider_counts_with_a_delay_over_one_period():
    result = blocks.divider_counts(*divider(24, 24, fb_delay=160e-12))
    assert result["first"] == 24
    assert np.allclose(result["delays"], 190e-12)


def test_divider_counts_garbled_raise():
    release, ring, prescaled, fb = divider(24, 24)
    with pytest.raises(Exception):
        blocks.divider_counts(release, ring[::-1], prescaled, fb)
    with pytest.raises(BlockError):
        blocks.divider_counts(release, ring, prescaled[prescaled > fb[0]], fb)
    with pytest.raises(BlockError):
        blocks.divider_counts(release, ring, prescaled, fb[:1])


def lone(sink_current, source_current, cycles=6, tail=2e-9):
    ref = 1e-9 + 4e-9 * np.arange(cycles)
    lead = 100e-12
    fb = np.where(np.arange(cycles) % 2 == 0, ref - lead, ref + lead)
    time = np.arange(0, ref[-1] + tail, STEP)
    current = np.zeros_like(time)
    for first, second in zip(ref, fb):
        start, stop = sorted((first, second))
        level = -sink_current if second < first else source_current
        current[(time > start) & (time < stop)] = level
    return {"time": time, "ref_buf": trapezoid(time, ref, ref + 2e-9),
            "fb": trapezoid(time, fb, fb + 2e-9), "i(vmeter)": current}


def test_lone_currents_known_answer():
    sink, source = blocks.lone_currents(lone(120e-6, 110e-6), VDD)
    assert np.allclose(sink, 120e-6)
    assert np.allclose(source, 110e-6)
    assert sink.size == 3 and source.size == 3


def test_lone_pulse_too_short_raises():
    waves = lone(120e-6, 110e-6)
    waves["fb"] = waves["ref_buf"]
    with pytest.raises(BlockError):
        blocks.lone_currents(waves, VDD)


def test_clock_text_rises_at_each_edge():
    text = blocks.clock([1.0, 3.0], high_ns=1.0)
    assert text.startswith("PWL(0.000000n 0 1.000000n 0 1.020000n {vdd}")
    with pytest.raises(BlockError):
        blocks.clock([1.0, 1.5], high_ns=1.0)


def wake(up_pulses, dn_pulses, enable=10e-9, stop=20e-9):
    time = np.arange(0, stop, STEP)
    return (time, trapezoid(time, *zip(*up_pulses)), trapezoid(time, *zip(*dn_pulses)),
            trapezoid(time, [enable], [stop + 1e-9]))


def test_wake_pulses_known_answer():
    # up held from 1 to 5.1 ns, then short pulses; en at 10 ns cuts a 300 ps up pulse at 9.9 ns
    time, up, dn, en = wake([(1e-9, 5.1e-9), (9.9e-9, 10.2e-9), (14e-9, 14.05e-9)],
                            [(5.05e-9, 5.1e-9), (10.15e-9, 10.2e-9), (13.9e-9, 14.05e-9)])
    result = blocks.wake_pulses(time, up, dn, en, VDD)
    assert result["enable"] == pytest.approx(10e-9, abs=2 * STEP)
    assert result["held"] == pytest.approx(4.1e-9, rel=0.01)
    assert result["after"] == pytest.approx(200e-12, rel=0.05)


def test_wake_pulses_long_pulse_after_en():
    # the standby up pulse running on past en is caught, whichever of up and dn carries it
    time, up, dn, en = wake([(1e-9, 13e-9)], [(12.95e-9, 13e-9)])
    assert blocks.wake_pulses(time, up, dn, en, VDD)["after"] == pytest.approx(3e-9, rel=0.01)
    assert blocks.wake_pulses(time, dn, up, en, VDD)["after"] == pytest.approx(3e-9, rel=0.01)


def test_wake_pulses_en_never_rises_raises():
    time, up, dn, en = wake([(1e-9, 2e-9)], [(1.9e-9, 2e-9)])
    with pytest.raises(BlockError):
        blocks.wake_pulses(time, up, dn, np.zeros_like(time), VDD)


def test_pfd_wake_edges_follow_the_delay():
    ref, fb, highs, release, enable = blocks.pfd_wake_edges(2)
    assert release == ref[blocks.PFD_WAKE_HELD]
    assert enable == pytest.approx(ref[blocks.PFD_WAKE_HELD + 2] + blocks.CLOCK_TO_EN_NS)
    assert fb[0] < ref[0] and fb[0] + highs[0] > release
    assert fb[1] == pytest.approx(release + blocks.PERIOD_NS + blocks.PFD_WAKE_LAG_PS * 1e-3)
    assert len(fb) == len(highs)


def test_pump_delay_read_from_the_sequencer(tmp_path):
    assert blocks.pump_delay() >= 1
    path = tmp_path / "sequencer.sv"
    path.write_text("module recolo_sequencer #(parameter int RING_CYCLES = 4);\nendmodule\n")
    with pytest.raises(BlockError):
        blocks.pump_delay(path)


def test_state_value_reads_one_node():
    state = ".ic v(xpump.sink)=0.298\n.ic v(xpump.sink_source)=0.01\n.ic v(vctrl)=0.315"
    assert blocks.state_value(state, "xpump.sink") == pytest.approx(0.298)
    with pytest.raises(BlockError):
        blocks.state_value(state, "xpump.replica")
    with pytest.raises(BlockError):
        blocks.state_value(state + "\n.ic v(xpump.sink)=0.3", "xpump.sink")


def test_wake_pulses_en_falling_after_rise_raises():
    time, up, dn, en = wake([(1e-9, 2e-9)], [(1.9e-9, 2e-9)])
    en = trapezoid(time, [10e-9], [15e-9])
    with pytest.raises(BlockError):
        blocks.wake_pulses(time, up, dn, en, VDD)


# leaked wake: the sink gate's settling and the sink error against a pump kept enabled
def gate_wave(start, settled=0.27, tau=20e-9, enable=10e-9):
    time = np.arange(0, 400e-9, 0.1e-9)
    gate = np.where(time < enable, start, settled + (start - settled) * np.exp(-(time - enable) / tau))
    return time, gate


@pytest.mark.parametrize("start", [0.22, 0.32])
def test_gate_settling_known_answer(start):
    time, gate = gate_wave(start)
    settle = blocks.gate_settling(time, gate, 0.27, 10e-9)
    assert settle == pytest.approx(20e-9 * np.log(50), rel=0.01)


def test_gate_settling_against_a_kept_wave():
    # a 3 mV ripple that the kept pump shares is not an error
    time, gate = gate_wave(0.22)
    ripple = 3e-3 * np.sin(2 * np.pi * time / 40e-9)
    settle = blocks.gate_settling(time, gate + ripple, 0.27 + ripple, 10e-9)
    assert settle == pytest.approx(20e-9 * np.log(50), rel=0.01)
    with pytest.raises(BlockError):
        blocks.gate_settling(time, gate, 0.27 + ripple[:-1], 10e-9)


def test_gate_settling_inside_the_band_from_the_start():
    time, gate = gate_wave(0.2705)
    assert blocks.gate_settling(time, gate, 0.27, 10e-9) == 0.0


def test_gate_settling_unsettled_or_garbled_raises():
    time, gate = gate_wave(0.0, tau=200e-9)
    with pytest.raises(BlockError, match="ends"):
        blocks.gate_settling(time, gate, 0.27, 10e-9)
    time, gate = gate_wave(0.22)
    with pytest.raises(BlockError):
        blocks.gate_settling(time, gate[:-1], 0.27, 10e-9)
    with pytest.raises(BlockError):
        blocks.gate_settling(time, np.where(time > 50e-9, np.nan, gate), 0.27, 10e-9)
    with pytest.raises(BlockError):
        blocks.gate_settling(time, gate, 0.27, 500e-9)
    with pytest.raises(BlockError):
        blocks.gate_settling(time[::-1], gate, 0.27, 10e-9)


def woken(sink_current, cycles=6):
    waves = lone(sink_current, 110e-6, cycles, tail=4e-9)
    time = waves["time"]
    waves["en"] = np.full_like(time, VDD)
    waves["xpump.sink"] = np.where(time < 0.5e-9, 0.25, 0.27 - 0.02 * np.exp(-(time - 0.5e-9) / 2e-9))
    return waves


def kept_wave():
    waves = lone(120e-6, 110e-6, tail=4e-9)
    waves["xpump.sink"] = np.full_like(waves["time"], 0.27)
    return waves


def test_leak_figures_known_answer():
    kept = kept_wave()
    after = woken(132e-6)
    result = blocks.leak_figures(kept, after, VDD, 0.5e-9)
    assert np.allclose(result["sink_error"], 0.10)
    assert result["first_error"] == pytest.approx(0.10)
    assert result["worst_error"] == pytest.approx(0.10)
    # three dn pulses of 100 ps, each 12 uA stronger
    assert result["charge"] == pytest.approx(-3 * 12e-6 * 100e-12, rel=0.02)
    assert result["phase"] == pytest.approx(-30e-12, rel=0.02)
    assert result["gate_at_wake"] == pytest.approx(0.25)
    # 20 mV short at en, closing with 2 ns
    assert result["settle"] == pytest.approx(2e-9 * np.log(20), rel=0.01)


def test_leak_figures_weaker_sink_pumps_up():
    result = blocks.leak_figures(kept_wave(), woken(96e-6), VDD, 0.5e-9)
    assert result["worst_error"] == pytest.approx(-0.20)
    assert result["phase"] == pytest.approx(60e-12, rel=0.02)


def test_leak_figures_different_pulses_raise():
    with pytest.raises(BlockError):
        blocks.leak_figures(kept_wave(), woken(132e-6, cycles=8), VDD, 0.5e-9)
    with pytest.raises(KeyError):
        after = woken(132e-6)
        del after["xpump.sink"]
        blocks.leak_figures(kept_wave(), after, VDD, 0.5e-9)


WAKES = {"0v": {"settle": 80e-9, "worst_error": -0.05, "phase": -2e-12},
         "vdd": {"settle": 60e-9, "worst_error": 0.08, "phase": 1e-12}}


@pytest.mark.parametrize("order", [["0v", "vdd"], ["vdd", "0v"]])
def test_worst_wake_in_both_orders(order):
    worst = blocks.worst_wake({level: WAKES[level] for level in order})
    assert worst == {"settle": 80e-9, "error": 0.08, "phase": -2e-12}


def test_worst_wake_empty_or_garbled_raises():
    with pytest.raises(BlockError):
        blocks.worst_wake({})
    with pytest.raises(BlockError):
        blocks.worst_wake({"0v": dict(WAKES["0v"], settle=float("nan"))})


def widening(up_current, down_current, offsets):
    waves = pfd_pump(np.array(offsets) * 1e-12, up_current, down_current)
    measured, charges, _ = blocks.cycle_charges_of(waves, VDD, PERIOD)
    return blocks.widened_offsets(measured, charges, offsets)


def test_zero_inside_the_sweep_needs_no_widening():
    assert widening(110e-6, 100e-6, (-8, 0, 8)) is None


def test_up_strong_widens_below():
    # 130 against 100 uA with a 40 ps reset: zero charge at -12 ps, beyond -8
    assert widening(130e-6, 100e-6, (-8, 0, 8)) == (-8, 0, 8, -16)


def test_down_strong_widens_above():
    assert widening(100e-6, 130e-6, (-8, 0, 8)) == (-8, 0, 8, 16)


def test_widened_sweep_brackets_the_offset():
    offsets = (-8, 0, 8, -16)
    # up 130 uA for the 40 ps reset against down 100 uA for 40 ps plus fb's 12 ps head start
    result = blocks.charge_figures(pfd_pump(np.array(offsets) * 1e-12, 130e-6, 100e-6), VDD, PERIOD)
    assert result["offset"] == pytest.approx(-12e-12, abs=0.3e-12)


@pytest.mark.parametrize("measured, charges, offsets", [
    ([0.0, 1e-12], [1e-16, 2e-16], (-8, 0, 8)),
    ([0.0, np.nan, 2e-12], [1e-16, 2e-16, 3e-16], (-8, 0, 8)),
    ([0.0], [1e-16], (0,)),
])
def test_widening_bad_input_raises(measured, charges, offsets):
    with pytest.raises(BlockError):
        blocks.widened_offsets(measured, charges, offsets)


def test_last_sweep_is_the_widest(tmp_path):
    assert blocks.last_sweep(tmp_path, "pump_seed2") == "pump_seed2"
    (tmp_path / "pump_seed2_wide1.txt").write_text("")
    assert blocks.last_sweep(tmp_path, "pump_seed2") == "pump_seed2_wide1"
    (tmp_path / "pump_seed2_wide2.txt").write_text("")
    assert blocks.last_sweep(tmp_path, "pump_seed2") == "pump_seed2_wide2"
