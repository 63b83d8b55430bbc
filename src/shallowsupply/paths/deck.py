import re
from dataclasses import dataclass

from .. import kit
from ..cells import measure, waveform
from ..spice import netlist, runner
from . import PathError

CELL_NAME = re.compile(r"(\w+)_ASAP7_75t_(R|L|SL)")

# share of the supply by which a path net may miss its rail when the run ends
SETTLED = 0.01
STAGE_SETTLED = 0.05
STEP_FLOOR = 0.1e-12

# a quarter of the fastest stage moves no path delay of cmpmux4 L at 0.7 V by more than 0.3 ps from a tenth, at
# half the run time
STEPS = 4


@dataclass
class Setup:
    model: str
    vdd: float
    temp: float
    thresholds: measure.Thresholds
    shape: tuple
    transition: float
    load: float
    build: str = "build"


def kit_cells(design, build):
    """The kit's netlist of every cell that the design instantiates, rewritten as for characterisation."""
    found = {}
    for name in sorted({instance.cell for instance in design.instances}):
        match = CELL_NAME.fullmatch(name)
        if not match:
            raise PathError(f"{name} in {design.top} is not a cell name of the kit")
        try:
            cell = netlist.cell(match[2], match[1])
        except (netlist.NetlistError, OSError) as error:
            raise PathError(f"{name} in {design.top}: {error}") from None
        found[name] = (cell, netlist.write(cell, build).resolve())
    return found


def nodes(design, canonical):
    """Deck node of every net, numbered in name order; constants are the rails."""
    names = {canonical(net) for net in [*design.inputs, *design.outputs]}
    names |= {canonical(net) for instance in design.instances for net in instance.pins.values()}
    table = {"0": "vss", "1": "vdd"}
    for number, name in enumerate(sorted(names - set(table)), 1):
        table[name] = f"n{number}"
    return table


def stop_and_step(setup, path):
    """Stop and largest step (s) of a path's run: the launch reaches its delay threshold, then 1.5 times the STA
    arrival and two endpoint transitions; a quarter of the fastest stage delay, transition or input ramp."""
    ramp = setup.thresholds.ramp_time(setup.transition * 1e-12)
    end_slew = path.stages[-1].output_slew * 1e-12
    launch = waveform.to_delay(setup.thresholds, setup.transition * 1e-12, setup.shape)
    stop = measure.START + launch + 1.5 * (max(path.arrival, 0.0) * 1e-12 + 2 * end_slew)
    quick = [value * 1e-12 for stage in path.stages for value in (stage.delay, stage.output_slew) if value > 0]
    step = max(min([ramp, *quick]) / STEPS, STEP_FLOOR)
    return stop, step


