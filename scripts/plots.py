#!/usr/bin/env python3
"""Plots of the datasheet, made from signoff's runs of the filter, with doc/plots.csv naming the run of each."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aafmeas import results, spectrum, waves  # noqa: E402

RANGES = ("fast", "slow")
HARMONICS = 9
COLOURS = {"typ": "black", "slow_cold": "tab:blue", "slow_hot": "tab:purple", "fast_cold": "tab:green",
           "fast_hot": "tab:red"}
SIZE = (7.0, 4.2)
DPI = 100


# reading

def corner_folders(run, bench, corners):
    """One run folder of the bench at each corner, and an error if a corner is missing."""
    folders = results.run_folders(run, bench, corners)
    missing = [corner for corner in corners if corner not in folders]
    if missing:
        raise ValueError(f"{Path(run) / 'spec' / bench}: no run at {', '.join(missing)}")
    return {corner: folders[corner] for corner in corners}


def range_curves(run, bench, corners, column):
    """{corner: {range: (frequency, column)}} from BENCH_fast.dat and BENCH_slow.dat of a bench's runs."""
    curves = {}
    for corner, folder in corner_folders(run, bench, corners).items():
        curves[corner] = {}
        for band in RANGES:
            path = folder / f"{bench}_{band}.dat"
            data = results.read_sweep(path)
            curves[corner][band] = (data["frequency"], results.column(data, column, path))
    return curves


def ac_curves(run, corners):
    return range_curves(run, "ac", corners, "gain")


def psrr_curves(run, corners):
    return range_curves(run, "psrr", corners, "rejection_db")


def model_curves(run, corners):
    """{corner: {range: (frequency, model dB, transistors dB)}} from model_ac.dat and transistor_RANGE.dat of the
    model bench's run folders, which share one frequency grid."""
    curves = {}
    for corner, folder in corner_folders(run, "model", corners).items():
        model = results.read_sweep(folder / "model_ac.dat")
        curves[corner] = {}
        for band in RANGES:
            path = folder / f"transistor_{band}.dat"
            transistors = results.read_sweep(path)
            gains = (results.column(model, band, folder / "model_ac.dat"), results.column(transistors, band, path))
            if len(transistors["frequency"]) != len(model["frequency"]) or not np.allclose(
                    transistors["frequency"], model["frequency"], rtol=1e-9):
                raise ValueError(f"{path}: the frequencies differ from those of {folder / 'model_ac.dat'}")
            curves[corner][band] = (model["frequency"],) + gains
    return curves


def function_runs(run, corners):
    """{corner: (time, in, out)} and the changes [(name, start, end)] shared by every function run."""
    runs, plans = {}, {}
    for corner, folder in corner_folders(run, "function", corners).items():
        data = waves.read(folder / "function.dat")
        runs[corner] = (waves.time(data), waves.voltage(data, "in"), waves.voltage(data, "out"))
        plan = waves.read_plan(folder / "windows.txt", {"window": 4, "change": 3})
        plans[corner] = [(name, numbers[0], numbers[1]) for kind, name, numbers in plan if kind == "change"]
    changes = next(iter(plans.values()))
    if not changes:
        raise ValueError(f"{run}: the function runs list no change")
    if any(plan != changes for plan in plans.values()):
        raise ValueError(f"{run}: the function runs do not share one list of changes")
    return runs, changes


def harmonic_levels(time, out, fundamental, start, stop, harmonics=HARMONICS):
    """Level of harmonics 2..harmonics against the fundamental, in dBc."""
    carrier = abs(spectrum.tone(time, out, fundamental, start, stop))
    if carrier < 1e-9:
        raise ValueError(f"no tone at {fundamental:.6g} Hz")
    levels = []
    for order in range(2, harmonics + 1):
        amplitude = abs(spectrum.tone(time, out, order * fundamental, start, stop))
        levels.append(20 * np.log10(amplitude / carrier) if amplitude > 0 else -np.inf)
    return np.array(levels)


