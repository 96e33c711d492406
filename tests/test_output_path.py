"""Output path and divider edge noise: edge timing, pins, dividers, the duty loop and their inputs"""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402
import noise_budget as budget  # noqa: E402
import output_path as path  # noqa: E402

CASES = Path(__file__).parent / "cases"
F_OUT = 6.0e9
F_REF = 250e6
BAND = (1e4, 1e8)
SWEEP = np.array([1e3, 1e6, 6e9])


def near(value, rel=1e-6, abs=0.0):
    return pytest.approx(value, rel=rel, abs=abs)


def flat(white, flicker=0.0, points=4):
    """The same device at every point: white density and flicker flicker/f."""
    return [(SWEEP, {"n.x.nd": (flicker / SWEEP, np.full(SWEEP.shape, white))}) for _ in range(points)]


class Tight:
    """A loop whose gain is so high over the band that the output follows the reference."""
    n = 24

    def gain(self, f):
        return 1e15 / (1j * np.asarray(f, dtype=float))


# one crossing
def test_constant_noise_current():
    # a window tau of S into a node charged by I: sigma^2 = S tau / (2 I^2)
    white, window, current = 4e-23, 6e-12, 50e-6
    edge = path.edge_noise("a", True, np.linspace(0, window, 4), flat(white), current)
    assert edge.variance() == near(white * window / (2 * current ** 2), rel=1e-9)
    assert np.sqrt(edge.variance()) == near(219.09e-15, rel=1e-4)
    doubled = path.edge_noise("a", True, np.linspace(0, window, 4), flat(white), 2 * current)
    assert doubled.variance() == near(edge.variance() / 4, rel=1e-9)
    density = edge.density(np.array([1e5, 1e7]), F_OUT)
    assert density == near(np.full(2, 2 * edge.variance() / F_OUT), rel=1e-9)


def test_a_falling_edge_reads_the_same():
    times = np.linspace(0, 6e-12, 4)
    rise = path.edge_noise("a", True, times, flat(4e-23), 50e-6)
    fall = path.edge_noise("a", False, times, flat(4e-23), -50e-6)
    assert fall.variance() == near(rise.variance(), rel=1e-12)


def test_a_ramp_in_the_noise_averages():
    # S rising linearly from 0 to 2 S0 over the window averages to S0
    times = np.linspace(0, 8e-12, 5)
    spectra = [(SWEEP, {"n.x.nd": (np.zeros(3), np.full(3, 2e-23 * share))}) for share in np.linspace(0, 1, 5)]
    edge = path.edge_noise("a", True, times, spectra, 40e-6)
    assert edge.white == near(1e-23, rel=1e-9)


def test_a_restoring_node_forgets():
    # at a constant rate 1/r the window becomes (r/2)(1 - exp(-2 tau/r))
    white, window, current, memory = 4e-23, 12e-12, 50e-6, 2e-12
    times = np.linspace(0, window, 4)
    edge = path.edge_noise("a", True, times, flat(white), current, rates=np.full(4, 1 / memory))
    kept = memory / 2 * (1 - np.exp(-2 * window / memory))
    assert edge.variance() == near(white * kept / (2 * current ** 2), rel=1e-3)
    still = path.edge_noise("a", True, times, flat(white), current, rates=np.zeros(4))
    assert still.variance() == near(white * window / (2 * current ** 2), rel=1e-9)


def test_flicker_moves_the_whole_window():
    # a slow current K/f over tau gives (tau/I)^2 K/f; white and flicker parts apart
    flicker, window, current = 1e-16, 5e-12, 40e-6
    edge = path.edge_noise("a", True, np.linspace(0, window, 4), flat(0.0, flicker), current)
    f = np.array([1e4, 1e6])
    assert edge.density(f, F_OUT, "flicker") == near((window / current) ** 2 * flicker / f, rel=1e-6)
    assert edge.density(f, F_OUT, "white") == near(np.zeros(2), abs=1e-60)
    assert edge.density(f, F_OUT) == near(edge.density(f, F_OUT, "flicker"), rel=1e-12)


