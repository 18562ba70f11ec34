"""The noise decks check the regulation on the noise analysis's own operating point."""

from pathlib import Path

import pytest
from deck_text import joined_lines

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("deck", ["benches/noise.sp", "plots/noise_density.sp"])
def test_regulation_read_from_the_noise_operating_point(deck):
    lines = joined_lines(ROOT / deck)
    options = [line.split()[1:] for line in lines if line.startswith(".option")]
    assert ["sparse", "keepopinfo"] in options
    assert not any(line == "op" or line.startswith("op ") for line in lines)

    # made in the constant plot, or the noise plot would not see it
    made = lines.index("let regulation_mv = 0")
    analysis = next(number for number, line in enumerate(lines) if line.startswith("noise "))
    assert made < analysis
    assert lines[analysis + 1:analysis + 4] == ["set noise_plot = $curplot", "setplot previous",
                                                "let regulation_mv = abs(v(re) - v(xdut.vdac)) * 1000"]
    checked = lines.index("if regulation_mv > 10")
    printed = next(number for number, line in enumerate(lines) if line.startswith('echo "vn_1k_nv'))
    assert analysis < checked < printed
