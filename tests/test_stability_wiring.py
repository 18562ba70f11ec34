"""The probed top level differs from jerstat only where the loop is brought out at the OTA."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subcircuit(path, name):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(k for k in range(start, len(lines)) if lines[k].split()[0] == ".ends")
    return [" ".join(line.split()) for line in lines[start:end]]


def test_probed_top_level_matches_jerstat():
    top = subcircuit(ROOT / "spice" / "jerstat.spice", "jerstat")
    probed = subcircuit(ROOT / "spice" / "jerstat_probed.spice", "jerstat_probed")

    expected = [top[0].replace(".subckt jerstat ", ".subckt jerstat_probed ") + " fb inn"]
    for line in top[1:]:
        if line.startswith("xota "):
            words = line.split()
            assert words[4] == "fb"
            words[4] = "inn"
            line = " ".join(words)
        expected.append(line)
    assert probed == expected


@pytest.mark.parametrize("deck", ["benches/stability.sp", "plots/loop_gain.sp", "plots/electrode.sp"])
def test_loop_benches_take_the_generated_copy(deck):
    text = (ROOT / deck).read_text()
    assert ".include spice/jerstat_probed.spice" in text
    assert ".subckt" not in text