def job(setup, design, canonical, values, cells, path, before, after, stop, step, stretch=1.0):
    """One run of the whole mapped netlist: the launch input moves from vector before to vector after, the
    other inputs sit at their rails and every output carries the load, if it has one."""
    table = nodes(design, canonical)
    vdd = setup.vdd
    middle = setup.thresholds.delay * vdd

    def level(net, vector):
        net = canonical(net)
        if net in ("0", "1"):
            return int(net)
        return values[net] >> vector & 1

    # sources
    sources = []
    for index, net in enumerate(design.inputs):
        node = table[canonical(net)]
        low, high = level(net, before) * vdd, level(net, after) * vdd
        if net == path.launch:
            edge = waveform.pwl(waveform.pairs(setup.thresholds, setup.transition * 1e-12, low, high, measure.START,
                                              setup.shape))
            sources.append(f"vlaunch {node} 0 pwl({edge})")
        elif low != high:
            raise PathError(f"input {net} toggles between vectors {before} and {after}")
        else:
            sources.append(f"vin{index} {node} 0 {low:g}")

    # instances
    lines, sets = [], []
    for index, instance in enumerate(design.instances):
        cell = cells[instance.cell][0]
        unknown = sorted(set(instance.pins) - set(cell.ports))
        if unknown:
            raise PathError(f"{instance.name} connects {', '.join(unknown)}, which {cell.name} lacks")
        ports = {}
        for port in cell.ports:
            if port in ("VDD", "VSS"):
                ports[port] = port.lower()
            elif port in instance.pins:
                ports[port] = table[canonical(instance.pins[port])]
            elif port in cell.inputs:
                raise PathError(f"input {port} of {instance.name} is left open")
            else:
                ports[port] = f"open{index}_{port.lower()}"
        lines.append(f"x{index} {' '.join(ports[port] for port in cell.ports)} {cell.name}")
        found = measure.levels(cell, {pin: level(instance.pins[pin], before) for pin in cell.inputs})
        text = measure.nodeset(cell, ports, f"x{index}", found, vdd)
        if text:
            sets.append(text)

    # loads
    # a load of 0 stands for fan-out gates in the netlist, which carry the outputs alone
    loads = [f"cload{index} {table[canonical(net)]} 0 {setup.load:g}f" for index, net in enumerate(design.outputs)
             if canonical(net) not in ("0", "1") and setup.load]

    # measures
    launch, end = table[canonical(path.launch)], table[canonical(path.endpoint)]
    final = stop - step
    # a max path ends where its net last crosses the threshold and a min path where it first does, because a
    # glitch of a side input can cross it more than once
    crossing = "last" if path.delay == "max" else "1"
    measures = [f"meas tran f find v({end}) at={final:.6g}"]
    rails = {}
    for number, stage in enumerate(path.stages):
        instance = next(each for each in design.instances if each.name == stage.instance)
        node = table[canonical(instance.pins[stage.output_pin])]
        measures.append(f"meas tran a{number} trig v({launch}) val={middle:.6g} {path.launch_edge}=1 "
                        f"targ v({node}) val={middle:.6g} {stage.output_edge}={crossing}")
        measures.append(f"meas tran s{number} find v({node}) at={final:.6g}")
        rails[f"s{number}"] = (vdd if stage.output_edge == "rise" else 0.0, stage.instance)
    if node != end:
        raise PathError(f"path {path.number} ends on {node}, not on its endpoint {path.endpoint}")
    names = "\n".join(f"* {node} {net}" for net, node in sorted(table.items(), key=lambda pair: pair[1])
                      if net not in ("0", "1"))
    includes = "\n".join(f".include {path_}" for _, path_ in sorted(cells.values(), key=lambda pair: pair[0].name))
    deck = runner.render("path.sp", top=design.top, path=path.label, before=before, after=after,
                         model=setup.model, includes=includes, temp=f"{setup.temp:g}", vdd=f"{vdd:g}",
                         sources="\n".join(sources), instances=names + "\n" + "\n".join(lines),
                         loads="\n".join(loads), nodesets="\n".join(sets), power_up=measure.power_up(stretch),
                         step=f"{step:.4g}", stop=f"{stop:.6g}", measures="\n".join(measures))
    rail = vdd if path.endpoint_edge == "rise" else 0.0

    def settled(result):
        if abs(result["f"] - rail) > SETTLED * vdd:
            return f"endpoint {path.endpoint} not settled ({result['f']:.4g} V at {final:.4g} s)"
        for name, (wanted, instance) in rails.items():
            if abs(result[name] - wanted) > STAGE_SETTLED * vdd:
                return f"output of {instance} ends at {result[name]:.4g} V, not at {wanted:g} V"
        return None

    inputs = (setup.model, kit.osdi(), *[path_ for _, path_ in cells.values()])
    label = f"{design.top} path {path.number} ({path.label}) vectors {before} to {after}"
    arrivals = tuple(f"a{number}" for number in range(len(path.stages)))
    return runner.Job(label, deck, tuple(inputs), ("f", *arrivals, *rails), settled)

