import pytest

from shallowsupply.cells import characterise, logic, write
from shallowsupply.cells.characterise import CellResult, Characteriser
from shallowsupply.cells.measure import Setup
from shallowsupply.liberty.parser import Group

from netlists import nand2

VDD = 0.7

# charge (C) over each window of a pin's run: A draws more on its rising swing, B on its falling one
CHARGES = {"A": (-0.49e-15, 0.35e-15), "B": (-0.28e-15, 0.42e-15)}
CAPACITANCE = {"A": (0.7, 0.5), "B": (0.4, 0.6)}


class ChargeRuns:
    """Stands in for the ngspice runner and answers each pin's charge run from CHARGES."""

    def __init__(self):
        self.labels = []

    def run_all(self, jobs):
        results = []
        for job in jobs:
            self.labels.append(job.label)
            pin = job.label.split(" pin ")[1].split()[0]
            qrise, qfall = CHARGES[pin]
            results.append({"qrise": qrise, "qfall": qfall, "vrise": 0.0, "vfall": VDD})
        return results


def _groups():
    groups = []
    for pin, other in (("A", "B"), ("B", "A")):
        arc = logic.Arc(pin, "Y", "negative_unate", (((other, 1),),))
        points = {(0, edge): {(10.0, 0.72): (8.0, 12.0), (40.0, 0.72): (14.0, 20.0)} for edge in ("rise", "fall")}
        groups.append(characterise.Group(arc, [10.0, 40.0], [0.72], points))
    return groups


def _measured():
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.runner = ChargeRuns()
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0)
    return characteriser._capacitance(setup, nand2(), _groups()), characteriser.runner.labels


# rise and fall of one pin

def test_charge_runs_give_rise_and_fall_in_that_order():
    found, labels = _measured()
    assert labels == ["NAND2xp33_ASAP7_75t_L pin A capacitance", "NAND2xp33_ASAP7_75t_L pin B capacitance"]
    for pin in ("A", "B"):
        assert found[pin] == pytest.approx(CAPACITANCE[pin], rel=1e-12)


def test_base_writer_keeps_rise_and_fall_apart():
    found, _ = _measured()
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {}, found, [])
    cell = write._cell(None, result, {}, set())
    for pin in ("A", "B"):
        rise, fall = CAPACITANCE[pin]
        written = cell.group("pin", pin)
        assert written.number("rise_capacitance") == pytest.approx(rise)
        assert written.number("fall_capacitance") == pytest.approx(fall)
        assert written.number("capacitance") == pytest.approx(max(rise, fall))


# the larger edge as the pin's capacitance

@pytest.mark.parametrize("rise, fall", [(0.5, 0.7), (0.7, 0.5), (0.6, 0.6)])
def test_capacitance_is_the_larger_edge_in_both_orders(rise, fall):
    pin = Group("pin", ["A"])
    write.input_capacitance(pin, rise, fall)
    assert (pin.number("capacitance"), pin.number("rise_capacitance"), pin.number("fall_capacitance")) == (
        max(rise, fall), rise, fall)


def test_capacitance_replaces_the_old_values_in_place():
    pin = Group("pin", ["A"])
    pin.set("direction", "input")
    write.input_capacitance(pin, 0.5, 0.7)
    write.input_capacitance(pin, 0.9, 0.4)
    assert [item.name for item in pin.items] == ["direction", "capacitance", "rise_capacitance", "fall_capacitance"]
    assert (pin.number("capacitance"), pin.number("rise_capacitance"), pin.number("fall_capacitance")) == (0.9, 0.9, 0.4)
