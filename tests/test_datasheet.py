import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

SCRIPT = ROOT / "doc" / "datasheet.py"
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "datasheet_values.csv"
RECORDS = CASES / "datasheet_records"
CORNERS = ["tt", "sf_cold", "ss_cold_lowbias", "fs_hot", "ff_hot_highbias"]


def write_values(folder, text):
    path = folder / "values.csv"
    path.write_text(text)
    return datasheet.read_values([path])


def run_folder(folder, text):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    return folder


def generate(run, records=RECORDS, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), "--records", str(records),
                           "--out", str(run), *extra], capture_output=True, text=True)


# PICKING

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(tmp_path, order):
    lines = ["gain,sf_cold vcm=0.3,9.93,V/V,schematic", "gain,ff_hot_highbias vcm=0.3,10.07,V/V,schematic",
             "gain,tt vcm=0.3,10.0,V/V,schematic"]
    values = write_values(tmp_path, "\n".join(["row,where,value,unit,netlist", *lines[::order]]) + "\n")
    found = datasheet.characteristic(values, "gain")
    assert (found.least, found.typical, found.greatest) == (9.93, 10.0, 10.07)


def test_known_answer():
    values = datasheet.read_values([VALUES])
    gain = datasheet.characteristic(values, "gain")
    assert gain.least == 9.95
    assert gain.greatest == 10.06
    assert gain.typical == pytest.approx(10.0, abs=1e-9)

    thd = datasheet.characteristic(values, "thd")
    assert (thd.least, thd.typical, thd.greatest) == (-85.0, -80.0, -70.0)

    supply = datasheet.characteristic(values, "supply_current")
    assert (supply.least, supply.typical, supply.greatest) == (None, 28.5, None)


def test_samples_give_the_spread():
    values = datasheet.read_values([VALUES])
    offset = datasheet.characteristic(values, "offset")
    assert offset.least == -1.5
    assert offset.greatest == 1.2
    assert offset.typical == pytest.approx(0.1, abs=1e-9)
    assert datasheet.where_text(offset.places, CORNERS) == "3 mismatch samples at tt, vcm 0.30 and 0.75 V"


def test_table_lines():
    values = datasheet.read_values([VALUES])
    specs = datasheet.read_limits(datasheet.LIMITS)["spec"]
    about = {spec["name"]: spec["about"] for spec in specs}
    lines = {line["parameter"]: line for line in datasheet.spec_lines(values, specs, CORNERS, "extracted core", True)}
    assert len(lines) == len(specs) - 3
    assert about["function_typical"] not in lines and about["noise_stretch"] not in lines

    assert lines[about["noise"]]["limit"] == "at most 5 (stretch at most 3)"
    assert lines[about["startup"]]["conditions"] == "tt, sf_cold, VDD ramp 1 us and 1 ms"
    assert lines[about["gain"]]["conditions"] == "tt, sf_cold, ff_hot_highbias, vcm 0.30 and 0.75 V"
    assert lines[about["gain"]]["source"] == "extracted core, `signoff run signoff/ina.toml`"

    agreement = lines[about["model_agreement"]]
    assert agreement["source"].startswith("model minus extracted core")
    assert (agreement["least"], agreement["typical"], agreement["greatest"]) == (-0.04, 0.02, 0.02)


def test_records():
    corners = CORNERS
    thd = datasheet.read_thd_levels(RECORDS / "thd_level.csv", corners)
    yields = datasheet.read_yield(RECORDS / "yield.csv", corners)
    thd_line, yield_line = datasheet.record_lines(thd, yields, corners)
    assert (thd_line["least"], thd_line["typical"], thd_line["greatest"]) == (-74.0, -70.0, -66.0)
    assert thd_line["parameter"].startswith("THD for 100 mVpp")
    assert (yield_line["least"], yield_line["typical"], yield_line["greatest"]) == (94.0, 99.0, 100.0)
    fit = datasheet.read_fit(RECORDS / "model_fit.csv", corners)
    assert fit["sf_cold"]["a0"] == (2e5, "V/V")


def test_numbers():
    assert datasheet.number(10.0) == "10"
    assert datasheet.number(9.98765) == "9.988"
    assert datasheet.number(1.1e-6) == "1.1e-6"
    assert datasheet.number(1.234e-8, "") == "1.23e-8"
    assert datasheet.number(1.65e-4) == "0.000165"
    assert datasheet.number(2e5) == "2e5"
    assert datasheet.number(None) == "–"


# FAILURES

def test_missing_values_file(tmp_path):
    result = generate(tmp_path)
    assert result.returncode != 0
    assert "values.csv" in result.stderr


