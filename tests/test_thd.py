# THD script tests

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import thd  # noqa: E402

TONE = 10e3
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=")


def write_record(path, periods=4, samples_per_period=64, harmonics=None, tone=TONE, time_error=None):
    samples = periods * samples_per_period + 1
    start = 100e-6
    time = start + np.arange(samples) / (samples_per_period * tone)
    if time_error is not None:
        time = time + time_error
    phase = 2 * math.pi * tone * (time - start)
    out = 1.65 + np.sin(phase)
    for order, level in (harmonics or {}).items():
        out += 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)

    # Write the wrdata layout of ngspice 45
    lines = [" " + " ".join(f"{name:<15}" for name in ("time", "v(out)", "v(vcm)"))]
    for moment, level in zip(time, out):
        lines.append(" " + " ".join(f"{number: .8e}" for number in (moment, level, 1.65)) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def measure(path, tone=TONE, harmonics=9):
    time, value = thd.read_record(path)
    power, periods = thd.coherent_spectrum(time, value, tone)
    return thd.thd_dbc(power, periods, harmonics)


def run_main(capsys, *arguments):
    code = thd.main(list(arguments))
    output = capsys.readouterr()
    return code, output.out, output.err


def assert_failed(capsys, path, message):
    code, out, err = run_main(capsys, "--tone", str(TONE), "--record", str(path))
    print(f"  main exit {code}: {err.strip()}")
    assert code != 0
    assert "thd_dbc" not in out
    assert re.search(message, err)


# Known harmonics

@pytest.mark.parametrize("level", [-70.0, -40.0])
def test_second_harmonic_recovered(tmp_path, level):
    result = measure(write_record(tmp_path / "record.txt", harmonics={2: level}))
    print(f"  HD2 at {level} dBc read as {result:.4f} dBc")
    assert result == pytest.approx(level, abs=0.1)


def test_second_and_third_summed_in_power(tmp_path):
    expected = 10 * math.log10(10 ** -7.5 + 10 ** -7.2)
    result = measure(write_record(tmp_path / "record.txt", harmonics={2: -75.0, 3: -72.0}))
    print(f"  HD2 -75 and HD3 -72 dBc read as {result:.4f}, expected {expected:.4f}")
    assert result == pytest.approx(expected, abs=0.1)


def test_harmonics_option_bounds_the_sum(tmp_path):
    path = write_record(tmp_path / "record.txt", harmonics={2: -70.0, 5: -60.0})
    low = measure(path, harmonics=4)
    high = measure(path, harmonics=9)
    print(f"  up to 4th {low:.4f} dBc, up to 9th {high:.4f} dBc")
    assert low == pytest.approx(-70.0, abs=0.1)
    assert high == pytest.approx(10 * math.log10(1e-7 + 1e-6), abs=0.1)


def test_main_prints_one_figure(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt", harmonics={2: -70.0})
    code, out, err = run_main(capsys, "--tone", "10e3", "--record", str(path))
    print(out, end="")
    figures = [line for line in out.splitlines() if FIGURE.match(line)]
    assert code == 0 and err == ""
    assert figures == ["thd_dbc = -70.00"]


def test_harmonics_above_nyquist_left_out(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt", samples_per_period=16, harmonics={2: -70.0})
    code, out, _ = run_main(capsys, "--tone", "10e3", "--record", str(path))
    print(out, end="")
    assert code == 0
    assert "harmonics 2 to 7 summed, 2 above Nyquist left out" in out


# Bin order

def test_swapped_bins_change_the_answer(tmp_path):
    time, value = thd.read_record(write_record(tmp_path / "record.txt", harmonics={2: -40.0}))
    power, periods = thd.coherent_spectrum(time, value, TONE)
    reference = thd.thd_dbc(power, periods)
    print(f"  in order {reference:.4f} dBc")

    # Move the harmonic off its bin
    moved = power.copy()
    moved[[2 * periods, 2 * periods + 1]] = moved[[2 * periods + 1, 2 * periods]]
    result = thd.thd_dbc(moved, periods)
    print(f"  HD2 moved one bin up {result:.4f} dBc")
    assert result < reference - 100

    # Swap fundamental and harmonic
    swapped = power.copy()
    swapped[[periods, 2 * periods]] = swapped[[2 * periods, periods]]
    with pytest.raises(ValueError, match="not the fundamental"):
        thd.thd_dbc(swapped, periods)

    # Reverse the spectrum
    with pytest.raises(ValueError, match="not the fundamental"):
        thd.thd_dbc(power[::-1].copy(), periods)


@pytest.mark.parametrize("order", [2, 5])
def test_fundamental_must_be_largest(order):
    power = np.zeros(64)
    power[4] = 1.0
    power[4 * order] = 0.25
    result = thd.thd_dbc(power, 4)
    print(f"  harmonic {order} at a quarter of the fundamental: {result:.4f} dBc")
    assert result == pytest.approx(10 * math.log10(0.25), abs=1e-9)

    # Exchange the two values
    power[4], power[4 * order] = 0.25, 1.0
    with pytest.raises(ValueError, match=f"largest bin is {4 * order}"):
        thd.thd_dbc(power, 4)


def test_spur_larger_than_fundamental_fails():
    power = np.zeros(64)
    power[4] = 1.0
    power[8] = 1e-6
    power[13] = 2.0
    print("  spur at bin 13 twice the fundamental at bin 4")
    with pytest.raises(ValueError, match="largest bin is 13"):
        thd.thd_dbc(power, 4)


# Record length

def test_rows_cut_from_the_end_fail(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-10]))
    time, value = thd.read_record(path)
    with pytest.raises(ValueError, match="not a whole number"):
        thd.coherent_spectrum(time, value, TONE)
    assert_failed(capsys, path, "not a whole number")


@pytest.mark.parametrize("cut", [20, 40])
def test_row_cut_short_fails(tmp_path, capsys, cut):
    path = write_record(tmp_path / "record.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2 + cut])
    with pytest.raises(ValueError, match="cut short"):
        thd.read_record(path)
    assert_failed(capsys, path, "no line end, record cut short")


def test_rows_cut_from_the_middle_fail(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:50] + lines[52:]))
    assert_failed(capsys, path, "not uniform")


