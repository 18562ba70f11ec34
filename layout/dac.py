"""jerstat DAC core drawn with gdstk: python3 layout/dac.py writes build/gds/dac.gds."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from gen_arrays import LEVELS, TAPS, UNIT_LENGTH, UNIT_WIDTH, UNITS, UNITS_BELOW  # noqa: E402
from kit import (DIFF, LI, LICON, LVTN, M1, M1_LABEL, M1_PIN, M2, M2_LABEL, M2_PIN, M3, M3_LABEL,  # noqa: E402
                 M3_PIN, M4, MCON, NPC, NSDM, NWELL, POLY, POLY_RES, PSDM, RPM, TAP, VIA1, VIA2, VIA3, Art,
                 cut_array, cut_column, cut_row, tap_strip, write)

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


def stack13(art, x, y):
    """Via1 and via2 on one spot, with the metal2 between them."""
    via12(art, x, y)
    art.rect(M2, x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    via23(art, x, y)


def jog(art, x, ya, yb):
    """A metal3 run up or down at x between two metal2 lines."""
    vline(art, M3, x, min(ya, yb) - 0.3, max(ya, yb) + 0.3, 0.4)
    via23(art, x, ya)
    via23(art, x, yb)


def island_nets(fingers, in0, in1, gate0, gate1):
    """Strips and gates of both devices of a mux side by side, sharing the out strips."""
    if fingers == 1:
        return [in0, "out", in1], [gate0, gate1]
    half = fingers // 2
    strips = ["out", in0] * half + ["out"] + [in1, "out"] * half
    return strips, [gate0] * fingers + [gate1] * fingers


def finger(art, level, kind, width, length):
    """Record one drawn finger, for the tests."""
    if not hasattr(art, "fingers"):
        art.fingers = []
    art.fingers.append((level, kind, width, length))


# ---------------------------------------------------------------------------------------------------------
# Unit cell: one res_high_po along x with half of a level-0 mux above it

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
SHIELD_Y = (0.0, 6.2)

GATE_N, GATE_P = LEVELS[0].nfet, LEVELS[0].pfet
SD = 0.45
N_X, N_Y = 3.2, 7.2
P_X, P_Y = 1.25, 8.77

# strip centres in y: the nfet's tap and out strips, then the pfet's out and tap strips
N_STRIPS = [N_Y + SD / 2, N_Y + 1.5 * SD + GATE_N.length]
P_STRIPS = [P_Y + SD / 2, P_Y + 1.5 * SD + GATE_P.length]
N_GATE_Y = N_Y + SD + GATE_N.length / 2
P_GATE_Y = P_Y + SD + GATE_P.length / 2

X_GATE_P = P_X - 0.325
X_OUT = 3.55
X_TAP = 4.25
X_GATE_N = N_X + GATE_N.width + 0.365
FINGER_LEFT, FINGER_RIGHT = 0.9, CELL_W - 0.9

OUT_Y = 8.5          # metal2 joining the out strips of a pair
SELECT_Y = {"b0": 10.3, "bn0": 10.8}
TRACK_W = 0.3
LANE_W = 0.34
M3_W = 0.4


# Metal4 tracks of the level-0 outputs. Magic couples metal over a res_high_po body to both of its
# terminals whatever shields lie between, and finds nothing for metal 1.5 um or more from every body.
# So the five pairs furthest from the band run in the middle of the gate region, clear of the bodies
# above and below, and only the three nearest run over the resistors. vss lines of metal4 part the
# groups.
BODY_CLEARANCE = 1.6
GATE_TRACKS = [RES_Y + UNIT_WIDTH + BODY_CLEARANCE + LANE_W / 2 + 0.65 * k for k in range(5)]
RESISTOR_TRACKS = [2.6, 3.3, 4.0]
PARTS = [6.0, 11.3]


def track_y(k):
    """Metal4 track of the k-th pair from the left of a row."""
    if k < len(GATE_TRACKS):
        return GATE_TRACKS[k]
    return RESISTOR_TRACKS[k - len(GATE_TRACKS)]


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
    """Contacts and li along a horizontal source or drain strip."""
    cut_row(art, LICON, 0.17, x0 + 0.06, x1 - 0.06, cy, 0.34)
    n = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    span = (n - 1) * 0.34 + 0.17
    mid = (x0 + x1) / 2
    art.rect(LI, mid - span / 2 - 0.08, cy - 0.115, mid + span / 2 + 0.08, cy + 0.115)
    return mid - span / 2 - 0.08, mid + span / 2 + 0.08


def poly_contact(art, x, y):
    art.rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cut(art, LICON, 0.17, x, y)
    art.rect(LI, x - 0.085, y - 0.175, x + 0.085, y + 0.175)
    art.rect(NPC, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def gate_poly(art, x0, y0):
    """Both gates of a cell with their contacts: the nfet's to the right of its diffusion, the pfet's to
    the left of its own."""
    gy = y0 + N_Y + SD
    art.rect(POLY, x0 + N_X - 0.13, gy, x0 + X_GATE_N, gy + GATE_N.length)
    poly_contact(art, x0 + X_GATE_N, y0 + N_GATE_Y)
    gy = y0 + P_Y + SD
    art.rect(POLY, x0 + X_GATE_P, gy, x0 + P_X + GATE_P.width + 0.13, gy + GATE_P.length)
    poly_contact(art, x0 + X_GATE_P, y0 + P_GATE_Y)


def draw_gate(art, x0, y0):
    """The half of a level-0 mux that passes the cell's tap: an nfet and a pfet, one finger each, with
    their gates along x."""
    islands = ((N_X, N_Y, GATE_N, NSDM, N_STRIPS), (P_X, P_Y, GATE_P, PSDM, P_STRIPS))
    for dx, dy, device, implant, strips in islands:
        left, bottom = x0 + dx, y0 + dy
        right, top = left + device.width, bottom + 2 * SD + device.length
        art.rect(DIFF, left, bottom, right, top)
        art.rect(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        for cy in strips:
            strip_h(art, left, right, y0 + cy)
    gate_poly(art, x0, y0)
    art.rect(LVTN, x0 + P_X - 0.3, y0 + N_Y - 0.25, right + 0.3, top + 0.25)
    finger(art, 0, "n", GATE_N.width, GATE_N.length)
    finger(art, 0, "p", GATE_P.width, GATE_P.length)


def wire_gate(art, x0, y0, gate_n, gate_p, head_finger):
    """Metal of a cell's gate: the out strips up to the pair's metal2, both gates up to their select
    tracks, and the tap strips down to the head by a metal2 jog."""
    for x, cy in ((X_TAP, N_STRIPS[0]), (X_OUT, N_STRIPS[1]), (X_OUT, P_STRIPS[0]), (X_TAP, P_STRIPS[1])):
        mcon(art, x0 + x, y0 + cy)
    vline(art, M1, x0 + X_OUT, y0 + N_STRIPS[1] - 0.16, y0 + P_STRIPS[0] + 0.16, 0.3)
    via12(art, x0 + X_OUT, y0 + OUT_Y)

    for x, net, gy in ((X_GATE_N, gate_n, N_GATE_Y), (X_GATE_P, gate_p, P_GATE_Y)):
        mcon(art, x0 + x, y0 + gy)
        vline(art, M1, x0 + x, y0 + gy - 0.16, y0 + SELECT_Y[net] + 0.16, 0.3)
        via12(art, x0 + x, y0 + SELECT_Y[net])

    vline(art, M1, x0 + X_TAP, y0 + JOG_Y - 0.16, y0 + P_STRIPS[1] + 0.16, 0.3)
    via12(art, x0 + X_TAP, y0 + JOG_Y)
    via12(art, x0 + head_finger, y0 + JOG_Y)
    hline(art, M2, y0 + JOG_Y, x0 + min(X_TAP, head_finger) - 0.16, x0 + max(X_TAP, head_finger) + 0.16, 0.3)
    vline(art, M1, x0 + head_finger, y0 + head_top(0) - 0.1, y0 + JOG_Y + 0.16, 0.3)


def tie_gate(art, x0, y0):
    """A cell without a tap keeps the gate poly over bare field, tied to vss through li, so that the poly
    around every unit is the same. Without diffusion under it no device is formed."""
    gate_poly(art, x0, y0)
    tap_y = y0 + sum(PTAP_Y) / 2
    vline(art, LI, x0 + X_GATE_N, tap_y, y0 + N_GATE_Y, 0.17)
    vline(art, LI, x0 + X_GATE_P, tap_y, y0 + P_GATE_Y, 0.17)


# ---------------------------------------------------------------------------------------------------------
# String: rows of units joined in a serpentine

ROW_UNITS = 16
LEAD = -UNITS_BELOW % ROW_UNITS      # empty slots before unit 0, so that every tap row starts a row
ROWS = -(-(LEAD + UNITS) // ROW_UNITS)
ROW_CELLS = ROW_UNITS + 2            # with a dummy unit at each end
TAP_ROW0 = (LEAD + UNITS_BELOW) // ROW_UNITS
TAP_SLICES = TAPS // ROW_UNITS
ARRAY_W = ROW_CELLS * CELL_W
PAIRS = ROW_UNITS // 2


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


def pair_cells(row, pair):
    """The two cells of a level-0 mux, left one first."""
    if leftward(row):
        return ROW_UNITS - 1 - 2 * pair, ROW_UNITS - 2 * pair
    return 2 * pair + 1, 2 * pair + 2


def pair_track(row, pair):
    """Tracks are handed out from the left end of the row, the longest first."""
    return PAIRS - 1 - pair if leftward(row) else pair


RIGHT_TURN_X = ROW_UNITS * CELL_W + FINGER_RIGHT
LEFT_TURN_X = CELL_W + 2.2
SHIELD_X = (-1.45, ROW_UNITS * CELL_W + CELL_W)
ENTRY_X = ROW_UNITS * CELL_W + CELL_W + 1.0
SHEET_X = (-1.45, ENTRY_X - 0.6)


def turn_gaps(row):
    """x where a turn crosses the row's n-well tap strip."""
    gaps = []
    if row + 1 < ROWS:
        gaps.append(LEFT_TURN_X if leftward(row) else RIGHT_TURN_X)
    return gaps


