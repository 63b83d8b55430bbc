import subprocess
from pathlib import Path

import pytest

from shallowsupply import kit
from shallowsupply.cells import characterise, measure, waveform
from shallowsupply.spice import netlist, runner

import edges

pytestmark = pytest.mark.spice

CASES = Path(__file__).parent / "cases" / "cells"

# delays, from the input's delay-threshold crossing, of the reference driver on four copies of the pin and on a
# capacitor of four times the product's figure. The product steps at a hundredth of the ramp (0.5 ps here) and
# the second deck at 0.1 ps
TOLERANCE = 0.005

# windows after each edge of the product's charge and load runs. None starts the load run where the product
# does, as a first pilot at its largest capacitor, and doubles it while the run's check refuses it
WINDOWS = [pytest.param(300e-12, 300e-12, id="300ps"), pytest.param(1e-9, 1e-9, id="1ns"),
           pytest.param(1e-9, None, id="pilot")]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("pinload")
    cells = {base: netlist.cell("L", base) for base in ("INVx1", "NAND2xp33")}
    return build, {base: (cell, netlist.write(cell, build).resolve()) for base, cell in cells.items()}


def _product(build, cells, base, pin, state, window, load_window):
    """The product's rise and fall load (fF), its capacitors taken from the pin's own full-swing charge run."""
    cell, path = cells[base]
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path),
                          inputs=(kit.model_card("TT"), kit.osdi(), path), vdd=0.7, temp=25,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", 0.7))
    spice = runner.Runner(build, 1, progress=False)
    charge = measure.pincap_job(setup, cell, pin, state, 0.72, 40e-12, window)
    capacitances = measure.capacitors(max(measure.full_swing(spice.run_all([charge])[0], 0.7)))

    # 0.7 V is the library's own supply, so the stretch is 1
    if load_window is None:
        load_window = 200e-12 * (1 + capacitances[-1] / 5)
        assert load_window == pytest.approx(characterise.pilot_settle([capacitances[-1]], 1.0,
                                                                      characterise.UNIT_GRID_LOAD_FF), rel=1e-12)
    for _ in range(measure.RETRIES + 1):
        job = measure.pinload_job(setup, cells["INVx1"], cell, pin, state, 40e-12, load_window, capacitances)
        (result,) = spice.run([job])
        if not isinstance(result, runner.Failure):
            break
        assert result.checked, f"{result.reason} ({result.log})"
        load_window *= 2
    else:
        pytest.fail(f"{job.label}: {result.reason} at a window of {load_window / 2 * 1e12:.1f} ps")
    print(f"{base} {pin} load window: {load_window * 1e12:.1f} ps after capacitors up to {capacitances[-1]:.4f} fF")
    return measure.pin_load(result, capacitances)


def _second(build, cells, base, name, rise, fall):
    """Delays (s) of the second deck's drivers, by output node and edge."""
    deck = (CASES / name).read_text()
    fields = {"model": kit.model_card("TT"), "netlist": cells[base][1], "driver": cells["INVx1"][1],
              "edge": edges.edge(40, 0.0, 0.7, 10) + " " + edges.edge(40, 0.7, 0.0, 360, pairs=False),
              "rise4": f"{4 * rise:.6g}", "fall4": f"{4 * fall:.6g}", "rise8": f"{8 * rise:.6g}",
              "fall8": f"{8 * fall:.6g}"}
    for field, value in fields.items():
        deck = deck.replace("{" + field + "}", str(value))
    folder = build / name.removesuffix(".sp")
    folder.mkdir(exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi()}\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = runner.parse(run.stdout)
    names = {f"{node}_{edge}" for node in ("pin", "rise4", "fall4", "rise8", "fall8") for edge in ("up", "down")}
    assert run.returncode == 0 and names <= set(found), run.stdout + run.stderr
    return found


def _misses(label, product, found):
    """Share by which each capacitor's delay misses that of the pin copies, by capacitor and edge."""
    for edge, value in zip(("rise", "fall"), product):
        print(f"{label} {edge}: product {value:.4f} fF")
    misses = {}
    for edge, node in (("up", "rise"), ("down", "fall")):
        pin = found[f"pin_{edge}"]
        print(f"{label} pin copies {edge}: {pin * 1e12:.3f} ps")
        for capacitor in ("rise4", "fall4", "rise8", "fall8"):
            delay = found[f"{capacitor}_{edge}"]
            misses[(capacitor, node)] = delay / pin - 1
            print(f"{label} {capacitor} {edge}: {delay * 1e12:.3f} ps, {100 * misses[(capacitor, node)]:+.3f}%")
    return misses


@pytest.mark.parametrize("window, load_window", WINDOWS)
def test_inverter_pin_loads_the_driver_as_four_times_its_figure(written, window, load_window):
    build, cells = written
    product = _product(build, cells, "INVx1", "A", (), window, load_window)
    misses = _misses("INVx1 A", product, _second(build, cells, "INVx1", "inv_pinload.sp", *product))
    assert abs(misses[("rise4", "rise")]) < TOLERANCE
    assert abs(misses[("fall4", "fall")]) < TOLERANCE

    # a factor of 2
    assert misses[("rise8", "rise")] > TOLERANCE
    assert misses[("fall8", "fall")] > TOLERANCE


@pytest.mark.parametrize("window, load_window", WINDOWS)
def test_nand2_pin_b_loads_the_driver_as_four_times_its_figure_edge_by_edge(written, window, load_window):
    build, cells = written
    product = _product(build, cells, "NAND2xp33", "B", (("A", 1),), window, load_window)
    misses = _misses("NAND2xp33 B", product, _second(build, cells, "NAND2xp33", "nand2_b_pinload.sp", *product))
    assert abs(misses[("rise4", "rise")]) < TOLERANCE
    assert abs(misses[("fall4", "fall")]) < TOLERANCE

    # a swapped edge and a factor of 2
    assert abs(misses[("fall4", "rise")]) > TOLERANCE
    assert abs(misses[("rise4", "fall")]) > TOLERANCE
    assert misses[("rise8", "rise")] > TOLERANCE
    assert misses[("fall8", "fall")] > TOLERANCE
