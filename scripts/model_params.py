# Model parameters from block records

import math
import tomllib
from pathlib import Path

import numpy as np

import thd
from measure import crossings, step_settling  # noqa: F401

PARAMETER_NAMES = ("a0", "gbw", "p2", "rladder", "cfb", "a3", "a2_out", "a3_out", "slew_rise", "slew_fall", "swing_low",
                   "swing_high", "tau_wake")
OUTPUT_STAGE_ORDERS = (2, 3)
# pga_ladder has 16 units of 2 kohm, and the model's rladder defaults to the same
LADDER_OHMS = 32e3


def feedback_resistance(gain, ladder=LADDER_OHMS):
    """Thevenin resistance of the ladder at the tap of a closed-loop gain."""
    beta = 1 / gain
    return ladder * beta * (1 - beta)


def checked_loop(frequency, loop):
    """The record as arrays, after checks that it is a negative loop swept from below its dominant pole."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise ValueError("loop record needs rising frequencies")
    if loop[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency, the feedback is not negative")
    if abs(np.angle(loop[0], deg=True)) > 45:
        raise ValueError(f"loop phase is {np.angle(loop[0], deg=True):.1f} deg at {frequency[0]:g} Hz, "
                         "the sweep starts above the dominant pole")
    return frequency, loop


def loop_crossover(frequency, loop):
    """Crossover frequency of a loop gain and its phase lag there past the dominant pole's, in radians.

    Magnitude and phase are interpolated by cubics in log frequency through
    the two points on either side of the crossover, because linear
    interpolation at 20 points a decade misplaces the phase by some 0.02 deg,
    which moves the fitted cfb by a few percent. The dominant pole is placed
    from the phase at the lowest frequency.
    """
    frequency, loop = checked_loop(frequency, loop)

    # Place the dominant pole
    lag = -float(np.angle(loop[0]))
    if not lag > 0:
        raise ValueError(f"loop gain has no phase lag at {frequency[0]:g} Hz")
    dominant = frequency[0] / math.tan(lag)

    # Interpolate the crossover
    magnitude = np.log(np.abs(loop))
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0 or below[0] < 2 or below[0] + 2 > len(frequency):
        raise ValueError("loop gain crosses unity too near an end of the sweep")
    window = slice(below[0] - 2, below[0] + 2)
    points = np.log(frequency[window])
    level = np.polynomial.Polynomial.fit(points, magnitude[window], 3)
    phase = np.polynomial.Polynomial.fit(points, np.unwrap(np.angle(loop))[window], 3)
    lower, upper = points[1], points[2]
    for _ in range(100):
        middle = (lower + upper) / 2
        if level(middle) > 0:
            lower = middle
        else:
            upper = middle
    crossover = math.exp((lower + upper) / 2)
    phase_at_crossover = float(phase(math.log(crossover)))
    excess = -phase_at_crossover - math.pi / 2 + math.atan(dominant / crossover)
    if not 0 < excess < math.pi / 2:
        raise ValueError(f"phase of {math.degrees(phase_at_crossover):.1f} deg at the crossover "
                         "fits no two-pole response")
    return crossover, excess


def low_frequency_gain(frequency, loop):
    """Loop gain at DC from the lowest point of the record.

    The lowest point may lie near the dominant pole, so its magnitude is
    divided by the cosine of its phase, as a single pole gives.
    """
    _, loop = checked_loop(frequency, loop)
    return abs(loop[0]) / math.cos(np.angle(loop[0]))


def pole_fit(points, ladder=LADDER_OHMS, iterations=200):
    """Gain-bandwidth, second pole and capacitance at the inverting input from two loop crossovers.

    points maps two closed-loop gains to (crossover, excess phase). At each
    crossover fc the excess phase is atan(fc/p2) + atan(2 pi fc R cfb), with R
    the ladder's resistance at that gain's tap. For each cfb the higher gain
    gives p2, and cfb is bisected until the lower gain's equation holds too.
    That equation is concave in the feedback pole's share of the higher
    gain's phase and ends above where it starts, so it has one root at most
    between no feedback pole and p2 at infinity. GBW then puts the higher
    gain's loop at unity at its crossover.
    """
    if len(points) != 2:
        raise ValueError(f"the fit needs loops at two gains, not {len(points)}")
    low, high = sorted(points)
    low_crossover, low_excess = points[low]
    high_crossover, high_excess = points[high]
    if not low_crossover > high_crossover:
        raise ValueError(f"the gain-{low} loop crosses over at {low_crossover / 1e6:.3f} MHz, "
                         f"not above the gain-{high} loop's {high_crossover / 1e6:.3f} MHz")
    low_rate = 2 * math.pi * low_crossover * feedback_resistance(low, ladder)
    high_rate = 2 * math.pi * high_crossover * feedback_resistance(high, ladder)

    def second_pole(cfb):
        return high_crossover / math.tan(high_excess - math.atan(high_rate * cfb))

    def residual(cfb):
        return math.atan(low_crossover / second_pole(cfb)) + math.atan(low_rate * cfb) - low_excess

    # Bracket cfb between no feedback pole and a feedback pole with all of the higher gain's phase
    lower, upper = 0.0, math.tan(high_excess) / high_rate
    if residual(lower) > 0:
        raise ValueError(f"the gain-{low} loop has {math.degrees(low_excess):.2f} deg past 90 at its crossover, "
                         "less than the second pole alone gives, so the feedback pole would need a negative cfb")
    if math.atan(low_rate * upper) - low_excess <= 0:
        raise ValueError(f"the gain-{low} loop has {math.degrees(low_excess):.2f} deg past 90 at its crossover, "
                         "more than the feedback pole can give with p2 at infinity")

    # Bisect on cfb
    for _ in range(iterations):
        middle = (lower + upper) / 2
        if residual(middle) > 0:
            upper = middle
        else:
            lower = middle
        if upper - lower <= 1e-12 * upper:
            break
    cfb = (lower + upper) / 2
    p2 = second_pole(cfb)
    gbw = high * high_crossover * math.hypot(1, high_crossover / p2) * math.hypot(1, high_rate * cfb)
    return {"gbw": gbw, "p2": p2, "cfb": cfb}


def cubic_fit(error, swing, span=1.0, minimum_points=9):
    """DC gain and third-order coefficient from the error voltage against the output swing.

    Fits ve = c0 + c1 vo + c2 vo^2 + c3 vo^3 over |vo| <= span and returns
    a0 = 1 / c1 and a3 = c3 / c1, so that ve = (vo + a3 vo^3) / a0.
    """
    error = np.asarray(error, dtype=float)
    swing = np.asarray(swing, dtype=float)
    inside = np.abs(swing) <= span
    if inside.sum() < minimum_points:
        raise ValueError(f"{inside.sum()} points lie within {span:g} V of vcm, the fit needs {minimum_points}")
    if swing[inside].max() < 0.8 * span or swing[inside].min() > -0.8 * span:
        raise ValueError(f"the sweep covers {swing[inside].min():.3f} to {swing[inside].max():.3f} V, "
                         f"not the +-{span:g} V of the fit")
    c3, c2, c1, c0 = np.polyfit(swing[inside], error[inside], 3)
    if c1 <= 0:
        raise ValueError(f"error voltage falls as the output rises (slope {c1:.3g}), the loop is not negative")
    return 1 / c1, c3 / c1


def output_swing(vin, out, vdd, vcm, gain, margin=0.1):
    """Distances of the clipped output from avdd and from avss.

    Both ends of the sweep must ask for more than the output can give,
    by margin at least, or the swing is not the rail's.
    """
    vin = np.asarray(vin, dtype=float)
    out = np.asarray(out, dtype=float)
    top, bottom = out.max(), out.min()
    asked_top = vcm + gain * (vin.max() - vcm)
    asked_bottom = vcm + gain * (vin.min() - vcm)
    if asked_top < top + margin:
        raise ValueError(f"the sweep asks for {asked_top:.3f} V and reaches {top:.3f} V, so it never clipped at avdd")
    if asked_bottom > bottom - margin:
        raise ValueError(f"the sweep asks for {asked_bottom:.3f} V and reaches {bottom:.3f} V, so it never clipped at avss")
    return bottom, vdd - top


def slew_rates(time, source, out, end=None, window=10e-9):
    """Steepest output slope over window after each edge of the source, in V/s.

    Returns {'rise': rate, 'fall': rate}, both positive, each edge taken
    until the next edge or end.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    source = np.asarray(source, dtype=float)
    end = time[-1] if end is None else end
    middle = (source.max() + source.min()) / 2
    edges = [edge for edge in crossings(time, source, middle) if edge[0] < end]
    if len(edges) < 2:
        raise ValueError(f"record has {len(edges)} input edges, the slew needs a rise and a fall")
    results = {}
    for k, (edge, direction) in enumerate(edges):
        stop = edges[k + 1][0] if k + 1 < len(edges) else end
        grid = np.arange(edge, stop, window / 4)
        if len(grid) < 8:
            raise ValueError(f"edge at {edge:g} s leaves too short a window")
        level = np.interp(grid, time, out)
        slope = (level[4:] - level[:-4]) / window
        name = "rise" if direction > 0 else "fall"
        if name in results:
            raise ValueError(f"record has more than one {name} edge")
        steepest = slope.max() if direction > 0 else -slope.min()
        moved = (level[-1] - level[0]) * direction
        if not (steepest > 0 and moved > 0):
            raise ValueError(f"output moves against the {name} edge at {edge:g} s")
        results[name] = steepest
    return results


