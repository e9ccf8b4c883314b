import math
import pathlib
import sys

import numpy as np
import pytest

import standin
from standin import CASES, read_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

# Each rail figure, with the stand-in's term for its rail and its frequency.
FIGURES = {"psrr_50hz_db": ("supply", 50.0), "psrr_1khz_db": ("supply", 1e3),
           "psrr_vss_50hz_db": ("ground", 50.0), "psrr_vss_1khz_db": ("ground", 1e3)}
NAMES = tuple(FIGURES)
GAINS = ("differential_gain_50hz", "differential_gain_1khz")
CURVES = ["psrr_vdd_curve_db", "psrr_vss_curve_db"]
# A rail with no term at all would divide by zero, so a rail that a test leaves alone couples 1e-9 V/V,
# 200 dB below the gain of 10. The gain's pole lies far above the sweep unless a test sets it.
FLOOR = 1e-9
DEFAULTS = dict(gain=10.0, supply=FLOOR, supply_hp=0.0, ground=FLOOR, ground_hp=0.0, corner_hz=1e3,
                gain_pole_hz=1e12)


def read_psrr(log, names=NAMES):
    return read_figures(log, names)


def run_bench(folder, **setting):
    parameters = " ".join(f"{name}={value}" for name, value in dict(DEFAULTS, **setting).items())
    log = standin.run_bench(folder, "psrr.sp", "ina_supply.spice", f"vdd=1.8 vcm=0.3 {parameters}")
    return read_psrr(log, NAMES + GAINS)


def differential_gain(frequency, **setting):
    setting = dict(DEFAULTS, **setting)
    return abs(setting["gain"] / (1 + 1j * frequency / setting["gain_pole_hz"]))


def rail_gain(frequency, rail, **setting):
    """OUT - REF per volt on a rail: rail is the stand-in's term, supply for VDD or ground for VSS."""
    setting = dict(DEFAULTS, **setting)
    x = 1j * frequency / setting["corner_hz"]
    return abs(setting[rail] + setting[f"{rail}_hp"] * x / (1 + x))


def expected_db(frequency, rail, **setting):
    return 20 * math.log10(differential_gain(frequency, **setting) / rail_gain(frequency, rail, **setting))


def assert_figures(figures, **setting):
    for name, (rail, at) in FIGURES.items():
        assert figures[name] == pytest.approx(expected_db(at, rail, **setting), abs=0.1), name


# KNOWN ANSWERS

@pytest.mark.parametrize("supply", [1e-3, -1e-3, 3.2e-5, -3.2e-5, 0.5])
def test_known_flat_supply_gain(tmp_path, supply):
    figures = run_bench(tmp_path, supply=supply)
    assert figures["psrr_50hz_db"] == pytest.approx(expected_db(50, "supply", supply=supply), abs=0.1)
    assert figures["psrr_1khz_db"] == pytest.approx(expected_db(1e3, "supply", supply=supply), abs=0.1)
    assert_figures(figures, supply=supply)


@pytest.mark.parametrize("ground", [1e-3, -1e-3, 3.2e-5, -3.2e-5, 0.5])
def test_known_flat_ground_gain(tmp_path, ground):
    # Moving the chip's VSS moves VDD with it, so the VDD figures stay at the floor's 200 dB.
    figures = run_bench(tmp_path, ground=ground)
    assert figures["psrr_vss_50hz_db"] == pytest.approx(expected_db(50, "ground", ground=ground), abs=0.1)
    assert figures["psrr_vss_1khz_db"] == pytest.approx(expected_db(1e3, "ground", ground=ground), abs=0.1)
    assert figures["psrr_50hz_db"] == pytest.approx(200, abs=0.1)
    assert figures["psrr_1khz_db"] == pytest.approx(200, abs=0.1)


def test_vdd_leaves_the_vss_figures(tmp_path):
    alone = run_bench(tmp_path, ground=1e-5)
    setting = dict(ground=1e-5, supply=1e-3, supply_hp=-3e-3, corner_hz=2e3)
    both = run_bench(tmp_path, **setting)
    assert_figures(both, **setting)
    assert both["psrr_50hz_db"] == pytest.approx(expected_db(50, "supply", supply=1e-3), abs=0.1)
    for name in ("psrr_vss_50hz_db", "psrr_vss_1khz_db"):
        assert both[name] == pytest.approx(alone[name], abs=0.01)
        assert both[name] == pytest.approx(120, abs=0.1)


@pytest.mark.parametrize("rail", ["supply", "ground"])
def test_twice_the_rail_gain_is_6_db_less(tmp_path, rail):
    once = run_bench(tmp_path, **{rail: 1e-3})
    twice = run_bench(tmp_path, **{rail: 2e-3})
    for name, (term, _) in FIGURES.items():
        change = 20 * math.log10(2) if term == rail else 0
        assert once[name] - twice[name] == pytest.approx(change, abs=0.05), name


