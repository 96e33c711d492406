"""Reading the ring tuning table for its plot"""

from pathlib import Path

import pytest

import plot_tuning

CASES = Path(__file__).parent / "cases"


def test_reads_voltages_codes_and_ghz():
    header, volts, codes, ghz = plot_tuning.read(CASES / "tuning_good.txt")
    assert header[0] == "ring tuning, vdd 0.7 V, 25 C"
    assert list(volts) == [0.21, 0.35, 0.49]
    assert list(codes) == [0, 63]
    assert ghz[0, 1] == pytest.approx(2.5)
    assert ghz[1, 2] == pytest.approx(8.0)


def test_short_row_fails():
    with pytest.raises(ValueError):
        plot_tuning.read(CASES / "tuning_short_row.txt")


def test_missing_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 1e9 2e9 3e9\n")
    with pytest.raises(ValueError):
        plot_tuning.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_tuning.read(tmp_path / "absent.txt")
