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

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "duty_low"
figure = "corrector.duty_min_pct"
min = 48

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
"""

CASES = Path(__file__).parent / "cases"


def test_where_is_split():
    assert wire_loads.parse_where("ff cwire=3e-16 din=0.35 fin=4e9") == ("ff", 3e-16, "din=0.35 fin=4e9")


@pytest.mark.parametrize("where", ["", "cwire=3e-16", "tt temp=-40", "tt cwire=3e-16 temp", "tt cwire=big"])
def test_garbled_where_raises(where):
    with pytest.raises(WireError):
        wire_loads.parse_where(where)


def test_margins_on_both_sides():
    assert wire_loads.margin({"name": "a", "max": 4.0}, 3.6) == pytest.approx(0.4)
    assert wire_loads.margin({"name": "a", "min": 6.0}, 6.5) == pytest.approx(0.5)
    assert wire_loads.margin({"name": "a", "min": 6.0}, 5.5) == pytest.approx(-0.5)
    assert wire_loads.margin({"name": "a", "min": 1.0, "max": 3.0}, 2.8) == pytest.approx(0.2)
    assert wire_loads.margin({"name": "a", "min": 1.0, "max": 3.0}, 1.2) == pytest.approx(0.2)
    with pytest.raises(WireError):
        wire_loads.margin({"name": "a"}, 1.0)


def test_table_from_case():
    values = wire_loads.read_values(CASES / "wires_values.csv")
    specs = wire_loads.rows(LIMITS)
    assert [spec["name"] for spec in specs] == ["range_low", "range_high", "duty_low"]
    lines, misses = wire_loads.table(specs, values)
    text = "\n".join(lines)

    # range_low at tt moves from 0.4 to 0.3 inside 4 GHz, and fails doubled at ss
    assert "| range_low | tt | temp=-40.0 |" in text and "| -0.1 | met at both |" in text
    assert ("range_low", "ss temp=125.0", "fails doubled") in misses

    # range_high loses 0.2 of its 0.5 margin, and a doubled run with no value is a miss
    assert "| 0.5 | 0.3 | -0.2 | met at both |" in text
    assert ("duty_low", "ff din=0.35 fin=4000000000.0", "no value") in misses
    assert len(misses) == 2


def test_missing_or_garbled_values_raise(tmp_path):
    with pytest.raises(WireError):
        wire_loads.read_values(tmp_path / "none.csv")
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\nrange_low,tt cwire=3e-16,many\n")
    with pytest.raises(WireError):
        wire_loads.read_values(bad)
    bad.write_text("name,value\n")
    with pytest.raises(WireError):
        wire_loads.read_values(bad)
    bad.write_text("row,where,value\n")
    with pytest.raises(WireError):
        wire_loads.read_values(bad)
