# Model parameter extraction tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_params  # noqa: E402
import thd  # noqa: E402
from record import read_table  # noqa: E402

CASES = ROOT / "tests" / "cases"


def macro_loop(frequency, gain, a0=1.4e4, gbw=12.8e6, p2=21e6, cfb=0.4e-12):
    """Loop gain with the dominant pole, p2 and the ladder's pole at the inverting input."""
    s = 2j * math.pi * frequency
    dominant = 2 * math.pi * gbw / a0
    feedback = model_params.feedback_resistance(gain) * cfb
    return a0 / gain / ((1 + s / dominant) * (1 + s / (2 * math.pi * p2)) * (1 + s * feedback))


# The loop bench's sweep, 20 points a decade from 100 Hz
FREQUENCY = np.logspace(2, 9, 141)


def fit(loops):
    points = {gain: model_params.loop_crossover(FREQUENCY, loop) for gain, loop in loops.items()}
    return model_params.pole_fit(points)


# Loop fit

def test_feedback_resistance_of_the_taps():
    assert model_params.feedback_resistance(2) == pytest.approx(8e3)
    assert model_params.feedback_resistance(4) == pytest.approx(6e3)
    assert model_params.feedback_resistance(1) == 0


@pytest.mark.parametrize("gbw, p2, cfb", [(12.8e6, 21e6, 0.4e-12), (10e6, 40e6, 0.8e-12), (13e6, 18e6, 0.1e-12)])
def test_pole_fit_recovers_both_poles(gbw, p2, cfb):
    found = fit({gain: macro_loop(FREQUENCY, gain, gbw=gbw, p2=p2, cfb=cfb) for gain in (2, 4)})
    print(f"  gbw {found['gbw'] / 1e6:.3f} MHz, p2 {found['p2'] / 1e6:.3f} MHz, cfb {found['cfb'] * 1e12:.4f} pF")
    assert found["gbw"] == pytest.approx(gbw, rel=1e-3)
    assert found["p2"] == pytest.approx(p2, rel=1e-3)
    assert found["cfb"] == pytest.approx(cfb, rel=1e-3)


def test_pole_fit_takes_the_gains_in_any_order():
    loops = {gain: macro_loop(FREQUENCY, gain) for gain in (4, 2)}
    assert fit(loops) == pytest.approx(fit(dict(reversed(loops.items()))))


def test_pole_fit_refuses_a_gain_2_loop_with_too_little_phase():
    # The gain-2 loop's own p2 lies far above the gain-4 loop's
    loops = {2: macro_loop(FREQUENCY, 2, p2=60e6, cfb=0), 4: macro_loop(FREQUENCY, 4, p2=20e6, cfb=0)}
    with pytest.raises(ValueError, match="negative cfb"):
        fit(loops)


def test_pole_fit_refuses_a_gain_2_loop_with_too_much_phase():
    loops = {2: macro_loop(FREQUENCY, 2, p2=6e6, cfb=0.4e-12), 4: macro_loop(FREQUENCY, 4, p2=60e6, cfb=0)}
    with pytest.raises(ValueError, match="p2 at infinity"):
        fit(loops)


def test_pole_fit_needs_two_gains():
    with pytest.raises(ValueError, match="two gains"):
        fit({4: macro_loop(FREQUENCY, 4)})


def test_loop_crossover_refuses_positive_feedback():
    with pytest.raises(ValueError, match="not negative"):
        model_params.loop_crossover(FREQUENCY, -macro_loop(FREQUENCY, 4))


def test_loop_crossover_refuses_a_sweep_above_the_dominant_pole():
    with pytest.raises(ValueError, match="dominant pole"):
        model_params.loop_crossover(FREQUENCY[40:], macro_loop(FREQUENCY[40:], 4))


def test_low_frequency_gain_takes_out_the_dominant_pole():
    # The dominant pole lies at about 900 Hz, so 100 Hz is 0.05 dB short of DC
    loop = macro_loop(FREQUENCY, 4, a0=1.4e4)
    found = model_params.low_frequency_gain(FREQUENCY, loop)
    print(f"  {20 * math.log10(found):.3f} dB against {20 * math.log10(abs(loop[0])):.3f} dB at 100 Hz")
    assert found == pytest.approx(1.4e4 / 4, rel=1e-4)


