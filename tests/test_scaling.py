import hashlib
import io
import json
from pathlib import Path

import numpy as np
import pytest

from shallowsupply import cli, kit, pending
from shallowsupply.cells import logic
from shallowsupply.devices import FitError
from shallowsupply.devices import model as device_model
from shallowsupply.devices.model import i_dsat_model
from shallowsupply.liberty.parser import read_library
from shallowsupply.scaling import ScaleError, anchors, fit, model, network, scale, split
from shallowsupply.spice.netlist import Cell, Device

import edges
from netlists import nand2

CASES = Path(__file__).parent / "cases" / "scaling"

HEADER = {"derate": 1.0, "lower": 0.1, "upper": 0.9, "delay": 0.5, "flavour": "L", "corner": "TT"}
N_TERMS = {"r_sat": 2900.0, "r_sd": 5500.0, "r_ch1": 2200.0}
P_TERMS = {"r_sat": 2900.0, "r_sd": 5400.0, "r_ch1": 3700.0}
V_TH_N, V_TH_P = 0.208, 0.202
TRAINING_SUPPLIES = (0.271, 0.312, 0.354, 0.417, 0.479)

CELL, KEY, EDGE = "INVx1_ASAP7_75t_L", "A/Y/negative_unate", "fall"
BASE_SLEWS = [20.0, 80.0, 320.0]
LOADS = [0.72, 2.88, 11.52]
EXTRA = np.array([[1.0, 2.0, 3.0], [4.0, 6.0, 9.0], [11.0, 16.0, 23.0]])

LOW = (0.5, 0.312, 2.4)
HIGH = (0.7, 0.354, 1.9)
NOMINAL = (0.7 / V_TH_N - 1, 0.7, 1.0)


def _record(r_sd=1500.0, r_ch1=800.0, c_int=0.6):
    units = 1 / 3
    stage = {"units": units, "stack": 1, "v_th": V_TH_N, "device_terms": N_TERMS, "oppose_v_th": V_TH_P,
             "oppose_terms": {name: value * units for name, value in P_TERMS.items()}}
    return dict(stage, r_sat=units * N_TERMS["r_sat"], terms={"r_sd": r_sd, "r_ch1": r_ch1, "c_int": c_int},
                states=[{"state": [], "stages": [stage], "inner": None}])


def _arc(record, terms=None):
    return fit.arc_model(record, terms or record["terms"], HEADER)


def _model(record, vdd, slews, loads):
    """Delay and transition in ps of slews (ps) into loads (fF)."""
    delay, transition = model.evaluate(_arc(record), vdd, np.asarray(slews) * 1e-12, np.asarray(loads) * 1e-15)
    return delay * 1e12, transition * 1e12


def _offset(record, vdd, slew):
    return float(model.offset(_arc(record), vdd, slew * 1e-12)) * 1e12


def _anchor(record, vdd, stretch, extra=EXTRA):
    slews = [slew * stretch for slew in BASE_SLEWS]
    delay, transition = _model(record, vdd, np.repeat(slews, 3), np.tile(LOADS, 3))
    return {"slews": slews, "loads": LOADS, "delay": (delay.reshape(3, 3) * 1.1 + extra).tolist(),
            "transition": (transition.reshape(3, 3) * 0.9 + extra).tolist()}


def _found(record, supplies, anchors=None):
    anchors = anchors or {}
    by_alpha = {f"{alpha:.4g}": {EDGE: anchors.get(alpha) or _anchor(record, vdd, stretch)}
                for alpha, vdd, stretch in supplies}
    found = {"supplies": [{"alpha": alpha, "vdd": vdd, "nominal": False, "stretch": stretch}
                          for alpha, vdd, stretch in supplies],
             "cells": {CELL: {"arcs": {KEY: by_alpha}}}}
    return found, {f"{CELL} {KEY} {EDGE}": record}


def _predict(found, arcs, rule, vdd, alpha, stretch, slews, loads):
    return fit.predict(found, arcs, HEADER, CELL, KEY, EDGE, rule, vdd, alpha, stretch, slews, loads)


def _training_points(record):
    loads = [load * 1e-15 for load in LOADS]
    vdd, slew, load = (grid.ravel() for grid in np.meshgrid(TRAINING_SUPPLIES, [60e-12], loads, indexing="ij"))
    delay, _ = model.evaluate(_arc(record), vdd, slew, load)
    return np.column_stack([vdd, slew, load, delay])


# arc fit

def test_fit_returns_the_delays_it_was_fitted_to():
    record = _record(r_sd=1500.0, r_ch1=800.0)
    data = _training_points(record)
    terms, free, worst = fit.fit_terms("INVx1 fall", record, HEADER, data, 0.6)
    print(f"worst residual {worst:.3g}")
    delay, _ = model.evaluate(_arc(record, terms), *data[:, :3].T)
    assert np.max(np.abs(delay / data[:, 3] - 1)) <= worst * (1 + 1e-6) + 1e-12
    assert worst < 1e-4
    assert terms["r_sd"] == pytest.approx(1500.0, rel=1e-3)
    assert terms["r_ch1"] == pytest.approx(800.0, rel=1e-3)
    assert free == {"r_sd": terms["r_sd"], "r_ch1": terms["r_ch1"]}


def test_negative_term_is_held_at_zero_and_the_free_value_kept():
    record = _record(r_sd=-300.0, r_ch1=900.0)
    data = _training_points(record)
    terms, free, worst = fit.fit_terms("INVx1 fall", record, HEADER, data, 0.6)
    print(f"held fit {terms}, free fit {free}, worst residual {worst:.3g}")
    assert terms["r_sd"] == 0.0
    assert terms["r_ch1"] > 0
    assert free["r_sd"] == pytest.approx(-300.0, rel=1e-2)
    assert free["r_ch1"] == pytest.approx(900.0, rel=1e-2)
    delay, _ = model.evaluate(_arc(record, terms), *data[:, :3].T)
    assert np.max(np.abs(delay / data[:, 3] - 1)) <= worst * (1 + 1e-6)


# fit check

def _cached(shift=0.0):
    record = _record()
    points = [[vdd, 50e-12, 2e-15] for vdd in (0.271, 0.354)]
    delay, _ = model.evaluate(_arc(record), *np.array(points).T)
    record["recorded"] = [[*point, float(value)] for point, value in zip(points, delay)]
    record["recorded"][0][3] *= 1 + shift
    return {"arcs": {f"{CELL} {KEY} {EDGE}": record}}


def test_check_passes_on_the_cached_fit():
    fit.check(_cached(), HEADER)
    fit.check(_cached(0.0005), HEADER)


def test_check_names_the_point_that_moved():
    cached = _cached(0.002)
    recorded = cached["arcs"][f"{CELL} {KEY} {EDGE}"]["recorded"][0][3] * 1e12
    given = recorded / 1.002
    with pytest.raises(ScaleError) as error:
        fit.check(cached, HEADER)
    message = str(error.value)
    print(message)
    for part in (f"{CELL} {KEY} {EDGE}", "0.271 V", "slew 50 ps", "load 2 fF", f"{given:.5g} ps", f"{recorded:.5g} ps"):
        assert part in message


