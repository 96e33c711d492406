"""Reading and writing ring tables"""

from pathlib import Path

import numpy as np
import pytest

import ring_tables
import ring_tuning

CASES = Path(__file__).parent / "cases"


def test_read_the_case():
    table = ring_tables.read(CASES / "ring_table_linear.txt")
    assert table.corner == "tt" and table.vdd == 0.7 and table.temp == 25
    assert list(table.codes) == [0, 1, 2, 3]
    assert table.volts.size == 9
    assert table.hz[3, 4] == pytest.approx(5.6e9)
    assert table.window() == pytest.approx((0.21, 0.42))


def test_write_then_read(tmp_path):
    path = tmp_path / "table.txt"
    columns = [[1e9, 2e9], [1.5e9, 2.5e9]]
    ring_tables.write(path, "ff", 0.735, -40, "spice/ring.sp, blob abc", [0.2, 0.4], [5, 9], columns)
    table = ring_tables.read(path)
    assert table.corner == "ff" and table.temp == -40
    assert np.allclose(table.hz, [[1e9, 1.5e9], [2e9, 2.5e9]])


@pytest.mark.parametrize("name", ["ring_table_garbled.txt", "ring_table_short_row.txt", "tuning_good.txt"])
def test_bad_tables_raise(name):
    with pytest.raises(ring_tables.TableError):
        ring_tables.read(CASES / name)


def test_missing_table_raises(tmp_path):
    with pytest.raises(OSError):
        ring_tables.read(tmp_path / "absent.txt")


def test_floors_shorten_segments():
    points = [(0, 0.3), (63, 0.3)]
    plain = ring_tuning.schedule(points)
    floored = ring_tuning.schedule(points, [3e9, 8e9])
    assert floored[0][2] - floored[0][1] == pytest.approx(1.2 * ring_tuning.CYCLES / 3e9)
    assert floored[-1][2] < plain[-1][2]
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.schedule(points, [3e9])


def test_ring_swap(tmp_path):
    other = tmp_path / "other.sp"
    other.write_text("* other ring\n.subckt ring a b\nRx a b 1\n.ends\n")
    deck = "* deck\n.subckt ring x y\nNx x y 0 0 nmos\n.ends\n.subckt lpf p q\n.ends\n"
    swapped = ring_tuning.with_ring(deck, other)
    assert "Rx a b 1" in swapped and "Nx" not in swapped and ".subckt lpf" in swapped
    with pytest.raises(ring_tuning.TuningError):
        ring_tuning.with_ring("* no ring\n", other)


def test_step_goes_in_the_header(tmp_path):
    path = tmp_path / "table.txt"
    ring_tables.write(path, "ss", 0.665, -40, "spice/ring.sp, blob abc", [0.2, 0.4], [5], [[1e9], [2e9]], 2e-12)
    assert "largest step 2 ps" in path.read_text()
    table = ring_tables.read(path)
    assert table.temp == -40 and table.corner == "ss"


def test_options_reach_the_simulator(monkeypatch, tmp_path):
    seen = {}

    class Probe:
        def __init__(self, folder, temp=None, ring=None):
            seen["temp"] = temp

        def __call__(self, points, floors=None):
            seen["step"] = ring_tuning.MAX_STEP
            return [4e9 + 1e9 * vctrl for _, vctrl in points]

    monkeypatch.setattr(ring_tuning, "Simulator", Probe)
    monkeypatch.setattr(ring_tuning, "MAX_STEP", ring_tuning.MAX_STEP)
    monkeypatch.setenv("RECOLO_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    output = tmp_path / "table.txt"
    ring_tables.main([str(output), "--codes", "3", "--shares", "0.3,0.6", "--temp", "-40", "--step", "2e-12"])
    assert seen == {"temp": -40.0, "step": 2e-12}
    table = ring_tables.read(output)
    assert table.temp == -40 and table.hz[0] == pytest.approx([4.21e9, 4.42e9])
