import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply.cells import characterise, logic, measure, write
from shallowsupply.cells.characterise import CellResult, Characteriser
from shallowsupply.cells.measure import Setup
from shallowsupply.liberty.parser import Group
from shallowsupply.spice.runner import Failure, RunError

import edges
from netlists import nand2

VDD = 0.7

# levels (V) of the pin: at the start, at its rising crossing, at the start of the fall window and at its falling
# crossing, so that it has moved 0.34 V by either crossing
LEVELS = {"pstart": 0.01, "prise": 0.35, "ptop": 0.69, "pfall": 0.35}

# charge (C) to each crossing and over each whole window, A drawing more on its falling swing and B on its rising one
CHARGES = {"A": {"qrise": 0.136e-15, "qfall": -0.204e-15, "wrise": 0.35e-15, "wfall": -0.455e-15},
           "B": {"qrise": 0.187e-15, "qfall": -0.136e-15, "wrise": 0.434e-15, "wfall": -0.315e-15}}

# charge to the crossing over the pin's change by then, and the whole window's charge over the supply (fF)
CAPACITANCE = {"A": (0.4, 0.6), "B": (0.55, 0.4)}
SWING = {"A": (0.5, 0.65), "B": (0.62, 0.45)}

# window (ps) after each edge of the first run, as long as a first pilot waits at the largest load of 5.76 fF
PILOT_WINDOW = 200.0 * (1 + 5.76 / 5)


def answer(pin):
    charges = CHARGES[pin]
    return {"trise": 30e-12, "tfall": 360e-12, "vrise": 0.0, "vfall": VDD, "hrise": charges["wrise"],
            "hfall": charges["wfall"]} | LEVELS | charges


class PinRuns:
    """Stands in for the ngspice runner. Each pin's run answers from CHARGES and LEVELS, with the measures that
    changes gives it for that run, and the job's own check refuses it as ngspice's result would be refused. A
    change that is a string is a failure of ngspice itself."""

    def __init__(self, changes=None):
        self.jobs, self.changes = [], {pin: list(runs) for pin, runs in (changes or {}).items()}

    def run(self, jobs):
        results = []
        for job in jobs:
            self.jobs.append(job)
            pin = job.label.split(" pin ")[1].split()[0]
            change = self.changes[pin].pop(0) if self.changes.get(pin) else {}
            if isinstance(change, str):
                results.append(Failure(job.label, change, Path("failed.log")))
                continue
            result = answer(pin) | change
            assert set(result) == set(job.expect)
            reason = job.check(result)
            results.append(Failure(job.label, reason, Path("failed.log"), True) if reason else result)
        return results


def pwl(deck):
    """Times (s) and levels (V) of the pin's edges, in turn."""
    return [float(value) for value in re.search(r"^vin drive 0 pwl\(([^)]*)\)$", deck, re.MULTILINE).group(1).split()]


def window(deck):
    """Time (ps) from the end of the rising edge to the end of the rise window."""
    end = float(re.search(r"^meas tran vrise find v\(out\) at=(\S+)$", deck, re.MULTILINE).group(1))
    wave = pwl(deck)
    top = next(index for index in range(1, len(wave), 2) if wave[index] == VDD)
    return (end - wave[top - 1]) * 1e12


def _groups(points=True):
    groups = []
    for pin, other in (("A", "B"), ("B", "A")):
        arc = logic.Arc(pin, "Y", "negative_unate", (((other, 1),),))
        found = {(0, edge): {(10.0, 0.72): (8.0, 12.0), (40.0, 0.72): (14.0, 20.0)} for edge in ("rise", "fall")}
        groups.append(characterise.Group(arc, [10.0, 40.0], [0.72, 5.76], found if points else {}))
    return groups


def _characteriser(build, changes=None, flavour="L"):
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.flavour, characteriser.build, characteriser.runner = flavour, Path(build), PinRuns(changes)
    return characteriser


def _measured(build, changes=None, points=True, stretch=1.0, grid_load=46.08, flavour="L", cell=None):
    characteriser = _characteriser(build, changes, flavour)
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0)
    found = characteriser._capacitance(setup, cell or nand2(), _groups(points), stretch, grid_load)
    return found, characteriser.runner.jobs


def _windows(jobs):
    return [(job.label.split(" pin ")[1].split()[0], window(job.deck)) for job in jobs]


# rise and fall of one pin

def test_pin_runs_give_rise_and_fall_in_that_order(tmp_path):
    found, jobs = _measured(tmp_path)
    assert [job.label for job in jobs] == ["NAND2xp33_ASAP7_75t_L pin A capacitance",
                                           "NAND2xp33_ASAP7_75t_L pin B capacitance"]
    assert list(found) == ["A", "B"]
    for pin in ("A", "B"):
        crossing, swing = found[pin]
        assert crossing == pytest.approx(CAPACITANCE[pin], rel=1e-12)
        assert swing == pytest.approx(SWING[pin], rel=1e-12)


