import argparse
import statistics
import sys

from signoff_values import outside, read_values, row_limits, single

NOMINAL_GAIN = 10.0  # V/V


def worst_gain(values, corners, vcms, row):
    """Corner and common mode whose nominal gain lies furthest from NOMINAL_GAIN."""
    places = [(corner, vcm, single(values, row, corner, f"vcm={vcm}")) for corner in corners for vcm in vcms]
    return max(places, key=lambda place: abs(place[2] - NOMINAL_GAIN))


def samples_of(values, row, corner, vcm, count, diff=None):
    setting = f"vcm={vcm}" if diff is None else f"diff={diff} vcm={vcm}"
    found = sorted(key[3] for key in values if key[:3] == (row, corner, setting) and key[3] is not None)
    if found != list(range(1, count + 1)):
        missing = sorted(set(range(1, count + 1)) - set(found))
        extra = sorted(set(found) - set(range(1, count + 1)))
        raise SystemExit(f"{row} at {corner} {setting}: expected samples 1 to {count}, "
                         f"missing {missing}, unexpected {extra}")
    return [single(values, row, corner, setting, sample) for sample in found]


def limit_text(limit):
    low, high = limit
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def summary_lines(groups, count, limits_path, diffs=None):
    headings = ["row", "corner", "vcm", "count", "min", "max", "mean", "sigma", "limit", "misses"]
    if diffs:
        headings.insert(3, "diff")
    lines = [headings]
    for row, limit_row, path, corners, vcms in groups:
        values = read_values([path])
        limit = row_limits(limits_path, [limit_row])[limit_row]
        for corner in corners.split(","):
            for vcm in vcms.split(","):
                for diff in diffs or [None]:
                    samples = samples_of(values, row, corner, vcm, count, diff)
                    misses = sum(outside(value, limit) for value in samples)
                    place = [row, corner, vcm] + ([diff] if diffs else [])
                    lines.append(place + [str(len(samples)), f"{min(samples):.6g}", f"{max(samples):.6g}",
                                          f"{statistics.mean(samples):.6g}", f"{statistics.stdev(samples):.3g}",
                                          limit_text(limit), str(misses)])
    widths = [max(len(line[index]) for line in lines) for index in range(len(headings))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def main(arguments):
    parser = argparse.ArgumentParser(description="Mismatch statistics from signoff's values.csv files.")
    commands = parser.add_subparsers(dest="command", required=True)

    worst = commands.add_parser("worst", help="print the corner, common mode and gain furthest from 10")
    worst.add_argument("--corners", required=True)
    worst.add_argument("--vcm", required=True)
    worst.add_argument("--row", default="gain")
    worst.add_argument("values")

    summary = commands.add_parser("summary", help="print count, range, mean, sigma and misses")
    summary.add_argument("--samples", type=int, required=True)
    summary.add_argument("--limits", default="signoff/ina.limits.toml")
    summary.add_argument("--diff", help="DC differences between the pins, comma-separated, for rows that take one")
    summary.add_argument("--group", nargs=5, action="append", required=True,
                         metavar=("ROW", "LIMIT_ROW", "VALUES", "CORNERS", "VCMS"))
    options = parser.parse_args(arguments)

    if options.command == "worst":
        corner, vcm, gain = worst_gain(read_values([options.values]), options.corners.split(","),
                                       options.vcm.split(","), options.row)
        print(corner, vcm, f"{gain:.6g}")
    else:
        if options.samples < 2:
            raise SystemExit("mismatch: a sigma needs at least two samples")
        diffs = options.diff.split(",") if options.diff else None
        print("\n".join(summary_lines(options.group, options.samples, options.limits, diffs)))


if __name__ == "__main__":
    main(sys.argv[1:])
