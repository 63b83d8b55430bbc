import importlib.util
import json
import re
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.paths import PathError, check, netlist, report, sensitise
from shallowsupply.paths.function import parse
from shallowsupply.paths.netlist import Design, Instance

CASES = Path(__file__).parent / "cases" / "paths"
LIBRARY = CASES / "checks" / "cells.lib"
STATES = CASES / "checks" / "states.json"
CHAIN = CASES / "checks" / "chain.v"

INV, NAND2, AOI21, AOI22 = (f"{base}_ASAP7_75t_L" for base in ("INVx1", "NAND2xp33", "AOI21xp33", "AOI22xp5"))
CELLS = {INV: (("A",), {"Y": parse("!A")}),
         AOI21: (("A1", "A2", "B"), {"Y": parse("!((A1 & A2) | B)")}),
         AOI22: (("A1", "A2", "B1", "B2"), {"Y": parse("!((A1 & A2) | (B1 & B2))")})}
OTHER = {"rise": "fall", "fall": "rise"}


def inverting_path(launch, launch_edge, endpoint, stages, delay="max"):
    """Stages as (instance, cell, input pin); every cell here inverts."""
    found, edge = [], launch_edge
    for instance, cell, pin in stages:
        found.append(report.Stage(instance, cell, pin, "Y", edge, OTHER[edge], 40.0, 30.0, 1.0, 10.0))
        edge = OTHER[edge]
    return report.Path(delay, launch, launch_edge, endpoint, edge, 10.0 * len(stages), found, 1)


def arc(pin, states, table, fastest):
    """An arc record; table and fastest give the state index for the rise and the fall input edge."""
    count = len(states)
    return {"pin": pin, "output": "Y", "sense": "negative_unate", "states": states,
            "tables": {edge: {"state": table[number], "entries": [0] * count, "fastest": fastest[number],
                              "fastest_entries": [0] * count} for number, edge in enumerate(report.EDGES)}}


def record(tmp_path, cells):
    path = tmp_path / "states.json"
    path.write_text(json.dumps({"flavour": "L", "corner": "TT", "vdd": 0.7,
                                "cells": {INV: [arc("A", [[]], (0, 0), (0, 0))], **cells}}))
    return sensitise.read_states(path)


# the fastest pair

AOI21_STATES = [[["A1", 0], ["A2", 0]], [["A1", 0], ["A2", 1]], [["A1", 1], ["A2", 0]]]


@pytest.mark.parametrize("table, fastest, chosen, picked", [
    ((0, 0), (1, 1), 0b0000, 0b1100),
    ((1, 1), (0, 0), 0b1100, 0b0000),
    ((0, 0), (1, 0), 0b0000, 0b0100),
    ((0, 0), (0, 1), 0b0000, 0b1000),
])
def test_fastest_takes_the_pair_with_most_stages_in_their_fastest_state(tmp_path, table, fastest, chosen, picked):
    # two AOI21 entered at B, with sides (p, q) and then (p, r); inputs b, p, q, r are bits 0 to 3, so the
    # driving vectors before the edge are 0, 2, 4, 8 and 12, and they put 0, 1 or 2 stages in a given state
    design = Design("two", ["b", "p", "q", "r"], ["y"], [
        Instance("_1_", AOI21, {"A1": "p", "A2": "q", "B": "b", "Y": "n"}),
        Instance("_2_", AOI21, {"A1": "p", "A2": "r", "B": "n", "Y": "y"})], {})
    path = inverting_path("b", "rise", "y", [("_1_", AOI21, "B"), ("_2_", AOI21, "B")], "min")
    states = record(tmp_path, {AOI21: [arc("B", AOI21_STATES, table, fastest)]})
    sensitiser = sensitise.Sensitiser(design, netlist.simulate(design, CELLS), CELLS, states)

    drive = sensitiser.choose(path)
    assert (drive.before, drive.after, drive.pairs, drive.off_state) == (chosen, chosen + 1, 5, [])
    drive = sensitiser.fastest(path)
    assert (drive.before, drive.after, drive.pairs, drive.off_state) == (picked, picked + 1, 5, [])


