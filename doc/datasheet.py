import argparse
import csv
import math
import pathlib
import re
import statistics
import sys
import textwrap
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from signoff_values import read_values, single  # noqa: E402

WHOLE_RUN = "signoff run signoff/ina.toml"
LIMITS = ROOT / "signoff" / "ina.limits.toml"
CONFIG = ROOT / "signoff" / "ina.toml"
RUN = ROOT / "build" / "signoff" / "ina"
RECORDS = ROOT / "doc" / "records"
OUT = ROOT / "doc"
TOP = ROOT / "cells" / "ina.spice"
AC_BENCH = ROOT / "benches" / "ac.sp"
README = ROOT / "README.md"
DRAWN = ("ina_core", "ina_bias", "ina_out", "ina_div", "ina_servo")
TYPICAL = "tt"
PLOT_VCM = "0.75"                # common mode of the corner overlays, the THD row's own
PLOT_DIFF = "0.1"                # DC difference of the servo curves

THD_HEADER = ["corner", "level_mvpp", "thd_db", "source"]
YIELD_HEADER = ["corner", "vcm", "samples", "passed", "seed"]
FIT_HEADER = ["corner", "parameter", "value", "unit"]
RANGE_HEADER = ["corner", "vcm", "sign", "largest_mv", "gain", "offset_mv", "thd_db", "limited_by", "failed_at_mv"]
SETTLE_HEADER = ["corner", "vcm", "case", "settle_s", "end_mv", "result"]
RANGE_GOAL_MV = 300.0
SETTLE_CASES = {"dc_step": "50 mV step of the DC difference", "overload": "1 V differential overload for 10 ms",
                "shutdown": "100 ms in shutdown with 50 mV applied"}
THD_SOURCES = ("model", "extracted")
OWN_ROWS = ("psrr_50hz", "psrr_1khz", "psrr_vss_50hz", "psrr_vss_1khz", "step_overshoot", "shutdown_current",
            "shutdown_current_corners", "shutdown_pin_current", "wake_gain", "wake_time",
            "servo_offset", "servo_gain", "servo_corner", "servo_corner_tt", "servo_current", "servo_supply",
            "servo_buffer_peaking", "servo_cmrr_50hz", "servo_psrr_50hz", "servo_psrr_1khz", "servo_psrr_vss_50hz",
            "servo_psrr_vss_1khz", "servo_noise", "servo_noise_stretch", "servo_offset_wide", "servo_gain_wide")
SERVO_CMRR_ROW = "servo_cmrr_50hz"
SERVO_BENCHES = ("servo", "servo_buffer", "servo_noise")  # benches that run with SERVO high
SETTING_ORDER = ("vcm", "diff")
EVERY_CORNER = {"shutdown_current": ("shutdown", "idd_sdn_na")}  # rows held at tt whose bench runs everywhere

PIN_TEXT = {
    "VDD": ("supply", "Positive supply"),
    "VSS": ("supply", "Ground and substrate"),
    "INP": ("input", "Non-inverting input, at the gate of pair A"),
    "INN": ("input", "Inverting input, at the gate of pair A"),
    "REF": ("input", "Output reference. OUT - REF = 10 (INP - INN). It takes the divider current and 10 pF of the "
                     "ground-cancelling capacitor through the divider's switch, whose divider side (FOOT) pair B "
                     "senses with SERVO low. With SERVO high it also takes the servo attenuator's current through "
                     "that switch (about 0.5 uA at 100 mV of DC difference). The servo's 200 pF integrator "
                     "capacitor returns to REF"),
    "OUT": ("output", "Class-AB output, which also drives the feedback divider. High impedance in shutdown"),
    "SDN": ("input", "Shutdown, a CMOS level referred to VDD. High turns every branch off, low turns the "
                     "amplifier on"),
    "SERVO": ("input", "DC servo, a CMOS level referred to VDD. High turns the servo on, low holds it, which is the "
                       "AC-coupled mode of the specification"),
}

BLOCKS = [
    ("ina_bias", "Constant-gm beta multiplier on res_high_po with cascoded mirrors, a start-up leg and the SDN "
                 "inverter. In shutdown it cuts the reference and pulls every bias line to its off rail"),
    ("ina_gm", "Pair A (INP, INN) and pair B (FB and its reference gate), pfet_01v8_lvt with split cascoded tails "
               "and Rdeg"),
    ("ina_fc", "Folded cascode with NMOS sink stacks, a low-voltage PMOS cascode mirror, a class-AB replica and a "
               "copy of Cc from FOLDB that cancels the ground current of Cc. The copy returns to the core's port "
               "REFC, which the top level ties to the foot of the divider"),
    ("ina_core", "`ina_gm` and `ina_fc`, drawn as one matched core. Its port REF is pair B's reference gate, which "
                 "`ina_servo` drives, and REFC returns the copy of Cc"),
    ("ina_out", "Monticelli class-AB output stage with 2 x 5 pF Miller compensation, whose gates are pulled off "
                "in shutdown"),
    ("ina_div", "Nine-to-one divider of ten matched 50 kOhm res_high_po units, opened by a switch in shutdown"),
    ("ina_servo", "DC servo. A picoampere transconductor integrates OUT - REF onto 200 pF of cap_mim_m3_1, and a "
                  "two-stage buffer drives a 3:1 attenuator onto pair B's reference gate. Hold and mode switches "
                  "set by SERVO tie that gate to the foot of the divider and hold the integrator"),
    ("ina", "Top cell"),
]

# Each column of the psrr bench's curve file, with the rows it must pass through at 50 Hz and 1 kHz.
PSRR_CURVES = {"psrr_vdd_curve_db": (("psrr_50hz", 50.0), ("psrr_1khz", 1000.0)),
               "psrr_vss_curve_db": (("psrr_vss_50hz", 50.0), ("psrr_vss_1khz", 1000.0))}
RAIL_STYLES = {"psrr_vdd_curve_db": ("VDD", "-"), "psrr_vss_curve_db": ("VSS", "--")}

CORNER_COLOURS = {"tt": "black", "sf_cold": "tab:blue", "ss_cold_lowbias": "tab:purple",
                  "fs_hot": "tab:red", "ff_hot_highbias": "tab:orange"}


# READING

def fail(message):
    raise SystemExit(f"datasheet: {message}")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        fail(f"{path}: {error}")


def read_limits(path):
    limits = read_toml(path)
    if not limits.get("corner") or not limits.get("spec"):
        fail(f"{path}: no corners or no rows")
    return limits


