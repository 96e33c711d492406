import numpy as np
import pytest

import blocks
import sim
from blocks import BlockError

VDD = 0.7


# ring floors

def test_ring_floors_lie_below_a_convex_curve():
    codes = np.arange(64)
    truth = 2e9 * np.exp(0.0004 * codes ** 2 + 0.005 * codes)
    probes = [0, 31, 63]
    floors = blocks.ring_floors(probes, truth[probes], codes)
    assert np.all(np.array(floors) < truth)
    assert floors[0] == pytest.approx(0.6 * truth[0], rel=1e-12)
    assert floors[63] == pytest.approx(0.6 * truth[63], rel=1e-12)


@pytest.mark.parametrize("codes, hz", [([0], [2e9]), ([0, 31], [3e9, 2e9]), ([31, 0], [2e9, 3e9]),
                                       ([0, 31], [2e9, -1.0])])
def test_ring_floors_bad_probes_raise(codes, hz):
    with pytest.raises(BlockError):
        blocks.ring_floors(codes, hz, [5])


# window trip points

def test_trip_point_known_answer():
    samples = 0.41 + 1e-3 * np.arange(12)
    flags = samples > 0.4163
    assert blocks.trip_point(samples, flags) == pytest.approx(0.4165, abs=1e-9)


def test_trip_point_falling_ramp():
    samples = 0.216 - 1e-3 * np.arange(12)
    flags = samples < 0.2098
    assert blocks.trip_point(samples, flags) == pytest.approx(0.2095, abs=1e-9)


@pytest.mark.parametrize("flags", [[0, 0, 1, 0, 1], [1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 1, 0, 0, 0]])
def test_trip_point_without_one_clean_change_raises(flags):
    with pytest.raises(BlockError):
        blocks.trip_point(np.linspace(0.41, 0.43, 5), np.array(flags, dtype=bool))


def test_trip_point_garbled_raises():
    with pytest.raises(BlockError):
        blocks.trip_point([0.1, 0.2, 0.3], [False, True])


def window_run(trip_hi, trip_lo, points):
    """Waveforms of an ideal window: hi and lo settle 0.3 ns after each falling reference edge."""
    period = blocks.PERIOD_NS * 1e-9
    time = np.arange(0, points[-1][0] * 1e-9 + period, 5e-12)
    phase = np.mod(time, period)
    ref = np.where(phase < period / 2, VDD, 0.0)
    vctrl = np.interp(time, [t * 1e-9 for t, _ in points], [v for _, v in points])
    hi = np.zeros_like(time)
    lo = np.zeros_like(time)
    for fall in np.arange(period / 2, time[-1], period):
        sample = np.interp(fall, time, vctrl)
        after = time >= fall + 0.3e-9
        hi[after] = VDD * (sample > trip_hi)
        lo[after] = VDD * (sample < trip_lo)
    return {"time": time, "ref_buf": ref, "vctrl": vctrl, "hi": hi, "lo": lo}


def test_trip_figures_known_answer():
    points, _ = blocks.trip_schedule(0.21, 0.42)
    found = blocks.trip_figures(window_run(0.4223, 0.2081, points), VDD, points)
    assert abs(found["vhi_trip"] - 0.4223) <= 0.5e-3
    assert abs(found["vlo_trip"] - 0.2081) <= 0.5e-3


def test_trip_figures_swapped_flags_raise():
    points, _ = blocks.trip_schedule(0.21, 0.42)
    run = window_run(0.4223, 0.2081, points)
    run["hi"], run["lo"] = run["lo"], run["hi"]
    with pytest.raises(BlockError):
        blocks.trip_figures(run, VDD, points)


# ladder

def ladder_data(resistance=3.1e3, vmid=0.315):
    current = np.array([-1e-5, 0.0, 1e-5])
    return {"i-sweep": current, "v(vctrl)": vmid + resistance * current, "v(vlo)": np.full(3, 0.21),
            "v(vmid)": np.full(3, vmid), "v(vhi)": np.full(3, 0.42)}


def test_ladder_known_answer():
    found = blocks.ladder_figures(ladder_data(3.1e3))
    assert found["r_ladder"] == pytest.approx(3.1e3, rel=1e-9)
    assert found["vctrl_preset"] == pytest.approx(0.315, rel=1e-12)
    assert (found["vlo"], found["vhi"]) == (0.21, 0.42)
    assert blocks.ladder_figures(ladder_data(6.2e3))["r_ladder"] == pytest.approx(6.2e3, rel=1e-9)