@pytest.mark.parametrize("rail", ["supply", "ground"])
@pytest.mark.parametrize("sign", [1, -1])
def test_rising_rail_gain(tmp_path, rail, sign):
    # A flat part and a high-pass part, as in the amplifier, where the two figures differ.
    setting = {rail: sign * 1e-4, f"{rail}_hp": sign * 3e-3, "corner_hz": 2e3}
    figures = run_bench(tmp_path, **setting)
    assert_figures(figures, **setting)
    low, high = [name for name, (term, _) in FIGURES.items() if term == rail]
    assert figures[low] - figures[high] > 10


@pytest.mark.parametrize("rail", ["supply", "ground"])
def test_opposite_signs_cancel_at_high_frequency(tmp_path, rail):
    # -1e-3 flat and +1e-3 through the high-pass leave 1e-3 / (1 + j f / fc): the bench must keep the phase.
    figures = run_bench(tmp_path, **{rail: -1e-3, f"{rail}_hp": 1e-3, "corner_hz": 1e3})
    name = "psrr_1khz_db" if rail == "supply" else "psrr_vss_1khz_db"
    assert figures[name] == pytest.approx(80 + 10 * math.log10(2), abs=0.1)


# REFERRED TO THE INPUT

def test_the_differential_gain_refers_each_rail(tmp_path):
    ten = run_bench(tmp_path, gain=10, supply=1e-3, ground=2e-4)
    five = run_bench(tmp_path, gain=5, supply=1e-3, ground=2e-4)
    for name in NAMES:
        assert ten[name] - five[name] == pytest.approx(20 * math.log10(2), abs=0.05), name
    assert_figures(five, gain=5, supply=1e-3, ground=2e-4)


def test_a_falling_gain_is_divided_out_at_the_same_frequency(tmp_path):
    # With the gain's pole at 1 kHz, the gain at 1 kHz is 3 dB below the gain at 50 Hz or 100 Hz, so a bench
    # that took the gain at another frequency would be 3 dB off at 1 kHz.
    setting = dict(gain_pole_hz=1e3, supply=1e-3, ground=-2e-4)
    figures = run_bench(tmp_path, **setting)
    assert figures["differential_gain_50hz"] == pytest.approx(differential_gain(50, **setting), rel=1e-4)
    assert figures["differential_gain_1khz"] == pytest.approx(10 / math.sqrt(2), rel=1e-4)
    assert_figures(figures, **setting)
    flat = dict(setting, gain_pole_hz=DEFAULTS["gain_pole_hz"])
    for name, rail in (("psrr_1khz_db", "supply"), ("psrr_vss_1khz_db", "ground")):
        assert figures[name] == pytest.approx(expected_db(1e3, rail, **flat) - 10 * math.log10(2), abs=0.1)
        for wrong_hz in (50, 100):
            wrong = 20 * math.log10(differential_gain(wrong_hz, **setting) / rail_gain(1e3, rail, **setting))
            assert wrong - figures[name] > 2.9


# CURVES

def test_curves_match_the_printed_points(tmp_path):
    # Unequal rails and a falling gain, so a swapped column or a single gain for the sweep fails.
    setting = dict(supply=1e-4, supply_hp=3e-3, ground=-2e-4, ground_hp=5e-3, corner_hz=2e3, gain_pole_hz=1e3)
    figures = run_bench(tmp_path, **setting)
    frequency, vdd_curve, vss_curve = datasheet.read_curve(tmp_path / "psrr_curve.txt", CURVES)
    assert frequency[0] == pytest.approx(1) and frequency[-1] == pytest.approx(1e5)
    assert len(frequency) == 51
    assert np.diff(np.log10(frequency)) == pytest.approx(0.1)
    for curve, rail in ((vdd_curve, "supply"), (vss_curve, "ground")):
        for name, (term, at) in FIGURES.items():
            if term == rail:
                value = float(np.interp(math.log10(at), np.log10(frequency), curve))
                assert value == pytest.approx(figures[name], abs=0.1), name
        assert curve == pytest.approx([expected_db(f, rail, **setting) for f in frequency], abs=0.01)
    assert abs(vdd_curve[-1] - vss_curve[-1]) > 3


# FAILURES

@pytest.mark.parametrize("garble", [None, ("psrr_vss_1khz_db = 78.3", "psrr_vss_1khz_db = 7B.3")])
def test_garbled_figure_fails(garble):
    log = (CASES / "psrr_garbled.log").read_text()
    if garble:
        assert garble[0] in log
        log = log.replace("8O.1", "80.1").replace(*garble)
    with pytest.raises(ValueError):
        read_psrr(log)


FOUR = "psrr_50hz_db = 84.1\npsrr_1khz_db = 71.0\npsrr_vss_50hz_db = 90.2\npsrr_vss_1khz_db = 75.3\n"


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "psrr_50hz_db = 84.1\npsrr_1khz_db = 71.0\n",
                                 FOUR.replace("psrr_vss_1khz_db = 75.3\n", ""),
                                 FOUR + "psrr_1khz_db = 72.0\n", FOUR + "psrr_vss_50hz_db = 90.2\n",
                                 FOUR.replace("71.0", "nan"), FOUR.replace("75.3", "inf")])
def test_missing_or_doubled_figure_fails(log):
    read_psrr(FOUR)
    with pytest.raises(AssertionError):
        read_psrr(log)
