import numpy as np
import pytest

from shallowsupply.scaling import ScaleError, fit, model, network, scale

HEADER = {"derate": 1.0, "lower": 0.1, "upper": 0.9, "delay": 0.5, "flavour": "L", "corner": "TT"}
N_TERMS = {"r_sat": 2900.0, "r_sd": 5500.0, "r_ch1": 2200.0}
P_TERMS = {"r_sat": 2900.0, "r_sd": 5400.0, "r_ch1": 3700.0}
V_TH_N, V_TH_P = 0.208, 0.202

CELL, KEY, EDGE = "INVx1_ASAP7_75t_L", "A/Y/negative_unate", "fall"
SLEWS = [20.0, 80.0, 320.0]
LOADS = [0.72, 2.88, 11.52]

# training supplies as (alpha, vdd, stretch), each anchor off the model by its own amount
SUPPLIES = {0.3: (0.3, 0.271, 3.1), 0.5: (0.5, 0.312, 2.4), 0.7: (0.7, 0.354, 1.9)}
MISS = {0.3: -4.0, 0.5: 6.0, 0.7: 15.0}


def _record(c_int=0.6):
    units = 1 / 3
    stage = {"units": units, "stack": 1, "v_th": V_TH_N, "device_terms": N_TERMS, "oppose_v_th": V_TH_P,
             "oppose_terms": {name: value * units for name, value in P_TERMS.items()}}
    return dict(stage, r_sat=units * N_TERMS["r_sat"], terms={"r_sd": 1500.0, "r_ch1": 800.0, "c_int": c_int},
                states=[{"state": [], "stages": [stage], "inner": None}])


def _delays(record, vdd, slews, loads):
    """Model delay and transition (ps) on a grid of slews (ps) by loads (fF)."""
    arc = fit.arc_model(record, record["terms"], HEADER)
    delay, transition = model.evaluate(arc, vdd, np.repeat(slews, len(loads)) * 1e-12, np.tile(loads, len(slews)) * 1e-15)
    shape = (len(slews), len(loads))
    return delay.reshape(shape) * 1e12, transition.reshape(shape) * 1e12


def _anchor(record, alpha):
    _, vdd, stretch = SUPPLIES[alpha]
    slews = [slew * stretch for slew in SLEWS]
    delay, transition = _delays(record, vdd, slews, LOADS)
    return {"slews": slews, "loads": LOADS, "delay": (delay * 1.1 + MISS[alpha]).tolist(),
            "transition": (transition * 0.9 + MISS[alpha]).tolist()}


def _found(record, alphas):
    by_alpha = {f"{alpha:.4g}": {EDGE: _anchor(record, alpha)} for alpha in alphas}
    supplies = [{"alpha": alpha, "vdd": SUPPLIES[alpha][1], "nominal": False, "stretch": SUPPLIES[alpha][2]}
                for alpha in alphas]
    return {"supplies": supplies, "cells": {CELL: {"arcs": {KEY: by_alpha}}}}


# nearest training supply

def _predict(record, alphas, rule, alpha):
    vdd, stretch = round(V_TH_N * (1 + alpha), 3), 2.0
    found = _found(record, alphas)
    return fit.predict(found, {f"{CELL} {KEY} {EDGE}": record}, HEADER, CELL, KEY, EDGE, rule, vdd, alpha, stretch,
                       [80.0 * stretch], [2.88])


