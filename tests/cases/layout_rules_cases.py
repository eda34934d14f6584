"""Small SG13G2 layouts with known LU.b and wide-spacing answers, for tests/test_layout_rules.py."""

import random

import klayout.db as kdb

DBU = 0.001

LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# The background sits this far away so that it never meets a case
FAR = 1000.0


class Drawing:
    def __init__(self, without=(), background=True):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("top")
        self.without = set(without)
        if background:
            self.background()

    def box(self, layer, left, bottom, right, top, cell=None):
        if layer in self.without:
            return
        index = self.layout.layer(*LAYERS[layer])
        box = kdb.DBox(left, bottom, right, top).to_itype(DBU)
        (cell or self.top).shapes(index).insert(box)

    def tie(self, left, bottom, right, top, contacted=True):
        self.box("activ", left, bottom, right, top)
        self.box("psd", left, bottom, right, top)
        if contacted:
            x, y = (left + right) / 2, (bottom + top) / 2
            self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            self.box("metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def nplus(self, left, bottom, right, top, implant=True):
        self.box("activ", left, bottom, right, top)
        if implant:
            self.box("nsd", left, bottom, right, top)

    def background(self):
        # One NMOS-sized N+ area 1 um from its tie, and a PMOS-sized P+ area in an n-well
        self.tie(FAR, FAR, FAR + 0.5, FAR + 2)
        self.nplus(FAR + 0.5, FAR, FAR + 1.5, FAR + 2)
        self.box("nwell", FAR + 5, FAR, FAR + 10, FAR + 5)
        self.box("activ", FAR + 6, FAR + 1, FAR + 8, FAR + 3)
        self.box("psd", FAR + 5.9, FAR + 0.9, FAR + 8.1, FAR + 3.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


# LU.b

def nplus_beside_tie(distance, y=0.0, drawing=None):
    """N+ area whose far edge is `distance` from a long tie."""
    drawing = drawing or Drawing()
    drawing.tie(-0.5, y - 10, 0, y + 10)
    drawing.nplus(distance - 2, y - 0.5, distance, y + 0.5)
    return drawing


def nplus_on_diagonal(distance):
    """N+ area whose far corner lies at (0.6, 0.8) times `distance` from the corner of a small tie."""
    drawing = Drawing()
    drawing.tie(-1, -1, 0, 0)
    x, y = 0.6 * distance, 0.8 * distance
    drawing.nplus(x - 2, y - 2, x, y)
    return drawing


def nplus_in_tie_ring(half):
    """4 um N+ square in the middle of a ring tie whose opening reaches `half` from the middle."""
    drawing = Drawing()
    drawing.tie(-half - 1, -half - 1, half + 1, -half)
    drawing.tie(-half - 1, half, half + 1, half + 1, contacted=False)
    drawing.tie(-half - 1, -half, -half, half, contacted=False)
    drawing.tie(half, -half, half + 1, half, contacted=False)
    drawing.nplus(-2, -2, 2, 2)
    return drawing


def nplus_without_nsd(distance):
    """N+ area drawn as Activ alone (outside pSD), whose far edge is `distance` from a long tie."""
    drawing = Drawing()
    drawing.tie(-0.5, -10, 0, 10)
    drawing.nplus(distance - 2, -0.5, distance, 0.5, implant=False)
    return drawing


def nplus_under_both_implants(distance):
    """Contacted Activ under both nSD and pSD, `distance` from a long tie. nSD makes it N+."""
    drawing = nplus_beside_tie(distance)
    drawing.box("psd", distance - 2, -0.5, distance, 0.5)
    drawing.box("cont", distance - 1.08, -0.08, distance - 0.92, 0.08)
    drawing.box("metal1", distance - 1.1, -0.1, distance - 0.9, 0.1)
    return drawing


def nplus_pair(first, second):
    """Two N+ areas 100 um apart, each beside its own tie, drawn in the given order."""
    drawing = nplus_beside_tie(first, y=0.0)
    return nplus_beside_tie(second, y=100.0, drawing=drawing)


def nplus_with_false_ties(distance):
    """N+ area `distance` from its only real tie, with an n-well P+ area and an open P+ area nearer."""
    drawing = nplus_beside_tie(distance)
    drawing.box("nwell", distance + 1, -3, distance + 5, 3)
    drawing.tie(distance + 2, -1, distance + 3, 1)
    drawing.tie(distance + 0.5, 2, distance + 1, 4, contacted=False)
    return drawing


def nplus_in_nwell(distance):
    """N+ area (a well tap) inside an n-well, `distance` from a substrate tie."""
    drawing = Drawing()
    drawing.tie(-0.5, -10, 0, 10)
    drawing.box("nwell", distance - 3, -2, distance + 1, 2)
    drawing.nplus(distance - 2, -0.5, distance, 0.5)
    return drawing


# Spacing beside wide lines

def metal_pair(layer, width, length, spacing, run=None, other_width=None):
    """Two parallel lines at `spacing`, the second shifted so that they run side by side over `run`."""
    drawing = Drawing()
    other_width = width if other_width is None else other_width
    shift = 0.0 if run is None else length - run
    drawing.box(layer, 0, 0, length, width)
    drawing.box(layer, shift, width + spacing, shift + length, width + spacing + other_width)
    return drawing


def metal_between(layer, width, length, below, above, narrow=0.2):
    """Wide line with a narrow neighbour at `below` under it and another at `above` over it."""
    drawing = Drawing()
    drawing.box(layer, 0, -below - narrow, length, -below)
    drawing.box(layer, 0, 0, length, width)
    drawing.box(layer, 0, width + above, length, width + above + narrow)
    return drawing


def thick_pairs(metal3_spacing, metal4_spacing):
    """12 um wide line pairs over 12 um, one on Metal3 and one on Metal4 at its own spacing."""
    drawing = Drawing()
    for layer, spacing in (("metal3", metal3_spacing), ("metal4", metal4_spacing)):
        drawing.box(layer, 0, 0, 12, 12)
        drawing.box(layer, 0, 12 + spacing, 12, 24 + spacing)
    return drawing


def metal_partly_wide(wide_length, spacing=0.23):
    """0.2 um Metal2 line widened to 0.5 um over `wide_length` on its lower side, with a wide line above."""
    drawing = Drawing()
    drawing.box("metal2", 0, 0, 5, 0.2)
    drawing.box("metal2", 1, -0.3, 1 + wide_length, 0.2)
    drawing.box("metal2", 0, 0.2 + spacing, 5, 0.4 + spacing)
    return drawing


def metal_stub(spacing=0.22):
    """Narrow stub off a wide Metal2 line, with a narrow line beside the stub at `spacing`."""
    drawing = Drawing()
    drawing.box("metal2", 0, 0, 5, 0.5)
    drawing.box("metal2", 2.4, 0.5, 2.6, 2.5)
    drawing.box("metal2", 2.6 + spacing, 0.8, 2.8 + spacing, 2.5)
    return drawing


def metal_on_two_layers(spacing):
    """Wide Metal2 line and a Metal3 line beside it at `spacing`, which no rule relates."""
    drawing = Drawing()
    drawing.box("metal2", 0, 0, 5, 0.5)
    drawing.box("metal3", 0, 0.5 + spacing, 5, 1.0 + spacing)
    return drawing


def metal_notch(spacing):
    """One Metal2 polygon bent into a U whose wide arms face each other across `spacing`."""
    drawing = Drawing()
    drawing.box("metal2", 0, 0, 5, 0.5)
    drawing.box("metal2", 0, 0.5, 0.5, 0.5 + spacing)
    drawing.box("metal2", 0, 0.5 + spacing, 5, 1.0 + spacing)
    return drawing


def netlist(path, cell):
    path.write_text(f"* extracted\n.subckt {cell} vdd vss\nX0 vss vss vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    return path


# Inputs the script must refuse

def random_bytes(path, count=4096, seed=7):
    generator = random.Random(seed)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(count)))
    return path


def truncated_gds(path):
    full = nplus_beside_tie(15).write(path)
    data = full.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def no_cell(path):
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.write(str(path))
    return path


def two_top_cells(path):
    drawing = nplus_beside_tie(15)
    other = drawing.layout.create_cell("other")
    drawing.box("metal2", 0, 0, 1, 1, cell=other)
    return drawing.write(path)


def only_topmetal2(path):
    drawing = Drawing(background=False)
    drawing.box("topmetal2", 0, 0, 10, 10)
    return drawing.write(path)


def oasis(path):
    drawing = nplus_beside_tie(15)
    return drawing.write(path)
