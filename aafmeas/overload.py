"""Recovery of the output after an input overload and after a range change while overloaded."""

import sys

import numpy as np

from aafmeas import function, waves

KINDS = {"recovery": 3}
COLUMNS = ["name", "start_s", "stop_s", "final_v", "drift_v", "recovery_us"]


def drift(time, out, start, end):
    """Change of out over the whole window at the slope of a straight line fitted to the window's tail."""
    tail = (time >= end - function.TAIL * (end - start)) & (time <= end)
    slope = np.polyfit(time[tail] - end, out[tail], 1)[0]
    return slope * (end - start)


def measure(folder):
    data = waves.read(folder / "overload.dat")
    time = waves.time(data)
    out = waves.voltage(data, "out")
    plan = waves.read_plan(folder / "recovery.txt", KINDS)
    if not plan:
        raise ValueError(f"{folder / 'recovery.txt'}: no recovery lines")

    rows, unsettled = [], []
    for _, name, (start, end, tolerance) in plan:
        try:
            final, recovery = function.settling(time, out, start, end, tolerance)
        except ValueError as error:
            raise ValueError(f"recovery {name}: {error}") from None
        moving = drift(time, out, start, end)
        rows.append({"name": name, "start_s": start, "stop_s": end, "final_v": final, "drift_v": moving,
                     "recovery_us": "" if recovery is None else recovery * 1e6})

        # an output clipped at the upper rail creeps towards its level for tens of microseconds
        if recovery is None:
            unsettled.append(f"{name}: out is more than {tolerance:g} V from {final:.6g} V "
                             f"in the last {function.TAIL:.0%} before {end:.9g} s")
        elif abs(moving) > tolerance:
            unsettled.append(f"{name}: out is still moving before {end:.9g} s, "
                             f"by {moving * 1e3:.3g} mV over the window at its slope there")
    return rows, unsettled


def main(argv=None):
    folder = waves.run_folder(argv, __doc__)
    rows = waves.checked_rows("overload", measure, folder, "overload_recovery.csv", COLUMNS, "recovery {}")
    if rows is None:
        return 1

    longest = max(rows, key=lambda row: row["recovery_us"])
    print(f"overload: longest recovery after {longest['name']}", file=sys.stderr)
    print(f"recovery_us = {longest['recovery_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
