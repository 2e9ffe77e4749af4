# Datasheet tables from signoff's values

import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]
GAINS = [1, 2, 4, 8, 16]
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not run"

# Phase margin rows by gain
MARGIN_ROWS = {1: "pm_gain1", 2: "pm_g2", 4: "pm_g4", 8: "pm_g8", 16: "pm_g16"}

# Figures by corner: label, row, unit, digits, corners that the row covers, and
# the qualifier that signoff adds to the corner for a statistic
FIGURES = [
    ("Input range at gain 1, low end", "range_in_low", "V", 3, CORNERS, ""),
    ("Output range at gain 1, low end", "range_out_low", "V", 3, CORNERS, ""),
    ("Gain error, gains 1 to 16", "function", "%", 3, CORNERS, ""),
    ("Active supply current", "iactive_all_corners", "mA", 3, CORNERS, ""),
    ("Power-down supply current (control logic without its pin buffers)", "ipd_all_corners", "uA", 3, CORNERS, ""),
    ("Input noise, 100 kHz, gain 16", "noise_g16", "nV/rtHz", 1, CORNERS, ""),
    ("Input offset sigma, 30 samples", "offset_sigma", "mV", 2, ["tt"], ", sigma of 30 samples"),
    ("THD, gain 4, 10 kHz, 2 Vpp", "thd_g4_10k", "dBc", 1, CORNERS, ""),
    ("THD, gain 4, 100 kHz, 2 Vpp", "thd_g4_100k", "dBc", 1, ["tt"], ""),
    ("Settling of a 1 V step, gain 4, rising", "settle_rise", "us", 3, CORNERS, ""),
    ("Settling of a 1 V step, gain 4, falling", "settle_fall", "us", 3, CORNERS, ""),
    ("Wake-up, gain 4", "wake_g4", "us", 3, CORNERS, ""),
]


def values_path(path):
    """A values.csv, or the one in a run folder's spec."""
    path = Path(path)
    for candidate in (path, path / "spec" / "values.csv", path / "values.csv"):
        if candidate.is_file():
            return candidate
    raise FileNotFoundError(f"{path}: no values.csv there or in its spec folder")


def read_values(paths):
    """{(row, where): (value, unit, netlist)} from one or more values.csv files.

    The same row and place in two files must agree.
    """
    values = {}
    for given in paths:
        path = values_path(given)
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
        if not lines or lines[0] != HEADER:
            raise ValueError(f"{path}: line 1 is not the header {','.join(HEADER)}")
        for number, fields in enumerate(lines[1:], start=2):
            if len(fields) != len(HEADER):
                raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value {text!r} is not finite")
            key = (row, where)
            if key in values and values[key][0] != value:
                raise ValueError(f"{path}:{number}: {row} at {where} is {text} here and {values[key][0]:g} before")
            values[key] = (value, unit, netlist)
    return values


def figure(values, row, where, unit):
    if (row, where) not in values:
        raise ValueError(f"no value of {row} at {where}")
    value, found_unit, _ = values[(row, where)]
    if found_unit != unit:
        raise ValueError(f"{row} at {where} is in {found_unit!r}, the table needs {unit!r}")
    return value


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def margin_table(values, corners):
    rows = []
    for gain in GAINS:
        rows.append([str(gain), *(f"{figure(values, MARGIN_ROWS[gain], corner, 'deg'):.1f}" for corner in corners)])
    title = "Phase margin with 5 pF (deg)"
    return list_table(title, ["Gain", *corners], rows)


def corner_table(values, corners):
    rows = []
    for label, row, unit, digits, covered, qualifier in FIGURES:
        cells = []
        for corner in corners:
            if corner in covered:
                cells.append(f"{figure(values, row, corner + qualifier, unit):.{digits}f}")
            else:
                cells.append(NOT_RUN)
        rows.append([label, unit, *cells])
    title = "Figures at each corner"
    return list_table(title, ["Figure", "Unit", *corners], rows, widths=[40, 10, *([10] * len(corners))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's tables from signoff's values.csv")
    parser.add_argument("values", nargs="+", help="values.csv files or run folders that hold spec/values.csv")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    arguments = parser.parse_args(argv)
    try:
        for given in arguments.values:
            print(f"datasheet_tables: reading {values_path(given)}", file=sys.stderr)
        values = read_values(arguments.values)
        lines = margin_table(values, arguments.corners) + [""] + corner_table(values, arguments.corners)
    except (OSError, ValueError) as error:
        print(f"datasheet_tables: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
