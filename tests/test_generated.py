"""The committed DAC core and top levels are what scripts/gen_arrays.py writes."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("gen_arrays", ROOT / "scripts" / "gen_arrays.py")
gen_arrays = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_arrays)


@pytest.mark.parametrize("name", ["dac", "jerstat", "jerstat_probed"])
def test_committed_file_is_generated(name):
    assert (ROOT / "spice" / f"{name}.spice").read_text() == getattr(gen_arrays, name)()


def test_dac_has_every_unit_and_gate():
    text = gen_arrays.dac()
    assert sum(line.startswith("xu") for line in text.splitlines()) == 313
    muxes = [line for line in text.splitlines() if line.startswith("xm")]
    assert len(muxes) == 255
    assert sum(line.split()[-1] == "dac_mux0" for line in muxes) == 128
    assert [line for line in muxes if line.split()[-2] == "vdac"] == [muxes[-1]]
