"""Supply current and out while ibias is absent, and the return of out to the input once ibias flows again."""

import sys

import numpy as np

from aafmeas import waves

KINDS = {"absent": 2, "return": 3}
TAIL = 0.05
LEVELS = ("low", "high")


def current(data, source):
    """Current that a supply source delivers, from ngspice's i(source) vector, which is negative when it supplies."""
    wanted = f"i({source})".lower()
    for name, values in data.items():
        if name.lower() == wanted:
            return -values
    raise ValueError(f"no vector i({source}); the data holds {' '.join(data)}")


def mean(time, values, start, stop):
    waves.check_span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples from {start:.9g} to {stop:.9g} s")
    span_time, span = time[inside], values[inside]
    return np.sum((span[1:] + span[:-1]) * np.diff(span_time)) / (2 * (span_time[-1] - span_time[0]))


def peak(time, values, start, stop):
    waves.check_span(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample from {start:.9g} to {stop:.9g} s")
    return float(np.max(values[inside]))


def return_time(time, out, signal_in, start, end, tolerance):
    """Time from start until out stays within tolerance of the input, or None if it is still outside in the tail."""
    waves.check_span(time, start, end)
    if not tolerance > 0:
        raise ValueError(f"tolerance {tolerance} V is not positive")
    inside = (time >= start) & (time <= end)
    span_time = time[inside]
    error = np.abs(out[inside] - signal_in[inside])
    tail = span_time >= end - TAIL * (end - start)
    if np.count_nonzero(tail) < 2:
        raise ValueError(f"fewer than two samples in the last {TAIL:.0%} of {start:.9g} to {end:.9g} s")

    outside = np.flatnonzero(error > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if tail[last]:
        return None

    # the crossing is placed between the last sample outside and the next one
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return span_time[last] + fraction * (span_time[last + 1] - span_time[last]) - start


def measure(folder):
    plan = waves.read_plan(folder / "bias_windows.txt", KINDS)
    for kind in KINDS:
        if not any(entry[0] == kind for entry in plan):
            raise ValueError(f"{folder / 'bias_windows.txt'}: no {kind} lines")

    rows = []
    for level in LEVELS:
        data = waves.read(folder / f"bias_{level}.dat")
        time = waves.time(data)
        signal_in, out = waves.voltage(data, "in"), waves.voltage(data, "out")
        supply = current(data, "vdd")
        for kind, name, numbers in plan:
            try:
                if kind == "absent":
                    start, stop = numbers
                    rows.append({"level": level, "name": name, "idd_a": mean(time, supply, start, stop),
                                 "out_v": peak(time, out, start, stop)})
                else:
                    start, end, tolerance = numbers
                    settle = return_time(time, out, signal_in, start, end, tolerance)
                    if settle is None:
                        raise ValueError(f"out is more than {tolerance:g} V from the input in the last "
                                         f"{TAIL:.0%} before {end:.9g} s")
                    rows.append({"level": level, "name": name, "settle_s": settle})
            except ValueError as error:
                raise ValueError(f"bias_{level}.dat, {kind} {name}: {error}") from None
    return rows


def main(argv=None):
    try:
        rows = measure(waves.run_folder(argv, __doc__))
    except (OSError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    absent = [row for row in rows if "idd_a" in row]
    returns = [row for row in rows if "settle_s" in row]
    print(f"idd_absent_ma = {max(row['idd_a'] for row in absent) * 1e3:.6g}")
    print(f"out_absent_v = {max(row['out_v'] for row in absent):.6g}")
    print(f"bias_settle_us = {max(row['settle_s'] for row in returns) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
