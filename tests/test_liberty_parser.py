import gzip
import re
from pathlib import Path

import numpy as np
import pytest

from shallowsupply.liberty import (Attr, Group, LibertyError, Quoted, Table, dumps, parse,
                                   read_library, write_library)
from shallowsupply.liberty.parser import Comment
from shipped_liberty import shipped

CASES = Path(__file__).parent / "cases" / "liberty"


def test_round_trip_without_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(pytest.fail.Exception, match="FLOW_HOME is not set"):
        shipped("asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz")


def entries(group, path=()):
    here = path + (group.kind, *group.args)
    for item in group.items:
        if isinstance(item, Group):
            yield from entries(item, here)
        elif isinstance(item, Comment):
            yield here, item.place, item.text
        elif isinstance(item, Attr):
            yield here, item.name, item.value, isinstance(item.value, Quoted)
        else:
            yield here, item.name, tuple(item.values), tuple(isinstance(v, Quoted) for v in item.values)


def tables(group):
    for item in group.groups():
        if item.find("values") is not None and item.find("index_1") is not None:
            yield Table.from_group(item)
        yield from tables(item)


@pytest.mark.parametrize("name", ["asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz",
                                  "asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz"])
def test_round_trip(name, tmp_path):
    first = read_library(shipped(name))
    write_library(first, tmp_path / "copy.lib")
    second = read_library(tmp_path / "copy.lib")

    assert list(entries(second)) == list(entries(first))
    pairs = list(zip(tables(first), tables(second), strict=True))
    assert len(pairs) > 100
    for old, new in pairs:
        assert np.array_equal(old.index_1, new.index_1)
        assert (old.index_2 is None) == (new.index_2 is None)
        if old.index_2 is not None:
            assert np.array_equal(old.index_2, new.index_2)
        assert np.array_equal(old.values, new.values)


def test_tiny_library_reads():
    library = read_library(CASES / "tiny.lib")
    assert [cell.name for cell in library.cells()] == ["INVx1_tiny", "BUFx1_tiny"]
    assert library.get("capacitive_load_unit") == ["1", "ff"]
    assert library.get("time_unit") == "1ps" and isinstance(library.get("time_unit"), Quoted)
    assert library.group("cell", "INVx1_tiny").number("area") == 0.5
    assert library.group("cell", "INVx1_tiny").group("pin", "Y").get("function") == "(!A)"


@pytest.mark.parametrize("name, line, words", [
    ("unclosed_brace.lib", 5, "library (garbled)/cell (INVx1_garbled)/pin (A): never closed, "
                              "its '}' is missing before line 7"),
    ("pin_brace.lib", 23, "library (probe)/cell (INVx1_probe)/pin (A): never closed, its '}' is missing before line 34"),
    ("library_brace.lib", 62, "library (probe) from line 2 is never closed"),
    ("extra_brace.lib", 7, "'cell' after the end of library (garbled)"),
    ("missing_semicolon.lib", 5, "missing ';' after direction"),
    ("unknown_token.lib", 4, "unknown token '='"),
    ("open_string.lib", 5, "string is not closed"),
    ("bad_values.lib", 7, "expected ',' or ')'"),
    ("comment_open.lib", 5, "comment is never closed"),
    ("bus_open.lib", 5, "expected ',' or ')', found ':'"),
    ("function_stray.lib", 6, "function: unknown token '#'"),
    ("function_product.lib", 6, "starts with a name and '*', quote it"),
    ("function_sum.lib", 12, "function: OpenSTA refuses an unquoted value that starts with a name and '+'"),
])
def test_garbled_file_names_file_and_line(name, line, words):
    with pytest.raises(LibertyError, match=f"{name}:{line}: ") as caught:
        read_library(CASES / name)
    assert caught.value.line == line
    assert words in str(caught.value)


def test_forms_write_back_as_read(tmp_path):
    first = read_library(CASES / "forms.lib")
    write_library(first, tmp_path / "copy.lib")
    assert (tmp_path / "copy.lib").read_text() == (CASES / "forms.lib").read_text()
    assert read_library(tmp_path / "copy.lib") == first


@pytest.mark.parametrize("cell, function", [("NAND2x1_forms", "!(A&B)"), ("NAND2x2_forms", "(A*B)'"),
                                            ("AND2x1_forms", "A&B"), ("BUF4x1_forms", Quoted("D"))])
def test_unquoted_functions(cell, function):
    pins = read_library(CASES / "forms.lib").group("cell", cell).groups()
    value = pins[-1].get("function")
    assert value == function and isinstance(value, Quoted) == isinstance(function, Quoted)


# OpenSTA 3.1.0 (read_liberty, then report_lib_cell) on function_sum.lib with each form in
# place of A+B: every unquoted form below gave "Error: 164 function_sum.lib line 12, syntax
# error", and the forms that it reads gave function=A+B, A+B, !A+B and (A+B)+A

def sum_case(tmp_path, form):
    path = tmp_path / "sum.lib"
    path.write_text((CASES / "function_sum.lib").read_text().replace("A+B;", f"{form};"))
    return path


@pytest.mark.parametrize("form", ["A+B", "A + B", "A +B", "A+ B", "A+B+A", "A+1", "+A"])
def test_unquoted_sum_is_refused(tmp_path, form):
    with pytest.raises(LibertyError, match="sum.lib:12: function: ") as caught:
        read_library(sum_case(tmp_path, form))
    assert caught.value.line == 12


@pytest.mark.parametrize("form, function", [('"A+B"', Quoted("A+B")), ("(A+B)", "(A+B)"), ("!A+B", "!A+B"),
                                            ("A|B+A", "A|B+A")])
