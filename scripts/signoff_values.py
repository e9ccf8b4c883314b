import csv
import math
import re
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
# A place holds its settings as signoff writes them, one or more (tt diff=0.05 vcm=0.75), and they stay one key.
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?P<setting>(?: [a-z_]+=\S+)*)(?: sample (?P<sample>[0-9]+))?$")
AGREEMENT = 1e-5


def finite(text, where, error=SystemExit):
    """A finite number from text, or error with the place it was read from."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not finite")
    return value


def read_values(paths):
    """Figures of one or more values.csv files, keyed by (row, corner, setting, sample)."""
    table = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                lines = list(csv.reader(handle))
        except OSError as error:
            raise SystemExit(f"{path}: {error.strerror}")
        if not lines or lines[0] != HEADER:
            raise SystemExit(f"{path}: not a values.csv from signoff (first line {lines[:1]})")
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(HEADER):
                raise SystemExit(f"{path}:{number}: expected {len(HEADER)} fields, found {len(fields)}")
            row, where, text = fields[:3]
            match = WHERE.match(where)
            if not match:
                raise SystemExit(f"{path}:{number}: cannot read the place '{where}'")
            try:
                value = float(text)
            except ValueError:
                raise SystemExit(f"{path}:{number}: '{text}' is not a number")
            if not math.isfinite(value):
                raise SystemExit(f"{path}:{number}: {row} at {where} is {text}")
            sample = int(match["sample"]) if match["sample"] else None
            table.setdefault((row, match["corner"], match["setting"].strip() or None, sample), []).append(value)
    return table


def single(table, row, corner, setting, sample=None):
    """The one figure at a place. A deck that prints a figure twice (meas and echo) must agree with itself."""
    place = f"{row} at {corner}" + (f" {setting}" if setting else "") + (f" sample {sample}" if sample else "")
    values = table.get((row, corner, setting, sample))
    if not values:
        raise SystemExit(f"missing figure: {place}")
    first = values[0]
    for value in values[1:]:
        if abs(value - first) > AGREEMENT * max(abs(value), abs(first)) + 1e-15:
            raise SystemExit(f"{place} printed twice with different values: {values}")
    return first


def row_limits(path, names):
    """(min, max) of named rows of a limits file; None where a side is open."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}")
    limits = {}
    for name in names:
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1:
            raise SystemExit(f"{path}: expected one row named {name}, found {len(found)}")
        limits[name] = (found[0].get("min"), found[0].get("max"))
    return limits


def outside(value, limit):
    low, high = limit
    return (low is not None and value < low) or (high is not None and value > high)
