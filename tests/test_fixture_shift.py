from pathlib import Path

import pytest

from jerstat import sweep
from jerstat.linearity import SweepError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def shift_figures(name):
    loaded = sweep.read_fixture(CASES / name)
    ideal = [VDD * (29 + code) / 313 for code in range(256)]
    whole = {"re": ideal, "vdd": [VDD] * 256}
    return dict(line.split(" = ") for line in sweep.report(whole, whole, loaded, 8.2e-6))


def test_flat_fixture_has_no_shift():
    loaded = sweep.read_fixture(CASES / "fixture_flat.shift")
    assert loaded["re"] == loaded["re_6k"]
    assert loaded["re"][0] == pytest.approx(VDD * 29 / 313) and loaded["re"][255] == pytest.approx(VDD * 284 / 313)
    assert loaded["vdd"] == [VDD] * 256
    assert float(shift_figures("fixture_flat.shift")["shift_max_mv"]) < 1e-6


def test_sag_late_gives_its_code_and_sign():
    found = shift_figures("fixture_sag_late.shift")
    assert float(found["shift_max_mv"]) == pytest.approx(0.8, abs=1e-6)
    assert found["shift_worst_code"] == "200"
    assert float(found["shift_worst_signed_mv"]) == pytest.approx(-0.8, abs=1e-6)


def test_sag_early_gives_its_code_and_sign():
    found = shift_figures("fixture_sag_early.shift")
    assert float(found["shift_max_mv"]) == pytest.approx(0.8, abs=1e-6)
    assert found["shift_worst_code"] == "10"
    assert float(found["shift_worst_signed_mv"]) == pytest.approx(-0.8, abs=1e-6)


def test_smaller_move_is_kept_with_its_sign():
    loaded = sweep.read_fixture(CASES / "fixture_sag_late.shift")
    moves = sweep.millivolts_apart(loaded["re_6k"], loaded["re"])
    assert moves[10] == pytest.approx(0.5, abs=1e-6) and moves[200] == pytest.approx(-0.8, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("fixture_missing_77.shift", "codes missing, first 77"),
    ("fixture_garbled.shift", "not a number"),
    ("fixture_cut.shift", "fields"),
    ("fixture_no_6k.shift", "no column re_6k"),
    ("fixture_absent.shift", "no such file"),
])
def test_missing_or_garbled_fixture_file_fails(name, message):
    with pytest.raises(SweepError, match=message):
        sweep.read_fixture(CASES / name)


def test_whole_circuit_file_is_not_a_fixture_file():
    with pytest.raises(SweepError, match="no column re_6k"):
        sweep.read_fixture(CASES / "ideal.sweep")
