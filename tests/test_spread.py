import io
import json
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply.cells import logic, measure
from shallowsupply.cells.characterise import midpoints
from shallowsupply.liberty import Table, read_library
from shallowsupply.liberty.table import EDGE_TABLES
from shallowsupply.liberty.writer import write_library
from shallowsupply.spread import SpreadError, command, listing, plots, prune, report, validate
from shallowsupply.spread.folder import open_folder
from shallowsupply.spread.validate import ArcEdge, Point, worst

CASES = Path(__file__).parent / "cases" / "spread"
LIBRARY = "shallowsupply_L_TT_a0.40.lib"


def folder_copy(tmp_path, scale=None, library=None):
    target = tmp_path / "a0.40"
    shutil.copytree(CASES / "scaled", target)
    if scale:
        shutil.copyfile(CASES / scale, target / "scale.json")
    if library:
        shutil.copyfile(CASES / library, target / LIBRARY)
    return target


class FakeCharacteriser:
    """Direct runs that agree with the scaled tables, bilinear between grid points, except where told."""

    def __init__(self, path, misses=None):
        folder = open_folder(path)
        source = validate.source_library(folder)
        self.timings = {(timing.base, timing.key): timing
                        for timing in validate.timings(read_library(source), folder, source)}
        self.misses = misses or {}
        self.calls = []

    def __call__(self, flavour, corner, build, jobs, resolution=None):
        self.resolution = resolution
        return self

    def cell(self, base, vdd=None, grids=None, midpoints=True, refine=True, capacitance=True):
        self.calls.append((base, vdd, dict(grids), midpoints, refine, capacitance))
        groups = []
        for (pin, output, sense), (slews, loads) in grids.items():
            arc = logic.Arc(pin, output, sense, ((),))
            groups.append(SimpleNamespace(arc=arc, base=base, slews=list(slews), loads=list(loads)))
        return SimpleNamespace(groups=groups)

    def tables(self, group):
        timing = self.timings[(group.base, (group.arc.pin, group.arc.output, group.arc.sense))]
        slews = sorted(set(group.slews) | set(midpoints(group.slews)))
        loads = sorted(set(group.loads) | set(midpoints(group.loads)))
        found = {}
        for edge in ("rise", "fall"):
            output_edge = "rise" if measure.output_rises(group.arc, edge) else "fall"
            delay, transition = (timing.tables[kind] for kind in EDGE_TABLES[output_edge])
            merged = {}
            for slew in slews:
                for load in loads:
                    pair = []
                    for quantity, table in (("delay", delay), ("transition", transition)):
                        where = (timing.cell, timing.pin, output_edge, quantity, slew, load)
                        pair.append(self.misses.get(where, table.interp(slew, load)))
                    merged[(slew, load)] = tuple(pair)
            found[edge] = (merged, {})
        return found


def run(tmp_path, monkeypatch, misses=None, path=None):
    path = path or folder_copy(tmp_path)
    fake = FakeCharacteriser(path, misses)
    monkeypatch.setattr(validate, "Characteriser", fake)
    validation, pruned = command.judge(path, tmp_path / "build", 1, "a test run")
    return validation, pruned, fake


def scaled_value(path, cell, pin, kind, slew, load):
    library = read_library(path / LIBRARY)
    timing = next(timing for timing in validate.timings(library, open_folder(path), path)
                  if timing.cell == cell and timing.pin == pin)
    return timing.tables[kind].interp(slew, load)


def point(scaled, simulated, quantity="delay"):
    return Point(quantity, "grid", 8.0, 0.5, scaled, simulated)


# worst point

def test_worst_is_relative_to_the_bound_in_both_orders():
    large_error = point(104.0, 100.0)
    small_error_past_floor = point(11.9, 10.0)
    assert worst([large_error, small_error_past_floor]) is small_error_past_floor
    assert worst([small_error_past_floor, large_error]) is small_error_past_floor


def test_worst_of_delay_and_transition_in_both_orders():
    delay, transition = point(103.0, 100.0), point(96.0, 100.0, "transition")
    for points in ([delay, transition], [transition, delay]):
        arc_edge = ArcEdge("X", "X", "A", "Y", "negative_unate", "fall", points)
        assert arc_edge.worst() is transition
        assert arc_edge.worst("delay") is delay


