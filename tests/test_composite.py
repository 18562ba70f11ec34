from pathlib import Path

import pytest

from jerstat.composite import (CHECKS, GRID, CompositeError, composite, interpolate, main, read_loop,
                               read_taps)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
LSB = VDD / 313


def figures_of(loop, taps="composite_ideal.taps"):
    return composite(*read_taps(CASES / taps), read_loop(CASES / loop))


def printed(capsys, *arguments):
    assert main([str(CASES / name) if not name.startswith("-") else name for name in arguments]) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if " = " in line)


def endpoint_inl(offsets_mv):
    """INL of ideal taps plus an offset in mV per code, by the endpoint fit."""
    re = [VDD * (29 + code) / 313 + offsets_mv[code] * 1e-3 for code in range(256)]
    step = (re[255] - re[0]) / 255
    return [(re[code] - re[0] - code * step) / step for code in range(256)]


# grid

def test_grid_has_the_bench_codes():
    assert len(GRID) == 32
    assert {0, 255} <= set(GRID)
    assert set(range(44, 77, 4)) <= set(GRID) and set(range(200, 237, 4)) <= set(GRID)
    assert {8 + 16 * n for n in range(16)} <= set(GRID)
    assert max(after - before for before, after in zip(GRID, GRID[1:])) == 16
    assert not set(CHECKS) & set(GRID)


def test_interpolation_is_linear_in_tap_voltage_not_code():
    taps = [0.0, 1.0, 4.0]
    assert interpolate(taps, {0: 0.0, 2: 1.0}, [0, 2], 1) == pytest.approx(0.25)
    assert interpolate(taps, {0: 0.0, 2: 1.0}, [0, 2], 2) == 1.0


# known answers

def test_zero_offset_gives_zero_everywhere(capsys):
    values = printed(capsys, "composite_ideal.taps", "composite_zero.loop")
    for name in ("inl_max_lsb", "vos_low_mv", "vos_high_mv", "interp_error_max_lsb", "offset_step_mv"):
        assert abs(float(values[name])) < 1e-4


def test_constant_offset_moves_both_ends_but_not_inl(capsys):
    values = printed(capsys, "composite_ideal.taps", "composite_constant.loop")
    assert float(values["vos_low_mv"]) == pytest.approx(2.0, abs=1e-4)
    assert float(values["vos_high_mv"]) == pytest.approx(2.0, abs=1e-4)
    assert float(values["inl_max_lsb"]) < 1e-4


def test_offsets_keep_their_sign_at_each_end(capsys):
    values = printed(capsys, "composite_ideal.taps", "composite_ends.loop")
    assert float(values["vos_low_mv"]) == pytest.approx(-1.5, abs=1e-4)
    assert float(values["vos_high_mv"]) == pytest.approx(2.5, abs=1e-4)
    assert float(values["offset_step_mv"]) == pytest.approx(4.0, abs=1e-4)
    assert float(values["inl_max_lsb"]) < 1e-4


@pytest.mark.parametrize("name, low, high, inl_72", [("composite_regions.loop", -1.0, 3.0, 0.4978),
                                                     ("composite_regions_falling.loop", 3.0, -1.0, -0.5006)])
def test_offset_step_between_regions_gives_known_inl(name, low, high, inl_72):
    offsets = [low + (high - low) * min(max(code - 56, 0), 16) / 16 for code in range(256)]
    result = figures_of(name)
    assert result["inl"] == pytest.approx(endpoint_inl(offsets), abs=1e-6)
    assert result["inl"][72] == pytest.approx(inl_72, abs=1e-3)


@pytest.mark.parametrize("name, code, value", [("composite_bump_early.loop", 60, 3e-3 / LSB),
                                               ("composite_bump_late.loop", 220, -3e-3 / LSB)])
