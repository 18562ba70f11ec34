"""Every whole-circuit bench rebuilds its circuit once before its first analysis."""

from pathlib import Path

import pytest
from deck_text import joined_lines

ROOT = Path(__file__).resolve().parent.parent
ANALYSES = ("tran ", "sp ", "noise ", "ac ", "op", "dc ")


@pytest.mark.parametrize("deck", ["benches/core.sp", "benches/stability.sp", "benches/testmode.sp",
                                  "benches/settle.sp", "benches/noise.sp", "benches/startup.sp",
                                  "plots/step.sp", "plots/noise_density.sp"])
def test_reset_comes_before_the_first_analysis(deck):
    lines = joined_lines(ROOT / deck)
    control = [line for line in lines[lines.index(".control"):] if line and not line.startswith("*")]
    commands = [line for line in control[1:] if not line.startswith("set ")]
    assert commands[0] == "reset"
    first = next(number for number, line in enumerate(commands) if line.startswith(ANALYSES))
    assert "reset" not in commands[1:first]
