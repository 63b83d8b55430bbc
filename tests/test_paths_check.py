import json
import re
from pathlib import Path

import pytest

from shallowsupply import cli, kit
from shallowsupply.cells import measure, shipped, waveform
from shallowsupply.cells.logic import Arc
from shallowsupply.liberty import parse as parse_liberty
from shallowsupply.liberty import read_library
from shallowsupply.paths import PathError, check, deck, netlist, report, sensitise, sta
from shallowsupply.paths.function import parse
from shallowsupply.paths.netlist import Design, Instance
from shallowsupply.spice import runner

CASES = Path(__file__).parent / "cases" / "paths" / "checks"
# cells.lib is base/L/shallowsupply_L_TT_base.lib of make sample (shallowsupply characterise --cells
# lists/ci.txt --flavour L --corner TT -o base/L), taken down to INVx1 and NAND2xp33 with shallowsupply subset and
# its tables then cut to five slews and four loads; states.json is base/L/states.json of that run, cut to the two cells,
# with fastest and fastest_entries added afterwards as characterise writes them for an arc of one side state
LIBRARY = CASES / "cells.lib"
STATES = CASES / "states.json"
# chain.v is a hand-made netlist in the form of yosys write_verilog -noattr, and chain_paths.rpt is the paths.rpt
# that sta/paths.tcl wrote for it on cells.lib through sta.run(..., "chain", work, 40, 4.073, 2) of shallowsupply.paths
NETLIST = CASES / "chain.v"
REPORT = CASES / "chain_paths.rpt"

INV, NAND2, AOI21 = (f"{base}_ASAP7_75t_L" for base in ("INVx1", "NAND2xp33", "AOI21xp33"))
HAND_CELLS = {INV: (("A",), {"Y": parse("!A")}), NAND2: (("A", "B"), {"Y": parse("!(A & B)")}),
              AOI21: (("A1", "A2", "B"), {"Y": parse("!((A1 & A2) | B)")})}
OUTPUTS = [f"y{number}" for number in range(5)]
KEYS = [(output, edge, delay) for delay in report.DELAYS for output in OUTPUTS for edge in report.EDGES]
OTHER = {"rise": "fall", "fall": "rise"}


@pytest.fixture(scope="module")
def cells():
    return check.library_cells(read_library(LIBRARY))


@pytest.fixture(scope="module")
def chain(cells):
    design = netlist.read(NETLIST, "chain")
    return design, netlist.simulate(design, cells)


@pytest.fixture(scope="module")
def recorded():
    return report.read(REPORT)


def made_path(endpoint, edge, delay, arrival, number=1):
    """A path from input a through one inverter to the endpoint."""
    stage = report.Stage(f"_{endpoint}_", INV, "A", "Y", OTHER[edge], edge, 40.0, 30.0, 4.073, arrival)
    return report.Path(delay, "a", OTHER[edge], endpoint, edge, arrival, [stage], number)


def within(keys):
    """A driven, simulated path of each class, its OpenSTA arrival 1% above ngspice."""
    return [check.Timed(made_path(*key, 101.0, number), sensitise.Drive(0, 1, 1), 100.0, kept=True)
            for number, key in enumerate(keys, 1)]


def made_corner(timed, outputs=OUTPUTS):
    return check.Corner("made", Path("made.lib"), "L", 0.7, None, 40.0, 4.073, list(outputs), timed)


def made_design(top, inputs, outputs, instances):
    return Design(top, inputs, outputs, [Instance(*each) for each in instances], {})


def hand_path(number, launch, launch_edge, endpoint, stages):
    """Stages as (instance, cell, input pin); every cell here inverts."""
    found, edge = [], launch_edge
    for instance, cell, pin in stages:
        found.append(report.Stage(instance, cell, pin, "Y", edge, OTHER[edge], 40.0, 30.0, 1.0, 10.0))
        edge = OTHER[edge]
    return report.Path("max", launch, launch_edge, endpoint, edge, 10.0 * len(stages), found, number)


# the gate

@pytest.mark.parametrize("arrival, shown", [(110.01, "+10.01%"), (109.99, None), (89.99, "-10.01%"), (90.01, None)])
def test_gate_bound_is_ten_percent_either_way(arrival, shown):
    timed = within(KEYS[:10])
    timed[0].path = made_path("y0", "rise", "max", arrival)
    faults = check.gate(made_corner(timed))
    if shown is None:
        assert faults == []
    else:
        assert faults == [f"path 1 (a fall _y0_/A y0 rise, max) is {shown} from ngspice ({arrival:.1f} ps against "
                          f"100.0 ps)"]


