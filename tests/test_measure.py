# Bench measurement tests

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{number: .10e}" for number in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def gain_record(gains, offset=2e-3, vcm=1.65, samples=50):
    """Two input levels per code, each held for a plateau of samples."""
    expected, source, inp, out, vmid = [], [], [], [], []
    for ideal, actual in gains:
        for level in (-0.5 / ideal, 0.5 / ideal):
            for _ in range(samples):
                expected.append(ideal)
                source.append(vcm + level)
                inp.append(vcm + level)
                out.append(vcm + actual * (level + offset))
                vmid.append(vcm)
    time = np.arange(len(expected)) * 1e-8
    return [time, np.array(expected), np.array(source), np.array(inp), np.array(vmid), np.array(out)]


def exponential_steps(first_tau, second_tau, first_direction=1, step=1e-9):
    """A rise or fall at 1 us and the opposite edge at 4 us, each a single pole."""
    time = np.arange(0, 7e-6, step)
    low, high = 1.15, 2.15
    start, end = (low, high) if first_direction > 0 else (high, low)
    source = np.where((time >= 1e-6) & (time < 4e-6), 1.0 if first_direction > 0 else 0.0,
                      0.0 if first_direction > 0 else 1.0)
    out = np.full_like(time, start)
    first = (time >= 1e-6) & (time < 4e-6)
    out[first] = end + (start - end) * np.exp(-(time[first] - 1e-6) / first_tau)
    level_at_4 = end + (start - end) * math.exp(-3e-6 / first_tau)
    second = time >= 4e-6
    out[second] = start + (level_at_4 - start) * np.exp(-(time[second] - 4e-6) / second_tau)
    return time, source, out


def test_gains_recovered_with_offset():
    print("  gains 1, 2.002, 3.99 with a 2 mV input offset")
    columns = gain_record([(1, 1.0), (2, 2.002), (4, 3.99)])
    results = measure.closed_loop_gains(*columns[1:])
    for (ideal, gain, error), actual in zip(results, [1.0, 2.002, 3.99]):
        print(f"    gain {ideal:g}: {gain:.6f}, error {error:+.4f} %")
        assert gain == pytest.approx(actual, rel=1e-9)
        assert error == pytest.approx(100 * (actual / ideal - 1), abs=1e-6)


def test_gain_error_sign():
    results = measure.closed_loop_gains(*gain_record([(16, 15.9)])[1:])
    print(f"    low gain reads {results[0][2]:+.4f} %")
    assert results[0][2] < 0


@pytest.mark.parametrize("order", [[(2, 2.002), (4, 3.988)], [(4, 3.988), (2, 2.002)]])
def test_worst_error_in_both_orders(order):
    results = measure.closed_loop_gains(*gain_record(order)[1:])
    worst = measure.worst_error_pct(results)
    print(f"    codes {[code for code, _ in order]}: worst {worst:.4f} %")
    assert worst == pytest.approx(0.3, abs=1e-6)


def test_interpolation_residue_in_the_code():
    print("  expected gain off by 2e-11 on its second level, as linearize leaves it")
    columns = gain_record([(1, 1.0), (2, 2.0)])
    columns[1] = columns[1].astype(float)
    columns[1][50:100] -= 2e-11
    results = measure.closed_loop_gains(*columns[1:])
    assert [ideal for ideal, _, _ in results] == [1, 2]


def test_code_with_one_level_fails():
    columns = gain_record([(1, 1.0), (2, 2.0)])
    keep = np.arange(len(columns[0])) < 150
    with pytest.raises(ValueError, match="only one input level"):
        measure.closed_loop_gains(*(column[keep] for column in columns[1:]))


def test_exponential_settling_time():
    tau = 60e-9
    time, source, out = exponential_steps(tau, tau)
    results = measure.step_settling(time, source, out, 1e-3)
    expected = tau * math.log(1.0 / 1e-3)
    print(f"    rise {results['rise'] * 1e9:.2f} ns, fall {results['fall'] * 1e9:.2f} ns, expected {expected * 1e9:.2f} ns")
    assert results["rise"] == pytest.approx(expected, abs=2e-9)
    assert results["fall"] == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("first_direction", [1, -1])