def test_worst_of_nothing_fails():
    with pytest.raises(SpreadError, match="no point was compared"):
        worst([])


# bound

@pytest.mark.parametrize("scaled, simulated, misses", [
    (100 * (1 + 0.05 * 1.001), 100.0, True),
    (100 * (1 + 0.05 * 0.999), 100.0, False),
    (100 * (1 - 0.05 * 1.001), 100.0, True),
    (10 + 2 * 1.001, 10.0, True),
    (10 + 2 * 0.999, 10.0, False),
    (10 - 2 * 1.001, 10.0, True),
])
def test_bound_just_past_and_just_inside(scaled, simulated, misses):
    assert point(scaled, simulated).misses is misses
    assert ArcEdge("X", "X", "A", "Y", "negative_unate", "fall", [point(simulated, simulated), point(scaled, simulated)]).kept is not misses


# interpolation between grid points

def test_midpoints_are_interpolated_in_both_axes_and_the_last_interval():
    table = Table([10, 20, 40], [1, 2, 4], [[10, 14, 22], [16, 21, 31], [28, 35, 52]])
    direct = {(slew, load): 100.0 for slew in (10, 15, 20, 30, 40) for load in (1, 1.5, 2, 3, 4)}
    found = {(item.slew, item.load): item for item in validate.compare(table, direct, "delay", "test")}
    assert len(found) == 25
    assert (found[(40, 4)].kind, found[(40, 4)].scaled) == ("grid", 52)
    assert (found[(30, 3)].kind, found[(30, 3)].scaled) == ("between", pytest.approx((21 + 31 + 35 + 52) / 4))
    assert found[(30, 4)].scaled == pytest.approx((31 + 52) / 2)
    assert found[(40, 3)].scaled == pytest.approx((35 + 52) / 2)
    assert found[(15, 1.5)].scaled == pytest.approx((10 + 14 + 16 + 21) / 4)
    assert sum(item.kind == "between" for item in found.values()) == 16


def test_missing_direct_point_fails():
    table = Table([10, 20], [1, 2], [[10, 14], [16, 21]])
    with pytest.raises(SpreadError, match="no delay at slew 10 ps, load 1.5 fF"):
        validate.compare(table, {(10, 1): 10.0}, "delay", "test")


# validation of a folder

def test_all_kept(tmp_path, monkeypatch):
    validation, pruned, fake = run(tmp_path, monkeypatch)
    path = validation.folder.path
    assert all(arc_edge.kept for arc_edge in validation.arc_edges)
    assert len(validation.arc_edges) == 2 * (1 + 2 + 3)
    assert (path / "left_out.txt").read_text() == ""
    assert read_library(path / LIBRARY) == read_library(path / (LIBRARY + ".unpruned"))
    assert {call[0] for call in fake.calls} == {"INVx1", "NAND2xp33", "NAND3xp33"}
    assert all(call[1] == 0.292 and call[3:] == (True, False, False) for call in fake.calls)
    assert "12 of 12 arcs and edges are kept" in (path / "spread" / "report.md").read_text()
    assert (path / "spread" / "delay_error.png").stat().st_size > 0


def test_arc_with_two_grids_is_run_on_each(tmp_path, monkeypatch):
    validation, _, fake = run(tmp_path, monkeypatch)
    nand3 = [call[2] for call in fake.calls if call[0] == "NAND3xp33"]
    assert [grids[("A", "Y", "negative_unate")][0] for grids in nand3] == [(8, 16, 40), (6, 12, 30)]
    fall = next(arc_edge for arc_edge in validation.arc_edges if arc_edge.key == "NAND3xp33_ASAP7_75t_L/A-Y/fall")
    assert {item.slew for item in fall.points} == {6, 9, 12, 21, 30}