def read_own_rows(path):
    """Rows of our own in the configuration that describe the part, marked as our own targets."""
    specs = {spec["name"]: spec for spec in read_toml(path).get("spec", [])}
    for name in OWN_ROWS:
        if name not in specs:
            fail(f"{path}: no own row {name}")
    return [dict(specs[name], own=True) for name in OWN_ROWS]


def logged_figure(path, name):
    """The one value that a bench printed as 'name = number' in its log."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{path}: expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        fail(f"{path}: '{found[0]}' is not a number")
    if not math.isfinite(value):
        fail(f"{path}: {name} is {found[0]}")
    return value


def read_table(path, header, generated=False):
    """A CSV record. A generated one starts with a comment line that names the make target that wrote it."""
    try:
        with open(path, newline="") as handle:
            text = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    first = 1
    if generated:
        if not text or not text[0].startswith("# generated by make "):
            fail(f"{path}: the first line must name the make target that wrote it")
        text, first = text[1:], 2
    lines = list(csv.reader(text))
    if not lines or lines[0] != header:
        fail(f"{path}: expected the header {','.join(header)}")
    if len(lines) < 2:
        fail(f"{path}: no records")
    for number, fields in enumerate(lines[1:], start=first + 1):
        if len(fields) != len(header):
            fail(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
    return [(number, dict(zip(header, fields))) for number, fields in enumerate(lines[1:], start=first + 1)]

def number_of(path, line, text, kind=float):
    try:
        value = kind(text)
    except ValueError:
        fail(f"{path}:{line}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{path}:{line}: '{text}' is not finite")
    return value


def known_corner(path, line, corner, corners):
    if corner not in corners:
        fail(f"{path}:{line}: '{corner}' is not a locked corner")
    return corner


def read_thd_levels(path, corners):
    points = []
    for line, record in read_table(path, THD_HEADER):
        if record["source"] not in THD_SOURCES:
            fail(f"{path}:{line}: source '{record['source']}' is neither model nor extracted")
        points.append((known_corner(path, line, record["corner"], corners),
                       number_of(path, line, record["level_mvpp"]),
                       number_of(path, line, record["thd_db"]), record["source"]))
    for corner in corners:
        if sum(1 for point in points if point[0] == corner and point[3] == "model") < 2:
            fail(f"{path}: fewer than two model levels at {corner}")
    return points


def read_yield(path, corners):
    records = []
    for line, record in read_table(path, YIELD_HEADER):
        samples = number_of(path, line, record["samples"], int)
        passed = number_of(path, line, record["passed"], int)
        if samples < 1 or not 0 <= passed <= samples:
            fail(f"{path}:{line}: {passed} passed of {samples} samples")
        records.append((known_corner(path, line, record["corner"], corners),
                        number_of(path, line, record["vcm"]), samples, passed, record["seed"]))
    missing = [corner for corner in corners if corner not in {record[0] for record in records}]
    if missing:
        fail(f"{path}: no yield at {', '.join(missing)}")
    return records


def read_servo_range(path, corners):
    ranges = {}
    for line, record in read_table(path, RANGE_HEADER, generated=True):
        corner = known_corner(path, line, record["corner"], corners)
        if record["sign"] not in ("+", "-"):
            fail(f"{path}:{line}: sign '{record['sign']}' is not + or -")
        if record["limited_by"] not in ("gain", "offset", "gain and offset", ""):
            fail(f"{path}:{line}: unknown limit '{record['limited_by']}'")
        limit = record["limited_by"] or "not reached on the grid"
        if record["largest_mv"] == "":
            ranges[(corner, record["sign"])] = (None, None, limit)
            continue
        largest = number_of(path, line, record["largest_mv"])
        if largest < 0:
            fail(f"{path}:{line}: a range of {largest} mV")
        ranges[(corner, record["sign"])] = (largest, number_of(path, line, record["thd_db"]), limit)
    missing = [f"{corner} {sign}" for corner in corners for sign in "+-" if (corner, sign) not in ranges]
    if missing:
        fail(f"{path}: no range at {', '.join(missing)}")
    return ranges


def read_servo_settle(path):
    settles = []
    for line, record in read_table(path, SETTLE_HEADER, generated=True):
        if record["case"] not in SETTLE_CASES:
            fail(f"{path}:{line}: unknown case '{record['case']}'")
        if record["result"] == "settled":
            time = number_of(path, line, record["settle_s"])
        elif record["result"] == "not settled in the run":
            time = None
        else:
            fail(f"{path}:{line}: unknown result '{record['result']}'")
        settles.append((record["corner"], record["case"], time))
    return settles


def read_fit(path, corners):
    fit = {}
    for line, record in read_table(path, FIT_HEADER):
        corner = known_corner(path, line, record["corner"], corners)
        parameters = fit.setdefault(corner, {})
        if record["parameter"] in parameters:
            fail(f"{path}:{line}: {record['parameter']} given twice at {corner}")
        parameters[record["parameter"]] = (number_of(path, line, record["value"]), record["unit"])
    for corner in corners:
        if corner not in fit:
            fail(f"{path}: no parameters at {corner}")
        if list(fit[corner]) != list(fit[corners[0]]):
            fail(f"{path}: {corner} does not list the parameters of {corners[0]}")
    return fit


def read_curve(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    if not lines or lines[0].split() != ["frequency", *names]:
        fail(f"{path}: expected the columns frequency {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        fail(f"{path}: expected at least two rows of {len(names) + 1} values")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: a value is not finite")
    return data.T


def read_pins(path):
    match = re.search(r"^\.subckt\s+ina\s+(.+)$", pathlib.Path(path).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        fail(f"{path}: no subckt ina")
    pins = match.group(1).split()
    if sorted(pins) != sorted(PIN_TEXT):
        fail(f"{path}: the pins of ina are {' '.join(pins)}, the datasheet describes {' '.join(PIN_TEXT)}")
    return [(pin, *PIN_TEXT[pin]) for pin in pins]


def bench_value(path, element):
    match = re.search(rf"^{element}\s+\S+\s+\S+\s+(\S+)", pathlib.Path(path).read_text(), re.MULTILINE)
    if not match:
        fail(f"{path}: no element {element}")
    return match.group(1)


def read_diagram(path):
    match = re.search(r"^```\n(.*?)^```", pathlib.Path(path).read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        fail(f"{path}: no block diagram")
    return match.group(1).rstrip("\n")


def layout_source(run):
    """How the whole run simulated the blocks, from the netlists that signoff wrote."""
    netlists = pathlib.Path(run) / "netlists"
    schematic = [block for block in DRAWN if (netlists / f"{block}.schematic.spice").exists()]
    extracted = [block for block in DRAWN if (netlists / f"{block}.spice").exists()]
    missing = [block for block in DRAWN if block not in schematic + extracted]
    if missing:
        fail(f"{netlists}: no netlist of {', '.join(missing)}, so the source of the figures is unknown")
    if len(schematic) == len(DRAWN):
        return "schematic"
    if len(extracted) == len(DRAWN):
        return "extracted layout"
    fail(f"{netlists}: {', '.join(schematic)} from the schematic and {', '.join(extracted)} extracted")


# CHARACTERISTICS

class Characteristic:
    def __init__(self, row, figures):
        self.places = [place for place, _ in figures]
        numbers = [value for _, value in figures]
        typical = [value for place, value in figures if place[0] == TYPICAL]
        if not typical:
            fail(f"{row} has no figure at {TYPICAL}")
        self.typical = statistics.fmean(typical)
        single_figure = len(figures) == 1
        self.least = None if single_figure else min(numbers)
        self.greatest = None if single_figure else max(numbers)
        self.least_positive = min((value for value in numbers if value > 0), default=None)


def characteristic(values, row):
    """Least, typical and greatest figure of a row. Typical is the mean over tt's settings and samples."""
    places = sorted((key[1:] for key in values if key[0] == row), key=str)
    if not places:
        fail(f"missing row: {row} has no figure")
    return Characteristic(row, [(place, single(values, row, *place)) for place in places])


