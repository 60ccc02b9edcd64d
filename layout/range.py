import math
import os

import gdstk

import kit
import ota
from kit import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA2, VIA3, VIA4, TOPVIA1, rect
from ota import Group, Row

CELLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")

# switches: total width, length, fingers
SWITCHES = {
    "xmtn": (78, 0.6, 6),
    "xmtp": (204, 0.5, 12),
    "xmc2a": (80, 0.6, 8),
    "xmc2b": (80, 0.6, 8),
}

# logic and keepers, one finger each, left to right: width, length
NMOS = [
    ("xmrx", 2, 0.6),
    ("xmrd", 1, 0.6),
    ("xmn19", 1, 0.6),
    ("xmn1", 1, 0.6),
    ("xmn2", 1, 0.6),
    ("xmn5", 3, 0.6),
    ("xmn6", 3, 0.6),
    ("xmn8", 0.5, 4),
    ("xmn3", 2, 0.6),
    ("xmn10", 2, 0.6),
    ("xmn11", 1, 0.6),
    ("xmn4", 2, 0.6),
    ("xmn9", 1, 0.6),
    ("xmc2h", 0.5, 2),
    ("xmk1", 0.5, 0.6),
    ("xmka", 2, 0.6),
    ("xmkb", 2, 0.6),
]
PMOS = [
    ("xmp19", 1, 0.5),
    ("xmhl", 0.5, 2),
    ("xmp1", 2, 0.5),
    ("xmp2", 2, 0.5),
    ("xmp5", 6, 0.5),
    ("xmp6", 6, 0.5),
    ("xmp8", 2, 0.5),
    ("xmp3", 0.5, 2),
    ("xmp10", 4, 0.5),
    ("xmp4", 0.5, 2),
    ("xmp9", 2, 0.5),
]
KEEPER = [("xmkp", 3, 0.5)]
C1_KEEPER = [("xmk1p", 0.5, 0.5)]

# delay of the c2 keeper: resistor width, length and capacitor side
DELAY_RESISTOR = ("xrdl", 0.5, 195)
DELAY_CAPACITOR = ("xcdl", 14.2)

# divider segment width, length, and hold capacitors: side and parts
# a MIM may hold at most 5625 um2, so the larger ones are drawn as parallel halves of the full length
SEGMENT = (2, 15.4)
HOLD = {"xctop": (87.56, 2), "xcmid": (36.51, 1), "xcbot": (101.1, 2)}

STUB = 0.3
TRACK = 0.8


def netlist(name):
    """Instances of one cell as {instance: (nets, parameters)}."""
    found = {}
    with open(os.path.join(CELLS, f"{name}.spice")) as deck:
        for line in deck:
            words = line.split(";")[0].split()
            if not words or words[0][0].lower() != "x":
                continue
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            nets = [w for w in words[1:] if "=" not in w]
            found[words[0]] = (nets[:-1], {k: _number(v) for k, v in params.items()})
    return found