# Cubic fit

@pytest.mark.parametrize("a3", [0.05, -0.05])
def test_cubic_fit_keeps_the_sign(a3):
    swing = np.linspace(-1.5, 1.5, 301)
    error = 2e-4 + (swing + 0.01 * swing ** 2 + a3 * swing ** 3) / 1.2e4
    a0, fitted = model_params.cubic_fit(error, swing)
    print(f"  a0 {a0:.1f}, a3 {fitted:.5f} /V2")
    assert a0 == pytest.approx(1.2e4, rel=1e-3)
    assert fitted == pytest.approx(a3, rel=0.01)


def test_cubic_fit_refuses_a_falling_error():
    swing = np.linspace(-1, 1, 101)
    with pytest.raises(ValueError, match="not negative"):
        model_params.cubic_fit(-swing / 1e4, swing)


def test_cubic_fit_refuses_a_short_sweep():
    swing = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(ValueError, match="covers"):
        model_params.cubic_fit(swing / 1e4, swing)


# Output swing

def clipped(vin, vcm=1.65, gain=4, low=0.04, high=3.25):
    return np.clip(vcm + gain * (vin - vcm), low, high)


def test_output_swing_reads_both_rails():
    vin = np.linspace(1.15, 2.15, 201)
    low, high = model_params.output_swing(vin, clipped(vin), 3.3, 1.65, 4)
    assert low == pytest.approx(0.04)
    assert high == pytest.approx(0.05)


def test_output_swing_keeps_the_rails_apart():
    vin = np.linspace(1.15, 2.15, 201)
    low, high = model_params.output_swing(vin, clipped(vin, low=0.1, high=3.28), 3.3, 1.65, 4)
    assert (low, high) == pytest.approx((0.1, 0.02))


def test_output_swing_refuses_an_unclipped_sweep():
    vin = np.linspace(1.4, 1.9, 101)
    with pytest.raises(ValueError, match="never clipped"):
        model_params.output_swing(vin, clipped(vin), 3.3, 1.65, 4)


# Slew rate

def ramp_steps(rise, fall, step=0.5e-9):
    """Rise at 1 us and fall at 4 us of 2 V, each a ramp into a 40 ns exponential."""
    time = np.arange(0, 7e-6, step)
    source = np.where((time >= 1e-6) & (time < 4e-6), 1.0, 0.0)
    out = np.zeros_like(time)
    for start, stop, rate, sign in ((1e-6, 4e-6, rise, 1), (4e-6, 7e-6, fall, -1)):
        base = 0.0 if sign > 0 else 2.0
        ramp_end = 1.8 / rate
        span = (time >= start) & (time < stop)
        elapsed = time[span] - start
        linear = np.minimum(elapsed, ramp_end) * rate
        tail = 0.2 * (1 - np.exp(-np.maximum(elapsed - ramp_end, 0) / 40e-9))
        out[span] = base + sign * (linear + tail)
    return time, source, out


@pytest.mark.parametrize("rise, fall", [(10e6, 6e6), (6e6, 10e6)])
def test_slew_rates_keep_each_edge(rise, fall):
    rates = model_params.slew_rates(*ramp_steps(rise, fall))
    print(f"  rise {rates['rise'] / 1e6:.3f} V/us, fall {rates['fall'] / 1e6:.3f} V/us")
    assert rates["rise"] == pytest.approx(rise, rel=0.01)
    assert rates["fall"] == pytest.approx(fall, rel=0.01)


def test_slew_rates_refuse_an_inverted_output():
    time, source, out = ramp_steps(8e6, 8e6)
    with pytest.raises(ValueError, match="against"):
        model_params.slew_rates(time, source, 2.0 - out)


# Wake-up

def wake_record(tau, delay=50e-9, step=1e-9):
    time = np.arange(6e-6, 14e-6, step)
    enable = np.where((time >= 7e-6) & (time < 9e-6), 0.0, 3.3)
    current = np.full_like(time, 320e-6)
    off = (time >= 7e-6) & (time < 9e-6)
    current[off] = 0.1e-6
    on = time >= 9e-6 + delay
    current[(time >= 9e-6) & ~on] = 0.1e-6
    current[on] = 0.1e-6 + (320e-6 - 0.1e-6) * (1 - np.exp(-(time[on] - 9e-6 - delay) / tau))
    return time, enable, current