def draw_sheet(art, y0, holes):
    """The vss sheet of metal3 over a row, around holes (x0, y0, x1, y1) for the drops."""
    cuts = sorted(holes)
    edges = sorted({SHEET_X[0], SHEET_X[1]} | {h[0] for h in cuts} | {h[2] for h in cuts})
    for a, b in zip(edges, edges[1:]):
        inside = [h for h in cuts if h[0] <= a and b <= h[2]]
        low = y0
        for h in sorted(inside, key=lambda h: h[1]):
            if h[1] - low >= 0.3:
                art.rect(M3, a, low, b, h[1])
            low = max(low, h[3])
        if low < y0 + ROW_H:
            art.rect(M3, a, low, b, y0 + ROW_H)


def ntap_row(art, x0, x1, y0, y1, gaps):
    """The n-well tap strip of a row, with its metal1 broken where a turn crosses it."""
    art.rect(TAP, x0, y0, x1, y1)
    art.rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cy = (y0 + y1) / 2
    cut_row(art, LICON, 0.17, x0 + 0.2, x1 - 0.2, cy, 0.5)
    art.rect(LI, x0 + 0.1, cy - 0.17, x1 - 0.1, cy + 0.17)
    bounds = [x0] + [x for gap in sorted(gaps) for x in (gap - 0.5, gap + 0.5)] + [x1]
    for a, b in zip(bounds[::2], bounds[1::2]):
        cut_row(art, MCON, 0.17, a + 0.2, b - 0.2, cy, 0.5)
        art.rect(M1, a + 0.05, cy - 0.2, b - 0.05, cy + 0.2)


