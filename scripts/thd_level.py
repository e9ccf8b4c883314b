import argparse
import math
import pathlib
import shutil
import sys

from model_runs import (ROOT, RecordError, fit_folder, model_card, prepare, read_fit, run_all, simulate, spiceinit,
                        write_csv)
from signoff_values import read_values, single

sys.path.insert(0, str(ROOT / "benches"))
import fourier  # noqa: E402

DECK = ROOT / "benches" / "thd_model.sp"
HEADER = ["corner", "level_mvpp", "thd_db", "source"]
FREQUENCY = 200.0
PERIODS = 4
TRANSISTOR_LEVEL = 50.0  # mVpp, the level of benches/thd.sp
FLOOR_MARGIN = 10.0  # dB; a model figure closer than this to its floor run is marked
LINEAR_CUBIC = -1e-9  # 1/V^2; the tanh limit then lies some 10 kV away


# MEASUREMENT

def harmonics(path):
    """THD, HD2 and HD3 in dB of the output in a wave.txt, over the last PERIODS periods."""
    time, _, response = fourier.read_record(path)
    amplitudes = [abs(value) for value in fourier.phasors(time, response, FREQUENCY, PERIODS)]
    if amplitudes[0] == 0.0:
        raise RecordError(f"{path}: the output has no fundamental")
    return (fourier.thd_db(time, response, FREQUENCY, PERIODS),
            *(20 * math.log10(max(amplitude, 1e-20) / amplitudes[0]) for amplitude in amplitudes[1:3]))


def linear_card(card):
    """The fitted card without quad1 and the cubic terms. Its THD is the floor of the deck and the output bend."""
    linear = dict(card, quad1=0.0, cubic1=LINEAR_CUBIC, cubic2=LINEAR_CUBIC)
    return model_card("ina_dda_fit", linear) + "\n"


def render(vcm, level):
    text = DECK.read_text()
    for field, value in (("ROOT", ROOT), ("VCM", f"{vcm:g}"), ("LEVEL_MVPP", f"{level:g}")):
        text = text.replace(f"@{field}@", str(value))
    if "@" in text:
        raise RecordError(f"{DECK}: a field is left unfilled")
    return text


def model_job(folder, fit, init, card, vcm, level, linear):
    def job():
        prepare(folder, fit, init)
        if linear:
            (folder / "ina_dda.model").write_text(linear_card(card))
        (folder / "thd_model.sp").write_text(render(vcm, level))
        simulate(folder, "thd_model.sp")
        return harmonics(folder / "wave.txt")
    return job


def transistor_figures(run, corner, vcm):
    """THD printed by the thd bench and the HD2 and HD3 of its record, which must agree with it."""
    run = pathlib.Path(run)
    setting = f"vcm={vcm:g}"
    printed = single(read_values([run / "spec" / "values.csv"]), "thd", corner, setting)
    wave = run / "spec" / "thd" / f"{corner}_{setting.replace('=', '_')}" / "wave.txt"
    thd, hd2, hd3 = harmonics(wave)
    if abs(thd - printed) > 0.01:
        raise RecordError(f"{wave} gives {thd:.3f} dB, its run printed {printed:.3f} dB")
    return printed, hd2, hd3


# RECORD

def record_rows(model, transistors):
    """Rows of thd_level.csv: every model level of every corner, then the transistors' figure of each corner."""
    rows = []
    for corner, levels in model.items():
        if not levels:
            raise RecordError(f"no model levels at {corner}")
        for level, figures in sorted(levels.items()):
            rows.append([corner, f"{level:g}", f"{figures[0]:.2f}", "model"])
        if corner not in transistors:
            raise RecordError(f"no transistor THD at {corner}")
        rows.append([corner, f"{TRANSISTOR_LEVEL:g}", f"{transistors[corner][0]:.2f}", "extracted"])
    return rows


def table_lines(model, floor, transistors):
    headings = ["corner", "mVpp", "model THD", "HD2", "HD3", "floor", "extracted THD", "HD2", "HD3",
                "model - extracted", "note"]
    lines = [headings]
    for corner, levels in model.items():
        for level, (thd, hd2, hd3) in sorted(levels.items()):
            line = [corner, f"{level:g}", f"{thd:.2f}", f"{hd2:.2f}", f"{hd3:.2f}", f"{floor[corner][level]:.2f}"]
            if level == TRANSISTOR_LEVEL:
                measured = transistors[corner]
                line += [f"{value:.2f}" for value in measured] + [f"{thd - measured[0]:+.2f}"]
            else:
                line += ["", "", "", ""]
            line.append("near the floor" if thd - floor[corner][level] < FLOOR_MARGIN else "")
            lines.append(line)
    widths = [max(len(line[index]) for line in lines) for index in range(len(headings))]
    return ["  ".join(cell.rjust(width) if index > 0 else cell.ljust(width)
                      for index, (cell, width) in enumerate(zip(line, widths))).rstrip() for line in lines]


def main(arguments):
    parser = argparse.ArgumentParser(description="THD of the fitted model against input level, and its check "
                                                 "against the transistors at 50 mVpp.")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--levels", required=True, help="differential input levels, mVpp")
    parser.add_argument("--vcm", type=float, required=True)
    parser.add_argument("--fits", required=True, help="--out folder of the model bench's run")
    parser.add_argument("--transistors", required=True, help="--out folder of the thd bench's run")
    parser.add_argument("--out", required=True, help="folder for the model runs, emptied first")
    parser.add_argument("--record", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    corners = options.corners.split(",")
    levels = [float(level) for level in options.levels.split(",")]
    if TRANSISTOR_LEVEL not in levels:
        raise RecordError(f"the levels must include {TRANSISTOR_LEVEL:g} mVpp, the transistors' own")
    init = spiceinit(options.fits)
    out = pathlib.Path(options.out)
    shutil.rmtree(out, ignore_errors=True)

    # MODEL RUNS
    places, jobs = [], []
    for corner in corners:
        fit = fit_folder(options.fits, corner)
        _, card = read_fit(fit)
        for level in levels:
            for linear in (False, True):
                folder = out / corner / f"{'floor' if linear else 'model'}_{level:g}mvpp"
                places.append((corner, level, linear))
                jobs.append(model_job(folder, fit, init, card, options.vcm, level, linear))
    results = run_all(jobs, options.jobs)
    model = {corner: {} for corner in corners}
    floor = {corner: {} for corner in corners}
    for (corner, level, linear), figures in zip(places, results):
        if linear:
            floor[corner][level] = figures[0]
        else:
            model[corner][level] = figures

    transistors = {corner: transistor_figures(options.transistors, corner, options.vcm) for corner in corners}

    rows = record_rows(model, transistors)
    print("\n".join(table_lines(model, floor, transistors)))
    write_csv(options.record, HEADER, rows)
    print(f"THD in dB at {FREQUENCY:g} Hz, vcm {options.vcm:g} V. The floor is the same deck with the DDA's "
          f"quad1 and cubic terms removed.")
    print(f"wrote {options.record}")


if __name__ == "__main__":
    main(sys.argv[1:])
