"""Lookup in the gm/ID tables that scripts/gmid.py writes."""

import csv
from pathlib import Path

import numpy as np

COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth")


def load(path):
    """Rows of one table as {column: array}, sorted by length and then gate voltage."""
    path = Path(path)
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if not lines:
        raise ValueError(f"{path}: no table")
    reader = csv.reader(lines)
    header = next(reader)
    if tuple(header) != COLUMNS:
        raise ValueError(f"{path}: columns {header} are not {list(COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if len(row) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(row)} fields")
        rows.append([float(value) for value in row])
    data = np.array(rows)
    order = np.lexsort((data[:, 1], data[:, 0]))
    return {name: data[order, index] for index, name in enumerate(COLUMNS)}


def lengths(table):
    return sorted(set(table["l_um"].tolist()))


def at_gm_id(table, length_um, gm_id, column):
    """A column at the given gm/ID, for one of the table's lengths, interpolated on the strong-inversion side of the peak."""
    if column not in table:
        raise ValueError(f"no column {column!r}: {list(COLUMNS)}")
    if length_um not in lengths(table):
        raise ValueError(f"length {length_um} um is not in the table: {lengths(table)}")
    rows = table["l_um"] == length_um
    ratio, wanted = table["gm_id"][rows], table[column][rows]
    peak = int(np.argmax(ratio))
    ratio, wanted = ratio[peak:], wanted[peak:]
    if np.any(np.diff(ratio) > 0):
        raise ValueError(f"gm/ID does not fall steadily above its peak at L = {length_um} um")
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID {gm_id} is outside {ratio.min():.3g} to {ratio.max():.3g} at L = {length_um} um")
    # gm/ID falls as the gate voltage rises, so the arrays are reversed for np.interp
    return float(np.interp(gm_id, ratio[::-1], wanted[::-1]))


def width_um(table, length_um, gm_id, drain_current):
    """Width that carries the drain current at the given gm/ID."""
    return abs(drain_current) / at_gm_id(table, length_um, gm_id, "id_per_um")
