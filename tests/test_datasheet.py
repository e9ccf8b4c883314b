import pathlib
import shutil
import subprocess
import sys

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
    (run / "netlists" / "ina_core.spice").write_text("")
    result = generate(run)
    assert result.returncode != 0
    assert "gain_curve.txt" in result.stderr
    assert not (run / "datasheet.md").exists()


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
