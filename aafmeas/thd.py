"""Harmonic distortion of the output in each window of the thd bench."""

import argparse
import os
import sys
from pathlib import Path

from aafmeas import spectrum, waves


def measure(folder):
    data = waves.read(folder / "thd.dat")
    time, out = waves.time(data), waves.voltage(data, "out")
    plan = waves.read_plan(folder / "thd_windows.txt", {"window": 3})
    if not plan:
        raise ValueError(f"{folder / 'thd_windows.txt'}: no window lines")
    figures = {}
    for _, name, (start, stop, fundamental) in plan:
        try:
            figures[name] = spectrum.thd_dbc(time, out, fundamental, start, stop)
        except ValueError as error:
            raise ValueError(f"window {name}: {error}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", type=Path, default=Path(os.environ.get("SIGNOFF_DIR") or "."))
    args = parser.parse_args(argv)

    try:
        figures = measure(args.dir)
    except (OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_dbc = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