@pytest.mark.parametrize("rule", ["shift-nearest", "ratio-nearest"])
@pytest.mark.parametrize("alpha, nearest", [(0.35, 0.3), (0.45, 0.5), (0.55, 0.5), (0.65, 0.7)])
@pytest.mark.parametrize("order", [(0.3, 0.5, 0.7), (0.7, 0.5, 0.3)], ids=["rising", "falling"])
def test_nearest_rule_takes_the_nearest_training_supply(rule, alpha, nearest, order):
    record = _record()
    delay, transition = _predict(record, order, rule, alpha)
    alone = _predict(record, (nearest,), rule, alpha)
    print(f"{rule} at alpha {alpha}: {delay[0, 0]:.4f} ps; from alpha {nearest} alone {alone[0][0, 0]:.4f} ps")
    assert delay[0, 0] == pytest.approx(alone[0][0, 0], rel=1e-9)
    assert transition[0, 0] == pytest.approx(alone[1][0, 0], rel=1e-9)
    for other in set(order) - {nearest}:
        far, _ = _predict(record, (other,), rule, alpha)
        assert abs(far[0, 0] / delay[0, 0] - 1) > 0.01


# worst recorded entry of the fit check

def _cached(errors):
    """A cached arc fit whose recorded delays are off the model by the given shares, point by point."""
    record = _record()
    points = np.array([[vdd, 50e-12, 2e-15] for vdd in (0.271, 0.312, 0.354)[:len(errors)]])
    arc = fit.arc_model(record, record["terms"], HEADER)
    delay, _ = model.evaluate(arc, *points.T)
    record["recorded"] = [[*point, float(value / (1 + error))]
                          for point, value, error in zip(points.tolist(), delay, errors)]
    return {"arcs": {f"{CELL} {KEY} {EDGE}": record}}


@pytest.mark.parametrize("errors, named", [((0.0, 0.002), "0.312 V"), ((0.002, 0.0), "0.271 V"),
                                           ((0.0, -0.002), "0.312 V"), ((0.0, 0.0, 0.002), "0.354 V")])
def test_check_finds_a_moved_point_wherever_it_stands(errors, named):
    with pytest.raises(ScaleError, match=named):
        fit.check(_cached(errors), HEADER)


@pytest.mark.parametrize("errors, named, share", [((0.0015, 0.003), "0.312 V", "+0.300%"),
                                                  ((0.003, 0.0015), "0.271 V", "+0.300%"),
                                                  ((-0.0015, -0.003), "0.312 V", "-0.300%"),
                                                  ((-0.003, 0.0015), "0.271 V", "-0.300%")])
def test_check_names_the_worst_of_two_moved_points_in_both_orders(errors, named, share):
    with pytest.raises(ScaleError) as error:
        fit.check(_cached(errors), HEADER)
    message = str(error.value)
    print(message)
    assert f"at {named}" in message and f"({share}," in message


@pytest.mark.parametrize("error, passes", [(0.00099, True), (-0.00099, True), (0.00101, False), (-0.00101, False)])
def test_check_limit_just_inside_and_just_past(error, passes):
    cached = _cached((0.0, error))
    if passes:
        fit.check(cached, HEADER)
    else:
        with pytest.raises(ScaleError, match="limit 0.1%"):
            fit.check(cached, HEADER)


# intrinsic load

def _nominal(record, c_int, shift=0.0):
    """A base table at the nominal supply from the model with the device's own terms and the given intrinsic
    load, which is what fit_c_int takes away; shift moves every load."""
    slews, loads = [5.0, 10.0, 20.0], [0.72, 1.44, 2.88, 5.76]
    terms = {name: record["units"] * record["device_terms"][name] for name in ("r_sd", "r_ch1")}
    record = dict(record, terms=dict(terms, c_int=c_int))
    delay, _ = _delays(record, 0.7, slews, [load + shift for load in loads])
    return {"loads": loads, "slews": slews, "delay": delay.tolist(), "vdd": 0.7}


@pytest.mark.parametrize("c_int", [0.3, 0.6, 1.2])
def test_c_int_recovers_the_intrinsic_load_of_the_table(c_int):
    record = _record()
    value = fit.fit_c_int("INVx1 fall", record, HEADER, _nominal(record, c_int))
    print(f"c_int {c_int} fF in the table, fitted {value:.4f} fF")
    assert value == pytest.approx(c_int, rel=0.02)


