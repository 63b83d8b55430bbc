import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.cells import measure, waveform
from shallowsupply.liberty import Attr, Group, LibertyError, Table, dumps, lookup_template, read_library
from shallowsupply.liberty.commands import library_file
from shallowsupply.liberty.library import edit, merge, subset
from shallowsupply.liberty.parser import Comment
from shallowsupply.liberty.writer import is_table

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty_tools"
FAULT = Path(__file__).parent / "faults" / "merge_sl_under_r.patch"


def flavours():
    return read_library(CASES / "r.lib"), read_library(CASES / "sl.lib")


def entries(library, group, path=()):
    """Every attribute and table of a group, tables with the index their template gives."""
    for item in group.items:
        if isinstance(item, Group) and is_table(item):
            table = Table.from_group(item, lookup_template(library, item.name))
            index_2 = None if table.index_2 is None else table.index_2.tolist()
            yield path + (item.kind,), (table.index_1.tolist(), index_2, table.values.tolist())
        elif isinstance(item, Group):
            yield from entries(library, item, path + (item.kind, *item.args))
        elif isinstance(item, Attr):
            yield path + (item.name,), item.value
        else:
            yield path + (item.name,), tuple(item.values)


def cell_entries(library, name):
    return list(entries(library, library.group("cell", name)))


# merge

def test_merge_keeps_every_entry(tmp_path):
    r, sl = flavours()
    assert cli.main(["merge", str(CASES / "r.lib"), str(CASES / "sl.lib"), "-o", str(tmp_path),
                     "--name", "shallowsupply_TT_base"]) == 0
    merged = read_library(tmp_path / "shallowsupply_TT_base.lib")

    assert sorted(cell.name for cell in merged.cells()) == sorted(cell.name for cell in r.cells() + sl.cells())
    for source in (r, sl):
        for cell in source.cells():
            assert cell_entries(merged, cell.name) == cell_entries(source, cell.name)


def test_colliding_templates_are_renamed_and_tables_follow():
    r, sl = flavours()
    merged = merge([r, sl], "shallowsupply_TT_base")
    templates = [group.name for group in merged.groups("lu_table_template")]
    assert templates == ["delay_template_2x2_1", "delay_template_2x3_2", "delay_template_2x2_1_2"]

    tables = merged.group("cell", "INVx1_ASAP7_75t_SL").group("pin", "Y").group("timing").groups()
    assert [table.name for table in tables] == ["delay_template_2x2_1_2"] * 2
    tables = merged.group("cell", "INVx1_ASAP7_75t_R").group("pin", "Y").group("timing").groups()
    assert [table.name for table in tables] == ["delay_template_2x2_1"] * 2
    assert sl.group("lu_table_template", "delay_template_2x2_1").name == "delay_template_2x2_1"


def test_templates_that_differ_by_a_comment_are_one():
    r, sl = flavours()
    sl.group("lu_table_template", "delay_template_2x3_2").items.insert(1, Comment(" slews in ps "))
    merged = merge([r, sl], "shallowsupply_TT_base")
    templates = [group.name for group in merged.groups("lu_table_template")]
    assert templates == ["delay_template_2x2_1", "delay_template_2x3_2", "delay_template_2x2_1_2"]


@pytest.mark.parametrize("path, attribute, value", [
    ((), "time_unit", "1ns"),
    ((), "nom_voltage", "0.75"),
    ((), "input_threshold_pct_fall", "40"),
    (("operating_conditions", "PVT_0P7V_25C"), "temperature", "100"),
])
def test_header_disagreement_stops(path, attribute, value):
    r, sl = flavours()
    group = sl.group(*path) if path else sl
    was = group.get(attribute)
    group.set(attribute, value)
    for first, second in ((r, sl), (sl, r)):
        with pytest.raises(LibertyError, match=rf"{attribute} is .* but .*") as caught:
            merge([first, second], "merged")
        message = str(caught.value)
        for word in (was, value, "shallowsupply_R_TT_base", "shallowsupply_SL_TT_base"):
            assert word in message


def test_header_attribute_missing_on_one_side():
    r, sl = flavours()
    sl.remove("nom_process")
    with pytest.raises(LibertyError, match="nom_process is 1 in library shallowsupply_R_TT_base but absent"):
        merge([r, sl], "merged")