def test_gate_names_an_output_without_a_driven_path():
    timed = within(KEYS) + [check.Timed(made_path("y5", "rise", "max", 120.0, 21))]
    assert check.gate(made_corner(timed, [*OUTPUTS, "y5"])) == ["output y5 has no driven path"]


@pytest.mark.parametrize("outputs, classes, needed", [(["y0"], 4, 2), (OUTPUTS, 20, 10)])
def test_gate_needs_half_of_the_classes(outputs, classes, needed):
    keys = [key for key in KEYS if key[0] in outputs]
    # every output is reached first, so that the class count alone is short
    keys.sort(key=lambda key: (key[1:] != ("rise", "max"), key))
    assert (made_corner([], outputs).classes, made_corner([], outputs).classes_needed) == (classes, needed)
    assert check.gate(made_corner(within(keys[:needed]), outputs)) == []
    short = made_corner(within(keys[:needed - 1]), outputs)
    short.faults = check.gate(short)
    assert short.faults == [f"{needed - 1} of {classes} classes hold a driven path, at least {needed} are needed"]
    assert f"{needed - 1} of {classes} classes driven" in check.summary(short)
    assert f"{needed - 1} of {classes} classes driven, largest error" in check.table(short)


def test_table_gives_the_load_or_the_fanout():
    corner = made_corner(within(KEYS[:10]))
    assert "Input transition 40 ps, output load 4.073 fF, library `made.lib`." in check.table(corner)
    corner.load, corner.fanout = 0.0, 4
    assert "Input transition 40 ps, output load 4 INVx1 inputs, library `made.lib`." in check.table(corner)


def test_gate_wants_a_simulated_path():
    timed = within(KEYS[:10])
    timed[3].spice = None
    assert check.gate(made_corner(timed)) == ["path 4 (a rise _y1_/A y1 fall) was kept but has no ngspice delay"]
    for each in timed:
        each.kept, each.spice = False, None
    assert check.gate(made_corner(timed)) == ["no driven path was simulated"]


# the worst path of a class

@pytest.mark.parametrize("delay, worst", [("max", 2), ("min", 1)])
def test_worst_is_the_later_max_and_the_earlier_min(delay, worst):
    paths = [made_path("y0", "rise", delay, 50.0, 1), made_path("y0", "rise", delay, 60.0, 2)]
    assert check.worst(paths).number == worst
    assert check.worst(paths[::-1]).number == worst


def test_worst_of_the_recorded_classes(recorded):
    classes = {}
    for path in recorded.paths:
        classes.setdefault(path.key, []).append(path)
    assert {key: check.worst(paths).number for key, paths in classes.items()} == {
        ("y", "rise", "max"): 1, ("y", "fall", "max"): 3, ("y", "rise", "min"): 5, ("y", "fall", "min"): 7}


def test_worse_refuses_a_max_against_a_min():
    with pytest.raises(PathError, match=r"paths 1 \(.*\) and 2 \(.*\) are of different classes"):
        check.worse(made_path("y0", "rise", "max", 50.0, 1), made_path("y0", "rise", "min", 60.0, 2))


@pytest.mark.parametrize("other", [("y1", "rise"), ("y0", "fall")])
def test_worse_refuses_another_endpoint_or_edge(other):
    with pytest.raises(PathError, match=r"paths 1 \(.*\) and 2 \(.*\) are of different classes"):
        check.worse(made_path("y0", "rise", "max", 50.0, 1), made_path(*other, "max", 60.0, 2))


# the recorded report

