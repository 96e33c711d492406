import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import corrector
import sim
from corrector import CorrectorError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 200e-12
EDGE = 10e-12
STEP = 0.25e-12


def clock(duty, cycles=20, period=PERIOD, first=50e-12):
    """Trapezoid clock, high for duty of each period measured at vdd/2."""
    time = np.arange(0, first + (cycles + 1) * period, STEP)
    wave = np.zeros_like(time)
    for start in first + period * np.arange(cycles + 1):
        stop = start + duty * period
        wave += np.clip((time - start) / EDGE + 0.5, 0, 1) * np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return time, VDD * np.clip(wave, 0, 1)


def test_cycle_duties_known_duty():
    print("cycle duties of a 30% clock")
    time, wave = clock(0.3)
    starts, shares = corrector.cycle_duties(time, wave, VDD / 2)
    assert shares.size == 20
    assert np.all(np.abs(shares - 0.3) < 1e-4)
    assert np.allclose(np.diff(starts), PERIOD, rtol=1e-4, atol=0)


def test_cycle_duties_inverted_clock_reads_the_low_time():
    print("an inverted 30% clock reads 70%")
    time, wave = clock(0.3)
    _, shares = corrector.cycle_duties(time, VDD - wave, VDD / 2)
    assert np.all(np.abs(shares - 0.7) < 1e-4)


def test_cycle_duties_glitch_fails():
    print("a cycle with two falling edges fails")
    time, wave = clock(0.5)
    glitch = (time > 50e-12 + 3 * PERIOD + 20e-12) & (time < 50e-12 + 3 * PERIOD + 40e-12)
    wave = np.where(glitch, 0.0, wave)
    with pytest.raises(CorrectorError):
        corrector.cycle_duties(time, wave, VDD / 2)


def test_cycle_duties_glitch_allowed_when_irregular():
    print("a split cycle before regular_from is kept")
    time, wave = clock(0.5)
    glitch = (time > 50e-12 + 3 * PERIOD + 30e-12) & (time < 50e-12 + 3 * PERIOD + 40e-12)
    starts, shares = corrector.cycle_duties(time, np.where(glitch, 0.0, wave), VDD / 2, regular_from=1e-9)
    assert starts.size == 21
    assert np.count_nonzero(np.abs(shares - 0.5) > 0.01) == 2


def test_cycle_duties_flat_signal_fails():
    print("a flat signal has no cycles")
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(CorrectorError):
        corrector.cycle_duties(time, np.full_like(time, VDD), VDD / 2)


def test_final_duty_uses_the_last_window():
    print("final duty averages the last window only")
    starts = np.arange(40) * PERIOD
    shares = np.where(starts < 30 * PERIOD, 0.6, 0.5)
    shares[-4:] = [0.49, 0.51, 0.49, 0.51]
    assert corrector.final_duty(starts, shares, 9 * PERIOD) == pytest.approx(0.5, rel=1e-9, abs=0)
    assert corrector.final_duty(starts, shares, 39 * PERIOD) == pytest.approx(0.575, rel=1e-9, abs=0)


def test_final_duty_short_window_fails():
    print("a window of one cycle fails")
    starts = np.arange(10) * PERIOD
    with pytest.raises(CorrectorError):
        corrector.final_duty(starts, np.full(10, 0.5), 0.5 * PERIOD)
    with pytest.raises(CorrectorError):
        corrector.final_duty([], [], PERIOD)


def test_settling_time_of_an_exponential():
    print("settling of a 10% step decaying with a 5 ns time constant")
    starts = np.arange(0, 40e-9, PERIOD)
    shares = 0.5 + 0.1 * np.exp(-starts / 5e-9)
    found = corrector.settling_time(starts, shares, 0.5, 0.02)
    assert found == pytest.approx(5e-9 * np.log(5), rel=0, abs=PERIOD)
    below = corrector.settling_time(starts, 1 - shares, 0.5, 0.02)
    assert below == pytest.approx(found, rel=0, abs=1e-15)
    shifted = corrector.settling_time(starts, shares, 0.5, 0.02, origin=2e-9)
    assert shifted == pytest.approx(found - 2e-9, rel=0, abs=1e-15)


def test_settling_time_unsettled_is_nan():
    print("a duty still outside the band at the end is not settled")
    starts = np.arange(0, 10e-9, PERIOD)
    shares = np.full(starts.size, 0.5)
    shares[-1] = 0.53
    assert np.isnan(corrector.settling_time(starts, shares, 0.5, 0.02))
    assert corrector.settling_time(starts, np.full(starts.size, 0.5), 0.5, 0.02) == 0


