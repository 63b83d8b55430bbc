import json
import math
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import files, kit
from ..devices import FitError
from ..devices import checks as device_checks
from ..liberty import library as liberty_library
from ..liberty.table import Table
from ..spice import netlist, runner
from . import logic, measure, shipped, waveform, write

LIGHTEST_LOAD_FF = 0.1
LIGHT_LOAD_STEP = 8.0
# these keep the kit's own load index: with the light loads, SL INVx1 missed the leave-one-out gate and
# XNOR2xp5 L B to Y the unseen points at alpha 0.4, in tables that the scaling step refines between its anchors
KIT_LOAD_FLAVOURS = ("SL",)
KIT_LOAD_CELLS = ("XNOR2xp5",)
MIDPOINT_MISS = 0.025
MIDPOINT_FLOOR_PS = 1.0
MOST_ADDED = 3
NOMINAL_TOLERANCE_V = 1e-6
PILOT_SETTLE_PS = 200.0
# time steps over the smallest delay or transition that a run expects, and over the first pilot's ramp
RESOLUTION = 10
UNIT_GRID_LOAD_FF = 46.08
STATES = "states.json"


class CharacteriseError(Exception):
    pass


@dataclass
class Group:
    arc: logic.Arc
    slews: list
    loads: list
    points: dict = field(default_factory=dict)
    worst: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


@dataclass
class CellResult:
    name: str
    base: str
    area: float
    pins: list
    outputs: dict
    capacitance: dict
    groups: list
    swing: dict = field(default_factory=dict)


@dataclass
class Prepared:
    result: CellResult
    spice: object
    setup: object
    stretch: float
    grid_load: float


def arc_key(arc):
    return (arc.pin, arc.output, arc.sense)


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"cell list not found: {path}")

    # utf-8-sig drops the byte order mark that some editors put first, which would otherwise stick to the first name
    try:
        text = path.read_text(encoding="utf-8-sig")
    except UnicodeDecodeError:
        raise CharacteriseError(f"cell list {path} is not UTF-8 text") from None
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        name = line.split("#", 1)[0].strip()
        if not name:
            continue
        if not (name.isascii() and name.replace("_", "").isalnum()):
            raise CharacteriseError(f"cell list {path}: {ascii(name)} is not a cell name")
        if name in lines:
            raise CharacteriseError(f"cell list {path}:{number}: {name} is named again (first on line {lines[name]}); "
                                    f"remove one of them")
        lines[name] = number
    if not lines:
        raise CharacteriseError(f"cell list {path} names no cell")
    return list(lines)


def light_loads(loads):
    """The kit's load index extended down to LIGHTEST_LOAD_FF, below one input of the kit's smallest gate, in
    geometric steps of at most LIGHT_LOAD_STEP, so that a driver of one gate input with no wire is not
    extrapolated."""
    if not loads or min(loads) <= 0:
        raise CharacteriseError(f"load index {list(loads)} is empty or not positive")
    first = min(loads)
    if first <= LIGHTEST_LOAD_FF:
        return sorted(loads)
    steps = math.ceil(math.log(first / LIGHTEST_LOAD_FF) / math.log(LIGHT_LOAD_STEP) - 1e-9)
    added = {round(LIGHTEST_LOAD_FF * (first / LIGHTEST_LOAD_FF) ** (step / steps), 4) for step in range(steps)}
    return sorted(added | set(loads))


def load_index(flavour, base, loads):
    """The load index that a cell is characterised on: the kit's, extended by light_loads unless the flavour or
    the cell keeps the kit's own."""
    # light_loads refuses an empty or non-positive index in either case
    extended = light_loads(loads)
    return sorted(loads) if flavour in KIT_LOAD_FLAVOURS or base in KIT_LOAD_CELLS else extended


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def worst_of(states):
    """Entry by entry, the slowest side state's delay, the largest transition, and the index of that state."""
    merged, chosen = {}, {}
    for point in states[0]:
        delays = [points[point][0] for points in states]
        index = max(range(len(states)), key=lambda k: delays[k])
        merged[point] = (delays[index], max(points[point][1] for points in states))
        chosen[point] = index
    return merged, chosen


