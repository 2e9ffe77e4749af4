# Datasheet plot tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import plot_loop  # noqa: E402
import plot_step  # noqa: E402

VCM = 1.65
CORNER = "test corner"


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{number: .10e}" for number in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def check_png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    print(f"    {path.name}: {width} x {height}, {len(data) // 1024} kB")
    assert (width, height) == (800, 500)
    assert len(data) < 100 * 1024


# Step response

def step_record(path, rise_tau, fall_tau, step=1e-9):
    """Gain-4 step bench: input edges at 4 and 7 us, output a single pole after each."""
    time = np.arange(0, 10e-6, step)
    source = np.where((time >= 4e-6) & (time < 7e-6), VCM + 0.125, VCM - 0.125)
    out = np.full_like(time, VCM - 0.5)
    rise = (time >= 4e-6) & (time < 7e-6)
    out[rise] = VCM + 0.5 - np.exp(-(time[rise] - 4e-6) / rise_tau)
    top = VCM + 0.5 - math.exp(-3e-6 / rise_tau)
    fall = time >= 7e-6
    out[fall] = VCM - 0.5 + (top - VCM + 0.5) * np.exp(-(time[fall] - 7e-6) / fall_tau)
    return write_table(path, ["time", "v(sig)", "v(out)"], [time, source, out])


def model_record(path, step_path, header="time out"):
    """Model record made from a transistor step record."""
    table = plot_step.read_table(step_path, ["v(sig)", "v(out)"])
    lines = [header]
    for moment, value in zip(table["time"], table["v(out)"]):
        lines.append(f"{moment:.9e} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("rise_tau,fall_tau", [(60e-9, 90e-9), (90e-9, 60e-9)])
def test_step_edges_known_times(tmp_path, rise_tau, fall_tau):
    path = step_record(tmp_path / "step_record.txt", rise_tau, fall_tau)
    table = plot_step.read_table(path, ["v(sig)", "v(out)"])
    edges = plot_step.step_edges(table["time"], table["v(sig)"], table["v(out)"], 1e-3)
    found = {name: seconds for name, _, seconds, _ in edges}
    print(f"    rise {found['rise'] * 1e9:.1f} ns, fall {found['fall'] * 1e9:.1f} ns")
    assert found["rise"] == pytest.approx(rise_tau * math.log(1 / 1e-3), abs=3e-9)
    assert found["fall"] == pytest.approx(fall_tau * math.log(1 / 1e-3), abs=3e-9)


def test_step_plot_and_model_overlay(tmp_path):
    record = step_record(tmp_path / "step_record.txt", 60e-9, 70e-9)
    model = model_record(tmp_path / "model_step.txt", record)
    assert plot_step.main([str(record), str(tmp_path / "step.png"), "--corner", CORNER]) == 0
    assert plot_step.main([str(record), str(tmp_path / "model.png"), "--corner", CORNER, "--model", str(model)]) == 0
    check_png(tmp_path / "step.png")
    check_png(tmp_path / "model.png")


def test_step_missing_record_fails(tmp_path):
    assert plot_step.main([str(tmp_path / "none.txt"), str(tmp_path / "step.png"), "--corner", CORNER]) == 1
    assert not (tmp_path / "step.png").exists()


def test_step_one_edge_fails(tmp_path):
    time = np.arange(0, 5e-6, 1e-9)
    source = np.where(time >= 4e-6, VCM + 0.125, VCM - 0.125)
    path = write_table(tmp_path / "step_record.txt", ["time", "v(sig)", "v(out)"],
                       [time, source, VCM + 4 * (source - VCM)])
    assert plot_step.main([str(path), str(tmp_path / "step.png"), "--corner", CORNER]) == 1


@pytest.mark.parametrize("damage", ["header", "field", "word", "order"])
def test_garbled_model_fails(tmp_path, damage):
    record = step_record(tmp_path / "step_record.txt", 60e-9, 70e-9)
    model = model_record(tmp_path / "model_step.txt", record)
    lines = model.read_text().splitlines()
    if damage == "header":
        lines[0] = "out time"
    elif damage == "field":
        lines[500] += " 1.0"
    elif damage == "word":
        lines[500] = lines[500].split()[0] + " nope"
    else:
        lines[500], lines[501] = lines[501], lines[500]
    model.write_text("\n".join(lines) + "\n")
    output = tmp_path / "model.png"
    assert plot_step.main([str(record), str(output), "--corner", CORNER, "--model", str(model)]) == 1
    assert not output.exists()


def test_model_not_covering_edges_fails(tmp_path):
    record = step_record(tmp_path / "step_record.txt", 60e-9, 70e-9)
    model = tmp_path / "model_step.txt"
    model.write_text("time out\n" + "".join(f"{k * 1e-8:.6e} 1.65\n" for k in range(300)))
    assert plot_step.main([str(record), str(tmp_path / "model.png"), "--corner", CORNER, "--model", str(model)]) == 1


# Loop gain

def tian_record(path, crossover, margin, low_gain=1e4):
    """Tian record of a two-pole loop with a known crossover and phase margin.

    Only the voltage injection's node voltage is non-zero, so the probe's
    formula reduces to T = v1 / (1 - v1).
    """
    second = crossover * math.tan(math.radians(margin))
    first = crossover / math.sqrt(low_gain ** 2 / (1 + (crossover / second) ** 2) - 1)
    frequency = np.logspace(2, 9, 141)
    loop = low_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    v1 = loop / (1 + loop)
    zero = np.zeros_like(frequency)
    return write_table(path, ["frequency", "v1r", "v1i", "i1r", "i1i", "v2r", "v2i", "i2r", "i2i"],
                       [frequency, v1.real, v1.imag, zero, zero, zero, zero, zero, zero])


def loop_folder(folder, cases):
    for gain, (crossover, margin) in cases.items():
        tian_record(folder / f"loop_g{gain}.txt", crossover, margin)
    return folder


def test_loop_margins_recovered(tmp_path):
    cases = {1: (10e6, 62.0), 2: (5e6, 70.0), 4: (2.5e6, 80.0), 8: (1.2e6, 85.0), 16: (0.6e6, 88.0)}
    loops = plot_loop.read_loops(loop_folder(tmp_path, cases), plot_loop.GAINS)
    for gain, (crossover, margin) in cases.items():
        found = loops[gain]
        print(f"    gain {gain}: {found[2] / 1e6:.3f} MHz, {found[3]:.2f} deg")
        assert found[2] == pytest.approx(crossover, rel=0.02)
        assert found[3] == pytest.approx(margin, abs=0.5)

        # The plotted phase meets the marker at the crossover
        phase = np.interp(math.log(found[2]), np.log(found[0]), plot_loop.loop_phase_deg(found[1]))
        assert phase == pytest.approx(found[3] - 180, abs=0.5)


def test_loop_plot(tmp_path):
    cases = {gain: (10e6 / gain, 60.0 + gain) for gain in plot_loop.GAINS}
    folder = loop_folder(tmp_path, cases)
    assert plot_loop.main([str(folder), str(tmp_path / "loop.png"), "--corner", CORNER]) == 0
    check_png(tmp_path / "loop.png")


def test_loop_missing_gain_fails(tmp_path):
    folder = loop_folder(tmp_path, {gain: (1e6, 70.0) for gain in (1, 2, 4, 8)})
    assert plot_loop.main([str(folder), str(tmp_path / "loop.png"), "--corner", CORNER]) == 1
    assert not (tmp_path / "loop.png").exists()


def test_loop_garbled_record_fails(tmp_path):
    folder = loop_folder(tmp_path, {gain: (1e6, 70.0) for gain in plot_loop.GAINS})
    path = folder / "loop_g4.txt"
    lines = path.read_text().splitlines()
    lines[30] = lines[30][:40]
    path.write_text("\n".join(lines) + "\n")
    assert plot_loop.main([str(folder), str(tmp_path / "loop.png"), "--corner", CORNER]) == 1
