import dataclasses
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply.cells import characterise, logic, measure, waveform, write
from shallowsupply.cells.characterise import CellResult, CharacteriseError, Characteriser
from shallowsupply.cells.measure import Setup
from shallowsupply.liberty.parser import Group
from shallowsupply.spice.runner import Failure, RunError

import edges
from netlists import nand2

VDD = 0.7

# load (fF) of each pin on the reference driver and its charge over a full swing over the supply (fF), rise and
# fall, A the larger on its falling edge and B on its rising one
LOAD = {"A": (0.45, 0.6), "B": (0.58, 0.42)}
SWING = {"A": (0.5, 0.65), "B": (0.62, 0.45)}

# charge (C) over each whole window
CHARGES = {"A": {"wrise": 0.35e-15, "wfall": -0.455e-15}, "B": {"wrise": 0.434e-15, "wfall": -0.315e-15}}

# delay-threshold crossing (s) of a driver output, affine in its load: offset and slope per fF of each edge
CROSSINGS = {"f": (12e-12, 2.0e-12), "r": (345e-12, 2.6e-12)}

# window (ps) after each edge of the first charge run, as long as a first pilot waits at the largest load of 5.76 fF
PILOT_WINDOW = 200.0 * (1 + 5.76 / 5)

# window (ps) of the first load run, as long as a first pilot waits at the pin's largest capacitor, 1.5 times the
# full swing of its four copies: 6 * 0.65 = 3.9 fF for A and 6 * 0.62 = 3.72 fF for B
LOAD_WINDOW = {"A": 200.0 * (1 + 3.9 / 5), "B": 200.0 * (1 + 3.72 / 5)}

# nodes whose levels a load run reads at the end of each window
NODES = [f"out{index}" for index in range(measure.COPIES)] + ["pin"] + [f"c{index}" for index in range(measure.STEPS + 1)]


def crossing(edge, load):
    offset, slope = CROSSINGS[edge]
    return offset + slope * load


def capacitances(pin):
    """Capacitors (fF) of a pin's load run, from the larger edge of its full-swing charge."""
    return measure.capacitors(max(SWING[pin]))


def load_answer(pin, values=None):
    """Measures of a pin's load run on the capacitors values (fF)."""
    values = capacitances(pin) if values is None else values
    result = {}
    for edge, value in zip(("r", "f"), LOAD[pin]):
        result[f"{edge}0"] = crossing(edge, measure.COPIES * value)
        for index, capacitor in enumerate(values):
            result[f"{edge}{index + 1}"] = crossing(edge, capacitor)
    for node in NODES:
        result |= {f"vf_{node}": 0.0, f"vr_{node}": VDD}
    return result


def charge_answer(pin):
    charges = CHARGES[pin]
    return {"vrise": 0.0, "vfall": VDD, "hrise": charges["wrise"], "hfall": charges["wfall"]} | charges


def deck_capacitors(deck):
    return [float(value) for value in re.findall(r"^cc\d+ c\d+ 0 (\S+)f$", deck, re.MULTILINE)]


class PinRuns:
    """Stands in for the ngspice runner. A pin's charge run answers from CHARGES and its load run from LOAD through
    CROSSINGS, on the capacitors of the full swing that the pin's last charge run gave. changes gives the measures
    of each run in turn, keyed by pin and run (("A", "load")), and the job's own check refuses them as it would
    refuse ngspice's result. A change that is a string is a failure of ngspice itself. The labels of every call
    are kept in calls."""

    def __init__(self, changes=None):
        self.jobs, self.calls, self.swings = [], [], {}
        self.changes = {key: list(runs) for key, runs in (changes or {}).items()}

    def run(self, jobs):
        results = []
        self.calls.append([job.label for job in jobs])
        for job in jobs:
            self.jobs.append(job)
            pin, kind = job.label.split(" pin ")[1].split()
            change = self.changes[(pin, kind)].pop(0) if self.changes.get((pin, kind)) else {}
            if isinstance(change, str):
                results.append(Failure(job.label, change, Path("failed.log")))
                continue
            if kind == "charge":
                result = charge_answer(pin) | change
                self.swings[pin] = measure.full_swing(result, VDD)
            else:
                result = load_answer(pin, measure.capacitors(max(self.swings[pin]))) | change
            assert set(result) == set(job.expect)
            reason = job.check(result)
            results.append(Failure(job.label, reason, Path("failed.log"), True) if reason else result)
        return results


