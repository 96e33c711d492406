import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

VOLTS = [0.189, 0.315, 0.441]
CODES = list(model_fit.FIT_CODES) + list(model_fit.CHECK_CODES)


def ring(codes, volts, scale=1.0):
    """A ring whose log f is exactly of the fit's form: quartic in the code, a step per low bit."""
    weights = np.array([0.1, -0.2, 0.3, 1.2, np.log(2.1e9), 0.004, -0.002, 0.003, 0.001, -0.001])
    base = np.exp(model_fit.basis(codes) @ weights)
    return {value: list(scale * base * (1 + 0.5 * (value - 0.315))) for value in volts}


def runs(ratio_cold=1.01, ratio_hot=0.98):
    return {-40.0: ring(CODES, VOLTS, ratio_cold), 25.0: ring(CODES, VOLTS), 125.0: ring(CODES, VOLTS, ratio_hot)}


# ring table

def test_ring_table_known_answer():
    table, residuals = model_fit.ring_table(VOLTS, runs())
    expected = ring(list(range(64)), VOLTS)
    for point, value in enumerate(VOLTS):
        assert np.allclose(table[:, 1, point], expected[value], rtol=1e-9)
        assert np.allclose(table[:, 0, point], np.array(expected[value]) * 1.01, rtol=1e-9)
        assert np.allclose(table[:, 2, point], np.array(expected[value]) * 0.98, rtol=1e-9)
    assert max(residuals.values()) < 1e-9


def test_ring_table_check_code_off_by_two_raises():
    found = runs()
    found[25.0][VOLTS[1]][-1] *= 2
    with pytest.raises(FitError, match="misses a check code"):
        model_fit.ring_table(VOLTS, found)


def test_ring_table_end_check_code_off_raises():
    found = runs()
    found[-40.0][VOLTS[0]][-1] *= 1.02
    with pytest.raises(FitError, match="-40C_0"):
        model_fit.ring_table(VOLTS, found)


def test_ring_table_bit_pattern_at_an_end():
    # at ss 125 C code 40 sat beside code 32 in its ratio to 25 C, a step of the bank's bits
    found = runs()
    weights = np.array([0.12, -0.25, 0.33, 1.1, np.log(2.2e9), 0.006, -0.004, 0.005, 0.012, -0.008])
    for value in VOLTS:
        found[125.0][value] = list(np.exp(model_fit.basis(CODES) @ weights) * (1 + 0.3 * (value - 0.315)))
    table, residuals = model_fit.ring_table(VOLTS, found)
    assert max(residuals.values()) < 1e-9
    assert table[40, 2, 1] == pytest.approx(np.exp(model_fit.basis([40]) @ weights)[0], rel=1e-9)
    found[125.0][VOLTS[1]][-1] *= 1.01
    with pytest.raises(FitError, match="125C_1"):
        model_fit.ring_table(VOLTS, found)


def test_ring_table_missing_run_raises():
    found = runs()
    del found[25.0][VOLTS[2]]
    with pytest.raises(FitError, match="no 25 C run"):
        model_fit.ring_table(VOLTS, found)
    found = runs()
    del found[125.0]
    with pytest.raises(FitError, match="no run at 125"):
        model_fit.ring_table(VOLTS, found)


def test_ring_table_short_or_garbled_raises():
    found = runs()
    found[25.0][VOLTS[0]] = found[25.0][VOLTS[0]][:-1]
    with pytest.raises(FitError, match="expected"):
        model_fit.ring_table(VOLTS, found)
    found = runs()
    found[125.0][VOLTS[0]][3] = float("nan")
    with pytest.raises(FitError, match="missing or not positive"):
        model_fit.ring_table(VOLTS, found)


def test_fit_needs_spare_codes():
    with pytest.raises(FitError, match="spare"):
        model_fit.fit_codes(list(range(11)), np.linspace(2e9, 3e9, 11))


# pump

def sweep(seed, offset, gain=120e-6, reset=35e-12):
    return {"seed": seed, "offset": offset, "gain": gain, "reset": reset}


