import re

import numpy as np
import pytest

import loop
import sim

TOP = """* top
.subckt recolo a b vdd vss
Xone a n1 vdd vss one
Xfilter n1 vss lpf
Xtwo n1 b vdd vss two
.ends
.subckt other a vdd vss
Xthree a vdd vss three
.ends
"""


def test_metered_top_feeds_each_block_through_its_own_source():
    text, meters = loop.metered_top(TOP)
    assert meters == ["one", "two"]
    assert "Xone a n1 vdd_one vss one" in text
    assert "Vmeter_one vdd vdd_one 0" in text
    assert "Xfilter n1 vss lpf" in text
    assert "Xthree a vdd vss three" in text


def test_metered_top_refuses_vdd_out_of_place():
    with pytest.raises(sim.SimulationError):
        loop.metered_top(TOP.replace("Xtwo n1 b vdd vss two", "Xtwo vdd n1 b vss two"))


def test_metered_top_of_the_analog_top():
    text, meters = loop.metered_top(loop.top_text(fitted=False))
    assert {"ring", "pump", "dcc_filter", "bias"} <= set(meters)
    assert "lpf" not in meters


def test_fitted_top_leaves_out_the_idle_blocks():
    text = loop.top_text(fitted=True, idle=loop.SETTLING_IDLE)
    names = [line.split()[-1].lower() for line in text.splitlines() if line[:1] in ("x", "X")]
    assert "osc_div" in names and "pump" in names and "bias" in names
    assert not set(names) & (set(loop.SETTLING_IDLE) | {"ring", "prescaler", "counter"})


def test_fitted_top_refuses_a_block_it_lacks():
    with pytest.raises(sim.SimulationError):
        loop.top_text(fitted=True, idle=["nokit"])


def test_without_nodes_drops_only_the_named_instances():
    state = "\n".join([".ic v(xdut.xdcc_pump.gsrc)=0.3", ".ic v(xdut.vcp)=0.35",
                       ".ic v(xb0.n_a_1)=0.7", ".ic v(xb1.n_a_1)=0", ".ic v(xdut.xpump.sink)=0.3"])
    kept = loop.without_nodes(state, ["xdut.xdcc_pump", "xb0"]).splitlines()
    assert kept == [".ic v(xdut.vcp)=0.35", ".ic v(xb1.n_a_1)=0", ".ic v(xdut.xpump.sink)=0.3"]


def test_unused_control_keeps_only_its_wire_load():
    levels = {name: 0 for name in loop.CONTROLS}
    text = loop.control_sources(levels, 0.7, unused=["b0"])
    assert "Cw_b0 b0 0 {cwire}" in text
    assert "Vb0 " not in text and "Xb0 " not in text
    assert "Xb1 0 vdd_bench b1_n b1 INVx2_ASAP7_75t_R" in text


def test_fitted_oscillator_places_fb_by_the_steps_sign():
    # fb lags the first reference edge by a positive step and leads it by a negative one
    def offset(step):
        text = loop.fitted_oscillator(0.3, 3e9, 40e-9, step)
        return float(re.search(r"osc_offset=(\S+)", text).group(1))
    lagging, leading = offset(200e-12), offset(-150e-12)
    assert lagging == pytest.approx(-(40e-9 + 200e-12) * loop.F_REF, abs=1e-6)
    assert leading == pytest.approx(-(40e-9 - 150e-12) * loop.F_REF, abs=1e-6)
    assert leading - lagging == pytest.approx(350e-12 * loop.F_REF, abs=1e-6)


def test_spur_is_read_over_the_lock_window_alone():
    # 100 uV of ripple in lock, 1 mV before it: only the window's ripple counts
    time = np.arange(0, 400e-9, 1e-12)
    lock = {"start": 200e-9, "stop": 380e-9}
    amplitude = np.where(time >= lock["start"], 100e-6, 1e-3)
    run = {"time": time, "xdut.vctrl": 0.3 + amplitude * np.sin(2 * np.pi * loop.F_REF * time)}
    figures = loop.spur_figures(run, lock, 3e9, "test run")
    assert figures["vctrl_ripple_uv"] == pytest.approx(100, rel=0.01)
    beta = 3e9 * 100e-6 / loop.F_REF
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.05)
    doubled = dict(run, **{"xdut.vctrl": 0.3 + 2 * amplitude * np.sin(2 * np.pi * loop.F_REF * time)})
    assert loop.spur_figures(doubled, lock, 3e9, "test run")["spur_dbc"] - figures["spur_dbc"] == pytest.approx(6.02, abs=0.05)
    with pytest.raises(loop.measure.MeasurementError):
        loop.spur_figures(run, {"start": 390e-9, "stop": 500e-9}, 3e9, "test run")


def test_a_stopped_run_is_taken_again_with_the_next_setting():
    asked = []

    def stops_twice(step, method):
        asked.append((step, method))
        if len(asked) < 3:
            raise sim.SimulationError("timestep too small")
        return "log"
    settings = (("5p", "trap"), ("2p", "trap"), ("5p", "gear"))
    assert loop.retried(stops_twice, settings, "test") == "log"
    assert asked == list(settings)

    def always_stops(step, method):
        raise sim.SimulationError(f"stopped with {method}")
    with pytest.raises(sim.SimulationError, match="stopped with gear"):
        loop.retried(always_stops, settings, "test")
    assert loop.retried(lambda step, method: method, settings, "test") == "trap"


