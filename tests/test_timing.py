import re
import shutil
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.mapping import MappingError
from shallowsupply.mapping.check import compare_timing, map_design
from shallowsupply.mapping.timing import first_difference, read_outputs, read_report, time_netlist

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = Path(__file__).parent / "fixtures" / "mapping" / "shallowsupply_L_TT_kit.lib"
INV = "INVx1_ASAP7_75t_L"

# one NAND2xp33 A to Y rise delay at 20 ps, which the first gate of the adder's latest path reads
DELAY_ROW = '"14.0644, 17.868, 24.9535,'
SLOWER_ROW = '"14.0644, 17.868, 29.9535,'


def inverters(count, folder):
    """A netlist of count inverters side by side, so that it has exactly count paths."""
    cells = "\n".join(f"  {INV} u{index} (.A(a[{index}]), .Y(y[{index}]));" for index in range(count))
    netlist = folder / "row.v"
    netlist.write_text(f"module row (a, y);\n  input [{count - 1}:0] a;\n  output [{count - 1}:0] y;\n"
                       f"{cells}\nendmodule\n")
    return netlist


@pytest.fixture(scope="module")
def adder(tmp_path_factory):
    work = tmp_path_factory.mktemp("adder")
    return map_design(LIBRARY, CASES / "adder4.v", "adder4", work).timing


def blocks(report):
    head, *paths = report.read_text().split("\nStartpoint: ")
    return head, paths


# designs

def test_comparator_times_every_output(tmp_path):
    timing = map_design(LIBRARY, CASES / "cmpmux4.v", "cmpmux4", tmp_path).timing
    assert sorted(timing.outputs) == ["gt", "y[0]", "y[1]", "y[2]", "y[3]"]
    assert timing.paths == {"max": 20, "min": 20}
    assert timing.worst["max"] > timing.worst["min"] > 0


def test_report_records_the_settings_and_names_no_path(adder):
    text = adder.report.read_text()
    assert text.startswith("input transition 20 ps\noutput load 2.88 fF\npaths 20\n")
    assert "/" not in "".join(re.findall(r"^\S.*$", text, re.M))
    assert str(LIBRARY.parent) not in text and str(adder.report.parent) not in text


def test_output_tied_to_a_constant_fails(tmp_path):
    with pytest.raises(MappingError, match=r"outputs of tied with no timed path: low \(max\), low \(min\)"):
        map_design(LIBRARY, CASES / "tied.v", "tied", tmp_path, paths=2)


def test_output_without_a_min_path_fails(tmp_path):
    listing = tmp_path / "outputs.txt"
    listing.write_text("output y\noutput z\nmax z\nmax y\nmin y\n")
    with pytest.raises(MappingError, match=r"no timed path: z \(min\)$"):
        read_outputs(listing, "pair")
    listing.write_text("output y\noutput z\nmax z\nmax y\nmin y\nmin z\n")
    assert read_outputs(listing, "pair") == ["y", "z"]


# path count limits

def test_twenty_paths_pass_where_twenty_are_asked(tmp_path):
    timing = time_netlist([LIBRARY], inverters(20, tmp_path), "row", tmp_path, paths=20)
    assert timing.paths == {"max": 20, "min": 20}
    assert len(timing.outputs) == 20


def test_nineteen_paths_fail_where_twenty_are_asked(tmp_path):
    with pytest.raises(MappingError, match="holds 19 max paths where 20 were asked"):
        time_netlist([LIBRARY], inverters(19, tmp_path), "row", tmp_path, paths=20)


# tools and inputs

def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(MappingError, match="sta \\(OpenSTA\\) is not on PATH"):
        time_netlist([LIBRARY], inverters(2, tmp_path), "row", tmp_path, paths=2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MappingError, match="sta exited 1 timing row: Error: cannot read file .*none.v"):
        time_netlist([LIBRARY], tmp_path / "none.v", "row", tmp_path, paths=2)


