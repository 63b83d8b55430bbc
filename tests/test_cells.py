import itertools
import re
import subprocess
from pathlib import Path

import pytest

from shallowsupply import cli, kit
from shallowsupply.cells import logic, measure, waveform
from shallowsupply.cells.characterise import (LIGHTEST_LOAD_FF, RESOLUTION, Characteriser, CharacteriseError, light_loads,
                                              load_index, midpoint_misses, read_cell_list, worst_of)
from shallowsupply.spice import netlist
from shallowsupply.spice.runner import Job, Runner

import edges

CASES = Path(__file__).parent / "cases" / "cells"


def table(inputs, rule):
    return {bits: {"Y": int(rule(*bits))} for bits in itertools.product((0, 1), repeat=len(inputs))}


def evaluate(expression, inputs, bits):
    text = expression.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    return int(bool(eval(text, {}, dict(zip(inputs, map(bool, bits))))))


def arc(pin, sense, *states):
    return logic.Arc(pin, "Y", sense, tuple(tuple(sorted(state.items())) for state in states))


# truth tables and arcs

NAND3 = ["A", "B", "C"]
XNOR2 = ["A", "B"]
MAJ3 = ["A", "B", "C"]
OAI211 = ["A1", "A2", "B", "C"]


def nand3(a, b, c):
    return not (a and b and c)


def xnor2(a, b):
    return a == b


def maj3(a, b, c):
    return a + b + c >= 2


def oai211(a1, a2, b, c):
    return not ((a1 or a2) and b and c)


def test_nand3_arcs():
    assert logic.arcs(table(NAND3, nand3), NAND3, ["Y"]) == [
        arc("A", "negative_unate", {"B": 1, "C": 1}),
        arc("B", "negative_unate", {"A": 1, "C": 1}),
        arc("C", "negative_unate", {"A": 1, "B": 1}),
    ]


def test_xnor2_has_one_arc_per_sense():
    assert logic.arcs(table(XNOR2, xnor2), XNOR2, ["Y"]) == [
        arc("A", "negative_unate", {"B": 0}),
        arc("A", "positive_unate", {"B": 1}),
        arc("B", "negative_unate", {"A": 0}),
        arc("B", "positive_unate", {"A": 1}),
    ]


def test_maj3_side_states():
    found = logic.arcs(table(MAJ3, maj3), MAJ3, ["Y"])
    assert found[0] == arc("A", "positive_unate", {"B": 0, "C": 1}, {"B": 1, "C": 0})
    assert [item.pin for item in found] == MAJ3
    assert all(len(item.states) == 2 and item.sense == "positive_unate" for item in found)


def test_oai211_side_states():
    found = {item.pin: item for item in logic.arcs(table(OAI211, oai211), OAI211, ["Y"])}
    assert found["A1"] == arc("A1", "negative_unate", {"A2": 0, "B": 1, "C": 1})
    assert found["B"] == arc("B", "negative_unate", {"A1": 0, "A2": 1, "C": 1},
                             {"A1": 1, "A2": 0, "C": 1}, {"A1": 1, "A2": 1, "C": 1})


@pytest.mark.parametrize("inputs, rule", [(NAND3, nand3), (XNOR2, xnor2), (MAJ3, maj3), (OAI211, oai211)],
                         ids=["NAND3", "XNOR2", "MAJ3", "OAI211"])
def test_function_matches_the_table(inputs, rule):
    expression = logic.function(table(inputs, rule), inputs, "Y")
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        assert evaluate(expression, inputs, bits) == int(rule(*bits)), (expression, bits)


def test_constant_outputs():
    assert logic.function(table(XNOR2, lambda a, b: 1), XNOR2, "Y") == "1"
    assert logic.function(table(XNOR2, lambda a, b: 0), XNOR2, "Y") == "0"


def test_output_between_rails_is_refused():
    result = {"o_0_y": 0.7, "o_1_y": 0.35, "o_2_y": 0.7, "o_3_y": 0.0}
    with pytest.raises(logic.LogicError, match="sits at 0.50"):
        logic.truth_table(result, XNOR2, ["Y"], 0.7, "TESTx1")


