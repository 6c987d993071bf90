"""SG13G2 kit for the layout scripts"""

import os
import sys

import klayout.db as db

# Load the kit's PCells
# The kit's PCell code imports the module under its in-application name, pya, so klayout.db is
# registered as pya before the library is imported.
sys.modules["pya"] = db
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
_PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path += [_PYCELLS, os.path.join(_PYCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

PCELL_LIBRARY = "SG13_dev"
PRIMITIVES = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# Layers (sg13g2.map)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

# Wires and vias in um
WIRE = 0.3
VIA = 0.19
PAD = 0.29
WIDE_PAD = 0.4
LABEL = 0.2


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, spec, x1, x2, y, width=WIRE):
        self.box(spec, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vwire(self, spec, x, y1, y2, width=WIRE):
        self.box(spec, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def pad(self, spec, x, y, size=PAD):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        # Stack vias from Metal(lower) to Metal(upper) with a pad on every level
        for level in range(lower, upper):
            self.pad(VIAS[level - 1], x, y, VIA)
            self.pad(METALS[level - 1], x, y, PAD if level == 1 else WIDE_PAD)
            self.pad(METALS[level], x, y, WIDE_PAD)

    def label(self, spec, x, y, text):
        self.pad(PIN[spec], x, y, LABEL)
        self.top.shapes(self.layer(TEXT[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pcell(self, name, params):
        # KLayout hands back the same variant for the same parameters
        return self.layout.create_cell(name, PCELL_LIBRARY, params)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def strip(self, name, x, y, width, height):
        # Snap tie strips to the 10 nm grid
        width, height = round(width, 2), round(height, 2)
        cell = self.pcell(name, {"w": f"{width:.2f}u", "l": f"{height:.2f}u"})
        self.place(cell, round(x, 3), round(y, 3))


def load_npn13g2(layout, path=PRIMITIVES):
    # Copy the fixed cell with its subcells, once per layout
    existing = layout.cell("npn13G2")
    if existing is not None:
        return existing
    if not os.path.isfile(path):
        raise FileNotFoundError(f"kit primitives GDS not found: {path}")

    library = db.Layout()
    library.read(path)
    source = library.cell("npn13G2")
    if source is None:
        raise LookupError(f"no cell npn13G2 in {path}")

    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source)
    return cell
