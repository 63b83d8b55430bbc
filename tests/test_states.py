from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from shallowsupply.cells import characterise, logic, write
from shallowsupply.cells.characterise import Characteriser
from shallowsupply.liberty.parser import parse
from shallowsupply.liberty.table import Table
from shallowsupply.scaling import ScaleError, anchors, fit, scale
from shallowsupply.spread import SpreadError, prune, report, validate

from test_scaling import CELL, EDGE, HEADER, HIGH, KEY, _record

SLEWS = [10.0, 40.0]
LOADS = [0.72, 5.76]
GRID = [(slew, load) for slew in SLEWS for load in LOADS]

# an OAI211xp5-like arc: B with side states A1 A2 C = 0 1 1 and 1 0 1 and 1 1 1
STATES = ((("A1", 0), ("A2", 1), ("C", 1)), (("A1", 1), ("A2", 0), ("C", 1)), (("A1", 1), ("A2", 1), ("C", 1)))


def _group(delays):
    """A group of three side states whose delays at the grid points are given a state, transitions one less."""
    arc = logic.Arc("B", "Y", "negative_unate", STATES)
    points = {(state, edge): {point: (delays[state][k], delays[state][k] - 1) for k, point in enumerate(GRID)}
              for state in range(3) for edge in ("rise", "fall")}
    return characterise.Group(arc, list(SLEWS), list(LOADS), points)


def _values(table):
    return [float(value) for row in table.get("values") for value in str(row).split(",")]


# when and sdf_cond

def test_when_and_sdf_cond_in_the_kit_forms():
    assert logic.when(STATES[0]) == ("(!A1 * A2 * C)", "(~A1 & A2 & C)")
    assert logic.state_of("(!A1 * A2 * C)") == STATES[0]
    assert logic.state_of("A1*!A2 * C") == STATES[1]


@pytest.mark.parametrize("text", ["(A1 + A2)", "(A1 * !A1)", "", "(A1 * 2)", "(A1 * !)"])
def test_garbled_when_fails(text):
    with pytest.raises(logic.LogicError):
        logic.state_of(text)


def test_state_without_pins_has_no_when():
    with pytest.raises(logic.LogicError):
        logic.when(())


# base library

def test_multi_state_arc_writes_the_default_and_a_when_group_for_each_state():
    delays = {0: [10, 20, 30, 40], 1: [12, 18, 33, 39], 2: [9, 21, 29, 41]}
    timings = write._timings(Characteriser, _group(delays), "delay_template_2x2_1")
    assert [timing.get("when", None) for timing in timings] == [None, "(!A1 * A2 * C)", "(A1 * !A2 * C)",
                                                                  "(A1 * A2 * C)"]
    assert [timing.get("sdf_cond", None) for timing in timings][1:] == ["(~A1 & A2 & C)", "(A1 & ~A2 & C)",
                                                                      "(A1 & A2 & C)"]
    slowest = [max(delays[state][k] for state in range(3)) for k in range(4)]
    assert _values(timings[0].group("cell_fall")) == slowest
    for state in range(3):
        assert _values(timings[1 + state].group("cell_fall")) == delays[state]
        assert _values(timings[1 + state].group("fall_transition")) == [value - 1 for value in delays[state]]


def test_single_state_arc_writes_no_when_group():
    group = _group({0: [1, 2, 3, 4], 1: [1, 2, 3, 4], 2: [1, 2, 3, 4]})
    group.arc = logic.Arc("B", "Y", "negative_unate", STATES[:1])
    (timing,) = write._timings(Characteriser, group, "delay_template_2x2_1")
    assert timing.get("when", None) is None and timing.get("sdf_cond", None) is None


def test_refinement_looks_at_every_state_table():
    group = _group({0: [1, 2, 3, 4], 1: [5, 6, 7, 8], 2: [1, 2, 3, 4]})
    tables = Characteriser.every_table(group)
    assert len(tables) == 2 + 2 * 3
    assert group.points[(1, "rise")] in [table for _, table in tables]


