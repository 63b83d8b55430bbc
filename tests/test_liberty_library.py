import subprocess
from pathlib import Path

import pytest

from shallowsupply.liberty import (CELL_LIMIT, Group, LibertyError, Quoted, dumps, read_library,
                                   split, subset)
from shipped_liberty import shipped

CASES = Path(__file__).parent / "cases" / "liberty"


def test_split_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match="FLOW_HOME is not set"):
        shipped("asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz")


def padded_library(size):
    cell = Group("cell", ["BUFx1_padded"])
    cell.set("comment", Quoted(""))
    cell.set("comment", Quoted("x" * (size - len(dumps(cell, depth=1)))))
    library = Group("library", ["padded"])
    library.add(cell)
    return library


def test_cell_just_under_limit(tmp_path):
    split(padded_library(CELL_LIMIT - 1), tmp_path, "padded")
    assert (tmp_path / "cells" / "BUFx1_padded.lib").stat().st_size == CELL_LIMIT - 1


def test_cell_at_limit_with_no_group_to_cut_at_stops(tmp_path):
    with pytest.raises(LibertyError, match=f"cell BUFx1_padded holds {CELL_LIMIT} bytes between two group starts"):
        split(padded_library(CELL_LIMIT), tmp_path, "padded")
    assert not (tmp_path / "cells").exists()


def pinned_library(pins, size):
    cell = Group("cell", ["BUFx1_pinned"])
    for number in range(pins):
        pin = cell.add(Group("pin", [f"A{number}"]))
        pin.set("direction", "input")
        pin.set("comment", Quoted(""))
        pin.set("comment", Quoted("x" * (size - len(dumps(pin, depth=2)))))
    library = Group("library", ["pinned"])
    library.add(cell)
    return library


@pytest.mark.parametrize("pins, size, count", [(2, CELL_LIMIT // 2 - 100, 1), (2, CELL_LIMIT // 2, 2),
                                               (5, CELL_LIMIT // 2 - 100, 3)])
def test_cell_over_limit_is_written_in_parts_at_group_starts(tmp_path, pins, size, count):
    library = pinned_library(pins, size)
    target = split(library, tmp_path, "pinned")
    written = sorted((tmp_path / "cells").glob("*.lib"))
    if count == 1:
        assert [path.name for path in written] == ["BUFx1_pinned.lib"]
    else:
        assert [path.name for path in written] == [f"BUFx1_pinned.part{number:03d}.lib" for number in range(1, count + 1)]
    assert all(path.stat().st_size < CELL_LIMIT for path in written)
    assert all(path.read_text().startswith(("  cell (", "    pin (")) for path in written)
    subprocess.run(["make", "-s", "-C", str(tmp_path)], check=True)
    assert read_library(target) == library


def test_parts_of_a_cell_stay_apart_from_the_next_cell(tmp_path):
    library = pinned_library(3, CELL_LIMIT // 2 - 100)
    after = library.add(Group("cell", ["BUFx1_pinned_after"]))
    after.set("area", "1")
    before = Group("cell", ["BUFx1_pinne"])
    before.set("area", "2")
    library.items.insert(0, before)
    target = split(library, tmp_path, "pinned")
    subprocess.run(["make", "-s", "-C", str(tmp_path)], check=True)
    assert sorted(cell.name for cell in read_library(target).cells()) == sorted(cell.name for cell in library.cells())
    assert read_library(target).group("cell", "BUFx1_pinned") == library.group("cell", "BUFx1_pinned")


def test_cell_name_holding_part_stops(tmp_path):
    library = Group("library", ["named"])
    library.add(Group("cell", ["INVx1.part001"]))
    with pytest.raises(LibertyError, match="holding .part"):
        split(library, tmp_path, "named")


def test_split_and_make(tmp_path):
    library = read_library(shipped("asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz"))
    target = split(library, tmp_path / "invbuf", "invbuf")
    subprocess.run(["make", "-s", "-C", str(tmp_path / "invbuf")], check=True)

    cells = sorted(library.cells(), key=lambda cell: cell.name)
    others = [item for item in library.items if getattr(item, "kind", None) != "cell"]
    library.items[:] = others + cells
    assert target.name == "invbuf.lib"
    assert read_library(target) == library
    assert len(list((tmp_path / "invbuf" / "cells").glob("*.lib"))) == len(cells)


def test_subset():
    library = read_library(CASES / "tiny.lib")
    small = subset(library, ["BUFx1_tiny"])
    assert [cell.name for cell in small.cells()] == ["BUFx1_tiny"]
    assert small.get("voltage_map") == ["VDD", "0.7"]
    assert len(library.cells()) == 2


def test_subset_unknown_cell():
    with pytest.raises(LibertyError, match="no cell nokit_cell"):
        subset(read_library(CASES / "tiny.lib"), ["BUFx1_tiny", "nokit_cell"])


def test_join_under_a_make_that_sets_cells(tmp_path, monkeypatch):
    # make flow CELLS=lists/low.txt passes CELLS down to every make below it, where the join uses the name too
    from shallowsupply.liberty.library import join
    split(read_library(CASES / "tiny.lib"), tmp_path / "tiny", "tiny")
    monkeypatch.setenv("MAKEFLAGS", " -- CELLS=lists/low.txt")
    monkeypatch.setenv("MAKELEVEL", "1")
    join(tmp_path / "tiny")
    assert read_library(tmp_path / "tiny" / "tiny.lib").cells()
