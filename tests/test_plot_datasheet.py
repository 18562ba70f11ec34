"""The datasheet plots take their figures from known runs, and refuse a missing or garbled one."""

import atexit
import importlib.util
import math
import shutil
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plot_datasheet = load("plot_datasheet", ROOT / "scripts" / "plot_datasheet.py")

# The run folders of known answer are written afresh by their generator rather than committed,
# because they hold whole waveforms.
CASES = Path(tempfile.mkdtemp(prefix="datasheet_cases_"))
atexit.register(shutil.rmtree, CASES, ignore_errors=True)
load("make_datasheet_cases", ROOT / "tests" / "cases" / "make_datasheet_cases.py").main(CASES)


def every_case():
    return ["--sweep", str(CASES / "sweep"), "--step", str(CASES / "step"),
            "--loop-gain", str(CASES / "loop_gain"), "--electrode", str(CASES / "electrode"),
            "--noise", str(CASES / "noise")]


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_transfer_error_and_the_fixtures_shift():
    transfer = plot_datasheet.read_transfer(CASES / "sweep")
    assert plot_datasheet.worst(transfer.error_lsb(transfer.re)) == (100, pytest.approx(0.25, abs=1e-6))
    assert plot_datasheet.worst(transfer.shift_mv) == (200, pytest.approx(-0.5 * 1800 / 313, abs=1e-6))
    assert transfer.run.conditions == "tt, 1.8 V, 27 C"
    assert transfer.run.figure("dnl_max_lsb") == 0.25


def test_worst_step_edge_and_its_band():
    step = plot_datasheet.read_step(CASES / "step")
    assert (step.cell, step.edge_us, step.codes) == ("6000", 200, (255, 239))
    assert step.settle_us == pytest.approx(2 * math.log(32), abs=1e-4)
    assert step.lsb == pytest.approx(1.62 / 313)
    assert step.last_exit_us() == pytest.approx(step.settle_us, abs=0.01)
    assert step.run.conditions == "ss, 1.62 V, 125 C, res high, cap high"


def test_loop_gain_takes_the_smallest_margin():
    loop = plot_datasheet.read_loop_gain(CASES / "loop_gain")
    assert (loop.cell, loop.code) == ("1", 128)
    assert loop.pm_deg == pytest.approx(65.5365)
    assert loop.fu_khz == pytest.approx(91.018)
    crossing = plot_datasheet.unity_crossing(loop.frequency, loop.magnitude)
    assert crossing / 1000 == pytest.approx(91.018, rel=0.005)


def test_electrode_points_by_resistance():
    electrode = plot_datasheet.read_electrode(CASES / "electrode")
    assert electrode.resistances() == [54, 1000]
    assert electrode.points[1000][10000] == (21.25, 110.0)
    assert sorted(electrode.points[54]) == [100, 432, 10000]
    assert plot_datasheet.capacitance_at_limit(electrode.points[54]) is None
    # 50 deg at 432 pF and 64 deg at 100 pF, so 55 deg lies 9/14 of the way in log C
    assert plot_datasheet.capacitance_at_limit(electrode.points[1000]) == pytest.approx(
        100 * 4.32 ** (9 / 14), rel=1e-6)


def test_noise_at_1k_and_blocks():
    noise = plot_datasheet.read_noise(CASES / "noise")
    assert noise.at_1k_nv == pytest.approx(141.42)
    assert noise.density_nv[30] == pytest.approx(141.42, abs=0.01)
    assert noise.blocks == {"ota": 120.0, "string": 40.0}


def test_every_plot_and_the_summary(tmp_path, capsys):
    summary = tmp_path / "summary.txt"
    argv = every_case() + ["--doc", str(tmp_path), "--summary", str(summary), "--run", "the test cases"]
    assert plot_datasheet.main(argv) == 0
    names = ["transfer_tt.png", "step_ss_hot.png", "loop_gain_ss_cold.png", "noise_density.png",
             "phase_margin_cdl_tt.png"]
    for name in names:
        assert png_size(tmp_path / name) == (600, 400)
    printed = capsys.readouterr().out
    assert f"step_ss_hot.png from {CASES / 'step' / 'spec' / 'step' / 'ss_hot'}" in printed
    text = summary.read_text()
    assert "largest RE move from the 5 Mohm to the 6 kohm cell -2.8754 mV at code 200" in text
    assert "worst 16-LSB step 6.93 us" in text and "code 255 to 239 into the 6 kohm cell" in text
    assert "smallest phase margin 65.5 deg at code 128 into the 5 Mohm cell" in text
    assert "signoff sim plots/plots.toml electrode --corner tt --samples 0" in text
    assert "RE noise at 1 kHz 141.4 nV/rtHz" in text
    assert "OTA extracted from its layout (capacitance only) and every other block as a schematic (dac)" in text


@pytest.mark.parametrize("option, case", [
    ("--sweep", "sweep_unfinished"),
    ("--sweep", "sweep_no_shift"),
    ("--step", "step_missing"),
    ("--step", "step_garbled"),
    ("--step", "step_disagrees"),
    ("--step", "nothing_here"),
    ("--loop-gain", "loop_gain_unregulated"),
])
def test_bad_run_draws_nothing(option, case, tmp_path, capsys):
    argv = every_case()
    argv[argv.index(option) + 1] = str(CASES / case)
    assert plot_datasheet.main(argv + ["--doc", str(tmp_path / "doc"), "--summary", str(tmp_path / "summary.txt")]) == 1
    assert "plot_datasheet:" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists() and not (tmp_path / "summary.txt").exists()