def test_ladder_bad_input_raises():
    with pytest.raises(BlockError, match="came out"):
        blocks.ladder_figures(ladder_data(-3.1e3))
    data = ladder_data()
    del data["v(vhi)"]
    with pytest.raises(BlockError, match="columns"):
        blocks.ladder_figures(data)
    data = ladder_data()
    data["i-sweep"] = np.array([-2e-5, 0.0, 2e-5])
    with pytest.raises(BlockError, match="test currents"):
        blocks.ladder_figures(data)


# corrector wake

def clock(duties, period=166.7e-12, step=0.5e-12):
    """A clock whose cycle k is high for duties[k] of the period."""
    lead = 20e-12
    time = np.arange(0, lead + period * len(duties), step)
    shifted = time - lead
    cycle = np.clip((shifted // period).astype(int), 0, len(duties) - 1)
    high = (shifted >= 0) & (np.mod(shifted, period) < np.asarray(duties)[cycle] * period)
    return time, np.where(high, VDD, 0.0)


def test_cycle_duties_known_answer():
    time, wave = clock([0.45, 0.5, 0.55, 0.6, 0.5])
    _, duties = blocks.cycle_duties(time, wave, VDD / 2)
    assert np.allclose(duties, [0.45, 0.5, 0.55, 0.6], atol=0.005)


def settling(tau, final=50.2, first=45.0, span=30e-9, start=1e-9):
    time = np.linspace(0, span, 600)
    values = np.where(time < start, first, final + (first - final) * np.exp(-(time - start) / tau))
    return time, values


@pytest.mark.parametrize("tau", [3e-9, 6e-9])
def test_first_order_known_answer(tau):
    final, first, found, misfit = blocks.first_order(*settling(tau), 1e-9)
    assert found == pytest.approx(tau, rel=1e-3)
    assert final == pytest.approx(50.2, rel=1e-6)
    assert first == pytest.approx(45.0, rel=1e-6)
    assert misfit < 1e-3


def test_first_order_too_slow_raises():
    with pytest.raises(BlockError, match="time constant"):
        blocks.first_order(*settling(40e-9), 1e-9)


def test_first_order_too_few_samples_raise():
    time, values = settling(3e-9)
    with pytest.raises(BlockError, match="too few"):
        blocks.first_order(time[:20], values[:20], 29e-9)


def wake_duties(final, tau=5e-9, dead=10e-9, released=1e-9, first=0.5, span=30e-9):
    """Duty of each cycle after the eq pulse: stuck near first until dead, then first order."""
    times = np.arange(released + 0.1e-9, released + span, 1 / 6e9)
    start = 30.0 if first < 50 else 70.0
    duties = np.where(times < released + dead, first,
                      final + (start - final) * np.exp(-(times - released - dead) / tau))
    return times, duties


def test_wake_figures_known_answer():
    times, duties = wake_duties(49.0)
    found = blocks.wake_figures(times, duties, 1e-9)
    assert found["final"] == pytest.approx(49.0, abs=1e-3)
    assert found["tau"] == pytest.approx(5e-9, rel=1e-3)
    assert found["first"] == 0.5
    # from 30% at 10 ns to within 1% of the band edge at 49%: 10 ns + tau ln(19 / 1)
    assert found["within"] == pytest.approx(10e-9 + 5e-9 * np.log(19.0), rel=2e-3)


def test_wake_figures_slower_time_constant_is_later():
    fast = blocks.wake_figures(*wake_duties(50.5, tau=4e-9), 1e-9)
    slow = blocks.wake_figures(*wake_duties(50.5, tau=8e-9), 1e-9)
    assert slow["within"] > fast["within"] + 5e-9


def test_wake_figures_outside_the_band_never_enters():
    found = blocks.wake_figures(*wake_duties(53.0, first=99.5), 1e-9)
    assert found["within"] == float("inf")


def test_wake_figures_fit_starts_where_the_duty_turns():
    # from 48% the duty first falls to 46% over 4 ns, then rises to 50.1% with a 5 ns tau
    times = np.arange(1.1e-9, 31e-9, 1 / 6e9)
    turn = 5e-9
    duties = np.where(times < turn, 48.0 - 2.0 * (times - 1.1e-9) / (turn - 1.1e-9),
                      50.1 + (46.0 - 50.1) * np.exp(-(times - turn) / 5e-9))
    found = blocks.wake_figures(times, duties, 1e-9)
    assert found["tau"] == pytest.approx(5e-9, rel=2e-2)
    assert found["final"] == pytest.approx(50.1, abs=0.01)
    assert found["toggling"] == pytest.approx(0.1e-9, abs=0.01e-9)
    # within 1.9% of the final 50.1%, the nearer band edge, tau ln(4.1 / 1.9) after the turn
    assert found["within"] == pytest.approx(turn - 1e-9 + 5e-9 * np.log(4.1 / 1.9), rel=2e-2)


def test_wake_figures_never_toggling_raises():
    times = np.linspace(2e-9, 30e-9, 100)
    with pytest.raises(BlockError, match="outside"):
        blocks.wake_figures(times, np.full(100, 0.5), 1e-9)


# ring runs

class FakeRing:
    """Stands in for ring_tuning.Simulator: a frequency from the code and vctrl, and a record
    of the order in which each run stepped its points."""
    runs = []

    def __init__(self, folder, temp=None, **options):
        self.temp = temp

    def __call__(self, points, floors=None):
        FakeRing.runs.append((list(points), list(floors or [])))
        return [2e9 * 1.02 ** code * (1 + value) for code, value in points]


def test_ring_runs_step_codes_in_rising_order(monkeypatch):
    import ring_tuning
    monkeypatch.setattr(ring_tuning, "Simulator", FakeRing)
    FakeRing.runs = []
    codes = [0, 63, 11, 32]
    result, floors = blocks.ring_runs("unused", codes, [0.2, 0.4], temp=25.0)
    assert FakeRing.runs[0][0] == [(code, 0.2) for code in blocks.RING_PROBE_CODES]
    assert [code for code, _ in FakeRing.runs[1][0]] == [0, 11, 32, 63]
    assert [floor for floor in FakeRing.runs[1][1]] == [floors[0], floors[2], floors[3], floors[1]]
    for value in (0.2, 0.4):
        assert result[value] == pytest.approx([2e9 * 1.02 ** code * (1 + value) for code in codes], rel=1e-12)


def test_edge_noise_deck_holds_the_sink_gate_when_given():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import noise_decks
    nodes = ["xpfd.up_latch"]
    switching = ["xpfd.up_latch"]
    levels = {"xpfd.up_latch": {name: 0.35 for name in noise_decks.EDGE_NETS + tuple(nodes)}}
    held = noise_decks.edge_noise_deck(nodes, levels, switching, 0.3, sink=0.291)
    assert "Vsink xpump.sink 0 0.291000" in held
    assert "Vsink" not in noise_decks.edge_noise_deck(nodes, levels, switching, 0.3)
    assert held.index(".options rshunt=1e12") < held.index(".control")


def test_schedule_settles_for_cycles_of_the_floor():
    import ring_tuning
    plain = ring_tuning.schedule([(0, 0.3), (5, 0.3)], [2e9, 4e9], cycles=2, settle=0.25e-9)
    longer = ring_tuning.schedule([(0, 0.3), (5, 0.3)], [2e9, 4e9], cycles=2, settle=0.25e-9, settle_cycles=1.0)
    # the first point waits for the tail after the enable, which outlasts its settling cycles
    assert plain[0][1] == pytest.approx(ring_tuning.START, rel=1e-9)
    assert longer[0][1] == pytest.approx(ring_tuning.START, rel=1e-9)
    assert plain[1][1] - plain[1][0] == pytest.approx(0.25e-9, rel=1e-9)
    second = longer[1]
    assert second[1] - second[0] == pytest.approx(0.25e-9 + 0.25e-9, rel=1e-9)
    assert second[2] - second[1] == pytest.approx(1.2 * 2 / 4e9, rel=1e-9)


class StoppingRing(FakeRing):
    """Stops with an abort at the first step size, as ngspice did at ss -40 C."""

    def __init__(self, folder, temp=None, **options):
        super().__init__(folder, temp)
        self.step = options["max_step"]

    def __call__(self, points, floors=None):
        if self.step >= blocks.RING_STEP:
            raise blocks.sim.SimulationError("ring_tuning_1: 'aborted' in log")
        return super().__call__(points, floors)


def test_ring_points_retake_a_stopped_run_at_finer_steps(monkeypatch):
    import ring_tuning
    monkeypatch.setattr(ring_tuning, "Simulator", StoppingRing)
    found = blocks.ring_points("unused", [(10, 0.3)], 25.0, [1e9])
    assert found == pytest.approx([2e9 * 1.02 ** 10 * 1.3], rel=1e-12)


def test_ring_points_other_failures_raise(monkeypatch):
    import ring_tuning

    class Moving(FakeRing):
        def __call__(self, points, floors=None):
            raise blocks.sim.SimulationError("point 2: period still moving")
    # still moving after the retake too
    monkeypatch.setattr(ring_tuning, "Simulator", Moving)
    with pytest.raises(blocks.sim.SimulationError, match="still moving"):
        blocks.ring_points("unused", [(10, 0.3)], 25.0, [1e9])


class SlowTail(FakeRing):
    """Still moving after a step unless given more than the first settling time."""
    settles = []

    def __init__(self, folder, temp=None, **options):
        super().__init__(folder, temp)
        self.settle = options["settle"]
        SlowTail.settles.append(self.settle)

    def __call__(self, points, floors=None):
        if self.settle <= blocks.RING_SETTLE:
            raise blocks.sim.SimulationError("point 2: period still moving (1.343e-10 s, then 1.325e-10 s)")
        return super().__call__(points, floors)


def test_ring_points_retake_a_moving_run_with_longer_settling(monkeypatch):
    import ring_tuning
    monkeypatch.setattr(ring_tuning, "Simulator", SlowTail)
    SlowTail.settles = []
    found = blocks.ring_points("unused", [(10, 0.3)], 25.0, [1e9])
    assert found == pytest.approx([2e9 * 1.02 ** 10 * 1.3], rel=1e-12)
    assert SlowTail.settles == pytest.approx([blocks.RING_SETTLE, blocks.RING_SETTLE + blocks.RING_RETRY_SETTLE])


def test_plateau_level_known_answer_and_short_run():
    time = np.linspace(0, 40e-9, 4001)
    values = np.where(time < 20e-9, 0.3, 0.25)
    assert blocks.plateau_level(time, values, 19.9e-9) == pytest.approx(0.3, rel=1e-12)
    assert blocks.plateau_level(time, values, 40e-9) == pytest.approx(0.25, rel=1e-12)
    with pytest.raises(BlockError, match="ended"):
        blocks.plateau_level(time, values, 45e-9)


# runs without clock edges

def fake_runs(monkeypatch, failures):
    """sim.run that records each deck's maximum step and fails at the steps given."""
    steps = []

    def run(text, folder, name):
        step = text.split("\n.tran ")[1].split()[3]
        steps.append(step)
        if step in failures:
            raise blocks.sim.SimulationError(failures[step])
        return "log"
    monkeypatch.setattr(blocks.sim, "run", run)
    monkeypatch.setattr(blocks.sim, "header", lambda temp=None: "* header")
    return steps


def idle_body(step):
    return f"\n.tran 1p 80n 0 {step} uic\n"


def test_idle_run_takes_the_coarse_step_first(monkeypatch):
    steps = fake_runs(monkeypatch, {})
    assert blocks.idle_run("unused", "settle", "title", "", None, idle_body) == "log"
    assert steps == [blocks.IDLE_STEP]


def test_idle_run_retakes_a_stopped_run_at_the_quiet_step(monkeypatch):
    steps = fake_runs(monkeypatch, {blocks.IDLE_STEP: "settle: 'timestep too small' in settle.log"})
    assert blocks.idle_run("unused", "settle", "title", "", None, idle_body) == "log"
    assert steps == [blocks.IDLE_STEP, blocks.QUIET_STEP]


def test_idle_run_stopped_at_both_steps_raises(monkeypatch):
    fake_runs(monkeypatch, {blocks.IDLE_STEP: "settle: ngspice exit 1, see settle.log",
                            blocks.QUIET_STEP: "settle: 'aborted' in settle.log"})
    with pytest.raises(blocks.sim.SimulationError, match="aborted"):
        blocks.idle_run("unused", "settle", "title", "", None, idle_body)


def test_idle_run_other_failures_raise_at_once(monkeypatch):
    steps = fake_runs(monkeypatch, {blocks.IDLE_STEP: "settle: 'no such vector' in settle.log"})
    with pytest.raises(blocks.sim.SimulationError, match="no such vector"):
        blocks.idle_run("unused", "settle", "title", "", None, idle_body)
    assert steps == [blocks.IDLE_STEP]


def test_leaked_wake_takes_every_run_again_at_the_finer_step(monkeypatch):
    asked = []

    def attempt(folder, step, *rest):
        asked.append(step)
        if step == "5p":
            raise sim.SimulationError("leak_kept: ngspice exit 1")
        return {"0v": {"settle": 30e-9}}, 0.3

    monkeypatch.setattr(blocks, "leaked_wake_at", attempt)
    assert blocks.leaked_wake("unused") == ({"0v": {"settle": 30e-9}}, 0.3)
    assert asked == ["5p", "2p"]


def test_leaked_wake_that_stops_at_every_step_fails(monkeypatch):
    def attempt(folder, step, *rest):
        raise sim.SimulationError(f"stopped at {step}")

    monkeypatch.setattr(blocks, "leaked_wake_at", attempt)
    with pytest.raises(sim.SimulationError, match="2p"):
        blocks.leaked_wake("unused")
