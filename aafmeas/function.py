"""Alias rejection, passband gain and settling of the function bench."""

import sys

import numpy as np

from aafmeas import spectrum, waves

KINDS = {"window": 4, "change": 3}
TAIL = 0.05
COLUMNS = ["kind", "name", "start_s", "stop_s", "gain_pass_db", "gain_alias_db", "rejection_db", "final_v",
           "settle_us"]


def gain_db(time, signal, reference, frequency, start, stop):
    drive = abs(spectrum.tone(time, reference, frequency, start, stop))
    if drive == 0:
        raise ValueError(f"no input tone at {frequency:.6g} Hz")
    return 20 * np.log10(abs(spectrum.tone(time, signal, frequency, start, stop)) / drive)


def settling(time, out, change, end, tolerance):
    """Final value and settling time after a change, or None for the time if out is still moving in the tail."""
    waves.check_span(time, change, end)
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} V is not positive")

    inside = (time >= change) & (time <= end)
    span_time, span_out = time[inside], out[inside]
    tail = span_time >= end - TAIL * (end - change)
    if np.count_nonzero(tail) < 2:
        raise ValueError(f"fewer than two samples in the last {TAIL:.0%} of {change:.9g} to {end:.9g} s")
    tail_time, tail_out = span_time[tail], span_out[tail]
    final = np.sum((tail_out[1:] + tail_out[:-1]) * np.diff(tail_time)) / (2 * (tail_time[-1] - tail_time[0]))

    error = np.abs(span_out - final)
    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return final, 0.0
    last = outside[-1]
    if tail[last]:
        return final, None

    # the crossing is placed between the last sample outside and the next one
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    instant = span_time[last] + fraction * (span_time[last + 1] - span_time[last])
    return final, instant - change


def measure(folder):
    data = waves.read(folder / "function.dat")
    time = waves.time(data)
    signal_in, out = waves.voltage(data, "in"), waves.voltage(data, "out")
    plan = waves.read_plan(folder / "windows.txt", KINDS)
    if not any(kind == "window" for kind, _, _ in plan):
        raise ValueError(f"{folder / 'windows.txt'}: no window lines")
    if not any(kind == "change" for kind, _, _ in plan):
        raise ValueError(f"{folder / 'windows.txt'}: no change lines")

    rows, unsettled = [], []
    for kind, name, numbers in plan:
        try:
            if kind == "window":
                start, stop, passband, alias = numbers
                gain_pass = gain_db(time, out, signal_in, passband, start, stop)
                gain_alias = gain_db(time, out, signal_in, alias, start, stop)
                rows.append({"kind": kind, "name": name, "start_s": start, "stop_s": stop,
                             "gain_pass_db": gain_pass, "gain_alias_db": gain_alias,
                             "rejection_db": gain_pass - gain_alias})
            else:
                change, end, tolerance = numbers
                final, settle = settling(time, out, change, end, tolerance)
                rows.append({"kind": kind, "name": name, "start_s": change, "stop_s": end, "final_v": final,
                             "settle_us": "" if settle is None else settle * 1e6})
                if settle is None:
                    unsettled.append(f"{name} (out is more than {tolerance:g} V from {final:.6g} V "
                                     f"in the last {TAIL:.0%} before {end:.9g} s)")
        except ValueError as error:
            raise ValueError(f"{kind} {name}: {error}") from None
    return rows, unsettled


def main(argv=None):
    folder = waves.run_folder(argv, __doc__)
    rows = waves.checked_rows("function", measure, folder, "function_windows.csv", COLUMNS,
                              "change {} did not settle")
    if rows is None:
        return 1

    windows = [row for row in rows if row["kind"] == "window"]
    changes = [row for row in rows if row["kind"] == "change"]
    print(f"alias_rejection_db = {min(row['rejection_db'] for row in windows):.6g}")
    print(f"passband_db = {max((row['gain_pass_db'] for row in windows), key=abs):.6g}")
    print(f"settle_us = {max(row['settle_us'] for row in changes):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
