import argparse
import sys

from model_runs import RecordError, fit_folder, read_fit, write_csv

HEADER = ["corner", "parameter", "value", "unit"]


def fit_rows(fits, corners):
    rows = []
    names = None
    for corner in corners:
        logged, _ = read_fit(fit_folder(fits, corner))
        if names is None:
            names = list(logged)
        elif list(logged) != names:
            raise RecordError(f"the fit at {corner} does not list the parameters of {corners[0]}")
        rows += [[corner, name, f"{value:.6g}", unit] for name, (value, unit) in logged.items()]
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="Write the fitted parameters of every corner as a record.")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--fits", required=True, help="--out folder of the model bench's run")
    parser.add_argument("--record", required=True)
    options = parser.parse_args(arguments)

    corners = options.corners.split(",")
    rows = fit_rows(options.fits, corners)
    write_csv(options.record, HEADER, rows)
    names = list(dict.fromkeys(row[1] for row in rows))
    width = max(map(len, names))
    print("parameter".ljust(width), "unit".ljust(10), "  ".join(corner.rjust(15) for corner in corners))
    for name in names:
        values = [row for row in rows if row[1] == name]
        print(name.ljust(width), values[0][3].ljust(10), "  ".join(row[2].rjust(15) for row in values))
    print(f"wrote {options.record}")


if __name__ == "__main__":
    main(sys.argv[1:])