def test_larger_inl_wins_in_either_order(capsys, name, code, value):
    values = printed(capsys, "composite_ideal.taps", name)
    assert int(values["inl_worst_code"]) == code
    assert float(values["inl_worst_signed_lsb"]) == pytest.approx(value, abs=1e-3)
    assert float(values["inl_max_lsb"]) == pytest.approx(abs(value), abs=1e-3)
    assert float(values["interp_error_max_lsb"]) < 1e-4


@pytest.mark.parametrize("name, code, value", [("composite_step_early.loop", 60, 1.0),
                                               ("composite_step_late.loop", 212, -1.0)])
def test_larger_grid_step_wins_in_either_order(capsys, name, code, value):
    values = printed(capsys, "composite_ideal.taps", name)
    assert int(values["offset_grid_step_code"]) == code
    assert float(values["offset_grid_step_max_mv"]) == pytest.approx(value, abs=1e-4)


@pytest.mark.parametrize("name, code, value", [("composite_miss_early.loop", 66, 0.02),
                                               ("composite_miss_late.loop", 226, -0.03)])
def test_larger_interpolation_miss_wins_in_either_order(capsys, name, code, value):
    values = printed(capsys, "composite_ideal.taps", name)
    assert int(values["interp_worst_code"]) == code
    assert float(values["interp_worst_signed_lsb"]) == pytest.approx(value, abs=1e-4)
    assert float(values["interp_error_max_lsb"]) == pytest.approx(abs(value), abs=1e-4)
    assert float(values["inl_max_lsb"]) < 1e-4


def test_check_codes_stay_out_of_the_composite():
    result = figures_of("composite_check_ignored.loop")
    assert max(abs(value) for value in result["inl"]) < 1e-6
    assert result["misses"][54] == pytest.approx(0.5, abs=1e-6)


# against a full loop of the fixture, and against a whole-circuit sweep

def compared(capsys, option, other):
    assert main([str(CASES / "composite_ideal.taps"), str(CASES / "composite_zero.loop"),
                 option, str(CASES / other)]) == 0
    out = capsys.readouterr().out.splitlines()
    return out, dict(line.split(" = ") for line in out if " = " in line)


@pytest.mark.parametrize("option, other", [("--full", "composite_zero.full"), ("--sweep", "composite_zero.sweep")])
def test_composite_against_identical_transfer(capsys, option, other):
    out, values = compared(capsys, option, other)
    assert float(values["inl_difference_max_lsb"]) < 1e-4
    assert float(values["re_difference_max_lsb"]) < 1e-4
    assert float(values["grid_re_difference_max_lsb"]) < 1e-4
    rows = [line for line in out if " = " not in line]
    assert len(rows) == 257 and rows[0].split()[2] == f"{option[2:]}_inl_lsb"


@pytest.mark.parametrize("option, against", [("--full", "full"), ("--sweep", "sweep")])
@pytest.mark.parametrize("name, code, value", [("composite_raised_100", 100, -0.5),
                                               ("composite_worst_early", 40, -0.45),
                                               ("composite_worst_late", 180, -0.45)])
def test_difference_per_code(capsys, option, against, name, code, value):
    out, values = compared(capsys, option, f"{name}.{against}")
    assert int(values["inl_difference_worst_code"]) == code
    assert float(values["inl_difference_worst_signed_lsb"]) == pytest.approx(value, abs=1e-3)
    assert float(values["re_difference_worst_signed_lsb"]) == pytest.approx(value, abs=1e-3)
    assert float(values[f"{against}_inl_max_lsb"]) == pytest.approx(-value, abs=1e-3)
    row = next(line.split() for line in out if line.startswith(f"{code} "))
    assert float(row[3]) == pytest.approx(value, abs=1e-3)


@pytest.mark.parametrize("full, code, value", [("composite_grid_early.full", 40, -0.3),
                                               ("composite_grid_late.full", 200, 0.3)])
def test_largest_grid_difference_in_either_order(capsys, full, code, value):
    _, values = compared(capsys, "--full", full)
    assert int(values["grid_re_difference_worst_code"]) == code
    assert float(values["grid_re_difference_max_lsb"]) == pytest.approx(abs(value), abs=1e-4)
    assert int(values["re_difference_worst_code"]) == 100