@pytest.mark.parametrize("tau", [0.15e-6, 0.3e-6])
def test_wake_tau_counts_from_the_release(tau):
    found = model_params.wake_tau(*wake_record(tau))
    print(f"  tau {found * 1e6:.4f} us")
    assert found == pytest.approx(tau + 50e-9, rel=0.01)


def test_wake_tau_refuses_a_falling_current():
    time, enable, current = wake_record(0.2e-6)
    with pytest.raises(ValueError, match="does not rise"):
        model_params.wake_tau(time, enable, 320e-6 - current)


def test_wake_tau_refuses_an_unsettled_record():
    time, enable, current = wake_record(3e-6)
    with pytest.raises(ValueError, match="not settled"):
        model_params.wake_tau(time, enable, current)


# Settling

def exponential_steps(rise_tau, fall_tau, step=1e-9):
    time = np.arange(0, 10e-6, step)
    source = np.full_like(time, 1.525)
    source[(time >= 4e-6) & (time < 7e-6)] = 1.775
    source[(time >= 4e-6 - 5e-9) & (time < 4e-6)] = 1.525 + 0.25 * (time[(time >= 4e-6 - 5e-9) & (time < 4e-6)] - 3.995e-6) / 5e-9
    out = np.full_like(time, 1.15)
    rise = (time >= 4e-6) & (time < 7e-6)
    out[rise] = 2.15 - np.exp(-(time[rise] - 4e-6) / rise_tau)
    fall = time >= 7e-6
    out[fall] = 1.15 + np.exp(-(time[fall] - 7e-6) / fall_tau)
    return time, source, out


def test_step_settling_keeps_each_edge():
    results = model_params.step_settling(*exponential_steps(40e-9, 60e-9), 1e-3)
    print(f"  rise {results['rise'] * 1e9:.1f} ns, fall {results['fall'] * 1e9:.1f} ns")

    # The rising source crosses its middle 2.5 ns before the output moves
    assert results["rise"] == pytest.approx(40e-9 * math.log(1000) + 2.5e-9, abs=1.5e-9)
    assert results["fall"] == pytest.approx(60e-9 * math.log(1000), abs=3e-9)


def test_step_settling_ends_before_the_next_edge():
    time, source, out = exponential_steps(40e-9, 40e-9)
    # Let the output follow the next edge at once, as the model can.
    following = (time >= 6.999e-6) & (time < 7e-6)
    out[following] -= 0.01
    source[(time >= 6.999e-6) & (time < 7e-6)] = 1.7
    results = model_params.step_settling(time, source, out, 1e-3)
    assert results["rise"] == pytest.approx(40e-9 * math.log(1000) + 2.5e-9, abs=1.5e-9)


@pytest.mark.parametrize("model, transistors, expected", [
    ({"rise": 0.36, "fall": 0.30}, {"rise": 0.30, "fall": 0.30}, 20.0),
    ({"rise": 0.30, "fall": 0.36}, {"rise": 0.30, "fall": 0.30}, 20.0),
    ({"rise": 0.27, "fall": 0.30}, {"rise": 0.30, "fall": 0.30}, 10.0),
])
def test_settle_error_takes_the_worse_edge(model, transistors, expected):
    assert model_params.settle_error_pct(model, transistors) == pytest.approx(expected)


def test_settle_error_refuses_a_missing_edge():
    with pytest.raises(ValueError):
        model_params.settle_error_pct({"rise": 0.3}, {"rise": 0.3, "fall": 0.3})


# Parameter files and records

def parameters():
    return {"a0": 1.4e4, "gbw": 12e6, "p2": 18e6, "rladder": 32e3, "cfb": 0.4e-12, "a3": 0.05, "a2_out": 1.5e-3, "a3_out": -1.8e-3,
            "slew_rise": 10e6, "slew_fall": 11e6, "swing_low": 0.03, "swing_high": 0.04, "tau_wake": 0.3e-6}


def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "model_parameters.toml"
    model_params.write_parameters(path, parameters(), "tt")
    read, corner = model_params.read_parameters(path)
    assert corner == "tt"
    assert read == pytest.approx(parameters(), rel=1e-6)
    card = model_params.model_card("pga_model", read)
    assert card.startswith(".model pga_model apatite_gain_va ")
    assert "tau_wake=3.000000e-07" in card
    assert "a3_out=-1.800000e-03" in card
    assert "cfb=4.000000e-13" in card


