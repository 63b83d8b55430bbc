import json
import re
import subprocess
from types import SimpleNamespace

import pytest

from shallowsupply import kit
from shallowsupply.cells import characterise, logic, measure, waveform
from shallowsupply.cells.characterise import CharacteriseError, Characteriser
from shallowsupply.spice import netlist, runner
from shallowsupply.spice.netlist import Cell, Device

import edges
from netlists import nand2

VDD = 0.7
LOW = 0.271
SETUP = measure.Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=VDD, temp=25.0, thresholds=measure.Thresholds(), shape=waveform.shape_for("L", VDD))


def inverter(index, gate, drain):
    return [Device(f"MN{index}", drain, gate, "VSS", "VSS", "nmos_lvt", 2),
            Device(f"MP{index}", drain, gate, "VDD", "VDD", "pmos_lvt", 2)]


def chain(stages):
    """Inverters in a row from A to Y, the inner nets named n1, n2 and on."""
    names = ["A"] + [f"n{index}" for index in range(1, stages)] + ["Y"]
    devices = [device for index, (gate, drain) in enumerate(zip(names, names[1:])) for device in inverter(index, gate, drain)]
    return Cell("CHAINx1_ASAP7_75t_L", "L", ["A", "Y", "VDD", "VSS"], "", devices, {})


# switch levels

@pytest.mark.parametrize("a, b, expected", [
    (1, 1, {"Y": 0, "n1": 0}),
    (0, 1, {"Y": 1, "n1": 0}),
    (1, 0, {"Y": 1, "n1": 1}),
    (0, 0, {"Y": 1}),
])
def test_nand2_levels(a, b, expected):
    assert measure.levels(nand2(), {"A": a, "B": b}) == expected


@pytest.mark.parametrize("stages", [1, 2, 5])
def test_every_stage_of_a_chain_takes_a_level(stages):
    found = measure.levels(chain(stages), {"A": 0})
    assert found == {name: (index + 1) % 2 for index, name in enumerate([f"n{k}" for k in range(1, stages)] + ["Y"])}


def test_kit_buffer_inner_stage():
    cell = netlist.cell("L", "BUFx8")
    assert measure.levels(cell, {"A": 1}) == {"Y": 1, "4": 0}
    assert measure.levels(cell, {"A": 0}) == {"Y": 0, "4": 1}


def test_loop_that_fights_its_input_gives_no_level():
    # three inverters in a ring, whose n1 an nmos also ties to A while EN is high
    devices = inverter(1, "n1", "n2") + inverter(2, "n2", "n3") + inverter(3, "n3", "n1")
    devices.append(Device("MPASS", "n1", "EN", "A", "VSS", "nmos_lvt", 2))
    cell = Cell("RINGx1_ASAP7_75t_L", "L", ["A", "EN", "Y", "VDD", "VSS"], "", devices, {})
    assert measure.levels(cell, {"A": 0, "EN": 1}) == {}
    assert measure.levels(cell, {"A": 0, "EN": 0}) == {}


def test_device_of_another_kind_is_refused():
    cell = nand2()
    cell.devices[0] = Device("MN1", "Y", "A", "n1", "VSS", "res_lvt", 3)
    with pytest.raises(netlist.NetlistError, match="device MN1 of model res_lvt is neither nmos nor pmos"):
        measure.levels(cell, {"A": 1, "B": 1})


# nodesets of an arc deck

def _arc_deck(sense, edge, loads=(0.72, 2.88)):
    arc = logic.Arc("A", "Y", sense, ((("B", 1),),))
    return measure.arc_job(SETUP, nand2(), arc, 0, edge, [20.0], list(loads), [0.2e-12], [300e-12]).deck


@pytest.mark.parametrize("edge, line", [("fall", "v(x{0}.n1)=0 v(y{0})=0"), ("rise", "v(x{0}.n1)=0 v(y{0})=0.7")])
def test_arc_deck_sets_every_fixed_node_of_every_copy(edge, line):
    deck = _arc_deck("negative_unate", edge)
    for index in (0, 1):
        assert f".nodeset {line.format(index)}\n" in deck
    assert deck.index(".nodeset") < deck.index(".control")


