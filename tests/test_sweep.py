import math
import os
import re
import stat
from pathlib import Path

import pytest

from jerstat import fixture, model_fit, sweep
from jerstat.linearity import SweepError
from jerstat.model_fit import FitError, Parameters
from jerstat.spice_run import Corner

VDD = 1.8
LSB = VDD / 313
PULSE = re.compile(r"^vbit\d .*$", re.MULTILINE)


def ideal():
    return [VDD * (29 + code) / 313 for code in range(256)]


def write_sweep(path, re_light, vdd=VDD, codes=range(256)):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["code code re vdd"]
    lines += [f"{code:.10e} {code:.10e} {re_light[code]:.10e} {vdd:.10e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def write_fixture(path, re_light, re_heavy, vdd=VDD, codes=range(256)):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["code code re vdd re_6k"]
    lines += [f"{code:.10e} {code:.10e} {re_light[code]:.10e} {vdd:.10e} {re_heavy[code]:.10e}" for code in codes]
    path.write_text("\n".join(lines) + "\n")


def cells(light, heavy=None):
    return {"re": light, "vdd": [VDD] * 256, "re_6k": light if heavy is None else heavy}


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def corner(tmp_path, name="tt"):
    return Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, 27.0, name)


def parameters():
    return Parameters(n_low=29, n_total=313, vos_p=0, vos_n=0, n_on=0.5, n_width=0.09, p_off=0.45,
                      p_width=0.09, share_mid=0.47, gain=6e4, f_unity=1.36e5, slew_rate=1.2e5,
                      i_source=0.059, i_sink=0.024)


# Hold a code

def test_hold_is_four_point_six_time_constants_of_each_corner():
    assert sweep.hold_for("tt") == pytest.approx(8.2e-6)
    assert sweep.hold_for("ss_cold") == pytest.approx(8.4e-6)
    assert sweep.hold_for("ss_hot") == pytest.approx(11.0e-6)
    assert sweep.hold_for("ff_hot") == pytest.approx(8.0e-6)
    for name, unity_gain in sweep.UNITY_GAIN_HZ.items():
        time_constants = sweep.hold_for(name) * 2 * math.pi * unity_gain
        assert 4.6 <= time_constants < 4.6 + 0.1e-6 * 2 * math.pi * unity_gain


def test_other_corner_takes_the_longest_hold():
    assert sweep.hold_for("ff_hot_low_vdd") == pytest.approx(11.0e-6)
    assert sweep.hold_for("") == pytest.approx(11.0e-6)


# Decks

def test_plain_deck_keeps_its_own_hold():
    text = model_fit.sweep_deck()
    assert ".param hold = 11u\n" in text
    assert text == model_fit.SWEEP_DECK.read_text()


def test_hold_replaces_only_its_line():
    plain, held = model_fit.sweep_deck(), model_fit.sweep_deck(8.2e-6)
    assert ".param hold = 8.2u\n" in held and ".param hold = 11u" not in held
    assert plain.replace(".param hold = 11u\n", ".param hold = 8.2u\n") == held