def test_flicker_adds_by_device_in_power():
    # two devices of equal flicker: each adds its amplitude over the window, the two add in power
    flicker, window, current = 1e-16, 5e-12, 40e-6
    two = [(SWEEP, {"n.x.one": (flicker / SWEEP, np.zeros(3)), "n.x.two": (flicker / SWEEP, np.zeros(3))})] * 4
    edge = path.edge_noise("a", True, np.linspace(0, window, 4), two, current)
    f = np.array([1e5])
    assert edge.density(f, F_OUT) == near(2 * (window / current) ** 2 * flicker / f, rel=1e-6)


@pytest.mark.parametrize("rising, current", [(True, -50e-6), (False, 50e-6), (True, 0.0), (True, np.nan)])
def test_a_current_against_the_edge_fails(rising, current):
    with pytest.raises(budget.NoiseError):
        path.edge_noise("a", rising, np.linspace(0, 6e-12, 4), flat(4e-23), current)


def test_points_out_of_order_fail():
    with pytest.raises(budget.NoiseError):
        path.edge_noise("a", True, np.array([0, 2e-12, 1e-12, 3e-12]), flat(4e-23), 50e-6)
    with pytest.raises(budget.NoiseError):
        path.edge_noise("a", True, np.linspace(0, 6e-12, 3), flat(4e-23), 50e-6)


def test_node_rates():
    # 1 mS against a crossing of 50 uA at 50 mV/ps, so 1 fF: 1e12 /s
    currents = np.array([40e-6, 45e-6, 50e-6])
    rates = path.node_rates(currents, currents - 1e-3 * 1e-3, 1e-3, 50e-3 / 1e-12)
    assert rates == near(np.full(3, 1e12), rel=1e-9)
    with pytest.raises(budget.NoiseError):
        path.node_rates(currents, currents, 1e-3, -50e-3 / 1e-12)


# pins and dividers
def edge(node, rising, sigma=0.0, window=6e-12, current=50e-6):
    """An edge of white noise only, with the given timing sigma."""
    white = 2 * sigma ** 2 * current ** 2 / window
    return path.EdgeNoise(node, rising, window, current if rising else -current, white, SWEEP, np.zeros(3))


def quiet_path(**loud):
    """Every crossing of the output path, silent but for the named (node, rising): sigma."""
    nodes = {node for nodes in path.PINS.values() for node in nodes}
    return [edge(node, rising, loud.get(f"{node}_{'rise' if rising else 'fall'}", 0.0))
            for node in sorted(nodes) for rising in (True, False)]


def test_both_crossings_count_at_a_pin():
    # rise and fall of sigma_r and sigma_f sample the phase at 2 F_OUT: jitter^2 = (r^2 + f^2)/2 (f2 - f1)/F_OUT
    f = budget.grid()
    rise, fall = 200e-15, 100e-15
    found = path.output_noise(quiet_path(clk_p_rise=rise, clk_p_fall=fall), f)
    expected = np.sqrt(0.5 * (rise ** 2 + fall ** 2) * (BAND[1] - BAND[0]) / F_OUT)
    assert budget.jitter(f, found["clk_p"]["outbuf"]) == near(expected, rel=1e-3)
    assert budget.jitter(f, found["clk_n"]["outbuf"]) == near(0.0, abs=1e-20)
    assert budget.jitter(f, found["clk_p"]["dcc_chain"]) == near(0.0, abs=1e-20)


def test_a_shared_stage_reaches_both_pins():
    f = budget.grid()
    found = path.output_noise(quiet_path(pulse_rise=150e-15), f)
    assert budget.jitter(f, found["clk_p"]["dcc_input"]) == near(budget.jitter(f, found["clk_n"]["dcc_input"]))
    assert budget.jitter(f, found["clk_p"]["dcc_input"]) > 0


def test_a_missing_crossing_fails():
    edges = [item for item in quiet_path() if not (item.node == "chain_n" and not item.rising)]
    with pytest.raises(budget.NoiseError):
        path.output_noise(edges)


def divider_chain(**loud):
    nodes = [node for nodes in path.DIVIDER_PARTS.values() for node in nodes]
    return [edge(node, True, loud.get(node.split(".")[-1], 0.0)) for node in nodes]


