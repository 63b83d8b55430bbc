import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.liberty import CELL_LIMIT, Group, LibertyError, Quoted, dumps, read_library
from shallowsupply.liberty.parser import Attr, Comment
from shallowsupply.liberty.roundtrip import compare, round_trip, trip_all
from shipped_liberty import shipped

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "roundtrip"
COMMENTS = CASES / "comments.lib"


def test_comments_stay_where_they_stand(tmp_path):
    trip = round_trip(COMMENTS, tmp_path / "comments")
    assert trip.difference is None
    assert (trip.cells, trip.files, trip.tables) == (2, 2, 1)
    text = trip.copy.read_text()
    marks = ["hand written", "units as in", "the inverter comes first", "cell (INVx1_comments)", "rows follow",
             "after the last cell", "after the library"]
    places = [text.index(mark) for mark in marks]
    assert places == sorted(places)
    assert text.rstrip().endswith("}\n/* after the library */")


def test_shipped_file_round_trips(tmp_path, capsys):
    source = shipped("asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz")
    status = cli.main(["round-trip", str(source), "--work", str(tmp_path)])
    output = capsys.readouterr().out
    assert status == 0, output
    assert "asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz     37     37     299" in output
    assert "round trip: 1 of 1 files equal entry by entry" in output
    assert "timing: no design given, so OpenSTA was not run" in output


def test_cell_in_parts_round_trips(tmp_path):
    library = Group("library", ["pinned"])
    cell = library.add(Group("cell", ["BUFx1_pinned"]))
    for number in range(3):
        pin = cell.add(Group("pin", [f"A{number}"]))
        pin.add(Comment(f" pin {number} "))
        pin.set("direction", "input")
        pin.set("comment", Quoted("x" * (CELL_LIMIT // 2)))
    source = tmp_path / "pinned.lib"
    source.write_text(dumps(library))
    trip = round_trip(source, tmp_path / "pinned")
    assert trip.difference is None
    assert trip.files == 3


# differences, each made in the copy and in the original

def _inverter(library):
    return library.group("cell", "INVx1_comments")


def unquote(library):
    pin = _inverter(library).group("pin", "Y").group("timing")
    pin.set("related_pin", "A")
    pin.items[0] = Attr("related_pin", "A")


def change_number(library):
    table = _inverter(library).group("pin", "Y").group("timing").group("cell_rise")
    table.set("values", [Quoted("1, 2, 4"), Quoted("3, 6, 9")])


def add_attribute(library):
    _inverter(library).group("pin", "A").set("max_transition", "320")


def drop_comment(library):
    library.items[:] = [item for item in library.items if not (isinstance(item, Comment) and "last cell" in item.text)]


def drop_cell(library):
    library.items.remove(library.group("cell", "BUFx1_comments"))


def rename_pin(library):
    _inverter(library).group("pin", "A").args[0] = "B"


CHANGES = {unquote: "related_pin : A [-]", change_number: "values", add_attribute: "max_transition",
           drop_comment: "after the last cell", drop_cell: "BUFx1_comments", rename_pin: "pin (B)"}


@pytest.mark.parametrize("change", CHANGES, ids=lambda change: change.__name__)
@pytest.mark.parametrize("side", ["copy", "original"])
def test_a_difference_is_named(change, side):
    original, copy = read_library(COMMENTS), read_library(COMMENTS)
    change(copy if side == "copy" else original)
    _, difference = compare(original, copy)
    assert difference and CHANGES[change] in difference


def test_equal_trees_compare_equal():
    count, difference = compare(read_library(COMMENTS), read_library(COMMENTS))
    assert difference is None and count == 37


def test_writer_fault_is_caught_by_the_round_trip(tmp_path):
    shutil.copytree(ROOT / "src", tmp_path / "src")
    patch = ROOT / "tests" / "faults" / "writer_swaps_indices.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    done = subprocess.run([sys.executable, "-m", "shallowsupply.cli", "round-trip", str(COMMENTS), "--work",
                           str(tmp_path / "work")], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(tmp_path / "src")))
    assert done.returncode == 1, done.stdout + done.stderr
    assert "cell_rise (delay_2x3): index_1 (1.5, 3) [q] was written back as index_1 (10, 20, 40) [q]" in done.stdout
    assert "round trip: 0 of 1 files equal" in done.stdout


# inputs that must fail

def test_garbled_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(COMMENTS.read_text().replace("area : 0.5;", "area : 0.5 0.6;"))
    assert cli.main(["round-trip", str(garbled), "--work", str(tmp_path / "work")]) == 1
    output = capsys.readouterr().out
    assert "garbled.lib" in output and "cannot be read or written" in output
    assert "round trip: 0 of 1 files equal" in output


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file at .*nokit.lib"):
        trip_all([tmp_path / "nokit.lib"], tmp_path / "work", 1)


@pytest.mark.parametrize("other", ["comments.lib", "comments.lib.gz"])
def test_two_files_of_one_name_fail(tmp_path, other):
    (tmp_path / "other").mkdir()
    shutil.copy(COMMENTS, tmp_path / "other" / other)
    with pytest.raises(LibertyError, match="share a file name"):
        trip_all([COMMENTS, tmp_path / "other" / other], tmp_path / "work", 1)
