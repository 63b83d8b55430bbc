import re
from dataclasses import dataclass, field
import pathlib

from . import PathError

DELAYS = ("max", "min")
EDGES = ("rise", "fall")
SECTIONS = tuple((delay, edge) for delay in DELAYS for edge in EDGES)
END = "end of paths"

EDGE_MARK = {"^": "rise", "v": "fall"}
NUMBER = r"-?\d+(?:\.\d+)?"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)*)([v^]) (\S+) \(([^)]*)\)$")
EXTERNAL = re.compile(rf"^\s*(?:{NUMBER}\s+){{2}}[v^] input external delay$")
ARRIVAL = re.compile(rf"^\s*({NUMBER})\s+data arrival time$")
SETTINGS = {"input_transition": rf"input transition ({NUMBER}) ps", "output_load": rf"output load ({NUMBER}) fF",
            "path_count": r"paths (\d+)"}


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_slew: float
    output_slew: float
    load: float
    delay: float

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


@dataclass
class Path:
    delay: str
    launch: str
    launch_edge: str
    endpoint: str
    endpoint_edge: str
    arrival: float
    stages: list = field(default_factory=list)
    number: int = 0

    @property
    def key(self):
        return (self.endpoint, self.endpoint_edge, self.delay)

    @property
    def label(self):
        pins = " ".join(f"{stage.instance}/{stage.input_pin}" for stage in self.stages)
        return f"{self.launch} {self.launch_edge} {pins} {self.endpoint} {self.endpoint_edge}"


@dataclass
class Report:
    transition: float
    load: float
    count: int
    paths: list


def _numbers(text):
    return [float(word) for word in text.split()]


def _block(block, number, where, delay, edge):
    lines = block.splitlines()
    start = re.match(r"^(\S+) \(input port\)", lines[0])
    end = next((re.match(r"^Endpoint: (\S+) \(output port\)$", line) for line in lines
                if line.startswith("Endpoint: ")), None)
    kind = next((line.split(": ", 1)[1] for line in lines if line.startswith("Path Type: ")), None)
    if not start or not end or kind is None:
        raise PathError(f"{where}: path {number} has no input port start, output port end or path type")
    if kind != delay:
        raise PathError(f"{where}: path {number} is a {kind} path in the {delay} {edge} section")
    try:
        top = next(index for index, line in enumerate(lines) if line.strip().endswith("Description"))
        header = lines[top].split()
        if header != ["Cap", "Slew", "Delay", "Time", "Description"]:
            raise PathError(f"{where}: path {number} has the fields {' '.join(header)}, not Cap Slew Delay Time")
        bottom = next(index for index, line in enumerate(lines) if ARRIVAL.match(line))
    except StopIteration:
        raise PathError(f"{where}: path {number} has no field header or no data arrival time") from None
    arrival = float(ARRIVAL.match(lines[bottom])[1])

    rows = []
    for line in lines[top + 2:bottom]:
        if not line.strip() or EXTERNAL.match(line):
            continue
        match = ROW.match(line)
        if not match:
            raise PathError(f"{where}: path {number} holds a row that cannot be parsed: {line.strip()!r}")
        values = _numbers(match[1])
        if len(values) not in (3, 4):
            raise PathError(f"{where}: path {number} row {line.strip()!r} has {len(values)} numbers")
        cap = values[0] if len(values) == 4 else None
        rows.append((cap, *values[-3:], EDGE_MARK[match[2]], match[3], match[4]))
    if len(rows) < 4 or rows[0][6] != "in" or rows[-1][6] != "out":
        raise PathError(f"{where}: path {number} does not run from an input port through a cell to an output port")
    if rows[0][5] != start[1] or rows[-1][5] != end[1]:
        raise PathError(f"{where}: path {number} rows start at {rows[0][5]} and end at {rows[-1][5]}, where its "
                        f"header names {start[1]} and {end[1]}")
    if rows[-1][4] != edge:
        raise PathError(f"{where}: path {number} ends with a {rows[-1][4]} edge in the {delay} {edge} section")

    path = Path(delay, start[1], rows[0][4], end[1], rows[-1][4], arrival, number=number)
    cells = rows[1:-1]
    if len(cells) % 2:
        raise PathError(f"{where}: path {number} has a cell pin without its pair")
    for into, out in zip(cells[0::2], cells[1::2]):
        instance, input_pin = into[5].rsplit("/", 1) if "/" in into[5] else (None, None)
        other, output_pin = out[5].rsplit("/", 1) if "/" in out[5] else (None, None)
        if instance is None or instance != other or into[6] != out[6] or out[0] is None:
            raise PathError(f"{where}: path {number} rows {into[5]} and {out[5]} are not the input and output "
                            f"of one cell")
        path.stages.append(Stage(instance, out[6], input_pin, output_pin, into[4], out[4], into[1], out[1],
                                 out[0], out[2]))
    previous = path.launch_edge
    for stage in path.stages:
        if stage.input_edge != previous:
            raise PathError(f"{where}: path {number} reaches {stage.instance}/{stage.input_pin} with a "
                            f"{stage.input_edge} edge after a {previous} edge")
        previous = stage.output_edge
    if previous != path.endpoint_edge:
        raise PathError(f"{where}: path {number} leaves its last cell with a {previous} edge and reaches "
                        f"{path.endpoint} with a {path.endpoint_edge} edge")
    if abs(sum(stage.delay for stage in path.stages) - arrival) > 1e-3 * max(1.0, abs(arrival)):
        raise PathError(f"{where}: path {number} stage delays do not add up to its arrival {arrival}")
    return path


def read(path):
    """Paths of a report that sta/paths.tcl wrote, each section checked against its delay and endpoint edge."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"timing report {path} cannot be read ({error})") from None
    lines = text.splitlines()
    if not lines or lines[-1] != END:
        raise PathError(f"{path} does not end with '{END}', so OpenSTA stopped before the last section")

    settings = {}
    for line, (name, form) in zip(lines[:3], SETTINGS.items()):
        match = re.fullmatch(form, line)
        if not match:
            raise PathError(f"{path}: line {line!r} should give the {name.replace('_', ' ')}")
        settings[name] = float(match[1])

    sections = re.split(r"^section (max|min) (rise|fall)$", "\n".join(lines[3:-1]), flags=re.M)
    if sections[0].strip():
        raise PathError(f"{path}: text before the first section")
    found = list(zip(sections[1::3], sections[2::3]))
    if found != list(SECTIONS):
        raise PathError(f"{path}: sections {', '.join(' '.join(pair) for pair in found)} where "
                        f"{', '.join(' '.join(pair) for pair in SECTIONS)} are needed")

    paths, number = [], 0
    for (delay, edge), body in zip(found, sections[3::3]):
        blocks = body.split("\nStartpoint: ")[1:]
        if not blocks and "No paths found." not in body:
            raise PathError(f"{path}: the {delay} {edge} section holds neither a path nor 'No paths found.'")
        for block in blocks:
            number += 1
            paths.append(_block(block, number, path, delay, edge))
    return Report(settings["input_transition"], settings["output_load"], int(settings["path_count"]), paths)