def test_divider_at_the_reference():
    # white jitter sigma on fb's edge, once a reference period: L = (2 pi f_ref)^2 sigma^2 / f_ref
    f = budget.grid()
    sigma = 100e-15
    found = path.divider_noise(divider_chain(fb=sigma), f)
    assert found["counter"] == near(np.full(f.shape, (2 * np.pi * F_REF) ** 2 * sigma ** 2 / F_REF), rel=1e-9)
    assert np.all(found["prescaler"] == 0)


def test_divider_after_a_tight_loop():
    # a loop that follows the reference over the band gives the output sigma sqrt(2 (f2 - f1) / f_ref)
    f = budget.grid()
    sigma = 100e-15
    for scale in (1, 2):
        found = path.divider_noise(divider_chain(prescaled=scale * sigma), f)
        shaped = budget.shape(f, Tight(), reference=found["prescaler"])["reference"]
        expected = scale * sigma * np.sqrt(2 * (BAND[1] - BAND[0]) / F_REF)
        assert budget.jitter(f, shaped) == near(expected, rel=1e-3)


def test_a_divider_chain_with_a_stage_twice_fails():
    chain = divider_chain()
    with pytest.raises(budget.NoiseError):
        path.divider_noise(chain + [edge("fb", True)])


# noise files and logs
def frozen_folder(folder, source="noise_spectrum.txt", skip=None):
    for point in range(4):
        if point != skip:
            shutil.copy(CASES / source, folder / f"path_0_{point}.raw")


LOG = "\n".join([f"current_0_{point} = 5.000000e-05\nnudged_0_{point} = 5.000000e-05" for point in range(4)])


def crossing(window=6e-12):
    return path.Crossing("pulse", True, 1e-9, 1e-9 - window, 50e-3 / 1e-12)


def test_read_edges(tmp_path):
    # noise_spectrum.txt holds 16e-24 and 1e-24 A^2/Hz white at its top point, and no node conductance here
    frozen_folder(tmp_path)
    found = path.read_edges(tmp_path, "path", LOG, [crossing()])
    assert found[0].variance() == near(17e-24 * 6e-12 / (2 * 50e-6 ** 2), rel=1e-9)


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "no current", "no nudge"])
def test_bad_noise_inputs_fail(tmp_path, case):
    log = LOG
    if case == "missing":
        frozen_folder(tmp_path, skip=2)
    elif case == "garbled":
        frozen_folder(tmp_path, "noise_spectrum_cut.txt")
    elif case == "unknown":
        frozen_folder(tmp_path, "noise_spectrum_unknown.txt")
    else:
        frozen_folder(tmp_path)
        log = LOG.replace("current_0_3" if case == "no current" else "nudged_0_1", "other")
    with pytest.raises(budget.NoiseError):
        path.read_edges(tmp_path, "path", log, [crossing()])


# crossings in waveforms
TIME = np.linspace(0, 2e-9, 20001)
PERIOD = 1 / F_OUT


def clock(delay, invert=False):
    wave = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * (TIME - delay) / PERIOD) * 8)
    return 0.7 - wave if invert else wave


def test_pin_crossings():
    waves = {"a": clock(0.0), "b": clock(10e-12, invert=True)}
    found = path.pin_crossings(TIME, waves, ["a", "b"], 0.35, PERIOD)
    assert [(item.node, item.rising) for item in found] == [("a", True), ("a", False), ("b", True), ("b", False)]
    for item in found:
        phase = (item.time - (0.0 if item.node == "a" else 10e-12)) / PERIOD
        expected = 0.0 if item.rising != (item.node == "b") else 0.5
        assert np.mod(phase - expected + 0.25, 1.0) - 0.25 == near(0.0, abs=1e-4)
        assert 0 < item.time - item.start < PERIOD / 4
        assert (item.slope > 0) == item.rising


def test_a_flat_node_has_no_crossing():
    waves = {"a": clock(0.0), "b": np.full(TIME.shape, 0.7)}
    with pytest.raises(measure.MeasurementError):
        path.pin_crossings(TIME, waves, ["a", "b"], 0.35, PERIOD)


