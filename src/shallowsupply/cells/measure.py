from dataclasses import dataclass

import numpy as np

from ..spice import netlist, runner
from . import waveform

START = 1e-12
RETRIES = 4

# share of a window's charge that may still come in over its second half
CHARGE_SETTLED = 0.005


# step, end and supply ramp (s) of the power-up that stands in for an operating point that fails every other
# way, at the library's supply
POWER_UP = (1e-12, 2e-9, 1e-9)


@dataclass(frozen=True)
class Thresholds:
    """The library's delay and slew trip points as shares of the swing, and its slew derate."""

    delay: float = 0.5
    lower: float = 0.1
    upper: float = 0.9
    derate: float = 1.0

    def ramp_time(self, slew):
        """Full swing time of a straight ramp whose lower-to-upper time, scaled by the derate, is the slew."""
        return slew * self.derate / (self.upper - self.lower)


@dataclass
class Setup:
    model: str
    netlist: str
    inputs: tuple
    vdd: float
    temp: float
    thresholds: Thresholds
    shape: tuple


def ramp_time(setup, slew):
    return setup.thresholds.ramp_time(slew)


def power_up(stretch):
    """Arguments of ngspice's optran: direct Newton, gmin and source stepping first, then a power-up of the
    supplies, all times stretched as the gate delay is at this supply."""
    return "1 1 1 " + " ".join(f"{value * stretch:.4g}" for value in POWER_UP)


def edge_time(setup, slew):
    """Time (s) that an input edge of slew takes from its start to the rail."""
    return waveform.duration(setup.thresholds, slew, setup.shape)


def _ramp(setup, slew, rising):
    low, high = (0.0, setup.vdd) if rising else (setup.vdd, 0.0)
    return waveform.pwl(waveform.pairs(setup.thresholds, slew, low, high, START, setup.shape))


def output_rises(arc, edge):
    return (edge == "rise") == (arc.sense == "positive_unate")


def _nodes(cell, pin, state, outputs):
    levels, tag = dict(state), "_".join(outputs.values())
    nodes = []
    for port in cell.ports:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port == pin:
            nodes.append("in")
        elif port in outputs:
            nodes.append(outputs[port])
        elif port in levels:
            nodes.append("hi" if levels[port] else "lo")
        else:
            nodes.append(f"open_{port.lower()}_{tag}")
    return " ".join(nodes)


def _conducts(device, gate):
    kind = device.model.split("_", 1)[0].lower()
    if kind not in ("nmos", "pmos"):
        raise netlist.NetlistError(f"device {device.name} of model {device.model} is neither nmos nor pmos")
    return gate == (1 if kind == "nmos" else 0)


def levels(cell, inputs):
    """Logic level of every net of the cell that the rails and the input levels fix, switch by switch: an nmos
    conducts with its gate at 1 and a pmos with its gate at 0, and a net joined through conducting devices to
    one level takes it. A net that reaches both levels or none has no level, and no net has one where the levels
    do not settle. The rails and inputs are left out."""
    def net(node):
        return cell.nets.get(node, node)

    fixed = {"VDD": 1, "VSS": 0} | {net(port): level for port, level in inputs.items()}
    nets = {net(node) for device in cell.devices for node in (device.drain, device.gate, device.source)} - set(fixed)
    known, found = dict(fixed), None

    # a pass a stage and one to confirm, so levels still changing after that come from a loop
    for _ in range(len(nets) + 2):
        parent = {name: name for name in nets | set(fixed)}

        def root(name):
            while parent[name] != name:
                name = parent[name]
            return name

        for device in cell.devices:
            if _conducts(device, known.get(net(device.gate))):
                ends = root(net(device.drain)), root(net(device.source))
                parent[ends[0]] = ends[1]
        reached = {}
        for name, level in fixed.items():
            reached.setdefault(root(name), set()).add(level)
        before, found = found, {name: min(reached[root(name)]) for name in nets if len(reached.get(root(name), ())) == 1}
        if found == before:
            return found
        known = fixed | found
    return {}


def nodeset(cell, ports, instance, found, vdd):
    """Nodeset of one instance of cell, whose ports are joined to the deck's nodes as ports maps them: every
    output and inner node that has a level in found."""
    nodes = {ports[port]: port for port in cell.outputs}
    nodes |= {f"{instance}.{node.lower()}": node for device in cell.devices
              for node in (device.drain, device.gate, device.source) if node not in cell.ports}
    values = [f"v({name})={found[cell.nets.get(node, node)] * vdd:g}" for name, node in sorted(nodes.items())
              if cell.nets.get(node, node) in found]
    return ".nodeset " + " ".join(values) if values else ""


