import re
from pathlib import Path

import pytest

from shallowsupply.liberty import read_library
from shallowsupply.paths import PathError
from shallowsupply.paths.function import parse
from shallowsupply.paths.netlist import Instance, add_fanout, index_of, read, simulate, vector_of

CASES = Path(__file__).parent / "cases" / "paths" / "netlists"
# adder4_mapped.v is build/map/L/adder4/mapped.v of a CI run of make map FLAVOUR=L, which ran
# shallowsupply map low/L/a0.40 --design tests/cases/paths/adder4.v --top adder4 --work build/map/L/adder4
ADDER = CASES / "adder4_mapped.v"
INV, NAND2, NAND3, TIELO = (f"{base}_ASAP7_75t_L" for base in ("INVx1", "NAND2xp33", "NAND3xp33", "TIELOx1"))


@pytest.fixture(scope="module")
def cells():
    found = {}
    for cell in read_library(CASES / "cells.lib").cells():
        pins = cell.groups("pin")
        inputs = tuple(pin.name for pin in pins if pin.get("direction") == "input")
        outputs = {pin.name: parse(pin.get("function")) for pin in pins if pin.get("direction") == "output"}
        found[cell.name] = inputs, outputs
    return found


def word(values, nets, vector):
    return sum((values[net] >> vector & 1) << position for position, net in enumerate(nets))


# the mapped adder, end to end

def test_mapped_adder_adds_every_vector(cells):
    design = read(ADDER, "adder4")
    assert design.inputs == [f"a[{bit}]" for bit in range(4)] + [f"b[{bit}]" for bit in range(4)] + ["ci"]
    assert design.outputs == [f"s[{bit}]" for bit in range(4)] + ["co"]
    assert design.aliases == {"carry[4]": "co", "carry[0]": "ci"}
    assert len(design.instances) == 41
    assert design.instances[0] == Instance("_36_", INV, {"A": "a[2]", "Y": "_00_"})

    values = simulate(design, cells)
    wrong = []
    for vector in range(512):
        bits = vector_of(design, vector)
        assert index_of(design, bits) == vector
        a = sum(bits[f"a[{bit}]"] << bit for bit in range(4))
        b = sum(bits[f"b[{bit}]"] << bit for bit in range(4))
        if word(values, design.outputs, vector) != a + b + bits["ci"]:
            wrong.append(vector)
    assert wrong == []
    assert values["carry[4]"] == values["co"] and values["carry[0]"] == values["ci"]
    assert "carry[2]" not in values


def test_vector_of_sets_input_i_from_bit_i():
    design = read(ADDER, "adder4")
    assert vector_of(design, 0b100000011) == {"a[0]": 1, "a[1]": 1, "a[2]": 0, "a[3]": 0, "b[0]": 0, "b[1]": 0,
                                              "b[2]": 0, "b[3]": 0, "ci": 1}
    with pytest.raises(PathError, match="design adder4: vector 512 lies outside 0 to 511"):
        vector_of(design, 512)
    with pytest.raises(PathError, match="design adder4: input ci is set to 2"):
        index_of(design, dict(vector_of(design, 0), ci=2))
    with pytest.raises(PathError, match="design adder4: a vector sets exactly the inputs, and ci differ"):
        index_of(design, {net: 0 for net in design.inputs[:-1]})


# escaped names, constants and assigns

def test_forms(cells):
    design = read(CASES / "forms.v", "forms")
    assert design.inputs == ["a.b[0]", "a.b[1]", "c"]
    assert design.outputs == ["y[0]", "y[1]", "y[2]", "z[0]", "z[1]", "out[0]"]
    assert design.instances == [Instance("u/inv[0]", INV, {"A": "a.b[0]", "Y": "n$1"}),
                                Instance("_1_", NAND3, {"A": "1", "B": "c", "C": "a.b[1]", "Y": "w[2]"}),
                                Instance("_2_", TIELO, {"L": "low"})]
    assert design.aliases == {"y[0]": "low", "y[1]": "n$1", "y[2]": "w[2]", "z[0]": "a.b[0]", "z[1]": "a.b[1]",
                              "w[0]": "0", "w[1]": "1", "out[0]": "w[1]"}

    values = simulate(design, cells)
    assert values == {"a.b[0]": 0b10101010, "a.b[1]": 0b11001100, "c": 0b11110000, "0": 0, "1": 0xFF,
                      "n$1": 0b01010101, "w[2]": 0b00111111, "low": 0, "y[0]": 0, "y[1]": 0b01010101,
                      "y[2]": 0b00111111, "z[0]": 0b10101010, "z[1]": 0b11001100, "w[0]": 0, "w[1]": 0xFF,
                      "out[0]": 0xFF}


