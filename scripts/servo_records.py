import argparse
import csv
import math
import os
import pathlib
import re
import sys

import numpy

from signoff_values import finite as read_finite, read_values, row_limits

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402

LIMITS = ROOT / "signoff" / "ina.toml"
GAIN_ROW = "servo_gain"
OFFSET_ROW = "servo_offset"
THD_ROW = "servo_thd_record"
SETTLE_ROW = "servo_settle_time"
END_ROW = "servo_settle_end"
LAST_HARMONIC = 5
STIMULUS_TOLERANCE = 1e-6  # V
FATAL = re.compile(r"error|abort|iteration limit|timestep too small|singular", re.IGNORECASE)
CASES = {1: "dc_step", 2: "overload", 3: "shutdown"}
RANGE_HEADER = ["corner", "vcm", "sign", "largest_mv", "gain", "offset_mv", "thd_db", "limited_by", "failed_at_mv"]
SETTLE_HEADER = ["corner", "vcm", "case", "settle_s", "end_mv", "result"]


class RecordError(SystemExit):
    def __init__(self, message):
        super().__init__(f"servo records: {message}")


# VALUES

def read_figures(path):
    """Figures of a values.csv as {(row, corner, settings): [values]}, settings a sorted tuple of (name, value)."""
    table = {}
    for (row, corner, setting, sample), values in read_values([path]).items():
        if sample is not None:
            raise RecordError(f"{path}: {row} at {corner} is a mismatch sample")
        settings = []
        for word in (setting or "").split():
            name, _, text = word.partition("=")
            settings.append((name, round(finite(text, f"{path}: {row} at {corner}"), 9)))
        table.setdefault((row, corner, tuple(sorted(settings))), []).extend(values)
    return table

def place_key(row, corner, settings):
    return row, corner, tuple(sorted((name, round(float(value), 9)) for name, value in settings.items()))


def figure(table, row, corner, **settings):
    """The one figure at a place. A figure printed twice (meas and echo) must agree to six digits."""
    values = table.get(place_key(row, corner, settings))
    place = " ".join([row, "at", corner] + [f"{name}={value:g}" for name, value in sorted(settings.items())])
    if not values:
        raise RecordError(f"missing figure: {place}")
    for value in values[1:]:
        if abs(value - values[0]) > 1e-5 * max(abs(value), abs(values[0])) + 1e-15:
            raise RecordError(f"{place} printed twice with different values: {values}")
    return values[0]


def has_figure(table, row, corner, **settings):
    return place_key(row, corner, settings) in table


def finite(text, where):
    return read_finite(text, where, RecordError)


def servo_limits(path=LIMITS):
    limits = row_limits(path, [GAIN_ROW, OFFSET_ROW])
    for name, (low, high) in limits.items():
        if low is None or high is None:
            raise RecordError(f"{path}: {name} needs both a min and a max")
    return limits[GAIN_ROW], limits[OFFSET_ROW]


# THD

