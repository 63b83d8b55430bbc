import os
import subprocess
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.liberty import LibertyError, Table, read_library
from shallowsupply.liberty.library import edit

CASES = Path(__file__).parent / "cases" / "liberty"
PROBE = CASES / "probe.lib"
TABLE = "library (probe)/cell (INVx1_probe)/pin (Y)/timing ()"


def probe_with(tmp_path, old, new):
    text = PROBE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "probe.lib"
    path.write_text(text.replace(old, new))
    return path


def test_probe_reads():
    library = read_library(PROBE)
    rise = library.group("cell", "INVx1_probe").group("pin", "Y").group("timing").group("cell_rise")
    assert Table.from_group(rise, library.group("lu_table_template")).values.shape == (2, 3)


# OpenSTA 3.1.0 (sta -no_init -no_splash -exit on a script of read_liberty FILE) printed the
# line above each case

@pytest.mark.parametrize("name, line, words", [
    # Warning 1259: row_short.lib line 43, cell_rise row has 2 columns but axis has 3.
    ("row_short.lib", 45, f"{TABLE}/cell_rise (delay_2x3): values row 2 of 2 has 2 numbers, index_2 has 3"),
    # Warning 1259: row_long.lib line 43, cell_rise row has 4 columns but axis has 3.
    ("row_long.lib", 45, f"{TABLE}/cell_rise (delay_2x3): values row 2 of 2 has 4 numbers, index_2 has 3"),
    # Warning 1261: rows_missing.lib line 43, cell_rise has 1 rows but axis has 2.
    ("rows_missing.lib", 43, f"{TABLE}/cell_rise (delay_2x3): values has 1 row, index_1 has 2"),
    # Warning 1261: power_rows.lib line 28, rise_power has 3 rows but axis has 1.
    ("power_rows.lib", 28, "pin (A)/internal_power ()/rise_power (passive_3): values has 3 rows, "
                           "a table of one index has one"),
    # Warning 1173: index_down.lib line 42, non-increasing table index values.
    ("index_down.lib", 42, f"{TABLE}/cell_rise (delay_2x3): index_1 is not strictly increasing: 20, 5"),
    # Warning 1173: index_equal.lib line 42, non-increasing table index values.
    ("index_equal.lib", 42, f"{TABLE}/cell_rise (delay_2x3): index_1 is not strictly increasing: 5, 5"),
    # Warning 1178: template_index_down.lib line 17, non-increasing table index values.
    ("template_index_down.lib", 19, "library (probe)/power_lut_template (passive_3): index_1 is not strictly "
                                    "increasing: 5, 20, 10"),
    # Warning 1153: unit_parsec.lib line 4, unknown unit suffix parsec.
    ("unit_parsec.lib", 4, 'library (probe): time_unit "1parsec" is not 1, 10 or 100'),
    # Warning 1253: unknown_template.lib line 51, table template nokit_2x3 not found.
    ("unknown_template.lib", 51, f"{TABLE}/cell_fall (nokit_2x3): no table template nokit_2x3"),
    # Warning 1310: values_word.lib line 52, 12x is not a float.
    ("values_word.lib", 53, f"{TABLE}/cell_fall (delay_2x3): values row 1 holds 12x, which is not a number"),
    # no warning, OpenSTA reads the nan
    ("values_nan.lib", 53, f"{TABLE}/cell_fall (delay_2x3): values row 1 holds nan, which is not a finite number"),
    # Error: 164 pin_brace.lib line 63, syntax error
    ("pin_brace.lib", 23, "library (probe)/cell (INVx1_probe)/pin (A): never closed, "
                          "its '}' is missing before line 34"),
])
def test_case_names_file_line_and_group(name, line, words):
    with pytest.raises(LibertyError) as caught:
        read_library(CASES / name)
    assert str(caught.value).startswith(f"{CASES / name}:{line}: ")
    assert words in str(caught.value)


