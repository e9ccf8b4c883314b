#!/usr/bin/env python3
"""Fit the Verilog-A model ina_dda from block runs at one corner, and compare it with the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
VCM_FIT = 0.75
VCM_ENDS = (0.75, 0.30)
PORT_SPAN = 0.04  # half-width of the transconductance fit, V
RAMP = 5e-3  # duration of each quarter of a transconductance ramp, s
LOOP_FLOOR = 0.3  # the pole fit ends where the loop gain first falls below this

PARAMETER_UNITS = {
    "gm1": "S", "gm2": "S", "cubic1": "1/V^2", "cubic2": "1/V^2", "quad1": "1/V", "gm1_cm": "1/V",
    "vos": "V", "kcm": "V/V", "vcm0": "V", "en": "V/sqrt(Hz)", "kf": "V^2/Hz^(1-af)", "af": "1",
    "a0": "V/V", "f1": "Hz", "f2": "Hz",
    "rout": "Ohm", "vsat": "V", "idd": "A", "cin_cm": "F", "cin_dm": "F",
}


class FitError(Exception):
    pass


# READING

def read_values(text, prefix="fit_"):
    """Lines 'fit_NAME = VALUE' that ngspice prints, as a dict of floats."""
    values = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise FitError(f"unreadable line: {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise FitError(f"unreadable value: {line!r}") from None
        if not math.isfinite(value):
            raise FitError(f"value is not finite: {line!r}")
        values[words[0][len(prefix):]] = value
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError("missing from the log: " + ", ".join(missing))
    return [values[name] for name in names]


def read_table(path, columns):
    """A wrdata file as an array of its rows. Complex vectors give real and imaginary columns."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise FitError(f"unreadable line in {path}: {line!r}") from None
    if not rows:
        raise FitError(f"{path} is empty")
    table = np.array(rows)
    if table.ndim != 2 or table.shape[1] < columns or not np.all(np.isfinite(table)):
        raise FitError(f"{path} does not hold {columns} finite columns")
    return table


# FITS

def fit_port(voltage, current, span=PORT_SPAN):
    """Transconductance and cubic term of i = g (v + cubic v^3) + even terms, over |v| <= span."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if inside.sum() < 9:
        raise FitError("too few points for a fifth-order fit")
    scale = span
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside] / scale, current[inside], 5)
    slope = coefficients[1] / scale
    third = coefficients[3] / scale**3
    if slope <= 0:
        raise FitError(f"transconductance {slope:.4g} S is not positive")
    return slope, third / slope


def fit_even_difference(voltage, current, gm, span=PORT_SPAN):
    """Quadratic term of port 1 less that of port 2, over gm, from both ports driven by the same voltage.

    Driven alone, each port sends its whole signal through the fold and mirror, whose even-order terms then
    show in each port with opposite signs. Driven together, the fold carries only the difference.
    """
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    inside = np.abs(voltage) <= span * (1 + 1e-9)
    if inside.sum() < 9:
        raise FitError("too few points for a fifth-order fit")
    coefficients = np.polynomial.polynomial.polyfit(voltage[inside] / span, current[inside], 5)
    return coefficients[2] / span**2 / gm


def fit_pole_pair(frequency, gain):
    """A0, f1 and f2 of gain = A0 / ((1 + j f / f1) (1 + j f / f2)), fitted on 1 / gain, relative weights."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    inverse = 1 / gain
    weight = 1 / np.abs(inverse)

    # 1 / gain = a + j b f - c f^2, with f scaled to keep the columns comparable
    scale = math.sqrt(frequency.min() * frequency.max())
    x = frequency / scale
    rows = np.concatenate([
        np.column_stack([np.ones_like(x), np.zeros_like(x), -x**2]),
        np.column_stack([np.zeros_like(x), x, np.zeros_like(x)]),
    ])
    target = np.concatenate([inverse.real, inverse.imag])
    weights = np.concatenate([weight, weight])
    (a, b, c), *_ = np.linalg.lstsq(rows * weights[:, None], target * weights, rcond=None)
    b, c = b / scale, c / scale**2
    if a <= 0 or b <= 0 or c <= 0:
        raise FitError(f"open-loop gain does not fit two left-half-plane poles "
                       f"(a={a:.3g}, b={b:.3g}, c={c:.3g})")

    # 1/f1 and 1/f2 are the roots of x^2 - (b/a) x + c/a
    total, product = b / a, c / a
    discriminant = total**2 - 4 * product
    if discriminant < 0:
        raise FitError("open-loop poles fit as a complex pair")
    root = math.sqrt(discriminant)
    f1 = 2 / (total + root)
    f2 = 2 / (total - root)
    return 1 / a, f1, f2


