import math
import re

import pytest

import standin
from standin import read_figures

BOLTZMANN = 1.380649e-23
SERVO = ("offset_mv", "idd_ua", "iservo_ua", "gain", "corner_hz", "psrr_50hz_db", "psrr_1khz_db",
         "psrr_vss_50hz_db", "psrr_vss_1khz_db", "cmrr_50hz_db")
DEFAULTS = dict(gain=10.0, corner_hz=0.44, offset=0.0, supply=1e-9, ground=1e-9, common=1e-9, rnoise=1e3,
                quality=0.5)
DEVICE_CURRENTS_UA = 1 + 2 + 4 + 8 + 16 + 32 + 64 + 128


def run_bench(folder, bench, names, repeated=(), **setting):
    parameters = " ".join(f"{name}={value}" for name, value in dict(DEFAULTS, **setting).items())
    log = standin.run_bench(folder, bench, "ina_servo.spice", f"vdd=1.8 vcm=0.3 diff=0.05 {parameters}")
    figures = read_figures(log, names)
    for name in repeated:
        values = [float(value) for value in re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)]
        assert values and max(values) - min(values) <= 1e-5 * abs(values[0]), f"{name} printed as {values}"
        figures[name] = values[0]
    return figures


def high_pass(frequency, corner_hz):
    return frequency / math.hypot(frequency, corner_hz)


# SERVO BENCH

def test_servo_known_answers(tmp_path):
    figures = run_bench(tmp_path, "servo.sp", SERVO, offset=-0.004, supply=1e-4, ground=3e-4, corner_hz=5.0)
    assert figures["offset_mv"] == pytest.approx(-4.0 + 1e-4 * 1800, abs=1e-3)
    assert figures["iservo_ua"] == pytest.approx(DEVICE_CURRENTS_UA, rel=1e-3)
    assert figures["gain"] == pytest.approx(10 * high_pass(100, 5.0) ** 2, rel=1e-3)
    assert figures["corner_hz"] == pytest.approx(5.0, rel=0.02)
    for name, coupling, frequency in (("psrr_50hz_db", 1e-4, 50.0), ("psrr_1khz_db", 1e-4, 1e3),
                                      ("psrr_vss_50hz_db", 3e-4, 50.0), ("psrr_vss_1khz_db", 3e-4, 1e3)):
        expected = 20 * math.log10(10 * high_pass(frequency, 5.0) / coupling)
        assert figures[name] == pytest.approx(expected, abs=0.05), name


def test_servo_common_mode_known_answer(tmp_path):
    figures = run_bench(tmp_path, "servo.sp", SERVO, common=2e-4, corner_hz=5.0)
    expected = 20 * math.log10(10 * high_pass(50.0, 5.0) / 2e-4)
    assert figures["cmrr_50hz_db"] == pytest.approx(expected, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_servo_common_mode_rises_as_the_coupling_falls(tmp_path):
    (tmp_path / "strong").mkdir()
    (tmp_path / "weak").mkdir()
    strong = run_bench(tmp_path / "strong", "servo.sp", SERVO, common=1e-3)["cmrr_50hz_db"]
    weak = run_bench(tmp_path / "weak", "servo.sp", SERVO, common=1e-5)["cmrr_50hz_db"]
    assert weak - strong == pytest.approx(40.0, abs=0.05)


def test_servo_without_a_corner_prints_zero(tmp_path):
    figures = run_bench(tmp_path, "servo.sp", SERVO, corner_hz=1e-6, offset=0.002)
    assert figures["corner_hz"] == 0.0
    assert figures["offset_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gain"] == pytest.approx(10.0, rel=1e-3)


def test_servo_corner_and_sign(tmp_path):
    figures = run_bench(tmp_path, "servo.sp", SERVO, gain=-10.0, corner_hz=0.1, offset=0.006)
    assert figures["gain"] < -9.9
    assert figures["corner_hz"] == pytest.approx(0.1, rel=0.02)
    assert figures["offset_mv"] == pytest.approx(6.0, abs=1e-3)


# NOISE BENCH
# The stand-in's only noise is the resistor in series with INP, so the output noise is its density times the
# gain through the high-pass. The bench refers it to the gain at 100 Hz, not to the gain at each frequency.

def expected_noise_uvrms(resistance, corner_hz, low=0.5, high=500.0):
    density = 4 * BOLTZMANN * 300.15 * resistance
    band = (high - low) - corner_hz * (math.atan(high / corner_hz) - math.atan(low / corner_hz))
    return math.sqrt(density * band) / high_pass(100.0, corner_hz) * 1e6


@pytest.mark.parametrize("resistance, corner_hz", [(1e5, 50.0), (4e5, 0.44)])
def test_noise_known_answer(tmp_path, resistance, corner_hz):
    # print all repeats vn_uvrms after the echo, so both lines must agree.
    figures = run_bench(tmp_path, "servo_noise.sp", ("gain_100hz",), repeated=("vn_uvrms",), rnoise=resistance,
                        corner_hz=corner_hz)
    assert figures["gain_100hz"] == pytest.approx(10 * high_pass(100.0, corner_hz), rel=1e-3)
    assert figures["vn_uvrms"] == pytest.approx(expected_noise_uvrms(resistance, corner_hz), rel=0.01)


# BUFFER BENCH

@pytest.mark.parametrize("quality", [2.0, 0.5])
def test_buffer_peaking_known_answer(tmp_path, quality):
    figures = run_bench(tmp_path, "servo_buffer.sp", ("buffer_peaking",), quality=quality)
    expected = quality / math.sqrt(1 - 1 / (4 * quality ** 2)) if quality > math.sqrt(0.5) else 1.0
    assert figures["buffer_peaking"] == pytest.approx(expected, rel=0.01)