# rows

@pytest.mark.parametrize("row, numbers", [
    ("13 21 40", 3),
    ("13, 21, 40,", 3),
    ("13, , 40", 2),
])
def test_row_parts_like_opensta(tmp_path, row, numbers):
    path = probe_with(tmp_path, '"13, 21, 40" \\', f'"{row}" \\')
    if numbers == 3:
        assert read_library(path)
    else:
        with pytest.raises(LibertyError, match=f"values row 2 of 2 has {numbers} numbers, index_2 has 3"):
            read_library(path)


@pytest.mark.parametrize("value", ["inf", "-inf", "1e400", "1_000", "0x"])
def test_row_number_must_be_finite(tmp_path, value):
    with pytest.raises(LibertyError, match=f"values row 2 holds {value}, which is not a"):
        read_library(probe_with(tmp_path, '"13, 21, 40" \\', f'"13, {value}, 40" \\'))


@pytest.mark.parametrize("value, good", [
    ("1" + "0" * 400, False),
    ("-" + "9" * 400, False),
    ("9" * 200 + ".5e99", True),
    ("-" + "9" * 200 + "e99", True),
    ("1" + "0" * 300, True),
    ("1e-400", True),
    ("3E+05", True),
    ("+3", True),
    (".5", True),
])
def test_long_numbers_in_rows(tmp_path, value, good):
    path = probe_with(tmp_path, '"13, 21, 40" \\', f'"13, {value}, 40" \\')
    if good:
        assert read_library(path)
    else:
        with pytest.raises(LibertyError, match="values row 2 holds .*, which is not a finite number"):
            read_library(path)


def test_scalar_table(tmp_path):
    one = 'rise_power (passive_3) {\n          values ("1, 2, 3");'
    assert read_library(probe_with(tmp_path, one, 'rise_power (scalar) {\n          values ("1");'))
    with pytest.raises(LibertyError, match=r"rise_power \(scalar\): values row 1 of 1 has 2 numbers, "
                                           "a scalar table holds one"):
        read_library(probe_with(tmp_path, one, 'rise_power (scalar) {\n          values ("1, 2");'))


# units

@pytest.mark.parametrize("attribute, value, good", [
    ("time_unit", "1ps", True),
    ("time_unit", "10ps", True),
    ("time_unit", "100ps", True),
    ("time_unit", "1ns", True),
    ("time_unit", "1s", True),
    ("time_unit", "1000ps", False),
    ("time_unit", "2ps", False),
    ("time_unit", "ps", False),
    ("time_unit", "1.0ps", False),
    ("time_unit", "1 ps", False),
    ("time_unit", "1xs", False),
    ("time_unit", "1PS", False),
    ("time_unit", "", False),
    ("voltage_unit", "1mV", True),
    ("voltage_unit", "1v", True),
    ("voltage_unit", "1MV", False),
    ("voltage_unit", "1mA", False),
    ("current_unit", "1uA", True),
    ("current_unit", "100mA", True),
    ("current_unit", "1uV", False),
    ("pulling_resistance_unit", "1ohm", True),
    ("pulling_resistance_unit", "1kohm", True),
    ("pulling_resistance_unit", "1kW", False),
    ("leakage_power_unit", "1pW", True),
    ("leakage_power_unit", "1pA", False),
])
def test_unit(tmp_path, attribute, value, good):
    old = {line.split(":")[0].strip(): line for line in PROBE.read_text().splitlines() if "_unit :" in line}[attribute]
    path = probe_with(tmp_path, old, f'  {attribute} : "{value}";')
    if good:
        assert read_library(path)
    else:
        with pytest.raises(LibertyError, match=f'probe.lib:[0-9]+: library \\(probe\\): {attribute} "{value}" is not'):
            read_library(path)


