# Gate overstress measurement

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "overstress"
sys.path.insert(0, str(ROOT / "scripts"))

import overstress  # noqa: E402

NETLISTS = [CASES / "bench.sp", CASES / "cells.spice"]


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: overstress case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if name == 'time' else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def inverter_run(gate_low, gate_high, supply=3.6):
    time = np.linspace(0, 1e-6, 5)
    gate = np.array([gate_low, supply / 2, gate_high, supply / 2, gate_low])
    return {"time": time, "supply": np.full(5, supply), "drive": gate,
            "xdut.mid": np.full(5, supply / 2)}


def test_flatten_binds_ports_and_ground():
    devices = overstress.flatten(overstress.read_subcircuits(NETLISTS), "", "", [])
    print(f"  devices: {devices}")
    assert devices == [
        ("xdut.xinv.xp", "xdut.mid", "drive", "supply", "supply", "sg13_hv_pmos"),
        ("xdut.xinv.xn", "xdut.mid", "drive", "0", "0", "sg13_hv_nmos"),
    ]


def test_gate_stress_of_a_swinging_inverter():
    devices = overstress.flatten(overstress.read_subcircuits(NETLISTS), "", "", [])
    results = overstress.gate_stress(devices, inverter_run(0.0, 3.6))
    print(f"  results: {results}")
    # The pmos sees 3.6 V at a low gate and the nmos 3.6 V at a high one
    assert [round(volts, 6) for volts, _, _ in results] == [3.6, 3.6]


def test_undershoot_counts_against_the_source():
    devices = overstress.flatten(overstress.read_subcircuits(NETLISTS), "", "", [])
    results = overstress.gate_stress(devices, inverter_run(-0.3, 3.0))
    worst = {path: volts for volts, path, _ in results}
    print(f"  worst: {worst}")
    assert worst["xdut.xinv.xp"] == pytest.approx(3.9)
    assert worst["xdut.xinv.xn"] == pytest.approx(3.0)
    assert results[0][1] == "xdut.xinv.xp"


def test_worst_first_in_both_orders():
    devices = overstress.flatten(overstress.read_subcircuits(NETLISTS), "", "", [])
    for low, high in [(-0.3, 3.0), (0.6, 3.9)]:
        results = overstress.gate_stress(devices, inverter_run(low, high))
        print(f"  gate {low} to {high} V: {results}")
        assert results[0][0] == max(volts for volts, _, _ in results)


def test_script_counts_devices_over_the_rating(tmp_path):
    write_raw(tmp_path / "run.raw", inverter_run(-0.3, 3.0))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "overstress.py"), "--raw",
                             str(tmp_path / "run.raw"), "--netlist", *map(str, NETLISTS)],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "devices_over = 1" in result.stdout
    assert "gate_max_v = 3.900" in result.stdout


def test_missing_node_fails():
    devices = overstress.flatten(overstress.read_subcircuits(NETLISTS), "", "", [])
    vectors = inverter_run(0.0, 3.6)
    del vectors["xdut.mid"]
    with pytest.raises(ValueError, match="no node xdut.mid"):
        overstress.gate_stress(devices, vectors)


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "run.raw", inverter_run(0.0, 3.6))
    text = (tmp_path / "run.raw").read_text()
    (tmp_path / "run.raw").write_text(text[:len(text) - 40])
    with pytest.raises(ValueError, match="fields where"):
        overstress.read_raw(tmp_path / "run.raw")


def test_garbled_and_missing_raw_fail(tmp_path):
    (tmp_path / "run.raw").write_text("not a raw file\n")
    with pytest.raises(ValueError, match="header"):
        overstress.read_raw(tmp_path / "run.raw")
    with pytest.raises(FileNotFoundError):
        overstress.read_raw(tmp_path / "absent.raw")


def test_port_count_mismatch_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("bad bench\nxdut supply 0 top\n.end\n")
    with pytest.raises(ValueError, match="2 nodes for the 3 ports"):
        overstress.flatten(overstress.read_subcircuits([bench, CASES / "cells.spice"]), "", "", [])