def pump_ends(cold_offsets, hot_offsets):
    nominal = {16: sweep(None, 0, 80e-6), 20: sweep(None, 0, 100e-6), 24: sweep(None, 0, 120e-6)}
    hot = {16: sweep(None, 0, 84e-6), 20: sweep(None, 0, 104e-6), 24: sweep(None, 0, 126e-6)}
    cold = [sweep(None, 0.1e-12)] + [sweep(index + 1, value, 120e-6 * (1 + 0.01 * index))
                                     for index, value in enumerate(cold_offsets)]
    warm = [sweep(None, -0.1e-12, 126e-6)] + [sweep(index + 1, value, 126e-6) for index, value in enumerate(hot_offsets)]
    return {-40.0: (cold, nominal), 125.0: (warm, hot)}


POINT_VOLTS = {"vlo": 0.2, "mid": 0.315, "vhi": 0.42}


def swept(vlo=([0] * 4, [0] * 4), mid=([0] * 4, [0] * 4), vhi=([0] * 4, [0] * 4)):
    """Sweeps at the three pump points, each as the seeds' offsets at -40 C and at 125 C."""
    return {"vlo": pump_ends(*vlo), "mid": pump_ends(*mid), "vhi": pump_ends(*vhi)}


def test_pump_fit_known_answer():
    fitted = model_fit.pump_fit(swept(mid=([1e-12, -2e-12, 0.5e-12, 0], [0, 3e-12, 0, -1e-12])), POINT_VOLTS)
    assert fitted["icp"] == {16: pytest.approx(82e-6, rel=1e-12), 20: pytest.approx(102e-6, rel=1e-12),
                             24: pytest.approx(123e-6, rel=1e-12)}
    assert fitted["points"]["mid"] == {"vctrl": 0.315, "offset": 3e-12, "reset": 35e-12, "seed": 2, "temp": 125.0}
    assert sorted(fitted["seed_ratios"])[-1] == pytest.approx(1.03, rel=1e-12)
    assert len(fitted["seed_ratios"]) == 8


def test_pump_fit_each_point_its_own_worst():
    # entry 38's case: seed 2 at 125 C is -9 ps near vlo and -3.5 ps mid-window, with its own reset at each
    sweeps = swept(vlo=([0, -4e-12, 0, 0], [0, -9e-12, 0, 0]), mid=([0, 0, 0, 0], [0, -3.5e-12, 0, 0]),
                   vhi=([0, 0, 2e-12, 0], [0, 0, 0, 0]))
    sweeps["vlo"][125.0][0][2]["reset"] = 42e-12
    sweeps["mid"][125.0][0][2]["reset"] = 38e-12
    points = model_fit.pump_fit(sweeps, POINT_VOLTS)["points"]
    assert [(points[point]["offset"], points[point]["reset"]) for point in ("vlo", "mid", "vhi")] == [
        (-9e-12, 42e-12), (-3.5e-12, 38e-12), (2e-12, 35e-12)]
    assert [(points[point]["seed"], points[point]["temp"]) for point in ("vlo", "mid", "vhi")] == [
        (2, 125.0), (2, 125.0), (3, -40.0)]
    assert model_fit.worst_point(points) == "vlo"
    assert model_fit.pump_scalars(points) == {
        "pfd_vctrl_vlo": 0.2, "pfd_vctrl_mid": 0.315, "pfd_vctrl_vhi": 0.42,
        "pfd_offset_vlo": -9e-12, "pfd_offset_mid": -3.5e-12, "pfd_offset_vhi": 2e-12,
        "pfd_reset_vlo": 42e-12, "pfd_reset_mid": 38e-12, "pfd_reset_vhi": 35e-12}


