# Settling record tests

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import settling  # noqa: E402

VCM = 1.65
DVDD = 1.2
STEP = 2e-9
RELEASE = 0.1e-6
BAND = 1e-3


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{number: .10e}" for number in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def single_pole(time, start, level, final, tau):
    """final + (level - final) decaying from start with tau, and level before it."""
    after = time >= start
    value = np.full_like(time, level)
    value[after] = final + (level - final) * np.exp(-(time[after] - start) / tau)
    return value


def change_record(path, old, new, tau, change=1.5e-6, stop=4e-6, dip=0.0, lead=0.0, actual=None):
    """Gain change from old to new with the output a single pole from the edge.

    The new gain's pin rises lead seconds after the old one falls, dip
    volts of the dip last 60 ns from the edge, and the output settles at
    the actual gain if one is given.
    """
    time = np.arange(0, stop, STEP)
    level = 0.9 / new
    pd = np.where(time < RELEASE, DVDD, 0.0)
    pins = []
    for gain in settling.GAINS:
        pin = np.zeros_like(time)
        if gain == old:
            pin[time < change] = DVDD
        if gain == new:
            pin[time >= change + lead] = DVDD
        pins.append(pin)
    before = VCM + min(old * level, 1.6)
    out = single_pole(time, RELEASE, VCM, before, 50e-9)
    final = VCM + (actual or new) * level
    out[time >= change] = single_pole(time, change, before, final, tau)[time >= change]
    out -= dip * ((time >= change) & (time < change + 60e-9))
    columns = [time, pd, *pins, np.full_like(time, VCM + level), np.full_like(time, VCM), out]
    return write_table(path, ["time", *settling.CHANGE_COLUMNS], columns)


def wake_record(path, tau, stop=3e-6):
    time = np.arange(0, stop, STEP)
    pd = np.where(time < RELEASE, DVDD, 0.0)
    out = single_pole(time, RELEASE, VCM, VCM + 0.9, tau)
    return write_table(path, ["time", "v(pd)", "v(out)"], [time, pd, out])


def expected(tau, step=0.9):
    return tau * math.log(step / BAND)


@pytest.mark.parametrize("old,new", [(1, 16), (16, 1), (2, 8)])
def test_change_known_time(tmp_path, old, new):
    tau = 120e-9
    path = change_record(tmp_path / "change.txt", old, new, tau)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    seconds = settling.change_settling(table, old, new, BAND)
    step = abs(new * 0.9 / new - min(old * 0.9 / new, 1.6))
    print(f"    {old} to {new}: {seconds * 1e9:.1f} ns, single pole gives {expected(tau, step) * 1e9:.1f} ns")
    assert seconds == pytest.approx(expected(tau, step), abs=2 * STEP)


def test_dip_is_included(tmp_path):
    # A 30 mV dip after an instant change lasts 60 ns, so it sets the time
    path = change_record(tmp_path / "change.txt", 4, 2, 1e-9, dip=0.03)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    seconds = settling.change_settling(table, 4, 2, BAND)
    print(f"    dip settles at {seconds * 1e9:.1f} ns")
    assert seconds == pytest.approx(60e-9, abs=2 * STEP)


def test_time_starts_at_first_pin_edge(tmp_path):
    tau = 100e-9
    path = change_record(tmp_path / "change.txt", 2, 8, tau, lead=20e-9)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    seconds = settling.change_settling(table, 2, 8, BAND)
    assert seconds == pytest.approx(expected(tau, 0.9 * 0.75), abs=2 * STEP)


def test_wrong_gain_fails(tmp_path):
    path = change_record(tmp_path / "change.txt", 1, 8, 100e-9, actual=4)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    with pytest.raises(ValueError, match="gain of 4.0000, not 8"):
        settling.change_settling(table, 1, 8, BAND)


def test_old_gain_not_settled_fails(tmp_path):
    path = change_record(tmp_path / "change.txt", 16, 1, 100e-9, change=0.2e-6)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    # The old gain's 50 ns pole has 100 ns, two time constants
    with pytest.raises(ValueError, match="had not settled"):
        settling.change_settling(table, 16, 1, BAND)