@pytest.mark.parametrize("row", ["bandwidth", "model_agreement", "cmrr_stretch"])
def test_missing_row(tmp_path, row):
    text = "".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith(f"{row},"))
    result = generate(run_folder(tmp_path, text))
    assert result.returncode != 0
    assert f"missing row: {row}" in result.stderr


def test_garbled_value(tmp_path):
    text = VALUES.read_text().replace("thd,sf_cold vcm=0.75,-70.0,", "thd,sf_cold vcm=0.75,abc,")
    result = generate(run_folder(tmp_path, text))
    assert result.returncode != 0
    assert "'abc' is not a number" in result.stderr


@pytest.mark.parametrize("name", ["thd_level.csv", "yield.csv", "model_fit.csv"])
def test_missing_record(tmp_path, name):
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    (records / name).unlink()
    result = generate(run_folder(tmp_path / "run", VALUES.read_text()), records)
    assert result.returncode != 0
    assert name in result.stderr


def test_garbled_record(tmp_path):
    records = tmp_path / "records"
    shutil.copytree(RECORDS, records)
    path = records / "thd_level.csv"
    path.write_text(path.read_text().replace("tt,100,-70.0,model", "tt,100,abc,model"))
    result = generate(run_folder(tmp_path / "run", VALUES.read_text()), records)
    assert result.returncode != 0
    assert "'abc' is not a number" in result.stderr


def test_missing_curve(tmp_path):
    run = run_folder(tmp_path, VALUES.read_text())
    (run / "netlists").mkdir()
    for block in datasheet.DRAWN:
        (run / "netlists" / f"{block}.spice").write_text("")
    result = generate(run)
    assert result.returncode != 0
    assert "gain_curve.txt" in result.stderr
    assert not (run / "datasheet.md").exists()


def test_layout_source(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for block in datasheet.DRAWN:
        (netlists / f"{block}.spice").write_text("")
    assert datasheet.layout_source(tmp_path) == "extracted layout"
    (netlists / "ina_div.spice").unlink()
    with pytest.raises(SystemExit):
        datasheet.layout_source(tmp_path)
    (netlists / "ina_div.schematic.spice").write_text("")
    with pytest.raises(SystemExit):
        datasheet.layout_source(tmp_path)
    for block in datasheet.DRAWN:
        (netlists / f"{block}.spice").unlink(missing_ok=True)
        (netlists / f"{block}.schematic.spice").write_text("")
    assert datasheet.layout_source(tmp_path) == "schematic"


def test_curve_must_match_its_run(tmp_path):
    path = tmp_path / "gain_curve.txt"
    path.write_text(" frequency magnitude phase_deg\n 10 10.0 0\n 1000 10.0 0\n")
    frequency, magnitude, _ = datasheet.read_curve(path, ["magnitude", "phase_deg"])
    datasheet.check_curve(path, frequency, magnitude, 100.0, 10.0, 0.01)
    with pytest.raises(SystemExit):
        datasheet.check_curve(path, frequency, magnitude, 100.0, 5.0, 0.01)


def test_without_model_still_needs_every_other_row(tmp_path):
    text = "".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith("model_agreement,"))
    result = generate(run_folder(tmp_path / "run", text), tmp_path / "no_records", "--without-model")
    assert result.returncode != 0
    assert "no netlist of ina_core" in result.stderr

    text = "".join(line for line in text.splitlines(True) if not line.startswith("thd,"))
    result = generate(run_folder(tmp_path / "other", text), tmp_path / "no_records", "--without-model")
    assert result.returncode != 0
    assert "missing row: thd" in result.stderr


# ROWS OF OUR OWN

def test_own_rows_are_marked():
    values = datasheet.read_values([VALUES])
    own = datasheet.read_own_rows(datasheet.CONFIG)
    assert [row["name"] for row in own] == list(datasheet.OWN_ROWS)
    lines = {line["name"]: line for line in datasheet.spec_lines(values, own, CORNERS, "extracted core", True)}
    assert lines["psrr_50hz"]["limit"] == "at least 80 (own target)"
    assert lines["psrr_1khz"]["limit"] == "at least 70 (own target)"
    assert (lines["psrr_1khz"]["least"], lines["psrr_1khz"]["greatest"]) == (85.0, 85.0)
    assert lines["psrr_vss_50hz"]["limit"] == "at least 80 (own target)"
    assert lines["psrr_vss_1khz"]["limit"] == "at least 70 (own target)"
    assert (lines["psrr_vss_50hz"]["least"], lines["psrr_vss_50hz"]["greatest"]) == (90.0, 90.0)
    vss = lines["psrr_vss_1khz"]
    assert (vss["least"], vss["typical"], vss["greatest"]) == (72.5, 75.0, 75.0)
    assert vss["conditions"] == "5 corners, vcm 0.30 and 0.75 V"
    assert lines["shutdown_current"]["limit"] == "at most 50 at tt (own target)"
    assert lines["wake_time"]["greatest"] == 300.0


