import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply import cli
from shallowsupply.cells import characterise, shipped, write
from shallowsupply.cells.characterise import CharacteriseError, read_cell_list
from shallowsupply.liberty.parser import LibertyError
from shallowsupply.spice import runner

CASES = Path(__file__).parent / "cases" / "cells"


@pytest.fixture
def no_runs(monkeypatch):
    def refused(self, jobs):
        raise AssertionError("a run was asked for")

    monkeypatch.setattr(runner.Runner, "run", refused)


def characterise_list(tmp_path, listing):
    return cli.main(["--build", str(tmp_path / "build"), "-j", "2", "characterise", "--cells", str(listing),
                     "--flavour", "L", "-o", str(tmp_path / "out")])


# cell list

def test_byte_order_mark_is_dropped():
    assert read_cell_list(CASES / "bom.txt") == ["INVx1", "NAND2xp33"]


@pytest.mark.parametrize("case, shown", [
    ("bom_second_line.txt", r"'\ufeffNAND2xp33'"),
    ("cyrillic.txt", r"'INV\u04451'"),
])
def test_hidden_character_is_shown_escaped(case, shown):
    with pytest.raises(CharacteriseError, match=re.escape(f"{CASES / case}: {shown} is not a cell name")):
        read_cell_list(CASES / case)


def test_cell_list_that_is_not_utf8():
    with pytest.raises(CharacteriseError, match=re.escape(f"cell list {CASES / 'utf16.txt'} is not UTF-8 text")):
        read_cell_list(CASES / "utf16.txt")


# every name before the first run

@pytest.mark.parametrize("case, message", [
    ("unknown_second.txt", "cell FOOx1_ASAP7_75t_L is not in "),
    ("unknown_first.txt", "cell FOOx1_ASAP7_75t_L is not in "),
    ("not_shipped_second.txt", "cell NAND2xp33_ASAP7_75t_L is not in the shipped Liberty for L TT"),
])
def test_unknown_name_stops_before_any_run(tmp_path, capsys, small_flow, no_runs, case, message):
    assert characterise_list(tmp_path, CASES / case) == 1
    err = capsys.readouterr().err
    assert message in err and "truth table" not in err
    assert not (tmp_path / "out").exists()


# make

def test_make_missing_stops_before_any_run(tmp_path, capsys, monkeypatch, no_runs):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert characterise_list(tmp_path, CASES / "bom.txt") == 1
    assert capsys.readouterr().err == "shallowsupply: error: make is not on PATH, and it is needed to join the library\n"
    assert not (tmp_path / "out").exists()


@pytest.fixture
def counted(small_flow):
    header = shipped.Shipped("L", "TT").header()
    return SimpleNamespace(flavour="L", corner="TT", header=header, runner=SimpleNamespace(made=12, hits=8, done=20))


def test_report_after_make_with_both_counts(tmp_path, counted):
    output = tmp_path / "out"
    merged = characterise.write_library(counted, [], output)
    assert merged == output / f"{write.library_name('L', 'TT')}.lib" and merged.is_file()
    text = (output / "report.md").read_text()
    assert "Runs made" not in text
    assert "New ngspice runs: 12. Cache hits: 8." in text


def test_make_missing_at_the_end_leaves_no_report(tmp_path, monkeypatch, counted):
    output = tmp_path / "out"
    output.mkdir()
    (output / "report.md").write_text("report of an earlier library\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(LibertyError, match=f"make is not on PATH, so the cell files in {output} cannot be joined"):
        characterise.write_library(counted, [], output)
    assert not (output / "report.md").exists()
    assert not (output / f"{write.library_name('L', 'TT')}.lib").exists()


def test_failing_make_leaves_no_report(tmp_path, counted):
    output = tmp_path / "out"
    (output / f"{write.library_name('L', 'TT')}.lib").mkdir(parents=True)
    with pytest.raises(LibertyError, match=f"make in {output} exited 2"):
        characterise.write_library(counted, [], output)
    assert not (output / "report.md").exists()
