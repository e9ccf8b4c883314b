import math
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

BENCH = ROOT / "benches" / "cmrr.sp"
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include cells/ina.spice"
FIGURE = re.compile(r"^cmrr_db = (\S+)\s*$", re.MULTILINE)


def read_cmrr(log):
    values = FIGURE.findall(log)
    assert len(values) == 1, f"expected one cmrr_db line, found {len(values)}"
    value = float(values[0])
    assert math.isfinite(value), f"cmrr_db is {value}"
    return value


def run_bench(folder, leak):
    # Title line first, then the parameters that signoff would supply, then the bench with the stand-in.
    lines = BENCH.read_text().splitlines()
    assert lines.count(INCLUDE) == 1
    body = [f".include {CASES / 'ina_linear.spice'}" if line == INCLUDE else line for line in lines[1:]]
    deck = [lines[0], f".param vdd=1.8 vcm=0.3 leak={leak}", *body]
    (folder / "cmrr.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "cmrr.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_cmrr(result.stdout)


@pytest.mark.parametrize("leak", [0.01, -2.0e-4])
def test_known_leak(tmp_path, leak):
    expected = 20 * math.log10(10 / abs(leak))
    assert run_bench(tmp_path, leak) == pytest.approx(expected, abs=0.1)


def test_curve_is_flat_for_a_flat_leak(tmp_path):
    cmrr = run_bench(tmp_path, 0.01)
    frequency, curve = datasheet.read_curve(tmp_path / "cmrr_curve.txt", ["cmrr_curve_db"])
    assert frequency[0] == pytest.approx(0.5) and frequency[-1] == pytest.approx(5e5)
    assert any(point == pytest.approx(50, rel=1e-9) for point in frequency)
    assert curve == pytest.approx([cmrr] * len(curve), abs=0.01)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        read_cmrr((CASES / "cmrr_garbled.log").read_text())


def test_missing_figure_fails():
    with pytest.raises(AssertionError):
        read_cmrr("No. of Data Rows : 1\n")
