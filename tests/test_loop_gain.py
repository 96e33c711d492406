"""Linear loop figures and the gain spread over ring tables"""

import dataclasses
from pathlib import Path

import numpy as np
import pytest

import loop_gain
import ring_tables

CASES = Path(__file__).parent / "cases"
DESIGN = dict(icp=100e-6, kvco=3.4e9, n=20, r=2.65e3, c1=37e-12, c2=1.36e-12)


# known answers
def test_design_point():
    result = loop_gain.response(**DESIGN)
    assert result.crossover_hz == pytest.approx(7.016e6, rel=2e-3)
    assert result.phase_margin_deg == pytest.approx(63.21, abs=0.05)
    assert result.bandwidth_hz == pytest.approx(10.95e6, rel=2e-3)
    assert result.peaking_db == pytest.approx(1.461, abs=0.01)


def test_crossover_at_the_phase_peak():
    # With b = (C1 + C2)/C2 and the gain set for a crossover at 1/sqrt(tau_zero tau_pole),
    # |L| = 1 there and the margin is atan(sqrt b) - atan(1/sqrt b) less the lag.
    r, c1, c2, n, icp = 3e3, 30e-12, 1.5e-12, 20, 100e-6
    b = (c1 + c2) / c2
    w = 1 / np.sqrt(r * c1 * r * c1 * c2 / (c1 + c2))
    kvco = w ** 2 * (c1 + c2) * n / (icp * np.sqrt(b))
    result = loop_gain.response(icp, kvco, n, r, c1, c2)
    assert result.crossover_hz == pytest.approx(w / (2 * np.pi), rel=1e-6)
    expected = np.degrees(np.arctan(np.sqrt(b)) - np.arctan(1 / np.sqrt(b)) - w / (2 * 250e6))
    assert result.phase_margin_deg == pytest.approx(expected, abs=1e-4)


def test_second_order_bandwidth():
    # With C2 and the lag negligible the loop is s^2 + K R s + K/C1 over K R s + K/C1.
    r, c1, n, icp, kvco = 2e3, 40e-12, 20, 100e-6, 3e9
    gain = icp * kvco / n
    natural = np.sqrt(gain / c1)
    damping = gain * r / (2 * natural)
    term = 1 + 2 * damping ** 2
    expected = natural * np.sqrt(term + np.sqrt(term ** 2 + 1)) / (2 * np.pi)
    result = loop_gain.response(icp, kvco, n, r, c1, 1e-20, f_ref=1e15)
    assert result.bandwidth_hz == pytest.approx(expected, rel=1e-4)


def test_gain_moves_the_crossover():
    low = loop_gain.response(**DESIGN)
    high = loop_gain.response(**dict(DESIGN, kvco=2 * DESIGN["kvco"]))
    assert 1.8 < high.crossover_hz / low.crossover_hz < 2.1
    assert high.bandwidth_hz > low.bandwidth_hz


def test_lag_costs_margin():
    slow = loop_gain.response(**DESIGN, f_ref=125e6)
    fast = loop_gain.response(**DESIGN)
    assert fast.phase_margin_deg - slow.phase_margin_deg == pytest.approx(
        np.degrees(np.pi * fast.crossover_hz / 250e6), rel=0.02)


def test_as_built_extremes():
    found = [item for kvco in (1.53e9, 5.99e9) for share in (0.85, 1.15)
             for item in loop_gain.extremes(100e-6 * share, kvco, 20, 2.65e3, 37e-12, 1.36e-12)]
    assert min(item.bandwidth_hz for item in found) / 1e6 == pytest.approx(4.13, abs=0.02)
    assert max(item.bandwidth_hz for item in found) / 1e6 == pytest.approx(25.19, abs=0.05)
    assert min(item.phase_margin_deg for item in found) == pytest.approx(47.6, abs=0.05)


@pytest.mark.parametrize("bad", [dict(icp=0.0), dict(kvco=-3e9), dict(c2=float("nan")), dict(n=0)])
def test_bad_values_raise(bad):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.response(**dict(DESIGN, **bad))


# filter netlist
def test_filter_values():
    assert loop_gain.filter_values(CASES / "lpf_case.sp") == pytest.approx((2650.0, 37e-12, 1.36e-12), rel=1e-9, abs=0)


