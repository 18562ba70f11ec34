"""The linearity bench drives the codes that its extractor expects, at the instants that it reads them."""

import re
from pathlib import Path

from deck_text import joined_lines
from jerstat.composite import CHECKS, GRID

DECK = Path(__file__).resolve().parent.parent / "benches" / "linearity.sp"
SCALE = {"u": 1e-6, "n": 1e-9, "": 1.0}


def seconds(text):
    number, unit = re.fullmatch(r"([-0-9.e]+)([un]?)", text).groups()
    return float(number) * SCALE[unit]


def short_loop_bits():
    """Each code pin's PWL as (time, bit) corners."""
    bits = {}
    for line in joined_lines(DECK):
        match = re.match(r"vbit(\d) short\d 0 pwl\((.*)\)$", line)
        if match:
            words = match.group(2).split()
            bits[int(match.group(1))] = [(seconds(time), 0 if level == "0" else 1)
                                         for time, level in zip(words[::2], words[1::2])]
    assert sorted(bits) == list(range(8))
    return bits


def full_loop_pulses():
    pulses = {}
    for line in joined_lines(DECK):
        match = re.match(r"alter @vfull(\d)\[pulse\] = \[ 0 \$&full_low (.*) \]$", line)
        if match:
            delay, rise, fall, width, period = (seconds(word) for word in match.group(2).split())
            pulses[int(match.group(1))] = (delay, rise + width, period)
    assert sorted(pulses) == list(range(8))
    return pulses


def code_at(time, bits, pulses=None):
    code = 0
    for bit, corners in bits.items():
        level = [value for corner, value in corners if corner <= time][-1]
        if pulses:
            delay, high, period = pulses[bit]
            if time >= delay and (time - delay) % period < high:
                level -= 1
        code |= level << bit
    return code


def test_short_loop_codes_match_extractor():
    bits = short_loop_bits()
    driven = [code_at(100e-6 + step * 13e-6 - 50e-9, bits) for step in range(len(GRID + CHECKS))]
    assert driven == sorted(GRID + CHECKS)
    composed = next(line for line in joined_lines(DECK) if line.startswith("compose sequence values"))
    assert [int(word) for word in composed.split()[3:]] == driven


def test_full_loop_steps_down_through_every_code():
    bits = short_loop_bits()
    pulses = full_loop_pulses()
    driven = [code_at(571e-6 + (step + 1) * 10e-6 - 50e-9, bits, pulses) for step in range(256)]
    assert driven == list(range(255, -1, -1))