def fit_noise(frequency, density):
    """en, kf and af of density^2 = en^2 + kf / f^af, fitted with relative weights.

    The blocks' noise falls more slowly than 1/f below the corner, so af is scanned from 0.5 to 1.5 and en^2
    and kf are solved for at each step.
    """
    frequency = np.asarray(frequency, float)
    power = np.asarray(density, float) ** 2
    if np.any(power <= 0):
        raise FitError("noise density is not positive")
    best = None
    for exponent in np.linspace(0.5, 1.5, 1001):
        rows = np.column_stack([np.ones_like(frequency), frequency**-exponent]) / power[:, None]
        (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(frequency), rcond=None)
        residual = float(np.sum((rows @ [white, flicker] - 1) ** 2))
        if white >= 0 and flicker >= 0 and (best is None or residual < best[0]):
            best = (residual, white, flicker, exponent)
    if best is None:
        raise FitError("noise does not fit white plus flicker")
    _, white, flicker, exponent = best
    return math.sqrt(white), flicker, float(exponent)


def input_capacitance(differential, common, frequency=1e3):
    """C from each input to ground and C between the inputs, from the input current of two drives.

    Each drive is (imaginary part of the current into INP, V(INP), V(INN)), with the voltages real, and
    I = j w [C_cm V(INP) + C_dm (V(INP) - V(INN))].
    """
    omega = 2 * math.pi * frequency
    current, inp, inn = common
    if inp == 0 or abs(inn - inp) > 1e-3 * abs(inp):
        raise FitError("the common-mode drive is not equal on both inputs")
    c_cm = current / (omega * inp)
    current, inp, inn = differential
    if inp == inn:
        raise FitError("the differential drive is zero")
    c_dm = (current / omega - c_cm * inp) / (inp - inn)
    if c_cm <= 0 or c_dm <= 0:
        raise FitError(f"input capacitance is not positive (common {c_cm:.3g} F, differential {c_dm:.3g} F)")
    return c_cm, c_dm


def above(frequency, gain, floor):
    """The points from the lowest frequency up to where |gain| first falls below floor."""
    below = np.nonzero(np.abs(gain) < floor)[0]
    end = below[0] if below.size else len(gain)
    if end < 10:
        raise FitError(f"only {end} points above a gain of {floor:.3g}")
    return frequency[:end], gain[:end]


def worst_signed(errors):
    """The error furthest from zero, with its sign."""
    errors = list(errors)
    if not errors:
        raise FitError("no errors to compare")
    return max(errors, key=abs)


def gain_error_db(model_gain, transistor_gain):
    """Model's gain over the transistors', in dB. Both must be positive."""
    if model_gain <= 0 or transistor_gain <= 0:
        raise FitError(f"gain is not positive (model {model_gain:.4g}, transistors {transistor_gain:.4g})")
    return 20 * math.log10(model_gain / transistor_gain)


# RUNS

def render(name, **fields):
    """The text of model/NAME with its @FIELD@ marks filled in."""
    text = (MODEL / name).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"{name}: unfilled fields {left}")
    return text


def run_ngspice(folder, name):
    """Runs ngspice on folder/name and returns its output, kept beside the deck. An error message fails it."""
    deck = Path(folder) / name
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or "Error" in output or "error:" in output.lower():
        raise FitError(f"ngspice failed on {deck}, see {log}")
    return output


def simulate(folder, name, text):
    (folder / name).write_text(text)
    return run_ngspice(folder, name)


