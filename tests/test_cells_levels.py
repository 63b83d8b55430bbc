import re

import pytest

from shallowsupply.cells import logic, measure, waveform
from shallowsupply.spice import netlist

import edges
from netlists import nand2

VDD = 0.7
INPUTS = ["A", "B"]


SETUP = measure.Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0,
                      thresholds=measure.Thresholds(), shape=waveform.shape_for("L", VDD))


# truth-table levels

def _table(level):
    """A nand2 whose output at vector 1 sits at the given share of the supply."""
    result = {"o_0_y": VDD, "o_1_y": level * VDD, "o_2_y": VDD, "o_3_y": 0.0}
    return logic.truth_table(result, INPUTS, ["Y"], VDD, "NAND2xp33_ASAP7_75t_L")


@pytest.mark.parametrize("level, bit", [(0.901, 1), (1.02, 1), (0.099, 0), (-0.02, 0)])
def test_level_past_a_threshold_reads_as_a_bit(level, bit):
    assert _table(level)[(0, 1)] == {"Y": bit}


@pytest.mark.parametrize("level", [0.899, 0.101, 0.5])
def test_level_inside_the_thresholds_is_refused(level):
    message = f"output Y sits at {level:.2f} of the supply for {{'A': 0, 'B': 1}}"
    with pytest.raises(logic.LogicError, match=re.escape(message)):
        _table(level)


# settling of an arc run

def _arc_job(edge, loads=(0.72,)):
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 1),),))
    return measure.arc_job(SETUP, nand2(), arc, 0, edge, [20.0], list(loads), [0.2e-12], [300e-12])


@pytest.mark.parametrize("edge, rail", [("fall", VDD), ("rise", 0.0)], ids=["output-rises", "output-falls"])
@pytest.mark.parametrize("offset, settled", [(0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False)])
def test_arc_output_within_one_percent_of_its_rail(edge, rail, offset, settled):
    level = rail + offset * VDD
    reason = _arc_job(edge).check({"f_0_0": level})
    assert (reason is None) == settled, reason
    if not settled:
        assert "output not settled at slew 20 ps, load 0.72 fF" in reason


@pytest.mark.parametrize("levels, load", [((0.0, 0.02 * VDD), 2.88), ((0.02 * VDD, 0.0), 0.72)],
                         ids=["second", "first"])
def test_arc_run_fails_on_any_load_that_has_not_settled(levels, load):
    job = _arc_job("rise", loads=(0.72, 2.88))
    reason = job.check({"f_0_0": levels[0], "f_0_1": levels[1]})
    assert f"load {load:g} fF" in reason


def test_arc_output_at_the_other_rail_has_not_settled():
    assert _arc_job("rise").check({"f_0_0": VDD}) is not None
    assert _arc_job("fall").check({"f_0_0": 0.0}) is not None


# settling of a pin charge run

# a charge run that settled, its output at a rail at the end of each window and each window's charge all in by
# its half
SETTLED = {"wrise": 0.9e-16, "wfall": -0.9e-16, "hrise": 0.9e-16, "hfall": -0.9e-16, "vrise": 0.0, "vfall": VDD}


def _pin_job():
    return measure.pincap_job(SETUP, nand2(), "A", (("B", 1),), 0.72, 40e-12, 300e-12)


def _pin_check(**changes):
    return _pin_job().check(SETTLED | changes)


def test_settled_pin_run_passes():
    assert set(SETTLED) == set(_pin_job().expect)
    assert _pin_check() is None


@pytest.mark.parametrize("level, settled", [(0.0099, True), (0.0101, False), (0.9901, True), (0.9899, False)])
def test_pin_run_output_within_one_percent_of_a_rail(level, settled):
    for changes, window in (({"vrise": level * VDD}, "rise"), ({"vfall": level * VDD}, "fall")):
        reason = _pin_check(**changes)
        assert (reason is None) == settled, reason
        if not settled:
            assert f"before the {window} window ends" in reason


@pytest.mark.parametrize("level", [-0.0101, 1.0101])
def test_pin_run_output_beyond_a_rail_has_not_settled(level):
    assert _pin_check(vrise=level * VDD) is not None
    assert _pin_check(vfall=level * VDD) is not None