def test_same_numbers_written_differently_agree():
    r, sl = flavours()
    sl.set("nom_voltage", "0.70")
    assert len(merge([r, sl], "merged").cells()) == 3


def test_driver_waveforms_that_differ_stop_the_merge():
    r, sl = flavours()
    for library, slews in ((r, [5.0, 320.0]), (sl, [5.0, 640.0])):
        waveform.put_in(library, measure.Thresholds(), slews, waveform.shape_for("L", 0.7))
    for first, second in ((r, sl), (sl, r)):
        with pytest.raises(LibertyError, match=r"normalized_driver_waveform \(driver_waveform_template\) index_1 is"):
            merge([first, second], "merged")
    waveform.put_in(sl, measure.Thresholds(), [5.0, 320.0], waveform.shape_for("L", 0.7))
    assert len(merge([r, sl], "merged").groups("normalized_driver_waveform")) == 1


def test_duplicate_cell_stops():
    r, sl = flavours()
    sl.add(r.group("cell", "NAND2xp33_ASAP7_75t_R").copy())
    with pytest.raises(LibertyError, match="cell NAND2xp33_ASAP7_75t_R is in library shallowsupply_R_TT_base "
                                           "and in library shallowsupply_SL_TT_base"):
        merge([r, sl], "merged")


# fault

