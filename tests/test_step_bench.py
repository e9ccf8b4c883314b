import math

import pytest

import standin
from standin import read_figures

NAMES = ("step_v", "overshoot_rise_pct", "overshoot_fall_pct", "step_overshoot_pct")


def read_step(log):
    return read_figures(log, NAMES)


def run_bench(folder, damping_rise, damping_fall, gain=10.0):
    parameters = f"vdd=1.8 vcm=0.3 gain={gain} damping_rise={damping_rise} damping_fall={damping_fall}"
    return read_step(standin.run_bench(folder, "step.sp", "ina_step.spice", parameters))


def overshoot_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)) if damping < 1 else 0.0


# KNOWN ANSWERS

def test_known_overshoot(tmp_path):
    figures = run_bench(tmp_path, 0.5, 0.5)
    assert figures["step_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["overshoot_rise_pct"] == pytest.approx(overshoot_pct(0.5), abs=0.1)
    assert figures["overshoot_fall_pct"] == pytest.approx(overshoot_pct(0.5), abs=0.1)
    assert figures["step_overshoot_pct"] == pytest.approx(16.30, abs=0.1)


def test_damped_step_reads_no_overshoot(tmp_path):
    figures = run_bench(tmp_path, 1.2, 1.2)
    assert figures["step_overshoot_pct"] == pytest.approx(0, abs=0.01)


def test_half_the_step_reads_the_same_percentage(tmp_path):
    figures = run_bench(tmp_path, 0.7, 0.7, gain=5.0)
    assert figures["step_v"] == pytest.approx(0.25, abs=1e-3)
    assert figures["step_overshoot_pct"] == pytest.approx(overshoot_pct(0.7), abs=0.1)


@pytest.mark.parametrize("rise, fall", [(0.5, 0.7), (0.7, 0.5)])
def test_worse_edge_in_either_order(tmp_path, rise, fall):
    figures = run_bench(tmp_path, rise, fall)
    assert figures["overshoot_rise_pct"] == pytest.approx(overshoot_pct(rise), abs=0.1)
    assert figures["overshoot_fall_pct"] == pytest.approx(overshoot_pct(fall), abs=0.1)
    assert figures["step_overshoot_pct"] == pytest.approx(overshoot_pct(0.5), abs=0.1)


# FAILURES

@pytest.mark.parametrize("log", ["step_v = 0.5\n", "step_v = 0.5\novershoot_rise_pct = abc\n",
                                 "step_v = 0.5\novershoot_rise_pct = 1\novershoot_fall_pct = 1\n"
                                 "step_overshoot_pct = 1\nstep_overshoot_pct = 2\n",
                                 "step_v = 0.5\novershoot_rise_pct = 1\novershoot_fall_pct = nan\n"
                                 "step_overshoot_pct = 1\n"])
def test_missing_garbled_or_doubled_figure_fails(log):
    with pytest.raises((AssertionError, ValueError)):
        read_step(log)