def test_check_catches_r_ch_at_v_gs(monkeypatch):
    def planted(terms, v_gs, v_th):
        return terms["r_sat"] + terms["r_sd"] + terms["r_ch1"] / v_gs

    cached = _cached()
    monkeypatch.setattr(device_model, "r_tot", planted)
    monkeypatch.setattr(model, "r_tot", planted)
    with pytest.raises(ScaleError, match="arc fit check"):
        fit.check(cached, HEADER)


# entry rules by hand

def _by_hand(record, target, supply, row=1, column=1, anchor=None):
    """Model at the target and at the anchor supply, and the anchor entry, at one grid point."""
    vdd, stretch = target
    _, anchor_vdd, anchor_stretch = supply
    anchor = anchor or _anchor(record, anchor_vdd, anchor_stretch)
    slew, load = BASE_SLEWS[row], LOADS[column]
    here = [float(value) for value in _model(record, vdd, slew * stretch, load)]
    there = [float(value) for value in _model(record, anchor_vdd, slew * anchor_stretch, load)]
    measured = [anchor["delay"][row][column], anchor["transition"][row][column]]
    offsets = (_offset(record, vdd, slew * stretch), _offset(record, anchor_vdd, slew * anchor_stretch))
    return here, there, measured, offsets


def _shift_by_hand(record, target, supply, **given):
    here, there, measured, _ = _by_hand(record, target, supply, **given)
    ratio = target[1] / supply[2]
    return [here[k] + (measured[k] - there[k]) * ratio for k in (0, 1)]


def test_shift_nearest_by_hand():
    record = _record()
    found, arcs = _found(record, [HIGH])
    vdd, stretch = 0.322, 2.25
    delay, transition = _predict(found, arcs, "shift-nearest", vdd, 0.55, stretch, [80.0 * stretch], [2.88])
    expected = _shift_by_hand(record, (vdd, stretch), HIGH)
    print(f"shift-nearest {delay[0, 0]:.4g} ps, {transition[0, 0]:.4g} ps; by hand {expected}")
    assert delay[0, 0] == pytest.approx(expected[0], rel=1e-3)
    assert transition[0, 0] == pytest.approx(expected[1], rel=1e-3)


def test_ratio_nearest_by_hand():
    record = _record()
    found, arcs = _found(record, [HIGH])
    vdd, stretch = 0.322, 2.25
    delay, transition = _predict(found, arcs, "ratio-nearest", vdd, 0.55, stretch, [80.0 * stretch], [2.88])
    here, there, measured, (offset_here, offset_there) = _by_hand(record, (vdd, stretch), HIGH)
    expected_delay = offset_here + (measured[0] - offset_there) / (there[0] - offset_there) * (here[0] - offset_here)
    expected_transition = measured[1] / there[1] * here[1]
    print(f"ratio-nearest {delay[0, 0]:.4g} ps against {expected_delay:.4g} ps by hand, offset {offset_here:.4g} ps")
    assert delay[0, 0] == pytest.approx(expected_delay, rel=1e-3)
    assert transition[0, 0] == pytest.approx(expected_transition, rel=1e-3)


@pytest.mark.parametrize("alpha", [0.55, 0.65])
@pytest.mark.parametrize("order", [(LOW, HIGH), (HIGH, LOW)], ids=["low-first", "high-first"])
def test_shift_blend_weights_by_distance_in_alpha(alpha, order):
    record = _record()
    found, arcs = _found(record, list(order), {HIGH[0]: _anchor(record, HIGH[1], HIGH[2], extra=4 * EXTRA)})
    vdd, stretch = round(V_TH_N * (1 + alpha), 3), 2.4 + (alpha - 0.5) / 0.2 * (1.9 - 2.4)
    delay, transition = _predict(found, arcs, "shift-blend", vdd, alpha, stretch, [80.0 * stretch], [2.88])
    weight = (alpha - LOW[0]) / (HIGH[0] - LOW[0])
    low = _shift_by_hand(record, (vdd, stretch), LOW)
    high = _shift_by_hand(record, (vdd, stretch), HIGH, anchor=found["cells"][CELL]["arcs"][KEY]["0.7"][EDGE])
    expected = [(1 - weight) * low[k] + weight * high[k] for k in (0, 1)]
    print(f"alpha {alpha}: weight {weight:.2f}, sides {low[0]:.4g} and {high[0]:.4g} ps, blend {delay[0, 0]:.4g} ps")
    assert abs(high[0] / low[0] - 1) > 0.02
    assert delay[0, 0] == pytest.approx(expected[0], rel=1e-3)
    assert transition[0, 0] == pytest.approx(expected[1], rel=1e-3)
    assert delay[0, 0] != pytest.approx((low[0] + high[0]) / 2, rel=1e-3)


# near-zero delay at large slew

def test_near_zero_anchor_is_shifted_not_multiplied():
    record = _record()
    vdd, stretch, alpha = 0.479, 1.8, 1.3
    slew = BASE_SLEWS[2] * stretch
    shifted = {}
    for value in (1.0, -1.0):
        anchor = _anchor(record, NOMINAL[1], NOMINAL[2])
        anchor["delay"][2][0] = value
        found, arcs = _found(record, [NOMINAL], {NOMINAL[0]: anchor})
        shifted[value], _ = _predict(found, arcs, "shift-nearest", vdd, alpha, stretch, [slew], [LOADS[0]])
        ratio, _ = _predict(found, arcs, "ratio-nearest", vdd, alpha, stretch, [slew], [LOADS[0]])
        here, there, _, _ = _by_hand(record, (vdd, stretch), NOMINAL, row=2, column=0, anchor=anchor)
        print(f"anchor {value:+g} ps: model {there[0]:.4g} ps at 0.7 V and {here[0]:.4g} ps at {vdd} V; "
              f"shift rule {shifted[value][0, 0]:.4g} ps, ratio rule {ratio[0, 0]:.4g} ps, "
              f"bare multiplier {value * here[0] / there[0]:.4g} ps")
        assert shifted[value][0, 0] == pytest.approx(here[0] + (value - there[0]) * stretch / NOMINAL[2], rel=1e-3)

    # a sign flip of a near-zero anchor moves the entry by the flip times the stretch, no more
    assert shifted[1.0][0, 0] - shifted[-1.0][0, 0] == pytest.approx(2.0 * stretch / NOMINAL[2], rel=1e-3)


def test_offset_by_hand():
    arc = _arc(_record())
    for vdd, slew in ((0.7, 320e-12), (0.479, 576e-12), (0.271, 10e-12)):
        assert float(model.offset(arc, vdd, slew)) == pytest.approx(edges.offset(V_TH_N / vdd, slew, vdd), rel=1e-9)