@pytest.mark.parametrize("point", ["vlo", "mid", "vhi"])
@pytest.mark.parametrize("cold, hot, expected, reset", [
    ([4e-12, 0, 0, 0], [0, -3e-12, 0, 0], 4e-12, 31e-12),
    ([0, -3e-12, 0, 0], [4e-12, 0, 0, 0], 4e-12, 36e-12),
    ([-5e-12, 0, 0, 0], [0, 3e-12, 0, 0], -5e-12, 31e-12),
    ([0, 3e-12, 0, 0], [-5e-12, 0, 0, 0], -5e-12, 36e-12),
])
def test_pump_fit_worst_seed_in_both_orders(point, cold, hot, expected, reset):
    # every cold run's reset is 31 ps and every hot run's 36 ps, so the reset names the run
    sweeps = swept(**{point: (cold, hot)})
    for temp, width in ((-40.0, 31e-12), (125.0, 36e-12)):
        for result in sweeps[point][temp][0]:
            result["reset"] = width
    found = model_fit.pump_fit(sweeps, POINT_VOLTS)["points"]
    assert (found[point]["offset"], found[point]["reset"]) == (expected, reset)
    assert model_fit.worst_point(found) == point


def test_scale_modes_known_answer():
    fitted = pump_ends([0, 0, 0, 0], [0, 0, 0, 0])
    del fitted[-40.0][1][16]
    del fitted[-40.0][1][20]
    fitted[-40.0][1][24] = sweep(None, 0, 110e-6)
    model_fit.scale_modes(fitted, 125.0)
    assert fitted[-40.0][1][16]["gain"] == pytest.approx(110e-6 * 84 / 126, rel=1e-12)
    assert fitted[-40.0][1][20]["gain"] == pytest.approx(110e-6 * 104 / 126, rel=1e-12)
    assert fitted[-40.0][1][16]["derived"] and "derived" not in fitted[125.0][1][16]


def test_scale_modes_missing_input_raises():
    fitted = pump_ends([0, 0, 0, 0], [0, 0, 0, 0])
    with pytest.raises(FitError, match="ratios"):
        model_fit.scale_modes(fitted, 25.0)
    del fitted[-40.0][1][24]
    with pytest.raises(FitError, match="N = 24 at -40"):
        model_fit.scale_modes(fitted, 125.0)


@pytest.mark.parametrize("point", ["vlo", "mid", "vhi"])
def test_pump_fit_offset_beyond_reset_raises(point):
    with pytest.raises(FitError, match=f"offset at {point}.*reset pulse"):
        model_fit.pump_fit(swept(**{point: ([40e-12, 0, 0, 0], [0, 0, 0, 0])}), POINT_VOLTS)


@pytest.mark.parametrize("point", ["vlo", "mid", "vhi"])
def test_pump_fit_missing_point_raises(point):
    sweeps = swept()
    del sweeps[point]
    with pytest.raises(FitError, match=f"no pump sweeps at {point}"):
        model_fit.pump_fit(sweeps, POINT_VOLTS)
    volts = dict(POINT_VOLTS)
    del volts[point]
    with pytest.raises(FitError, match=f"no pump sweeps at {point}"):
        model_fit.pump_fit(swept(), volts)
    points = model_fit.pump_fit(swept(), POINT_VOLTS)["points"]
    del points[point]
    with pytest.raises(FitError, match=f"no pump values at {point}"):
        model_fit.pump_scalars(points)


@pytest.mark.parametrize("volts", [{"vlo": 0.315, "mid": 0.2, "vhi": 0.42}, {"vlo": 0.2, "mid": 0.315, "vhi": 0.315},
                                   {"vlo": float("nan"), "mid": 0.315, "vhi": 0.42}])
def test_pump_fit_points_out_of_order_raise(volts):
    with pytest.raises(FitError, match="rise"):
        model_fit.pump_fit(swept(), volts)


def test_pump_fit_missing_input_raises():
    fitted = swept()
    del fitted["mid"][125.0][1][20]
    with pytest.raises(FitError, match="N = 20"):
        model_fit.pump_fit(fitted, POINT_VOLTS)
    fitted = swept()
    fitted["vhi"][-40.0][0].reverse()
    with pytest.raises(FitError, match="at vhi and -40 C need the nominal first"):
        model_fit.pump_fit(fitted, POINT_VOLTS)
    with pytest.raises(FitError, match="no pump"):
        model_fit.pump_fit({}, POINT_VOLTS)