@pytest.mark.parametrize("values, good", [
    ("1, ff", True),
    ("10, pf", True),
    ("0.5, ff", True),
    ("1, nf", False),
    ("0, ff", False),
    ("-1, ff", False),
    ("abc, ff", False),
    ("1", False),
    ("1, ff, 3", False),
])
def test_capacitive_load_unit(tmp_path, values, good):
    path = probe_with(tmp_path, "capacitive_load_unit (1, ff);", f"capacitive_load_unit ({values});")
    if good:
        assert read_library(path)
    else:
        with pytest.raises(LibertyError, match=r"capacitive_load_unit \(.*\) is not a number above zero"):
            read_library(path)


# numeric attributes

@pytest.mark.parametrize("old, new, words", [
    ("capacitance : 0.5;", "capacitance : 0;", None),
    ("capacitance : 0.5;", "capacitance : -0.001;", "capacitance is -0.001, below 0"),
    ("capacitance : 0.5;", "capacitance : abc;", "capacitance is abc, not a finite number"),
    ("capacitance : 0.5;", "capacitance : nan;", "capacitance is nan, not a finite number"),
    ("area : 0.04;", "area : -5;", "area is -5, below 0"),
    ("nom_voltage : 0.7;", "nom_voltage : 0.7V;", "nom_voltage is 0.7V, not a finite number"),
])
def test_numeric_attribute(tmp_path, old, new, words):
    path = probe_with(tmp_path, old, new)
    if words is None:
        assert read_library(path)
    else:
        with pytest.raises(LibertyError, match=words):
            read_library(path)


# groups and pins

def test_file_without_a_library_group_is_refused(tmp_path, capsys):
    source = CASES / "no_library.lib"
    with pytest.raises(LibertyError) as caught:
        read_library(source)
    assert str(caught.value).startswith(f"{source}:2: cell (INVx1_probe): the outer group is cell, not library")
    assert cli.main(["write", str(source), "-o", str(tmp_path / "out")]) == 1
    assert f"{source}:2: " in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_pin_without_direction_is_refused(tmp_path, capsys):
    source = CASES / "pin_direction.lib"
    with pytest.raises(LibertyError) as caught:
        read_library(source)
    assert str(caught.value).startswith(f"{source}:23: library (probe)/cell (INVx1_probe)/pin (A): no direction")
    output = tmp_path / "small.lib"
    assert cli.main(["subset", str(source), "--cells", "INVx1_probe", "-o", str(output)]) == 1
    assert f"{source}:23: " in capsys.readouterr().err
    assert not output.exists()


def test_pin_of_a_bundle_takes_the_bundle_direction(tmp_path):
    source = CASES / "bundle_direction.lib"
    with pytest.raises(LibertyError) as caught:
        read_library(source)
    assert str(caught.value).startswith(f"{source}:27: library (bundles)/cell (DFFx2_bundles)/bundle (Q)/pin (Q1): "
                                        "no direction")
    given = tmp_path / "bundles.lib"
    given.write_text(source.read_text().replace("    bundle (Q) {\n", "    bundle (Q) {\n      direction : output;\n"))
    assert len(read_library(given).group("cell").groups("bundle")) == 2


def test_pg_pin_needs_no_direction(tmp_path):
    path = probe_with(tmp_path, "    area : 0.04;\n", "    area : 0.04;\n    pg_pin (VDD) {\n      voltage_name : VDD;\n"
                                                      "      pg_type : primary_power;\n    }\n")
    assert read_library(path).group("cell").group("pg_pin").find("direction") is None


# edit