def test_arc_deck_powers_up_where_its_operating_point_fails():
    assert "\noptran 1 1 1 1e-12 2e-09 1e-09\n" in _arc_deck("negative_unate", "rise")


def test_arc_whose_start_disagrees_with_the_switch_levels_fails():
    with pytest.raises(netlist.NetlistError, match="switch levels put Y at 0 before input A falls"):
        _arc_deck("positive_unate", "fall")


# nodesets of the pin capacitance and truth table decks

def _pin_deck(stretch=1.0):
    return measure.pincap_job(SETUP, nand2(), "A", (("B", 1),), 0.72, 40e-12, 300e-12, stretch).deck


def test_pin_deck_sets_every_fixed_node_before_the_input_rises():
    deck = _pin_deck()
    assert ".nodeset v(out)=0.7 v(x0.n1)=0\n" in deck
    assert deck.index(".nodeset") < deck.index(".control")


def test_pin_deck_drives_the_pin_up_then_down_with_the_driver_waveform():
    deck = _pin_deck()
    edge = edges.duration(40e-12)
    fall_at = measure.START + edge + 300e-12
    end = fall_at + edge + 300e-12
    rise = edges.edge(40, 0.0, 0.7, 1).replace("p ", "e-12 ").split()
    fall = edges.edge(40, 0.7, 0.0, fall_at * 1e12, pairs=False).replace("p ", "e-12 ").split()
    wave = re.search(r"\nvin drive 0 pwl\(([^)]*)\)\n", deck).group(1).split()
    assert [float(value) for value in wave] == pytest.approx([float(value) for value in rise + fall],
                                                             rel=1e-5, abs=1e-18)
    assert "\nvpin drive pin 0\nx0 pin hi out vdd vss NAND2xp33_ASAP7_75t_L\n" in deck

    # each window's charge runs from its edge to the next, and the output is read at the end of each
    charges = {name: [float(start), float(stop)] for name, start, stop in
               re.findall(r"^meas tran (w\w+) integ i\(vpin\) from=(\S+) to=(\S+)$", deck, re.MULTILINE)}
    levels = {name: float(at) for name, at in
              re.findall(r"^meas tran (v\w+) find v\(out\) at=(\S+)$", deck, re.MULTILINE)}
    assert charges == {"wrise": pytest.approx([0.0, fall_at], rel=1e-6),
                       "wfall": pytest.approx([fall_at, end], rel=1e-6)}
    assert levels == {"vrise": pytest.approx(fall_at, rel=1e-6), "vfall": pytest.approx(end, rel=1e-6)}
    assert " when " not in deck


def test_truth_deck_has_a_copy_with_its_nodeset_for_every_vector():
    deck = logic.truth_deck(nand2(), ["A", "B"], ["Y"], "card.pm", "cell.sp", VDD, 25.0)
    for line in ("x0 lo lo o0_y vdd vss NAND2xp33_ASAP7_75t_L", "x3 hi hi o3_y vdd vss NAND2xp33_ASAP7_75t_L",
                 ".nodeset v(o0_y)=0.7", ".nodeset v(o1_y)=0.7 v(x1.n1)=0", ".nodeset v(o2_y)=0.7 v(x2.n1)=0.7",
                 ".nodeset v(o3_y)=0 v(x3.n1)=0", "let o_2_y = v(o2_y)"):
        assert f"{line}\n" in deck
    assert deck.count("\nop\n") == 1
    assert deck.index(".nodeset") < deck.index(".control")


@pytest.mark.parametrize("stretch, line", [(1.0, "optran 1 1 1 1e-12 2e-09 1e-09"), (12.5, "optran 1 1 1 1.25e-11 2.5e-08 1.25e-08")])
def test_power_up_of_both_decks_stretches_with_the_gate_delay(stretch, line):
    truth = logic.truth_deck(nand2(), ["A", "B"], ["Y"], "card.pm", "cell.sp", VDD, 25.0, stretch=stretch)
    pin = _pin_deck(stretch)
    for deck in (truth, pin):
        assert f"\n{line}\n" in deck
        assert deck.index(line) < deck.index("\nop\n" if deck is truth else "\ntran ")