def test_parameters_refuse_a_missing_value(tmp_path):
    incomplete = parameters()
    del incomplete["p2"]
    with pytest.raises(ValueError, match="p2"):
        model_params.write_parameters(tmp_path / "x.toml", incomplete, "tt")
    with pytest.raises(ValueError, match="p2"):
        model_params.read_parameters(CASES / "model_parameters_missing.toml")


def test_parameters_refuse_a_garbled_file():
    with pytest.raises(Exception):
        model_params.read_parameters(CASES / "model_parameters_garbled.toml")


def test_a_cut_loop_record_fails():
    with pytest.raises(ValueError, match="line end|fields"):
        read_table(CASES / "model_loop_cut.txt", ["v1r"], scale="frequency")


# Harmonics of a record

TONE = 100e3


def tone_record(path, ratios, phase=0.7, periods=4, samples_per_period=512, amplitude=1.0):
    """Output tone whose harmonics have the given ratios to the fundamental, its phase taken out."""
    samples = periods * samples_per_period + 1
    time = 20e-6 + np.arange(samples) / (samples_per_period * TONE)
    angle = 2 * math.pi * TONE * time + phase
    out = amplitude * np.cos(angle)
    for order, ratio in ratios.items():
        out += amplitude * abs(ratio) * np.cos(order * angle + np.angle(ratio))
    lines = [" time              v(out)            v(vcm)"]
    lines += [f" {moment:.10e}  {1.65 + level:.10e}  {1.65:.10e}" for moment, level in zip(time, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_ratios(path):
    time, value = thd.read_record(path)
    return model_params.harmonic_ratios(time, value, TONE)


@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_harmonic_ratios_take_out_the_fundamental_phase(tmp_path, phase):
    ratios = {2: 4e-5 * np.exp(-0.9j), 3: -2.5e-5 * np.exp(0.4j)}
    total, found = read_ratios(tone_record(tmp_path / "record.txt", ratios, phase=phase))
    print(f"  THD {total:.2f} dBc, HD2 {found[2]:.3g}, HD3 {found[3]:.3g}")
    for order, ratio in ratios.items():
        assert abs(found[order]) == pytest.approx(abs(ratio), rel=0.01)
        assert abs(np.angle(found[order] / ratio)) < math.radians(1)
    assert total == pytest.approx(10 * math.log10(abs(ratios[2]) ** 2 + abs(ratios[3]) ** 2), abs=0.05)


def test_harmonic_ratios_do_not_scale_with_the_swing(tmp_path):
    ratios = {2: 3e-4, 3: 1e-4j}
    _, small = read_ratios(tone_record(tmp_path / "small.txt", ratios, amplitude=0.5))
    _, large = read_ratios(tone_record(tmp_path / "large.txt", ratios, amplitude=1.0))
    assert small[2] == pytest.approx(large[2], rel=1e-3)
    assert small[3] == pytest.approx(large[3], rel=1e-3)


def test_harmonic_ratios_refuse_a_cut_record():
    with pytest.raises(ValueError, match="line end"):
        read_ratios(CASES / "model_thd_cut.txt")


def test_harmonic_ratios_refuse_a_garbled_record():
    with pytest.raises(ValueError, match="fields"):
        read_ratios(CASES / "model_thd_garbled.txt")


def test_harmonic_ratios_refuse_a_missing_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_ratios(tmp_path / "none.txt")


def test_harmonic_ratios_refuse_a_broken_period(tmp_path):
    path = tone_record(tmp_path / "record.txt", {2: 1e-4})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(ValueError, match="whole number"):
        read_ratios(path)


# Output stage fit

OFFSET = {2: 2e-6 * np.exp(0.3j), 3: 1.1e-5 * np.exp(1.8j)}
SLOPE = {2: 3.3e-2 * np.exp(-1.6j), 3: 2.5e-2 * np.exp(-1.7j)}


def linear_model(coefficients, offset=OFFSET, slope=SLOPE):
    return {order: offset[order] + coefficients[order] * slope[order] for order in coefficients}


def test_output_stage_step_finds_the_coefficients():
    truth = {2: 1.5e-3, 3: 1.75e-3}
    first = {2: 1e-3, 3: 1e-3}
    found = model_params.output_stage_step(linear_model({2: 0.0, 3: 0.0}), linear_model(first), first,
                                           linear_model(truth))
    print(f"  a2_out {found[2]:.5g}, a3_out {found[3]:.5g}")
    assert found == pytest.approx(truth, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_output_stage_step_takes_the_sign_from_the_phase(sign):
    truth = {2: sign * 1.5e-3, 3: sign * 1.75e-3}
    first = {2: 1e-3, 3: 1e-3}
    offset = {**OFFSET, 2: 0j}
    found = model_params.output_stage_step(linear_model({2: 0.0, 3: 0.0}, offset), linear_model(first, offset), first,
                                           linear_model(truth, offset))
    assert found == pytest.approx(truth, rel=1e-6)


def test_output_stage_step_refuses_an_unreachable_level():
    offset = {3: 1e-4 + 0j}
    slope = {3: 1e-2j}
    first = {3: 1e-3}
    with pytest.raises(ValueError, match="cannot fall"):
        model_params.output_stage_step(offset, linear_model(first, offset, slope), first, {3: 1e-5 + 0j})


def test_output_stage_step_refuses_a_dead_coefficient():
    first = {2: 1e-3, 3: 1e-3}
    with pytest.raises(ValueError, match="does not move"):
        model_params.output_stage_step(OFFSET, OFFSET, first, linear_model({2: 1e-3, 3: 1e-3}))


def bent_model(extra_db=0.0):
    """Phasors a little off linear in the coefficients, as the model's are, and the runs it was asked for."""
    calls = []

    def simulate(coefficients):
        calls.append(dict(coefficients))
        ratios = linear_model(coefficients)
        ratios[3] += 0.2 * coefficients[3] ** 2 * SLOPE[3] / 1e-3
        power = sum(abs(value) ** 2 for value in ratios.values())
        return 10 * math.log10(power) + extra_db, ratios

    return simulate, calls


def test_fit_output_stage_meets_the_target_in_few_runs():
    truth = {2: 1.5e-3, 3: 1.75e-3}
    target = linear_model(truth)
    target_thd = 10 * math.log10(sum(abs(value) ** 2 for value in target.values()))
    simulate, calls = bent_model()
    coefficients, total, runs = model_params.fit_output_stage(simulate, target_thd, target, {2: 1e-3, 3: 1e-3})
    print(f"  {runs} runs, THD {total:.2f} dBc against {target_thd:.2f} dBc")
    assert runs == len(calls) <= 4
    assert abs(total - target_thd) <= 0.5
    assert coefficients[2] == pytest.approx(truth[2], rel=0.01)
    assert coefficients[3] == pytest.approx(truth[3], rel=0.2)


def test_fit_output_stage_fails_when_the_model_misses():
    target = linear_model({2: 1.5e-3, 3: 1.75e-3})
    target_thd = 10 * math.log10(sum(abs(value) ** 2 for value in target.values()))
    simulate, calls = bent_model(extra_db=3.0)
    with pytest.raises(ValueError, match="apart"):
        model_params.fit_output_stage(simulate, target_thd, target, {2: 1e-3, 3: 1e-3})
    assert len(calls) == 4


def test_lumped_target_moves_the_rest_into_the_third():
    ratios = {2: 3e-5 * np.exp(-0.3j), 3: 6e-5 * np.exp(-1.7j)}
    fifth = 2e-5
    total = 10 * math.log10(abs(ratios[2]) ** 2 + abs(ratios[3]) ** 2 + fifth ** 2)
    lumped = model_params.lumped_target(total, ratios)
    assert lumped[2] == ratios[2]
    assert abs(lumped[3]) == pytest.approx(math.hypot(6e-5, fifth), rel=1e-9)
    assert np.angle(lumped[3]) == pytest.approx(-1.7)


def test_lumped_target_refuses_a_thd_below_its_harmonics():
    ratios = {2: 3e-5 + 0j, 3: 6e-5 + 0j}
    with pytest.raises(ValueError, match="below"):
        model_params.lumped_target(20 * math.log10(6e-5), ratios)
