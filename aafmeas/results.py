"""Reading what signoff leaves: the configured rows, values.csv, report.json, printed figures and open items."""

import csv
import fnmatch
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WHERE = re.compile(r"(?P<corner>[a-z][a-z0-9_]*)(?P<at>(?: [a-z][a-z0-9_]*=[^\s,=]+)*)"
                   r"(?: sample (?P<sample>[1-9][0-9]*))?\Z")
STATISTIC = re.compile(r"(?P<corner>[a-z][a-z0-9_]*), (?P<statistic>[a-z0-9/]+) of (?P<count>[1-9][0-9]*) samples\Z")
FOLDER = re.compile(r"(?P<at>(?:_[a-z][a-z0-9]*_[^_\s]+)*?)(?:_sample_(?P<sample>[1-9][0-9]*))?\Z")
STRETCH = re.compile(r"stretch row (?P<name>[a-z][a-z0-9_]*), (?P<status>[a-z ]+?): ")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS = {"pass": "met", "fail": "unmet"}
STRETCH_STATUS = {"met": "met", "not met": "unmet", "unmet": "unmet"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass(frozen=True)
class Value:
    where: str
    corner: str
    at: str
    sample: int | None
    statistic: str | None
    count: int | None
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Config:
    path: Path
    corners: list
    rows: dict
    benches: dict
    library: dict
    own: list


@dataclass(frozen=True)
class Item:
    status: str
    text: str
    pending: str


@dataclass(frozen=True)
class Report:
    name: str
    verdict: str
    items: dict
    figures: dict


def is_number(text):
    return re.fullmatch(NUMBER, text) is not None


def _toml(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None


def read_config(path):
    """Corners, rows, benches and library of a configuration together with the files that it includes.

    Paths in a configuration are relative to the project's root, the folder above the configuration's own.
    """
    path = Path(path)
    root = path.resolve().parent.parent
    tables, seen = [], set()

    # included files first, so that the locked rows come ahead of the configuration's own
    def load(current):
        if current.resolve() in seen:
            raise ValueError(f"{current}: included twice")
        seen.add(current.resolve())
        table = _toml(current)
        include = table.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(root / name)
        tables.append((current, table))

    load(path)
    corners, rows, benches, library, own = [], {}, {}, {}, []
    for source, table in tables:
        for corner in table.get("corner", []):
            if not NAME.match(str(corner.get("name", ""))):
                raise ValueError(f"{source}: a corner has no lower-case name")
            if any(other["name"] == corner["name"] for other in corners):
                raise ValueError(f"{source}: corner {corner['name']} is defined twice")
            corners.append(corner)
        for row in table.get("spec", []):
            name = str(row.get("name", ""))
            if not NAME.match(name):
                raise ValueError(f"{source}: a row has no lower-case name")
            if name in rows:
                raise ValueError(f"{source}: row {name} is defined twice")
            figure = str(row.get("figure", ""))
            if not re.fullmatch(r"[a-z][a-z0-9_]*\.[a-z][a-z0-9_]*", figure):
                raise ValueError(f"{source}: row {name} has figure {figure!r}, not BENCH.NAME")
            rows[name] = row
            if source == path:
                own.append(name)
        for bench in table.get("bench", []):
            name = str(bench.get("name", ""))
            if not NAME.match(name) or name in benches:
                raise ValueError(f"{source}: bench {name!r} has no name or is defined twice")
            benches[name] = bench
        library.update(table.get("library", {}))
    if not corners:
        raise ValueError(f"{path}: no corner is defined")
    if not rows:
        raise ValueError(f"{path}: no row is defined")
    return Config(path, corners, rows, benches, library, own)


def configured_netlist(config):
    """What a configuration simulates for its cells: extracted where it names an extracted netlist."""
    library = config.library
    return "extracted" if library.get("extracted") and library.get("cells") else "schematic"


def parse_where(text, corners):
    """Corner, at, sample, statistic and sample count of a where field of values.csv."""
    match = STATISTIC.match(text)
    if match:
        corner, at, sample = match["corner"], "", None
        statistic, count = match["statistic"], int(match["count"])
    else:
        match = WHERE.match(text)
        if not match:
            raise ValueError(f"where {text!r} is neither a corner, a sample nor a statistic")
        corner, at = match["corner"], match["at"].strip()
        sample = int(match["sample"]) if match["sample"] else None
        statistic, count = None, None
    if corner not in corners:
        raise ValueError(f"where {text!r} names corner {corner}, which is not configured ({', '.join(corners)})")
    return corner, at, sample, statistic, count


def read_csv(path, header, hint=""):
    """Lines of a CSV file whose first line must be exactly the header given."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file{hint}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != header:
        raise ValueError(f"{path}: the header is not {','.join(header)}")
    return lines


def read_values(path, corners):
    """Values of spec/values.csv as {row: [Value]}, in the file's order."""
    path = Path(path)
    lines = read_csv(path, COLUMNS)
    if len(lines) < 2:
        raise ValueError(f"{path}: no values")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row, where, text, unit, netlist = fields
        if not NAME.match(row):
            raise ValueError(f"{path}: line {number}: {row!r} is not a row name")
        if not is_number(text) or not math.isfinite(float(text)):
            raise ValueError(f"{path}: line {number}: value {text!r} is not a number")
        if not netlist:
            raise ValueError(f"{path}: line {number}: no netlist")
        try:
            corner, at, sample, statistic, count = parse_where(where, corners)
        except ValueError as error:
            raise ValueError(f"{path}: line {number}: {error}") from None
        values.setdefault(row, []).append(Value(where, corner, at, sample, statistic, count, float(text), unit, netlist))
    return values


def read_report(path):
    """Verdict, rows and figures of a report.json; stretch rows take their status from the check's notes."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        name, verdict = report["name"], report["verdict"]
        spec = report["checks"]["spec"]
        entries, notes, figures = spec["items"], spec.get("notes", []), report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a report of signoff run ({error})") from None

    items = {}
    for entry in entries:
        if entry.get("name") == "corners":
            continue
        status = entry.get("status")
        if status not in STATUS:
            raise ValueError(f"{path}: row {entry.get('name')} has status {status!r}")
        items[entry["name"]] = Item(STATUS[status], entry.get("text", ""), entry.get("pending", ""))
    for note in notes:
        match = STRETCH.match(note)
        if not note.startswith("stretch row"):
            continue
        if not match or match["status"] not in STRETCH_STATUS:
            raise ValueError(f"{path}: note {note!r} gives a stretch row no known status")
        items[match["name"]] = Item(STRETCH_STATUS[match["status"]], note[match.end():], "")
    return Report(name, verdict, items, figures)


def read_pending(path):
    """Open items of a pending list as {key: reason}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    pending = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise ValueError(f"{path}: line {number}: {fields[0]} has no reason")
        if fields[0] in pending:
            raise ValueError(f"{path}: line {number}: {fields[0]} is listed twice")
        pending[fields[0]] = fields[1].strip()
    return pending


def pending_reason(pending, key):
    """Reason of the open item that covers key, exactly or through a * pattern, or None."""
    if key in pending:
        return pending[key]
    for pattern, reason in pending.items():
        if "*" in pattern and fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def printed(folder, name):
    """A figure that a run printed as 'name = number' (ngspice's 'at=' after a measure allowed) in post.log or run.log."""
    folder = Path(folder)
    logs = [folder / log for log in ("post.log", "run.log") if (folder / log).is_file()]
    if not logs:
        raise ValueError(f"{folder}: neither post.log nor run.log")
    line = re.compile(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})(?:\s+at=\s*{NUMBER})?\s*\Z")
    found = []
    for log in logs:
        for text in log.read_text(errors="replace").split("\n"):
            match = line.match(text)
            if match:
                found.append(float(match[1]))
            elif re.match(rf"\s*{re.escape(name)}\s*=", text):
                raise ValueError(f"{log}: {text.strip()!r} is not '{name} = number'")
    if not found:
        raise ValueError(f"{folder}: no line '{name} = number' in {' or '.join(log.name for log in logs)}")
    if len(found) > 1:
        raise ValueError(f"{folder}: {name} is printed {len(found)} times")
    if not math.isfinite(found[0]):
        raise ValueError(f"{folder}: {name} is not finite")
    return found[0]


def folder_where(name, corners):
    """Corner, at and sample of a run folder's name (slow_cold_vdd_3.6, typ_sample_4)."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            match = FOLDER.match(name[len(corner):])
            if match:
                pairs = re.findall(r"_([a-z][a-z0-9]*)_([^_\s]+)", match["at"])
                at = " ".join(f"{key}={value}" for key, value in pairs)
                return corner, at, int(match["sample"]) if match["sample"] else None
    raise ValueError(f"run folder {name} names no configured corner ({', '.join(corners)})")


def run_folders(run, bench, corners):
    """Run folders of one bench in a signoff output folder, as {folder name: path}, with no mismatch samples."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    found = {}
    for path in sorted(folder.iterdir()):
        if path.is_dir() and folder_where(path.name, corners)[2] is None:
            found[path.name] = path
    if not found:
        raise ValueError(f"{folder}: no run folder")
    return found


def read_sweep(path, first="frequency"):
    """Columns of a wrdata file whose first column is the frequency (or another swept quantity), as {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: needs a header and two data rows")
    names = rows[0]
    if names[0].lower() != first:
        raise ValueError(f"{path}: the first column is {names[0]}, not {first}")
    if len(names) < 2 or len({name.lower() for name in names}) != len(names):
        raise ValueError(f"{path}: the header must name {first} and distinct vectors")
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, the header names {len(names)}")
        for field in fields:
            if not is_number(field) or not math.isfinite(float(field)):
                raise ValueError(f"{path}: row {number}: {field!r} is not a finite number")
    table = np.array(rows[1:], dtype=float)
    if np.any(table[:, 0] <= 0) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {first} is not positive and rising")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(data, name, path):
    if name not in data:
        raise ValueError(f"{path}: no column {name} (the file holds {' '.join(data)})")
    return data[name]


def si_length(text):
    """A SPICE length such as 25.77u, in um."""
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a length")
    return float(match[1]) * SI[match[2]] / 1e-6


def device_area(path, models=("cap_cmim", "rppd")):
    """Count and drawn area (w times l, um2) of the instances of each model in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = []
    for text in path.read_text().split("\n"):
        text = text.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text)

    found = {model: [0, 0.0] for model in models}
    for number, text in enumerate(lines, start=1):
        words = text.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if "=" not in word and word in found), None)
        if model is None:
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in params or "l" not in params:
            raise ValueError(f"{path}: {words[0]} ({model}) has no w or no l")
        try:
            area = si_length(params["w"]) * si_length(params["l"])
        except ValueError as error:
            raise ValueError(f"{path}: {words[0]}: {error}") from None
        found[model][0] += 1
        found[model][1] += area
    for model, (count, _) in found.items():
        if count == 0:
            raise ValueError(f"{path}: no instance of {model}")
    return {model: (count, area) for model, (count, area) in found.items()}


def read_table(path):
    """A generated CSV file as (source line, [{column: text}]): its leading # line names the run that made it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    leading = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
    comments = [line[1:].strip() for line in lines[:leading]]
    body = lines[leading:]
    if any(line.startswith("#") for line in body):
        raise ValueError(f"{path}: a # line below the header")
    if not comments or not comments[0]:
        raise ValueError(f"{path}: no leading # line naming the run that made it")
    table = list(csv.reader(body))
    if len(table) < 2 or len(table[0]) < 2:
        raise ValueError(f"{path}: needs a header of two columns or more and a row")
    if len(set(table[0])) != len(table[0]):
        raise ValueError(f"{path}: the header repeats a column")
    if any(len(fields) != len(table[0]) or not all(fields) for fields in table[1:]):
        raise ValueError(f"{path}: a row has another number of fields than the header, or an empty one")
    return comments[0], [dict(zip(table[0], fields)) for fields in table[1:]]
