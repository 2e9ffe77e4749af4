# Usable input range at gain 1

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from input_range import read_sweeps
from measure import crossings, settle_time
from record import check_operating_point, read_table, run_folder
from settling import BEFORE_BAND, SWING, release_time

CORNERS = ["tt", "slow", "fast"]
COLUMNS = ["v(pd)", "v(gain0)", "v(gain4)", "v(sig)", "v(inp)", "v(out)"]
CASES = [("wake", "wake-up"), ("step", "input step"), ("change", "change from gain 16")]
LEVELS = 40
BOUND = 1e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SEARCH_LINE = re.compile(rf"gain1_range: middle ({NUMBER}) V, spacing ({NUMBER}) V, "
                         rf"dc range ({NUMBER}) to ({NUMBER}) V, side ({NUMBER})$")
SIDES = [(1, "high"), (-1, "low")]
SWEEPS = ["range_down.txt", "range_up.txt"]


def read_search(folder):
    """vcm source, spacing, the dc range ends that the deck searched within, and its sides."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: simulator log not found")
    found = [SEARCH_LINE.search(line) for line in log.read_text(errors="replace").splitlines()
             if line.startswith("gain1_range: middle")]
    if len(found) != 1 or found[0] is None:
        raise ValueError(f"{log}: {len(found)} search lines, or one that can't be read, where the deck prints one")
    middle, spacing, low, high, chosen = (float(group) for group in found[0].groups())
    if spacing <= 0 or not low < middle < high:
        raise ValueError(f"{log}: spacing {spacing:g} V and dc range {low:g} to {high:g} V around {middle:g} V")
    if chosen not in (-1, 0, 1):
        raise ValueError(f"{log}: side {chosen:g}, where the deck takes 1, -1 or 0 for both")
    return middle, spacing, low, high, [side for side, _ in SIDES if side * chosen >= 0]


def planned_levels(middle, spacing, low, high, sides=(1, -1)):
    """(side, index, input) of every level inside the dc range, as the deck runs them."""
    levels = []
    for side in sides:
        for index in range(1, LEVELS + 1):
            level = middle + side * index * spacing
            if low < level < high:
                levels.append((side, index, level))
    return levels


def level_record(folder, side, index):
    return Path(folder) / f"level_{side}_{index}.txt"


def single_edge(time, pin, name, direction):
    if pin.max() - pin.min() < SWING:
        raise ValueError(f"{name} does not switch in the record")
    middle = (pin.max() + pin.min()) / 2
    found = [edge for edge, sense in crossings(time, pin, middle) if sense == direction]
    if len(found) != 1:
        raise ValueError(f"{name} has {len(found)} {'rising' if direction > 0 else 'falling'} edges, the bench needs one")
    return found[0]


def plateau_end(time, source, start, edge, tolerance):
    """Last sample before an edge at which the source still holds its level."""
    held = (time >= start) & (time < edge)
    if not held.any():
        raise ValueError(f"no sample between {start:g} and {edge:g} s")
    level = np.median(source[held])
    still = np.nonzero(held & (np.abs(source - level) <= tolerance))[0]
    return time[still[-1]]


def stimulus_times(table):
    """Start and end of each case's window, and of the two holds, in seconds."""
    time, sig = table["time"], table["v(sig)"]
    release = release_time(time, table["v(pd)"])

    # Find the input's return to vcm and its step back to the level
    swing = sig.max() - sig.min()
    if swing < 1e-3:
        raise ValueError("input does not step in the record")
    edges = crossings(time, sig, (sig.max() + sig.min()) / 2)
    if len(edges) != 2 or edges[0][1] == edges[1][1]:
        raise ValueError(f"input has {len(edges)} edges, the bench needs one away from the level and one back")
    back, rise = edges[0][0], edges[1][0]
    tolerance = 0.01 * swing

    # Find the change to gain 16 and the change back
    up = min(single_edge(time, table["v(gain4)"], "gain4", 1), single_edge(time, table["v(gain0)"], "gain0", -1))
    change = min(single_edge(time, table["v(gain4)"], "gain4", -1), single_edge(time, table["v(gain0)"], "gain0", 1))
    if not release < back < rise < up < change:
        raise ValueError("the release, the input edges and the gain changes are out of order")
    return {
        "wake": (release, plateau_end(time, sig, release, back, tolerance)),
        "vcm": (back, plateau_end(time, sig, back, rise, tolerance)),
        "step": (rise, up),
        "gain16": (up, change),
        "change": (change, time[-1]),
    }


