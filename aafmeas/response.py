"""AC data of the model and transistor decks: reading it, the -3 dB corner, attenuation and alias rejection."""

import re
from pathlib import Path

import numpy as np

PART = re.compile(r"(real|imag)\((.+)\)\Z")


def read(path):
    """Vectors of an AC wrdata file (wr_singlescale, wr_vecnames) as {name: array}, the frequency first.

    Columns named real(NAME) and imag(NAME) are joined into one complex vector NAME.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 2:
        raise ValueError(f"{path}: needs a header and a data row")
    names = rows[0]
    if names[0].lower() != "frequency":
        raise ValueError(f"{path}: the first column is {names[0]}, not frequency")
    if len(set(names)) != len(names) or len(names) < 2:
        raise ValueError(f"{path}: the header must name the frequency and distinct vectors")
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, the header names {len(names)}")
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a field is not a finite number")
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the frequency is not positive and rising")

    vectors = {"frequency": table[:, 0]}
    parts = {}
    for index, name in enumerate(names[1:], start=1):
        match = PART.match(name)
        if match:
            parts.setdefault(match.group(2), {})[match.group(1)] = table[:, index]
        else:
            vectors[name] = table[:, index]
    for name, pair in parts.items():
        if set(pair) != {"real", "imag"}:
            raise ValueError(f"{path}: {name} has no {'imag' if 'real' in pair else 'real'} part")
        vectors[name] = pair["real"] + 1j * pair["imag"]
    return vectors


def _check(frequency, gain_db):
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != gain_db.shape:
        raise ValueError("needs matching frequency and gain vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain_db))):
        raise ValueError("a frequency or gain is not a finite number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return frequency, gain_db


def gain_at(frequency, gain_db, wanted):
    """Gain at the wanted frequencies, interpolated in log frequency."""
    frequency, gain_db = _check(frequency, gain_db)
    wanted = np.asarray(wanted, dtype=float)
    if np.any(wanted < frequency[0] * (1 - 1e-9)) or np.any(wanted > frequency[-1] * (1 + 1e-9)):
        raise ValueError(f"{wanted} Hz lies outside the sweep from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return np.interp(np.log(wanted), np.log(frequency), gain_db)


def corner_hz(frequency, gain_db):
    """First frequency at which the gain falls 3 dB below its value at the first point of the sweep."""
    frequency, gain_db = _check(frequency, gain_db)
    level = gain_db[0] - 3
    below = np.flatnonzero(gain_db < level)
    if below.size == 0:
        raise ValueError(f"the gain never falls 3 dB below {gain_db[0]:.4g} dB up to {frequency[-1]:.6g} Hz")
    index = below[0]
    span = np.log(frequency[index - 1:index + 1])
    levels = gain_db[index - 1:index + 1]
    return float(np.exp(span[0] + (level - levels[0]) * (span[1] - span[0]) / (levels[1] - levels[0])))


def attenuation(frequency, gain_db, reference_hz, start, stop):
    """Frequencies from start to stop and the attenuation there against the gain at reference_hz."""
    frequency, gain_db = _check(frequency, gain_db)
    if not 0 < start < stop:
        raise ValueError(f"span {start:.6g} to {stop:.6g} Hz is empty")
    inside = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {start:.6g} to {stop:.6g} Hz")
    reference = gain_at(frequency, gain_db, reference_hz)
    return frequency[inside], reference - gain_db[inside]


def worst(frequency, attenuation_db):
    """Least attenuation and the frequency where it lies."""
    frequency, attenuation_db = _check(frequency, attenuation_db)
    index = int(np.argmin(attenuation_db))
    return float(attenuation_db[index]), float(frequency[index])
