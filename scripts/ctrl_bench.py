#!/usr/bin/env python3
# Control logic Icarus benches

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELL_VERILOG = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
RTL = "rtl/pga_ctrl.sv"
NETLIST = "build/ctrl/pga_ctrl.v"
NETLIST_SOURCES = [RTL, "synth/pga_ctrl.ys"]

# 64 input codes, six outputs, stepped up and then down
CTRL_CHECKS = 64 * 6 * 2
# Six outputs in each of the reset, written and released phases
RESET_OUTPUTS = 6 * 3

BENCHES = {
    "ctrl": {"top": "ctrl_tb", "source": "benches/ctrl_tb.sv", "figure": "failures"},
    "reset": {"top": "ctrl_reset_tb", "source": "benches/ctrl_reset_tb.sv", "figure": "unknown_outputs"},
}

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
CTRL_FAIL = re.compile(r"^fail pass [12] gain [01]{5} pd [01] output (sel[0-4]|en) expected [01] got [01xz]$")
CTRL_PASS = re.compile(r"^pass [12] of 2$")
CTRL_RESULT = re.compile(r"^result checks (\d+) failures (\d+)$")
RESET_UNKNOWN = re.compile(r"^unknown phase (reset|written|released) output (sel[0-4]|en) value [xz]$")
RESET_PHASE = re.compile(r"^phase (reset|written|released) gain [01xz]{5} pd [01xz] sel [01xz]{5} en [01xz]$")
RESET_RESULT = re.compile(r"^result outputs (\d+) unknown (\d+)$")


class BenchError(Exception):
    pass


def tagged_lines(text, tag):
    """Return the bench's own lines without the tag, refusing any line it does not know."""
    lines = text.splitlines()
    own = []
    finished = False
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if line.startswith(f"{tag}: "):
            if finished:
                raise BenchError(f"line {number}: output after $finish")
            own.append(line[len(tag) + 2:].rstrip())
        elif FINISH.match(line.strip()):
            finished = True
        else:
            raise BenchError(f"line {number}: unparsed line {line.strip()!r}")
    if not finished:
        raise BenchError("the bench did not reach $finish")
    if not own:
        raise BenchError(f"no {tag} lines")
    return own


def parse_ctrl_log(text):
    """Failed checks of ctrl_tb, with its list of failures and its check count held to each other."""
    listed = 0
    result = None
    passes = 0
    for line in tagged_lines(text, "ctrl_tb"):
        if result is not None:
            raise BenchError(f"ctrl_tb line after the result: {line!r}")
        if CTRL_FAIL.match(line):
            listed += 1
        elif CTRL_PASS.match(line):
            passes += 1
        elif CTRL_RESULT.match(line):
            result = tuple(int(value) for value in CTRL_RESULT.match(line).groups())
        else:
            raise BenchError(f"unparsed ctrl_tb line {line!r}")
    if result is None:
        raise BenchError("ctrl_tb printed no result line")
    checks, failures = result
    if passes != 2:
        raise BenchError(f"ctrl_tb ran {passes} passes, not 2")
    if checks != CTRL_CHECKS:
        raise BenchError(f"ctrl_tb made {checks} checks, not {CTRL_CHECKS}")
    if failures != listed:
        raise BenchError(f"ctrl_tb counted {failures} failures but listed {listed}")
    return failures


def parse_reset_log(text):
    """Unknown outputs of ctrl_reset_tb, with its list of unknown outputs and its count held to each other."""
    listed = 0
    phases = []
    result = None
    for line in tagged_lines(text, "ctrl_reset_tb"):
        if result is not None:
            raise BenchError(f"ctrl_reset_tb line after the result: {line!r}")
        if RESET_UNKNOWN.match(line):
            listed += 1
        elif RESET_PHASE.match(line):
            phases.append(RESET_PHASE.match(line).group(1))
        elif RESET_RESULT.match(line):
            result = tuple(int(value) for value in RESET_RESULT.match(line).groups())
        else:
            raise BenchError(f"unparsed ctrl_reset_tb line {line!r}")
    if result is None:
        raise BenchError("ctrl_reset_tb printed no result line")
    outputs, unknown = result
    if phases != ["reset", "written", "released"]:
        raise BenchError(f"ctrl_reset_tb ran the phases {phases}")
    if outputs != RESET_OUTPUTS:
        raise BenchError(f"ctrl_reset_tb looked at {outputs} outputs, not {RESET_OUTPUTS}")
    if unknown != listed:
        raise BenchError(f"ctrl_reset_tb counted {unknown} unknown outputs but listed {listed}")
    return unknown


PARSERS = {"ctrl": parse_ctrl_log, "reset": parse_reset_log}


def check_netlist(root):
    """Refuse a netlist that is missing or older than what it is built from."""
    netlist = root / NETLIST
    if not netlist.is_file():
        raise BenchError(f"{NETLIST} not found, run make ctrl")
    for source in NETLIST_SOURCES:
        if (root / source).stat().st_mtime > netlist.stat().st_mtime:
            raise BenchError(f"{NETLIST} is older than {source}, run make ctrl")
    return netlist


def simulate(bench, design, sources, work):
    """Compile and run one bench with Icarus, and return its log."""
    program = work / f"{bench['top']}.{design}.vvp"
    compile_log = work / f"{bench['top']}.{design}.compile.log"
    run_log = work / f"{bench['top']}.{design}.log"
    print(f"ctrl_bench: compiling {bench['top']} on the {design}", flush=True)
    command = ["iverilog", "-g2012", "-s", bench["top"], "-o", str(program)] + [str(source) for source in sources]
    with open(compile_log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not program.is_file():
        raise BenchError(f"iverilog failed on the {design}, see {compile_log}")
    print(f"ctrl_bench: running {bench['top']} on the {design}", flush=True)
    with open(run_log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(program)], stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on the {design}, see {run_log}")
    return run_log.read_text(errors="replace")


def run(mode, root, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    cells = Path(pdk_root or "/nonexistent", CELL_VERILOG)
    cell_files = [cells / "sg13g2_udp.v", cells / "sg13g2_stdcell.v"]
    for path in cell_files:
        if not path.is_file():
            raise BenchError(f"{path} not found, check PDK_ROOT")
    bench = BENCHES[mode]
    source = root / bench["source"]
    work.mkdir(parents=True, exist_ok=True)

    # Library files give only the cells that the netlist instantiates
    designs = {
        "rtl": [source, root / RTL],
        "netlist": [source, check_netlist(root)] + [argument for path in cell_files for argument in ("-l", path)],
    }
    total = 0
    for design, sources in designs.items():
        count = PARSERS[mode](simulate(bench, design, sources, work))
        print(f"ctrl_bench: {bench['top']} on the {design} gives {count} {bench['figure'].replace('_', ' ')}", flush=True)
        total += count
    return total


def main():
    parser = argparse.ArgumentParser(description="Run a pga_ctrl Icarus bench on the RTL and the synthesised netlist")
    parser.add_argument("mode", choices=sorted(BENCHES))
    arguments = parser.parse_args()

    root = Path(__file__).resolve().parent.parent
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build" / "ctrl_bench" / arguments.mode
    try:
        total = run(arguments.mode, root, work)
    except (BenchError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1
    print(f"{BENCHES[arguments.mode]['figure']} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