def folded_rows(specs):
    """Rows for the table. A stretch row, or one narrowed to fewer corners, joins the full row of its figure
    when both run at the same settings. A joined row's limit is shown beside the full row's, unless the two
    rows have the same limits."""
    full = {spec["figure"]: spec for spec in specs if not spec.get("stretch") and "corners" not in spec}
    rows, joined = [], {}
    for spec in specs:
        owner = full.get(spec["figure"])
        if owner is not None and owner is not spec and spec.get("at") == owner.get("at"):
            if spec.get("stretch") or limits_of(spec) != limits_of(owner):
                joined.setdefault(owner["name"], []).append(spec)
            continue
        rows.append(spec)
    return rows, joined


def limits_of(spec):
    return spec.get("min"), spec.get("max")


def is_model_row(spec):
    return spec["figure"].startswith("model.")


def limit_text(spec, marked=True):
    low, high = limits_of(spec)
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    else:
        text = f"at least {low:g}" if low is not None else f"at most {high:g}"
    if "corners" in spec:
        text += " at " + ", ".join(spec["corners"])
    return f"{text} (own target)" if marked and spec.get("own") else text


def seconds(text):
    scales = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scales[text[-1]] if text[-1] in scales else float(text)


def spoken(items, conjunction="and"):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" {conjunction} " + items[-1]


def millivolts(text):
    value = round(1000 * float(text), 6)
    return "0" if value == 0 else f"{value:+g}"


def differences(texts, conjunction="and"):
    """DC differences between INP and INN, given in volts, as signed millivolts."""
    return spoken((millivolts(text) for text in sorted(texts, key=float)), conjunction) + " mV"


def difference_text(texts):
    if {float(text) for text in texts} == {0.0}:
        return "no DC difference"
    return "DC difference " + differences(texts)


def row_settings(line, name):
    """Every text of one setting over the places of a table line."""
    texts = {settings_of(place[1]).get(name) for place in line["places"]} - {None}
    if not texts:
        fail(f"{line['name']} has no figure with a setting {name}")
    return sorted(texts, key=float)


def largest_difference(line):
    return max(abs(float(text)) for text in row_settings(line, "diff"))


def setting_text(name, texts):
    if name == "vcm":
        return "vcm " + spoken(f"{float(text):.2f}" for text in sorted(texts, key=float)) + " V"
    if name == "diff":
        return difference_text(texts)
    if name == "ramp":
        units = {"n": " ns", "u": " us", "m": " ms"}
        return "VDD ramp " + spoken(text[:-1] + units.get(text[-1], text[-1]) for text in sorted(texts, key=seconds))
    return f"{name} " + spoken(sorted(texts))


def settings_of(place_setting):
    """{name: text} of a place's settings, as in 'diff=0.05 vcm=0.75'."""
    return dict(part.split("=", 1) for part in place_setting.split()) if place_setting else {}


def setting_key(**settings):
    """The settings of a place, in the order that signoff writes them."""
    return " ".join(f"{name}={text}" for name, text in sorted(settings.items()))


def setting_rank(name):
    return (SETTING_ORDER.index(name) if name in SETTING_ORDER else len(SETTING_ORDER), name)


def where_text(places, corners):
    found = [corner for corner in corners if corner in {place[0] for place in places}]
    samples = {place[2] for place in places if place[2] is not None}
    if samples:
        parts = [f"{len(samples)} mismatch samples at {', '.join(found)}"]
    elif found == corners:
        parts = [f"{len(found)} corners"]
    else:
        parts = [", ".join(found)]
    settings = {}
    for place in places:
        for name, text in settings_of(place[1]).items():
            settings.setdefault(name, set()).add(text)
    for name in sorted(settings, key=setting_rank):
        parts.append(setting_text(name, settings[name]))
    return ", ".join(parts)


def require_rows(values, specs, with_model):
    for spec in specs:
        if with_model or not is_model_row(spec):
            characteristic(values, spec["name"])


def is_servo_row(spec):
    return spec["figure"].split(".", 1)[0] in SERVO_BENCHES


def spec_lines(values, specs, corners, source, with_model):
    rows, joined = folded_rows(specs)
    lines = []
    for spec in rows:
        if is_model_row(spec) and not with_model:
            continue
        found = characteristic(values, spec["name"])
        limit = limit_text(spec, marked=False)
        if spec.get("stretch"):
            limit = f"stretch {limit}"
        for other in joined.get(spec["name"], []):
            limit += f" ({'stretch ' if other.get('stretch') else ''}{limit_text(other, marked=False)})"
        if spec.get("own"):
            limit += " (own target)"
        conditions = where_text(found.places, corners)
        if is_servo_row(spec):
            conditions += ", SERVO high"
        origin = f"model minus {source}" if is_model_row(spec) else source
        lines.append({"name": spec["name"], "parameter": spec.get("about", spec["name"]),
                      "conditions": conditions, "places": found.places,
                      "least": found.least, "typical": found.typical, "greatest": found.greatest,
                      "least_positive": found.least_positive,
                      "unit": spec.get("unit", ""), "limit": limit, "source": f"{origin}, `{WHOLE_RUN}`"})
    return lines