# worst side state

def test_worst_of_two_states_in_both_orders():
    first = {(5, 1): (10.0, 20.0), (5, 2): (30.0, 40.0)}
    second = {(5, 1): (12.0, 18.0), (5, 2): (25.0, 44.0)}

    merged, chosen = worst_of([first, second])
    assert merged == {(5, 1): (12.0, 20.0), (5, 2): (30.0, 44.0)}
    assert chosen == {(5, 1): 1, (5, 2): 0}

    merged, chosen = worst_of([second, first])
    assert merged == {(5, 1): (12.0, 20.0), (5, 2): (30.0, 44.0)}
    assert chosen == {(5, 1): 0, (5, 2): 1}


def test_worst_of_three_states():
    states = [{(5, 1): (10.0, 9.0), (5, 2): (21.0, 30.0), (10, 1): (8.0, 7.0)},
              {(5, 1): (11.0, 8.0), (5, 2): (20.0, 31.0), (10, 1): (7.0, 6.0)},
              {(5, 1): (9.0, 12.0), (5, 2): (19.0, 29.0), (10, 1): (9.0, 5.0)}]

    merged, chosen = worst_of(states)
    assert merged == {(5, 1): (11.0, 12.0), (5, 2): (21.0, 31.0), (10, 1): (9.0, 7.0)}
    assert chosen == {(5, 1): 1, (5, 2): 0, (10, 1): 2}

    merged, chosen = worst_of(states[::-1])
    assert merged == {(5, 1): (11.0, 12.0), (5, 2): (21.0, 31.0), (10, 1): (9.0, 7.0)}
    assert chosen == {(5, 1): 1, (5, 2): 2, (10, 1): 0}


# the lightest loads

@pytest.mark.parametrize("first, added", [
    (0.1, []), (0.09, []), (0.1001, [0.1]), (0.36, [0.1]), (0.8, [0.1]),
    (0.8001, [0.1, 0.2829]), (5.76, [0.1, 0.7589]), (23.04, [0.1, 0.613, 3.7583])])
def test_load_index_reaches_down_to_the_lightest_load(first, added):
    assert light_loads([2 * first, first]) == added + [first, 2 * first]


def test_light_steps_are_at_most_eight():
    loads = light_loads([23.04, 46.08])
    assert loads[0] == LIGHTEST_LOAD_FF
    assert all(high / low <= 8.0 for low, high in zip(loads, loads[1:]))


@pytest.mark.parametrize("loads", [[], [0.0, 1.0], [-0.36, 0.72]])
@pytest.mark.parametrize("flavour, base", [("L", "INVx1"), ("SL", "INVx1"), ("R", "XNOR2xp5")])
def test_empty_or_non_positive_load_index_is_refused(loads, flavour, base):
    with pytest.raises(CharacteriseError, match="empty or not positive"):
        light_loads(loads)
    with pytest.raises(CharacteriseError, match="empty or not positive"):
        load_index(flavour, base, loads)


@pytest.mark.parametrize("flavour, base, lightest", [
    ("L", "INVx1", 0.1), ("R", "NAND2xp33", 0.1), ("SL", "INVx1", 0.72), ("SL", "NAND2xp33", 0.72),
    ("L", "XNOR2xp5", 0.72), ("R", "XNOR2xp5", 0.72), ("L", "XNOR2x1", 0.1)])
def test_sl_and_xnor2xp5_keep_the_kit_load_index(flavour, base, lightest):
    assert load_index(flavour, base, [1.44, 0.72])[0] == lightest
    assert load_index(flavour, base, [1.44, 0.72])[-2:] == [0.72, 1.44]


# step of a run

