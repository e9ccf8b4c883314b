import math

import pytest

import standin
from standin import CASES, read_figures

NAMES = ("idd_sdn_na", "wake_gain", "wake_time_us", "wake_bias_ratio", "wake_leg_ratio")
STANDIN = dict(gain=10.0, tau=20e-6, idd_on=5e-6, idd_off=20e-9, bias_shift=0.0, leg_share=0.0)


def read_shutdown(log):
    return read_figures(log, NAMES)


def run_bench(folder, vcm=0.5, **changes):
    setting = {**STANDIN, **changes}
    parameters = " ".join(f"{name}={value:g}" for name, value in setting.items())
    return standin.run_bench(folder, "shutdown.sp", "ina_shutdown.spice", f"vdd=1.8 vcm={vcm} {parameters}")


# KNOWN ANSWERS

def test_known_stand_in(tmp_path):
    figures = read_shutdown(run_bench(tmp_path))
    assert figures["idd_sdn_na"] == pytest.approx(20, rel=0.01)
    assert figures["wake_gain"] == pytest.approx(10, abs=0.01)
    assert figures["wake_time_us"] == pytest.approx(20 * math.log(100), rel=0.05)
    assert figures["wake_bias_ratio"] == pytest.approx(1, abs=1e-4)
    assert figures["wake_leg_ratio"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain", [10.0, 5.0, -10.0])
def test_signed_wake_gain(tmp_path, gain):
    figures = read_shutdown(run_bench(tmp_path, gain=gain))
    assert figures["wake_gain"] == pytest.approx(gain, abs=0.01)


@pytest.mark.parametrize("tau", [10e-6, 40e-6])
def test_wake_time_follows_the_settling(tmp_path, tau):
    figures = read_shutdown(run_bench(tmp_path, tau=tau))
    assert figures["wake_time_us"] == pytest.approx(tau * 1e6 * math.log(100), rel=0.05)


def test_supply_current_scales(tmp_path):
    once = read_shutdown(run_bench(tmp_path, idd_off=20e-9))
    twice = read_shutdown(run_bench(tmp_path, idd_off=40e-9))
    assert twice["idd_sdn_na"] / once["idd_sdn_na"] == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_bias_ratio_after_the_wake(tmp_path, shift):
    figures = read_shutdown(run_bench(tmp_path, bias_shift=shift))
    assert figures["wake_bias_ratio"] == pytest.approx(1 + shift, abs=1e-3)


def test_leg_ratio_after_the_wake(tmp_path):
    # The reference resistor holds 13 units and the leg one, so a leg drop of 0.5 % reads 6.5 %.
    figures = read_shutdown(run_bench(tmp_path, leg_share=0.005))
    assert figures["wake_leg_ratio"] == pytest.approx(0.065, rel=0.01)


# FAILURES

def test_slow_wake_reads_slow(tmp_path):
    # Settling with a 5 ms time constant is far from done 1 ms after the wake.
    figures = read_shutdown(run_bench(tmp_path, tau=5e-3))
    assert figures["wake_time_us"] > 1000
    assert figures["wake_gain"] == pytest.approx(10 * (1 - math.exp(-0.95 / 5)), rel=0.02)


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        read_shutdown((CASES / "shutdown_garbled.log").read_text())


@pytest.mark.parametrize("drop", NAMES)
def test_missing_figure_fails(drop):
    log = "".join(f"{name} = 1.0\n" for name in NAMES if name != drop)
    with pytest.raises(AssertionError):
        read_shutdown(log)