def pwl(deck):
    """Times (s) and levels (V) of the input source's edges, in turn."""
    return [float(value) for value in
            re.search(r"^vin (?:drive|in) 0 pwl\(([^)]*)\)$", deck, re.MULTILINE).group(1).split()]


def window(deck):
    """Time (ps) from the end of the input's rising edge to the end of the first window."""
    end = float(re.search(r"^meas tran (?:vrise find v\(out\)|vf_out0 find v\(out0\)) at=(\S+)$", deck,
                          re.MULTILINE).group(1))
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
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(),
                  shape=waveform.shape_for("L", VDD))
    found = characteriser._capacitance(setup, cell or nand2(), _groups(points), stretch, grid_load)
    return found, characteriser.runner.jobs


def _windows(jobs):
    return [tuple(job.label.split(" pin ")[1].split()) + (window(job.deck),) for job in jobs]


def first_window(pin, kind, stretch=1.0):
    """Window (ps) of a pin's first charge or load run."""
    return stretch * (PILOT_WINDOW if kind == "charge" else LOAD_WINDOW[pin])


def _expected(*runs):
    """Pin, run and window (ps) of each job, from (pin, run, share of that run's first window)."""
    return [(pin, kind, pytest.approx(share * first_window(pin, kind))) for pin, kind, share in runs]


FIRST = [("A", "charge", 1), ("B", "charge", 1), ("A", "load", 1), ("B", "load", 1)]


# rise and fall of one pin

def test_charge_runs_of_every_pin_come_before_its_load_runs(tmp_path):
    found, jobs = _measured(tmp_path)
    assert [job.label for job in jobs] == [f"NAND2xp33_ASAP7_75t_L pin {pin} {kind}"
                                           for kind in ("charge", "load") for pin in ("A", "B")]
    assert list(found) == ["A", "B"]
    for pin in ("A", "B"):
        load, swing = found[pin]
        assert load == pytest.approx(LOAD[pin], rel=1e-12)
        assert swing == pytest.approx(SWING[pin], rel=1e-12)


def test_charge_and_load_runs_go_to_the_runner_in_one_call_each(tmp_path):
    characteriser = _characteriser(tmp_path)
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(),
                  shape=waveform.shape_for("L", VDD))
    characteriser._capacitance(setup, nand2(), _groups(), 1.0, 46.08)
    assert [[label.split(" pin ")[1] for label in call] for call in characteriser.runner.calls] == [
        ["A charge", "B charge"], ["A load", "B load"]]


def test_load_run_capacitors_come_from_the_larger_edge_of_the_full_swing(tmp_path):
    # A swings more on its falling edge and B on its rising one
    _, jobs = _measured(tmp_path)
    for job, pin in zip(jobs[2:], ("A", "B")):
        assert deck_capacitors(job.deck) == pytest.approx(measure.capacitors(max(SWING[pin])), rel=1e-8)
    assert deck_capacitors(jobs[2].deck)[-1] == pytest.approx(1.5 * 4 * 0.65, rel=1e-8)
    assert deck_capacitors(jobs[3].deck)[0] == pytest.approx(0.3 * 4 * 0.62, rel=1e-8)


