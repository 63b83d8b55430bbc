from shallowsupply.spice.netlist import Cell, Device


def nand2():
    """NAND2xp33 L as its netlist reads: two 3-fin nmos in series, two 2-fin pmos in parallel."""
    devices = [Device("MN1", "Y", "A", "n1", "VSS", "nmos_lvt", 3),
               Device("MN2", "n1", "B", "VSS", "VSS", "nmos_lvt", 3),
               Device("MP1", "Y", "A", "VDD", "VDD", "pmos_lvt", 2),
               Device("MP2", "Y", "B", "VDD", "VDD", "pmos_lvt", 2)]
    return Cell("NAND2xp33_ASAP7_75t_L", "L", ["A", "B", "Y", "VDD", "VSS"], "", devices, {})


def buffer():
    """A buffer as BUFx8 L reads, narrowed: a 2-fin inverter drives inner net n4, which drives a 6-fin inverter."""
    devices = [Device("MN1", "n4", "A", "VSS", "VSS", "nmos_lvt", 2),
               Device("MP1", "n4", "A", "VDD", "VDD", "pmos_lvt", 2),
               Device("MN2", "Y", "n4", "VSS", "VSS", "nmos_lvt", 6),
               Device("MP2", "Y", "n4", "VDD", "VDD", "pmos_lvt", 6)]
    return Cell("BUFx8_ASAP7_75t_L", "L", ["A", "Y", "VDD", "VSS"], "", devices, {})


def xnor2():
    """XNOR2xp5 L as its netlist reads: a NAND2 into inner net n5, then Y = !(n5 * (A + B))."""
    devices = [Device("MN0", "n8", "A", "VSS", "VSS", "nmos_lvt", 3),
               Device("MN1", "n5", "B", "n8", "VSS", "nmos_lvt", 3),
               Device("MN2", "VSS", "B", "n6", "VSS", "nmos_lvt", 3),
               Device("MN3", "n6", "A", "VSS", "VSS", "nmos_lvt", 3),
               Device("MN4", "Y", "n5", "n6", "VSS", "nmos_lvt", 3),
               Device("MP5", "n5", "A", "VDD", "VDD", "pmos_lvt", 2),
               Device("MP6", "VDD", "B", "n5", "VDD", "pmos_lvt", 2),
               Device("MP7", "n9", "B", "Y", "VDD", "pmos_lvt", 3),
               Device("MP8", "VDD", "A", "n9", "VDD", "pmos_lvt", 3),
               Device("MP9", "Y", "n5", "VDD", "VDD", "pmos_lvt", 3)]
    return Cell("XNOR2xp5_ASAP7_75t_L", "L", ["A", "B", "Y", "VDD", "VSS"], "", devices, {})