# anchors

LIBRARY = """library (states) {{
  cell (OAI211xp5_ASAP7_75t_L) {{
    pin (Y) {{
      direction : output;
      {groups}
    }}
  }}
}}"""


def _timing(when, base):
    condition = f'when : "{when}";' if when else ""
    rows = ", ".join(f'"{base + 4 * k + 1}, {base + 4 * k + 2}"' for k in range(2))
    return (f'timing () {{ related_pin : "B"; timing_sense : negative_unate; {condition} '
            f'cell_fall (t) {{ index_1 ("10, 40"); index_2 ("0.72, 5.76"); values ({rows}); }} '
            f'fall_transition (t) {{ index_1 ("10, 40"); index_2 ("0.72, 5.76"); values ({rows}); }} }}')


def _cell(groups):
    return parse(LIBRARY.format(groups=" ".join(groups))).cells()[0]


def test_base_anchor_puts_the_when_groups_in_the_order_of_the_states():
    cell = _cell([_timing("(A1 * A2 * C)", 300), _timing(None, 0), _timing("(!A1 * A2 * C)", 100),
                  _timing("(A1 * !A2 * C)", 200)])
    found = anchors.base_anchor(cell, ("B", "Y", "negative_unate"), [list(map(list, state)) for state in STATES])
    assert found["fall"]["delay"][0][0] == 1
    assert [table["delay"][0][0] for table in found["fall"]["states"]] == [101, 201, 301]
    assert anchors.state_table(found["fall"], 2)["delay"] == [[301, 302], [305, 306]]
    assert anchors.state_table(found["fall"], None)["delay"] == [[1, 2], [5, 6]]


def test_base_anchor_without_a_state_group_fails():
    cell = _cell([_timing(None, 0), _timing("(!A1 * A2 * C)", 100), _timing("(A1 * !A2 * C)", 200)])
    with pytest.raises(ScaleError, match="characterise the base library again"):
        anchors.base_anchor(cell, ("B", "Y", "negative_unate"), [list(map(list, state)) for state in STATES])


def test_base_anchor_with_two_groups_of_one_state_fails():
    cell = _cell([_timing(None, 0), _timing("(!A1 * A2 * C)", 100), _timing("(!A1 * A2 * C)", 200)])
    with pytest.raises(ScaleError, match="two timing groups"):
        anchors.base_anchor(cell, ("B", "Y", "negative_unate"), [list(map(list, state)) for state in STATES[:2]])


def test_state_index_of_a_when_group():
    record = {"states": {"B/Y/negative_unate": [list(map(list, state)) for state in STATES]}}
    cell = _cell([_timing("(A1 * !A2 * C)", 0)])
    timing = cell.group("pin", "Y").groups("timing")[0]
    assert scale.state_index(record, "B/Y/negative_unate", None, timing) is None
    assert scale.state_index(record, "B/Y/negative_unate", STATES[1], timing) == 1
    with pytest.raises(ScaleError, match="no side state"):
        scale.state_index(record, "B/Y/negative_unate", (("A1", 0), ("A2", 0), ("C", 1)), timing)


# prediction of one state

