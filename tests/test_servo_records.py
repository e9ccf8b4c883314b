import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "servo_records.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import servo_records  # noqa: E402

SETTLE_VALUES = CASES / "servo_settle_values.csv"
LIMITS = ((9.9, 10.1), (-10.0, 10.0))
GRID = "0,0.05,-0.05,0.1,-0.1,0.15,-0.15"
CORNERS = "tt,sf_cold,fs_hot"


def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=None if environment is None else {**os.environ, **environment})


# THD

def write_thd_wave(path, second, third, seventh=0.0, periods=6, points=3000):
    # Uneven steps, like a simulator's.
    steps = numpy.linspace(0.0, 1.0, periods * points)
    time = (steps + 0.3 / (periods * points) * numpy.sin(37.0 * steps)) * periods / 200.0
    phase = 2 * math.pi * 200 * time
    output = (0.025 * numpy.sin(phase) + second * numpy.sin(2 * phase + 0.4) + third * numpy.sin(3 * phase)
              + seventh * numpy.sin(7 * phase))
    numpy.savetxt(path, numpy.column_stack([time, 0.0025 * numpy.sin(phase), time, output]))
    return path


def test_thd_known_answer(tmp_path):
    # -40 dB second and -50 dB third: 20 log10(sqrt(1e-4 + 1e-5)) = -39.586 dB.
    wave = write_thd_wave(tmp_path / "wave.txt", 0.00025, -0.000079057)
    assert servo_records.wave_thd(wave, 200, 4) == pytest.approx(-39.586, abs=0.01)


def test_thd_leaves_out_the_sixth_and_higher(tmp_path):
    wave = write_thd_wave(tmp_path / "wave.txt", 0.00025, 0.0, seventh=0.0025)
    assert servo_records.wave_thd(wave, 200, 4) == pytest.approx(-40.0, abs=0.01)


