#!/usr/bin/env python3
"""Datasheet of the aaf filter, written from signoff's runs of signoff/aaf.toml and signoff/aaf_core.toml."""

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aafmeas import results, waves  # noqa: E402

PARAMETERS = {
    "function_typical": "Alias rejection, whole filter, typical corner",
    "function": "Alias rejection, whole filter",
    "fc_fast": "-3 dB corner, fast range",
    "fc_slow": "-3 dB corner, slow range",
    "peaking_fast": "Passband peaking, fast range",
    "peaking_slow": "Passband peaking, slow range",
    "peaking_fast_mismatch": "Passband peaking, fast range",
    "peaking_slow_mismatch": "Passband peaking, slow range",
    "attenuation_fast": "Attenuation at 30 MHz, fast range",
    "attenuation_slow": "Attenuation at 3 MHz, slow range",
    "ratio": "Range ratio, fc fast over fc slow",
    "ratio_mismatch": "Range ratio, fc fast over fc slow",
    "thd_fast": "THD, 1 Vpp at 100 kHz on 1.1 V, fast range",
    "thd_slow": "THD, 1 Vpp at 10 kHz on 1.1 V, slow range",
    "phase_margin": "Phase margin, follower into the load",
    "core_phase_margin": "Phase margin of aaf_core alone, follower into the load",
    "supply_current": "Supply current, load included",
    "noise_fast": "Output noise, 1 kHz to 1 MHz, fast range (estimated from .noise)",
    "offset": "Output offset, untrimmed",
    "model_fc_fast": "Model -3 dB corner against the transistors, fast range",
    "model_fc_slow": "Model -3 dB corner against the transistors, slow range",
    "plate_min": "Lowest floating bank plate voltage",
    "plate_min_falling_input": "Lowest floating bank plate voltage, input stepping 1.6 V to 0.6 V",
    "gate_max": "Largest gate-oxide voltage in aaf_core (function bench)",
    "gate_max_slow_3v6": "Largest gate-oxide voltage in aaf_core (function bench)",
    "gate_max_late_bias": "Largest gate-oxide voltage in aaf_core, ibias 10 us after vdd",
    "gate_max_late_bias_slow_3v6": "Largest gate-oxide voltage in aaf_core, ibias 10 us after vdd",
    "op_power_up_fast": "DC operating point against power-up, out - in, fast range",
    "op_power_up_slow": "DC operating point against power-up, out - in, slow range",
    "op_power_up_fast_mismatch": "DC operating point against power-up, out - in, fast range",
    "op_power_up_slow_mismatch": "DC operating point against power-up, out - in, slow range",
    "overload_plate_min": "Lowest floating bank plate voltage, input at and between the rails",
    "overload_gate_max": "Largest gate-oxide voltage in aaf_core, input at and between the rails",
}
QUALIFIERS = {"op_power_up_*": ("op_fallback", "The operating point reached only through ngspice's transient "
                                              "fallback stands open")}
