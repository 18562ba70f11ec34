"""The test-mode bench's normal-mode half drives the sequencer's 16 codes, one every 20 us."""

import re
from pathlib import Path

from deck_text import joined_lines

DECK = Path(__file__).resolve().parent.parent / "benches" / "testmode.sp"
CODES = [0, 30, 45, 51, 75, 85, 102, 120, 135, 153, 170, 180, 204, 210, 225, 255]


def bench_pins():
    pins = {}
    for line in joined_lines(DECK):
        match = re.match(r"vbench(\d) bench_drive\d 0 pwl\((.*)\)$", line)
        if match:
            words = match.group(2).split()
            pins[int(match.group(1))] = [(float(time.rstrip("u")), level != "0")
                                         for time, level in zip(words[::2], words[1::2])]
    assert sorted(pins) == list(range(8))
    return pins


def level_at(corners, when):
    high = False
    for time, level in corners:
        if time <= when:
            high = level
    return high


def test_each_slot_holds_its_code():
    pins = bench_pins()
    for slot, code in enumerate(CODES):
        when = 400 + 20 * slot + 10
        read = sum(level_at(pins[bit], when) << bit for bit in range(8))
        assert read == code, f"slot {slot}"


def test_truncation_tolerance_is_the_default():
    lines = joined_lines(DECK)
    control = lines.index(".control")
    analysis = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    assert "set xtrtol=7" in lines[control:analysis]
