# Break before make at gain changes

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from record import check_operating_point, read_table, run_folder

OVERDRIVE_N = [f"@n.xpass_n{k}.nsg13_hv_nmos[vgt]" for k in range(5)]
OVERDRIVE_P = [f"@n.xpass_p{k}.nsg13_hv_pmos[vgt]" for k in range(5)]
COLUMNS = ["v(code)", *OVERDRIVE_N, *OVERDRIVE_P]
SUPPLY = "v(avdd)"


def rising_crossings(time, value):
    """Times where value rises through zero, interpolated between samples."""
    above = value > 0
    found = []
    for k in np.nonzero(~above[:-1] & above[1:])[0]:
        fraction = -value[k] / (value[k + 1] - value[k])
        found.append(time[k] + fraction * (time[k + 1] - time[k]))
    return found


def falling_crossings(time, value):
    return rising_crossings(time, -value)


def conduction(overdrive_n, overdrive_p, margin):
    """How far a tap's stronger pass device is past its on-level, in volts.

    The overdrives are gate-source voltage less threshold, as the model
    gives them, and a device counts as on from margin below its threshold.
    Positive means the tap conducts.
    """
    return np.maximum(overdrive_n, overdrive_p) + margin


def code_changes(time, code):
    """(time, old code, new code) at every step of the code column.

    A step may take several samples. It starts at the last sample of the
    old code, and the code must be a gain on either side of it.
    """
    moving = np.abs(np.diff(code)) > 1e-3
    changes = []
    k = 0
    while k < len(moving):
        if not moving[k]:
            k += 1
            continue
        first = k
        while k < len(moving) and moving[k]:
            k += 1
        old, new = code[first], code[k]
        for value in (old, new):
            if round(value, 3) not in (1, 2, 4, 8, 16):
                raise ValueError(f"code {value:g} near {time[first]:g} s is no gain")
        changes.append((time[first], int(round(old)), int(round(new))))
    return changes


def intervals(time, drive, start, end):
    """On intervals of one tap between start and end, clipped to the window."""
    window = (time >= start) & (time <= end)
    t, v = time[window], drive[window]
    ons = rising_crossings(t, v)
    offs = falling_crossings(t, v)
    events = sorted([(moment, 1) for moment in ons] + [(moment, -1) for moment in offs])
    found = []
    opened = start if v[0] > 0 else None
    for moment, kind in events:
        if kind > 0:
            opened = moment
        elif opened is not None:
            found.append((opened, moment))
            opened = None
    if opened is not None:
        found.append((opened, math.inf))
    return found


def break_before_make(time, drives, changes, end):
    """Shortest gap between one tap turning off and the next turning on, for each change.

    drives holds the conduction of the five taps. The tap of the old code
    must conduct alone when the change starts, and the tap of the new code
    alone when the next one starts. Returns a list of (old, new, gap in s,
    taps that conducted in the window).
    """
    results = []
    for number, (start, old, new) in enumerate(changes):
        stop = changes[number + 1][0] if number + 1 < len(changes) else end
        old_tap, new_tap = int(math.log2(old)), int(math.log2(new))
        windows = [intervals(time, drive, start, stop) for drive in drives]
        at_start = [k for k, found in enumerate(windows) if found and found[0][0] == start]
        at_stop = [k for k, found in enumerate(windows) if found and found[-1][1] == math.inf]
        if at_start != [old_tap]:
            raise ValueError(f"change {old} to {new} at {start:g} s: taps {at_start} conduct at its start, not tap {old_tap} alone")
        if at_stop != [new_tap]:
            raise ValueError(f"change {old} to {new} at {start:g} s: taps {at_stop} conduct at its end, not tap {new_tap} alone")
        spans = sorted((opened, closed, k) for k, found in enumerate(windows) for opened, closed in found)
        gap = math.inf
        latest = spans[0][1]
        for opened, closed, _ in spans[1:]:
            gap = min(gap, opened - latest)
            latest = max(latest, closed)
        results.append((old, new, gap, sorted({k for _, _, k in spans})))
    return results


def rail_excursion(table, supply, nodes):
    """Largest excursion of any node beyond avdd or avss (0 V), with its node and time.

    Returns (volts, node, seconds). A node inside the rails everywhere gives
    its closest approach as a negative excursion.
    """
    if not nodes:
        raise ValueError("no inner nodes in the record")
    worst = (-math.inf, None, None)
    for name in nodes:
        beyond = np.maximum(table[name] - table[supply], -table[name])
        k = int(np.argmax(beyond))
        if beyond[k] > worst[0]:
            worst = (float(beyond[k]), name, float(table["time"][k]))
    return worst


def report_excursion(path):
    names = Path(path).read_text().split("\n", 1)[0].split() if Path(path).is_file() else []
    nodes = [name for name in names[1:] if name != SUPPLY]
    table = read_table(path, [SUPPLY, *nodes])
    volts, node, moment = rail_excursion(table, SUPPLY, nodes)
    print(f"gain_change: {len(nodes)} inner nodes, the farthest beyond a rail is {node} at {moment * 1e6:.4f} us")
    print(f"rail_excursion_v = {volts:.4f}")


def report(arguments):
    if not arguments.record:
        check_operating_point(run_folder())
    table = read_table(arguments.record or run_folder() / "gain_change_record.txt", COLUMNS)
    time = table["time"]
    print(f"gain_change: a pass device counts as on from {arguments.margin:g} V below its threshold")
    drives = [conduction(table[OVERDRIVE_N[k]], table[OVERDRIVE_P[k]], arguments.margin) for k in range(5)]
    changes = code_changes(time, table["v(code)"])
    if len(changes) != arguments.changes:
        raise ValueError(f"record has {len(changes)} gain changes, the bench makes {arguments.changes}")
    results = break_before_make(time, drives, changes, time[-1])
    for old, new, gap, taps in results:
        print(f"gain_change: {old} to {new}, gap {gap * 1e9:.3f} ns, taps {taps} conducted")
    print(f"changes = {len(results)}")
    print(f"glitch_taps = {sum(len(taps) - 2 for _, _, _, taps in results)}")
    print(f"bbm_min_ns = {min(gap for _, _, gap, _ in results) * 1e9:.4f}")
    report_excursion(arguments.nodes or run_folder() / "gain_change_nodes.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure break before make of the gain_change bench")
    parser.add_argument("--record", help="record file (default: in $SIGNOFF_DIR)")
    parser.add_argument("--nodes", help="record of the inner nodes (default: in $SIGNOFF_DIR)")
    parser.add_argument("--changes", type=int, required=True, help="gain changes the bench makes")
    parser.add_argument("--margin", type=float, required=True, help="volts below the threshold that count as on")
    arguments = parser.parse_args(argv)
    try:
        report(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"gain_change: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
