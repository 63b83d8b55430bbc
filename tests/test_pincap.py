import subprocess
from pathlib import Path

import pytest

from shallowsupply import kit
from shallowsupply.cells import measure, waveform
from shallowsupply.spice import netlist, runner

import edges

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases" / "cells"

# the product steps at a twentieth of the driver's ramp, which reads up to 0.4% high, so a factor of 2 falls well
# outside. A closed swing returns its charge, so the rise and fall figures agree and cannot tell a swapped edge
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("pincap")
    cells = {base: netlist.cell("L", base) for base in ("INVx1", "NAND2xp33")}
    return build, {base: (cell, netlist.write(cell, build).resolve()) for base, cell in cells.items()}


def _product(build, cells, base, pin, state):
    cell, path = cells[base]
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path),
                          inputs=(kit.model_card("TT"), kit.osdi(), path), vdd=0.7, temp=25,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", 0.7))
    job = measure.pincap_job(setup, cell, pin, state, 0.72, 40e-12, 300e-12)
    return measure.full_swing(runner.Runner(build, 1, progress=False).run_all([job])[0], 0.7)


def _second(build, cells, base, name):
    deck = (CASES / name).read_text()
    for field, path in (("{model}", kit.model_card("TT")), ("{netlist}", cells[base][1])):
        deck = deck.replace(field, str(path))
    deck = deck.replace("{edge}", edges.edge(40, 0.0, 0.7, 10) + " " + edges.edge(40, 0.7, 0.0, 360, pairs=False))
    folder = build / name.removesuffix(".sp")
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi()}\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = runner.parse(run.stdout)
    assert run.returncode == 0 and {"s_rise", "s_fall"} <= set(found), run.stdout + run.stderr
    return found["s_rise"], found["s_fall"]


def _compare(label, product, second):
    for edge, value, other in zip(("rise", "fall"), product, second):
        print(f"{label} full swing {edge}: product {value:.4f} fF, second deck {other:.4f} fF")
    assert product == pytest.approx(second, rel=TOLERANCE)


def test_inverter_pin_against_a_second_deck(written):
    build, cells = written
    product = _product(build, cells, "INVx1", "A", ())
    second = _second(build, cells, "INVx1", "inv_pincap.sp")
    _compare("INVx1 A", product, second)
    assert all(0.4 < value < 0.8 for value in second)


def test_nand2_pin_b_against_a_second_deck(written):
    build, cells = written
    product = _product(build, cells, "NAND2xp33", "B", (("A", 1),))
    second = _second(build, cells, "NAND2xp33", "nand2_b_pincap.sp")
    _compare("NAND2xp33 B", product, second)
    assert all(0.2 < value < 0.6 for value in second)


def test_nor3_pins_converge_from_the_switch_levels(tmp_path):
    # without nodesets the operating point of pin A lands near 1e17 V and the transient stalls
    spice = netlist.cell("L", "NOR3xp33")
    path = netlist.write(spice, tmp_path).resolve()
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path),
                          inputs=(kit.model_card("TT"), kit.osdi(), path), vdd=0.7, temp=25,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", 0.7))
    jobs = [measure.pincap_job(setup, spice, pin, tuple((other, 0) for other in spice.inputs if other != pin),
                               0.72, 40e-12, 460e-12) for pin in spice.inputs]
    for pin, result in zip(spice.inputs, runner.Runner(tmp_path, 1, progress=False).run_all(jobs)):
        swing = measure.full_swing(result, 0.7)
        assert all(0.2 < value < 1.0 for value in swing), (pin, swing)
