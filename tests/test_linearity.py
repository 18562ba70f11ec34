import math
from pathlib import Path

import pytest

from jerstat.linearity import Linearity, SweepError, analyse, main, read_sweep

CASES = Path(__file__).resolve().parent / "cases"


def result_of(name):
    return analyse(*read_sweep(CASES / name))


def worst(values):
    return Linearity.worst(values)


def test_ideal_ramp_is_zero():
    result = result_of("ideal.sweep")
    for values in (result.dnl, result.inl, result.transfer):
        assert abs(worst(values)[1]) < 1e-5


def test_raised_code_gives_half_lsb_both_sides():
    result = result_of("raised_100.sweep")
    assert result.dnl[100] == pytest.approx(0.5, abs=1e-4)
    assert result.dnl[101] == pytest.approx(-0.5, abs=1e-4)
    assert result.inl[100] == pytest.approx(0.5, abs=1e-4)
    assert worst(result.inl) == (100, pytest.approx(0.5, abs=1e-4))
    assert worst(result.transfer)[1] == pytest.approx(0.5, abs=1e-4)
    assert abs(result.dnl[99]) < 1e-4 and abs(result.dnl[102]) < 1e-4


def test_bow_has_known_endpoint_inl():
    result = result_of("bow_0p8.sweep")
    code, value = worst(result.inl)
    assert code in (127, 128)
    assert value == pytest.approx(0.8, abs=1e-3)
    assert abs(worst(result.dnl)[1]) == pytest.approx(0.8 * math.pi / 255, rel=0.02)


@pytest.mark.parametrize("name, code", [("worst_early.sweep", 40), ("worst_late.sweep", 180)])
def test_larger_dnl_and_inl_win_in_either_order(name, code):
    result = result_of(name)
    assert worst(result.dnl) == (code, pytest.approx(0.45, abs=1e-4))
    assert worst(result.inl) == (code, pytest.approx(0.45, abs=1e-4))


@pytest.mark.parametrize("name, code", [("inl_negative_early.sweep", 40), ("inl_negative_late.sweep", 180)])
def test_larger_negative_inl_wins_in_either_order(name, code):
    result = result_of(name)
    assert worst(result.inl) == (code, pytest.approx(-0.6, abs=1e-4))


def test_wrong_supply_shows_in_transfer_not_in_linearity():
    result = result_of("half_supply.sweep")
    assert abs(worst(result.dnl)[1]) < 1e-5
    assert worst(result.transfer) == (255, pytest.approx(-142.0, abs=1e-3))


def test_falling_transfer_reads_as_dnl_minus_two():
    result = result_of("falling.sweep")
    assert result.dnl[1] == pytest.approx(-2.0, abs=1e-6)
    assert worst(result.dnl)[1] == pytest.approx(-2.0, abs=1e-6)


def test_printed_figures(capsys):
    assert main([str(CASES / "raised_100.sweep")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert float(printed["inl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert printed["inl_worst_code"] == "100"


@pytest.mark.parametrize("name", ["absent.sweep", "short.sweep", "repeated_code.sweep", "garbled.sweep",
                                  "no_vdd_column.sweep", "cut_line.sweep"])
def test_bad_input_fails(name, capsys):
    with pytest.raises(SweepError):
        read_sweep(CASES / name)
    assert main([str(CASES / name)]) == 1
    assert "dnl_max_lsb" not in capsys.readouterr().out


def test_core_sweep_reads_its_vdac_column(tmp_path, capsys):
    lines = (CASES / "raised_100.sweep").read_text().splitlines()
    header = next(k for k, line in enumerate(lines) if not line.startswith("#"))
    assert lines[header].split() == ["v-sweep", "code", "re", "vdd"]
    core = tmp_path / "core.txt"
    rows = [" ".join(line.split()[1:]) for line in lines[header + 1:]]
    core.write_text("\n".join(["code vdac vdd"] + rows) + "\n")
    assert main([str(core), "--column", "vdac"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.5, abs=1e-3)
    assert printed["inl_worst_code"] == "100"
    assert main([str(core)]) == 1
