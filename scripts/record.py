# ngspice wrdata records

import os
import re
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"[-+]?(\d\.\d+e[-+]\d+|nan|inf)", re.IGNORECASE)


def read_table(path, columns, scale="time"):
    """Read a record written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict of the named columns as arrays, the scale first.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: record not found")
    text = path.read_text()
    lines = text.splitlines()

    if not lines or not lines[0].strip():
        raise ValueError(f"{path}: record is empty")

    # Refuse a last line without a line end. ngspice ends every line, and a
    # number cut short would still read as a number.
    if not text.endswith("\n"):
        raise ValueError(f"{path}:{len(lines)}: last line has no line end, record cut short")

    # Check the header
    names = lines[0].split()
    if names[0] != scale:
        raise ValueError(f"{path}: line 1 is not a header of vector names (wrdata needs wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a vector name (wrdata needs wr_singlescale)")
    for name in columns:
        if name not in names:
            raise ValueError(f"{path}: header has no column {name}")

    # Parse the rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields where the header has {len(names)}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise ValueError(f"{path}:{line_number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: record has a header but no samples")
    table = np.array(rows)

    # Reject NaN and infinity
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        first = int(np.argmin(finite))
        raise ValueError(f"{path}:{first + 2}: NaN or infinite value")

    return {name: table[:, names.index(name)] for name in [scale, *columns]}


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set and no record was named")
    return Path(folder)


def check_operating_point(folder):
    """Fail when the run's operating point fell back to a transient one.

    ngspice starts a transient op when gmin and source stepping both fail, and
    a run that starts from it can print a figure from a wrong state.
    """
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log}: simulator log not found")
    for line_number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if "Transient op started" in line:
            raise RuntimeError(f"{log}:{line_number}: the operating point fell back to a transient op")