def _nodeset(cell, arc, state, found, index, vdd):
    ports = dict(zip(cell.ports, _nodes(cell, arc.pin, state, {arc.output: f"y{index}"}).split()))
    return nodeset(cell, ports, f"x{index}", found, vdd)


def arc_job(setup, cell, arc, state_index, edge, slews, loads, steps, stops, stretch=1.0):
    state = arc.states[state_index]
    rises = output_rises(arc, edge)
    vdd = setup.vdd
    middle = setup.thresholds.delay * vdd
    out_edge = "rise" if rises else "fall"
    first, second = (setup.thresholds.lower, setup.thresholds.upper) if rises else (setup.thresholds.upper, setup.thresholds.lower)

    # every node that the inputs fix is given its level as a nodeset, so that the operating point of each tran
    # converges in direct Newton. Without it, direct Newton fails on the nodes that an on nmos holds a few
    # microvolts above ground, and ngspice falls back on gmin stepping
    found = levels(cell, dict(state) | {arc.pin: 0 if edge == "rise" else 1})
    if found.get(cell.nets.get(arc.output, arc.output), int(not rises)) != int(not rises):
        raise netlist.NetlistError(f"{cell.name}: switch levels put {arc.output} at {int(rises)} before input {arc.pin} "
                                   f"{edge}s with {dict(state)}, where the arc has it at {int(not rises)}")

    copies, nodesets, lines, expect = [], [], [], []
    for index, load in enumerate(loads):
        copies.append(f"x{index} {_nodes(cell, arc.pin, state, {arc.output: f'y{index}'})} {cell.name}")
        copies.append(f"c{index} y{index} 0 {load:.6g}f")
        nodesets.append(_nodeset(cell, arc, state, found, index, vdd))
    for row, (slew, step, stop) in enumerate(zip(slews, steps, stops)):
        lines.append(f"alter @vin[pwl] = [ {_ramp(setup, slew * 1e-12, edge == 'rise')} ]")
        lines.append(f"tran {step:.4g} {stop:.6g}")
        for index in range(len(loads)):
            node = f"y{index}"
            lines.append(f"meas tran d_{row}_{index} trig v(in) val={middle:.6g} {edge}=1 targ v({node}) val={middle:.6g} {out_edge}=1")
            lines.append(f"meas tran t_{row}_{index} trig v({node}) val={first * vdd:.6g} {out_edge}=1 "
                         f"targ v({node}) val={second * vdd:.6g} {out_edge}=1")
            lines.append(f"meas tran f_{row}_{index} find v({node}) at={stop - step:.6g}")
            expect += [f"d_{row}_{index}", f"t_{row}_{index}", f"f_{row}_{index}"]
        lines.append("destroy all")
    sides = "vhi hi 0 {0:g}\nvlo lo 0 0".format(vdd)
    state_text = " ".join(f"{pin}={level}" for pin, level in state) or "no side inputs"
    deck = runner.render("arc.sp", cell=cell.name, arc=arc.label, state=state_text, edge=edge,
                         model=setup.model, netlist=setup.netlist, temp=f"{setup.temp:g}", vdd=f"{vdd:g}",
                         ramp=_ramp(setup, slews[0] * 1e-12, edge == "rise"), sides=sides,
                         copies="\n".join(copies + [line for line in nodesets if line]), power_up=power_up(stretch),
                         steps="\n".join(lines))
    rail = vdd if rises else 0.0

    def settled(result):
        for row, slew in enumerate(slews):
            for index, load in enumerate(loads):
                level = result[f"f_{row}_{index}"]
                if abs(level - rail) > 0.01 * vdd:
                    return f"output not settled at slew {slew:g} ps, load {load:g} fF ({level:.4g} V)"
        return None

    label = f"{cell.name} {arc.label} state {state_text} input {edge}"
    return runner.Job(label, deck, setup.inputs, tuple(expect), settled)


def unpack(result, slews, loads):
    points = {}
    for row, slew in enumerate(slews):
        for index, load in enumerate(loads):
            points[(slew, load)] = (result[f"d_{row}_{index}"] * 1e12, result[f"t_{row}_{index}"] * 1e12)
    return points