def test_filter_missing_part_raises():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.filter_values(CASES / "lpf_no_c2.sp")


@pytest.mark.parametrize("text", ["2.65k", "37p", "1meg", "4.7e-12"])
def test_values(text):
    expected = {"2.65k": 2650.0, "37p": 37e-12, "1meg": 1e6, "4.7e-12": 4.7e-12}[text]
    assert loop_gain.value(text) == pytest.approx(expected, rel=1e-9, abs=0)


def test_garbled_value_raises():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.value("2.6.5k")


# bands that hold a target
def linear():
    return ring_tables.read(CASES / "ring_table_linear.txt")


def test_holds_every_band_with_its_gain():
    found = loop_gain.holds(linear(), 5.0e9)
    assert [hold.code for hold in found] == [0, 1, 2, 3]
    for hold in found:
        assert hold.vctrl == pytest.approx(0.315 + (1 / (1 + 0.04 * hold.code) - 1) / 2, abs=1e-6)
        assert hold.kvco == pytest.approx(1e10 * (1 + 0.04 * hold.code), rel=1e-6)


def test_holds_only_inside_the_window():
    assert [hold.code for hold in loop_gain.holds(linear(), 4.0e9)] == [0]
    assert loop_gain.holds(linear(), 3.0e9) == []


def test_falling_band_raises():
    table = linear()
    table.hz[2] = table.hz[2][::-1]
    with pytest.raises(loop_gain.LoopError):
        loop_gain.holds(table, 5.0e9)


def test_narrow_table_raises():
    table = linear()
    narrow = dataclasses.replace(table, volts=table.volts[2:], hz=table.hz[:, 2:])
    with pytest.raises(loop_gain.LoopError):
        loop_gain.holds(narrow, 5.0e9)


# spread and its worst cases
def halved():
    table = linear()
    volts = table.volts[None, :]
    codes = table.codes[:, None]
    return dataclasses.replace(table, corner="ss", hz=5e9 * (1 + 0.04 * codes) * (1 + 1 * (volts - 0.315)))


def test_spread_both_orders():
    filter_ = (2.65e3, 37e-12, 1.36e-12)
    icp = {20: 100e-6}
    first = loop_gain.summary(loop_gain.spread([linear(), halved()], icp, filter_))
    second = loop_gain.summary(loop_gain.spread([halved(), linear()], icp, filter_))
    assert first == second
    assert first["gain_min"] == pytest.approx(100e-6 * 5e9 / 20, rel=1e-6)
    assert first["gain_max"] == pytest.approx(100e-6 * 1.12e10 / 20, rel=1e-6)
    assert first["gain_spread_mismatch"] == pytest.approx(2.24 * 1.15 / 0.85, rel=1e-6)


def test_spread_without_a_band_raises():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.spread([linear()], {24: 120e-6}, (2.65e3, 37e-12, 1.36e-12), f_ref=1e9)


def test_icp_follows_the_supply():
    table = dataclasses.replace(linear(), vdd=0.735)
    rows = loop_gain.spread([table], {20: 100e-6}, (2.65e3, 37e-12, 1.36e-12))
    lowest = min(hold.kvco for hold in loop_gain.holds(table, 5.0e9))
    assert rows[0]["gain"][0] == pytest.approx(100e-6 * 1.05 * lowest / 20, rel=1e-9)


def test_window_shares():
    inside = loop_gain.holds(linear(), 5.0e9, shares=(0.44, 0.46))
    assert [hold.code for hold in inside] == [0]


# filter placing
def test_place_puts_the_crossover_at_the_phase_peak():
    r, c1, c2 = loop_gain.place(100e-6 * 3.4e9 / 20, 7e6, 27, f_ref=1e15)
    result = loop_gain.response(100e-6, 3.4e9, 20, r, c1, c2, f_ref=1e15)
    assert result.crossover_hz == pytest.approx(7e6, rel=1e-6)
    assert (c1 + c2) / c2 == pytest.approx(27, rel=1e-9)
    expected = np.degrees(np.arctan(np.sqrt(27)) - np.arctan(1 / np.sqrt(27)))
    assert result.phase_margin_deg == pytest.approx(expected, abs=1e-4)