# pump over the window

PUMP_VOLTS = (0.2, 0.315, 0.42)


def point_ends(icp, seeds=(0.9, 1.1), hot_scale=1.05):
    """Sweeps at one vctrl: icp maps N to the cold end's nominal Icp, the hot end runs hot_scale
    higher, and each seed's Icp at N = 24 is its ratio to the nominal."""
    ends = {}
    for temp, scale in ((-40.0, 1.0), (125.0, hot_scale)):
        nominal = {n: sweep(None, 0, value * scale) for n, value in icp.items()}
        results = [nominal[24]] + [sweep(index + 1, 0, nominal[24]["gain"] * ratio)
                                   for index, ratio in enumerate(seeds)]
        ends[temp] = (results, nominal)
    return ends


def pump_curves(order=1):
    mids = {16: 100e-6, 20: 100e-6, 24: 120e-6}
    points = {0.2: point_ends({n: value * 1.02 for n, value in mids.items()}, (0.92, 1.08)),
              0.315: point_ends(mids, (0.9, 1.1)),
              0.42: point_ends({n: value * 0.8 for n, value in mids.items()}, (0.8, 1.2))}
    return model_fit.pump_points(dict(sorted(points.items(), reverse=order < 0)))


@pytest.mark.parametrize("order", [1, -1])
def test_pump_points_known_answer(order):
    curves = pump_curves(order)
    assert list(curves["volts"]) == list(PUMP_VOLTS)

    # halfway from mid to vhi, Icp is 0.9 of mid at each end, and 25 C takes the ends' mean
    vctrl = (0.315 + 0.42) / 2
    assert model_fit.icp_at(curves, vctrl, -40.0)[24] == pytest.approx(108e-6, rel=1e-12)
    assert model_fit.icp_at(curves, vctrl, 125.0)[16] == pytest.approx(94.5e-6, rel=1e-12)
    assert model_fit.icp_at(curves, vctrl, 25.0)[20] == pytest.approx(92.25e-6, rel=1e-12)
    assert model_fit.icp_at(curves, 0.2, -40.0)[24] == pytest.approx(122.4e-6, rel=1e-12)
    assert sorted(model_fit.ratios_at(curves, vctrl)) == pytest.approx([0.85, 0.85, 1.15, 1.15], rel=1e-12)


def test_pump_icp_fall_known_answer():
    falls = model_fit.icp_fall(pump_curves(), 0.42, 0.315)
    for temp in (-40.0, 125.0):
        assert falls[temp] == {n: pytest.approx(0.2, rel=1e-12) for n in (16, 20, 24)}
    rising = model_fit.icp_fall(pump_curves(), 0.2, 0.315)
    assert rising[125.0][24] == pytest.approx(-0.02, rel=1e-9)


@pytest.mark.parametrize("vctrl", [0.19, 0.43, float("nan")])
def test_pump_points_outside_raise(vctrl):
    curves = pump_curves()
    with pytest.raises(FitError, match="outside"):
        model_fit.icp_at(curves, vctrl, 125.0)
    with pytest.raises(FitError, match="outside"):
        model_fit.ratios_at(curves, vctrl)


def test_pump_points_missing_or_garbled_raise():
    mids = {16: 100e-6, 20: 100e-6, 24: 120e-6}
    with pytest.raises(FitError, match="two or more"):
        model_fit.pump_points({0.3: point_ends(mids)})
    short = point_ends(mids)
    del short[125.0][1][20]
    with pytest.raises(FitError, match="N = 20"):
        model_fit.pump_points({0.2: point_ends(mids), 0.3: short})
    one_end = point_ends(mids)
    del one_end[-40.0]
    with pytest.raises(FitError, match="ends"):
        model_fit.pump_points({0.2: point_ends(mids), 0.3: one_end})
    with pytest.raises(FitError, match="seeds"):
        model_fit.pump_points({0.2: point_ends(mids), 0.3: point_ends(mids, (0.9,))})
    flipped = point_ends(mids)
    flipped[-40.0][0].reverse()
    with pytest.raises(FitError, match="nominal first"):
        model_fit.pump_points({0.2: point_ends(mids), 0.3: flipped})
    for bad in (float("nan"), -1e-6):
        with pytest.raises(FitError, match="not positive"):
            model_fit.pump_points({0.2: point_ends(mids), 0.3: point_ends({**mids, 16: bad})})
    with pytest.raises(FitError, match="finite"):
        model_fit.pump_points({0.2: point_ends(mids), float("nan"): point_ends(mids)})