def draw_string(art):
    """Units, gates, joints, shields and tracks of every row. Returns the drop of every tap pair as
    (slice, pair) -> (x, y of its track)."""
    drops = {}
    for row in range(ROWS):
        y0 = row * ROW_H
        for cell in range(ROW_CELLS):
            x0 = cell * CELL_W
            draw_resistor(art, x0, y0)
            tap = tap_of(row, cell)
            if tap is None:
                tie_gate(art, x0, y0)
                continue
            draw_gate(art, x0, y0)
            gate_n, gate_p = level0_selects(tap)
            head_finger = FINGER_RIGHT if leftward(row) else FINGER_LEFT
            wire_gate(art, x0, y0, gate_n, gate_p, head_finger)
            art.label(M1_LABEL, f"t{tap}", x0 + head_finger, y0 + RES_Y + UNIT_WIDTH / 2)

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
            for net, head_finger in ((left, FINGER_LEFT), (right, FINGER_RIGHT)):
                fx = x0 + head_finger
                if net == "vss":
                    vline(art, M1, fx, y0 + head_top(0) - 0.1, y0 + JOG_Y + 0.2, 0.3)
                    mcon(art, fx, y0 + JOG_Y)
                elif net == "vdd":
                    vline(art, M1, fx, y0 + head_top(0) - 0.1, y0 + NTAP_Y[1], 0.3)

        # each row climbs to the next one in metal1, straight up from the head that both end units share
        for x in turn_gaps(row):
            vline(art, M1, x, y0 + head_top(0) - 0.1, y0 + ROW_H + slot_span(0)[0], 0.3)

        # level-0 outputs: a pair's out strips joined on metal2 and dropped on metal3 at the boundary
        # of its two cells, clear of both tap jogs, to the pair's metal4 track
        q = row - TAP_ROW0
        holes = []
        if 0 <= q < TAP_SLICES:
            for pair in range(PAIRS):
                a, b = pair_cells(row, pair)
                xa, xb = a * CELL_W + X_OUT, b * CELL_W + X_OUT
                hline(art, M2, y0 + OUT_Y, xa - 0.2, xb + 0.2, 0.3)
                xd = b * CELL_W
                via23(art, xd, y0 + OUT_Y)
                ty = y0 + track_y(pair_track(row, pair))
                low, high = min(ty, y0 + OUT_Y) - 0.2, max(ty, y0 + OUT_Y) + 0.2
                vline(art, M3, xd, min(low, high - 0.6), high, M3_W)
                via34(art, xd, ty)
                drops[(q, pair)] = (xd, ty)
                holes.append((xd - 0.65, min(low, high - 0.6) - 0.45, xd + 0.65, high + 0.45))
            for y in PARTS:
                hline(art, M4, y0 + y, SHEET_X[0], ENTRY_X + 0.8 * PAIRS, LANE_W)
                for cell in range(ROW_CELLS - 1):
                    via34(art, cell * CELL_W + CELL_W / 2 + 1.0, y0 + y)

        # substrate strip on li alone, because metal1 crosses it
        art.rect(TAP, -1.5, y0 + PTAP_Y[0], ARRAY_W + 1.5, y0 + PTAP_Y[1])
        art.rect(PSDM, -1.625, y0 + PTAP_Y[0] - 0.125, ARRAY_W + 1.625, y0 + PTAP_Y[1] + 0.125)
        cy = y0 + sum(PTAP_Y) / 2
        cut_row(art, LICON, 0.17, -0.6, ARRAY_W + 0.6, cy, 0.5)
        art.rect(LI, -1.5, cy - 0.17, ARRAY_W + 1.5, cy + 0.17)
        art.rect(NWELL, 0.2, y0 + NWELL_Y[0], ARRAY_W - 0.2, y0 + NWELL_Y[1])
        ntap_row(art, 0.5, ARRAY_W - 0.5, y0 + NTAP_Y[0], y0 + NTAP_Y[1], turn_gaps(row))

        # A vss sheet of metal2 over every unit gives every resistor the same metal above it. A second
        # one of metal3 lies under the tracks, so that they couple to vss and not to the taps. Both are
        # tied to the ring at the left.
        art.rect(M2, SHIELD_X[0], y0 + SHIELD_Y[0], SHIELD_X[1], y0 + SHIELD_Y[1])
        cut_column(art, VIA1, 0.15, -1.25, y0 + SHIELD_Y[0] + 0.2, y0 + SHIELD_Y[1] - 0.2, 0.5)
        cut_column(art, VIA2, 0.2, -1.25, y0 + SHIELD_Y[0] + 0.2, y0 + SHIELD_Y[1] - 0.2, 0.5)
        draw_sheet(art, y0, holes)
    return drops


# ---------------------------------------------------------------------------------------------------------
# Slices: levels 1 to 3 of each tap row beside the row, with their gates along x. The level-1 muxes
# stand in one column, nfet then pfet; the level-2 and level-3 muxes stand mirrored in a second one,
# pfet then nfet, so that both columns share one n-well. Every strip is strapped in metal1 along its
# length, and the select lines run up each column on metal1 beside the gate contacts.

