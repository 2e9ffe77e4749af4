# Bench measurements from ngspice records

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from record import check_operating_point, read_table, run_folder

ECHOED_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


BOLTZMANN_OVER_CHARGE = 8.617333e-5


def inversion_coefficient(gm_over_id, slope, celsius):
    """Inversion coefficient from gm/Id by the EKV interpolation.

    gm/Id = 2 / (n UT (1 + sqrt(1 + 4 IC))), solved for IC.
    """
    thermal = BOLTZMANN_OVER_CHARGE * (celsius + 273.15)
    reduced = gm_over_id * slope * thermal
    if not 0 < reduced < 1:
        raise ValueError(f"gm/Id of {gm_over_id:.3f} /V is outside the weak-to-strong range for n of {slope:.3f}")
    return ((2 / reduced - 1) ** 2 - 1) / 4


def mirror_inversion(points, step=0.01):
    """Mirror inversion from two operating points with the currents stepped by +-step.

    points holds celsius, mirror_high, mirror_low (xm3's Vgs) and replica_high,
    replica_low (a weakly inverted diode whose gm/Id gives the slope factor).
    """
    spread = math.log((1 + step) / (1 - step))
    mirror = points["mirror_high"] - points["mirror_low"]
    replica = points["replica_high"] - points["replica_low"]
    if mirror <= 0 or replica <= 0:
        raise ValueError("a diode voltage fell when its current rose")
    thermal = BOLTZMANN_OVER_CHARGE * (points["celsius"] + 273.15)
    slope = 1 / (thermal * spread / replica)
    gm_over_id = spread / mirror
    return gm_over_id, slope, inversion_coefficient(gm_over_id, slope, points["celsius"])


