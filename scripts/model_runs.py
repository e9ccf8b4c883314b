import concurrent.futures
import csv
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
from signoff_values import finite as read_finite  # noqa: E402

FIT_FILES = ("header.spice", "cells.spice", "ina_dda.model", "ina_dda.osdi")
CARD_AGREEMENT = 1e-5  # the log prints six digits, the card nine
PRINTED = re.compile(r"^(?P<name>[a-z_]+_[0-9]+) = (?P<value>\S+)$")


class RecordError(SystemExit):
    def __init__(self, message):
        super().__init__(f"model records: {message}")


# FITS

def read_parameter_lines(path):
    """Lines 'parameter NAME VALUE UNIT' of a fit's command.log, in order, as {name: (value, unit)}."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("parameter "):
            continue
        words = line.split()
        if len(words) != 4:
            raise RecordError(f"{path}:{number}: expected 'parameter NAME VALUE UNIT', found {line!r}")
        name, value, unit = words[1:]
        if name in parameters:
            raise RecordError(f"{path}:{number}: {name} is given twice")
        parameters[name] = (finite(value, f"{path}:{number}"), unit)
    if not parameters:
        raise RecordError(f"{path}: no parameter lines, so the fit did not finish")
    return parameters


def read_card(path):
    """Parameters of the .model card ina_dda_fit that the fit wrote."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    if not lines or lines[0].split() != [".model", "ina_dda_fit", "ina_dda"]:
        raise RecordError(f"{path}: not a .model card of ina_dda_fit")
    card = {}
    for number, line in enumerate(lines[1:], start=2):
        match = re.fullmatch(r"\+ ([a-z0-9_]+)=(\S+)", line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: cannot read {line!r}")
        card[match[1]] = finite(match[2], f"{path}:{number}")
    return card


def read_fit(folder):
    """The parameters of one corner's fit. The log and the card it simulated must name the same values."""
    folder = pathlib.Path(folder)
    logged = read_parameter_lines(folder / "command.log")
    card = read_card(folder / "ina_dda.model")
    if list(logged) != list(card):
        missing = [name for name in card if name not in logged]
        extra = [name for name in logged if name not in card]
        raise RecordError(f"{folder}: the log and the card differ (missing from the log {missing}, "
                          f"not in the card {extra})")
    for name, (value, _) in logged.items():
        if abs(value - card[name]) > CARD_AGREEMENT * abs(card[name]) + 1e-30:
            raise RecordError(f"{folder}: {name} is {value:g} in the log and {card[name]:g} in the card")
    return logged, card


def fit_folder(fits, corner):
    folder = pathlib.Path(fits) / "spec" / "model" / corner
    for name in (*FIT_FILES, "command.log"):
        if not (folder / name).is_file():
            raise RecordError(f"{folder / name} is missing, so the fit at {corner} did not finish")
    return folder


def model_card(name, parameters):
    return "\n".join([f".model {name} ina_dda"] + [f"+ {key}={value:.9g}" for key, value in parameters.items()])


# NGSPICE

def spiceinit(fits):
    """signoff's .spiceinit without its sourcepath. Without ngbehavior=hsa the kit's device sizes are misread."""
    path = pathlib.Path(fits) / "spice" / ".spiceinit"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")
    if "set ngbehavior=hsa" not in lines:
        raise RecordError(f"{path} does not set ngbehavior=hsa")
    return "\n".join(line for line in lines if "sourcepath" not in line) + "\n"


def prepare(folder, fit, init):
    """A run folder with the corner's header, cells, card and compiled model, and signoff's settings."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True)
    for name in FIT_FILES:
        shutil.copyfile(pathlib.Path(fit) / name, folder / name)
    (folder / ".spiceinit").write_text(init)
    return folder


def simulate(folder, deck):
    """Runs ngspice on folder/deck with the fit's own runner, and returns its output."""
    try:
        return fit.run_ngspice(folder, deck)
    except fit.FitError as error:
        raise RecordError(str(error)) from None


def run_all(jobs, workers):
    """Calls every job with at most workers at once, and returns their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job(), jobs))


def read_printed(output, names, count):
    """Figures printed as 'NAME_K = VALUE' for every name and K from 1 to count, as {name: [values]}."""
    found = {}
    for line in output.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        key = match["name"]
        if key in found:
            raise RecordError(f"{key} is printed twice")
        found[key] = finite(match["value"], key)
    figures = {}
    for name in names:
        missing = [index for index in range(1, count + 1) if f"{name}_{index}" not in found]
        if missing:
            raise RecordError(f"{name} is missing for samples {missing[:10]}")
        figures[name] = [found[f"{name}_{index}"] for index in range(1, count + 1)]
    return figures


def finite(text, where):
    return read_finite(text, where, RecordError)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