SLICE = [LEVELS[1], LEVELS[2], LEVELS[3]]
CONTACT_OFF = 0.365      # gate contact's centre past the diffusion
FIRST_LINE = 0.95        # first select line past the diffusion
LINE_PITCH = 0.6
WIRE_W = 0.28            # metal2 in the slices


class Flat:
    """One device kind of a mux with its gates along x. Strips and gates are listed bottom first."""

    def __init__(self, device, kind, strip):
        self.kind = kind
        self.finger_w = device.width / device.fingers
        self.length = device.length
        gate0, gate1 = ("seln", "sel") if kind == "n" else ("sel", "seln")
        self.strips, self.gates = island_nets(device.fingers, "in0", "in1", gate0, gate1)
        self.strip = strip
        self.height = len(self.strips) * strip + len(self.gates) * device.length

    def strip_y(self, y0, s):
        return y0 + s * (self.strip + self.length) + self.strip / 2

    def gate_y(self, y0, g):
        return y0 + self.strip + g * (self.strip + self.length)


def select_net(level, net):
    return f"b{level}" if net == "sel" else f"bn{level}"


def draw_flat(art, isl, level, x0, y0, side, lines):
    """Diffusion, strip contacts, metal1 straps and gates of a flat island with its bottom left corner at
    (x0, y0). Gate contacts sit on one side (-1 left, 1 right), each with an li stub to its select line.
    Returns the y of each strip by net."""
    x1 = x0 + isl.finger_w
    art.rect(DIFF, x0, y0, x1, y0 + isl.height)
    strips = {}
    for s, net in enumerate(isl.strips):
        cy = isl.strip_y(y0, s)
        lx0, lx1 = strip_h(art, x0, x1, cy)
        cut_row(art, MCON, 0.17, lx0 + 0.06, lx1 - 0.06, cy, 0.36)
        art.rect(M1, min(x0, lx0), cy - 0.16, max(x1, lx1), cy + 0.16)
        strips.setdefault(net, []).append(cy)
    xc = x0 - CONTACT_OFF if side < 0 else x1 + CONTACT_OFF
    for g, net in enumerate(isl.gates):
        gy = isl.gate_y(y0, g)
        cy = gy + isl.length / 2
        if side < 0:
            art.rect(POLY, xc, gy, x1 + 0.13, gy + isl.length)
        else:
            art.rect(POLY, x0 - 0.13, gy, xc, gy + isl.length)
        poly_contact(art, xc, cy)
        line = lines[select_net(level, net)]
        if line < xc:
            hline(art, LI, cy, line - 0.085, xc, 0.17)
        else:
            hline(art, LI, cy, xc, line + 0.085, 0.17)
        mcon(art, line, cy)
        finger(art, level, isl.kind, isl.finger_w, isl.length)
    return strips


class SlicePlan:
    """x of every column piece of a slice, from the rung's right edge."""

    def __init__(self, rung):
        l1, l2, l3 = SLICE
        self.n1 = rung[1] + 1.8
        self.p1 = self.n1 + l1.nfet.width + 0.75
        p1_right = self.p1 + l1.pfet.width
        self.lines_n1 = self.column_lines(self.n1, -1, ["bn1", "b1"])
        self.lines_p1 = self.column_lines(p1_right, 1, ["b1", "bn1"])
        self.ntap_m = (p1_right + 1.9, p1_right + 2.4)
        self.p2 = self.ntap_m[1] + 3.0
        self.lines_p23 = self.column_lines(self.p2, -1, ["b2", "bn2", "b3", "bn3"])
        p_right = self.p2 + max(l2.pfet.width, l3.pfet.width / l3.pfet.fingers)
        self.ntap_r = (p_right + 0.6, p_right + 1.1)
        self.well = (self.p1 - 0.38, self.ntap_r[1] + 0.2)
        self.n2 = self.well[1] + 0.4
        n_right = self.n2 + max(l2.nfet.width, l3.nfet.width / l3.nfet.fingers)
        self.lines_n23 = self.column_lines(n_right, 1, ["bn2", "b2", "bn3", "b3"])
        self.ptap_b = (n_right + 3.05, n_right + 3.55)
        self.mid_x = [p1_right + 1.0 + 0.8 * k for k in range(6)]
        self.right = self.ptap_b[1]

    @staticmethod
    def column_lines(edge, side, nets):
        return {net: edge + side * (FIRST_LINE + k * LINE_PITCH) for k, net in enumerate(nets)}

    def all_lines(self):
        """(net, x) of every select line of the slices."""
        out = []
        for group in (self.lines_n1, self.lines_p1, self.lines_p23, self.lines_n23):
            out += list(group.items())
        return out


# Islands' bottoms in a slice: four level-1 muxes, then two level-2 muxes and a level-3 mux. The
# level-1 and level-2 nfets take wider strips, so that their strips line up with the pfets'.
L1_Y = [0.36 + 2.975 * k for k in range(4)]
L2_Y = [0.19, 2.82]
L3_Y = 5.45
N_STRIP = SD + SLICE[0].pfet.length - SLICE[0].nfet.length
P_OFFSET = 0.1


