"""jerstat potentiostat OTA drawn with gdstk: python3 layout/ota.py writes build/gds/ota.gds."""

import pathlib
import sys

from kit import (CAPM, DIFF, LI, LICON, LVTN, M1, M2, M3, M3_LABEL, M3_PIN, M4, MCON, NPC, NSDM, NWELL, POLY,
                 PSDM, VIA3, Art, cut_array, cut_column, tap_strip, via1, via2, via3, write)

# ---------------------------------------------------------------------------------------------------------
# MOSFET rows

SD = 0.45          # source and drain strip between gates
ISLAND_GAP = 0.9   # diffusion islands in one row
GATE_OFF = 0.42    # diffusion top to the first gate contact's centre
GATE_PITCH = 0.75  # gate bus levels
BUS_H = 0.5        # metal2 bus height
BUS_GAP = 0.4      # metal2 bus spacing inside a row
ENDCAP = 0.15      # poly past the diffusion


def units(source, elems):
    """Strips and gates of an island from elements: "dm" is a dummy finger, all on the source net;
    (gate, drain) is a unit of two fingers, source drain source. Every junction is a source."""
    strips, gates = [source], []
    for elem in elems:
        if elem == "dm":
            gates.append(source)
            strips.append(source)
        else:
            gate, drain = elem
            gates += [gate, gate]
            strips += [drain, source]
    return strips, gates


class Island:
    def __init__(self, w, l, strips, gates):
        assert len(strips) == len(gates) + 1
        self.w, self.l, self.strips, self.gates = w, l, strips, gates

    def width(self):
        return len(self.strips) * SD + len(self.gates) * self.l


class Row:
    def __init__(self, islands, wide=None):
        self.islands = islands
        self.wide = wide or {}   # net: bus height for wide buses