def test_capacitance_is_the_charge_to_the_crossing_over_the_pin_change():
    crossing, swing = measure.pin_capacitance(answer("B"), VDD)
    assert crossing == pytest.approx((0.187 / (0.35 - 0.01), 0.136 / (0.69 - 0.35)), rel=1e-12)
    assert swing == pytest.approx((0.434 / VDD, 0.315 / VDD), rel=1e-12)


def test_prepared_cell_keeps_the_driven_figure_as_its_capacitance(tmp_path, small_flow):
    characteriser = Characteriser("L", "TT", tmp_path, 1, progress=False)
    inverter = PinRuns()

    def run(jobs):
        jobs = list(jobs)
        if "truth table" in jobs[0].label:
            return [{name: VDD if name == "o_0_y" else 0.0 for name in job.expect} for job in jobs]
        return inverter.run(jobs)

    characteriser.runner = SimpleNamespace(run=run, run_all=run)
    result = characteriser.prepare("INVx1").result
    assert [job.label for job in inverter.jobs] == ["INVx1_ASAP7_75t_L pin A capacitance"]
    assert result.capacitance == {"A": pytest.approx(CAPACITANCE["A"], rel=1e-12)}
    assert result.swing == {"A": pytest.approx(SWING["A"], rel=1e-12)}


def test_base_writer_keeps_rise_and_fall_apart(tmp_path):
    found, _ = _measured(tmp_path)
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {},
                        {pin: pair[0] for pin, pair in found.items()}, [])
    cell = write._cell(None, result, {}, set())
    for pin in ("A", "B"):
        rise, fall = CAPACITANCE[pin]
        written = cell.group("pin", pin)
        assert written.number("rise_capacitance") == pytest.approx(rise)
        assert written.number("fall_capacitance") == pytest.approx(fall)
        assert written.number("capacitance") == pytest.approx(max(rise, fall))


def test_report_puts_the_full_swing_beside_the_driven_capacitance():
    header = SimpleNamespace(vdd=VDD, temp=25.0, thresholds=measure.Thresholds())
    characteriser = SimpleNamespace(flavour="L", corner="TT", header=header, runner=SimpleNamespace(made=2, hits=0))
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {}, CAPACITANCE, [], SWING)
    lines = write.report(characteriser, [result]).splitlines()
    heading = "| cell | pin | rise capacitance (fF) | fall capacitance (fF) | rise, full swing (fF) | fall, full swing (fF) |"
    assert heading in lines
    assert "| NAND2xp33_ASAP7_75t_L | A | 0.4000 | 0.6000 | 0.5000 | 0.6500 |" in lines
    assert "| NAND2xp33_ASAP7_75t_L | B | 0.5500 | 0.4000 | 0.6200 | 0.4500 |" in lines


# the ramp and the deck

@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_pin_is_ramped_by_an_ideal_source_with_no_driver_cell(tmp_path, flavour):
    cell = dataclasses.replace(nand2(), name=f"NAND2xp33_ASAP7_75t_{flavour}", flavour=flavour)
    _, jobs = _measured(tmp_path, flavour=flavour, cell=cell)
    for job in jobs:
        assert job.deck.count(".include ") == 2
        assert "\n.include cell.sp\n" in job.deck
        assert "\nxd " not in job.deck
        assert job.deck.splitlines()[0].endswith(", edge of 20 ps")
        assert job.inputs == ()


@pytest.mark.parametrize("stretch", [1.0, 2.0])
def test_deck_drives_the_pin_through_a_zero_volt_source_at_the_middle_of_the_slew_index(tmp_path, stretch):
    # the first arc's index runs from 10 to 40 ps, whose geometric middle is 20 ps between 10 and 90%; the index
    # is the supply's own, so the stretch lengthens only the window
    _, jobs = _measured(tmp_path, stretch=stretch)
    edge = edges.duration(20e-12)
    fall_at = measure.START + edge + PILOT_WINDOW * stretch * 1e-12
    rise = [float(value) for value in edges.edge(20, 0.0, VDD, 1).replace("p ", "e-12 ").split()]
    fall = [float(value) for value in edges.edge(20, VDD, 0.0, fall_at * 1e12,
                                              pairs=False).replace("p ", "e-12 ").split()]
    for job, sides in zip(jobs, ("pin hi", "hi pin")):
        assert pwl(job.deck) == pytest.approx(rise + fall, rel=1e-5, abs=1e-18)
        assert "\nvpin drive pin 0\n" in job.deck
        assert f"\nx0 {sides} out vdd vss NAND2xp33_ASAP7_75t_L\n" in job.deck
        assert "\ncload out 0 0.72f\n" in job.deck


# window of the pin runs

def test_pin_runs_need_no_arc_results(tmp_path):
    found, jobs = _measured(tmp_path, points=False)
    assert {pin: pair[0] for pin, pair in found.items()} == {pin: pytest.approx(CAPACITANCE[pin], rel=1e-12)
                                                             for pin in CAPACITANCE}
    assert _windows(jobs) == [("A", pytest.approx(PILOT_WINDOW)), ("B", pytest.approx(PILOT_WINDOW))]