def test_deck_takes_the_integration_method():
    levels = dict(ring_en=0, div_rst=1, dcc_en=0, dcc_eq=1, pump_en=0, preset=1)
    text = loop.loop_deck("standby", loop.cells_text([]), loop.top_text(fitted=False), 51, 0.3, 24, None, levels, "", "5p",
                          method="gear")
    assert ".options method=gear" in text and "method=trap" not in text


def test_deck_takes_the_tolerances():
    levels = dict(ring_en=0, div_rst=1, dcc_en=0, dcc_eq=1, pump_en=0, preset=1)
    text = loop.loop_deck("start", loop.cells_text([]), loop.top_text(fitted=False), 51, 0.3, 70, None, levels, "",
                          "20p", tolerances="chgtol=1e-17 trtol=1")
    assert ".options method=trap chgtol=1e-17 trtol=1" in text
    assert re.search(r"^\.tran 1p 70\.000n 0\.000n 20p uic$", text, re.MULTILINE)


def test_reference_comes_through_a_kit_inverter_on_the_bench_supply():
    levels = dict(ring_en=0, div_rst=1, dcc_en=0, dcc_eq=1, pump_en=0, preset=1)
    text = loop.loop_deck("standby", loop.cells_text([]), loop.top_text(fitted=False), 51, 0.3, 24, (1.0, 4.0),
                          levels, "", "5p")
    assert "Xref 0 vdd_bench ref_source ref INVx2_ASAP7_75t_R" in text
    assert "Cw_ref ref 0 {cwire}" in text
    assert not re.search(r"^R\S* ref_source ref ", text, re.MULTILINE | re.IGNORECASE)
    bench = text[text.index("* supplies"):].splitlines()
    assert [line.split()[0] for line in bench if "ref" in line.split()[1:]] == ["Xref", "Cw_ref", "Xdut"]

    # the source is inverted, so ref is low before the first edge and rises at its delay
    assert re.search(r"^Vref ref_source 0 PULSE\(\{vdd\} 0 1\.000000n 20p 20p 1\.980000n 4\.0n\)$",
                     text, re.MULTILINE)
    quiet = loop.loop_deck("probe", loop.cells_text([]), loop.top_text(fitted=False), 51, 0.3, 24, None,
                           levels, "", "5p")
    assert re.search(r"^Vref ref_source 0 DC \{vdd\}$", quiet, re.MULTILINE)


def test_waveforms_print_times_finer_than_a_femtosecond():
    levels = dict(ring_en=0, div_rst=1, dcc_en=0, dcc_eq=1, pump_en=0, preset=1)
    text = loop.loop_deck("settling", loop.cells_text([]), loop.top_text(fitted=False), 51, 0.3, 601, (1.0, 4.0),
                          levels, "", "10p")
    control = text[text.index(".control"):]
    assert control.index("set numdgt=15") < control.index("wrdata settling.txt")


def test_every_loop_run_integrates_by_the_trapezoidal_rule():
    for settings in (loop.SETTLING_SETTINGS, loop.QUIET_SETTINGS, loop.STANDBY_SETTINGS):
        assert {method for _, method, _ in settings} == {"trap"}


def test_runs_at_loose_steps_fall_back_to_fixed_steps():
    # a run that stops at the long steps is taken again at fixed steps and default tolerances
    for settings in (loop.SETTLING_SETTINGS, loop.QUIET_SETTINGS, loop.STANDBY_SETTINGS):
        assert settings[0][2] and not settings[-1][2]
        assert float(settings[-1][0].rstrip("p")) < float(settings[0][0].rstrip("p"))


def test_tuning_falls_back_to_the_finer_ring_step(monkeypatch):
    asked = []

    def preset(stand_ins, folder, step):
        asked.append(step)
        if step > 2.5e-12:
            raise sim.SimulationError("ring_tuning_1: ngspice exit 1")
        return 37, 0.3296, 5.4e9

    monkeypatch.setattr(loop, "preset_point", preset)
    assert loop.tuned_preset((), "unused") == (37, 0.3296, 5.4e9, "2p")
    assert asked == [3e-12, 2e-12]


def test_tuning_keeps_the_first_ring_step_that_runs(monkeypatch):
    monkeypatch.setattr(loop, "preset_point", lambda stand_ins, folder, step: (51, 0.3121, 4.7e9))
    assert loop.tuned_preset((), "unused")[3] == "3p"


def test_tuning_that_stops_at_every_step_fails(monkeypatch):
    def preset(stand_ins, folder, step):
        raise sim.SimulationError(f"stopped at {step}")

    monkeypatch.setattr(loop, "preset_point", preset)
    with pytest.raises(sim.SimulationError, match="2e-12"):
        loop.tuned_preset((), "unused")