# arc model

def test_model_delay_and_transition_are_sane():
    record = _record()
    slews, loads = np.meshgrid(BASE_SLEWS, LOADS, indexing="ij")
    delay, transition = _model(record, 0.354, slews, loads)
    offset = edges.offset(V_TH_N / 0.354, slews, 0.354)
    assert (delay > 0).all() and (transition > 0).all()
    assert (np.diff(delay, axis=1) > 0).all() and (np.diff(transition, axis=1) > 0).all()
    assert (delay > offset).all()


def _step_arc(v_th, terms):
    return model.Arc(v_th=v_th, terms=terms, c_int=0.0, oppose_v_th=1.0,
                     oppose_terms={"r_sat": 1e12, "r_sd": 1e12, "r_ch1": 1e12}, thresholds=model.Thresholds(),
                     shape_at=fit.edges_of(HEADER))


def test_model_step_delay_by_hand():
    terms = {"r_sat": 1000.0, "r_sd": 2000.0, "r_ch1": 300.0}
    capacitance, vdd, v_th = 10e-15, 0.7, 0.4
    current = (vdd - v_th) / (1000.0 + 2000.0 + 300.0 / (vdd - v_th))
    delay, _ = model.evaluate(_step_arc(v_th, terms), vdd, 1e-15, capacitance)
    print(f"delay {float(delay) * 1e12:.4g} ps against C V / 2 I = {capacitance * vdd / (2 * current) * 1e12:.4g} ps")
    assert float(delay) == pytest.approx(capacitance * vdd / (2 * current), rel=0.02)


def test_model_step_transition_by_hand():
    # drive held below a tenth of the supply keeps the output saturated from 10 to 90%
    terms = {"r_sat": 1000.0, "r_sd": 2000.0, "r_ch1": 300.0}
    capacitance, vdd, v_th = 10e-15, 0.7, 0.66
    drive = model.SWING * np.log1p(np.exp((vdd - v_th) / model.SWING))
    current = drive / (1000.0 + 2000.0 + 300.0 / drive)
    delay, transition = model.evaluate(_step_arc(v_th, terms), vdd, 1e-15, capacitance)
    assert float(delay) == pytest.approx(0.5 * capacitance * vdd / current, rel=0.02)
    assert float(transition) == pytest.approx(0.8 * capacitance * vdd / current, rel=0.02)


def _fine(arc, vdd, slew, load, monkeypatch):
    with monkeypatch.context() as patch:
        patch.setattr(model, "STEPS", 40000)
        return model.evaluate(arc, vdd, slew, load)


def test_model_heavy_load_matches_a_fine_pass(monkeypatch):
    arc = _arc(_record(c_int=0.0))
    delay, transition = model.evaluate(arc, 0.354, 80e-12, 11.52e-15)
    fine_delay, fine_transition = _fine(arc, 0.354, 80e-12, 11.52e-15, monkeypatch)
    assert float(delay) == pytest.approx(float(fine_delay), rel=0.005, abs=0)
    assert float(transition) == pytest.approx(float(fine_transition), rel=0.005, abs=0)


@pytest.mark.xfail(strict=True, reason="listed miss: a light load's output edge gets a handful of the 400 steps "
                                       "(own:arc_model:light_load in signoff/pending)")
def test_model_light_load_matches_a_fine_pass(monkeypatch):
    arc = _arc(_record(c_int=0.0))
    _, transition = model.evaluate(arc, 0.7, 320e-12, 0.1e-15)
    _, fine = _fine(arc, 0.7, 320e-12, 0.1e-15, monkeypatch)
    print(f"transition {float(transition) * 1e12:.4g} against {float(fine) * 1e12:.4g} ps")
    assert float(transition) == pytest.approx(float(fine), rel=0.005, abs=0)


def _bilinear(slews, loads, values, slew, load):
    i = min(np.searchsorted(slews, slew), len(slews) - 1)
    j = min(np.searchsorted(loads, load), len(loads) - 1)
    across = (np.log(slew) - np.log(slews[i - 1])) / (np.log(slews[i]) - np.log(slews[i - 1]))
    down = (load - loads[j - 1]) / (loads[j] - loads[j - 1])
    return ((1 - across) * (1 - down) * values[i - 1][j - 1] + (1 - across) * down * values[i - 1][j]
            + across * (1 - down) * values[i][j - 1] + across * down * values[i][j])


def test_predict_interpolates_log_slew_and_load():
    record = _record()
    found, arcs = _found(record, [HIGH])
    _, anchor_vdd, anchor_stretch = HIGH
    vdd, stretch = 0.322, 2.25
    anchor = found["cells"][CELL]["arcs"][KEY][f"{HIGH[0]:.4g}"][EDGE]
    anchor_delay, _ = _model(record, anchor_vdd, np.repeat(anchor["slews"], 3), np.tile(LOADS, 3))
    correction = (np.array(anchor["delay"]) - anchor_delay.reshape(3, 3)) / anchor_stretch
    positions, loads = [40.0, 200.0], [1.5, 6.0]
    delay, _ = _predict(found, arcs, "shift-nearest", vdd, 0.55, stretch, [p * stretch for p in positions], loads)
    for i, position in enumerate(positions):
        for j, load in enumerate(loads):
            here, _ = _model(record, vdd, position * stretch, load)
            expected = float(here) + _bilinear(BASE_SLEWS, LOADS, correction, position, load) * stretch
            assert delay[i, j] == pytest.approx(expected, rel=1e-3)


# rule choice

OTHER = "NAND2xp33_ASAP7_75t_L"


def _choice(monkeypatch, scores):
    """scores: per cell, per rule, per left-out alpha, the error as a share of the bound."""
    supplies = [{"alpha": alpha, "vdd": round(V_TH_N * (1 + alpha), 3), "nominal": False, "stretch": 1.0}
                for alpha in (0.3, 0.5, 0.7, 1.0)]
    supplies.append({"alpha": NOMINAL[0], "vdd": 0.7, "nominal": True, "stretch": 1.0})
    table = {"slews": [10.0, 20.0], "loads": [1.0, 2.0], "delay": [[100.0, 100.0]] * 2,
             "transition": [[50.0, 50.0]] * 2}
    found = {"supplies": supplies,
             "cells": {cell: {"arcs": {KEY: {f"{s['alpha']:.4g}": {EDGE: table} for s in supplies}}} for cell in scores}}

    def predict(found, arcs, header, cell_name, key, edge, rule, vdd, alpha, stretch, slews, loads, exclude=(), state=None):
        # one score is one bound, 5 ps on a 100 ps delay, placed on the last entry
        delay = np.full((2, 2), 100.0)
        delay[1, 1] += 5.0 * scores[cell_name][rule][alpha]
        return delay, np.full((2, 2), 50.0)

    monkeypatch.setattr(fit, "fit_library", lambda found, fits, header, leave_out=None, jobs=1, start=None: {})
    monkeypatch.setattr(fit, "predict", predict)
    return fit.choose_rule(found, None, HEADER)


