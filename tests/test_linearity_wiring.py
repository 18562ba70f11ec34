"""The linearity bench's decks drive the codes and taps that its extractor expects, at the instants that it reads them."""

import os
import re
import stat
import tempfile
from pathlib import Path

import pytest

from deck_text import joined_lines
from jerstat import linearity_bench as bench
from jerstat.composite import CHECKS, GRID
from jerstat.fixture import fixture, source_ohms
from jerstat.spice_run import Corner

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
SCALE = {"u": 1e-6, "n": 1e-9, "": 1.0}


def joined(text):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text(text)
        return joined_lines(deck)


def seconds(text):
    number, unit = re.fullmatch(r"([-0-9.e]+)([un]?)", text).groups()
    return float(number) * SCALE[unit]


def corner(tmp_path):
    return Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 27.0, "tt")


def uneven_taps():
    """Rising taps with a bow and a wiggle, so that each code's tap is its own."""
    return [VDD * (29 + code) / 313 + 2e-3 * code * (255 - code) / 255 ** 2 + 1e-6 * (code % 7)
            for code in range(256)]


def tap_source(text):
    """vtap's PWL as (time, volts) corners."""
    line = next(line for line in joined(text) if line.startswith("vtap "))
    assert line.startswith("vtap tap 0 pwl(") and line.endswith(")")
    words = line[len("vtap tap 0 pwl("):-1].split()
    return [(seconds(time), float(level)) for time, level in zip(words[::2], words[1::2])]


def level_at(corners, time):
    for (before, low), (after, high) in zip(corners, corners[1:]):
        if before <= time <= after:
            return low + (high - low) * (time - before) / (after - before)
    raise AssertionError(f"vtap has no value at {time}")


def readings(text):
    """The codes that the control block names, each with the instant it is read at."""
    lines = joined(text)
    codes = [int(word) for word in next(line for line in lines if line.startswith("compose codes values")).split()[3:]]
    when = next(line for line in lines if line.startswith("let when = "))
    start, hold, early = re.fullmatch(r"let when = (\S+) \+ i \* (\S+) - (\S+)", when).groups()
    stop = re.search(r"^tran 0\.1u (\S+) 0 0\.5u uic$", text, re.MULTILINE).group(1)
    return [(code, float(start) + index * float(hold) - float(early)) for index, code in enumerate(codes)], seconds(stop)


# Core deck

def test_core_deck_holds_code_0_and_reads_every_tap_after_the_ramp(tmp_path):
    text = bench.core_deck(corner(tmp_path))
    lines = joined(text)
    assert lines[0].startswith("jerstat") and lines[2:4] == [f".include {tmp_path / 'header.spice'}",
                                                              f".include {tmp_path / 'cells.spice'}"]
    pins = {match.group(1): match.group(2) for match in
            (re.fullmatch(r"r\w+ (code\d|test_en) (\S+) 1k", line) for line in lines) if match}
    assert pins == {**{f"code{bit}": "vss" for bit in range(8)}, "test_en": "vss"}
    assert not [line for line in lines if re.match(r"v\w* (code|drive)", line)]
    assert "vvdd vdd 0 pwl(0 0 10u 1.8)" in lines

    stop = seconds(re.search(r"^tran 0\.1u (\S+) 0 0\.5u uic$", text, re.MULTILINE).group(1))
    instants = {seconds(found) for found in re.findall(r"^\s*meas tran \w+ find .* at=(\S+)$", text, re.MULTILINE)}
    assert instants == {29.95e-6} and 20e-6 <= min(instants) < stop
    assert "save v(xdac.t$&k)" in lines and "while k < 256" in lines
    assert "let tap_error = (v(xdac.t$&k) - v(vdd) * (29 + k) / 313) * 1e3" in lines
    assert "wrdata taps.txt code tap vdd" in lines


def test_core_deck_simulates_the_buffer_and_the_core_only(tmp_path):
    instances = [line.split()[-1] for line in joined(bench.core_deck(corner(tmp_path))) if line.startswith("x")]
    assert instances == ["codebuf", "dac"]


# Fixture deck

def test_short_loop_drives_each_code_tap_at_the_instant_read(tmp_path):
    taps = uneven_taps()
    text = bench.loop_deck(corner(tmp_path), taps, bench.LOOP_CODES)
    read, stop = readings(text)
    assert [code for code, _ in read] == sorted(GRID + CHECKS)
    assert len(read) == 38 and read[0] == (0, pytest.approx(99.95e-6))
    assert read[-1][1] == pytest.approx(580.95e-6) and read[-1][1] < stop

    corners = tap_source(text)
    for code, when in read:
        assert level_at(corners, when) == pytest.approx(taps[code], abs=1e-11)
        # held since its edge, 13 us before the end of the hold
        assert level_at(corners, when - 12.9e-6 if code else 11e-6) == pytest.approx(taps[code], abs=1e-11)
    assert [after[1] - before[1] for before, after in zip(read, read[1:])] == pytest.approx([13e-6] * 37)
    assert max(after[0] - before[0] for before, after in zip(read, read[1:])) == 16


def test_full_loop_steps_up_through_every_tap(tmp_path):
    taps = uneven_taps()
    text = bench.loop_deck(corner(tmp_path), taps, range(256), bench.FULL_HOLD, "full.txt")
    read, stop = readings(text)
    assert [code for code, _ in read] == list(range(256))
    assert read[-1][1] == pytest.approx(100e-6 + 255 * 10e-6 - 50e-9) and read[-1][1] < stop
    corners = tap_source(text)
    for code, when in read:
        assert level_at(corners, when) == pytest.approx(taps[code], abs=1e-11)
    assert "wrdata full.txt code vdac offset" in joined(text)