def test_never_settled_fails(tmp_path):
    path = change_record(tmp_path / "change.txt", 1, 16, 2e-6)
    table = settling.read_table(path, settling.CHANGE_COLUMNS)
    with pytest.raises(ValueError, match="never settled"):
        settling.change_settling(table, 1, 16, BAND)


def corner_folder(root, wake_tau, change_tau, skip=()):
    """Wake and change records of one corner, change time constants by (old, new)."""
    wake, change = root / "wake", root / "change"
    wake.mkdir(parents=True)
    change.mkdir(parents=True)
    for new in settling.GAINS:
        wake_record(settling.wake_record(wake, new), wake_tau[new])
        for old in settling.GAINS:
            if old != new and (old, new) not in skip:
                change_record(settling.change_record(change, old, new), old, new, change_tau(old, new))
    return wake, change


def test_worst_change_in_both_orders(tmp_path):
    # The longest change into 4 is from 16 in one folder and from 1 in the other
    wake_tau = {gain: 50e-9 * (1 + gain / 16) for gain in settling.GAINS}
    slow_from_16 = corner_folder(tmp_path / "a", wake_tau, lambda old, new: 150e-9 if old == 16 else 80e-9)
    slow_from_1 = corner_folder(tmp_path / "b", wake_tau, lambda old, new: 150e-9 if old == 1 else 80e-9)
    first = settling.corner_results(*slow_from_16, BAND)
    second = settling.corner_results(*slow_from_1, BAND)
    print(f"    into 4: from {first[4]['from']} and from {second[4]['from']}")
    assert first[4]["from"] == 16 and second[4]["from"] == 1
    assert first[16]["from"] != 16 and first[16]["change"][0] == pytest.approx(
        max(expected(80e-9, abs(0.9 - min(old * 0.9 / 16, 1.6))) for old in (1, 2, 4, 8)), abs=2 * STEP)
    assert first[8]["wake"][0] == pytest.approx(expected(wake_tau[8]), abs=2 * STEP)


def test_table_names_slowest_corner_and_failures(tmp_path):
    wake_tau = {gain: 50e-9 for gain in settling.GAINS}
    results = {
        "tt": settling.corner_results(*corner_folder(tmp_path / "tt", wake_tau, lambda old, new: 80e-9), BAND),
        "fast": settling.corner_results(*corner_folder(
            tmp_path / "fast", {gain: 70e-9 for gain in settling.GAINS}, lambda old, new: 100e-9,
            skip={(16, 1)}), BAND),
    }
    lines, failures = settling.format_table(results, BAND)
    text = "\n".join(lines)
    print(text)
    assert "gain 1: wake-up" in text and "at fast" in text
    worst = re.search(r"Worst wake-up: ([0-9.]+) us at gain \d+, (\w+)", text)
    assert float(worst.group(1)) == pytest.approx(expected(70e-9) * 1e6, abs=2 * STEP * 1e6)
    assert worst.group(2) == "fast"
    assert len(failures) == 1 and "change from gain 16 to 1, fast" in failures[0]
    assert "not found" in failures[0]
    assert "Failures: 1" in text
    assert "gain 1: wake-up" in text and "(failed at fast)" in text


def test_wake_failure_prints_fail(tmp_path):
    wake_tau = {gain: 50e-9 for gain in settling.GAINS}
    wake, change = corner_folder(tmp_path / "tt", wake_tau, lambda old, new: 80e-9)
    path = settling.wake_record(wake, 8)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "?", 1)
    path.write_text("\n".join(lines) + "\n")
    results = {"tt": settling.corner_results(wake, change, BAND)}
    table, failures = settling.format_table(results, BAND)
    row = next(line for line in table if line.split()[:2] == ["8", "tt"])
    print(f"    {row}")
    assert row.split()[2] == "fail"
    assert any("not a number" in failure for failure in failures)


def test_table_command_fails_on_missing_folder(tmp_path, capsys):
    status = settling.main(["table", str(tmp_path / "none"), "--corners", "tt"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "Failures: 25" in output