def draw_row(art, row, x0, y0, kind, lvt, side):
    """Draws one row with its diffusion bottom at y0 and its first island at x0.

    Returns (top, bottom, buses): the row's extent in y and its metal2 buses as (net, y centre, height, x of
    the end away from the channel). side is "right" or "left", the channel's side."""
    implant = NSDM if kind == "n" else PSDM
    wmin = min(i.w for i in row.islands)
    wmax = max(i.w for i in row.islands)

    # nets of the strips and the gates that are not dummies
    def is_dummy(isl, g):
        return isl.gates[g] == isl.strips[g] == isl.strips[g + 1]

    sd_nets, gate_nets = [], []
    for isl in row.islands:
        for net in isl.strips:
            if net not in sd_nets:
                sd_nets.append(net)
        for g, net in enumerate(isl.gates):
            if not is_dummy(isl, g) and net not in gate_nets:
                gate_nets.append(net)

    heights = [row.wide.get(net, BUS_H) for net in sd_nets]
    stack = sum(heights) + BUS_GAP * (len(heights) - 1)
    over = wmin >= stack + 0.4
    if over:
        ytop_bus = y0 + (wmin + stack) / 2
    else:
        ytop_bus = y0 - 0.55
    bus_y = {}
    y = ytop_bus
    for net, h in zip(sd_nets, heights):
        bus_y[net] = (y - h / 2, h)
        y -= h + BUS_GAP
    bottom = min(y0 - ENDCAP, y + BUS_GAP)

    gate_y = {net: y0 + wmax + GATE_OFF + k * GATE_PITCH for k, net in enumerate(gate_nets)}
    gate_y0 = y0 + wmax + GATE_OFF
    top = y0 + wmax + GATE_OFF + max(0, len(gate_nets) - 1) * GATE_PITCH + 0.2

    x = x0
    sd_x = {net: [] for net in sd_nets}
    gate_x = {net: [] for net in gate_nets}
    for isl in row.islands:
        w, l = isl.w, isl.l
        xe = x + isl.width()
        art.rect(DIFF, x, y0, xe, y0 + w)
        art.rect(implant, x - 0.125, y0 - 0.125, xe + 0.125, y0 + w + 0.125)
        # strips
        for s, net in enumerate(isl.strips):
            cx = x + s * (SD + l) + SD / 2
            sd_x[net].append(cx)
            cut_column(art, LICON, 0.17, cx, y0 + 0.06, y0 + w - 0.06, 0.34)
            n = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
            span = (n - 1) * 0.34 + 0.17
            ly0 = y0 + w / 2 - span / 2 - 0.08
            ly1 = y0 + w / 2 + span / 2 + 0.08
            art.rect(LI, cx - 0.115, max(ly0, y0 - 0.02), cx + 0.115, min(ly1, y0 + w + 0.02))
            ly0, ly1 = max(ly0, y0 - 0.02), min(ly1, y0 + w + 0.02)
            cut_column(art, MCON, 0.17, cx, ly0 + 0.06, ly1 - 0.06, 0.36)
            by, bh = bus_y[net]
            m0 = min(ly0, by - bh / 2)
            m1 = max(ly1, by + bh / 2)
            art.rect(M1, cx - 0.145, m0, cx + 0.145, m1)
            via1(art, cx, by - bh / 2 + 0.1, by + bh / 2 - 0.1)
        # gates
        for g, net in enumerate(isl.gates):
            gx = x + SD + g * (SD + l)
            cx = gx + l / 2
            dummy = is_dummy(isl, g)
            cy = gate_y0 if dummy else gate_y[net]
            art.rect(POLY, gx, y0 - ENDCAP, gx + l, cy + 0.085 + 0.08)
            hw = max(l, 0.27) / 2
            art.rect(POLY, cx - hw, cy - 0.165, cx + hw, cy + 0.165)
            art.rect(LICON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            art.rect(LI, cx - 0.085, cy - 0.175, cx + 0.085, cy + 0.175)
            art.rect(NPC, cx - max(hw, 0.2), cy - 0.2, cx + max(hw, 0.2), cy + 0.2)
            if dummy:
                # tie the dummy's gate to its outer strip on li
                s = 0 if g == 0 else g + 1
                sx = x + s * (SD + l) + SD / 2
                art.rect(LI, sx - 0.115, y0 + w - 0.3, sx + 0.115, cy + 0.175)
                art.rect(LI, min(sx, cx) - 0.085, cy - 0.085, max(sx, cx) + 0.085, cy + 0.085)
            else:
                art.rect(MCON, cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
                gate_x[net].append(cx)
        x = xe + ISLAND_GAP
    xend = x - ISLAND_GAP

    # one npc strip for each gate level, across the row
    for k in range(max(1, len(gate_nets))):
        cy = gate_y0 + k * GATE_PITCH
        art.rect(NPC, x0 - 0.1, cy - 0.2, xend + 0.1, cy + 0.2)
    if lvt:
        art.rect(LVTN, x0 - 0.3, y0 - 0.3, xend + 0.3, y0 + wmax + 0.3)

    buses = []
    for net in sd_nets:
        by, bh = bus_y[net]
        far = min(sd_x[net]) if side == "right" else max(sd_x[net])
        buses.append((net, by, bh, far - 0.145 if side == "right" else far + 0.145))
    for net in gate_nets:
        cy = gate_y[net]
        xs = gate_x[net]
        art.rect(M1, min(xs) - 0.2, cy - 0.175, max(xs) + 0.2, cy + 0.175)
        end = max(xs) if side == "right" else min(xs)
        via1(art, end, cy - 0.1, cy + 0.1)
        buses.append((net, cy, BUS_H, end - 0.2 if side == "right" else end + 0.2))
    return top, bottom, buses


# ---------------------------------------------------------------------------------------------------------
# Tap rings

TAP_W = 0.5
CLEAR = 0.9        # ring to the rows


class Block:
    """Rows of MOSFETs in one tap ring. Local frame: the ring's outer corner at (0, 0)."""

    def __init__(self, name, kind, rows, ring, lvt=False, well=None, side="right"):
        self.name, self.kind, self.ring, self.side = name, kind, ring, side
        self.art = Art()
        art = self.art
        # rows, bottom first, drawn in a frame where the content starts at x=0, y=0, then shifted
        content = Art()
        y = 0.0
        spans = []
        all_buses = []
        for row in rows:
            scratch = Art()
            top, bottom, buses = draw_row(scratch, row, 0.0, 0.0, kind, lvt, side)
            dy = y - bottom
            content.place(scratch, 0.0, dy)
            spans.append((y, top + dy))
            all_buses += [(net, by + dy, bh, far) for net, by, bh, far in buses]
            y = top + dy + 2 * CLEAR + TAP_W
        cx0, cy0, cx1, cy1 = content.bbox()
        cx1 = max(cx1, max(far for *_, far in all_buses))
        # ring around the content, with rungs between rows
        off = TAP_W + CLEAR
        dx, dy = off - cx0, off - spans[0][0]
        art.place(content, dx, dy)
        width = (cx1 - cx0) + 2 * off
        height = (spans[-1][1] - spans[0][0]) + 2 * off
        self.width, self.height = width, height
        tap_strip(art, 0, 0, width, TAP_W, kind)
        tap_strip(art, 0, height - TAP_W, width, height, kind)
        inset = TAP_W + 0.3
        tap_strip(art, 0, 0, TAP_W, height, kind, inset)
        tap_strip(art, width - TAP_W, 0, width, height, kind, inset)
        for (y0a, y1a), (y0b, y1b) in zip(spans, spans[1:]):
            ry = (y1a + y0b) / 2 + dy
            tap_strip(art, 0, ry - TAP_W / 2, width, ry + TAP_W / 2, kind, inset)
        if kind == "p":
            art.rect(NWELL, -0.35, -0.35, width + 0.35, height + 0.35)
        # metal2 buses to the channel side edge
        self.buses = []
        edge = width if side == "right" else 0.0
        for net, by, bh, far in all_buses:
            fx = far + dx
            art.rect(M2, fx, by + dy - bh / 2, edge, by + dy + bh / 2)
            self.buses.append((net, by + dy, bh))
        # the ring's own connection, at its bottom corner on the channel side
        rx = width - TAP_W / 2 if side == "right" else TAP_W / 2
        via1(art, rx, TAP_W / 2 - 0.1, TAP_W / 2 + 0.1)
        art.rect(M2, rx - 0.25 if side == "right" else rx + 0.25, TAP_W / 2 - BUS_H / 2, edge, TAP_W / 2 + BUS_H / 2)
        self.buses.append((ring, TAP_W / 2, BUS_H))
        self.margin = 0.35  # nwell or implant past the ring


# ---------------------------------------------------------------------------------------------------------
# The blocks of the OTA

def blocks():
    left, right = [], []
    # p side, channel on the right
    tail_p = Row([Island(10, 4, *units("vdd", ["dm"] + [("tail_p", "common_p")] * 5 + ["dm"]))])
    left.append(Block("tail_p", "p", [tail_p], "vdd"))

    # p-pair quad (A = xpair_p_plus, B = xpair_p_minus) with the steering pfet, n-well on common_p
    a, b = ("inp", "fold_bottom_right"), ("inn", "fold_bottom_left")
    c = ("inn", "common_n")
    rows = [Row([Island(10, 4, *units("common_p", ["dm", a, b, "dm"])),
                 Island(9.5, 4, *units("common_p", ["dm", c, c, "dm"]))]),
            Row([Island(10, 4, *units("common_p", ["dm", b, a, "dm"])),
                 Island(9.5, 4, *units("common_p", ["dm", c, c, "dm"]))])]
    left.append(Block("pair_p", "p", rows, "common_p", lvt=True))

    # folded sources quad (L = xtop_left, R = xtop_right), 16 fingers of 12.5 um each over four rows
    lft, rgt = ("fold_p", "fold_top_left"), ("fold_p", "fold_top_right")
    lr = Row([Island(12.5, 8, *units("vdd", ["dm", lft, lft, rgt, rgt, "dm"]))])
    rl = Row([Island(12.5, 8, *units("vdd", ["dm", rgt, rgt, lft, lft, "dm"]))])
    left.append(Block("top", "p", [lr, rl, rl, lr], "vdd"))

    # output pfet, 80 fingers of 12.5 um in two rows
    out_p = Row([Island(12.5, 0.2, *units("vdd", [("gate_p", "out")] * 20))], wide={"vdd": 5.0, "out": 5.0})
    left.append(Block("out_p", "p", [out_p, out_p], "vdd"))

    # n side and the class-AB control, channel on the left
    s = "left"
    tail_n = Row([Island(10, 4, *units("vss", ["dm"] + [("tail_n", "common_n")] * 2 + ["dm"]))])
    right.append(Block("tail_n", "n", [tail_n], "vss", side=s))

    # n-pair quad (A = xpair_n_plus, B = xpair_n_minus) with the steering nfet
    a, b = ("inp", "fold_top_right"), ("inn", "fold_top_left")
    c = ("inn", "common_p")
    rows = [Row([Island(1.5, 8, *units("common_n", ["dm", a, b, "dm"])),
                 Island(2.85, 8, *units("common_n", ["dm", c, "dm"]))]),
            Row([Island(1.5, 8, *units("common_n", ["dm", b, a, "dm"])),
                 Island(2.85, 8, *units("common_n", ["dm", c, "dm"]))])]
    right.append(Block("pair_n", "n", rows, "vss", lvt=True, side=s))

    # bottom mirror quad (L = xmirror_left, R = xmirror_right)
    lft, rgt = ("mirror", "fold_bottom_left"), ("mirror", "fold_bottom_right")
    rows = [Row([Island(10, 17, *units("vss", ["dm", lft, rgt, "dm"]))]),
            Row([Island(10, 17, *units("vss", ["dm", rgt, lft, "dm"]))])]
    right.append(Block("mirror", "n", rows, "vss", lvt=True, side=s))

    # NMOS cascodes
    rows = [Row([Island(4, 1, *units("fold_bottom_left", [("cascode_n", "mirror")])),
                 Island(4, 1, *units("fold_bottom_right", [("cascode_n", "gate_n")]))])]
    right.append(Block("cascode_n", "n", rows, "vss", side=s))

    # floating source nfet and class-AB nfet
    rows = [Row([Island(2.5, 1, *units("mirror", [("classab_n", "float_top")])),
                 Island(2.5, 1, *units("gate_n", [("classab_n", "gate_p")]))])]
    right.append(Block("ab_n", "n", rows, "vss", lvt=True, side=s))

    # PMOS cascodes
    rows = [Row([Island(8, 1, *units("fold_top_left", [("cascode_p", "float_top")] * 2)),
                 Island(8, 1, *units("fold_top_right", [("cascode_p", "gate_p")] * 2))])]
    right.append(Block("cascode_p", "p", rows, "vdd", side=s))

    # floating source pfet, n-well on float_top
    rows = [Row([Island(10, 0.5, *units("float_top", [("classab_p", "mirror")] * 2))])]
    right.append(Block("float_p", "p", rows, "float_top", lvt=True, side=s))

    # class-AB pfet, n-well on gate_p
    rows = [Row([Island(10, 0.5, *units("gate_p", [("classab_p", "gate_n")] * 2))])]
    right.append(Block("classab_p", "p", rows, "gate_p", lvt=True, side=s))

    # output nfet, 20 fingers of 10 um
    out_n = Row([Island(10, 1, *units("vss", [("gate_n", "out")] * 10))], wide={"vss": 3.0, "out": 3.0})
    right.append(Block("out_n", "n", [out_n], "vss", lvt=True, side=s))
    return left, right


# ---------------------------------------------------------------------------------------------------------
# Floorplan, channel and capacitors

BLOCK_GAP = 1.6     # between blocks' wells or implants
TRUNK_W = 0.5
TRUNK_GAP = 0.45
WIDE_TRUNK = {"vdd": 3.0, "vss": 3.0, "out": 3.0}
PORTS = ["vdd", "vss", "inp", "inn", "out", "tail_n", "tail_p", "fold_p", "cascode_p", "cascode_n",
         "classab_p", "classab_n"]
# trunk order across the channel, left to right
ORDER = ["out", "gate_p", "gate_n", "vdd", "tail_p", "common_p", "fold_bottom_right", "fold_bottom_left", "fold_p", "fold_top_left",
         "fold_top_right", "inp", "inn", "common_n", "tail_n", "cascode_p", "float_top", "mirror",
         "classab_p", "classab_n", "cascode_n", "vss"]

UNIT = 38.0         # MIM unit side
CAP_GAP_X = 2.5
CAP_GAP_Y = 4.0
PLATE_MARGIN = 1.0  # metal3 bottom plate past the units


def stack(column, top):
    """Places blocks from the top down; returns [(block, y of its bottom)]."""
    placed = []
    y = top
    for block in column:
        y -= block.height + block.margin
        placed.append((block, y))
        y -= block.margin + BLOCK_GAP
    return placed


def trunk_vias(art, cut, t0, t1, y0, y1):
    """Cuts of one kind where a bus meets a trunk from t0 to t1; three columns on a wide trunk."""
    xs = [(t0 + t1) / 2] if t1 - t0 < 1 else [t0 + 0.4, (t0 + t1) / 2, t1 - 0.4]
    for x in xs:
        cut(art, x, y0 + 0.1, y1 - 0.1)


def place_columns(art, left, right, top):
    """Places both columns and runs every block's buses to the channel. Returns the trunks' x extents,
    each net's connections along its trunk, the left column's width and the lowest block's bottom."""
    lplaced = stack(left, top)
    rplaced = stack(right, top)
    lw = max(b.width for b in left)
    x = lw + 0.35 + 1.5
    trunk_x = {}
    for net in ORDER:
        w = WIDE_TRUNK.get(net, TRUNK_W)
        trunk_x[net] = (x, x + w)
        x += w + TRUNK_GAP
    pad_x = x + 0.6                      # metal3 pads of the right column's buses
    rx0 = pad_x + 0.9 + 1.2 + 0.35       # right column's ring edge

    conns = {net: [] for net in ORDER}
    for block, y in lplaced:
        art.place(block.art, lw - block.width, y)
        for net, by, bh in block.buses:
            t0, t1 = trunk_x[net]
            y0, y1 = y + by - bh / 2, y + by + bh / 2
            art.rect(M2, lw - 0.1, y0, t1, y1)
            trunk_vias(art, via2, t0, t1, y0, y1)
            conns[net].append((y0, y1))
    for block, y in rplaced:
        art.place(block.art, rx0, y)
        for net, by, bh in block.buses:
            t0, t1 = trunk_x[net]
            h = 0.4 if bh <= BUS_H else bh
            y0, y1 = y + by - h / 2, y + by + h / 2
            art.rect(M2, pad_x - 0.1, y + by - bh / 2, rx0 + 0.1, y + by + bh / 2)
            art.rect(M3, pad_x - 0.15, y0, pad_x + 0.85, y1)
            via2(art, pad_x + 0.1, y0 + 0.1, y1 - 0.1)
            via3(art, pad_x + 0.6, y0 + 0.1, y1 - 0.1)
            art.rect(M4, t0, y0, pad_x + 0.85, y1)
            trunk_vias(art, via3, t0, t1, y0, y1)
            conns[net].append((y0, y1))
    bottom = min(y for _, y in lplaced + rplaced)
    return trunk_x, conns, lw, bottom


def draw_capacitors(art, trunk_x, conns, lw, bottom):
    """The Miller capacitors over the p-side column: two columns of four units, A = gate_p, B = gate_n,
    ABBA up the left column of units and BAAB up the right one. Metal4 buses run in the gaps between rows:
    G0, G2 and G4 are A, G1 and G3 are B. A's vertical runs on the channel side, B's on the far side, and
    G4 and a bar above it take A and B to their trunks."""
    pattern = [["A", "B"], ["B", "A"], ["B", "A"], ["A", "B"]]   # bottom row first
    bus_h = 1.2
    x_a = lw - 1.2                       # A's vertical, over the column's right edge
    cx1 = x_a - bus_h / 2 - 1.0          # right edge of the units
    cx0 = cx1 - 2 * UNIT - CAP_GAP_X
    x_b = cx0 - 1.6                      # B's vertical
    cy0 = bottom + 2.3
    cy1 = cy0 + 4 * UNIT + 3 * CAP_GAP_Y
    art.rect(M3, cx0 - PLATE_MARGIN, cy0 - PLATE_MARGIN, cx1 + PLATE_MARGIN, cy1 + PLATE_MARGIN)
    gap_y = [cy0 - 1.6] + [cy0 + r * (UNIT + CAP_GAP_Y) - CAP_GAP_Y / 2 for r in (1, 2, 3)] + [cy1 + 1.6]
    mid = [cx0 + UNIT / 2, cx0 + UNIT + CAP_GAP_X + UNIT / 2]
    for r in range(4):
        for c in range(2):
            ux = cx0 + c * (UNIT + CAP_GAP_X)
            uy = cy0 + r * (UNIT + CAP_GAP_Y)
            art.rect(CAPM, ux, uy, ux + UNIT, uy + UNIT)
            art.rect(M4, ux + 0.3, uy + 0.3, ux + UNIT - 0.3, uy + UNIT - 0.3)
            cut_array(art, VIA3, 0.2, ux + 0.6, uy + 0.6, ux + UNIT - 0.6, uy + UNIT - 0.6, 2.0)
            # A units reach the even gaps and B units the odd ones, each the gap next to it
            down = (r % 2 == 0) == (pattern[r][c] == "A")
            if down:
                art.rect(M4, mid[c] - 1.0, gap_y[r], mid[c] + 1.0, uy + 1.0)
            else:
                art.rect(M4, mid[c] - 1.0, uy + UNIT - 1.0, mid[c] + 1.0, gap_y[r + 1])
    gp_x0, gp_x1 = trunk_x["gate_p"]
    gn_x0, gn_x1 = trunk_x["gate_n"]
    for k, gy in enumerate(gap_y):
        if k % 2 == 0:   # A: from its units to A's vertical, and the top one on to gate_p's trunk
            start = mid[1] if k == 2 else mid[0]
            art.rect(M4, start - 1.0, gy - bus_h / 2, gp_x1 if k == 4 else x_a + bus_h / 2, gy + bus_h / 2)
        else:            # B: from B's vertical to its units
            art.rect(M4, x_b - bus_h / 2, gy - bus_h / 2, mid[1] + 1.0, gy + bus_h / 2)
    art.rect(M4, x_a - bus_h / 2, gap_y[0] - bus_h / 2, x_a + bus_h / 2, gap_y[4] + bus_h / 2)
    y_b = gap_y[4] + 2.0
    art.rect(M4, x_b - bus_h / 2, gap_y[1] - bus_h / 2, x_b + bus_h / 2, y_b + bus_h / 2)
    art.rect(M4, x_b - bus_h / 2, y_b - bus_h / 2, gn_x1, y_b + bus_h / 2)
    via3(art, (gp_x0 + gp_x1) / 2, gap_y[4] - 0.3, gap_y[4] + 0.3)
    conns["gate_p"].append((gap_y[4] - bus_h / 2, gap_y[4] + bus_h / 2))
    via3(art, (gn_x0 + gn_x1) / 2, y_b - 0.3, y_b + 0.3)
    conns["gate_n"].append((y_b - bus_h / 2, y_b + bus_h / 2))
    # out: the bottom plate reaches its trunk, the first in the channel, on metal3
    o1 = trunk_x["out"][1]
    ym = (cy0 + cy1) / 2
    art.rect(M3, cx1, ym - 1.5, o1, ym + 1.5)
    conns["out"].append((ym - 1.5, ym + 1.5))


def draw_trunks(art, trunk_x, conns):
    """One metal3 trunk a net across the channel, and the ports' labels on them."""
    for net in ORDER:
        t0, t1 = trunk_x[net]
        y0 = min(a for a, b in conns[net])
        y1 = max(max(b for a, b in conns[net]), y0 + 1.0)
        art.rect(M3, t0, y0, t1, y1)
        if net in PORTS:
            ym = (y0 + y1) / 2
            art.rect(M3_PIN, t0, ym - 0.5, t1, ym + 0.5)
            art.label(M3_PIN, net, (t0 + t1) / 2, ym)
            art.label(M3_LABEL, net, (t0 + t1) / 2, ym)


def build():
    left, right = blocks()
    art = Art()
    trunk_x, conns, lw, bottom = place_columns(art, left, right, 0.0)
    draw_capacitors(art, trunk_x, conns, lw, bottom)
    draw_trunks(art, trunk_x, conns)
    return art


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    art = build()
    path = root / "build" / "gds" / "ota.gds"
    write(art, path, "ota")
    x0, y0, x1, y1 = art.bbox()
    print(f"wrote {path.relative_to(root)}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
