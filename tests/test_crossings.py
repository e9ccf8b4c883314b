import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings.py"
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "crossings_values.csv"
LIMITS = ROOT / "signoff" / "ina.limits.toml"


def run(*values, corners="ss_cold,tt_1v62"):
    command = [sys.executable, str(SCRIPT), "--corners", corners, "--vcm", "0.3,0.75", "--ramp", "1u",
               "--limits", str(LIMITS), *map(str, values)]
    return subprocess.run(command, capture_output=True, text=True)


def cells(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    headings = lines[0].split()
    table = {}
    for line in lines[1:]:
        if not line.strip():
            break
        fields = line.split()
        table[(fields[0], fields[1])] = dict(zip(headings, fields))
    return table


def test_values_and_marks():
    table = cells(run(VALUES))
    assert table[("ss_cold", "0.3")]["gain"] == "9.5760*"
    assert table[("ss_cold", "0.3")]["worst_margin_mv"] == "-12.5*"
    assert table[("ss_cold", "0.3")]["bw_khz"] == "1.5*"
    assert table[("ss_cold", "0.3")]["pm_deg"] == "54.9*"
    assert table[("ss_cold", "0.3")]["iq_out_ua"] == "6.345"
    assert table[("ss_cold", "0.3")]["crossover_khz"] == "43.9"
    assert table[("ss_cold", "0.75")]["gain"] == "-10.0021*"
    assert table[("ss_cold", "0.75")]["startup_gain"] == "10.2000*"
    assert table[("ss_cold", "0.75")]["bias_ratio"] == "0.9000*"
    assert table[("ss_cold", "0.75")]["leg_ratio"] == "2.00e-02*"


def test_values_on_the_limit_are_not_marked():
    table = cells(run(VALUES))
    assert table[("tt_1v62", "0.3")]["gain"] == "9.9000"
    assert table[("tt_1v62", "0.75")]["gain"] == "10.1000"
    assert table[("tt_1v62", "0.3")]["bw_khz"] == "2.0"
    assert table[("tt_1v62", "0.3")]["pm_deg"] == "55.0"
    assert table[("tt_1v62", "0.75")]["worst_margin_mv"] == "0.0"
    assert table[("tt_1v62", "0.75")]["leg_ratio"] == "8.11e-08"
    assert "11 values outside their limits." in run(VALUES).stdout


def test_file_order_does_not_matter(tmp_path):
    header, *lines = VALUES.read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([header, *reversed(lines)]) + "\n")
    assert cells(run(reversed_values)) == cells(run(VALUES))


def test_corner_order_sets_row_order():
    forward = cells(run(VALUES))
    backward = cells(run(VALUES, corners="tt_1v62,ss_cold"))
    assert forward == backward
    assert list(backward)[0] == ("tt_1v62", "0.3")


@pytest.mark.parametrize("dropped", ["startup_leg,tt_1v62", "crossover,ss_cold vcm=0.75", "op_margin,"])
def test_missing_figure_fails(tmp_path, dropped):
    values = tmp_path / "values.csv"
    values.write_text("".join(line for line in VALUES.read_text().splitlines(keepends=True)
                              if not line.startswith(dropped)))
    result = run(values)
    assert result.returncode != 0
    assert "missing figure" in result.stderr


def test_missing_corner_fails():
    result = run(VALUES, corners="ss_cold,tt_1v62,ff_hot")
    assert result.returncode != 0
    assert "ff_hot" in result.stderr


def test_missing_file_fails(tmp_path):
    assert run(VALUES, tmp_path / "values.csv").returncode != 0


def test_garbled_value_fails():
    result = run(CASES / "crossings_garbled.csv")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_disagreeing_prints_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(VALUES.read_text() + "gain,tt_1v62 vcm=0.3,9.95,V/V,schematic\n")
    result = run(values)
    assert result.returncode != 0
    assert "different values" in result.stderr


def test_not_a_values_file_fails():
    assert run(CASES / "wave_garbled.txt").returncode != 0
