from collections import Counter

import gdstk

import kit
from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, THICKGATEOX, TOPMETAL1,
                 VIA2, VIA3, VIA4, rect)

BAR = 0.30
PAD = 0.29
WIRES = []


def wire(cell, net, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect(cell, layer, x0, y0, x1, y1)
    WIRES.append((net, layer, (x0, y0, x1, y1)))
    return (x0, y0, x1, y1)


def check_shorts():
    """Report wires of two nets that touch or come closer than the metal space."""
    problems = []
    for layer in (METAL2, METAL3, METAL4, METAL5, TOPMETAL1):
        boxes = [(n, b) for n, l, b in WIRES if l == layer]
        for i, (net, a) in enumerate(boxes):
            for other, b in boxes[i + 1:]:
                if net != other and a[0] < b[2] + 0.25 and b[0] < a[2] + 0.25 and a[1] < b[3] + 0.25 and b[1] < a[3] + 0.25:
                    problems.append(f"{layer}: {net} {a} near {other} {b}")
    return problems


class Row:
    """One multi-finger kit transistor whose fingers and diffusions carry their own nets."""

    def __init__(self, cell, x, y, kind, width, length, gates, diffs, top=None, bottom=None):
        assert len(diffs) == len(gates) + 1
        fingers = len(gates)
        device = kit.pcell("nmosHV" if kind == "n" else "pmosHV",
                           w=f"{width * fingers:.4f}u", l=f"{length}u", ng=fingers)
        cell.add(gdstk.Reference(device, (x, y)))
        self.cell = cell
        activ = max(kit.shapes(device, ACTIV), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        self.height = activ[1][1] - activ[0][1]
        self.x0, self.y0 = x + activ[0][0], y + activ[0][1]
        self.x1, self.y1 = x + activ[1][0], self.y0 + self.height
        polys = sorted(kit.shapes(device, GATPOLY))
        stripes = sorted(b for b in kit.shapes(device, METAL1) if b[1][1] - b[0][1] > self.height - 0.01)
        self.fingers = [(x + b[0][0], x + b[1][0], net) for b, net in zip(polys, gates)]
        self.stripes = [(x + (b[0][0] + b[1][0]) / 2, net) for b, net in zip(stripes, diffs)]
        assert len(self.fingers) == fingers and len(self.stripes) == fingers + 1
        self.gate = {}

        # the PCell leaves every gate finger open
        # a gate on a neighbouring diffusion's net gets a local link, which also makes the shorted dummies
        count = Counter(gates)
        bars = []
        for net in count:
            members = [i for i, g in enumerate(gates) if g == net]
            if net != top and all(net in (diffs[i], diffs[i + 1]) for i in members):
                for i in members:
                    self._link(i, diffs)
            else:
                bars.append(net)
        bars.sort(key=lambda n: (n != top, -count[n]))
        assert len(bars) <= 2, bars
        sides = (False, True) if bars[:1] == [bottom] else (True, False)
        for net, up in zip(bars, sides):
            self._bar(net, up)

    def _bar(self, net, up):
        members = [i for i, f in enumerate(self.fingers) if f[2] == net]
        first, last = members[0], members[-1]
        crowded = any(f[2] != net for f in self.fingers[first:last + 1])
        reach = 0.36 if crowded else 0.18
        left, right = self.fingers[first][0], self.fingers[last][1]
        edge = self.y1 if up else self.y0
        low, high = (edge + reach, edge + reach + BAR) if up else (edge - reach - BAR, edge - reach)
        rect(self.cell, GATPOLY, left, low, right, high)
        for i in members:
            f0, f1, _ = self.fingers[i]
            rect(self.cell, GATPOLY, f0, edge, f1, low if up else high)
            centre = (f0 + f1) / 2
            rect(self.cell, CONT, centre - 0.08, low + 0.07, centre + 0.08, low + 0.23)
        box = (left, low + 0.02, right, high - 0.02)
        kit.via(self.cell, *box, METAL1, METAL2)
        WIRES.append((net, METAL2, box))
        self.gate[net] = box

    def _link(self, index, diffs):
        f0, f1, net = self.fingers[index]
        stripe = self.stripes[index if diffs[index] == net else index + 1][0]
        centre = (f0 + f1) / 2
        low = self.y0 - 0.18 - BAR
        rect(self.cell, GATPOLY, f0, low, f1, self.y0)
        rect(self.cell, CONT, centre - 0.08, low + 0.07, centre + 0.08, low + 0.23)
        rect(self.cell, METAL1, min(stripe, centre) - 0.13, low + 0.02, max(stripe, centre) + 0.13, low + 0.28)
        rect(self.cell, METAL1, stripe - 0.08, low + 0.02, stripe + 0.08, self.y0 + 0.1)

    def xs(self, net):
        return [x for x, n in self.stripes if n == net]

    def strap(self, net, low, high, grow=0.0):
        """Metal2 strap over the fingers from low to high above the diffusion's lower edge."""
        xs = self.xs(net)
        y0, y1 = self.y0 + low, self.y0 + high
        for x in xs:
            kit.via(self.cell, x - PAD / 2, y0, x + PAD / 2, y1, METAL1, METAL2)
        return wire(self.cell, net, METAL2, min(xs) - PAD / 2 - grow, y0, max(xs) + PAD / 2 + grow, y1)

    def bar(self, net, x0=None, x1=None):
        """The gate bar's Metal2, stretched sideways if asked."""
        b = self.gate[net]
        return wire(self.cell, net, METAL2, b[0] if x0 is None else x0, b[1], b[2] if x1 is None else x1, b[3])


class Group:
    """Lines of rows inside one tap ring."""

    def __init__(self, cell, x, y, kind, net, lines, gap=1.0, pitch=2.4, margin=(1.2, 1.6), width=0.8):
        self.cell, self.kind, self.net = cell, kind, net
        self.lines = []
        left = x + width + margin[0]
        top = y + width + margin[1]
        for specs in lines:
            row_x, line = left, []
            for spec in specs:
                row = Row(cell, row_x, top, kind, **spec)
                line.append(row)
                row_x = row.x1 + gap
            self.lines.append(line)
            top = max(r.y1 for r in line) + pitch
        rows = [r for line in self.lines for r in line]
        self.inner = (x + width, y + width, max(r.x1 for r in rows) + margin[0], top - pitch + margin[1] + 0.2)
        self.box = ring(cell, *self.inner, kind="n" if kind == "p" else "p", net=net, width=width)

    def rail(self, row, low, high, sides="both"):
        """Strap the ring's own net across the row and into the ring's Metal2."""
        box = row.strap(self.net, low, high)
        x0 = self.inner[0] if sides in ("both", "left") else box[0]
        x1 = self.inner[2] if sides in ("both", "right") else box[2]
        return wire(self.cell, self.net, METAL2, x0, box[1], x1, box[3])


def ring(cell, x0, y0, x1, y1, kind, net, width=0.8):
    """Tap ring around the box, in Activ, Metal1 and Metal2."""
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for side in sides:
        rect(cell, ACTIV, *side)
        wire(cell, net, METAL2, *side)
        rect(cell, METAL1, *side)
    for side in sides[:2]:
        kit.cuts(cell, CONT, *side)
        kit.cuts(cell, kit.VIA1, *side)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        kit.cuts(cell, CONT, sx0, sy0 + 0.2, sx1, sy1 - 0.2)
        kit.cuts(cell, kit.VIA1, sx0, sy0 + 0.3, sx1, sy1 - 0.3)
    if kind == "p":
        for sx0, sy0, sx1, sy1 in sides:
            rect(cell, PSD, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
    else:
        # inside thick oxide an ntap needs 0.62 um of NWell around it (NW.e1)
        rect(cell, NWELL, ox0 - 0.7, oy0 - 0.7, ox1 + 0.7, oy1 + 0.7)
    rect(cell, THICKGATEOX, ox0 - 0.4, oy0 - 0.4, ox1 + 0.4, oy1 + 0.4)
    return ox0, oy0, ox1, oy1


def connect(cell, net, x, targets, width=0.4, low=None, high=None):
    """Metal3 trunk at x; a Metal2 box under it gets a via, any other a Metal4 branch to it."""
    ys = [v for v in (low, high) if v is not None]
    half = width / 2
    for box in targets:
        if box[0] <= x - half + 1e-6 and x + half <= box[2] + 1e-6:
            kit.cuts(cell, VIA2, x - half, box[1], x + half, box[3])
            ys += [box[1], box[3]]
            continue
        centre = (box[1] + box[3]) / 2
        branch = min(width, box[3] - box[1]) / 2
        land = _landing(net, x, half, box, 0.2)
        kit.via(cell, x - half, centre - branch, x + half, centre + branch, METAL3, METAL4)
        wire(cell, net, METAL4, min(x - half, land - 0.2), centre - branch, max(x + half, land + 0.2), centre + branch)
        drop(cell, net, land, box, 0.4)
        ys += [centre - branch, centre + branch]
    return wire(cell, net, METAL3, x - half, min(ys), x + half, max(ys))


def _landing(net, x, trunk, box, half):
    """The point of a box nearest to x where a Metal3 stub clears the trunk and every other net's Metal3."""
    others = [b for n, l, b in WIRES if l == METAL3 and n != net and b[1] < box[3] + 0.3 and box[1] < b[3] + 0.3]
    others.append((x - trunk, box[1], x + trunk, box[3]))
    candidates = []
    position = box[0] + half + 0.05
    while position <= box[2] - half - 0.05 + 1e-6:
        candidates.append(position)
        position += 0.1
    candidates.sort(key=lambda c: abs(c - x))
    for c in candidates:
        if all(c + half + 0.3 <= b[0] or b[2] + 0.3 <= c - half for b in others):
            return c
    raise ValueError(f"no room to land {net} on {box}")


def path(cell, net, points, width=0.4):
    """Metal3 for vertical runs and Metal4 for horizontal ones, with Via3 at each corner."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        layer = METAL3 if xa == xb else METAL4
        wire(cell, net, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
    for x, y in points[:-1]:
        kit.via(cell, x - half, y - half, x + half, y + half, METAL3, METAL4)


def drop(cell, net, x, box, width=0.4):
    """Via2 and Via3 stacked from a Metal2 box up to Metal4 at x."""
    centre = (box[1] + box[3]) / 2
    y0, y1 = max(box[1], centre - width / 2), min(box[3], centre + width / 2)
    kit.cuts(cell, VIA2, x - width / 2, y0, x + width / 2, y1)
    kit.cuts(cell, VIA3, x - width / 2, y0, x + width / 2, y1)
    wire(cell, net, METAL3, x - width / 2, centre - width / 2, x + width / 2, centre + width / 2)
    rect(cell, METAL4, x - width / 2, y0, x + width / 2, y1)


def output_lines(width, length, gate, rail, replica, counts=(24, 24, 12, 26)):
    """Lines of an output transistor, its one-finger replica in the middle of the third line."""
    def full(n):
        return dict(width=width, length=length, gates=[rail] + [gate] * n + [rail],
                    diffs=[rail] + [rail, "out"] * (n // 2) + [rail, rail])
    half = counts[2]
    left = dict(width=width, length=length, gates=[rail] + [gate] * half,
                diffs=[rail] + [rail, "out"] * (half // 2) + [rail])
    right = dict(width=width, length=length, gates=[gate] * half + [rail],
                 diffs=[rail, "out"] * (half // 2) + [rail, rail])
    copy = dict(width=width, length=length, gates=[rail, replica, replica], diffs=[rail, rail, replica, replica])
    return [[full(counts[0])], [full(counts[1])], [left, copy, right], [full(counts[3])]]


def rows_of(group):
    return [row for line in group.lines for row in line]


def tab(cell, net, x0, y0, x1, y1):
    """Metal4 onto a capacitor's bottom plate through a Metal5 tab."""
    wire(cell, net, METAL5, x0, y0, x1, y1)
    rect(cell, METAL4, x0, y0, x1 - 0.6, y1)
    kit.cuts(cell, VIA4, x0, y0, x1 - 0.6, y1)


# bias-absent sense and holds: four lines of single-finger devices, bottom up, each with a channel above it
ABSENT = [
    ("n", "vss", ["xmh3", "xmh4", "xmh1"]),
    ("n", "vss", ["xmd1", "xmd3", "xmd6"]),
    ("p", "cas_n", ["xmd2", "xmd4", "xmd7"]),
    ("p", "hold", ["xmh2", "xmh5", "xmh6", "xmh7"]),
]
RISER = 0.8


def absent_state(cell, x, y, avoid):
    """The lines of ABSENT right of a column of Metal3 risers, one for each net that leaves a line.

    Returns the risers' x and the top of the last channel. No channel track lands in an avoided band.
    """
    logic = kit.range_layout()
    devices = logic.netlist("aaf_bias")
    nets = {name: value[0] for name, value in devices.items()}
    drawn = [name for _, _, names in ABSENT for name in names]
    missing = sorted(n for n in devices if n.startswith(("xmd", "xmh")) and n not in drawn)
    if missing:
        raise ValueError(f"layout/ota.py does not draw {', '.join(missing)}")

    # every net of a line but its ring's, and each ring's own net, leaves on a riser
    leaving = []
    for _, ring_net, names in ABSENT:
        for name in names:
            for net in nets[name][:3] + [ring_net]:
                if net not in leaving:
                    leaving.append(net)
    risers = {net: x + (i + 0.5) * RISER for i, net in enumerate(leaving)}
    left = x + len(leaving) * RISER + 1.0

    pins = {}
    for kind, ring_net, names in ABSENT:
        channel = logic.Channel()
        line = [(name, devices[name][1]["w"], devices[name][1]["l"]) for name in names]
        box, _ = logic.logic(cell, left, y, kind, ring_net, line, nets, channel)
        logic.ring_pin(cell, channel, ring_net, box)
        bottom = box[3] + 1.5
        for net in list(channel.pins):
            channel.add(net, risers[net], bottom)
        height = len(channel.pins) * logic.TRACK
        while any(bottom - 0.6 < high and low < bottom + height + 0.6 for low, high in avoid):
            bottom += 0.5
        channel.draw(cell, bottom)
        for net, track in channel.track.items():
            pins.setdefault(net, []).append(track)
        y = channel.top + 1.0
    for net, tracks in pins.items():
        pins[net] = (min(tracks), max(tracks))
    return risers, pins, y


def amplifier():
    cell = gdstk.Cell("aaf_ota")
    WIRES.clear()
    gap = 2.6

    # output stage column, bottom up
    n1 = Group(cell, 0, 0, "n", "vss", output_lines(2.7, 0.6, "gn", "vss", "stackn"))
    for row in rows_of(n1):
        row.strap("out" if row.xs("out") else "stackn", 1.55, 2.55)
        n1.rail(row, 0.15, 1.15)
    xm5 = n1.lines[2][1]

    n3 = Group(cell, 1.0, n1.box[3] + gap, "n", "vss", [[
        dict(width=12, length=2, gates=["gn", "biasn", "biasn", "gn"], diffs=["gn", "gn", "gp", "gn", "gn"], top="biasn"),
        dict(width=12, length=2, gates=["stackn", "biasn", "biasn", "stackn"],
             diffs=["stackn", "stackn", "biasn", "stackn", "stackn"])]])
    xm3, xm6 = n3.lines[0]
    xm3_gn = xm3.strap("gn", 0.5, 3.5)
    xm3_gp = xm3.strap("gp", 4.5, 7.5, grow=0.4)
    xm6.strap("stackn", 0.5, 3.5)
    xm6_biasn = xm6.strap("biasn", 4.5, 7.5, grow=0.4)
    n3_biasn = xm3.bar("biasn", x1=xm6.x1)

    p2 = Group(cell, 1.0, n3.box[3] + gap, "p", "vdd", [[
        dict(width=9.25, length=1, gates=["gp", "biasp", "biasp", "biasp", "biasp", "gp"],
             diffs=["gp", "gp", "gn", "gp", "gn", "gp", "gp"], top="biasp"),
        dict(width=9.25, length=1, gates=["stackp", "biasp", "biasp", "biasp", "biasp", "stackp"],
             diffs=["stackp", "stackp", "biasp", "stackp", "biasp", "stackp", "stackp"])]])
    xm4, xm8 = p2.lines[0]
    xm4_gp = xm4.strap("gp", 0.5, 3.0)
    xm4_gn = xm4.strap("gn", 3.8, 6.3)
    xm8.strap("stackp", 0.5, 3.0)
    xm8_biasp = xm8.strap("biasp", 3.8, 6.3)
    p2_biasp = xm4.bar("biasp", x1=xm8.x1)

    p1 = Group(cell, 0, p2.box[3] + gap, "p", "vdd", output_lines(9.05, 0.5, "gp", "vdd", "stackp"))
    for row in rows_of(p1):
        row.strap("out" if row.xs("out") else "stackp", 4.6, 8.6)
        p1.rail(row, 0.3, 3.8)
    xm7 = p1.lines[2][1]

    # bias and input column, bottom up
    x2 = max(n1.box[2], p1.box[2]) + 3.0
    unit = dict(width=5, length=2)
    n4 = Group(cell, x2, 0, "n", "vss", [
        [dict(unit, gates=["vss"], diffs=["vss", "vss"]),
         dict(unit, gates=["ibias"], diffs=["vss", "cascode"]),
         dict(unit, gates=["ibias"], diffs=["vss", "biasp_low"]),
         dict(width=10, length=2, gates=["ibias"], diffs=["vss", "ibias"]),
         dict(unit, gates=["ibias"], diffs=["vss", "quiet_low"]),
         dict(unit, gates=["vss"], diffs=["vss", "vss"])],
        [dict(width=7, length=1, gates=["cascode", "cas_n", "cas_n", "cas_n", "cas_n", "cascode"],
              diffs=["cascode", "cascode", "pbias", "cascode", "pbias", "cascode", "cascode"]),
         dict(width=5.5, length=4, gates=["sink", "sink", "sink", "gn"], diffs=["sink", "sink", "vss", "gn", "gn"])]])
    _, bias5, bias7, bias0, bias14, _ = n4.lines[0]
    xm16, xm13 = n4.lines[1]
    for row in n4.lines[0]:
        n4.rail(row, 0.3, 1.8)
    n4.rail(xm13, 0.3, 2.0, sides="right")
    ibias_bar = wire(cell, "ibias", METAL2, bias5.gate["ibias"][0], bias5.gate["ibias"][1],
                     bias14.gate["ibias"][2], bias5.gate["ibias"][3])
    bias0.strap("ibias", ibias_bar[1] - bias0.y0, ibias_bar[3] - bias0.y0)
    cascode_low = bias5.strap("cascode", 2.4, 4.4, grow=0.5)
    biasp_low = bias7.strap("biasp_low", 2.4, 4.4, grow=0.5)
    quiet_low = bias14.strap("quiet_low", 2.4, 4.4, grow=0.5)
    cascode_high = xm16.strap("cascode", 0.3, 3.0)
    pbias_low = xm16.strap("pbias", 3.6, 6.5)
    sink_low = xm13.strap("sink", 2.6, 5.0, grow=0.3)
    gn_low = xm13.strap("gn", 2.6, 5.0)
    sink_bar = xm13.bar("sink")

    # cascodes over xm7 and xm14, in the free band beside xm0 and under xm16
    # each is 1 um shorter than its leg, so its source lines up with the leg's drain when shifted by 1 um
    # the gate bars go down to clear the dummy links of xm16
    xm18, xm17 = [Row(cell, leg.x0 + 1.0, leg.y1 + 1.4, "n", width=5, length=1, gates=["cas_n"],
                      diffs=[drain, source], bottom="cas_n")
                  for leg, source, drain in ((bias7, "biasp_low", "biasp"), (bias14, "quiet_low", "pquiet"))]
    biasp_cascode = xm18.strap("biasp_low", 0.5, 2.0, grow=0.5)
    biasp_high = xm18.strap("biasp", 2.6, 4.6, grow=0.5)
    quiet_cascode = xm17.strap("quiet_low", 0.5, 2.0, grow=0.5)
    pquiet_cascode = xm17.strap("pquiet", 2.6, 4.6, grow=0.5)
    cascode_bar = wire(cell, "cas_n", METAL2, xm18.gate["cas_n"][0], xm18.gate["cas_n"][1],
                       xm17.gate["cas_n"][2], xm18.gate["cas_n"][3])

    n2 = Group(cell, x2, n4.box[3] + gap, "n", "vss", [
        [dict(width=59.5 / 8, length=2, gates=["mirror"] * 10,
              diffs=["mirror"] + ["mirror", "vss", "gn", "vss"] * 2 + ["mirror", "mirror"])]] * 2)
    mirror_low, gn_mirror = [], []
    for row in rows_of(n2):
        n2.rail(row, 0.3, 2.2)
        mirror_low += [row.strap("mirror", 2.7, 4.6), row.gate["mirror"]]
        gn_mirror.append(row.strap("gn", 5.1, 7.0))

    p5 = Group(cell, x2, n2.box[3] + 3.5, "p", "tail", [
        [dict(width=10.3, length=0.5, gates=["mirror"] + ["inn", "inp", "inp", "inn"] * 5 + ["mirror"],
              diffs=["mirror"] + ["mirror", "tail", "gn", "tail"] * 5 + ["mirror", "mirror"], top="inn")]])
    pair = p5.lines[0][0]
    tail_low = p5.rail(pair, 0.4, 3.0)
    mirror_high = pair.strap("mirror", 3.6, 6.2)
    gn_pair = pair.strap("gn", 6.8, 9.4)

    p4 = Group(cell, x2, p5.box[3] + 3.5, "p", "vdd", [[
        dict(width=9.75, length=4, gates=["vdd", "pquiet", "pquiet", "pquiet", "pquiet", "vdd"],
             diffs=["vdd", "vdd", "gp", "vdd", "sink_high", "vdd", "vdd"]),
        dict(width=9.75, length=1, gates=["cas_p", "cas_p"], diffs=["sink_high", "sink", "sink_high"], bottom="cas_p"),
        dict(width=9.75, length=4, gates=["pquiet", "pquiet", "vdd"], diffs=["pquiet", "pquiet", "vdd", "vdd"])]])
    quiet, xm19, xm15 = p4.lines[0]
    for row in (quiet, xm15):
        p4.rail(row, 0.4, 3.0)
    gp_quiet = quiet.strap("gp", 3.6, 6.2, grow=0.5)
    sink_high = quiet.strap("sink_high", 6.8, 9.4, grow=0.5)
    sink_high_cascode = xm19.strap("sink_high", 6.8, 9.4)
    wire(cell, "sink_high", METAL2, sink_high[0], sink_high[1], sink_high_cascode[2], sink_high[3])
    sink_cascode = xm19.strap("sink", 3.6, 6.2, grow=0.5)
    pquiet_high = xm15.strap("pquiet", 3.6, 6.2)
    pquiet_bar = quiet.bar("pquiet", x1=xm15.x1)

    p3 = Group(cell, x2, p4.box[3] + gap, "p", "vdd", [[
        dict(width=24, length=2, gates=["vdd"] + ["pbias"] * 10,
             diffs=["vdd", "vdd"] + ["tail", "vdd"] * 4 + ["pbias", "pbias"]),
        dict(width=24, length=2, gates=["biasn"] + ["pbias"] * 9 + ["vdd"],
             diffs=["biasn", "biasn", "vdd"] + ["tail", "vdd"] * 4 + ["vdd"])]])
    tail_a, tail_b = p3.lines[0]
    for row in p3.lines[0]:
        p3.rail(row, 1.0, 7.0)
    tail_high = [row.strap("tail", 9.0, 15.0) for row in p3.lines[0]]
    pbias_high = tail_a.strap("pbias", 17.0, 20.0)
    biasn_high = tail_b.strap("biasn", 17.0, 20.0)
    pbias_bar = tail_a.bar("pbias", x1=tail_b.gate["pbias"][2])

    # cascode divider, rppd in a column right of the quiet family
    # the chain from vdd to vss has both ends on the top heads, and cas_n and cas_p are tapped at the bottom
    # a pitch of 1.4 um keeps the SalBlock and EXTBlock of neighbours 0.5 um apart (Sal.b, EXTB.b)
    # the first column holds xrc1b under xrc1a, with gp_off between them, and the last one is longer
    bias = kit.range_layout().netlist("aaf_bias")
    length = {name: bias[name][1]["l"] for name in bias if name.startswith("xr")}
    pitch, bottom = 1.4, 9.0
    left = p4.box[2] + 2.1
    nets = ["vdd", "cas_n", "cas_2", "cas_3", "cas_4", "cas_5", "cas_6", "cas_7", "cas_8", "cas_p", "vss"]
    segments = [(0, bottom, length["xrc1b"]), (0, bottom + length["xrc1b"] + 1.8, length["xrc1a"])]
    segments += [(index, bottom, length[f"xrc{index + 1}"]) for index in range(1, 10)]
    for index, y, size in segments:
        cell.add(gdstk.Reference(kit.pcell("rppd", w="0.5u", l=f"{size}u", b=0), (left + index * pitch, y)))
    head = {"low": (bottom - 0.43, bottom - 0.13), "high": (bottom + 77.13, bottom + 77.43)}
    taps = {}
    for index, net in enumerate(nets[1:-1]):
        end = "low" if index % 2 == 0 else "high"
        x0, x1 = left + index * pitch + 0.02, left + (index + 1) * pitch + 0.48
        if net in ("cas_n", "cas_p"):
            centre = (x0 + x1) / 2
            rect(cell, METAL1, x0, bottom - 1.45, x1, head[end][1])
            kit.via(cell, centre - 0.4, bottom - 1.45, centre + 0.4, bottom - 0.75, METAL1, METAL3)
            taps[net] = (centre, bottom - 1.1)
        else:
            rect(cell, METAL1, x0, head[end][0], x1, head[end][1])
    column = left + 9 * pitch + 0.7
    top_vdd = segments[1][1] + segments[1][2] + 0.13
    top_vss = bottom + length["xrc10"] + 0.13
    rect(cell, METAL1, left + 0.02, top_vdd, left + 0.48, p3.box[1] + 0.8)
    rect(cell, METAL1, left + 9 * pitch + 0.02, top_vss, column + 1.6, top_vss + 0.3)
    kit.via(cell, column + 0.6, top_vss - 0.5, column + 1.6, top_vss + 0.3, METAL1, METAL2)
    wire(cell, "vss", METAL2, column + 0.6, 2.0, column + 1.6, top_vss + 0.3)
    wire(cell, "vss", METAL2, n4.box[2] - 0.8, 2.0, column + 1.6, 3.0)

    # gp_off feeds the holds through xrh, a unit drawn right of the divider's vss strap
    junction = (bottom + length["xrc1b"] + 0.13, segments[1][1] - 0.13)
    rect(cell, METAL1, left + 0.02, junction[0], left + 0.48, junction[1])
    kit.via(cell, left + 0.02, junction[0], left + 0.48, junction[1], METAL1, METAL3)
    hold_x = column + 2.6
    if abs(length["xrh"] - 77) > 1e-6:
        raise ValueError(f"xrh: drawn l=77, circuit l={length['xrh']}")
    cell.add(gdstk.Reference(kit.pcell("rppd", w="0.5u", l="77u", b=0), (hold_x, bottom)))
    for y0, y1 in head.values():
        kit.via(cell, hold_x + 0.02, y0, hold_x + 0.48, y1 + 0.1, METAL1, METAL3)
    gp_off_y = 20.0
    wire(cell, "gp_off", METAL3, left + 0.05, junction[0], left + 0.45, gp_off_y)
    path(cell, "gp_off", [(left + 0.25, gp_off_y), (hold_x + 0.25, gp_off_y), (hold_x + 0.25, sum(head["low"]) / 2)])

    # bias-absent block right of xrh, clear of the gp and vdd runs at y = 50 and 74.6
    risers, tracks, block_top = absent_state(cell, hold_x + 2.0, 23.0, [(49.4, 50.6), (74.0, 75.2)])
    block_right = cell.bounding_box()[1][0]

    # capacitors and resistors
    x3 = block_right + 6.0
    side3, side1 = 63.25 + 1.2, 47.61 + 1.2
    y1 = side3 + gap
    caps = [("cmim", 63.25, x3, 0.0), ("cmim", 47.61, x3, y1)]
    for name, size, x, y in caps:
        cell.add(gdstk.Reference(kit.pcell(name, w=f"{size}u", l=f"{size}u"), (x + 0.6, y + 0.6)))

    # out leaves on the rightmost Metal5, where aaf_core lands it
    wire(cell, "out", METAL5, x3 + side1 - 0.1, y1 + side1 - 10, x3 + side3 + 1.5, y1 + side1 - 2)
    resistors = [(x3 + 52.0, side3 + 4.0, 5.5)]
    for x, y, length in resistors:
        cell.add(gdstk.Reference(kit.pcell("rppd", w="1u", l=f"{length}u", b=0), (x, y)))
    heads = []
    for x, y, length in resistors:
        low = (x - 0.5, y - 2.9, x + 1.5, y - 0.9)
        high = (x - 0.5, y + length + 0.9, x + 1.5, y + length + 2.9)
        rect(cell, METAL1, x + 0.02, low[3] - 0.1, x + 0.98, y - 0.13)
        rect(cell, METAL1, x + 0.02, y + length + 0.13, x + 0.98, high[1] + 0.1)
        heads.append((low, high))
    (gn_head, zn_head), = heads
    kit.via(cell, *gn_head, METAL1, METAL5)
    kit.via(cell, *zn_head, METAL1, TOPMETAL1)
    wire(cell, "zn", TOPMETAL1, x3 + side1 - 2.0, zn_head[1], zn_head[2], zn_head[3])

    # cascode gates to the divider
    # the Metal4 runs pass above and below the gn path at y = 8 and clear the pquiet branch
    gate_x = (bias0.x0 + bias0.x1) / 2
    connect(cell, "cas_n", gate_x, [xm16.bar("cas_n", x1=gate_x + 0.5), cascode_bar])
    path(cell, "cas_n", [(gate_x, 15.5), (taps["cas_n"][0], 15.5), taps["cas_n"]])
    gate_x = sum(xm19.fingers[0][:2]) / 2
    connect(cell, "cas_p", gate_x, [xm19.gate["cas_p"]], low=4.5)
    path(cell, "cas_p", [(gate_x, 4.5), (taps["cas_p"][0], 4.5), taps["cas_p"]])

    # output stage nets
    outs = [w[2] for w in list(WIRES) if w[0] == "out" and w[1] == METAL2]
    out_x, out_y = xm6.xs("biasn")[0] + 1.6, p1.lines[2][0].y0 + 2.05
    connect(cell, "out", out_x, outs, width=1.6, high=out_y + 1)
    path(cell, "out", [(out_x, out_y), (x3 - 0.5, out_y)], width=2.0)
    tab(cell, "out", x3 - 3.0, out_y - 1, x3 + 0.1, out_y + 1)

    # gn runs up beside the bypass capacitor and between the plates to the nulling resistor
    gn_x, gn_y = xm4_gn[0] + 0.6, 8.0
    connect(cell, "gn", gn_x, [r.gate["gn"] for r in rows_of(n1) if "gn" in r.gate] +
            [xm3_gn, xm4_gn, gn_low, gn_pair] + gn_mirror, low=gn_y - 0.3)
    gap_y = (side3 + y1) / 2
    path(cell, "gn", [(gn_x, gn_y), (x3 - 1.5, gn_y), (x3 - 1.5, gap_y), ((gn_head[0] + gn_head[2]) / 2, gap_y)],
         width=0.6)

    # bypass capacitor's bottom plate from the quiet family's ring
    ring_x, vdd_y, plate_y = p4.box[2] - 0.4, p4.box[1] + 3.0, side3 - 4.0
    kit.via(cell, ring_x - 0.3, vdd_y - 0.3, ring_x + 0.3, vdd_y + 0.3, METAL2, METAL3)
    path(cell, "vdd", [(ring_x, vdd_y), (x3 - 3.2, vdd_y), (x3 - 3.2, plate_y), (x3 - 0.5, plate_y)], width=0.6)
    tab(cell, "vdd", x3 - 2.4, plate_y - 1, x3 + 0.1, plate_y + 1)

    gp_x, gp_y = xm3.xs("gp")[0], 50.0
    connect(cell, "gp", gp_x, [r.gate["gp"] for r in rows_of(p1) if "gp" in r.gate] +
            [xm3_gp, xm4_gp, gp_quiet], width=0.3, low=gp_y - 0.3)
    path(cell, "gp", [(gp_x, gp_y), (x3 - 2.5, gp_y)], width=0.6)
    kit.via(cell, x3 - 4.0, gp_y - 1.0, x3 - 2.0, gp_y + 1.0, METAL4, TOPMETAL1)
    wire(cell, "gp", TOPMETAL1, x3 - 4.0, gp_y - 1.0, x3 + 1.0, gp_y + 1.0)

    connect(cell, "stackp", (xm7.xs("stackp")[0] + xm7.xs("stackp")[1]) / 2,
            [w[2] for w in list(WIRES) if w[0] == "stackp" and w[1] == METAL2])
    connect(cell, "stackn", (xm5.xs("stackn")[0] + xm5.xs("stackn")[1]) / 2,
            [w[2] for w in list(WIRES) if w[0] == "stackn" and w[1] == METAL2])
    connect(cell, "biasp", xm8.xs("biasp")[0] + 0.7, [xm8_biasp, p2_biasp, biasp_high])
    connect(cell, "biasn", xm6.xs("biasn")[0], [xm6_biasn, n3_biasn, biasn_high], width=0.3)

    # bias and input nets, trunks counted from the column's left edge
    trunk = {"mirror": 2.7, "sink": 13.2, "tail": 15.7, "pbias": 27.2}
    trunk = {net: x2 + offset for net, offset in trunk.items()}
    connect(cell, "tail", trunk["tail"], tail_high + [tail_low])
    connect(cell, "pbias", trunk["pbias"], [pbias_bar, pbias_high, pbias_low])
    connect(cell, "mirror", trunk["mirror"], mirror_low + [mirror_high])
    connect(cell, "sink", trunk["sink"], [sink_low, sink_bar, sink_cascode])
    connect(cell, "pquiet", sum(xm15.xs("pquiet")) / 2, [pquiet_cascode, pquiet_bar, pquiet_high])
    connect(cell, "biasp_low", xm18.xs("biasp_low")[0], [biasp_low, biasp_cascode])
    connect(cell, "quiet_low", xm17.xs("quiet_low")[0], [quiet_low, quiet_cascode])
    connect(cell, "cascode", bias5.xs("cascode")[0], [cascode_low, cascode_high])

    # bias-absent block to the nets it holds, each on its riser
    landings = {"gn": 8.0, "gp": gp_y, "out": out_y}
    kit.cuts(cell, VIA2, 55.3, ibias_bar[1], 55.7, ibias_bar[3])
    wire(cell, "ibias", METAL3, 55.3, 5.8, 55.7, ibias_bar[3])
    path(cell, "ibias", [(55.5, 6.0), (risers["ibias"], 6.0)])
    landings["ibias"] = 6.0
    path(cell, "cas_p", [(taps["cas_p"][0], 4.5), (risers["cas_p"], 4.5)])
    landings["cas_p"] = 4.5
    path(cell, "cas_n", [(taps["cas_n"][0], 15.5), (risers["cas_n"], 15.5)])
    landings["cas_n"] = 15.5
    stub = [w[2] for w in WIRES if w[0] == "biasp" and w[1] == METAL3][0]
    path(cell, "biasp", [((stub[0] + stub[2]) / 2, (stub[1] + stub[3]) / 2), ((stub[0] + stub[2]) / 2, 10.8),
                         (risers["biasp"], 10.8)])
    landings["biasp"] = 10.8
    kit.via(cell, trunk["pbias"] - 0.2, 21.8, trunk["pbias"] + 0.2, 22.2, METAL3, METAL4)
    path(cell, "pbias", [(trunk["pbias"], 22.0), (risers["pbias"], 22.0)])
    landings["pbias"] = 22.0
    pquiet_trunk = [w[2] for w in WIRES if w[0] == "pquiet" and w[1] == METAL3 and w[2][3] - w[2][1] > 50][0]
    pquiet_x = (pquiet_trunk[0] + pquiet_trunk[2]) / 2
    kit.via(cell, pquiet_x - 0.2, 24.3, pquiet_x + 0.2, 24.7, METAL3, METAL4)
    path(cell, "pquiet", [(pquiet_x, 24.5), (risers["pquiet"], 24.5)])
    landings["pquiet"] = 24.5
    stub = [w[2] for w in WIRES if w[0] == "biasn" and w[1] == METAL3 and w[2][1] > 100][0]
    biasn_y = (stub[1] + stub[3]) / 2
    path(cell, "biasn", [((stub[0] + stub[2]) / 2, biasn_y), (risers["biasn"], biasn_y)], width=0.3)
    landings["biasn"] = biasn_y
    hold_y = sum(head["high"]) / 2
    path(cell, "hold", [(hold_x + 0.25, hold_y), (risers["hold"], hold_y)])
    landings["hold"] = hold_y
    wire(cell, "vss", METAL2, column + 0.6, 2.0, risers["vss"] + 0.3, 3.0)
    kit.cuts(cell, VIA2, risers["vss"] - 0.2, 2.0, risers["vss"] + 0.2, 3.0)
    landings["vss"] = 2.2
    port_top = max(p3.box[3], block_top) + 0.5
    landings["off"] = port_top
    for net, x in risers.items():
        ys = list(tracks[net])
        if net in landings:
            ys.append(landings[net])
            if net not in ("vss", "off"):
                kit.via(cell, x - 0.2, landings[net] - 0.2, x + 0.2, landings[net] + 0.2, METAL3, METAL4)
        wire(cell, net, METAL3, x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)

    # rings to the rails
    bridges = [("vss", n1, n3), ("vdd", p2, p1), ("vss", n4, n2), ("vdd", p4, p3)]
    for net, low, high in bridges:
        x0 = max(low.box[0], high.box[0]) + 2.0
        wire(cell, net, METAL2, x0, low.box[3] - 0.8, x0 + 3.0, high.box[1] + 0.8)
    wire(cell, "vss", METAL2, n1.box[2] - 0.8, 4.0, n4.box[0] + 0.8, 7.0)
    wire(cell, "vdd", METAL2, p1.box[2] - 0.8, p3.box[1] + 2.0, p3.box[0] + 0.8, p3.box[1] + 5.0)

    # ports
    ports = {
        "vdd": (p1.box[0] + 4, p1.box[3] - 0.8, p1.box[0] + 6, p1.box[3]),
        "vss": (n1.box[0] + 4, n1.box[1], n1.box[0] + 6, n1.box[1] + 0.8),
        "ibias": ibias_bar,
        "inp": pair.gate["inp"],
        "inn": pair.gate["inn"],
        "out": outs[0],
        "off": (risers["off"] - 0.2, port_top - 0.4, risers["off"] + 0.2, port_top),
    }
    for name, box in ports.items():
        kit.label(cell, name, *box, layer=METAL3 if name == "off" else METAL2)
    return cell, ports


if __name__ == "__main__":
    import sys
    top, _ = amplifier()
    for problem in check_shorts():
        print(problem)
    kit.save(top, sys.argv[1] if len(sys.argv) > 1 else "build/layout/aaf_ota.gds")
