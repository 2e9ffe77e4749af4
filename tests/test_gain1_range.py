# Gain-1 range record tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import gain1_range  # noqa: E402

VCM = 1.5
RAIL = 3.0
DVDD = 1.08
STEP = 2e-9
EDGE = 5e-9
BAND = 1e-3
OFFSET = -2e-4
RELEASE, BACK, RISE, UP, CHANGE, STOP = 0.1e-6, 1.6e-6, 2.2e-6, 3.7e-6, 4.9e-6, 6.4e-6
SEARCH = "gain1_range: middle 1.5 V, spacing 0.05 V, dc range 1.32 to 1.71 V, side {}\n"


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{number: .10e}" for number in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def toward(time, out, start, final, tau):
    """Output from start on as a single pole from its value at start to final."""
    after = time >= start
    first = out[np.argmax(after)]
    out[after] = final + (first - final) * np.exp(-(time[after] - start) / tau)


def level_table(path, level, wake=60e-9, step=60e-9, change=60e-9, hold16=80e-9, stuck=None, creep=0.0, at_vcm=0.0):
    """Level record as the deck writes it, each case a single pole from its edge.

    stuck is where the output ends after the change from gain 16, and creep
    a slope in V/s on the wake-up's final value. at_vcm moves the output's
    level while the input is at vcm.
    """
    time = np.arange(0, STOP, STEP)
    pd = np.where(time < RELEASE, DVDD, 0.0)
    sig = np.interp(time, [0, BACK, BACK + EDGE, RISE, RISE + EDGE, STOP], [level, level, VCM, VCM, level, level])
    sixteen = (time >= UP) & (time < CHANGE)
    gain0 = np.where(sixteen, 0.0, DVDD)
    gain4 = np.where(sixteen, DVDD, 0.0)
    out = np.full_like(time, VCM)
    half = EDGE / 2
    toward(time, out, RELEASE, level + OFFSET, wake)
    if creep:
        tail = (time >= RELEASE) & (time < BACK + half)
        out[tail] += creep * (time[tail] - RELEASE)
    toward(time, out, BACK + half, VCM + OFFSET + at_vcm, 50e-9)
    toward(time, out, RISE + half, level + OFFSET, step)
    toward(time, out, UP, min(max(VCM + 16 * (level - VCM), 0.03), RAIL - 0.03), hold16)
    toward(time, out, CHANGE, level + OFFSET if stuck is None else stuck, change)
    return write_table(path, ["time", *gain1_range.COLUMNS], [time, pd, gain0, gain4, sig, sig, out])


def sweeps():
    inp = np.linspace(0, RAIL, 1501)
    return inp, np.full_like(inp, VCM), inp + OFFSET


def read(path):
    return gain1_range.read_table(path, gain1_range.COLUMNS)


def expected(tau, step):
    return tau * math.log(abs(step) / BAND)


@pytest.mark.parametrize("level", [2.2, 0.8])
def test_known_times_on_both_sides(tmp_path, level):
    taus = {"wake": 70e-9, "step": 40e-9, "change": 100e-9}
    path = level_table(tmp_path / "level.txt", level, **taus)
    cases = gain1_range.level_cases(read(path), sweeps(), BAND, 1e-6)
    clip = min(max(VCM + 16 * (level - VCM), 0.03), RAIL - 0.03)
    steps = {"wake": level - VCM, "step": level - VCM, "change": clip - level}
    for case, _ in gain1_range.CASES:
        seconds = cases[case]["seconds"]
        print(f"    {level} V {case}: {seconds * 1e9:.1f} ns, single pole gives {expected(taus[case], steps[case]) * 1e9:.1f} ns")
        assert cases[case]["reason"] is None
        assert seconds == pytest.approx(expected(taus[case], steps[case]), abs=3 * STEP)
    assert cases["change"]["gain16"] == pytest.approx(clip, abs=1e-3)
    assert gain1_range.passed(cases)


def test_stuck_output_fails(tmp_path):
    path = level_table(tmp_path / "level.txt", 2.4, stuck=2.97)
    cases = gain1_range.level_cases(read(path), sweeps(), BAND, 1e-6)
    reason = cases["change"]["reason"]
    print(f"    {gain1_range.describe('change', cases['change'])}")
    assert reason.startswith("ended at 2.9700 V, +570.2 mV from the dc sweep's 2.3998 V")
    assert cases["wake"]["reason"] is None and cases["step"]["reason"] is None
    assert not gain1_range.passed(cases)


def test_creep_fails(tmp_path):
    # 1 mV in 40 ns moves the output by 3.75 mV over the window's last tenth
    path = level_table(tmp_path / "level.txt", 2.4, creep=-1e-3 / 40e-9)
    cases = gain1_range.level_cases(read(path), sweeps(), BAND, 1e-6)
    print(f"    {gain1_range.describe('wake', cases['wake'])}")
    assert "still moving" in cases["wake"]["reason"]


