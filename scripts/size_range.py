#!/usr/bin/env python3
"""Sizes of the range switches and keepers of aaf_range, from swept on-resistance.

Usage: python3 scripts/size_range.py

Prints each size as computed and as used in cells/aaf_range.spice.
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

CORNERS = {
    "typ": ("tt", 27),
    "slow_cold": ("ss", -40),
    "slow_hot": ("ss", 125),
    "fast_cold": ("ff", -40),
    "fast_hot": ("ff", 125),
}

# rails of aaf_rails at slow_hot and vdd = 3.0 V, where the switches are weakest
VSW_SLOW_HOT = 3.0 * 26 / 30
VLO_SLOW_HOT = 3.0 * 3 / 30

SWITCH_OHM = 100.0
SWITCH_MARGIN = 0.9
C2_KEEPER_OHM = 5e3
KEEPER_MARGIN = 0.8
C1_KEEPER_OHM = 70e3
MIN_WIDTH = 0.5
SIGNAL = [round(0.5 + 0.1 * step, 2) for step in range(13)]
WIDTH_UM = 10.0

# sizes in cells/aaf_range.spice
CELL = {"xmtn w": 78, "xmtp w": 204, "xmc2a/xmc2b w": 80, "xmka/xmkb w": 2, "xmkp w": 3, "xmk1 w": 0.5, "xmk1p w": 0.5}


def device(name, kind, drain, gate, source, bulk, width, length):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} sg13_hv_{kind} w={width}u l={length}u ng=1 "
            f"ad={area:.4g}p as={area:.4g}p pd={perimeter:.4g}u ps={perimeter:.4g}u")


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.dat"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    if run.returncode != 0 or not data.exists():
        raise SystemExit(f"ngspice failed on {name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    rows = [[float(word) for word in line.split()] for line in data.read_text().split("\n")[1:] if line.strip()]
    return rows


def channel_ohm_um(folder, corner, kind, gate, bulk_on_source):
    """Channel resistance times width at |VDS| = 1 mV, against the terminal voltage 0 to 1.9 V."""
    process, temp = CORNERS[corner]
    length = 0.6 if kind == "nmos" else 0.5
    bulk = "s" if bulk_on_source else "0"
    lines = [f"* channel resistance {kind}", f".lib cornerMOShv.lib mos_{process}", f".temp {temp}",
             "vs s 0 0", "vd d s 1m", f"vg g 0 {gate}",
             device("xm", kind, "d", "g", "s", bulk, WIDTH_UM, length),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "dc vs 0 1.9 0.05", f"wrdata {kind}.dat i(vd)", ".endc", ".end"]
    rows = simulate(folder, kind, lines)
    table = {}
    for voltage, current in rows:
        table[round(voltage, 2)] = 1e-3 / abs(current) * WIDTH_UM if current else math.inf
    return table


def gate_voltage(folder, corner, width, length, current):
    """Source-gate voltage of a diode-connected pmos at the given current."""
    process, temp = CORNERS[corner]
    lines = ["* pmos diode", f".lib cornerMOShv.lib mos_{process}", f".temp {temp}",
             f"ib d 0 {current}", device("xm", "pmos", "d", "d", "0", "0", width, length),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "wrdata diode.dat v(d)", ".endc", ".end"]
    return -simulate(folder, "diode", lines)[0][-1]


def main():
    if not shutil.which("ngspice"):
        raise SystemExit("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as temp:
        folder = Path(temp)
        init = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
        shutil.copy(init, folder / ".spiceinit")
        nmos = channel_ohm_um(folder, "slow_hot", "nmos", VSW_SLOW_HOT, False)
        pmos = channel_ohm_um(folder, "slow_hot", "pmos", VLO_SLOW_HOT, True)
        sizes = {}

        # c1 transmission gate: the pmos (well on out) width that a given nmos width needs, then
        # the pair with the least junction and overlap capacitance at c1s, taking a micron of
        # pmos as half a micron of nmos
        target = SWITCH_OHM * SWITCH_MARGIN
        best = None
        for nmos_width in range(30, 81, 2):
            needed = [pmos[v] * (1 / target - nmos_width / nmos[v]) for v in SIGNAL]
            if nmos_width / nmos[0.5] < 1 / target:
                continue
            pmos_width = max(needed)
            cost = nmos_width + pmos_width / 2
            if best is None or cost < best[0]:
                best = (cost, nmos_width, pmos_width)
        sizes["xmtn w"] = best[1]
        sizes["xmtp w"] = best[2]

        # c2 switch: two equal nmos in series near vss
        sizes["xmc2a/xmc2b w"] = 2 * nmos[0.0] / target

        # c2 keeper: two nmos in series for the low end, pmos with its well on inp for the top
        target = C2_KEEPER_OHM * KEEPER_MARGIN
        keeper_nmos = 2 * nmos[0.5] / target
        keeper_pmos = max(pmos[v] * max(0.0, 1 / target - keeper_nmos / (2 * nmos[v])) for v in SIGNAL)
        sizes["xmka/xmkb w"] = keeper_nmos
        sizes["xmkp w"] = keeper_pmos

        # c1 keeper: nmos for the low end, pmos with its well on x for the top, neither below the
        # smallest width in the cells because both load X in the fast range
        target = C1_KEEPER_OHM * KEEPER_MARGIN
        keeper_nmos = max(MIN_WIDTH, nmos[0.5] / target)
        keeper_pmos = max(pmos[v] * max(0.0, 1 / target - keeper_nmos / nmos[v]) for v in SIGNAL)
        sizes["xmk1 w"] = keeper_nmos
        sizes["xmk1p w"] = max(MIN_WIDTH, keeper_pmos)

    print(f"{'size':28s} {'computed':>10s} {'cell':>10s}")
    for name, value in sizes.items():
        print(f"{name:28s} {value:9.1f}u {CELL[name]:9.1f}u")


if __name__ == "__main__":
    sys.exit(main())
