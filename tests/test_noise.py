from pathlib import Path

import pytest

from jerstat.noise import NoiseError, group, main, read_densities

CASES = Path(__file__).resolve().parent / "cases"


def test_blocks_sum_in_squares():
    total, blocks = group(read_densities(CASES / "noise_two_blocks.txt"))
    assert total == pytest.approx(70.72e-9, rel=1e-3)
    assert blocks["xota"] == pytest.approx(50e-9, rel=1e-4)
    assert blocks["xstring"] == pytest.approx(50e-9, rel=1e-4)
    assert blocks["bench"] == pytest.approx(1e-9, rel=1e-4)
    assert set(blocks) == {"xota", "xstring", "bench"}


def test_printed_in_nanovolts(capsys):
    assert main([str(CASES / "noise_two_blocks.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vn_xota_nv"]) == pytest.approx(50.0, abs=0.01)
    assert float(printed["vn_bench_nv"]) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("name", ["noise_absent.txt", "noise_wrong_total.txt", "noise_no_total.txt",
                                  "noise_garbled.txt", "noise_negative.txt"])
def test_bad_input_fails(name, capsys):
    with pytest.raises(NoiseError):
        group(read_densities(CASES / name))
    assert main([str(CASES / name)]) == 1
    assert "vn_" not in capsys.readouterr().out


def test_dac_core_split_into_string_and_tree():
    total, blocks = group(read_densities(CASES / "noise_dac_parts.txt"))
    assert blocks["string"] == pytest.approx(50e-9, rel=1e-4)
    assert blocks["tree"] == pytest.approx(10e-9, rel=1e-4)
    assert blocks["xota"] == pytest.approx(2e-9, rel=1e-4)
    assert "xdac" not in blocks
