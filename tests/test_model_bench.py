import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_gain

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = ROOT / "tests/cases"
VDD = 0.7
VOLTS = [0.189, 0.315, 0.441]
WINDOW = {"vlo_trip": 0.21, "vhi_trip": 0.42, "vmid": 0.315}
FILTER = (2.65e3, 37e-12, 1.36e-12)


def linear_table(gain=3.0e9, step=0.03):
    """Every code a straight line of the same gain, each code step% faster at vmid."""
    codes = np.arange(64)
    centre = 2.5e9 * (1 + step) ** codes
    rows = centre[:, None] + gain * (np.array(VOLTS)[None, :] - 0.315)
    return np.stack([rows * 1.05, rows, rows * 0.95], axis=1)


def wake(within_p, within_n, first_p=0.5, first_n=99.5, final_p=49.0, final_n=50.5):
    return {"clk_p": {"within": within_p, "first": first_p, "final": final_p, "tau": 5e-9},
            "clk_n": {"within": within_n, "first": first_n, "final": final_n, "tau": 6e-9}, "common_mode": 0.34}


@pytest.mark.parametrize("order", [0, 1])
def test_corrector_fit_follows_the_slower_output(order):
    times = [20e-9, 27e-9]
    if order:
        times.reverse()
    fitted = bench.corrector_fit(wake(*times))
    slower = "clk_p" if times[0] > times[1] else "clk_n"
    first, final = (0.5, 49.0) if slower == "clk_p" else (99.5, 50.5)
    assert fitted["dcc_duty_start"] == first
    # the model's duty enters 50 +-2% 27 ns after the eq pulse, as the slower output did
    model = final + (first - final) * np.exp(-27e-9 / fitted["dcc_tau"])
    assert abs(model - 50) == pytest.approx(2.0, rel=1e-9)
    assert (fitted["dcc_duty_p"], fitted["dcc_duty_n"], fitted["dcc_cm"]) == (49.0, 50.5, 0.34)


def test_corrector_fit_outside_the_band_keeps_the_fitted_time_constant():
    fitted = bench.corrector_fit(wake(float("inf"), 20e-9, final_p=52.5))
    assert fitted["dcc_tau"] == 5e-9
    assert fitted["dcc_duty_p"] == 52.5


def test_noise_shares_known_answer():
    figures = {"jitter_ps": 1.0, "jitter_ring_ps": 0.8, "jitter_resistor_ps": 0.5, "jitter_pump_ps": 0.0,
               "jitter_edges_ps": 0.0, "jitter_dividers_ps": 0.0, "jitter_output_path_ps": 0.3,
               "jitter_reference_ps": 0.0}
    shares = bench.noise_shares(figures)
    assert shares["ring"] == pytest.approx(64.0, rel=1e-12)
    assert shares["resistor"] == pytest.approx(25.0, rel=1e-12)
    assert shares["output_path"] == pytest.approx(9.0, rel=1e-12)
    with pytest.raises(KeyError):
        bench.noise_shares({key: value for key, value in figures.items() if key != "jitter_dividers_ps"})
    with pytest.raises(bench.BenchError):
        bench.noise_shares(dict(figures, jitter_ps=0.0))


def test_band_at_picks_the_band_nearest_vmid():
    table = linear_table()
    hold = bench.band_at(table, VOLTS, 25.0, VDD, WINDOW)
    assert hold.kvco == pytest.approx(3.0e9, rel=1e-6)
    assert abs(hold.vctrl - 0.315) < 0.05
    assert 2.5e9 * 1.03 ** hold.code + 3e9 * (hold.vctrl - 0.315) == pytest.approx(6e9, rel=1e-6)


def test_band_at_without_a_band_raises():
    with pytest.raises(bench.BenchError):
        bench.band_at(linear_table() * 0.1, VOLTS, 25.0, VDD, WINDOW)


def flat_curves(icp, ratios=(0.9, 1.1), volts=(0.21, 0.315, 0.42), shape=(1.0, 1.0, 1.0)):
    """Pump points at both ends with the same Icp of each N, scaled by shape at each point."""
    points = {}
    for value, scale in zip(volts, shape):
        nominal = {n: {"seed": None, "gain": current * scale} for n, current in icp.items()}
        results = [nominal[24]] + [{"seed": index + 1, "gain": nominal[24]["gain"] * ratio}
                                   for index, ratio in enumerate(ratios)]
        points[value] = {-40.0: (results, nominal), 125.0: (results, nominal)}
    return bench.model_fit.pump_points(points)


def test_linear_loop_matches_the_loop_gain_extremes():
    table = linear_table()
    icp = {16: 80e-6, 20: 100e-6, 24: 120e-6}
    rows = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp), FILTER, 1.0)
    assert len(rows) == 9
    row = next(row for row in rows if row["temp"] == 25.0 and row["n"] == 24)
    expected = [item for ratio in (1.0, 0.9, 1.1)
                for item in loop_gain.extremes(120e-6 * ratio, 3.0e9, 24, *FILTER)]
    assert row["pm"] == pytest.approx(min(item.phase_margin_deg for item in expected), rel=1e-6)
    assert row["bw"][1] == pytest.approx(max(item.bandwidth_hz for item in expected), rel=1e-6)

    # Icp measured at rscale 1.2 is scaled back before R and C are spread
    scaled = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves({n: value / 1.2 for n, value in icp.items()}),
                               FILTER, 1.2)
    other = next(row for row in scaled if row["temp"] == 25.0 and row["n"] == 24)
    assert other["pm"] == pytest.approx(row["pm"], rel=1e-9)