def test_config_without_own_rows(tmp_path):
    path = tmp_path / "ina.toml"
    path.write_text('include = "signoff/ina.limits.toml"\n')
    with pytest.raises(SystemExit, match="no own row psrr_50hz"):
        datasheet.read_own_rows(path)


@pytest.mark.parametrize("row", ["psrr_1khz", "psrr_vss_50hz"])
def test_missing_own_row(tmp_path, row):
    text = "".join(line for line in VALUES.read_text().splitlines(True) if not line.startswith(f"{row},"))
    result = generate(run_folder(tmp_path, text))
    assert result.returncode != 0
    assert f"missing row: {row}" in result.stderr


# RAIL REJECTION CURVES
# The rows at tt, vcm 0.75 V: VDD 100 dB at 50 Hz and 85 dB at 1 kHz, VSS 90 dB and 75 dB. At fs_hot the VSS
# row reads 72.5 dB at 1 kHz.

PSRR_HEADER = " frequency psrr_vdd_curve_db psrr_vss_curve_db\n"


def psrr_curve(folder, text):
    path = folder / "psrr_curve.txt"
    path.write_text(text)
    return path


def test_psrr_curves_known_answer(tmp_path):
    values = datasheet.read_values([VALUES])
    path = psrr_curve(tmp_path, PSRR_HEADER + " 10 105 95\n 50 100 90\n 1000 85 75\n 10000 70 60\n")
    frequency, rails = datasheet.read_psrr_curves(path, values, "tt", "vcm=0.75")
    assert list(frequency) == [10, 50, 1000, 10000]
    assert list(rails["psrr_vdd_curve_db"]) == [105, 100, 85, 70]
    assert list(rails["psrr_vss_curve_db"]) == [95, 90, 75, 60]
    with pytest.raises(SystemExit, match="reads 75 at 1000 Hz, its run printed 72.5"):
        datasheet.read_psrr_curves(path, values, "fs_hot", "vcm=0.75")


@pytest.mark.parametrize("text", [" frequency psrr_vdd_curve_db\n 50 100\n 1000 85\n",
                                  " frequency psrr_curve_db\n 50 100\n 1000 85\n",
                                  " frequency psrr_vss_curve_db psrr_vdd_curve_db\n 50 90 100\n 1000 75 85\n",
                                  PSRR_HEADER + " 50 100\n 1000 85\n"])
def test_psrr_curves_without_the_vss_column(tmp_path, text):
    values = datasheet.read_values([VALUES])
    with pytest.raises(SystemExit, match="psrr_curve.txt: expected"):
        datasheet.read_psrr_curves(psrr_curve(tmp_path, text), values, "tt", "vcm=0.75")


@pytest.mark.parametrize("text, message", [
    (" 50 100 100\n 1000 85 85\n", "reads 100 at 50 Hz, its run printed 90"),
    (" 50 100 90\n 1000 85 37.5\n", "reads 37.5 at 1000 Hz, its run printed 75"),
    (" 50 90 90\n 1000 75 75\n", "reads 90 at 50 Hz, its run printed 100"),
    (" 50 100 90\n 1000 85 abc\n", "a value is not a number"),
])
def test_psrr_curve_must_match_its_rows(tmp_path, text, message):
    values = datasheet.read_values([VALUES])
    with pytest.raises(SystemExit, match=message):
        datasheet.read_psrr_curves(psrr_curve(tmp_path, PSRR_HEADER + text), values, "tt", "vcm=0.75")