def thd_spectra(run, corners):
    """{window: {corner: (fundamental, levels dBc)}} for the thd runs, which exist at the slow corners only."""
    folders = results.run_folders(run, "thd", corners)
    spectra = {}
    for corner, folder in folders.items():
        data = waves.read(folder / "thd.dat")
        time, out = waves.time(data), waves.voltage(data, "out")
        plan = waves.read_plan(folder / "thd_windows.txt", {"window": 3})
        if not plan:
            raise ValueError(f"{folder / 'thd_windows.txt'}: no window lines")
        for _, window, (start, stop, fundamental) in plan:
            spectra.setdefault(window, {})[corner] = (fundamental, harmonic_levels(time, out, fundamental, start, stop))
    return spectra


def run_command(run, given=None):
    """The command that made a run folder: given, or signoff run of the configuration that its report names."""
    if given:
        return given
    report = Path(run) / "report.json"
    if not report.is_file():
        raise ValueError(f"{run}: no report.json, so the command that made it must be given")
    return f"signoff run signoff/{results.read_report(report).name}.toml"


# drawing

def figure(title, run, rows=1, columns=1):
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, squeeze=False)
    fig.suptitle(title, fontsize=10)
    fig.text(0.5, 0.01, run, ha="center", va="bottom", fontsize=7, family="monospace")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 0.95))
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)


def plot_ac(curves, path, title, run):
    fig, axes = figure(title, run)
    axis = axes[0, 0]
    for corner, bands in curves.items():
        for band, style in zip(RANGES, ("-", "--")):
            frequency, gain = bands[band]
            axis.semilogx(frequency, gain, style, color=COLOURS.get(corner), linewidth=1,
                          label=f"{corner}" if band == "fast" else None)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-80, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, title="solid fast, dashed slow", title_fontsize=7)
    save(fig, path)


def plot_function(runs, changes, path, title, run):
    fig, axes = figure(title, run, 1, len(changes))
    for axis, (name, start, end) in zip(axes[0], changes):
        left = start - 0.1 * (end - start)
        for corner, (time, signal_in, out) in runs.items():
            inside = (time >= left) & (time <= end)
            axis.plot(time[inside] * 1e6, out[inside], color=COLOURS.get(corner), linewidth=0.8, label=corner)
        time, signal_in, _ = next(iter(runs.values()))
        inside = (time >= left) & (time <= end)
        axis.plot(time[inside] * 1e6, signal_in[inside], ":", color="grey", linewidth=0.8, label="in")
        axis.set_title(name.replace("_", " "), fontsize=8)
        axis.set_xlabel("time (us)")
        axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("out (V)")
    axes[0, -1].legend(fontsize=6)
    save(fig, path)


def plot_thd(spectra, path, title, run):
    fig, axes = figure(title, run, 1, len(spectra))
    orders = np.arange(2, HARMONICS + 1)
    for axis, (window, corners) in zip(axes[0], spectra.items()):
        width = 0.8 / len(corners)
        for index, (corner, (fundamental, levels)) in enumerate(corners.items()):
            shown = np.where(np.isfinite(levels), levels, -200)
            axis.bar(orders + (index - (len(corners) - 1) / 2) * width, shown + 200, width, bottom=-200,
                     color=COLOURS.get(corner), label=corner)
        axis.set_title(f"{window} range, {hertz(fundamental)} tone", fontsize=8)
        axis.set_xlabel("harmonic")
        axis.set_ylim(-180, 0)
        axis.set_xticks(orders)
        axis.grid(True, axis="y", linewidth=0.3)
    axes[0, 0].set_ylabel("level (dBc)")
    axes[0, -1].legend(fontsize=7)
    save(fig, path)


def plot_psrr(curves, path, title, run):
    fig, axes = figure(title, run, 1, 2)
    for axis, band in zip(axes[0], RANGES):
        for corner, bands in curves.items():
            frequency, rejection = bands[band]
            axis.semilogx(frequency, rejection, color=COLOURS.get(corner), linewidth=1, label=corner)
        axis.set_title(f"{band} range", fontsize=8)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("rejection (dB)")
    axes[0, -1].legend(fontsize=7)
    save(fig, path)