def test_load_is_read_off_the_capacitors_and_swing_is_the_charge_over_the_supply():
    # four copies of B cross with the capacitors at 2.32 fF rising and 1.68 fF falling
    assert measure.pin_load(load_answer("B"), capacitances("B")) == pytest.approx((2.32 / 4, 1.68 / 4), rel=1e-12)
    assert measure.full_swing(charge_answer("B"), VDD) == pytest.approx((0.434 / VDD, 0.315 / VDD), rel=1e-12)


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
    assert [job.label for job in inverter.jobs] == ["INVx1_ASAP7_75t_L pin A charge", "INVx1_ASAP7_75t_L pin A load"]
    assert result.capacitance == {"A": pytest.approx(LOAD["A"], rel=1e-12)}
    assert result.swing == {"A": pytest.approx(SWING["A"], rel=1e-12)}


def test_base_writer_keeps_rise_and_fall_apart(tmp_path):
    found, _ = _measured(tmp_path)
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {},
                        {pin: pair[0] for pin, pair in found.items()}, [])
    cell = write._cell(None, result, {}, set())
    for pin in ("A", "B"):
        rise, fall = LOAD[pin]
        written = cell.group("pin", pin)
        assert written.number("rise_capacitance") == pytest.approx(rise)
        assert written.number("fall_capacitance") == pytest.approx(fall)
        assert written.number("capacitance") == pytest.approx(max(rise, fall))


def test_report_puts_the_full_swing_beside_the_load_on_the_reference_driver():
    header = SimpleNamespace(vdd=VDD, temp=25.0, thresholds=measure.Thresholds())
    characteriser = SimpleNamespace(flavour="L", corner="TT", header=header, runner=SimpleNamespace(made=2, hits=0))
    result = CellResult("NAND2xp33_ASAP7_75t_L", "NAND2xp33", 0.1, ["A", "B"], {}, LOAD, [], SWING)
    lines = write.report(characteriser, [result]).splitlines()
    text = ("Pin capacitance is the load that four copies of the pin, their outputs open, put on an INVx1 whose input "
            "is the driver waveform at the geometric middle of the first arc's slew index: the capacitor that gives "
            "that INVx1 the same delay, over four. The charge over a full swing stands beside it.")
    heading = "| cell | pin | rise capacitance (fF) | fall capacitance (fF) | rise, full swing (fF) | fall, full swing (fF) |"
    assert lines[lines.index(text) + 2] == heading
    assert "| NAND2xp33_ASAP7_75t_L | A | 0.4500 | 0.6000 | 0.5000 | 0.6500 |" in lines
    assert "| NAND2xp33_ASAP7_75t_L | B | 0.5800 | 0.4200 | 0.6200 | 0.4500 |" in lines


# the ramp and the decks

@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_charge_run_ramps_the_pin_from_an_ideal_source(tmp_path, flavour):
    cell = dataclasses.replace(nand2(), name=f"NAND2xp33_ASAP7_75t_{flavour}", flavour=flavour)
    _, jobs = _measured(tmp_path, flavour=flavour, cell=cell)
    for job in jobs[:2]:
        assert job.deck.count(".include ") == 2
        assert "\n.include cell.sp\n" in job.deck
        assert "\nxd" not in job.deck
        assert job.deck.splitlines()[0].endswith(", edge of 20 ps")
        assert job.inputs == ()


@pytest.mark.parametrize("flavour", ["L", "SL"])
def test_load_run_drives_the_pin_and_each_capacitor_from_an_inverter_of_the_flavour(tmp_path, flavour):
    cell = dataclasses.replace(nand2(), name=f"NAND2xp33_ASAP7_75t_{flavour}", flavour=flavour)
    _, jobs = _measured(tmp_path, flavour=flavour, cell=cell)
    driver = f"INVx1_ASAP7_75t_{flavour}"
    path = (tmp_path / "netlists" / flavour / f"{driver}.sp").resolve()
    for job, pin in zip(jobs[2:], ("A", "B")):
        assert job.deck.count(".include ") == 3
        assert f"\n.include cell.sp\n.include {path}\n" in job.deck
        assert job.inputs == (path,)
        title = job.deck.splitlines()[0]
        assert f": {driver} drives 4 copies," in title and title.endswith(", edge of 20 ps")
        assert f"\nxd0 vss vdd in pin {driver}\n" in job.deck
        for index, capacitor in enumerate(capacitances(pin)):
            assert f"\nxd{index + 1} vss vdd in c{index} {driver}\n" in job.deck
            assert f"\ncc{index} c{index} 0 {capacitor:.9g}f\n" in job.deck
        assert f"\nxd{measure.STEPS + 2} " not in job.deck and f"\ncc{measure.STEPS + 1} " not in job.deck