def record_lines(thd_levels, yields, corners):
    model = [point for point in thd_levels if point[3] == "model"]
    top = max(point[1] for point in model)
    at_top = {point[0]: point[2] for point in model if point[1] == top}
    missing = [corner for corner in corners if corner not in at_top]
    if missing:
        fail(f"THD record: no model figure at {top:g} mVpp at {', '.join(missing)}")
    thd = [at_top[corner] for corner in corners]

    shares = [100.0 * passed / samples for _, _, samples, passed, _ in yields]
    passed_total = sum(record[3] for record in yields)
    samples_total = sum(record[2] for record in yields)
    typical = [100.0 * passed / samples for corner, _, samples, passed, _ in yields if corner == TYPICAL]
    counts = sorted({record[2] for record in yields})
    common_modes = sorted({record[1] for record in yields})
    seeds = sorted({record[4] for record in yields})
    return [
        {"parameter": f"THD for {top:g} mVpp differential at 200 Hz and 0.75 V common mode",
         "conditions": f"{len(corners)} corners", "least": min(thd), "typical": at_top[TYPICAL],
         "greatest": max(thd), "unit": "dB", "limit": "none",
         "source": "model, `doc/records/thd_level.csv`"},
        {"parameter": "Yield against the gain, offset and CMRR limits, mismatch sweep",
         "conditions": (f"{len(corners)} corners, vcm " + " and ".join(f"{vcm:.2f}" for vcm in common_modes)
                        + f" V, {' or '.join(map(str, counts))} samples each, seed {', '.join(seeds)}, "
                        + f"{passed_total} of {samples_total} passed"),
         "least": min(shares), "typical": statistics.fmean(typical), "greatest": max(shares),
         "unit": "%", "limit": "none", "source": "model, `doc/records/yield.csv`"},
    ]


def every_corner(line, spec_dir, values, corners):
    """Widen a row held at tt to every corner, from the logs of its bench, which ran at every corner."""
    bench, name = EVERY_CORNER[line["name"]]
    settings = sorted({key[2] for key in values if key[0] == line["name"]}, key=str)
    figures = []
    for corner in corners:
        for setting in settings:
            path = run_folder(spec_dir, bench, corner, setting) / "run.log"
            value = logged_figure(path, name)
            if corner == TYPICAL:
                judged = single(values, line["name"], corner, setting)
                if abs(value - judged) > 1e-3 * abs(judged):
                    fail(f"{path}: {name} reads {value:.6g}, the row printed {judged:.6g}")
            figures.append(((corner, setting, None), value))
    found = Characteristic(line["name"], figures)
    return dict(line, conditions=where_text(found.places, corners), places=found.places, least=found.least,
                typical=found.typical, greatest=found.greatest)


# CURVES

def run_folder(spec_dir, bench, corner, setting, sample=None):
    name = "_".join([corner, setting.replace("=", "_").replace(" ", "_")] + ([f"sample_{sample}"] if sample else []))
    return pathlib.Path(spec_dir) / bench / name


def check_curve(path, frequencies, curve, at, figure, tolerance):
    """A curve must pass through its run's own figure, so no curve is plotted from another run."""
    value = float(np.interp(math.log10(at), np.log10(frequencies), curve))
    if abs(value - figure) > tolerance:
        fail(f"{path}: reads {value:.6g} at {at:g} Hz, its run printed {figure:.6g}")


def read_psrr_curves(path, values, corner, setting):
    """Both rails' curves of one psrr run, each checked against its own rows: (frequency, {column: curve})."""
    frequency, *columns = read_curve(path, list(PSRR_CURVES))
    for rows, curve in zip(PSRR_CURVES.values(), columns):
        for row, at in rows:
            check_curve(path, frequency, curve, at, single(values, row, corner, setting), 0.5)
    return frequency, dict(zip(PSRR_CURVES, columns))


def corner_frequency(path, frequency, response_db, level_at=100.0):
    """Frequency where a high-pass response first rises to 3 dB below its level at level_at."""
    level = float(np.interp(math.log10(level_at), np.log10(frequency), response_db))
    target = level - 10 * math.log10(2)
    below = response_db < target
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    if not below[0] or len(rising) == 0 or frequency[rising[0] + 1] > level_at:
        fail(f"{path}: below {level_at:g} Hz the response does not rise through {target:.2f} dB, 3 dB under its "
             f"level at {level_at:g} Hz")
    index = rising[0]
    span = np.log10(frequency[index:index + 2])
    return 10 ** float(np.interp(target, response_db[index:index + 2], span))


def read_servo_curve(folder, values, corner, setting, tolerance=0.03):
    """The high-pass response of one servo run, whose -3 dB point must fall on the run's corner_hz."""
    if not pathlib.Path(folder).is_dir():
        fail(f"{folder}: no servo run folder")
    path = pathlib.Path(folder) / "servo_curve.txt"
    frequency, response = read_curve(path, ["response_db"])
    found = corner_frequency(path, frequency, response)
    figure = single(values, "servo_corner", corner, setting)
    if abs(found - figure) > tolerance * figure:
        fail(f"{path}: the response is 3 dB down at {found:.4g} Hz, its run printed a corner of {figure:.4g} Hz")
    return frequency, response


def read_curves(spec_dir, values, corners):
    setting = f"vcm={PLOT_VCM}"
    servo_setting = setting_key(diff=PLOT_DIFF, vcm=PLOT_VCM)
    curves = {"gain": {}, "noise": {}, "noise_band": None, "cmrr": {}, "psrr": {}, "servo": {}}
    for corner in corners:
        folder = run_folder(spec_dir, "ac", corner, setting)
        frequency, magnitude, phase = read_curve(folder / "gain_curve.txt", ["magnitude", "phase_deg"])
        gain = single(values, "gain", corner, setting)
        check_curve(folder / "gain_curve.txt", frequency, magnitude, 100.0, gain, 1e-3 * abs(gain))
        curves["gain"][corner] = (frequency, magnitude, phase)

        folder = run_folder(spec_dir, "noise", corner, setting)
        band, density = read_curve(folder / "noise_curve.txt", ["inoise_spectrum"])
        total = 1e6 * math.sqrt(np.trapezoid(density ** 2, band))
        figure = single(values, "noise", corner, setting)
        if abs(total - figure) > 0.05 * figure:
            fail(f"{folder}: the density integrates to {total:.4g} uVrms, its run printed {figure:.4g}")
        curves["noise"][corner] = read_curve(folder / "noise_wide_curve.txt", ["inoise_spectrum"])
        curves["noise_band"] = (band[0], band[-1])

        folder = run_folder(spec_dir, "psrr", corner, setting)
        curves["psrr"][corner] = read_psrr_curves(folder / "psrr_curve.txt", values, corner, setting)

        folder = run_folder(spec_dir, "servo", corner, servo_setting)
        curves["servo"][corner] = read_servo_curve(folder, values, corner, servo_setting)

    for row, corner, place_setting, sample in sorted(values, key=str):
        if row != "cmrr":
            continue
        folder = run_folder(spec_dir, "cmrr", corner, place_setting, sample)
        frequency, cmrr = read_curve(folder / "cmrr_curve.txt", ["cmrr_curve_db"])
        figure = single(values, "cmrr", corner, place_setting, sample)
        check_curve(folder / "cmrr_curve.txt", frequency, cmrr, 50.0, figure, 0.5)
        curves["cmrr"][(corner, place_setting, sample)] = (frequency, cmrr)
    return curves


