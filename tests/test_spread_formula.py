import json
import math

import numpy as np
import pytest

from shallowsupply.spread import SpreadError, formula, prune
from shallowsupply.spread import report as spread_report
from shallowsupply.spread.folder import open_folder

KEY = "A/Y/negative_unate"


def test_worst_point_just_past_the_bound():
    # 5% of 100 ps is the bound, so 105.1 ps is just past and 104.9 ps just inside
    past = formula.worst_point({"delay": [105.1], "transition": [50.0]}, {"delay": [100.0], "transition": [50.0]})
    inside = formula.worst_point({"delay": [104.9], "transition": [50.0]}, {"delay": [100.0], "transition": [50.0]})
    assert past["score"] > 1.0 > inside["score"]
    assert past["quantity"] == "delay" and past["percent"] == pytest.approx(5.1)


def test_worst_point_floor():
    # under 40 ps the 2 ps floor holds, so 1.9 ps off 10 ps is inside
    found = formula.worst_point({"delay": [11.9], "transition": [10.0]}, {"delay": [10.0], "transition": [10.0]})
    assert found["score"] == pytest.approx(0.95)


@pytest.mark.parametrize("delay, transition, quantity", [(110.0, 51.0, "delay"), (101.0, 60.0, "transition")])
def test_worst_point_of_delay_and_transition_in_both_orders(delay, transition, quantity):
    found = formula.worst_point({"delay": [100.0, delay], "transition": [transition, 50.0]},
                                {"delay": [100.0, 100.0], "transition": [50.0, 50.0]})
    assert found["quantity"] == quantity


@pytest.mark.parametrize("values", [[], [float("nan")]])
def test_worst_point_without_a_measured_value_fails(values):
    with pytest.raises(SpreadError):
        formula.worst_point({"delay": values, "transition": values}, {"delay": values, "transition": values})


def scores(**by_alpha):
    return {float(alpha.replace("a", "").replace("_", ".")): {"score": score} for alpha, score in by_alpha.items()}


def test_breakdown_between_two_supplies():
    # 3.0 at 0.4 and 0.5 at 0.5 cross 1 at 0.4 + 2/2.5 x 0.1
    assert formula.breakdown({0.3: {"score": 4.0}, 0.4: {"score": 3.0}, 0.5: {"score": 0.5}}) == pytest.approx(0.48)


def test_breakdown_takes_the_largest_miss():
    # a miss above a supply where the formula holds sets the breakdown
    found = formula.breakdown({0.3: {"score": 0.5}, 0.5: {"score": 2.0}, 0.7: {"score": 0.0}})
    assert found == pytest.approx(0.6)
    found = formula.breakdown({0.3: {"score": 2.0}, 0.5: {"score": 0.5}, 0.7: {"score": 0.0}})
    assert found == pytest.approx(0.3 + 1 / 1.5 * 0.2)


def test_breakdown_never_and_everywhere():
    assert formula.breakdown({0.3: {"score": 1.0}, 0.5: {"score": 0.2}}) is None
    assert math.isinf(formula.breakdown({0.3: {"score": 0.2}, 0.5: {"score": 1.01}}))


class Linear:
    pass


# delay is 10 ps and 1 ps a fF, transition twice that, with no slew or supply in it
def fake_evaluate(arc, vdd, slew, load):
    delay = 10e-12 + np.asarray(load) * 1e3
    return delay, 2 * delay


def setup(tmp_path, monkeypatch):
    found = {"supplies": [{"alpha": 0.3, "vdd": 0.27, "nominal": False, "stretch": 5.0},
                          {"alpha": 2.4, "vdd": 0.7, "nominal": True, "stretch": 1.0}],
             "cells": {"INVx1_ASAP7_75t_L": {"arcs": {KEY: {
                 "0.3": {"fall": {"slews": [10.0, 20.0], "loads": [1.0, 2.0], "delay": [[11.0, 12.0], [11.0, 13.0]],
                                  "transition": [[22.0, 24.0], [22.0, 24.0]]}},
                 "2.4": {"fall": {"slews": [5.0], "loads": [1.0], "delay": [[11.0]], "transition": [[22.0]]}}}}}}}
    arcs = {"header": {}, "arcs": {f"INVx1_ASAP7_75t_L {KEY} fall": {"terms": {}}}}
    monkeypatch.setattr(formula.anchors, "load", lambda build, flavour, corner: found)
    monkeypatch.setattr(formula.fit, "load", lambda build, flavour, corner: arcs)
    monkeypatch.setattr(formula.fit, "arc_model", lambda record, terms, header: Linear())
    monkeypatch.setattr(formula.model, "evaluate", fake_evaluate)
    folder = tmp_path / "a0.40"
    (folder / "spread").mkdir(parents=True)
    (folder / "scale.json").write_text(json.dumps({"flavour": "L", "corner": "TT", "alpha": 0.4, "vdd": 0.292,
                                                   "v_th": 0.2086, "library": "x.lib", "cells": {}}))
    return folder


