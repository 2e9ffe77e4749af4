# Wake-up and gain-change settling at every gain

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import crossings, settle_time, wake_settling
from record import check_operating_point, read_table, run_folder

GAINS = [1, 2, 4, 8, 16]
CORNERS = ["tt", "slow", "fast"]
PINS = [f"v(gain{k})" for k in range(5)]
CHANGE_COLUMNS = ["v(pd)", *PINS, "v(inp)", "v(vcm)", "v(out)"]
GAIN_TOLERANCE = 0.01
SWING = 0.5
BEFORE_BAND = 10e-3


def pin_of(gain):
    if gain not in GAINS:
        raise ValueError(f"{gain} is no gain of the macro")
    return PINS[GAINS.index(gain)]


def release_time(time, pd):
    if pd.max() - pd.min() < SWING:
        raise ValueError("pd pin does not switch in the record")
    middle = (pd.max() + pd.min()) / 2
    falls = [edge for edge, direction in crossings(time, pd, middle) if direction < 0]
    if len(falls) != 1:
        raise ValueError(f"record has {len(falls)} power-down releases, the bench needs one")
    return falls[0]


def change_edge(time, table, old, new, after):
    """First edge of the old gain's pin falling or the new one's rising, after a time."""
    edges = []
    for gain, direction in ((old, -1), (new, 1)):
        pin = table[pin_of(gain)]
        if pin.max() - pin.min() < SWING:
            raise ValueError(f"pin of gain {gain} does not switch in the record")
        middle = (pin.max() + pin.min()) / 2
        found = [edge for edge, sense in crossings(time, pin, middle) if sense == direction and edge > after]
        if len(found) != 1:
            raise ValueError(f"pin of gain {gain} has {len(found)} edges after the release, the bench needs one")
        edges.append(found[0])
    return min(edges)


def change_settling(table, old, new, band):
    """Settling time after a gain change from old to new, from the first pin edge.

    The output must be steady at the old gain before the edge, and must end
    at the new gain within 1 %.
    """
    # Hold the old gain to a 10 mV band only, because a clipped output creeps
    # toward the rail for microseconds.
    time, out = table["time"], table["v(out)"]
    release = release_time(time, table["v(pd)"])
    edge = change_edge(time, table, old, new, release)
    try:
        settle_time(time, out, release, edge, BEFORE_BAND)
    except ValueError as error:
        raise ValueError(f"gain {old} had not settled before the change: {error}") from None
    seconds, final = settle_time(time, out, edge, time[-1] + 1, band)

    # Check the gain it settled at
    last = -1
    applied = table["v(inp)"][last] - table["v(vcm)"][last]
    if abs(applied) < 1e-6:
        raise ValueError("input is at vcm, the gain can't be checked")
    gain = (final - table["v(vcm)"][last]) / applied
    if abs(gain / new - 1) > GAIN_TOLERANCE:
        raise ValueError(f"output settled at a gain of {gain:.4f}, not {new}")
    return seconds


def wake_record(folder, gain):
    return Path(folder) / f"wake_g{gain}.txt"


def change_record(folder, old, new):
    return Path(folder) / f"change_g{old}_g{new}.txt"


def measure_wake(folder, gain, band):
    table = read_table(wake_record(folder, gain), ["v(pd)", "v(out)"])
    return wake_settling(table["time"], table["v(pd)"], table["v(out)"], band)


def measure_change(folder, old, new, band):
    table = read_table(change_record(folder, old, new), CHANGE_COLUMNS)
    return change_settling(table, old, new, band)


def attempt(measurement, *arguments):
    """(seconds, None) or (None, the reason it failed)."""
    try:
        return measurement(*arguments), None
    except (OSError, ValueError) as error:
        return None, str(error)


def corner_results(wake_folder, change_folder, band):
    """Wake-up and worst gain change into each gain, for one corner.

    Returns {gain: {"wake": (seconds, error), "change": (seconds, error),
    "from": gain, "failed": [(old, error)]}}. The worst change is the
    longest, and it fails when any change into the gain failed.
    """
    results = {}
    for new in GAINS:
        entry = {"wake": attempt(measure_wake, wake_folder, new, band), "failed": []}
        worst = None
        for old in GAINS:
            if old == new:
                continue
            seconds, error = attempt(measure_change, change_folder, old, new, band)
            if error is not None:
                entry["failed"].append((old, error))
            elif worst is None or seconds > worst[0]:
                worst = (seconds, old)
        if entry["failed"]:
            entry["change"], entry["from"] = (None, f"{len(entry['failed'])} changes into this gain failed"), None
        elif worst is None:
            entry["change"], entry["from"] = (None, "no change into this gain could be measured"), None
        else:
            entry["change"], entry["from"] = (worst[0], None), worst[1]
        results[new] = entry
    return results