def draw_slice(art, plan, q, entry):
    """Levels 1 to 3 of the tap row of slice q. entry gives the (x, y) where each pair's track arrives on
    metal3. Returns the y of the slice's level-3 output line."""
    y0 = slice_y(q)
    l1, l2, l3 = SLICE

    # level 1: nfet and pfet side by side, strapped straight across
    outs1 = []
    for k in range(4):
        ty = y0 + L1_Y[k]
        n = Flat(l1.nfet, "n", N_STRIP)
        p = Flat(l1.pfet, "p", SD)
        strips = draw_flat(art, n, 1, plan.n1, ty, -1, plan.lines_n1)
        draw_flat(art, p, 1, plan.p1, ty + P_OFFSET, 1, plan.lines_p1)
        right = plan.p1 + p.finger_w
        for net, (cy,) in strips.items():
            art.rect(M1, plan.n1, cy - 0.16, right, cy + 0.16)
        for side, net in enumerate(("in0", "in1")):
            x, ty_track = entry[2 * k + side]
            cy = strips[net][0]
            via12(art, plan.n1 + 0.2, cy)
            hline(art, M2, cy, x - 0.2, plan.n1 + 0.36, WIRE_W)
            via23(art, x, cy)
            vline(art, M3, x, min(ty_track, cy) - 0.3, max(ty_track, cy) + 0.3, M3_W)
        cy = strips["out"][0]
        via12(art, right - 0.2, cy)
        outs1.append(cy)

    # level 2: pfet then nfet, strips bridged on metal2 over the n-well's right tap strip
    ins2, outs2 = [], []
    for k in range(2):
        ty = y0 + L2_Y[k]
        p = Flat(l2.pfet, "p", SD)
        n = Flat(l2.nfet, "n", N_STRIP)
        p_strips = draw_flat(art, p, 2, plan.p2, ty + P_OFFSET, -1, plan.lines_p23)
        draw_flat(art, n, 2, plan.n2, ty, 1, plan.lines_n23)
        for net, (cy,) in p_strips.items():
            via12(art, plan.p2 + p.finger_w - 0.2, cy)
            via12(art, plan.n2 + 0.2, cy)
            hline(art, M2, cy, plan.p2 + p.finger_w - 0.36, plan.n2 + 0.36, WIRE_W)
            via12(art, plan.p2 + 0.2, cy)
        ins2 += [p_strips["in0"][0], p_strips["in1"][0]]
        outs2.append(p_strips["out"][0])

    # level 3: the pfet's three out strips joined by metal2 over its middle
    p = Flat(l3.pfet, "p", SD)
    n = Flat(l3.nfet, "n", SD)
    py = y0 + L3_Y
    p_strips = draw_flat(art, p, 3, plan.p2, py, -1, plan.lines_p23)
    out_y = p_strips["out"][1]
    ny = out_y - (n.strip_y(0, 1))
    n_strips = draw_flat(art, n, 3, plan.n2, ny, 1, plan.lines_n23)
    mid = plan.p2 + p.finger_w / 2
    for cy in p_strips["out"]:
        via12(art, mid, cy)
    vline(art, M2, mid, p_strips["out"][0] - 0.2, p_strips["out"][-1] + 0.2, WIRE_W)
    p_right = plan.p2 + p.finger_w
    bend = (p_right + plan.n2) / 2
    for net in ("in0", "in1"):
        ya, yb = p_strips[net][0], n_strips[net][0]
        via12(art, p_right - 0.2, ya)
        via12(art, plan.n2 + 0.2, yb)
        hline(art, M2, ya, p_right - 0.36, bend + WIRE_W / 2, WIRE_W)
        vline(art, M2, bend, ya, yb, WIRE_W)
        hline(art, M2, yb, bend - WIRE_W / 2, plan.n2 + 0.36, WIRE_W)
        via12(art, plan.p2 + 0.2, ya)
    via12(art, p_right - 0.2, out_y)
    via12(art, plan.n2 + 0.2, out_y)
    ins3 = [p_strips["in0"][0], p_strips["in1"][0]]

    # jogs in the channel between the columns: level-1 outputs to level-2 inputs, then level-2
    # outputs to level-3 inputs
    runs = [(outs1[k], ins2[k]) for k in range(4)] + [(outs2[k], ins3[k]) for k in range(2)]
    for k, (ya, yb) in enumerate(runs):
        x = plan.mid_x[k]
        from_left = k < 4
        if from_left:
            hline(art, M2, ya, plan.p1 + l1.pfet.width - 0.36, x + 0.2, WIRE_W)
        else:
            hline(art, M2, ya, x - 0.2, plan.p2 + 0.36, WIRE_W)
        hline(art, M2, yb, x - 0.2, plan.p2 + 0.36, WIRE_W)
        jog(art, x, ya, yb)
    return out_y