def test_edges_keep_their_names(first_direction):
    slow, fast = 120e-9, 40e-9
    time, source, out = exponential_steps(slow, fast, first_direction)
    results = measure.step_settling(time, source, out, 1e-3)
    first, second = ("rise", "fall") if first_direction > 0 else ("fall", "rise")
    print(f"    {first} first: {results}")
    assert results[first] == pytest.approx(slow * math.log(1e3), abs=2e-9)
    assert results[second] == pytest.approx(fast * math.log(1e3), abs=2e-9)


def test_output_that_never_settles_fails():
    time, source, out = exponential_steps(2e-6, 60e-9)
    with pytest.raises(ValueError, match="never settled"):
        measure.step_settling(time, source, out, 1e-3)


def gain_steps(rise_gain, fall_gain, first_direction=1, input_step=0.0625):
    """A 5 ns input edge at 1 us and the opposite one at 3.5 us, the output a single pole behind."""
    time = np.arange(0, 6e-6, 1e-9)
    ramp = lambda t0: np.clip((time - t0) / 5e-9, 0, 1)  # noqa: E731
    settle = lambda t0: 1 - np.exp(-np.clip(time - t0, 0, None) / 100e-9)  # noqa: E731
    first_gain, second_gain = (rise_gain, fall_gain) if first_direction > 0 else (fall_gain, rise_gain)
    source = 1.65 + first_direction * input_step * (ramp(1e-6) - ramp(3.5e-6) - 0.5)
    out = 1.65 + first_direction * input_step * (first_gain * settle(1e-6) - second_gain * settle(3.5e-6)
                                                 - 0.5 * first_gain)
    return time, source, out


def test_step_gains_of_a_gain_16_step():
    results = measure.step_gains(*gain_steps(16, 16))
    print(f"    rise {results['rise']:.4f}, fall {results['fall']:.4f}")
    assert results["rise"] == pytest.approx(16, rel=1e-3)
    assert results["fall"] == pytest.approx(16, rel=1e-3)


def test_step_gains_keep_the_sign():
    time, source, out = gain_steps(4, 4)
    results = measure.step_gains(time, source, 2 * 1.65 - out)
    print(f"    inverted output: {results}")
    assert results["rise"] == pytest.approx(-4, rel=1e-3)
    assert results["fall"] == pytest.approx(-4, rel=1e-3)


@pytest.mark.parametrize("first_direction", [1, -1])
def test_step_gains_keep_each_edge(first_direction):
    results = measure.step_gains(*gain_steps(16, 15.5, first_direction))
    print(f"    first direction {first_direction:+d}: {results}")
    assert results["rise"] == pytest.approx(16, rel=1e-3)
    assert results["fall"] == pytest.approx(15.5, rel=1e-3)


def test_step_gains_need_both_edges():
    time, source, out = gain_steps(16, 16)
    keep = time < 3e-6
    with pytest.raises(ValueError, match="1 input edges"):
        measure.step_gains(time[keep], source[keep], out[keep])


def test_step_gains_refuse_a_record_that_starts_on_an_edge():
    time, source, out = gain_steps(16, 16)
    keep = time >= 1.002e-6
    with pytest.raises(ValueError, match="too few samples"):
        measure.step_gains(time[keep], source[keep], out[keep])