def test_psrr_plot(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    values = datasheet.read_values([VALUES])
    path = psrr_curve(tmp_path, PSRR_HEADER + " 10 105 95\n 50 100 90\n 1000 85 75\n 10000 70 60\n")
    curves = {corner: datasheet.read_psrr_curves(path, values, corner, "vcm=0.75") for corner in CORNERS[:3]}
    targets = [(50.0, 80.0), (1000.0, 70.0)]
    datasheet.plot_psrr(curves, CORNERS[:3], targets, "schematic", tmp_path / "psrr.png")
    assert (tmp_path / "psrr.png").stat().st_size > 1000


# ROWS HELD AT TT, RECORDED AT EVERY CORNER

def shutdown_logs(spec_dir, figures):
    for (corner, setting), value in figures.items():
        folder = datasheet.run_folder(spec_dir, "shutdown", corner, setting)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(f"vdd = 1.8\nidd_sdn_na = {value}\nwake_gain = 10.0\n")


def shutdown_line(values):
    own = datasheet.read_own_rows(datasheet.CONFIG)
    lines = datasheet.spec_lines(values, own, CORNERS, "extracted core", True)
    return next(line for line in lines if line["name"] == "shutdown_current")


def every_setting(figures):
    return {(corner, setting): value for corner, value in zip(CORNERS, figures)
            for setting in ("vcm=0.3", "vcm=0.75")}


@pytest.mark.parametrize("order", [1, -1])
def test_every_corner_known_answer(tmp_path, order):
    values = datasheet.read_values([VALUES])
    logged = every_setting([0.0, *[0.06, 0.05, 865.0, 300.0][::order]])
    logged[("tt", "vcm=0.3")], logged[("tt", "vcm=0.75")] = 2.5, 2.6
    shutdown_logs(tmp_path, logged)
    line = datasheet.every_corner(shutdown_line(values), tmp_path, values, CORNERS)
    assert (line["least"], line["greatest"]) == (0.05, 865.0)
    assert line["typical"] == pytest.approx(2.55)
    assert line["conditions"] == "5 corners, vcm 0.30 and 0.75 V"


def test_every_corner_missing_log(tmp_path):
    values = datasheet.read_values([VALUES])
    logged = every_setting([2.5, 0.06, 0.05, 865.0, 300.0])
    logged[("tt", "vcm=0.75")] = 2.6
    del logged[("fs_hot", "vcm=0.75")]
    shutdown_logs(tmp_path, logged)
    with pytest.raises(SystemExit, match="fs_hot_vcm_0.75/run.log"):
        datasheet.every_corner(shutdown_line(values), tmp_path, values, CORNERS)


@pytest.mark.parametrize("text", ["idd_sdn_na = abc\n", "vdd = 1.8\n", "idd_sdn_na = 1\nidd_sdn_na = 2\n"])
def test_every_corner_garbled_log(tmp_path, text):
    values = datasheet.read_values([VALUES])
    logged = every_setting([2.5, 0.06, 0.05, 865.0, 300.0])
    logged[("tt", "vcm=0.75")] = 2.6
    shutdown_logs(tmp_path, logged)
    (datasheet.run_folder(tmp_path, "shutdown", "sf_cold", "vcm=0.3") / "run.log").write_text(text)
    with pytest.raises(SystemExit, match="sf_cold_vcm_0.3/run.log"):
        datasheet.every_corner(shutdown_line(values), tmp_path, values, CORNERS)


def test_every_corner_log_must_match_its_row(tmp_path):
    values = datasheet.read_values([VALUES])
    logged = every_setting([5.0, 0.06, 0.05, 865.0, 300.0])
    logged[("tt", "vcm=0.3")] = 2.5
    shutdown_logs(tmp_path, logged)
    with pytest.raises(SystemExit, match="the row printed 2.6"):
        datasheet.every_corner(shutdown_line(values), tmp_path, values, CORNERS)


# DC SERVO
# The servo rows are placed by two settings. At tt the corner reads 0.45 Hz (diff -0.05, vcm 0.3) and 0.44 Hz
# (diff +0.05, vcm 0.75), and over the corners 0.28 Hz (ss_cold_lowbias) to 0.72 Hz (ff_hot_highbias).

def servo_lines():
    values = datasheet.read_values([VALUES])
    own = datasheet.read_own_rows(datasheet.CONFIG)
    return {line["name"]: line for line in datasheet.spec_lines(values, own, CORNERS, "extracted core", True)}


def test_places_with_two_settings():
    values = datasheet.read_values([VALUES])
    assert values[("servo_offset", "tt", "diff=-0.05 vcm=0.3", None)] == [-3.5]
    assert values[("cmrr", "tt", "vcm=0.3", 2)] == [104.0]
    assert values[("supply_current", "tt", None, None)] == [28.5]
    assert datasheet.single(values, "servo_corner", "tt", "diff=0.05 vcm=0.75") == 0.44


@pytest.mark.parametrize("where", ["tt diff=-0.05  vcm=0.3", "tt diff-0.05 vcm=0.3", "tt vcm=0.3 sample"])
def test_garbled_place(tmp_path, where):
    with pytest.raises(SystemExit, match="values.csv:2: cannot read the place"):
        write_values(tmp_path, f"row,where,value,unit,netlist\nservo_offset,{where},-3.5,mV,schematic\n")


def test_difference_text():
    assert datasheet.setting_text("diff", ["0.05", "-0.05"]) == "DC difference -50 and +50 mV"
    assert datasheet.setting_text("diff", ["-0.05"]) == "DC difference -50 mV"
    assert datasheet.setting_text("diff", ["0.05", "0.0", "-0.02"]) == "DC difference -20, 0 and +50 mV"
    assert datasheet.setting_text("diff", ["0.0"]) == "no DC difference"
    assert datasheet.differences(["0.05", "-0.05"], "or") == "-50 or +50 mV"
    assert datasheet.setting_key(vcm="0.75", diff="0.05") == "diff=0.05 vcm=0.75"
    assert datasheet.run_folder("spec", "servo", "tt", "diff=-0.05 vcm=0.3").name == "tt_diff_-0.05_vcm_0.3"


def test_servo_conditions():
    lines = servo_lines()
    assert lines["servo_offset"]["conditions"] == ("tt, ss_cold_lowbias, ff_hot_highbias, vcm 0.30 and 0.75 V, "
                                                   "DC difference -50 and +50 mV, SERVO high")
    assert lines["servo_supply"]["conditions"] == "tt, vcm 0.30 and 0.75 V, DC difference -50 and +50 mV, SERVO high"
    assert lines["servo_psrr_vss_1khz"]["conditions"] == "tt, fs_hot, vcm 0.30 and 0.75 V, no DC difference, SERVO high"
    assert lines["psrr_vss_1khz"]["conditions"] == "5 corners, vcm 0.30 and 0.75 V"
    assert lines["servo_offset"]["limit"] == "-10 to 10 (own target)"
    assert lines["servo_supply"]["limit"] == "at most 35 at tt (own target)"
    peaking = lines["servo_buffer_peaking"]
    assert peaking["conditions"] == "tt, fs_hot, vcm 0.75 V, DC difference -50, 0 and +50 mV, SERVO high"
    assert (peaking["least"], peaking["typical"], peaking["greatest"]) == (1.0, pytest.approx(1.01), 1.08)
    assert peaking["limit"] == "at most 1.2 (own target)"


def test_servo_wide_rows_stand_alone():
    lines = servo_lines()
    assert lines["servo_offset"]["limit"] == "-10 to 10 (own target)"
    assert lines["servo_offset_wide"]["limit"] == "stretch -10 to 10 (own target)"
    assert "DC difference -300 and +300 mV" in lines["servo_gain_wide"]["conditions"]


def test_servo_rows_joined():
    lines = servo_lines()
    assert "servo_corner_tt" not in lines and "servo_noise_stretch" not in lines
    assert lines["servo_corner"]["limit"] == "0.05 to 1 (0.05 to 0.5 at tt) (own target)"
    assert lines["servo_noise"]["limit"] == "at most 5 (stretch at most 3) (own target)"
    corner = lines["servo_corner"]
    assert (corner["least"], corner["greatest"]) == (0.28, 0.72)
    assert corner["typical"] == pytest.approx(0.445)


@pytest.mark.parametrize("order", [1, -1])
def test_servo_worst_in_either_order(tmp_path, order):
    lines = ["servo_corner,tt diff=-0.05 vcm=0.3,0.45,Hz,schematic",
             "servo_corner,ss_cold_lowbias diff=0.05 vcm=0.75,0.28,Hz,schematic",
             "servo_corner,ff_hot_highbias diff=-0.05 vcm=0.75,0.72,Hz,schematic",
             "servo_corner,tt diff=0.05 vcm=0.75,0.43,Hz,schematic"]
    values = write_values(tmp_path, "\n".join(["row,where,value,unit,netlist", *lines[::order]]) + "\n")
    found = datasheet.characteristic(values, "servo_corner")
    assert (found.least, found.greatest) == (0.28, 0.72)
    assert found.typical == pytest.approx(0.44)
    line = {"name": "servo_corner", "places": found.places}
    assert datasheet.row_settings(line, "diff") == ["-0.05", "0.05"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    places = [("tt", "diff=-0.05 vcm=0.3", None), ("tt", "diff=0.03 vcm=0.3", None)][::order]
    assert datasheet.largest_difference({"name": "servo_offset", "places": places}) == 0.05
    places = [("tt", "diff=0.05 vcm=0.3", None), ("tt", "diff=-0.03 vcm=0.3", None)][::order]
    assert datasheet.largest_difference({"name": "servo_offset", "places": places}) == 0.05


def test_difference_without_diff():
    line = {"name": "servo_offset", "places": [("tt", "vcm=0.3", None), ("sf_cold", None, None)]}
    with pytest.raises(SystemExit, match="servo_offset has no figure with a setting diff"):
        datasheet.largest_difference(line)


def servo_document():
    values = datasheet.read_values([VALUES])
    limits = datasheet.read_limits(datasheet.LIMITS)
    specs = limits["spec"] + datasheet.read_own_rows(datasheet.CONFIG)
    inputs = {"limits": limits, "corners": CORNERS, "source": "extracted core",
              "lines": datasheet.spec_lines(values, specs, CORNERS, "extracted core", False),
              "pins": datasheet.read_pins(datasheet.TOP), "diagram": "ina", "ref": "0.7",
              "load_c": "10 pF", "load_r": "1 MOhm",
              "servo_range": datasheet.read_servo_range(RECORDS / "servo_range.csv", CORNERS),
              "servo_settle": datasheet.read_servo_settle(RECORDS / "servo_settle.csv")}
    return datasheet.document(inputs, False)


def test_servo_section():
    text = servo_document()
    assert text.index("## Shutdown") < text.index("## DC servo") < text.index("## Curves")
    section = " ".join(text[text.index("## DC servo"):text.index("## Curves")].split())
    assert "0.445 Hz at tt and 0.28 to 0.72 Hz over the locked corners" in section
    assert "With -50 or +50 mV between the inputs, OUT - REF settles at -4.4 to -1.2 mV" in section
    assert "3.07 uVrms at tt and at most 3.12 uVrms" in section
    assert "the servo draws at most 1.86 uA" in section
    assert "runs of `signoff run signoff/ina.toml` (extracted core)." in section
    assert "| tt | 160 / 120 | -80.34 / -80.05 | offset / offset |" in section

    conditions = " ".join(text[text.index("## Operating conditions"):text.index("## Electrical")].split())
    assert "With SERVO low, the inputs must be AC-coupled" in conditions
    assert "The servo rows are read with up to 50 mV between them" in conditions
    assert "| `SERVO` | input |" in text
    assert "`ina_servo`" in text and "datasheet_servo.png" in text


# HIGH-PASS CURVE
# A first-order high-pass with its corner at 0.44 Hz and 20 dB in band, 20 points a decade from 1 mHz.

def servo_curve(folder, corner_hz=0.44, header="frequency response_db"):
    frequency = np.logspace(-3, 4, 141)
    ratio = frequency / corner_hz
    response = 20 + 20 * np.log10(ratio / np.sqrt(1 + ratio ** 2))
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {f:.10e} {r:.10e}\n" for f, r in zip(frequency, response))
    (folder / "servo_curve.txt").write_text(f" {header}\n{rows}")
    return folder


def test_corner_known_answer(tmp_path):
    frequency, response = datasheet.read_curve(servo_curve(tmp_path) / "servo_curve.txt", ["response_db"])
    assert datasheet.corner_frequency("curve", frequency, response) == pytest.approx(0.44, rel=0.005)


@pytest.mark.parametrize("corner, setting, corner_hz", [("tt", "diff=0.05 vcm=0.75", 0.44),
                                                       ("ss_cold_lowbias", "diff=0.05 vcm=0.75", 0.28),
                                                       ("ff_hot_highbias", "diff=-0.05 vcm=0.3", 0.72)])
def test_servo_curve_matches_its_run(tmp_path, corner, setting, corner_hz):
    values = datasheet.read_values([VALUES])
    frequency, response = datasheet.read_servo_curve(servo_curve(tmp_path, corner_hz), values, corner, setting)
    assert len(frequency) == 141 and response[-1] == pytest.approx(20.0, abs=1e-3)


@pytest.mark.parametrize("corner_hz, message", [(0.88, "3 dB down at 0.88"), (0.22, "3 dB down at 0.22")])
def test_servo_curve_from_another_run(tmp_path, corner_hz, message):
    values = datasheet.read_values([VALUES])
    with pytest.raises(SystemExit, match=message + r".* Hz, its run printed a corner of 0.44 Hz"):
        datasheet.read_servo_curve(servo_curve(tmp_path, corner_hz), values, "tt", "diff=0.05 vcm=0.75")


def test_servo_curve_without_a_corner(tmp_path):
    frequency = np.logspace(-3, 4, 141)
    with pytest.raises(SystemExit, match="does not rise through 16.99 dB, 3 dB under its level at 100 Hz"):
        datasheet.corner_frequency("curve", frequency, np.full(frequency.shape, 20.0))
    falling = 20 - 10 * np.log10(1 + (frequency / 0.44) ** 2)
    with pytest.raises(SystemExit, match="does not rise through"):
        datasheet.corner_frequency("curve", frequency, falling)


def test_servo_curve_missing(tmp_path):
    values = datasheet.read_values([VALUES])
    with pytest.raises(SystemExit, match="tt_diff_0.05_vcm_0.75: no servo run folder"):
        datasheet.read_servo_curve(tmp_path / "tt_diff_0.05_vcm_0.75", values, "tt", "diff=0.05 vcm=0.75")
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit, match="servo_curve.txt"):
        datasheet.read_servo_curve(tmp_path / "empty", values, "tt", "diff=0.05 vcm=0.75")
    folder = servo_curve(tmp_path / "other")
    with pytest.raises(SystemExit, match="missing figure: servo_corner at fs_hot diff=-0.05 vcm=0.3"):
        datasheet.read_servo_curve(folder, values, "fs_hot", "diff=-0.05 vcm=0.3")


@pytest.mark.parametrize("change", ["header", "value", "rows"])
def test_servo_curve_garbled(tmp_path, change):
    values = datasheet.read_values([VALUES])
    folder = servo_curve(tmp_path, header="frequency magnitude" if change == "header" else "frequency response_db")
    path = folder / "servo_curve.txt"
    lines = path.read_text().splitlines(True)
    if change == "value":
        lines[40] = lines[40].split()[0] + " nan\n"
    if change == "rows":
        lines = lines[:2]
    path.write_text("".join(lines))
    with pytest.raises(SystemExit, match="servo_curve.txt: (expected|a value is not finite)"):
        datasheet.read_servo_curve(folder, values, "tt", "diff=0.05 vcm=0.75")


def test_servo_plot(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    frequency, response = datasheet.read_curve(servo_curve(tmp_path) / "servo_curve.txt", ["response_db"])
    datasheet.plot_servo({corner: (frequency, response) for corner in CORNERS}, CORNERS, "schematic",
                         tmp_path / "servo.png")
    assert (tmp_path / "servo.png").stat().st_size > 1000


# SERVO RECORDS

def test_servo_range_known_answer():
    ranges = datasheet.read_servo_range(RECORDS / "servo_range.csv", CORNERS)
    assert ranges[("tt", "+")] == (160.0, -80.34, "offset")
    assert ranges[("tt", "-")] == (120.0, -80.05, "offset")
    assert ranges[("sf_cold", "-")][2] == "gain and offset"
    assert ranges[("ss_cold_lowbias", "-")] == (None, None, "offset")
    assert ranges[("fs_hot", "-")] == (300.0, -71.18, "not reached on the grid")


def test_servo_range_table():
    ranges = datasheet.read_servo_range(RECORDS / "servo_range.csv", CORNERS)
    text = "\n".join(datasheet.servo_record_parts(ranges, [], CORNERS))
    assert "| tt | 160 / 120 | -80.34 / -80.05 | offset / offset |" in text
    assert "| ss_cold_lowbias | 160 / none |" in text
    assert "either way is not reached at any corner" in " ".join(text.split())
    wide = {**ranges, ("fs_hot", "+"): (300.0, -70.0, "offset")}
    text = " ".join("\n".join(datasheet.servo_record_parts(wide, [], CORNERS)).split())
    assert "either way is reached at fs_hot." in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("# generated by make servo-range\n", ""), "name the make target"),
    (lambda text: text.replace("largest_mv", "largest"), "expected the header"),
    (lambda text: text.replace("tt,0.75,+,160", "tt,0.75,*,160"), "sign '\\*' is not"),
    (lambda text: text.replace("-80.34,offset", "-80.34,slew"), "unknown limit"),
    (lambda text: text.replace("tt,0.75,+,160", "tt,0.75,+,-160"), "a range of"),
    (lambda text: text.replace("tt,0.75,+,160", "tt,0.75,+,1x0"), "'1x0' is not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("fs_hot,0.75,+")),
     "no range at fs_hot +"),
])
def test_servo_range_garbled(tmp_path, change, message):
    path = tmp_path / "servo_range.csv"
    path.write_text(change((RECORDS / "servo_range.csv").read_text()))
    with pytest.raises(SystemExit, match=message):
        datasheet.read_servo_range(path, CORNERS)