@pytest.mark.parametrize("stretch", [1.0, 2.0])
def test_decks_drive_the_pin_at_the_middle_of_the_slew_index(tmp_path, stretch):
    # the first arc's index runs from 10 to 40 ps, whose geometric middle is 20 ps between 10 and 90%; the index
    # is the supply's own, so the stretch lengthens only the window
    _, jobs = _measured(tmp_path, stretch=stretch)
    edge = edges.duration(20e-12)
    rise = [float(value) for value in edges.edge(20, 0.0, VDD, 1).replace("p ", "e-12 ").split()]
    seconds = {}
    for job in jobs:
        pin, kind = job.label.split(" pin ")[1].split()
        seconds[pin, kind] = measure.START + edge + first_window(pin, kind, stretch) * 1e-12
        fall = [float(value) for value in edges.edge(20, VDD, 0.0, seconds[pin, kind] * 1e12,
                                                  pairs=False).replace("p ", "e-12 ").split()]
        assert pwl(job.deck) == pytest.approx(rise + fall, rel=1e-5, abs=1e-18)

    # the charge run ramps the pin itself through a zero-volt source
    for job, sides in zip(jobs[:2], ("pin hi", "hi pin")):
        assert "\nvpin drive pin 0\n" in job.deck
        assert f"\nx0 {sides} out vdd vss NAND2xp33_ASAP7_75t_L\n" in job.deck
        assert "\ncload out 0 0.72f\n" in job.deck

    # the load run's driver inverts, so the pin falls first and rises from the input's second edge on
    for job, pin, sides in zip(jobs[2:], ("A", "B"), ("pin hi", "hi pin")):
        for index in range(measure.COPIES):
            assert f"\nx{index} {sides} out{index} vdd vss NAND2xp33_ASAP7_75t_L\n" in job.deck
        assert "cload" not in job.deck and "\nx4 " not in job.deck
        assert "\nmeas tran f0 when v(pin)=0.35 fall=1\n" in job.deck
        rising = re.search(r"^meas tran r0 when v\(pin\)=0.35 rise=1 td=(\S+)$", job.deck, re.MULTILINE)
        assert float(rising.group(1)) == pytest.approx(seconds[pin, "load"], rel=1e-6)


# window of the pin runs

def test_pin_runs_need_no_arc_results(tmp_path):
    found, jobs = _measured(tmp_path, points=False)
    assert {pin: pair[0] for pin, pair in found.items()} == {pin: pytest.approx(LOAD[pin], rel=1e-12) for pin in LOAD}
    assert _windows(jobs) == _expected(*FIRST)


def test_pin_run_drives_the_smallest_load_and_waits_as_long_as_the_largest_needs(tmp_path):
    # a stretch of 2 and a strong cell's grid, whose 5.76 fF counts as an eighth of that in the charge runs; the
    # load runs count their largest capacitor in full, 3.9 fF for A and 3.72 fF for B, whatever the grid
    _, jobs = _measured(tmp_path, stretch=2.0, grid_load=368.64)
    assert all("\ncload out 0 0.72f\n" in job.deck for job in jobs[:2])
    charge, load = 200.0 * 2.0 * (1 + 5.76 / 8 / 5), [200.0 * 2.0 * (1 + 3.9 / 5), 200.0 * 2.0 * (1 + 3.72 / 5)]
    assert [window(job.deck) for job in jobs] == pytest.approx([charge, charge] + load)


