from dataclasses import dataclass

import numpy as np

from ..cells import measure
from . import ScaleError

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Network:
    polarity: str
    units: float
    stack: int


def _net(cell, node):
    return cell.nets.get(node, node)


def _resistance(edges, start, end):
    """Effective resistance between two nets of a network of conductances (one fin is 1)."""
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for a, b, _ in edges:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    if end not in reached:
        return None
    edges = [(a, b, conductance) for a, b, conductance in edges if a in reached]
    nets = sorted(reached)
    index = {net: k for k, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for a, b, conductance in edges:
        i, j = index[a], index[b]
        matrix[i, i] += conductance
        matrix[j, j] += conductance
        matrix[i, j] -= conductance
        matrix[j, i] -= conductance
    current = np.zeros(len(nets))
    current[index[start]] = 1.0
    keep = [k for k in range(len(nets)) if k != index[end]]
    reduced = matrix[np.ix_(keep, keep)]
    voltage = np.linalg.solve(reduced, current[keep])
    return float(voltage[keep.index(index[start])])


def _depth(edges, start, end):
    """Most devices in series on any path from start to end."""
    best = 0
    stack = [(start, 0, {start})]
    while stack:
        net, count, seen = stack.pop()
        if net == end:
            best = max(best, count)
            continue
        for a, b, _ in edges:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in seen:
                    stack.append((there, count + 1, seen | {there}))
    return best


def _conducts(polarity, level):
    return level == (1 if polarity == "n" else 0)


def levels(cell, inputs, nets):
    """Levels of the inputs and of every net of the cell that the inputs fix; each of nets must have one."""
    found = measure.levels(cell, inputs)
    missing = sorted(net for net in nets if net not in found and net not in inputs)
    if missing:
        raise ScaleError(f"{cell.name}: no level for {', '.join(missing)} at {dict(inputs)}, driven to both rails or to none")
    return dict(inputs) | found


def _pulling(cell, known, node, polarity):
    devices = [device for device in cell.devices if device.model.startswith(f"{polarity}mos")]
    edges = [(_net(cell, device.drain), _net(cell, device.source), float(device.nfin)) for device in devices
             if _conducts(polarity, known[_net(cell, device.gate)])]
    rail = RAILS[polarity]
    units = _resistance(edges, node, rail) if edges else None
    if units is None or not np.isfinite(units) or units <= 0:
        raise ScaleError(f"{cell.name}: no conducting {polarity}mos path from {node} to {rail}")
    return Network(polarity, units, _depth(edges, node, rail))


@dataclass(frozen=True)
class Stage:
    node: str
    pull: Network
    oppose: Network


def stages(cell, arc, state, edge):
    """The stages of an arc in one side state and input edge, input first: each stage's driven net, the
    network that moves it to its new level and the network that held it at the old one. A stage whose
    net keeps its level is no stage, so an inner inverter that holds still leaves a single stage."""
    before = dict(state, **{arc.pin: 0 if edge == "rise" else 1})
    after = dict(state, **{arc.pin: 1 if edge == "rise" else 0})
    gates = {_net(cell, device.gate) for device in cell.devices} - set(after)
    old, new = levels(cell, before, gates | {arc.output}), levels(cell, after, gates | {arc.output})
    if old[arc.output] == new[arc.output]:
        raise ScaleError(f"{cell.name} {arc.label}: output {arc.output} does not switch")
    moved = [net for net in sorted(gates) if net != arc.output and old[net] != new[net]]
    if len(moved) > 1:
        raise ScaleError(f"{cell.name} {arc.label}: inner nets {', '.join(moved)} all switch; one inner stage is modelled")
    found = []
    for node in moved + [arc.output]:
        rises = new[node] == 1
        pull = _pulling(cell, new, node, "p" if rises else "n")
        oppose = _pulling(cell, old, node, "n" if rises else "p")
        found.append(Stage(node, pull, oppose))
    return found


def fins(cell, net):
    """Fins whose gate is the net."""
    return sum(device.nfin for device in cell.devices if _net(cell, device.gate) == net)