def test_predict_of_one_state_uses_that_state_alone_by_hand():
    # two side states, the second with twice the pulling resistance, and anchors of each that the model misses by
    # a factor of its own
    record = _record()
    weak = dict(record["states"][0]["stages"][0], units=record["units"] * 2)
    record["states"] = [record["states"][0], {"state": [["A", 1]], "stages": [weak], "inner": None}]
    _, anchor_vdd, anchor_stretch = HIGH
    slews = [slew * anchor_stretch for slew in (20.0, 80.0, 320.0)]
    loads = [0.72, 2.88, 11.52]
    tables = []
    for state, gain in ((0, 1.1), (1, 1.3)):
        arc = fit.arc_model(record, record["terms"], HEADER, state)
        delay, transition = (np.asarray(value).reshape(3, 3) * 1e12 for value in fit.model.evaluate(
            arc, anchor_vdd, np.repeat(slews, 3) * 1e-12, np.tile(loads, 3) * 1e-15))
        tables.append({"delay": (delay * gain).tolist(), "transition": (transition * gain).tolist()})
    merged = {"slews": slews, "loads": loads,
              "delay": np.maximum(tables[0]["delay"], tables[1]["delay"]).tolist(),
              "transition": np.maximum(tables[0]["transition"], tables[1]["transition"]).tolist(), "states": tables}
    found = {"supplies": [{"alpha": HIGH[0], "vdd": anchor_vdd, "nominal": False, "stretch": anchor_stretch}],
             "cells": {CELL: {"arcs": {KEY: {f"{HIGH[0]:.4g}": {EDGE: merged}}}}}}
    arcs = {f"{CELL} {KEY} {EDGE}": record}
    vdd, stretch = 0.322, 2.25
    target = [80.0 * stretch]
    for state, gain in ((0, 1.1), (1, 1.3)):
        _, transition = fit.predict(found, arcs, HEADER, CELL, KEY, EDGE, "ratio-nearest", vdd, 0.55, stretch, target,
                                    [2.88], state=state)
        arc = fit.arc_model(record, record["terms"], HEADER, state)
        here = float(fit.model.evaluate(arc, vdd, target[0] * 1e-12, 2.88e-15)[1]) * 1e12
        print(f"state {state + 1}: transition {transition[0, 0]:.4g} ps, by hand {gain * here:.4g} ps")
        assert transition[0, 0] == pytest.approx(gain * here, rel=1e-3)
    weak, _ = fit.predict(found, arcs, HEADER, CELL, KEY, EDGE, "ratio-nearest", vdd, 0.55, stretch, target, [2.88],
                          state=1)
    strong, _ = fit.predict(found, arcs, HEADER, CELL, KEY, EDGE, "ratio-nearest", vdd, 0.55, stretch, target, [2.88],
                            state=0)
    slowest, _ = fit.predict(found, arcs, HEADER, CELL, KEY, EDGE, "ratio-nearest", vdd, 0.55, stretch, target, [2.88])
    assert strong[0, 0] < weak[0, 0] == pytest.approx(slowest[0, 0], rel=1e-6)


def test_state_table_of_a_single_state_arc():
    table = {"slews": [1.0], "loads": [1.0], "delay": [[5.0]], "transition": [[2.0]]}
    assert anchors.state_table(table, 0) is table
    with pytest.raises(ScaleError, match="one side state"):
        anchors.state_table(table, 1)


# validation and pruning

def _scaled(default, by_state):
    groups = [_timing(None, default)] + [_timing(logic.when(STATES[state])[0], base) for state, base in by_state.items()]
    return _cell(groups)


class _Runs:
    """Direct runs whose three states are the scaled tables' values plus a shift a state."""

    def __init__(self, shifts):
        self.shifts = shifts

    def cell(self, base, grids=None, **given):
        ((key, (slews, loads)),) = grids.items()
        slews = sorted(set(slews) | set(characterise.midpoints(slews)))
        loads = sorted(set(loads) | set(characterise.midpoints(loads)))
        arc = logic.Arc(*key, STATES)
        points = {}
        for state in range(3):
            table = Table([10, 40], [0.72, 5.76], [[100 * (state + 1) + 1, 100 * (state + 1) + 2],
                                                   [100 * (state + 1) + 5, 100 * (state + 1) + 6]])
            for edge in ("rise", "fall"):
                points[(state, edge)] = {(slew, load): (float(table.interp(slew, load)) + self.shifts[state],) * 2
                                         for slew in slews for load in loads}
        return SimpleNamespace(groups=[characterise.Group(arc, list(slews), list(loads), points)])

    tables = staticmethod(Characteriser.tables)


def _timings(cell):
    found = []
    for timing in cell.group("pin", "Y").groups("timing"):
        tables = {table.kind: Table.from_group(table) for table in timing.groups()}
        state = None if timing.get("when", None) is None else logic.state_of(timing.get("when"))
        found.append(validate.Timing(cell.name, "OAI211xp5", "B", "Y", "negative_unate", timing, tables, state))
    return found


