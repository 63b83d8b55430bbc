import numpy as np
import pytest

from shallowsupply.cells import logic, measure, waveform
from shallowsupply.scaling import ScaleError, fit, model, network
from shallowsupply.spice.netlist import Cell, Device

from netlists import buffer, nand2, xnor2

HEADER = {"derate": 1.0, "lower": 0.1, "upper": 0.9, "delay": 0.5, "flavour": "L", "corner": "TT"}
N_TERMS = {"r_sat": 2900.0, "r_sd": 5500.0, "r_ch1": 2200.0}
P_TERMS = {"r_sat": 2900.0, "r_sd": 5400.0, "r_ch1": 3700.0}
V_TH_N, V_TH_P = 0.208, 0.202
DEVICES = {"n": {"v_th_sat": V_TH_N, "terms": N_TERMS}, "p": {"v_th_sat": V_TH_P, "terms": P_TERMS}}
SLEWS = np.array([20.0, 80.0, 320.0]) * 1e-12
LOADS = np.array([0.72, 2.88, 11.52]) * 1e-15


def _arc(v_th, terms, oppose_v_th, oppose_terms, c_int=0.5e-15):
    return model.Arc(v_th=v_th, terms=dict(terms), c_int=c_int, oppose_v_th=oppose_v_th, oppose_terms=dict(oppose_terms),
                     thresholds=model.Thresholds(), shape_at=lambda vdd: waveform.shape_for("L", vdd))


def _scaled(terms, units):
    return {name: value * units for name, value in terms.items()}


# levels and stages

def test_inner_net_of_a_buffer_follows_the_input():
    assert network.levels(buffer(), {"A": 0}, {"n4", "Y"})["n4"] == 1
    assert network.levels(buffer(), {"A": 1}, {"n4", "Y"})["n4"] == 0


def test_inner_net_driven_to_both_rails_fails():
    cell = Cell("BUFx8_ASAP7_75t_L", "L", ["A", "B", "Y", "VDD", "VSS"], "", buffer().devices
                + [Device("MP9", "n4", "B", "VDD", "VDD", "pmos_lvt", 1)], {})
    arc = logic.Arc("A", "Y", "positive_unate", ((("B", 0),),))
    with pytest.raises(ScaleError, match="no level for Y, n4 .* driven to both rails or to none"):
        network.stages(cell, arc, (("B", 0),), "rise")


def test_inner_net_with_no_path_fails():
    cell = buffer()
    cell.devices[:] = [device for device in cell.devices if device.name != "MP1"]
    with pytest.raises(ScaleError, match="no level for Y, n4"):
        network.levels(cell, {"A": 0}, {"n4", "Y"})


def test_buffer_has_two_stages():
    arc = logic.Arc("A", "Y", "positive_unate", ((),))
    first, second = network.stages(buffer(), arc, (), "rise")
    assert (first.node, first.pull.polarity, first.oppose.polarity) == ("n4", "n", "p")
    assert (second.node, second.pull.polarity, second.oppose.polarity) == ("Y", "p", "n")
    assert first.pull.units == pytest.approx(1 / 2)
    assert second.pull.units == pytest.approx(1 / 6)
    first, second = network.stages(buffer(), arc, (), "fall")
    assert (first.pull.polarity, second.pull.polarity) == ("p", "n")


def test_xnor_stages_follow_the_side_state():
    positive = logic.Arc("A", "Y", "positive_unate", ((("B", 1),),))
    first, second = network.stages(xnor2(), positive, (("B", 1),), "rise")
    assert (first.node, first.pull.polarity, first.pull.stack) == ("n5", "n", 2)
    assert (second.pull.polarity, second.oppose.polarity, second.oppose.stack) == ("p", "n", 2)

    # with B low the inner NAND holds n5 high, so one stage moves Y
    negative = logic.Arc("A", "Y", "negative_unate", ((("B", 0),),))
    (only,) = network.stages(xnor2(), negative, (("B", 0),), "rise")
    assert (only.node, only.pull.polarity, only.pull.stack) == ("Y", "n", 2)
    assert only.pull.units == pytest.approx(2 / 3)


def test_output_that_does_not_switch_fails():
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 0),),))
    with pytest.raises(ScaleError, match="does not switch"):
        network.stages(nand2(), arc, (("B", 0),), "rise")


def test_fins_on_a_net():
    assert network.fins(buffer(), "A") == 4
    assert network.fins(buffer(), "n4") == 12
    assert network.fins(xnor2(), "n5") == 6


# chain and slowest state

def test_chain_is_the_first_stage_into_the_second():
    first = _arc(V_TH_N, _scaled(N_TERMS, 1 / 2), V_TH_P, _scaled(P_TERMS, 1 / 2), c_int=0.0)
    second = _arc(V_TH_P, _scaled(P_TERMS, 1 / 6), V_TH_N, _scaled(N_TERMS, 1 / 6))
    inner = 1.8e-15
    delay, transition = model.evaluate(model.Chain(first, second, inner), 0.3, 80e-12, LOADS)
    first_delay, first_transition = model.evaluate(first, 0.3, 80e-12, inner)
    second_delay, second_transition = model.evaluate(second, 0.3, first_transition, LOADS)
    assert delay == pytest.approx(first_delay + second_delay, rel=1e-12)
    assert transition == pytest.approx(second_transition, rel=1e-12)
    assert model.offset(model.Chain(first, second, inner), 0.3, 80e-12) == model.offset(first, 0.3, 80e-12)