def write_errors(folder, rows):
    lines = [",".join(spread_report.COLUMNS)]
    for kind, quantity, load, simulated in rows:
        lines.append(f"INVx1_ASAP7_75t_L,A,Y,negative_unate,default,fall,{quantity},{kind},30,{load},0,{simulated},0,0,2")
    (folder / "spread" / "errors.csv").write_text("\n".join(lines) + "\n")
    prune.record(open_folder(folder), None)


def test_errors_by_hand(tmp_path, monkeypatch):
    folder = setup(tmp_path, monkeypatch)
    # the formula gives 14 ps and 28 ps at 4 fF; 20 ps simulated misses by 6 ps, three times the 2 ps floor
    write_errors(folder, [("grid", "delay", 4, 20), ("grid", "transition", 4, 28),
                          ("between", "delay", 1, 11), ("between", "transition", 1, 22)])
    table, unseen = formula.errors("build", "L", "TT", [folder])
    by_alpha = table[("INVx1_ASAP7_75t_L", KEY, "fall")]
    assert unseen == [0.4]
    assert by_alpha[0.4]["score"] == pytest.approx(3.0) and by_alpha[0.4]["percent"] == pytest.approx(-30.0)

    # at alpha 0.3 the worst is 13 ps simulated at 2 fF against 12 ps, half the floor
    assert by_alpha[0.3]["score"] == pytest.approx(0.5) and by_alpha[0.3]["source"] == "anchors"
    assert by_alpha[2.4]["score"] == pytest.approx(0.0) and by_alpha[2.4]["source"] == "nominal"
    assert formula.breakdown(by_alpha) == pytest.approx(0.4 + 2 / 3 * 2.0)
    text = formula.markdown(table, unseen, "L", "a test")
    assert "| INVx1_ASAP7_75t_L | A Y negative_unate | fall | 0.50 | 3.00 | 0.00 | 1.73 |" in text
    assert "misses at every supply on 0 of 1 arcs and edges. At the validation supplies its worst error runs from 3.00 to 3.00" in text


def test_errors_of_another_library_fail(tmp_path, monkeypatch):
    folder = setup(tmp_path, monkeypatch)
    write_errors(folder, [("grid", "delay", 4, 20), ("grid", "transition", 4, 28)])
    scale = json.loads((folder / "scale.json").read_text())
    (folder / "scale.json").write_text(json.dumps(dict(scale, alpha=1.3, vdd=0.479)))
    with pytest.raises(SpreadError, match="was not measured on the library that"):
        formula.errors("build", "L", "TT", [folder])


def test_errors_point_without_transition_fails(tmp_path, monkeypatch):
    folder = setup(tmp_path, monkeypatch)
    write_errors(folder, [("grid", "delay", 4, 20), ("grid", "transition", 4, 28), ("between", "delay", 1, 11)])
    with pytest.raises(SpreadError, match="without both"):
        formula.errors("build", "L", "TT", [folder])


def test_errors_folder_of_another_flavour_fails(tmp_path, monkeypatch):
    folder = setup(tmp_path, monkeypatch)
    write_errors(folder, [("grid", "delay", 4, 20), ("grid", "transition", 4, 28)])
    with pytest.raises(SpreadError, match="not R TT"):
        formula.errors("build", "R", "TT", [folder])


def test_errors_arc_missing_from_the_fit_fails(tmp_path, monkeypatch):
    folder = setup(tmp_path, monkeypatch)
    (folder / "spread" / "errors.csv").write_text(",".join(spread_report.COLUMNS) + "\n"
                                                   "NAND2xp33_ASAP7_75t_L,A,Y,negative_unate,default,fall,delay,grid,30,4,0,20,0,0,2\n"
                                                   "NAND2xp33_ASAP7_75t_L,A,Y,negative_unate,default,fall,transition,grid,30,4,0,20,0,0,2\n")
    prune.record(open_folder(folder), None)
    with pytest.raises(SpreadError, match="has no NAND2xp33"):
        formula.errors("build", "L", "TT", [folder])


def test_errors_without_a_fit_fails(tmp_path):
    with pytest.raises(SpreadError, match="anchor file"):
        formula.errors(tmp_path / "nothing", "L", "TT")