def test_place_scales_with_gain():
    low = loop_gain.place(1e4, 7e6, 27)
    high = loop_gain.place(2e4, 7e6, 27)
    assert high[1] == pytest.approx(2 * low[1], rel=1e-9)
    assert high[0] == pytest.approx(low[0] / 2, rel=1e-9)


@pytest.mark.parametrize("bad", [(0.0, 7e6, 27), (1e4, -1.0, 27), (1e4, 7e6, 1.0)])
def test_place_bad_values_raise(bad):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.place(*bad)


def test_derive_holds_a_narrow_spread_and_not_a_wide_one():
    narrow = loop_gain.derive(1.5e4, 1.5e4 * 2.0, 100e-6, 20)
    wide = loop_gain.derive(1.5e4, 1.5e4 * 6.0, 100e-6, 20)
    assert narrow["bw_min_hz"] > 5e6 and narrow["bw_max_hz"] < 25e6 and narrow["pm_min_deg"] > 50
    assert narrow["slack"] > 0 > wide["slack"]
    swapped = loop_gain.derive(1.5e4 * 2.0, 1.5e4, 100e-6, 20)
    assert swapped["filter"] == narrow["filter"]


# settling after a band step
def test_settle_second_order():
    # With C2 and the lag negligible the error is step/wd exp(-zeta wn t) sin(wd t).
    r, c1, n, icp, kvco, step = 2e3, 40e-12, 20, 100e-6, 3e9, 0.05
    gain = icp * kvco / n
    natural = np.sqrt(gain / c1)
    damping = gain * r / (2 * natural)
    damped = natural * np.sqrt(1 - damping ** 2)
    time = np.linspace(0, 5e-6, 2000001)
    error = step / damped * np.exp(-damping * natural * time) * np.sin(damped * time)
    expected = time[np.nonzero(np.abs(error) >= 10e-12)[0][-1]]
    found = loop_gain.settle_time(icp, kvco, n, r, c1, 1e-20, step, f_ref=1e15)
    assert found == pytest.approx(expected, rel=1e-4)
    assert 300e-9 < found < 500e-9


def test_settle_grows_with_the_step_and_falls_with_the_gain():
    base = loop_gain.settle_time(**DESIGN, step=0.05)
    assert loop_gain.settle_time(**DESIGN, step=0.10) > base
    assert loop_gain.settle_time(**dict(DESIGN, kvco=2 * DESIGN["kvco"]), step=0.05) < base
    assert loop_gain.settle_time(**DESIGN, step=1e-9) == 0.0


@pytest.mark.parametrize("bad", [dict(step=float("nan")), dict(icp=-1e-6), dict(c1=0.0)])
def test_settle_bad_values_raise(bad):
    with pytest.raises(loop_gain.LoopError):
        loop_gain.settle_time(**{**DESIGN, "step": 0.05, **bad})


def test_band_step_to_the_nearer_codes():
    found = {hold.code: hold.step for hold in loop_gain.holds(linear(), 5.0e9)}
    assert found[0] == pytest.approx(0.04, rel=1e-6)
    assert found[1] == pytest.approx(0.04 / 1.04, rel=1e-6)
    lone = dataclasses.replace(linear(), codes=linear().codes[:1], hz=linear().hz[:1])
    assert np.isnan(loop_gain.band_step(lone, 0, 0.315))


def test_derive_holds_the_settle_limit():
    free = loop_gain.derive(1.5e4, 1.5e4 * 2.0, 100e-6, 20)
    held = loop_gain.derive(1.5e4, 1.5e4 * 2.0, 100e-6, 20, step=0.05, settle_limit=0.5e-6)
    assert held["settle_s"] < 0.5e-6
    assert np.isnan(free["settle_s"])


def test_report_file_names_its_command(tmp_path):
    path = tmp_path / "spread.txt"
    assert loop_gain.main([str(CASES / "ring_table_linear.txt"), "--output", str(path)]) == 0
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 benches/loop_gain.py")
    assert any(line.startswith("gain_spread = ") for line in lines)


def test_missing_table_fails():
    with pytest.raises(FileNotFoundError):
        loop_gain.main(["no_such_table.txt"])