def test_linear_loop_seed_ratios_in_both_orders():
    table = linear_table()
    icp = {16: 80e-6, 20: 100e-6, 24: 120e-6}
    first = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp, (0.8, 1.25)), FILTER, 1.0)
    second = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp, (1.25, 0.8)), FILTER, 1.0)
    assert [row["bw"] for row in first] == [row["bw"] for row in second]
    assert [row["pm"] for row in first] == [row["pm"] for row in second]
    nominal = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp, (1.0, 1.0)), FILTER, 1.0)
    assert max(row["bw"][1] for row in first) > max(row["bw"][1] for row in nominal)


def test_linear_loop_takes_icp_at_each_hold_point():
    table = linear_table()
    icp = {16: 80e-6, 20: 100e-6, 24: 120e-6}
    shape = (1.0, 1.0, 0.5)
    falling = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp, shape=shape), FILTER, 1.0)
    flat = bench.linear_loop(table, VOLTS, VDD, WINDOW, flat_curves(icp), FILTER, 1.0)
    for row in falling:
        expected = [icp[row["n"]] * np.interp(vctrl, (0.21, 0.315, 0.42), shape) for vctrl in row["vctrl"]]
        assert row["icp"] == pytest.approx(expected, rel=1e-9)
    above = [vctrl for row in falling for vctrl in row["vctrl"] if vctrl > 0.33]
    assert above, "no hold point above mid-window to test"

    # the least bandwidth falls with Icp near vhi, the greatest does not rise
    assert min(row["bw"][0] for row in falling) < 0.9 * min(row["bw"][0] for row in flat)
    assert max(row["bw"][1] for row in falling) <= max(row["bw"][1] for row in flat) * (1 + 1e-9)


def test_linear_loop_hold_outside_the_pump_points_raises():
    icp = {16: 80e-6, 20: 100e-6, 24: 120e-6}
    with pytest.raises(bench.model_fit.FitError, match="outside"):
        bench.linear_loop(linear_table(), VOLTS, VDD, WINDOW, flat_curves(icp, volts=(0.30, 0.315, 0.33)), FILTER, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_window_in_both_orders(order):
    lows, highs = [0.212, 0.205, 0.219, 0.208], [0.417, 0.421, 0.409, 0.426]
    low, high = bench.widest(lows[::order], highs[::order])
    assert (low, high) == (0.205, 0.426)


@pytest.mark.parametrize("lows, highs", [
    ([], []),
    ([0.21, 0.20], [0.42]),
    ([0.21, float("nan")], [0.42, 0.41]),
    ([0.21, 0.43], [0.42, 0.41]),
])
def test_widest_window_missing_or_garbled_raises(lows, highs):
    with pytest.raises(bench.BenchError):
        bench.widest(lows, highs)


def test_pump_volts_between_the_trips():
    volts = bench.pump_volts(VDD, {"vlo_trip": 0.205, "vhi_trip": 0.426})
    assert volts == {"vlo": 0.205, "mid": pytest.approx(0.315, rel=1e-12), "vhi": 0.426}
    with pytest.raises(bench.BenchError):
        bench.pump_volts(VDD, {"vlo_trip": 0.32, "vhi_trip": 0.426})


@pytest.mark.parametrize("corner, temp, warmer, cooler", [
    ("tt", 25.0, (25.0, 50.0), (25.0, 0.0)),
    ("ss", 125.0, (100.0, 125.0), (125.0, 100.0)),
    ("ff", -40.0, (-40.0, -15.0), (-15.0, -40.0)),
])
def test_relock_plan_moves_inward_from_the_corner(corner, temp, warmer, cooler):
    assert bench.relock_plan(corner, temp) == (warmer, cooler)


@pytest.mark.parametrize("corner, temp", [("fs", 25.0), ("TT", 25.0), ("ss", 25.0), ("ff", 125.0), ("tt", -40.0)])
def test_relock_plan_refuses_a_corner_it_does_not_know(corner, temp):
    with pytest.raises(bench.BenchError):
        bench.relock_plan(corner, temp)


@pytest.fixture
def header(monkeypatch):
    def use(name, signoff_temp=None):
        monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / name))
        if signoff_temp is None:
            monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_TEMP", signoff_temp)
    return use


def test_corner_temp_from_the_header(header):
    header("header_ss.spice")
    assert bench.corner_temp() == 125.0
    header("header_ss.spice", "125")
    assert bench.corner_temp() == 125.0


def test_corner_temp_disagreeing_with_signoff_fails(header):
    header("header_ss.spice", "25")
    with pytest.raises(bench.BenchError):
        bench.corner_temp()


def test_corner_temp_missing_fails(header):
    header("header_ss_no_temp.spice", "125")
    with pytest.raises(bench.sim.SimulationError, match="no .temp"):
        bench.corner_temp()


def test_check_covered():
    bench.check_covered([-40.0, -15.0, 100.0, 125.0])
    for temps in ([125.5], [-40.0, -41.0], [150.0, 25.0]):
        with pytest.raises(bench.BenchError):
            bench.check_covered(temps)
