import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import kit


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    flavour: str
    ports: list
    text: str
    devices: list
    nets: dict

    @property
    def inputs(self):
        return [port for port in self.ports if port not in ("VDD", "VSS") and port not in self.outputs]

    @property
    def outputs(self):
        driven = {self.nets.get(node, node) for device in self.devices for node in (device.drain, device.source)}
        return [port for port in self.ports if port not in ("VDD", "VSS") and port in driven]


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return [(number, re.sub(r"\s\$.*$", "", text).strip()) for number, text in lines]


@lru_cache(maxsize=None)
def read(path):
    subckts, current = {}, None
    for number, line in _logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}:{number}: unexpected .subckt")
            current = Subckt(words[1], words[2:])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.lines.append((number, words))
        elif not head.startswith("."):
            raise NetlistError(f"{path}:{number}: element outside a subcircuit")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def _device(words, path, number):
    if len(words) < 6:
        raise NetlistError(f"{path}:{number}: device line too short")
    params = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if "nfin" not in params:
        raise NetlistError(f"{path}:{number}: device {words[0]} has no nfin")
    name = "N" + words[0][1:]
    return Device(name, words[1], words[2], words[3], words[4], words[5], int(float(params["nfin"])))


def cell(flavour, base):
    path = kit.cell_netlist(flavour)
    name = kit.cell_name(base, flavour)
    subckts = read(str(path))
    if name not in subckts:
        raise NetlistError(f"cell {name} is not in {path}")
    top = subckts[name]
    devices, called, nets, body = [], [], {}, []
    for number, words in top.lines:
        head = words[0][0].lower()
        if head == "m":
            device = _device(words, path, number)
            devices.append(device)
            params = " ".join(word for word in words[6:] if "=" in word and not word.lower().startswith("w="))
            body.append(" ".join([device.name, *words[1:6], params]))
        elif head == "x":
            target = words[-1]
            if target not in subckts:
                raise NetlistError(f"{path}:{number}: {words[0]} calls unknown subcircuit {target}")
            called.append(target)
            net = target.split("%", 1)[1] if "%" in target else target
            for node in words[2:-1]:
                nets[node] = net
            body.append(" ".join(words))
        elif head == "c" or head == "r":
            body.append(" ".join(words))
        else:
            raise NetlistError(f"{path}:{number}: unexpected element {words[0]} in {name}")
    if not devices:
        raise NetlistError(f"cell {name} has no transistors in {path}")
    text = []
    for target in dict.fromkeys(called):
        sub = subckts[target]
        text.append(f".subckt {sub.name} {' '.join(sub.ports)}")
        for number, words in sub.lines:
            if words[0][0].lower() not in "rc":
                raise NetlistError(f"{path}:{number}: parasitic subcircuit {sub.name} holds {words[0]}")
            text.append(" ".join(words))
        text.append(".ends")
    text.append(f".subckt {name} {' '.join(top.ports)}")
    text.extend(body)
    text.append(".ends")
    return Cell(name, flavour, list(top.ports), "\n".join(text) + "\n", devices, nets)


def write(cell_netlist, build="build"):
    folder = Path(build) / "netlists" / cell_netlist.flavour
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell_netlist.name}.sp"
    text = f"* {cell_netlist.name}, taken from the kit netlist with instances renamed for OSDI\n" + cell_netlist.text
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path