def wake_tau(time, enable, current):
    """Time from the enable rising to the supply current reaching 1 - 1/e of its step."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    enable = np.asarray(enable, dtype=float)
    middle = (enable.max() + enable.min()) / 2
    rises = [edge for edge, direction in crossings(time, enable, middle) if direction > 0]
    if len(rises) != 1:
        raise ValueError(f"record has {len(rises)} enable releases, the wake-up needs one")
    release = rises[0]
    before = current[time < release]
    after = time > release
    if len(before) < 2 or after.sum() < 20:
        raise ValueError("the release leaves too few samples on one side")
    initial = before[-1]
    tail = current[after][-max(2, after.sum() // 10):]
    final = tail.mean()
    if final - initial <= 0:
        raise ValueError("supply current does not rise after the release")
    if np.ptp(tail) > 0.01 * (final - initial):
        raise ValueError("supply current has not settled by the end of the record")
    level = initial + (1 - math.exp(-1)) * (final - initial)
    reached = crossings(time[after], current[after], level)
    if not reached:
        raise ValueError("supply current never reaches 1 - 1/e of its step")
    return reached[0][0] - release


def harmonic_ratios(time, value, tone, orders=OUTPUT_STAGE_ORDERS):
    """THD in dBc and each harmonic over the fundamental, as complex ratios.

    The fundamental's phase is taken out of every harmonic (order k is turned
    back by k times that phase), so the ratios of two records at the same tone
    compare directly.
    """
    power, periods = thd.coherent_spectrum(time, value, tone)
    total = thd.thd_dbc(power, periods)
    window = np.asarray(value[:-1], dtype=float)
    spectrum = np.fft.rfft(window - np.mean(window))
    fundamental = spectrum[periods]
    rotation = fundamental / abs(fundamental)
    ratios = {}
    for order in orders:
        if order * periods >= len(power):
            raise ValueError(f"harmonic {order} lies above Nyquist")
        ratios[order] = complex(spectrum[order * periods] / (abs(fundamental) * rotation ** order))
    return total, ratios


def lumped_target(total_dbc, ratios):
    """The ratios with the power of every harmonic they leave out added to the highest order.

    The output stage has no term above the cubic, so its third harmonic
    carries the rest of the transistors' THD and the model's THD can match.
    """
    top = max(ratios)
    power = 10 ** (total_dbc / 10)
    rest = power - sum(abs(ratios[order]) ** 2 for order in ratios if order != top)
    if not rest >= abs(ratios[top]) ** 2 * (1 - 1e-9):
        raise ValueError(f"THD of {total_dbc:.2f} dBc is below the sum of its own harmonics")
    lumped = dict(ratios)
    lumped[top] = ratios[top] * math.sqrt(max(rest, 0) / abs(ratios[top]) ** 2)
    return lumped


def output_stage_step(baseline, trial, coefficients, target):
    """Output-stage coefficients that bring each harmonic to the target's level.

    Each harmonic is taken as linear in its own coefficient, h = b + c s, with
    b from the run with every coefficient at zero and s from the trial run.
    The coefficient solves |b + c s| = |target|, and of the two roots the one
    nearer the least-squares fit of the target's phasor is kept, so the
    target's phase sets the sign.
    """
    result = {}
    for order, coefficient in coefficients.items():
        if coefficient == 0:
            raise ValueError(f"the trial coefficient of order {order} is zero")
        offset = baseline[order]
        slope = (trial[order] - offset) / coefficient
        goal = target[order]
        if not abs(slope) > 0:
            raise ValueError(f"harmonic {order} does not move with its coefficient")
        least = ((goal - offset) * slope.conjugate()).real / abs(slope) ** 2

        # Solve |b + c s|^2 = |target|^2 for c
        quadratic = abs(slope) ** 2
        linear = 2 * (offset * slope.conjugate()).real
        constant = abs(offset) ** 2 - abs(goal) ** 2
        discriminant = linear ** 2 - 4 * quadratic * constant
        if discriminant < 0:
            floor = 20 * math.log10(abs(offset + least * slope))
            raise ValueError(f"harmonic {order} of the model cannot fall to {20 * math.log10(abs(goal)):.1f} dBc, "
                             f"its lowest is {floor:.1f} dBc")
        roots = [(-linear + sign * math.sqrt(discriminant)) / (2 * quadratic) for sign in (1, -1)]
        result[order] = min(roots, key=lambda root: abs(root - least))
    return result


def fit_output_stage(simulate, target_thd, target, first, tolerance_db=0.5, corrections=2):
    """Output-stage coefficients whose model THD matches the transistors'.

    simulate(coefficients) returns (THD in dBc, harmonic ratios) of one model
    run. One run with the coefficients at zero and one at first give each
    harmonic's offset and slope, then each correction is checked by a run.
    Returns (coefficients, THD, runs), or raises after corrections misses.
    """
    zero = {order: 0.0 for order in first}
    _, baseline = simulate(zero)
    coefficients = dict(first)
    _, ratios = simulate(coefficients)
    runs = 2
    for _ in range(corrections):
        coefficients = output_stage_step(baseline, ratios, coefficients, target)
        total, ratios = simulate(coefficients)
        runs += 1
        if abs(total - target_thd) <= tolerance_db:
            return coefficients, total, runs
    raise ValueError(f"model THD is {total:.2f} dBc after {runs} runs, the transistors' {target_thd:.2f} dBc, "
                     f"more than {tolerance_db:g} dB apart")


def settle_error_pct(model, transistors):
    """Worse relative error of the model's settling times over both edges, in %."""
    if set(model) != set(transistors) or not model:
        raise ValueError("model and transistors have different edges")
    errors = {}
    for edge in model:
        if not transistors[edge] > 0:
            raise ValueError(f"transistors' {edge} settling time is {transistors[edge]:g} s")
        errors[edge] = abs(model[edge] - transistors[edge]) / transistors[edge] * 100
    return max(errors.values())


def write_parameters(path, parameters, corner):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    lines = [f"# generated by scripts/model_bench.py at corner {corner}", f'corner = "{corner}"']
    for name in PARAMETER_NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    missing = [name for name in PARAMETER_NAMES if name not in table]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return {name: float(table[name]) for name in PARAMETER_NAMES}, table.get("corner")


def model_card(name, parameters):
    """A .model line for the OSDI device, one parameter for each extracted value."""
    values = " ".join(f"{key}={parameters[key]:.6e}" for key in PARAMETER_NAMES)
    return f".model {name} apatite_gain_va {values}"