def test_sum_that_opensta_reads(tmp_path, form, function):
    value = read_library(sum_case(tmp_path, form)).group("cell").group("pin", "Y").get("function")
    assert value == function and isinstance(value, Quoted) == isinstance(function, Quoted)


# OpenSTA 3.1.0 reads every one of these, in a simple and in a complex attribute
@pytest.mark.parametrize("value", ["1.5e-3", "1.5e+3", "1e+06", "+1", "-1", "VDD-1", "A-B", ".5"])
def test_words_with_signs_still_read(value):
    library = parse(f"library (signs) {{\n  nom_voltage : {value};\n  pin (P) {{\n"
                    f"    level ({value}, {value});\n  }}\n}}\n")
    assert library.get("nom_voltage") == value and not isinstance(library.get("nom_voltage"), Quoted)
    assert library.group("pin").get("level") == [value, value]


# OpenSTA 3.1.0 reads these voltage expressions as well
@pytest.mark.xfail(strict=True, reason="listed miss: voltage expressions are refused, see own:liberty:voltage_expressions "
                                       "in signoff/pending")
@pytest.mark.parametrize("value", ["VDD * 0.3", "0.3 * VDD", "1e-3 + A"])
def test_voltage_expressions_read(value):
    library = parse(f"library (volts) {{\n  input_voltage (cmos) {{\n    vih : {value};\n  }}\n}}\n")
    assert library.group("input_voltage").get("vih") == value


def test_sum_is_written_quoted():
    pin = parse('pin (Y) {\n  function : "A";\n}\n')
    pin.items[0] = Attr("function", "A+B")
    text = dumps(pin)
    assert 'function : "A+B";' in text
    assert parse(text).get("function") == Quoted("A+B")


# reading

def names_and_offsets(group):
    yield group.kind, group.offset
    for item in group.items:
        if isinstance(item, Group):
            yield from names_and_offsets(item)
        elif not isinstance(item, Comment):
            yield item.name, item.offset


def typed(group):
    """Every text of the tree with its type, group arguments included."""
    yield group.kind, [(type(arg), arg) for arg in group.args], len(group.items)
    for item in group.items:
        if isinstance(item, Group):
            yield from typed(item)
        elif isinstance(item, Comment):
            yield item.place, item.text
        elif isinstance(item, Attr):
            yield item.name, type(item.value), item.value
        else:
            yield item.name, [(type(value), value) for value in item.values]


@pytest.mark.parametrize("name", ["asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz", "forms.lib", "tiny.lib"])
def test_whole_statements_read_as_tokens_do(name):
    path = CASES / name if name.endswith(".lib") else shipped(name)
    data = path.read_bytes()
    text = (gzip.decompress(data) if data[:2] == b"\x1f\x8b" else data).decode()
    first = parse(text)
    for kind, offset in names_and_offsets(first):
        assert text.startswith(kind, offset)

    # a joined line after every statement sends the next one to the token reader
    joined = re.sub(r"([;{}])\n", r"\1 \\\n", text)
    assert joined.count("\\\n") > text.count("\\\n") + 10
    assert list(typed(parse(joined))) == list(typed(first))


def test_bus_pin_name():
    cell = read_library(CASES / "forms.lib").group("cell", "BUF4x1_forms")
    assert cell.group("bus", "D").group("pin").name == "D[3:0]"
    assert "      pin (D[3:0]) {" in dumps(cell, depth=1).splitlines()


def test_comments_in_place():
    library = read_library(CASES / "forms.lib")
    cell = library.group("cell", "NAND2x1_forms")
    assert library.items[:2] == [Comment("\nhand written, small numbers only\n", "head"),
                                 Comment(" units as in the shipped files ")]
    assert library.items[-1] == Comment(" end of forms ", "tail")
    assert cell.items[0] == Comment(" function left unquoted ")
    assert cell.group("pin", "Y").items[1] == Comment(' same as "!(A*B)" ')


def test_comments_are_not_attributes():
    library = read_library(CASES / "forms.lib")
    pin = library.group("cell", "NAND2x1_forms").group("pin", "Y")
    library.set("nom_voltage", 0.7)
    pin.set("max_capacitance", 46.08)
    pin.remove("function")
    assert [getattr(item, "name", None) for item in pin.items] == ["direction", None, "max_capacitance"]
    assert parse(dumps(library)) == library


def test_comment_that_would_end_early():
    group = Group("library", ["nokit"], [Comment(" a */ b ")])
    with pytest.raises(LibertyError, match="would end early"):
        dumps(group)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        read_library(tmp_path / "nokit.lib")


def test_lookups_name_the_path():
    cell = read_library(CASES / "tiny.lib").group("cell", "INVx1_tiny")
    with pytest.raises(LibertyError, match=r"library \(tiny\)/cell \(INVx1_tiny\): no attribute leakage"):
        cell.get("leakage")
    with pytest.raises(LibertyError, match=r"cell \(INVx1_tiny\): no group pin \(Z\)"):
        cell.group("pin", "Z")


def test_set_and_remove():
    library = read_library(CASES / "tiny.lib")
    pin = library.group("cell", "INVx1_tiny").group("pin", "Y")
    pin.set("function", "A")
    pin.set("max_capacitance", 46.08)
    pin.set("index_1", ["1, 2"])
    pin.remove("direction")
    assert isinstance(pin.get("function"), Quoted)
    assert pin.items[-1].kind == "timing" and pin.get("max_capacitance") == "46.08"
    assert pin.find("direction") is None
    assert '      index_1 ("1, 2");' in dumps(library).splitlines()