def test_chain_crossings():
    # a rises, b falls 10 ps later, c rises 10 ps after b: the chain ends on c's last rise
    waves = {"a": clock(0.0), "b": clock(10e-12, invert=True), "c": clock(20e-12)}
    found = path.chain_crossings(TIME, waves, ("a", "b", "c"), 0.35, PERIOD)
    assert [(item.node, item.rising) for item in found] == [("a", True), ("b", False), ("c", True)]
    assert found[1].time - found[0].time == near(10e-12, abs=0.05e-12)
    assert found[2].time - found[1].time == near(10e-12, abs=0.05e-12)


def test_a_chain_stage_that_does_not_switch_fails():
    waves = {"a": clock(0.0), "b": np.zeros(TIME.shape), "c": clock(20e-12)}
    with pytest.raises(measure.MeasurementError):
        path.chain_crossings(TIME, waves, ("a", "b", "c"), 0.35, PERIOD)


def test_a_chain_stage_too_far_back_fails():
    # b switches only every other cycle, so c's last rise can come a whole cycle after it
    slow = 0.35 + 0.35 * np.tanh(np.sin(np.pi * TIME / PERIOD) * 8)
    waves = {"a": clock(0.0), "b": slow, "c": clock(20e-12)}
    with pytest.raises(measure.MeasurementError):
        path.chain_crossings(TIME, waves, ("a", "b", "c"), 0.35, PERIOD)


def test_an_edge_at_the_run_end_fails():
    with pytest.raises(measure.MeasurementError):
        path.plateau_start(TIME, clock(0.0), 20e-12, True, PERIOD)


# the corrector's loop
def test_vcon_shifts():
    time = np.linspace(0, 2e-9, 20001)
    lower = (time, 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * time / PERIOD) * 8))
    later = 0.35 + 0.35 * np.tanh(np.sin(2 * np.pi * (time - 0.3e-12) / PERIOD) * 8)
    rise, fall = path.edge_shift(lower, (time, later), 0.35, 0.5e-9)
    assert rise == near(0.3e-12, abs=2e-15)
    assert fall == near(0.3e-12, abs=2e-15)
    with pytest.raises(measure.MeasurementError):
        path.edge_shift(lower, (time, np.zeros(time.shape)), 0.35, 0.5e-9)


def test_duty_gain():
    # clk_p's fall later by 1 ps/mV and clk_n's rise later by 1 ps/mV: each duty moves the pump's way
    shifts = {"clk_p": (0.0, 1e-9), "clk_n": (1e-9, 0.0)}
    assert path.duty_gain(shifts) == near(1e-9 / (1 / F_OUT), rel=1e-12)
    swapped = {"clk_p": (1e-9, 0.0), "clk_n": (0.0, 1e-9)}
    assert path.duty_gain(swapped) == near(-1e-9 / (1 / F_OUT), rel=1e-12)


def spectrum(white):
    return SWEEP, {"n.x.nd": (np.zeros(3), np.full(3, white))}


def test_pump_figures():
    currents = {"pump_a_p": 10e-6, "pump_a_n": -10e-6, "pump_b_p": -9e-6, "pump_b_n": 9e-6}
    spectra = {("a", "p"): spectrum(4e-24), ("a", "n"): spectrum(4e-24),
               ("b", "p"): spectrum(2e-24), ("b", "n"): spectrum(2e-24)}
    gain, noise = path.pump_figures(currents, spectra)
    assert gain == near(19e-6, rel=1e-12)
    assert noise == near(np.full(3, 1.5e-24), rel=1e-12)
    del currents["pump_b_n"]
    with pytest.raises(budget.NoiseError):
        path.pump_figures(currents, spectra)


def integrator(sign=1.0):
    """vcon from a differential current into 100 fF, and a loop with 1 mV of vcon for each %."""
    frequency = np.logspace(3, 9, 25)
    transfer = sign / (2j * np.pi * frequency * 100e-15)
    zero = np.zeros(frequency.shape)
    return path.DutyLoop(frequency, transfer, zero + 1e-30, zero, np.full(frequency.shape, 1e-24), 20e-6, -10.0)


