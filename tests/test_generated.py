"""The committed arrays and top level are what scripts/gen_arrays.py writes."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("gen_arrays", ROOT / "scripts" / "gen_arrays.py")
gen_arrays = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_arrays)


@pytest.mark.parametrize("name", ["string256", "dectree", "jerstat"])
def test_committed_file_is_generated(name):
    assert (ROOT / "spice" / f"{name}.spice").read_text() == getattr(gen_arrays, name)()
