#!/usr/bin/env python3
"""Supply rejection of the schematic filter split by the devices that draw from vdd."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["aaf", "aaf_core", "aaf_ota", "aaf_input", "aaf_output", "aaf_comp", "aaf_bias", "aaf_range", "aaf_rails"]
SPLIT = ["aaf_output", "aaf_comp", "aaf_bias"]
FREQUENCIES = [1e4, 1e5, 1e6, 1e7, 3e7, 5e7]

# the devices of each path on vdd, by cell and instance; every device whose gate is referenced
# to vdd goes with its reference, or the split reads the mismatch of two halves of one mirror
FAMILIES = {
    "output stage": ["output.xm2", "output.xm4", "output.xm7", "output.xm8", "comp.xc3"],
    "quiet family": ["bias.xm15", "bias.xm10", "bias.xm12", "bias.xm19"],
    "tail family": ["bias.xm8", "bias.xm9", "bias.xm11"],
    "cascode divider": ["bias.xrc1"],
}


def split_cells(folder):
    """The cells with every vdd terminal of the amplifier on a global net of its own device."""
    names, text = [], []
    for cell in CELLS:
        deck = (folder / f"{cell}.spice").read_text()
        if cell in SPLIT:
            lines = []
            for line in deck.splitlines():
                words = line.split(";")[0].split()
                if line[:1] == "x" and "vdd" in words[1:]:
                    net = f"vdd_{cell[4:]}_{words[0]}"
                    names.append(net)
                    line = " ".join(net if word == "vdd" else word for word in words)
                lines.append(line)
            deck = "\n".join(lines) + "\n"
        text.append(deck)
    return names, ".global " + " ".join(names) + "\n" + "\n".join(text)


def deck(names, cells, fast):
    sources = "\n".join(f"v{net} {net} quiet dc 0 ac 0" for net in names)
    runs = {"whole supply": (names, True), "rails": ([], True)}
    for family, members in FAMILIES.items():
        runs[family] = ([f"vdd_{member.replace('.', '_')}" for member in members], False)
        runs[family] = ([net for net in runs[family][0] if net in names], False)
    control = []
    for index, (label, (nets, main)) in enumerate(runs.items()):
        control += [f"alter @v{net}[acmag] = {1 if net in nets else 0}" for net in names]
        control += [f"alter @vdd[acmag] = {1 if main else 0}", "ac dec 20 1k 100meg", f"wrdata run{index}.dat v(out)"]
    level = "{vdd}" if fast else "0"
    return list(runs), f"""* aaf supply rejection split by path
.include {ROOT}/benches/models.inc
{cells}
.param vdd=3.3
vdd vdd 0 dc {{vdd}} ac 1
vquiet quiet 0 dc {{vdd}}
{sources}
ib 0 ibias 10u
cib ibias 0 2p
vin src 0 1.1
rsrc src in 50
vfast fsrc 0 {level}
rfast fsrc fast 1k
xdut vdd 0 in out ibias fast aaf
rload out 0 10k
cload out 0 20p
.control
set num_threads=1
set wr_singlescale
{chr(10).join(control)}
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    parser.add_argument("--range", choices=["fast", "slow"], default="fast")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "psrr_split")
    args = parser.parse_args(argv)

    names, cells = split_cells(args.cells)
    empty = [f for f, members in FAMILIES.items() if not any(f"vdd_{m.replace('.', '_')}" in names for m in members)]
    if empty:
        print(f"psrr_split: no device on vdd in {', '.join(empty)}", file=sys.stderr)
        return 1
    labels, text = deck(names, cells, args.range == "fast")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "split.sp").write_text(text)
    (args.out / ".spiceinit").write_text((ROOT / "benches" / ".spiceinit").read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "split.sp"], cwd=args.out, env=environment, capture_output=True, text=True)
    (args.out / "split.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"psrr_split: ngspice failed, see {args.out / 'split.log'}", file=sys.stderr)
        return 1

    print(f"out/vdd in dB, {args.range} range, typ")
    print(f"{'path':<16}" + "".join(f"{f / 1e6:>9g}M" for f in FREQUENCIES))
    for index, label in enumerate(labels):
        data = np.loadtxt(args.out / f"run{index}.dat", skiprows=1)
        gain = np.hypot(data[:, 1], data[:, 2])
        values = [20 * np.log10(np.interp(np.log10(f), np.log10(data[:, 0]), gain)) for f in FREQUENCIES]
        print(f"{label:<16}" + "".join(f"{v:>10.1f}" for v in values))
    return 0


if __name__ == "__main__":
    sys.exit(main())