def test_chain_delay_grows_with_the_inner_load():
    first = _arc(V_TH_N, _scaled(N_TERMS, 1 / 2), V_TH_P, _scaled(P_TERMS, 1 / 2), c_int=0.0)
    second = _arc(V_TH_P, _scaled(P_TERMS, 1 / 6), V_TH_N, _scaled(N_TERMS, 1 / 6))
    light, _ = model.evaluate(model.Chain(first, second, 0.5e-15), 0.3, 80e-12, 2e-15)
    heavy, _ = model.evaluate(model.Chain(first, second, 2.0e-15), 0.3, 80e-12, 2e-15)
    assert heavy > light


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_takes_the_larger_delay_and_transition(order):
    # the weak state has the larger delay, and the strong opposing network of the other the larger transition
    weak = _arc(V_TH_N, _scaled(N_TERMS, 1.0), V_TH_P, _scaled(P_TERMS, 1 / 2))
    fought = _arc(V_TH_N, _scaled(N_TERMS, 2 / 3), V_TH_P, _scaled(P_TERMS, 1 / 20))
    states = (weak, fought)
    found = [model.evaluate(state, 0.3, SLEWS[:, None], LOADS[None, :]) for state in states]
    delay, transition = model.evaluate(model.Slowest(tuple(states[k] for k in order)), 0.3, SLEWS[:, None], LOADS[None, :])
    assert np.array_equal(delay, np.maximum(found[0][0], found[1][0]))
    assert np.array_equal(transition, np.maximum(found[0][1], found[1][1]))
    assert not np.array_equal(found[0][0], found[1][0])


# arc records of several stages and states

def _cell_record(cell, key, states, capacitance=None):
    return {"base": cell.name.split("_ASAP7")[0], "states": {key: [list(map(list, state)) for state in states]},
            "capacitance": {"2.356": capacitance or {}, "0.5": capacitance or {}}}


def test_buffer_record_sets_the_inner_load_from_the_pin(monkeypatch):
    monkeypatch.setattr(fit.netlist, "cell", lambda flavour, base: buffer())
    key = "A/Y/positive_unate"
    cell = _cell_record(buffer(), key, [()], {"A": [0.40, 0.44]})
    record = fit._networks("L", "BUFx8_ASAP7_75t_L", cell, key, "rise", {"flavours": {"L": {"devices": DEVICES}}})
    (state,) = record["states"]
    assert state["inner"] == pytest.approx(0.42 / 4 * 12)
    assert [stage["pull"] for stage in state["stages"]] == ["n", "p"]
    assert (record["pull"], record["units"]) == ("p", pytest.approx(1 / 6))
    arc = fit.arc_model(record, {"r_sd": record["units"] * P_TERMS["r_sd"], "r_ch1": record["units"] * P_TERMS["r_ch1"],
                                 "c_int": 0.3}, HEADER)
    assert isinstance(arc, model.Chain)
    assert arc.first.terms["r_sd"] == pytest.approx(N_TERMS["r_sd"] / 2)
    assert arc.inner == pytest.approx(1.26e-15)
    assert (arc.first.c_int, arc.second.c_int) == (0.0, pytest.approx(0.3e-15))


def test_fitted_multiples_reach_every_state(monkeypatch):
    monkeypatch.setattr(fit.netlist, "cell", lambda flavour, base: nand2())
    key = "A/Y/negative_unate"
    cell = _cell_record(nand2(), key, [(("B", 1),)])
    record = fit._networks("L", "NAND2xp33_ASAP7_75t_L", cell, key, "fall", {"flavours": {"L": {"devices": DEVICES}}})
    units = record["units"]
    terms = {"r_sd": 2 * units * N_TERMS["r_sd"], "r_ch1": 0.5 * units * N_TERMS["r_ch1"], "c_int": 0.3}
    arc = fit.arc_model(record, terms, HEADER)
    assert isinstance(arc, model.Arc)
    assert arc.terms["r_sd"] == pytest.approx(terms["r_sd"])
    assert arc.terms["r_ch1"] == pytest.approx(terms["r_ch1"])

    # the record of one state gives the delays of its own network with the fitted terms
    plain = model.Arc(v_th=record["v_th"], terms={"r_sat": record["r_sat"], "r_sd": terms["r_sd"], "r_ch1": terms["r_ch1"]},
                      c_int=0.3e-15, oppose_v_th=record["oppose_v_th"], oppose_terms=record["oppose_terms"],
                      thresholds=fit.thresholds_of(HEADER), shape_at=fit.edges_of(HEADER))
    assert model.evaluate(arc, 0.3, SLEWS, LOADS)[0] == pytest.approx(model.evaluate(plain, 0.3, SLEWS, LOADS)[0],
                                                                      rel=1e-12)
