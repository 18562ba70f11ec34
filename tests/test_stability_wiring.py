"""The stability bench carries its own copy of the top level, with the loop brought out at the OTA."""

from pathlib import Path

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


def test_probed_copy_matches_top_level():
    top = subcircuit(ROOT / "spice" / "jerstat.spice", "jerstat")
    probed = subcircuit(ROOT / "benches" / "stability.sp", "jerstat_probed")

    expected = [top[0].replace(".subckt jerstat ", ".subckt jerstat_probed ") + " fb inn"]
    for line in top[1:]:
        if line.startswith("xota "):
            words = line.split()
            assert words[4] == "fb"
            words[4] = "inn"
            line = " ".join(words)
        expected.append(line)
    assert probed == expected