def test_truth_deck_holds_the_vectors_asked_for():
    deck = logic.truth_deck(nand2(), ["A", "B"], ["Y"], "card.pm", "cell.sp", VDD, 25.0, range(2, 4))
    assert "x2 hi lo o2_y" in deck and "x3 hi hi o3_y" in deck and "x1 " not in deck and "o_1_y" not in deck


# stop time of the first pilot

def test_first_stop_waits_for_the_whole_input_edge():
    stop = characterise.pilot_stop(SETUP, 20.0, [0.72, 5.76], 1.0, 23.04)
    assert stop == pytest.approx(measure.START + edges.duration(20e-12) + 200e-12 * (1 + 5.76 / 5))


def test_first_stop_grows_with_the_stretch():
    setup = measure.Setup(model="card.pm", netlist="cell.sp", inputs=(), vdd=LOW, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", LOW))
    stop = characterise.pilot_stop(setup, 200.0, [0.72, 5.76], 10.0, 23.04)
    assert stop == pytest.approx(measure.START + edges.duration(200e-12, LOW) + 2000e-12 * (1 + 5.76 / 5))


@pytest.mark.parametrize("grid_load, counted", [(46.08, 46.08), (46.09, 46.08 * 46.08 / 46.09), (368.64, 5.76)])
def test_load_of_a_strong_cell_counts_as_its_share_of_the_grid(grid_load, counted):
    stop = characterise.pilot_stop(SETUP, 20.0, [0.72, 46.08], 1.0, grid_load)
    assert stop == pytest.approx(measure.START + edges.duration(20e-12) + 200e-12 * (1 + counted / 5))


@pytest.mark.parametrize("grid_load", [0.0, -1.0, float("nan")])
def test_grid_without_a_positive_load_is_refused(grid_load):
    with pytest.raises(CharacteriseError, match="largest load of the shipped grid"):
        characterise.pilot_stop(SETUP, 20.0, [0.72, 46.08], 1.0, grid_load)


# stretch from the device fit

def device_fit(build, flavours=("L",), supplies=((LOW, 2e-6, 1e-6), (VDD, 60e-6, 40e-6))):
    """A device fit that passes the loader's checks: per supply, the nmos and pmos I_Dsat."""
    def device(currents):
        return {"width": 1e-7, "l_eff": 2e-8, "target_current": 1e-7, "v_th_sat": 0.2, "v_th_lin": 0.22,
                "terms": {"r_sat": 1.0, "r_sd": 1.0, "r_ch1": 1.0},
                "points": [{"v_dd": vdd, "overdrive": vdd - 0.2, "i_dsat": current, "i_dsat_intrinsic": current,
                            "i_dsat_model": current, "residual": 0.0} for vdd, current in currents],
                "checks": {"threshold": {"current": 1e-7, "target": 1e-7, "error": 0.0, "limit": 0.02},
                           "series": {"r_sd": 1.0, "hand": 1.0, "limit": 1.5, "ratio": 1.0}}}

    record = {"v_th": 0.2086, "supplies": [{"v_dd": vdd} for vdd, _, _ in supplies],
              "devices": {"n": device([(vdd, n) for vdd, n, _ in supplies]),
                          "p": device([(vdd, p) for vdd, _, p in supplies])}}
    path = build / "devices" / "TT.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corner": "TT", "nominal_supply": VDD,
                                "flavours": {flavour: record for flavour in flavours}}))
    return path


def bare(build):
    found = Characteriser.__new__(Characteriser)
    found.flavour, found.corner, found.build = "L", "TT", build
    found.header = SimpleNamespace(vdd=VDD)
    return found


@pytest.mark.parametrize("offset, nominal", [(0.0, True), (0.9e-6, True), (-0.9e-6, True), (1.1e-6, False),
                                             (-1.1e-6, False)])