def pilot_settle(loads, stretch, grid_load):
    """Time (s) that a run with no run to go by waits after its input edge: 200 ps at the nominal supply and
    200 ps more for every 5 fF of load, times the stretch of the gate delay at this supply."""
    if not grid_load > 0:
        raise CharacteriseError(f"largest load of the shipped grid is {grid_load} fF")

    # the kit sizes each load grid to its cell's drive, so a strong cell's load counts as the same share of the
    # 46.08 fF that the grid of a unit-drive cell ends on
    load = max(loads) * min(1.0, UNIT_GRID_LOAD_FF / grid_load)
    return PILOT_SETTLE_PS * 1e-12 * stretch * (1 + load / 5)


def pilot_stop(setup, slew, loads, stretch, grid_load):
    """Stop time (s) of the first pilot. A run that has not settled by then is run again with a later stop."""
    return measure.START + measure.edge_time(setup, slew * 1e-12) + pilot_settle(loads, stretch, grid_load)


def midpoint_misses(slews, loads, table):
    """Midpoints of every interval where bilinear interpolation misses the direct run: (axis, value, miss)."""
    found = []
    grid = Table(slews, loads, [[table[(slew, load)] for load in loads] for slew in slews])
    mid_slews, mid_loads = midpoints(slews), midpoints(loads)
    checks = ([(s, c, "slew", s) for s in mid_slews for c in loads]
              + [(s, c, "load", c) for s in slews for c in mid_loads]
              + [(s, c, "both", (s, c)) for s in mid_slews for c in mid_loads])
    if not checks:
        return found
    interpolated = grid.interp(np.array([check[0] for check in checks]), np.array([check[1] for check in checks]))
    for (slew, load, axis, where), value in zip(checks, interpolated):
        direct = table[(slew, load)]
        error = float(value) - direct
        if abs(error) > max(MIDPOINT_MISS * abs(direct), MIDPOINT_FLOOR_PS):
            found.append((axis, where, error, direct, slew, load))
    return found