def plot_gain(curves, corners, source, path):
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    for corner in corners:
        frequency, magnitude, phase = curves[corner]
        width = 1.6 if corner == TYPICAL else 0.9
        top.semilogx(frequency, 20 * np.log10(magnitude), color=CORNER_COLOURS.get(corner), lw=width, label=corner)
        bottom.semilogx(frequency, phase, color=CORNER_COLOURS.get(corner), lw=width)
    top.set_ylabel("gain (dB)")
    top.set_title(f"Closed-loop gain, {source}, vcm {float(PLOT_VCM):.2f} V")
    top.legend(fontsize=8, loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", lw=0.3)
    save(figure, path)


def plot_noise(curves, band, corners, source, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.axvspan(*band, color="0.92", label=f"{band[0]:g} to {band[1]:g} Hz, the noise row's band")
    for corner in corners:
        frequency, density = curves[corner]
        axes.loglog(frequency, 1e9 * density, color=CORNER_COLOURS.get(corner),
                    lw=1.6 if corner == TYPICAL else 0.9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    plain_log_ticks(axes.yaxis)
    axes.set_title(f"Input-referred noise density, {source}, vcm {float(PLOT_VCM):.2f} V")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_cmrr(curves, limit, source, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    colours = {}
    for (corner, setting, sample), (frequency, cmrr) in sorted(curves.items(), key=str):
        name, text = setting.split("=", 1)
        label = f"{corner}, {setting_text(name, [text])}"
        colour = colours.setdefault(label, f"C{len(colours)}")
        axes.semilogx(frequency, cmrr, color=colour, lw=0.6,
                      label=label if sample in (None, 1) else None)
    axes.plot([50], [limit], "kv", label=f"limit at 50 Hz, {limit:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("CMRR (dB)")
    axes.set_title(f"CMRR, {source}, every mismatch sample")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path)


def plot_psrr(curves, corners, targets, source, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in corners:
        frequency, rails = curves[corner]
        for name, (_, style) in RAIL_STYLES.items():
            axes.semilogx(frequency, rails[name], style, color=CORNER_COLOURS.get(corner),
                          lw=1.6 if corner == TYPICAL else 0.9, label=corner if style == "-" else None)
    for rail, style in RAIL_STYLES.values():
        axes.plot([], [], style, color="0.3", lw=0.9, label=rail)
    axes.plot(*zip(*targets), "kv", label="own targets at 50 Hz and 1 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred rejection (dB)")
    axes.set_title(f"Rail rejection, {source}, vcm {float(PLOT_VCM):.2f} V")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path)


def read_servo_cmrr(values, corners):
    """{(corner, vcm): [(difference in mV, CMRR in dB)]} of the servo runs, in order of the difference."""
    points = {}
    for (row, corner, place_setting, sample), _ in values.items():
        if row != SERVO_CMRR_ROW or sample is not None:
            continue
        settings = settings_of(place_setting)
        if corner not in corners or set(settings) != {"diff", "vcm"}:
            fail(f"{SERVO_CMRR_ROW} at {corner} {place_setting}: expected a locked corner, diff and vcm")
        figure = single(values, row, corner, place_setting)
        points.setdefault((corner, settings["vcm"]), []).append((1000 * float(settings["diff"]), figure))
    for corner in corners:
        if not any(key[0] == corner for key in points):
            fail(f"no {SERVO_CMRR_ROW} at {corner}")
    return {key: sorted(found) for key, found in points.items()}


def plot_servo_cmrr(points, corners, limit, source, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    styles = {vcm: style for vcm, style in zip(sorted({vcm for _, vcm in points}, key=float), ("-o", "--s"))}
    for (corner, vcm), found in sorted(points.items(), key=lambda item: (corners.index(item[0][0]), item[0][1])):
        axes.plot(*zip(*found), styles[vcm], color=CORNER_COLOURS.get(corner), lw=1.6 if corner == TYPICAL else 0.9,
                  ms=4, label=f"{corner}, vcm {float(vcm):.2f} V")
    axes.axhline(limit, color="0.3", ls=":", lw=0.9, label=f"own target, {limit:g} dB")
    axes.set_xlabel("DC difference between the pins (mV)")
    axes.set_ylabel("CMRR at 50 Hz (dB)")
    axes.set_title(f"CMRR with SERVO high against the DC difference, {source}")
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    save(figure, path)


def plot_servo(curves, corners, source, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in corners:
        frequency, response = curves[corner]
        axes.semilogx(frequency, response, color=CORNER_COLOURS.get(corner), lw=1.6 if corner == TYPICAL else 0.9,
                      label=corner)
    axes.set_xlim(1e-3, 1e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"High-pass response with SERVO high, {source}, vcm {float(PLOT_VCM):.2f} V, "
                   f"{difference_text([PLOT_DIFF])}")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path)


def plot_thd(points, corners, limit, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner in corners:
        model = sorted((level, thd) for name, level, thd, source in points if name == corner and source == "model")
        axes.semilogx(*zip(*model), color=CORNER_COLOURS.get(corner), lw=1.6 if corner == TYPICAL else 0.9,
                      label=f"{corner}, model")
        extracted = [(level, thd) for name, level, thd, source in points if name == corner and source == "extracted"]
        if extracted:
            axes.semilogx(*zip(*extracted), "o", color=CORNER_COLOURS.get(corner), mfc="none")
    axes.plot([], [], "o", color="0.3", mfc="none", label="extracted core, 50 mVpp")
    axes.plot([50], [limit], "kv", label=f"limit at 50 mVpp, {limit:g} dB")
    axes.set_xlabel("differential input (mVpp)")
    axes.set_ylabel("THD (dB)")
    axes.set_title("THD at 200 Hz, vcm 0.75 V, model and extracted core")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plain_log_ticks(axis):
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
    axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def save(figure, path):
    """A palette of 64 colours keeps each committed picture near 20 kB."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


# DOCUMENT

def number(value, unit=None):
    """Four significant digits, or three decimals for a gain or a ratio, whose limits lie close to 1 or 10."""
    if value is None:
        return "–"
    if value != 0 and abs(value) < 1e-3:
        text = f"{value:.3g}"
    elif unit in ("V/V", ""):
        text = f"{value:.3f}"
    else:
        text = f"{value:.4g}"
    text = re.sub(r"e([+-])0*(\d)", lambda match: "e" + match[1].replace("+", "") + match[2], text)
    return "0" if text == "-0" else text


def spice_quantity(text, unit):
    prefixes = {"meg": "M", "k": "k", "m": "m", "u": "u", "n": "n", "p": "p"}
    match = re.fullmatch(r"([0-9.]+)(meg|[kmunp])?", text.lower())
    if not match:
        fail(f"cannot read the quantity '{text}'")
    return f"{match[1]} {prefixes.get(match[2], '')}{unit}"


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def prose(text):
    """One paragraph, wrapped at 110 columns, never inside a code span or between a number and its unit."""
    glue = "\u00a0"
    text = " ".join(text.split())
    text = re.sub(r"`[^`]*`", lambda match: match[0].replace(" ", glue), text)
    text = re.sub(r"(\d) (V|mV|mVpp|Hz|kHz|pF|MOhm|Ohm|us|ms|nA|uA|uVrms)\b", rf"\1{glue}\2", text)
    return textwrap.fill(text, width=110, break_on_hyphens=False).replace(glue, " ")


def servo_paragraphs(lines, run, source):
    corner, offset = lines["servo_corner"], lines["servo_offset"]
    noise, current = lines["servo_noise"], lines["servo_current"]
    if corner["least"] == 0:
        spread = (f"""{number(corner["least_positive"])} to {number(corner["greatest"])} Hz over the locked corners
            wherever the servo holds OUT at REF. Where it has reached the end of its range, the response has no
            corner, which the row reads as 0 Hz""")
    else:
        spread = f"""{number(corner["least"])} to {number(corner["greatest"])} Hz over the locked corners"""
    return [prose(f"""With SERVO high, `ina_servo` integrates OUT - REF on 200 pF and moves pair B's reference gate
        until OUT sits at REF. A DC difference between the inputs is then carried by both pairs instead of being
        multiplied by ten, so the electrodes can be DC-coupled. Above the high-pass corner the gain is 10 as
        before. The corner, which follows the constant-gm bias, is {number(corner["typical"])} Hz at tt and
        {spread}. With
        {differences(row_settings(offset, "diff"), "or")} between the inputs, OUT - REF settles at
        {number(offset["least"])} to {number(offset["greatest"])} mV. The input-referred noise from 0.5 to 500 Hz,
        referred to the gain at 100 Hz, is {number(noise["typical"])} uVrms at tt and at most
        {number(noise["greatest"])} uVrms, and the servo draws at most {number(current["greatest"])} uA. These
        figures come from the `servo` and `servo_noise` runs of {run} ({source}). With SERVO low, pair B's
        reference gate is tied to the foot of the divider and the integrator is held near REF, off it by the
        transconductor's own offset, so raising SERVO steps OUT by ten thirds of that offset until the servo
        removes the step at its corner. After a power-up with REF already present, the integrator starts at VSS
        and takes many seconds to reach REF in either mode, and raising SERVO in that time drives OUT to a
        rail.""")]


def settle_text(time):
    if time is None:
        return "not within the run"
    return f"{number(time * 1e3)} ms" if time < 1 else f"{number(time)} s"


def servo_record_parts(ranges, settles, corners):
    reached = [corner for corner in corners
               if all(ranges[(corner, sign)][0] is not None and ranges[(corner, sign)][0] >= RANGE_GOAL_MV
                      for sign in "+-")]
    goal = (f"reached at {', '.join(reached)}" if reached else "not reached at any corner")
    parts = [prose(f"""The largest DC difference of either sign at which the 100 Hz gain stays within 1 % of 10
        and OUT within 10 mV of REF, with the THD of 5 mVpp at 200 Hz riding on it, is in the record
        `doc/records/servo_range.csv` (`make servo-range`, vcm 0.75 V, every block extracted). The goal of
        {RANGE_GOAL_MV:g} mV of electrode offset either way is {goal}.""")]
    def pair(corner, index):
        return " / ".join("none" if ranges[(corner, sign)][index] is None else number(ranges[(corner, sign)][index])
                          for sign in "+-")

    parts.append(table(["Corner", "Range, + / - (mV)", "THD at the edge, + / - (dB)", "Set by, + / -"],
                       [[corner, pair(corner, 0), pair(corner, 1),
                         f"{ranges[(corner, '+')][2]} / {ranges[(corner, '-')][2]}"] for corner in corners]))
    parts.append(prose("""The time until OUT is back within 10 mV of REF for good, from the record
        `doc/records/servo_settle.csv` (`make servo-settle`, vcm 0.75 V, extracted core, with the 100 pF integrator
        of the design before the servo was drawn. The drawn servo's 200 pF halves the corner, and this record has
        not been rerun since):"""))
    parts.append(table(["Corner", "Event", "Time"],
                       [[corner, SETTLE_CASES[case], settle_text(time)] for corner, case, time in settles]))
    return parts


def document(inputs, with_model):
    corners = inputs["corners"]
    source = inputs["source"]
    run = f"`{WHOLE_RUN}`"
    vcm = f"{float(PLOT_VCM):.2f} V"
    vdd = [corner["vdd"] for corner in inputs["limits"]["corner"]]
    temperature = [corner["temp"] for corner in inputs["limits"]["corner"]]
    typical = next(corner for corner in inputs["limits"]["corner"] if corner["name"] == TYPICAL)
    common_mode = next(spec for spec in inputs["limits"]["spec"] if spec["name"] == "gain")["at"]["vcm"]
    records = " and the records in `doc/records/`" if with_model else ""
    parts = ["# ina instrumentation amplifier",
             f"Generated by `doc/datasheet.py` (`make datasheet`) from the last {run}{records}."]

    parts.append(prose("""`ina` is a gain-of-10 instrumentation amplifier for wearable ECG and EMG front ends, built
        from transistors on the SKY130 PDK. It is a differential difference amplifier (DDA) whose loop is closed by
        a 9:1 divider of matched res_high_po units. Pair A senses the electrode difference and pair B compares the
        divided output with REF, so the loop sets OUT - REF = 10 (INP - INN). The feedback network never loads the
        inputs, which see only the gates of pair A, and the common-mode rejection rests on pair A alone. With SERVO
        high, a DC servo takes the electrode offset on pair B, so the electrodes can be DC-coupled."""))
    parts.append(f"```\n{inputs['diagram']}\n```")
    parts.append(table(["Block", "Netlist", "Function"],
                       [[f"`{name}`", f"`cells/{name}.spice`", text] for name, text in BLOCKS]))

    parts.append("## Pins")
    parts.append("The pins are those of the top cell `ina` in `cells/ina.spice`, in order.")
    parts.append(table(["Pin", "Direction", "Description"],
                       [[f"`{pin}`", direction, text] for pin, direction, text in inputs["pins"]]))

    parts.append("## Operating conditions")
    parts.append(table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply VDD - VSS", f"{min(vdd):.2f}", f"{typical['vdd']:.2f}", f"{max(vdd):.2f}", "V"],
        ["Temperature", f"{min(temperature):g}", f"{typical['temp']:g}", f"{max(temperature):g}", "C"],
        ["Input common mode", f"{min(common_mode):.2f}", "–", f"{max(common_mode):.2f}", "V"],
        ["REF", "–", f"{float(inputs['ref']):.2f}", "–", "V"],
    ]))
    lines = {line["name"]: line for line in inputs["lines"]}
    largest = largest_difference(lines["servo_offset"])
    parts.append(prose(f"""The load is {inputs["load_c"]} in parallel with {inputs["load_r"]}, from OUT to VSS. With
        SERVO low, the inputs must be AC-coupled and biased from outside within the common-mode range, because
        `ina` has no input bias network. With SERVO high, they may be DC-coupled within the same range. The servo
        rows are read with up to {1000 * largest:g} mV between them, and the difference that the servo takes at
        each corner is given under DC servo. REF must come from a low-impedance source (the testbenches drive it
        through 100 Ohm). There is no trim."""))

    parts.append("## Electrical characteristics")
    parts.append(prose(f"""Minimum and maximum are taken over the locked corners ({", ".join(corners)}) and every
        condition in the row. Typical is the tt figure, or the mean of the tt figures where a row has several. A
        row from a mismatch run gives the spread of its samples. Every row is taken with SERVO low, unless its
        conditions say SERVO high. "Extracted layout" is every block as signoff extracts it from its drawn layout
        (capacitance only). The routes between the blocks are not drawn, so they keep the estimated wire loads
        of `cells/ina.spice`. A record marked "extracted core" was taken with the drawn `ina_core` alone and the
        other blocks from their schematics."""))
    rows = inputs["lines"] + (inputs["record_lines"] if with_model else [])
    parts.append(table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Specification", "Source"],
                       [[line["parameter"], line["conditions"], number(line["least"], line["unit"]),
                         number(line["typical"], line["unit"]), number(line["greatest"], line["unit"]),
                         line["unit"] or "–", line["limit"], line["source"]] for line in rows]))
    if not with_model:
        parts.append(prose("""The model rows (model agreement, THD against level and the mismatch yield) are left
            out of this edition, because the Verilog-A model and its records were not yet in the project."""))

    parts.append("## Shutdown")
    current, settled, wake = lines["shutdown_current"], lines["shutdown_current_corners"], lines["wake_time"]
    parts.append(prose(f"""SDN high turns off the bias generator, the output stage and the divider. OUT is then high
        impedance, and INP, INN, REF and OUT draw only junction leakage. Regular-threshold switches in series
        with the output stage's low-threshold devices keep them from leaking across the supply at 70 C. The
        supply current in shutdown is {number(current["typical"])} nA at tt after 11.8 ms of shutdown, and at
        most {number(settled["greatest"])} nA over the locked corners at the operating point. After SDN falls,
        the bias restarts through its start-up leg, and the gain settles within 1 % of its final value in at
        most {number(wake["greatest"])} us. These figures come from the `shutdown` and `shutdown_op` runs of
        {run} ({source})."""))

    parts.append("## DC servo")
    parts += servo_paragraphs(lines, run, source)
    parts += servo_record_parts(inputs["servo_range"], inputs["servo_settle"], corners)

    parts.append("## Curves")
    parts.append("### Closed-loop gain and phase")
    parts.append("![Closed-loop gain and phase](datasheet_gain.png)")
    parts.append(prose(f"""V(OUT) - V(REF) over a 1 V differential input, from the `ac` runs of {run} ({source})
        at every locked corner and vcm {vcm}, with tt in black."""))
    parts.append("### Input-referred noise")
    parts.append("![Input-referred noise density](datasheet_noise.png)")
    parts.append(prose(f"""From the `noise` runs of {run} ({source}) at every locked corner and vcm {vcm}, with tt
        in black. The shaded band is the one the noise row integrates."""))
    parts.append("### THD against input level")
    if with_model:
        parts.append("![THD against input level](datasheet_thd.png)")
        parts.append(prose("""Lines are the Verilog-A model at each locked corner, and circles the extracted core at
            50 mVpp, both from the record `doc/records/thd_level.csv`."""))
    else:
        parts.append("This curve waits for the model record `doc/records/thd_level.csv`.")
    parts.append("### CMRR against frequency")
    parts.append("![CMRR against frequency](datasheet_cmrr.png)")
    parts.append(prose(f"""Every mismatch sample of the `cmrr` runs of {run} ({source}) at tt. Each gain is taken
        over its own input amplitude, as for the row at 50 Hz."""))

    parts.append("### Rail rejection against frequency")
    parts.append("![Rail rejection against frequency](datasheet_psrr.png)")
    parts.append(prose(f"""The differential gain at each frequency over V(OUT) - V(REF) per volt on VDD (solid) or
        on the chip's VSS (dashed, with REF, the inputs and the load on the outside ground), from the `psrr` runs
        of {run} ({source}) at every locked corner and vcm {vcm}, with tt in black. The markers are our own
        targets, which are not part of the specification."""))

    parts.append("### High-pass response")
    parts.append("![High-pass response with SERVO high](datasheet_servo.png)")
    parts.append(prose(f"""V(OUT) - V(REF) over a 1 V differential input with SERVO high, from the `servo` runs of
        {run} ({source}) at every locked corner, vcm {vcm} and a DC difference of {differences([PLOT_DIFF])}, with
        tt in black."""))

    parts.append("### CMRR against the DC difference")
    parts.append("![CMRR with SERVO high against the DC difference](datasheet_servo_cmrr.png)")
    parts.append(prose(f"""The common-mode rejection at 50 Hz with SERVO high, 1 V on both pins through 1 kOhm each,
        from the `servo` runs of {run} ({source}) at every locked corner, both common modes and each DC difference
        of the bench. Pair A carries the difference through Rdeg with its two devices at unequal currents, so the
        rejection falls once the pins differ."""))

    parts.append("## Layout")
    parts.append(prose("""Every block is drawn. Each picture is rendered from `build/layout/BLOCK.gds` by
        `layout/picture.py` (`make picture`), each at its own scale."""))
    for block in DRAWN:
        parts.append(f"![Layout of {block}]({block}_layout.png)")

    parts.append("## Using the model")
    parts.append(prose("""The behavioural model of the DDA is `model/ina_dda.va`. It is compiled with OpenVAF, and
        ngspice loads the result with `pre_osdi ina_dda.osdi` (in `.spiceinit`):"""))
    parts.append("```\nopenvaf model/ina_dda.va -o ina_dda.osdi\n```")
    parts.append(prose("""The model is an N element with the ports INP INN FB REF OUT VDD VSS and a `.model` card
        of the fitted parameters. `model/ina_model.spice` closes it with the divider `ina_div` as the subckt
        `ina_model VDD VSS INP INN REF OUT SDN`, which has the pins of `ina` except SERVO. It describes the
        amplifier switched on with SERVO low: SDN and the servo are not modelled. The parameters are fitted by `model/fit.py`, which the `model` bench
        runs at each corner and which writes the card
        `ina_dda.model` into the bench's run folder. For example, `signoff sim signoff/ina.toml model --corner
        tt` leaves the typical card in `build/signoff/ina.sim.model/spec/model/tt/`. The model has no input
        capacitance at FB and REF, because the fitted poles already hold the pole of the divider on pair B's
        gates, and it makes no noise in a transient."""))
    if with_model:
        fit = inputs["fit"]
        parts.append("The fitted parameters, from the record `doc/records/model_fit.csv`:")
        parts.append(table(["Parameter", "Unit", *corners],
                           [[f"`{name}`", unit or "–", *[number(fit[corner][name][0]) for corner in corners]]
                            for name, (_, unit) in fit[corners[0]].items()]))
    else:
        parts.append("The table of fitted parameters waits for the record `doc/records/model_fit.csv`.")

    parts.append("## Netlists")
    parts.append(prose("""The netlists of every block are in `cells/*.spice`, with the top cell `ina` in
        `cells/ina.spice`. `make build` draws every block into `build/layout/BLOCK.gds`, from which signoff
        extracts the netlists that it simulates."""))
    return "\n\n".join(parts)


# MAIN

def spec_limit(limits, name, side):
    spec = next((spec for spec in limits["spec"] if spec["name"] == name), None)
    if spec is None or side not in spec:
        fail(f"the limits have no {side} for {name}")
    return spec[side]


def gather(options):
    limits = read_limits(options.limits)
    corners = [corner["name"] for corner in limits["corner"]]
    if TYPICAL not in corners:
        fail(f"{options.limits}: no {TYPICAL} corner")
    inputs = {"limits": limits, "corners": corners}

    values = read_values([pathlib.Path(options.run) / "spec" / "values.csv"])
    with_model = not options.without_model
    specs = limits["spec"] + read_own_rows(options.config)
    require_rows(values, specs, with_model)
    if with_model:
        records = pathlib.Path(options.records)
        inputs["thd"] = read_thd_levels(records / "thd_level.csv", corners)
        yields = read_yield(records / "yield.csv", corners)
        inputs["fit"] = read_fit(records / "model_fit.csv", corners)
        inputs["record_lines"] = record_lines(inputs["thd"], yields, corners)

    inputs["source"] = layout_source(options.run)
    records = pathlib.Path(options.records)
    inputs["servo_range"] = read_servo_range(records / "servo_range.csv", corners)
    inputs["servo_settle"] = read_servo_settle(records / "servo_settle.csv")
    inputs["lines"] = spec_lines(values, specs, corners, inputs["source"], with_model)
    inputs["psrr_targets"] = sorted({(at, spec_limit({"spec": specs}, row, "min"))
                                     for rows in PSRR_CURVES.values() for row, at in rows})
    spec_dir = pathlib.Path(options.run) / "spec"
    inputs["curves"] = read_curves(spec_dir, values, corners)
    inputs["lines"] = [every_corner(line, spec_dir, values, corners) if line["name"] in EVERY_CORNER else line
                       for line in inputs["lines"]]
    inputs["pins"] = read_pins(TOP)
    inputs["diagram"] = read_diagram(README)
    inputs["ref"] = bench_value(AC_BENCH, "vref")
    inputs["load_c"] = spice_quantity(bench_value(AC_BENCH, "cl"), "F")
    inputs["load_r"] = spice_quantity(bench_value(AC_BENCH, "rl"), "Ohm")
    inputs["cmrr_limit"] = spec_limit(limits, "cmrr", "min")
    inputs["servo_cmrr"] = read_servo_cmrr(values, corners)
    inputs["servo_cmrr_limit"] = spec_limit({"spec": specs}, SERVO_CMRR_ROW, "min")
    inputs["thd_limit"] = spec_limit(limits, "thd", "max")
    for block in DRAWN:
        if not (OUT / f"{block}_layout.png").exists():
            fail(f"{OUT / block}_layout.png is missing")
    return inputs


def main(arguments):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from the last whole run.")
    parser.add_argument("--run", default=RUN, help="folder of the whole run (default build/signoff/ina)")
    parser.add_argument("--records", default=RECORDS, help="folder of the model records")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG, help="configuration with the rows of our own")
    parser.add_argument("--out", default=OUT, help="folder for datasheet.md and the plots")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model rows, the THD curve and the fitted parameters")
    options = parser.parse_args(arguments)

    inputs = gather(options)
    with_model = not options.without_model
    out = pathlib.Path(options.out)
    corners, source, curves = inputs["corners"], inputs["source"], inputs["curves"]

    import matplotlib
    matplotlib.use("Agg")
    plot_gain(curves["gain"], corners, source, out / "datasheet_gain.png")
    plot_noise(curves["noise"], curves["noise_band"], corners, source, out / "datasheet_noise.png")
    plot_cmrr(curves["cmrr"], inputs["cmrr_limit"], source, out / "datasheet_cmrr.png")
    plot_psrr(curves["psrr"], corners, inputs["psrr_targets"], source, out / "datasheet_psrr.png")
    plot_servo(curves["servo"], corners, source, out / "datasheet_servo.png")
    plot_servo_cmrr(inputs["servo_cmrr"], corners, inputs["servo_cmrr_limit"], source,
                    out / "datasheet_servo_cmrr.png")
    if with_model:
        plot_thd(inputs["thd"], corners, inputs["thd_limit"], out / "datasheet_thd.png")
    (out / "datasheet.md").write_text(document(inputs, with_model) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