def test_library_supply_needs_no_device_fit(tmp_path, offset, nominal):
    if nominal:
        assert bare(tmp_path).stretch(VDD + offset) == 1.0
    else:
        with pytest.raises(CharacteriseError, match="run shallowsupply fit-devices --corner TT"):
            bare(tmp_path).stretch(VDD + offset)


def test_stretch_from_the_device_fit(tmp_path):
    device_fit(tmp_path)
    expected = (LOW / 2e-6 + LOW / 1e-6) / (VDD / 60e-6 + VDD / 40e-6)
    assert bare(tmp_path).stretch(LOW) == pytest.approx(expected)


def test_low_supply_without_a_device_fit_fails(tmp_path):
    message = (f"0.271 V is not the library's 0.7 V, so the first runs need the device fit: no device fit for TT at "
               f"{tmp_path / 'devices' / 'TT.json'}; run shallowsupply fit-devices --corner TT")
    with pytest.raises(CharacteriseError, match=re.escape(message)):
        bare(tmp_path).stretch(LOW)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"corner": "TT"}'])
def test_garbled_device_fit_fails(tmp_path, text):
    path = device_fit(tmp_path)
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="garbled"):
        bare(tmp_path).stretch(LOW)


def test_device_fit_without_the_points_of_a_supply_fails(tmp_path):
    path = device_fit(tmp_path)
    fit = json.loads(path.read_text())
    fit["flavours"]["L"]["devices"]["p"]["points"].pop()
    path.write_text(json.dumps(fit))
    with pytest.raises(CharacteriseError, match="garbled"):
        bare(tmp_path).stretch(LOW)


def test_device_fit_of_another_flavour_fails(tmp_path):
    device_fit(tmp_path, flavours=("R",))
    with pytest.raises(CharacteriseError, match="has no flavour L"):
        bare(tmp_path).stretch(LOW)


@pytest.mark.parametrize("vdd, refused", [(0.2086, True), (0.2087, False)])
def test_supply_at_the_threshold_is_refused(tmp_path, vdd, refused):
    device_fit(tmp_path)
    if refused:
        with pytest.raises(CharacteriseError, match="is not above V_TH 0.2086 V"):
            bare(tmp_path).stretch(vdd)
    else:
        assert bare(tmp_path).stretch(vdd) > bare(tmp_path).stretch(LOW)


def test_low_supply_without_a_device_fit_fails_before_any_run(tmp_path, small_flow, monkeypatch):
    monkeypatch.setattr(runner.Runner, "run", lambda *args: pytest.fail("no run may start"))
    characteriser = Characteriser("L", "TT", tmp_path, 1, progress=False)
    with pytest.raises(CharacteriseError, match="run shallowsupply fit-devices"):
        characteriser.cell("INVx1", vdd=LOW)


# against ngspice

@pytest.mark.spice
@pytest.mark.parametrize("base, rule", [
    ("NOR3xp33", lambda a, b, c: not (a or b or c)),
    ("AOI33xp33", lambda a1, a2, a3, b1, b2, b3: not (a1 and a2 and a3 or b1 and b2 and b3)),
])
def test_truth_table_of_a_cell_outside_the_lists(tmp_path, base, rule):
    spice = netlist.cell("L", base)
    path = netlist.write(spice, tmp_path).resolve()
    model = kit.model_card("TT")
    jobs = [runner.Job(f"{base} vector {index}", logic.truth_deck(spice, spice.inputs, spice.outputs, str(model), str(path),
                                                                   VDD, 25.0, [index]),
                       (model, kit.osdi(), path), (f"o_{index}_y",)) for index in range(2 ** len(spice.inputs))]
    found = {}
    for result in runner.Runner(tmp_path, 2, progress=False).run_all(jobs):
        found.update(result)
    table = logic.truth_table(found, spice.inputs, spice.outputs, VDD, spice.name)
    assert table == {bits: {"Y": int(rule(*bits))} for bits in table} and len(table) == 2 ** len(spice.inputs)


