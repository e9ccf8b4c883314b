import csv
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import model_fit  # noqa: E402
import model_runs  # noqa: E402

SCRIPT = ROOT / "scripts" / "model_fit.py"
CASES = ROOT / "tests" / "cases"
LOG = CASES / "model_fit_command.log"
CARD = CASES / "model_fit_card.model"
CORNERS = ["tt", "sf_cold", "ss_cold_lowbias", "fs_hot", "ff_hot_highbias"]


def fit_run(folder, corners=CORNERS, log=None):
    for corner in corners:
        fit = folder / "spec" / "model" / corner
        fit.mkdir(parents=True)
        for name in ("header.spice", "cells.spice", "ina_dda.osdi"):
            (fit / name).write_text("")
        shutil.copyfile(CARD, fit / "ina_dda.model")
        (fit / "command.log").write_text(log if log is not None else LOG.read_text())
    return folder


def write(folder, corners=CORNERS):
    return subprocess.run([sys.executable, str(SCRIPT), "--corners", ",".join(corners), "--fits", str(folder),
                           "--record", str(folder / "model_fit.csv")], capture_output=True, text=True)


def test_parameters_in_the_log_order():
    logged = model_runs.read_parameter_lines(LOG)
    assert list(logged)[:5] == ["gm1", "gm2", "cubic1", "cubic2", "quad1"]
    assert logged["gm1"] == (2.81586e-05, "S")
    assert logged["vos"] == (-3.12455e-06, "V")
    assert logged["kf"] == (3.61297e-13, "V^2")
    assert len(logged) == 17


def test_record_is_read_by_the_datasheet(tmp_path):
    result = write(fit_run(tmp_path))
    assert result.returncode == 0, result.stderr
    fit = datasheet.read_fit(tmp_path / "model_fit.csv", CORNERS)
    assert fit["tt"]["a0"] == (393089.0, "V/V")
    assert fit["tt"]["quad1"] == (0.00274343, "1/V")
    assert fit["tt"]["cubic1"] == (-7.11497, "1/V^2")
    with open(tmp_path / "model_fit.csv", newline="") as handle:
        assert sum(1 for _ in csv.reader(handle)) == 1 + 17 * len(CORNERS)


def test_missing_parameter_line_fails(tmp_path):
    log = "".join(line for line in LOG.read_text().splitlines(True) if not line.startswith("parameter quad1 "))
    result = write(fit_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "quad1" in result.stderr
    assert not (tmp_path / "model_fit.csv").exists()


def test_log_without_parameters_fails(tmp_path):
    result = write(fit_run(tmp_path, log="model fit failed: openvaf failed\n"))
    assert result.returncode != 0
    assert "no parameter lines" in result.stderr


def test_garbled_value_fails(tmp_path):
    log = LOG.read_text().replace("parameter a0 393089 V/V", "parameter a0 39x089 V/V")
    result = write(fit_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "'39x089' is not a number" in result.stderr


def test_log_that_disagrees_with_the_card_fails(tmp_path):
    log = LOG.read_text().replace("parameter gm1 2.81586e-05 S", "parameter gm1 5.63172e-05 S")
    result = write(fit_run(tmp_path, log=log))
    assert result.returncode != 0
    assert "gm1" in result.stderr


def test_missing_corner_fails(tmp_path):
    result = write(fit_run(tmp_path, corners=CORNERS[:4]))
    assert result.returncode != 0
    assert "ff_hot_highbias" in result.stderr


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "card.model"
    path.write_text(CARD.read_text().replace("+ a0=", "+ a0 "))
    with pytest.raises(SystemExit):
        model_runs.read_card(path)


def test_spiceinit_must_set_hsa(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '/x' )\n")
    assert model_runs.spiceinit(tmp_path) == "set ngbehavior=hsa\n"
    (tmp_path / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
    with pytest.raises(SystemExit):
        model_runs.spiceinit(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("gain_1 = 10.0\n", "gain is missing for samples [2]"),
    ("gain_1 = 10.0\ngain_2 = abc\n", "'abc' is not a number"),
    ("gain_1 = 10.0\ngain_2 = nan\n", "'nan' is not finite"),
    ("gain_1 = 10.0\ngain_2 = 9.9\ngain_1 = 10.0\n", "gain_1 is printed twice"),
])
def test_printed_figures_must_be_whole(text, message):
    with pytest.raises(SystemExit, match=message.replace("[", r"\[").replace("]", r"\]")):
        model_runs.read_printed(text, ["gain"], 2)


def test_printed_figures_in_sample_order():
    text = "Note: op\ngain_2 = 9.9\noffset_mv_1 = -0.5\ngain_1 = 10.1\noffset_mv_2 = 0.25\n"
    assert model_runs.read_printed(text, ["gain", "offset_mv"], 2) == {"gain": [10.1, 9.9], "offset_mv": [-0.5, 0.25]}
