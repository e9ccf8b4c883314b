import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402
import model_runs  # noqa: E402
import thd_level  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "sf_cold", "ss_cold_lowbias", "fs_hot", "ff_hot_highbias"]


def write_wave(path, second, third, periods=6, points=3000):
    # Uneven steps, like a simulator's.
    steps = numpy.linspace(0.0, 1.0, periods * points)
    time = (steps + 0.3 / (periods * points) * numpy.sin(37.0 * steps)) * periods / 200.0
    phase = 2 * math.pi * 200 * time
    output = 0.25 * numpy.sin(phase) + second * numpy.sin(2 * phase + 0.4) + third * numpy.sin(3 * phase)
    numpy.savetxt(path, numpy.column_stack([time, 0.025 * numpy.sin(phase), time, output]))
    return path


def model_levels(offset=0.0):
    return {corner: {1.0: (-120.0 + offset, -121.0, -130.0), 50.0: (-88.0 + offset, -89.0, -96.0),
                     100.0: (-82.0 + offset, -83.0, -90.0)} for corner in CORNERS}


# HARMONICS

def test_harmonics_known_answer(tmp_path):
    # -40 dB second and -50 dB third: total 20 log10(sqrt(1e-4 + 1e-5)) = -39.586 dB.
    thd, hd2, hd3 = thd_level.harmonics(write_wave(tmp_path / "wave.txt", 0.0025, -0.00079057))
    assert thd == pytest.approx(-39.586, abs=0.01)
    assert hd2 == pytest.approx(-40.0, abs=0.01)
    assert hd3 == pytest.approx(-50.0, abs=0.01)


def test_harmonics_are_not_swapped(tmp_path):
    _, hd2, hd3 = thd_level.harmonics(write_wave(tmp_path / "wave.txt", 0.00025, 0.005))
    assert hd2 == pytest.approx(-60.0, abs=0.01)
    assert hd3 == pytest.approx(-33.98, abs=0.01)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SystemExit):
        thd_level.harmonics(tmp_path / "wave.txt")


def test_garbled_wave_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text((CASES / "wave_garbled.txt").read_text())
    with pytest.raises(SystemExit):
        thd_level.harmonics(path)


# TRANSISTORS

def transistor_run(folder, printed, second=0.0025):
    wave = folder / "spec" / "thd" / "tt_vcm_0.75"
    wave.mkdir(parents=True)
    write_wave(wave / "wave.txt", second, 0.0)
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nthd,tt vcm=0.75,{printed},dB,extracted\n")
    return folder


def test_transistor_figures_from_their_run(tmp_path):
    thd, hd2, hd3 = thd_level.transistor_figures(transistor_run(tmp_path, -40.0), "tt", 0.75)
    assert (thd, hd2) == (-40.0, pytest.approx(-40.0, abs=0.01))
    assert hd3 < -150


def test_transistor_record_that_disagrees_with_its_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="its run printed -46.000"):
        thd_level.transistor_figures(transistor_run(tmp_path, -46.0), "tt", 0.75)


def test_transistor_figure_missing_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing figure: thd at sf_cold"):
        thd_level.transistor_figures(transistor_run(tmp_path, -40.0), "sf_cold", 0.75)


# RECORD

def test_record_is_read_by_the_datasheet(tmp_path):
    transistors = {corner: (-87.5 - index, -88.0, -97.5) for index, corner in enumerate(CORNERS)}
    rows = thd_level.record_rows(model_levels(), transistors)
    assert rows[:4] == [["tt", "1", "-120.00", "model"], ["tt", "50", "-88.00", "model"],
                        ["tt", "100", "-82.00", "model"], ["tt", "50", "-87.50", "extracted"]]
    model_runs.write_csv(tmp_path / "thd_level.csv", thd_level.HEADER, rows)
    points = datasheet.read_thd_levels(tmp_path / "thd_level.csv", CORNERS)
    assert ("ff_hot_highbias", 50.0, -91.5, "extracted") in points
    assert len(points) == 4 * len(CORNERS)


def test_record_without_transistors_fails():
    with pytest.raises(SystemExit, match="no transistor THD at tt"):
        thd_level.record_rows(model_levels(), {})


def test_record_without_levels_fails():
    with pytest.raises(SystemExit, match="no model levels at tt"):
        thd_level.record_rows({"tt": {}}, {"tt": (-88.0, -89.0, -97.0)})


def test_table_marks_the_floor_and_the_difference():
    model = {"tt": model_levels()["tt"]}
    floor = {"tt": {1.0: -125.0, 50.0: -160.0, 100.0: -160.0}}
    lines = thd_level.table_lines(model, floor, {"tt": (-87.5, -88.0, -97.5)})
    assert len(lines) == 4
    assert lines[1].split()[-3:] == ["near", "the", "floor"]
    assert lines[2].split()[1:] == ["50", "-88.00", "-89.00", "-96.00", "-160.00", "-87.50", "-88.00", "-97.50",
                                    "-0.50"]
    assert lines[3].split()[1:] == ["100", "-82.00", "-83.00", "-90.00", "-160.00"]


# DECK

@pytest.fixture(scope="module")
def fit(model_fit_folder):
    return model_fit_folder(vos=0.0, quad1=0.0, cubic1=-8.0, cubic2=thd_level.LINEAR_CUBIC)


def test_deck_known_third_harmonic(fit, tmp_path):
    # A cubic term on port 1 alone passes to the output. For a differential amplitude A = 25 mV,
    # HD3 = |cubic1| A^2 / 4 and the fundamental is compressed by 3 |cubic1| A^2 / 4.
    folder, card = fit
    job = thd_level.model_job(tmp_path / "run", folder, "set ngbehavior=hsa\n", card, 0.75, 50.0, False)
    thd, hd2, hd3 = job()
    assert hd3 == pytest.approx(20 * math.log10(8.0 * 0.025**2 / 4), abs=0.2)
    assert hd2 < -150

    time, stimulus, response = fourier.read_record(tmp_path / "run" / "wave.txt")
    gain = fourier.signed_gain(time, stimulus, response, 200, 4)
    assert gain == pytest.approx(10 * (1 - 3 * 8.0 * 0.025**2 / 4), rel=5e-4)
    assert max(stimulus) == pytest.approx(0.025, rel=1e-3)


def test_deck_floor_without_the_cubic(fit, tmp_path):
    folder, card = fit
    job = thd_level.model_job(tmp_path / "run", folder, "set ngbehavior=hsa\n", card, 0.75, 50.0, True)
    thd, _, _ = job()
    assert thd < -150
