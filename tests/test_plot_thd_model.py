# THD plot reader tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_thd_model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_read_sweeps_keeps_gain_and_tone():
    sweeps = plot_thd_model.read_sweeps(CASES / "thd_model_record.txt")
    tones, gains = sweeps["tt"]
    assert tones == [1e3, 10e3, 100e3]
    assert gains[4] == [-108.46, -104.47, -84.32]
    assert gains[1][2] == -123.38


def test_read_transistors_takes_both_tones():
    points = plot_thd_model.read_transistors(CASES / "thd_model_record.txt")
    assert points == {"tt": [(10e3, -102.48), (100e3, -84.37)]}


def test_read_sweeps_refuses_a_short_row():
    with pytest.raises(ValueError, match="values for 3 tones"):
        plot_thd_model.read_sweeps(CASES / "thd_model_short_row.txt")


def test_read_sweeps_refuses_a_record_without_a_sweep():
    with pytest.raises(ValueError, match="no sweep"):
        plot_thd_model.read_sweeps(CASES / "model_parameters_missing.toml")
