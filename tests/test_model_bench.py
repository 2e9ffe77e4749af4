# Model bench tests

import os
import sys
from pathlib import Path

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
