from dataclasses import dataclass

import numpy as np

from . import ScaleError

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass(frozen=True)
class Network:
    polarity: str
    units: float
    stack: int
    stages: int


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


def network(cell, arc, state, edge, output_rises, opposing=False):
    """The devices that move the output toward its new rail (or, with opposing, hold it at the old one)."""
    pulls_up = output_rises != opposing
    polarity = "p" if pulls_up else "n"
    levels = dict(state)
    levels[arc.pin] = (1 if edge == "rise" else 0) if not opposing else (0 if edge == "rise" else 1)
    devices = [device for device in cell.devices if device.model.startswith(f"{polarity}mos")]
    gates = {_net(cell, device.gate) for device in devices}
    internal = sorted(gate for gate in gates if gate not in levels)
    if internal:
        return Network(polarity, float("nan"), 0, 2)
    edges = []
    for device in devices:
        gate = _net(cell, device.gate)
        if levels[gate] == (1 if polarity == "n" else 0):
            edges.append((_net(cell, device.drain), _net(cell, device.source), float(device.nfin)))
    rail = RAILS[polarity]
    units = _resistance(edges, arc.output, rail) if edges else None
    if units is None or not np.isfinite(units) or units <= 0:
        raise ScaleError(f"{cell.name} {arc.label}: no conducting {polarity}mos path from {arc.output} to {rail}")
    return Network(polarity, units, _depth(edges, arc.output, rail), 1)
