"""Excursion and settling of the output through each range change with a DC input."""

import sys

import numpy as np

from aafmeas import function, overload, waves

KINDS = {"to_slow": 3, "to_fast": 3}
COLUMNS = ["kind", "name", "start_s", "stop_s", "excursion_v", "excursion_at_s", "final_v", "settle_us"]


def excursion(time, signal_in, out, start, end):
    """Largest |out - in| from start to end, with the instant where it occurs."""
    waves.check_span(time, start, end)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:.9g} to {end:.9g} s")
    error = np.abs(out[inside] - signal_in[inside])
    index = int(np.argmax(error))
    return float(error[index]), float(time[inside][index])


def measure(folder):
    data = waves.read(folder / "change.dat")
    time = waves.time(data)
    signal_in, out = waves.voltage(data, "in"), waves.voltage(data, "out")
    plan = waves.read_plan(folder / "changes.txt", KINDS)
    for kind in KINDS:
        if not any(line[0] == kind for line in plan):
            raise ValueError(f"{folder / 'changes.txt'}: no {kind} lines")

    rows, unsettled = [], []
    for kind, name, (start, end, tolerance) in plan:
        try:
            largest, instant = excursion(time, signal_in, out, start, end)
            final, settle = function.settling(time, out, start, end, tolerance)
        except ValueError as error:
            raise ValueError(f"{kind} {name}: {error}") from None
        rows.append({"kind": kind, "name": name, "start_s": start, "stop_s": end, "excursion_v": largest,
                     "excursion_at_s": instant, "final_v": final,
                     "settle_us": "" if settle is None else settle * 1e6})
        if settle is None:
            unsettled.append(f"{name}: out is more than {tolerance:g} V from {final:.6g} V "
                             f"in the last {function.TAIL:.0%} before {end:.9g} s")

        # a slow tail can stay inside the tolerance of its own mean
        moving = overload.drift(time, out, start, end)
        if abs(moving) > tolerance:
            unsettled.append(f"{name}: out is still moving before {end:.9g} s, "
                             f"by {moving * 1e3:.3g} mV over the window at its slope there")
    return rows, unsettled


def main(argv=None):
    folder = waves.run_folder(argv, __doc__)
    rows = waves.checked_rows("change", measure, folder, "changes.csv", COLUMNS, "{} did not settle")
    if rows is None:
        return 1

    for row in rows:
        print(f"change: {row['name']} excursion {row['excursion_v']:.4g} V at {row['excursion_at_s'] * 1e6:.4g} us, "
              f"settled in {row['settle_us']:.4g} us", file=sys.stderr)
    print(f"change_excursion_v = {max(row['excursion_v'] for row in rows):.6g}")
    print(f"change_settle_us = {max(row['settle_us'] for row in rows):.6g}")
    for kind in KINDS:
        chosen = [row for row in rows if row["kind"] == kind]
        print(f"{kind}_excursion_v = {max(row['excursion_v'] for row in chosen):.6g}")
        print(f"{kind}_settle_us = {max(row['settle_us'] for row in chosen):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