@pytest.mark.parametrize("expression, words", [
    ("cell:INVx1_probe/pin:A/capacitance=abc", "pin (A): capacitance is abc, not a finite number"),
    ("cell:INVx1_probe/pin:A/capacitance=-5", "pin (A): capacitance is -5, below 0"),
    ("cell:INVx1_probe/pin:A/capacitance=-0.001", "pin (A): capacitance is -0.001, below 0"),
    ("input_threshold_pct_rise=100.5", "library (probe): input_threshold_pct_rise is 100.5, above 100"),
    ("time_unit=\"1parsec\"", 'library (probe): time_unit "1parsec" is not 1, 10 or 100'),
    ('cell:INVx1_probe/pin:Y/timing/cell_rise/values=("10, 16, 30", "13, 21")',
     "cell_rise (delay_2x3): values row 2 of 2 has 2 numbers, index_2 has 3"),
    ('cell:INVx1_probe/pin:Y/timing/cell_rise/values=("10, 16, 30", "13, 21, 40, 50")',
     "cell_rise (delay_2x3): values row 2 of 2 has 4 numbers, index_2 has 3"),
    ('cell:INVx1_probe/pin:Y/timing/cell_rise/index_1=("20, 5")',
     "cell_rise (delay_2x3): index_1 is not strictly increasing: 20, 5"),
    ('lu_table_template:delay_2x3/index_2=("0.5, 1")',
     "cell_rise (delay_2x3): values row 1 of 2 has 3 numbers, index_2 has 2"),
    ("cell:INVx1_probe/pin:A/direction=", "pin (A): no direction"),
    ("cell:INVx1_probe/pin:A/direction=sideways", "pin (A): direction is sideways, not input, output"),
])
def test_edit_is_checked(expression, words):
    library = read_library(PROBE)
    before = [(group.path, list(group.items)) for group in library.groups()]
    with pytest.raises(LibertyError) as caught:
        edit(library, expression)
    assert words in str(caught.value)
    assert [(group.path, list(group.items)) for group in library.groups()] == before


@pytest.mark.parametrize("expression", [
    "cell:INVx1_probe/pin:A/capacitance=0",
    "input_threshold_pct_rise=100",
    'time_unit="100ps"',
    'cell:INVx1_probe/pin:Y/timing/cell_rise/values=("10, 16, 30", "13, 21, 41")',
    'lu_table_template:delay_2x3/index_2=("0.5, 1, 8")',
])
def test_edit_just_inside_passes(expression):
    edit(read_library(PROBE), expression)


def test_removing_an_index_reaches_the_tables():
    library = read_library(PROBE)
    with pytest.raises(LibertyError, match=r"cell_rise \(delay_2x3\): values has 2 rows, a table of one index has one"):
        edit(library, "lu_table_template:delay_2x3/index_2=")
    assert library.group("lu_table_template").find("index_2") is not None


def test_refused_edit_writes_nothing(tmp_path, capsys):
    copy = tmp_path / "probe.lib"
    copy.write_text(PROBE.read_text())
    assert cli.main(["edit", str(copy), "cell:INVx1_probe/area=0.05", "cell:INVx1_probe/pin:A/capacitance=abc"]) == 1
    error = capsys.readouterr().err
    assert f"{copy}: library (probe)/cell (INVx1_probe)/pin (A): capacitance is abc" in error
    assert copy.read_text() == PROBE.read_text()


# every command stops before it writes

@pytest.mark.parametrize("command", [
    ["write", "{input}", "-o", "{output}"],
    ["subset", "{input}", "--cells", "INVx1_probe", "-o", "{output}"],
    ["merge", str(PROBE), "{input}", "-o", "{output}", "--name", "merged"],
    ["edit", "{input}", "cell:INVx1_probe/area=0.05", "-o", "{output}"],
])
@pytest.mark.parametrize("name, line", [("row_short.lib", 45), ("index_down.lib", 42), ("unit_parsec.lib", 4),
                                        ("pin_brace.lib", 23)])
def test_commands_refuse_before_writing(tmp_path, capsys, command, name, line):
    output = tmp_path / "out"
    argv = [part.format(input=CASES / name, output=output) for part in command]
    assert cli.main(argv) == 1
    assert f"{CASES / name}:{line}: library (probe)" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("command", ["write", "edit", "subset", "merge"])