def test_late_settling_fails(tmp_path):
    # 200 ns from a 0.5 V step takes 1.24 us to reach 1 mV, 150 ns takes 0.93 us
    slow = gain1_range.level_cases(read(level_table(tmp_path / "slow.txt", 1.0, step=200e-9)), sweeps(), BAND, 1e-6)
    quick = gain1_range.level_cases(read(level_table(tmp_path / "quick.txt", 1.0, step=150e-9)), sweeps(), BAND, 1e-6)
    print(f"    {slow['step']['reason']}")
    assert "beyond the bound of 1 us" in slow["step"]["reason"]
    assert quick["step"]["reason"] is None
    assert quick["step"]["seconds"] == pytest.approx(expected(150e-9, 0.5), abs=3 * STEP)


def test_unsettled_gain16_fails_the_change(tmp_path):
    path = level_table(tmp_path / "level.txt", 1.55, hold16=600e-9)
    cases = gain1_range.level_cases(read(path), sweeps(), BAND, 1e-6)
    print(f"    {cases['change']['reason']}")
    assert "had not settled at gain 16" in cases["change"]["reason"]


def test_wrong_level_at_vcm_fails_the_step(tmp_path):
    wrong = gain1_range.level_cases(read(level_table(tmp_path / "wrong.txt", 2.0, at_vcm=0.02)), sweeps(), BAND, 1e-6)
    close = gain1_range.level_cases(read(level_table(tmp_path / "close.txt", 2.0, at_vcm=0.005)), sweeps(), BAND, 1e-6)
    print(f"    {wrong['step']['reason']}")
    assert "had not settled at vcm before the step: 1.5198 V against the dc sweep's 1.4998 V" in wrong["step"]["reason"]
    assert close["step"]["reason"] is None


def test_missing_gain_change_fails(tmp_path):
    path = level_table(tmp_path / "level.txt", 2.0)
    table = read(path)
    table["v(gain4)"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError, match="gain4 does not switch"):
        gain1_range.level_cases(table, sweeps(), BAND, 1e-6)


def fake_cases(good):
    result = {"seconds": 1e-7, "reason": None} if good else {"seconds": None, "reason": "stuck"}
    return {case: dict(result) for case, _ in gain1_range.CASES}


@pytest.mark.parametrize("reverse", [False, True])
def test_side_ends_in_both_orders(reverse):
    # The fourth level fails and the fifth passes again, so the usable end is the third
    levels = [(index, 1.5 + 0.05 * index, fake_cases(index != 4)) for index in range(1, 7)]
    if reverse:
        levels.reverse()
    last, first = gain1_range.side_ends(levels)
    assert last[0] == 3 and first[0] == 4


def test_side_ends_without_pass_or_failure():
    assert gain1_range.side_ends([(1, 1.55, fake_cases(False)), (2, 1.6, fake_cases(True))])[0] is None
    last, first = gain1_range.side_ends([(2, 1.6, fake_cases(True)), (1, 1.55, fake_cases(True))])
    assert last[0] == 2 and first is None


def corner_folder(folder, failing=(), log=None, side=0):
    """Run folder with both sweeps and the levels inside 1.32 to 1.71 V, stuck where asked."""
    log = SEARCH.format(side) if log is None else log
    folder.mkdir(parents=True, exist_ok=True)
    inp, vcm, out = sweeps()
    for name, part in (("range_down.txt", inp <= VCM), ("range_up.txt", inp >= VCM)):
        write_table(folder / name, ["v-sweep", "v(inp)", "v(vcm)", "v(out)"], [inp[part], inp[part], vcm[part], out[part]])
    (folder / "run.log").write_text("Note: Dynamic gmin stepping completed\n" + log)
    for side, index, level in gain1_range.planned_levels(1.5, 0.05, 1.32, 1.71, [1, -1] if side == 0 else [side]):
        stuck = RAIL - 0.03 if level > VCM else 0.03
        level_table(gain1_range.level_record(folder, side, index), level,
                    stuck=stuck if round(level, 3) in failing else None)
    return folder


def test_planned_levels():
    levels = gain1_range.planned_levels(1.5, 0.05, 1.32, 1.71)
    assert [(side, index) for side, index, _ in levels] == [(1, 1), (1, 2), (1, 3), (1, 4), (-1, 1), (-1, 2), (-1, 3)]
    assert levels[3][2] == pytest.approx(1.7) and levels[-1][2] == pytest.approx(1.35)
    assert [index for _, index, _ in gain1_range.planned_levels(1.5, 0.05, 1.32, 1.71, [-1])] == [1, 2, 3]