@pytest.mark.parametrize("resolution", [10, 40])
def test_step_is_the_smallest_expected_figure_over_the_resolution(resolution):
    # at 15 ps, halfway between the pilots: smallest 5 and 6 ps, settling 25 and 32 ps (delay plus two transitions)
    pilots = [(20.0, {1.0: (6.0, 10.0), 2.0: (8.0, 12.0)}), (10.0, {1.0: (5.0, 8.0), 2.0: (7.0, 9.0)})]
    step, settle = Characteriser.expected(pilots, 15.0, [1.0, 2.0], resolution)
    assert step == pytest.approx(5.5e-12 / resolution, rel=1e-12, abs=0)
    assert settle == pytest.approx(1.5 * 28.5e-12, rel=1e-12, abs=0)
    assert Characteriser.expected(pilots, 15.0, [1.0, 2.0])[0] == pytest.approx(5.5e-12 / RESOLUTION, rel=1e-12, abs=0)


# midpoint check

def flat(value, **direct):
    # a flat 2 x 2 grid interpolates to value at every midpoint
    slews, loads = [10.0, 30.0], [1.0, 3.0]
    values = {(slew, load): value for slew in [10.0, 20.0, 30.0] for load in [1.0, 2.0, 3.0]}
    names = {"slew": (20.0, 1.0), "load": (10.0, 2.0), "both": (20.0, 2.0)}
    for name, number in direct.items():
        values[names[name]] = number
    return slews, loads, values


@pytest.mark.parametrize("ratio, reported", [(1.026, True), (1.024, False), (0.974, True), (0.976, False)])
def test_midpoint_bound_is_two_and_a_half_percent(ratio, reported):
    direct = 100.0 / ratio
    found = midpoint_misses(*flat(100.0, slew=direct))
    assert [(axis, where) for axis, where, *_ in found] == ([("slew", 20.0)] if reported else [])


@pytest.mark.parametrize("error, reported", [(0.9, False), (1.1, True), (-0.9, False), (-1.1, True)])
def test_midpoint_floor_is_one_picosecond(error, reported):
    found = midpoint_misses(*flat(10.0, both=10.0 - error))
    assert [(axis, where) for axis, where, *_ in found] == ([("both", (20.0, 2.0))] if reported else [])
    if reported:
        assert found[0][2] == pytest.approx(error)


def test_midpoint_load_axis():
    found = midpoint_misses(*flat(50.0, load=45.0))
    assert [(axis, where) for axis, where, *_ in found] == [("load", 2.0)]


# cell list

def test_cell_list_reads_names_and_skips_comments(tmp_path):
    path = tmp_path / "hot.txt"
    path.write_text("# central cells\nNAND3xp33\n\nINVx1  # inverter\n")
    assert read_cell_list(path) == ["NAND3xp33", "INVx1"]


def test_missing_cell_list(tmp_path):
    path = tmp_path / "none.txt"
    with pytest.raises(CharacteriseError, match=re.escape(str(path))):
        read_cell_list(path)


@pytest.mark.parametrize("name", ["empty.txt", "comments_only.txt"])
def test_cell_list_without_cells(name):
    with pytest.raises(CharacteriseError, match=re.escape(str(CASES / name))):
        read_cell_list(CASES / name)


@pytest.mark.parametrize("name", ["garbled_semicolon.txt", "garbled_space.txt", "garbled_path.txt"])
def test_garbled_cell_name(name):
    with pytest.raises(CharacteriseError, match=re.escape(str(CASES / name)) + ".*not a cell name"):
        read_cell_list(CASES / name)


# bad input on the command line

def characterise(tmp_path, cells="NAND3xp33\n", before=(), after=()):
    listing = tmp_path / "hot.txt"
    listing.write_text(cells)
    return cli.main(["--build", str(tmp_path / "build"), "-j", "2", *before, "characterise", "--cells", str(listing),
                     "--flavour", "L", *after, "-o", str(tmp_path / "out")])