def pincap_job(setup, cell, pin, state, load, slew, stop_after, stretch=1.0, output=None):
    """Charge that an input edge of slew (s, lower to upper threshold) puts into the input pin, rising and then
    falling, each edge followed by stop_after (s): the charge of each whole window over the supply is the charge
    over a full swing."""
    ramp = edge_time(setup, slew)
    rise_at = START
    fall_at = START + ramp + stop_after
    end = fall_at + ramp + stop_after
    wave = waveform.pwl(waveform.pairs(setup.thresholds, slew, 0.0, setup.vdd, rise_at, setup.shape),
                        waveform.pairs(setup.thresholds, slew, setup.vdd, 0.0, fall_at, setup.shape))
    output = output or cell.outputs[0]
    ports = dict(zip(cell.ports, _nodes(cell, pin, state, {output: "out"}).split()))
    ports[pin] = "pin"
    nodes = " ".join(ports[port] for port in cell.ports)

    # the pin starts low, and the levels that it and the side inputs fix are the starting point, because gmin
    # stepping can land some cells (NOR3xp33) near 1e17 V, after which the transient stalls
    found = levels(cell, dict(state) | {pin: 0})
    deck = runner.render("pincap.sp", cell=cell.name, pin=pin, state=" ".join(f"{p}={v}" for p, v in state),
                         slew=f"{slew * 1e12:.4g}", model=setup.model, netlist=setup.netlist,
                         temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}", ramp=wave,
                         sides=f"vhi hi 0 {setup.vdd:g}\nvlo lo 0 0", ports=nodes,
                         nodeset=nodeset(cell, ports, "x0", found, setup.vdd), power_up=power_up(stretch),
                         load=f"{load:.6g}f", step=f"{ramp_time(setup, slew) / 20:.4g}", stop=f"{end + ramp:.9g}",
                         fall_from=f"{fall_at:.9g}",
                         fall_to=f"{end:.9g}", rise_half=f"{rise_at + ramp + stop_after / 2:.9g}",
                         fall_half=f"{fall_at + ramp + stop_after / 2:.9g}", rise_end=f"{fall_at:.9g}",
                         fall_end=f"{end:.9g}")

    def settled(result):
        for name in ("vrise", "vfall"):
            if min(abs(result[name]), abs(setup.vdd - result[name])) > 0.01 * setup.vdd:
                return f"output not settled before the {name[1:]} window ends ({result[name]:.4g} V)"
        for edge in ("rise", "fall"):
            whole, half = result[f"w{edge}"], result[f"h{edge}"]
            if abs(half - whole) > CHARGE_SETTLED * abs(whole):
                return f"charge of the {edge} window not settled by its half ({half:.4g} C of {whole:.4g} C)"
        return None

    measures = ("wrise", "wfall", "hrise", "hfall", "vrise", "vfall")
    return runner.Job(f"{cell.name} pin {pin} charge", deck, setup.inputs, measures, settled)


# the pin's load: copies of it on one reference driver, against capacitors each on a driver of its own, from
# SPAN[0] to SPAN[1] times the copies' full-swing charge in STEPS equal ratios
DRIVER = "INVx1"
COPIES = 4
SPAN = (0.3, 1.5)
STEPS = 8
# a twentieth of the ramp read the rising load 0.7% high against a step of 0.1 ps
LOAD_STEPS = 100


def capacitors(swing):
    """Capacitors (fF) of a pin's load run, from its larger full-swing charge (fF)."""
    low, high = (share * COPIES * swing for share in SPAN)
    return tuple(low * (high / low) ** (step / STEPS) for step in range(STEPS + 1))