def test_fastest_of_a_false_path_is_none(tmp_path):
    # y = !(a | !a) is never high
    design = Design("false", ["a"], ["y"], [Instance("_1_", INV, {"A": "a", "Y": "n"}),
                                            Instance("_2_", AOI21, {"A1": "0", "A2": "0", "B": "n", "Y": "m"}),
                                            Instance("_3_", AOI21, {"A1": "a", "A2": "1", "B": "m", "Y": "y"})], {})
    path = inverting_path("a", "rise", "y", [("_1_", INV, "A"), ("_2_", AOI21, "B"), ("_3_", AOI21, "B")], "min")
    states = record(tmp_path, {AOI21: [arc("B", AOI21_STATES, (0, 0), (1, 1))]})
    assert sensitise.Sensitiser(design, netlist.simulate(design, CELLS), CELLS, states).fastest(path) is None


def test_aoi22_chain_runs_in_its_fastest_state_apart_from_its_table_state(tmp_path):
    source = CASES / "aoi22chain.v"
    design = netlist.read(check.flavoured(source, netlist.read(source, "aoi22chain"), "L", tmp_path / "chain.v"),
                          "aoi22chain")
    assert design.inputs == ["a", "a1_odd", "a2_odd", "b2_odd", "a1_even", "a2_even", "b2_even"]
    assert design.outputs == ["y"]
    assert [instance.cell for instance in design.instances] == [INV, *[AOI22] * 6, INV]
    values = netlist.simulate(design, CELLS)

    # y follows a when both groups of side inputs hold b2 high and a1 & a2 low
    def sensitising(vector, shift):
        return vector >> (shift + 2) & 1 and (vector >> shift & 3) != 3

    held = [vector for vector in range(128) if sensitising(vector, 1) and sensitising(vector, 4)]
    assert len(held) == 2 * 3 * 3
    assert all(values["y"] >> vector & 1 == vector & 1 for vector in held)

    # B1 tables set by A1 A2 B2 = 101 and fastest at 001
    stages = [("_7_", INV, "A"), *[(f"_{number}_", AOI22, "B1") for number in range(8, 14)], ("_14_", INV, "A")]
    path = inverting_path("a", "rise", "y", stages, "min")
    states = [[["A1", 0], ["A2", 0], ["B2", 1]], [["A1", 0], ["A2", 1], ["B2", 1]], [["A1", 1], ["A2", 0], ["B2", 1]]]
    sensitiser = sensitise.Sensitiser(design, values, CELLS, record(tmp_path, {AOI22: [arc("B1", states, (2, 2),
                                                                                             (0, 0))]}))
    assert (sensitiser.choose(path).before, sensitiser.fastest(path).before) == (0b1011010, 0b1001000)

    # fastest in another state for each input edge: the odd stages see a falling B1, the even ones a rising
    sensitiser = sensitise.Sensitiser(design, values, CELLS, record(tmp_path, {AOI22: [arc("B1", states, (2, 2),
                                                                                             (0, 1))]}))
    assert sensitiser.fastest(path).before == 0b1001100


# the earlier of two runs

def two_pair_timed():
    path = inverting_path("b", "rise", "y", [("_1_", AOI21, "B"), ("_2_", AOI21, "B")], "min")
    path.arrival = 40.0
    return check.Timed(path, sensitise.Drive(0, 1, 5), kept=True, fastest=sensitise.Drive(12, 13, 5))


@pytest.mark.parametrize("table, fastest, figure, taken", [(42.0, 38.0, 38.0, "fastest"),
                                                          (38.0, 42.0, 38.0, "table state")])
def test_min_path_takes_the_earlier_run(table, fastest, figure, taken):
    timed = two_pair_timed()
    timed.take([20.0, table], [19.0, fastest])
    assert (timed.spice, timed.table_spice, timed.fastest_spice) == (figure, table, fastest)
    assert timed.arrivals[-1] == figure and timed.on_fastest == (taken == "fastest")

    corner = check.Corner("two", Path("made.lib"), "L", 0.7, None, 40.0, 4.073, ["y"], [timed])
    text = check.table(corner)
    assert "A min path is held to the earlier of its run in its table's side state" in text
    assert (f"| {figure:.1f} | {(40.0 - figure) / figure:+.2%} | 0 to 1 | 5 | none | 12 to 13 at {fastest:.1f} ps "
            f"against {table:.1f} ps, {taken} taken |") in text
    assert "1 min paths also run in their fastest states" in check.summary(corner)


def test_second_run_is_refused_for_a_max_path():
    timed = two_pair_timed()
    timed.path.delay = "max"
    with pytest.raises(PathError, match="has no second pair to run under"):
        timed.take([20.0, 40.0], [19.0, 38.0])


# the side-state record

