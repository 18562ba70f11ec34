"""jerstat DAC core drawn with gdstk: python3 layout/dac.py writes build/gds/dac.gds."""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gen_arrays import LEVELS, TAPS, UNIT_LENGTH, UNIT_WIDTH, UNITS, UNITS_BELOW  # noqa: E402
from ota import (DIFF, LI, LICON, LVTN, M1, M2, M3, M3_LABEL, M3_PIN, M4, MCON, NPC, NSDM, NWELL,  # noqa: E402
                 POLY, PSDM, TAP, VIA1, VIA2, VIA3, Art, cut_array, cut_column, cut_row, tap_strip)

POLY_RES = (66, 13)
RPM = (86, 20)
M1_LABEL = (68, 5)
M1_PIN = (68, 16)
M2_LABEL = (69, 5)
M2_PIN = (69, 16)

# ---------------------------------------------------------------------------------------------------------
# Cuts and vias at a point

def cut(art, layer, size, x, y):
    art.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via12(art, x, y):
    cut(art, VIA1, 0.15, x, y)


def via23(art, x, y):
    cut(art, VIA2, 0.20, x, y)


def via34(art, x, y):
    cut(art, VIA3, 0.20, x, y)


def mcon(art, x, y):
    cut(art, MCON, 0.17, x, y)