# parameter file

def values():
    return {key: 1.0 + index for index, key in enumerate(model_fit.SCALARS)}


def test_parameter_file_round_trip(tmp_path):
    table = np.ones((64, 3, 3)) * np.array([1e9, 2e9, 3e9])
    path = tmp_path / "params.txt"
    model_fit.write_params(path, values(), VOLTS, table, {"vdd": "supply"}, ["title"])
    assert model_fit.read_params(path) == values()
    text = path.read_text()
    assert "ring_temps -40 25 125" in text
    assert text.count("\nring ") == 192


def test_parameter_file_missing_or_garbled_raises(tmp_path):
    table = np.ones((64, 3, 3))
    short = values()
    del short["dcc_cm"]
    with pytest.raises(FitError, match="dcc_cm"):
        model_fit.write_params(tmp_path / "p.txt", short, VOLTS, table, {}, [])
    with pytest.raises(FitError, match="table"):
        model_fit.write_params(tmp_path / "p.txt", values(), VOLTS, np.ones((63, 3, 3)), {}, [])
    path = tmp_path / "garbled.txt"
    model_fit.write_params(path, values(), VOLTS, table, {}, [])
    path.write_text(path.read_text().replace("vdd            1", "vdd            1x"))
    with pytest.raises(FitError, match="not a number"):
        model_fit.read_params(path)


# agreement

def test_step_lines_known_answer():
    errors = model_fit.step_errors("model: x\nstep 0 8.2 200.0\nstep 1 12.1 150.5\n")
    assert np.allclose(errors, [200e-12, 150.5e-12], rtol=1e-12)


@pytest.mark.parametrize("text", ["", "step 0 8.2 200\nstep 2 12 150\n", "step 0 8.2 2x0\n"])
def test_step_lines_garbled_raise(text):
    with pytest.raises(FitError):
        model_fit.step_errors(text)


def test_agreement_known_answer():
    transistors = np.array([200e-12, 150e-12, 100e-12, 50e-12])
    model = transistors + np.array([0, 10e-12, -30e-12, 5e-12])
    assert model_fit.agreement(model, transistors, 200e-12) == pytest.approx(15.0, rel=1e-12)
    assert model_fit.agreement(np.append(model, 1.0), transistors, 200e-12) == pytest.approx(15.0, rel=1e-12)


def test_agreement_of_a_negative_step():
    transistors = -np.array([200e-12, 150e-12, 100e-12, 50e-12])
    model = transistors + np.array([0, 10e-12, -30e-12, 5e-12])
    assert model_fit.agreement(model, transistors, -200e-12) == pytest.approx(15.0, rel=1e-12)
    with pytest.raises(FitError, match="nonzero"):
        model_fit.agreement(model, transistors, 0.0)
    with pytest.raises(FitError, match="nonzero"):
        model_fit.agreement(model, transistors, float("nan"))


def test_agreement_missing_cycles_raise():
    transistors = np.array([200e-12, np.nan, 100e-12])
    with pytest.raises(FitError, match="missing"):
        model_fit.agreement(transistors, transistors, 200e-12)
    with pytest.raises(FitError, match="pairs"):
        model_fit.agreement(np.array([200e-12]), np.array([200e-12, 100e-12]), 200e-12)