def test_servo_range_missing(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_servo_range(tmp_path / "servo_range.csv", CORNERS)


def test_servo_settle_known_answer():
    settles = datasheet.read_servo_settle(RECORDS / "servo_settle.csv")
    assert settles[0] == ("tt", "dc_step", 2.826)
    assert settles[1] == ("tt", "overload", 1.999e-05)
    assert settles[3] == ("ss_cold_lowbias", "dc_step", None)
    text = "\n".join(datasheet.servo_record_parts({(corner, sign): (1.0, -80.0, "offset")
                                                   for corner in CORNERS for sign in "+-"}, settles, CORNERS))
    assert "| tt | 50 mV step of the DC difference | 2.826 s |" in text
    assert "| tt | 1 V differential overload for 10 ms | 0.01999 ms |" in text
    assert "| tt | 100 ms in shutdown with 50 mV applied | 0.15 ms |" in text
    assert "| ss_cold_lowbias | 50 mV step of the DC difference | not within the run |" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dc_step,2.826", "dc_jump,2.826"), "unknown case"),
    (lambda text: text.replace("-1.622,settled", "-1.622,done"), "unknown result"),
    (lambda text: text.replace("# generated by make servo-settle\n", ""), "name the make target"),
    (lambda text: text.replace("dc_step,2.826", "dc_step,two"), "'two' is not a number"),
    (lambda text: text.replace("settle_s", "time_s"), "expected the header"),
])
def test_servo_settle_garbled(tmp_path, change, message):
    path = tmp_path / "servo_settle.csv"
    path.write_text(change((RECORDS / "servo_settle.csv").read_text()))
    with pytest.raises(SystemExit, match=message):
        datasheet.read_servo_settle(path)


