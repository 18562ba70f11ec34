"""The crossings table reads each run's figures and marks the ones that miss their row."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

CONFIGS = [ROOT / "signoff" / "jerstat.limits.toml", ROOT / "signoff" / "jerstat.toml", ROOT / "signoff" / "ota.toml"]


def test_figures_and_misses():
    table = crossings_table.runs([CASES])
    assert table[("stability", "ss_cold_low_rc")]["pm_min_deg"] == pytest.approx(50.5549)
    text = crossings_table.render(table, crossings_table.limits(CONFIGS))
    rows = {tuple(cell.strip() for cell in line.split("|")[1:3]): line for line in text.splitlines()[2:]}
    assert "50.55 (missed)" in rows[("stability", "pm_min_deg")]
    assert "4.272 |" in rows[("settle", "t_settle_us")] and "missed" not in rows[("settle", "t_settle_us")]


def test_command_bench_and_the_ota_rows():
    table = crossings_table.runs([CASES])
    assert table[("sweep", "ff_hot_low_vdd")]["shift_max_mv"] == pytest.approx(2.41)
    text = crossings_table.render(table, crossings_table.limits(CONFIGS))
    rows = {tuple(cell.strip() for cell in line.split("|")[1:3]): line for line in text.splitlines()[2:]}
    assert "2.41 (missed)" in rows[("sweep", "shift_max_mv")]
    assert "0.0121 |" in rows[("sweep", "dnl_max_lsb")]
    assert "at least 100 mV" in rows[("cmsweep", "overlap_mv")] and "95.5 (missed)" in rows[("cmsweep", "overlap_mv")]


def test_empty_figure_is_no_value_not_zero():
    text = crossings_table.render(crossings_table.runs([CASES]), crossings_table.limits(CONFIGS))
    settle = next(line for line in text.splitlines() if line.startswith("| settle | t_settle_us"))
    assert settle.split("|")[4].strip() == "no value"


def test_missing_run_folder_fails(tmp_path):
    assert crossings_table.main([str(tmp_path / "nothing"), "--run", "a test"]) == 1


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "settle" / "tt").mkdir(parents=True)
    with pytest.raises(crossings_table.TableError):
        crossings_table.runs([tmp_path])