def test_loop_deck_is_the_fixture_with_its_tap_source(tmp_path):
    text = bench.loop_deck(corner(tmp_path), uneven_taps(), bench.LOOP_CODES)
    title, rest = text.split("\n", 1)
    assert title.startswith("jerstat OTA on its fixture")
    assert rest.lstrip("\n").startswith(fixture(corner(tmp_path)))
    assert f"rsource tap vdac {source_ohms('tt'):.6g}" in text
    assert len([line for line in joined(text) if line.startswith("vtap ")]) == 1
    assert "save v(re) v(vdac)" in text and "let loop_offset = (v(re) - v(vdac)) * 1e3" in text


def test_loop_must_start_at_code_0(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.loop_deck(corner(tmp_path), uneven_taps(), [8, 24])


# Full loop only for the seeds asked for

@pytest.mark.parametrize("seed, asked, expected", [("7", {"SIGNOFF_FULL_SEED2": "7.0"}, True),
                                                   ("7", {"SIGNOFF_FULL_SEED1": "3.0"}, False),
                                                   ("", {"SIGNOFF_FULL_SEED1": "1.0"}, False),
                                                   ("3", {}, False)])
def test_full_loop_for_the_seeds_asked(seed, asked, expected):
    assert bench.full_loop_asked({"SIGNOFF_SEED": seed, **asked}) is expected


def test_garbled_full_seed_fails():
    with pytest.raises(bench.BenchError):
        bench.full_loop_asked({"SIGNOFF_SEED": "3", "SIGNOFF_FULL_SEED1": "three"})


# The command

def environment(monkeypatch, tmp_path, seed="", full_seed=None):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_SEED", seed)):
        monkeypatch.setenv(name, str(value))
    for name in bench.FULL_SEEDS:
        monkeypatch.delenv(name, raising=False)
    if full_seed:
        monkeypatch.setenv("SIGNOFF_FULL_SEED1", full_seed)


def fake_runs(monkeypatch, taps="composite_ideal.taps", loop="composite_regions.loop", full="composite_zero.full"):
    """Each deck's output file from the cases; returns the decks as run."""
    decks = {}

    def run_deck(folder, name, text, kit=True):
        decks[name] = text
        source, output = {"core": (taps, "taps.txt"), "fixture": (loop, "loop.txt"), "full": (full, "full.txt")}[name]
        (folder / name).mkdir(parents=True, exist_ok=True)
        if (CASES / source).is_file():
            (folder / name / output).write_text((CASES / source).read_text())
        return "", 2.0

    monkeypatch.setattr(bench, "run_deck", run_deck)
    return decks


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines())


def test_command_prints_the_composite_figures_and_its_time(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, seed="4", full_seed="5.0")
    decks = fake_runs(monkeypatch)
    assert bench.main([]) == 0
    out, err = capsys.readouterr()
    found = figures(out)
    assert found["inl_max_lsb"] == "0.4978" and found["inl_worst_code"] == "72"
    assert float(found["vos_low_mv"]) == pytest.approx(-1.0) and float(found["vos_high_mv"]) == pytest.approx(3.0)
    assert list(decks) == ["core", "fixture"]
    assert (tmp_path / "taps.txt").is_file() and (tmp_path / "loop.txt").is_file()
    assert not (tmp_path / "full.txt").exists()
    assert re.search(r"^linearity: [0-9.]+ CPU seconds$", err, re.MULTILINE)


def test_fixture_steps_through_the_taps_of_the_core_run(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    taps = uneven_taps()
    (tmp_path / "uneven.taps").write_text("code code tap vdd\n" + "".join(
        f"{code} {code} {level:.12e} {VDD}\n" for code, level in enumerate(taps)))
    decks = fake_runs(monkeypatch, taps=tmp_path / "uneven.taps")
    bench.main([])
    capsys.readouterr()
    corners = tap_source(decks["fixture"])
    for code, when in readings(decks["fixture"])[0]:
        assert level_at(corners, when) == pytest.approx(taps[code], abs=1e-11)


def test_full_loop_runs_for_its_seed(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, seed="5", full_seed="5.0")
    decks = fake_runs(monkeypatch)
    assert bench.main([]) == 0
    capsys.readouterr()
    assert list(decks) == ["core", "fixture", "full"]
    assert [code for code, _ in readings(decks["full"])[0]] == list(range(256))
    assert (tmp_path / "full.txt").is_file()


@pytest.mark.parametrize("damage", [{"taps": "composite_short.taps"}, {"taps": "composite_absent.taps"},
                                    {"taps": "composite_garbled.taps"}, {"loop": "composite_no_210.loop"},
                                    {"loop": "composite_wrong_code.loop"}, {"loop": "composite_absent.loop"}])
def test_bad_run_output_fails(tmp_path, monkeypatch, capsys, damage):
    environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, **damage)
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_short_full_loop_fails(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, seed="2", full_seed="2.0")
    fake_runs(monkeypatch, full="composite_short.full")
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    script = binaries / "ngspice"
    script.write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    environment(monkeypatch, tmp_path)
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_corner_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main([]) != 0
    assert "=" not in capsys.readouterr().out
