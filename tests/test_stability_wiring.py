"""The loop benches break the loop at the OTA's inverting input, with two ports and Tian's loop gain."""

import cmath
from pathlib import Path

import pytest
from deck_text import joined_lines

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


LOOP_DECKS = ["benches/stability.sp", "plots/loop_gain.sp", "plots/electrode.sp"]


def definition(lines, name):
    found = [line.split("=", 1)[1].strip() for line in lines if line.startswith(f"let {name} =")]
    assert len(found) == 1, f"{len(found)} definitions of {name}"
    return found[0]


def loop_gain_from_deck(lines, impedance):
    """The deck's loop gain from a 2 x 2 impedance matrix, as ngspice names its entries."""
    scope = {f"z_{row + 1}_{column + 1}": impedance[row][column] for row in range(2) for column in range(2)}
    for name in ("tv", "ti", "loop"):
        scope[name] = eval(definition(lines, name), {"__builtins__": {}}, scope)
    return scope["loop"]


def broken_loop(gain, output_resistance, feedback_admittance, input_admittance):
    """Impedance matrix of an amplifier loop broken at its input, and its return ratio.

    Port 1 runs from inn (+) to fb (-) across the break, port 2 from inn (+) to ground. fb is driven
    by -gain v(inn) through output_resistance and loaded by feedback_admittance; inn is loaded by
    input_admittance.
    """
    conductance = 1 / output_resistance

    def voltages(port1, port2):
        inn = (port1 + port2) / input_admittance
        fb = (-port1 - gain * inn * conductance) / (feedback_admittance + conductance)
        return inn - fb, inn

    columns = [voltages(1, 0), voltages(0, 1)]
    impedance = [[columns[0][0], columns[1][0]], [columns[0][1], columns[1][1]]]
    ratio = gain / (1 + output_resistance * (feedback_admittance + input_admittance))
    return impedance, ratio


@pytest.mark.parametrize("deck", LOOP_DECKS)
def test_loop_gain_is_the_return_ratio(deck):
    lines = joined_lines(ROOT / deck)
    impedance, ratio = broken_loop(800 * cmath.exp(-1j * 1.1), 2.2e3, 3e-5 + 4e-4j, 1e-6 + 2e-5j)
    assert impedance[0][1] != impedance[1][0]
    assert abs(loop_gain_from_deck(lines, impedance) / ratio - 1) < 1e-9


@pytest.mark.parametrize("deck", LOOP_DECKS)
def test_probe_ports_sit_at_the_break(deck):
    lines = [line.split() for line in joined_lines(ROOT / deck)]
    ports = {words[words.index("portnum") + 1]: words for words in lines if "portnum" in words}
    assert sorted(ports) == ["1", "2"]
    assert ports["1"][1:3] == ["inn", "fb"]
    assert ports["2"][1] == "inn"
    block = ports["2"][2]
    capacitors = [words for words in lines if words and words[0].startswith("c") and words[1:3] == [block, "0"]]
    assert len(capacitors) == 1
    assert capacitors[0][3] == "1"
    assert not any(words and words[0] in ("ac", "noise") for words in lines)


def test_a_missing_definition_fails():
    lines = ["let tv = (z_1_1 - z_2_1) / z_2_1", "let loop = (tv * ti - 1) / (tv + ti + 2)"]
    with pytest.raises(AssertionError):
        loop_gain_from_deck(lines, [[1, 2], [3, 4]])


def test_a_swapped_entry_is_seen():
    lines = ["let tv = (z_1_1 - z_1_2) / z_1_2", "let ti = z_2_1 / (z_1_1 - z_2_1)",
             "let loop = (tv * ti - 1) / (tv + ti + 2)"]
    impedance, ratio = broken_loop(800 * cmath.exp(-1j * 1.1), 2.2e3, 3e-5 + 4e-4j, 1e-6 + 2e-5j)
    assert abs(loop_gain_from_deck(lines, impedance) / ratio - 1) > 1e-3


def test_every_altered_element_is_restored():
    """The stability bench runs its cases without a reset, so what one case alters another must set back."""
    lines = joined_lines(ROOT / "benches" / "stability.sp")
    netlist = {words[0]: words[3] for words in map(str.split, lines[:lines.index(".control")]) if len(words) == 4}
    settings = {}
    for words in map(str.split, lines[lines.index(".control"):]):
        if words[:1] == ["alter"] and "$&bit" not in words[1]:
            settings.setdefault(words[1], set()).add(words[-1])
    assert {"rsolution", "rpad", "rcharge", "vtest"} <= set(settings)
    for name, values in settings.items():
        assert netlist[name] in values, name
    control = lines[lines.index(".control"):]
    assert control.count("reset") == 1
    assert control.index("reset") < next(number for number, line in enumerate(control) if line.startswith("sp "))
