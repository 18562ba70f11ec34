"""The DAC core's unit array: every unit once, neighbouring taps in neighbouring cells."""

import importlib.util
import sys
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