def test_miss_leaves_out_tables_and_marks_dont_use(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    scaled = scaled_value(path, "NAND3xp33_ASAP7_75t_L", "A", "cell_fall", 9, 0.75)
    assert scaled < 2 / 0.05
    misses = {("NAND3xp33_ASAP7_75t_L", "A", "fall", "delay", 9, 0.75): scaled - 2 * 1.001}
    validation, pruned, _ = run(tmp_path, monkeypatch, misses, path)

    assert [arc_edge.key for arc_edge in validation.arc_edges if not arc_edge.kept] == ["NAND3xp33_ASAP7_75t_L/A-Y/fall"]
    cell = read_library(path / LIBRARY).group("cell", "NAND3xp33_ASAP7_75t_L")
    assert cell.get("dont_use") == "true"
    timing = cell.group("pin", "Y").groups("timing")[0]
    assert timing.get("related_pin") == "A"
    assert [table.kind for table in timing.groups()] == ["cell_rise", "rise_transition"]
    assert "cell_fall" in (path / "cells" / "NAND3xp33_ASAP7_75t_L.lib").read_text().split("related_pin : \"B\"")[1]
    assert read_library(path / LIBRARY).group("cell", "NAND2xp33_ASAP7_75t_L").get("dont_use", None) is None
    unpruned = read_library(path / (LIBRARY + ".unpruned")).group("cell", "NAND3xp33_ASAP7_75t_L")
    assert len(unpruned.group("pin", "Y").groups("timing")[0].groups()) == 4

    line = (path / "left_out.txt").read_text()
    assert line == ("left_out:L/a0.40:NAND3xp33_ASAP7_75t_L/A-Y/fall  worst +"
                    f"{100 * 2.002 / (scaled - 2.002):.1f}% (+2.00 ps) at slew 9 ps, load 0.75 fF, between, bound 2.00 ps\n")
    text = (path / "spread" / "report.md").read_text()
    assert "11 of 12 arcs and edges are kept" in text
    assert "- NAND3xp33_ASAP7_75t_L: A to Y fall left out." in text
    assert "| left out |" in text


def test_miss_just_inside_the_floor_is_kept(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    scaled = scaled_value(path, "NAND3xp33_ASAP7_75t_L", "A", "cell_fall", 9, 0.75)
    misses = {("NAND3xp33_ASAP7_75t_L", "A", "fall", "delay", 9, 0.75): scaled - 2 * 0.999}
    validation, pruned, _ = run(tmp_path, monkeypatch, misses, path)
    assert all(arc_edge.kept for arc_edge in validation.arc_edges)
    assert pruned.dont_use == {}


@pytest.mark.parametrize("share, kept", [(1.001, False), (0.999, True)])
def test_transition_share_of_the_bound_in_the_tree(tmp_path, monkeypatch, share, kept):
    path = folder_copy(tmp_path)
    scaled = scaled_value(path, "NAND3xp33_ASAP7_75t_L", "B", "rise_transition", 40, 2)
    assert scaled > 2 / 0.05
    misses = {("NAND3xp33_ASAP7_75t_L", "B", "rise", "transition", 40, 2): scaled / (1 + 0.05 * share)}
    validation, pruned, _ = run(tmp_path, monkeypatch, misses, path)
    assert [arc_edge.kept for arc_edge in validation.arc_edges].count(False) == (0 if kept else 1)
    cell = read_library(path / LIBRARY).group("cell", "NAND3xp33_ASAP7_75t_L")
    assert (cell.get("dont_use", None) is None) is kept


def test_timing_group_goes_when_both_edges_miss(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    misses = {("NAND3xp33_ASAP7_75t_L", "B", edge, "transition", 16, 1): 500.0 for edge in ("rise", "fall")}
    run(tmp_path, monkeypatch, misses, path)
    cell = read_library(path / LIBRARY).group("cell", "NAND3xp33_ASAP7_75t_L")
    assert [timing.get("related_pin") for timing in cell.group("pin", "Y").groups("timing")] == ["A", "C"]
    assert len((path / "left_out.txt").read_text().splitlines()) == 2


def test_corner_left_out_when_inverter_misses(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    misses = {("INVx1_ASAP7_75t_L", "A", "rise", "delay", 40, 2): 10.0}
    validation, pruned, _ = run(tmp_path, monkeypatch, misses, path)
    assert pruned.corner_out == ["INVx1"] and pruned.written is None
    assert not (path / LIBRARY).exists() and not (path / "Makefile").exists()
    assert (path / (LIBRARY + ".unpruned")).is_file()
    lines = (path / "left_out.txt").read_text().splitlines()
    assert lines[0].startswith("left_out:L/a0.40:INVx1_ASAP7_75t_L/A-Y/rise  worst +")
    assert lines[1] == "left_out:L/a0.40:corner  INVx1 misses, so the corner is left out"
    assert "no merged library is written" in (path / "spread" / "report.md").read_text()


@pytest.mark.parametrize("missed, out", [("BUFx8", ["BUFx8"]), ("NAND2xp33", ["NAND2xp33"]), ("NAND3xp33", []),
                                         ("XNOR2xp5", [])])
def test_corner_goes_with_any_mapping_cell(missed, out):
    # ABC crashes with no buffer and refuses two cell classes, so the buffer is a mapping cell like the inverter
    arc_edges = [SimpleNamespace(base=base, kept=base != missed) for base in ("INVx1", "NAND2xp33", "NAND3xp33", "BUFx8",
                                                                              "XNOR2xp5")]
    assert prune.corner_misses(arc_edges) == out


def test_second_run_starts_from_the_unpruned_library(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    misses = {("INVx1_ASAP7_75t_L", "A", "rise", "delay", 40, 2): 10.0}
    run(tmp_path, monkeypatch, misses, path)
    validation, pruned, _ = run(tmp_path, monkeypatch, None, path)
    assert validation.source.name == LIBRARY + ".unpruned"
    assert pruned.corner_out == [] and (path / LIBRARY).is_file() and (path / "Makefile").is_file()
    assert read_library(path / LIBRARY) == read_library(path / (LIBRARY + ".unpruned"))


def test_garbled_record_fails(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    run(tmp_path, monkeypatch, None, path)
    shutil.copyfile(CASES / "record_garbled.json", path / "spread" / "record.json")
    with pytest.raises(SpreadError, match="record.json: garbled"):
        validate.validate(path, tmp_path / "build", 1)


def test_lost_unpruned_copy_fails(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    run(tmp_path, monkeypatch, None, path)
    (path / (LIBRARY + ".unpruned")).unlink()
    with pytest.raises(SpreadError, match="unpruned is gone"):
        validate.validate(path, tmp_path / "build", 1)


def test_errors_csv_has_a_row_per_point(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    rows = report.read_errors(validation.folder.spread / "errors.csv")
    assert len(rows) == sum(len(arc_edge.points) for arc_edge in validation.arc_edges)
    assert {row["kind"] for row in rows} == {"grid", "between"}


# left-out lines

def test_non_unate_senses_share_one_line(tmp_path):
    folder = open_folder(folder_copy(tmp_path))
    first = ArcEdge("XNOR2xp5_ASAP7_75t_L", "XNOR2xp5", "A", "Y", "negative_unate", "rise", [point(110.0, 100.0)])
    second = ArcEdge("XNOR2xp5_ASAP7_75t_L", "XNOR2xp5", "A", "Y", "positive_unate", "rise", [point(80.0, 100.0)])
    for arc_edges in ([first, second], [second, first]):
        assert prune.left_out_lines(folder, arc_edges, []) == [
            "left_out:L/a0.40:XNOR2xp5_ASAP7_75t_L/A-Y/rise  worst -20.0% (-20.00 ps) at slew 8 ps, load 0.5 fF, "
            "grid, bound 5.00 ps"]


# missing and garbled inputs

def test_missing_folder(tmp_path):
    with pytest.raises(SpreadError, match="folder not found"):
        open_folder(tmp_path / "nowhere")


def test_missing_scale_json(tmp_path):
    with pytest.raises(SpreadError, match="has no scale.json"):
        open_folder(tmp_path)


@pytest.mark.parametrize("scale, message", [("scale_garbled.json", "not JSON"), ("scale_no_vdd.json", "no 'vdd'")])
def test_garbled_scale_json(tmp_path, scale, message):
    with pytest.raises(SpreadError, match=message):
        open_folder(folder_copy(tmp_path, scale=scale))


@pytest.mark.parametrize("scale, library, message", [
    ("scale_flavour_R.json", None, "cell INVx1_ASAP7_75t_L is of flavour L, scale.json says R"),
    (None, "empty.lib", "the library holds no cell"),
    ("scale_other_vdd.json", None, "nom_voltage 0.292 V, scale.json says vdd 0.35 V"),
])
def test_library_that_does_not_fit(tmp_path, monkeypatch, scale, library, message):
    path = folder_copy(tmp_path, scale, library)
    monkeypatch.setattr(validate, "Characteriser", lambda *args: pytest.fail("no run may start"))
    with pytest.raises(SpreadError, match=re.escape(message)):
        validate.validate(path, tmp_path / "build", 1)


def test_missing_library(tmp_path):
    path = folder_copy(tmp_path)
    (path / LIBRARY).unlink()
    with pytest.raises(SpreadError, match=f"no library {LIBRARY}"):
        validate.validate(path, tmp_path / "build", 1)


def test_replot_without_errors_csv(tmp_path):
    args = SimpleNamespace(folders=[str(folder_copy(tmp_path))], vs_spice=False, build=tmp_path, jobs=1, run_name="a test run")
    with pytest.raises(SpreadError, match="errors.csv not found; run spread with --vs-spice first"):
        command.command(args)


def test_garbled_errors_csv(tmp_path):
    with pytest.raises(SpreadError, match="errors_garbled.csv:3: a number field"):
        report.read_errors(CASES / "errors_garbled.csv")


# plots

def no_formula(monkeypatch):
    # the formula table needs the anchors and the arc fit, which tests/test_spread_formula.py covers
    monkeypatch.setattr(command.formula, "errors", lambda build, flavour, corner, paths: ({}, []))
    monkeypatch.setattr(command.formula, "markdown", lambda table, unseen, flavour, run: f"{flavour} {run}\n")


def test_replot_and_plots_across_folders(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    no_formula(monkeypatch)
    path = validation.folder.path
    (path / "spread" / "delay_error.png").unlink()
    args = SimpleNamespace(folders=[str(path)], vs_spice=False, build=tmp_path, jobs=1, run_name="a test run")
    assert command.command(args) == 0
    for name in ("delay_error.png", "spread_flavours.png", "delay_split_L.png"):
        assert (path / "spread" / name).stat().st_size > 0


def test_plots_across_alphas(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    no_formula(monkeypatch)
    first = validation.folder.path
    second = tmp_path / "high" / "a0.85"
    shutil.copytree(CASES / "scaled", second)
    shutil.copyfile(CASES / "scale_alpha_085.json", second / "scale.json")
    (second / "spread").mkdir()
    shutil.copyfile(first / "spread" / "errors.csv", second / "spread" / "errors.csv")
    prune.record(open_folder(second), None)
    args = SimpleNamespace(folders=[str(first), str(second)], vs_spice=False, build=tmp_path, jobs=1, run_name="a test run")
    assert command.command(args) == 0
    assert (tmp_path / "spread" / "spread_flavours.png").stat().st_size > 0
    assert (tmp_path / "spread" / "delay_split_L.png").stat().st_size > 0
    assert (tmp_path / "spread" / "formula_L.md").read_text() == "L a test run\n"


def test_errors_of_another_library_are_not_drawn(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    no_formula(monkeypatch)
    path = validation.folder.path

    # the folder scaled again at another supply over the errors of the first library
    shutil.copyfile(CASES / "scale_alpha_085.json", path / "scale.json")
    (path / "spread" / "delay_error.png").unlink()
    args = SimpleNamespace(folders=[str(path)], vs_spice=False, build=tmp_path, jobs=1, run_name="a test run")
    with pytest.raises(SpreadError, match=re.escape(f"{path / 'spread' / 'errors.csv'} was not measured on the library "
                                                    f"that {path / 'scale.json'} describes")):
        command.command(args)
    assert not (path / "spread" / "delay_error.png").exists()


def test_errors_replaced_after_the_validation_are_not_drawn(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    errors = validation.folder.spread / "errors.csv"
    errors.write_text(errors.read_text().replace(",grid,", ",between,", 1))
    with pytest.raises(SpreadError, match="errors.csv is not the one that .*record.json holds; run shallowsupply spread"):
        plots.error_histograms(open_folder(validation.folder.path), "a test run")


def test_errors_without_a_record_are_not_drawn(tmp_path, monkeypatch):
    validation, _, _ = run(tmp_path, monkeypatch)
    (validation.folder.spread / "record.json").unlink()
    with pytest.raises(SpreadError, match="record.json not found; run shallowsupply spread .* --vs-spice"):
        plots.error_histograms(open_folder(validation.folder.path), "a test run")


# listing against the pending list

def listed(tmp_path, left_out, pending):
    path = folder_copy(tmp_path)
    if left_out:
        shutil.copyfile(CASES / "listing" / left_out, path / "left_out.txt")
    stream = io.StringIO()
    return listing.check([path], CASES / "listing" / pending, stream), stream.getvalue()


def test_listing_all_listed(tmp_path):
    status, text = listed(tmp_path, "left_out.txt", "pending_listed.txt")
    assert status == 0
    assert "left_out:L/a0.40:NAND3xp33_ASAP7_75t_L/B-Y/rise: listed" in text
    assert "L/a0.40: 2 left out, 2 rows" in text


def test_listing_wildcard_row(tmp_path):
    assert listed(tmp_path, "left_out.txt", "pending_wildcard.txt")[0] == 0


def test_listing_missing_row(tmp_path):
    status, text = listed(tmp_path, "left_out.txt", "pending_missing.txt")
    assert status == 1
    assert "left_out:L/a0.40:NAND3xp33_ASAP7_75t_L/B-Y/rise: FAIL (left out, but not in" in text


def test_listing_stale_row(tmp_path):
    status, text = listed(tmp_path, "left_out.txt", "pending_stale.txt")
    assert status == 1
    assert re.search(r"NAND2xp33_ASAP7_75t_L/A-Y/fall: FAIL \(.*pending_stale.txt:3 stands for an arc that is no longer", text)


def test_listing_row_of_a_cell_outside_the_library_is_left_to_its_own_run(tmp_path):
    # the release's row for a cell that the CI sample does not scale
    status, text = listed(tmp_path, "left_out.txt", "pending_other_cell.txt")
    assert status == 0
    assert "AOI22xp5" not in text


def test_listing_missing_file(tmp_path):
    with pytest.raises(SpreadError, match="left_out.txt not found"):
        listed(tmp_path, None, "pending_listed.txt")


@pytest.mark.parametrize("left_out, message", [
    ("left_out_garbled.txt", "left_out.txt:2: not a left-out line"),
    ("left_out_other_alpha.txt", "left_out.txt:1: L/a0.85 in a folder of L/a0.40"),
])
def test_listing_garbled_file(tmp_path, left_out, message):
    with pytest.raises(SpreadError, match=re.escape(message)):
        listed(tmp_path, left_out, "pending_listed.txt")


def test_listing_main_exit_status(tmp_path, capsys):
    path = folder_copy(tmp_path)
    assert listing.main([str(path), "--pending", str(CASES / "listing" / "pending_listed.txt")]) == 1
    assert "left_out.txt not found" in capsys.readouterr().err
    shutil.copyfile(CASES / "listing" / "left_out.txt", path / "left_out.txt")
    assert listing.main([str(path), "--pending", str(CASES / "listing" / "pending_listed.txt")]) == 0
    assert listing.main([str(path), "--pending", str(CASES / "listing" / "pending_stale.txt")]) == 1


def test_listing_reads_what_validation_writes(tmp_path, monkeypatch):
    path = folder_copy(tmp_path)
    misses = {("INVx1_ASAP7_75t_L", "A", "rise", "delay", 40, 2): 10.0,
              ("NAND3xp33_ASAP7_75t_L", "C", "fall", "transition", 8, 0.75): 1.0}
    run(tmp_path, monkeypatch, misses, path)
    assert [key for key in listing.read_left_out(open_folder(path))] == [
        "left_out:L/a0.40:INVx1_ASAP7_75t_L/A-Y/rise", "left_out:L/a0.40:NAND3xp33_ASAP7_75t_L/C-Y/fall",
        "left_out:L/a0.40:corner"]


# an edge that the leave-one-out gate left out

def _without_inverter_fall(tmp_path, left_out):
    path = folder_copy(tmp_path)
    library = read_library(path / LIBRARY)
    timing = library.cells()[0].group("pin", "Y").groups("timing")[0]
    timing.items[:] = [item for item in timing.items if getattr(item, "kind", None) not in ("cell_fall", "fall_transition")]
    write_library(library, path / LIBRARY)
    scale = json.loads((path / "scale.json").read_text())
    scale["left_out"] = left_out
    (path / "scale.json").write_text(json.dumps(scale))
    return path


def test_an_edge_left_out_by_the_gate_is_not_asked_for(tmp_path):
    path = _without_inverter_fall(tmp_path, {"INVx1_ASAP7_75t_L/A-Y/fall": {"score": 1.2}})
    folder = open_folder(path)
    found = validate.timings(read_library(path / LIBRARY), folder, path / LIBRARY)
    inverter = next(timing for timing in found if timing.cell == "INVx1_ASAP7_75t_L")
    assert sorted(inverter.tables) == ["cell_rise", "rise_transition"]


def test_an_edge_missing_without_the_gate_fails(tmp_path):
    path = _without_inverter_fall(tmp_path, {})
    with pytest.raises(SpreadError, match="no cell_fall, fall_transition"):
        validate.timings(read_library(path / LIBRARY), open_folder(path), path / LIBRARY)


def test_spread_given_a_library_file_says_it_is_not_a_folder(tmp_path):
    path = folder_copy(tmp_path) / LIBRARY
    with pytest.raises(SpreadError, match="is not a folder"):
        open_folder(path)
    with pytest.raises(SpreadError, match="folder not found"):
        open_folder(tmp_path / "nokit")


@pytest.mark.parametrize("given, named", [([], None), (["--run", "make release on 0123abc"], "make release on 0123abc")])
def test_run_option_leaves_the_command_in_place(given, named):
    from shallowsupply import cli

    args = cli.parser().parse_args(["spread", "low/L/a0.40", *given])
    assert args.run is cli._spread and args.run_name == named


def test_the_direct_runs_take_the_validation_resolution(tmp_path, monkeypatch):
    _, _, fake = run(tmp_path, monkeypatch)
    assert fake.resolution == validate.RESOLUTION


# the step of the direct runs, against ngspice

# XNOR2xp5 L at alpha 0.4 (0.292 V): the slew index of the scaled library, and the arc B to Y with A = 1, whose
# fall transition at 2074.65 ps and 0.1 fF the characterisation's own resolution read 1% long
XNOR2_SLEWS = (43.2, 2074.65, 2766.2)
XNOR2_LOADS = (0.1, 0.41, 0.72)


def _xnor2_fall(build, resolution, monkeypatch):
    from shallowsupply.cells.characterise import Characteriser

    # the stretch sets only the power-up's times and the first pilot's stop, which a retry lengthens
    monkeypatch.setattr(Characteriser, "stretch", lambda self, vdd: 8.644)
    characteriser = Characteriser("L", "TT", build, 4, progress=False, resolution=resolution)
    small = ((43.2,), (0.1,))
    grids = {("A", "Y", "positive_unate"): small, ("A", "Y", "negative_unate"): small,
             ("B", "Y", "negative_unate"): small, ("B", "Y", "positive_unate"): (XNOR2_SLEWS, XNOR2_LOADS)}
    result = characteriser.cell("XNOR2xp5", vdd=0.292, grids=grids, midpoints=False, refine=False, capacitance=False)
    group = next(group for group in result.groups if (group.arc.pin, group.arc.sense) == ("B", "positive_unate"))
    assert group.arc.states == ((("A", 1),),)
    return group.points[(0, "fall")][(2074.65, 0.1)]


@pytest.mark.spice
def test_halving_the_validation_step_moves_a_light_load_transition_by_under_a_thousandth(tmp_path, monkeypatch):
    (tmp_path / "one").mkdir(), (tmp_path / "half").mkdir()
    delay, transition = _xnor2_fall(tmp_path / "one", validate.RESOLUTION, monkeypatch)
    finer_delay, finer_transition = _xnor2_fall(tmp_path / "half", 2 * validate.RESOLUTION, monkeypatch)
    assert abs(transition / finer_transition - 1) < 1e-3
    assert abs(delay / finer_delay - 1) < 1e-3
    assert 90 < finer_transition < 115
