# Wire capacitance tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/wire_cap"
sys.path.insert(0, str(ROOT / "scripts"))

import wire_cap  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def run(capsys, *arguments):
    code = wire_cap.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, {name: float(value) for name, value in FIGURE.findall(output.out)}, output.err


def test_sums_ground_and_coupling_of_the_cell_alone(capsys):
    print("wire_cap: t2 has 2.5 fF to avss, 0.5 and 1 fF of coupling, and a 100 fF net of the same name in another cell")
    code, figures, _ = run(capsys, "--cell", "pga_ladder", "--nets", "t2", "t4", "--netlist", CASES / "extracted.spice")
    assert code == 0
    assert figures["t2_cap_ff"] == pytest.approx(4.0)
    assert figures["t4_cap_ff"] == pytest.approx(8.0)


def test_reads_the_run_folder(capsys, monkeypatch, tmp_path):
    print("wire_cap: the netlist is taken from $SIGNOFF_DIR/cells.spice")
    (tmp_path / "cells.spice").write_text((CASES / "extracted.spice").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, figures, _ = run(capsys, "--cell", "pga_ladder", "--nets", "t2")
    assert code == 0
    assert figures["t2_cap_ff"] == pytest.approx(4.0)


@pytest.mark.parametrize("number, farads", [("2.5e-15", 2.5e-15), ("0.5f", 0.5e-15), ("3p", 3e-12),
                                            ("1meg", 1e6), ("2m", 2e-3), ("4fF", 4e-15)])
def test_spice_numbers(number, farads):
    assert wire_cap.spice_number(number) == pytest.approx(farads)


@pytest.mark.parametrize("netlist, nets, message", [
    ("garbled.spice", ["t2"], "not a SPICE number"),
    ("schematic.spice", ["t2"], "no extraction"),
    ("no_ends.spice", ["t2"], "no .ends"),
    ("missing.spice", ["t2"], "not found"),
    ("extracted.spice", ["t8"], "no capacitor"),
    ("extracted.spice", ["fb"], "no port"),
])
def test_fails_on_bad_input(capsys, netlist, nets, message):
    print(f"wire_cap: {netlist} with {' '.join(nets)} must fail")
    code, figures, error = run(capsys, "--cell", "pga_ladder", "--nets", *nets, "--netlist", CASES / netlist)
    assert code == 1
    assert not figures
    assert message in error


def test_fails_on_a_missing_cell(capsys):
    code, figures, error = run(capsys, "--cell", "pga_tap", "--nets", "t2", "--netlist", CASES / "extracted.spice")
    assert code == 1
    assert "no subcircuit pga_tap" in error


def test_fails_without_a_run_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, _, error = run(capsys, "--cell", "pga_ladder", "--nets", "t2")
    assert code == 1
    assert "SIGNOFF_DIR" in error
