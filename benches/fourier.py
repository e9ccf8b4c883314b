import math
import os
import sys

import numpy

USAGE = "usage: fourier.py gain|thd FREQUENCY [PERIODS], reading $SIGNOFF_DIR/wave.txt (time, input, time, output)"
HARMONICS = 10
POINTS_PER_PERIOD = 4096


def read_record(path):
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"fourier: cannot read {path}: {error}")
    if table.shape[1] != 4 or table.shape[0] < 16:
        raise SystemExit(f"fourier: {path} needs four columns and a record, found shape {table.shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise SystemExit(f"fourier: {path} holds values that are not numbers")
    time = table[:, 0]
    if numpy.any(numpy.diff(time) <= 0):
        raise SystemExit(f"fourier: time in {path} does not rise")
    return time, table[:, 1], table[:, 3]


def phasors(time, signal, frequency, periods):
    """Complex amplitudes of harmonics 1 to HARMONICS over the last whole periods."""
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if start < time[0] - 1e-12 * period:
        raise SystemExit(f"fourier: the record is shorter than {periods} periods of {frequency} Hz")
    count = periods * POINTS_PER_PERIOD
    grid = start + numpy.arange(count) * (period / POINTS_PER_PERIOD)
    samples = numpy.interp(grid, time, signal)
    spectrum = numpy.fft.rfft(samples) * 2.0 / count
    return numpy.array([spectrum[harmonic * periods] for harmonic in range(1, HARMONICS + 1)])


def signed_gain(time, stimulus, response, frequency, periods):
    ratio = phasors(time, response, frequency, periods)[0] / phasors(time, stimulus, frequency, periods)[0]
    return ratio.real


def thd_db(time, response, frequency, periods):
    amplitudes = numpy.abs(phasors(time, response, frequency, periods))
    if amplitudes[0] == 0.0:
        raise SystemExit("fourier: the output has no fundamental")
    distortion = math.sqrt(float(numpy.sum(amplitudes[1:] ** 2)))
    if distortion == 0.0:
        return -400.0
    return 20.0 * math.log10(distortion / amplitudes[0])


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[0] not in ("gain", "thd"):
        raise SystemExit(USAGE)
    frequency = float(arguments[1])
    periods = int(arguments[2]) if len(arguments) == 3 else 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("fourier: SIGNOFF_DIR is not set")
    time, stimulus, response = read_record(os.path.join(folder, "wave.txt"))
    if arguments[0] == "gain":
        print(f"gain = {signed_gain(time, stimulus, response, frequency, periods):.6g}")
    else:
        print(f"thd_db = {thd_db(time, response, frequency, periods):.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