def test_agreement_takes_the_larger_difference_in_both_orders():
    print("agreement is the larger of the two outputs' differences")
    low = {"clk_p": 50.10, "clk_n": 49.70}
    high = {"clk_p": 50.00, "clk_n": 50.00}
    assert corrector.agreement(low, high) == pytest.approx(0.30, rel=1e-9, abs=0)
    assert corrector.agreement(high, low) == pytest.approx(0.30, rel=1e-9, abs=0)
    swapped = {"clk_p": 49.70, "clk_n": 50.10}
    assert corrector.agreement(swapped, high) == pytest.approx(0.30, rel=1e-9, abs=0)


def test_agreement_bad_input_fails():
    print("presets with other outputs or a NaN fail")
    with pytest.raises(CorrectorError):
        corrector.agreement({"clk_p": 50.0}, {"clk_n": 50.0})
    with pytest.raises(CorrectorError):
        corrector.agreement({"clk_p": float("nan")}, {"clk_p": 50.0})


def test_common_mode_window():
    print("common mode over a window")
    time = np.linspace(0, 10e-9, 1001)
    vcp = np.where(time < 5e-9, 0.60, 0.40)
    vcn = np.where(time < 5e-9, 0.20, 0.28)
    assert corrector.common_mode(time, vcp, vcn, 6e-9, 10e-9) == pytest.approx(0.34, rel=1e-9, abs=0)
    assert corrector.common_mode(time, vcp, vcn, 0, 4e-9) == pytest.approx(0.40, rel=1e-9, abs=0)


def test_common_mode_bad_input_fails():
    print("filter nodes of another length, a NaN or an empty window fail")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(CorrectorError):
        corrector.common_mode(time, np.zeros(10), np.zeros(11), 0, 1e-9)
    with pytest.raises(CorrectorError):
        corrector.common_mode(time, np.full(11, np.nan), np.zeros(11), 0, 1e-9)
    with pytest.raises(CorrectorError):
        corrector.common_mode(time, np.zeros(11), np.zeros(11), 2e-9, 3e-9)


def preset(clk_p, clk_n, mode=0.34, settle=2e-9, elapsed=0.0, ripple=0.02, edge=10e-12, pin=35.0):
    return {"clk_p": clk_p, "clk_n": clk_n, "input": pin, "common_mode": mode, "clk_p_settle": settle,
            "clk_n_settle": 0.5 * settle, "elapsed": elapsed, "clk_p_ripple": 0.01, "clk_n_ripple": ripple,
            "clk_p_rise": edge, "clk_p_fall": 11e-12, "clk_n_rise": 12e-12, "clk_n_fall": 13e-12}


def test_summary_takes_the_worst_in_both_orders():
    print("summary picks the worst seed, preset and output in either order")
    first = ({"low": preset(49.1, 50.2, 0.31), "high": preset(49.2, 50.1, 0.32, settle=5e-9, ripple=0.3)}, 0.1, 0)
    second = ({"low": preset(50.9, 48.8, 0.36, elapsed=8e-9, edge=8e-12, pin=34.9),
               "high": preset(50.8, 48.9, 0.35, edge=15e-12, pin=35.15)}, 0.15, 1)
    for order in ((first, second), (second, first)):
        found = corrector.summary(dict(enumerate(order)), 0.35)
        assert found["duty_min_pct"] == 48.8
        assert found["duty_max_pct"] == 50.9
        assert found["common_mode_min_mv"] == pytest.approx(310, rel=1e-9, abs=0)
        assert found["common_mode_max_mv"] == pytest.approx(360, rel=1e-9, abs=0)
        assert found["settle_ns"] == pytest.approx(10, rel=1e-9, abs=0)
        assert found["preset_apart_pct"] == 0.15
        assert found["extensions"] == 1
        assert found["cycle_spread_pct"] == 0.3
        assert found["edge_min_ps"] == pytest.approx(8)
        assert found["edge_max_ps"] == pytest.approx(15)
        assert found["input_duty_min_pct"] == 34.9
        assert found["input_duty_max_pct"] == 35.15
        assert found["input_duty_worst_pct"] == 35.15
        assert found["input_duty_worst_seed"] == order.index(second)


def test_summary_worst_input_is_farthest_from_the_row():
    print("the worst input pin is the one farthest from the row's duty, on either side")
    low = ({"low": preset(50, 50, pin=64.7), "high": preset(50, 50, pin=64.9)}, 0.0, 0)
    high = ({"low": preset(50, 50, pin=65.2), "high": preset(50, 50, pin=65.1)}, 0.0, 0)
    for order in ((low, high), (high, low)):
        found = corrector.summary({7 + index: item for index, item in enumerate(order)}, 0.65)
        assert found["input_duty_worst_pct"] == 64.7
        assert found["input_duty_worst_seed"] == 7 + order.index(low)
    found = corrector.summary({1: low, 2: high}, 0.35)
    assert found["input_duty_worst_pct"] == 65.2
    with pytest.raises(CorrectorError):
        corrector.summary({1: low}, float("nan"))


