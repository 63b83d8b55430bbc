import json
import math
from dataclasses import dataclass, field

from .. import bound, files, kit
from ..cells import logic
from ..cells.characterise import Characteriser, midpoints
from ..cells.measure import output_rises
from ..liberty import LibertyError, Table, lookup_template, read_library
from ..liberty.table import EDGE_TABLES, TABLE_KINDS
from . import SpreadError
from .folder import open_folder

VDD_TOLERANCE = 0.0005
# steps over the smallest delay or transition that a direct run expects; halving the step moved a light
# load's transition by 0.08% where ten steps moved it by 0.87% (tests/test_spread.py)
RESOLUTION = 40



@dataclass(frozen=True)
class Point:
    quantity: str
    kind: str
    slew: float
    load: float
    scaled: float
    simulated: float

    @property
    def error(self):
        return self.scaled - self.simulated

    @property
    def bound(self):
        return float(bound.of(self.simulated))

    @property
    def percent(self):
        if self.simulated:
            return 100 * self.error / abs(self.simulated)
        return math.copysign(math.inf, self.error) if self.error else 0.0

    @property
    def score(self):
        return abs(self.error) / self.bound

    @property
    def misses(self):
        return abs(self.error) > self.bound


def worst(points):
    """The point furthest past its bound, relative to that bound; the first one on a tie."""
    found = None
    for point in points:
        if found is None or point.score > found.score:
            found = point
    if found is None:
        raise SpreadError("no point was compared")
    return found


@dataclass
class ArcEdge:
    cell: str
    base: str
    pin: str
    output: str
    sense: str
    edge: str
    points: list = field(default_factory=list)
    when: str = "default"

    @property
    def key(self):
        return f"{self.cell}/{self.pin}-{self.output}/{self.edge}"

    @property
    def arc(self):
        return (self.pin, self.output, self.sense)

    @property
    def name(self):
        return (self.cell, self.arc, self.edge)

    def worst(self, quantity=None):
        return worst([point for point in self.points if quantity in (None, point.quantity)])

    @property
    def kept(self):
        return not self.worst().misses


def verdicts(arc_edges):
    """Per cell, arc and output edge, whether it is kept: every one of its timing groups within the bound."""
    found = {}
    for arc_edge in arc_edges:
        found[arc_edge.name] = found.get(arc_edge.name, True) and arc_edge.kept
    return found


@dataclass
class Timing:
    cell: str
    base: str
    pin: str
    output: str
    sense: str
    group: object
    tables: dict
    state: tuple = None

    @property
    def key(self):
        return (self.pin, self.output, self.sense)

    @property
    def when(self):
        return "default" if self.state is None else logic.when(self.state)[0]


