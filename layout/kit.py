import importlib.util
import math
import os
import sys
import tempfile

import gdstk

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PYTHON = os.path.join(PDK, "libs.tech", "klayout", "python")

# gds layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]

# cut size, cut space, enclosure below, enclosure above
CUT_RULES = {
    CONT: (0.16, 0.20, 0.07, 0.05),
    VIA1: (0.19, 0.29, 0.05, 0.05),
    VIA2: (0.19, 0.29, 0.05, 0.05),
    VIA3: (0.19, 0.29, 0.05, 0.05),
    VIA4: (0.19, 0.29, 0.05, 0.05),
    TOPVIA1: (0.42, 0.42, 0.10, 0.42),
}

GRID = 0.005

_cells = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def _import_kit():
    for path in (KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    sys.dont_write_bytecode = True
    import pya
    import sg13g2_pycell_lib  # noqa: F401
    return pya


def pcell(name, **params):
    """Draw one SG13_dev PCell in KLayout and return it as a flat gdstk cell."""
    key = (name, tuple(sorted(params.items())))
    if key in _cells:
        return _cells[key]
    pya = _import_kit()
    layout = pya.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(name, "SG13_dev", params)
    if device is None:
        raise ValueError(f"SG13_dev has no PCell {name}")
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "device.gds")
        layout.write(path, options)
        library = gdstk.read_gds(path)
    source = next(c for c in library.cells if c.name == device.name)
    cell = gdstk.Cell(f"{name}_{len(_cells)}")
    cell.add(*source.get_polygons())
    _cells[key] = cell
    return cell


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a box with an array of cuts, keeping the enclosure of both metals."""
    size, space, below, above = CUT_RULES[layer]
    margin = max(below, above)
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    pitch = size + space
    columns = max(1, math.floor((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, math.floor((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = snap((x0 + x1) / 2 - (columns * pitch - space) / 2)
    bottom = snap((y0 + y1) / 2 - (rows * pitch - space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom=METAL1, top=METAL2):
    """Metal on every level from bottom to top over the box, and the cuts between them."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        cuts(cell, CUTS[level], x0, y0, x1, y1)


def label(cell, text, x0, y0, x1, y1, layer=METAL2):
    """Port label with its pin shape, over metal drawn here."""
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=25))


def save(top, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


def range_layout():
    """layout/range.py, loaded by path because its module name would shadow the builtin range."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "range.py")
    spec = importlib.util.spec_from_file_location("aaf_range_layout", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