def _scores(given):
    scores = {rule: (3.0, 3.0) for rule in fit.RULES} | given
    return {rule: {0.5: at_half, 0.7: at_seven} for rule, (at_half, at_seven) in scores.items()}


def test_rule_choice_goes_by_the_worst_score(monkeypatch):
    rule, scores, _, left_out = _choice(monkeypatch, {CELL: _scores({"ratio-nearest": (0.05, 0.9),
                                                                      "shift-blend": (0.6, 0.6)})})
    assert scores["ratio-nearest"]["worst"] == pytest.approx(0.9)
    assert rule == "shift-blend" and left_out == {}


@pytest.mark.parametrize("first, second, expected", [(0.4, 0.7, "ratio-nearest"), (0.7, 0.4, "shift-nearest")])
def test_rule_choice_in_both_orders(monkeypatch, first, second, expected):
    rule, *_ = _choice(monkeypatch, {CELL: _scores({"ratio-nearest": (first, 0.1), "shift-nearest": (0.1, second)})})
    assert rule == expected


def test_rule_choice_tie_goes_to_the_earlier_rule(monkeypatch):
    rule, *_ = _choice(monkeypatch, {CELL: _scores({"ratio-blend": (0.6, 0.6), "shift-blend": (0.3, 0.6)})})
    assert rule == "ratio-blend"
    rule, *_ = _choice(monkeypatch, {CELL: _scores({"shift-nearest": (0.6, 0.2), "shift-blend": (0.6, 0.6)})})
    assert rule == "shift-nearest"


def test_an_arc_that_misses_under_every_rule_does_not_decide_the_rule(monkeypatch):
    # the case of the plan's second review (DR16): the added arc scores 2.0 under shift-blend and 1.7 under
    # shift-nearest, while the others pass only under shift-blend
    scores = {CELL: _scores({"shift-blend": (0.79, 0.5), "shift-nearest": (1.8, 0.5)}),
              OTHER: _scores({"shift-blend": (2.0, 0.5), "shift-nearest": (1.7, 0.5)})}
    rule, found, _, left_out = _choice(monkeypatch, scores)
    assert rule == "shift-blend"
    assert found["shift-blend"]["kept"] == 1 and found["shift-nearest"]["kept"] == 0
    assert list(left_out) == [f"{OTHER}/A-Y/{EDGE}"]
    point = left_out[f"{OTHER}/A-Y/{EDGE}"]
    assert point["alpha"] == 0.5 and point["score"] == pytest.approx(2.0)
    assert point["percent"] == pytest.approx(10.0) and point["error_ps"] == pytest.approx(10.0)
    assert (point["quantity"], point["slew"], point["load"]) == ("delay", 20.0, 2.0)


@pytest.mark.parametrize("order", [(0.5, 0.7), (0.7, 0.5)])
def test_left_out_point_is_the_worst_alpha_in_both_orders(monkeypatch, order):
    worse, better = order
    rule, _, _, left_out = _choice(monkeypatch, {CELL: {rule: {worse: 1.6, better: 1.2} for rule in fit.RULES}})
    assert left_out[f"{CELL}/A-Y/{EDGE}"]["alpha"] == worse
    assert left_out[f"{CELL}/A-Y/{EDGE}"]["score"] == pytest.approx(1.6)


@pytest.mark.parametrize("score, kept", [(1.001, False), (0.999, True), (1.0, True)])
def test_left_out_just_past_the_bound(monkeypatch, score, kept):
    _, _, _, left_out = _choice(monkeypatch, {CELL: {rule: {0.5: score, 0.7: 0.1} for rule in fit.RULES}})
    assert (left_out == {}) == kept


def test_more_arcs_kept_beats_a_smaller_worst(monkeypatch):
    scores = {CELL: _scores({"ratio-nearest": (0.1, 0.1), "shift-blend": (0.9, 0.9)}),
              OTHER: _scores({"ratio-nearest": (1.2, 0.1), "shift-blend": (0.95, 0.9)})}
    rule, *_ = _choice(monkeypatch, scores)
    assert rule == "shift-blend"


def test_worst_entry_takes_transition_when_it_is_worse():
    table = {"slews": [10.0, 20.0], "loads": [1.0, 2.0], "delay": [[100.0, 100.0]] * 2,
             "transition": [[50.0, 50.0]] * 2}
    for delay_shift, transition_shift, quantity in ((6.0, 1.0, "delay"), (1.0, 6.0, "transition")):
        delay = np.array(table["delay"]) + np.array([[0, 0], [delay_shift, 0]])
        transition = np.array(table["transition"]) + np.array([[0, transition_shift], [0, 0]])
        point = fit.worst_entry(0.5, table, {"delay": delay, "transition": transition})
        assert point["quantity"] == quantity


def test_mapping_misses():
    left_out = {"INVx1_ASAP7_75t_L/A-Y/fall": {}, "NAND3xp33_ASAP7_75t_L/A-Y/rise": {},
                "BUFx8_ASAP7_75t_L/A-Y/rise": {}}
    assert fit.mapping_misses(left_out) == ["BUFx8_ASAP7_75t_L/A-Y/rise", "INVx1_ASAP7_75t_L/A-Y/fall"]


# supply

@pytest.mark.parametrize("alpha", [0.0, -0.1])
def test_supply_needs_alpha_above_zero(alpha):
    with pytest.raises(ScaleError, match="alpha must be above zero"):
        scale.supply({"v_th": V_TH_N}, alpha, 0.7)


@pytest.mark.parametrize("alpha", [0.7 / V_TH_N - 1, 3.0])
def test_supply_at_or_above_nominal_fails(alpha):
    with pytest.raises(ScaleError, match="at or above the nominal 0.7 V"):
        scale.supply({"v_th": V_TH_N}, alpha, 0.7)


def test_supply_rounds_to_the_millivolt():
    assert scale.supply({"v_th": 0.20831829}, 0.4, 0.7) == 0.292
    assert scale.supply({"v_th": 0.20831829}, 0.85, 0.7) == 0.385


# scale command inputs

def _device_fit(flavours):
    supplies = [{"alpha": alpha, "v_dd": round(V_TH_N * (1 + alpha), 3), "training": True}
                for alpha in kit.TRAINING_ALPHAS]
    supplies.append({"alpha": 0.7 / V_TH_N - 1, "v_dd": 0.7, "training": False})
    devices = {}
    for polarity, v_th, terms in (("n", V_TH_N, N_TERMS), ("p", V_TH_P, P_TERMS)):
        points = []
        for supply in supplies:
            current = i_dsat_model(terms, supply["v_dd"], v_th)
            points.append({"v_dd": supply["v_dd"], "overdrive": supply["v_dd"] - v_th, "i_dsat": current,
                           "i_dsat_intrinsic": current, "i_dsat_model": current, "residual": 0.0})
        checks = {"threshold": {"current": 2.82e-7, "target": 2.82e-7, "error": 0.0, "limit": 0.02, "failure": None},
                  "series": {"r_sd": terms["r_sd"], "hand": 4000.0, "ratio": terms["r_sd"] / 4000.0, "limit": 1.5,
                             "failure": None}}
        devices[polarity] = {"width": 7.05e-8, "l_eff": 2.5e-8, "target_current": 2.82e-7, "v_th_sat": v_th,
                             "v_th_lin": v_th + 0.015, "terms": terms, "points": points, "checks": checks}
    record = {"v_th": V_TH_N, "supplies": supplies, "devices": devices}
    return {"format": 1, "corner": "TT", "nominal_supply": 0.7, "flavours": {flavour: record for flavour in flavours}}


