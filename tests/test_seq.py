import shutil
import subprocess
from pathlib import Path

import pytest

from jerstat.seq import RTL, SeqError, main, read_transcript, run_bench

CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"

def transcript(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name, bench, count, expected", [
    ("seq_tb_pass.log", "seq_tb", "failures", 0),
    ("seq_tb_fail.log", "seq_tb", "failures", 3),
    ("seq_reset_tb_pass.log", "seq_reset_tb", "unknowns", 0),
    ("seq_reset_tb_unknown.log", "seq_reset_tb", "unknowns", 2),
])
def test_known_answer(name, bench, count, expected):
    assert read_transcript(transcript(name), bench, count) == expected


@pytest.mark.parametrize("name", ["seq_tb_no_end.log", "seq_tb_garbled.log", "seq_tb_no_failures.log",
                                  "seq_tb_twice.log", "seq_tb_no_checks.log", "seq_tb_runtime_error.log"])
def test_bad_transcript_fails(name):
    with pytest.raises(SeqError):
        read_transcript(transcript(name), "seq_tb", "failures")


def test_other_bench_line_is_not_taken():
    with pytest.raises(SeqError):
        read_transcript(transcript("seq_reset_tb_pass.log"), "seq_tb", "failures")


def test_clean_design(tmp_path, capsys):
    assert main(["--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknowns_after_reset = 0"]


def test_reversed_bus_fails(tmp_path, capsys):
    copy = tmp_path / "rtl" / RTL.name
    copy.parent.mkdir()
    shutil.copy(RTL, copy)
    subprocess.run(["patch", "-s", "-p1", "-i", FAULTS / "seq_code_bus_reversed.patch"], cwd=tmp_path, check=True)
    assert main(["--out", str(tmp_path / "run"), "--rtl", str(copy)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["failures"]) > 0
    assert printed["unknowns_after_reset"] == "0"


def test_compile_error_prints_no_figure(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module jerstat_seq (input logic strobe\nendmodule\n")
    assert main(["--out", str(tmp_path / "run"), "--rtl", str(broken)]) == 1
    assert " = " not in capsys.readouterr().out


def test_every_swap_of_two_bits_fails(tmp_path):
    source = RTL.read_text()
    line = "    assign code = test_en ? {count, low_nibble} : code_in;\n"
    assert line in source
    for first in range(8):
        for second in range(first + 1, 8):
            order = list(range(7, -1, -1))
            order[7 - first], order[7 - second] = second, first
            swapped = (f"    wire [7:0] code_out = test_en ? {{count, low_nibble}} : code_in;\n"
                       f"    assign code = {{{', '.join(f'code_out[{bit}]' for bit in order)}}};\n")
            folder = tmp_path / f"swap_{first}{second}"
            folder.mkdir()
            rtl = folder / RTL.name
            rtl.write_text(source.replace(line, swapped))
            text = run_bench("seq_tb", rtl, folder)
            assert read_transcript(text, "seq_tb", "failures") > 0, (first, second)
            assert "FAIL sequence k=" in text and "FAIL normal mode" in text, (first, second)
