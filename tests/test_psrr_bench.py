import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

BENCH = ROOT / "benches" / "psrr.sp"
CASES = ROOT / "tests" / "cases"
INCLUDE = ".include cells/ina.spice"
NAMES = ("psrr_50hz_db", "psrr_1khz_db")


def read_psrr(log):
    """The two figures the bench prints, each exactly once and finite."""
    figures = {}
    for name in NAMES:
        values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        assert len(values) == 1, f"expected one {name} line, found {len(values)}"
        value = float(values[0])
        assert math.isfinite(value), f"{name} is {value}"
        figures[name] = value
    return figures


def run_bench(folder, gain=10.0, supply=0.0, supply_hp=0.0, corner_hz=1e3):
    # Title line first, then the parameters that signoff would supply, then the bench with the stand-in.
    lines = BENCH.read_text().splitlines()
    assert lines.count(INCLUDE) == 1
    body = [f".include {CASES / 'ina_supply.spice'}" if line == INCLUDE else line for line in lines[1:]]
    parameters = f"vdd=1.8 vcm=0.3 gain={gain} supply={supply} supply_hp={supply_hp} corner_hz={corner_hz}"
    deck = [lines[0], f".param {parameters}", *body]
    (folder / "psrr.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "psrr.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_psrr(result.stdout)


def expected_db(frequency, gain=10.0, supply=0.0, supply_hp=0.0, corner_hz=1e3):
    x = 1j * frequency / corner_hz
    return 20 * math.log10(abs(gain) / abs(supply + supply_hp * x / (1 + x)))


@pytest.mark.parametrize("supply", [1e-3, -1e-3, 3.2e-5, -3.2e-5, 0.5])
def test_known_flat_supply_gain(tmp_path, supply):
    figures = run_bench(tmp_path, supply=supply)
    assert figures["psrr_50hz_db"] == pytest.approx(expected_db(50, supply=supply), abs=0.1)
    assert figures["psrr_1khz_db"] == pytest.approx(expected_db(1e3, supply=supply), abs=0.1)


def test_twice_the_supply_gain_is_6_db_less(tmp_path):
    once = run_bench(tmp_path, supply=1e-3)
    twice = run_bench(tmp_path, supply=2e-3)
    for name in NAMES:
        assert once[name] - twice[name] == pytest.approx(20 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("sign", [1, -1])
def test_rising_supply_gain(tmp_path, sign):
    # A flat part and a high-pass part, as in the amplifier, where the two figures differ.
    setting = dict(supply=sign * 1e-4, supply_hp=sign * 3e-3, corner_hz=2e3)
    figures = run_bench(tmp_path, **setting)
    assert figures["psrr_50hz_db"] == pytest.approx(expected_db(50, **setting), abs=0.1)
    assert figures["psrr_1khz_db"] == pytest.approx(expected_db(1e3, **setting), abs=0.1)
    assert figures["psrr_50hz_db"] - figures["psrr_1khz_db"] > 10


def test_opposite_signs_cancel_at_high_frequency(tmp_path):
    # -1e-3 flat and +1e-3 through the high-pass leave 1e-3 / (1 + j f / fc): the bench must keep the phase.
    figures = run_bench(tmp_path, supply=-1e-3, supply_hp=1e-3, corner_hz=1e3)
    assert figures["psrr_1khz_db"] == pytest.approx(80 + 10 * math.log10(2), abs=0.1)


def test_the_gain_at_100_hz_refers_the_supply_gain(tmp_path):
    ten = run_bench(tmp_path, gain=10, supply=1e-3)
    five = run_bench(tmp_path, gain=5, supply=1e-3)
    for name in NAMES:
        assert ten[name] - five[name] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert five["psrr_50hz_db"] == pytest.approx(expected_db(50, gain=5, supply=1e-3), abs=0.1)


def test_curve_matches_the_printed_points(tmp_path):
    setting = dict(supply=1e-4, supply_hp=3e-3, corner_hz=2e3)
    figures = run_bench(tmp_path, **setting)
    frequency, curve = datasheet.read_curve(tmp_path / "psrr_curve.txt", ["psrr_curve_db"])
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e5)
    assert len(frequency) == 51
    assert np.diff(np.log10(frequency)) == pytest.approx(0.1)
    for at, name in ((50, "psrr_50hz_db"), (1e3, "psrr_1khz_db")):
        value = float(np.interp(math.log10(at), np.log10(frequency), curve))
        assert value == pytest.approx(figures[name], abs=0.1)
    assert curve == pytest.approx([expected_db(f, **setting) for f in frequency], abs=0.01)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        read_psrr((CASES / "psrr_garbled.log").read_text())


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "psrr_50hz_db = 84.1\n",
                                 "psrr_50hz_db = 84.1\npsrr_1khz_db = 71.0\npsrr_1khz_db = 72.0\n",
                                 "psrr_50hz_db = 84.1\npsrr_1khz_db = nan\n"])
def test_missing_or_doubled_figure_fails(log):
    with pytest.raises(AssertionError):
        read_psrr(log)