def read_wave(path, columns):
    path = pathlib.Path(path)
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    if table.shape[1] != columns or table.shape[0] < 16:
        raise RecordError(f"{path} needs {columns} columns and a record, found shape {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise RecordError(f"{path} holds values that are not numbers")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise RecordError(f"time in {path} does not rise")
    return table


def thd_db(time, response, frequency, periods):
    """THD in dB from harmonics 2 to LAST_HARMONIC over the last whole periods."""
    amplitudes = numpy.abs(fourier.phasors(time, response, frequency, periods))
    if amplitudes[0] == 0.0:
        raise RecordError("the output has no fundamental")
    distortion = math.sqrt(float(numpy.sum(amplitudes[1:LAST_HARMONIC] ** 2)))
    if distortion == 0.0:
        raise RecordError("the output has no harmonics")
    return 20.0 * math.log10(distortion / amplitudes[0])


def wave_thd(path, frequency, periods):
    """THD of the output in a wave.txt as the thd bench writes it (time, input, time, output)."""
    table = read_wave(path, 4)
    if numpy.any(table[:, 0] != table[:, 2]):
        raise RecordError(f"{path}: the two time columns differ")
    return thd_db(table[:, 0], table[:, 3], frequency, periods)


# SETTLING

def event_end(time, stimuli):
    """Time of the first sample at which every stimulus has reached its final value."""
    changed = numpy.zeros(len(time), dtype=bool)
    for stimulus in stimuli:
        changed |= numpy.abs(stimulus - stimulus[-1]) > STIMULUS_TOLERANCE
    if not changed.any():
        raise RecordError("the stimulus never changes, so there is no event to settle from")
    last = int(numpy.flatnonzero(changed)[-1])
    if last + 1 >= len(time):
        raise RecordError("the stimulus is still changing at the end of the record")
    return time[last + 1]


def settle_time(time, error, start, band):
    """Time after start at which the error enters the band for good, or None when it ends outside."""
    after = time >= start
    if not after.any():
        raise RecordError(f"the record ends before {start:g} s")
    if abs(error[-1]) >= band:
        return None
    outside = numpy.flatnonzero(after & (numpy.abs(error) >= band))
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    edge = math.copysign(band, error[last])
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def wave_settling(path, band):
    """Settling time and end error in V from a settle.txt (time, difference or supply, SDN, OUT - REF, X).

    The event ends when both stimuli have reached their final values: the DC difference or, in
    servo_powerup, the supply, and SDN.
    """
    table = read_wave(path, 5)
    time = table[:, 0]
    start = event_end(time, [table[:, 1], table[:, 2]])
    return settle_time(time, table[:, 3], start, band), table[-1, 3]


# RANGE

def grid_mv(text):
    return sorted({round(float(value) * 1000, 3) for value in text.split(",")})


def sign_points(points, sign):
    """The points of one sign and zero, nearest to zero first."""
    chosen = [point for point in points if point[0] == 0 or (point[0] > 0) == (sign > 0)]
    return sorted(chosen, key=lambda point: abs(point[0]))


def failure(point, gain_limits, offset_limits):
    _, gain, offset_mv = point
    reasons = []
    if not gain_limits[0] <= gain <= gain_limits[1]:
        reasons.append("gain")
    if not offset_limits[0] <= offset_mv <= offset_limits[1]:
        reasons.append("offset")
    return " and ".join(reasons)


def walk(points, sign, gain_limits, offset_limits):
    """Largest passing point of one sign, the first failing one and what failed there.

    Points are (d_mv, gain, offset_mv). The range grows from zero and ends at the first failure.
    """
    if not any(point[0] == 0 for point in points):
        raise RecordError("the grid must include a zero difference")
    largest = None
    for point in sign_points(points, sign):
        reason = failure(point, gain_limits, offset_limits)
        if reason:
            return largest, point, reason
        largest = point
    return largest, None, "grid end"


def refine_points(points, sign, step_mv, gain_limits, offset_limits):
    """Differences in mV strictly between the largest pass and the first failure, step_mv apart."""
    largest, failed, _ = walk(points, sign, gain_limits, offset_limits)
    if largest is None or failed is None:
        return []
    count = int(round(abs(failed[0] - largest[0]) / step_mv))
    return [round(largest[0] + sign * step_mv * index, 3) for index in range(1, count)]


def run_folder(runs, corner, difference_mv, vcm):
    return pathlib.Path(runs) / "spec" / "servo" / f"{corner}_diff_{difference_mv / 1000!r}_vcm_{float(vcm)!r}"


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}")


