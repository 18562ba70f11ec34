import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROWS = CASES / "datasheet_rows.toml"


def table(values="datasheet_values.csv"):
    rows = datasheet_table.rows_of([ROWS])
    return datasheet_table.render(rows, datasheet_table.values_of(CASES / values))


def line(text, about):
    return next(row for row in text.splitlines() if row.startswith(f"| {about} |"))


def test_each_corner_and_the_least_margin():
    dnl = line(table(), "DNL").split(" | ")
    assert dnl[3:7] == ["0.02", "0.40", "0.10", "0.03"]
    assert dnl[7] == "0.1"
    assert dnl[-1] == "met |"


def test_a_minimum_row_takes_the_lowest_value_and_misses():
    margin = line(table(), "phase margin")
    assert "| 50.0 |" in margin
    assert "| -5.00 |" in margin
    assert margin.endswith("| missed |")


@pytest.mark.parametrize("order", [[0.3, 0.9, 0.5], [0.9, 0.5, 0.3]])
def test_samples_give_their_worst_in_either_order(tmp_path, order):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + "".join(
        f"inl,tt sample {n + 1},{value},LSB,schematic\n" for n, value in enumerate(order)))
    rows = datasheet_table.rows_of([ROWS])
    inl = line(datasheet_table.render(rows, datasheet_table.values_of(values)), "INL")
    assert "0.90 (samples, worst of 3)" in inl


@pytest.mark.parametrize("order", [[70, 50], [50, 70]])
def test_minimum_picked_in_either_order(order):
    row = {"min": 55}
    assert datasheet_table.worst([(value, "") for value in order], row)[0] == 50


def test_sigma_and_unmeasured_rows():
    text = table()
    assert "1.80 (sigma of 30)" in line(text, "offset")
    assert line(text, "model against transistors").endswith("| model against transistors | not measured |")


@pytest.mark.parametrize("name", ["datasheet_garbled.csv", "datasheet_unknown_corner.csv", "no_such_file.csv"])
def test_bad_input_fails(name, capsys):
    code = datasheet_table.main([str(CASES / name), "--config", str(ROWS), "--run", "a test"])
    assert code == 1
    assert "datasheet_table:" in capsys.readouterr().err


def test_splice_replaces_only_the_block(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"before\n{datasheet_table.BEGIN}\nstale rows\n{datasheet_table.END}\nafter\n")
    assert datasheet_table.main([str(CASES / "datasheet_values.csv"), "--config", str(ROWS),
                                 "--run", "a test run", "--into", str(document)]) == 0
    text = document.read_text()
    assert text.startswith("before\n") and text.endswith("after\n")
    assert "stale rows" not in text and "From a test run." in text


def test_splice_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("no markers\n")
    assert datasheet_table.main([str(CASES / "datasheet_values.csv"), "--config", str(ROWS),
                                 "--run", "a test", "--into", str(document)]) == 1


def test_a_logic_row_is_not_shown_as_a_corner(tmp_path):
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "seq_bench"\nfigure = "seq.failures"\nmax = 0\nabout = "sequencer bench"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nseq_bench,tt,0,,schematic\n")
    text = datasheet_table.render(datasheet_table.rows_of([rows]), datasheet_table.values_of(values))
    assert "| 0 (one run, no corner) |" in line(text, "sequencer bench")


def test_runs_of_several_configurations_merge(tmp_path):
    core = tmp_path / "core.csv"
    core.write_text("row,where,value,unit,netlist\nphase_margin,tt,61,deg,extracted\n")
    rest = tmp_path / "rest.csv"
    rest.write_text("row,where,value,unit,netlist\ndnl,tt,0.02,LSB,extracted\n")
    for order in ([core, rest], [rest, core]):
        table = datasheet_table.merged(order)
        assert table["phase_margin"]["tt"] == [(61.0, "")]
        assert table["dnl"]["tt"] == [(0.02, "")]


def test_a_row_in_two_runs_fails(tmp_path, capsys):
    twice = tmp_path / "twice.csv"
    twice.write_text("row,where,value,unit,netlist\ndnl,tt,0.03,LSB,extracted\n")
    code = datasheet_table.main([str(CASES / "datasheet_values.csv"), str(twice), "--config", str(ROWS),
                                 "--run", "a test"])
    assert code == 1
    assert "in another run's values" in capsys.readouterr().err