def compile_model(folder):
    target = folder / "ina_dda.osdi"
    target.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(MODEL / "ina_dda.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file() or target.stat().st_size == 0:
        raise FitError("openvaf failed:\n" + result.stdout + result.stderr)


def prepare(folder):
    """The run folder holds the corner's header and netlist under fixed names, as the decks include them."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise FitError(f"{variable} does not name a file")
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def fit_corner(folder, vdd):
    parameters = {"vcm0": VCM_FIT}
    port1_gm = {}
    offset = {}
    for vcm in VCM_ENDS:
        tag = f"{vcm:g}"

        full = vcm == VCM_FIT

        # operating point, and at the fit's common mode the loop, input capacitance and swing
        text = render("fit_loop.sp", vcm=vcm, full=int(full))
        op = read_values(simulate(folder, f"fit_loop_{tag}.sp", text))
        vgp, vgn, vfb, vout, vref, idd, divider, beta = need(
            op, "vgp", "vgn", "vfb", "vout", "vref", "idd", "divider_ohm", "divider_ratio")

        # transconductances with the outputs held; elsewhere only port 1's ramp is needed
        text = render("fit_gm.sp", vcm=vcm, vref=vref, vfb=vfb, vgp=vgp, vgn=vgn, vout=vout,
                      ramp=RAMP, step=RAMP / 100, stop=(23 if full else 5) * RAMP)
        simulate(folder, f"fit_gm_{tag}.sp", text)
        ramps = read_table(folder / "ramps.txt", 10)
        shutil.move(folder / "ramps.txt", folder / f"ramps_{tag}.txt")
        time, port1, port2, move, core, out = ramps[:, [0, 1, 3, 5, 7, 9]].T
        first = (time >= RAMP) & (time <= 5 * RAMP)
        second = (time >= 7 * RAMP) & (time <= 11 * RAMP)
        third = (time >= 13 * RAMP) & (time <= 17 * RAMP)
        fourth = (time >= 19 * RAMP) & (time <= 23 * RAMP)
        gm1, cubic1 = fit_port(port1[first], -core[first])
        port1_gm[vcm] = gm1
        offset[vcm] = (vout - vref) / 10

        if full:
            high, low = need(op, "swing_high", "swing_low")
            differential = need(op, "differential_current", "differential_inp", "differential_inn")
            common = need(op, "common_current", "common_inp", "common_inn")
            shutil.move(folder / "loop_gain.txt", folder / f"loop_gain_{tag}.txt")
            gm2, cubic2 = fit_port(port2[second], core[second])
            quad1 = fit_even_difference(port1[fourth], -core[fourth], gm1)
            output_conductance = -np.polyfit(move[third], out[third], 1)[0]
            if output_conductance <= 0:
                raise FitError(f"output conductance {output_conductance:.4g} S is not positive")
            # wrdata repeats the frequency before each vector
            loop = read_table(folder / f"loop_gain_{tag}.txt", 4)
            gain = (loop[:, 1] + 1j * loop[:, 3]) / beta
            a0, f1, f2 = fit_pole_pair(*above(loop[:, 0], gain, LOOP_FLOOR / beta))
            parameters["cin_cm"], parameters["cin_dm"] = input_capacitance(differential, common)
            parameters.update(gm1=gm1, gm2=gm2, cubic1=cubic1, cubic2=cubic2, quad1=quad1, a0=a0, f1=f1,
                              f2=f2, rout=1 / output_conductance, vsat=max(vdd - high, low), idd=idd)
            noise_divider = divider

    # noise with the divider made noiseless, at the fit's common mode
    text = render("fit_noise.sp", vcm=VCM_FIT, rtop=0.9 * noise_divider, rbottom=0.1 * noise_divider)
    simulate(folder, "fit_noise.sp", text)
    table = read_table(folder / "noise.txt", 2)
    parameters["en"], parameters["kf"], parameters["af"] = fit_noise(table[:, 0], table[:, 1])

    # offset and its common-mode leak, and gm1 against the common mode
    low_vcm, high_vcm = min(VCM_ENDS), max(VCM_ENDS)
    parameters["vos"] = offset[VCM_FIT]
    parameters["kcm"] = (offset[high_vcm] - offset[low_vcm]) / (high_vcm - low_vcm)
    parameters["gm1_cm"] = (port1_gm[high_vcm] - port1_gm[low_vcm]) / (high_vcm - low_vcm) / port1_gm[VCM_FIT]
    return parameters


def model_card(parameters):
    lines = [".model ina_dda_fit ina_dda"]
    for name in PARAMETER_UNITS:
        lines.append(f"+ {name}={parameters[name]:.9g}")
    return "\n".join(lines) + "\n"


def compare(folder):
    errors = []
    for vcm in VCM_ENDS:
        tag = f"{vcm:g}"
        gains = {}
        for circuit in ("model", "transistors"):
            text = render(f"gain_{circuit}.sp", vcm=vcm, root=ROOT)
            gains[circuit], = need(read_values(simulate(folder, f"gain_{circuit}_{tag}.sp", text)), "gain")
        error = gain_error_db(gains["model"], gains["transistors"])
        print(f"vcm {vcm:g} V: model {gains['model']:.5f}, transistors {gains['transistors']:.5f}, "
              f"error {error:+.4f} dB")
        errors.append(error)
    return worst_signed(errors)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        prepare(folder)
        compile_model(folder)
        parameters = fit_corner(folder, vdd)
        (folder / "ina_dda.model").write_text(model_card(parameters))
        for name, unit in PARAMETER_UNITS.items():
            print(f"parameter {name} {parameters[name]:.6g} {unit}")
        error = compare(folder)

        # bandwidth and noise, printed beside the ac and noise rows and not judged
        text = render("checks_model.sp", vcm=VCM_FIT, root=ROOT)
        values = read_values(simulate(folder, "checks_model.sp", text))
        bandwidth, noise = need(values, "bw_khz", "noise_uvrms")
        print(f"model at vcm {VCM_FIT:g} V: bandwidth {bandwidth:.2f} kHz, "
              f"noise {noise:.3f} uVrms from 0.5 to 500 Hz")
    except FitError as problem:
        print(f"model fit failed: {problem}", file=sys.stderr)
        return 1
    print(f"gain_error_db = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