def dc_output(sweeps, level):
    """Output of the dc sweep at an input, interpolated."""
    inp, _, out = sweeps
    order = np.argsort(inp, kind="stable")
    inp, out = inp[order], out[order]
    if not inp[0] <= level <= inp[-1]:
        raise ValueError(f"input of {level:.4f} V is outside the dc sweep")
    return float(np.interp(level, inp, out))


def outcome(time, out, start, end, band, bound, expected):
    """Settling of the output in one window, and why it failed if it did.

    The final value is the mean of the window's last tenth. The case fails
    when the output is still outside the band there, when it settles later
    than the bound, or when its final value is more than twice the band from
    the dc sweep's output at the same input.
    """
    window = (time >= start) & (time <= end)
    if window.sum() < 20:
        raise ValueError(f"window {start:g} to {end:g} s has too few samples")
    t, v = time[window], out[window]
    tail = max(2, len(v) // 10)
    final = v[-tail:].mean()
    result = {"start": v[0], "lowest": v.min(), "highest": v.max(), "final": final,
              "expected": expected, "seconds": None, "reason": None}

    # Time from the edge to the last sample outside the band
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) and outside[-1] >= len(v) - tail:
        spread = np.abs(v[-tail:] - final).max()
        result["reason"] = (f"still moving at the end of its {(t[-1] - start) * 1e6:.2f} us window, "
                            f"{spread * 1e3:.1f} mV from its mean over the last {(t[-1] - t[-tail]) * 1e6:.2f} us")
    else:
        result["seconds"] = 0.0 if len(outside) == 0 else t[outside[-1] + 1] - start
        if result["seconds"] > bound:
            result["reason"] = f"settled in {result['seconds'] * 1e6:.3f} us, beyond the bound of {bound * 1e6:g} us"

    # A steady output at the wrong level is no settling
    if abs(final - expected) > 2 * band:
        result["reason"] = (f"ended at {final:.4f} V, {(final - expected) * 1e3:+.1f} mV from the dc sweep's "
                            f"{expected:.4f} V" + (f", and {result['reason']}" if result["reason"] else ""))
    return result


def held(time, out, start, end, what):
    """Output level at the end of a hold, which must have settled to 10 mV."""
    try:
        return settle_time(time, out, start, end, BEFORE_BAND)[1]
    except ValueError as error:
        raise ValueError(f"output had not settled {what}: {error}") from None


def tail_input(table, start, end):
    """Mean input over the last tenth of a window."""
    time = table["time"]
    return float(table["v(inp)"][(time >= start + 0.9 * (end - start)) & (time <= end)].mean())


def level_cases(table, sweeps, band, bound):
    """Outcome of the wake-up, the input step and the change from gain 16 at one level."""
    time, out = table["time"], table["v(out)"]
    times = stimulus_times(table)
    results = {}
    for case, _ in CASES:
        start, end = times[case]
        expected = dc_output(sweeps, tail_input(table, start, end))
        try:
            if case == "step":
                before = held(time, out, *times["vcm"], "at vcm before the step")
                reference = dc_output(sweeps, tail_input(table, *times["vcm"]))
                if abs(before - reference) > BEFORE_BAND:
                    raise ValueError(f"output had not settled at vcm before the step: {before:.4f} V "
                                     f"against the dc sweep's {reference:.4f} V")
            if case == "change":
                level16 = held(time, out, *times["gain16"], "at gain 16 before the change")
            results[case] = outcome(time, out, start, end, band, bound, expected)
            if case == "change":
                results[case]["gain16"] = level16
        except ValueError as error:
            results[case] = {"seconds": None, "reason": str(error)}
    return results


def passed(cases):
    return all(result["reason"] is None for result in cases.values())


def describe(case, result):
    """What the output did in a case that failed."""
    label = dict(CASES)[case]
    if "final" not in result:
        return f"{label}: {result['reason']}"
    origin = f"{result['gain16']:.4f} V at gain 16" if "gain16" in result else f"{result['start']:.4f} V"
    return (f"{label}: output started at {origin}, stayed between {result['lowest']:.4f} and "
            f"{result['highest']:.4f} V, and {result['reason']}")


