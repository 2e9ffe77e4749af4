# Input range measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import input_range  # noqa: E402

VCM = 1.5
BAND = 1e-3


def write_sweep(path, inp, vcm, out):
    lines = [" v-sweep          v(inp)           v(vcm)           v(out)          "]
    for row in zip(inp, inp, vcm, out):
        lines.append(" " + " ".join(f"{number: .10e}" for number in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def follower(inp, low, high, offset=-2e-4):
    """A follower with a small offset that clips hard at low and high."""
    return np.clip(inp + offset, low, high)


def sweep_folder(folder, low, high, log="Note: Dynamic gmin stepping completed\n"):
    down = np.linspace(VCM + 0.1, 0.0, 16001)
    write_sweep(folder / "range_down.txt", down, np.full_like(down, VCM), follower(down, low, high))
    (folder / "run.log").write_text(log)
    return folder


def run_main(folder, capsys):
    status = input_range.main(["--folder", str(folder)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured.err


@pytest.mark.parametrize("descending", [False, True])
def test_known_limits_in_both_orders(descending):
    inp = np.linspace(0, 3.0, 30001)
    out = follower(inp, 0.3, 2.4)
    if descending:
        inp, out = inp[::-1], out[::-1]
    result = input_range.follower_range(inp, np.full_like(inp, VCM), out, BAND)
    print(f"    descending {descending}: {result['in_low']:.5f} to {result['in_high']:.5f} V")

    # The follower leaves the band 1 mV past each clip
    assert result["in_low"] == pytest.approx(0.3 + 2e-4 - BAND, abs=1e-5)
    assert result["in_high"] == pytest.approx(2.4 + 2e-4 + BAND, abs=1e-5)
    assert result["out_low"] == pytest.approx(0.3, abs=1e-5)
    assert result["out_high"] == pytest.approx(2.4, abs=1e-5)
    assert result["error_at_vcm"] == pytest.approx(-2e-4, abs=1e-9)
    assert not result["low_is_sweep_end"] and not result["high_is_sweep_end"]


def test_unequal_ends_are_not_swapped():
    inp = np.linspace(0, 3.0, 30001)
    result = input_range.follower_range(inp, np.full_like(inp, VCM), follower(inp, 0.1, 2.9), BAND)
    print(f"    {result['in_low']:.4f} to {result['in_high']:.4f} V")
    assert result["in_low"] < 0.2 and result["in_high"] > 2.8


@pytest.mark.parametrize("descending", [False, True])
def test_clip_at_one_end_only(descending):
    inp = np.linspace(0.5, 3.0, 25001)
    out = follower(inp, -1.0, 2.0)
    if descending:
        inp, out = inp[::-1], out[::-1]
    result = input_range.follower_range(inp, np.full_like(inp, VCM), out, BAND)
    print(f"    descending {descending}: {result['in_low']:.4f} to {result['in_high']:.5f} V")
    assert result["low_is_sweep_end"] and result["in_low"] == pytest.approx(0.5)
    assert not result["high_is_sweep_end"]
    assert result["in_high"] == pytest.approx(2.0 + 2e-4 + BAND, abs=1e-5)


def test_band_is_relative_to_error_at_vcm():
    # A 5 mV offset moves each end by its own amount
    inp = np.linspace(0, 3.0, 30001)
    result = input_range.follower_range(inp, np.full_like(inp, VCM), follower(inp, 0.3, 2.4, offset=5e-3), BAND)
    assert result["in_high"] == pytest.approx(2.4 - 5e-3 + BAND, abs=1e-5)
    assert result["in_low"] == pytest.approx(0.3 - 5e-3 - BAND, abs=1e-5)


def test_sweep_missing_vcm_fails():
    inp = np.linspace(1.6, 3.0, 100)
    with pytest.raises(ValueError, match="does not pass vcm"):
        input_range.follower_range(inp, np.full_like(inp, VCM), inp, BAND)


def test_follower_not_tracking_fails():
    inp = np.linspace(0, 3.0, 301)
    with pytest.raises(ValueError, match="does not track"):
        input_range.follower_range(inp, np.full_like(inp, VCM), np.full_like(inp, 0.2), BAND)


def test_main_prints_the_low_end(tmp_path, capsys):
    status, figures, _ = run_main(sweep_folder(tmp_path, 0.3, 2.4), capsys)
    assert status == 0
    assert figures["in_low_v"] == pytest.approx(0.3 + 2e-4 - BAND, abs=1e-4)
    assert figures["out_low_v"] == pytest.approx(0.3, abs=1e-4)
    assert "in_high_v" not in figures


def test_missing_record_fails(tmp_path, capsys):
    sweep_folder(tmp_path, 0.3, 2.4)
    (tmp_path / "range_down.txt").unlink()
    status, figures, error = run_main(tmp_path, capsys)
    assert status == 1 and not figures
    assert "not found" in error


def test_garbled_record_fails(tmp_path, capsys):
    sweep_folder(tmp_path, 0.3, 2.4)
    path = tmp_path / "range_down.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    status, figures, error = run_main(tmp_path, capsys)
    assert status == 1 and not figures
    assert "not a number" in error


def test_truncated_record_fails(tmp_path, capsys):
    sweep_folder(tmp_path, 0.3, 2.4)
    path = tmp_path / "range_down.txt"
    path.write_text(path.read_text()[:-20])
    status, figures, _ = run_main(tmp_path, capsys)
    assert status == 1 and not figures


def test_transient_fallback_fails(tmp_path, capsys):
    sweep_folder(tmp_path, 0.3, 2.4, log="Transient op started\nTransient op finished successfully\n")
    status, figures, error = run_main(tmp_path, capsys)
    assert status == 1 and not figures
    assert "fell back" in error


def test_missing_log_fails(tmp_path, capsys):
    sweep_folder(tmp_path, 0.3, 2.4)
    (tmp_path / "run.log").unlink()
    status, figures, _ = run_main(tmp_path, capsys)
    assert status == 1 and not figures
