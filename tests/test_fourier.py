import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "fourier.py"
CASES = ROOT / "tests" / "cases"


def write_wave(folder, stimulus, response, frequency=200.0, periods=6, points=3000, jitter=True):
    # Uneven steps, like a simulator's, so the resampling is exercised.
    steps = numpy.linspace(0.0, 1.0, periods * points)
    if jitter:
        steps = steps + 0.3 / (periods * points) * numpy.sin(37.0 * steps)
    time = steps * periods / frequency
    table = numpy.column_stack([time, stimulus(time), time, response(time)])
    numpy.savetxt(folder / "wave.txt", table)


def run(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figure(result, name):
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split(" = ")
    assert label == name
    return float(value)


def sine(amplitude, frequency, phase=0.0):
    return lambda time: amplitude * numpy.sin(2 * math.pi * frequency * time + phase)


def test_gain_positive(tmp_path):
    write_wave(tmp_path, sine(0.025, 100), lambda t: 0.7 + sine(0.25, 100)(t), frequency=100)
    assert figure(run(tmp_path, "gain", "100", "2"), "gain") == pytest.approx(10.0, rel=1e-4)


def test_gain_inverted_reads_negative(tmp_path):
    write_wave(tmp_path, sine(0.025, 100), sine(-0.25, 100), frequency=100)
    assert figure(run(tmp_path, "gain", "100", "2"), "gain") == pytest.approx(-10.0, rel=1e-4)


def test_gain_half(tmp_path):
    write_wave(tmp_path, sine(0.025, 100), sine(0.0625, 100), frequency=100)
    assert figure(run(tmp_path, "gain", "100", "2"), "gain") == pytest.approx(2.5, rel=1e-4)


def test_thd_known_harmonics(tmp_path):
    # -40 dB second and -50 dB third harmonic: total 20 log10(sqrt(1e-4 + 1e-5)) = -39.586 dB.
    def response(time):
        return (0.25 * numpy.sin(2 * math.pi * 200 * time) + 0.0025 * numpy.sin(4 * math.pi * 200 * time + 0.3)
                + 0.00079057 * numpy.sin(6 * math.pi * 200 * time))
    write_wave(tmp_path, sine(0.025, 200), response)
    assert figure(run(tmp_path, "thd", "200", "4"), "thd_db") == pytest.approx(-39.586, abs=0.01)


def test_thd_pure_sine_is_far_below_limit(tmp_path):
    write_wave(tmp_path, sine(0.025, 200), sine(0.25, 200), jitter=False)
    assert figure(run(tmp_path, "thd", "200", "4"), "thd_db") < -100.0


def test_record_shorter_than_window_fails(tmp_path):
    write_wave(tmp_path, sine(0.025, 200), sine(0.25, 200), periods=2)
    assert run(tmp_path, "thd", "200", "4").returncode != 0


def test_missing_record_fails(tmp_path):
    assert run(tmp_path, "gain", "100").returncode != 0


def test_garbled_record_fails(tmp_path):
    (tmp_path / "wave.txt").write_text((CASES / "wave_garbled.txt").read_text())
    assert run(tmp_path, "gain", "100").returncode != 0


def test_nan_record_fails(tmp_path):
    write_wave(tmp_path, sine(0.025, 200), lambda t: numpy.full_like(t, numpy.nan))
    assert run(tmp_path, "thd", "200", "4").returncode != 0


def test_unknown_mode_fails(tmp_path):
    write_wave(tmp_path, sine(0.025, 200), sine(0.25, 200))
    assert run(tmp_path, "level", "200").returncode != 0