def test_c_int_below_zero_is_returned_to_be_held():
    record = _record()
    assert fit.fit_c_int("INVx1 fall", record, HEADER, _nominal(record, 0.0, shift=-0.3)) == pytest.approx(-0.3, rel=0.05)


# deepest series path

@pytest.mark.parametrize("edges", [
    [("Y", "VSS", 1.0), ("Y", "n1", 1.0), ("n1", "n2", 1.0), ("n2", "VSS", 1.0)],
    [("Y", "n1", 1.0), ("n1", "n2", 1.0), ("n2", "VSS", 1.0), ("Y", "VSS", 1.0)],
    [("n2", "VSS", 1.0), ("Y", "VSS", 1.0), ("n1", "n2", 1.0), ("Y", "n1", 1.0)],
], ids=["short-first", "short-last", "mixed"])
def test_depth_is_the_longest_of_two_parallel_paths(edges):
    assert network._depth(edges, "Y", "VSS") == 3


def test_depth_with_unequal_branches_in_both_orders():
    # one and two devices in parallel from Y to n1, then one to VSS
    edges = [("Y", "n1", 2.0), ("Y", "m1", 1.0), ("m1", "n1", 1.0), ("n1", "VSS", 1.0)]
    assert network._depth(edges, "Y", "VSS") == 3
    assert network._depth(edges[::-1], "Y", "VSS") == 3


# pin capacitance between training alphas

def _charges(alphas):
    """Rise and fall charge runs whose values differ at every training supply and between the edges."""
    values = {0.3: (0.50, 0.44), 0.5: (0.54, 0.47), 0.7: (0.62, 0.49), 2.36: (0.70, 0.58)}
    supplies = [{"alpha": alpha} for alpha in alphas]
    record = {f"{alpha:.4g}": {"A": list(values[alpha]), "B": [value + 0.1 for value in values[alpha]]}
              for alpha in alphas}
    return {"supplies": supplies, "cells": {CELL: {"capacitance": record}}}


@pytest.mark.parametrize("order", [(0.3, 0.5, 0.7, 2.36), (2.36, 0.7, 0.5, 0.3)], ids=["rising", "falling"])
@pytest.mark.parametrize("alpha, rise, fall", [(0.4, 0.52, 0.455), (0.45, 0.53, 0.4625), (0.65, 0.60, 0.485),
                                               (0.3, 0.50, 0.44), (0.85, 0.62723, 0.49813)])
def test_pin_capacitance_is_interpolated_in_alpha(order, alpha, rise, fall):
    found = scale._capacitance(_charges(order), CELL, alpha)
    assert found["A"] == pytest.approx([rise, fall], abs=1e-4)
    assert found["B"] == pytest.approx([rise + 0.1, fall + 0.1], abs=1e-4)


# least squares near terms where the model does not settle

def _bowl(centre, wall):
    """Residuals of a bowl at centre whose model cannot run below wall, as the arc model cannot where the
    output never reaches its upper threshold."""
    def residual(vectors):
        if np.any(vectors[:, 0] < wall):
            if len(vectors) == 1:
                return np.full((1, 2), np.inf)
            return np.vstack([residual(vectors[k:k + 1]) for k in range(len(vectors))])
        return np.stack([vectors[:, 0] - centre, 0.1 * (vectors[:, 1] - 1.0)], axis=1)
    return residual


def test_least_squares_refuses_steps_where_the_model_does_not_run():
    vector, current = fit._least_squares(_bowl(0.2, 0.5), np.array([2.0, 3.0]))
    assert np.all(np.isfinite(current))
    assert 0.5 <= vector[0] < 0.6


def test_least_squares_finds_the_centre_inside_the_wall():
    vector, _ = fit._least_squares(_bowl(0.8, 0.5), np.array([2.0, 3.0]))
    assert vector[0] == pytest.approx(0.8, abs=1e-3) and vector[1] == pytest.approx(1.0, abs=1e-2)
