import pytest

import standin
from standin import read_figures

NAMES = ("idd_na", "iinp_na", "iinn_na", "iref_na", "iout_na", "ipin_na")
STANDIN = dict(idd_on=5e-6, idd_off=20e-9, iinp_off=0.3e-9, iinn_off=0.7e-9, iref_off=0.5e-9, iout_off=0.2e-9)


def run_bench(folder, **changes):
    setting = {**STANDIN, **changes}
    parameters = " ".join(f"{name}={value:g}" for name, value in setting.items())
    log = standin.run_bench(folder, "shutdown_op.sp", "ina_shutdown_op.spice", f"vdd=1.8 vcm=0.5 {parameters}")
    return read_figures(log, NAMES)


# KNOWN ANSWERS

def test_known_stand_in(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["idd_na"] == pytest.approx(20, rel=0.01)
    assert figures["iinp_na"] == pytest.approx(0.3, rel=0.01)
    assert figures["iinn_na"] == pytest.approx(0.7, rel=0.01)
    assert figures["iref_na"] == pytest.approx(0.5, rel=0.01)
    assert figures["iout_na"] == pytest.approx(0.2, rel=0.01)


def test_supply_current_scales(tmp_path):
    figures = run_bench(tmp_path, idd_off=40e-9)
    assert figures["idd_na"] == pytest.approx(40, rel=0.01)


def test_bench_holds_sdn_high(tmp_path):
    # With SDN low the stand-in draws its on current, so a bench that left SDN low would read 5000 nA.
    figures = run_bench(tmp_path, idd_on=1e-3)
    assert figures["idd_na"] == pytest.approx(20, rel=0.01)


@pytest.mark.parametrize("currents", [(0.3e-9, 0.7e-9, 0.5e-9, 0.2e-9), (0.7e-9, 0.3e-9, 0.5e-9, 0.2e-9),
                                      (0.3e-9, 0.5e-9, 0.7e-9, 0.2e-9), (0.3e-9, 0.5e-9, 0.2e-9, 0.7e-9),
                                      (-0.7e-9, 0.3e-9, 0.5e-9, 0.2e-9), (0.3e-9, 0.2e-9, 0.5e-9, -0.7e-9)])
def test_worst_pin_in_any_position(tmp_path, currents):
    iinp, iinn, iref, iout = currents
    figures = run_bench(tmp_path, iinp_off=iinp, iinn_off=iinn, iref_off=iref, iout_off=iout)
    assert figures["ipin_na"] == pytest.approx(0.7, rel=0.01)


# FAILURES

@pytest.mark.parametrize("drop", NAMES)
def test_missing_figure_fails(drop):
    log = "".join(f"{name} = 1.0\n" for name in NAMES if name != drop)
    with pytest.raises(AssertionError):
        read_figures(log, NAMES)


def test_garbled_figure_fails():
    log = "".join(f"{name} = {'0.O7' if name == 'iout_na' else '1.0'}\n" for name in NAMES)
    with pytest.raises(ValueError):
        read_figures(log, NAMES)
