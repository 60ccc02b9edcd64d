#!/usr/bin/env python3
"""Device sizes of the aaf_ota amplifier from the typical gm/ID tables.

Usage: python3 scripts/size_ota.py [--tables gmid]

Prints one row per device (gm/ID, drain current, L, W, fingers and the
junction geometry written in the cells), then the compensation parts.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aafmeas import gmid  # noqa: E402

# kit diffusion lengths of sg13_hv devices (end and shared strips)
END_UM = 0.34
SHARED_UM = 0.38

CURRENT_IBIAS = 10e-6
CURRENT_TAIL = 80e-6
CURRENT_FLOAT = 5e-6
CURRENT_SOURCE = 2 * CURRENT_FLOAT
CURRENT_REPLICA = 5e-6
CURRENT_OUTPUT = 490e-6

# compensation, chosen by the loop-gain and output-impedance sweep at the corners
MILLER_N_PF = 3.4
NULLING_N_OHM = 1500
MILLER_P_PF = 0.4
NULLING_P_OHM = 330
BYPASS_PF = 6.0
RPPD_OHM_SQ = 260.0
RPPD_CONTACTS_OHM = 70.0
RPPD_W_UM = 1.0
CMIM_F_UM2 = 1.5e-15


def density_gm_id(table, length_um, id_per_um):
    """gm/ID of a device at a known current density (inverse of the table lookup)."""
    rows = table["l_um"] == length_um
    density, ratio = table["id_per_um"][rows], table["gm_id"][rows]
    return float(np.interp(math.log(id_per_um), np.log(density), ratio))


def junctions(width_um, fingers):
    """ad, as, pd, ps in the kit's convention, sources on the outer strips for even fingers."""
    finger = width_um / fingers
    if fingers == 1:
        area = width_um * END_UM
        perimeter = 2 * (width_um + END_UM)
        return area, area, perimeter, perimeter
    if fingers % 2:
        area = finger * (END_UM + (fingers - 1) / 2 * SHARED_UM)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + END_UM + (fingers - 1) / 2 * SHARED_UM)
        return area, area, perimeter, perimeter
    drain_area = finger * SHARED_UM / 2 * fingers
    source_area = finger * (2 * END_UM + (fingers - 2) / 2 * SHARED_UM)
    drain_perimeter = (finger + SHARED_UM) * fingers
    source_perimeter = 2 * (finger * (2 + (fingers - 2) / 2) + 2 * END_UM + (fingers - 2) / 2 * SHARED_UM)
    return drain_area, source_area, drain_perimeter, source_perimeter