def pinload_job(setup, driver, cell, pin, state, slew, stop_after, capacitances, stretch=1.0, output=None):
    """The pin's load on a driver: an input edge of slew (s) into the reference driver, whose output swings
    COPIES copies of the pin, their outputs open, falling and then rising, each edge followed by stop_after (s);
    every capacitor of capacitances (fF) has a driver of its own on the same input. driver is the reference cell
    and its netlist path."""
    driver_cell, driver_path = driver
    ramp = edge_time(setup, slew)
    fall_at = START
    rise_at = START + ramp + stop_after
    end = rise_at + ramp + stop_after
    wave = waveform.pwl(waveform.pairs(setup.thresholds, slew, 0.0, setup.vdd, fall_at, setup.shape),
                        waveform.pairs(setup.thresholds, slew, setup.vdd, 0.0, rise_at, setup.shape))
    output = output or cell.outputs[0]
    driver_ports = {"VDD": "vdd", "VSS": "vss", driver_cell.inputs[0]: "in"}
    drivers, nodesets = [], []
    start = levels(driver_cell, {driver_cell.inputs[0]: 0})
    nodes = ["pin"] + [f"c{index}" for index in range(len(capacitances))]
    for index, node in enumerate(nodes):
        ports = dict(driver_ports, **{driver_cell.outputs[0]: node})
        drivers.append(f"xd{index} {' '.join(ports[port] for port in driver_cell.ports)} {driver_cell.name}")
        nodesets.append(nodeset(driver_cell, ports, f"xd{index}", start, setup.vdd))
    drivers += [f"cc{index} c{index} 0 {value:.9g}f" for index, value in enumerate(capacitances)]

    # the pin starts high, as the driver's output does with its input low
    found = levels(cell, dict(state) | {pin: 1})
    copies = []
    for index in range(COPIES):
        ports = dict(zip(cell.ports, _nodes(cell, pin, state, {output: f"out{index}"}).split()))
        ports[pin] = "pin"
        copies.append(f"x{index} {' '.join(ports[port] for port in cell.ports)} {cell.name}")
        nodesets.append(nodeset(cell, ports, f"x{index}", found, setup.vdd))
    middle = setup.thresholds.delay * setup.vdd
    measures, names = [], []
    for index, node in enumerate(nodes):
        measures.append(f"meas tran f{index} when v({node})={middle:.6g} fall=1")
        measures.append(f"meas tran r{index} when v({node})={middle:.6g} rise=1 td={rise_at:.9g}")
        names += [f"f{index}", f"r{index}"]
    settling = [f"out{index}" for index in range(COPIES)] + nodes
    for node in settling:
        measures.append(f"meas tran vf_{node} find v({node}) at={rise_at:.9g}")
        measures.append(f"meas tran vr_{node} find v({node}) at={end:.9g}")
        names += [f"vf_{node}", f"vr_{node}"]
    netlists = [setup.netlist] + ([] if str(driver_path) == setup.netlist else [str(driver_path)])
    deck = runner.render("pinload.sp", cell=cell.name, pin=pin, driver=driver_cell.name, copies=COPIES,
                         state=" ".join(f"{p}={v}" for p, v in state) or "no side inputs",
                         slew=f"{slew * 1e12:.4g}", model=setup.model,
                         netlists="\n".join(f".include {path}" for path in netlists), temp=f"{setup.temp:g}",
                         vdd=f"{setup.vdd:g}", ramp=wave, sides=f"vhi hi 0 {setup.vdd:g}\nvlo lo 0 0",
                         drivers="\n".join(drivers), copies_lines="\n".join(copies),
                         nodeset="\n".join(line for line in nodesets if line), power_up=power_up(stretch),
                         step=f"{ramp_time(setup, slew) / LOAD_STEPS:.4g}", stop=f"{end + ramp:.9g}",
                         measures="\n".join(measures))

    def settled(result):
        for node in settling:
            for name in (f"vf_{node}", f"vr_{node}"):
                if min(abs(result[name]), abs(setup.vdd - result[name])) > 0.01 * setup.vdd:
                    return f"node {node} not settled before its window ends ({result[name]:.4g} V)"
        return None

    inputs = tuple(setup.inputs) + (() if str(driver_path) == setup.netlist else (driver_path,))
    return runner.Job(f"{cell.name} pin {pin} load", deck, inputs, tuple(names), settled)


def pin_load(result, capacitances):
    """Rise and fall capacitance (fF) of a pin: the capacitor that gives the reference driver the delay that
    COPIES copies of the pin give it, over COPIES, linear between the capacitors (fF) of the run. A pin beyond the
    capacitors fails."""
    found = []
    for edge in ("r", "f"):
        pin = result[f"{edge}0"]
        times = [result[f"{edge}{index + 1}"] for index in range(len(capacitances))]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise ValueError(f"the reference driver's crossings do not rise with its capacitor: {times}")
        if not times[0] <= pin <= times[-1]:
            raise ValueError(f"the pin copies load the driver beyond the capacitors of {capacitances[0]:.4g} to "
                             f"{capacitances[-1]:.4g} fF")
        found.append(float(np.interp(pin, times, capacitances)) / COPIES)
    return tuple(found)


def full_swing(result, vdd):
    """Rise and fall charge (fF) of a pin's run over a full swing: each window's charge over the supply."""
    return abs(result["wrise"]) / vdd * 1e15, abs(result["wfall"]) / vdd * 1e15