def test_library_warning_fails(tmp_path):
    library = looped(tmp_path)
    with pytest.raises(MappingError, match=r"OpenSTA complained while timing row \(1 lines\), first "
                                           r"'Warning 1212: .*timing group from output port"):
        time_netlist([library], inverters(2, tmp_path), "row", tmp_path, paths=2)


@pytest.mark.parametrize("old, new, reason", [
    ("Cap      Slew", "         Slew", "lacks the field Cap"),
    ("Cap      Slew", "Cap          ", "lacks the field Slew"),
    (" data arrival time", " arrival", "cannot be parsed"),
])
def test_report_without_a_field_fails(adder, tmp_path, old, new, reason):
    report = tmp_path / "timing.rpt"
    report.write_text(adder.report.read_text().replace(old, new))
    with pytest.raises(MappingError, match=reason):
        read_report(report, 20)


def test_report_without_input_pins_fails(adder, tmp_path):
    report = tmp_path / "timing.rpt"
    rows = adder.report.read_text().splitlines()
    report.write_text("\n".join(row for row in rows if not re.search(r"^ {10,}\S+ +\S+ +\S+ [v^] _\d+_/[A-C] ", row)))
    with pytest.raises(MappingError, match="path 1 of .* lacks the input pin of _"):
        read_report(report, 20)


def test_report_with_too_few_digits_fails(adder, tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text(re.sub(r"(\d+\.\d{3})\d", r"\1", adder.report.read_text()))
    with pytest.raises(MappingError, match="gives 3 digits, 4 are needed"):
        read_report(report, 20)


def test_garbled_report_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text("paths 20\n")
    with pytest.raises(MappingError, match="holds no timing path"):
        read_report(report, 20)
    report.write_text("paths 20\nStartpoint: a[0] (input port)\nEndpoint: s[0]\n")
    with pytest.raises(MappingError, match="path 1 of .* cannot be parsed"):
        read_report(report, 20)


# worst arrivals

def test_worst_arrivals_do_not_depend_on_the_order(adder, tmp_path):
    head, paths = blocks(adder.report)
    arrivals = [float(re.search(r"(\S+) +data arrival time", path)[1]) for path in paths]
    ordered = tmp_path / "ordered.rpt"
    reversed_ = tmp_path / "reversed.rpt"
    ordered.write_text("\nStartpoint: ".join([head, *paths]))
    reversed_.write_text("\nStartpoint: ".join([head, *reversed(paths)]))

    expected = {"max": max(arrivals[:20]), "min": min(arrivals[20:])}
    assert read_report(ordered, 20) == ({"max": 20, "min": 20}, expected)
    assert read_report(reversed_, 20) == ({"max": 20, "min": 20}, expected)


# round trip

def test_exact_copy_times_the_same(tmp_path):
    copy = tmp_path / "copy.lib"
    shutil.copy(LIBRARY, copy)
    report, count, complaints = compare_timing([LIBRARY], [copy], CASES / "adder4.v", "adder4", tmp_path / "trip")
    assert count == 40 and complaints == []
    assert report == tmp_path / "trip" / "copies" / "timing.rpt"


def looped(folder, name="looped.lib"):
    """The library with a dont_use twin of the inverter whose timing group is related to its own output, which
    OpenSTA warns on while the mapping leaves the twin alone."""
    text = LIBRARY.read_text()
    start = text.index(f"  cell ({INV})")
    end = text.index("\n  cell (", start + 1)
    twin = text[start:end].replace(f"cell ({INV})", "cell (INVx1_looped)", 1).replace(
        'related_pin : "A";', 'related_pin : "Y";', 1).replace("{\n", "{\n    dont_use : true;\n", 1)
    library = folder / name
    library.write_text(text[:end] + "\n" + twin + text[end:])
    return library


def test_copy_that_warns_as_the_shipped_file_passes(tmp_path, monkeypatch):
    # the copy is named by a relative path, as make round-trip names it
    monkeypatch.chdir(tmp_path)
    shipped = looped(tmp_path)
    copy = Path("copy") / "looped.lib"
    copy.parent.mkdir()
    copy.write_text("\n" + shipped.read_text())
    _, count, complaints = compare_timing([shipped], [copy], CASES / "adder4.v", "adder4", Path("trip"))
    assert count == 40
    assert complaints == ["Warning 1212: <library 1> line, timing group from output port."]


@pytest.mark.parametrize("warns", ["shipped", "copy"])
def test_copy_that_warns_otherwise_fails(tmp_path, warns):
    plain = tmp_path / "plain.lib"
    shutil.copy(LIBRARY, plain)
    pair = [looped(tmp_path), plain]
    shipped, copy = pair if warns == "shipped" else pair[::-1]
    with pytest.raises(MappingError, match="complaints while timing adder4 differ from those expected"
                                           if warns == "shipped" else "OpenSTA complained while timing adder4"):
        compare_timing([shipped], [copy], CASES / "adder4.v", "adder4", tmp_path / "trip")


def test_copy_with_one_delay_changed_fails(tmp_path):
    text = LIBRARY.read_text()
    assert text.count(DELAY_ROW) == 1
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace(DELAY_ROW, SLOWER_ROW))
    with pytest.raises(MappingError) as failure:
        compare_timing([LIBRARY], [copy], CASES / "adder4.v", "adder4", tmp_path / "trip")
    found = re.search(r"shipped/timing.rpt line (\d+) '(.*)', .*copies/timing.rpt line (\d+) '(.*)'$",
                      str(failure.value))
    assert found and found[1] == found[3]
    assert found[2] != found[4] and "NAND2xp33_ASAP7_75t_L" in found[2] + found[4]


