import math
import os
import re
import stat
from dataclasses import fields
from pathlib import Path

import pytest

from jerstat import model_fit
from jerstat.model_fit import FitError, Parameters, end_offsets, fit_crossover, fit_string, transfer_errors
from jerstat.spice_run import RunError, read_columns, read_figures

ROOT = Path(__file__).resolve().parent.parent


def threshold(x, width):
    return 0.5 * (1 + math.tanh(x / width))


# String

def test_string_of_the_design():
    vdd = 1.8
    assert fit_string(vdd * 29 / 313, vdd * 284 / 313, vdd) == (pytest.approx(29), pytest.approx(313))


def test_string_two_units_short_at_the_bottom():
    vdd = 1.62
    n_low, n_total = fit_string(vdd * 27 / 311, vdd * 282 / 311, vdd)
    assert n_low == pytest.approx(27) and n_total == pytest.approx(311)


def test_swapped_taps_fail():
    with pytest.raises(FitError):
        fit_string(1.633, 0.167, 1.8)


# Crossover

def synthetic_ramp(n_on, n_width, p_off, p_width, share_mid, supply=1.8):
    """Pair currents whose normalised share follows the model's own crossover."""
    common = [0.15 + index * 0.002 for index in range(int((supply - 0.3) / 0.002) + 1)]
    n_current, p_current = [], []
    for level in common:
        share = threshold(level - n_on, n_width) * (1 - (1 - share_mid) * threshold(supply - p_off - level, p_width))
        n_current.append(2e-6 * share)
        p_current.append(3e-6 * (1 - share))
    return common, n_current, p_current


def test_crossover_known_answer():
    truth = {"n_on": 0.50, "n_width": 0.045, "p_off": 0.45, "p_width": 0.06, "share_mid": 0.45}
    found = fit_crossover(*synthetic_ramp(**truth), supply=1.8)
    assert found["n_on"] == pytest.approx(0.50, abs=0.003)
    assert found["p_off"] == pytest.approx(0.45, abs=0.003)
    assert found["n_width"] == pytest.approx(0.045, rel=0.05)
    assert found["p_width"] == pytest.approx(0.06, rel=0.05)
    assert found["share_mid"] == pytest.approx(0.45, abs=0.01)


def test_crossover_partly_beyond_the_ramp():
    # the p-pair is only half off at the top of the ramp, as at ff_hot
    truth = {"n_on": 0.45, "n_width": 0.05, "p_off": 0.20, "p_width": 0.08, "share_mid": 0.45}
    common, n_current, p_current = synthetic_ramp(**truth)
    found = fit_crossover(common, n_current, p_current, supply=1.8)
    assert found["p_off"] == pytest.approx(0.20, abs=0.01)
    assert found["p_width"] == pytest.approx(0.08, rel=0.1)
    assert found["n_on"] == pytest.approx(0.45, abs=0.003)


def test_no_crossover_fails():
    common, n_current, p_current = synthetic_ramp(0.5, 0.045, 0.45, 0.06, 0.45)
    with pytest.raises(FitError):
        fit_crossover(common[250:450], n_current[250:450], p_current[250:450], supply=1.8)


def test_pair_offsets_from_the_end_codes():
    vos_p, vos_n = 1.5e-3, -0.5e-3
    share_low, share_high = 0.0, 0.77
    vos_low = (1 - share_low) * vos_p + share_low * vos_n
    vos_high = (1 - share_high) * vos_p + share_high * vos_n
    assert end_offsets(vos_low, vos_high, share_low, share_high) == (pytest.approx(vos_p), pytest.approx(vos_n))
    assert end_offsets(vos_p, vos_n, 0.0, 1.0) == (pytest.approx(vos_p), pytest.approx(vos_n))
    with pytest.raises(FitError):
        end_offsets(vos_p, vos_n, 0.1, 0.2)


# Transfer error

def test_transfer_error_sign_and_scale():
    vdd = [1.8] * 256
    re_ideal = [1.8 * (29 + code) / 313 for code in range(256)]
    raised = list(re_ideal)
    raised[0] += 1.8 / 313
    raised[255] -= 0.5 * 1.8 / 313
    errors = transfer_errors(raised, vdd)
    assert errors[0] == pytest.approx(1.0)
    assert errors[255] == pytest.approx(-0.5)
    assert model_fit.worst(errors) == (0, pytest.approx(1.0))


def test_short_string_gives_its_error_at_code_zero():
    vdd = [1.8] * 256
    levels = [1.8 * (27 + code) / 311 for code in range(256)]
    assert transfer_errors(levels, vdd)[0] == pytest.approx(313 * 27 / 311 - 29)


# Reading runs

def test_figures_are_read_and_checked():
    log = "noise\ntap_low = 1.6677915746e-01\nsupply = 1.8000000000e+00\n"
    assert read_figures(log, ("tap_low", "supply")) == {"tap_low": pytest.approx(0.16677915746), "supply": 1.8}
    with pytest.raises(RunError):
        read_figures(log, ("tap_low", "tap_high"))
    with pytest.raises(RunError):
        read_figures("tap_low = 1.6e-01x\n", ("tap_low",))
    with pytest.raises(RunError):
        read_figures("tap_low = nan\n", ("tap_low",))


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "sweep.txt"
    table.write_text(" code re vdd\n 0 0.16 1.8\n 1 0.17\n")
    with pytest.raises(RunError):
        read_columns(table, ("code", "re", "vdd"))
    table.write_text(" code re vdd\n 0 0.16 1.8\n 1 abc 1.8\n")
    with pytest.raises(RunError):
        read_columns(table, ("code", "re", "vdd"))


# The model and its card

def test_card_carries_every_parameter_of_the_model():
    source = (ROOT / "model" / "jerstat.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", source))
    names = {field.name for field in fields(Parameters)}
    assert names <= declared
    card = Parameters(**{name: 1.0 for name in names}).model_card()
    assert card.startswith(".model jerstat_model jerstat ")
    assert all(f" {name}=1" in card for name in names)


def test_tap_error_files_are_generated():
    import importlib.util
    spec = importlib.util.spec_from_file_location("gen_tap_error", ROOT / "scripts" / "gen_tap_error.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "model" / "tap_error_parameters.vams").read_text() == generator.parameters()
    assert (ROOT / "model" / "tap_error_sum.vams").read_text() == generator.summed()


# A failed or silent simulation fails the bench and prints no figure

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def run_main_with(tmp_path, monkeypatch, capsys, body):
    binaries = tmp_path / "bin"
    binaries.mkdir()
    fake_ngspice(binaries, body)
    monkeypatch.setenv("PATH", f"{binaries}{os.pathsep}{os.environ['PATH']}")
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_VDD", "1.8"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    status = model_fit.main([])
    return status, capsys.readouterr().out


def test_failed_simulation_exits_non_zero(tmp_path, monkeypatch, capsys):
    status, out = run_main_with(tmp_path, monkeypatch, capsys, "echo 'Error: no such model'\nexit 1\n")
    assert status != 0
    assert "=" not in out


def test_run_without_its_figures_exits_non_zero(tmp_path, monkeypatch, capsys):
    body = "echo 'tap_low = 0.1667'\necho 'Total elapsed time (seconds) = 0.1'\nexit 0\n"
    status, out = run_main_with(tmp_path, monkeypatch, capsys, body)
    assert status != 0
    assert "=" not in out


def test_missing_corner_exits_non_zero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_fit.main([]) != 0
    assert "=" not in capsys.readouterr().out
