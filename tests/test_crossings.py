import pytest

import crossings
from crossings import CrossingError


def test_header_takes_the_crossing():
    text = crossings.header("ff", {"temp": 125, "vdd": 0.665, "rscale": 1.2})
    assert ".temp 125\n" in text and ".param vdd=0.665\n" in text and ".param rscale=1.2\n" in text
    assert "7nm_FF" in text and ".param vdd=0.735" not in text


def test_header_without_the_setting_raises():
    with pytest.raises(CrossingError):
        crossings.header("tt", {"nosuch": 1})


def test_figures_parse_and_garbled_fail():
    assert crossings.figures("a = 1.5\nlog line\nb_c = -2e-3\n") == {"a": 1.5, "b_c": -2e-3}
    with pytest.raises(CrossingError):
        crossings.figures("a = many\n")


def divider(counts):
    found = {}
    for n, (first, low, high) in counts.items():
        found.update({f"n{n}_first_cycles": first, f"n{n}_later_cycles_min": low, f"n{n}_later_cycles_max": high})
    return found


def test_divider_verdict():
    assert crossings.verdict("divider", divider({16: (16, 16, 16), 20: (20, 20, 20), 24: (24, 24, 24)})) == "works"
    assert crossings.verdict("divider", divider({16: (16, 16, 16), 20: (20, 20, 20), 24: (23, 24, 24)})).startswith("fails")
    assert crossings.verdict("divider", divider({16: (16, 16, 16), 20: (20, 20, 21), 24: (24, 24, 24)})).startswith("fails")
    assert crossings.verdict("divider", divider({16: (16, 16, 16)})).startswith("fails")


def test_window_verdict_in_both_orders():
    assert crossings.verdict("window", {"vlo_trip_mv": 210, "vmid_mv": 315, "vhi_trip_mv": 420}) == "works"
    assert crossings.verdict("window", {"vlo_trip_mv": 420, "vmid_mv": 315, "vhi_trip_mv": 210}).startswith("fails")
    with pytest.raises(CrossingError):
        crossings.verdict("window", {"vlo_trip_mv": 210})


def test_pfd_verdict():
    assert crossings.verdict("pfd", {"nominal_gain_ua": 107, "seed1_gain_ua": 110}) == "works"
    assert crossings.verdict("pfd", {"nominal_gain_ua": 107, "seed1_gain_ua": 0}).startswith("fails")
    with pytest.raises(CrossingError):
        crossings.verdict("pfd", {"cpu_min": 1})


def test_rows_garbled_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nduty_low,ss din=0.35,49.1,%,configured\nrange_low,ss,,GHz,x\n")
    assert crossings.read_rows(path) == [("duty_low", "ss din=0.35", 49.1), ("range_low", "ss", None)]
    path.write_text("row,where,value\nduty_low,ss,lots\n")
    with pytest.raises(CrossingError):
        crossings.read_rows(path)
    path.write_text("")
    with pytest.raises(CrossingError):
        crossings.read_rows(path)


def test_row_lines_judge_both_sides():
    specs = [{"name": "duty_low", "figure": "corrector.duty_min_pct", "min": 48},
             {"name": "duty_high", "figure": "corrector.duty_max_pct", "max": 52}]
    rows = [("duty_low", "ss", 47.5), ("duty_high", "ss", 51.0), ("duty_low", "ff", None)]
    lines, misses = crossings.row_lines(specs, rows, "slow cold", "cmd")
    assert "| fails |" in lines[0] and "| met |" in lines[1] and "| no value |" in lines[2]
    assert len(misses) == 2
    with pytest.raises(CrossingError):
        crossings.row_lines(specs, [("nosuch", "ss", 1.0)], "slow cold", "cmd")


def test_rows_left_without_value_are_misses():
    specs = [{"name": "duty_low", "figure": "corrector.duty_min_pct", "min": 48},
             {"name": "range_low", "figure": "ring.f_low_ghz", "max": 4.0}]
    lines, misses = crossings.row_lines(specs, [], "slow cold", "signoff sim x corrector", "corrector")
    assert len(lines) == 1 and "duty_low" in lines[0] and "no value" in lines[0]
    assert misses == ["duty_low at slow cold (every point): no value"]


LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 25
params = {cwire = 0.5e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
params = {cwire = 0.5e-15}
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""


def test_crossing_corner_takes_the_passives():
    import tomllib
    text = crossings.crossing_corner(LIMITS, "slow_hot_fast_passives", "ss", {"res": "bcs", "cap": "bcs", "hbt": "bcs"})
    entry = tomllib.loads(text)["corner"][0]
    assert entry == {"name": "slow_hot_fast_passives", "process": "ss", "vdd": 1.14, "temp": 125,
                     "params": {"cwire": 0.5e-15}, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    entry = tomllib.loads(crossings.crossing_corner(LIMITS, "typ_wcs", "tt", {"res": "wcs"}))["corner"][0]
    assert entry["res"] == "wcs" and "cap" not in entry and entry["temp"] == 25


@pytest.mark.parametrize("corner, settings", [("nokit", {"res": "bcs"}), ("ss", {"temp": 125}), ("ss", {"vdd": 1.0})])
def test_crossing_corner_refuses(corner, settings):
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_corner(LIMITS, "x", corner, settings)


def test_crossing_config_only_for_passives(tmp_path):
    assert crossings.crossing_config(tmp_path, "fast_hot_low", "ff", {"temp": 125, "vdd": 1.14}) == (
        crossings.SG13G2_CONFIG, "ff", {"temp": 125, "vdd": 1.14})
    config, corner, rest = crossings.crossing_config(tmp_path, "slow_hot", "ss", {"res": "bcs", "temp": 100})
    assert corner == "slow_hot" and rest == {"temp": 100}
    text = (tmp_path / "slow_hot.toml").read_text()
    assert text.startswith(f'include = "{crossings.SG13G2_CONFIG}"') and 'res = "bcs"' in text and 'cap = "wcs"' in text