def test_transistors_and_model_step_the_codes_alike(tmp_path):
    text = model_fit.sweep_deck(8.2e-6)
    circuit = sweep.transistor_deck(text, corner(tmp_path))
    model = model_fit.model_deck(text, parameters(), tmp_path / "jerstat.osdi", corner(tmp_path))
    assert PULSE.findall(circuit) == PULSE.findall(model) == PULSE.findall(text)
    assert len(PULSE.findall(text)) == 8
    assert circuit.split("\n")[2:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert f".include {sweep.TOP_LEVEL}\n" in circuit

    dut = re.search(r"^xdut (.+) jerstat$", circuit, re.MULTILINE).group(1)
    assert re.search(r"^nmodel (.+) jerstat_model$", model, re.MULTILINE).group(1) == dut
    assert "xdut" not in model and "spice/jerstat.spice" not in model
    assert ".model jerstat_model jerstat " in model and ".param vdd = 1.8\n" in model


def test_deck_without_its_hold_line_fails(tmp_path, monkeypatch):
    deck = tmp_path / "sweep.sp"
    deck.write_text(model_fit.SWEEP_DECK.read_text().replace(".param hold = 11u", ".param hold=11u"))
    monkeypatch.setattr(model_fit, "SWEEP_DECK", deck)
    with pytest.raises(FitError):
        model_fit.sweep_deck(8.2e-6)


def test_whole_circuit_sweeps_only_the_5_mohm_cell():
    text = model_fit.sweep_deck()
    assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 0.1u $&stop 0 0.5u uic"]
    assert "alter rcharge" not in text and "re_6k" not in text
    assert re.search(r"^rcharge re we 5meg$", text, re.MULTILINE)
    assert re.search(r"^wrdata sweep\.txt code re vdd$", text, re.MULTILINE)


TAP_POINT = re.compile(r"^\+ (\S+) (\S+)$", re.MULTILINE)


def tap_points(deck):
    source = deck[deck.index("vtap tap 0 pwl(\n"):]
    source = source[:source.index("+ )\n")]
    return [(float(time), float(volts)) for time, volts in TAP_POINT.findall(source)]


@pytest.mark.parametrize("name, vdd, hold", [("tt", 1.8, 8.2e-6), ("ss_hot", 1.62, 11e-6)])
def test_fixture_tap_steps_through_every_code(tmp_path, name, vdd, hold):
    place = Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", vdd, 27.0, name)
    points = tap_points(sweep.fixture_deck(place, hold, model_fit.sweep_deck(hold)))
    assert len(points) == 2 + 2 * 255
    assert points[:2] == [(0, 0), (10e-6, pytest.approx(vdd * 29 / 313, rel=1e-9))]
    for code in range(1, 256):
        (start, before), (end, after) = points[2 * code], points[2 * code + 1]
        assert start == pytest.approx(100e-6 + code * hold, rel=1e-9)
        assert end - start == pytest.approx(2e-9, rel=1e-6)
        assert before == pytest.approx(vdd * (28 + code) / 313, rel=1e-9)
        assert after == pytest.approx(vdd * (29 + code) / 313, rel=1e-9)


def test_fixture_starts_its_codes_with_the_sweep_deck():
    text = model_fit.sweep_deck()
    assert ".param first = 100u\n" in text and sweep.FIRST == 100e-6
    assert "vvdd vdd 0 pwl(0 0 10u {vdd})\n" in text and sweep.RAMP == 10e-6
    assert "let when = first + (k + 1) * hold - 50e-9\n" in text and sweep.BEFORE_END == 50e-9


def test_fixture_reads_each_code_50_ns_before_its_end_in_both_cells(tmp_path):
    deck = sweep.fixture_deck(corner(tmp_path), 8.2e-6, model_fit.sweep_deck(8.2e-6))
    when = re.search(r"^ *let when = (\S+) \+ \(k \+ 1\) \* (\S+) - (\S+)$", deck, re.MULTILINE).groups()
    assert [float(value) for value in when] == [pytest.approx(100e-6), pytest.approx(8.2e-6), pytest.approx(50e-9)]
    assert re.findall(r"^ *tran .*$", deck, re.MULTILINE) == [f"  tran 0.1u {100e-6 + 256 * 8.2e-6:.10g} 0 0.5u uic"]
    assert "foreach cell 5000000 6000\n  alter rcharge = $cell\n" in deck
    assert re.search(r"^wrdata shift\.txt code re vdd re_6k$", deck, re.MULTILINE)


def test_fixture_takes_the_sweep_decks_solver_and_the_fixture_netlist(tmp_path):
    text = model_fit.sweep_deck(8.2e-6)
    deck = sweep.fixture_deck(corner(tmp_path), 8.2e-6, text)
    options = re.findall(r"^\.option .*$", deck, re.MULTILINE)
    assert options == re.findall(r"^\.option .*$", text, re.MULTILINE) and len(options) == 1
    finer = sweep.fixture_deck(corner(tmp_path), 8.2e-6, text.replace(" 0 0.5u uic", " 0 0.25u uic"))
    assert re.search(r"^  tran 0\.1u \S+ 0 0\.25u uic$", finer, re.MULTILINE)
    assert deck.startswith("jerstat load row")
    assert fixture.fixture(corner(tmp_path)) in deck
    assert f"rsource tap vdac {fixture.source_ohms('tt'):.6g}\n" in deck
    assert "xdut" not in deck and "jerstat.spice" not in deck


def test_fixture_without_the_sweep_decks_solver_fails(tmp_path):
    text = model_fit.sweep_deck(8.2e-6)
    with pytest.raises(SweepError):
        sweep.fixture_deck(corner(tmp_path), 8.2e-6, text.replace(".option ", "* option "))
    with pytest.raises(SweepError):
        sweep.fixture_deck(corner(tmp_path), 8.2e-6, text + ".option gmin=1e-12\n")
    with pytest.raises(SweepError):
        sweep.fixture_deck(corner(tmp_path), 8.2e-6, text.replace("tran 0.1u $&stop 0 0.5u uic", "tran 0.1u $&stop"))


# Figures

def test_known_shift_and_model_error():
    light = ideal()
    heavy = list(light)
    heavy[10] += 0.5e-3
    heavy[200] -= 0.8e-3
    model = list(light)
    model[5] += 0.03e-3
    model[250] -= 0.02e-3
    found = figures(sweep.report(cells(light), cells(model), cells(light, heavy), 8.2e-6))
    assert float(found["hold_us"]) == 8.2
    assert float(found["dnl_max_lsb"]) < 1e-3 and float(found["transfer_error_max_lsb"]) < 1e-3
    assert (float(found["shift_max_mv"]), found["shift_worst_code"]) == (pytest.approx(0.8, abs=1e-4), "200")
    assert float(found["shift_worst_signed_mv"]) == pytest.approx(-0.8, abs=1e-4)
    assert (float(found["model_error_max_mv"]), found["model_error_worst_code"]) == (pytest.approx(0.03, abs=1e-4), "5")
    assert float(found["model_error_worst_signed_mv"]) == pytest.approx(0.03, abs=1e-4)


def test_worst_is_found_in_either_order():
    light = ideal()
    heavy, model = list(light), list(light)
    heavy[10] -= 0.8e-3
    heavy[200] += 0.5e-3
    model[5] -= 0.02e-3
    model[250] += 0.03e-3
    found = figures(sweep.report(cells(light), cells(model), cells(light, heavy), 11e-6))
    assert found["shift_worst_code"] == "10" and float(found["shift_worst_signed_mv"]) == pytest.approx(-0.8, abs=1e-4)
    assert found["model_error_worst_code"] == "250"
    assert float(found["model_error_worst_signed_mv"]) == pytest.approx(0.03, abs=1e-4)


def test_model_error_reads_the_whole_circuit_and_shift_the_fixture():
    light = ideal()
    heavy = [level + 2e-3 for level in light]
    model = [level + 0.1e-3 for level in light]
    found = figures(sweep.report(cells(light), cells(model, heavy), cells(light, heavy), 8.2e-6))
    assert float(found["model_error_max_mv"]) == pytest.approx(0.1, abs=1e-4)
    assert float(found["shift_max_mv"]) == pytest.approx(2.0, abs=1e-4)

    fixture_offset = [level - 0.3e-3 for level in light]
    found = figures(sweep.report(cells(light), cells(light), cells(fixture_offset, light), 8.2e-6))
    assert float(found["model_error_max_mv"]) == 0
    assert float(found["shift_worst_signed_mv"]) == pytest.approx(0.3, abs=1e-4)
    assert float(found["dnl_max_lsb"]) < 1e-3 and float(found["transfer_error_max_lsb"]) < 1e-3


def test_raised_code_gives_its_dnl_and_transfer_error():
    light = ideal()
    light[100] += 0.5 * LSB
    found = figures(sweep.report(cells(light), cells(light), cells(ideal()), 8.2e-6))
    assert float(found["dnl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert float(found["transfer_error_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert found["transfer_error_worst_code"] == "100"


# Reading runs

def test_sweep_file_is_read(tmp_path):
    write_sweep(tmp_path / "sweep.txt", ideal())
    found = sweep.read_sweep(tmp_path / "sweep.txt")
    assert found["re"][255] == pytest.approx(VDD * 284 / 313) and found["vdd"] == [VDD] * 256
    assert set(found) == {"re", "vdd"}


@pytest.mark.parametrize("damage", ["missing code", "garbled", "no vdd column", "absent"])
def test_missing_or_garbled_sweep_fails(tmp_path, damage):
    path = tmp_path / "sweep.txt"
    write_sweep(path, ideal(), codes=range(255) if damage == "missing code" else range(256))
    text = path.read_text()
    if damage == "garbled":
        path.write_text(text.replace("e-01", "e-O1", 1))
    elif damage == "no vdd column":
        path.write_text(text.replace(" vdd", " supply"))
    elif damage == "absent":
        path.unlink()
    with pytest.raises(SweepError):
        sweep.read_sweep(path)


# The command

def environment(monkeypatch, tmp_path, corner_name="tt"):
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_CORNER", corner_name)):
        monkeypatch.setenv(name, str(value))


def fake_runs(monkeypatch, transistor_rows=range(256), fixture_rows=range(256)):
    """The block fit, the model and the transistor run replaced by known sweeps."""
    held = {}

    def run_model(corner, folder, parameters, osdi, cpu, hold=None):
        held["model"] = hold
        model = ideal()
        model[7] += 0.04e-3
        write_sweep(folder / "model" / "sweep.txt", model)

    def run_deck(folder, name, text, kit=True):
        if name == "fixture":
            held["fixture"] = re.search(r"^ *let when = \S+ \+ \(k \+ 1\) \* (\S+) -", text, re.MULTILINE).group(1)
            heavy = ideal()
            heavy[30] += 0.1e-3
            write_fixture(folder / name / "shift.txt", ideal(), heavy, codes=fixture_rows)
            return "", 2.0
        held["transistors"] = re.search(r"^\.param hold = (\S+)$", text, re.MULTILINE).group(1)
        light = ideal()
        light[30] -= 0.05e-3
        write_sweep(folder / name / "sweep.txt", light, codes=transistor_rows)
        return "", 1.0

    monkeypatch.setattr(sweep, "run_blocks", lambda corner, folder, cpu: parameters())
    monkeypatch.setattr(sweep, "compile_model", lambda folder: folder / "jerstat.osdi")
    monkeypatch.setattr(sweep, "run_model", run_model)
    monkeypatch.setattr(sweep, "run_deck", run_deck)
    return held


def test_command_prints_its_figures_and_time(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path, "ss_hot")
    held = fake_runs(monkeypatch)
    assert sweep.main([]) == 0
    out, err = capsys.readouterr()
    found = figures(out.splitlines())
    assert held == {"model": pytest.approx(11e-6), "fixture": "1.1e-05", "transistors": "11u"}
    assert float(found["model_error_max_mv"]) == pytest.approx(0.05, abs=1e-4)
    assert found["model_error_worst_code"] == "30"
    assert float(found["shift_max_mv"]) == pytest.approx(0.1, abs=1e-4)
    assert found["shift_worst_code"] == "30"
    assert float(found["n_total"]) == 313
    assert (tmp_path / "sweep.txt").is_file() and (tmp_path / "shift.txt").is_file()
    assert re.search(r"^sweep: fixture run 2\.00 s by rusage$", err, re.MULTILINE)
    assert re.search(r"^sweep: [0-9.]+ CPU seconds$", err, re.MULTILINE)


def test_command_fails_on_a_short_transistor_sweep(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    fake_runs(monkeypatch, transistor_rows=range(128))
    assert sweep.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_command_fails_on_a_short_fixture_run(tmp_path, monkeypatch, capsys):
    environment(monkeypatch, tmp_path)
    held = fake_runs(monkeypatch, fixture_rows=[code for code in range(256) if code != 200])
    assert sweep.main([]) != 0
    assert "=" not in capsys.readouterr().out
    assert "transistors" not in held


def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    fake_ngspice(binaries, "echo 'Error: no such model'\nexit 1\n")
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    environment(monkeypatch, tmp_path)
    assert sweep.main([]) != 0
    assert "=" not in capsys.readouterr().out


def test_missing_corner_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sweep.main([]) != 0
    assert "=" not in capsys.readouterr().out
