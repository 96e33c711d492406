from pathlib import Path

import pytest

import wire_loads
from wire_loads import WireError

LIMITS = """
[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 4.0
unit = "GHz"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"
at = {temp = [-40, 25, 125]}

[[spec]]
name = "duty_low"
figure = "corrector.duty_min_pct"
min = 48
at = {fin = [4.0e9, 6.0e9], din = [0.35, 0.50, 0.65]}

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
"""

CASES = Path(__file__).parent / "cases"
BENCHES = ("ring", "corrector", "model")


def test_folder_names_are_split():
    assert wire_loads.parse_folder("ff_cwire_3e-16_din_0.35_fin_4000000000.0") == (
        "ff", 3e-16, {"din": 0.35, "fin": 4e9})
    assert wire_loads.parse_folder("tt_cwire_1.5e-16") == ("tt", 1.5e-16, {})


@pytest.mark.parametrize("name", ["tt", "tt_cwire", "tt_temp_-40", "tt_cwire_big", "tt_cwire_3e-16_temp"])
def test_garbled_folder_names_raise(name):
    with pytest.raises(WireError):
        wire_loads.parse_folder(name)


def test_margins_on_both_sides():
    assert wire_loads.margin({"name": "a", "max": 4.0}, 3.6) == pytest.approx(0.4)
    assert wire_loads.margin({"name": "a", "min": 6.0}, 6.5) == pytest.approx(0.5)
    assert wire_loads.margin({"name": "a", "min": 6.0}, 5.5) == pytest.approx(-0.5)
    assert wire_loads.margin({"name": "a", "min": 1.0, "max": 3.0}, 2.8) == pytest.approx(0.2)
    assert wire_loads.margin({"name": "a", "min": 1.0, "max": 3.0}, 1.2) == pytest.approx(0.2)
    with pytest.raises(WireError):
        wire_loads.margin({"name": "a"}, 1.0)


def test_table_from_case():
    specs = wire_loads.rows(LIMITS, BENCHES)
    assert [spec["name"] for spec in specs] == ["range_low", "range_high", "duty_low", "jitter"]
    runs = wire_loads.read_runs([CASES / "wires_run"], BENCHES)
    lines, misses = wire_loads.table(specs, wire_loads.values_for(specs, runs))
    text = "\n".join(lines)

    # range_low at tt moves from 0.4 to 0.3 inside 4 GHz, and fails doubled at ss
    assert "| range_low | tt | temp=-40 |" in text and "| -0.1 | met at both |" in text
    assert ("range_low", "ss temp=125", "fails doubled") in misses

    # range_high loses 0.2 of its 0.5 margin
    assert "| 0.5 | 0.3 | -0.2 | met at both |" in text

    # a doubled run that printed no figure has no value, and din 0.25 is not a point of the row
    assert ("duty_low", "ff din=0.35 fin=4e+09", "no value") in misses
    assert "din=0.25" not in text
    assert "| jitter | tt |  | at most 4  | 2.5 | 2.6 |" in text
    assert len(misses) == 2


def test_a_rerun_replaces_its_bench():
    specs = wire_loads.rows(LIMITS, BENCHES)
    runs = wire_loads.read_runs([CASES / "wires_run", CASES / "wires_rerun"], BENCHES)
    lines, misses = wire_loads.table(specs, wire_loads.values_for(specs, runs))
    assert "| jitter | tt |  | at most 4  | 2.4 | 3.9 |" in "\n".join(lines)


def test_a_rerun_of_some_runs_keeps_the_others(tmp_path):
    # the ring rerun at ss alone, doubled load now 3.9 GHz inside the limit
    for cwire, low in (("1.5e-16", 3.97), ("3e-16", 3.9)):
        run = tmp_path / "spec/ring" / f"ss_cwire_{cwire}_temp_125"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"f_low_ghz = {low}\nf_high_ghz = 7.9\n")
    specs = wire_loads.rows(LIMITS, BENCHES)
    runs = wire_loads.read_runs([CASES / "wires_run", tmp_path], BENCHES)
    assert sorted(corner for corner, *_ in runs["ring"]) == ["ss", "ss", "tt", "tt"]
    lines, misses = wire_loads.table(specs, wire_loads.values_for(specs, runs))
    text = "\n".join(lines)
    assert "| range_low | tt | temp=-40 |" in text
    assert ("range_low", "ss temp=125", "fails doubled") not in misses
    assert "| range_low | ss | temp=125 | at most 4 GHz | 3.97 | 3.9 |" in text

    # a rerun of the doubled load alone keeps the first output's nominal run
    (tmp_path / "spec/ring/ss_cwire_1.5e-16_temp_125/command.log").unlink()
    (tmp_path / "spec/ring/ss_cwire_1.5e-16_temp_125").rmdir()
    runs = wire_loads.read_runs([CASES / "wires_run", tmp_path], BENCHES)
    lines, misses = wire_loads.table(specs, wire_loads.values_for(specs, runs))
    assert "| range_low | ss | temp=125 | at most 4 GHz | 3.95 | 3.9 |" in "\n".join(lines)
    assert len(runs["ring"]) == 4


def test_missing_runs_raise(tmp_path):
    with pytest.raises(WireError):
        wire_loads.read_runs([tmp_path], BENCHES)
    (tmp_path / "spec/ring/tt_cwire_3e-16").mkdir(parents=True)
    with pytest.raises(WireError):
        wire_loads.read_runs([tmp_path], ("ring",))
    with pytest.raises(WireError):
        wire_loads.read_runs([CASES / "wires_run"], ("ring", "loop"))