# CMRR AGAINST THE DC DIFFERENCE
# The fixture has tt at -100, 0 and +100 mV (64.4, 137.0 and 64.5 dB, vcm 0.75 V) and one point at each other
# corner, 49.3 dB at fs_hot being the lowest.

def test_servo_cmrr_points():
    points = datasheet.read_servo_cmrr(datasheet.read_values([VALUES]), CORNERS)
    assert points[("tt", "0.75")] == [(-100.0, 64.4), (0.0, 137.0), (100.0, 64.5)]
    assert points[("tt", "0.3")] == [(100.0, 65.7)]
    assert min(value for found in points.values() for _, value in found) == 49.3


@pytest.mark.parametrize("order", [1, -1])
def test_servo_cmrr_points_in_either_order(tmp_path, order):
    lines = ["servo_cmrr_50hz,tt diff=0.1 vcm=0.75,70.0,dB,schematic",
             "servo_cmrr_50hz,tt diff=-0.1 vcm=0.75,60.0,dB,schematic"] + [
             f"servo_cmrr_50hz,{corner} diff=0.0 vcm=0.75,120.0,dB,schematic" for corner in CORNERS]
    values = write_values(tmp_path, "row,where,value,unit,netlist\n" + "\n".join(lines[::order]) + "\n")
    assert datasheet.read_servo_cmrr(values, CORNERS)[("tt", "0.75")] == [(-100.0, 60.0), (0.0, 120.0),
                                                                           (100.0, 70.0)]


