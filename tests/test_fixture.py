"""The fixture's source resistance and taps."""

import pytest

from jerstat.fixture import source_ohms, tap_volts


def test_source_is_the_string_at_mid_scale_plus_the_worst_path():
    # 90 kohm x 157 x 156 / 313^2 plus 5.09 kohm
    assert source_ohms("tt") == pytest.approx(27_590, abs=5)


def test_unknown_corner_takes_the_slowest_source():
    assert source_ohms("ff_hot_low_vdd") == pytest.approx(106_600 * 0.25 + 23_770, rel=1e-3)
    assert source_ohms("ff_hot_low_vdd") > max(source_ohms(corner) for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"))


def test_taps_span_the_range():
    assert tap_volts(1.62, 0) == pytest.approx(0.150, abs=1e-3)
    assert tap_volts(1.62, 255) == pytest.approx(1.470, abs=1e-3)