def test_corner_ends(tmp_path):
    corner_folder(tmp_path / "tt", failing={1.65, 1.35})
    corner = gain1_range.measure_corner(tmp_path, "tt", BAND, 1e-6)
    high_last, high_first = corner["ends"]["high"]
    low_last, low_first = corner["ends"]["low"]
    print(f"    high {high_last[1]:.3f} then {high_first[1]:.3f}, low {low_last[1]:.3f} then {low_first[1]:.3f}")
    assert high_last[1] == pytest.approx(1.6) and high_first[1] == pytest.approx(1.65)
    assert low_last[1] == pytest.approx(1.4) and low_first[1] == pytest.approx(1.35)
    assert corner["dc"] == (1.32, 1.71)
    lines, errors = gain1_range.format_record({"tt": corner}, BAND, 1e-6)
    text = "\n".join(lines)
    print(text)
    assert "1.400 to 1.600" in text and not errors
    assert "1.650 V failed:" in text and "started at 2.9700 V at gain 16, stayed between" in text


def test_corner_to_the_dc_end(tmp_path):
    corner_folder(tmp_path / "fast")
    corner = gain1_range.measure_corner(tmp_path, "fast", BAND, 1e-6)
    assert corner["ends"]["high"][0][1] == pytest.approx(1.7) and corner["ends"]["high"][1] is None
    lines, _ = gain1_range.format_record({"fast": corner}, BAND, 1e-6)
    assert any("every level up to the dc range's end settled" in line for line in lines)


def test_missing_level_fails(tmp_path):
    folder = corner_folder(tmp_path)
    gain1_range.level_record(folder, -1, 2).unlink()
    with pytest.raises(FileNotFoundError, match="level_-1_2.txt"):
        gain1_range.measure_folder(folder, BAND, 1e-6)


def test_level_outside_the_range_fails(tmp_path):
    folder = corner_folder(tmp_path)
    level_table(gain1_range.level_record(folder, 1, 5), 1.75)
    with pytest.raises(ValueError, match="did not plan: level_1_5.txt"):
        gain1_range.measure_folder(folder, BAND, 1e-6)


def test_wrong_level_in_record_fails(tmp_path):
    folder = corner_folder(tmp_path)
    level_table(gain1_range.level_record(folder, 1, 2), 1.65)
    with pytest.raises(ValueError, match="not 1.6000 V"):
        gain1_range.measure_folder(folder, BAND, 1e-6)


@pytest.mark.parametrize("log", ["", "gain1_range: middle 1.5 V, spacing 0.05 V, dc range 1.32 to V, side 0\n",
                                 SEARCH.format(0) * 2, SEARCH.format(0).replace(", side 0", "")])
def test_garbled_search_line_fails(tmp_path, log):
    with pytest.raises(ValueError, match="search lines"):
        gain1_range.measure_folder(corner_folder(tmp_path, log=log), BAND, 1e-6)


def test_unknown_side_fails(tmp_path):
    with pytest.raises(ValueError, match="side 2"):
        gain1_range.measure_folder(corner_folder(tmp_path, log=SEARCH.format(2)), BAND, 1e-6)


def test_transient_fallback_fails(tmp_path):
    folder = corner_folder(tmp_path, log=SEARCH.format(0) + "Transient op started\n")
    with pytest.raises(RuntimeError, match="transient op"):
        gain1_range.measure_folder(folder, BAND, 1e-6)


def test_sides_from_two_runs(tmp_path):
    corner_folder(tmp_path / "slow_side_1.0", failing={1.7}, side=1)
    corner_folder(tmp_path / "slow_side_-1.0", failing={1.4}, side=-1)
    corner = gain1_range.measure_corner(tmp_path, "slow", BAND, 1e-6)
    assert corner["ends"]["high"][0][1] == pytest.approx(1.65)
    assert corner["ends"]["low"][0][1] == pytest.approx(1.45)


def test_side_searched_twice_or_not_at_all_fails(tmp_path):
    corner_folder(tmp_path / "a" / "slow", side=0)
    corner_folder(tmp_path / "a" / "slow_side_1.0", side=1)
    with pytest.raises(ValueError, match="high side was searched twice"):
        gain1_range.measure_corner(tmp_path / "a", "slow", BAND, 1e-6)
    corner_folder(tmp_path / "b" / "slow_side_-1.0", side=-1)
    with pytest.raises(ValueError, match="high side was not searched"):
        gain1_range.measure_corner(tmp_path / "b", "slow", BAND, 1e-6)


def test_post_prints_ends(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(corner_folder(tmp_path, failing={1.7})))
    status = gain1_range.main(["post"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "usable_in_high_v = 1.6500" in output and "usable_in_low_v = 1.3500" in output
    assert "usable_out_high_v = 1.6498" in output


def test_post_without_a_usable_level_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(corner_folder(tmp_path, failing={1.45})))
    assert gain1_range.main(["post"]) == 1
    assert "no level settled on the low side" in capsys.readouterr().err


def test_table_fails_on_missing_corner(tmp_path, capsys):
    corner_folder(tmp_path / "spec" / "gain1_range" / "tt")
    status = gain1_range.main(["table", str(tmp_path), "--corners", "tt", "slow"])
    output = capsys.readouterr().out
    print(output)
    assert status == 1
    assert "Corners not measured: 1" in output and "slow: " in output
