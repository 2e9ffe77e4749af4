# Wire capacitance of nets in an extracted cell

import argparse
import os
import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f|farad)?$")
EXTRACTED = "extracted by magic"


class NetlistError(Exception):
    pass


def say(message):
    print(f"wire_cap: {message}", flush=True)


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with continuations joined, as (line number, text), comments kept."""
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def read_cell(path, cell):
    """Ports and capacitors (name, node, node, farads) of one extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} not found")

    # Find the subcircuit and the comment above it
    lines = logical_lines(path)
    start = None
    for index, (number, text) in enumerate(lines):
        fields = text.lower().split()
        if len(fields) >= 2 and fields[0] == ".subckt" and fields[1] == cell.lower():
            if start is not None:
                raise NetlistError(f"{path}:{number}: second subcircuit {cell}")
            start = index
    if start is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if start == 0 or EXTRACTED not in lines[start - 1][1].lower():
        raise NetlistError(f"{path}: subcircuit {cell} is not headed as {EXTRACTED}, so it is no extraction")
    ports = [field for field in lines[start][1].lower().split()[2:] if "=" not in field]

    # Collect its capacitors up to .ends
    capacitors = []
    for number, text in lines[start + 1:]:
        fields = text.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            return ports, capacitors
        if fields[0][0].lower() != "c":
            continue
        if len(fields) < 4:
            raise NetlistError(f"{path}:{number}: capacitor line has no value: {text}")
        value = fields[3].lower()
        if value.startswith("c="):
            value = value[2:]
        try:
            farads = spice_number(value)
        except NetlistError as error:
            raise NetlistError(f"{path}:{number}: {error}")
        capacitors.append((fields[0], fields[1].lower(), fields[2].lower(), farads))
    raise NetlistError(f"{path}: subcircuit {cell} has no .ends")


def net_capacitance(capacitors, net):
    """Every capacitance from net to other nodes, to ground and coupling alike, in farads."""
    total = 0.0
    count = 0
    for _, first, second, farads in capacitors:
        if (first == net) != (second == net):
            total += farads
            count += 1
    return total, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the wire capacitance of nets of an extracted cell in fF")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nets", nargs="+", required=True)
    parser.add_argument("--netlist", help="default: cells.spice in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        if arguments.netlist:
            netlist = Path(arguments.netlist)
        elif os.environ.get("SIGNOFF_DIR"):
            netlist = Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
        else:
            raise NetlistError("SIGNOFF_DIR is not set and no --netlist is given")
        say(f"reading {arguments.cell} from {netlist}")
        ports, capacitors = read_cell(netlist, arguments.cell)
        say(f"{len(capacitors)} capacitors, ports {' '.join(ports)}")

        # Sum each net's capacitors, and fail on a net that has none
        figures = []
        for net in arguments.nets:
            net = net.lower()
            if net not in ports:
                raise NetlistError(f"{net} is no port of {arguments.cell}")
            farads, count = net_capacitance(capacitors, net)
            if count == 0:
                raise NetlistError(f"{net} has no capacitor in the extraction of {arguments.cell}")
            say(f"{net}: {count} capacitors")
            figures.append((net, farads))
    except NetlistError as error:
        print(f"wire_cap: error: {error}", file=sys.stderr)
        return 1

    for net, farads in figures:
        print(f"{net}_cap_ff = {farads * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
