import json
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import files, kit
from ..cells import measure, shipped, waveform
from ..liberty import LibertyError, read_library
from ..liberty.commands import library_file
from ..mapping import MappingError
from ..mapping.check import map_netlist, plain_copies
from ..spice import runner
from . import PathError, deck, function, netlist, sensitise, sta

# the specification's bound on a timed path against the transistor-level run of the whole design
LIMIT = 0.10
CI_COUNT = 1000


@dataclass
class Timed:
    path: object
    drive: object = None
    spice: float = None
    kept: bool = False
    arrivals: list = None
    fastest: object = None
    table_spice: float = None
    fastest_spice: float = None

    @property
    def error(self):
        return None if self.spice is None else (self.path.arrival - self.spice) / self.spice

    @property
    def two_runs(self):
        return self.fastest_spice is not None

    @property
    def on_fastest(self):
        """True when the path's ngspice delay is the run under its fastest pair."""
        return self.two_runs and self.fastest_spice < self.table_spice

    def take(self, arrivals, fastest=None):
        """Stage arrivals (ps) of the run under the chosen pair and, for a min path whose fastest pair differs, of
        the run under that pair. The path's delay is the earlier endpoint arrival of the two."""
        if fastest is not None and (self.path.delay != "min" or self.fastest is None
                                    or self.fastest.before == self.drive.before):
            raise PathError(f"path {self.path.number} ({self.path.label}, {self.path.delay}) has no second pair "
                            f"to run under")
        self.table_spice = arrivals[-1]
        self.fastest_spice = None if fastest is None else fastest[-1]
        self.arrivals = fastest if self.on_fastest else arrivals
        self.spice = self.arrivals[-1]


