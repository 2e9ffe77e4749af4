# Datasheet table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"


def run(arguments, capsys):
    status = datasheet_tables.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    with capsys.disabled():
        print(captured.err.strip())
    return status, captured.out, captured.err


def table_rows(text, title_start):
    """Rows of the list-table whose title starts with title_start, as lists of cells."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".. list-table:: {title_start}"))
    rows = []
    for line in lines[start + 1:]:
        if line.startswith(".. list-table::"):
            break
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def edited_case(tmp_path, change):
    lines = CASE.read_text().splitlines()
    lines = change(lines)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_margins_by_gain_and_corner(capsys):
    status, output, _ = run([CASE], capsys)
    assert status == 0
    rows = table_rows(output, "Phase margin")
    assert rows[0] == ["Gain", "tt", "slow", "fast"]
    assert rows[1] == ["1", "68.3", "61.2", "64.4"]
    assert rows[2] == ["2", "66.9", "62.5", "65.1"]
    assert rows[5] == ["16", "87.7", "86.6", "87.2"]


def test_corner_figures(capsys):
    status, output, _ = run([CASE], capsys)
    assert status == 0
    rows = {row[0]: row[1:] for row in table_rows(output, "Figures at each corner")}
    assert rows["Input range at gain 1, low end"] == ["V", "0.405", "0.316", "0.523"]
    assert rows["Output range at gain 1, low end"] == ["V", "0.406", "0.317", "0.524"]
    assert "Input range, high" not in rows
    assert rows["Power-down supply current (control logic without its pin buffers)"] == ["uA", "0.012", "0.004", "0.101"]
    assert rows["THD, gain 4, 10 kHz, 2 Vpp"] == ["dBc", "-102.5", "-100.2", "-101.4"]
    assert rows["Input offset sigma, 30 samples"] == ["mV", "0.78", "not run", "not run"]
    assert rows["Settling of a 1 V step, gain 4, falling"] == ["us", "0.297", "0.281", "0.338"]


def test_corner_order_follows_argument(capsys):
    status, output, _ = run([CASE, "--corners", "fast", "tt"], capsys)
    assert status == 0
    rows = table_rows(output, "Phase margin")
    assert rows[0] == ["Gain", "fast", "tt"]
    assert rows[1] == ["1", "64.4", "68.3"]


def test_two_folders_join(tmp_path, capsys):
    lines = CASE.read_text().splitlines()
    for name, part in (("loop", lines[:16]), ("rest", [lines[0], *lines[16:]])):
        (tmp_path / name / "spec").mkdir(parents=True)
        (tmp_path / name / "spec" / "values.csv").write_text("\n".join(part) + "\n")
    status, joined, _ = run([tmp_path / "loop", tmp_path / "rest"], capsys)
    _, whole, _ = run([CASE], capsys)
    assert status == 0 and joined == whole


def test_conflicting_values_fail(tmp_path, capsys):
    other = edited_case(tmp_path, lambda lines: [line.replace("pm_g4,slow,75.4", "pm_g4,slow,75.5") for line in lines])
    status, output, error = run([CASE, other], capsys)
    assert status == 1 and output == ""
    assert "pm_g4 at slow" in error


@pytest.mark.parametrize("row", ["pm_g8,fast", "range_out_low,slow", "thd_g4_100k,tt", 'offset_sigma,"tt'])
def test_missing_figure_fails(tmp_path, capsys, row):
    path = edited_case(tmp_path, lambda lines: [line for line in lines if not line.startswith(row)])
    status, output, error = run([path], capsys)
    assert status == 1 and output == ""
    assert "no value of" in error


@pytest.mark.parametrize("text", ["", "abc", "nan", "1.2.3"])
def test_bad_value_fails(tmp_path, capsys, text):
    path = edited_case(tmp_path, lambda lines: [line.replace("noise_g16,slow,12.1", f"noise_g16,slow,{text}")
                                                for line in lines])
    status, output, _ = run([path], capsys)
    assert status == 1 and output == ""


def test_wrong_unit_fails(tmp_path, capsys):
    path = edited_case(tmp_path, lambda lines: [line.replace("iactive_all_corners,tt,0.327,mA", "iactive_all_corners,tt,327,uA")
                                                for line in lines])
    status, _, error = run([path], capsys)
    assert status == 1
    assert "needs 'mA'" in error


def test_garbled_header_fails(tmp_path, capsys):
    path = edited_case(tmp_path, lambda lines: ["row,where,value,netlist", *lines[1:]])
    status, _, error = run([path], capsys)
    assert status == 1
    assert "header" in error


def test_short_line_fails(tmp_path, capsys):
    path = edited_case(tmp_path, lambda lines: [*lines[:10], "pm_g2,tt,66.9", *lines[10:]])
    assert run([path], capsys)[0] == 1


def test_missing_file_fails(tmp_path, capsys):
    status, output, error = run([tmp_path / "none"], capsys)
    assert status == 1 and output == ""
    assert "no values.csv" in error
