# ctrl_bench.py tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ctrl_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ctrl_bench"


def case(name):
    """A case log without its leading comment line."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    assert lines[0].startswith("# ")
    return "".join(lines[1:])


def mutant(tmp_path, old, new):
    text = (ROOT / ctrl_bench.RTL).read_text()
    assert old in text
    path = tmp_path / "pga_ctrl.sv"
    path.write_text(text.replace(old, new))
    return path


def run_ctrl(tmp_path, rtl):
    bench = ctrl_bench.BENCHES["ctrl"]
    log = ctrl_bench.simulate(bench, "rtl", [ROOT / bench["source"], rtl], tmp_path)
    return ctrl_bench.parse_ctrl_log(log)


def test_ctrl_pass():
    print("parsing a clean ctrl_tb log")
    assert ctrl_bench.parse_ctrl_log(case("ctrl_pass.log")) == 0


def test_ctrl_failures():
    # 26 codes with two or more bits set, two wrong selects each, two passes
    print("parsing the ctrl_tb log of the highest-bit fault")
    assert ctrl_bench.parse_ctrl_log(case("ctrl_highest_bit_wins.log")) == 104


def test_ctrl_unknown_output_listed():
    text = case("ctrl_pass.log").replace(
        "ctrl_tb: result checks 768 failures 0",
        "ctrl_tb: fail pass 2 gain 00000 pd 1 output en expected 0 got x\n"
        "ctrl_tb: result checks 768 failures 1")
    print("parsing a log with an unknown output")
    assert ctrl_bench.parse_ctrl_log(text) == 1


@pytest.mark.parametrize("name, change", [
    ("truncated", lambda text: text.split("ctrl_tb: pass 2")[0]),
    ("no finish", lambda text: "\n".join(line for line in text.splitlines() if "$finish" not in line)),
    ("count against list", lambda text: text.replace("failures 104", "failures 103")),
    ("short bench", lambda text: text.replace("checks 768", "checks 384")),
    ("garbled line", lambda text: text.replace("output sel1 expected 0 got 1", "output sel1 expectd 0 got 1", 1)),
    ("stray line", lambda text: "VCD warning: something\n" + text),
    ("empty", lambda text: ""),
])
def test_ctrl_broken_log(name, change):
    print(f"parsing a ctrl_tb log that is {name}")
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_ctrl_log(change(case("ctrl_highest_bit_wins.log")))


def test_ctrl_truncated_case():
    with pytest.raises(ctrl_bench.BenchError, match="did not reach"):
        ctrl_bench.parse_ctrl_log(case("ctrl_truncated.log"))


def test_reset_pass():
    print("parsing a clean ctrl_reset_tb log")
    assert ctrl_bench.parse_reset_log(case("reset_pass.log")) == 0


def test_reset_unknown():
    print("parsing a ctrl_reset_tb log with sel0 unknown")
    assert ctrl_bench.parse_reset_log(case("reset_unknown.log")) == 1


@pytest.mark.parametrize("name, change", [
    ("truncated", lambda text: text.split("ctrl_reset_tb: phase released")[0]),
    ("count against list", lambda text: text.replace("unknown 1", "unknown 0")),
    ("missing phase", lambda text: "\n".join(line for line in text.splitlines() if "phase written" not in line)),
    ("garbled line", lambda text: text.replace("value x", "value ?")),
])
def test_reset_broken_log(name, change):
    print(f"parsing a ctrl_reset_tb log that is {name}")
    with pytest.raises(ctrl_bench.BenchError):
        ctrl_bench.parse_reset_log(change(case("reset_unknown.log")))


def test_bench_on_rtl(tmp_path):
    print("running ctrl_tb on the RTL")
    assert run_ctrl(tmp_path, ROOT / ctrl_bench.RTL) == 0


def test_bench_catches_wrong_priority(tmp_path):
    rtl = mutant(tmp_path, "for (int k = 4; k >= 0; k--)", "for (int k = 0; k <= 4; k++)")
    print("running ctrl_tb on an RTL where the highest bit wins")
    assert run_ctrl(tmp_path, rtl) == 104


def test_bench_counts_unknown_as_failure(tmp_path):
    # en follows pd only while gain0 is low, so en is x for half the codes
    rtl = mutant(tmp_path, "assign en  = ~pd;", "assign en  = gain[0] ? 1'bx : ~pd;")
    print("running ctrl_tb on an RTL that drives x on en")
    assert run_ctrl(tmp_path, rtl) == 64


def test_reset_bench_counts_unknown(tmp_path):
    # Every select is x while pd is high, in the reset and written phases
    rtl = mutant(tmp_path, "assign sel = pd ? 5'b00000 : lowest;", "assign sel = pd ? 5'bxxxxx : lowest;")
    bench = ctrl_bench.BENCHES["reset"]
    print("running ctrl_reset_tb on the RTL and on one whose selects are x with pd high")
    for design, expected in ((ROOT / ctrl_bench.RTL, 0), (rtl, 10)):
        log = ctrl_bench.simulate(bench, "rtl", [ROOT / bench["source"], design], tmp_path)
        assert ctrl_bench.parse_reset_log(log) == expected


def test_compile_error_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    print("running ctrl_tb on an RTL that does not compile")
    with pytest.raises(ctrl_bench.BenchError, match="iverilog failed"):
        run_ctrl(tmp_path, rtl)


def test_stale_netlist(tmp_path):
    for path in [ctrl_bench.RTL, ctrl_bench.NETLIST, *ctrl_bench.NETLIST_SOURCES]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / ctrl_bench.NETLIST).write_text("module pga_ctrl; endmodule\n")
    os.utime(tmp_path / ctrl_bench.NETLIST, (1000, 1000))
    for source in ctrl_bench.NETLIST_SOURCES:
        (tmp_path / source).write_text("")
    print("checking that a netlist older than the RTL is refused")
    with pytest.raises(ctrl_bench.BenchError, match="older than"):
        ctrl_bench.check_netlist(tmp_path)
    (tmp_path / ctrl_bench.NETLIST).unlink()
    with pytest.raises(ctrl_bench.BenchError, match="not found"):
        ctrl_bench.check_netlist(tmp_path)


def test_script_prints_figure(tmp_path):
    if not (ROOT / ctrl_bench.NETLIST).is_file():
        pytest.fail(f"{ctrl_bench.NETLIST} not built, run make ctrl")
    print("running ctrl_bench.py reset")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "ctrl_bench.py"), "reset"],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert figures == ["unknown_outputs = 0"]