def test_copies_must_match_the_shipped_count(tmp_path):
    with pytest.raises(MappingError, match="1 shipped libraries against 2 copies"):
        compare_timing([LIBRARY], [LIBRARY, LIBRARY], CASES / "adder4.v", "adder4", tmp_path)


def test_lines_that_name_a_path_are_left_out(tmp_path):
    first, second = tmp_path / "first.rpt", tmp_path / "second.rpt"
    first.write_text("read /kit/a.lib\nsame\nleft\n")
    second.write_text("read /copies/a.lib\nsame\nright\n")
    assert first_difference(first, second, ["/kit/a.lib", "/copies/a.lib"]) == ((3, "left"), (3, "right"))
    assert first_difference(second, first, ["/kit/a.lib", "/copies/a.lib"]) == ((3, "right"), (3, "left"))
    second.write_text("read /copies/a.lib\nsame\nleft\n")
    assert first_difference(first, second, ["/kit/a.lib", "/copies/a.lib"]) is None


# several libraries

def split_library(folder):
    parts = []
    for name, cells in (("gates", [INV, "NAND2xp33_ASAP7_75t_L", "NAND3xp33_ASAP7_75t_L"]),
                        ("buffers", ["BUFx8_ASAP7_75t_L"])):
        part = folder / f"{name}.lib"
        assert cli.main(["subset", str(LIBRARY), "--cells", *cells, "-o", str(part)]) == 0

        # OpenSTA warns on two libraries of one name
        part.write_text(part.read_text().replace("library (shallowsupply_L_TT_kit)", f"library ({name})"))
        parts.append(str(part))
    return parts


def test_adder_maps_onto_two_libraries(tmp_path, capsys):
    status = cli.main(["map", *split_library(tmp_path), "--design", str(CASES / "adder4.v"), "--top", "adder4",
                       "--work", str(tmp_path / "work")])
    output = capsys.readouterr()
    assert status == 0, output.err
    assert re.search(r"^adder4: OpenSTA timed all 5 outputs, 20 max and 20 min paths", output.out, re.M)
    assert sorted(path.name for path in (tmp_path / "work").glob("library*.lib")) == ["library1.lib", "library2.lib"]


def test_buffer_file_first_fails(tmp_path, capsys):
    # ABC fails when the file that holds the buffer alone comes first
    gates, buffers = split_library(tmp_path)
    status = cli.main(["map", buffers, gates, "--design", str(CASES / "adder4.v"), "--top", "adder4"])
    assert status == 1
    assert "ABC failed with status B" in capsys.readouterr().err
