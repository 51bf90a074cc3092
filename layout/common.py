import json
import math
import os
import pathlib
import shutil
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
PCELLS = ROOT / "build" / "layout" / "pcells"

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0),
}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL_TYPE = 25
WIRE = 0.3                                     # M2 to M4 tracks


def snap(value):
    return round(value * 200) / 200


# PCELLS
# Each variant is drawn by its own KLayout run, one after another, and kept in build/layout/pcells.
_variants = {}


def pcell(kind, **params):
    text = {key: (f"{value:g}u" if isinstance(value, float) else str(value)) for key, value in params.items()}
    name = kind + "".join(f"_{key}{value}" for key, value in sorted(text.items())).replace(".", "p")
    if name in _variants:
        return _variants[name]
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run([shutil.which("klayout") or "klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"),
                        "-rd", f"kind={kind}", "-rd", f"name={name}", "-rd", f"params={json.dumps(text)}",
                        "-rd", f"out={path}.part"], check=True, env=environment, stdout=subprocess.DEVNULL)
        os.replace(f"{path}.part", path)
    cell = gdstk.read_gds(str(path)).cells[0]
    # The PCells' own texts would name nets in the flattened layout.
    for label in list(cell.labels):
        cell.remove(label)
    _variants[name] = cell
    return cell


def metal1_box(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[1]]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


# DRAWING
class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.subcells = {}

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYER[layer] if layer in LAYER else layer
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer, datatype=datatype))

    def hwire(self, metal, y, x0, x1, width=WIRE):
        self.rect(metal, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=WIRE):
        self.rect(metal, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def cut(self, lower, x, y):
        half = 0.21 if lower == 5 else 0.095
        self.rect(VIA[lower], x - half, y - half, x + half, y + half)

    def stack(self, x, y, lower, upper):
        """Vias from metal lower to metal upper, with pads on the metals in between."""
        for metal in range(lower, upper):
            self.cut(metal, x, y)
        for metal in range(lower + 1, upper):
            half = 0.35 if metal == 5 else 0.2
            self.rect(metal, x - half, y - half, x + half, y + half)

    def label(self, metal, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=LABEL_TYPE))

    def place(self, cell, x, y, mirror=False, rotation=0.0):
        self.subcells[cell.name] = cell
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.pi if mirror else rotation,
                                      x_reflection=mirror))

    def write(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.subcells.values())
        GDS.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(GDS / f"{self.cell.name}.gds"))
        return self.cell.bounding_box()


class Mos:
    """A kit MOS PCell with its activ's lower left at (x, y), or its lower right when mirrored."""

    def __init__(self, drawing, kind, w, l, ng=1, x=0.0, y=0.0, mirror=False):
        self.drawing, self.l, self.ng = drawing, l, ng
        self.h, self.pitch = w / ng, l + 0.38
        self.width = ng * self.pitch + 0.30
        self.x, self.y, self.mirror = x, y, mirror
        self.top = y + self.h
        drawing.place(pcell(kind, w=float(w), l=float(l), ng=ng), x, y, mirror)

    def along(self, offset):
        return self.x - offset if self.mirror else self.x + offset

    def strip(self, k):
        return self.along(0.15 + k * self.pitch)

    def finger(self, k):
        return self.along(0.34 + self.l / 2 + k * self.pitch)

    @property
    def left(self):
        return self.x - self.width if self.mirror else self.x

    @property
    def right(self):
        return self.x if self.mirror else self.x + self.width

    def gate(self, side, reach=None):
        """Poly bar with contacts over every finger and its Metal1 bar; returns the bar's centre y."""
        d = self.drawing
        first, last = sorted((self.finger(0), self.finger(self.ng - 1)))
        bottom = self.top + 0.18 if side == "top" else self.y - 0.52
        d.rect("poly", first - 0.15, bottom, last + 0.15, bottom + 0.34)
        middle = bottom + 0.18 if side == "top" else bottom + 0.16
        for k in range(self.ng):
            d.rect("cont", self.finger(k) - 0.08, middle - 0.08, self.finger(k) + 0.08, middle + 0.08)
        low, high = first - 0.155, last + 0.155
        if reach is not None:
            low, high = min(low, reach - 0.15), max(high, reach + 0.15)
        d.rect(1, low, middle - 0.155, high, middle + 0.155)
        return middle

    def tap(self, k, y):
        """Via1 on strip k at y, with a Metal1 pad and the strip drawn long enough to hold it."""
        d, x = self.drawing, self.strip(k)
        d.rect(1, x - 0.08, min(self.y, y - 0.2), x + 0.08, max(self.top, y + 0.2))
        d.rect(1, x - 0.13, y - 0.2, x + 0.13, y + 0.2)
        d.cut(1, x, y)
        return x


def well_tap(drawing, kind, x, y, w, l):
    """A kit ntap1 or ptap1 with its activ's lower left at (x, y); returns its Metal1 box."""
    cell = pcell(kind, w=snap(w), l=snap(l))
    drawing.place(cell, x, y)
    x0, y0, x1, y1 = metal1_box(cell)
    return x + x0, y + y0, x + x1, y + y1


def mim(drawing, x, y, side):
    drawing.place(pcell("cmim", w=float(side), l=float(side)), x, y)