@pytest.mark.parametrize("share, settled", [(0.996, True), (1.004, True), (0.994, False), (1.006, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_run_charge_at_half_the_window_within_half_a_percent(edge, share, settled):
    reason = _pin_check(**{f"h{edge}": SETTLED[f"w{edge}"] * share})
    assert (reason is None) == settled, reason
    if not settled:
        assert f"charge of the {edge} window not settled by its half" in reason


def test_pin_deck_measures_the_charge_at_half_of_each_window():
    deck = _pin_job().deck
    edge = edges.duration(40e-12)
    fall_at = 1e-12 + edge + 300e-12
    rise = re.search(r"meas tran hrise integ i\(vpin\) from=0 to=(\S+)\n", deck)
    fall = re.search(r"meas tran hfall integ i\(vpin\) from=(\S+) to=(\S+)\n", deck)
    assert float(rise.group(1)) == pytest.approx(1e-12 + edge + 150e-12, rel=1e-5)
    assert [float(value) for value in fall.groups()] == pytest.approx([fall_at, fall_at + edge + 150e-12], rel=1e-5)


# settling of a pin load run

CAPACITANCES = measure.capacitors(0.5)

# every copy's output and every driver node, whose levels the job's check reads at the end of each window
NODES = [f"out{index}" for index in range(measure.COPIES)] + ["pin"] + [f"c{index}" for index in range(len(CAPACITANCES))]


def _load_job():
    driver = netlist.Cell("INVx1_ASAP7_75t_L", "L", ["VSS", "VDD", "A", "Y"], "",
                          [netlist.Device("MM0", "Y", "A", "VSS", "VSS", "nmos_lvt", 2),
                           netlist.Device("MM1", "Y", "A", "VDD", "VDD", "pmos_lvt", 2)], {})
    return measure.pinload_job(SETUP, (driver, "cell.sp"), nand2(), "A", (("B", 1),), 40e-12, 300e-12, CAPACITANCES)


def _load_check(**changes):
    # the driver nodes fall first and rise from the second edge on, and the copies' outputs of a nand2 pin with
    # the other input high do the opposite
    settled = {f"{edge}{index}": 0.0 for edge in ("f", "r") for index in range(len(CAPACITANCES) + 1)}
    for node in NODES:
        low, high = (VDD, 0.0) if node.startswith("out") else (0.0, VDD)
        settled |= {f"vf_{node}": low, f"vr_{node}": high}
    assert set(settled) == set(_load_job().expect)
    return _load_job().check(settled | changes)


def test_settled_load_run_passes():
    assert _load_check() is None


@pytest.mark.parametrize("level, settled", [(0.0099, True), (0.0101, False), (0.9901, True), (0.9899, False),
                                            (-0.0101, False), (1.0101, False)])
@pytest.mark.parametrize("name", ["vf_out0", "vr_out0", "vf_out3", "vr_out3", "vf_pin", "vr_pin", "vf_c0", "vr_c0",
                                  f"vf_c{measure.STEPS}", f"vr_c{measure.STEPS}"])
def test_load_run_node_within_one_percent_of_a_rail(name, level, settled):
    reason = _load_check(**{name: level * VDD})
    assert (reason is None) == settled, reason
    if not settled:
        assert reason == f"node {name[3:]} not settled before its window ends ({level * VDD:.4g} V)"


def test_load_deck_reads_every_node_at_the_end_of_each_window():
    deck = _load_job().deck
    edge = edges.duration(40e-12)
    rise_at = 1e-12 + edge + 300e-12
    for node in NODES:
        first = re.search(rf"^meas tran vf_{node} find v\({node}\) at=(\S+)$", deck, re.MULTILINE)
        second = re.search(rf"^meas tran vr_{node} find v\({node}\) at=(\S+)$", deck, re.MULTILINE)
        assert float(first.group(1)) == pytest.approx(rise_at, rel=1e-6)
        assert float(second.group(1)) == pytest.approx(rise_at + edge + 300e-12, rel=1e-6)
    assert f"v(c{len(CAPACITANCES)})" not in deck and f"v(out{measure.COPIES})" not in deck


def test_load_deck_steps_at_a_hundredth_of_the_ramp():
    # a 40 ps slew between 10 and 90% is a 50 ps ramp
    assert re.search(r"^tran 5e-13 \S+$", _load_job().deck, re.MULTILINE)