def test_fault_puts_sl_tables_under_r_names(tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    script = ("import sys\n"
              "from shallowsupply.liberty import read_library, write_library\n"
              "from shallowsupply.liberty.library import merge\n"
              "write_library(merge([read_library(sys.argv[1]), read_library(sys.argv[2])], 'faulty'), sys.argv[3])\n")
    inputs = [str(CASES / "r.lib"), str(CASES / "sl.lib"), str(tmp_path / "out.lib")]
    subprocess.run([sys.executable, "-c", script, *inputs],
                   env={**os.environ, "PYTHONPATH": str(tmp_path / "src")}, check=True)
    faulty = read_library(tmp_path / "out.lib")
    r, sl = flavours()

    def timing(library, name):
        return list(entries(library, library.group("cell", name).group("pin", "Y")))

    assert timing(faulty, "INVx1_ASAP7_75t_R") == timing(sl, "INVx1_ASAP7_75t_SL")
    assert timing(faulty, "INVx1_ASAP7_75t_R") != timing(r, "INVx1_ASAP7_75t_R")
    assert cell_entries(faulty, "NAND2xp33_ASAP7_75t_R") == cell_entries(r, "NAND2xp33_ASAP7_75t_R")
    assert cell_entries(faulty, "INVx1_ASAP7_75t_SL") == cell_entries(sl, "INVx1_ASAP7_75t_SL")


# edit and subset

def test_edit_sets_adds_and_removes():
    r, _ = flavours()
    edit(r, "cell:INVx1_ASAP7_75t_R/area=0.0729")
    edit(r, "cell:INVx1_ASAP7_75t_R/dont_use=true")
    edit(r, "cell:INVx1_ASAP7_75t_R/pin:A/capacitance=")
    edit(r, "cell:NAND2xp33_ASAP7_75t_R/pin:B/capacitance=0.500")
    cell = r.group("cell", "INVx1_ASAP7_75t_R")
    assert cell.get("area") == "0.0729"
    assert [item.name for item in cell.items[:2]] == ["area", "dont_use"]
    assert cell.group("pin", "A").find("capacitance") is None
    assert "capacitance : 0.500;" in dumps(r.group("cell", "NAND2xp33_ASAP7_75t_R"))


@pytest.mark.parametrize("expression", [
    "cell:INVx4_ASAP7_75t_R/area=1",
    "cell:INVx1_ASAP7_75t_R/pin:C/capacitance=0.5",
    "cell:INVx1_ASAP7_75t_R/pin:A/rise_capacitance=",
])
def test_edit_missing_path_fails(expression):
    r, _ = flavours()
    with pytest.raises(LibertyError, match=expression.split("=")[0]):
        edit(r, expression)


def test_edit_value_with_a_comment_fails():
    r, _ = flavours()
    with pytest.raises(LibertyError, match="holds a comment"):
        edit(r, "cell:INVx1_ASAP7_75t_R/area=0.5 /* from the LEF */")


def test_edit_in_place_from_the_command_line(tmp_path, capsys):
    copy = tmp_path / "r.lib"
    shutil.copy(CASES / "r.lib", copy)
    assert cli.main(["edit", str(copy), "cell:INVx1_ASAP7_75t_R/area=0.0729", "nom_process=2"]) == 0
    assert read_library(copy).group("cell", "INVx1_ASAP7_75t_R").get("area") == "0.0729"
    assert cli.main(["edit", str(copy), "cell:INVx1_ASAP7_75t_R/pin:A/rise_capacitance="]) == 1
    assert "no attribute rise_capacitance" in capsys.readouterr().err


def test_subset_unknown_cell_fails(tmp_path, capsys):
    output = tmp_path / "x.lib"
    assert cli.main(["subset", str(CASES / "r.lib"), "--cells", "INVx4_ASAP7_75t_R", "-o", str(output)]) == 1
    assert "no cell INVx4_ASAP7_75t_R" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("command", [
    ["subset", "{input}", "--cells", "INVx1_ASAP7_75t_R", "-o", "{output}/small.lib"],
    ["subset", "{input}", "--cells", "NAND2xp33_ASAP7_75t_R", "-o", "{output}/small.lib"],
    ["write", "{input}", "-o", "{output}"],
    ["merge", "{input}", str(CASES / "sl.lib"), "-o", "{output}", "--name", "merged"],
])
def test_duplicated_cell_is_refused(tmp_path, capsys, command):
    source = CASES / "r_twice.lib"
    output = tmp_path / "out"
    assert cli.main([part.format(input=source, output=output) for part in command]) == 1
    error = capsys.readouterr().err
    assert f"{source}:106: library (shallowsupply_R_TT_base)/cell (INVx1_ASAP7_75t_R): " in error
    assert "first at line 42" in error
    assert not output.exists()


def test_subset_of_a_tree_with_a_duplicated_cell_stops():
    r, _ = flavours()
    r.add(r.group("cell", "INVx1_ASAP7_75t_R").copy())
    with pytest.raises(LibertyError, match="cell INVx1_ASAP7_75t_R stands 2 times"):
        subset(r, ["INVx1_ASAP7_75t_R"])


# split folders written again

def test_write_over_an_older_split_folder(tmp_path, capsys):
    folder = tmp_path / "lib"
    assert cli.main(["write", str(CASES / "r.lib"), "-o", str(folder)]) == 0
    subprocess.run(["make", "-s", "-C", str(folder)], check=True)
    (folder / "report.md").write_text("characterised\n")
    (folder / "scale.json").write_text("{}\n")
    (folder / "spread").mkdir()
    (folder / "spread" / "errors.csv").write_text("cell\n")
    (folder / "cells" / "notes.txt").write_text("kept\n")

    assert cli.main(["write", str(CASES / "sl.lib"), "-o", str(folder)]) == 0
    assert sorted(path.name for path in folder.glob("*.lib")) == ["footer.lib", "header.lib", "sl.lib"]
    _, sl = flavours()
    assert sorted(path.stem for path in (folder / "cells").glob("*.lib")) == sorted(cell.name for cell in sl.cells())
    assert read_library(library_file(folder)) == sl
    assert (folder / "report.md").read_text() == "characterised\n"
    assert (folder / "spread" / "errors.csv").is_file() and (folder / "scale.json").is_file()
    assert (folder / "cells" / "notes.txt").is_file()

    # the folder reads after another make as well
    subprocess.run(["make", "-s", "-C", str(folder)], check=True)
    assert cli.main(["subset", str(folder), "--cells", "INVx1_ASAP7_75t_SL", "-o", str(tmp_path / "x.lib")]) == 0


@pytest.mark.parametrize("name, text, words", [
    ("Makefile", "all:\n\techo flow\n", "is not the Makefile of a split library"),
    ("other.lib", "library (other) {\n}\n", "is no part of the split layout"),
])
def test_write_leaves_a_folder_it_does_not_own(tmp_path, capsys, name, text, words):
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / name).write_text(text)
    assert cli.main(["write", str(CASES / "r.lib"), "-o", str(folder)]) == 1
    error = capsys.readouterr().err
    assert f"{folder / name} {words}" in error and len(error.splitlines()) == 1
    assert sorted(path.name for path in folder.iterdir()) == [name]
    assert (folder / name).read_text() == text