def test_summary_missing_preset_fails():
    print("a seed without both presets fails")
    with pytest.raises(CorrectorError):
        corrector.summary({1: ({"low": preset(50, 50)}, 0.0, 0)}, 0.5)
    with pytest.raises(CorrectorError):
        corrector.summary({}, 0.5)
    with pytest.raises(CorrectorError):
        corrector.summary({1: ({"low": preset(50, float("nan")), "high": preset(50, 50)}, 0.0, 0)}, 0.5)


def test_waves_with_missing_columns_fail(tmp_path):
    print("a waveform file without every probe fails")
    (tmp_path / "short.txt").write_text((CASES / "corrector_wrdata_short.txt").read_text())
    with pytest.raises(sim.SimulationError):
        corrector.waves(tmp_path, "short")
    with pytest.raises(sim.SimulationError):
        corrector.waves(tmp_path, "absent")


def test_top_takes_the_corrector_and_bias_lines():
    print("the bench's top holds the corrector and bias of the analog top")
    text = corrector.top_text()
    lines = text.splitlines()
    assert lines[0] == ".subckt corrector " + " ".join(corrector.PORTS)
    names = [line.split()[0].lower() for line in lines if line[:1] in "xX"]
    assert names == ["xbias", "xdcc_input", "xdcc_chain", "xoutbuf", "xdcc_pump", "xdcc_filter", "xdcc_ota"]
    assert any(line.startswith("Xbias") and " vdd_bias " in line for line in lines)
    assert "Cw_vcon vcon vss {cwire}" in lines


def test_clock_source_width():
    print("the pulse source's width gives the duty at its 50% points")
    text = corrector.clock_source(4e9, 0.35)
    assert "0.067500n" in text and "0.250000n" in text
    with pytest.raises(CorrectorError):
        corrector.clock_source(6e9, 0.2)


def test_wake_settling_over_joined_parts():
    print("wake settling counts from the wake edge over a run and its extension")
    time, settled = clock(0.5, cycles=40)
    _, early = clock(0.3, cycles=40)
    wave = np.where(time < 3e-9, early, settled)
    cut = np.searchsorted(time, 4e-9)
    parts = []
    for piece in (slice(0, cut + 1), slice(cut, None)):
        part_time = time[piece] - time[piece][0]
        parts.append({"time": part_time, "clk_p": wave[piece], "clk_n": VDD - wave[piece]})
    found = corrector.wake_settling(parts, VDD, 1.0)
    assert found == pytest.approx(3.15e-9 - 1e-9, rel=0, abs=1e-13)
    assert corrector.wake_settling(parts[:1], VDD, 0.0) == pytest.approx(3.15e-9, rel=0, abs=1e-13)


def test_wake_settling_unsettled_is_nan():
    print("a wake that ends outside 50 +-2% is not settled")
    time, wave = clock(0.45, cycles=10)
    parts = [{"time": time, "clk_p": wave, "clk_n": VDD - wave}]
    assert np.isnan(corrector.wake_settling(parts, VDD, 0.0))


def fake_sweep(monkeypatch, columns):
    """sim.run stands in by writing the sweep that a DC run would have written, whole for the
    pump and in two halves from the middle for the amplifier."""
    def write(path, names, rows):
        np.savetxt(path, rows, header=" ".join(names), comments="")

    def run(text, folder, name):
        names = list(columns)
        rows = np.column_stack(list(columns.values()))
        write(Path(folder) / f"{name}.txt", names, rows)
        middle = rows.shape[0] // 2
        write(Path(folder) / f"{name}_down.txt", names, rows[middle::-1])
        write(Path(folder) / f"{name}_up.txt", names, rows[middle:])
        return ""
    monkeypatch.setattr(corrector.sim, "run", run)
    monkeypatch.setattr(corrector.sim, "header", lambda temp=None: "* header\n")


def test_ota_offset_of_a_known_transfer(tmp_path, monkeypatch):
    print("amplifier offset from a linear transfer of gain 20 crossing 0.4 V at +5 mV")
    sweep = np.linspace(0.34 - 0.06, 0.34 + 0.06, 401)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": np.clip(0.4 + 20 * (sweep - 0.345), 0, 0.7)})
    found = corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota")
    assert found == pytest.approx(5e-3, rel=0, abs=1e-6)
    found = corrector.ota_offset(tmp_path, "", 0.34, 0.5, 0.7, "ota")
    assert found == pytest.approx(10e-3, rel=0, abs=1e-6)


def test_ota_offset_out_of_reach_fails(tmp_path, monkeypatch):
    print("an amplifier that never reaches the target, or a meaningless sweep, fails")
    sweep = np.linspace(0.28, 0.40, 401)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": np.full(sweep.size, 0.7)})
    with pytest.raises(CorrectorError):
        corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota")
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": -1e17 + sweep})
    with pytest.raises(CorrectorError):
        corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota")