class Characteriser:
    def __init__(self, flavour, corner, build, jobs, progress=True, resolution=RESOLUTION):
        self.resolution = resolution
        self.flavour = kit.check_flavour(flavour)
        self.corner = kit.check_corner(corner)
        self.build = Path(build)
        self.library = shipped.Shipped(flavour, corner)
        self.runner = runner.Runner(build, jobs, progress)
        model = kit.model_card(corner)
        self.model = model
        self.header = self.library.header()
        self.setup_base = dict(model=str(model), vdd=self.header.vdd, temp=self.header.temp,
                               thresholds=self.header.thresholds)

    def log(self, text):
        print(text, file=sys.stderr, flush=True)

    def setup(self, path, vdd=None):
        values = dict(self.setup_base)
        if vdd is not None:
            values["vdd"] = vdd
        values["shape"] = self.shape(values["vdd"])
        return measure.Setup(netlist=str(path), inputs=(self.model, kit.osdi(), path), **values)

    def shape(self, vdd):
        """The input edge at vdd."""
        return waveform.shape_for(self.flavour, vdd, self.corner)

    def stretch(self, vdd):
        """Ratio of a gate's switching time at vdd to that at the library's supply, from the device fit. The
        library's own supply needs no fit."""
        if math.isclose(vdd, self.header.vdd, rel_tol=0.0, abs_tol=NOMINAL_TOLERANCE_V):
            return 1.0

        # imported here, because the anchors import this module
        from ..scaling import ScaleError, anchors

        lead = f"{vdd:g} V is not the library's {self.header.vdd:g} V, so the first runs need the device fit"
        source = device_checks.path(self.build, self.corner)
        try:
            fit = device_checks.load_fit(self.build, self.corner)
            if self.flavour not in fit["flavours"]:
                raise CharacteriseError(f"{lead}, and {source} has no flavour {self.flavour}")
            return anchors.stretch(fit, self.flavour, vdd)
        except (FitError, ScaleError) as error:
            raise CharacteriseError(f"{lead}: {error}") from None
        except (KeyError, IndexError, TypeError) as error:
            raise CharacteriseError(f"{lead}, and {source} is garbled ({error!r})") from None

    def look_up(self, bases):
        """Finds every cell in the kit netlist, the shipped Liberty and the LEF, so that a bad name stops the
        command before the first run."""
        for base in bases:
            name = kit.cell_name(base, self.flavour)
            netlist.cell(self.flavour, base)
            self.library.cell(name)
            self.library.area(name)

    def cell(self, base, vdd=None, grids=None, midpoints=True, refine=True, capacitance=True):
        """Characterises one cell. vdd overrides the library's supply; grids maps an arc's
        (pin, output, sense) to its (slews, loads), the shipped grid being the default."""
        return self.arcs(self.prepare(base, vdd, grids, capacitance), midpoints, refine)

    def prepare(self, base, vdd=None, grids=None, capacitance=True):
        """The runs of a cell that need no arc: its truth table, its arcs and grids, and its pin capacitance."""
        name = kit.cell_name(base, self.flavour)
        spice = netlist.cell(self.flavour, base)
        shipped_cell = self.library.cell(name)
        path = netlist.write(spice, self.build).resolve()
        setup = self.setup(path, vdd)
        stretch = self.stretch(setup.vdd)
        self.log(f"{name}: truth table at {setup.vdd:g} V")
        inputs, outputs = spice.inputs, spice.outputs
        table = logic.truth_table(self._truth(name, spice, setup, stretch), inputs, outputs, setup.vdd, name)
        arcs = logic.arcs(table, inputs, outputs)
        if not arcs:
            raise CharacteriseError(f"{name}: no input moves an output")
        functions = {output: logic.function(table, inputs, output) for output in outputs}
        groups = []
        for arc in arcs:
            if grids is None:
                slews, loads = shipped_cell.grid()
                loads = load_index(self.flavour, base, loads)
            else:
                if arc_key(arc) not in grids:
                    raise CharacteriseError(f"{name}: no grid given for arc {arc.label}")
                slews, loads = grids[arc_key(arc)]
            groups.append(Group(arc, sorted(slews), sorted(loads)))
        grid_load = max(shipped_cell.grid()[1])
        found = self._capacitance(setup, spice, groups, stretch, grid_load) if capacitance else {}
        result = CellResult(name, base, self.library.area(name), inputs, functions,
                            {pin: pair[0] for pin, pair in found.items()}, groups,
                            {pin: pair[1] for pin, pair in found.items()})
        return Prepared(result, spice, setup, stretch, grid_load)

    def arcs(self, prepared, midpoints=True, refine=True):
        result, groups = prepared.result, prepared.result.groups
        arcs = [group.arc for group in groups]
        self.log(f"{result.name}: {len(arcs)} arcs, {sum(len(arc.states) for arc in arcs)} side states")
        self._measure(prepared.setup, prepared.spice, groups, prepared.stretch, prepared.grid_load, midpoints, refine)
        return result

    def _truth(self, name, spice, setup, stretch):
        """Every input vector in a deck of its own, so that a vector whose operating point needs gmin stepping
        slows no other."""
        jobs = []
        for index, vector in enumerate(logic.vectors(spice.inputs)):
            deck = logic.truth_deck(spice, spice.inputs, spice.outputs, setup.model, setup.netlist, setup.vdd,
                                    setup.temp, [index], stretch)
            label = " ".join(f"{pin}={bit}" for pin, bit in vector.items())
            expect = tuple(f"o_{index}_{pin.lower()}" for pin in spice.outputs)
            jobs.append(runner.Job(f"{name} truth table" + (f" at {label}" if label else ""), deck, setup.inputs, expect))
        merged = {}
        for result in self.runner.run_all(jobs):
            merged.update(result)
        return merged

    def _specs(self, group, slews, loads):
        return [(group, state, edge, slews, loads) for state in range(len(group.arc.states)) for edge in ("rise", "fall")]

    def _run(self, setup, spice, specs, steps, stops):
        jobs_left = list(range(len(specs)))
        stops = [list(each) for each in stops]
        found = [None] * len(specs)
        stretch = self.stretch(setup.vdd)
        for attempt in range(measure.RETRIES + 1):
            jobs = [measure.arc_job(setup, spice, specs[k][0].arc, specs[k][1], specs[k][2], specs[k][3], specs[k][4],
                                    steps[k], stops[k], stretch) for k in jobs_left]
            results = self.runner.run(jobs)
            failed = []
            for k, result in zip(jobs_left, results):
                if isinstance(result, runner.Failure):
                    failed.append((k, result))
                else:
                    found[k] = measure.unpack(result, specs[k][3], specs[k][4])
            if not failed:
                return found
            jobs_left = [k for k, _ in failed]

            # ngspice giving up on a time step wants a shorter maximum step, anything else a later stop
            stalled = {k for k, result in failed if "Timestep too small" in Path(result.log).read_text()}
            steps = [[step / 4 for step in each] if k in stalled else each for k, each in enumerate(steps)]
            stops = [[measure.START + 2 * (stop - measure.START) for stop in each] if k in jobs_left and k not in stalled
                     else each for k, each in enumerate(stops)]
        k, result = failed[0]
        raise runner.RunError(f"{result.label}: {result.reason} after {measure.RETRIES} retries with a later stop or a shorter step "
                              f"(slews {', '.join(f'{s:g}' for s in specs[k][3])} ps; deck and log in {result.log})")

    def _measure(self, setup, spice, groups, stretch, grid_load, with_midpoints=True, refine=True):
        full = {id(group): (sorted(set(group.slews) | set(midpoints(group.slews) if with_midpoints else ())),
                            sorted(set(group.loads) | set(midpoints(group.loads) if with_midpoints else ())))
                for group in groups}
        pilots = {}

        # pilot at the smallest slew, with the ramp in as many steps as the resolution
        specs = [spec for group in groups for spec in self._specs(group, full[id(group)][0][:1], full[id(group)][1])]
        steps = [[measure.ramp_time(setup, spec[3][0] * 1e-12) / self.resolution] for spec in specs]
        stops = [[pilot_stop(setup, spec[3][0], spec[4], stretch, grid_load)] for spec in specs]
        self._keep(spice, specs, self._run(setup, spice, specs, steps, stops), pilots)

        # pilot at the largest slew, timed from the first
        specs = [spec for group in groups for spec in self._specs(group, full[id(group)][0][-1:], full[id(group)][1])
                 if len(full[id(group)][0]) > 1]
        self._keep(spice, specs, self._extend(setup, spice, specs, pilots, split=False), pilots)

        # every slew between, timed from the two pilots
        specs = [spec for group in groups for spec in self._specs(group, full[id(group)][0][1:-1], full[id(group)][1])]
        self._extend(setup, spice, specs, pilots)
        if refine:
            for group in groups:
                self._refine(setup, spice, group, pilots)

    def _keep(self, spice, specs, found, pilots):
        for spec, points in zip(specs, found):
            if not any(delay > 0 for delay, _ in points.values()):
                raise CharacteriseError(f"{spice.name} {spec[0].arc.label}: no positive delay at slew {spec[3][0]:g} ps")
            by_load = {load: points[(spec[3][0], load)] for load in spec[4]}
            pilots.setdefault((id(spec[0]), spec[1], spec[2]), []).append((spec[3][0], by_load))
            spec[0].points.setdefault((spec[1], spec[2]), {}).update(points)

    @staticmethod
    def expected(pilots, slew, loads, resolution=RESOLUTION):
        """Step and settling time (s) that a deck of these loads needs at a slew: the smallest delay or
        transition it expects over the resolution, and 1.5 times the longest delay plus two transitions, from
        the pilots."""
        known = sorted(pilots, key=lambda pilot: pilot[0])
        low, high = known[0], known[-1]
        share = 0.0 if high[0] == low[0] else min(max((slew - low[0]) / (high[0] - low[0]), 0.0), 1.0)

        def at(pilot):
            measured = sorted(pilot[1].items())
            axis = [load for load, _ in measured]
            delay = np.interp(loads, axis, [value[0] for _, value in measured])
            transition = np.interp(loads, axis, [value[1] for _, value in measured])
            positive = delay[delay > 0]
            smallest = min(positive.min() if len(positive) else np.inf, transition.min())
            return smallest, float(np.max(delay + 2 * transition))

        (small_low, settle_low), (small_high, settle_high) = at(low), at(high)
        smallest = small_low + share * (small_high - small_low)
        settle = settle_low + share * (settle_high - settle_low)
        return smallest * 1e-12 / resolution, 1.5 * settle * 1e-12

    def _extend(self, setup, spice, specs, pilots, split=True):
        specs = [spec for spec in specs if spec[3] and spec[4]]
        if not specs:
            return []

        # loads in bands, so that a deck of large loads is not held to the small loads' step,
        # and slews split so that every worker has work
        bands = 3 if split and len(specs[0][4]) >= 9 else 1
        specs = [(group, state, edge, slews, list(band)) for group, state, edge, slews, loads in specs
                 for band in np.array_split(np.asarray(loads, float), min(bands, len(loads))) if len(band)]
        if split:
            pieces = max(1, -(-2 * self.runner.workers // len(specs)))
            specs = [(group, state, edge, slews[start::pieces], loads) for group, state, edge, slews, loads in specs
                     for start in range(min(pieces, len(slews)))]
        steps, stops = [], []
        for spec in specs:
            known = pilots[(id(spec[0]), spec[1], spec[2])]
            estimates = [self.expected(known, slew, spec[4], self.resolution) for slew in spec[3]]
            # a step longer than a tenth of the input ramp can stall ngspice on a fast inner node
            steps.append([min(step, measure.ramp_time(setup, slew * 1e-12) / 10) for slew, (step, _) in zip(spec[3], estimates)])
            stops.append([measure.START + measure.edge_time(setup, slew * 1e-12) + settle
                          for slew, (_, settle) in zip(spec[3], estimates)])
        found = self._run(setup, spice, specs, steps, stops)
        for spec, points in zip(specs, found):
            spec[0].points.setdefault((spec[1], spec[2]), {}).update(points)
        return found

    @staticmethod
    def tables(group):
        """Per input edge: the slowest side state's delay and transition, and which state set each entry."""
        merged = {}
        for edge in ("rise", "fall"):
            states = [group.points[(state, edge)] for state in range(len(group.arc.states))]
            merged[edge] = worst_of(states)
        return merged

    @staticmethod
    def every_table(group):
        """The tables that the library writes for an arc, per input edge: the slowest state's, and each state's
        own when there is more than one."""
        found = [(edge, table) for edge, (table, _) in Characteriser.tables(group).items()]
        if len(group.arc.states) > 1:
            found += [(edge, group.points[(state, edge)]) for state in range(len(group.arc.states))
                      for edge in ("rise", "fall")]
        return found

    def _refine(self, setup, spice, group, pilots):
        added = {"slew": 0, "load": 0}
        while True:
            misses = []
            for edge, table in self.every_table(group):
                for kind in (0, 1):
                    values = {point: pair[kind] for point, pair in table.items()}
                    misses += [(edge, kind, *miss) for miss in midpoint_misses(group.slews, group.loads, values)]
            group.misses = misses
            if not misses:
                return
            new_slews, new_loads = set(), set()
            for edge, kind, axis, where, error, direct, slew, load in sorted(misses, key=lambda m: -abs(m[4])):
                if axis in ("slew", "both") and added["slew"] + len(new_slews) < MOST_ADDED:
                    new_slews.add(slew)
                if axis in ("load", "both") and added["load"] + len(new_loads) < MOST_ADDED:
                    new_loads.add(load)
            if not new_slews and not new_loads:
                self.log(f"{spice.name} {group.arc.label}: {len(misses)} midpoints still miss after {MOST_ADDED} added points an axis")
                return
            added["slew"] += len(new_slews)
            added["load"] += len(new_loads)
            group.slews = sorted(set(group.slews) | new_slews)
            group.loads = sorted(set(group.loads) | new_loads)
            self.log(f"{spice.name} {group.arc.label}: grid now {len(group.slews)}x{len(group.loads)}")
            want_slews = sorted(set(group.slews) | set(midpoints(group.slews)))
            want_loads = sorted(set(group.loads) | set(midpoints(group.loads)))
            have = group.points[(0, "rise")]
            have_slews = sorted({slew for slew, _ in have})
            have_loads = sorted({load for _, load in have})
            fresh_slews = [slew for slew in want_slews if slew not in have_slews]
            fresh_loads = [load for load in want_loads if load not in have_loads]
            specs = (self._specs(group, fresh_slews, have_loads + fresh_loads)
                     + self._specs(group, have_slews, fresh_loads))
            self._extend(setup, spice, specs, pilots)

    def _capacitance(self, setup, spice, groups, stretch, grid_load):
        """Rise and fall capacitance (fF) of every input, the load that the pin puts on the reference driver whose
        input edge is at the geometric middle of the first arc's slew index; and the charge over a full swing beside
        it, with the output at the smallest load of that grid. The window after each edge is doubled while a node
        has not reached its rail or the charge of its second half is not negligible."""
        load = min(groups[0].loads)
        slew = math.sqrt(min(groups[0].slews) * max(groups[0].slews)) * 1e-12

        # the window starts as long as a first pilot waits at the largest load, not the smallest, because the
        # charge of a pin above a stack creeps on for nanoseconds and a short window reads it about 1% low
        window = pilot_settle(groups[0].loads, stretch, grid_load)
        arcs = {pin: next(group for group in groups if group.arc.pin == pin).arc for pin in spice.inputs}
        swing = self._retried(spice, dict.fromkeys(spice.inputs, window), lambda pin, stop_after: measure.pincap_job(
            setup, spice, pin, arcs[pin].states[0], load, slew, stop_after, stretch, arcs[pin].output),
            lambda pin, result: measure.full_swing(result, setup.vdd))

        # the capacitors of the load runs lie around the full-swing charge of the pin's copies, and their window
        # starts as a pilot's at the largest capacitor
        empty = [pin for pin in spice.inputs if not max(swing[pin]) > 0]
        if empty:
            raise CharacteriseError(f"{spice.name} pin {empty[0]}: no charge over a full swing, so no load to size")
        capacitors = {pin: measure.capacitors(max(swing[pin])) for pin in spice.inputs}
        windows = {pin: pilot_settle([capacitors[pin][-1]], stretch, UNIT_GRID_LOAD_FF) for pin in spice.inputs}
        driver = netlist.cell(self.flavour, measure.DRIVER)
        driver = (driver, netlist.write(driver, self.build).resolve())
        found = self._retried(spice, windows, lambda pin, stop_after: measure.pinload_job(
            setup, driver, spice, pin, arcs[pin].states[0], slew, stop_after, capacitors[pin], stretch,
            arcs[pin].output), lambda pin, result: measure.pin_load(result, capacitors[pin]))
        return {pin: (found[pin], swing[pin]) for pin in spice.inputs}

    def _retried(self, spice, windows, job, read):
        """read(pin, result) of every input's run of job(pin, window), starting from its own window in windows, each
        run again with its window doubled while its check refuses it."""
        found, left = {}, list(spice.inputs)
        for attempt in range(measure.RETRIES + 1):
            failed = []
            for pin, result in zip(left, self.runner.run([job(pin, windows[pin]) for pin in left])):
                if not isinstance(result, runner.Failure):
                    try:
                        found[pin] = read(pin, result)
                    except ValueError as error:
                        raise CharacteriseError(f"{spice.name} pin {pin}: {error}") from None
                elif not result.checked:
                    raise runner.RunError(f"{result.label}: {result.reason} (deck and log in {result.log})")
                else:
                    failed.append((pin, result))
            if not failed:
                return found
            left = [pin for pin, _ in failed]
            windows = {pin: 2 * windows[pin] for pin in windows}
        pin, result = failed[0]
        raise runner.RunError(f"{result.label}: {result.reason} after {measure.RETRIES} retries with a longer window "
                              f"(deck and log in {result.log})")


def write_library(characteriser, results, output):
    """Writes the split library and joins it. report.md and the side-state record are removed first and written
    only after make succeeds, so that neither stands beside a library that was not made."""
    output = Path(output)
    try:
        for name in ("report.md", STATES):
            (output / name).unlink(missing_ok=True)
        library = write.build(characteriser, results)
        merged = liberty_library.split(library, output, library.name)
        liberty_library.join(output)
        (output / STATES).write_text(json.dumps(write.side_states(characteriser, results), indent=1) + "\n")
        (output / "report.md").write_text(write.report(characteriser, results))
    except OSError as error:
        raise CharacteriseError(f"{error.filename or output} cannot be written ({error.strerror}), so the library "
                                f"in {output} is not made; give another folder") from None
    return merged


def command(args):
    names = read_cell_list(args.cells)
    files.check_output(args.output, CharacteriseError, inputs=[args.cells])
    if shutil.which("make") is None:
        raise CharacteriseError("make is not on PATH, and it is needed to join the library")
    characteriser = Characteriser(args.flavour, args.corner, args.build, args.jobs)
    characteriser.look_up(names)

    # truth tables and pin capacitances of the whole list first, because they take seconds and a cell that
    # fails there would otherwise stop the command only after the arcs of every cell before it
    prepared = [characteriser.prepare(name) for name in names]
    results = [characteriser.arcs(each) for each in prepared]
    write_library(characteriser, results, args.output)
    return 0
