"""Logic bench: reading each case's result"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def result(name, case, returncode=0):
    return logic.case_result(case, (CASES / name).read_text(), returncode)


def test_passing_case():
    assert result("logic_case_good.txt", "reset") == (3, 0, 0)


def test_failed_checks_are_counted():
    assert result("logic_case_failed.txt", "drift_up") == (14, 2, None)


@pytest.mark.parametrize("name", ["logic_case_fatal.txt", "logic_case_cut.txt", "logic_case_garbled.txt"])
def test_broken_run_fails(name):
    with pytest.raises(logic.BenchError):
        result(name, "lock_n24")


def test_nonzero_exit_fails():
    with pytest.raises(logic.BenchError):
        result("logic_case_good.txt", "reset", returncode=1)


def test_reset_case_must_count_unknowns():
    with pytest.raises(logic.BenchError):
        result("logic_case_failed.txt", "reset")


def test_repeated_figure_fails():
    text = (CASES / "logic_case_good.txt").read_text() + "case_failures = 0\n"
    with pytest.raises(logic.BenchError):
        logic.case_result("reset", text, 0)


def test_reset_case_runs(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on PATH")
    output = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--folder", str(tmp_path),
                             "--case", "reset"], capture_output=True, text=True)
    assert output.returncode == 0, output.stderr
    assert "failures = 0\ncases = 1\nunknown_outputs = 0\n" in output.stdout


def test_missing_parameters_fail(tmp_path):
    output = subprocess.run([sys.executable, str(ROOT / "benches/logic.py"), "--folder", str(tmp_path),
                             "--params", str(tmp_path / "none.txt"), "--case", "reset"],
                            capture_output=True, text=True)
    assert output.returncode != 0
    assert "failures =" not in output.stdout