def test_pump_balance_of_a_known_current(tmp_path, monkeypatch):
    print("pump balance where a net current rising through zero crosses it at 0.33 V")
    sweep = np.linspace(0.21, 0.49, 281)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "i(vcm)": 1e-4 * (sweep - 0.33)})
    assert corrector.pump_balance(tmp_path, "", 0.7, "pump") == pytest.approx(0.33, rel=0, abs=1e-9)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "i(vcm)": -1e-4 * (sweep - 0.36)})
    assert corrector.pump_balance(tmp_path, "", 0.7, "pump") == pytest.approx(0.36, rel=0, abs=1e-9)


def test_pump_balance_without_one_crossing_fails(tmp_path, monkeypatch):
    print("a net current with no crossing, or two, fails")
    sweep = np.linspace(0.21, 0.49, 281)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "i(vcm)": np.full(sweep.size, 1e-6)})
    with pytest.raises(CorrectorError):
        corrector.pump_balance(tmp_path, "", 0.7, "pump")
    fake_sweep(monkeypatch, {"v-sweep": sweep, "i(vcm)": (sweep - 0.3) * (sweep - 0.4)})
    with pytest.raises(CorrectorError):
        corrector.pump_balance(tmp_path, "", 0.7, "pump")


def test_ota_offset_ignores_a_wiggle_far_from_the_target(tmp_path, monkeypatch):
    print("a wiggle near the low rail leaves the single crossing of vcon as it was")
    sweep = np.linspace(0.34 - 0.06, 0.34 + 0.06, 401)
    transfer = np.clip(0.4 + 20 * (sweep - 0.345), 0, 0.7)
    transfer[:40] = 0.05 + 0.02 * np.sin(np.arange(40))
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": transfer})
    assert corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota") == pytest.approx(5e-3, rel=0, abs=1e-6)


def test_ota_offset_two_crossings_fail(tmp_path, monkeypatch):
    print("an output that crosses vcon more than once, or falling, fails")
    sweep = np.linspace(0.34 - 0.06, 0.34 + 0.06, 401)
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": 0.4 + 0.1 * np.sin(200 * (sweep - 0.34))})
    with pytest.raises(CorrectorError):
        corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota")
    fake_sweep(monkeypatch, {"v-sweep": sweep, "v(vcon)": np.clip(0.4 - 20 * (sweep - 0.345), 0, 0.7)})
    with pytest.raises(CorrectorError):
        corrector.ota_offset(tmp_path, "", 0.34, 0.4, 0.7, "ota")


def test_trim_source_sets_the_pin_in_both_directions():
    print("a driver that widens or narrows the pulse by 0.4% is trimmed in one more run")
    for shift in (0.004, -0.004):
        asked = []

        def driver(source):
            asked.append(source)
            return source + shift
        source, pin = corrector.trim_source(0.35, driver)
        assert source == pytest.approx(0.35 - shift, abs=1e-12)
        assert pin == pytest.approx(0.35, abs=1e-12)
        assert len(asked) == 2


def test_trim_source_within_the_band_takes_one_run():
    source, pin = corrector.trim_source(0.65, lambda source: source + 0.0015)
    assert source == 0.65 and pin == pytest.approx(0.6515)


def test_trim_source_that_cannot_reach_fails():
    print("a pin stuck at one duty, or a NaN, fails")
    with pytest.raises(CorrectorError, match="outside"):
        corrector.trim_source(0.35, lambda source: 0.40)
    with pytest.raises(CorrectorError):
        corrector.trim_source(0.35, lambda source: float("nan"))


def test_deck_steps(monkeypatch):
    print("the preset and wake runs step at 3 ps, 2 ps at ff, the trim runs at TRIM_STEP")
    monkeypatch.delenv("CORRECTOR_MAX_STEP", raising=False)
    monkeypatch.delenv("RECOLO_CORNER", raising=False)
    for corner, step in (("ff", "2p"), ("ss", "3p"), ("tt", "3p")):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        assert corrector.max_step() == step
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    levels = dict(dcc_en=1, dcc_eq=0, bias_en=1)
    held = corrector.deck("held", "", 6e9, 0.5, 8.0, levels, ".ic v(xdut.vcp)=0.3", corrector.max_step())
    ramped = corrector.deck("ramped", "", 6e9, 0.5, 3.0, levels, "", corrector.TRIM_STEP, ramp=True)
    assert ".tran 2.000000n 8.000000n 0 3p uic\n" in held
    assert ".tran 0.750000n 3.000000n 0 2p uic\n" in ramped
    assert "PWL(0 0" in ramped and "PWL(0 0" not in held