def test_each_when_group_is_held_to_its_own_state():
    cell = _scaled(300, {0: 100, 1: 200, 2: 300})
    arc_edges = validate.compare_cell(_Runs([0.0, 0.0, 0.0]), _timings(cell), 0.292)
    assert [arc_edge.when for arc_edge in arc_edges] == ["default", "(!A1 * A2 * C)", "(A1 * !A2 * C)",
                                                         "(A1 * A2 * C)"]
    assert all(arc_edge.kept for arc_edge in arc_edges)
    assert validate.verdicts(arc_edges) == {(cell.name, ("B", "Y", "negative_unate"), "fall"): True}


def test_when_group_of_another_state_misses():
    cell = _scaled(300, {0: 200, 1: 100, 2: 300})
    arc_edges = validate.compare_cell(_Runs([0.0, 0.0, 0.0]), _timings(cell), 0.292)
    assert [arc_edge.kept for arc_edge in arc_edges] == [True, False, False, True]


def test_default_group_is_held_to_the_slowest_state():
    cell = _scaled(200, {0: 100, 1: 200, 2: 300})
    arc_edges = validate.compare_cell(_Runs([0.0, 0.0, 0.0]), _timings(cell), 0.292)
    assert [arc_edge.kept for arc_edge in arc_edges] == [False, True, True, True]


def test_a_miss_in_one_when_group_drops_the_edge_from_every_group_of_the_arc():
    cell = _scaled(300, {0: 100, 1: 200, 2: 300})
    timings = _timings(cell)
    arc_edges = validate.compare_cell(_Runs([0.0, 30.0, 0.0]), timings, 0.292)
    assert [arc_edge.kept for arc_edge in arc_edges] == [True, True, False, True]
    assert validate.verdicts(arc_edges) == {(cell.name, ("B", "Y", "negative_unate"), "fall"): False}
    dont_use = prune.prune(timings, arc_edges)
    assert list(dont_use) == [cell.name]
    assert cell.group("pin", "Y").groups("timing") == []
    assert cell.get("dont_use") == "true"


def test_when_group_of_a_state_that_the_run_does_not_find_fails():
    cell = _scaled(300, {0: 100})
    timings = _timings(cell)
    timings[1].state = (("A1", 0), ("A2", 0), ("C", 1))
    with pytest.raises(SpreadError, match="no such side state"):
        validate.compare_cell(_Runs([0.0, 0.0, 0.0]), timings, 0.292)


def test_an_edge_that_misses_in_two_groups_is_left_out_once():
    cell = _scaled(300, {0: 100, 1: 200, 2: 300})
    timings = _timings(cell)
    arc_edges = validate.compare_cell(_Runs([0.0, 30.0, 30.0]), timings, 0.292)
    assert [arc_edge.kept for arc_edge in arc_edges] == [False, True, False, False]
    assert [(miss.pin, miss.edge) for miss in prune.prune(timings, arc_edges)[cell.name]] == [("B", "fall")]


def test_report_rows_of_an_edge_left_out_all_say_so():
    cell = _scaled(300, {0: 100, 1: 200, 2: 300})
    timings = _timings(cell)
    arc_edges = validate.compare_cell(_Runs([0.0, 30.0, 0.0]), timings, 0.292)
    folder = SimpleNamespace(flavour="L", alpha=0.4, vdd=0.292, v_th=0.2083, corner="TT",
                             merged=Path("x.lib"), unpruned=Path("x.lib.unpruned"))
    validation = validate.Validation(folder, None, None, timings, arc_edges)
    pruned = prune.Pruned([], prune.prune(timings, arc_edges), [], None)
    text = report.markdown(validation, pruned, when="today")
    rows = [line for line in text.splitlines() if line.startswith("| OAI211xp5")]
    assert len(rows) == 4 and all(row.endswith("| left out |") for row in rows)
    assert "0 of 1 arcs and edges are kept" in text