def test_wake_settling_from_the_pin_edge():
    time = np.arange(0, 10e-6, 1e-9)
    pd = np.where(time < 2e-6, 1.2, 0.0)
    tau = 300e-9
    out = np.where(time < 2.5e-6, 1.65, 2.65 - 1.0 * np.exp(-(time - 2.5e-6) / tau))
    seconds = measure.wake_settling(time, pd, out, 1e-3)
    expected = 0.5e-6 + tau * math.log(1.0 / 1e-3)
    print(f"    wake {seconds * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert seconds == pytest.approx(expected, abs=2e-9)


def test_wake_needs_one_release():
    time = np.arange(0, 10e-6, 1e-9)
    pd = np.where((time < 2e-6) | (time > 5e-6), 1.2, 0.0)
    pd[time > 7e-6] = 0.0
    with pytest.raises(ValueError, match="power-down releases"):
        measure.wake_settling(time, pd, np.full_like(time, 1.65), 1e-3)


def test_tian_on_a_resistive_loop():
    # Node voltage and probe current of an ngspice run of a gain-100
    # amplifier with 1 kohm resistors around it, whose loop gain is 25.
    loop = measure.tian_loop_gain(0.971153846, -1.44230769e-05, 19.2307692, 9.61538462e-03)
    print(f"    loop gain {loop}")
    assert loop == pytest.approx(25, rel=1e-6)


def single_pole_loop(unity, second_pole, sign=1):
    frequency = np.logspace(2, 9, 701)
    s = 2j * math.pi * frequency
    low = 1e5
    loop = sign * low / ((1 + s / (2 * math.pi * unity / low)) * (1 + s / (2 * math.pi * second_pole)))
    return frequency, loop


def expected_margin(unity, second_pole):
    low = 1e5
    first = unity / low
    magnitude = lambda f: low / math.hypot(1, f / first) / math.hypot(1, f / second_pole)
    lower, upper = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        lower, upper = (middle, upper) if magnitude(middle) > 1 else (lower, middle)
    return 180 - math.degrees(math.atan(lower / first)) - math.degrees(math.atan(lower / second_pole)), lower


@pytest.mark.parametrize("second_pole", [10e6, 30e6])
def test_phase_margin_of_two_poles(second_pole):
    frequency, loop = single_pole_loop(10e6, second_pole)
    margin, crossover = measure.phase_margin(frequency, loop)
    expected, expected_crossover = expected_margin(10e6, second_pole)
    print(f"    pole at {second_pole / 1e6:g} MHz: {margin:.2f} deg, expected {expected:.2f} deg")
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_positive_feedback_reads_differently():
    frequency, loop = single_pole_loop(10e6, 30e6, sign=-1)
    margin, _ = measure.phase_margin(frequency, loop)
    expected, _ = expected_margin(10e6, 30e6)
    print(f"    inverted loop reads {margin:.2f} deg against {expected:.2f} deg")
    assert abs(margin - expected) > 90


def test_loop_below_unity_fails():
    frequency, loop = single_pole_loop(10e6, 30e6)
    with pytest.raises(ValueError, match="below unity"):
        measure.phase_margin(frequency, loop / 1e6)


def run_script(folder, *arguments):
    # Leave the simulator log of a converged run, as a run folder holds
    log = Path(folder) / "run.log"
    if not log.exists():
        log.write_text("Note: Dynamic gmin stepping completed\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "measure.py"), *arguments],
                            capture_output=True, text=True, env=environment)
    print(f"    exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


def test_script_prints_the_gain_figure(tmp_path):
    columns = gain_record([(1, 1.0), (16, 15.96)])
    write_table(tmp_path / "func_record.txt",
                ["time", "v(expected)", "v(sig)", "v(inp)", "v(vcm)", "v(out)"], columns)
    result = run_script(tmp_path, "gain")
    assert result.returncode == 0
    assert "gain_err_pct = 0.2500" in result.stdout


def test_script_prints_both_edges(tmp_path):
    time, source, out = exponential_steps(100e-9, 50e-9)
    write_table(tmp_path / "step_record.txt", ["time", "v(sig)", "v(out)"], [time, source, out])
    result = run_script(tmp_path, "step")
    assert result.returncode == 0
    assert "rise_settle_us = 0.69" in result.stdout
    assert "fall_settle_us = 0.34" in result.stdout


def test_script_prints_each_loop(tmp_path):
    for gain in (1, 2):
        # With no current injection the Tian formula reduces to T = v1 / (1 - v1).
        frequency, loop = single_pole_loop(10e6 / gain, 30e6)
        v1 = loop / (1 + loop)
        zeros = np.zeros_like(frequency)
        write_table(tmp_path / f"loop_g{gain}.txt",
                    ["frequency", "v1r", "v1i", "i1r", "i1i", "v2r", "v2i", "i2r", "i2i"],
                    [frequency, v1.real, v1.imag, zeros, zeros, zeros, zeros, zeros, zeros])
    result = run_script(tmp_path, "loop", "--gains", "1", "2")
    expected = {gain: expected_margin(10e6 / gain, 30e6)[0] for gain in (1, 2)}
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert result.returncode == 0
    assert float(figures["pm_deg"]) == pytest.approx(expected[1], abs=0.2)
    assert float(figures["pm_g2_deg"]) == pytest.approx(expected[2], abs=0.2)
    assert float(figures["pm_min_deg"]) == pytest.approx(min(expected.values()), abs=0.2)


def test_script_fails_without_a_record(tmp_path):
    result = run_script(tmp_path, "step")
    assert result.returncode != 0
    assert "rise_settle_us" not in result.stdout
    assert "record not found" in result.stderr


def test_script_fails_on_a_garbled_record(tmp_path):
    (tmp_path / "wake_record.txt").write_text(" time v(pd) v(out)\n 0.0e+00 1.2e+00\n")
    result = run_script(tmp_path, "wake")
    assert result.returncode != 0
    assert "fields" in result.stderr


# Amplifier poles

STAGE = {"g1": 1 / 1.3e6, "c1": 0.26e-12, "g2": 1 / 22e3, "c2": 5.3e-12,
         "gm": 1.36e-3, "rc": 760.0, "cc": 3.4e-12}


def stage_impedances(elements, frequency):
    """Two-port impedances of the small-signal second stage, written from its nodal equations."""
    e = elements
    s = 2j * math.pi * frequency
    bridge = s * e["cc"] / (1 + s * e["rc"] * e["cc"])
    admittance = np.empty((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = e["g1"] + s * e["c1"] + bridge
    admittance[:, 0, 1] = -bridge
    admittance[:, 1, 0] = e["gm"] - bridge
    admittance[:, 1, 1] = e["g2"] + s * e["c2"] + bridge
    impedance = np.linalg.inv(admittance)
    return impedance[:, 0, 0], impedance[:, 1, 0], impedance[:, 0, 1], impedance[:, 1, 1]


def sweep():
    return np.logspace(2, 9, 281)


def test_second_stage_elements_recovered():
    frequency = sweep()
    elements = measure.second_stage(frequency, *stage_impedances(STAGE, frequency))
    for name, value in STAGE.items():
        print(f"    {name}: {elements[name]:.5g} against {value:.5g}")
        assert elements[name] == pytest.approx(value, rel=1e-3)


def test_output_pole_against_eq_1_33():
    print("  poles of the exact determinant against eq. 1.33, Rc at 1/gm")
    e = dict(STAGE, rc=1 / STAGE["gm"])
    dominant, output, third = measure.stage_poles(e)
    series = 1 / (1 / e["c1"] + 1 / e["c2"])
    approximate = e["gm"] / (e["c1"] + e["c2"]) / (1 + series / e["cc"]) / (2 * math.pi)
    dominant_approximate = e["g1"] * e["g2"] / (e["gm"] * e["cc"]) / (2 * math.pi)
    print(f"    output {output / 1e6:.3f} MHz against {approximate / 1e6:.3f}, "
          f"dominant {dominant:.1f} Hz against {dominant_approximate:.1f}")
    assert output == pytest.approx(approximate, rel=0.1)
    assert dominant == pytest.approx(dominant_approximate, rel=0.1)
    assert third > 10 * output


def test_output_pole_follows_gm():
    halved = dict(STAGE, gm=STAGE["gm"] / 2)
    full = measure.stage_poles(STAGE)[1]
    half = measure.stage_poles(halved)[1]
    print(f"    output pole {full / 1e6:.2f} MHz, with gm halved {half / 1e6:.2f} MHz")
    assert half / full == pytest.approx(0.5, rel=0.05)


def test_inverted_stage_fails():
    frequency = sweep()
    flipped = dict(STAGE, gm=-STAGE["gm"])
    with pytest.raises(ValueError, match="does not invert"):
        measure.second_stage(frequency, *stage_impedances(flipped, frequency))


def test_inversion_coefficient_known_answers():
    print("  IC 0.25 gives gm/Id of 2/(n UT (1 + sqrt 2)), IC 12 gives 2/(n UT 8)")
    thermal = 8.617333e-5 * 300.15
    assert measure.inversion_coefficient(2 / (1.3 * thermal * (1 + math.sqrt(2))), 1.3, 27) == pytest.approx(0.25)
    assert measure.inversion_coefficient(2 / (1.3 * thermal * 8), 1.3, 27) == pytest.approx(12)
    assert measure.inversion_coefficient(2 / (1.3 * thermal * 8), 2.6, 27) < 4


def operating_points(mirror_ic, slope=1.4, celsius=105.0, step=0.01):
    thermal = 8.617333e-5 * (celsius + 273.15)
    spread = math.log((1 + step) / (1 - step))
    mirror_gmid = 2 / (slope * thermal * (1 + math.sqrt(1 + 4 * mirror_ic)))
    return {"celsius": celsius,
            "mirror_high": 0.9 + spread / mirror_gmid / 2, "mirror_low": 0.9 - spread / mirror_gmid / 2,
            "replica_high": 0.3 + spread * slope * thermal / 2, "replica_low": 0.3 - spread * slope * thermal / 2}


def test_mirror_inversion_from_points():
    gm_over_id, slope, inversion = measure.mirror_inversion(operating_points(12.7))
    print(f"    gm/Id {gm_over_id:.3f} /V, n {slope:.3f}, IC {inversion:.3f}")
    assert slope == pytest.approx(1.4, rel=1e-9)
    assert inversion == pytest.approx(12.7, rel=1e-9)


def test_mirror_points_swapped_fail():
    points = operating_points(12.7)
    points["mirror_high"], points["mirror_low"] = points["mirror_low"], points["mirror_high"]
    with pytest.raises(ValueError, match="fell"):
        measure.mirror_inversion(points)


def write_poles_run(folder, elements=STAGE, unity_hz=12e6, mirror_hz=86e6, log_lines=None):
    frequency = sweep()
    gain = unity_hz / (1j * frequency + 1e3)
    mirror = 1 / (1.1e-4 * (1 + 1j * frequency / mirror_hz))
    z11, z21, z12, z22 = stage_impedances(elements, frequency)
    write_table(folder / "poles_gain.txt", ["frequency", "ar", "ai"], [frequency, gain.real, gain.imag])
    write_table(folder / "poles_mirror.txt", ["frequency", "zr", "zi"], [frequency, mirror.real, mirror.imag])
    write_table(folder / "poles_first.txt", ["frequency", "z11r", "z11i", "z21r", "z21i"],
                [frequency, z11.real, z11.imag, z21.real, z21.imag])
    write_table(folder / "poles_out.txt", ["frequency", "z12r", "z12i", "z22r", "z22i"],
                [frequency, z12.real, z12.imag, z22.real, z22.imag])
    points = operating_points(15.0)
    lines = log_lines if log_lines is not None else [f"amp_poles_op {name} {value:.9f}" for name, value in points.items()]
    (folder / "run.log").write_text("\n".join(["Circuit: amp_poles", *lines, ""]))


def test_script_prints_the_poles(tmp_path):
    write_poles_run(tmp_path)
    result = run_script(tmp_path, "poles")
    print(result.stdout)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["mirror_ic"]) == pytest.approx(15.0, rel=1e-4)
    assert float(figures["unity_mhz"]) == pytest.approx(12.0, rel=0.01)
    assert float(figures["mirror_pole_mhz"]) == pytest.approx(86.0, rel=0.01)
    assert float(figures["cc_pf"]) == pytest.approx(3.4, rel=1e-3)


def test_script_fails_on_a_missing_operating_point(tmp_path):
    write_poles_run(tmp_path, log_lines=["amp_poles_op celsius 27", "amp_poles_op mirror_high 0.91"])
    result = run_script(tmp_path, "poles")
    assert result.returncode != 0
    assert "no operating point" in result.stderr


def test_script_fails_on_a_garbled_operating_point(tmp_path):
    write_poles_run(tmp_path, log_lines=["amp_poles_op celsius 2x7"])
    result = run_script(tmp_path, "poles")
    assert result.returncode != 0
    assert "garbled" in result.stderr


def test_script_fails_after_a_transient_operating_point(tmp_path):
    time, source, out = exponential_steps(100e-9, 50e-9)
    write_table(tmp_path / "step_record.txt", ["time", "v(sig)", "v(out)"], [time, source, out])
    (tmp_path / "run.log").write_text("Transient op started\nTransient op finished successfully\n")
    result = run_script(tmp_path, "step")
    assert result.returncode == 1
    assert "transient op" in result.stderr


def test_output_that_follows_ramped_edges_settles():
    # Source edges of 5 ns, output a copy of the source delayed by 1 ns, so it
    # has settled long before the next edge and moves with it.
    print("  5 ns source edges, output follows 1 ns behind")
    time = np.arange(0, 7e-6, 0.5e-9)
    ramp = lambda t0: np.clip((time - t0) / 5e-9, 0, 1)  # noqa: E731
    source = 1.0 + ramp(1e-6) - ramp(4e-6)
    out = 1.0 + 4 * (ramp(1e-6 + 1e-9) - ramp(4e-6 + 1e-9))
    results = measure.step_settling(time, source, out, 1e-3)
    print(f"    rise {results['rise'] * 1e9:.2f} ns, fall {results['fall'] * 1e9:.2f} ns")
    # Settled when the delayed ramp ends, 1 + 5 - 2.5 ns after the source's midpoint
    assert results["rise"] == pytest.approx(3.5e-9, abs=0.6e-9)
    assert results["fall"] == pytest.approx(3.5e-9, abs=0.6e-9)


def test_recovery_settling_from_the_gain_pin():
    time = np.arange(0, 4e-6, 1e-9)
    pin = np.where(time < 1.3e-6, 0.0, 1.2)
    tau = 150e-9
    out = np.where(time < 1.5e-6, 3.0, 2.11 + 0.89 * np.exp(-(time - 1.5e-6) / tau))
    seconds = measure.change_settling(time, pin, out, 1e-3)
    expected = 0.2e-6 + tau * math.log(0.89 / 1e-3)
    print(f"    recovery {seconds * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert seconds == pytest.approx(expected, abs=2e-9)


def test_recovery_needs_one_rising_pin():
    time = np.arange(0, 4e-6, 1e-9)
    pin = np.where(time < 1.3e-6, 1.2, 0.0)
    with pytest.raises(ValueError, match="rising edges"):
        measure.change_settling(time, pin, np.full_like(time, 2.0), 1e-3)


def test_script_prints_the_recovery(tmp_path):
    time = np.arange(0, 3.3e-6, 2e-9)
    pin = np.where(time < 1.3e-6, 0.0, 1.2)
    out = np.where(time < 1.6e-6, 3.0, 2.11)
    write_table(tmp_path / "recover_record.txt", ["time", "v(gain0)", "v(out)"], [time, pin, out])
    result = run_script(tmp_path, "recover")
    assert result.returncode == 0
    assert "recover_us = 0.30" in result.stdout


def test_script_fails_without_a_recovery_record(tmp_path):
    result = run_script(tmp_path, "recover")
    assert result.returncode != 0


def write_loop(path, frequency, loop):
    # With no current injection the Tian formula reduces to T = v1 / (1 - v1).
    v1 = loop / (1 + loop)
    zeros = np.zeros_like(frequency)
    write_table(path, ["frequency", "v1r", "v1i", "i1r", "i1i", "v2r", "v2i", "i2r", "i2i"],
                [frequency, v1.real, v1.imag, zeros, zeros, zeros, zeros, zeros, zeros])


def top_loop(unity, low):
    """A dominant-pole loop at the decades that the range_top deck sweeps."""
    frequency = np.logspace(1, 5, 5)
    return frequency, low / (1 + 2j * math.pi * frequency / (2 * math.pi * unity / low))


def top_figures(tmp_path, middle, top):
    write_loop(tmp_path / "range_top_middle.txt", *top_loop(*middle))
    write_loop(tmp_path / "range_top_top.txt", *top_loop(*top))
    result = run_script(tmp_path, "top")
    assert result.returncode == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def test_starved_pair_lowers_the_loop_above_the_pole(tmp_path):
    figures = top_figures(tmp_path, (12e6, 1.6e4), (1.2e6, 1.2e4))
    print(f"    figures {figures}")
    assert figures["loop_drop_100k_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["a0_drop_db"] == pytest.approx(20 * math.log10(1.6 / 1.2), abs=0.05)


def test_output_stage_lowers_only_the_dc_gain(tmp_path):
    figures = top_figures(tmp_path, (12e6, 1.6e4), (12e6, 1.2e4))
    print(f"    figures {figures}")
    assert figures["loop_drop_100k_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["a0_drop_db"] == pytest.approx(2.5, abs=0.05)


def test_top_needs_the_100k_point(tmp_path):
    frequency, loop = top_loop(12e6, 1.6e4)
    for name in ("middle", "top"):
        write_loop(tmp_path / f"range_top_{name}.txt", frequency[:3], loop[:3])
    result = run_script(tmp_path, "top")
    assert result.returncode != 0
    assert "100000 Hz" in result.stderr