def pump_keys(offsets, resets=(35e-12, 35e-12, 35e-12), volts=(0.23, 0.33, 0.43)):
    return model_fit.pump_scalars({point: {"vctrl": vctrl, "offset": offset, "reset": reset}
                                   for point, vctrl, offset, reset in zip(model_fit.PUMP_POINTS, volts, offsets, resets)})


STEP_VALUES = {"vdd": 0.7, "f_ref": 250e6, "r_filter": 2650, "c1": 37e-12, "c2": 1.36e-12, "icp_n24": 120e-6,
               "logic_delay": 50e-12, **pump_keys((2e-12, 2e-12, 2e-12))}


def test_step_test_starts_at_the_step_and_settles(tmp_path):
    model_fit.step_params(tmp_path / "step.txt", 53, 0.33, 3.4e9, 25.0, STEP_VALUES, 200e-12)
    errors = model_fit.step_response(tmp_path / "step.txt", 53, 0.33, 25.0, 112, tmp_path / "build")
    assert errors.size == 112
    assert abs(errors[0] - 200e-12) < 2e-12
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 5e-12

    # twice the pump current moves the response by far more than the row allows
    doubled = dict(STEP_VALUES, icp_n24=240e-6)
    model_fit.step_params(tmp_path / "doubled.txt", 53, 0.33, 3.4e9, 25.0, doubled, 200e-12)
    faster = model_fit.step_response(tmp_path / "doubled.txt", 53, 0.33, 25.0, 112, tmp_path / "build")
    assert model_fit.agreement(errors, errors[:110], 200e-12) == 0
    assert model_fit.agreement(faster, errors[:110], 200e-12) > 20


def test_step_test_with_fb_leading(tmp_path):
    # the reference 150 ps late: the first pair is the step, and the response mirrors the lagging one
    model_fit.step_params(tmp_path / "late.txt", 53, 0.33, 3.4e9, 25.0, STEP_VALUES, -150e-12)
    leading = model_fit.step_response(tmp_path / "late.txt", 53, 0.33, 25.0, 112, tmp_path / "late")
    assert abs(leading[0] + 150e-12) < 2e-12
    assert leading[1] > leading[0]
    assert abs(leading[-1]) < 5e-12
    model_fit.step_params(tmp_path / "early.txt", 53, 0.33, 3.4e9, 25.0, STEP_VALUES, 150e-12)
    lagging = model_fit.step_response(tmp_path / "early.txt", 53, 0.33, 25.0, 112, tmp_path / "early")
    assert model_fit.agreement(leading, -lagging[:110], -150e-12) < 10


def test_step_test_at_the_slow_corners_temperature(tmp_path):
    # the table spans 75 to 175 C, which 0 C, the temperature before the bench sets it, is not in
    model_fit.step_params(tmp_path / "hot.txt", 53, 0.33, 3.4e9, 125.0, STEP_VALUES, 200e-12)
    hot = model_fit.step_response(tmp_path / "hot.txt", 53, 0.33, 125.0, 40, tmp_path / "hot")
    model_fit.step_params(tmp_path / "room.txt", 53, 0.33, 3.4e9, 25.0, STEP_VALUES, 200e-12)
    room = model_fit.step_response(tmp_path / "room.txt", 53, 0.33, 25.0, 40, tmp_path / "room")
    assert model_fit.agreement(hot, room, 200e-12) < 0.01


def test_step_params_reject_a_falling_oscillator(tmp_path):
    with pytest.raises(FitError, match="rise"):
        model_fit.step_params(tmp_path / "step.txt", 53, 0.33, -3.4e9, 25.0, STEP_VALUES, 200e-12)