def test_recorded_report_reads(recorded):
    assert (recorded.transition, recorded.load, recorded.count) == (40.0, 4.073, 2)
    assert [path.key for path in recorded.paths] == [("y", edge, delay) for delay, edge in report.SECTIONS
                                                     for _ in range(2)]
    first = recorded.paths[0]
    assert (first.number, first.launch, first.launch_edge, first.arrival) == (1, "a", "rise", 75.7211)
    assert first.label == "a rise _3_/A _4_/A _5_/A _6_/B y rise"
    assert [(stage.cell, stage.input_edge, stage.output_edge) for stage in first.stages] == [
        (INV, "rise", "fall"), (NAND2, "fall", "rise"), (INV, "rise", "fall"), (NAND2, "fall", "rise")]
    assert first.stages[1] == report.Stage("_4_", NAND2, "A", "Y", "fall", "rise", 11.1025, 24.3914, 0.6392, 13.9088)
    assert first.stages[3] == report.Stage("_6_", NAND2, "B", "Y", "fall", "rise", 8.5847, 99.6338, 4.073, 47.256)
    last = recorded.paths[-1]
    assert (last.number, last.delay, last.launch, last.launch_edge, last.arrival) == (8, "min", "b", "rise", 55.1732)
    assert [stage.delay for stage in last.stages] == [14.7476, 6.4766, 33.949]