def _build(tmp_path, flavours=("L",), holding=None):
    build = tmp_path / "build"
    if flavours:
        (build / "devices").mkdir(parents=True)
        (build / "devices" / "TT.json").write_text(json.dumps(_device_fit(flavours)))
    for flavour, holds in (holding or {}).items():
        (build / "arcs").mkdir(parents=True, exist_ok=True)
        found = {"format": anchors.FORMAT, "flavour": holds, "corner": "TT", "device_fit_sha256": "0" * 64, "cells": {}}
        (build / "arcs" / f"{flavour}_TT_anchors.json").write_text(json.dumps(found))
    return build


def _library(tmp_path, flavour):
    text = (CASES / "other_flavour.lib").read_text().replace("_ASAP7_75t_R", f"_ASAP7_75t_{flavour}")
    text = text.replace("  voltage_map (VDD, 0.7);", "  nom_voltage : 0.7;\n  voltage_map (VDD, 0.7);")
    target = tmp_path / f"base_{flavour}.lib"
    target.write_text(text)
    return target


def test_scale_without_a_device_fit_fails(tmp_path):
    with pytest.raises(FitError, match="no device fit for TT"):
        scale.scale(_library(tmp_path, "L"), 0.4, tmp_path / "out", _build(tmp_path, flavours=()))


def test_scale_without_anchors_fails(tmp_path):
    with pytest.raises(ScaleError, match="no anchor file for L TT.*run shallowsupply fit-arcs"):
        scale.scale(_library(tmp_path, "L"), 0.4, tmp_path / "out", _build(tmp_path))


def test_scale_without_an_arc_fit_fails(tmp_path):
    with pytest.raises(ScaleError, match="no arc fit for L TT"):
        scale.scale(_library(tmp_path, "L"), 0.4, tmp_path / "out", _build(tmp_path, holding={"L": "L"}))


def test_scale_of_another_flavour_fails(tmp_path):
    with pytest.raises(ScaleError, match="the device fit has no flavour R"):
        scale.scale(CASES / "other_flavour.lib", 0.4, tmp_path / "out", _build(tmp_path, holding={"L": "L"}))


def test_scale_with_anchors_of_another_flavour_fails(tmp_path):
    build = _build(tmp_path / "both", flavours=("R", "L"), holding={"R": "L"})
    with pytest.raises(ScaleError, match="anchor file .* is garbled: it is for another flavour"):
        scale.scale(_library(tmp_path, "R"), 0.4, tmp_path / "out", build)


# refinement of predicted tables

def _predicted(slews, loads, value):
    every_slew = sorted(set(slews) | set(np.convolve(slews, [0.5, 0.5], "valid")))
    every_load = sorted(set(loads) | set(np.convolve(loads, [0.5, 0.5], "valid")))
    return {(s, c): value(s, c) for s in every_slew for c in every_load}


def test_refine_adds_the_midpoint_of_a_bend():
    slews, loads = [10.0, 20.0, 40.0, 80.0], [1.0, 2.0, 4.0]
    table = _predicted(slews, loads, lambda s, c: 100.0 + 2.0 * abs(s - 30.0) + 5.0 * c)
    new_slews, new_loads = scale.refine(slews, loads, [table])
    assert new_slews == [10.0, 20.0, 30.0, 40.0, 80.0]
    assert set(new_loads) <= {1.0, 1.5, 2.0, 3.0, 4.0}