def plot_model(curves, path, title, run):
    fig, axes = figure(title, run, 1, 2)
    for axis, band in zip(axes[0], RANGES):
        for corner, bands in curves.items():
            frequency, model, transistors = bands[band]
            axis.semilogx(frequency, transistors, color=COLOURS.get(corner), linewidth=1, label=corner)
            axis.semilogx(frequency, model, "--", color=COLOURS.get(corner), linewidth=1)
        axis.set_title(f"{band} range, solid transistors, dashed model", fontsize=8)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-80, 5)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0, 0].set_ylabel("gain (dB)")
    axes[0, -1].legend(fontsize=7)
    save(fig, path)


def hertz(value):
    for factor, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= factor:
            return f"{np.format_float_positional(value / factor, precision=4, fractional=False, trim='-')} {unit}"
    return f"{np.format_float_positional(value, precision=4, fractional=False, trim='-')} Hz"


# the set of plots

def make(args):
    config = results.read_config(args.config)
    corners = [corner["name"] for corner in config.corners]
    kind = results.configured_netlist(config)
    aaf_run = run_command(args.aaf)
    made = []

    def record(name, subject, mark, run):
        made.append([name, subject, mark, run])

    plot_ac(ac_curves(args.ac, corners), args.doc / "ac.png",
            f"AC magnitude in both ranges ({kind})", run_command(args.ac, args.ac_command))
    record("ac.png", "AC magnitude in both ranges at every corner", kind, run_command(args.ac, args.ac_command))

    runs, changes = function_runs(args.aaf, corners)
    plot_function(runs, changes, args.doc / "function.png", f"Function bench around each change ({kind})", aaf_run)
    record("function.png", "Output of the function bench around power-up and each range change at every corner", kind, aaf_run)

    plot_thd(thd_spectra(args.aaf, corners), args.doc / "thd.png", f"Harmonics of a 1 Vpp tone at fc/10 ({kind})",
             aaf_run)
    record("thd.png", "Harmonics of the thd bench at the slow corners", kind, aaf_run)

    if "psrr" in config.benches:
        plot_psrr(psrr_curves(args.psrr, corners), args.doc / "psrr.png", f"Supply rejection ({kind})",
                  args.psrr_command)
        record("psrr.png", "Supply rejection in both ranges at every corner", kind, args.psrr_command)

    if "model" in config.benches:
        plot_model(model_curves(args.aaf, corners), args.doc / "model.png",
                   f"Model against transistors (model, {kind})", aaf_run)
        record("model.png", "AC magnitude of the model against the transistors", f"model and {kind}", aaf_run)
        sweeps = args.doc / "model_sweeps.png"
        if not sweeps.is_file():
            raise ValueError(f"{sweeps}: no such file (make sweeps draws it)")
        record(sweeps.name, "Attenuation of the model in both ranges at every corner", "model", "make sweeps")

    layout = args.doc / "aaf_core_layout.png"
    if not layout.is_file():
        raise ValueError(f"{layout}: no such file (make layout-png draws it)")
    record(layout.name, "Layout of aaf_core", "drawn", "make layout-png")

    with open(args.doc / "plots.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["file", "subject", "netlist", "run"])
        writer.writerows(made)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=Path("signoff/aaf.toml"))
    parser.add_argument("--aaf", type=Path, default=Path("build/signoff/aaf"), help="output folder of signoff run on the filter")
    parser.add_argument("--ac", type=Path, help="output folder holding the ac runs (default: that of --aaf)")
    parser.add_argument("--ac-command", help="command that made the --ac folder, if it holds no report.json")
    parser.add_argument("--psrr", type=Path, default=Path("build/signoff/psrr"), help="output folder of make psrr")
    parser.add_argument("--psrr-command", default="make psrr")
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    args.ac = args.ac or args.aaf

    try:
        make(args)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