def test_pump_noise_reads_as_duty():
    # far inside the loop vcon moves so that the duty cancels the pump's current
    loop = integrator()
    inside = loop.vcon_noise()[0]
    assert inside == near(1e-24 / (20e-6 * 10.0) ** 2, rel=1e-3)
    assert loop.crossover() == near(20e-6 * 10.0 / (2 * np.pi * 100e-15), rel=0.02)


def test_a_loop_of_the_wrong_sign_fails():
    with pytest.raises(budget.NoiseError):
        integrator(-1.0).vcon_noise()


def test_corrector_noise_follows_the_mean_shift():
    # equal and opposite shifts are a duty change alone and leave the phase
    loop = integrator()
    f = budget.grid()
    found = path.corrector_noise(loop, {"clk_p": (1e-10, -1e-10), "clk_n": (2e-10, 2e-10)}, f)
    assert np.all(found["clk_p"] == 0)
    expected = 0.5 * (2 * np.pi * F_OUT) ** 2 * (2e-10) ** 2 * 1e-24 / (20e-6 * 10.0) ** 2
    assert found["clk_n"][0] == near(expected, rel=1e-3)


def test_read_transfer(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("frequency transfer_real transfer_imag\n1e3 1 -2\n1e4 0.5 -1\n")
    frequency, transfer = path.read_transfer(good)
    assert transfer == near(np.array([1 - 2j, 0.5 - 1j]))
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency transfer_real\n1e3 1\n")
    with pytest.raises(budget.NoiseError):
        path.read_transfer(bad)


# netlist reading
def test_gate_nodes():
    text = """.subckt flop in rst out vdd vss
Na x in vdd vdd pmos_lvt l=20n nfin=2
Nb out x vss vss nmos_lvt l=20n nfin=2 ; a comment
Nc x rst vss vss nmos_lvt l=20n nfin=2
Nd out vdd stack vss nmos_lvt l=20n nfin=2
.ends
"""
    found = path.gate_nodes(text, ["Xflop ring_out div_rst q vdd 0 flop"])
    assert found == ["ring_out", "xflop.x"]
    with pytest.raises(budget.NoiseError):
        path.gate_nodes(text, ["Xflop ring_out div_rst vdd 0 flop"])


def test_top_lines():
    lines = path.top_lines(("xring", "xoutbuf"))
    assert lines[0].startswith("Xring ") and lines[0].endswith(" ring")
    assert " vss " not in f" {lines[1]} " and lines[1].split()[-2] == "0"
    with pytest.raises(budget.NoiseError):
        path.top_lines(("xring", "xmissing"))


# settling runs

def settling_runs(monkeypatch, failures):
    """sim.run that records each deck's step and fails at the steps given."""
    steps = []

    def run(text, folder, name):
        steps.append(text)
        if text in failures:
            raise path.sim.SimulationError(failures[text])
        return "log"
    monkeypatch.setattr(path.sim, "run", run)
    return steps


def test_settle_run_takes_the_coarse_step_first(monkeypatch):
    steps = settling_runs(monkeypatch, {})
    assert path.settle_run("unused", "settle_0", lambda step: step) == "log"
    assert steps == [path.SETTLE_STEP]


def test_settle_run_retakes_a_stopped_run_at_the_finer_step(monkeypatch):
    steps = settling_runs(monkeypatch, {path.SETTLE_STEP: "settle_0: 'timestep too small' in settle_0.log"})
    assert path.settle_run("unused", "settle_0", lambda step: step) == "log"
    assert steps == [path.SETTLE_STEP, path.SETTLE_RETRY_STEP]


def test_settle_run_stopped_twice_or_other_failures_raise(monkeypatch):
    settling_runs(monkeypatch, {path.SETTLE_STEP: "settle_0: ngspice exit 1, see settle_0.log",
                                path.SETTLE_RETRY_STEP: "settle_0: 'aborted' in settle_0.log"})
    with pytest.raises(path.sim.SimulationError, match="aborted"):
        path.settle_run("unused", "settle_0", lambda step: step)
    steps = settling_runs(monkeypatch, {path.SETTLE_STEP: "settle_0: no waveform file settle_0.txt"})
    with pytest.raises(path.sim.SimulationError, match="no waveform"):
        path.settle_run("unused", "settle_0", lambda step: step)
    assert steps == [path.SETTLE_STEP]
