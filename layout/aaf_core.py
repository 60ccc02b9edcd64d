import sys

import gdstk

import kit
import ota
from kit import METAL2, METAL3, METAL4, METAL5, VIA2, VIA3, VIA4, rect

SPACE = 10.0


def free_spot(cell, box, layers, clearance=0.7):
    """A point on a Metal2 box whose column is clear of the given layers."""
    blocks = []
    for layer, datatype in layers:
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y0 < box[3] + clearance and box[1] - clearance < y1:
                blocks.append((x0, x1))
    x = box[0] + 0.5
    while x < box[2] - 0.5:
        if all(x + clearance <= x0 or x1 <= x - clearance for x0, x1 in blocks):
            return x
        x += 0.05
    raise ValueError(f"no free column on {box}")


def core():
    top = gdstk.Cell("aaf_core")
    amplifier, ports = ota.amplifier()
    top.add(gdstk.Reference(amplifier))
    module = kit.range_layout()
    (_, _), (right, height) = amplifier.bounding_box()

    # range block right of the amplifier, bottoms aligned, its delay resistor in the strip above both
    block, pins = module.aaf_range(strip=height + 1.5)
    x = right + SPACE
    top.add(gdstk.Reference(block, (x, 0)))
    pins = {name: (b[0] + x, b[1], b[2] + x, b[3]) for name, b in pins.items()}
    edge = pins["vss_spine"][2]
    strip = pins["strip_top"][1]

    # inp climbs from the input pair's gate bar on Metal5 and crosses over in the strip
    bar = ports["inp"]
    column = free_spot(amplifier, bar, [METAL3, METAL4, METAL5])
    middle = (bar[1] + bar[3]) / 2
    for cut in (VIA2, VIA3, VIA4):
        rect(top, cut, column - 0.095, middle - 0.095, column + 0.095, middle + 0.095)
    for layer in (METAL3, METAL4):
        rect(top, layer, column - 0.2, middle - 0.2, column + 0.2, middle + 0.2)
    crossing = strip + 1.2
    landing = pins["inp"]
    lane = (landing[0] + landing[2]) / 2
    rect(top, METAL5, column - 0.3, middle - 0.3, column + 0.3, crossing + 0.3)
    rect(top, METAL5, column - 0.3, crossing - 0.3, lane + 0.3, crossing + 0.3)
    rect(top, METAL5, lane - 0.3, landing[1], lane + 0.3, crossing + 0.3)

    # out joins the amplifier's rightmost Metal5
    plate = max((p.bounding_box() for p in amplifier.get_polygons(layer=METAL5[0], datatype=METAL5[1])),
                key=lambda b: b[1][0])
    (plate_x0, plate_y0), (plate_x1, plate_y1) = plate
    level = (plate_y0 + plate_y1) / 2
    out = pins["out"]
    rect(top, METAL5, out[0], out[1], out[2], level + 2.0)
    rect(top, METAL5, plate_x1 - 1.0, level - 2.0, out[2], level + 2.0)

    # rails above everything, Metal4 buses along their bottom edge
    rails, buses = module.aaf_rails(width=edge)
    base = crossing + 1.8
    top.add(gdstk.Reference(rails, (0, base)))

    def riser(box, net):
        low, high = buses[net]
        rect(top, METAL3, box[0], box[1], box[2], base + high)
        kit.cuts(top, VIA3, box[0], base + low, box[2], base + high)

    for net in ("vsw", "vlo"):
        riser(pins[net], net)

    # off from the amplifier's bias block over the gap to the range block, below the strip
    for net, level in (("off", height + 0.6),):
        source, sink = ports.pop(net), pins[net]
        rect(top, METAL3, source[0], source[1], source[2], level + 0.2)
        rect(top, METAL3, sink[0], sink[1], sink[2], level + 0.2)
        kit.via(top, source[0], level - 0.2, source[2], level + 0.2, METAL3, METAL4)
        kit.via(top, sink[0], level - 0.2, sink[2], level + 0.2, METAL3, METAL4)
        rect(top, METAL4, source[0], level - 0.2, sink[2], level + 0.2)
    riser(pins["vss_spine"], "vss")
    vdd = ports["vdd"]
    kit.cuts(top, VIA2, vdd[0], vdd[1], vdd[2], vdd[3])
    riser(vdd, "vdd")

    # vss bus under the whole block
    vss = ports["vss"]
    rect(top, METAL2, vss[0], -3.0, edge, -1.4)
    rect(top, METAL2, vss[0], -3.0, vss[2], vss[3])

    for name in ("x", "c1s", "c2s", "fast"):
        ports[name] = pins[name]
    for name, box in ports.items():
        kit.label(top, name, *box)
    return top


if __name__ == "__main__":
    kit.save(core(), sys.argv[1] if len(sys.argv) > 1 else "build/layout/aaf_core.gds")
