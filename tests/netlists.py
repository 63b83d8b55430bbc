from shallowsupply.spice.netlist import Cell, Device


def nand2():
    """NAND2xp33 L as its netlist reads: two 3-fin nmos in series, two 2-fin pmos in parallel."""
    devices = [Device("MN1", "Y", "A", "n1", "VSS", "nmos_lvt", 3),
               Device("MN2", "n1", "B", "VSS", "VSS", "nmos_lvt", 3),
               Device("MP1", "Y", "A", "VDD", "VDD", "pmos_lvt", 2),
               Device("MP2", "Y", "B", "VDD", "VDD", "pmos_lvt", 2)]
    return Cell("NAND2xp33_ASAP7_75t_L", "L", ["A", "B", "Y", "VDD", "VSS"], "", devices, {})
