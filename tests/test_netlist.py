import re
from pathlib import Path

import pytest

from shallowsupply import kit
from shallowsupply.spice import netlist

CASES = Path(__file__).parent / "cases" / "netlist"


@pytest.fixture(scope="module")
def nand3():
    return netlist.cell("L", "NAND3xp33")


def test_nand3_ports_and_devices(nand3):
    assert nand3.ports == ["VSS", "VDD", "A", "B", "C", "Y"]
    assert nand3.inputs == ["A", "B", "C"]
    assert nand3.outputs == ["Y"]
    assert [device.name for device in nand3.devices] == [f"N{index}" for index in range(6)]
    assert [device.nfin for device in nand3.devices] == [3, 3, 3, 2, 2, 2]
    assert {device.model for device in nand3.devices} == {"nmos_lvt", "pmos_lvt"}


def test_nand3_copy_is_renamed_without_widths(nand3):
    lines = nand3.text.splitlines()
    assert not re.search(r"\bw=", nand3.text, re.IGNORECASE)
    assert "$" not in nand3.text
    assert not [line for line in lines if line[0] in "mM"]
    assert len([line for line in lines if line.startswith("N")]) == 6
    assert all("nfin=" in line for line in lines if line.startswith("N"))


def test_nand3_copy_holds_every_parasitic_subcircuit(nand3):
    subckts = netlist.read(str(kit.cell_netlist("L")))
    kit_names = {name for name in subckts if name.startswith("PM_NAND3xp33_ASAP7_75t_L%")}
    defined = re.findall(r"^\.subckt (\S+)", nand3.text, re.MULTILINE)
    called = {line.split()[-1] for line in nand3.text.splitlines() if line[0] in "xX"}

    assert len(kit_names) == 6
    assert set(defined) == kit_names | {nand3.name}
    assert called == kit_names
    assert len(defined) == nand3.text.count("\n.ends")
    assert defined[-1] == nand3.name


def test_write_keeps_the_copy(nand3, tmp_path):
    path = netlist.write(nand3, tmp_path)
    assert path == tmp_path / "netlists" / "L" / "NAND3xp33_ASAP7_75t_L.sp"
    assert path.read_text().endswith(nand3.text)
    assert netlist.write(nand3, tmp_path) == path


def test_unknown_cell_names_the_kit_netlist():
    with pytest.raises(netlist.NetlistError, match=r"NOSUCHx1_ASAP7_75t_L is not in .*asap7sc7p5t_28_L\.sp"):
        netlist.cell("L", "NOSUCHx1")


@pytest.mark.parametrize("name, line, message", [
    ("continuation_first.sp", 2, "continuation with no line before it"),
    ("transistor_outside.sp", 5, "element outside a subcircuit"),
    ("nested.sp", 4, "unexpected .subckt"),
])
def test_garbled_netlist(name, line, message):
    path = CASES / name
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:{line}: {message}")):
        netlist.read(str(path))


def test_subcircuit_without_ends():
    path = CASES / "no_ends.sp"
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}: subcircuit INVx1_TEST has no .ends")):
        netlist.read(str(path))


def test_capacitor_outside_a_subcircuit():
    path = CASES / "capacitor_outside.sp"
    with pytest.raises(netlist.NetlistError, match=re.escape(f"{path}:6: element outside a subcircuit")):
        netlist.read(str(path))


def test_empty_kit_folder_names_the_missing_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    missing = tmp_path / "asap7" / "netlist" / "asap7sc7p5t_28_L.sp"
    with pytest.raises(kit.KitError, match=re.escape(f"cell netlist not found: {missing}")):
        netlist.cell("L", "NAND3xp33")


def test_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        netlist.cell("L", "NAND3xp33")