def test_thd_post_prints_the_figure(tmp_path):
    write_thd_wave(tmp_path / "wave.txt", 0.000025, 0.0)
    result = run("thd", 200, 4, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(value) == pytest.approx(-60.0, abs=0.01)


def test_thd_missing_wave_fails(tmp_path):
    result = run("thd", 200, 4, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "wave.txt" in result.stderr


def test_thd_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0 0\n1e-3 0.1 1e-3 nan\n")
    with pytest.raises(SystemExit):
        servo_records.wave_thd(path, 200, 4)


# SETTLING

def settle_wave(path, error, difference=None, shutdown=None, stop=3.0, step=1e-3):
    time = numpy.arange(0.0, stop + step / 2, step)
    difference = numpy.zeros_like(time) if difference is None else difference(time)
    shutdown = numpy.zeros_like(time) if shutdown is None else shutdown(time)
    numpy.savetxt(path, numpy.column_stack([time, difference, shutdown, error(time), 0.5 + 0 * time]))
    return path


def step_at(time, start, level):
    return numpy.where(time > start, level, 0.0)


def decay(time, start, level, tau):
    return numpy.where(time > start, level * numpy.exp(-(time - start) / tau), 0.0)


@pytest.mark.parametrize("level", [0.5, -0.5])
def test_step_settles_after_tau_ln50(tmp_path, level):
    wave = settle_wave(tmp_path / "settle.txt", lambda time: decay(time, 0.01, level, 0.36),
                       difference=lambda time: step_at(time, 0.01, 0.05))
    time, end = servo_records.wave_settling(wave, 0.010)
    assert time == pytest.approx(0.36 * math.log(50), abs=2e-3)
    assert end == pytest.approx(level * math.exp(-2.99 / 0.36), rel=1e-6)


def test_overload_is_timed_from_its_end(tmp_path):
    def difference(time):
        return numpy.where((time > 0.01) & (time <= 0.02), 1.0, 0.0)

    wave = settle_wave(tmp_path / "settle.txt", lambda time: decay(time, 0.02, 0.2, 0.1) + 1.1 * difference(time),
                       difference=difference)
    time, _ = servo_records.wave_settling(wave, 0.010)
    assert time == pytest.approx(0.1 * math.log(20), abs=2e-3)


def test_shutdown_is_timed_from_the_wake(tmp_path):
    def shutdown(time):
        return numpy.where((time > 0.01) & (time <= 0.11), 1.8, 0.0)

    wave = settle_wave(tmp_path / "settle.txt", lambda time: decay(time, 0.11, -0.2, 0.1) - 0.7 * shutdown(time) / 1.8,
                       difference=lambda time: 0.05 + 0 * time, shutdown=shutdown)
    time, _ = servo_records.wave_settling(wave, 0.010)
    assert time == pytest.approx(0.1 * math.log(20), abs=2e-3)


def test_power_up_is_timed_from_the_end_of_the_supply_ramp(tmp_path):
    # servo_powerup writes VDD where servo_settle writes the difference. VDD ramps to 1.8 V by 10 ms, and OUT
    # starts 0.7 V below REF and decays with 0.2 s from the end of the ramp.
    def supply(time):
        return numpy.minimum(time / 0.01, 1.0) * 1.8

    wave = settle_wave(tmp_path / "settle.txt", lambda time: numpy.where(time > 0.01, 0.0, -0.7)
                       + decay(time, 0.01, -0.7, 0.2), difference=supply)
    time, end = servo_records.wave_settling(wave, 0.010)
    assert time == pytest.approx(0.2 * math.log(70), abs=2e-3)
    assert end == pytest.approx(-0.7 * math.exp(-2.99 / 0.2), abs=1e-9)


def test_a_late_excursion_restarts_the_time(tmp_path):
    def error(time):
        bump = numpy.where((time > 2.0) & (time < 2.1), 0.015, 0.0)
        return decay(time, 0.01, 0.5, 0.1) + bump

    wave = settle_wave(tmp_path / "settle.txt", error, difference=lambda time: step_at(time, 0.01, 0.05))
    time, _ = servo_records.wave_settling(wave, 0.010)
    assert time == pytest.approx(2.1 - 0.01, abs=5e-3)


def test_an_error_left_outside_never_settles(tmp_path):
    wave = settle_wave(tmp_path / "settle.txt", lambda time: 0.02 + decay(time, 0.01, 0.5, 0.1),
                       difference=lambda time: step_at(time, 0.01, 0.05))
    time, end = servo_records.wave_settling(wave, 0.010)
    assert time is None
    assert end == pytest.approx(0.02)
    result = run("settle", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:-1] == ["end_mv = 20"]


def test_settle_post_prints_both_figures(tmp_path):
    settle_wave(tmp_path / "settle.txt", lambda time: decay(time, 0.01, 0.5, 0.36),
                difference=lambda time: step_at(time, 0.01, 0.05))
    result = run("settle", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_s"]) == pytest.approx(1.408, abs=2e-3)
    assert float(figures["end_mv"]) == pytest.approx(500 * math.exp(-2.99 / 0.36), rel=1e-4)


def test_settle_without_an_event_fails(tmp_path):
    wave = settle_wave(tmp_path / "settle.txt", lambda time: 0 * time)
    with pytest.raises(SystemExit, match="never changes"):
        servo_records.wave_settling(wave, 0.010)


def test_settle_missing_wave_fails(tmp_path):
    result = run("settle", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "settle.txt" in result.stderr


def test_settle_garbled_wave_fails(tmp_path):
    path = tmp_path / "settle.txt"
    shutil.copyfile(CASES / "servo_wave_garbled.txt", path)
    with pytest.raises(SystemExit):
        servo_records.wave_settling(path, 0.010)


# RANGE

# (gain, offset in mV) at each difference in mV. At tt the positive side fails on gain and the negative side on
# offset, with a pass beyond the failure; sf_cold fails at zero; fs_hot passes over the whole grid.
COARSE = {
    "tt": {0: (10.0068, -2.6), 50: (10.02, -1.6), 100: (10.1, 4.0), 150: (9.8, 6.0),
           -50: (9.95, -5.0), -100: (9.95, -12.0), -150: (10.0, -3.0)},
    "sf_cold": {0: (10.0, 11.0), 50: (10.0, 1.0), 100: (10.0, 1.0), 150: (10.0, 1.0),
                -50: (10.0, 1.0), -100: (10.0, 1.0), -150: (10.0, 1.0)},
    "fs_hot": {0: (10.0, 0.5), 50: (10.0, 0.5), 100: (10.0, 0.5), 150: (9.92, 9.0),
               -50: (10.0, 0.5), -100: (10.0, 0.5), -150: (10.08, -9.5)},
}
REFINED = {110: (10.06, 4.0), 120: (10.08, 5.0), 130: (10.11, 5.0), 140: (10.2, 5.0),
           -60: (9.95, -6.0), -70: (9.95, -9.0), -80: (9.95, -10.5), -90: (9.95, -11.0)}
SATURATED = {("tt", 150), ("tt", -100)}  # their logs hold the failed corner measure


def write_run(runs, corner, difference, gain, offset, log="servo_run.log"):
    folder = servo_records.run_folder(runs, corner, difference, 0.75)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}\n.param diff={difference / 1000!r}\n.param vcm=0.75\n")
    text = (CASES / log).read_text()
    text = re.sub(r"(?m)^offset_mv = \S+$", f"offset_mv = {offset}", text)
    text = re.sub(r"(?m)^gain = \S+$", f"gain = {gain}", text)
    (folder / "run.log").write_text(text)
    return folder


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")


def range_runs(folder):
    for corner, figures in COARSE.items():
        for difference, (gain, offset) in figures.items():
            log = "servo_run_saturated.log" if (corner, difference) in SATURATED else "servo_run.log"
            write_run(folder / "coarse", corner, difference, gain, offset, log=log)
    for difference, (gain, offset) in REFINED.items():
        write_run(folder / "refine_tt", "tt", difference, gain, offset)
    write_values(folder / "thd_tt" / "spec", ["servo_thd_record,tt diff=0.12 vcm=0.75,-80.5,dB,schematic",
                                              "servo_thd_record,tt diff=-0.07 vcm=0.75,-82.25,dB,schematic"])
    write_values(folder / "thd_fs_hot" / "spec", ["servo_thd_record,fs_hot diff=0.15 vcm=0.75,-70,dB,schematic",
                                                  "servo_thd_record,fs_hot diff=-0.15 vcm=0.75,-71,dB,schematic"])
    return folder


def points(corner):
    return [(float(difference), *figures) for difference, figures in COARSE[corner].items()]


def test_run_figures_from_the_log(tmp_path):
    folder = servo_records.run_folder(tmp_path, "tt", 50.0, 0.75)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param diff=0.05\n.param vcm=0.75\n.param diff=0.05\n.param vcm=0.75\n")
    shutil.copyfile(CASES / "servo_run.log", folder / "run.log")
    assert servo_records.read_run(folder, 50.0, 0.75) == (10.0068, -1.62365)


def test_saturated_run_keeps_its_figures(tmp_path):
    folder = write_run(tmp_path, "tt", 200, 9.98299, 336.813, log="servo_run_saturated.log")
    assert servo_records.read_run(folder, 200.0, 0.75) == (9.98299, 336.813)


@pytest.mark.parametrize("log, message", [("servo_run_garbled.log", "'-1.62365 mV' is not a number"),
                                          ("servo_run_aborted.log", "iteration limit reached")])
def test_broken_run_fails(tmp_path, log, message):
    folder = servo_records.run_folder(tmp_path, "tt", 50.0, 0.75)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(".param diff=0.05\n.param vcm=0.75\n")
    shutil.copyfile(CASES / log, folder / "run.log")
    with pytest.raises(SystemExit, match=message):
        servo_records.read_run(folder, 50.0, 0.75)


def test_run_of_another_difference_fails(tmp_path):
    folder = write_run(tmp_path, "tt", 50, 10.0, 1.0)
    (folder / "run.sp").write_text(".param diff=0.06\n.param vcm=0.75\n")
    with pytest.raises(SystemExit, match="does not set diff=0.05"):
        servo_records.read_run(folder, 50.0, 0.75)


def test_run_without_gain_fails(tmp_path):
    folder = write_run(tmp_path, "tt", 50, 10.0, 1.0)
    (folder / "run.log").write_text((CASES / "servo_run.log").read_text().replace("gain = 10.0068\n", ""))
    with pytest.raises(SystemExit, match="no gain"):
        servo_records.read_run(folder, 50.0, 0.75)


def test_range_ends_at_the_first_failure():
    largest, failed, reason = servo_records.walk(points("tt"), 1, *LIMITS)
    assert (largest[0], failed[0], reason) == (100.0, 150.0, "gain")
    largest, failed, reason = servo_records.walk(points("tt"), -1, *LIMITS)
    assert (largest[0], failed[0], reason) == (-50.0, -100.0, "offset")


def test_range_does_not_depend_on_order():
    for sign in (1, -1):
        assert (servo_records.walk(list(reversed(points("tt"))), sign, *LIMITS)
                == servo_records.walk(points("tt"), sign, *LIMITS))


def test_range_that_fails_at_zero_is_empty():
    for sign in (1, -1):
        assert servo_records.walk(points("sf_cold"), sign, *LIMITS) == (None, (0.0, 10.0, 11.0), "offset")


def test_range_over_the_whole_grid():
    assert servo_records.walk(points("fs_hot"), 1, *LIMITS) == ((150.0, 9.92, 9.0), None, "grid end")
    assert servo_records.walk(points("fs_hot"), -1, *LIMITS) == ((-150.0, 10.08, -9.5), None, "grid end")


def test_range_needs_a_zero_difference():
    with pytest.raises(SystemExit, match="zero difference"):
        servo_records.walk(points("tt")[1:], 1, *LIMITS)


def test_both_limits_are_named():
    assert servo_records.failure((10.0, 9.8, -12.0), *LIMITS) == "gain and offset"
    assert servo_records.failure((10.0, 10.2, 0.0), *LIMITS) == "gain"
    assert servo_records.failure((10.0, 10.0, 10.5), *LIMITS) == "offset"


def test_refining_points_lie_between_pass_and_failure():
    assert servo_records.refine_points(points("tt"), 1, 10.0, *LIMITS) == [110.0, 120.0, 130.0, 140.0]
    assert servo_records.refine_points(points("tt"), -1, 10.0, *LIMITS) == [-60.0, -70.0, -80.0, -90.0]
    assert servo_records.refine_points(points("sf_cold"), 1, 10.0, *LIMITS) == []
    assert servo_records.refine_points(points("fs_hot"), -1, 10.0, *LIMITS) == []


def range_command(command, runs, *extra):
    return run(command, "--corners", CORNERS, "--vcm", 0.75, "--grid", GRID, "--step", 0.01, "--runs", runs, *extra)


def test_refine_command(tmp_path):
    result = range_command("refine", range_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["tt 0.11,0.12,0.13,0.14,-0.06,-0.07,-0.08,-0.09"]


def test_edges_command(tmp_path):
    result = range_command("edges", range_runs(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["tt -0.07,0.12", "fs_hot -0.15,0.15"]


def test_range_record(tmp_path):
    record = tmp_path / "servo_range.csv"
    result = range_command("range", range_runs(tmp_path / "runs"), "--record", record)
    assert result.returncode == 0, result.stderr
    assert record.read_text().splitlines() == [
        "# generated by make servo-range",
        "corner,vcm,sign,largest_mv,gain,offset_mv,thd_db,limited_by,failed_at_mv",
        "tt,0.75,+,120,10.0800,5.000,-80.50,gain,130",
        "tt,0.75,-,70,9.9500,-9.000,-82.25,offset,80",
        "sf_cold,0.75,+,,,,,offset,0",
        "sf_cold,0.75,-,,,,,offset,0",
        "fs_hot,0.75,+,150,9.9200,9.000,-70.00,grid end,",
        "fs_hot,0.75,-,150,10.0800,-9.500,-71.00,grid end,",
    ]


def test_range_missing_run_fails(tmp_path):
    runs = range_runs(tmp_path / "runs")
    shutil.rmtree(servo_records.run_folder(runs / "coarse", "fs_hot", -100.0, 0.75))
    result = range_command("range", runs, "--record", tmp_path / "servo_range.csv")
    assert result.returncode != 0
    assert "fs_hot_diff_-0.1_vcm_0.75/run.sp" in result.stderr
    assert not (tmp_path / "servo_range.csv").exists()


def test_range_missing_refine_run_fails(tmp_path):
    runs = range_runs(tmp_path)
    shutil.rmtree(runs / "refine_tt")
    result = range_command("edges", runs)
    assert result.returncode != 0
    assert "refine_tt" in result.stderr


def test_range_missing_thd_fails(tmp_path):
    runs = range_runs(tmp_path)
    (runs / "thd_tt" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nservo_thd_record,tt diff=0.12 vcm=0.75,-80.5,dB,schematic\n")
    result = range_command("range", runs, "--record", tmp_path / "servo_range.csv")
    assert result.returncode != 0
    assert "missing figure: servo_thd_record at tt diff=-0.07" in result.stderr


def test_thd_printed_twice_must_agree(tmp_path):
    write_values(tmp_path, ["servo_thd_record,tt diff=0.12 vcm=0.75,-80.5,dB,schematic",
                            "servo_thd_record,tt diff=0.12 vcm=0.75,-81.5,dB,schematic"])
    table = servo_records.read_figures(tmp_path / "values.csv")
    with pytest.raises(SystemExit, match="printed twice"):
        servo_records.figure(table, "servo_thd_record", "tt", diff=0.12, vcm=0.75)


def test_garbled_values_fail(tmp_path):
    write_values(tmp_path, ["servo_thd_record,tt diff=0.12 vcm=0.75,-80.5 dB,dB,schematic"])
    with pytest.raises(SystemExit, match="'-80.5 dB' is not a number"):
        servo_records.read_figures(tmp_path / "values.csv")


# SETTLING RECORD

def test_settle_record(tmp_path):
    record = tmp_path / "servo_settle.csv"
    result = run("settle-record", "--corners", "tt,ss_cold_lowbias", "--vcm", 0.75, "--record", record, SETTLE_VALUES)
    assert result.returncode == 0, result.stderr
    assert record.read_text().splitlines() == [
        "# generated by make servo-settle",
        "corner,vcm,case,settle_s,end_mv,result",
        "tt,0.75,dc_step,2.7,-1.600,settled",
        "tt,0.75,overload,0.0012,-2.600,settled",
        "tt,0.75,shutdown,0.0004,-1.600,settled",
        "ss_cold_lowbias,0.75,dc_step,4.99,0.700,settled",
        "ss_cold_lowbias,0.75,overload,,-25.000,not settled in the run",
        "ss_cold_lowbias,0.75,shutdown,0.0009,-0.800,settled",
    ]


def settle_table(tmp_path, old, new):
    values = tmp_path / "values.csv"
    values.write_text(SETTLE_VALUES.read_text().replace(old, new))
    return servo_records.read_figures(values)


def test_settle_record_without_a_time_inside_the_band_fails(tmp_path):
    table = settle_table(tmp_path, "servo_settle_time,tt case=2.0 vcm=0.75,0.0012,s,schematic\n", "")
    with pytest.raises(SystemExit, match="tt overload: OUT ends within the band"):
        servo_records.settle_rows(table, ["tt"], 0.75, 10.0)


def test_settle_record_with_a_time_outside_the_band_fails(tmp_path):
    table = settle_table(tmp_path, "tt case=1.0 vcm=0.75,-1.6,mV", "tt case=1.0 vcm=0.75,-16,mV")
    with pytest.raises(SystemExit, match="tt dc_step: a settling time was printed"):
        servo_records.settle_rows(table, ["tt"], 0.75, 10.0)


def test_settle_record_missing_end_fails(tmp_path):
    table = settle_table(tmp_path, "servo_settle_end,tt case=3.0 vcm=0.75,-1.6,mV,schematic\n", "")
    with pytest.raises(SystemExit, match="missing figure: servo_settle_end at tt case=3"):
        servo_records.settle_rows(table, ["tt"], 0.75, 10.0)


def test_settle_record_missing_values_fails(tmp_path):
    result = run("settle-record", "--corners", "tt", "--vcm", 0.75, "--record", tmp_path / "servo_settle.csv",
                 tmp_path / "values.csv")
    assert result.returncode != 0
    assert not (tmp_path / "servo_settle.csv").exists()