def draw_slices(art, plan, drops):
    """Every slice, the shared wells, taps, implants and select lines. The tracks arrive over the right
    dummy column, where each climbs on metal3 to its level-1 input. Returns each slice's output y."""
    outs = []
    for q in range(TAP_SLICES):
        entry = []
        for pair in range(PAIRS):
            x = ENTRY_X + 0.8 * pair
            dx, ty = drops[(q, pair)]
            hline(art, M4, ty, dx - 0.2, x + 0.2, LANE_W)
            via34(art, x, ty)
            entry.append((x, ty))
        outs.append(draw_slice(art, plan, q, entry))

    bottom, top = slice_y(0), slice_y(TAP_SLICES)
    l1, l2, l3 = SLICE
    art.rect(NWELL, plan.well[0], bottom - 0.2, plan.well[1], top + 0.2)
    for a, b in (plan.ntap_m, plan.ntap_r):
        tap_strip(art, a, bottom, b, top, "p")
        cx = (a + b) / 2
        via12(art, cx, top - 0.3)
    art.rect(NSDM, plan.n1 - 0.125, bottom, plan.n1 + l1.nfet.width + 0.125, top)
    art.rect(PSDM, plan.p1 - 0.125, bottom, plan.p1 + l1.pfet.width + 0.125, top)
    p_w = max(l2.pfet.width, l3.pfet.width / l3.pfet.fingers)
    n_w = max(l2.nfet.width, l3.nfet.width / l3.nfet.fingers)
    art.rect(PSDM, plan.p2 - 0.125, bottom, plan.p2 + p_w + 0.125, top)
    art.rect(NSDM, plan.ntap_r[0] - 0.125, bottom, plan.n2 + n_w + 0.125, top)
    art.rect(LVTN, plan.n1 - 0.3, bottom, plan.p1 + l1.pfet.width + 0.3, top)
    art.rect(LVTN, plan.p2 - 0.3, bottom, plan.p2 + p_w + 0.3, top)
    art.rect(LVTN, plan.n2 - 0.3, bottom, plan.n2 + n_w + 0.3, top)
    for edge, side in ((plan.n1, -1), (plan.p1 + l1.pfet.width, 1), (plan.p2, -1), (plan.n2 + n_w, 1)):
        xc = edge + side * CONTACT_OFF
        art.rect(NPC, xc - 0.2, bottom, xc + 0.2, top)

    # select lines up to their joins above the slices, joined on metal3
    joins = {}
    for k, net in enumerate(["b1", "bn1", "b2", "bn2", "b3", "bn3"]):
        joins[net] = top + 1.0 + 0.8 * k
    xs = {}
    for net, x in plan.all_lines():
        y = joins[net]
        vline(art, M1, x, bottom - 0.3, y + 0.2, 0.3)
        stack13(art, x, y)
        xs.setdefault(net, []).append(x)
    for net, positions in xs.items():
        y = joins[net]
        hline(art, M3, y, min(positions) - 0.2, max(positions) + 0.2, M3_W)
        x = min(positions)
        art.rect(M3_PIN, x - 0.2, y - 0.2, x + 0.6, y + 0.2)
        art.label(M3_PIN, net, x + 0.2, y)
        art.label(M3_LABEL, net, x + 0.2, y)
    return outs


# ---------------------------------------------------------------------------------------------------------
# Levels 4 to 7: muxes with upright fingers in two columns to the right of the slices, each column with
# its selects and input jogs in a channel on its left

GATE_OFF = 0.42
GATE_PITCH = 0.75
BUS_H = 0.5
BUS_GAP = 0.4
ENDCAP = 0.15
M3_PITCH = 0.8
TILE_GAP = 0.6


class Island:
    """One device kind of a mux with upright fingers, both devices side by side sharing out strips."""

    def __init__(self, device, kind):
        self.kind = kind
        self.fingers = device.fingers
        self.finger_w = device.width / device.fingers
        self.length = device.length
        gate0, gate1 = ("seln", "sel") if kind == "n" else ("sel", "seln")
        self.strips, self.gates = island_nets(self.fingers, "in0", "in1", gate0, gate1)
        self.width = len(self.strips) * SD + len(self.gates) * self.length
        self.height = self.finger_w

    def strip_x(self, x0, s):
        return x0 + s * (SD + self.length) + SD / 2

    def gate_x(self, x0, g):
        return x0 + SD + g * (SD + self.length)


def draw_island(art, isl, level, x0, y0, bus_y, level_y):
    """Diffusion, poly, contacts and metal1 of an island; returns the x of each net's strips and the
    leftmost gate contact of each gate net."""
    implant = NSDM if isl.kind == "n" else PSDM
    top = y0 + isl.height
    art.rect(DIFF, x0, y0, x0 + isl.width, top)
    art.rect(implant, x0 - 0.125, y0 - 0.125, x0 + isl.width + 0.125, top + 0.125)
    art.rect(LVTN, x0 - 0.25, y0 - 0.25, x0 + isl.width + 0.25, top + 0.25)
    strips = {}
    for s, net in enumerate(isl.strips):
        cx = isl.strip_x(x0, s)
        strips.setdefault(net, []).append(cx)
        cut_column(art, LICON, 0.17, cx, y0 + 0.06, top - 0.06, 0.34)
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
        finger(art, level, isl.kind, isl.finger_w, isl.length)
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

    def __init__(self, levels):
        self.levels = levels
        self.tiles = {level: Tile(level) for level in levels}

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
        self.right = right + 1.5
        return self.right

    def draw_tile(self, art, level, y0, inputs_right):
        """One mux with its islands' bottoms at y0. Returns each bus's y and the x of its end in the
        tile, and each select level's y and the x of its via on each island."""
        tile = self.tiles[level]
        bus_y, level_y = tile_levels(tile, y0)
        n_strips, n_vias = draw_island(art, tile.n, level, self.x_n, y0, bus_y, level_y)
        p_strips, p_vias = draw_island(art, tile.p, level, self.x_p, y0, bus_y, level_y)
        ends = {"out": min(n_strips["out"]) - 0.2}
        for net in ("in0", "in1"):
            ends[net] = min(n_strips[net]) - 0.2 if inputs_right else max(p_strips[net]) + 0.2
        vias = {net: (n_vias[net], p_vias[net]) for net in ("sel", "seln")}
        return bus_y, ends, level_y, vias


def tile_levels(tile, y0):
    """y of a tile's three buses and its two select levels."""
    mid = y0 + min(tile.n.finger_w, tile.p.finger_w) / 2
    bus_y = {"in0": mid + BUS_H + BUS_GAP, "out": mid, "in1": mid - BUS_H - BUS_GAP}
    level_y = {"seln": y0 + tile.height + GATE_OFF, "sel": y0 + tile.height + GATE_OFF + GATE_PITCH}
    return bus_y, level_y