def vline(art, layer, x, y0, y1, width):
    art.rect(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def hline(art, layer, y, x0, x1, width):
    art.rect(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


# ---------------------------------------------------------------------------------------------------------
# Unit cell: one res_high_po along x with its level-0 transmission gate above it

HEAD = 2.16          # poly past the marker at each end, the length Magic's contact rule asks for
RES_GAP = 0.4        # poly between neighbouring units
CELL_W = UNIT_LENGTH + 2 * HEAD + RES_GAP
RES_Y = 0.2          # poly bottom above the row's base
SLOT_L, SLOT_W, SLOT_GAP = 2.0, 0.19, 0.52
ROW_H = 11.9

PTAP_Y = (6.5, 6.9)
JOG_Y = 6.7          # metal2 from the gate's tap strip to its head
NTAP_Y = (11.12, 11.52)
NWELL_Y = (8.59, 11.70)

GATE_N, GATE_P = LEVELS[0].nfet, LEVELS[0].pfet
N_W = GATE_N.width / GATE_N.fingers
P_W = GATE_P.width / GATE_P.fingers
SD = 0.45
N_X = 3.2
N_Y = 7.2
P_X = 3.2
P_Y = 8.77

# strip centres in y, bottom first
N_STRIPS = [N_Y + SD / 2, N_Y + 1.5 * SD + GATE_N.length]
P_STRIPS = [P_Y + SD / 2 + k * (SD + GATE_P.length) for k in range(3)]

# metal1 verticals, each from the gate up to its track
X_GATE_P = 2.875
X_OUT = 3.55
X_TAP = 4.25
X_GATE_N = N_X + N_W + 0.2 + 0.165
FINGER_LEFT, FINGER_RIGHT = 0.9, CELL_W - 0.9

TRACK_W = 0.3


def track_y(k):
    return 0.3 + 0.6 * k


def slot_span(y0):
    """Extent in y of the licon slots of a head."""
    py0, py1 = y0 + RES_Y, y0 + RES_Y + UNIT_WIDTH
    n = int((py1 - py0 - 0.16 - SLOT_W) / (SLOT_W + SLOT_GAP) + 1e-9) + 1
    span = n * SLOT_W + (n - 1) * SLOT_GAP
    mid = (py0 + py1) / 2
    return mid - span / 2, mid + span / 2


def head_x(x0, side):
    """Extent in x of the licon slots of a head."""
    px0 = x0 + RES_GAP / 2
    if side == "left":
        return px0 + HEAD - SLOT_L, px0 + HEAD
    px1 = px0 + 2 * HEAD + UNIT_LENGTH
    return px1 - HEAD, px1 - HEAD + SLOT_L


def draw_resistor(art, x0, y0):
    px0, py0 = x0 + RES_GAP / 2, y0 + RES_Y
    px1, py1 = px0 + 2 * HEAD + UNIT_LENGTH, py0 + UNIT_WIDTH
    art.rect(POLY, px0, py0, px1, py1)
    art.rect(POLY_RES, px0 + HEAD, py0, px1 - HEAD, py1)
    art.rect(RPM, x0, py0 - 0.2, x0 + CELL_W, py1 + 0.2)
    art.rect(NPC, x0, py0 - 0.095, x0 + CELL_W, py1 + 0.095)
    # PSDM runs on over the substrate tap strip, so that no narrow gap is left between them
    art.rect(PSDM, x0, py0 - 0.11, x0 + CELL_W, y0 + PTAP_Y[1] + 0.125)
    sy0, sy1 = slot_span(y0)
    for side in ("left", "right"):
        hx0, hx1 = head_x(x0, side)
        cy = sy0 + SLOT_W / 2
        while cy < sy1:
            art.rect(LICON, hx0, cy - SLOT_W / 2, hx1, cy + SLOT_W / 2)
            cy += SLOT_W + SLOT_GAP


def head_metal(art, x0, x1, y0):
    """li, mcons and metal1 over one head or over two joined heads, x0 and x1 being the slots' extent."""
    sy0, sy1 = slot_span(y0)
    art.rect(LI, x0 - 0.08, sy0 - 0.08, x1 + 0.08, sy1 + 0.08)
    cut_array(art, MCON, 0.17, x0 + 0.02, sy0 + 0.02, x1 - 0.02, sy1 - 0.02, 0.5)
    art.rect(M1, x0 - 0.08, sy0 - 0.08, x1 + 0.08, sy1 + 0.08)


def head_top(y0):
    return slot_span(y0)[1]


def strip_h(art, x0, x1, cy):
    """Contacts, li and nothing else along a horizontal source or drain strip."""
    cut_row(art, LICON, 0.17, x0 + 0.06, x1 - 0.06, cy, 0.34)
    n = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (n - 1) * 0.34 + 0.17
    mid = (x0 + x1) / 2
    art.rect(LI, mid - span / 2 - 0.08, cy - 0.115, mid + span / 2 + 0.08, cy + 0.115)


def poly_contact(art, x, y):
    art.rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(art, LICON, 0.17, x, y)
    art.rect(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    art.rect(NPC, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw_gate(art, x0, y0):
    """The level-0 transmission gate of a unit: an nfet with its gate along x and a two-finger pfet
    above it. Strips are bottom first: nfet tap, out; pfet out, tap, out."""
    nx1 = x0 + N_X + N_W
    art.rect(DIFF, x0 + N_X, y0 + N_Y, nx1, y0 + N_Y + 2 * SD + GATE_N.length)
    art.rect(NSDM, x0 + N_X - 0.125, y0 + N_Y - 0.125, nx1 + 0.125, y0 + N_Y + 2 * SD + GATE_N.length + 0.125)
    for cy in N_STRIPS:
        strip_h(art, x0 + N_X, nx1, y0 + cy)
    gy = y0 + N_Y + SD
    art.rect(POLY, x0 + N_X - 0.13, gy, x0 + X_GATE_N, gy + GATE_N.length)
    poly_contact(art, x0 + X_GATE_N, gy + GATE_N.length / 2)

    px1 = x0 + P_X + P_W
    ptop = y0 + P_Y + 3 * SD + 2 * GATE_P.length
    art.rect(DIFF, x0 + P_X, y0 + P_Y, px1, ptop)
    art.rect(PSDM, x0 + P_X - 0.125, y0 + P_Y - 0.125, px1 + 0.125, ptop + 0.125)
    for cy in P_STRIPS:
        strip_h(art, x0 + P_X, px1, y0 + cy)
    bar = x0 + X_GATE_P
    for k in range(2):
        gy = y0 + P_Y + SD + k * (SD + GATE_P.length)
        art.rect(POLY, bar - 0.165, gy, px1 + 0.13, gy + GATE_P.length)
    g0 = y0 + P_Y + SD
    g1 = g0 + 2 * GATE_P.length + SD
    art.rect(POLY, bar - 0.165, g0, bar + 0.165, g1)
    poly_contact(art, bar, y0 + P_STRIPS[1])
    art.rect(LVTN, x0 + N_X - 0.3, y0 + N_Y - 0.25, px1 + 0.3, ptop + 0.25)


def wire_gate(art, x0, y0, out_track, gate_n_track, gate_p_track, finger):
    """Metal of a gate in use: out, both gates and the tap strip, the tap by metal2 to the head finger."""
    for x, cy in ((X_TAP, N_STRIPS[0]), (X_OUT, N_STRIPS[1]), (X_OUT, P_STRIPS[0]), (X_TAP, P_STRIPS[1]),
                  (X_OUT, P_STRIPS[2])):
        mcon(art, x0 + x, y0 + cy)
    mcon(art, x0 + X_GATE_N, y0 + N_Y + SD + GATE_N.length / 2)
    mcon(art, x0 + X_GATE_P, y0 + P_STRIPS[1])
    verticals = [
        (X_OUT, track_y(out_track), P_STRIPS[2]),
        (X_GATE_N, track_y(gate_n_track), N_Y + SD + GATE_N.length / 2),
        (X_GATE_P, track_y(gate_p_track), P_STRIPS[1]),
    ]
    for x, yt, ytop in verticals:
        vline(art, M1, x0 + x, y0 + yt - 0.16, y0 + ytop + 0.16, 0.3)
        via12(art, x0 + x, y0 + yt)
    vline(art, M1, x0 + X_TAP, y0 + JOG_Y - 0.16, y0 + P_STRIPS[1] + 0.16, 0.3)
    via12(art, x0 + X_TAP, y0 + JOG_Y)
    via12(art, x0 + finger, y0 + JOG_Y)
    hline(art, M2, y0 + JOG_Y, x0 + min(X_TAP, finger) - 0.16, x0 + max(X_TAP, finger) + 0.16, 0.3)
    vline(art, M1, x0 + finger, y0 + head_top(0) - 0.1, y0 + JOG_Y + 0.16, 0.3)


def tie_gate(art, x0, y0):
    """A gate not in use: every nfet terminal on vss through the substrate strip's li and every pfet
    terminal on vdd through the n-well strip's metal1."""
    mcon(art, x0 + X_OUT, y0 + N_STRIPS[0])
    mcon(art, x0 + X_OUT, y0 + N_STRIPS[1])
    vline(art, M1, x0 + X_OUT, y0 + N_STRIPS[0] - 0.16, y0 + N_STRIPS[1] + 0.16, 0.3)
    vline(art, LI, x0 + X_OUT, y0 + sum(PTAP_Y) / 2, y0 + N_STRIPS[0], 0.3)
    gy = y0 + N_Y + SD + GATE_N.length / 2
    vline(art, LI, x0 + X_GATE_N, y0 + sum(PTAP_Y) / 2, gy, 0.17)
    for cy in P_STRIPS:
        mcon(art, x0 + X_OUT, y0 + cy)
    mcon(art, x0 + X_GATE_P, y0 + P_STRIPS[1])
    ntap = y0 + sum(NTAP_Y) / 2
    vline(art, M1, x0 + X_OUT, y0 + P_STRIPS[0] - 0.16, ntap + 0.2, 0.3)
    vline(art, M1, x0 + X_GATE_P, y0 + P_STRIPS[1] - 0.16, ntap + 0.2, 0.3)


# ---------------------------------------------------------------------------------------------------------
# String: rows of units joined in a serpentine

ROW_UNITS = 16
LEAD = -UNITS_BELOW % ROW_UNITS      # empty slots before unit 0, so that every tap row starts a row
ROWS = -(-(LEAD + UNITS) // ROW_UNITS)
ROW_CELLS = ROW_UNITS + 2            # with a dummy unit at each end
TAP_ROW0 = (LEAD + UNITS_BELOW) // ROW_UNITS


def node(index):
    """The string node below unit index."""
    if index == 0:
        return "vss"
    if index == UNITS:
        return "vdd"
    if UNITS_BELOW <= index < UNITS_BELOW + TAPS:
        return f"t{index - UNITS_BELOW}"
    return f"s{index}"


def leftward(row):
    return row % 2 == 1


def unit_at(row, cell):
    """The unit drawn in a cell, or None for a dummy."""
    if not 1 <= cell <= ROW_UNITS:
        return None
    position = cell - 1 if not leftward(row) else ROW_UNITS - cell
    unit = row * ROW_UNITS + position - LEAD
    return unit if 0 <= unit < UNITS else None


def heads(row, cell):
    """Nets of the left and right heads of a cell. The string runs rightward in even rows."""
    unit = unit_at(row, cell)
    if unit is None:
        return "vss", "vss"
    if leftward(row):
        return node(unit + 1), node(unit)
    return node(unit), node(unit + 1)


def tap_of(row, cell):
    """The tap that a cell's gate passes, the node below its unit, or None."""
    unit = unit_at(row, cell)
    if unit is None or not UNITS_BELOW <= unit < UNITS_BELOW + TAPS:
        return None
    return unit - UNITS_BELOW


def level0_selects(tap):
    """Gates of the nfet and the pfet of a tap's gate: in0 (even taps) is on with bn0 low, in1 with b0 high."""
    if tap % 2 == 0:
        return "bn0", "b0"
    return "b0", "bn0"


TRACKS = {"b0": 8, "bn0": 9}


def draw_string(art):
    """Units, gates, joints and tracks of every row. Returns the x of each row's n0 tracks' left ends."""
    turns = {}
    starts = {}
    for row in range(ROWS):
        y0 = row * ROW_H
        for cell in range(ROW_CELLS):
            x0 = cell * CELL_W
            draw_resistor(art, x0, y0)
            draw_gate(art, x0, y0)
            tap = tap_of(row, cell)
            if tap is None:
                tie_gate(art, x0, y0)
                continue
            gate_n, gate_p = level0_selects(tap)
            pair = (tap % ROW_UNITS) // 2
            finger = FINGER_RIGHT if leftward(row) else FINGER_LEFT
            wire_gate(art, x0, y0, pair, TRACKS[gate_n], TRACKS[gate_p], finger)
            starts[(row, pair)] = min(starts.get((row, pair), 1e9), x0 + X_OUT)
            art.label(M1_LABEL, f"t{tap}", x0 + finger, y0 + RES_Y + UNIT_WIDTH / 2)

        # heads, joined where neighbours share a node
        for cell in range(ROW_CELLS):
            x0 = cell * CELL_W
            left, right = heads(row, cell)
            previous = heads(row, cell - 1)[1] if cell > 0 else None
            following = heads(row, cell + 1)[0] if cell + 1 < ROW_CELLS else None
            lx0, lx1 = head_x(x0, "left")
            rx0, rx1 = head_x(x0, "right")
            if left != previous:
                head_metal(art, lx0, lx1, y0)
            if right == following:
                head_metal(art, rx0, head_x(x0 + CELL_W, "left")[1], y0)
            else:
                head_metal(art, rx0, rx1, y0)
            for net, finger in ((left, FINGER_LEFT), (right, FINGER_RIGHT)):
                fx = x0 + finger
                if net == "vss":
                    vline(art, M1, fx, y0 + head_top(0) - 0.1, y0 + JOG_Y + 0.2, 0.3)
                    mcon(art, fx, y0 + JOG_Y)
                elif net == "vdd":
                    vline(art, M1, fx, y0 + head_top(0) - 0.1, y0 + NTAP_Y[1], 0.3)
            # a row's end turns to the next row on metal3
            for net, finger, end in ((left, FINGER_LEFT, 1), (right, FINGER_RIGHT, ROW_UNITS)):
                if cell == end and net not in ("vss", "vdd"):
                    turns.setdefault(net, []).append((x0 + finger, y0))

        # substrate strip on li alone, because metal1 crosses it
        art.rect(TAP, -1.5, y0 + PTAP_Y[0], ROW_CELLS * CELL_W + 1.5, y0 + PTAP_Y[1])
        art.rect(PSDM, -1.625, y0 + PTAP_Y[0] - 0.125, ROW_CELLS * CELL_W + 1.625, y0 + PTAP_Y[1] + 0.125)
        cy = y0 + sum(PTAP_Y) / 2
        cut_row(art, LICON, 0.17, -0.6, ROW_CELLS * CELL_W + 0.6, cy, 0.5)
        art.rect(LI, -1.5, cy - 0.17, ROW_CELLS * CELL_W + 1.5, cy + 0.17)
        art.rect(NWELL, 0.2, y0 + NWELL_Y[0], ROW_CELLS * CELL_W - 0.2, y0 + NWELL_Y[1])
        tap_strip(art, 0.5, y0 + NTAP_Y[0], ROW_CELLS * CELL_W - 0.5, y0 + NTAP_Y[1], "p")

    for net, ends in turns.items():
        assert len(ends) == 2, net
        (xa, ya), (xb, yb) = ends
        assert abs(xa - xb) < 1e-6
        for y in (ya, yb):
            vline(art, M1, xa, y + head_top(0) - 0.1, y + JOG_Y + 0.16, 0.3)
            via12(art, xa, y + JOG_Y)
            art.rect(M2, xa - 0.25, y + JOG_Y - 0.2, xa + 0.25, y + JOG_Y + 0.2)
            via23(art, xa, y + JOG_Y)
        vline(art, M3, xa, ya + JOG_Y - 0.25, yb + JOG_Y + 0.25, 0.4)
    return starts


# ---------------------------------------------------------------------------------------------------------
# Tree band: columns of muxes beside the array, each with its selects in the channel on its left

COPY_GAP = 0.6      # between stacked copies of an island
GATE_OFF = 0.42
GATE_PITCH = 0.75
BUS_H = 0.5
BUS_GAP = 0.4
ENDCAP = 0.15
M3_W = 0.4
M3_PITCH = 0.8
LANE_W = 0.34


def island_plan(device):
    """Finger width, fingers a copy and copies for one device of a mux, at most four fingers a copy."""
    copies = max(1, device.fingers // 4)
    return device.width / device.fingers, device.fingers // copies, copies


def island_nets(fingers, in0, in1, gate0, gate1):
    """Strips and gates of both devices of a mux side by side, sharing the out strip between them."""
    if fingers == 1:
        return [in0, "out", in1], [gate0, gate1]
    half = fingers // 2
    strips = ["out", in0] * half + ["out"] + [in1, "out"] * half
    return strips, [gate0] * fingers + [gate1] * fingers


class Island:
    def __init__(self, device, kind):
        self.kind = kind
        self.finger_w, self.fingers, self.copies = island_plan(device)
        self.length = device.length
        gate0, gate1 = ("seln", "sel") if kind == "n" else ("sel", "seln")
        self.strips, self.gates = island_nets(self.fingers, "in0", "in1", gate0, gate1)
        self.width = len(self.strips) * SD + len(self.gates) * self.length
        self.height = self.copies * self.finger_w + (self.copies - 1) * COPY_GAP

    def strip_x(self, x0, s):
        return x0 + s * (SD + self.length) + SD / 2

    def gate_x(self, x0, g):
        return x0 + SD + g * (SD + self.length)


def draw_island(art, isl, x0, y0, bus_y, level_y):
    """Diffusion, poly, contacts and metal1 of an island; returns the x of each net's strips and the
    leftmost gate contact of each gate net."""
    implant = NSDM if isl.kind == "n" else PSDM
    top = y0 + isl.height
    for c in range(isl.copies):
        cy0 = y0 + c * (isl.finger_w + COPY_GAP)
        art.rect(DIFF, x0, cy0, x0 + isl.width, cy0 + isl.finger_w)
    art.rect(implant, x0 - 0.125, y0 - 0.125, x0 + isl.width + 0.125, top + 0.125)
    art.rect(LVTN, x0 - 0.25, y0 - 0.25, x0 + isl.width + 0.25, top + 0.25)
    strips = {}
    for s, net in enumerate(isl.strips):
        cx = isl.strip_x(x0, s)
        strips.setdefault(net, []).append(cx)
        for c in range(isl.copies):
            cy0 = y0 + c * (isl.finger_w + COPY_GAP)
            cut_column(art, LICON, 0.17, cx, cy0 + 0.06, cy0 + isl.finger_w - 0.06, 0.34)
        n = max(1, int((isl.finger_w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        span = (n - 1) * 0.34 + 0.17
        ly0 = max(y0 + isl.finger_w / 2 - span / 2 - 0.08, y0 - 0.02)
        ly1 = min(top - isl.finger_w / 2 + span / 2 + 0.08, top + 0.02)
        art.rect(LI, cx - 0.115, ly0, cx + 0.115, ly1)
        cut_column(art, MCON, 0.17, cx, ly0 + 0.06, ly1 - 0.06, 0.36)
        art.rect(M1, cx - 0.145, ly0, cx + 0.145, ly1)
        by = bus_y[net]
        cut_column(art, VIA1, 0.15, cx, by - BUS_H / 2 + 0.1, by + BUS_H / 2 - 0.1, 0.4)
    contacts = {}
    for g, net in enumerate(isl.gates):
        gx = isl.gate_x(x0, g)
        cx = gx + isl.length / 2
        cy = level_y[net]
        art.rect(POLY, gx, y0 - ENDCAP, gx + isl.length, cy + 0.165)
        hw = max(isl.length, 0.27) / 2
        art.rect(POLY, cx - hw, cy - 0.165, cx + hw, cy + 0.165)
        cut(art, LICON, 0.17, cx, cy)
        art.rect(LI, cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)
        art.rect(NPC, cx - max(hw, 0.2), cy - 0.2, cx + max(hw, 0.2), cy + 0.2)
        mcon(art, cx, cy)
        contacts.setdefault(net, []).append(cx)
    for net, xs in contacts.items():
        cy = level_y[net]
        art.rect(M1, min(xs) - 0.2, cy - 0.175, max(xs) + 0.2, cy + 0.175)
        via12(art, min(xs), cy)
        art.rect(NPC, x0 - 0.1, cy - 0.2, x0 + isl.width + 0.1, cy + 0.2)
    return strips, {net: min(xs) for net, xs in contacts.items()}


class Tile:
    """The two islands of one level's mux, and its height up to the select levels."""

    def __init__(self, level):
        self.n = Island(LEVELS[level].nfet, "n")
        self.p = Island(LEVELS[level].pfet, "p")
        self.height = max(self.n.height, self.p.height)
        self.total = self.height + GATE_OFF + GATE_PITCH + 0.4


class Column:
    """Muxes of one or more levels in a column: a substrate strip, the nfet islands, then the pfet islands
    in an n-well with a tap strip on each side."""

    def __init__(self, levels, positions):
        self.levels, self.positions = levels, positions
        self.tiles = {level: Tile(level) for level in levels}

    def outputs(self):
        """What leaves the column for another level: a position in the slice, or a level."""
        if len(self.levels) == 1:
            return list(range(len(self.positions)))
        return [level for level in self.levels if level < len(LEVELS) - 1]

    def place(self, x):
        n_width = max(t.n.width for t in self.tiles.values())
        p_width = max(t.p.width for t in self.tiles.values())
        self.ptap = (x, x + 0.5)
        self.x_n = x + 1.0
        well = self.x_n + n_width + 0.5
        self.well = [well]
        self.ntaps = []
        if p_width > 6:
            self.ntaps.append((well + 0.3, well + 0.8))
            self.x_p = well + 1.2
        else:
            self.x_p = well + 0.4
        right = self.x_p + p_width
        self.ntaps.append((right + 0.4, right + 0.9))
        self.well.append(right + 1.2)
        return right + 1.5

    def draw_tile(self, art, level, y0):
        """One mux with its islands' bottoms at y0. Returns each bus's y and the x of its far strip, and
        each select level's y and the x of its via on the pfet side."""
        tile = self.tiles[level]
        mid = y0 + min(tile.n.finger_w, tile.p.finger_w) / 2
        bus_y = {"in0": mid + BUS_H + BUS_GAP, "out": mid, "in1": mid - BUS_H - BUS_GAP}
        level_y = {"seln": y0 + tile.height + GATE_OFF, "sel": y0 + tile.height + GATE_OFF + GATE_PITCH}
        n_strips, _ = draw_island(art, tile.n, self.x_n, y0, bus_y, level_y)
        p_strips, p_vias = draw_island(art, tile.p, self.x_p, y0, bus_y, level_y)
        ends = {
            "in0": max(p_strips["in0"]) + 0.2,
            "in1": max(p_strips["in1"]) + 0.2,
            "out": min(n_strips["out"]) - 0.2,
        }
        return bus_y, ends, level_y, p_vias


# ---------------------------------------------------------------------------------------------------------
# Band wiring. A net leaves its column on metal2, climbs a metal3 jog in the channel on the right to its
# lane (a metal4 track of its slice), and drops by another jog in the channel of the column that takes it.

TAP_SLICES = TAPS // ROW_UNITS
LANE_BASE = {1: 8, 2: 12, 3: 14}
TILE_GAP = 1.0


def slice_y(q):
    return (q + TAP_ROW0) * ROW_H


def lane(level, index):
    """Slice and lane of the output of a mux. Level 0 is a pair of taps and the array's own track."""
    if level == 0:
        return index // (ROW_UNITS // 2), index % (ROW_UNITS // 2)
    if level <= 3:
        per_row = ROW_UNITS >> (level + 1)
        return index // per_row, LANE_BASE[level] + index % per_row
    # one lane index serves levels 4 to 6, each in slices that the others leave free
    first = {4: 0, 5: 1, 6: 3}[level]
    return index * (1 << (level - 3)) + first, 15


def lane_y(q, k):
    return slice_y(q) + 0.35 + 0.7 * k


# columns left to right: the levels in each, and for levels 1 to 3 the muxes of a slice that it holds
COLUMNS = [((1,), (0, 1)), ((1,), (2, 3)), ((2,), (0,)), ((2,), (1,)), ((3,), (0,)), ((4,), (0,)),
           ((5, 6, 7), (0,))]


def span(level, j):
    """The slices whose taps a mux of level 4 or above selects among."""
    rows = 1 << (level - 3)
    return j * rows, (j + 1) * rows


def muxes(col):
    """(level, index, position, y of the islands' bottom) of each mux in a column. Levels 1 to 3 sit in
    their slice; higher levels are stacked up the column in the order of their spans' centres, each kept
    inside its span so that jogs of one level never overlap."""
    if col.levels[0] <= 3:
        level = col.levels[0]
        per_row = ROW_UNITS >> (level + 1)
        for j in range(TAPS >> (level + 1)):
            q, k = divmod(j, per_row)
            if k in col.positions:
                position = col.positions.index(k)
                yield level, j, position, slice_y(q) + position * ROW_H / len(col.positions) + 0.3
        return
    wanted = []
    for level in col.levels:
        for j in range(TAPS >> (level + 1)):
            low, high = span(level, j)
            wanted.append(((slice_y(low) + slice_y(high)) / 2, level, j))
    floor = slice_y(0)
    for centre, level, j in sorted(wanted):
        total = col.tiles[level].total
        y0 = max(centre - total / 2, floor)
        low, high = span(level, j)
        assert slice_y(low) <= y0 and y0 + total <= slice_y(high), (level, j)
        floor = y0 + total + TILE_GAP
        yield level, j, 0, y0


def place_band(x):
    """Columns with their channels from x rightwards: in each channel the jogs of the column on the left,
    the selects of the column on the right, then its input jogs. Returns the columns and the right edge."""
    columns = []
    previous = []
    for levels, positions in COLUMNS:
        col = Column(levels, positions)
        col.src_x = {key: x + 0.5 + k * M3_PITCH for k, key in enumerate(previous)}
        x += len(previous) * M3_PITCH
        col.select_x = {}
        for level in levels:
            for net in ("sel", "seln"):
                col.select_x[(level, net)] = x + 0.5
                x += M3_PITCH
        col.dst_x = {}
        for level in levels:
            for position in range(len(positions)):
                for side in (0, 1):
                    col.dst_x[(level, position, side)] = x + 0.5
                    x += M3_PITCH
        x = col.place(x + 0.6)
        columns.append(col)
        previous = col.outputs()
    # the last column's outputs to its own inputs turn in a channel of their own
    last_src = {key: x + 0.5 + k * M3_PITCH for k, key in enumerate(previous)}
    return columns, last_src, x + len(previous) * M3_PITCH + 0.6


def jog(art, x, ya, yb):
    vline(art, M3, x, min(ya, yb) - 0.3, max(ya, yb) + 0.3, M3_W)


def draw_band(art, columns, last_src, starts, entry_x, right):
    """Muxes, selects, lanes and jogs of the band; the array's n0 tracks run in from the left."""
    source_x = {}
    for ci, col in enumerate(columns):
        nxt = columns[ci + 1].src_x if ci + 1 < len(columns) else last_src
        for level, j, position, _ in muxes(col):
            if level < len(LEVELS) - 1:
                source_x[(level, j)] = nxt[position if len(col.levels) == 1 else level]

    # the array's n0 tracks up to their lanes
    for q in range(TAP_SLICES):
        row = q + TAP_ROW0
        for m in range(ROW_UNITS // 2):
            x = entry_x[m % len(entry_x)]
            y = row * ROW_H + track_y(m)
            hline(art, M2, y, starts[(row, m)] - 0.3, x + 0.25, TRACK_W)
            via23(art, x, y)
            ly = lane_y(q, m)
            jog(art, x, y, ly)
            via34(art, x, ly)
            source_x[(0, q * (ROW_UNITS // 2) + m)] = x

    select_low = {}
    for col in columns:
        for level, j, position, y_b in muxes(col):
            bus_y, ends, level_y, vias = col.draw_tile(art, level, y_b)
            for side, bus in enumerate(("in0", "in1")):
                source = (level - 1, 2 * j + side)
                ly = lane_y(*lane(*source))
                x = col.dst_x[(level, position, side)]
                y = bus_y[bus]
                hline(art, M2, y, x - 0.25, ends[bus], BUS_H)
                via23(art, x, y)
                jog(art, x, y, ly)
                via34(art, x, ly)
                hline(art, M4, ly, min(source_x[source], x) - 0.2, max(source_x[source], x) + 0.2, LANE_W)
            for net in ("sel", "seln"):
                y = level_y[net]
                x = col.select_x[(level, net)]
                hline(art, M2, y, x - 0.25, vias[net] + 0.16, 0.32)
                via23(art, x, y)
                key = (x, level, net)
                select_low[key] = min(select_low.get(key, y), y)
            y = bus_y["out"]
            if level < len(LEVELS) - 1:
                x = source_x[(level, j)]
                hline(art, M2, y, ends["out"], x + 0.25, BUS_H)
                via23(art, x, y)
                ly = lane_y(*lane(level, j))
                jog(art, x, y, ly)
                via34(art, x, ly)
            else:
                hline(art, M2, y, ends["out"], right, BUS_H)
                art.rect(M2_PIN, right - 1.0, y - BUS_H / 2, right, y + BUS_H / 2)
                art.label(M2_PIN, "vdac", right - 0.5, y)
                art.label(M2_LABEL, "vdac", right - 0.5, y)

    # select lines up the channels, joined on metal4 above the slices where a level has two columns
    top = slice_y(TAP_SLICES) + 1.0
    joins = 0
    for level in range(1, len(LEVELS)):
        for net, bit in (("sel", "b"), ("seln", "bn")):
            xs = sorted(x for (x, lv, nt) in select_low if lv == level and nt == net)
            for x in xs:
                vline(art, M3, x, select_low[(x, level, net)] - 0.3, top + 4.0, M3_W)
            art.rect(M3_PIN, xs[0] - M3_W / 2, top + 3.0, xs[0] + M3_W / 2, top + 4.0)
            art.label(M3_PIN, f"{bit}{level}", xs[0], top + 3.5)
            art.label(M3_LABEL, f"{bit}{level}", xs[0], top + 3.5)
            if len(xs) > 1:
                y = top + 0.2 + joins * 0.7
                joins += 1
                hline(art, M4, y, xs[0] - 0.2, xs[-1] + 0.2, LANE_W)
                for x in xs:
                    via34(art, x, y)


# ---------------------------------------------------------------------------------------------------------
# The whole core

def build():
    art = Art()
    starts = draw_string(art)
    array_w = ROW_CELLS * CELL_W
    height = ROWS * ROW_H
    bottom = (-1.5, -1.0)
    top = (height + 0.4, height + 0.9)

    # b0, bn0 and vdd spines on the left, outside the ring
    spine = {"b0": -2.3, "bn0": -3.1, "vdd": -3.9}
    for q in range(TAP_SLICES):
        row = q + TAP_ROW0
        for net in ("b0", "bn0"):
            last = max(cell * CELL_W + (X_GATE_N if level0_selects(tap_of(row, cell))[0] == net else X_GATE_P)
                       for cell in range(1, ROW_UNITS + 1))
            y = row * ROW_H + track_y(TRACKS[net])
            hline(art, M2, y, spine[net] - 0.25, last + 0.3, TRACK_W)
            via23(art, spine[net], y)
    for net in ("b0", "bn0"):
        x = spine[net]
        vline(art, M3, x, slice_y(0), slice_y(TAP_SLICES), M3_W)
        art.rect(M3_PIN, x - M3_W / 2, slice_y(TAP_SLICES) - 1.0, x + M3_W / 2, slice_y(TAP_SLICES))
        art.label(M3_PIN, net, x, slice_y(TAP_SLICES) - 0.5)
        art.label(M3_LABEL, net, x, slice_y(TAP_SLICES) - 0.5)
    for row in range(ROWS):
        y = row * ROW_H + sum(NTAP_Y) / 2
        via12(art, 0.8, y)
        hline(art, M2, y, spine["vdd"] - 0.25, 0.96, 0.4)
        via23(art, spine["vdd"], y)
    vdd_y = top[1] + 1.0
    x = spine["vdd"]
    vline(art, M3, x, sum(NTAP_Y) / 2 - 0.3, vdd_y + 0.3, M3_W)
    via23(art, x, vdd_y)
    art.rect(M3_PIN, x - M3_W / 2, vdd_y - 3.0, x + M3_W / 2, vdd_y - 2.0)
    art.label(M3_PIN, "vdd", x, vdd_y - 2.5)
    art.label(M3_LABEL, "vdd", x, vdd_y - 2.5)

    # the band
    entry_x = [array_w + 2.5 + k * M3_PITCH for k in range(4)]
    columns, last_src, right = place_band(entry_x[-1] + 0.4)
    draw_band(art, columns, last_src, starts, entry_x, right)
    for col in columns:
        tap_strip(art, col.ptap[0], bottom[0], col.ptap[1], top[1], "n", 0.8)
        art.rect(NWELL, col.well[0], bottom[1] + 0.6, col.well[1], top[0] - 0.6)
        for a, b in col.ntaps:
            tap_strip(art, a, bottom[1] + 1.0, b, top[0] - 1.0, "p")
            cx = (a + b) / 2
            via12(art, cx, top[0] - 1.3)
            vline(art, M2, cx, top[0] - 1.5, vdd_y + 0.4, 0.4)

    # ring, with a rung between the array and the band, and the vdd line above it
    right += 1.0
    tap_strip(art, -1.5, bottom[0], right, bottom[1], "n")
    tap_strip(art, -1.5, top[0], right, top[1], "n")
    for x in (-1.5, array_w + 1.0, right - 0.5):
        tap_strip(art, x, bottom[0], x + 0.5, top[1], "n", 0.8)
    hline(art, M2, vdd_y, spine["vdd"] - 0.25, right, 0.8)
    art.rect(M1_PIN, -1.45, 20.0, -1.05, 21.0)
    art.label(M1_PIN, "vss", -1.25, 20.5)
    art.label(M1_LABEL, "vss", -1.25, 20.5)
    return art


def write(art, path):
    lib = gdstk.Library("jerstat", unit=1e-6, precision=1e-9)
    cell = lib.new_cell("dac")
    for layer, x0, y0, x1, y1 in art.rects:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in art.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))


def main():
    art = build()
    path = ROOT / "build" / "gds" / "dac.gds"
    write(art, path)
    x0, y0, x1, y1 = art.bbox()
    print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