def first_crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls to level, interpolated in log-log."""
    if magnitude[0] <= level:
        raise ValueError(f"magnitude starts at or below {level:.4g}")
    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0:
        raise ValueError(f"magnitude never falls to {level:.4g}")
    k = below[0]
    weight = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return math.exp(math.log(frequency[k - 1]) + weight * math.log(frequency[k] / frequency[k - 1]))


def sample_at(frequency, values, target):
    k = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(math.log(frequency[k] / target)) > 0.1:
        raise ValueError(f"record has no point near {target:g} Hz")
    return frequency[k], values[k]


def second_stage(frequency, z11, z21, z12, z22, low_hz=100.0, mid_hz=1e6):
    """Elements of the second stage's small-signal circuit ("Operational
    amplifiers", section 1.3, Fig. 1.6) from its two-port impedances between
    the first-stage output (port 1) and the output (port 2).
    """
    impedance = np.stack([np.stack([z11, z12], axis=-1), np.stack([z21, z22], axis=-1)], axis=-2)
    admittance = np.linalg.inv(impedance)
    y11, y12 = admittance[:, 0, 0], admittance[:, 0, 1]
    y21, y22 = admittance[:, 1, 0], admittance[:, 1, 1]

    # Read conductances at the lowest frequency, capacitances in mid-band
    _, low_first = sample_at(frequency, y11 + y12, low_hz)
    _, low_second = sample_at(frequency, y22 + y12, low_hz)
    _, low_gm = sample_at(frequency, y21 - y12, low_hz)
    mid, first = sample_at(frequency, y11 + y12, mid_hz)
    _, second = sample_at(frequency, y22 + y12, mid_hz)
    _, bridge = sample_at(frequency, -y12, mid_hz)
    omega = 2 * math.pi * mid
    elements = {
        "g1": low_first.real, "c1": first.imag / omega,
        "g2": low_second.real, "c2": second.imag / omega,
        "gm": low_gm.real,
        "rc": (1 / bridge).real, "cc": -1 / (omega * (1 / bridge).imag),
    }
    if elements["gm"] <= 0:
        raise ValueError(f"second-stage transconductance is {elements['gm']:.4g} S, the stage does not invert")
    for name in ("g1", "c1", "g2", "c2", "cc"):
        if elements[name] <= 0:
            raise ValueError(f"{name} came out as {elements[name]:.4g}, which no passive stage gives")
    return elements


def stage_poles(elements):
    """Pole frequencies of the second stage, lowest first.

    The poles are the roots of (1 + s Rc Cc)(G1 + s C1)(G2 + s C2)
    + s Cc (G1 + G2 + gm + s (C1 + C2)), the determinant of its admittance
    matrix, of which eq. 1.33 gives the approximations.
    """
    e = elements
    loaded = np.polymul(np.polymul([e["rc"] * e["cc"], 1], [e["c1"], e["g1"]]), [e["c2"], e["g2"]])
    bridge = np.polymul([e["cc"], 0], [e["c1"] + e["c2"], e["g1"] + e["g2"] + e["gm"]])
    roots = np.roots(np.polyadd(loaded, bridge))
    return sorted(abs(root) / (2 * math.pi) for root in roots)


def read_operating_points(path, prefix="amp_poles_op"):
    points = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == prefix:
            if len(fields) != 3 or not ECHOED_NUMBER.fullmatch(fields[2]):
                raise ValueError(f"{path}: garbled operating point line {line!r}")
            points[fields[1]] = float(fields[2])
    missing = {"celsius", "mirror_high", "mirror_low", "replica_high", "replica_low"} - set(points)
    if missing:
        raise ValueError(f"{path}: no operating point for {', '.join(sorted(missing))}")
    return points


def constant_runs(*columns):
    """Index ranges over which every column keeps one value."""
    stacked = np.column_stack(columns)
    change = np.any(np.abs(np.diff(stacked, axis=0)) > 1e-9, axis=1)
    edges = [0, *(np.nonzero(change)[0] + 1), len(stacked)]
    return [(edges[k], edges[k + 1]) for k in range(len(edges) - 1) if edges[k + 1] > edges[k]]


def closed_loop_gains(expected, source, inp, vcm, out):
    """Gain of each code from the vcm pin, from the last sample of its two input levels.

    Returns (expected gain, measured gain, error in %) for each code.
    """
    results = []
    # Round the expected gain, because linearized records carry interpolation
    # residue near 1e-10 on every plateau.
    expected = np.round(np.asarray(expected, dtype=float), 6)
    runs = constant_runs(expected, source)
    plateaus = [run for run in runs if run[1] - run[0] > 1]
    position = 0
    while position < len(plateaus):
        low = plateaus[position]
        if position + 1 >= len(plateaus) or expected[plateaus[position + 1][0]] != expected[low[0]]:
            raise ValueError(f"gain code {expected[low[0]]:g} has only one input level")
        high = plateaus[position + 1]
        last_low, last_high = low[1] - 1, high[1] - 1
        output_step = (out[last_high] - vcm[last_high]) - (out[last_low] - vcm[last_low])
        input_step = (inp[last_high] - vcm[last_high]) - (inp[last_low] - vcm[last_low])
        if abs(input_step) < 1e-6:
            raise ValueError(f"gain code {expected[low[0]]:g} has no input step")
        gain = output_step / input_step
        ideal = expected[low[0]]
        results.append((ideal, gain, 100 * (gain / ideal - 1)))
        position += 2
    if not results:
        raise ValueError("record holds no gain code")
    return results


def worst_error_pct(results):
    return max(abs(error) for _, _, error in results)


def window_samples(time, value, start, end):
    window = (time >= start) & (time < end)
    if window.sum() < 20:
        raise ValueError(f"window {start:g} to {end:g} s has too few samples")
    return time[window], value[window]


def final_level(value):
    """Mean of the last tenth of a window's samples."""
    return value[-max(2, len(value) // 10):].mean()


def settle_time(time, value, start, end, band):
    """Time from start until value stays within band of its final value before end.

    The final value is the mean of the last tenth of the window.
    """
    t, v = window_samples(time, value, start, end)
    final = final_level(v)
    outside = np.nonzero(np.abs(v - final) > band)[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if last >= len(v) - max(2, len(v) // 10):
        raise ValueError(f"output is still outside the band at {t[last]:g} s, so it never settled")
    return t[last + 1] - start, final


def crossings(time, value, level):
    """Times where value crosses level, with +1 for a rise and -1 for a fall."""
    above = value > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - value[k]) / (value[k + 1] - value[k])
        found.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return found


def step_windows(time, source, plateau=0.01):
    """[(edge time, direction, window end)] for each edge of the source.

    Each window ends where the source leaves its plateau for the next edge, not
    at the next edge's midpoint, because an output that follows the input at
    once would otherwise be caught on that edge.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    middle = (source.max() + source.min()) / 2
    edges = crossings(time, source, middle)
    if len(edges) < 2:
        raise ValueError(f"record has {len(edges)} input edges, a step bench needs a rise and a fall")
    tolerance = plateau * (source.max() - source.min())
    windows = []
    for k, (edge, direction) in enumerate(edges):
        if k + 1 < len(edges):
            following = edges[k + 1][0]
            held = (time > edge) & (time < following)
            level = source[held][len(source[held]) // 2]
            still = np.nonzero(held & (np.abs(source - level) <= tolerance))[0]
            end = time[still[-1]]
        else:
            end = time[-1] + 1
        windows.append((edge, direction, end))
    return windows


def step_settling(time, source, out, band, plateau=0.01):
    """Settling time of the output after each edge of the source, {'rise': s, 'fall': s}."""
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    results = {}
    for edge, direction, end in step_windows(time, source, plateau):
        seconds, _ = settle_time(time, out, edge, end, band)
        name = "rise" if direction > 0 else "fall"
        if name in results:
            raise ValueError(f"record has more than one {name} edge")
        results[name] = seconds
    return results


def step_gains(time, source, out, plateau=0.01):
    """Output step over source step at each edge of the source, {'rise': gain, 'fall': gain}.

    Each level is the mean of the last tenth of its plateau, the one before the
    first edge running from the start of the record to where the source leaves it.
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    out = np.asarray(out, dtype=float)
    windows = step_windows(time, source, plateau)

    # Find where the source leaves its first plateau
    tolerance = plateau * (source.max() - source.min())
    first = time < windows[0][0]
    still = np.nonzero(first & (np.abs(source - source[0]) <= tolerance))[0]
    spans = [(time[0], time[still[-1]])] + [(edge, end) for edge, _, end in windows]

    # Take each plateau's level, then the ratio of the steps
    levels = []
    for start, end in spans:
        _, source_window = window_samples(time, source, start, end)
        _, out_window = window_samples(time, out, start, end)
        levels.append((final_level(source_window), final_level(out_window)))
    results = {}
    for (edge, direction, _), before, after in zip(windows, levels, levels[1:]):
        name = "rise" if direction > 0 else "fall"
        if name in results:
            raise ValueError(f"record has more than one {name} edge")
        results[name] = (after[1] - before[1]) / (after[0] - before[0])
    return results


def wake_settling(time, pd, out, band):
    """Settling time of the output after the power-down pin falls."""
    middle = (pd.max() + pd.min()) / 2
    falls = [edge for edge, direction in crossings(time, pd, middle) if direction < 0]
    if len(falls) != 1:
        raise ValueError(f"record has {len(falls)} power-down releases, the bench needs one")
    seconds, _ = settle_time(time, out, falls[0], time[-1] + 1, band)
    return seconds


def change_settling(time, pin, out, band):
    """Settling time of the output after the gain pin rises, from the pin's midpoint."""
    middle = (pin.max() + pin.min()) / 2
    rises = [edge for edge, direction in crossings(time, pin, middle) if direction > 0]
    if len(rises) != 1:
        raise ValueError(f"record has {len(rises)} rising edges of the gain pin, the bench needs one")
    seconds, _ = settle_time(time, out, rises[0], time[-1] + 1, band)
    return seconds


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from the two injections of a Tian probe.

    The first pair is the node voltage and probe current with the voltage
    source injecting, the second with the current source injecting.
    """
    t_inverse = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    return -1 / (1 - 1 / t_inverse)


def phase_margin(frequency, loop):
    """Phase margin and crossover frequency of a loop gain, at its first unity crossing."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls to unity")
    k = below[0]
    weight = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + weight * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    phase = np.unwrap(np.angle(loop))
    # Take the phase relative to the low-frequency value, so that an inverting
    # loop reads the same as a non-inverting one.
    phase = phase - 2 * math.pi * round(phase[0] / (2 * math.pi))
    phase_at_crossover = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180 + math.degrees(phase_at_crossover), crossover


def read_tian(path):
    names = ["v1r", "v1i", "i1r", "i1i", "v2r", "v2i", "i2r", "i2i"]
    table = read_table(path, names, scale="frequency")
    v1 = table["v1r"] + 1j * table["v1i"]
    i1 = table["i1r"] + 1j * table["i1i"]
    v2 = table["v2r"] + 1j * table["v2i"]
    i2 = table["i2r"] + 1j * table["i2i"]
    return table["frequency"], tian_loop_gain(v1, i1, v2, i2)


def report_gain(arguments):
    table = read_table(arguments.record or run_folder() / "func_record.txt",
                       ["v(expected)", "v(sig)", "v(inp)", "v(vcm)", "v(out)"])
    results = closed_loop_gains(table["v(expected)"], table["v(sig)"], table["v(inp)"],
                                table["v(vcm)"], table["v(out)"])
    for ideal, gain, error in results:
        print(f"func: gain {ideal:g} measured {gain:.6f}, error {error:+.4f} %")
    print(f"gain_err_pct = {worst_error_pct(results):.4f}")


def report_step(arguments):
    table = read_table(arguments.record or run_folder() / "step_record.txt", ["v(sig)", "v(out)"])
    results = step_settling(table["time"], table["v(sig)"], table["v(out)"], arguments.band)
    print(f"rise_settle_us = {results['rise'] * 1e6:.4f}")
    print(f"fall_settle_us = {results['fall'] * 1e6:.4f}")


def report_wake(arguments):
    table = read_table(arguments.record or run_folder() / "wake_record.txt", ["v(pd)", "v(out)"])
    seconds = wake_settling(table["time"], table["v(pd)"], table["v(out)"], arguments.band)
    print(f"settle_us = {seconds * 1e6:.4f}")


def report_recover(arguments):
    table = read_table(arguments.record or run_folder() / "recover_record.txt", ["v(gain0)", "v(out)"])
    seconds = change_settling(table["time"], table["v(gain0)"], table["v(out)"], arguments.band)
    print(f"recover_us = {seconds * 1e6:.4f}")


TOP_FREQUENCY = 100e3


def low_frequency_db(frequency, loop, highest=1e3):
    """Loop gain in dB at the lowest frequency of the record, which must lie below highest."""
    if frequency[0] > highest:
        raise ValueError(f"record starts at {frequency[0]:g} Hz, above {highest:g} Hz")
    magnitude = abs(loop[0])
    if magnitude <= 1:
        raise ValueError(f"loop gain of {magnitude:.3g} at {frequency[0]:g} Hz, the loop is open or broken")
    return 20 * math.log10(magnitude)


def loop_db_at(frequency, loop, target):
    """Loop gain in dB at one frequency of the record."""
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > 0.01:
        raise ValueError(f"record has no point at {target:g} Hz")
    magnitude = abs(loop[index])
    if magnitude <= 1:
        raise ValueError(f"loop gain of {magnitude:.3g} at {target:g} Hz, the loop is open or broken")
    return 20 * math.log10(magnitude)


def report_top(arguments):
    folder = run_folder() if arguments.record is None else Path(arguments.record)
    records = {point: read_tian(folder / f"range_top_{point}.txt") for point in ("middle", "top")}

    # DC loop gain, which the output stage lowers near avdd as well
    gains = {point: low_frequency_db(*record) for point, record in records.items()}
    print(f"range_top: loop gain {gains['middle']:.2f} dB at vcm, {gains['top']:.2f} dB at the top")
    print(f"a0_vcm_db = {gains['middle']:.3f}")
    print(f"a0_top_db = {gains['top']:.3f}")
    print(f"a0_drop_db = {gains['middle'] - gains['top']:.4f}")

    # Loop gain above the dominant pole, gm1 / (2 pi f Cc), which follows the pair's current alone
    above = {point: loop_db_at(*record, TOP_FREQUENCY) for point, record in records.items()}
    print(f"range_top: loop gain at {TOP_FREQUENCY / 1e3:g} kHz {above['middle']:.2f} dB at vcm, "
          f"{above['top']:.2f} dB at the top")
    print(f"loop_drop_100k_db = {above['middle'] - above['top']:.4f}")


def report_loop(arguments):
    folder = run_folder() if arguments.record is None else Path(arguments.record).parent
    margins = []
    for gain in arguments.gains:
        frequency, loop = read_tian(folder / f"loop_g{gain}.txt")
        margin, crossover = phase_margin(frequency, loop)
        margins.append(margin)
        print(f"loop: gain {gain} crossover {crossover / 1e6:.3f} MHz, margin {margin:.2f} deg")
        name = "pm_deg" if gain == 1 else f"pm_g{gain}_deg"
        print(f"{name} = {margin:.3f}")
        if gain == 1:
            print(f"ugf_mhz = {crossover / 1e6:.4f}")
    print(f"pm_min_deg = {min(margins):.3f}")


def complex_columns(path, pairs):
    names = [name for pair in pairs for name in pair]
    table = read_table(path, names, scale="frequency")
    return table["frequency"], [table[real] + 1j * table[imaginary] for real, imaginary in pairs]


def report_poles(arguments):
    folder = run_folder() if arguments.record is None else Path(arguments.record)
    gm_over_id, slope, inversion = mirror_inversion(read_operating_points(folder / "run.log"))
    print(f"poles: mirror gm/Id {gm_over_id:.3f} /V, slope factor {slope:.3f} from the weakly inverted replica")
    print(f"mirror_ic = {inversion:.3f}")

    frequency, (gain,) = complex_columns(folder / "poles_gain.txt", [("ar", "ai")])
    unity = first_crossing(frequency, np.abs(gain), 1.0)
    mirror_frequency, (mirror,) = complex_columns(folder / "poles_mirror.txt", [("zr", "zi")])
    mirror_pole = first_crossing(mirror_frequency, np.abs(mirror), abs(mirror[0]) / math.sqrt(2))

    first_frequency, (z11, z21) = complex_columns(folder / "poles_first.txt", [("z11r", "z11i"), ("z21r", "z21i")])
    out_frequency, (z12, z22) = complex_columns(folder / "poles_out.txt", [("z12r", "z12i"), ("z22r", "z22i")])
    if len(first_frequency) != len(out_frequency) or np.any(first_frequency != out_frequency):
        raise ValueError("the two second-stage records have different frequencies")
    elements = second_stage(first_frequency, z11, z21, z12, z22)
    dominant, output, third = stage_poles(elements)
    print(f"poles: C1 {elements['c1'] * 1e12:.3f} pF, C2 {elements['c2'] * 1e12:.3f} pF, "
          f"Cc {elements['cc'] * 1e12:.3f} pF, Rc {elements['rc']:.1f} ohm, gm5 {elements['gm'] * 1e3:.3f} mS")
    print(f"poles: dominant {dominant / 1e3:.3f} kHz, output {output / 1e6:.3f} MHz, third {third / 1e6:.1f} MHz")
    print(f"unity_mhz = {unity / 1e6:.4f}")
    print(f"output_pole_mhz = {output / 1e6:.4f}")
    print(f"mirror_pole_mhz = {mirror_pole / 1e6:.4f}")
    print(f"output_pole_ratio = {output / unity:.4f}")
    print(f"mirror_pole_ratio = {mirror_pole / unity:.4f}")
    print(f"c1_pf = {elements['c1'] * 1e12:.4f}")
    print(f"cc_pf = {elements['cc'] * 1e12:.4f}")
    print(f"rc_ohm = {elements['rc']:.2f}")
    print(f"gm5_inverse_ohm = {1 / elements['gm']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a bench record")
    parser.add_argument("measurement", choices=["gain", "step", "wake", "recover", "loop", "top", "poles"])
    parser.add_argument("--record", help="record file, or the run folder for poles (default: $SIGNOFF_DIR)")
    parser.add_argument("--band", type=float, default=1e-3, help="settling band in volts")
    parser.add_argument("--gains", type=int, nargs="+", default=[1, 2, 4, 8, 16])
    arguments = parser.parse_args(argv)
    report = {"gain": report_gain, "step": report_step, "wake": report_wake, "recover": report_recover, "loop": report_loop, "top": report_top,
              "poles": report_poles}
    try:
        if not arguments.record:
            check_operating_point(run_folder())
        report[arguments.measurement](arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