def test_pin_run_drives_the_smallest_load_and_waits_as_long_as_the_largest_needs(tmp_path):
    # a stretch of 2 and a strong cell's grid, whose 5.76 fF counts as an eighth of that
    _, jobs = _measured(tmp_path, stretch=2.0, grid_load=368.64)
    assert all("cload out 0 0.72f\n" in job.deck for job in jobs)
    assert [window(job.deck) for job in jobs] == pytest.approx([200.0 * 2.0 * (1 + 5.76 / 8 / 5)] * 2)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_unsettled_pin_run_is_run_again_with_twice_the_window(tmp_path, edge):
    unsettled = {f"h{edge}": CHARGES["A"][f"w{edge}"] * 0.98}
    found, jobs = _measured(tmp_path, {"A": [unsettled] * 2})
    assert _windows(jobs) == [("A", pytest.approx(PILOT_WINDOW)), ("B", pytest.approx(PILOT_WINDOW)),
                              ("A", pytest.approx(2 * PILOT_WINDOW)), ("A", pytest.approx(4 * PILOT_WINDOW))]
    assert found["A"] == (pytest.approx(CAPACITANCE["A"], rel=1e-12), pytest.approx(SWING["A"], rel=1e-12))


def test_pin_run_that_never_settles_fails(tmp_path):
    reason = "output not settled before the fall window ends (0.3 V)"
    with pytest.raises(RunError, match=re.escape(f"NAND2xp33_ASAP7_75t_L pin B capacitance: {reason} after "
                                                 f"{measure.RETRIES} retries with a longer window (deck and log in")):
        _measured(tmp_path, {"B": [{"vfall": 0.3}] * (measure.RETRIES + 1)})


def test_pin_run_that_ngspice_fails_is_not_run_again(tmp_path):
    reason = 'ngspice exited 1, last error "doAnalyses: TRAN: Timestep too small"'
    with pytest.raises(RunError, match=re.escape(f"pin A capacitance: {reason} (deck and log in failed.log)")):
        _measured(tmp_path, {"A": [reason]})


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


# side-state record

def test_side_states_name_the_state_that_set_most_entries_on_the_grid():
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 0),), (("B", 1),)))
    grid = [(10.0, 0.72), (10.0, 5.76), (40.0, 0.72), (40.0, 5.76)]

    # state 2 is slower at three grid points on the rising edge and at one on the falling edge; the midpoint,
    # off the grid, is slower in state 1 and must not count
    slow = {"rise": {(10.0, 5.76), (40.0, 0.72), (40.0, 5.76)}, "fall": {(40.0, 5.76)}}
    points = {}
    for state in (0, 1):
        for edge in ("rise", "fall"):
            found = {point: (20.0 if (state == 1) == (point in slow[edge]) else 10.0, 5.0) for point in grid}
            found[(25.0, 3.24)] = (30.0 if state == 0 else 10.0, 5.0)
            points[(state, edge)] = found
    group = characterise.Group(arc, [10.0, 40.0], [0.72, 5.76], points)
    characteriser = Characteriser.__new__(Characteriser)
    characteriser.flavour, characteriser.corner = "L", "TT"
    characteriser.header = type("Header", (), {"vdd": VDD})()
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {}, {}, [group])
    record = write.side_states(characteriser, [result])
    (arc_record,) = record["cells"]["NAND2xp33_ASAP7_75t_L"]
    assert arc_record["states"] == [[["B", 0]], [["B", 1]]]
    assert arc_record["tables"]["rise"] == {"state": 1, "entries": [1, 3], "fastest": 0, "fastest_entries": [3, 1]}
    assert arc_record["tables"]["fall"] == {"state": 0, "entries": [3, 1], "fastest": 1, "fastest_entries": [1, 3]}


def test_fastest_state_counts_the_least_delay_in_both_orders():
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 0),), (("B", 1),), (("B", 2),)))
    grid = [(10.0, 0.72), (10.0, 5.76), (40.0, 0.72)]
    delays = {0: [30.0, 12.0, 30.0], 1: [20.0, 11.0, 25.0], 2: [25.0, 13.0, 22.0]}
    for order in ((0, 1, 2), (2, 1, 0)):
        points = {(slot, edge): {point: (delays[state][k], 1.0) for k, point in enumerate(grid)}
                  for slot, state in enumerate(order) for edge in ("rise", "fall")}
        group = characterise.Group(arc, [10.0, 40.0], [0.72, 5.76], points)
        counts = write.fastest_counts(group, "rise", grid)
        assert counts == [2 if order[slot] == 1 else 1 if order[slot] == 2 else 0 for slot in range(3)]
        assert write.most(counts) == order.index(1)
    assert write.most([2, 2, 1]) == 0
