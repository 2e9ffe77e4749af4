# Model bench tests

import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402


@pytest.fixture
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(model_bench, "ROOT", ROOT)


def settings(tmp_path):
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
            "cells": str(tmp_path / "stdcells.spice")}


def test_thd_tone_reads_the_bench(project_root):
    amplitude, tone = model_bench.thd_tone()
    print(f"  {amplitude:g} V at {tone:g} Hz")
    assert (amplitude, tone) == (0.25, 100e3)


def test_thd_deck_puts_the_model_in_place_of_the_macro(project_root, tmp_path):
    card = ".model pga_model apatite_gain_va a3_out=1e-3"
    model = model_bench.thd_deck(settings(tmp_path), card)
    transistors = model_bench.thd_deck(settings(tmp_path))
    assert "ndut " in model and "xdut " not in model and card in model
    assert "wrdata model_thd_record.txt" in model and "netlist.spice" not in model
    assert model_bench.MODEL_THD_OPTIONS in model
    assert "xdut " in transistors and "wrdata thd_record.txt" in transistors and "netlist.spice" in transistors
    assert model_bench.MODEL_THD_OPTIONS not in transistors


def test_bench_fails_without_its_environment(project_root, monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    code = model_bench.main()
    output = capsys.readouterr()
    print(f"  exit {code}: {output.err.strip()}")
    assert code != 0
    assert " = " not in output.out
    assert "not set" in output.err


# Steps at other gains

def write_step_record(path, gain, input_step=0.0625):
    time = np.arange(0, 5.5e-6, 1e-9)
    ramp = lambda t0: np.clip((time - t0) / 5e-9, 0, 1)  # noqa: E731
    settle = lambda t0: 1 - np.exp(-np.clip(time - t0, 0, None) / 100e-9)  # noqa: E731
    source = 1.65 + input_step * (ramp(0.5e-6) - ramp(3e-6) - 0.5)
    out = 1.65 + gain * input_step * (settle(0.5e-6) - settle(3e-6) - 0.5)
    lines = [" time v(sig) v(out)"] + [f" {t:.10e} {s:.10e} {o:.10e}" for t, s, o in zip(time, source, out)]
    path.write_text("\n".join(lines) + "\n")


def test_gain_16_deck_sets_its_pins_and_source(project_root, tmp_path):
    deck = model_bench.gain_step_deck(settings(tmp_path), 16)
    print("  " + "\n  ".join(line for line in deck.splitlines() if line.startswith(("vl", "vsig", "tran", "wrdata"))))
    assert deck.splitlines()[0] == "step testbench, 1 V output steps at gain 16, transistors"
    assert "vl4 logic4 0 {dvdd}" in deck and "vl2 logic2 0 0" in deck
    assert sum(line.endswith("{dvdd}") for line in deck.splitlines() if line.startswith("vl")) == 1
    assert "vsig sig 0 pwl(0 {vmid-0.03125} 5e-07 {vmid-0.03125} 5.05e-07 {vmid+0.03125}" in deck
    assert "tran 1n 5.5e-06 0 2n" in deck
    assert "wrdata step_g16_record.txt" in deck and "xdut " in deck


def test_gain_1_deck_of_the_model_keeps_the_configuration_options(project_root, tmp_path):
    card = ".model pga_model apatite_gain_va a0=1e4"
    deck = model_bench.gain_step_deck(settings(tmp_path), 1, card)
    assert "vl0 logic0 0 {dvdd}" in deck and "vl4 logic4 0 0" in deck
    assert "{vmid-0.5}" in deck and "{vmid+0.5}" in deck
    assert "ndut " in deck and card in deck and "wrdata model_step_g1_record.txt" in deck
    assert not re.search(r"^\s*\.?option", deck, re.MULTILINE | re.IGNORECASE)


def test_gain_4_deck_is_the_step_bench(project_root, tmp_path):
    assert model_bench.gain_step_deck(settings(tmp_path), 4) == model_bench.step_deck(settings(tmp_path))


def test_gain_deck_refuses_a_bench_without_its_source(project_root, monkeypatch, tmp_path):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "step.sp").read_text()
    (tmp_path / "benches" / "step.sp").write_text(re.sub(r"^vsig .*$", "", text, flags=re.MULTILINE))
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(model_bench.BenchError, match="0 commented pwl sources"):
        model_bench.gain_step_deck(settings(tmp_path), 16)


def test_settling_of_a_gain_16_step(tmp_path):
    write_step_record(tmp_path / "step_g16_record.txt", 16)
    results = model_bench.settling(tmp_path, 16, "transistors")
    print(f"  rise {results['rise'] * 1e9:.1f} ns, fall {results['fall'] * 1e9:.1f} ns")

    # The output starts with the source's edge, 2.5 ns before its midpoint
    assert results["rise"] == pytest.approx(100e-9 * math.log(1000) - 2.5e-9, abs=1.5e-9)
    assert results["fall"] == pytest.approx(100e-9 * math.log(1000) - 2.5e-9, abs=1.5e-9)
    assert (tmp_path / "step_g16_transistors.txt").is_file()


@pytest.mark.parametrize("gain", [8, -16])
def test_settling_refuses_a_step_at_another_gain(tmp_path, gain):
    write_step_record(tmp_path / "model_step_g16_record.txt", gain)
    with pytest.raises(model_bench.BenchError, match="from 16"):
        model_bench.settling(tmp_path, 16, "model")