SCALES = {"Hz": [(1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")]}
PSRR_FIGURES = ["10k", "100k", "1m", "10m", "worst"]
PSRR_LABELS = {"10k": "10 kHz", "100k": "100 kHz", "1m": "1 MHz", "10m": "10 MHz", "worst": "worst, 1 kHz to 100 MHz"}
GATE_ROWS = ["gate_max", "gate_max_slow_3v6", "gate_max_late_bias", "gate_max_late_bias_slow_3v6"]
PLOT_COLUMNS = ["file", "subject", "netlist", "run"]


@dataclass
class Inputs:
    config: results.Config
    values: dict
    report: results.Report
    aaf: Path
    core_config: results.Config
    core_values: dict
    core_report: results.Report
    pending: dict
    areas: dict
    plots: dict
    psrr: Path | None
    sweeps: Path | None
    rating: Path | None


# numbers and units

def number(value, digits=4):
    """A measured value to four significant digits, never in exponent form."""
    if not np.isfinite(value):
        raise ValueError(f"{value} is not a finite number")
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - int(np.floor(np.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def setting(value):
    """A number of the configuration, written as short as it reads there."""
    return np.format_float_positional(float(f"{float(value):.12g}"), trim="-")


def scale(unit, values):
    """Factor and unit in which a row's values are written."""
    if unit not in SCALES or not values:
        return 1.0, unit
    largest = max(abs(value) for value in values)
    for factor, name in SCALES[unit]:
        if largest >= factor:
            return factor, name
    return SCALES[unit][-1]


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row, factor, unit):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return with_unit(f"{setting(low / factor)} to {setting(high / factor)}", unit)
    if low is not None:
        return with_unit(f"at least {setting(low / factor)}", unit)
    if high is not None:
        return with_unit(f"at most {setting(high / factor)}", unit)
    return ""


# summaries of a row's values

@dataclass(frozen=True)
class Summary:
    least: float
    least_where: str
    greatest: float
    greatest_where: str
    typ: float | None
    wheres: list
    unit: str


def corner_summary(values, typical="typ", pick=None):
    """Least, greatest and typical value over the corner runs of a row (no samples, no statistic).

    A bench that prints a figure once for each of its runs gives several values at typ; pick (min or max)
    then chooses the one that stands nearest the row's limit.
    """
    chosen = [value for value in values if value.sample is None and value.statistic is None]
    if not chosen:
        raise ValueError("no value at a corner")
    check_units(chosen)
    least = min(chosen, key=lambda value: value.value)
    greatest = max(chosen, key=lambda value: value.value)
    middle = [value.value for value in chosen if value.corner == typical and not value.at]
    if len(middle) > 1 and pick is None:
        raise ValueError(f"more than one value at {typical}")
    return Summary(least.value, least.where, greatest.value, greatest.where,
                   (middle[0] if len(middle) == 1 else pick(middle)) if middle else None, [value.where for value in chosen], chosen[0].unit)


@dataclass(frozen=True)
class Spread:
    count: int
    least: float
    mean: float
    greatest: float
    corners: list
    unit: str


def mismatch_summary(values):
    """Sample count, least, mean and greatest value over the mismatch samples of a row."""
    chosen = [value for value in values if value.sample is not None]
    if not chosen:
        raise ValueError("no mismatch sample")
    check_units(chosen)
    numbers = [value.value for value in chosen]
    keys = [(value.where.rsplit(" sample ", 1)[0], value.sample) for value in chosen]
    if len(set(keys)) != len(keys):
        raise ValueError("a mismatch sample is given twice")
    corners = sorted({value.corner for value in chosen})
    return Spread(len(chosen), min(numbers), float(np.mean(numbers)), max(numbers), corners, chosen[0].unit)


@dataclass(frozen=True)
class Statistic:
    name: str
    count: int
    corner: str
    low: float
    high: float
    unit: str


def statistic_summary(values):
    """mean - 3 sigma and mean + 3 sigma of a row with statistic 3sigma, which signoff gives as two values."""
    chosen = [value for value in values if value.statistic is not None]
    if not chosen:
        raise ValueError("no statistic")
    check_units(chosen)
    if {value.statistic for value in chosen} != {"3sigma"}:
        raise ValueError(f"statistic {chosen[0].statistic} is not 3sigma")
    if len(chosen) != 2 or len({(value.corner, value.count) for value in chosen}) != 1:
        raise ValueError(f"3sigma needs two values, mean - 3 sigma and mean + 3 sigma, of one corner, not {len(chosen)}")
    low, high = sorted(value.value for value in chosen)
    return Statistic("3sigma", chosen[0].count, chosen[0].corner, low, high, chosen[0].unit)


def check_units(values):
    units = {value.unit for value in values}
    if len(units) != 1:
        raise ValueError(f"values in more than one unit: {', '.join(sorted(units))}")


def netlist_mark(bench, values, config):
    """model, schematic or extracted, from the bench and the netlist column of values.csv."""
    if bench == "model":
        return "model"
    marks = set()
    for value in values:
        if value.netlist == "configured":
            marks.add(results.configured_netlist(config))
        elif value.netlist in ("layout", "extracted"):
            marks.add("extracted")
        elif value.netlist == "schematic":
            marks.add("schematic")
        else:
            raise ValueError(f"netlist {value.netlist!r} is neither configured, layout, extracted nor schematic")
    if len(marks) != 1:
        raise ValueError(f"values from more than one kind of netlist: {', '.join(sorted(marks))}")
    return marks.pop()


def conditions(wheres, corners):
    """Where a row was run, in words: every corner, or the corners and the extra settings."""
    groups = {}
    for where in wheres:
        corner, at, _, _, _ = results.parse_where(where, corners)
        groups.setdefault(at, []).append(corner)
    parts = []
    for at, names in groups.items():
        text = "every corner" if sorted(names) == sorted(corners) else ", ".join(names)
        parts.append(f"{text} at {at.replace('=', ' = ')} V" if at.startswith("vdd=") else
                     f"{text} at {at}" if at else text)
    return "; ".join(parts)


def status_text(name, inputs, report=None):
    report = report or inputs.report
    item = report.items.get(name)
    if item is None:
        raise ValueError(f"row {name} has no status in the report of {report.name}")
    if item.status == "met":
        return "met"
    reason = item.pending or results.pending_reason(inputs.pending, f"{report.name}:spec:{name}")
    return f"open: {reason}" if reason else "unmet"


def folder_text(name, corners):
    corner, at, _ = results.folder_where(name, corners)
    return where_text(f"{corner} {at}".strip())


def where_text(where):
    """A where field of values.csv for a reader: slow_cold vdd=3.6 becomes slow_cold, vdd = 3.6 V."""
    text = re.sub(r" vdd=(\S+)", r", vdd = \1 V", where)
    return re.sub(r" ([a-z][a-z0-9_]*)=(\S+)", r", \1 = \2", text)


# the runs

def run_command(report):
    return f"`signoff run signoff/{report.name}.toml`"


def read_inputs(args):
    config = results.read_config(args.config)
    corners = [corner["name"] for corner in config.corners]
    report = results.read_report(args.aaf / "report.json")
    if report.name != config.path.stem:
        raise ValueError(f"{args.aaf}: the report is of {report.name}, not {config.path.stem}")
    values = results.read_values(args.aaf / "spec" / "values.csv", corners)
    core_config = results.read_config(args.core_config)
    core_report = results.read_report(args.core / "report.json")
    if core_report.name != core_config.path.stem:
        raise ValueError(f"{args.core}: the report is of {core_report.name}, not {core_config.path.stem}")
    core_values = results.read_values(args.core / "spec" / "values.csv", corners)
    pending = results.read_pending(args.pending)
    areas = results.device_area(args.cells)
    plots = read_plots(args.doc)

    psrr = args.psrr if "psrr" in config.benches else None
    sweeps = args.sweeps if "model" in config.benches else None
    rating = args.rating if "rating" in config.benches else None
    return Inputs(config, values, report, args.aaf, core_config, core_values, core_report, pending, areas, plots, psrr,
                  sweeps, rating)


def read_plots(doc):
    """The plots that scripts/plots.py made, as {file: (subject, netlist, run)}, each checked to exist."""
    path = Path(doc) / "plots.csv"
    lines = results.read_csv(path, PLOT_COLUMNS, " (make plots writes it)")
    plots = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(PLOT_COLUMNS) or not all(fields):
            raise ValueError(f"{path}: line {number} does not hold {len(PLOT_COLUMNS)} filled fields")
        if not (Path(doc) / fields[0]).is_file():
            raise ValueError(f"{path}: line {number}: {Path(doc) / fields[0]} is missing")
        plots[fields[0]] = tuple(fields[1:])
    return plots


def plot(inputs, name):
    if name not in inputs.plots:
        raise ValueError(f"plot {name} is not in doc/plots.csv; run make plots")
    subject, netlist, run = inputs.plots[name]
    return [f"![{subject}]({name})", "", f"{subject}, {netlist}, from `{run}`.", ""]


def row_values(inputs, name, values=None):
    values = inputs.values if values is None else values
    if name not in values:
        raise ValueError(f"row {name} has no value in values.csv")
    return values[name]


# sections

def design():
    return [
        "aaf is a second-order anti-aliasing filter for the switched-capacitor telemetry ADC of a multi-phase buck "
        "controller, delivered as a hard IP block on IHP SG13G2. It is a unity-gain Sallen-Key low-pass with equal "
        "resistors (R1 = R2, rppd) and a feedback capacitor twice the grounded one (C1 = 2 C2, cap_cmim), so Q is "
        "1/sqrt(2) whatever the absolute values and the -3 dB corner is 1 / (2 pi sqrt(2) R C2).",
        "",
        "The pin `fast` selects the range. With `fast` high the corner is 1 MHz. With `fast` low a capacitor bank "
        "of nine times the base capacitance is switched onto each capacitor from its low-impedance side, and the "
        "corner falls to 100 kHz. The resistors are never switched. Every transistor is sg13_hv, and the amplifier "
        "is a PMOS-input stage with a class-AB push-pull output and Miller compensation.",
        "",
    ]


def pins():
    return [
        "## Pins",
        "",
        "| Pin | Direction | Description |",
        "|---|---|---|",
        "| vdd | supply | 3.0 to 3.6 V |",
        "| vss | ground | |",
        "| in | input | signal, 0.6 to 1.6 V in normal use, 1.1 V centre |",
        "| out | output | drives 10 kOhm in parallel with 20 pF to vss |",
        "| ibias | input | 10 uA pushed into the pin from an outside source; the pin is a diode-connected NMOS; without it the filter is powered down, with out held low and the output stage off |",
        "| fast | input | CMOS level on vdd; high selects 1 MHz, low selects 100 kHz |",
        "",
    ]


def operating(inputs):
    lines = [
        "## Operating conditions",
        "",
        "| Parameter | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        "| Supply vdd | 3.0 | 3.3 | 3.6 | V |",
        "| Temperature | -40 | 27 | 125 | C |",
        "| Input level in normal use | 0.6 | 1.1 | 1.6 | V |",
        "| Load on out | | 10 kOhm in parallel with 20 pF | | |",
        "| Bias current into ibias | | 10 | | uA |",
        "| `fast` low, high | vss | | vdd | V |",
        "",
        "The figures below are taken at these corners, with 10 ns edges on `fast` through 1 kOhm, the input "
        "through 50 Ohm and 2 pF on ibias:",
        "",
        "| Corner | Transistors | vdd (V) | Temperature (C) | rppd and cap_cmim |",
        "|---|---|---|---|---|",
    ]
    for corner in inputs.config.corners:
        passives = corner.get("res", "typ")
        if corner.get("cap", passives) != passives:
            passives = f"{passives}, {corner['cap']}"
        lines.append(f"| {corner['name']} | {corner.get('process', '')} | {float(corner['vdd']):.1f} | "
                     f"{setting(corner['temp'])} | {passives} |")
    lines.append("")
    return lines


def corner_vdd(inputs, value):
    if value.at.startswith("vdd="):
        return float(value.at.split("=", 1)[1].split()[0])
    corner = next(corner for corner in inputs.config.corners if corner["name"] == value.corner)
    return float(corner["vdd"])


def ratings(inputs):
    aaf = run_command(inputs.report)
    top = max(float(corner["vdd"]) for corner in inputs.config.corners)
    names = [name for name in GATE_ROWS if name in inputs.config.rows]
    gates = [value for name in names for value in row_values(inputs, name)
             if value.sample is None and corner_vdd(inputs, value) == top]
    if not gates:
        raise ValueError(f"no gate-oxide value at {top} V")
    worst_gate = max(gates, key=lambda value: value.value)
    late = corner_summary(row_values(inputs, "gate_max_late_bias"), pick=max)

    supply = (f"Highest supply of the corners. At {setting(top)} V the largest gate-oxide voltage in aaf_core is "
              f"{number(worst_gate.value)} V ({where_text(worst_gate.where)}, rows {', '.join(names)}, {aaf}), against the "
              "3.3 V rating of sg13_hv gate oxide. A higher supply was not characterised.")

    if "overload" in inputs.config.benches:
        plate = corner_summary(row_values(inputs, "overload_plate_min"))
        gate = corner_summary(row_values(inputs, "overload_gate_max"))
        overload = (f"With the input held at each rail and stepping rail to rail across both range changes at "
                    f"{setting(top)} V, the lowest bank plate is {number(plate.least)} V ({where_text(plate.least_where)}) "
                    f"and the largest gate-oxide voltage {number(gate.greatest)} V ({where_text(gate.greatest_where)}), rows "
                    f"overload_plate_min and overload_gate_max, {aaf}.")
    else:
        reason = results.pending_reason(inputs.pending, "overload_bench")
        if reason is None:
            raise ValueError("the overload bench is neither configured nor open in signoff/pending")
        overload = f"The input at the rails with vdd up was not characterised: {reason}."
    signal = (f"A power-up with the input already at 1.1 V is run by the powerup and function benches ({aaf}). "
              f"{overload} {input_rating(inputs)}")

    fast = ("The function bench drives `fast` between vss and vdd through 1 kOhm with 10 ns edges, and the "
            "powerup bench lets it rise with vdd, with the gate-oxide rows above met at every corner. `fast` beyond "
            "the supply, or high while vdd is off, was not characterised.")
    bias = (f"ibias arriving 10 us after vdd gives a largest gate-oxide voltage of {number(late.greatest)} V "
            f"({late.greatest_where}, row gate_max_late_bias, {aaf}). Each NMOS leg of the bias is cascoded from "
            "0.9 of vdd, so the filter may be powered with ibias absent. Other currents and any voltage forced on "
            "the pin were not characterised.")
    return [
        "## Absolute maximum ratings",
        "",
        "| Parameter | Rating | Basis |",
        "|---|---|---|",
        f"| Supply vdd | vss to {setting(top)} V | {supply} |",
        f"| Input in | vss - 0.3 V to vdd + 0.3 V, also while vdd is off or ramping | {signal} |",
        f"| Range pin fast | vss to vdd | {fast} |",
        f"| Bias ibias | 10 uA into the pin, before or after vdd | {bias} |",
        "| Output out | 10 kOhm in parallel with 20 pF, or lighter | A shorted or heavier load was not characterised. |",
        "| Temperature | -40 to 125 C | The corners' range. Beyond it was not characterised. |",
        "",
    ]


def input_rating(inputs):
    """The rating bench: the input at vdd + 0.3 V and vss - 0.3 V through power-up and with vdd off."""
    if inputs.rating is None:
        reason = results.pending_reason(inputs.pending, "input_rating")
        if reason is None:
            raise ValueError("the rating bench is neither configured nor open in signoff/pending")
        return f"The input at the edges of its rating was not characterised: {reason}."
    corners = [corner["name"] for corner in inputs.config.corners]
    folders = results.run_folders(inputs.rating, "rating", corners)
    missing = sorted(set(corners) - {results.folder_where(name, corners)[0] for name in folders})
    if missing:
        raise ValueError(f"{Path(inputs.rating) / 'spec' / 'rating'}: no run at {', '.join(missing)}")
    gates = {name: results.printed(path, "gate_max_v") for name, path in folders.items()}
    plates = {name: results.printed(path, "plate_min_v") for name, path in folders.items()}
    gate = max(gates, key=gates.get)
    plate = min(plates, key=plates.get)
    text = (f"With the input at vdd + 0.3 V through a power-up in which ibias arrives 10 us late, a power-down and vdd "
            f"off, then at vss - 0.3 V with vdd off and through a second power-up, the largest gate-oxide voltage is "
            f"{number(gates[gate])} V ({folder_text(gate, corners)}) and the lowest bank plate {number(plates[plate])} V "
            f"({folder_text(plate, corners)}), from `make rating`.")
    reason = results.pending_reason(inputs.pending, "input_rating")
    if reason:
        text += f" This stands open: {reason}."
    return text


def typical_corner(config):
    names = [corner["name"] for corner in config.corners if corner.get("process") == "tt"]
    if len(names) != 1:
        raise ValueError(f"{config.path}: {len(names)} corners of typical transistors, not one")
    return names[0]


def open_line(inputs, name, row, columns):
    """A table line for a row that has no value yet and stands open."""
    status = status_text(name, inputs)
    if not status.startswith("open"):
        raise ValueError(f"row {name} has no value in values.csv and is not open")
    cells = [PARAMETERS.get(name, row.get("about", name))] + [""] * (columns - 4) + [status, "", run_command(inputs.report)]
    return "| " + " | ".join(cells) + " |"


def characteristic_line(inputs, name, row, values, report, suffix=""):
    if values is None:
        return open_line(inputs, name, row, 10)
    pick = min if row.get("min") is not None and row.get("max") is None else max
    summary = corner_summary(values, typical_corner(inputs.config), pick)
    factor, unit = scale(summary.unit, [value.value for value in values])
    single = len(summary.wheres) == 1
    typ = "" if summary.typ is None else number(summary.typ / factor)
    low = f"{number(summary.least / factor)} ({where_text(summary.least_where)})"
    high = f"{number(summary.greatest / factor)} ({where_text(summary.greatest_where)})"
    if single:
        if summary.typ is not None:
            low, high = "", ""
        elif row.get("max") is not None and row.get("min") is None:
            low = ""
        else:
            high = ""
    bench = row["figure"].split(".")[0]
    corners = [corner["name"] for corner in inputs.config.corners]
    return (f"| {PARAMETERS.get(name, row.get('about', name))} | {conditions(summary.wheres, corners)} | {low} | "
            f"{typ} | {high} | {unit} | {limit_text(row, factor, unit)} | {status_text(name, inputs, report)}{suffix} | "
            f"{netlist_mark(bench, values, inputs.config)} | {run_command(report)} |")


def grouped_rows(inputs):
    """Rows of the filter by section: corners, mismatch, stretch, and those of the model and overload benches."""
    groups = {"corners": [], "mismatch": [], "stretch": [], "model": [], "overload": []}
    for name, row in inputs.config.rows.items():
        bench = row["figure"].split(".")[0]
        if row.get("stretch"):
            groups["stretch"].append(name)
        elif bench in ("model", "overload"):
            groups[bench].append(name)
        elif row.get("samples"):
            groups["mismatch"].append(name)
        else:
            groups["corners"].append(name)
    return groups


def characteristics(inputs, groups):
    header = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Netlist | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    lines = [
        "## Electrical characteristics",
        "",
        "Extracted means that aaf_core is drawn and extracted (capacitance only, parallel fingers merged by "
        "`make pex`), while R1, R2, the capacitors, the banks and the wiring of aaf around the core are schematic "
        "with their estimated wiring, plate and shield capacitance. Min and Max name the corner where they occur.",
        "",
    ] + header
    project = [name for name in groups["corners"] if name in inputs.config.own]
    for name in groups["corners"]:
        if name in project:
            continue
        lines.append(characteristic_line(inputs, name, inputs.config.rows[name], inputs.values.get(name),
                                         inputs.report))
    for name, row in inputs.core_config.rows.items():
        values = row_values(inputs, name, inputs.core_values)
        lines.append(characteristic_line(inputs, name, row, values, inputs.core_report))
    lines += ["", plot_block(inputs, "ac.png"), "", plot_block(inputs, "thd.png"), ""]

    lines += ["### Device voltages and operating point", "",
              "These rows belong to the project rather than the specification. They hold the floating bank plates, "
              "the gate oxide of every device in aaf_core and the DC operating point of the whole filter.", ""]
    lines += header
    for name in project:
        lines.append(characteristic_line(inputs, name, inputs.config.rows[name], inputs.values.get(name),
                                         inputs.report))
    lines.append("")
    lines += qualifier_notes(inputs, project)
    return lines


def qualifier_notes(inputs, names):
    lines = []
    for pattern, (key, sentence) in QUALIFIERS.items():
        if any(fnmatch.fnmatchcase(name, pattern) for name in names):
            reason = results.pending_reason(inputs.pending, key)
            if reason:
                lines += [f"{sentence}: {reason}.", ""]
    return lines


def plot_block(inputs, name):
    return "\n".join(plot(inputs, name)).rstrip()


def mismatch(inputs, groups):
    lines = [
        "## Mismatch",
        "",
        "Mismatch runs fixed seeds, each sample one run of the whole filter.",
        "",
        "| Parameter | Corner | Samples | Min | Mean | Max | Unit | Limit | Status | Netlist | Run |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in groups["mismatch"]:
        row = inputs.config.rows[name]
        if name not in inputs.values:
            lines.append(open_line(inputs, name, row, 11))
            continue
        values = inputs.values[name]
        spread = mismatch_summary(values)
        if spread.count != row.get("samples"):
            raise ValueError(f"row {name} has {spread.count} samples, the configuration asks for {row['samples']}")
        factor, unit = scale(spread.unit, [value.value for value in values])
        lines.append(f"| {PARAMETERS.get(name, row.get('about', name))} | {', '.join(spread.corners)} | "
                     f"{spread.count} | {number(spread.least / factor)} | {number(spread.mean / factor)} | "
                     f"{number(spread.greatest / factor)} | {unit} | {limit_text(row, factor, unit)} | "
                     f"{status_text(name, inputs)} | {netlist_mark(row['figure'].split('.')[0], values, inputs.config)}"
                     f" | {run_command(inputs.report)} |")
    lines.append("")
    return lines


def stretch(inputs, groups):
    lines = [
        "## Stretch rows",
        "",
        "These rows are printed and gate nothing. The noise is estimated from .noise, and the offset is untrimmed "
        "and taken over the mismatch samples.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Netlist | Run |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in groups["stretch"]:
        row = inputs.config.rows[name]
        values = inputs.values.get(name)
        bench = row["figure"].split(".")[0]
        if values and any(value.statistic for value in values):
            spread = statistic_summary(values)
            if spread.count != row.get("samples"):
                raise ValueError(f"row {name} has {spread.count} samples, the configuration asks for {row.get('samples')}")
            factor, unit = scale(spread.unit, [spread.low, spread.high])
            status = status_text(name, inputs)
            lines.append(f"| {PARAMETERS.get(name, row.get('about', name))} | mean - 3 sigma, mean and mean + 3 sigma "
                         f"of {spread.count} samples at {spread.corner} | {number(spread.low / factor)} | "
                         f"{number((spread.low + spread.high) / 2 / factor)} | {number(spread.high / factor)} | {unit} | "
                         f"{limit_text(row, factor, unit)} | {status} (stretch) | "
                         f"{netlist_mark(bench, values, inputs.config)} | {run_command(inputs.report)} |")
        else:
            lines.append(characteristic_line(inputs, name, row, values, inputs.report, " (stretch)"))
    lines.append("")
    return lines


def settling(inputs):
    corners = [corner["name"] for corner in inputs.config.corners]
    folders = results.run_folders(inputs.aaf, "function", corners)
    order = {corner: index for index, corner in enumerate(corners)}
    folders = dict(sorted(folders.items(), key=lambda item: (order[results.folder_where(item[0], corners)[0]],
                                                             item[0])))
    figures = {name: results.printed(path, "settle_us") for name, path in folders.items()}
    changes = {}
    for name, path in folders.items():
        plan = waves.read_plan(path / "windows.txt", {"window": 4, "change": 3})
        changes[name] = [(change, numbers) for kind, change, numbers in plan if kind == "change"]
    if len({repr(change) for change in changes.values()}) != 1:
        raise ValueError("the function runs do not share one list of changes")
    steps = next(iter(changes.values()))
    tolerances = {numbers[2] for _, numbers in steps}
    if len(tolerances) != 1:
        raise ValueError("the changes of the function bench have different tolerances")
    names = ", ".join(change.replace("_", " ") for change, _ in steps)

    lines = [
        "## Range change settling",
        "",
        f"settle_us of the function bench is the longest time after each change ({names}) until out stays within "
        f"{setting(tolerances.pop() * 1e3)} mV of its final value. It has no row. Each run prints it in its post.log "
        f"({run_command(inputs.report)}).",
        "",
        "| Corner | vdd (V) | settle_us (us) |",
        "|---|---|---|",
    ]
    for name, value in figures.items():
        corner, at, _ = results.folder_where(name, corners)
        extra = dict(pair.split("=", 1) for pair in at.split())
        vdd = extra.pop("vdd", next(entry["vdd"] for entry in inputs.config.corners if entry["name"] == corner))
        if extra:
            raise ValueError(f"function run {name} is at {at}, which the table has no column for")
        lines.append(f"| {corner} | {float(vdd):.1f} | {number(value)} |")
    least = min(figures, key=figures.get)
    greatest = max(figures, key=figures.get)
    lines += ["", f"settle_us ranges from {number(figures[least])} us ({folder_text(least, corners)}) to "
              f"{number(figures[greatest])} us ({folder_text(greatest, corners)}).", "",
              plot_block(inputs, "function.png"), ""]
    return lines


def psrr(inputs):
    lines = ["## Supply rejection", ""]
    if inputs.psrr is None:
        reason = results.pending_reason(inputs.pending, "psrr_bench")
        if reason is None:
            raise ValueError("the psrr bench is neither configured nor open in signoff/pending")
        return lines + [f"Supply rejection was not characterised: {reason}.", ""]

    corners = [corner["name"] for corner in inputs.config.corners]
    folders = results.run_folders(inputs.psrr, "psrr", corners)
    missing = [corner for corner in corners if corner not in folders]
    if missing:
        raise ValueError(f"{inputs.psrr}: no psrr run at {', '.join(missing)}")
    lines += [
        "Rejection is the ratio of a small signal on vdd to what reaches out, in positive dB, with the input held "
        "at 1.1 V. It has no row in the specification.",
        "",
        "| Range | Frequency | Min | Typ | Max | Unit | Netlist | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for band in ("fast", "slow"):
        for point in PSRR_FIGURES:
            name = f"psrr_{band}_{point}_db"
            found = {corner: results.printed(folders[corner], name) for corner in corners}
            least = min(found, key=found.get)
            greatest = max(found, key=found.get)
            lines.append(f"| {band} | {PSRR_LABELS[point]} | {number(found[least])} ({least}) | "
                         f"{number(found['typ']) if 'typ' in found else ''} | {number(found[greatest])} ({greatest}) | "
                         f"dB | {results.configured_netlist(inputs.config)} | "
                         "`make psrr` |")
    lines += ["", plot_block(inputs, "psrr.png"), ""]
    return lines


def overload(inputs, groups):
    lines = ["## Input overload", ""]
    if "overload" not in inputs.config.benches:
        reason = results.pending_reason(inputs.pending, "overload_bench")
        if reason is None:
            raise ValueError("the overload bench is neither configured nor open in signoff/pending")
        return lines + [f"Input overload was not characterised: {reason}.", ""]

    header = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Netlist | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    lines += header
    for name in groups["overload"]:
        lines.append(characteristic_line(inputs, name, inputs.config.rows[name], inputs.values.get(name),
                                         inputs.report))
    corners = [corner["name"] for corner in inputs.config.corners]
    folders = results.run_folders(inputs.aaf, "overload", corners)
    recovery = {name: results.printed(path, "recovery_us") for name, path in folders.items()}
    least = min(recovery, key=recovery.get)
    greatest = max(recovery, key=recovery.get)
    lines += ["", f"The output recovers within {number(recovery[greatest])} us ({folder_text(greatest, corners)}) of "
              f"the end of an overload or a range change while overloaded, and within {number(recovery[least])} us "
              f"at best ({folder_text(least, corners)}). "
              f"recovery_us has no row and is printed by each run of the overload bench ({run_command(inputs.report)}).",
              ""]
    return lines


def model(inputs, groups):
    lines = ["## Model", ""]
    if "model" not in inputs.config.benches:
        reasons = []
        for name in groups["model"]:
            reason = results.pending_reason(inputs.pending, f"{inputs.report.name}:spec:{name}")
            if reason is None:
                raise ValueError(f"row {name} has no model bench and is not open in signoff/pending")
            reasons.append(reason)
        lines.append("The rows that compare the model with the transistors stand open:")
        lines.append("")
        lines += [f"- {name}: {reason}." for name, reason in zip(groups["model"], reasons)]
        return lines + [""]

    lines += ["The Verilog-A model takes its parameters from block runs at each corner and is compared with the "
              "transistors on the -3 dB corner of each range.", "",
              "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Netlist | Run |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name in groups["model"]:
        lines.append(characteristic_line(inputs, name, inputs.config.rows[name], inputs.values.get(name),
                                         inputs.report))
    lines += ["", plot_block(inputs, "model.png"), ""]
    lines += sweeps(inputs)
    reason = results.pending_reason(inputs.pending, "model_dr5_run")
    if reason:
        lines += [f"The run with the fast-range node capacitance and the switch resistance set to zero stands open: "
                  f"{reason}.", ""]
    else:
        lines += ["With the fast-range node capacitance at X and Y and the switch resistance set to zero, the model "
                  "misses the fast corner by more than 5% at every corner (`make model-dr5`, recorded in "
                  "doc/notes/model-dr5.md), so those terms carry the agreement above.", ""]
    return lines


SWEEP_COLUMNS = ("corner", "range", "attenuation_30fc_db", "attenuation_min_db", "attenuation_min_hz",
                 "rejection_min_db", "rejection_min_hz")


def sweeps(inputs):
    """The summary of the long sweeps on the model, doc/sweeps/summary.csv, as a table of both ranges at each corner."""
    path = Path(inputs.sweeps) / "summary.csv"
    source, rows = results.read_table(path)
    missing = [name for name in SWEEP_COLUMNS if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    corners = [corner["name"] for corner in inputs.config.corners]
    found = {(row["corner"], row["range"]): row for row in rows}
    lines = ["### Sweeps on the model", "",
             f"Attenuation against the gain at 1 kHz from fc to 100 fc, and alias rejection of a tone from 20 fc to "
             f"40 fc against one at fc/10, on the model at 200 points a decade. Every figure here is model. "
             f"The table is read from doc/sweeps/summary.csv, which says: {source}.",
             "", "| Corner | Range | Attenuation at 30 fc (dB) | Least attenuation, 30 fc to 100 fc (dB) | "
             "Least rejection, 20 fc to 40 fc (dB) |", "|---|---|---|---|---|"]
    for corner in corners:
        for band in ("fast", "slow"):
            row = found.get((corner, band))
            if row is None:
                raise ValueError(f"{path}: no row for {corner} in the {band} range")
            try:
                figures = [float(row[name]) for name in SWEEP_COLUMNS[2:]]
            except ValueError:
                raise ValueError(f"{path}: a figure of {corner}, {band} range is not a number") from None
            attenuation, least, least_hz, rejection, rejection_hz = figures
            lines.append(f"| {corner} | {band} | {number(attenuation)} | {number(least)} at {hertz(least_hz)} | "
                         f"{number(rejection)} at {hertz(rejection_hz)} |")
    lines += ["", plot_block(inputs, "model_sweeps.png"), ""]
    return lines


def hertz(value):
    for factor, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= factor:
            return f"{number(value / factor)} {unit}"
    return f"{number(value)} Hz"


def area(inputs):
    figure = inputs.core_report.figures.get("aaf_core.area_um2")
    if not isinstance(figure, (int, float)):
        raise ValueError("the report of aaf_core holds no figure aaf_core.area_um2")
    (mim_count, mim), (rppd_count, rppd) = inputs.areas["cap_cmim"], inputs.areas["rppd"]
    total = figure + mim + rppd
    return [
        "## Area",
        "",
        "| Part | Area (um2) | Source |",
        "|---|---|---|",
        f"| aaf_core, drawn | {figure:,.0f} | signoff's figure, {run_command(inputs.core_report)} |",
        f"| cap_cmim of aaf, {mim_count} instances | {mim:,.0f} | estimate, w times l of cells/aaf.spice |",
        f"| rppd of aaf, {rppd_count} segments | {rppd:,.0f} | estimate, w times l of cells/aaf.spice |",
        f"| whole filter | {total:,.0f} | estimate, the sum of the above |",
        "",
        "The estimate of the whole filter counts plate and body area only. It leaves out spacing, the Metal1 shield "
        "margin, resistor heads and the wiring between the parts, which are not drawn yet.",
        "",
        plot_block(inputs, "aaf_core_layout.png"),
        "",
    ]


def write(inputs):
    groups = grouped_rows(inputs)
    lines = ["# aaf datasheet", "",
             "Generated by `make datasheet` (scripts/datasheet.py) from the runs that each table names; edit the "
             "generator, not this file.", ""]
    lines += design()
    lines += pins()
    lines += operating(inputs)
    lines += ratings(inputs)
    lines += characteristics(inputs, groups)
    lines += mismatch(inputs, groups)
    lines += stretch(inputs, groups)
    lines += settling(inputs)
    lines += psrr(inputs)
    lines += overload(inputs, groups)
    lines += model(inputs, groups)
    lines += area(inputs)
    text = "\n".join(lines).rstrip() + "\n"
    while "\n\n\n" in text:
        text = text.replace("\n\n\n", "\n\n")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/aaf.toml"))
    parser.add_argument("--core-config", type=Path, default=Path("signoff/aaf_core.toml"))
    parser.add_argument("--aaf", type=Path, default=Path("build/signoff/aaf"), help="output folder of signoff run on the filter")
    parser.add_argument("--core", type=Path, default=Path("build/signoff/aaf_core"), help="output folder of signoff run on aaf_core")
    parser.add_argument("--psrr", type=Path, default=Path("build/signoff/psrr"), help="output folder of make psrr")
    parser.add_argument("--sweeps", type=Path, default=Path("doc/sweeps"))
    parser.add_argument("--rating", type=Path, default=Path("build/signoff/rating"), help="output folder of make rating")
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--cells", type=Path, default=Path("cells/aaf.spice"))
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="folder of the plots and plots.csv")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)

    try:
        text = write(read_inputs(args))
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