def _number(text):
    scale = {"u": 1, "n": 1e-3, "p": 1, "f": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def check_sizes(devices):
    """Stop when a drawn size differs from the circuit in cells/."""
    wrong = []
    mos = {name: (w, l, ng) for name, (w, l, ng) in SWITCHES.items()}
    mos.update({name: (w, l, 1) for name, w, l in NMOS + PMOS + KEEPER + C1_KEEPER})
    for name, (w, l, ng) in mos.items():
        p = devices[name][1]
        if abs(p["w"] - w) > 1e-6 or abs(p["l"] - l) > 1e-6 or int(p.get("ng", 1)) != ng:
            wrong.append(f"{name}: drawn w={w} l={l} ng={ng}, circuit {p}")
    name, w, l = DELAY_RESISTOR
    p = devices[name][1]
    if abs(p["w"] - w) > 1e-6 or abs(p["l"] - l) > 1e-6:
        wrong.append(f"{name}: drawn w={w} l={l}, circuit {p}")
    name, side = DELAY_CAPACITOR
    p = devices[name][1]
    if abs(p["w"] - side) > 1e-6 or abs(p["l"] - side) > 1e-6:
        wrong.append(f"{name}: drawn {side}, circuit {p}")
    drawn = set(mos) | {DELAY_RESISTOR[0], DELAY_CAPACITOR[0]}
    wrong += [f"{name}: in the circuit, not drawn" for name in sorted(set(devices) - drawn)]
    if wrong:
        raise ValueError("layout/range.py is out of date with cells/aaf_range.spice:\n" + "\n".join(wrong))


class Channel:
    """Metal4 tracks, one per net, reached by Metal3 stubs at columns that no other net uses."""

    def __init__(self):
        self.pins = {}

    def add(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def draw(self, cell, bottom):
        nets = sorted(self.pins, key=lambda n: min(x for x, _ in self.pins[n]))
        self.track = {net: bottom + (i + 0.5) * TRACK for i, net in enumerate(nets)}
        self.top = bottom + len(nets) * TRACK
        stubs = []
        for net in nets:
            y = self.track[net]
            xs = [x for x, _ in self.pins[net]]
            rect(cell, METAL4, min(xs) - STUB / 2, y - 0.2, max(xs) + STUB / 2, y + 0.2)
            for x, end in self.pins[net]:
                low, high = min(end, y - 0.2), max(end, y + 0.2)
                rect(cell, METAL3, x - STUB / 2, low, x + STUB / 2, high)
                kit.cuts(cell, VIA3, x - STUB / 2, y - 0.2, x + STUB / 2, y + 0.2)
                stubs.append((net, x, low, high))
        for i, (net, x, low, high) in enumerate(stubs):
            for other, x2, low2, high2 in stubs[i + 1:]:
                if net != other and abs(x - x2) < STUB + 0.25 and low < high2 and low2 < high:
                    raise ValueError(f"stubs of {net} and {other} meet at x={x:.2f}")


def pad(cell, x, y0, y1, bottom=METAL1, top=METAL3):
    kit.via(cell, x - STUB / 2, y0, x + STUB / 2, y1, bottom, top)


def stripe_pin(cell, row, x):
    middle = row.y0 + row.height / 2
    half = min(0.3, row.height / 2 - 0.05)
    # a narrow device leaves too little Metal2 for its area rule, so the pad hangs below the diffusion
    low = min(middle - half, middle + half - 0.5)
    pad(cell, x, low, middle + half)
    return middle


def gate_pin(cell, row, net, side):
    """Gate bar stretched past the row to a column of its own, on the right or the left."""
    x0, y0, x1, y1 = row.gate[net]
    column = row.x1 + 0.45 if side == "right" else row.x0 - 0.45
    rect(cell, METAL2, min(x0, column - 0.3), y0, max(x1, column + 0.3), y1)
    middle = (y0 + y1) / 2
    pad(cell, column, middle - 0.2, middle + 0.2, METAL2, METAL3)
    return column, middle


def logic(cell, x, y, kind, ring_net, devices, nets, channel):
    """One line of single-finger devices in its own tap ring."""
    base = y + 0.8 + 1.6
    cursor = x + 0.8 + 1.2
    rows = []
    for name, width, length in devices:
        drain, gate, source, _ = nets[name]
        row = Row(cell, cursor, base, kind, width, length, [gate], [drain, source])
        rows.append((name, row))
        cursor = row.x1 + 1.6
    top = max(row.y1 for _, row in rows) + 0.5 + 1.2
    inner = (x + 0.8, y + 0.8, cursor - 1.6 + 0.6 + 1.2, top)
    box = ota.ring(cell, *inner, kind="n" if kind == "p" else "p", net=ring_net)
    for name, row in rows:
        drain, gate, source, _ = nets[name]
        for net, column in ((drain, row.x0 + 0.15), (source, row.x1 - 0.15)):
            middle = stripe_pin(cell, row, column)
            if net == ring_net:
                rect(cell, METAL3, column - STUB / 2, box[1], column + STUB / 2, middle)
                kit.cuts(cell, VIA2, column - STUB / 2, box[1], column + STUB / 2, inner[1])
            else:
                channel.add(net, column, middle)
        channel.add(gate, *gate_pin(cell, row, gate, "right"))
    return box, dict(rows)


def join(cell, trunk, band):
    """Via2 where a Metal3 trunk crosses a Metal2 band."""
    x0, x1 = max(trunk[0], band[0]), min(trunk[1], band[2])
    kit.cuts(cell, VIA2, x0, band[1], x1, band[3])


def ring_pin(cell, channel, net, box):
    """Ring's own net taken up from its top side, at its left corner."""
    x = box[0] + 0.4
    rect(cell, METAL3, x - STUB / 2, box[3] - 0.8, x + STUB / 2, box[3])
    kit.cuts(cell, VIA2, x - STUB / 2, box[3] - 0.8, x + STUB / 2, box[3])
    channel.add(net, x, box[3] - 0.4)


def hold_tab(cell, net, x, plate_y, bus, layer):
    """A capacitor plate brought down to its bus in the strip below."""
    low, high = bus
    middle = (low + high) / 2
    if layer == METAL5:
        rect(cell, METAL5, x, low, x + 2.0, plate_y + 0.6)
        kit.cuts(cell, VIA4, x, low, x + 2.0, high)
    else:
        rect(cell, TOPMETAL1, x, middle - 0.65, x + 2.0, plate_y + 2.0)
        rect(cell, METAL5, x, low, x + 2.0, high)
        kit.cuts(cell, TOPVIA1, x, middle - 0.65, x + 2.0, middle + 0.65)
        kit.cuts(cell, VIA4, x, low, x + 2.0, high)


def aaf_rails(width=None):
    """Divider and hold capacitors above Metal4 buses along the bottom edge."""
    cell = gdstk.Cell("aaf_rails")
    devices = netlist("aaf_rails")
    buses = {"vss": (0.4, 1.2), "vlo": (1.8, 2.6), "vsw": (3.2, 4.0), "vdd": (4.6, 5.4)}
    floor = 7.0

    # hold capacitors, top plate first
    sides = {name: side for name, (side, _) in HOLD.items()}
    for name, side in sides.items():
        p = devices[name][1]
        if abs(p["w"] - side) > 1e-6 or abs(p["l"] - side) > 1e-6:
            raise ValueError(f"{name}: drawn {side}, circuit {p}")
    parts = []
    x = 0.0
    for name in ("xctop", "xcbot"):
        side, count = HOLD[name]
        for _ in range(count):
            parts.append((name, side / count, side, x, floor))
            x += side / count + 1.2 + 3.0
    divider_x = x + 1.0

    # divider: the three sections spread through one array, a dummy at each end
    w, l = SEGMENT
    segments = sorted((name for name in devices if devices[name][1].get("w") == w and name.startswith("xr")))
    for name in segments:
        p = devices[name][1]
        if abs(p["l"] - l) > 1e-6:
            raise ValueError(f"{name}: drawn l={l}, circuit {p}")
    taps = ["vdd", "vsw", "vlo", "vss"]
    sections, current = [], []
    for name in segments:
        current.append(name)
        if devices[name][0][1] in taps:
            sections.append(current)
            current = []
    order = sorted(((i + 0.5) / len(s), k, name) for k, s in enumerate(sections) for i, name in enumerate(s))
    slots = ["dummy"] + [name for _, _, name in order] + ["dummy"]
    pitch = w + 1.0
    segment = kit.pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
    (_, head_low), (_, head_high) = segment.bounding_box()
    exits = {net: divider_x + 0.5 + i * 1.2 for i, net in enumerate(taps)}
    array_x = divider_x + 0.5 + len(taps) * 1.2 + 1.0
    lines = {"low": {}, "high": {}}
    count = {"low": 0, "high": 0}
    ends = []
    for position, name in enumerate(slots):
        x = array_x + position * pitch
        ends.append((name, x))
    # each segment runs up or down so that neighbours in the series meet on one side
    direction = {}
    chain = [n for n in segments]
    for k, name in enumerate(chain):
        direction[name] = "up" if k % 2 == 0 else "down"
    pins = {"low": {}, "high": {}}
    for name, x in ends:
        centre = x + w / 2
        if name == "dummy":
            low_net = high_net = "vss"
        else:
            a, b = devices[name][0][:2]
            low_net, high_net = (a, b) if direction[name] == "up" else (b, a)
        pins["low"].setdefault(low_net, []).append(centre)
        pins["high"].setdefault(high_net, []).append(centre)
    for net in taps:
        for side in ("low", "high"):
            if net in pins[side]:
                pins[side][net].append(exits[net])
    low_nets = sorted(pins["low"], key=lambda n: min(pins["low"][n]))
    high_nets = sorted(pins["high"], key=lambda n: min(pins["high"][n]))
    low_tracks = _pack([(n, min(pins["low"][n]), max(pins["low"][n])) for n in low_nets])
    high_tracks = _pack([(n, min(pins["high"][n]), max(pins["high"][n])) for n in high_nets])
    body_y = floor + (max(low_tracks.values()) + 1) * TRACK + 1.5
    high_floor = body_y + l + 1.5
    for name, x in ends:
        cell.add(gdstk.Reference(segment, (x, body_y)))
    for side, tracks, nets in (("low", low_tracks, low_nets), ("high", high_tracks, high_nets)):
        for net in nets:
            if side == "low":
                y = floor + (tracks[net] + 0.5) * TRACK
            else:
                y = high_floor + (tracks[net] + 0.5) * TRACK
            xs = pins[side][net]
            rect(cell, METAL3, min(xs) - 0.3, y - 0.2, max(xs) + 0.3, y + 0.2)
            for x in xs:
                if any(abs(x - e) < 1e-6 for e in exits.values()):
                    continue
                head = (body_y - 0.43, body_y - 0.13) if side == "low" else (body_y + l + 0.13, body_y + l + 0.43)
                kit.via(cell, x - 0.3, head[0], x + 0.3, head[1], METAL1, METAL2)
                rect(cell, METAL2, x - 0.3, min(y - 0.2, head[0]), x + 0.3, max(y + 0.2, head[1]))
                kit.cuts(cell, VIA2, x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    for net in taps:
        x = exits[net]
        ys = []
        for side, tracks, base in (("low", low_tracks, floor), ("high", high_tracks, high_floor)):
            if net in tracks:
                y = base + (tracks[net] + 0.5) * TRACK
                ys.append(y)
                kit.cuts(cell, VIA2, x - 0.3, y - 0.2, x + 0.3, y + 0.2)
        low, high = buses[net]
        rect(cell, METAL2, x - 0.3, low, x + 0.3, max(ys) + 0.2)
        kit.via(cell, x - 0.3, low, x + 0.3, high, METAL2, METAL4)
    top_tracks = high_floor + (max(high_tracks.values()) + 1) * TRACK
    divider_right = array_x + len(slots) * pitch
    cmid = sides["xcmid"]
    parts.append(("xcmid", cmid, cmid, divider_right - cmid - 1.2, top_tracks + 2.0))

    for name, across, length, x, y in parts:
        cell.add(gdstk.Reference(kit.pcell("cmim", w=f"{across:.3f}u", l=f"{length}u"), (x + 0.6, y + 0.6)))
        top_net, bottom_net = devices[name][0]
        hold_tab(cell, bottom_net, x + 2.0, y, buses[bottom_net], METAL5)
        hold_tab(cell, top_net, x + across + 1.2 - 4.0, y, buses[top_net], TOPMETAL1)
    right = max(divider_right, width or 0)
    for net, (low, high) in buses.items():
        rect(cell, METAL4, 0, low, right, high)
    return cell, buses


def _pack(spans):
    """Track index for each net, greedily, so that no two spans on one track come within 1 um."""
    tracks, ends = {}, []
    for net, low, high in sorted(spans, key=lambda s: s[1]):
        for i, end in enumerate(ends):
            if end + 1.0 < low:
                ends[i] = high
                tracks[net] = i
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def aaf_range(strip=None):
    """Switches, keepers and their logic, and the delay resistor in the strip above at height strip."""
    cell = gdstk.Cell("aaf_range")
    ota.WIRES.clear()
    devices = netlist("aaf_range")
    check_sizes(devices)
    nets = {name: value[0] for name, value in devices.items()}
    channel = Channel()
    ports = {}
    bottom = -6.4

    # switches
    tn, tp, c2a, c2b = (SWITCHES[n] for n in ("xmtn", "xmtp", "xmc2a", "xmc2b"))
    tn_width = tn[2] * (tn[1] + 0.38) + 0.3
    tp_width = tp[2] * (tp[1] + 0.38) + 0.3
    tn_spec = dict(width=tn[0] / tn[2], length=tn[1], gates=["tg_ngate"] * tn[2],
                   diffs=["out", "c1s"] * (tn[2] // 2) + ["out"])
    c2_spec = dict(width=c2a[0] / c2a[2], length=c2a[1], gates=["c2a_gate"] * c2a[2] + ["c2_gate"] * c2b[2],
                   diffs=["c2_mid", "c2s"] * (c2a[2] // 2) + ["c2_mid", "vss"] * (c2b[2] // 2) + ["c2_mid"],
                   top="c2a_gate")
    gap = tp_width + 2.0 + 3.0 - tn_width
    big = Group(cell, 0, 0, "n", "vss", [[tn_spec, c2_spec]], gap=gap)
    xmtn, xmc2 = big.lines[0]
    tn_out = xmtn.strap("out", 0.4, 6.2)
    tn_c1s = xmtn.strap("c1s", 6.8, 12.6)
    c2_vss = xmc2.strap("vss", 0.3, 3.1)
    ota.wire(cell, "vss", METAL2, c2_vss[0], c2_vss[1], big.inner[2], c2_vss[3])
    c2_mid = xmc2.strap("c2_mid", 3.5, 6.3)
    c2_c2s = xmc2.strap("c2s", 6.7, 9.6)

    p = Group(cell, 0, big.box[3] + 2.6, "p", "out", [[dict(
        width=tp[0] / tp[2], length=tp[1], gates=["tg_pgate"] * tp[2],
        diffs=["out", "c1s"] * (tp[2] // 2) + ["out"])]])
    xmtp = p.lines[0][0]
    tp_out = xmtp.strap("out", 0.5, 8.2)
    tp_c1s = xmtp.strap("c1s", 8.8, 16.5)

    # out and c1s trunks through both switches
    out_trunk = (xmtn.x0, xmtn.x0 + 2.8)
    c1s_trunk = (xmtn.x1 - 2.8, xmtn.x1)
    for box in (tn_out, tp_out, (p.box[0], p.box[1], p.box[2], p.inner[1])):
        join(cell, out_trunk, box)
    rect(cell, METAL3, out_trunk[0], tn_out[1], out_trunk[1], tp_out[3])
    kit.via(cell, out_trunk[0], tp_out[3] - 3.0, out_trunk[1], tp_out[3], METAL3, METAL5)
    ports["out"] = (out_trunk[0], tp_out[3] - 3.0, out_trunk[1], tp_out[3])
    for box in (tn_c1s, tp_c1s):
        join(cell, c1s_trunk, box)
    switch_top = p.box[3]
    rect(cell, METAL3, c1s_trunk[0], bottom, c1s_trunk[1], switch_top)
    kit.via(cell, c1s_trunk[0], bottom, c1s_trunk[1], bottom + 1.8, METAL2, METAL3)
    ports["c1s"] = (c1s_trunk[0], bottom, c1s_trunk[1], bottom + 1.8)
    channel.add("c1s", sum(c1s_trunk) / 2, switch_top)

    c2s_trunk = (xmc2.x0, xmc2.x0 + 2.4)
    join(cell, c2s_trunk, c2_c2s)
    rect(cell, METAL3, c2s_trunk[0], bottom, c2s_trunk[1], switch_top)
    kit.via(cell, c2s_trunk[0], bottom, c2s_trunk[1], bottom + 1.8, METAL2, METAL3)
    ports["c2s"] = (c2s_trunk[0], bottom, c2s_trunk[1], bottom + 1.8)
    channel.add("c2s", sum(c2s_trunk) / 2, switch_top)

    mid_x = xmc2.x0 + 5.2
    pad(cell, mid_x, c2_mid[1], c2_mid[3], METAL2, METAL3)
    channel.add("c2_mid", mid_x, c2_mid[3])
    bar = xmc2.gate["c2a_gate"]
    c2a_x, centre = xmc2.x0 + 3.6, (bar[1] + bar[3]) / 2
    pad(cell, c2a_x, centre - 0.2, centre + 0.2, METAL2, METAL3)
    channel.add("c2a_gate", c2a_x, centre)
    channel.add("c2_gate", *gate_pin(cell, xmc2, "c2_gate", "right"))
    channel.add("tg_ngate", *gate_pin(cell, xmtn, "tg_ngate", "left"))
    channel.add("tg_pgate", *gate_pin(cell, xmtp, "tg_pgate", "right"))

    # logic and keepers, their rings level with the top of the switches
    x = max(big.box[2], p.box[2]) + 3.0
    height = 0.8 + 1.6 + max(w for _, w, _ in NMOS + PMOS + KEEPER + C1_KEEPER) + 0.5 + 1.2 + 0.8
    y = switch_top - height
    n_box, _ = logic(cell, x, y, "n", "vss", NMOS, nets, channel)
    rect(cell, METAL2, n_box[0] + 0.5, -3.0, n_box[0] + 3.0, n_box[1] + 0.8)
    ports["vss_logic"] = (n_box[0] + 0.5, -3.0, n_box[0] + 3.0, -1.4)
    p_box, _ = logic(cell, n_box[2] + 3.5, y, "p", "vsw", PMOS, nets, channel)
    ring_pin(cell, channel, "vsw", p_box)
    k_box, _ = logic(cell, p_box[2] + 4.5, y, "p", "inp", KEEPER, nets, channel)
    ring_pin(cell, channel, "inp", k_box)

    # c1 keeper right of the inp column, under the delay capacitor, so the block keeps its width
    k1_box, _ = logic(cell, k_box[2] + 4.5, y, "p", "x", C1_KEEPER, nets, channel)
    ring_pin(cell, channel, "x", k1_box)

    ports["vss"] = (big.box[0] + 3.0, -3.0, big.box[0] + 6.0, -1.4)
    rect(cell, METAL2, big.box[0] + 3.0, -3.0, big.box[0] + 6.0, big.box[1] + 0.8)

    # columns on the right: up to the strip and the rails, down to the ports
    name, side = DELAY_CAPACITOR
    size = side + 1.2
    up = {"inp": k_box[2] + 2.0}
    column = up["inp"] + 3.0 + size + 3.0
    for net in ("keep2_in", "c2_gate", "vsw", "vlo", "off"):
        up[net] = column
        column += 1.2
    column += 0.8
    down = {}
    for net in ("x", "fast"):
        down[net] = column
        channel.add(net, column, bottom)
        kit.via(cell, column - 0.6, bottom, column + 0.6, bottom + 1.8, METAL2, METAL3)
        ports[net] = (column - 0.6, bottom, column + 0.6, bottom + 1.8)
        column += 2.4
    spine = (column, column + 2.0)

    channel.draw(cell, switch_top + 1.5)
    top = channel.top + 1.0

    # inp lands from Metal5 on its track
    track = channel.track["inp"]
    channel_inp = up["inp"]
    rect(cell, METAL4, channel_inp - 0.6, track - 0.2, channel_inp + 0.6, track + 0.2)
    kit.via(cell, channel_inp - 0.6, track - 0.3, channel_inp + 0.6, track + 0.3, METAL4, METAL5)
    rect(cell, METAL4, min(p[0] for p in channel.pins["inp"]), track - 0.2, channel_inp, track + 0.2)
    ports["inp"] = (channel_inp - 0.6, track - 0.3, channel_inp + 0.6, track + 0.3)

    # rails come down as Metal3 from the buses above, and off beside them
    for net in ("vsw", "vlo", "off"):
        track = channel.track[net]
        xs = [p[0] for p in channel.pins[net]]
        rect(cell, METAL4, min(xs), track - 0.2, up[net], track + 0.2)
        kit.via(cell, up[net] - STUB / 2, track - 0.2, up[net] + STUB / 2, track + 0.2, METAL3, METAL4)
        rect(cell, METAL3, up[net] - STUB / 2, track - 0.2, up[net] + STUB / 2, top)
        ports[net] = (up[net] - STUB / 2, top - 0.4, up[net] + STUB / 2, top)

    # vss spine from the bottom bus to the rails
    rect(cell, METAL3, spine[0], -3.0, spine[1], top)
    kit.via(cell, spine[0], -3.0, spine[1], -1.4, METAL2, METAL3)
    ports["vss_spine"] = (spine[0], -3.0, spine[1], top)

    # delay capacitor above the channel, keep2_in on its top plate
    cap_x, cap_y = up["inp"] + 3.0, top + 1.0
    cell.add(gdstk.Reference(kit.pcell("cmim", w=f"{side}u", l=f"{side}u"), (cap_x + 0.6, cap_y + 0.6)))
    keep_x = up["keep2_in"]
    middle = cap_y + size / 2
    rect(cell, TOPMETAL1, cap_x + size - 3.0, middle - 1.0, keep_x + 1.0, middle + 1.0)
    kit.cuts(cell, TOPVIA1, keep_x - 1.0, middle - 1.0, keep_x + 1.0, middle + 1.0)
    kit.via(cell, keep_x - 0.4, middle - 0.4, keep_x + 0.4, middle + 0.4, METAL3, METAL5)
    rect(cell, METAL5, keep_x - 0.6, middle - 0.6, keep_x + 0.6, middle + 0.6)
    low = cap_y + 1.0
    rect(cell, METAL5, cap_x + size - 0.6, low, spine[1], low + 2.0)
    kit.via(cell, spine[0], low, spine[1], low + 2.0, METAL3, METAL5)
    ports["delay_cap"] = (cap_x, cap_y, cap_x + size, cap_y + size)

    # delay resistor lies in the strip, keep2_in on its right head, c2_gate brought back over it
    name, width, length = DELAY_RESISTOR
    strip = max(strip or 0, cap_y + size + 2.0)
    resistor = kit.pcell("rppd", w=f"{width}u", l=f"{length}u", b=0)
    head = keep_x - 0.28
    cell.add(gdstk.Reference(resistor, (head, strip), rotation=math.pi / 2))
    right = (head + 0.13, strip + 0.02, head + 0.43, strip + width - 0.02)
    left = (head - length - 0.43, strip + 0.02, head - length - 0.13, strip + width - 0.02)
    for box in (right, left):
        kit.via(cell, *box, METAL1, METAL2)
        for layer in (METAL2, METAL3):
            rect(cell, layer, box[0] - 0.1, box[1], box[2] + 0.1, box[3])
        kit.cuts(cell, VIA2, box[0] - 0.1, box[1], box[2] + 0.1, box[3])
    for net in ("keep2_in", "c2_gate"):
        track = channel.track[net]
        xs = [p[0] for p in channel.pins[net]]
        rect(cell, METAL4, min(xs), track - 0.2, up[net] + STUB / 2, track + 0.2)
        kit.via(cell, up[net] - STUB / 2, track - 0.2, up[net] + STUB / 2, track + 0.2, METAL3, METAL4)
    rect(cell, METAL3, keep_x - STUB / 2, channel.track["keep2_in"] - 0.2, keep_x + STUB / 2, strip + width)
    back = strip + width + 1.2
    c2_x = up["c2_gate"]
    kit.via(cell, left[0] - 0.05, back - 0.2, left[2] + 0.05, back + 0.2, METAL3, METAL4)
    rect(cell, METAL3, left[0], left[1], left[2], back + 0.2)
    rect(cell, METAL4, left[0] - 0.05, back - 0.2, c2_x + STUB / 2, back + 0.2)
    kit.via(cell, c2_x - STUB / 2, back - 0.2, c2_x + STUB / 2, back + 0.2, METAL3, METAL4)
    rect(cell, METAL3, c2_x - STUB / 2, channel.track["c2_gate"] - 0.2, c2_x + STUB / 2, back + 0.2)
    ports["strip_top"] = (0, back + 0.2, spine[1], back + 0.2)
    return cell, ports


if __name__ == "__main__":
    import sys
    block, pins = aaf_range()
    rails, _ = aaf_rails()
    for name, box in pins.items():
        print(name, box)
    top = gdstk.Cell("range_test")
    top.add(gdstk.Reference(block), gdstk.Reference(rails, (0, 150)))
    kit.save(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/range.gds")