def test_port_list_with_directions(cells):
    design = read(CASES / "forms.v", "ansi")
    assert design.inputs == ["a[1]", "a[0]", "c"]
    assert design.outputs == ["y", "z[0]", "z[1]"]
    assert design.aliases == {"z[0]": "a[1]", "z[1]": "1"}
    assert simulate(design, cells)["y"] == 0b00111111


# netlists the reader refuses

def fault_lines(name):
    lines = (CASES / name).read_text().splitlines()
    return {found[1]: number for number, line in enumerate(lines, 1) if (found := re.match(r"module (\w+)", line))}


@pytest.mark.parametrize("top, offset, words", [
    ("positional", 5, "instance _0_ connects a pin by position"),
    ("bus_pin", 6, "pin A of instance _0_ is connected to 2 bits, and a cell pin takes one"),
    ("net_twice", 7, "net a is connected to pins A and B of instance _0_"),
    ("pin_twice", 9, "pin A of instance _0_ is connected twice"),
    ("garbled", 6, "unknown character '%'; write the netlist with yosys write_verilog -noattr"),
    ("comma", 7, "expected ')', found '.'"),
    ("behaviour", 4, "statement 'reg' is not known to the netlist reader"),
    ("undeclared", 5, "net b is not declared"),
    ("widths", 5, "the sides of the assign are 1 and 2 bits wide"),
    ("assigned_twice", 6, "net y is assigned twice"),
    ("unknown", 5, "constant 1'hx holds x or z bits"),
    ("escaped_bit", 5, "net a[1] is declared twice"),
    ("inout_port", 1, "inout port a cannot be simulated"),
])
def test_read_fault_names_file_and_line(top, offset, words):
    line = fault_lines("read_faults.v")[top] + offset
    with pytest.raises(PathError) as caught:
        read(CASES / "read_faults.v", top)
    assert str(caught.value).startswith(f"{CASES / 'read_faults.v'}:{line}: ")
    assert words in str(caught.value)


def test_second_module_of_the_name():
    with pytest.raises(PathError, match=r"read_faults.v:135: module twice is defined a second time, first at line 127"):
        read(CASES / "read_faults.v", "twice")


def test_missing_top():
    with pytest.raises(PathError, match=r"forms.v: holds no module adder8; name the top module"):
        read(CASES / "forms.v", "adder8")


def test_missing_file(tmp_path):
    with pytest.raises(PathError, match=f"{tmp_path / 'none.v'}: No such file"):
        read(tmp_path / "none.v", "adder4")


# netlists the simulation refuses

@pytest.mark.parametrize("top, words", [
    ("foreign", "instance _0_ is of the foreign cell NOR2xp33_ASAP7_75t_L"),
    ("loop", "combinational loop through instance _1_ (net _0_), instance _2_ (net y)"),
    ("assign_loop", "combinational loop through instance _1_ (net y), the assign to _0_ (net _0_)"),
    ("double", "net y is driven by pin Y of instance _0_ and by pin Y of instance _1_"),
    ("assign_on_output", "net y is driven by pin Y of instance _0_ and by the assign to y"),
    ("driven_input", "net a is driven by input port a and by pin Y of instance _0_"),
    ("undriven", "net _0_ is read by pin B of instance _1_ and never driven"),
    ("open_output", "net y[1] is read by output port y[1] and never driven"),
    ("unconnected", "input pin B of instance _0_ is unconnected"),
    ("stray_pin", f"instance _0_ connects pin C, which cell {INV} lacks"),
    ("tied_output", "pin Y of instance _0_ drives the constant 0"),
    ("wide", "design wide has 17 input bits, and simulate takes at most 16"),
])
def test_simulation_fault(cells, top, words):
    design = read(CASES / "simulate_faults.v", top)
    with pytest.raises(PathError, match=f"^design {top}") as caught:
        simulate(design, cells)
    assert words in str(caught.value)