@pytest.mark.spice
@pytest.mark.parametrize("base, index, level", [("NAND4xp25", 7, 1), ("AND3x1", 0, 0)])
def test_operating_point_that_fails_every_other_way_comes_from_a_power_up(tmp_path, base, index, level):
    # NAND4xp25 at D=0 C=1 B=1 A=1 fails Newton, gmin and source stepping with or without its nodeset, and
    # ngspice's own pseudo-transient of 10 us ran 23 minutes on it without an end
    spice = netlist.cell("L", base)
    path = netlist.write(spice, tmp_path).resolve()
    deck = logic.truth_deck(spice, spice.inputs, spice.outputs, str(kit.model_card("TT")), str(path), VDD, 25.0, [index])
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hs\nset num_threads=1\nosdi {kit.osdi()}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert "source stepping failed" in done.stdout + done.stderr
    assert "Transient op finished successfully" in done.stdout + done.stderr
    assert runner.parse(done.stdout)[f"o_{index}_y"] == pytest.approx(level * VDD, abs=0.01 * VDD)


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_buffer_operating_point_converges_in_direct_newton(tmp_path, edge):
    spice = netlist.cell("L", "BUFx8")
    path = netlist.write(spice, tmp_path).resolve()
    model = kit.model_card("TT")
    setup = measure.Setup(model=str(model), netlist=str(path), inputs=(), vdd=LOW, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", LOW))
    arc = logic.Arc("A", "Y", "positive_unate", ((),))
    deck = measure.arc_job(setup, spice, arc, 0, edge, [100.0], [2.88], [5e-12], [3e-9]).deck
    found = {}
    for name, text in (("nodeset", deck), ("plain", "\n".join(line for line in deck.splitlines()
                                                                 if not line.startswith(".nodeset")))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi()}\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
        found[name] = (done.stdout + done.stderr, runner.parse(done.stdout))

    assert "gmin stepping" not in found["nodeset"][0]
    assert "gmin stepping" in found["plain"][0]
    for measured in ("d_0_0", "t_0_0"):
        assert found["nodeset"][1][measured] == pytest.approx(found["plain"][1][measured], rel=1e-5)


def _run_deck(folder, text):
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hs\nset num_threads=1\nosdi {kit.osdi()}\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True)
    return done.stdout + done.stderr, runner.parse(done.stdout)


@pytest.mark.spice
def test_arc_whose_operating_point_fails_every_other_way_powers_up(tmp_path):
    # the truth table's hard vector of NAND4xp25, as the start of the arc of D rising
    spice = netlist.cell("L", "NAND4xp25")
    path = netlist.write(spice, tmp_path).resolve()
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path), inputs=(), vdd=VDD, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", VDD))
    arc = logic.Arc("D", "Y", "negative_unate", ((("A", 1), ("B", 1), ("C", 1)),))
    deck = measure.arc_job(setup, spice, arc, 0, "rise", [20.0], [2.88], [0.5e-12], [400e-12]).deck
    log, found = _run_deck(tmp_path / "arc", deck)
    assert "Transient op finished successfully" in log
    assert 5.0 < found["d_0_0"] * 1e12 < 100.0 and abs(found["f_0_0"]) < 0.01 * VDD


@pytest.mark.spice
def test_power_up_leaves_an_arc_that_converged_before_as_it_was(tmp_path):
    spice = netlist.cell("L", "NAND2xp33")
    path = netlist.write(spice, tmp_path).resolve()
    setup = measure.Setup(model=str(kit.model_card("TT")), netlist=str(path), inputs=(), vdd=VDD, temp=25.0,
                          thresholds=measure.Thresholds(), shape=waveform.shape_for("L", VDD))
    arc = logic.Arc("A", "Y", "negative_unate", ((("B", 1),),))
    deck = measure.arc_job(setup, spice, arc, 0, "rise", [20.0], [2.88], [0.5e-12], [400e-12]).deck
    _, powered = _run_deck(tmp_path / "powered", deck)
    _, plain = _run_deck(tmp_path / "plain", "\n".join(line for line in deck.splitlines() if not line.startswith("optran")))
    assert powered == plain
