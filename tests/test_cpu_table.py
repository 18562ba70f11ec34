"""The CPU table sums each bench's ngspice times and refuses a run without them."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "cpu" / "jerstat"

spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def test_known_sums(capsys):
    assert cpu_table.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| jerstat: sweep | 2 | 3.0 |" in lines
    assert "| jerstat: power (fault slip) | 1 | 0.5 |" in lines
    assert "| jerstat: DRC, LVS and extraction | 1 | 0.2 |" in lines
    assert lines[-1] == "| total | 4 | 3.7 |"


def test_run_without_time_fails(tmp_path):
    copy = tmp_path / "jerstat"
    shutil.copytree(CASE, copy)
    (copy / "spec" / "sweep" / "tt" / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(cpu_table.CpuError):
        cpu_table.bench_times(copy)
    assert cpu_table.main([str(copy)]) == 1


def test_unfinished_run_fails(tmp_path):
    assert cpu_table.main([str(tmp_path)]) == 1


def test_command_bench_time_is_its_printed_sum(tmp_path, capsys):
    copy = tmp_path / "jerstat"
    shutil.copytree(CASE, copy)
    run = copy / "spec" / "model_fit" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("transfer_error_max_lsb = 0.0150\ncpu_total_s = 90.00\n")
    assert cpu_table.main([str(copy)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| jerstat: model_fit | 1 | 1.5 |" in lines
    assert lines[-1] == "| total | 5 | 5.2 |"
    (run / "command.log").write_text("model_fit: string run: no figure tap_low\n")
    assert cpu_table.main([str(copy)]) == 1