def test_servo_cmrr_missing_corner(tmp_path):
    text = "".join(line + "\n" for line in VALUES.read_text().splitlines()
                   if not line.startswith("servo_cmrr_50hz,fs_hot"))
    values = write_values(tmp_path, text)
    with pytest.raises(SystemExit, match="no servo_cmrr_50hz at fs_hot"):
        datasheet.read_servo_cmrr(values, CORNERS)


def test_servo_cmrr_without_a_difference(tmp_path):
    values = write_values(tmp_path, VALUES.read_text().replace("servo_cmrr_50hz,tt diff=0.0 vcm=0.75",
                                                                 "servo_cmrr_50hz,tt vcm=0.75"))
    with pytest.raises(SystemExit, match="expected a locked corner, diff and vcm"):
        datasheet.read_servo_cmrr(values, CORNERS)


def test_servo_corner_of_zero_is_named():
    lines = servo_lines()
    corner = dict(lines["servo_corner"], least=0.0, least_positive=0.28)
    text = " ".join(datasheet.servo_paragraphs(dict(lines, servo_corner=corner), "run", "schematic")[0].split())
    assert "0.28 to 0.72 Hz over the locked corners wherever the servo holds OUT at REF" in text
    assert "the response has no corner, which the row reads as 0 Hz" in text
    plain = " ".join(datasheet.servo_paragraphs(lines, "run", "schematic")[0].split())
    assert "0.28 to 0.72 Hz over the locked corners." in plain