def stack(col, wanted, floor, ceiling):
    """y of each mux of a column, each as near the middle of the taps it selects among as the muxes below
    it allow. wanted lists (centre, level, index)."""
    placed = {}
    for centre, level, index in sorted(wanted):
        total = col.tiles[level].total
        y0 = max(centre - total / 2, floor)
        floor = y0 + total + TILE_GAP
        placed[(level, index)] = y0
    assert floor - TILE_GAP <= ceiling, floor
    return placed


def span_centre(level, index):
    """Centre in y of the tap rows under a mux of level 4 or above."""
    rows = 1 << (level - 3)
    return (slice_y(index * rows) + slice_y((index + 1) * rows)) / 2


def channel_tracks(runs, gap=1.2, close=0.7):
    """Tracks of a channel, left to right, for runs (key, lines), each line (y, side) arriving from the
    left (side -1) or from the right (1). Two runs share a track only gap apart in y, and where a line
    from the left and one from the right come within close in y, the one from the left must end on a
    track further left. Returns key -> track and the number of tracks."""
    tracks = []

    def allowed(order, lines, low, high, at):
        for position, track in enumerate(order):
            for key, other, other_low, other_high in track:
                if position == at and not (low - other_high >= gap or other_low - high >= gap):
                    return False
                for y, side in lines:
                    for other_y, other_side in other:
                        if abs(y - other_y) >= close or side == other_side:
                            continue
                        mine_left = side < 0
                        if mine_left and not at < position or not mine_left and not at > position:
                            return False
        return True

    for key, lines in sorted(runs, key=lambda run: min(y for y, _ in run[1])):
        low, high = min(y for y, _ in lines), max(y for y, _ in lines)
        run = (key, lines, low, high)
        for t in range(len(tracks)):
            if allowed(tracks, lines, low, high, t):
                tracks[t].append(run)
                break
        else:
            for t in range(len(tracks) + 1):
                order = tracks[:t] + [[]] + tracks[t:]
                if allowed(order, lines, low, high, t):
                    tracks[:] = order
                    tracks[t].append(run)
                    break
    chosen = {run[0]: t for t, track in enumerate(tracks) for run in track}
    return chosen, len(tracks)


def check_lines(lines):
    """Metal2 lines of different nets must not touch: (net, y, x0, x1, width) each."""
    for i, (net_a, ya, a0, a1, wa) in enumerate(lines):
        for net_b, yb, b0, b1, wb in lines[i + 1:]:
            if net_a == net_b:
                continue
            apart_y = abs(ya - yb) - (wa + wb) / 2
            apart_x = max(a0, b0) - min(a1, b1)
            assert apart_y >= 0.14 or apart_x >= 0.14, (net_a, net_b, ya, yb)


def draw_upper(art, x, outs3, floor, ceiling):
    """Levels 4 to 7 from x rightwards. outs3 holds the level-3 output lines, which arrive on metal2 at x.
    Level 4 and level 5 take their inputs from the channel on their left, levels 6 and 7 from a channel
    on the right of their column. Returns the right edge, the columns and the select lines."""
    four, upper = Column([4]), Column([5, 6, 7])
    column = {4: four, 5: upper, 6: upper, 7: upper}
    # level 4 at an even pitch, a little more than the two rows each selects among
    pitch = four.tiles[4].total + TILE_GAP
    count4 = TAPS >> 5
    start = (slice_y(0) + slice_y(TAP_SLICES)) / 2 - (count4 * pitch - TILE_GAP) / 2
    place = {(4, j): start + j * pitch for j in range(count4)}
    wanted = [(span_centre(level, j), level, j) for level in (5, 6, 7) for j in range(TAPS >> (level + 1))]
    place.update(stack(upper, wanted, floor, ceiling))
    levels = {key: tile_levels(column[key[0]].tiles[key[0]], y0) for key, y0 in place.items()}

    def source_y(level, index):
        return outs3[index] if level == 4 else levels[(level - 1, index)][0]["out"]

    # each input's jog, in the channel left of its column or right of it
    runs = {"four": [], "left": [], "right": []}
    for level, j in place:
        channel = "four" if level == 4 else "left" if level == 5 else "right"
        for side, bus in enumerate(("in0", "in1")):
            lines = [(source_y(level, 2 * j + side), -1), (levels[(level, j)][0][bus], -1 if level > 5 else 1)]
            runs[channel].append(((level, j, side), lines))
    chosen, count = {}, {}
    for channel, channel_runs in runs.items():
        picked, count[channel] = channel_tracks(channel_runs)
        chosen.update({key: (channel, track) for key, track in picked.items()})

    xs = {"four": [x + 0.5 + M3_PITCH * k for k in range(count["four"] + 2)]}
    four.place(xs["four"][-1] + 0.6)
    xs["left"] = [four.right + 0.5 + M3_PITCH * k for k in range(count["left"] + 6)]
    upper.place(xs["left"][-1] + 0.6)
    xs["right"] = [upper.right + 0.2 + M3_PITCH * k for k in range(count["right"])]
    edge = xs["right"][-1] + 0.6
    select_x = {4: xs["four"][count["four"]:]}
    for k, level in enumerate((5, 6, 7)):
        first = count["left"] + 2 * k
        select_x[level] = xs["left"][first:first + 2]

    drawn = {key: column[key[0]].draw_tile(art, key[0], y0, key[0] > 5) for key, y0 in place.items()}
    lines = []
    selects = {}
    for (level, j), (bus_y, ends, level_y, vias) in drawn.items():
        for side, bus in enumerate(("in0", "in1")):
            channel, track = chosen[(level, j, side)]
            sx = xs[channel][track]
            net = (level - 1, 2 * j + side)
            ya, yb = source_y(level, 2 * j + side), bus_y[bus]
            if level == 4:
                lines.append((net, ya, x - 0.2, sx + 0.25, WIRE_W))
            else:
                lines.append((net, ya, drawn[net][1]["out"], sx + 0.25, BUS_H))
            if level > 5:
                lines.append((net, yb, ends[bus], sx + 0.25, BUS_H))
            else:
                lines.append((net, yb, sx - 0.25, ends[bus], BUS_H))
            jog(art, sx, ya, yb)
        for net, sx in zip(("sel", "seln"), select_x[level]):
            y = level_y[net]
            lines.append((select_net(level, net), y, sx - 0.25, max(vias[net]) + 0.16, 0.32))
            via23(art, sx, y)
            key = (select_net(level, net), sx)
            selects[key] = min(selects.get(key, y), y)
        if level == len(LEVELS) - 1:
            y = bus_y["out"]
            lines.append(("vdac", y, ends["out"], edge, BUS_H))
            art.rect(M2_PIN, edge - 1.0, y - BUS_H / 2, edge, y + BUS_H / 2)
            art.label(M2_PIN, "vdac", edge - 0.5, y)
            art.label(M2_LABEL, "vdac", edge - 0.5, y)
    check_lines(lines)
    for net, y, x0, x1, width in lines:
        hline(art, M2, y, x0, x1, width)
    return edge, [four, upper], selects


