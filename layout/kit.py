# ============================================================================
# kit.py   SG13G2 PCells, wires, vias and labels for gdstk
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------
LAYER = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "nsd":       (7, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "substrate": (40, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "extblock":  (111, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67, 6: 126}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
PIN_TYPE = 2
LABEL_TYPE = 25

GRID = 0.005
CONT = 0.16
CONT_POLY_ENCLOSURE = 0.07
VIA_SIZE = 0.19
VIA_PAD = 0.29           # 0.05 enclosure on every side, so any end rule holds
STACK_PAD = 0.39         # inner pads of a stack stand alone and need 0.144 um2
WIRE = {1: 0.16, 2: 0.20, 3: 0.20, 4: 0.20, 5: 0.20}
GATE_PAD = 0.30          # poly and Metal1 pad over a gate contact (M1 area 0.09)
GATE_PAD_OFFSET = 0.22   # pad centre beyond the PCell's poly end


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def metal(level, purpose=0):
    return (METAL[level], purpose)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, level, points, width=None):
    """Manhattan wire on a metal level, each segment a rectangle with square ends."""
    width = width or WIRE[level]
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError(f"wire segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
        rect(cell, metal(level), min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, x, y, bottom, top):
    """Via stack centred at (x, y) from metal level bottom up to top (1 to 5)."""
    for level in range(bottom, top):
        square(cell, (VIA[level], 0), x, y, VIA_SIZE)
    for level in range(bottom, top + 1):
        square(cell, metal(level), x, y, VIA_PAD if level in (bottom, top) else STACK_PAD)


def gate_contact(cell, x, y):
    """Poly pad, contact and Metal1 pad centred at (x, y)."""
    square(cell, LAYER["gatpoly"], x, y, GATE_PAD)
    square(cell, LAYER["cont"], x, y, CONT)
    square(cell, LAYER["metal1"], x, y, GATE_PAD)


def label(cell, text, level, x, y, size=0.2):
    """Port label on a metal's label layer over a small pin shape, in the cell given."""
    square(cell, metal(level, PIN_TYPE), x, y, size)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level], texttype=LABEL_TYPE))


# ----------------------------------------------------------------------------
# PCells
# ----------------------------------------------------------------------------
class Kit:
    """Reads each PCell variant from build/layout/pcells, drawing it there first if needed."""

    def __init__(self, library, folder):
        self.library = library
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}

    def pcell(self, kind, **params):
        name = kind + "".join(f"_{key}{value}" for key, value in sorted(params.items()))
        name = name.replace(".", "p")
        if name in self.cells:
            return self.cells[name]

        # KLayout runs once for each variant, so a broken PCell cannot spoil the next one.
        path = self.folder / f"{name}.gds"
        if not path.exists():
            python = os.environ.get("PYTHON_EXE", sys.executable)
            arguments = [f"{key}={value}" for key, value in params.items()]
            subprocess.run([python, str(HERE / "pcell.py"), kind, name, str(path), *arguments], check=True)

        found = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
        if len(found) != 1:
            raise RuntimeError(f"{path} holds no cell {name}")
        cell = found[0]
        if cell.references:
            raise RuntimeError(f"{name} places subcells; flatten it in pcell.py")
        self.library.add(cell)
        self.cells[name] = cell
        return cell


class Placed:
    """A PCell reference and its shapes in the parent's coordinates."""

    def __init__(self, parent, cell, x, y, rotation=0, mirror=False):
        self.cell = cell
        self.reference = gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation * 3.141592653589793 / 180,
                                         x_reflection=mirror)
        parent.add(self.reference)

    def boxes(self, layer):
        """Bounding boxes of the placed shapes on one layer, as (x0, y0, x1, y1)."""
        found = []
        for polygon in self.reference.get_polygons(layer=layer[0], datatype=layer[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
        return sorted(found)

    @property
    def bbox(self):
        (x0, y0), (x1, y1) = self.reference.bounding_box()
        return snap(x0), snap(y0), snap(x1), snap(y1)


def write(library, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