def _swap(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


BROKEN = {
    "last line missing": (lambda text: text.removesuffix("end of paths\n"), "does not end with 'end of paths'"),
    "cut in a path": (lambda text: text[:text.index("_5_/Y", text.index("section max fall"))],
                      "does not end with 'end of paths', so OpenSTA stopped"),
    "garbled row": (lambda text: text.replace("0.3425   11.1025    7.8067", "0.3425   11.1025    7.80.67", 1),
                    r"path 1 holds a row that cannot be parsed: '0.3425   11.1025    7.80.67"),
    "missing section": (lambda text: text[:text.index("section min fall")] + "end of paths\n",
                        "sections max rise, max fall, min rise where max rise, max fall, min rise, min fall are "
                        "needed"),
    "section out of order": (lambda text: _swap(text, "section max rise", "section max fall"),
                             "sections max fall, max rise, min rise, min fall where max rise"),
    "delays do not add up": (lambda text: text.replace("75.7211   data arrival", "76.7211   data arrival"),
                             "path 1 stage delays do not add up to its arrival 76.7211"),
    "settings line": (lambda text: text.replace("input transition 40 ps", "input slew 40 ps"),
                      "line 'input slew 40 ps' should give the input transition"),
    "last cell against endpoint": (lambda text: text.replace("75.7211 ^ _6_/Y", "75.7211 v _6_/Y", 1),
                                   "leaves its last cell with a fall edge and reaches y with a rise edge"),
    "field header": (lambda text: text.replace("Cap      Slew", "Slew      Cap", 1),
                     "path 1 has the fields Slew Cap Delay Time Description, not Cap Slew Delay Time"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_report_is_refused(case, tmp_path):
    edit, message = BROKEN[case]
    text = REPORT.read_text()
    broken = edit(text)
    assert broken != text
    target = tmp_path / "paths.rpt"
    target.write_text(broken)
    with pytest.raises(PathError, match=re.escape(str(target)) + ".*" + re.escape(message)):
        report.read(target)


# cells outside the library or the kit

def test_foreign_cell_is_named(cells, tmp_path):
    design = netlist.read(NETLIST, "chain")
    design.instances[0].cell = "FOOx1_ASAP7_75t_L"
    with pytest.raises(PathError, match="instance _3_ is of the foreign cell FOOx1_ASAP7_75t_L"):
        netlist.simulate(design, cells)
    with pytest.raises(PathError, match="FOOx1_ASAP7_75t_L in chain: cell FOOx1_ASAP7_75t_L is not in "):
        deck.kit_cells(design, tmp_path)
    design.instances[0].cell = "FOOx1"
    with pytest.raises(PathError, match="FOOx1 in chain is not a cell name of the kit"):
        deck.kit_cells(design, tmp_path)


# driving vector pairs

def test_confirm_takes_the_chosen_pair_and_names_what_fails(chain, cells, recorded):
    design, values = chain
    sensitiser = sensitise.Sensitiser(design, values, cells, sensitise.read_states(STATES))
    path = recorded.paths[0]

    # a rises with b and c high, and the inputs a, b, c are bits 0 to 2 of a vector
    drive = sensitiser.choose(path)
    assert drive == sensitise.Drive(0b110, 0b111, 1, [])
    assert sensitiser.confirm(path, drive.before) == drive.after

    with pytest.raises(PathError, match="vectors 4 and 5 do not drive path 1: net _1_ at _4_ goes 1 to 1, not 0 to 1"):
        sensitiser.confirm(path, 0b100)
    with pytest.raises(PathError, match="vectors 2 and 3 do not drive path 1: net y at _6_ goes 1 to 1, not 0 to 1"):
        sensitiser.confirm(path, 0b010)
    with pytest.raises(PathError, match="vector 7 cannot launch a rise edge on a"):
        sensitiser.confirm(path, 0b111)


def test_false_paths_have_no_driving_pair():
    # y = a & !a
    design = made_design("false", ["a"], ["y"], [("_1_", INV, {"A": "a", "Y": "n"}),
                                                 ("_2_", NAND2, {"A": "a", "B": "n", "Y": "m"}),
                                                 ("_3_", INV, {"A": "m", "Y": "y"})])
    values = netlist.simulate(design, HAND_CELLS)
    assert values["y"] == 0
    sensitiser = sensitise.Sensitiser(design, values, HAND_CELLS, {})
    for edge in report.EDGES:
        assert sensitiser.choose(hand_path(1, "a", edge, "y", [("_2_", NAND2, "A"), ("_3_", INV, "A")])) is None
        assert sensitiser.choose(hand_path(2, "a", edge, "y", [("_1_", INV, "A"), ("_2_", NAND2, "B"),
                                                                ("_3_", INV, "A")])) is None


def test_reconvergent_side_input_is_named():
    # z = !(a & a), with the second a through two inverters
    design = made_design("again", ["a"], ["z"], [("_1_", INV, {"A": "a", "Y": "n"}),
                                                 ("_2_", INV, {"A": "n", "Y": "p"}),
                                                 ("_3_", NAND2, {"A": "a", "B": "p", "Y": "z"})])
    sensitiser = sensitise.Sensitiser(design, netlist.simulate(design, HAND_CELLS), HAND_CELLS, {})
    path = hand_path(1, "a", "rise", "z", [("_3_", NAND2, "A")])
    assert sensitiser.choose(path) is None
    with pytest.raises(PathError, match="vectors 0 and 1 do not drive path 1: side input _3_/B toggles"):
        sensitiser.confirm(path, 0)


def test_gate_skips_a_false_path():
    false = check.Timed(made_path("y0", "rise", "max", 1e6, 11))
    assert check.gate(made_corner(within(KEYS[:10]) + [false])) == []
    false = check.Timed(made_path(*KEYS[9], 1e6, 11))
    assert check.gate(made_corner(within(KEYS[:9]) + [false])) == [
        "9 of 20 classes hold a driven path, at least 10 are needed"]


# side states

def aoi_record(tmp_path, table_state):
    """States of the inverter from states.json and of AOI21 pin B, whose table state is given."""
    record = json.loads(STATES.read_text())
    states = [[["A1", 0], ["A2", 0]], [["A1", 0], ["A2", 1]], [["A1", 1], ["A2", 0]]]
    tables = {edge: {"state": table_state, "entries": [0, 0, 0], "fastest": 0, "fastest_entries": [0, 0, 0]}
              for edge in report.EDGES}
    record["cells"][AOI21] = [{"pin": "B", "output": "Y", "sense": "negative_unate", "states": states,
                               "tables": tables}]
    path = tmp_path / "states.json"
    path.write_text(json.dumps(record))
    return sensitise.read_states(path)


def test_choose_puts_most_stages_in_their_table_state(tmp_path):
    # y = (a1 & a2) | b, launched on b, and every pair with a1 & a2 low drives it
    design = made_design("aoi", ["a1", "a2", "b"], ["y"], [("_1_", AOI21, {"A1": "a1", "A2": "a2", "B": "b", "Y": "n"}),
                                                           ("_2_", INV, {"A": "n", "Y": "y"})])
    path = hand_path(1, "b", "rise", "y", [("_1_", AOI21, "B"), ("_2_", INV, "A")])
    values = netlist.simulate(design, HAND_CELLS)
    for table_state, before in ((0, 0b000), (1, 0b010), (2, 0b001)):
        sensitiser = sensitise.Sensitiser(design, values, HAND_CELLS, aoi_record(tmp_path, table_state))
        assert sensitiser.choose(path) == sensitise.Drive(before, before + 0b100, 3, [])


def test_choose_takes_the_lowest_vector_among_equals_and_lists_the_stage_off_its_state(tmp_path):
    # A2 tied low leaves both driving pairs off the table state A1=0 A2=1
    design = made_design("tied", ["a1", "b"], ["y"], [("_1_", AOI21, {"A1": "a1", "A2": "0", "B": "b", "Y": "n"}),
                                                      ("_2_", INV, {"A": "n", "Y": "y"})])
    path = hand_path(1, "b", "rise", "y", [("_1_", AOI21, "B"), ("_2_", INV, "A")])
    sensitiser = sensitise.Sensitiser(design, netlist.simulate(design, HAND_CELLS), HAND_CELLS,
                                      aoi_record(tmp_path, 1))
    drive = sensitiser.choose(path)
    assert (drive.before, drive.after, drive.pairs) == (0b00, 0b10, 2)
    assert drive.off_state == [(path.stages[0], {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1})]

    timed = check.Timed(path, drive, 9.5, kept=True)
    corner = check.Corner("tied", Path("made.lib"), "L", 0.7, None, 40.0, 4.073, ["y"], [timed])
    assert f"_1_ ({AOI21} B) A1=0 A2=0 against A1=0 A2=1 |" in check.table(corner)


# the side-state record

def test_read_states_of_the_record():
    states = sensitise.read_states(STATES)
    assert states[(NAND2, "B", "Y", "negative_unate")] == ([{"A": 1}], {"rise": 0, "fall": 0}, {"rise": 0, "fall": 0})
    assert states[(INV, "A", "Y", "negative_unate")] == ([{}], {"rise": 0, "fall": 0}, {"rise": 0, "fall": 0})


def test_read_states_refuses_a_bad_record(tmp_path):
    with pytest.raises(PathError, match=re.escape(f"side-state record {tmp_path / 'none.json'} cannot be read")):
        sensitise.read_states(tmp_path / "none.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text(STATES.read_text()[:-40])
    with pytest.raises(PathError, match=re.escape(f"side-state record {garbled} is garbled")):
        sensitise.read_states(garbled)

    record = json.loads(STATES.read_text())
    record["cells"][NAND2][1]["tables"]["fall"]["state"] = 1
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(record))
    with pytest.raises(PathError, match=re.escape(f"is garbled ({NAND2} B: table state out of range)")):
        sensitise.read_states(wrong)


# the boundary of the runs

def test_boundary_is_the_middle_of_the_shared_span():
    grids = sta.grids(read_library(LIBRARY), [INV, NAND2])
    assert grids == {INV: (5.0, 320.0, 0.72, 46.08), NAND2: (5.0, 320.0, 0.36, 23.04)}
    assert sta.boundary(grids) == (40.0, 4.073)
    assert sta.boundary({"X": (2.0, 50.0, 1.0, 4.0), "Z": (10.0, 90.0, 0.5, 9.0)}) == (22.36, 2.0)


def test_boundary_takes_a_share_of_the_slew_span():
    grids = {"X": (2.0, 50.0, 1.0, 4.0), "Z": (10.0, 90.0, 0.5, 9.0)}
    assert sta.boundary(grids, 0.0) == (10.0, 2.0)
    assert sta.boundary(grids, 1.0) == (50.0, 2.0)
    assert sta.boundary(grids, 0.8) == (36.24, 2.0)
    for share in (-0.001, 1.001):
        with pytest.raises(PathError, match="outside 0 to 1"):
            sta.boundary(grids, share)


def test_boundary_refuses_disjoint_grids():
    shown = f"the cells' slew grids share no span ({INV} 5 to 20, {NAND2} 40 to 320)"
    with pytest.raises(PathError, match=re.escape(shown)):
        sta.boundary({INV: (5.0, 20.0, 0.72, 46.08), NAND2: (40.0, 320.0, 0.36, 23.04)})
    with pytest.raises(PathError, match="load grids share no span"):
        sta.boundary({INV: (5.0, 320.0, 0.72, 1.44), NAND2: (5.0, 320.0, 2.88, 23.04)})


TEMPLATE_LIBRARY = """library (made) {
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 4");
    index_2 ("0.5, 8");
  }
  cell (X) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1, 2", "2, 3", "3, 4");
        }
        cell_fall (delay_3x2) {
          index_1 ("2, 8");
          index_2 ("0.25, 4");
          values ("1, 2", "2, 3");
        }
      }
    }
  }
}
"""


def test_grids_take_a_missing_index_from_the_template():
    library = parse_liberty(TEMPLATE_LIBRARY, "made.lib")
    assert sta.grids(library, ["X"]) == {"X": (2.0, 4.0, 0.5, 4.0)}


# the supply named in the report

def scaled_folder(tmp_path):
    folder = tmp_path / "a0.40"
    folder.mkdir()
    (folder / "scale.json").write_text(json.dumps({"alpha": 0.4, "library": "shallowsupply_L_TT_a0.40.lib"}))
    (folder / "shallowsupply_L_TT_a0.40.lib").write_text("")
    return folder


def test_scaled_alpha_of_a_folder(tmp_path):
    folder = scaled_folder(tmp_path)
    assert check.scaled_alpha(folder) == 0.4
    assert check.scaled_alpha(tmp_path) is None
    (folder / "scale.json").write_text("{")
    with pytest.raises(PathError, match=re.escape(f"{folder / 'scale.json'} is garbled")):
        check.scaled_alpha(folder)


def test_scaled_alpha_of_a_library_file(tmp_path):
    assert check.scaled_alpha(scaled_folder(tmp_path) / "shallowsupply_L_TT_a0.40.lib") == 0.4


# the path run against single-cell runs

def single_job(spice, states, model, library_setup, stage, edge):
    """One arc run of a stage's cell alone, at its reported input slew and load, in the side state of its table."""
    cell, path = spice[stage.cell]
    found, tables, _ = states[(stage.cell, stage.input_pin, stage.output_pin, stage.sense)]
    arc = Arc(stage.input_pin, stage.output_pin, stage.sense, tuple(tuple(sorted(state.items())) for state in found))
    setup = measure.Setup(model, str(path), (model, kit.osdi(), path), *library_setup)
    ramp = measure.ramp_time(setup, stage.input_slew * 1e-12)
    step = min(ramp, stage.delay * 1e-12) / 10
    stop = measure.START + ramp + 3e-12 * (stage.delay + 2 * stage.output_slew)
    return measure.arc_job(setup, cell, arc, tables[edge], edge, [stage.input_slew], [stage.load], [step], [stop])


@pytest.mark.spice
def test_path_run_against_single_cell_runs(tmp_path, chain, cells, recorded):
    design, values = chain
    library = read_library(LIBRARY)
    library_setup = (library.number("nom_voltage"), library.number("nom_temperature"),
                     shipped.read_thresholds(library, LIBRARY), waveform.shape_for("L", library.number("nom_voltage")))
    model = str(kit.model_card("TT"))
    states = sensitise.read_states(STATES)
    path = recorded.paths[0]
    drive = sensitise.Sensitiser(design, values, cells, states).choose(path)
    spice = deck.kit_cells(design, tmp_path)

    setup = deck.Setup(model, *library_setup, recorded.transition, recorded.load)
    stop, step = deck.stop_and_step(setup, path)
    jobs = [deck.job(setup, design, lambda net: sensitise.canonical(design, net), values, spice, path, drive.before,
                     drive.after, stop, step)]
    count = len(path.stages)
    stages = path.stages + path.stages
    edges = [stage.input_edge for stage in path.stages] + [OTHER[stage.input_edge] for stage in path.stages]
    jobs += [single_job(spice, states, model, library_setup, stage, edge) for stage, edge in zip(stages, edges)]
    results = runner.Runner(tmp_path, 1, progress=False).run_all(jobs)

    whole = results[0][f"a{count - 1}"] * 1e12
    delays = [measure.unpack(result, [stage.input_slew], [stage.load])[(stage.input_slew, stage.load)][0]
              for result, stage in zip(results[1:], stages)]
    alone, swapped = sum(delays[:count]), sum(delays[count:])
    print(f"path {path.label}: netlist run {whole:.2f} ps, single cells {alone:.2f} ps ({whole / alone - 1:+.2%}), "
          f"single cells on the other edges {swapped:.2f} ps ({whole / swapped - 1:+.2%}), "
          f"OpenSTA {path.arrival:.2f} ps")

    # measured -4.4% from the single cells and +17.3% from the other edges, so 10% tells the two apart
    assert abs(whole / alone - 1) < 0.10
    assert abs(whole / swapped - 1) > 0.10


@pytest.mark.parametrize("load, capacitors", [(0.0, []), (4.073, ["cload0 n9 0 4.073f"])])
def test_deck_with_fanout_gates(tmp_path, cells, recorded, load, capacitors):
    target = netlist.add_fanout(NETLIST, "chain", 2, cells, "L", tmp_path / "fanout.v")
    design = netlist.read(target, "chain")
    values = netlist.simulate(design, cells)
    path = recorded.paths[0]
    drive = sensitise.Sensitiser(design, values, cells, sensitise.read_states(STATES)).choose(path)
    library = read_library(LIBRARY)
    setup = deck.Setup(str(kit.model_card("TT")), library.number("nom_voltage"), library.number("nom_temperature"),
                       shipped.read_thresholds(library, LIBRARY), waveform.shape_for("L", library.number("nom_voltage")),
                       recorded.transition, load)
    job = deck.job(setup, design, lambda net: sensitise.canonical(design, net), values,
                   deck.kit_cells(design, tmp_path), path, drive.before, drive.after, *deck.stop_and_step(setup, path))
    lines = job.deck.splitlines()

    # the endpoint y is n9, and the open outputs of the fan-out gates n7 and n8
    assert {"* n9 y", "* n7 fanout_0_0_y", "* n8 fanout_0_1_y"} <= set(lines)
    assert [line for line in lines if line.startswith(("x4 ", "x5 "))] == [f"x4 vss vdd n9 n7 {INV}",
                                                                          f"x5 vss vdd n9 n8 {INV}"]
    assert [line for line in lines if line.startswith("c")] == capacitors


def test_negative_fanout_is_refused_before_any_run(tmp_path):
    args = cli.parser().parse_args(["paths", str(LIBRARY), "--design", f"{NETLIST}:chain", "--states", str(STATES),
                                    "--fanout", "-2", "-o", str(tmp_path / "out")])
    with pytest.raises(PathError, match="--fanout -2 is negative"):
        check.command(args)
    assert not (tmp_path / "out").exists()


def test_wrapper_names_the_design_the_boundary_and_the_script(tmp_path):
    text = sta.wrapper([tmp_path / "a.lib"], tmp_path / "n.v", "top", 40.0, 4.073, 5)
    lines = text.splitlines()
    assert lines[0] == f"set libraries [list {{{tmp_path.resolve() / 'a.lib'}}}]"
    assert lines[1:9] == [f"set netlist {{{tmp_path.resolve() / 'n.v'}}}", "set top {top}", "set transition 40",
                          "set load 4.073", "set paths 5", "set launches {}", f"set report {sta.REPORT}",
                          f"source {{{sta.SCRIPTS / 'paths.tcl'}}}"]
    assert "set launches {{a} {b}}" in sta.wrapper([tmp_path / "a.lib"], tmp_path / "n.v", "top", 40.0, 4.073, 5,
                                                   ("a", "b"))


def test_opensta_reports_only_the_launch_inputs_asked_for(tmp_path):
    found = sta.run([LIBRARY], CASES / "chain.v", "chain", tmp_path, 40, 4.073, 2, ("c",))
    everything = report.read(CASES / "chain_paths.rpt").paths
    assert {path.launch for path in found.paths} == {"c"}
    assert {path.key for path in found.paths} <= {path.key for path in everything}
    assert len(found.paths) < len(everything)


def test_inputs_held_still_set_no_slew(tmp_path):
    # with a slow edge on b, the NAND2 that a reaches through its other pin takes b's arc slew unless b is still
    def stages(launches):
        found = sta.run([LIBRARY], CASES / "chain.v", "chain", tmp_path / "".join(launches or ("all",)), 160, 4.073, 2,
                        launches)
        return {(path.delay, path.launch_edge): path for path in found.paths if path.launch == "a"}

    every, alone = stages(()), stages(("a",))
    merged, own = every[("max", "fall")].stages[1], alone[("max", "fall")].stages[1]
    assert (merged.instance, own.instance) == ("_4_", "_4_")
    assert own.output_slew < 0.5 * merged.output_slew
    assert alone[("max", "fall")].arrival < every[("max", "fall")].arrival
    assert alone[("min", "rise")].arrival == every[("min", "rise")].arrival


def test_opensta_writes_the_recorded_report_again(tmp_path):
    found = sta.run([LIBRARY], CASES / "chain.v", "chain", tmp_path, 40, 4.073, 2)
    assert (tmp_path / sta.REPORT).read_text() == (CASES / "chain_paths.rpt").read_text()
    assert [path.key for path in found.paths] == [path.key for path in report.read(CASES / "chain_paths.rpt").paths]