def test_function_of_a_stored_state_is_refused(cells):
    design = read(CASES / "forms.v", "ansi")
    flop = dict(cells, **{NAND2: (("A", "B"), {"Y": parse("IQN")})})
    with pytest.raises(PathError, match=f"the function of pin Y of cell {NAND2} reads IQN, which is no input"):
        simulate(design, flop)


# fan-out gates on the outputs

def test_fanout_on_a_bus_and_a_scalar_output(cells, tmp_path):
    target = add_fanout(ADDER, "adder4", 2, cells, "L", tmp_path / "fanout.v")
    text, original = target.read_text(), ADDER.read_text()
    end = original.rindex("endmodule")
    assert text[:end] == original[:end] and text.endswith(original[end:])
    assert "  wire fanout_0_0_y;\n" in text and "  wire fanout_4_1_y;\n" in text
    assert f"  {INV} fanout_0_1 (\n    .A(s[0]),\n    .Y(fanout_0_1_y)\n  );\n" in text
    assert f"  {INV} fanout_4_1 (\n    .A(co),\n    .Y(fanout_4_1_y)\n  );\n" in text

    design = read(target, "adder4")
    assert design.outputs == [f"s[{bit}]" for bit in range(4)] + ["co"]
    added = design.instances[41:]
    assert [each.name for each in added] == [f"fanout_{bit}_{copy}" for bit in range(5) for copy in range(2)]
    assert added[-1] == Instance("fanout_4_1", INV, {"A": "co", "Y": "fanout_4_1_y"})
    values = simulate(design, cells)
    mask = (1 << 512) - 1
    assert all(values[f"fanout_{bit}_{copy}_y"] == ~values[net] & mask
               for bit, net in enumerate(design.outputs) for copy in range(2))


def test_fanout_goes_into_the_top_module_alone(cells, tmp_path):
    target = add_fanout(CASES / "forms.v", "forms", 1, cells, "L", tmp_path / "fanout.v")
    text = target.read_text()
    assert text.count("fanout_5_0 (") == 1
    assert text.index("fanout_5_0 (") < text.index("module ansi")
    assert "    .A(\\out[0] ),\n" in text
    assert read(target, "forms").instances[-1] == Instance("fanout_5_0", INV, {"A": "out[0]", "Y": "fanout_5_0_y"})
    assert read(target, "ansi") == read(CASES / "forms.v", "ansi")


def test_fanout_of_none_leaves_the_netlist(cells, tmp_path):
    assert add_fanout(ADDER, "adder4", 0, cells, "L", tmp_path / "fanout.v").read_text() == ADDER.read_text()


def test_fanout_needs_the_inverter(cells, tmp_path):
    without = {name: cell for name, cell in cells.items() if name != INV}
    with pytest.raises(PathError, match=f"{INV}, which the fan-out of adder4 is made of, is not in the library"):
        add_fanout(ADDER, "adder4", 1, without, "L", tmp_path / "fanout.v")
    with pytest.raises(PathError, match="INVx1_ASAP7_75t_SL, which the fan-out of adder4 is made of"):
        add_fanout(ADDER, "adder4", 1, cells, "SL", tmp_path / "fanout.v")
    assert not (tmp_path / "fanout.v").exists()


def test_negative_fanout_is_refused(cells, tmp_path):
    with pytest.raises(PathError, match="a fan-out of -1 INVx1 inputs cannot be built"):
        add_fanout(ADDER, "adder4", -1, cells, "L", tmp_path / "fanout.v")
    assert not (tmp_path / "fanout.v").exists()


def test_fanout_of_a_garbled_netlist_fails(cells, tmp_path):
    with pytest.raises(PathError, match="read_faults.v:.*unknown character '%'"):
        add_fanout(CASES / "read_faults.v", "garbled", 1, cells, "L", tmp_path / "fanout.v")
