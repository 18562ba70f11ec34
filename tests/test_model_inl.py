import math
import random
from pathlib import Path

import pytest

from jerstat.model_inl import (DrawError, draw, inl_of, model_card, model_defaults, percentile, tap_errors,
                               unit_sigma)

ROOT = Path(__file__).resolve().parent.parent
DEFAULTS = {"n_low": 29.0, "n_total": 313.0, "vos_p": 0.0, "vos_n": 0.0}


def test_unit_sigma_from_the_drawn_unit():
    line = "xr top bottom vss sky130_fd_pr__res_high_po w=1.41 l=2.8\n"
    # 702 ohm of body over l + 0.247 um and 221 ohm of head over w + 0.156 um: 0.757 % and 1.205 %
    assert unit_sigma(line, head_pct_um=0) == pytest.approx(0.0206 / math.sqrt(1.41 * 3.047) * 702.27 / 923.14,
                                                            rel=1e-4)
    assert unit_sigma(line) == pytest.approx(0.014225, rel=1e-3)
    # the core's unit, 5.73 by 3.78 um: 0.352 % and 0.532 %
    assert unit_sigma((ROOT / "spice" / "dac.spice").read_text()) == pytest.approx(0.006314, rel=1e-3)
    with pytest.raises(DrawError):
        unit_sigma("no unit here\n")


def test_equal_units_have_no_tap_error():
    assert max(abs(error) for error in tap_errors([1.0] * 313, 29, 313)) < 1e-9


def test_one_long_unit_below_tap_zero():
    units = [1.0] * 313
    units[0] = 2.0
    errors = tap_errors(units, 29, 313)
    # 30 of 314 units below tap 0, against 29 of 313
    assert errors[0] == pytest.approx(30 / 314 * 313 - 29)
    assert errors[255] == pytest.approx(285 / 314 * 313 - 284)


def test_tap_errors_need_every_unit():
    with pytest.raises(DrawError):
        tap_errors([1.0] * 312, 29, 313)


def test_draws_repeat_for_a_seed():
    first = draw(random.Random(5), 0.01, DEFAULTS)
    second = draw(random.Random(5), 0.01, DEFAULTS)
    assert first == second
    assert draw(random.Random(6), 0.01, DEFAULTS) != first


def test_card_sets_every_tap():
    sample = {"vos_p": 1e-3, "vos_n": -2e-3, "tap_errors": [0.01 * code for code in range(256)]}
    card = model_card("draw3", sample)
    assert card.startswith(".model draw3 jerstat")
    assert "vos_p=0.001 " in card and "vos_n=-0.002 " in card
    assert "tap_error_255=2.55" in card
    assert all(line.startswith("+ ") for line in card.splitlines()[1:])


def test_inl_of_a_bow():
    levels = [1.8 * (29 + code) / 313 + 0.8 * 1.8 / 313 * math.sin(math.pi * code / 255) for code in range(256)]
    assert inl_of(levels) == pytest.approx(0.8, abs=1e-3)


def test_nearest_rank_percentile():
    values = list(range(1, 1001))
    assert percentile(values, 0.99) == 990
    assert percentile(values, 1.0) == 1000


def test_model_defaults_read_from_the_source():
    defaults = model_defaults((ROOT / "model" / "jerstat.va").read_text())
    assert 28 < defaults["n_low"] < 30 and 312 < defaults["n_total"] < 314
    assert "vos_p" in defaults and "vos_n" in defaults
