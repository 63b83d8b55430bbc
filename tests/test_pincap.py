import subprocess
from pathlib import Path

import pytest

from shallowsupply import kit
from shallowsupply.cells import measure
from shallowsupply.spice import netlist, runner

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases" / "cells"


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    build = tmp_path_factory.mktemp("pincap")
    spice = netlist.cell("L", "INVx1")
    path = netlist.write(spice, build).resolve()
    return build, spice, path


def test_pin_capacitance_against_a_second_deck(inverter):
    build, spice, path = inverter
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path),
                          inputs=(kit.model_card("TT"), kit.osdi(), path), vdd=0.7, temp=25)
    job = measure.pincap_job(setup, spice, "A", (), 40, 0.72, 300e-12)
    result = runner.Runner(build, 1, progress=False).run_all([job])[0]

    # charge over swing with its sign, because the two edges draw the same charge and only the sign tells them apart
    product = {edge: result[f"q{edge}"] / 0.7 * 1e15 for edge in ("rise", "fall")}

    deck = (CASES / "inv_pincap.sp").read_text().replace("{model}", str(kit.model_card("TT"))).replace("{netlist}", str(path))
    folder = build / "second"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi()}\n")
    text = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = runner.parse(text)
    second = {"rise": found["qrise"] / (found["v_top"] - found["v_start"]) * 1e15,
              "fall": found["qfall"] / (found["v_top"] - found["v_end"]) * 1e15}

    for edge in ("rise", "fall"):
        print(f"pin A {edge}: product {product[edge]:.4f} fF, second deck {second[edge]:.4f} fF")
    assert second["rise"] < 0 < second["fall"]
    for edge in ("rise", "fall"):
        assert 0.3 < abs(second[edge]) < 2.0
        assert abs(product[edge] / second[edge] - 1) < 0.03


def test_nor3_pins_converge_from_the_switch_levels(tmp_path):
    # without nodesets the operating point of pin A lands near 1e17 V and the transient stalls
    spice = netlist.cell("L", "NOR3xp33")
    path = netlist.write(spice, tmp_path).resolve()
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path),
                          inputs=(kit.model_card("TT"), kit.osdi(), path), vdd=0.7, temp=25)
    jobs = [measure.pincap_job(setup, spice, pin, tuple((other, 0) for other in spice.inputs if other != pin), 20, 0.72,
                               460e-12) for pin in spice.inputs]
    for pin, result in zip(spice.inputs, runner.Runner(tmp_path, 3, progress=False).run_all(jobs)):
        for edge in ("rise", "fall"):
            assert 0.2 < abs(result[f"q{edge}"]) / 0.7 * 1e15 < 1.0, (pin, edge)