# samples for the full loop

@pytest.mark.parametrize("folder, seeds", [("composite_steps_run", "2 4 3"),
                                           ("composite_steps_run_flipped", "4 2 3")])
def test_largest_steps_by_size_either_sign(capsys, folder, seeds):
    assert main(["--largest-steps", str(CASES / folder)]) == 0
    assert capsys.readouterr().out.strip() == seeds


@pytest.mark.parametrize("folder", ["composite_steps_run_missing", "composite_absent_run"])
def test_largest_steps_needs_every_sample(capsys, folder):
    assert main(["--largest-steps", str(CASES / folder)]) == 1
    assert capsys.readouterr().out == ""


# inputs that must fail

BAD = [("composite_absent.taps", "composite_zero.loop"),
       ("composite_short.taps", "composite_zero.loop"),
       ("composite_repeated.taps", "composite_zero.loop"),
       ("composite_falling.taps", "composite_zero.loop"),
       ("composite_no_vdd.taps", "composite_zero.loop"),
       ("composite_garbled.taps", "composite_zero.loop"),
       ("composite_cut.taps", "composite_zero.loop"),
       ("composite_ideal.taps", "composite_absent.loop"),
       ("composite_ideal.taps", "composite_empty.loop"),
       ("composite_ideal.taps", "composite_no_136.loop"),
       ("composite_ideal.taps", "composite_no_210.loop"),
       ("composite_ideal.taps", "composite_repeated.loop"),
       ("composite_ideal.taps", "composite_wrong_code.loop"),
       ("composite_ideal.taps", "composite_no_offset.loop"),
       ("composite_ideal.taps", "composite_garbled.loop"),
       ("composite_ideal.taps", "composite_cut.loop"),
       ("composite_ideal.taps", "composite_nan.loop")]


@pytest.mark.parametrize("taps, loop", BAD)
def test_bad_input_fails(capsys, taps, loop):
    with pytest.raises(CompositeError):
        composite(*read_taps(CASES / taps), read_loop(CASES / loop))
    assert main([str(CASES / taps), str(CASES / loop)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("option, other", [("--full", "composite_short.full"),
                                           ("--full", "composite_garbled.loop"),
                                           ("--full", "composite_absent.full"),
                                           ("--full", "composite_wrong_code.full"),
                                           ("--sweep", "composite_short.sweep"),
                                           ("--sweep", "composite_no_re.sweep"),
                                           ("--sweep", "composite_garbled.sweep"),
                                           ("--sweep", "composite_absent.sweep")])
def test_bad_comparison_fails(capsys, option, other):
    assert main([str(CASES / "composite_ideal.taps"), str(CASES / "composite_zero.loop"),
                 option, str(CASES / other)]) == 1
    assert capsys.readouterr().out == ""


def test_one_comparison_at_a_time(capsys):
    with pytest.raises(SystemExit):
        main([str(CASES / "composite_ideal.taps"), str(CASES / "composite_zero.loop"),
              "--full", str(CASES / "composite_zero.full"), "--sweep", str(CASES / "composite_zero.sweep")])
    assert capsys.readouterr().out == ""


def test_module_runs_as_a_script():
    import subprocess
    import sys
    root = Path(__file__).resolve().parent.parent
    bad = subprocess.run([sys.executable, "-m", "jerstat.composite", str(CASES / "composite_ideal.taps"),
                          str(CASES / "composite_no_136.loop")], cwd=root, capture_output=True, text=True)
    assert bad.returncode != 0 and "inl_max_lsb" not in bad.stdout
    good = subprocess.run([sys.executable, "-m", "jerstat.composite", str(CASES / "composite_ideal.taps"),
                           str(CASES / "composite_regions.loop")], cwd=root, capture_output=True, text=True)
    assert good.returncode == 0 and "inl_max_lsb = 0.4978" in good.stdout
