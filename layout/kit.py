"""SKY130 layers and the drawing helpers that both layout scripts share."""

import gdstk

# GDS layers of sky130
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
M1_LABEL = (68, 5)
M1_PIN = (68, 16)
VIA1 = (68, 44)
M2 = (69, 20)
M2_LABEL = (69, 5)
M2_PIN = (69, 16)
VIA2 = (69, 44)
M3 = (70, 20)
M3_LABEL = (70, 5)
M3_PIN = (70, 16)
VIA3 = (70, 44)
M4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


class Art:
    """Rectangles and labels in one coordinate frame."""

    def __init__(self):
        self.rects = []
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.rects.append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def place(self, other, dx, dy):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rect(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        for layer, text, x, y in other.labels:
            self.label(layer, text, x + dx, y + dy)

    def bbox(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))


# ---------------------------------------------------------------------------------------------------------
# Contacts and vias

def centres(low, high, size, pitch):
    """Centres of as many cuts of one size as fit between low and high at the pitch, centred."""
    n = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - ((n - 1) * pitch) / 2
    return [start + i * pitch for i in range(n)]


def cut_row(art, layer, size, x0, x1, y, pitch):
    """Square cuts of one size along x between x0 and x1 (the cuts' extent), centred on y."""
    for cx in centres(x0, x1, size, pitch):
        art.rect(layer, cx - size / 2, y - size / 2, cx + size / 2, y + size / 2)


def cut_column(art, layer, size, x, y0, y1, pitch):
    for cy in centres(y0, y1, size, pitch):
        art.rect(layer, x - size / 2, cy - size / 2, x + size / 2, cy + size / 2)


def cut_array(art, layer, size, x0, y0, x1, y1, pitch):
    for cy in centres(y0, y1, size, pitch):
        cut_row(art, layer, size, x0, x1, cy, pitch)


def via1(art, x, y0, y1):
    """Via1 cuts in a column at x, between y0 and y1 (the extent the cuts may take)."""
    cut_column(art, VIA1, 0.15, x, y0, y1, 0.40)


def via2(art, x, y0, y1):
    cut_column(art, VIA2, 0.20, x, y0, y1, 0.45)


def via3(art, x, y0, y1):
    cut_column(art, VIA3, 0.20, x, y0, y1, 0.45)


def tap_strip(art, x0, y0, x1, y1, kind, inset=0.2):
    """One straight piece of tap with its contacts, li and metal1. inset keeps the cuts off the ends,
    where another piece meets this one."""
    art.rect(TAP, x0, y0, x1, y1)
    art.rect(PSDM if kind == "n" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cy = (y0 + y1) / 2
        cut_row(art, LICON, 0.17, x0 + inset, x1 - inset, cy, 0.5)
        art.rect(LI, x0 + 0.1, cy - 0.17, x1 - 0.1, cy + 0.17)
        cut_row(art, MCON, 0.17, x0 + inset, x1 - inset, cy, 0.5)
        art.rect(M1, x0 + 0.05, cy - 0.2, x1 - 0.05, cy + 0.2)
    else:
        cx = (x0 + x1) / 2
        cut_column(art, LICON, 0.17, cx, y0 + inset, y1 - inset, 0.5)
        art.rect(LI, cx - 0.17, y0 + 0.1, cx + 0.17, y1 - 0.1)
        cut_column(art, MCON, 0.17, cx, y0 + inset, y1 - inset, 0.5)
        art.rect(M1, cx - 0.2, y0 + 0.05, cx + 0.2, y1 - 0.05)


def write(art, path, name):
    lib = gdstk.Library("jerstat", unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for layer, x0, y0, x1, y1 in art.rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in art.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