def test_missing_input_fails(tmp_path, capsys, command):
    missing = tmp_path / "nokit.lib"
    argv = {"write": ["write", str(missing), "-o", str(tmp_path / "out")],
            "edit": ["edit", str(missing), "area=1"],
            "subset": ["subset", str(missing), "--cells", "INVx1_probe", "-o", str(tmp_path / "out")],
            "merge": ["merge", str(missing), "-o", str(tmp_path / "out"), "--name", "merged"]}[command]
    assert cli.main(argv) == 1
    assert "nokit.lib" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_gzip_fails(tmp_path):
    path = tmp_path / "probe.lib.gz"
    path.write_bytes(b"\x1f\x8b" + b"not gzip at all")
    with pytest.raises(LibertyError, match="bad gzip data"):
        read_library(path)


# split folders

def split_probe(folder):
    assert cli.main(["write", str(PROBE), "-o", str(folder)]) == 0
    return folder / "probe.lib"


def test_write_takes_a_split_folder(tmp_path):
    split_probe(tmp_path / "first")
    assert cli.main(["write", str(tmp_path / "first"), "-o", str(tmp_path / "second")]) == 0
    subprocess.run(["make", "-s", "-C", str(tmp_path / "second")], check=True)
    assert read_library(tmp_path / "second" / "probe.lib") == read_library(tmp_path / "first" / "probe.lib")


def test_edit_takes_a_split_folder(tmp_path):
    joined = split_probe(tmp_path / "probe")
    assert cli.main(["edit", str(tmp_path / "probe"), "cell:INVx1_probe/area=0.05"]) == 0
    assert read_library(joined).group("cell", "INVx1_probe").get("area") == "0.05"
    assert "area : 0.05;" in (tmp_path / "probe" / "cells" / "INVx1_probe.lib").read_text()

    assert cli.main(["edit", str(tmp_path / "probe"), "cell:INVx1_probe/area=0.06", "-o",
                     str(tmp_path / "copy.lib")]) == 0
    assert read_library(tmp_path / "copy.lib").group("cell", "INVx1_probe").get("area") == "0.06"
    assert read_library(joined).group("cell", "INVx1_probe").get("area") == "0.05"


@pytest.mark.parametrize("part", ["cells/INVx1_probe.lib", "header.lib"])
def test_stale_split_folder_is_refused(tmp_path, capsys, part):
    joined = split_probe(tmp_path / "probe")
    made = joined.stat().st_mtime_ns
    os.utime(tmp_path / "probe" / part, ns=(made + 1, made + 1))
    output = tmp_path / "small.lib"
    assert cli.main(["subset", str(tmp_path / "probe"), "--cells", "INVx1_probe", "-o", str(output)]) == 1
    assert f"{tmp_path / 'probe' / part} is newer than {joined}; run make in" in capsys.readouterr().err
    assert not output.exists()

    subprocess.run(["make", "-s", "-C", str(tmp_path / "probe")], check=True)
    assert cli.main(["subset", str(tmp_path / "probe"), "--cells", "INVx1_probe", "-o", str(output)]) == 0


def test_split_folder_at_the_same_time_is_read(tmp_path):
    joined = split_probe(tmp_path / "probe")
    made = joined.stat().st_mtime_ns
    os.utime(tmp_path / "probe" / "cells" / "INVx1_probe.lib", ns=(made, made))
    assert cli.main(["subset", str(tmp_path / "probe"), "--cells", "INVx1_probe", "-o",
                     str(tmp_path / "small.lib")]) == 0


def test_split_folder_without_joined_library_fails(tmp_path, capsys):
    joined = split_probe(tmp_path / "probe")
    joined.unlink()
    assert cli.main(["write", str(tmp_path / "probe"), "-o", str(tmp_path / "out")]) == 1
    assert "expected one joined library, found []; run make there" in capsys.readouterr().err