def snap(width_um, step_um):
    return max(step_um, round(width_um / step_um) * step_um)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--tables", default=str(Path(__file__).resolve().parent.parent / "gmid"))
    args = parser.parse_args()
    nmos = gmid.load(Path(args.tables) / "sg13_hv_nmos_typ.csv")
    pmos = gmid.load(Path(args.tables) / "sg13_hv_pmos_typ.csv")
    rows = []

    def device(name, cell, table, length_um, gm_id, current, width_um, fingers, reason):
        rows.append((name, cell, "n" if table is nmos else "p", gm_id, current, length_um, width_um, fingers,
                     gm_id * current, reason))
        return gm_id * current

    def sized(table, length_um, gm_id, current, step_um):
        return snap(gmid.width_um(table, length_um, gm_id, current), step_um)

    # short input pair, whose gm spreads least over the corners, and a mirror load whose gate voltage
    # matches the output nmos on gn
    width = sized(pmos, 0.5, 13.5, CURRENT_TAIL / 2, 0.5)
    gm_pair = device("xm1 xm2", "aaf_input", pmos, 0.5, 13.5, CURRENT_TAIL / 2, width, 10, "pair")
    width = sized(nmos, 2.0, 10, CURRENT_TAIL / 2, 0.5)
    device("xm3 xm4", "aaf_input", nmos, 2.0, 10, CURRENT_TAIL / 2, width, 8, "mirror load")

    # nmos legs share the density of the fixed ibias diode
    ratio = density_gm_id(nmos, 2.0, CURRENT_IBIAS / 10.0)
    device("xm0", "aaf_bias", nmos, 2.0, ratio, CURRENT_IBIAS, 10.0, 1, "ibias diode, fixed")
    device("xm5", "aaf_bias", nmos, 2.0, ratio, 5e-6, 5.0, 1, "feeds xm8")
    device("xm14", "aaf_bias", nmos, 2.0, ratio, 5e-6, 5.0, 1, "feeds xm15")
    device("xm7", "aaf_bias", nmos, 2.0, ratio, CURRENT_REPLICA, 5.0, 1, "pmos replica stack")

    # cascode on xm5, gate on the sink diode, so that the tail family does not follow vdd
    width = sized(nmos, 1.0, 20, 5e-6, 1.0)
    device("xm16", "aaf_bias", nmos, 1.0, 20, 5e-6, width, 4, "cascode of xm5")

    # tail family, whole multiples of one 5 uA finger
    unit = sized(pmos, 2.0, 10, 5e-6, 0.5)
    device("xm8", "aaf_bias", pmos, 2.0, 10, 5e-6, unit, 1, "tail family diode")
    tail_fingers = round(CURRENT_TAIL / 5e-6)
    device("xm9", "aaf_bias", pmos, 2.0, 10, CURRENT_TAIL, tail_fingers * unit, tail_fingers, "tail")
    device("xm11", "aaf_bias", pmos, 2.0, 10, CURRENT_REPLICA, unit, 1, "nmos replica stack")

    # quiet family at low gm/ID, so that the source into gp and the sink from gn add little noise
    finger = sized(pmos, 4.0, 5, 5e-6, 0.25)
    device("xm15", "aaf_bias", pmos, 4.0, 5, 5e-6, finger, 1, "quiet family diode")
    device("xm10", "aaf_bias", pmos, 4.0, 5, CURRENT_SOURCE, 2 * finger, 2, "source into gp")
    device("xm12", "aaf_bias", pmos, 4.0, 5, CURRENT_SOURCE, 2 * finger, 2, "feeds xm13")
    width = sized(nmos, 4.0, 5, CURRENT_SOURCE, 0.5)
    device("xm13", "aaf_bias", nmos, 4.0, 5, CURRENT_SOURCE, width, 1, "sink diode")
    device("xm6", "aaf_bias", nmos, 4.0, 5, CURRENT_SOURCE, width, 1, "sink from gn")

    # output stage, one replica width per output finger
    # The floating devices see a larger drain voltage than their replicas, so the simulated idle current of
    # the output stage comes out about 6 % above CURRENT_OUTPUT (522 uA at typ).
    scale = round(CURRENT_OUTPUT / CURRENT_REPLICA)
    finger_n = snap(gmid.width_um(nmos, 0.6, 12, CURRENT_REPLICA), 0.05)
    finger_p = snap(gmid.width_um(pmos, 0.5, 12, CURRENT_REPLICA), 0.05)
    gm_n = device("xm1", "aaf_output", nmos, 0.6, 12, CURRENT_OUTPUT, finger_n * scale, scale, "output nmos")
    gm_p = device("xm2", "aaf_output", pmos, 0.5, 12, CURRENT_OUTPUT, finger_p * scale, scale, "output pmos")
    device("xm5", "aaf_output", nmos, 0.6, 12, CURRENT_REPLICA, finger_n, 1, "replica of xm1")
    device("xm7", "aaf_output", pmos, 0.5, 12, CURRENT_REPLICA, finger_p, 1, "replica of xm2")
    width = sized(nmos, 2.0, 15, CURRENT_FLOAT, 0.5)
    device("xm3 xm6", "aaf_output", nmos, 2.0, 15, CURRENT_FLOAT, width, 2, "floating nmos, replica")
    width = sized(pmos, 1.0, 15, CURRENT_FLOAT, 0.5)
    device("xm4 xm8", "aaf_output", pmos, 1.0, 15, CURRENT_FLOAT, width, 4, "floating pmos, replica")

    print(f"{'device':8} {'cell':10} {'type':4} {'gm/ID':>6} {'I/uA':>6} {'L/um':>5} {'W/um':>7} {'ng':>3} "
          f"{'gm/uS':>7} {'ad/p':>8} {'as/p':>8} {'pd/u':>8} {'ps/u':>8}  reason")
    for name, cell, kind, gm_id, current, length, width, fingers, gm, reason in rows:
        drain_area, source_area, drain_perimeter, source_perimeter = junctions(width, fingers)
        print(f"{name:8} {cell:10} {kind:4} {gm_id:6.1f} {current * 1e6:6.1f} {length:5.1f} "
              f"{width:7.2f} {fingers:3d} {gm * 1e6:7.1f} {drain_area:8.4g} {source_area:8.4g} "
              f"{drain_perimeter:8.4g} {source_perimeter:8.4g}  {reason}")

    print()
    print(f"pair gm {gm_pair * 1e6:.0f} uS, output gm {(gm_n + gm_p) * 1e3:.2f} mS, "
          f"gm/C unity estimate {gm_pair / (2 * math.pi * (MILLER_N_PF + MILLER_P_PF) * 1e-12) / 1e6:.1f} MHz")
    for name, capacitance in (("xc1", MILLER_N_PF), ("xc2", MILLER_P_PF), ("xc3", BYPASS_PF)):
        side = math.sqrt(capacitance * 1e-12 / CMIM_F_UM2)
        print(f"{name} cap_cmim {capacitance:.2f} pF, square side {side:.2f} um")
    for name, resistance in (("xr1", NULLING_N_OHM), ("xr2", NULLING_P_OHM)):
        length = (resistance - RPPD_CONTACTS_OHM) / RPPD_OHM_SQ * RPPD_W_UM
        print(f"{name} rppd {resistance:.0f} ohm, w {RPPD_W_UM:.1f} um, l {length:.2f} um")


if __name__ == "__main__":
    main()
