import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply import cli
from shallowsupply.cells import characterise, shipped, waveform, write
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


# duplicate names and the output folder, before the first run

def test_duplicate_name_is_refused():
    message = f"cell list {CASES / 'duplicate.txt'}:3: INVx1 is named again (first on line 1); remove one of them"
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        read_cell_list(CASES / "duplicate.txt")


def test_duplicate_name_leaves_a_good_output_alone(tmp_path, capsys, small_flow, no_runs):
    output = tmp_path / "out"
    output.mkdir()
    for name in ("report.md", f"{write.library_name('L', 'TT')}.lib"):
        (output / name).write_text(f"{name} of an earlier library\n")
    assert characterise_list(tmp_path, CASES / "duplicate.txt") == 1
    assert capsys.readouterr().err == (f"shallowsupply: error: cell list {CASES / 'duplicate.txt'}:3: INVx1 is named "
                                       f"again (first on line 1); remove one of them\n")
    assert sorted(path.name for path in output.iterdir()) == sorted(["report.md", f"{write.library_name('L', 'TT')}.lib"])
    assert (output / "report.md").read_text() == "report.md of an earlier library\n"


def characterise_into(tmp_path, output, listing=CASES / "inverter.txt"):
    return cli.main(["--build", str(tmp_path / "build"), "-j", "2", "characterise", "--cells", str(listing),
                     "--flavour", "L", "-o", str(output)])


def test_output_that_cannot_be_written_stops_before_any_run(tmp_path, capsys, small_flow, no_runs):
    # a process folder takes no new entry even from root, as a read-only mount would
    assert characterise_into(tmp_path, "/proc/self/shallowsupply") == 1
    err = capsys.readouterr().err
    assert re.fullmatch(r"shallowsupply: error: output /proc/\d+/shallowsupply cannot be written: .+\n", err), err


def test_output_under_a_file_stops_before_any_run(tmp_path, capsys, small_flow, no_runs):
    (tmp_path / "plain").write_text("x")
    assert characterise_into(tmp_path, tmp_path / "plain" / "out") == 1
    assert capsys.readouterr().err == (f"shallowsupply: error: output {tmp_path / 'plain' / 'out'} lies under "
                                       f"{tmp_path / 'plain'}, which is not a folder\n")


def test_output_onto_the_cell_list_stops_before_any_run(tmp_path, capsys, small_flow, no_runs):
    listing = tmp_path / "cells.txt"
    listing.write_text("INVx1\n")
    assert characterise_into(tmp_path, listing, listing) == 1
    assert "is the input" in capsys.readouterr().err
    assert listing.read_text() == "INVx1\n"


# truth tables and pin capacitances of the whole list ahead of any arc

@pytest.mark.spice
@pytest.mark.parametrize("failing", ["charge", "load"])
def test_failing_pin_run_of_a_later_cell_stops_before_any_arc(tmp_path, capsys, small_flow, monkeypatch, failing):
    labels, real = [], runner.Runner.run

    def run(self, jobs):
        jobs = list(jobs)
        labels.extend(job.label for job in jobs)
        if any("->" in job.label or job.label == f"BUFx8_ASAP7_75t_L pin A {failing}" for job in jobs):
            return [runner.Failure(job.label, 'ngspice exited 1, last error "made up"', tmp_path / "x.log") for job in jobs]
        return real(self, jobs)

    monkeypatch.setattr(runner.Runner, "run", run)
    (tmp_path / "x.log").write_text("* made up\n")
    listing = tmp_path / "cells.txt"
    listing.write_text("INVx1\nBUFx8\n")
    assert characterise_into(tmp_path, tmp_path / "out", listing) == 1
    assert f"BUFx8_ASAP7_75t_L pin A {failing}: ngspice exited 1" in capsys.readouterr().err

    # the charge runs of a cell go ahead of its load runs
    runs = {"INVx1": ("charge", "load"), "BUFx8": {"charge": ("charge",), "load": ("charge", "load")}[failing]}
    assert labels == [f"{cell}_ASAP7_75t_L {run}" for cell in ("INVx1", "BUFx8") for run in
                      ["truth table at A=0", "truth table at A=1"] + [f"pin A {kind}" for kind in runs[cell]]]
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
    return SimpleNamespace(flavour="L", corner="TT", header=header, runner=SimpleNamespace(made=12, hits=8, done=20),
                           shape=lambda vdd: waveform.shape_for("L", vdd))


def test_report_after_make_with_both_counts(tmp_path, counted):
    output = tmp_path / "out"
    merged = characterise.write_library(counted, [], output)
    assert merged == output / f"{write.library_name('L', 'TT')}.lib" and merged.is_file()
    text = (output / "report.md").read_text()
    assert "Runs made" not in text
    assert "New ngspice runs: 12. Cache hits: 8." in text


def test_folder_in_the_way_of_the_cell_files_is_one_line(tmp_path, counted):
    output = tmp_path / "out"
    output.mkdir()
    (output / "cells").write_text("a file where the cell folder goes\n")
    message = f"{output / 'cells'} cannot be written (File exists), so the library in {output} is not made"
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        characterise.write_library(counted, [], output)


def test_make_missing_at_the_end_leaves_no_report(tmp_path, monkeypatch, counted):
    output = tmp_path / "out"
    output.mkdir()
    (output / "report.md").write_text("report of an earlier library\n")
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    with pytest.raises(LibertyError, match=f"make is not on PATH, so the cell files in {output} cannot be joined"):
        characterise.write_library(counted, [], output)
    assert not (output / "report.md").exists()
    assert not (output / f"{write.library_name('L', 'TT')}.lib").exists()


def test_failing_make_leaves_no_report(tmp_path, monkeypatch, counted):
    output = tmp_path / "out"
    stand_in = tmp_path / "bin" / "make"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\nexit 2\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(stand_in.parent))
    with pytest.raises(LibertyError, match=f"make in {output} exited 2"):
        characterise.write_library(counted, [], output)
    assert not (output / "report.md").exists()