def test_load_run_window_follows_the_largest_capacitor(tmp_path):
    # a charge of 0.651 fC on B's rising edge, 0.93 fF over the supply, gives it capacitors up to
    # 1.5 * 4 * 0.93 = 5.58 fF
    found, jobs = _measured(tmp_path, {("B", "charge"): [{"wrise": 0.651e-15, "hrise": 0.651e-15}]})
    assert deck_capacitors(jobs[3].deck)[-1] == pytest.approx(5.58, rel=1e-8)
    assert window(jobs[2].deck) == pytest.approx(356.0)
    assert window(jobs[3].deck) == pytest.approx(200.0 * (1 + 5.58 / 5))
    assert found["B"] == (pytest.approx(LOAD["B"], rel=1e-12), pytest.approx((0.93, 0.45), rel=1e-12))


@pytest.mark.parametrize("change", [{"hrise": CHARGES["A"]["wrise"] * 0.98}, {"hfall": CHARGES["A"]["wfall"] * 0.98},
                                    {"vfall": 0.3}], ids=["charge-rise", "charge-fall", "output"])
def test_unsettled_charge_run_is_run_again_with_twice_the_window_before_any_load_run(tmp_path, change):
    found, jobs = _measured(tmp_path, {("A", "charge"): [change] * 2})
    assert _windows(jobs) == _expected(("A", "charge", 1), ("B", "charge", 1), ("A", "charge", 2),
                                       ("A", "charge", 4), ("A", "load", 1), ("B", "load", 1))
    assert found["A"] == (pytest.approx(LOAD["A"], rel=1e-12), pytest.approx(SWING["A"], rel=1e-12))


@pytest.mark.parametrize("change", [{"vf_out2": 0.3}, {"vr_out0": 0.3}, {"vf_pin": 0.3}, {f"vr_c{measure.STEPS}": 0.3}],
                         ids=["copy-fall", "copy-rise", "pin", "capacitor"])
def test_unsettled_load_run_is_run_again_with_twice_the_window(tmp_path, change):
    # the load runs start from their own largest capacitor, whatever the charge runs needed
    found, jobs = _measured(tmp_path, {("A", "charge"): [{"vfall": 0.3}], ("A", "load"): [change] * 2})
    assert _windows(jobs) == _expected(("A", "charge", 1), ("B", "charge", 1), ("A", "charge", 2), ("A", "load", 1),
                                       ("B", "load", 1), ("A", "load", 2), ("A", "load", 4))
    assert found["A"] == (pytest.approx(LOAD["A"], rel=1e-12), pytest.approx(SWING["A"], rel=1e-12))


def test_each_pin_doubles_its_own_window_in_both_stages(tmp_path):
    # at a stretch of 2 on a strong cell's grid the charge runs start at 400 ps * (1 + 0.72 / 5) = 457.6 ps, and the
    # load runs at 400 ps * (1 + 3.9 / 5) = 712 ps for A and 400 ps * (1 + 3.72 / 5) = 697.6 ps for B
    changes = {("A", "charge"): [{"vfall": 0.3}] * 2, ("A", "load"): [{"vr_pin": 0.3}],
               ("B", "load"): [{"vf_out3": 0.3}] * 2}
    found, jobs = _measured(tmp_path, changes, stretch=2.0, grid_load=368.64)
    assert _windows(jobs) == [("A", "charge", pytest.approx(457.6)), ("B", "charge", pytest.approx(457.6)),
                              ("A", "charge", pytest.approx(915.2)), ("A", "charge", pytest.approx(1830.4)),
                              ("A", "load", pytest.approx(712.0)), ("B", "load", pytest.approx(697.6)),
                              ("A", "load", pytest.approx(1424.0)), ("B", "load", pytest.approx(1395.2)),
                              ("B", "load", pytest.approx(2790.4))]
    assert {pin: pair[0] for pin, pair in found.items()} == {pin: pytest.approx(LOAD[pin], rel=1e-12) for pin in LOAD}