# ---------------------------------------------------------------------------------------------------------
# The whole core

def slice_y(q):
    return (q + TAP_ROW0) * ROW_H


def build():
    art = Art()
    drops = draw_string(art)
    height = ROWS * ROW_H
    bottom = (-1.5, -1.0)
    top = (height + 0.4, height + 0.9)
    vdd_y = top[1] + 1.0

    # b0, bn0 and vdd spines on the left, outside the ring
    spine = {"b0": -2.3, "bn0": -3.1, "vdd": -3.9}
    for q in range(TAP_SLICES):
        row = q + TAP_ROW0
        for net in ("b0", "bn0"):
            last = max(cell * CELL_W + (X_GATE_N if level0_selects(tap_of(row, cell))[0] == net else X_GATE_P)
                       for cell in range(1, ROW_UNITS + 1))
            y = row * ROW_H + SELECT_Y[net]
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
    x = spine["vdd"]
    vline(art, M3, x, sum(NTAP_Y) / 2 - 0.3, vdd_y + 0.3, M3_W)
    via23(art, x, vdd_y)
    art.rect(M3_PIN, x - M3_W / 2, vdd_y - 3.0, x + M3_W / 2, vdd_y - 2.0)
    art.label(M3_PIN, "vdd", x, vdd_y - 2.5)
    art.label(M3_LABEL, "vdd", x, vdd_y - 2.5)

    # levels 1 to 3 beside their rows, then levels 4 to 7
    rung = (ARRAY_W + 1.0, ARRAY_W + 1.5)
    plan = SlicePlan(rung)
    outs3 = draw_slices(art, plan, drops)
    for x in (sum(plan.ntap_m) / 2, sum(plan.ntap_r) / 2):
        vline(art, M2, x, slice_y(TAP_SLICES) - 0.5, vdd_y + 0.4, 0.4)
    for q, y in enumerate(outs3):
        hline(art, M2, y, plan.p2 + SLICE[2].pfet.width / SLICE[2].pfet.fingers - 0.36, plan.right + 0.3,
              WIRE_W)
    right, columns, selects = draw_upper(art, plan.right + 0.3, outs3, bottom[1] + 1.2, top[0] - 1.2)
    for col in columns:
        tap_strip(art, col.ptap[0], bottom[0], col.ptap[1], top[1], "n", 0.8)
        art.rect(NWELL, col.well[0], bottom[1] + 0.6, col.well[1], top[0] - 0.6)
        for a, b in col.ntaps:
            tap_strip(art, a, bottom[1] + 1.0, b, top[0] - 1.0, "p")
            cx = (a + b) / 2
            via12(art, cx, top[0] - 1.3)
            vline(art, M2, cx, top[0] - 1.5, vdd_y + 0.4, 0.4)
    for (net, x), low in selects.items():
        vline(art, M3, x, low - 0.3, top[1] + 4.0, M3_W)
    pinned = set()
    for (net, x), low in sorted(selects.items(), key=lambda item: item[0][1]):
        if net in pinned:
            continue
        pinned.add(net)
        art.rect(M3_PIN, x - M3_W / 2, top[1] + 3.0, x + M3_W / 2, top[1] + 4.0)
        art.label(M3_PIN, net, x, top[1] + 3.5)
        art.label(M3_LABEL, net, x, top[1] + 3.5)

    # ring, with the rung between the array and the slices, and the vdd line above it
    right += 1.0
    tap_strip(art, -1.5, bottom[0], right, bottom[1], "n")
    tap_strip(art, -1.5, top[0], right, top[1], "n")
    for a, b in ((-1.5, -1.0), rung, plan.ptap_b, (right - 0.5, right)):
        tap_strip(art, a, bottom[0], b, top[1], "n", 0.8)
    hline(art, M2, vdd_y, spine["vdd"] - 0.25, right, 0.8)
    art.rect(M1_PIN, -1.45, 20.0, -1.05, 21.0)
    art.label(M1_PIN, "vss", -1.25, 20.5)
    art.label(M1_LABEL, "vss", -1.25, 20.5)
    return art


def main():
    art = build()
    path = ROOT / "build" / "gds" / "dac.gds"
    write(art, path, "dac")
    x0, y0, x1, y1 = art.bbox()
    print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