def test_loop_agreement_from_a_charge_sweep(tmp_path, monkeypatch):
    import blocks
    from test_blocks import SWEEP, pfd_pump
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("RECOLO_CORNER", "tt")

    # the loop bench's charge sweep of seed 3, from an ideal PFD and a pump 10% strong on up
    waves = pfd_pump(SWEEP, 132e-6, 120e-6, reset=35e-12)
    (tmp_path / "pump").mkdir()
    names = ["time"] + blocks.PULSE_PROBES
    columns = [waves["time"], waves["ref_buf"], waves["fb"], waves["up"], waves["dn"],
               np.zeros_like(waves["time"]), waves["i(vmeter)"]]
    np.savetxt(tmp_path / "pump/pump_seed3.txt", np.column_stack(columns), header=" ".join(names), comments="")
    pump = blocks.charge_figures(waves, 0.7, blocks.CYCLE_NS * 1e-9)

    # a transistor response equal to the model's own, then one 20 ps off in one cycle
    # loop_agreement takes the filter from spice/lpf.sp, so the model's own response does too
    import loop_gain
    r, c1, c2 = loop_gain.filter_values(ROOT / "spice/lpf.sp")
    values = dict(STEP_VALUES, r_filter=r, c1=c1, c2=c2, icp_n24=pump["gain"],
                  **pump_keys((pump["offset"],) * 3, (pump["reset"],) * 3, (0.23, 0.33, 0.43)))
    model_fit.step_params(tmp_path / "own.txt", 53, 0.33, 3.4e9, 25.0, values, 200e-12)
    own = model_fit.step_response(tmp_path / "own.txt", 53, 0.33, 25.0, 60, tmp_path / "own")
    found = model_fit.loop_agreement(tmp_path, 53, 0.33, 3.4e9, 3, own[:50], 200e-12)
    assert found["agreement_pct"] < 0.01
    shifted = own[:50].copy()
    shifted[10] += 20e-12
    assert model_fit.loop_agreement(tmp_path, 53, 0.33, 3.4e9, 3, shifted, 200e-12)["agreement_pct"] == \
        pytest.approx(10.0, abs=0.01)
    with pytest.raises(FitError, match="no seeded"):
        model_fit.loop_agreement(tmp_path, 53, 0.33, 3.4e9, None, own[:50], 200e-12)
    with pytest.raises(Exception):
        model_fit.loop_agreement(tmp_path, 53, 0.33, 3.4e9, 4, own[:50], 200e-12)


# pump offset and reset over vctrl in the model

def rest_phase(tmp_path, name, offsets, vctrl, cycles=400):
    """The phase error that the step test settles to at vctrl, with the pump points at 0.23, 0.33 and 0.43 V."""
    path = tmp_path / f"{name}.txt"
    model_fit.step_params(path, 53, vctrl, 3.4e9, 25.0, dict(STEP_VALUES, **pump_keys(offsets)), 20e-12)
    errors = model_fit.step_response(path, 53, vctrl, 25.0, cycles, tmp_path / name)
    assert np.ptp(errors[-20:]) < 0.02e-12
    return errors[-1] * 1e12


@pytest.mark.parametrize("offsets, vctrl, expected", [
    ((-9e-12, -3.5e-12, -3.5e-12), 0.23, -9.0),
    ((-9e-12, -3.5e-12, -3.5e-12), 0.235, -8.725),
    ((-9e-12, -3.5e-12, -3.5e-12), 0.21, -9.0),
    ((-9e-12, -3.5e-12, -3.5e-12), 0.33, -3.5),
    ((-9e-12, -3.5e-12, -1e-12), 0.28, -6.25),
    ((-9e-12, -3.5e-12, -1e-12), 0.455, -1.0),
])
def test_model_rest_follows_the_offset_at_vctrl(tmp_path, offsets, vctrl, expected):
    # The loop holds near vlo after a wake from the low end, so the offset of -9 ps measured
    # there, not the -3.5 ps of mid-window, sets its static error.
    assert rest_phase(tmp_path, "rest", offsets, vctrl) == pytest.approx(expected, abs=0.1)


def test_model_rest_near_vlo_swapped_or_flipped(tmp_path):
    assert rest_phase(tmp_path, "swapped", (-3.5e-12, -9e-12, -3.5e-12), 0.23) == pytest.approx(-3.5, abs=0.1)
    assert rest_phase(tmp_path, "flipped", (9e-12, -3.5e-12, -3.5e-12), 0.23) == pytest.approx(9.0, abs=0.1)