def test_fraction_of_a_period_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt", periods=4, samples_per_period=64)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-32]))
    assert_failed(capsys, path, r"spans 3\.500000 periods")


@pytest.mark.parametrize("fraction, passes", [(0.0005, True), (0.002, False)])
def test_period_tolerance_is_a_thousandth_of_a_sample(tmp_path, fraction, passes):
    time, value = thd.read_record(write_record(tmp_path / "record.txt", harmonics={2: -70.0}))
    samples = len(time) - 1
    tone = TONE * (1 + fraction / samples)
    print(f"  span off by {fraction:.2%} of a sample")
    if passes:
        _, periods = thd.coherent_spectrum(time, value, tone)
        assert periods == 4
    else:
        with pytest.raises(ValueError, match="not a whole number"):
            thd.coherent_spectrum(time, value, tone)


def test_too_few_samples_fail(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt", periods=1, samples_per_period=8)
    assert_failed(capsys, path, "9 samples, at least 17 are needed")


def test_uneven_time_grid_fails(tmp_path, capsys):
    error = np.zeros(4 * 64 + 1)
    error[100] = 0.01 / (64 * TONE)
    path = write_record(tmp_path / "record.txt", time_error=error)
    assert_failed(capsys, path, "not uniform at sample 100")


# Garbled records

def replace_field(path, line, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_non_numeric_field_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    replace_field(path, 5, 1, "1.6x5e+00")
    with pytest.raises(ValueError, match=r":6: '1\.6x5e\+00' is not a number"):
        thd.read_record(path)
    assert_failed(capsys, path, "is not a number")


def test_nan_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    replace_field(path, 7, 1, "nan")
    with pytest.raises(ValueError, match=":8: NaN or infinite"):
        thd.read_record(path)
    assert_failed(capsys, path, "NaN or infinite")


def test_missing_column_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=":4: 2 fields"):
        thd.read_record(path)
    assert_failed(capsys, path, "2 fields where the header has 3")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text("")
    with pytest.raises(ValueError, match="empty"):
        thd.read_record(path)
    assert_failed(capsys, path, "empty")


def test_header_without_samples_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert_failed(capsys, path, "no samples")


def test_missing_header_fails(tmp_path, capsys):
    path = write_record(tmp_path / "record.txt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    assert_failed(capsys, path, "wr_vecnames")


def test_paired_time_columns_fail(tmp_path, capsys):
    path = tmp_path / "record.txt"
    path.write_text(" time v(out) time v(vcm)\n 0.0e+00 1.65e+00 0.0e+00 1.65e+00\n")
    assert_failed(capsys, path, "wr_singlescale")


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.txt"
    with pytest.raises(FileNotFoundError):
        thd.read_record(path)
    assert_failed(capsys, path, "record not found")


def test_signal_is_out_minus_vcm(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(out) v(vcm)\n 0.0e+00 1.0e+00 6.0e-01\n 1.0e+00 2.0e-01 6.0e-01\n")
    time, value = thd.read_record(path)
    print(f"  differences {value}")
    assert value == pytest.approx([0.4, -0.4])


# Run as signoff does

def run_script(folder):
    # Leave the simulator log of a converged run, as a run folder holds
    log = Path(folder) / "run.log"
    if not log.exists():
        log.write_text("Note: Dynamic gmin stepping completed\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "scripts/thd.py", "--tone", "10e3"],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_script_reads_the_run_folder(tmp_path):
    write_record(tmp_path / "thd_record.txt", harmonics={2: -70.0})
    result = run_script(tmp_path)
    print(result.stdout, end="")
    figures = [line for line in result.stdout.splitlines() if FIGURE.match(line)]
    assert result.returncode == 0
    assert figures == ["thd_dbc = -70.00"]


def test_script_fails_without_a_record(tmp_path):
    result = run_script(tmp_path)
    print(f"  exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "record not found" in result.stderr


@pytest.mark.parametrize("digits", [None, 10])
def test_ngspice_record(tmp_path, digits):
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not installed")

    # Run the deck both at the default precision and at the numdgt of 10
    # that signoff sets in its own start-up file.
    deck = (ROOT / "tests" / "cases" / "polynomial_tone.sp").read_text()
    if digits is not None:
        deck = deck.replace("set num_threads=1", f"set num_threads=1\nset numdgt={digits}")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    print(f"  first row {(tmp_path / 'thd_record.txt').read_text().splitlines()[1]!r}")

    # Compare with the series
    expected = 10 * math.log10(2e-6 / 1.003 ** 2)
    result = measure(tmp_path / "thd_record.txt")
    print(f"  ngspice record {result:.4f} dBc, expected {expected:.4f}")
    assert result == pytest.approx(expected, abs=0.1)
