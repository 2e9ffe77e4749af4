# Input range of the gain-1 follower

import argparse
import sys
from pathlib import Path

import numpy as np

from record import check_operating_point, read_table, run_folder

COLUMNS = ["v(inp)", "v(vcm)", "v(out)"]
RECORDS = ["range_down.txt"]


def crossing(x, y, k, level):
    """x where y crosses level between samples k and k + 1."""
    fraction = (level - y[k]) / (y[k + 1] - y[k])
    return x[k] + fraction * (x[k + 1] - x[k])


def follower_range(inp, vcm, out, band):
    """Widest input interval around vcm in which out - inp stays within band of its value at vcm.

    The samples may come in any order. Returns a dict of the input and output
    limits, the error at vcm, and for each end whether it is the end of the
    sweep rather than a limit of the follower.
    """
    inp, vcm, out = (np.asarray(column, dtype=float) for column in (inp, vcm, out))
    if not len(inp) == len(vcm) == len(out):
        raise ValueError("columns differ in length")
    if len(inp) < 3:
        raise ValueError(f"{len(inp)} samples, a sweep needs at least 3")

    # Sort by input and merge repeated points
    order = np.argsort(inp, kind="stable")
    inp, vcm, out = inp[order], vcm[order], out[order]
    keep = np.concatenate([[True], np.diff(inp) > 1e-9])
    inp, vcm, out = inp[keep], vcm[keep], out[keep]
    error = out - inp

    # Find vcm in the sweep
    offset = inp - vcm
    sign = np.nonzero((offset[:-1] <= 0) & (offset[1:] > 0))[0]
    if len(sign) == 0:
        raise ValueError(f"sweep from {inp[0]:.4f} to {inp[-1]:.4f} V does not pass vcm")
    middle = sign[0]
    fraction = -offset[middle] / (offset[middle + 1] - offset[middle])
    centre = inp[middle] + fraction * (inp[middle + 1] - inp[middle])
    reference = error[middle] + fraction * (error[middle + 1] - error[middle])
    deviation = np.abs(error - reference)
    if deviation[middle] > band or deviation[middle + 1] > band:
        raise ValueError(f"error leaves the {band * 1e3:g} mV band next to vcm, the follower does not track")

    # Walk down from vcm
    low = middle
    while low > 0 and deviation[low - 1] <= band:
        low -= 1
    if low == 0:
        low_in, low_end = inp[0], True
    else:
        low_in, low_end = crossing(inp, deviation, low - 1, band), False

    # Walk up from vcm
    high = middle + 1
    while high < len(inp) - 1 and deviation[high + 1] <= band:
        high += 1
    if high == len(inp) - 1:
        high_in, high_end = inp[-1], True
    else:
        high_in, high_end = crossing(inp, deviation, high, band), False

    return {
        "vcm": centre,
        "error_at_vcm": reference,
        "in_low": low_in,
        "in_high": high_in,
        "out_low": float(np.interp(low_in, inp, out)),
        "out_high": float(np.interp(high_in, inp, out)),
        "low_is_sweep_end": low_end,
        "high_is_sweep_end": high_end,
    }


def read_sweeps(folder, records=RECORDS):
    columns = {name: [] for name in COLUMNS}
    for name in records:
        table = read_table(Path(folder) / name, COLUMNS, scale="v-sweep")
        for column in COLUMNS:
            columns[column].append(table[column])
    return [np.concatenate(columns[name]) for name in COLUMNS]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Low end of the input range of the gain-1 follower")
    parser.add_argument("--folder", help="run folder with the sweep and run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--band", type=float, default=1e-3, help="error band in volts")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder) if arguments.folder else run_folder()
        check_operating_point(folder)
        print(f"range: reading {', '.join(RECORDS)} in {folder}")
        result = follower_range(*read_sweeps(folder), arguments.band)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"range: error: {error}", file=sys.stderr)
        return 1

    # Report the low end
    print(f"range: error at vcm ({result['vcm']:.4f} V) is {result['error_at_vcm'] * 1e3:+.4f} mV")
    if result["low_is_sweep_end"]:
        print("range: the error stays in the band to the low end of the sweep, which is the figure")
    print(f"in_low_v = {result['in_low']:.4f}")
    print(f"out_low_v = {result['out_low']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
