import json
from dataclasses import dataclass, field
from pathlib import Path

from . import PathError


@dataclass
class Drive:
    """A driving vector pair of a path: the vector before the launch edge and the one after it."""
    before: int
    after: int
    pairs: int
    off_state: list = field(default_factory=list)


def read_states(path):
    """The side-state record that characterise writes: (cell, pin, output, sense) -> the arc's side states and,
    for each input edge, the index of the state that set its tables and of the state that was fastest at the most
    entries."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        found = {}
        for cell, arcs in record["cells"].items():
            for arc in arcs:
                states = [{pin: level for pin, level in state} for state in arc["states"]]
                if any(level not in (0, 1) or type(level) is not int or not isinstance(pin, str)
                       for state in states for pin, level in state.items()):
                    raise ValueError(f"{cell} {arc['pin']}: a side level is not 0 or 1")
                if not states:
                    raise ValueError(f"{cell} {arc['pin']}: no side state")
                chosen = {"state": {}, "fastest": {}}
                for name, what in (("state", "table"), ("fastest", "fastest")):
                    for edge in ("rise", "fall"):
                        if name not in arc["tables"][edge]:
                            raise ValueError(f"{cell} {arc['pin']} {edge}: no {what} state")
                        index = arc["tables"][edge][name]
                        if type(index) is not int:
                            raise ValueError(f"{cell} {arc['pin']} {edge}: {what} state {index!r} is not an integer")
                        if not 0 <= index < len(states):
                            raise ValueError(f"{cell} {arc['pin']}: {what} state out of range")
                        chosen[name][edge] = index
                found[(cell, arc["pin"], arc["output"], arc["sense"])] = (states, chosen["state"], chosen["fastest"])
    except OSError as error:
        raise PathError(f"side-state record {path} cannot be read ({error.strerror})") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise PathError(f"side-state record {path} is garbled ({error})") from None
    return found


def canonical(design, net):
    seen = set()
    while net in design.aliases:
        if net in seen:
            raise PathError(f"assign statements of {design.top} loop through {net}")
        seen.add(net)
        net = design.aliases[net]
    return net


def stage_nets(design, path):
    """Input, output and side nets of every stage, checked to run from the launch port to the endpoint."""
    instances = {instance.name: instance for instance in design.instances}
    previous = canonical(design, path.launch)
    if path.launch not in design.inputs:
        raise PathError(f"path {path.number} starts at {path.launch}, which is no input of {design.top}")
    nets = []
    for stage in path.stages:
        instance = instances.get(stage.instance)
        if instance is None:
            raise PathError(f"path {path.number} passes {stage.instance}, which is not in the netlist")
        if instance.cell != stage.cell:
            raise PathError(f"path {path.number}: {stage.instance} is {instance.cell} in the netlist, not {stage.cell}")
        for pin in (stage.input_pin, stage.output_pin):
            if pin not in instance.pins:
                raise PathError(f"path {path.number}: {stage.instance} has no pin {pin} connected")
        into = canonical(design, instance.pins[stage.input_pin])
        if into != previous:
            raise PathError(f"path {path.number} reaches {stage.instance}/{stage.input_pin} on {into}, where the "
                            f"stage before drives {previous}")
        sides = {pin: net for pin, net in instance.pins.items() if pin not in (stage.input_pin, stage.output_pin)}
        previous = canonical(design, instance.pins[stage.output_pin])
        nets.append((into, previous, sides))
    if canonical(design, path.endpoint) != previous:
        raise PathError(f"path {path.number} ends on {previous}, which does not drive {path.endpoint}")
    return nets


class Sensitiser:
    def __init__(self, design, values, cells, states):
        self.design = design
        self.values = values
        self.cells = cells
        self.states = states
        self.width = len(design.inputs)
        self.full = (1 << (1 << self.width)) - 1

    def nets(self, path):
        """Input, output and side-input nets of each stage; other outputs of a cell are no side inputs."""
        found = []
        for (into, out, sides), stage in zip(stage_nets(self.design, path), path.stages):
            if stage.cell not in self.cells:
                raise PathError(f"path {path.number} passes {stage.instance} of {stage.cell}, which is not in the library")
            inputs = self.cells[stage.cell][0]
            found.append((into, out, {pin: net for pin, net in sides.items() if pin in inputs}))
        return found

    def _value(self, net):
        if net in ("0", "1"):
            return self.full if net == "1" else 0
        if net not in self.values:
            raise PathError(f"net {net} has no value in the logic simulation of {self.design.top}")
        return self.values[net]

    def _level(self, net, level):
        value = self._value(net)
        return value if level else self.full & ~value

    def _launch(self, path):
        """Masks of the vectors before the edge, and how a value after the edge is brought to its vector before."""
        # the launch input's own value is the mask of the vectors that set it
        step = 1 << self.design.inputs.index(path.launch)
        high = self._value(path.launch)
        if path.launch_edge == "rise":
            low = self.full & ~high
            return low, lambda value: (value >> step) & low, step
        return high, lambda value: (value << step) & high, -step

    def drivers(self, path):
        """Vectors before the edge of every pair that drives the path: only the launch input toggles, every path
        net toggles with its reported edge, and every side input of a stage holds its value."""
        mask, after, _ = self._launch(path)
        for (into, out, sides), stage in zip(self.nets(path), path.stages):
            for net, edge in ((into, stage.input_edge), (out, stage.output_edge)):
                rising = edge == "rise"
                mask &= self._level(net, not rising) & after(self._level(net, rising))
            for net in sides.values():
                value = self._value(net)
                mask &= self.full & ~(value ^ after(value))
        return mask

    def side_state(self, sides, vector):
        return {pin: (self._value(net) >> vector) & 1 for pin, net in sides.items()}

    def _arc(self, stage):
        key = (stage.cell, stage.input_pin, stage.output_pin, stage.sense)
        if key not in self.states:
            raise PathError(f"the side-state record has no arc {stage.input_pin}->{stage.output_pin} "
                            f"{stage.sense} of {stage.cell}")
        return self.states[key]

    def table_state(self, stage):
        states, tables, _ = self._arc(stage)
        return states[tables[stage.input_edge]]

    def fastest_state(self, stage):
        states, _, fastest = self._arc(stage)
        return states[fastest[stage.input_edge]]

    def off_state(self, path, vector, nets=None, wanted=None):
        """Stages whose side inputs are not in the wanted state, by default the one that set their table, under
        the vector before the edge."""
        wanted = wanted or self.table_state
        found = []
        for (_, _, sides), stage in zip(nets or self.nets(path), path.stages):
            given, state = self.side_state(sides, vector), wanted(stage)
            if given != state:
                found.append((stage, given, state))
        return found

    def _pick(self, path, wanted):
        """The driving pair that leaves the fewest stages off their wanted state, the lowest vector first among
        equals; None for a false path."""
        mask = self.drivers(path)
        if not mask:
            return None
        _, _, step = self._launch(path)
        nets = self.nets(path)
        best = None
        for vector in range(1 << self.width):
            if not mask >> vector & 1:
                continue
            off = self.off_state(path, vector, nets, wanted)
            if best is None or len(off) < len(best[1]):
                best = (vector, off)
        return Drive(best[0], best[0] + step, bin(mask).count("1"), best[1])

    def choose(self, path):
        """The driving pair that puts the most stages in their table's side state."""
        return self._pick(path, self.table_state)

    def fastest(self, path):
        """The driving pair that puts the most stages in the fastest side state of their arc and input edge, which
        OpenSTA's min analysis takes from the timing groups with when."""
        return self._pick(path, self.fastest_state)

    def confirm(self, path, before):
        """Refuses a vector pair that does not drive the path, naming the first net that fails."""
        _, after, step = self._launch(path)
        vector = before + step
        bit = self.design.inputs.index(path.launch)
        if not 0 <= vector < 1 << self.width or (before >> bit & 1) != (path.launch_edge == "fall"):
            raise PathError(f"vector {before} cannot launch a {path.launch_edge} edge on {path.launch}")

        def level(net, index):
            return self._value(net) >> index & 1

        for (into, out, sides), stage in zip(self.nets(path), path.stages):
            for net, edge in ((into, stage.input_edge), (out, stage.output_edge)):
                wanted = (int(edge == "fall"), int(edge == "rise"))
                if (level(net, before), level(net, vector)) != wanted:
                    raise PathError(f"vectors {before} and {vector} do not drive path {path.number}: net {net} at "
                                    f"{stage.instance} goes {level(net, before)} to {level(net, vector)}, not "
                                    f"{wanted[0]} to {wanted[1]}")
            for pin, net in sides.items():
                if level(net, before) != level(net, vector):
                    raise PathError(f"vectors {before} and {vector} do not drive path {path.number}: side input "
                                    f"{stage.instance}/{pin} toggles")
        return vector