def test_refine_adds_three_an_axis_largest_miss_first():
    # kinks at four load midpoints, relative misses 4.7% at 12, 4.1% at 6, 3.8% at 24 and 2.6% at 3
    slews, loads = [10.0, 20.0], [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    kinks = {3.0: 40.0, 6.0: 30.0, 12.0: 20.0, 24.0: 12.5}
    table = _predicted(slews, loads, lambda s, c: 1000.0 + sum(k * abs(c - m) for m, k in kinks.items()))
    new_slews, new_loads = scale.refine(slews, loads, [table])
    assert new_loads == sorted(loads + [6.0, 12.0, 24.0])
    assert set(new_slews) <= {10.0, 15.0, 20.0}


# pulling networks

def _aoi21():
    devices = [Device("MP1", "n1", "A1", "VDD", "VDD", "pmos_lvt", 2),
               Device("MP2", "n1", "A2", "VDD", "VDD", "pmos_lvt", 2),
               Device("MP3", "Y", "B", "n1", "VDD", "pmos_lvt", 1),
               Device("MN1", "Y", "A1", "n2", "VSS", "nmos_lvt", 1),
               Device("MN2", "n2", "A2", "VSS", "VSS", "nmos_lvt", 1),
               Device("MN3", "Y", "B", "VSS", "VSS", "nmos_lvt", 1)]
    return Cell("AOI21xp5_ASAP7_75t_L", "L", ["A1", "A2", "B", "Y", "VDD", "VSS"], "", devices, {})


def test_series_stack_of_a_nand():
    state = (("B", 1),)
    arc = logic.Arc("A", "Y", "negative_unate", (state,))
    (only,) = network.stages(nand2(), arc, state, "rise")
    assert (only.pull.polarity, only.pull.stack) == ("n", 2)
    assert only.pull.units == pytest.approx(1 / 3 + 1 / 3)
    assert (only.oppose.polarity, only.oppose.stack) == ("p", 1)
    assert only.oppose.units == pytest.approx(1 / 2)


@pytest.mark.parametrize("state, units", [((("A1", 0), ("A2", 0)), 1 / (2 + 2) + 1),
                                          ((("A1", 0), ("A2", 1)), 1 / 2 + 1)])
def test_parallel_pull_up_in_series(state, units):
    arc = logic.Arc("B", "Y", "negative_unate", (state,))
    (only,) = network.stages(_aoi21(), arc, state, "fall")
    assert (only.pull.polarity, only.pull.stack) == ("p", 2)
    assert only.pull.units == pytest.approx(units)


def test_network_without_a_path_fails():
    cell = nand2()
    cell.devices[:] = [device for device in cell.devices if device.name != "MN2"]
    state = (("B", 1),)
    arc = logic.Arc("A", "Y", "negative_unate", (state,))
    with pytest.raises(ScaleError, match="no level for Y"):
        network.stages(cell, arc, state, "rise")


# delay split

def test_split_shares_by_hand():
    # the arc fit's R_sd at zero, as on the L falling arcs, must not reach the split: it takes the device's terms
    record = dict(_record(r_sd=0.0), recorded=[[0.312, 4e-15, load * 1e-15, 1e-11] for load in LOADS])
    supplies = [{"alpha": 0.5, "vdd": 0.312, "nominal": False, "stretch": 2.0}]
    vdd = 0.292
    shares = split.cell([record], HEADER, supplies, vdd, 1.0)
    assert sum(shares.values()) == pytest.approx(1.0)

    # a 2 fs ramp is a step, so the delay is C (V_DD/2) R_TOT/drive in saturation, with the model's smoothed drive
    drive = model.SWING * np.log1p(np.exp((vdd - V_TH_N) / model.SWING))
    parts = {"tau_rsat": N_TERMS["r_sat"], "tau_rsd": N_TERMS["r_sd"], "tau_rch": N_TERMS["r_ch1"] / drive}
    total = sum(parts.values())
    assert shares["tau_pd1"] == pytest.approx(V_TH_N / vdd, rel=1e-9)
    for name, part in parts.items():
        assert shares[name] == pytest.approx((vdd - V_TH_N) / vdd * part / total, rel=2e-3)


# slew stretch from measured currents

def _measured_fit(currents):
    """A device fit whose measured I_Dsat at 0.27 V, 0.312 V and the nominal 0.7 V are given (n, p) in A."""
    fit_record = _device_fit(("L",))
    record = fit_record["flavours"]["L"]
    record["supplies"] = [supply for supply in record["supplies"] if supply["v_dd"] in currents]
    for index, polarity in enumerate(("n", "p")):
        device = record["devices"][polarity]
        device["points"] = [point for point in device["points"] if point["v_dd"] in currents]
        for point in device["points"]:
            point["i_dsat"] = currents[point["v_dd"]][index]
    return fit_record


CURRENTS = {0.27: (2e-6, 1.5e-6), 0.312: (4e-6, 3e-6), 0.7: (40e-6, 30e-6)}


def test_stretch_by_hand_from_measured_currents():
    # (0.27/2u + 0.27/1.5u) / (0.7/40u + 0.7/30u) = 315000 / 40833.3
    assert anchors.stretch(_measured_fit(CURRENTS), "L", 0.27) == pytest.approx(7.7143, rel=1e-4)
    assert anchors.stretch(_measured_fit(CURRENTS), "L", 0.7) == pytest.approx(1.0)


def test_stretch_does_not_use_the_fitted_form():
    fit_record = _measured_fit(CURRENTS)
    before = anchors.stretch(fit_record, "L", 0.27)
    for device in fit_record["flavours"]["L"]["devices"].values():
        device["terms"] = {name: value * 10 for name, value in device["terms"].items()}
    assert anchors.stretch(fit_record, "L", 0.27) == before


def test_stretch_between_measured_supplies_is_log_linear_in_alpha():
    fit_record = _measured_fit(CURRENTS)
    low, high = (supply / V_TH_N - 1 for supply in (0.27, 0.312))
    middle = V_TH_N * (1 + (low * high) ** 0.5)
    expected = (anchors.stretch(fit_record, "L", 0.27) * anchors.stretch(fit_record, "L", 0.312)) ** 0.5
    assert anchors.stretch(fit_record, "L", middle) == pytest.approx(expected, rel=1e-9)


def test_stretch_below_the_lowest_supply_extends_the_end_interval():
    fit_record = _measured_fit(CURRENTS)
    low, high = (anchors.stretch(fit_record, "L", supply) for supply in (0.27, 0.312))
    below = anchors.stretch(fit_record, "L", 0.25)
    assert below > low > high


def test_stretch_at_or_below_v_th_fails():
    with pytest.raises(ScaleError, match="not above V_TH"):
        anchors.stretch(_measured_fit(CURRENTS), "L", V_TH_N)


def test_stretch_without_a_measured_current_fails():
    fit_record = _measured_fit(CURRENTS)
    fit_record["flavours"]["L"]["devices"]["p"]["points"][1]["i_dsat"] = 0.0
    with pytest.raises(ScaleError, match="no measured I_Dsat at 0.312 V"):
        anchors.stretch(fit_record, "L", 0.3)


# the leave-one-out gate in check-arcs and scale

POINT = {"score": 2.0, "alpha": 0.5, "quantity": "delay", "slew": 20.0, "load": 2.0, "error_ps": 10.0,
         "percent": 10.0, "bound_ps": 5.0}


def _gate_result(left_out, cells=("INVx1_ASAP7_75t_L", "NAND2xp33_ASAP7_75t_L")):
    return {"flavour": "L", "rule": "shift-blend", "left_out": left_out,
            "arcs": {f"{cell} A/Y/negative_unate {edge}": {} for cell in cells for edge in ("rise", "fall")},
            "scores": {"shift-blend": {"kept": 3, "arcs": 3 + len(left_out), "worst_kept": 0.7, "worst": 2.0}}}


def _rows(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


def test_gate_left_out_arc_listed_passes(tmp_path):
    rows = _rows(tmp_path, "left_out:L/leave_one_out:INVx1_ASAP7_75t_L/A-Y/fall  worst +10.0% at alpha 0.5\n")
    stream = io.StringIO()
    assert fit.check_left_out(_gate_result({"INVx1_ASAP7_75t_L/A-Y/fall": POINT}), rows, stream) == 0
    assert "INVx1_ASAP7_75t_L/A-Y/fall: listed: worst +10.0% (+10.00 ps) at alpha 0.5, delay" in stream.getvalue()


def test_gate_left_out_arc_not_listed_fails_with_its_error(tmp_path):
    stream = io.StringIO()
    assert fit.check_left_out(_gate_result({"INVx1_ASAP7_75t_L/A-Y/fall": POINT}), _rows(tmp_path, ""), stream) == 1
    assert ("left_out:L/leave_one_out:INVx1_ASAP7_75t_L/A-Y/fall: FAIL (left out, but not in the pending list): "
            "worst +10.0% (+10.00 ps) at alpha 0.5, delay, slew 20 ps, load 2 fF, bound 5.00 ps") in stream.getvalue()


def test_gate_row_for_a_kept_arc_fails(tmp_path):
    rows = _rows(tmp_path, "left_out:L/leave_one_out:INVx1_ASAP7_75t_L/A-Y/fall  worst +10.0% at alpha 0.5\n")
    stream = io.StringIO()
    assert fit.check_left_out(_gate_result({}), rows, stream) == 1
    assert "stands for an arc that the gate keeps" in stream.getvalue()


def test_gate_row_for_a_cell_outside_the_fit_is_left_to_its_own_run(tmp_path):
    # the release fits every cell and the CI sample a few, and both read one pending list
    rows = _rows(tmp_path, "left_out:L/leave_one_out:AOI22xp5_ASAP7_75t_L/A1-Y/fall  worst +9.0% at alpha 0.7\n")
    assert fit.check_left_out(_gate_result({}), rows, io.StringIO()) == 0
    stream = io.StringIO()
    assert fit.check_left_out(_gate_result({}, ("INVx1_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_L")), rows, stream) == 1
    assert "stands for an arc that the gate keeps" in stream.getvalue()


def test_gate_with_nothing_left_out_passes(tmp_path):
    assert fit.check_left_out(_gate_result({}), _rows(tmp_path, ""), io.StringIO()) == 0


def _arc_fit(build, left_out, rule="shift-blend"):
    (build / "arcs").mkdir(parents=True, exist_ok=True)
    digest = hashlib.sha256((build / "devices" / "TT.json").read_bytes()).hexdigest()
    (build / "arcs" / "L_TT_anchors.json").write_text(json.dumps({"format": anchors.FORMAT, "flavour": "L", "corner": "TT",
                                                                    "device_fit_sha256": digest, "cells": {}}))
    result = {"format": fit.FORMAT, "flavour": "L", "corner": "TT", "header": HEADER, "rule": rule, "scores": {},
              "left_out": left_out, "arcs": {}, "device_fit_sha256": digest}
    (build / "arcs" / "L_TT.json").write_text(json.dumps(result))


@pytest.mark.parametrize("missed", ["INVx1", "NAND2xp33", "BUFx8"])
def test_corner_left_out_when_the_gate_leaves_out_a_mapping_cell(tmp_path, capsys, missed):
    build = _build(tmp_path)
    _arc_fit(build, {f"{missed}_ASAP7_75t_L/A-Y/fall": POINT, "NAND3xp33_ASAP7_75t_L/A-Y/fall": POINT})
    output = tmp_path / "out"
    output.mkdir()
    (output / "scale.json").write_text("{}\n")
    (output / "shallowsupply_L_TT_a0.40.lib").write_text("stale")
    assert scale.scale(_library(tmp_path, "L"), 0.4, output, build) is None
    assert not (output / "shallowsupply_L_TT_a0.40.lib").exists()
    line = (output / "left_out.txt").read_text()
    assert line.startswith(f"left_out:L/a0.40:corner  {missed} misses the leave-one-out gate")
    assert line.rstrip().endswith("so the corner is left out")
    assert "worst +10.0% (+10.00 ps) at alpha 0.5" in (output / "report.md").read_text()

    # validation says why it runs nothing, and the listing reads the line as validation writes it
    assert cli.main(["--build", str(build), "spread", str(output), "--vs-spice"]) == 0
    assert "not validated, because" in capsys.readouterr().out
    from shallowsupply.spread import listing
    from shallowsupply.spread.folder import open_folder
    assert listing.read_left_out(open_folder(output)) == ["left_out:L/a0.40:corner"]


def test_gate_miss_of_another_cell_does_not_leave_the_corner_out():
    assert fit.mapping_misses({"NAND3xp33_ASAP7_75t_L/A-Y/fall": POINT, "XNOR2xp5_ASAP7_75t_L/A-Y/rise": POINT}) == []


@pytest.mark.parametrize("score", [1.0, 0.5, "high"])
def test_arc_fit_with_a_garbled_left_out_entry_fails(tmp_path, score):
    build = _build(tmp_path)
    _arc_fit(build, {"NAND3xp33_ASAP7_75t_L/A-Y/fall": dict(POINT, score=score)})
    with pytest.raises(ScaleError, match="arc fit for L TT"):
        fit.load(build, "L", "TT")


def test_arc_fit_missing_or_cut_fails(tmp_path):
    build = _build(tmp_path)
    with pytest.raises(ScaleError, match="no arc fit for L TT"):
        fit.load(build, "L", "TT")
    _arc_fit(build, {})
    path = build / "arcs" / "L_TT.json"
    path.write_text(path.read_text()[:40])
    with pytest.raises(ScaleError, match="arc fit for L TT"):
        fit.load(build, "L", "TT")


ONE_ARC = "INVxp67_ASAP7_75t_L"


def _one_arc():
    library = read_library(CASES / "one_arc.lib")
    cell = library.cells()[0]
    pin = cell.group("pin", "Y")
    return library, cell, pin, pin.groups("timing")[0]


def test_leave_out_drops_one_edge_and_marks_the_cell():
    _, cell, pin, timing = _one_arc()
    scale.leave_out(cell, timing, "A/Y/negative_unate", {f"{ONE_ARC}/A-Y/fall": POINT})
    assert [table.kind for table in timing.groups()] == ["cell_rise", "rise_transition"]
    assert cell.get("dont_use") == "true"


def test_leave_out_of_both_edges_drops_the_group():
    _, cell, pin, timing = _one_arc()
    scale.leave_out(cell, timing, "A/Y/negative_unate", {f"{ONE_ARC}/A-Y/fall": POINT, f"{ONE_ARC}/A-Y/rise": POINT})
    assert pin.groups("timing") == []


def test_leave_out_of_another_arc_keeps_everything():
    _, cell, pin, timing = _one_arc()
    scale.leave_out(cell, timing, "A/Y/negative_unate", {"NAND3xp33_ASAP7_75t_L/A-Y/fall": POINT})
    assert len(timing.groups()) == 4 and cell.find("dont_use") is None


def _one_arc_build(tmp_path, left_out):
    """A device fit, anchors and an arc fit for the one arc of one_arc.lib, with the gate's verdict given."""
    build = _build(tmp_path)
    fits = _device_fit(("L",))
    supplies = [{"alpha": supply["alpha"], "vdd": supply["v_dd"], "nominal": not supply["training"],
                 "stretch": anchors.stretch(fits, "L", supply["v_dd"])} for supply in fits["flavours"]["L"]["supplies"]]
    record = _record()
    by_alpha = {f"{supply['alpha']:.4g}": {edge: _anchor(record, supply["vdd"], supply["stretch"]) for edge in ("rise", "fall")}
                for supply in supplies}
    capacitance = {f"{supply['alpha']:.4g}": {"A": [0.5, 0.52]} for supply in supplies}
    found = {"format": anchors.FORMAT, "flavour": "L", "corner": "TT", "supplies": supplies,
             "device_fit_sha256": hashlib.sha256((build / "devices" / "TT.json").read_bytes()).hexdigest(),
             "cells": {ONE_ARC: {"base": "INVxp67", "capacitance": capacitance, "arcs": {KEY: by_alpha},
                                 "states": {KEY: [[]]}}}}
    (build / "arcs").mkdir(parents=True, exist_ok=True)
    (build / "arcs" / "L_TT_anchors.json").write_text(json.dumps(found))

    training = supplies[0]
    slew, loads = BASE_SLEWS[1] * training["stretch"], LOADS
    delay, _ = _model(record, training["vdd"], [slew] * len(loads), loads)
    recorded = [[training["vdd"], slew * 1e-12, load * 1e-15, value * 1e-12] for load, value in zip(loads, delay)]
    arcs = {f"{ONE_ARC} {KEY} {edge}": dict(record, recorded=recorded) for edge in ("rise", "fall")}
    result = {"format": fit.FORMAT, "flavour": "L", "corner": "TT", "header": HEADER, "rule": "shift-blend",
              "scores": {}, "left_out": left_out, "arcs": arcs, "device_fit_sha256": found["device_fit_sha256"]}
    (build / "arcs" / "L_TT.json").write_text(json.dumps(result))
    return build


@pytest.mark.parametrize("left_out", [{}, {f"{ONE_ARC}/A-Y/fall": POINT}])
def test_scale_writes_the_library_without_the_arcs_the_gate_left_out(tmp_path, left_out):
    build = _one_arc_build(tmp_path, left_out)
    written = scale.scale(CASES / "one_arc.lib", 0.4, tmp_path / "out", build)
    cell = read_library(written).cells()[0]
    kinds = [table.kind for table in cell.group("pin", "Y").groups("timing")[0].groups()]
    if left_out:
        assert kinds == ["cell_rise", "rise_transition"] and cell.get("dont_use") == "true"
    else:
        assert kinds == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        assert cell.find("dont_use") is None
    assert json.loads((tmp_path / "out" / "scale.json").read_text())["left_out"] == left_out


# span of the training alphas and limits

@pytest.mark.parametrize("alpha", [1e-9, 0.0004])
def test_supply_at_or_below_v_th_after_rounding_fails(alpha):
    with pytest.raises(ScaleError, match="at or below V_TH"):
        scale.supply({"v_th": 0.20831829}, alpha, 0.7)


@pytest.mark.parametrize("alpha, inside", [(0.3, True), (1.3, True), (0.299, False), (1.301, False), (0.01, False)])
def test_outside_the_training_span(alpha, inside):
    note = scale.outside_span(alpha)
    assert (note is None) == inside
    if not inside:
        assert "outside the span of the training alphas (0.3 to 1.3)" in note


def test_scale_outside_the_span_needs_extrapolate(tmp_path):
    build = _one_arc_build(tmp_path, {})
    with pytest.raises(ScaleError, match="give --extrapolate"):
        scale.scale(CASES / "one_arc.lib", 0.2, tmp_path / "out", build)
    written = scale.scale(CASES / "one_arc.lib", 0.2, tmp_path / "out", build, extrapolate=True)
    assert "outside the span of the training alphas" in read_library(written).get("comment")
    assert "Note that alpha 0.2 lies outside" in (tmp_path / "out" / "report.md").read_text()


def test_limits_follow_the_stretch_of_their_index():
    library = read_library(CASES / "limits.lib")
    scale.stretch_limits(library, 2.5)
    pin = library.cells()[0].group("pin", "A")
    output = library.cells()[0].group("pin", "Y")
    assert library.number("default_max_transition") == pytest.approx(320 * 2.5)
    assert pin.number("max_transition") == pytest.approx(100 * 2.5)
    assert output.number("max_transition") == pytest.approx(200 * 2.5)
    assert output.number("max_capacitance") == pytest.approx(11.52)


def test_scaled_library_stretches_its_slew_limit(tmp_path):
    build = _one_arc_build(tmp_path, {})
    written = scale.scale(CASES / "limits.lib", 0.4, tmp_path / "out", build)
    stretch = json.loads((tmp_path / "out" / "scale.json").read_text())["stretch"]
    assert read_library(written).number("default_max_transition") == pytest.approx(320 * stretch, rel=1e-5)


# check-arcs through the command

def _check_arcs(tmp_path, monkeypatch, free, left_out=None, pending_text=""):
    build = tmp_path / "build"
    (build / "arcs").mkdir(parents=True, exist_ok=True)
    record = dict(_record(), free_terms=free)
    result = {"format": fit.FORMAT, "flavour": "L", "corner": "TT", "header": HEADER, "rule": "shift-blend",
              "scores": {"shift-blend": {"kept": 1, "arcs": 1, "worst_kept": 0.5, "worst": 0.5}},
              "left_out": left_out or {}, "arcs": {f"{CELL} {KEY} {EDGE}": record}}
    (build / "arcs" / "L_TT.json").write_text(json.dumps(result))
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(pending_text)
    monkeypatch.chdir(tmp_path)
    return cli.main(["--build", "build", "check-arcs", "--flavour", "L"])


@pytest.mark.parametrize("r_sd, passes", [(1.0, True), (0.0, True), (-1.0, False)])
def test_check_arcs_just_past_zero(tmp_path, monkeypatch, capsys, r_sd, passes):
    status = _check_arcs(tmp_path, monkeypatch, {"r_sd": r_sd, "r_ch1": 900.0})
    out = capsys.readouterr().out
    assert status == (0 if passes else 1)
    assert f"own:arc_terms:L/{CELL}/A-Y-negative_unate/fall: {'pass' if passes else 'FAIL'}" in out


@pytest.mark.parametrize("c_int, passes", [(0.01, True), (-0.01, False)])
def test_check_arcs_lists_a_c_int_held_at_zero(tmp_path, monkeypatch, capsys, c_int, passes):
    status = _check_arcs(tmp_path, monkeypatch, {"r_sd": 10.0, "r_ch1": 900.0, "c_int": c_int})
    out = capsys.readouterr().out
    assert status == (0 if passes else 1)
    assert f"c_int {c_int:.3g} fF" in out
    assert ("held at zero: c_int" in out) is not passes


def test_check_arcs_negative_term_listed_is_open(tmp_path, monkeypatch, capsys):
    status = _check_arcs(tmp_path, monkeypatch, {"r_sd": -5.0, "r_ch1": 900.0},
                         pending_text="own:arc_terms:L/*/*/fall  held at zero\n")
    assert status == 0 and "open (pending)" in capsys.readouterr().out


def test_check_arcs_leaves_another_flavours_rows_to_its_own_run(tmp_path, monkeypatch, capsys):
    status = _check_arcs(tmp_path, monkeypatch, {"r_sd": 5.0, "r_ch1": 900.0},
                         pending_text="own:arc_terms:SL/*/*/fall  held at zero\nown:arc_terms:R/*/*/*  held at zero\n")
    out = capsys.readouterr().out
    assert status == 0 and "matches no item" not in out


def test_check_arcs_missing_or_garbled_fit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    assert cli.main(["--build", "build", "check-arcs", "--flavour", "L"]) == 1
    assert "no arc fit for L TT" in capsys.readouterr().err
    (tmp_path / "build" / "arcs").mkdir(parents=True)
    (tmp_path / "build" / "arcs" / "L_TT.json").write_text('{"format": 2, "flavour": "L"')
    assert cli.main(["--build", "build", "check-arcs", "--flavour", "L"]) == 1
    assert "is garbled" in capsys.readouterr().err