def side_ends(levels):
    """Last level of a side at which every case settled, and the first at which one did not.

    levels holds (index, input, cases) in any order; either end may be None.
    """
    last, first = None, None
    for index, level, cases in sorted(levels, key=lambda entry: entry[0]):
        if not passed(cases):
            first = (index, level, cases)
            break
        last = (index, level, cases)
    return last, first


def measure_folder(folder, band, bound, report=None):
    """Search, dc sweep and the levels of one run folder, by side."""
    folder = Path(folder)
    check_operating_point(folder)
    middle, spacing, low, high, sides = read_search(folder)
    sweeps = read_sweeps(folder, SWEEPS)
    planned = planned_levels(middle, spacing, low, high, sides)
    unplanned = sorted(set(path.name for path in folder.glob("level_*.txt"))
                       - {level_record(folder, side, index).name for side, index, _ in planned})
    if unplanned:
        raise ValueError(f"{folder}: records the search did not plan: {', '.join(unplanned)}")
    levels = {dict(SIDES)[side]: [] for side in sides}
    for side, index, level in planned:
        table = read_table(level_record(folder, side, index), COLUMNS)
        applied = np.median(table["v(sig)"][table["time"] < 0.05e-6])
        if abs(applied - level) > 1e-4:
            raise ValueError(f"{level_record(folder, side, index)}: input at {applied:.4f} V, not {level:.4f} V")
        cases = level_cases(table, sweeps, band, bound)
        if report:
            report(level, cases)
        levels[dict(SIDES)[side]].append((index, level, cases))
    return {"middle": middle, "spacing": spacing, "dc": (low, high), "levels": levels}


def merge_folders(parts):
    """One corner from the runs of its sides, each side searched exactly once."""
    if not parts:
        raise ValueError("no run of this corner")
    first = parts[0]
    for part in parts[1:]:
        if (part["middle"], part["spacing"]) != (first["middle"], first["spacing"]) or \
                max(abs(a - b) for a, b in zip(part["dc"], first["dc"])) > 1e-3:
            raise ValueError("runs of one corner differ in vcm, spacing or dc range")
    levels = {}
    for part in parts:
        for name, found in part["levels"].items():
            if name in levels:
                raise ValueError(f"the {name} side was searched twice")
            levels[name] = found
    missing = [name for _, name in SIDES if name not in levels]
    if missing:
        raise ValueError(f"the {' and '.join(missing)} side was not searched")
    return {**first, "levels": levels, "ends": {name: side_ends(found) for name, found in levels.items()}}


def corner_folders(root, corner):
    """Run folders of a corner, alone or split by side with --at side=1,-1."""
    folders = sorted(path for path in Path(root).glob(f"{corner}_side_*") if path.is_dir())
    if (Path(root) / corner).is_dir():
        folders.insert(0, Path(root) / corner)
    if not folders:
        raise FileNotFoundError(f"{root}: no run folder of {corner}")
    return folders


def measure_corner(root, corner, band, bound):
    return merge_folders([measure_folder(folder, band, bound) for folder in corner_folders(root, corner)])


def cell(result):
    return "fail" if result["reason"] is not None else f"{result['seconds'] * 1e6:.3f}"


def progress(level, cases):
    words = ", ".join(f"{label} {cell(cases[case])}" for case, label in CASES)
    print(f"gain1_range: input {level:.3f} V: {words} us", file=sys.stderr)


def end_lines(name, corner):
    """Lines on one end of a corner's usable range."""
    last, first = corner["ends"][name]
    lines = []
    if last is None:
        lines.append(f"  {name} end: no level settled, not even {corner['spacing'] * 1e3:g} mV from vcm")
    else:
        _, level, cases = last
        times = ", ".join(f"{label} {cases[case]['seconds'] * 1e6:.3f} us" for case, label in CASES)
        lines.append(f"  {name} end: {level:.3f} V settled ({times})")
    if first is None:
        lines.append("    every level up to the dc range's end settled, next level would be outside it")
    else:
        _, level, cases = first
        lines.append(f"    {level:.3f} V failed:")
        lines += [f"      {describe(case, cases[case])}" for case, _ in CASES if cases[case]["reason"] is not None]
    return lines


