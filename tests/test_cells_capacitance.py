import re
from pathlib import Path

import pytest

from shallowsupply.cells import characterise, logic, measure, write
from shallowsupply.cells.characterise import CellResult, Characteriser
from shallowsupply.cells.measure import Setup
from shallowsupply.liberty.parser import Group
from shallowsupply.spice.runner import Failure, RunError

from netlists import nand2

VDD = 0.7

# charge (C) over each window of a pin's run: A draws more on its rising swing, B on its falling one
CHARGES = {"A": (-0.49e-15, 0.35e-15), "B": (-0.28e-15, 0.42e-15)}
CAPACITANCE = {"A": (0.7, 0.5), "B": (0.4, 0.6)}


class ChargeRuns:
    """Stands in for the ngspice runner and answers each pin's charge run from CHARGES, after the failures that
    failing gives each pin."""

    def __init__(self, failing=None):
        self.jobs, self.labels, self.windows, self.failing = [], [], [], dict(failing or {})

    def run(self, jobs):
        results = []
        for job in jobs:
            self.jobs.append(job)
            self.labels.append(job.label)
            pin = job.label.split(" pin ")[1].split()[0]
            self.windows.append((pin, window(job.deck)))
            if self.failing.get(pin):
                reason = self.failing[pin].pop(0)
                results.append(Failure(job.label, reason, Path("failed.log"), not reason.startswith("ngspice")))
                continue
            qrise, qfall = CHARGES[pin]
            results.append({"qrise": qrise, "qfall": qfall, "vrise": 0.0, "vfall": VDD, "hrise": qrise, "hfall": qfall})
        return results


def window(deck):
    """Time (ps) from the end of the rising ramp, 50 ps long at the middle slew of 40 ps, to the end of the rise
    window."""
    end = float(re.search(r"meas tran vrise find v\(out\) at=(\S+)", deck).group(1))
    return (end - measure.START - 50e-12) * 1e12


def _groups(points=True):
    groups = []
    for pin, other in (("A", "B"), ("B", "A")):
        arc = logic.Arc(pin, "Y", "negative_unate", (((other, 1),),))
        found = {(0, edge): {(10.0, 0.72): (8.0, 12.0), (40.0, 0.72): (14.0, 20.0)} for edge in ("rise", "fall")}
        groups.append(characterise.Group(arc, [10.0, 40.0], [0.72, 5.76], found if points else {}))
    return groups


def _characteriser(failing=None):
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.runner = ChargeRuns(failing)
    return characteriser


def _measured(failing=None, points=True):
    characteriser = _characteriser(failing)
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0)
    found = characteriser._capacitance(setup, nand2(), _groups(points), 1.0, 46.08)
    return found, characteriser.runner.labels, characteriser.runner.windows


# rise and fall of one pin

def test_charge_runs_give_rise_and_fall_in_that_order():
    found, labels, _ = _measured()
    assert labels == ["NAND2xp33_ASAP7_75t_L pin A capacitance", "NAND2xp33_ASAP7_75t_L pin B capacitance"]
    for pin in ("A", "B"):
        assert found[pin] == pytest.approx(CAPACITANCE[pin], rel=1e-12)


def test_base_writer_keeps_rise_and_fall_apart():
    found, _, _ = _measured()
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {}, found, [])
    cell = write._cell(None, result, {}, set())
    for pin in ("A", "B"):
        rise, fall = CAPACITANCE[pin]
        written = cell.group("pin", pin)
        assert written.number("rise_capacitance") == pytest.approx(rise)
        assert written.number("fall_capacitance") == pytest.approx(fall)
        assert written.number("capacitance") == pytest.approx(max(rise, fall))


# window of the charge runs

PILOT_WINDOW = 200.0 * (1 + 5.76 / 5)


def test_charge_runs_need_no_arc_results():
    found, _, windows = _measured(points=False)
    assert found == {pin: pytest.approx(CAPACITANCE[pin], rel=1e-12) for pin in CAPACITANCE}
    assert windows == [("A", pytest.approx(PILOT_WINDOW)), ("B", pytest.approx(PILOT_WINDOW))]


def test_charge_run_drives_the_smallest_load_and_waits_as_long_as_the_largest_needs():
    # a stretch of 2 and a strong cell's grid, whose 5.76 fF counts as an eighth of that
    characteriser = _characteriser()
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0)
    characteriser._capacitance(setup, nand2(), _groups(), 2.0, 368.64)
    jobs = characteriser.runner.jobs
    assert all("cload out 0 0.72f\n" in job.deck for job in jobs)
    assert [window(job.deck) for job in jobs] == pytest.approx([200.0 * 2.0 * (1 + 5.76 / 8 / 5)] * 2)


def test_unsettled_charge_run_is_run_again_with_twice_the_window():
    found, _, windows = _measured({"A": ["charge of the rise window not settled by its half"] * 2})
    assert windows == [("A", pytest.approx(PILOT_WINDOW)), ("B", pytest.approx(PILOT_WINDOW)),
                       ("A", pytest.approx(2 * PILOT_WINDOW)), ("A", pytest.approx(4 * PILOT_WINDOW))]
    assert found["A"] == pytest.approx(CAPACITANCE["A"], rel=1e-12)


def test_charge_run_that_never_settles_fails():
    reasons = ["output not settled before the fall window ends (0.3 V)"] * (measure.RETRIES + 1)
    with pytest.raises(RunError, match=re.escape(f"NAND2xp33_ASAP7_75t_L pin B capacitance: {reasons[0]} after "
                                                 f"{measure.RETRIES} retries with a longer window (deck and log in")):
        _measured({"B": reasons})


def test_charge_run_that_ngspice_fails_is_not_run_again():
    reason = 'ngspice exited 1, last error "doAnalyses: TRAN: Timestep too small"'
    with pytest.raises(RunError, match=re.escape(f"pin A capacitance: {reason} (deck and log in failed.log)")):
        _measured({"A": [reason]})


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
