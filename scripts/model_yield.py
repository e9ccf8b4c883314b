import argparse
import csv
import math
import pathlib
import shutil
import statistics
import sys

import numpy

from mismatch import samples_of
from model_runs import (RecordError, fit_folder, model_card, prepare, read_fit, read_printed, run_all, simulate,
                        spiceinit, write_csv)
from signoff_values import outside, read_values, row_limits

HEADER = ["corner", "vcm", "samples", "passed", "seed"]
FIGURES = ["gain", "offset_mv", "cmrr_db"]
LIMIT_ROWS = {"gain": "gain", "offset_mv": "offset", "cmrr_db": "cmrr"}
NOMINAL_GAIN = 10.0  # V/V
SPREAD_CORNER = "tt"
SPREAD_ROWS = {"offset": "offset", "gain": "gain_samples", "cmrr": "cmrr"}  # rows of the mismatch runs


# SPREADS

def spreads(offset, gain, cmrr, vcms, count):
    """Spreads at each common mode from the mismatch runs at tt, as {vcm: (offset sigma, gm1 sigma, leak)}.

    The offset sigma is in V and the gain's sigma over its mean is the relative sigma of gm1. The CMRR bench
    gives magnitudes only, so the common-mode leak is drawn with zero mean and the RMS of 1 / CMRR.
    """
    if count < 2:
        raise RecordError("a sigma needs at least two samples")
    found = {}
    for vcm in vcms:
        offsets = samples_of(offset, SPREAD_ROWS["offset"], SPREAD_CORNER, vcm, count)
        gains = samples_of(gain, SPREAD_ROWS["gain"], SPREAD_CORNER, vcm, count)
        rejections = samples_of(cmrr, SPREAD_ROWS["cmrr"], SPREAD_CORNER, vcm, count)
        leak = math.sqrt(statistics.fmean(10 ** (-value / 10) for value in rejections))
        found[vcm] = (statistics.stdev(offsets) * 1e-3, statistics.stdev(gains) / statistics.fmean(gains), leak)
    return found


def draws(seed, count):
    """Standard normal draws of every sample for its offset, gm1 and common-mode leak.

    Sample K is the same die at every corner and common mode, scaled by the spreads of that common mode.
    """
    return numpy.random.default_rng(seed).standard_normal((count, 3))


def sample_cards(card, spread, normals):
    offset_sigma, gm_sigma, leak = spread
    cards = []
    for offset, gm, common in normals:
        sample = dict(card)
        sample["vos"] = card["vos"] + offset_sigma * offset
        sample["gm1"] = card["gm1"] * (1 + gm_sigma * gm)
        sample["kcm"] = card["kcm"] + leak * common
        cards.append(sample)
    return cards


# DECK

def yield_deck(corner, vcm, cards):
    lines = [f"* yield_model: {len(cards)} mismatch samples of the fitted model at {corner}, vcm {vcm:g} V",
             ".include header.spice", ".include cells.spice", f".param vcm={vcm:g}", "",
             "vdd vdd 0 {vdd}", "vref refs 0 0.7",
             "vinp inps 0 dc {vcm} ac 0.5", "vinn inns 0 dc {vcm} ac 0.5 180"]
    for index, parameters in enumerate(cards, start=1):
        lines += ["", model_card(f"ina_dda_{index}", parameters),
                  f"rref_{index} refs ref_{index} 100",
                  f"rinp_{index} inps inp_{index} 1k",
                  f"rinn_{index} inns inn_{index} 1k",
                  f"ndda_{index} inp_{index} inn_{index} fb_{index} foot_{index} out_{index} vdd 0 ina_dda_{index}",
                  f"xdiv_{index} out_{index} fb_{index} foot_{index} ref_{index} 0 vdd ina_div",
                  f"cl_{index} out_{index} 0 10p",
                  f"rl_{index} out_{index} 0 1meg"]

    count = range(1, len(cards) + 1)
    difference = "(v(out_{0}) - v(ref_{0}))"
    lines += ["", ".control", "pre_osdi ina_dda.osdi", "op"]
    for index in count:
        lines += [f"let offset_mv_{index} = {difference.format(index)} / 10 * 1000",
                  f'echo "offset_mv_{index} = $&offset_mv_{index}"']
    lines.append("ac lin 1 100 100")
    for index in count:
        lines += [f"let gain_{index} = real{difference.format(index)}", f'echo "gain_{index} = $&gain_{index}"']

    # Each gain is taken over its own input, as in benches/cmrr.sp. The differential run is plot ac2.
    lines.append("ac lin 1 50 50")
    for index in count:
        lines.append(f"let differential_{index} = mag{difference.format(index)} / mag(v(inp_{index}) - v(inn_{index}))")
    lines += ["alter @vinn[acphase] = 0", "ac lin 1 50 50"]
    for index in count:
        lines += [f"let common_{index} = mag{difference.format(index)} / mag((v(inp_{index}) + v(inn_{index})) / 2)",
                  f"let cmrr_db_{index} = 20 * log10(ac2.differential_{index} / common_{index})",
                  f'echo "cmrr_db_{index} = $&cmrr_db_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def yield_job(folder, fit, init, corner, vcm, cards):
    def job():
        prepare(folder, fit, init)
        (folder / "yield_model.sp").write_text(yield_deck(corner, vcm, cards))
        return read_printed(simulate(folder, "yield_model.sp"), FIGURES, len(cards))
    return job


# JUDGEMENT

def passes(gain, offset_mv, cmrr_db, limits):
    return not any(outside(value, limits[name]) for name, value in
                   (("gain", gain), ("offset_mv", offset_mv), ("cmrr_db", cmrr_db)))


def count_passed(figures, limits):
    lengths = {len(figures[name]) for name in FIGURES}
    if len(lengths) != 1 or 0 in lengths:
        raise RecordError(f"the figures hold unequal or no samples: {sorted(lengths)}")
    return sum(passes(*values, limits) for values in zip(*(figures[name] for name in FIGURES)))


def misses(figures, limits):
    return {name: sum(outside(value, limits[name]) for value in figures[name]) for name in FIGURES}


def worst(figures):
    """Gain furthest from 10, offset furthest from zero, both signed, and the lowest CMRR."""
    if any(not figures[name] for name in FIGURES):
        raise RecordError("no samples to pick the worst of")
    return (max(figures["gain"], key=lambda value: abs(value - NOMINAL_GAIN)),
            max(figures["offset_mv"], key=abs), min(figures["cmrr_db"]))


def read_limits(path):
    rows = row_limits(path, list(LIMIT_ROWS.values()))
    return {name: rows[row] for name, row in LIMIT_ROWS.items()}


# RECORD

def write_samples(path, figures):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["sample", *FIGURES])
        for index, values in enumerate(zip(*(figures[name] for name in FIGURES)), start=1):
            writer.writerow([index, *(f"{value:.9g}" for value in values)])


