import contextlib
import gzip
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.mapping import MappingError
from shallowsupply.mapping import check
from shallowsupply.mapping.check import check_netlist, library_cells, map_design, netlist_counts, prove

CASES = Path(__file__).parent / "cases" / "mapping"
LIBRARY = Path(__file__).parent / "fixtures" / "mapping" / "shallowsupply_L_TT_kit.lib"
ADDER = Path(__file__).parent / "cases" / "paths" / "adder4.v"
INV, NAND2, NAND3, BUF = (f"{base}_ASAP7_75t_L" for base in ("INVx1", "NAND2xp33", "NAND3xp33", "BUFx8"))


def map_adder(library, capsys):
    status = cli.main(["map", str(library), "--design", str(ADDER), "--top", "adder4"])
    return status, capsys.readouterr()


def simulate(netlist, work):
    """Runs every one of the 512 input vectors through the netlist with hand-written cell models."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is needed for the simulation"
    program = work / "adder4_tb.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(program), str(CASES / "adder4_tb.v"), str(CASES / "cells_L.v"),
                    str(netlist)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True).stdout


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    work = tmp_path_factory.mktemp("mapped")
    return map_design(LIBRARY, ADDER, "adder4", work), work


# mapping that passes

def test_adder_maps_onto_the_kit_cells(capsys):
    status, output = map_adder(LIBRARY, capsys)
    assert status == 0, output.err
    summary = re.search(r"^adder4: (\d+) cells, area ([0-9.]+)$", output.out, re.M)
    rows = re.findall(r"^  (\S+) +(\d+)$", output.out, re.M)
    assert summary and float(summary[2]) > 0
    assert {name for name, _ in rows} <= {INV, NAND2, NAND3, BUF}
    assert sum(int(count) for _, count in rows) == int(summary[1]) > 0
    assert "adder4: mapped netlist proved equivalent" in output.out
    assert re.search(r"^adder4: OpenSTA timed all 5 outputs, 20 max and 20 min paths, latest arrival [0-9.]+ ps",
                     output.out, re.M)


def test_mapped_adder_adds_every_input(mapped):
    mapping, work = mapped
    assert set(mapping.counts) <= {INV, NAND2, NAND3, BUF}
    assert "vectors 512 errors 0" in simulate(mapping.netlist, work)


def test_split_folder_is_accepted(tmp_path, capsys):
    assert cli.main(["merge", str(LIBRARY), "-o", str(tmp_path / "split"), "--name", "shallowsupply_L_TT_kit"]) == 0
    status, output = map_adder(tmp_path / "split", capsys)
    assert status == 0, output.err


def test_relative_work_folder_keeps_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = cli.main(["map", str(LIBRARY), "--design", str(ADDER), "--top", "adder4", "--work", "work"])
    assert status == 0, capsys.readouterr().err
    assert capsys.readouterr().out.splitlines()[-1] == "work/mapped.v"
    assert "vectors 512 errors 0" in simulate(tmp_path / "work" / "mapped.v", tmp_path)


def test_abc_honours_dont_use(tmp_path, capsys):
    library = tmp_path / "no_nand3.lib"
    assert cli.main(["edit", str(LIBRARY), f"cell:{NAND3}/dont_use=true", "-o", str(library)]) == 0
    status, output = map_adder(library, capsys)
    assert status == 0, output.err
    assert NAND3 not in output.out and NAND2 in output.out


# libraries that ABC cannot use

def test_library_without_a_buffer_fails(tmp_path, capsys):
    library = tmp_path / "no_buffer.lib"
    assert cli.main(["subset", str(LIBRARY), "--cells", INV, NAND2, NAND3, "-o", str(library)]) == 0
    status, output = map_adder(library, capsys)
    assert status == 1
    assert "ABC failed with status B; the library has no buffer that is not dont_use" in output.err


def test_buffer_marked_dont_use_fails(tmp_path, capsys):
    library = tmp_path / "buffer_dont_use.lib"
    assert cli.main(["edit", str(LIBRARY), f"cell:{BUF}/dont_use=true", "-o", str(library)]) == 0
    status, output = map_adder(library, capsys)
    assert status == 1
    assert "ABC failed with status B; the library has no buffer that is not dont_use" in output.err


def test_two_cell_classes_fail(tmp_path, capsys):
    library = tmp_path / "two.lib"
    assert cli.main(["subset", str(LIBRARY), "--cells", INV, NAND2, "-o", str(library)]) == 0
    status, output = map_adder(library, capsys)
    assert status == 1
    assert "Library with only 2 cell classes cannot be used" in output.err


def test_missing_library_fails(tmp_path, capsys):
    status, output = map_adder(tmp_path / "none.lib", capsys)
    assert status == 1
    assert f"{tmp_path / 'none.lib'}: No such file or directory" in output.err


def test_garbled_library_fails(tmp_path, capsys):
    library = tmp_path / "cut.lib"
    library.write_bytes(LIBRARY.read_bytes()[:30000])
    status, output = map_adder(library, capsys)
    assert status == 1
    assert "never closed" in output.err


# designs and tools

def test_design_without_cells_fails(capsys):
    status = cli.main(["map", str(LIBRARY), "--design", str(CASES / "passthrough.v"), "--top", "passthrough"])
    assert status == 1
    assert "holds no cell of the library" in capsys.readouterr().err


@pytest.mark.parametrize("term", [None, "dumb"])
def test_long_work_path_without_term_maps(tmp_path, term):
    # a deadlock has no count to bound, so this test alone runs the mapping in a child and bounds it at about a
    # hundred times its usual second
    work = tmp_path / ("x" * 120) / ("y" * 100)
    environment = {name: value for name, value in os.environ.items() if name not in ("TERM", "COLUMNS")}
    if term:
        environment["TERM"] = term
    try:
        done = subprocess.run([sys.executable, "-m", "shallowsupply.cli", "map", str(LIBRARY), "--design",
                               str(ADDER), "--top", "adder4", "--work", str(work)], capture_output=True, text=True,
                              timeout=150, env=environment)
    except subprocess.TimeoutExpired:
        # yosys and its ABC run in a session of their own and outlive the child, so they are ended by folder
        for process in Path("/proc").glob("[0-9]*"):
            with contextlib.suppress(OSError):
                if Path(os.readlink(process / "cwd")).is_relative_to(work):
                    os.kill(int(process.name), signal.SIGKILL)
        raise
    assert done.returncode == 0, done.stderr
    assert "adder4: OpenSTA timed all 5 outputs" in done.stdout


def test_missing_yosys_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "/nonexistent")
    status, output = map_adder(LIBRARY, capsys)
    assert status == 1
    assert "yosys is not on PATH" in output.err


# netlist limits

def test_netlist_of_library_cells_passes(mapped):
    mapping, work = mapped
    check_netlist(netlist_counts(work / "mapped.json"), library_cells(LIBRARY), "adder4")


def test_one_foreign_cell_fails(mapped, tmp_path):
    mapping, work = mapped
    netlist = json.loads((work / "mapped.json").read_text())
    netlist["modules"]["adder4"]["cells"]["left"] = {"type": "$_AND_", "connections": {}}
    (tmp_path / "mapped.json").write_text(json.dumps(netlist))
    with pytest.raises(MappingError, match=r"not in the library: \$_AND_ \(1\)"):
        check_netlist(netlist_counts(tmp_path / "mapped.json"), library_cells(LIBRARY), "adder4")


def test_one_dont_use_cell_fails(mapped):
    counts = dict(mapped[0].counts, **{NAND3: 1})
    cells = library_cells(LIBRARY)
    cells[NAND3] = replace(cells[NAND3], dont_use=True)
    with pytest.raises(MappingError, match=rf"marked dont_use in the library: {NAND3} \(1\)"):
        check_netlist(counts, cells, "adder4")


def test_dont_use_is_read_from_the_library(tmp_path):
    library = tmp_path / "marked.lib"
    assert cli.main(["edit", str(LIBRARY), f"cell:{NAND3}/dont_use=true", "-o", str(library)]) == 0
    cells = library_cells(library)
    assert cells[NAND3].dont_use and not cells[NAND2].dont_use
    assert [name for name, cell in cells.items() if cell.buffer] == [BUF]


# equivalence

def test_netlist_that_does_not_add_fails(mapped, tmp_path):
    mapping, work = mapped
    text = mapping.netlist.read_text()
    first = text.index(f"{INV} ")
    start = text.index(".A(", first) + 3
    end = text.index(")", start)
    wrong = "b[3]" if text[start:end] != "b[3]" else "a[3]"
    for name in ("library1.lib", "mapped.v"):
        shutil.copy(work / name, tmp_path / name)
    (tmp_path / "mapped.v").write_text(text[:start] + wrong + text[end:])

    assert "vectors 512 errors 0" not in simulate(tmp_path / "mapped.v", tmp_path)
    with pytest.raises(MappingError, match="does not compute adder4 .* sat found a counterexample"):
        prove(ADDER, "adder4", "mapped.v", ["library1.lib"], tmp_path)


def test_plain_copies_of_gzip_and_plain_libraries(tmp_path):
    plain, packed, broken = tmp_path / "a.lib", tmp_path / "b.lib.gz", tmp_path / "c.lib.gz"
    plain.write_text("library (a) { }\n")
    packed.write_bytes(gzip.compress(b"library (b) { }\n"))
    broken.write_bytes(b"\x1f\x8b not gzip")
    copies = check.plain_copies([plain, packed], tmp_path / "work")
    assert [copy.name for copy in copies] == ["library1.lib", "library2.lib"]
    assert [copy.read_text() for copy in copies] == ["library (a) { }\n", "library (b) { }\n"]
    with pytest.raises(MappingError, match="cannot be copied"):
        check.plain_copies([broken], tmp_path / "work")
    assert not (tmp_path / "work" / "library2.lib").exists()