def format_record(results, band, bound):
    """Lines of the record from {corner: measure_corner or the error that stopped it}."""
    lines = [f"A level is usable when the output settles to {band * 1e3:g} mV of its final value within {bound * 1e6:g} us",
             "in each case, with the final value within twice that band of the dc sweep's output at the same input.",
             "The cases are the release of pd at the level, the input's step from vcm to the level with 5 ns edges",
             "through the fixture's 1 kohm, and the change from gain 16 at the same input. Levels step outwards from",
             "vcm to the end of the dc range, in which out - inp stays within 1 mV of its value at vcm.",
             "",
             f"{'corner':<6}  {'dc range V':>15}  {'usable input V':>15}  {'usable output V':>15}"]
    errors = []
    for corner, result in results.items():
        if isinstance(result, str):
            lines.append(f"{corner:<6}  {'not measured':>15}")
            errors.append(f"{corner}: {result}")
            continue
        ends = [result["ends"][name][0] for name in ("low", "high")]
        usable = "-" if None in ends else f"{ends[0][1]:.3f} to {ends[1][1]:.3f}"
        outputs = "-"
        if None not in ends:
            outputs = " to ".join(f"{end[2]['step']['final']:.3f}" for end in ends)
        dc = f"{result['dc'][0]:.3f} to {result['dc'][1]:.3f}"
        lines.append(f"{corner:<6}  {dc:>15}  {usable:>15}  {outputs:>15}")

    # Ends and the first failure beyond each
    for corner, result in results.items():
        if isinstance(result, str):
            continue
        lines += ["", f"{corner}, vcm source {result['middle']:.3f} V, levels {result['spacing'] * 1e3:g} mV apart:"]
        for name in ("high", "low"):
            lines += end_lines(name, result)

    # Every level
    lines += ["", "Settling in us at each level:", "",
              f"{'corner':<6}  {'input V':>7}  " + "  ".join(f"{label:>19}" for _, label in CASES)]
    for corner, result in results.items():
        if isinstance(result, str):
            continue
        for name in ("low", "high"):
            ordered = sorted(result["levels"][name], key=lambda entry: entry[1])
            for _, level, cases in ordered:
                lines.append(f"{corner:<6}  {level:>7.3f}  " + "  ".join(f"{cell(cases[case]):>19}" for case, _ in CASES))

    lines += ["", f"Corners not measured: {len(errors)}"]
    lines += [f"  {error}" for error in errors]
    return lines, errors


def report_post(arguments):
    folder = measure_folder(run_folder(), arguments.band, arguments.bound, report=progress)
    status = 0
    for name, levels in folder["levels"].items():
        last, first = side_ends(levels)
        if first is not None:
            print(f"gain1_range: {name} side: {first[1]:.3f} V failed, " +
                  "; ".join(describe(case, first[2][case]) for case, _ in CASES if first[2][case]["reason"]))
        if last is None:
            print(f"gain1_range: error: no level settled on the {name} side", file=sys.stderr)
            status = 1
            continue
        print(f"usable_in_{name}_v = {last[1]:.4f}")
        print(f"usable_out_{name}_v = {last[2]['step']['final']:.4f}")
    return status


def report_table(arguments):
    folder = Path(arguments.folder)
    results = {}
    for corner in arguments.corners:
        print(f"gain1_range: measuring {corner}", file=sys.stderr)
        try:
            results[corner] = measure_corner(folder / "spec" / "gain1_range", corner, arguments.band, arguments.bound)
        except (OSError, ValueError, RuntimeError) as error:
            results[corner] = str(error)
    lines, errors = format_record(results, arguments.band, arguments.bound)
    print("\n".join(lines))
    return 1 if errors else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Usable input range at gain 1")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("post", help="measure one run in $SIGNOFF_DIR")
    table = commands.add_parser("table", help="print the record from a signoff sim folder")
    table.add_argument("folder")
    table.add_argument("--corners", nargs="+", default=CORNERS)
    for command in (post, table):
        command.add_argument("--band", type=float, default=1e-3, help="settling band in volts")
        command.add_argument("--bound", type=float, default=BOUND, help="settling bound in seconds")
    arguments = parser.parse_args(argv)
    try:
        return report_post(arguments) if arguments.command == "post" else report_table(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"gain1_range: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