def cell(result):
    seconds, error = result
    return "fail" if error is not None else f"{seconds * 1e6:.3f}"


def slowest(table, key):
    """Corner and seconds of the longest measured figure of one gain, or None."""
    found = [(entry[key][0], corner) for corner, entry in table if entry[key][1] is None]
    return max(found) if found else None


def format_table(results, band):
    """Lines of the settling record from {corner: corner_results}."""
    lines = [f"Band {band * 1e3:g} mV. Wake-up is timed from the pd pin, a gain change from the first gain pin edge,",
             "both at the macro's pins. The gain-change figure is the longest over changes from every other gain.",
             "The output ends at vcm + 0.9 V at gains 2 to 16, and at vcm + 0.5 V at gain 1.",
             "",
             f"{'gain':>4}  {'corner':<6}  {'wake-up us':>10}  {'gain-change us':>14}  {'from gain':>9}"]
    failures = []
    for gain in GAINS:
        for corner in results:
            entry = results[corner][gain]
            source = "-" if entry["from"] is None else str(entry["from"])
            lines.append(f"{gain:>4}  {corner:<6}  {cell(entry['wake']):>10}  {cell(entry['change']):>14}  {source:>9}")
            if entry["wake"][1] is not None:
                failures.append(f"wake-up at gain {gain}, {corner}: {entry['wake'][1]}")
            for old, error in entry["failed"]:
                failures.append(f"change from gain {old} to {gain}, {corner}: {error}")

    # Name the slowest corner of each gain
    lines += ["", "Slowest corner at each gain:"]
    worst = {"wake": None, "change": None}
    for gain in GAINS:
        rows = [(corner, results[corner][gain]) for corner in results]
        words = []
        for key, label in (("wake", "wake-up"), ("change", "gain change")):
            found = slowest(rows, key)
            failed = [corner for corner, entry in rows if entry[key][1] is not None]
            missing = f" (failed at {', '.join(failed)})" if failed else ""
            if found is None:
                words.append(f"{label} not measured{missing}")
                continue
            words.append(f"{label} {found[0] * 1e6:.3f} us at {found[1]}{missing}")
            if worst[key] is None or found[0] > worst[key][0]:
                worst[key] = (found[0], found[1], gain)
        lines.append(f"  gain {gain}: " + ", ".join(words))

    # Name the worst case
    lines.append("")
    for key, label in (("wake", "wake-up"), ("change", "gain change")):
        if worst[key] is None:
            lines.append(f"Worst {label}: not measured")
        else:
            seconds, corner, gain = worst[key]
            lines.append(f"Worst {label}: {seconds * 1e6:.3f} us at gain {gain}, {corner}, of the cases that settled")

    lines += ["", f"Failures: {len(failures)}"]
    lines += [f"  {failure}" for failure in failures]
    return lines, failures


def report_post(arguments):
    folder = run_folder()
    check_operating_point(folder)
    failed = 0
    for new in GAINS:
        if arguments.measurement == "wake":
            seconds, error = attempt(measure_wake, folder, new, arguments.band)
            names = [(f"wake_g{new}_us", seconds, error)]
        else:
            names = []
            for old in GAINS:
                if old != new:
                    seconds, error = attempt(measure_change, folder, old, new, arguments.band)
                    names.append((f"change_g{old}_g{new}_us", seconds, error))
        for name, seconds, error in names:
            if error is None:
                print(f"{name} = {seconds * 1e6:.4f}")
            else:
                failed += 1
                print(f"settling: {name}: {error}", file=sys.stderr)
    return 1 if failed else 0


def report_table(arguments):
    folder = Path(arguments.folder)
    results = {}
    for corner in arguments.corners:
        print(f"settling: measuring {corner}", file=sys.stderr)
        results[corner] = corner_results(folder / "spec" / "settle_wake" / corner,
                                         folder / "spec" / "settle_change" / corner, arguments.band)
    lines, failures = format_table(results, arguments.band)
    print("\n".join(lines))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wake-up and gain-change settling at every gain")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="measure one run in $SIGNOFF_DIR")
    post.add_argument("measurement", choices=["wake", "change"])
    table = commands.add_parser("table", help="print the record's table from a signoff sim folder")
    table.add_argument("folder")
    table.add_argument("--corners", nargs="+", default=CORNERS)
    for command in (post, table):
        command.add_argument("--band", type=float, default=1e-3, help="settling band in volts")
    arguments = parser.parse_args(argv)
    try:
        return report_post(arguments) if arguments.command == "post" else report_table(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"settling: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
