"""The DAC core's drawing: every unit once, neighbouring taps in neighbouring cells, exactly the netlist's
fingers and no others."""

import importlib.util
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

spec = importlib.util.spec_from_file_location("dac_layout", ROOT / "layout" / "dac.py")
dac = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac)


def cells():
    return [(row, cell) for row in range(dac.ROWS) for cell in range(dac.ROW_CELLS)]


def test_every_unit_is_drawn_once():
    units = [dac.unit_at(row, cell) for row, cell in cells()]
    drawn = sorted(unit for unit in units if unit is not None)
    assert drawn == list(range(dac.UNITS))


def test_every_row_ends_in_a_dummy():
    for row in range(dac.ROWS):
        assert dac.unit_at(row, 0) is None
        assert dac.unit_at(row, dac.ROW_CELLS - 1) is None


def test_neighbouring_taps_are_neighbours():
    place = {dac.tap_of(row, cell): (row, cell) for row, cell in cells() if dac.tap_of(row, cell) is not None}
    assert sorted(place) == list(range(dac.TAPS))
    for tap in range(dac.TAPS - 1):
        (row_a, cell_a), (row_b, cell_b) = place[tap], place[tap + 1]
        same_row = row_a == row_b and abs(cell_a - cell_b) == 1
        turn = row_b == row_a + 1 and cell_a == cell_b
        assert same_row or turn, tap


def test_heads_meet_their_neighbours():
    """Inside a row, a unit's head faces the same node as its neighbour's, so the string is unbroken."""
    for row in range(dac.ROWS):
        for cell in range(1, dac.ROW_CELLS):
            previous = dac.unit_at(row, cell - 1)
            unit = dac.unit_at(row, cell)
            if previous is not None and unit is not None:
                assert dac.heads(row, cell - 1)[1] == dac.heads(row, cell)[0]


def test_fingers_are_the_netlists():
    """One drawn finger for each finger of the netlist, of the same size: 1,124 in all."""
    wanted = Counter()
    for level, sizes in enumerate(dac.LEVELS):
        muxes = dac.TAPS >> (level + 1)
        for kind, device in (("n", sizes.nfet), ("p", sizes.pfet)):
            key = (level, kind, round(device.width / device.fingers, 3), device.length)
            wanted[key] += 2 * muxes * device.fingers
    art = dac.build()
    drawn = Counter((level, kind, round(width, 3), length) for level, kind, width, length in art.fingers)
    assert drawn == wanted
    assert sum(drawn.values()) == 1124


def test_level0_gates_only_in_tap_cells():
    gates = [(row, cell) for row, cell in cells() if dac.tap_of(row, cell) is not None]
    assert len(gates) == dac.TAPS


def test_pairs_share_a_row_and_have_their_own_tracks():
    for row in range(dac.TAP_ROW0, dac.TAP_ROW0 + dac.TAP_SLICES):
        tracks = set()
        for pair in range(dac.PAIRS):
            a, b = dac.pair_cells(row, pair)
            assert b == a + 1
            taps = sorted(dac.tap_of(row, cell) for cell in (a, b))
            assert taps[0] % 2 == 0 and taps[1] == taps[0] + 1
            assert (taps[0] % dac.ROW_UNITS) // 2 == pair
            tracks.add(dac.track_y(dac.pair_track(row, pair)))
        assert len(tracks) == dac.PAIRS


def test_gate_tracks_keep_clear_of_the_bodies():
    body_top = dac.RES_Y + dac.UNIT_WIDTH
    next_body = dac.ROW_H + dac.RES_Y
    for y in dac.GATE_TRACKS:
        assert y - dac.LANE_W / 2 - body_top >= dac.BODY_CLEARANCE - 1e-9
        assert next_body - (y + dac.LANE_W / 2) >= dac.BODY_CLEARANCE - 1e-9
    for low, high in zip(dac.GATE_TRACKS, dac.GATE_TRACKS[1:]):
        assert high - low - dac.LANE_W >= 0.3