@pytest.mark.parametrize("kind, change, reason", [
    ("charge", {"vfall": 0.3}, "output not settled before the fall window ends (0.3 V)"),
    ("load", {"vr_out1": 0.3}, "node out1 not settled before its window ends (0.3 V)"),
    ("load", {"vf_c7": 0.3}, "node c7 not settled before its window ends (0.3 V)")])
def test_pin_run_that_never_settles_fails(tmp_path, kind, change, reason):
    with pytest.raises(RunError, match=re.escape(f"NAND2xp33_ASAP7_75t_L pin B {kind}: {reason} after "
                                                 f"{measure.RETRIES} retries with a longer window (deck and log in")):
        _measured(tmp_path, {("B", kind): [change] * (measure.RETRIES + 1)})


def test_charge_run_that_never_settles_stops_before_any_load_run(tmp_path):
    characteriser = _characteriser(tmp_path, {("B", "charge"): [{"vfall": 0.3}] * (measure.RETRIES + 1)})
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(),
                  shape=waveform.shape_for("L", VDD))
    with pytest.raises(RunError):
        characteriser._capacitance(setup, nand2(), _groups(), 1.0, 46.08)
    assert {job.label.split(" pin ")[1] for job in characteriser.runner.jobs} == {"A charge", "B charge"}


@pytest.mark.parametrize("kind", ["load", "charge"])
def test_pin_run_that_ngspice_fails_is_not_run_again(tmp_path, kind):
    reason = 'ngspice exited 1, last error "doAnalyses: TRAN: Timestep too small"'
    with pytest.raises(RunError, match=re.escape(f"pin A {kind}: {reason} (deck and log in failed.log)")):
        _measured(tmp_path, {("A", kind): [reason]})


@pytest.mark.parametrize("kind, unsettled", [("charge", {"vfall": 0.3}), ("load", {"vf_out0": 0.3})])
def test_ngspice_failure_beside_an_unsettled_run_is_not_run_again(tmp_path, kind, unsettled):
    reason = 'ngspice exited 1, last error "doAnalyses: TRAN: Timestep too small"'
    characteriser = _characteriser(tmp_path, {("A", kind): [unsettled], ("B", kind): [reason]})
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(),
                  shape=waveform.shape_for("L", VDD))
    with pytest.raises(RunError, match=re.escape(f"pin B {kind}: {reason} (deck and log in failed.log)")):
        characteriser._capacitance(setup, nand2(), _groups(), 1.0, 46.08)
    assert _windows(characteriser.runner.jobs)[-2:] == _expected(("A", kind, 1), ("B", kind, 1))


@pytest.mark.parametrize("change, message", [
    ({"r0": crossing("r", 2 * capacitances("B")[-1])},
     "pin B: the pin copies load the driver beyond the capacitors of 0.744 to 3.72 fF"),
    ({"f0": crossing("f", 0.99 * capacitances("B")[0])},
     "pin B: the pin copies load the driver beyond the capacitors of 0.744 to 3.72 fF"),
    ({"f5": crossing("f", capacitances("B")[2])},
     "pin B: the reference driver's crossings do not rise with its capacitor")])
def test_load_off_the_capacitors_fails_with_cell_and_pin(tmp_path, change, message):
    with pytest.raises(CharacteriseError, match=re.escape(f"NAND2xp33_ASAP7_75t_L {message}")):
        _measured(tmp_path, {("B", "load"): [change]})


def test_pin_with_no_full_swing_charge_fails_before_any_load_run(tmp_path):
    empty = {"wrise": 0.0, "wfall": 0.0, "hrise": 0.0, "hfall": 0.0}
    characteriser = _characteriser(tmp_path, {("B", "charge"): [empty]})
    setup = Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(),
                  shape=waveform.shape_for("L", VDD))
    with pytest.raises(CharacteriseError, match="NAND2xp33_ASAP7_75t_L pin B: no charge over a full swing"):
        characteriser._capacitance(setup, nand2(), _groups(), 1.0, 46.08)
    assert not [job for job in characteriser.runner.jobs if job.label.endswith("load")]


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
