"""Long sweeps of the Verilog-A model at each corner, from the parameters that the model bench fitted there."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from aafmeas import model, response

POINTS = 200
START_HZ = 1e3
STOP_HZ = 100e6
BAND = (20, 40)
LIMIT_DB = 35


def measure(frequency, gain_db, nominal):
    """Attenuation from fc to 100 fc against the gain at the first point, and the rejection of a tone
    in the alias band against one at fc/10."""
    stop_frequency, attenuation = response.attenuation(frequency, gain_db, frequency[0], nominal, 100 * nominal)
    band_frequency, rejection = response.attenuation(frequency, gain_db, nominal / 10, BAND[0] * nominal,
                                                     BAND[1] * nominal)
    stop_worst, stop_where = _least(frequency, gain_db, frequency[0], 30 * nominal, 100 * nominal)
    band_worst, band_where = _least(frequency, gain_db, nominal / 10, BAND[0] * nominal, BAND[1] * nominal)
    low, at_tenth, at_thirty = response.gain_at(frequency, gain_db, [frequency[0], nominal / 10, 30 * nominal])
    figures = {"attenuation_30fc_db": float(low - at_thirty), "attenuation_min_db": stop_worst,
               "attenuation_min_hz": stop_where, "rejection_30fc_db": float(at_tenth - at_thirty),
               "rejection_min_db": band_worst, "rejection_min_hz": band_where}
    return figures, (stop_frequency, attenuation), (band_frequency, rejection)


def _least(frequency, gain_db, reference_hz, start, stop):
    """Least attenuation from start to stop against the gain at reference_hz, with both ends interpolated,
    since they seldom fall on the grid."""
    inside_frequency, inside = response.attenuation(frequency, gain_db, reference_hz, start, stop)
    reference, at_start, at_stop = response.gain_at(frequency, gain_db, [reference_hz, start, stop])
    order = np.argsort(np.concatenate([[start, stop], inside_frequency]), kind="stable")
    candidates = np.concatenate([[start, stop], inside_frequency])[order]
    values = np.concatenate([[reference - at_start, reference - at_stop], inside])[order]
    keep = np.concatenate([[True], np.diff(candidates) > 0])
    return response.worst(candidates[keep], values[keep])


def write_table(path, comment, frequency, columns):
    names = list(columns)
    rows = [",".join([f"{f:.8g}"] + [f"{columns[name][index]:.4f}" for name in names])
            for index, f in enumerate(frequency)]
    path.write_text(f"# {comment}\nfrequency_hz,{','.join(name + '_db' for name in names)}\n" + "\n".join(rows) + "\n")


def plot(path, curves, corners, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=90, sharey=True)
    for axis, selected in zip(axes, ("fast", "slow")):
        nominal = model.NOMINAL_HZ[selected]
        for corner in corners:
            frequency, attenuation = curves[selected][corner]
            axis.semilogx(frequency / nominal, attenuation, linewidth=1, label=corner)
        axis.axvspan(*BAND, color="0.9")
        axis.axhline(LIMIT_DB, color="0.3", linestyle="--", linewidth=0.8)
        axis.set_xlim(1, 100)
        axis.set_xlabel("frequency / nominal corner")
        axis.set_title(f"model, {selected} range", fontsize=9)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("attenuation (dB)")
    axes[1].legend(fontsize=7)
    figure.text(0.01, 0.01, command, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="folder of the model bench with one folder a corner")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--out", type=Path, default=Path("doc/sweeps"))
    parser.add_argument("--png", type=Path, default=Path("doc/model_sweeps.png"))
    args = parser.parse_args(argv)
    command = "make sweeps (python3 -m aafmeas.sweeps on the model bench of each corner)"

    try:
        args.out.mkdir(parents=True, exist_ok=True)
        summary, attenuation_curves, rejection_curves = [], {"fast": {}, "slow": {}}, {"fast": {}, "slow": {}}
        grid = None
        for corner in args.corners:
            folder = args.runs / corner
            record_path = folder / "parameters.json"
            if not record_path.is_file():
                raise ValueError(f"{record_path}: no such file (the model bench did not run at {corner})")
            record = json.loads(record_path.read_text())
            if record.get("corner") != corner:
                raise ValueError(f"{record_path}: holds corner {record.get('corner')}, not {corner}")
            data = model.run_model(model.Simulator(folder), record["ranges"], name="sweep", points=POINTS,
                                   start=START_HZ, stop=STOP_HZ)
            if grid is not None and not np.array_equal(grid, data["frequency"]):
                raise ValueError(f"{corner}: the sweep has other frequencies than the first corner's")
            grid = data["frequency"]
            for selected in ("fast", "slow"):
                figures, stop, band = measure(data["frequency"], data[selected], model.NOMINAL_HZ[selected])
                attenuation_curves[selected][corner] = stop
                rejection_curves[selected][corner] = band
                summary.append((corner, selected, figures))
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1

    comment = f"generated by {command}; figures of the Verilog-A model"
    for selected in ("fast", "slow"):
        for kind, curves in (("attenuation", attenuation_curves), ("alias_rejection", rejection_curves)):
            frequency = curves[selected][args.corners[0]][0]
            columns = {corner: curves[selected][corner][1] for corner in args.corners}
            write_table(args.out / f"{kind}_{selected}.csv", comment, frequency, columns)

    names = list(summary[0][2])
    lines = [f"# {comment}", "corner,range," + ",".join(names)]
    lines += [f"{corner},{selected}," + ",".join(f"{figures[name]:.6g}" for name in names)
              for corner, selected, figures in summary]
    (args.out / "summary.csv").write_text("\n".join(lines) + "\n")
    plot(args.png, attenuation_curves, args.corners, command)

    failed = 0
    for corner, selected, figures in summary:
        verdict = []
        for name in ("attenuation_30fc_db", "rejection_min_db"):
            if figures[name] < LIMIT_DB:
                verdict.append(f"{name} below {LIMIT_DB} dB")
                failed += 1
        print(f"{corner} {selected}: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items())
              + (f" ({'; '.join(verdict)})" if verdict else ""))
    print(f"sweeps: {len(summary)} corner-ranges, {failed} figures below {LIMIT_DB} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
