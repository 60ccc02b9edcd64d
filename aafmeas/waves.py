"""Reading what the benches write: ngspice wrdata files and window lists."""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


def read(path):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.

    Names are kept exactly as the header spells them, and the first one is the time.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise ValueError(f"{path}: empty file")

    header_line, names = numbered[0]
    if _is_number(names[0]):
        raise ValueError(f"{path}: line {header_line} holds numbers, not vector names (set wr_vecnames)")
    if names[0].lower() != "time":
        raise ValueError(f"{path}: the first column is {names[0]}, not time")
    if len(names) < 2:
        raise ValueError(f"{path}: the header names no vector besides time")
    if len({name.lower() for name in names}) != len(names):
        raise ValueError(f"{path}: the header repeats a name: {' '.join(names)}")
    rows = numbered[1:]
    if not rows:
        raise ValueError(f"{path}: no data rows")

    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        table = None
    if table is None or not np.all(np.isfinite(table)):
        for number, fields in rows:
            for field in fields:
                if not _is_number(field) or not np.isfinite(float(field)):
                    raise ValueError(f"{path}: line {number}: {field!r} is not a number")

    # ngspice prints 9 significant digits unless told otherwise, which makes
    # the short steps after a breakpoint collapse onto one printed time
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"{path}: time does not increase at line {rows[index + 1][0]} "
                         f"({table[index, 0]:.9g} s then {table[index + 1, 0]:.9g} s); "
                         "write the data with more digits (set numdgt=15)")
    return {name: table[:, index] for index, name in enumerate(names)}


def time(waves):
    return next(iter(waves.values()))


def check_span(time, start, stop):
    """Raise unless start..stop is a non-empty span inside the data."""
    if not stop > start:
        raise ValueError(f"span {start:.9g} to {stop:.9g} s is empty")

    # ngspice can end a run a rounding error short of its stop time
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(f"span {start:.9g} to {stop:.9g} s is outside the data ({time[0]:.9g} to {time[-1]:.9g} s)")


def voltage(waves, net):
    """Voltage of a net, whether the header spells it v(net) or net."""
    wanted = {f"v({net})".lower(), net.lower()}
    for name, values in waves.items():
        if name.lower() in wanted:
            return values
    raise ValueError(f"no vector for net {net} (neither v({net}) nor {net}); the data holds {' '.join(waves)}")


def read_plan(path, kinds):
    """Lines of a window list as [(kind, name, numbers)], where kinds maps each kind to its count of numbers.

    Blank lines and lines starting with # are skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    plan = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind not in kinds:
            raise ValueError(f"{path}: line {number}: unknown kind {kind!r} (expected {', '.join(kinds)})")
        if len(fields) != 2 + kinds[kind]:
            raise ValueError(f"{path}: line {number}: {kind} takes a name and {kinds[kind]} numbers")
        name = fields[1]
        if not NAME.match(name):
            raise ValueError(f"{path}: line {number}: {name!r} is not a lower-case name")
        if any(name == other for _, other, _ in plan):
            raise ValueError(f"{path}: line {number}: {name} is named twice")
        for field in fields[2:]:
            if not _is_number(field) or not np.isfinite(float(field)):
                raise ValueError(f"{path}: line {number}: {field!r} is not a number")
        plan.append((kind, name, [float(field) for field in fields[2:]]))
    return plan


def write_rows(path, columns, rows):
    """A measurement's rows as a CSV file beside the run's data."""
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows(rows)


def run_folder(argv, description):
    """The run folder of a post step: --dir, or $SIGNOFF_DIR, or the current folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "."))
    return parser.parse_args(argv).dir


def checked_rows(label, measure, folder, table, columns, unsettled="{} did not settle"):
    """Rows of a measurement that also lists what did not settle, written to table; None after printing why not."""
    try:
        rows, failed = measure(folder)
        write_rows(folder / table, columns, rows)
    except (OSError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return None
    for text in failed:
        print(f"{label}: {unsettled.format(text)}", file=sys.stderr)
    return None if failed else rows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