@dataclass
class Corner:
    design: str
    library: Path
    flavour: str
    vdd: float
    alpha: float
    transition: float
    load: float
    outputs: list
    timed: list = field(default_factory=list)
    faults: list = field(default_factory=list)
    fanout: int = 0
    netlist: Path = None
    launches: tuple = ()

    # endpoint, edge, max or min
    @property
    def classes(self):
        return 4 * len(self.outputs)

    @property
    def classes_needed(self):
        return -(-self.classes // 2)

    @property
    def load_text(self):
        if not self.fanout:
            return f"{self.load:g} fF"
        return f"{self.fanout} INVx1 input" + ("s" if self.fanout > 1 else "")

    @property
    def name(self):
        supply = f"{self.vdd:g} V" + (f", alpha {self.alpha:g}" if self.alpha is not None else ", nominal")
        return f"{self.design}, {self.flavour} at {supply}"


def worse(first, second):
    """True when first is the worse of two paths of one class: the later max or the earlier min arrival."""
    if first.key != second.key:
        raise PathError(f"paths {first.number} ({' '.join(first.key)}) and {second.number} ({' '.join(second.key)}) "
                        f"are of different classes")
    return first.arrival > second.arrival if first.delay == "max" else first.arrival < second.arrival


def worst(paths):
    found = None
    for path in paths:
        if found is None or worse(path, found):
            found = path
    return found


def library_cells(library):
    """Input pins and output functions of every cell of a library."""
    cells = {}
    for cell in library.cells():
        inputs, outputs = [], {}
        for pin in cell.groups("pin"):
            direction = str(pin.get("direction", "")).strip('"')
            if direction == "input":
                inputs.append(pin.name)
            elif direction == "output":
                text = pin.get("function", None)
                if text is None:
                    raise PathError(f"output {pin.name} of {cell.name} has no function")
                outputs[pin.name] = function.parse(str(text))
        cells[cell.name] = (tuple(inputs), outputs)
    return cells


def scaled_alpha(library):
    """Alpha of a scaled library, given as its folder or as the file that its scale.json names; None for a base
    library."""
    library = Path(library)
    record = (library if library.is_dir() else library.parent) / "scale.json"
    if not record.is_file():
        return None
    try:
        found = json.loads(record.read_text())
        if not library.is_dir() and found["library"] != library.name:
            return None
        return float(found["alpha"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"{record} is garbled ({error})") from None


def gate(corner):
    """Faults of a design and corner: a driven path outside the bound, an output with no driven path, or too few
    classes with one."""
    faults = []
    driven = [timed for timed in corner.timed if timed.drive is not None]
    for timed in driven:
        if timed.kept and timed.spice is None:
            faults.append(f"path {timed.path.number} ({timed.path.label}) was kept but has no ngspice delay")
        elif timed.kept and abs(timed.error) > LIMIT:
            faults.append(f"path {timed.path.number} ({timed.path.label}, {timed.path.delay}) is {timed.error:+.2%} "
                          f"from ngspice ({timed.path.arrival:.1f} ps against {timed.spice:.1f} ps)")
    reached = {timed.path.endpoint for timed in driven}
    for output in corner.outputs:
        if output not in reached:
            faults.append(f"output {output} has no driven path")
    classes = {timed.path.key for timed in driven}
    if len(classes) < corner.classes_needed:
        faults.append(f"{len(classes)} of {corner.classes} classes hold a driven path, at least "
                      f"{corner.classes_needed} are needed")
    if not any(timed.kept for timed in driven):
        faults.append("no driven path was simulated")
    return faults


def flavoured(source, design, flavour, target):
    """A copy of a netlist whose cells are base names, with each cell named in the library's flavour."""
    named = sorted({instance.cell for instance in design.instances})
    given = [name for name in named if deck.CELL_NAME.fullmatch(name)]
    if given:
        raise PathError(f"netlist {source} of {design.top} names {', '.join(given)} with a flavour; name each cell "
                        f"by its base name, such as INVx1, so that the netlist serves every flavour")
    text = Path(source).read_text()
    for name in named:
        text, count = re.subn(rf"(?m)^(\s*){re.escape(name)}(?=\s)", lambda match: match[1] + kit.cell_name(name, flavour),
                              text)
        if not count:
            raise PathError(f"netlist {source}: cell {name} does not start a line of its own")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


class Checker:
    def __init__(self, states, corner, build, jobs, every, count, fanout=0, launches=(), slew_share=0.5):
        self.states = sensitise.read_states(states)
        self.corner = kit.check_corner(corner)
        self.build = Path(build)
        self.runner = runner.Runner(build, jobs, progress=False)
        self.every = every
        self.count = count
        self.fanout = fanout
        self.launches = tuple(launches)
        self.slew_share = slew_share

    def log(self, text):
        print(text, file=sys.stderr, flush=True)

    def design(self, folder, source, top, work):
        source_library = library_file(folder)
        mapping = map_netlist([source_library], source, top, work / "map")
        library = read_library(mapping.libraries[0])
        return self.time(folder, source_library, library, mapping.libraries, mapping.netlist, top, mapping.counts,
                         work)

    def gate_netlist(self, folder, source, top, work):
        """A netlist of the library's own cells, timed as it is, with no mapping and no proof."""
        source_library = library_file(folder)
        work.mkdir(parents=True, exist_ok=True)

        (plain,) = plain_copies([source_library], work)
        library = read_library(plain)

        # cells, given by their base names so that one netlist serves every flavour
        design = netlist.read(source, top)
        flavours = {match[2] for cell in library.cells() if (match := deck.CELL_NAME.fullmatch(cell.name))}
        if len(flavours) != 1:
            raise PathError(f"{source_library} holds cells of flavours {sorted(flavours)}; one flavour a library")
        given, source = source, flavoured(source, design, flavours.pop(), work / f"{top}.v")
        design = netlist.read(source, top)
        known = {cell.name for cell in library.cells()}
        counts = Counter(instance.cell for instance in design.instances)
        foreign = [next(f"{instance.name} ({instance.cell})" for instance in design.instances if instance.cell == name)
                   for name in sorted(set(counts) - known)]
        if foreign:
            raise PathError(f"netlist {given} of {top} instantiates cells that are not in {source_library}: "
                            f"{', '.join(foreign)}")
        if not counts:
            raise PathError(f"netlist {given} of {top} holds no cell")
        corner = self.time(folder, source_library, library, [plain], Path(source), top, dict(counts), work)
        corner.netlist = Path(given)
        return corner

    def time(self, folder, source_library, library, libraries, source, top, counts, work):
        """Times a netlist of the library's cells with OpenSTA and runs its kept paths in ngspice."""
        flavours = {match[2] for name in counts if (match := deck.CELL_NAME.fullmatch(name))}
        if len(flavours) != 1:
            raise PathError(f"the cells of {top} on {source_library} are of flavours {sorted(flavours)}")
        flavour = flavours.pop()
        design = netlist.read(source, top)
        unknown = [name for name in self.launches if name not in design.inputs]
        if unknown:
            raise PathError(f"--from {', '.join(unknown)}: no input of {top}")
        cells = library_cells(library)
        try:
            vdd, temp = library.number("nom_voltage"), library.number("nom_temperature")
            thresholds = shipped.read_thresholds(library, source_library)
        except (LibertyError, ValueError, TypeError) as error:
            raise PathError(f"{source_library}: {error}") from None
        try:
            shape = waveform.shape_for(flavour, vdd, self.corner)
        except waveform.WaveformError as error:
            raise PathError(f"{source_library}: {error}") from None
        reason = waveform.differs(library, thresholds, shape)
        if reason:
            raise PathError(f"{source_library} {reason}, so its launch edge would not be its tables' edge; "
                            f"characterise it again")

        # fan-out copy, which OpenSTA and ngspice see in place of the netlist
        timed_netlist = source
        if self.fanout:
            timed_netlist = netlist.add_fanout(source, top, self.fanout, cells, flavour, work / "fanout.v")
            design = netlist.read(timed_netlist, top)
        values = netlist.simulate(design, cells)

        # boundary inside every used cell's grid
        transition, load = sta.boundary(sta.grids(library, sorted(counts)), self.slew_share)
        if self.fanout:
            load = 0.0
        report = sta.run(libraries, timed_netlist, top, work / "sta", transition, load, self.count, self.launches)
        corner = Corner(top, source_library, flavour, vdd, scaled_alpha(folder), transition, load, list(design.outputs),
                        fanout=self.fanout, launches=self.launches)

        # OpenSTA was asked for the launch inputs alone, when some are given
        paths = report.paths
        strays = sorted({path.launch for path in paths if self.launches and path.launch not in self.launches})
        if strays:
            raise PathError(f"OpenSTA reported paths launched at {', '.join(strays)}, where only "
                            f"{', '.join(self.launches)} were asked for")

        # sensitisation
        sensitiser = sensitise.Sensitiser(design, values, cells, self.states)
        corner.timed = [Timed(path, sensitiser.choose(path)) for path in paths]
        classes = {}
        for timed in corner.timed:
            classes.setdefault(timed.path.key, []).append(timed)
        for members in classes.values():
            driven = [timed for timed in members if timed.drive is not None]
            if self.every:
                for timed in driven:
                    timed.kept = True
            elif driven:
                chosen = worst([timed.path for timed in driven])
                next(timed for timed in driven if timed.path is chosen).kept = True
        kept = [timed for timed in corner.timed if timed.kept]

        # min analysis takes each arc's fastest side state, so a min path is also run with most stages in theirs
        for timed in kept:
            if timed.path.delay == "min":
                timed.fastest = sensitiser.fastest(timed.path)
        second = [timed for timed in kept if timed.fastest and timed.fastest.before != timed.drive.before]
        runs = [(timed, timed.drive) for timed in kept] + [(timed, timed.fastest) for timed in second]
        self.log(f"{corner.name}: {len(paths)} paths, "
                 f"{sum(timed.drive is not None for timed in corner.timed)} driven, {len(kept)} to simulate in "
                 f"{len(runs)} runs")

        # transistor runs
        setup = deck.Setup(str(kit.model_card(self.corner)), vdd, temp, thresholds, shape, transition, load)
        spice = deck.kit_cells(design, self.build)
        for timed, drive in runs:
            sensitiser.confirm(timed.path, drive.before)
        delays = self.simulate(setup, design, values, spice, [(timed.path, drive) for timed, drive in runs])
        for (timed, drive), arrivals in zip(runs, delays):
            if not arrivals[-1] > 0:
                raise PathError(f"path {timed.path.number} ({timed.path.label}) reaches its endpoint "
                                f"{arrivals[-1]:.4g} ps after the launch in ngspice under vectors {drive.before} to "
                                f"{drive.after}; see the deck of the run")
        later = iter(delays[len(kept):])
        twice = {id(timed) for timed in second}
        for timed, arrivals in zip(kept, delays):
            timed.take(arrivals, next(later) if id(timed) in twice else None)
        corner.faults = gate(corner)
        return corner

    def simulate(self, setup, design, values, spice, runs):
        def canonical(net):
            return sensitise.canonical(design, net)

        plans = [list(deck.stop_and_step(setup, path)) for path, _ in runs]
        found = [None] * len(runs)
        left = list(range(len(runs)))
        for attempt in range(measure.RETRIES + 1):
            jobs = [deck.job(setup, design, canonical, values, spice, runs[k][0], runs[k][1].before,
                             runs[k][1].after, *plans[k]) for k in left]
            failed = []
            for k, result in zip(left, self.runner.run(jobs)):
                if isinstance(result, runner.Failure):
                    failed.append((k, result))
                else:
                    found[k] = [result[f"a{number}"] * 1e12 for number in range(len(runs[k][0].stages))]
            if not failed:
                return found
            left = [k for k, _ in failed]

            # ngspice giving up on a time step wants a shorter step, anything else a later stop
            for k, result in failed:
                stop, step = plans[k]
                if "Timestep too small" in Path(result.log).read_text():
                    plans[k] = [stop, step / 4]
                else:
                    plans[k] = [measure.START + 2 * (stop - measure.START), step]
        k, result = failed[0]
        raise runner.RunError(f"{result.label}: {result.reason} after {measure.RETRIES} retries with a later stop "
                              f"or a shorter step (deck and log in {result.log})")


def summary(corner):
    """One line for the log: counts, the largest error with its path, and the verdict."""
    driven = [timed for timed in corner.timed if timed.drive is not None]
    simulated = [timed for timed in driven if timed.spice is not None]
    line = (f"{corner.name}: {len(corner.timed)} paths, {len(driven)} driven, {len(simulated)} simulated, "
            f"{len({timed.path.key for timed in driven})} of {corner.classes} classes driven")
    twice = sum(timed.two_runs for timed in simulated)
    if twice:
        line += f", {twice} min paths also run in their fastest states"
    if simulated:
        largest = max(simulated, key=lambda timed: abs(timed.error))
        line += (f", largest error {largest.error:+.2%} ({' '.join(largest.path.key)}, "
                 f"{largest.path.arrival:.1f} against {largest.spice:.1f} ps)")
    return line + ": " + ("; ".join(corner.faults) if corner.faults else "every driven path within 10%")


def fastest_run(timed):
    """The run of a min path under its fastest pair, beside the run under its chosen pair."""
    if timed.fastest is None:
        return ""
    if not timed.two_runs:
        return "same pair"
    taken = "fastest" if timed.on_fastest else "table state"
    return (f"{timed.fastest.before} to {timed.fastest.after} at {timed.fastest_spice:.1f} ps against "
            f"{timed.table_spice:.1f} ps, {taken} taken")


def table(corner):
    given = f" Gate-level netlist `{corner.netlist.name}`, timed as given." if corner.netlist else ""
    if corner.launches:
        given += (f" Only the paths launched at {', '.join(corner.launches)} are timed, and timing through the pins "
                  f"that the other inputs drive is disabled.")
    lines = [f"### {corner.name}", "",
             f"Input transition {corner.transition:g} ps, output load {corner.load_text}, library "
             f"`{corner.library.name}`.{given} A min path is held to the earlier of its run in its table's side "
             f"state and its run under the pair that puts the most stages in their fastest side state.", "",
             "| class | path | STA (ps) | ngspice (ps) | error | vectors | driving pairs | stages off their table's "
             "side state | fastest-state run |", "|---|---|---|---|---|---|---|---|---|"]
    classes = {}
    for timed in corner.timed:
        classes.setdefault(timed.path.key, []).append(timed)
    for key in sorted(classes):
        members = classes[key]
        kept = [timed for timed in members if timed.kept]
        slowest = worst([timed.path for timed in kept]) if kept else None
        shown = kept + [timed for timed in members if timed.drive is None
                        and (slowest is None or worse(timed.path, slowest))]
        for timed in sorted(shown, key=lambda timed: timed.path.number):
            name = f"{key[0]} {key[1]} {key[2]}"
            if timed.drive is None:
                beside = f"false; slowest driven {slowest.arrival:.1f} ps" if slowest else "false; none driven"
                lines.append(f"| {name} | {timed.path.label} | {timed.path.arrival:.1f} | | {beside} | | 0 | | |")
                continue
            off = "; ".join(f"{stage.instance} ({stage.cell} {stage.input_pin}) "
                            f"{' '.join(f'{p}={v}' for p, v in given.items())} against "
                            f"{' '.join(f'{p}={v}' for p, v in wanted.items())}"
                            for stage, given, wanted in timed.drive.off_state)
            lines.append(f"| {name} | {timed.path.label} | {timed.path.arrival:.1f} | {timed.spice:.1f} | "
                         f"{timed.error:+.2%} | {timed.drive.before} to {timed.drive.after} | {timed.drive.pairs} | "
                         f"{off or 'none'} | {fastest_run(timed)} |")
    driven = [timed for timed in corner.timed if timed.drive is not None]
    simulated = [timed for timed in driven if timed.kept]
    worst_error = max((abs(timed.error) for timed in simulated), default=None)
    lines += ["", f"{len(corner.timed)} paths reported, {len(driven)} driven, {len(simulated)} simulated, "
                  f"{len({timed.path.key for timed in driven})} of {corner.classes} classes driven, largest error "
                  + (f"{worst_error:.2%}" if worst_error is not None else "none") + "."]
    lines += [f"Fault: {fault}" for fault in corner.faults] or ["Every simulated driven path is within 10%."]
    return "\n".join(lines) + "\n"


def plot(corners, output, run, corner_name):
    """One PNG a flavour: each simulated path's error against its ngspice delay, with the bound."""
    from ..spread.plots import _pyplot
    pyplot = _pyplot()
    made = []
    for flavour in sorted({corner.flavour for corner in corners}):
        figure, axes = pyplot.subplots(figsize=(6.5, 4.5))
        shown = [corner for corner in corners if corner.flavour == flavour]
        fanouts = sorted({corner.load_text for corner in shown if corner.fanout})
        for corner in shown:
            points = [(timed.spice, 100 * timed.error) for timed in corner.timed if timed.spice is not None]
            if points:
                axes.scatter(*zip(*points), s=14, label=corner.name)
        for bound in (-100 * LIMIT, 100 * LIMIT):
            axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(0, color="black", linewidth=0.6)
        axes.set_xscale("log")
        axes.set_xlabel("ngspice path delay (ps)")
        axes.set_ylabel("OpenSTA against ngspice (%)")
        load = f", output load {' and '.join(fanouts)}" if fanouts else ""
        axes.set_title(f"Timed paths, {flavour} at {corner_name}{load}, bound {LIMIT:.0%} dashed")
        axes.legend(fontsize="small")
        figure.text(0.01, 0.01, run, ha="left", va="bottom", fontsize="small", color="dimgrey")
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = Path(output) / f"paths_{flavour}.png"
        figure.savefig(path, dpi=120)
        pyplot.close(figure)
        made.append(path)
    return made


def file_and_top(option, text):
    source, _, top = text.rpartition(":")
    if not source or not top:
        raise PathError(f"{option} {text} is not FILE:TOP")
    return Path(source), top


def command(args):
    if args.fanout < 0:
        raise PathError(f"--fanout {args.fanout} is negative; give the count of INVx1 inputs that every output "
                        f"bit drives, or 0 for the lumped load")
    if not args.design and not args.netlist:
        raise PathError("give at least one --design FILE:TOP or --netlist FILE:TOP")
    designs = [(False, *file_and_top("--design", text)) for text in args.design]
    designs += [(True, *file_and_top("--netlist", text)) for text in args.netlist]

    # the runs of a design sit in a folder named by its top
    tops = Counter(top for _, _, top in designs)
    twice = sorted(top for top, count in tops.items() if count > 1)
    if twice:
        raise PathError(f"top {', '.join(twice)} is given more than once, so its runs would share a work folder; "
                        f"give every design and netlist a different top")
    output = Path(args.output)
    files.check_output(output, PathError, inputs=[*args.libraries, args.states, *[source for _, source, _ in designs]])
    output.mkdir(parents=True, exist_ok=True)
    (output / "report.md").unlink(missing_ok=True)

    checker = Checker(args.states, args.corner, args.build, args.jobs, args.every, args.count or CI_COUNT,
                      args.fanout, args.launches or (), args.slew_share)
    corners = []
    for folder in args.libraries:
        for given, source, top in designs:
            label = f"{Path(folder).name}_{top}"
            timing = checker.gate_netlist if given else checker.design
            try:
                corners.append(timing(folder, source, top, output / label))
            except (MappingError, LibertyError) as error:
                raise PathError(f"{top} on {folder}: {error}") from None
            print(summary(corners[-1]))
    run = args.run_name or f"shallowsupply paths on {', '.join(map(str, args.libraries))}"
    plot(corners, output, run, checker.corner)
    kept = "every driven path" if args.every else "the worst driven path of each class"
    if not args.netlist:
        netlists = "mapped netlist"
    elif not args.design:
        netlists = "gate-level netlist as given"
    else:
        netlists = "netlist, mapped or given at gate level"
    text = ["# Timed paths", "", f"Run: {run}. OpenSTA's paths against ngspice runs of the whole {netlists}, "
            f"{kept} simulated; bound {LIMIT:.0%} of the ngspice delay.", ""]
    text += [table(corner) for corner in corners]
    (output / "report.md").write_text("\n".join(text))
    faults = sum(len(corner.faults) for corner in corners)
    print(f"paths: report {output / 'report.md'}")
    if faults:
        print(f"paths: FAIL, {faults} faults", file=sys.stderr)
        return 1
    return 0