def read_run(folder, difference_mv, vcm):
    """Gain and offset of one servo run, read from its log.

    The figures come from the log. The servo bench now prints a corner of 0 Hz once the servo saturates, but
    an earlier bench's corner measure failed there and signoff voided the whole run, so such a failure is
    tolerated. Every other error in the log fails the record.
    """
    folder = pathlib.Path(folder)
    deck = read_text(folder / "run.sp")
    for name, wanted in (("diff", difference_mv / 1000), ("vcm", vcm)):
        found = re.findall(rf"(?m)^\.param {name}=(\S+)$", deck)
        if not found or abs(finite(found[-1], f"{folder / 'run.sp'}") - wanted) > 1e-9:
            raise RecordError(f"{folder / 'run.sp'} does not set {name}={wanted:g}")
    figures = {}
    log = folder / "run.log"
    for number, line in enumerate(read_text(log).splitlines(), start=1):
        if FATAL.search(line) and "corner_hz" not in line:
            raise RecordError(f"{log}:{number}: {line.strip()}")
        match = re.fullmatch(r"(offset_mv|gain) = (.*)", line.strip())
        if match:
            if match[1] in figures:
                raise RecordError(f"{log}:{number}: {match[1]} is printed twice")
            figures[match[1]] = finite(match[2], f"{log}:{number}")
    missing = [name for name in ("gain", "offset_mv") if name not in figures]
    if missing:
        raise RecordError(f"{log}: no {' or '.join(missing)}")
    return figures["gain"], figures["offset_mv"]


def servo_points(runs, corner, vcm, differences_mv):
    return [(difference, *read_run(run_folder(runs, corner, difference, vcm), difference, vcm))
            for difference in differences_mv]


def refinement(runs, corner, vcm, grid, step_mv, limits):
    """The coarse points of a corner and the refining differences that they call for."""
    coarse = servo_points(pathlib.Path(runs) / "coarse", corner, vcm, grid)
    return coarse, [difference for sign in (1, -1) for difference in refine_points(coarse, sign, step_mv, *limits)]


def all_points(runs, corner, vcm, grid, step_mv, limits):
    """Coarse and refined points of a corner. Every point of both grids must be there."""
    coarse, extra = refinement(runs, corner, vcm, grid, step_mv, limits)
    return coarse + servo_points(pathlib.Path(runs) / f"refine_{corner}", corner, vcm, extra)


def edges(points, limits):
    """Largest passing difference of each sign, in mV, as {sign: point or None}."""
    return {sign: walk(points, sign, *limits)[0] for sign in (1, -1)}


def thd_differences(edge_points):
    return sorted({point[0] for point in edge_points.values() if point is not None})


def range_rows(corner, vcm, points, limits, thd):
    rows = []
    for sign in (1, -1):
        largest, failed, reason = walk(points, sign, *limits)
        row = [corner, f"{vcm:g}", "+" if sign > 0 else "-"]
        if largest is None:
            row += ["", "", "", ""]
        else:
            if largest[0] not in thd:
                raise RecordError(f"no THD at {corner}, {largest[0]:g} mV")
            row += [f"{abs(largest[0]):g}", f"{largest[1]:.4f}", f"{largest[2]:.3f}", f"{thd[largest[0]]:.2f}"]
        row += [reason, "" if failed is None else f"{abs(failed[0]):g}"]
        rows.append(row)
    return rows


# RECORDS

