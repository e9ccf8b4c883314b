import argparse
import sys

from signoff_values import outside, read_values, row_limits, single

# heading, row in values.csv, setting, format, row of the limits file
COLUMNS = [
    ("worst_margin_mv", "op_margin", "vcm", "{:.1f}", "op_margin"),
    ("iq_out_ua", "iq_out", "vcm", "{:.3f}", None),
    ("gain", "gain", "vcm", "{:.4f}", "gain"),
    ("bw_khz", "bandwidth", "vcm", "{:.1f}", "bandwidth"),
    ("pm_deg", "phase_margin", "vcm", "{:.1f}", "phase_margin"),
    ("crossover_khz", "crossover", "vcm", "{:.1f}", None),
    ("startup_gain", "startup", "ramp", "{:.4f}", "startup"),
    ("bias_ratio", "startup_bias", "ramp", "{:.4f}", "startup_bias"),
    ("leg_ratio", "startup_leg", "ramp", "{:.2e}", "startup_leg"),
]
OWN_LIMITS = {"op_margin": (0.0, None)}  # mV, a device out of saturation


def table_lines(values, corners, vcms, ramp, limits):
    headings = ["corner", "vcm"] + [column[0] for column in COLUMNS]
    lines = [headings]
    marked = 0
    for corner in corners:
        for vcm in vcms:
            cells = [corner, vcm]
            for heading, row, setting, form, limit_row in COLUMNS:
                condition = f"vcm={vcm}" if setting == "vcm" else f"ramp={ramp}"
                value = single(values, row, corner, condition)
                mark = "*" if limit_row and outside(value, limits[limit_row]) else ""
                marked += bool(mark)
                cells.append(form.format(value) + mark)
            lines.append(cells)
    widths = [max(len(line[index]) for line in lines) for index in range(len(headings))]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return text, marked


def main(arguments):
    parser = argparse.ArgumentParser(description="Table of the crossing runs from signoff's values.csv files.")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--vcm", required=True)
    parser.add_argument("--ramp", required=True)
    parser.add_argument("--limits", default="signoff/ina.limits.toml")
    parser.add_argument("values", nargs="+")
    options = parser.parse_args(arguments)

    locked = [column[4] for column in COLUMNS if column[4] and column[4] not in OWN_LIMITS]
    limits = row_limits(options.limits, locked) | OWN_LIMITS
    values = read_values(options.values)
    text, marked = table_lines(values, options.corners.split(","), options.vcm.split(","), options.ramp, limits)

    print("\n".join(text))
    print()
    print("* outside the locked row's limit, or an operating margin below 0 mV")
    print(f"Startup runs once for each corner (ramp {options.ramp}, inputs at 0.5 V) and is repeated on both rows.")
    print(f"{marked} values outside their limits.")


if __name__ == "__main__":
    main(sys.argv[1:])
