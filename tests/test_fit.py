import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# TRANSCONDUCTANCE

def test_port_recovers_gm_and_cubic():
    voltage = np.linspace(-0.04, 0.04, 161)
    current = 28e-6 * (voltage - 7.1 * voltage**3) + 3e-9 + 2e-6 * voltage**2
    gm, cubic = fit.fit_port(voltage, current)
    assert gm == pytest.approx(28e-6, rel=1e-6)
    assert cubic == pytest.approx(-7.1, rel=1e-4)


def test_port_ignores_points_beyond_the_span():
    voltage = np.linspace(-0.1, 0.1, 401)
    current = 20e-6 * (voltage - 5 * voltage**3)
    current[np.abs(voltage) > 0.05] = 1.0
    gm, cubic = fit.fit_port(voltage, current)
    assert gm == pytest.approx(20e-6, rel=1e-6)
    assert cubic == pytest.approx(-5, rel=1e-4)


def test_even_difference_is_recovered():
    voltage = np.linspace(-0.04, 0.04, 161)
    current = 28e-6 * (2e-3 * voltage + 0.0027 * voltage**2 - 0.01 * voltage**3)
    assert fit.fit_even_difference(voltage, current, 28e-6) == pytest.approx(0.0027, rel=1e-6)
    assert fit.fit_even_difference(voltage, -current, 28e-6) == pytest.approx(-0.0027, rel=1e-6)


def test_port_with_swapped_sign_fails():
    voltage = np.linspace(-0.04, 0.04, 161)
    with pytest.raises(fit.FitError):
        fit.fit_port(voltage, -28e-6 * voltage)


def test_port_with_too_few_points_fails():
    with pytest.raises(fit.FitError):
        fit.fit_port([-0.01, 0, 0.01], [-1e-7, 0, 1e-7])


# POLES

def test_pole_pair_is_recovered():
    frequency = np.logspace(0, 5.5, 111)
    gain = 3.9e5 / ((1 + 1j * frequency / 1.12) * (1 + 1j * frequency / 2.5e5))
    a0, f1, f2 = fit.fit_pole_pair(frequency, gain)
    assert a0 == pytest.approx(3.9e5, rel=1e-6)
    assert f1 == pytest.approx(1.12, rel=1e-6)
    assert f2 == pytest.approx(2.5e5, rel=1e-6)


def test_pole_pair_with_inverted_gain_fails():
    frequency = np.logspace(0, 5, 101)
    gain = -3.9e5 / ((1 + 1j * frequency / 1.12) * (1 + 1j * frequency / 2.5e5))
    with pytest.raises(fit.FitError):
        fit.fit_pole_pair(frequency, gain)


def test_pole_fit_range_ends_at_first_low_point():
    frequency = np.logspace(0, 7, 141)
    gain = 1e5 / ((1 + 1j * frequency / 1.0) * (1 + 1j * frequency / 1e5))
    gain[frequency > 3e6] = 50  # a rise at high frequency, as feedthrough gives
    kept, _ = fit.above(frequency, gain, 1.0)
    assert kept.max() < 3e6
    assert np.all(np.abs(gain[: len(kept)]) >= 1.0)


# NOISE

@pytest.mark.parametrize("exponent", [1.0, 0.855])
def test_noise_recovers_white_and_flicker(exponent):
    frequency = np.logspace(np.log10(0.5), 4, 90)
    density = np.sqrt((80e-9) ** 2 + 3.6e-13 / frequency**exponent)
    en, kf, af = fit.fit_noise(frequency, density)
    assert en == pytest.approx(80e-9, rel=1e-6)
    assert kf == pytest.approx(3.6e-13, rel=1e-6)
    assert af == pytest.approx(exponent, abs=1e-9)


def test_noise_with_zero_density_fails():
    with pytest.raises(fit.FitError):
        fit.fit_noise([1, 10, 100], [1e-7, 0, 1e-7])


# INPUT CAPACITANCE

def test_input_capacitance_is_recovered():
    omega = 2 * math.pi * 1e3
    c_cm, c_dm = 3e-12, 7e-12
    common = (omega * c_cm * 0.9, 0.9, 0.9)
    differential = (omega * (c_cm * 0.45 + c_dm * 0.9), 0.45, -0.45)
    assert fit.input_capacitance(differential, common) == pytest.approx((c_cm, c_dm), rel=1e-9)


def test_input_capacitance_with_unequal_common_drive_fails():
    with pytest.raises(fit.FitError):
        fit.input_capacitance((1e-8, 0.5, -0.5), (1e-8, 1.0, 0.5))


def test_negative_input_capacitance_fails():
    with pytest.raises(fit.FitError):
        fit.input_capacitance((-1e-8, 0.5, -0.5), (1e-8, 1.0, 1.0))


# AGREEMENT

def test_gain_error_is_signed():
    assert fit.gain_error_db(10 * 10 ** (0.2 / 20), 10) == pytest.approx(0.2, abs=1e-9)
    assert fit.gain_error_db(10 * 10 ** (-0.2 / 20), 10) == pytest.approx(-0.2, abs=1e-9)


def test_gain_error_with_opposite_signs_fails():
    with pytest.raises(fit.FitError):
        fit.gain_error_db(10.0, -10.0)


@pytest.mark.parametrize("errors", [[0.03, -0.07], [-0.07, 0.03]])
def test_worst_error_in_either_order(errors):
    assert fit.worst_signed(errors) == -0.07


@pytest.mark.parametrize("errors", [[-0.02, 0.05], [0.05, -0.02]])
def test_worst_positive_error_in_either_order(errors):
    assert fit.worst_signed(errors) == 0.05


def test_no_errors_fails():
    with pytest.raises(fit.FitError):
        fit.worst_signed([])


# READING

def test_values_are_read_from_print_lines():
    text = "Note: something\nfit_gain = 9.99619e+00\nfit_vgp = 1.300988308572e+00\n"
    assert fit.read_values(text) == {"gain": 9.99619, "vgp": 1.300988308572}


@pytest.mark.parametrize("line", ["fit_gain = abc", "fit_gain = nan", "fit_gain 9.9", "fit_gain = 1 2"])
def test_garbled_value_fails(line):
    with pytest.raises(fit.FitError):
        fit.read_values(line + "\n")


def test_missing_value_fails():
    with pytest.raises(fit.FitError):
        fit.need({"gain": 10.0}, "gain", "vgp")


def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_table(tmp_path / "absent.txt", 2)


def test_garbled_table_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "fit_garbled.txt", 4)


def test_short_table_fails():
    with pytest.raises(fit.FitError):
        fit.read_table(CASES / "fit_garbled.txt", 12)


def test_unfilled_field_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("* deck\nalter @vinp[acmag] = 1\nv1 a 0 @VCM@\n")
    monkeypatch.setattr(fit, "MODEL", tmp_path)
    assert "v1 a 0 0.75" in fit.render("deck.sp", vcm=0.75)
    with pytest.raises(fit.FitError):
        fit.render("deck.sp")


def test_model_card_holds_every_parameter():
    parameters = {name: index + 0.5 for index, name in enumerate(fit.PARAMETER_UNITS)}
    card = fit.model_card(parameters)
    assert card.startswith(".model ina_dda_fit ina_dda")
    for name in fit.PARAMETER_UNITS:
        assert f"+ {name}=" in card
    del parameters["kf"]
    with pytest.raises(KeyError):
        fit.model_card(parameters)