@pytest.mark.parametrize("edit, message", [
    (lambda table: table.pop("fastest"), f"{NAND2} B fall: no fastest state"),
    (lambda table: table.update(fastest="0"), f"{NAND2} B fall: fastest state '0' is not an integer"),
    (lambda table: table.update(fastest=0.0), f"{NAND2} B fall: fastest state 0.0 is not an integer"),
    (lambda table: table.update(fastest=1), f"{NAND2} B: fastest state out of range"),
    (lambda table: table.update(fastest=-1), f"{NAND2} B: fastest state out of range"),
])
def test_read_states_refuses_a_bad_fastest_state(tmp_path, edit, message):
    found = json.loads(STATES.read_text())
    edit(found["cells"][NAND2][1]["tables"]["fall"])
    path = tmp_path / "states.json"
    path.write_text(json.dumps(found))
    with pytest.raises(PathError, match=re.escape(f"side-state record {path} is garbled ({message})")):
        sensitise.read_states(path)


# gate-level netlists

def paths_args(tmp_path, *options):
    return cli.parser().parse_args(["--build", str(tmp_path / "build"), "-j", "1", "paths", str(LIBRARY),
                                    "--states", str(STATES), "-o", str(tmp_path / "out"), *options])


def base_chain(tmp_path, text=None):
    """chain.v with its cells named by their base names, as a netlist for --netlist is written."""
    source = tmp_path / "chain.v"
    source.write_text((text or CHAIN.read_text()).replace("_ASAP7_75t_L ", " "))
    return source


def test_netlist_cells_take_the_library_flavour(tmp_path):
    source = base_chain(tmp_path)
    for flavour in ("L", "SL"):
        copy = check.flavoured(source, netlist.read(source, "chain"), flavour, tmp_path / flavour / "chain.v")
        assert {instance.cell for instance in netlist.read(copy, "chain").instances} == {
            f"INVx1_ASAP7_75t_{flavour}", f"NAND2xp33_ASAP7_75t_{flavour}"}


def test_netlist_cell_with_a_flavour_is_refused(tmp_path):
    with pytest.raises(PathError, match="names INVx1_ASAP7_75t_L, NAND2xp33_ASAP7_75t_L with a flavour"):
        check.flavoured(CHAIN, netlist.read(CHAIN, "chain"), "L", tmp_path / "chain.v")


def test_netlist_cell_outside_the_library_is_named(tmp_path):
    source = base_chain(tmp_path, CHAIN.read_text().replace(f"{INV} _5_", "BUFx2 _5_"))
    with pytest.raises(PathError, match=re.escape(f"netlist {source} of chain "
                                                  f"instantiates cells that are not in {LIBRARY}: _5_ (BUFx2_ASAP7_75t_L)")):
        check.command(paths_args(tmp_path, "--netlist", f"{source}:chain"))


def test_garbled_netlist_line_is_refused(tmp_path):
    source = base_chain(tmp_path, CHAIN.read_text().replace("    .B(b),", "    .B(b)),"))
    with pytest.raises(PathError, match=re.escape(f"{source}:19: expected ';', found ','")):
        check.command(paths_args(tmp_path, "--netlist", f"{source}:chain"))


def test_paths_needs_a_design_or_a_netlist(tmp_path):
    with pytest.raises(PathError, match="give at least one --design FILE:TOP or --netlist FILE:TOP"):
        check.command(paths_args(tmp_path))
    with pytest.raises(PathError, match="top chain is given more than once"):
        check.command(paths_args(tmp_path, "--netlist", f"{CHAIN}:chain", "--design", f"{CHAIN}:chain"))


# launch inputs and analyses asked for

def test_launch_input_that_the_netlist_lacks_is_refused(tmp_path):
    source = base_chain(tmp_path)
    with pytest.raises(PathError, match="--from q: no input of chain"):
        check.command(paths_args(tmp_path, "--netlist", f"{source}:chain", "--from", "q"))


def test_chains_are_what_their_generator_writes():
    spec = importlib.util.spec_from_file_location("chains", CASES / "chains.py")
    chains = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(chains)
    for name, (cell, sides, entry) in chains.CHAINS.items():
        assert (CASES / f"{name}.v").read_text() == chains.chain(name, cell, sides, entry)


def test_fanout_chains_are_what_their_generator_writes():
    spec = importlib.util.spec_from_file_location("fanout_chains", CASES / "fanout_chains.py")
    chains = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(chains)
    for name, stages in chains.CHAINS.items():
        assert (CASES / f"{name}.v").read_text() == chains.chain(name, stages)
