import pathlib
import statistics
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mismatch.py"
CASES = ROOT / "tests" / "cases"
SAMPLES = CASES / "mismatch_values.csv"
NOMINAL = CASES / "mismatch_nominal.csv"
LIMITS = ROOT / "signoff" / "ina.limits.toml"
CORNERS = "tt,fs_hot,ff_hot_highbias"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def summary(values, count=4, cmrr_vcm="0.3,0.75"):
    return run("summary", "--samples", count, "--limits", LIMITS,
               "--group", "cmrr", "cmrr", values, "fs_hot", cmrr_vcm,
               "--group", "gain_samples", "gain", values, "fs_hot", "0.3")


def rows(result):
    assert result.returncode == 0, result.stderr
    lines = [line.split("  ") for line in result.stdout.splitlines()]
    lines = [[cell.strip() for cell in line if cell.strip()] for line in lines]
    headings = lines[0]
    return {(line[0], line[1], line[2]): dict(zip(headings, line)) for line in lines[1:]}


def reversed_copy(source, folder):
    header, *lines = source.read_text().splitlines()
    copy = folder / source.name
    copy.write_text("\n".join([header, *reversed(lines)]) + "\n")
    return copy


def copy_without(source, folder, line):
    text = source.read_text()
    assert line + "\n" in text
    copy = folder / "values.csv"
    copy.write_text(text.replace(line + "\n", ""))
    return copy


def test_cmrr_statistics():
    row = rows(summary(SAMPLES))[("cmrr", "fs_hot", "0.3")]
    assert row["count"] == "4"
    assert row["min"] == "69.9"
    assert row["max"] == "100"
    assert float(row["mean"]) == pytest.approx(79.975, abs=1e-3)
    assert float(row["sigma"]) == pytest.approx(statistics.stdev([80, 70, 69.9, 100]), rel=1e-2)
    assert row["limit"] == "at least 70"
    assert row["misses"] == "1"
    assert rows(summary(SAMPLES))[("cmrr", "fs_hot", "0.75")]["misses"] == "0"


def test_gain_statistics():
    row = rows(summary(SAMPLES))[("gain_samples", "fs_hot", "0.3")]
    assert float(row["min"]) == pytest.approx(9.85, abs=1e-4)
    assert float(row["max"]) == pytest.approx(10.2, abs=1e-4)
    assert float(row["mean"]) == pytest.approx(10.0125, abs=1e-4)
    assert row["limit"] == "9.9 to 10.1"
    assert row["misses"] == "2"


def test_sample_order_does_not_matter(tmp_path):
    assert rows(summary(reversed_copy(SAMPLES, tmp_path))) == rows(summary(SAMPLES))


def test_missing_sample_fails(tmp_path):
    result = summary(copy_without(SAMPLES, tmp_path, "cmrr,fs_hot vcm=0.75 sample 3,97.0,dB,schematic"))
    assert result.returncode != 0
    assert "missing [3]" in result.stderr


def test_extra_sample_fails():
    assert summary(SAMPLES, count=3).returncode != 0


def test_missing_group_fails():
    assert summary(SAMPLES, cmrr_vcm="0.3,0.75,1.0").returncode != 0


def test_missing_file_fails(tmp_path):
    assert summary(tmp_path / "values.csv").returncode != 0


def test_garbled_sample_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(SAMPLES.read_text().replace("97.0,dB", "97..0,dB"))
    assert summary(values).returncode != 0


def worst(values, vcm="0.3,0.75"):
    result = run("worst", "--corners", CORNERS, "--vcm", vcm, values)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


def test_worst_below_ten():
    assert worst(NOMINAL) == ["fs_hot", "0.3", "9.57988"]


def test_worst_above_ten(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(NOMINAL.read_text().replace("ff_hot_highbias vcm=0.75,9.99", "ff_hot_highbias vcm=0.75,10.45"))
    assert worst(values) == ["ff_hot_highbias", "0.75", "10.45"]
    assert worst(reversed_copy(values, tmp_path)) == ["ff_hot_highbias", "0.75", "10.45"]


def test_worst_swapped_sign(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(NOMINAL.read_text().replace("tt vcm=0.75,9.995504", "tt vcm=0.75,-9.995504")
                      .replace("tt vcm=0.75,9.9955", "tt vcm=0.75,-9.9955"))
    assert worst(values)[:2] == ["tt", "0.75"]


def test_worst_order_does_not_matter(tmp_path):
    assert worst(reversed_copy(NOMINAL, tmp_path)) == worst(NOMINAL)


def test_worst_missing_corner_fails():
    assert run("worst", "--corners", CORNERS + ",sf_cold", "--vcm", "0.3,0.75", NOMINAL).returncode != 0


# SERVO SAMPLES
# Rows of the servo bench take a DC difference as well as a common mode.

SERVO = CASES / "servo_cmrr_values.csv"
OWN_LIMITS = ROOT / "signoff" / "ina.toml"


def servo_summary(values, diff="-0.1,0.1", count=3):
    return run("summary", "--samples", count, "--limits", OWN_LIMITS, f"--diff={diff}",
               "--group", "servo_cmrr_samples", "servo_cmrr_50hz", values, "tt", "0.3")


def servo_rows(result):
    assert result.returncode == 0, result.stderr
    lines = [[cell.strip() for cell in line.split("  ") if cell.strip()] for line in result.stdout.splitlines()]
    return {line[3]: dict(zip(lines[0], line)) for line in lines[1:]}


def test_servo_cmrr_statistics():
    table = servo_rows(servo_summary(SERVO))
    assert table["-0.1"]["min"] == "88.5"
    assert table["-0.1"]["max"] == "101"
    assert table["-0.1"]["misses"] == "1"
    assert table["0.1"]["min"] == "91"
    assert table["0.1"]["misses"] == "0"
    assert table["0.1"]["limit"] == "at least 90"


def test_servo_cmrr_order_does_not_matter(tmp_path):
    assert servo_rows(servo_summary(reversed_copy(SERVO, tmp_path))) == servo_rows(servo_summary(SERVO))


def test_servo_cmrr_swapped_difference(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(SERVO.read_text().replace("diff=-0.1", "diff=X").replace("diff=0.1", "diff=-0.1")
                      .replace("diff=X", "diff=0.1"))
    table = servo_rows(servo_summary(values))
    assert table["0.1"]["min"] == "88.5"
    assert table["-0.1"]["min"] == "91"


def test_servo_cmrr_missing_sample_fails(tmp_path):
    line = "servo_cmrr_samples,tt diff=0.1 vcm=0.3 sample 2,120.0,dB,extracted"
    result = servo_summary(copy_without(SERVO, tmp_path, line))
    assert result.returncode != 0
    assert "missing [2]" in result.stderr


def test_servo_cmrr_missing_difference_fails():
    assert servo_summary(SERVO, diff="-0.1,0.1,0.3").returncode != 0