def write_record(path, target, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make {target}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def table_lines(header, rows):
    lines = [header] + rows
    widths = [max(len(line[index]) for line in lines) for index in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def settle_rows(table, corners, vcm, band_mv):
    rows = []
    for corner in corners:
        for case, name in CASES.items():
            end_mv = figure(table, END_ROW, corner, case=case, vcm=vcm)
            settled = has_figure(table, SETTLE_ROW, corner, case=case, vcm=vcm)
            if abs(end_mv) < band_mv:
                if not settled:
                    raise RecordError(f"{corner} {name}: OUT ends within the band but no settling time was printed")
                time = figure(table, SETTLE_ROW, corner, case=case, vcm=vcm)
                rows.append([corner, f"{vcm:g}", name, f"{time:.4g}", f"{end_mv:.3f}", "settled"])
            else:
                if settled:
                    raise RecordError(f"{corner} {name}: a settling time was printed but OUT ends outside the band")
                rows.append([corner, f"{vcm:g}", name, "", f"{end_mv:.3f}", "not settled in the run"])
    return rows


# COMMANDS

def volts_list(differences_mv):
    return ",".join(f"{difference / 1000:g}" for difference in differences_mv)


def range_command(options, limits):
    corners = options.corners.split(",")
    grid = grid_mv(options.grid)
    step_mv = round(options.step * 1000, 3)
    if step_mv <= 0:
        raise RecordError("the refining step must be positive")
    if options.command == "refine":
        for corner in corners:
            extra = refinement(options.runs, corner, options.vcm, grid, step_mv, limits)[1]
            if extra:
                print(corner, volts_list(extra))
        return

    rows = []
    for corner in corners:
        points = all_points(options.runs, corner, options.vcm, grid, step_mv, limits)
        differences = thd_differences(edges(points, limits))
        if options.command == "edges":
            if differences:
                print(corner, volts_list(differences))
            continue
        thd = {}
        if differences:
            table = read_figures(pathlib.Path(options.runs) / f"thd_{corner}" / "spec" / "values.csv")
            thd = {difference: figure(table, THD_ROW, corner, diff=difference / 1000, vcm=options.vcm)
                   for difference in differences}
        rows += range_rows(corner, options.vcm, points, limits, thd)
    if options.command == "edges":
        return

    print("\n".join(table_lines(RANGE_HEADER, rows)))
    write_record(options.record, "servo-range", RANGE_HEADER, rows)
    print(f"vcm {options.vcm:g} V only. THD from harmonics 2 to {LAST_HARMONIC} of 5 mVpp at 200 Hz.")
    print(f"wrote {options.record}")


def post_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def main(arguments):
    parser = argparse.ArgumentParser(description="DC range and settling records of the servo mode.")
    commands = parser.add_subparsers(dest="command", required=True)

    thd = commands.add_parser("thd", help="post of servo_thd: print thd_db from $SIGNOFF_DIR/wave.txt")
    thd.add_argument("frequency", type=float)
    thd.add_argument("periods", type=int)

    commands.add_parser("settle", help="post of servo_settle and servo_powerup: print settle_s and end_mv from settle.txt")

    for name, text in (("refine", "print the refining differences of each corner, in V"),
                       ("edges", "print the largest passing difference of each sign and corner, in V"),
                       ("range", "write the range record")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corners", required=True)
        command.add_argument("--vcm", type=float, required=True)
        command.add_argument("--grid", required=True, help="coarse differences, V")
        command.add_argument("--step", type=float, required=True, help="refining step, V")
        command.add_argument("--runs", required=True, help="folder of the coarse, refine_ and thd_ runs")
        if name == "range":
            command.add_argument("--record", required=True)

    settle = commands.add_parser("settle-record", help="write the settling record")
    settle.add_argument("--corners", required=True)
    settle.add_argument("--vcm", type=float, required=True)
    settle.add_argument("--record", required=True)
    settle.add_argument("values")
    options = parser.parse_args(arguments)

    if options.command == "thd":
        print(f"thd_db = {wave_thd(post_folder() / 'wave.txt', options.frequency, options.periods):.6g}")
        return
    gain_limits, offset_limits = servo_limits()
    band_mv = min(-offset_limits[0], offset_limits[1])
    if options.command == "settle":
        time, end = wave_settling(post_folder() / "settle.txt", band_mv / 1000)
        if time is not None:
            print(f"settle_s = {time:.6g}")
        print(f"end_mv = {end * 1000:.6g}")
        return
    if options.command == "settle-record":
        rows = settle_rows(read_figures(options.values), options.corners.split(","), options.vcm, band_mv)
        print("\n".join(table_lines(SETTLE_HEADER, rows)))
        write_record(options.record, "servo-settle", SETTLE_HEADER, rows)
        print(f"wrote {options.record}")
        return

    range_command(options, (gain_limits, offset_limits))


if __name__ == "__main__":
    main(sys.argv[1:])