def table_lines(results, count, seed):
    headings = ["corner", "vcm", "passed", "seed", "worst gain", "worst offset (mV)", "lowest CMRR (dB)",
                "gain misses", "offset misses", "CMRR misses"]
    lines = [headings]
    for (corner, vcm), (passed, (gain, offset, cmrr), missed) in results.items():
        lines.append([corner, vcm, f"{passed}/{count}", str(seed), f"{gain:.4f}", f"{offset:+.3f}", f"{cmrr:.1f}",
                      *(str(missed[name]) for name in FIGURES)])
    widths = [max(len(line[index]) for line in lines) for index in range(len(headings))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]


def main(arguments):
    parser = argparse.ArgumentParser(description="Yield of the fitted model with the transistors' mismatch spreads.")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--vcm", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--spread-samples", type=int, required=True, help="samples of each mismatch run at tt")
    parser.add_argument("--offset", required=True, help="values.csv of the offset mismatch run")
    parser.add_argument("--gain", required=True, help="values.csv of the ac mismatch run")
    parser.add_argument("--cmrr", required=True, help="values.csv of the cmrr mismatch run")
    parser.add_argument("--fits", required=True, help="--out folder of the model bench's run")
    parser.add_argument("--limits", default="signoff/ina.limits.toml")
    parser.add_argument("--out", required=True, help="folder for the generated decks, emptied first")
    parser.add_argument("--record", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    corners = options.corners.split(",")
    vcms = options.vcm.split(",")
    if options.samples < 1:
        raise RecordError("the sweep needs at least one sample")
    limits = read_limits(options.limits)
    spread = spreads(read_values([options.offset]), read_values([options.gain]), read_values([options.cmrr]), vcms,
                     options.spread_samples)
    normals = draws(options.seed, options.samples)
    init = spiceinit(options.fits)
    out = pathlib.Path(options.out)
    shutil.rmtree(out, ignore_errors=True)

    print(f"Spreads from {options.spread_samples} samples of the extracted core at tt:")
    for vcm in vcms:
        offset_sigma, gm_sigma, leak = spread[vcm]
        print(f"  vcm {vcm}: offset sigma {offset_sigma * 1e3:.4f} mV, gain sigma/mean {gm_sigma:.5f}, "
              f"common-mode leak RMS {leak:.4g} ({-20 * math.log10(leak):.1f} dB)")

    places, jobs = [], []
    for corner in corners:
        fit = fit_folder(options.fits, corner)
        _, card = read_fit(fit)
        for vcm in vcms:
            folder = out / f"{corner}_vcm_{vcm}"
            places.append((corner, vcm, folder))
            jobs.append(yield_job(folder, fit, init, corner, float(vcm), sample_cards(card, spread[vcm], normals)))

    results, rows = {}, []
    for (corner, vcm, folder), figures in zip(places, run_all(jobs, options.jobs)):
        write_samples(folder / "samples.csv", figures)
        passed = count_passed(figures, limits)
        results[(corner, vcm)] = (passed, worst(figures), misses(figures, limits))
        rows.append([corner, vcm, options.samples, passed, options.seed])

    print("\n".join(table_lines(results, options.samples, options.seed)))
    write_csv(options.record, HEADER, rows)
    print(f"wrote {options.record}")


if __name__ == "__main__":
    main(sys.argv[1:])