@pytest.mark.parametrize("before, after, message", [
    (("--kit", "nokit"), (), "kit nokit is not supported"),
    ((), ("--flavour", "X"), "flavour X is not one of R, L, SL"),
    ((), ("--corner", "nokit"), "corner nokit is not shipped by the kit"),
])
def test_bad_option(tmp_path, capsys, before, after, message):
    assert characterise(tmp_path, before=before, after=after) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_unknown_cell(tmp_path, capsys, small_flow):
    assert characterise(tmp_path, cells="NOSUCHx1\n") == 1
    assert "cell NOSUCHx1_ASAP7_75t_L is not in " in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_cell_list_on_the_command_line(tmp_path, capsys):
    assert characterise(tmp_path, cells="NAND3xp33;\n") == 1
    assert f"{tmp_path / 'hot.txt'}: 'NAND3xp33;' is not a cell name" in capsys.readouterr().err


def test_empty_kit_folder(tmp_path, capsys, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    assert characterise(tmp_path) == 1
    assert f"not found: {empty / 'asap7'}" in capsys.readouterr().err


# against ngspice

@pytest.fixture(scope="module")
def nand3_copy(tmp_path_factory):
    build = tmp_path_factory.mktemp("nand3")
    spice = netlist.cell("L", "NAND3xp33")
    return build, spice, netlist.write(spice, build)


def plain_run(folder, model, path, name="nand3_a_fall.sp", slew=20):
    folder.mkdir()
    deck = (CASES / name).read_text().replace("{model}", str(model)).replace("{netlist}", str(path))
    deck = deck.replace("{edge}", edges.edge(slew, 0.0, 0.7, 10))
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi()}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    found = dict(re.findall(r"^(delay|transition)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    return float(found["delay"]) * 1e12, float(found["transition"]) * 1e12


@pytest.mark.spice
def test_a_to_y_fall_agrees_with_a_plain_deck(nand3_copy):
    build, spice, path = nand3_copy
    model = kit.model_card("TT")
    setup = measure.Setup(model=str(model), netlist=str(path), inputs=(model, kit.osdi(), path), vdd=0.7, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", 0.7))
    jobs = [measure.arc_job(setup, spice, arc("A", "negative_unate", {"B": 1, "C": 1}), 0, edge, [20], [2.88],
                            [0.2e-12], [300e-12]) for edge in ("rise", "fall")]
    results = Runner(build, 2, progress=False).run_all(jobs)
    falling, rising = [measure.unpack(result, [20], [2.88])[(20, 2.88)] for result in results]

    plain = plain_run(build / "plain", model, path)
    assert falling == pytest.approx(plain, rel=0.02)
    for other, value in zip(rising, plain):
        assert abs(other / value - 1) > 0.02


@pytest.mark.spice
def test_nand3_truth_table_from_ngspice(nand3_copy):
    build, spice, path = nand3_copy
    model = kit.model_card("TT")
    deck = logic.truth_deck(spice, spice.inputs, spice.outputs, str(model), str(path), 0.7, 25.0)
    job = Job("NAND3xp33 truth table", deck, (model, kit.osdi(), path), tuple(f"o_{index}_y" for index in range(8)))
    result = Runner(build, 2, progress=False).run_all([job])[0]

    assert spice.inputs == NAND3 and spice.outputs == ["Y"]
    assert logic.truth_table(result, NAND3, ["Y"], 0.7, spice.name) == table(NAND3, nand3)


@pytest.mark.spice
def test_two_stage_buffer_agrees_with_a_plain_deck(tmp_path):
    spice = netlist.cell("L", "BUFx8")
    path = netlist.write(spice, tmp_path).resolve()
    model = kit.model_card("TT")
    setup = measure.Setup(model=str(model), netlist=str(path), inputs=(model, kit.osdi(), path), vdd=0.7, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", 0.7))
    job = measure.arc_job(setup, spice, arc("A", "positive_unate", {}), 0, "rise", [40], [23.04], [0.2e-12], [400e-12])
    result = Runner(tmp_path, 1, progress=False).run_all([job])[0]
    delay, transition = measure.unpack(result, [40], [23.04])[(40, 23.04)]

    plain = plain_run(tmp_path / "plain", model, path, "bufx8_a_rise.sp", 40)
    print(f"BUFx8 A rise at 40 ps, 23.04 fF: {delay:.3f} ps, {transition:.3f} ps; plain deck {plain}")
    assert (delay, transition) == pytest.approx(plain, rel=0.02)