def source_library(folder):
    """The library as the scale step wrote it: the merged file, or the copy kept when an earlier run pruned it."""
    record_path = folder.spread / "record.json"
    if record_path.is_file():
        try:
            record = json.loads(record_path.read_text())
            same_scale = record["scale_sha256"] == files.sha256(folder.path / "scale.json")
            written = record["written_sha256"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise SpreadError(f"{record_path}: garbled ({error}); remove it and run the scale step again") from None
        if same_scale and (files.sha256(folder.merged) == written if folder.merged.is_file() else written is None):
            if not folder.unpruned.is_file():
                raise SpreadError(f"{folder.path}: {folder.unpruned.name} is gone, so the library as scaled is lost; "
                                  f"run the scale step again")
            return folder.unpruned
    if folder.merged.is_file():
        return folder.merged
    raise SpreadError(f"{folder.path}: no library {folder.merged.name}; run make -C {folder.path} after the scale step")


def _table(library, group):
    template = None
    if group.find("index_1") is None or group.find("index_2") is None:
        template = lookup_template(library, group.name)
    table = Table.from_group(group, template)
    if table.index_2 is None:
        raise SpreadError(f"{group.path}: a delay table needs index_2 (load)")
    return table


def timings(library, folder, source):
    cells = library.cells()
    if not cells:
        raise SpreadError(f"{source}: the library holds no cell")
    found = []
    for cell in cells:
        name = cell.name
        if "_ASAP7_75t_" not in name:
            raise SpreadError(f"{source}: cell {name} is not named as an ASAP7 cell")
        flavour = name.rsplit("_ASAP7_75t_", 1)[1]
        if flavour != folder.flavour:
            raise SpreadError(f"{source}: cell {name} is of flavour {flavour}, scale.json says {folder.flavour}")
        entry = folder.scale["cells"].get(name)
        if not isinstance(entry, dict) or "base" not in entry:
            raise SpreadError(f"{folder.path / 'scale.json'}: no base name for cell {name}")
        base = entry["base"]
        if kit.cell_name(base, flavour) != name:
            raise SpreadError(f"{folder.path / 'scale.json'}: base {base} does not name cell {name}")
        seen = set()
        for pin in cell.groups("pin"):
            for group in pin.groups("timing"):
                related, sense = group.get("related_pin", None), group.get("timing_sense", None)
                if related is None or sense is None:
                    raise SpreadError(f"{group.path}: no related_pin or timing_sense")
                tables = {table.kind: _table(library, table) for table in group.groups() if table.kind in TABLE_KINDS}
                gated = {kind for kind, (edge, _) in TABLE_KINDS.items()
                         if f"{name}/{related}-{pin.name}/{edge}" in folder.scale.get("left_out", {})}
                lacking = [kind for kind in TABLE_KINDS if kind not in tables and kind not in gated]
                if lacking:
                    raise SpreadError(f"{group.path} ({related}, {sense}): no {', '.join(lacking)}")
                try:
                    state = None if group.get("when", None) is None else logic.state_of(group.get("when"))
                except logic.LogicError as error:
                    raise SpreadError(f"{group.path}: {error}") from None
                timing = Timing(name, base, str(related), pin.name, str(sense), group, tables, state)
                if (timing.key, state) in seen:
                    raise SpreadError(f"{name}: two timing groups for {related} to {pin.name} {sense} "
                                      f"({timing.when})")
                seen.add((timing.key, state))
                found.append(timing)
    if not found:
        raise SpreadError(f"{source}: the library holds no timing group")
    return found


def grid(table):
    return (tuple(table.index_1.tolist()), tuple(table.index_2.tolist()))


def grid_passes(cell_timings):
    """Grids for the direct runs of one cell. An arc whose tables differ in grid, in one timing group or between
    its default and when groups, needs a run for each."""
    distinct = {}
    for timing in cell_timings:
        found = distinct.setdefault(timing.key, [])
        found += [each for each in dict.fromkeys(grid(table) for table in timing.tables.values()) if each not in found]
    passes = []
    for key, grids in distinct.items():
        for index, each in enumerate(grids):
            if len(passes) <= index:
                passes.append({})
            passes[index][key] = each
    for later in passes[1:]:
        for key, grids in distinct.items():
            later.setdefault(key, grids[0])
    return passes


def compare(table, direct, quantity, label):
    """Every grid entry, and the bilinear interpolation at every midpoint, against the direct runs."""
    slews, loads = grid(table)
    points = []
    for slew in sorted(set(slews) | set(midpoints(slews))):
        for load in sorted(set(loads) | set(midpoints(loads))):
            if (slew, load) not in direct:
                raise SpreadError(f"{label}: the direct run has no {quantity} at slew {slew:g} ps, load {load:g} fF")
            if slew in slews and load in loads:
                kind, scaled = "grid", float(table.values[slews.index(slew), loads.index(load)])
            else:
                kind, scaled = "between", float(table.interp(slew, load))
            points.append(Point(quantity, kind, slew, load, scaled, float(direct[(slew, load)])))
    return points


def compare_cell(characteriser, cell_timings, vdd):
    first = cell_timings[0]
    runs = []
    for grids in grid_passes(cell_timings):
        result = characteriser.cell(first.base, vdd=vdd, grids=grids, midpoints=True, refine=False,
                                    capacitance=False)
        groups = {(group.arc.pin, group.arc.output, group.arc.sense): group for group in result.groups}
        runs.append((grids, groups, {}))

    found = []
    for timing in cell_timings:
        label = f"{timing.cell} {timing.pin}->{timing.output} {timing.sense}" + (
            "" if timing.state is None else f" when {timing.when}")
        for edge, kinds in EDGE_TABLES.items():
            if not all(kind in timing.tables for kind in kinds):
                continue
            arc_edge = ArcEdge(timing.cell, timing.base, timing.pin, timing.output, timing.sense, edge, when=timing.when)
            for kind in kinds:
                table = timing.tables[kind]
                grids, groups, merged = next(run for run in runs if run[0][timing.key] == grid(table))
                if timing.key not in groups:
                    raise SpreadError(f"{label}: the direct run found no such arc")
                group = groups[timing.key]
                if timing.key not in merged:
                    merged[timing.key] = characteriser.tables(group)
                input_edge = next(each for each in ("rise", "fall") if output_rises(group.arc, each) == (edge == "rise"))
                if timing.state is None:
                    values = merged[timing.key][input_edge][0]
                elif len(group.arc.states) > 1 and timing.state in group.arc.states:
                    values = group.points[(group.arc.states.index(timing.state), input_edge)]
                else:
                    raise SpreadError(f"{label}: the direct run finds no such side state of the arc")
                quantity = TABLE_KINDS[kind][1]
                index = 0 if quantity == "delay" else 1
                direct = {point: pair[index] for point, pair in values.items()}
                arc_edge.points += compare(table, direct, quantity, f"{label} {kind}")
            found.append(arc_edge)
    return found


def check_supply(library, folder, source):
    try:
        nominal = library.number("nom_voltage")
    except LibertyError as error:
        raise SpreadError(str(error)) from None
    if abs(nominal - folder.vdd) > VDD_TOLERANCE:
        raise SpreadError(f"{source}: nom_voltage {nominal:g} V, scale.json says vdd {folder.vdd:g} V")


@dataclass
class Validation:
    folder: object
    source: object
    library: object
    timings: list
    arc_edges: list

    @property
    def verdicts(self):
        return verdicts(self.arc_edges)


def validate(path, build, jobs):
    folder = open_folder(path)
    source = source_library(folder)
    library = read_library(source)
    check_supply(library, folder, source)
    found = timings(library, folder, source)
    characteriser = Characteriser(folder.flavour, folder.corner, build, jobs, resolution=RESOLUTION)
    by_cell = {}
    for timing in found:
        by_cell.setdefault(timing.cell, []).append(timing)
    arc_edges = []
    for cell_timings in by_cell.values():
        arc_edges += compare_cell(characteriser, cell_timings, folder.vdd)
    return Validation(folder, source, library, found, arc_edges)
