import contextlib
import gzip
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..liberty import read_library
from ..liberty.commands import library_file
from . import MappingError
from .timing import PATHS, first_difference, listed, time_netlist

TEMPLATES = Path(__file__).resolve().parent
FIELD = re.compile(r"\{([a-z_]+)\}")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
ABC_FAILED = re.compile(r"ABC failed|ABC script did not complete|ABC: Error")
PROVED = "SAT proof finished - no model found: SUCCESS!"

NETLIST = "mapped.v"
NETLIST_JSON = "mapped.json"
STAT = "stat.json"
OUTPUTS = (NETLIST, NETLIST_JSON, STAT, "map.ys", "map.log", "equiv.ys", "equiv.log")


@dataclass
class Cell:
    name: str
    dont_use: bool
    buffer: bool


@dataclass
class Mapping:
    top: str
    counts: dict
    area: float
    netlist: Path
    libraries: list
    timing: object = None


def _is_buffer(cell):
    pins = cell.groups("pin")
    inputs = [pin.name for pin in pins if pin.get("direction", "") == "input"]
    functions = [pin.get("function", "") for pin in pins if pin.get("direction", "") == "output"]
    return len(inputs) == 1 and any(function.strip("() ") == inputs[0] for function in functions)


def library_cells(*paths):
    cells = {}
    for path in paths:
        for cell in read_library(path).cells():
            dont_use = str(cell.get("dont_use", "false")).strip().lower() == "true"
            cells[cell.name] = Cell(cell.name, dont_use, _is_buffer(cell))
    return cells


def netlist_counts(path):
    """Cell types of a netlist that yosys wrote as JSON, leaving out instances of the design's own modules."""
    try:
        modules = json.loads(Path(path).read_text())["modules"]
        types = [cell["type"] for module in modules.values() for cell in module.get("cells", {}).values()]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"mapped netlist {path} cannot be read: {error}") from None
    return dict(Counter(kind for kind in types if kind not in modules))


def check_netlist(counts, cells, where):
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        shown = ", ".join(f"{kind} ({counts[kind]})" for kind in foreign)
        raise MappingError(f"{where} holds cells that are not in the library: {shown}")
    banned = sorted(kind for kind in counts if cells[kind].dont_use)
    if banned:
        shown = ", ".join(f"{kind} ({counts[kind]})" for kind in banned)
        raise MappingError(f"{where} holds cells marked dont_use in the library: {shown}")
    if sum(counts.values()) == 0:
        raise MappingError(f"{where} holds no cell of the library")


def render(template, **values):
    text = (TEMPLATES / template).read_text()
    missing = sorted(set(FIELD.findall(text)) - set(values))
    if missing:
        raise MappingError(f"script {template} needs {', '.join(missing)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def _yosys(work, template, **values):
    (work / template).write_text(render(template, **values))
    log = work / template.replace(".ys", ".log")

    # yosys keeps the libraries it converts for ABC under TMPDIR, keyed by path and whole-second mtime, so a
    # library rewritten within a second would be read stale; each run gets an empty TMPDIR of its own
    scratch = (work / "tmp").resolve()
    shutil.rmtree(scratch, ignore_errors=True)
    scratch.mkdir()
    environment = dict(os.environ, TMPDIR=str(scratch))

    # yosys 0.69 drives ABC through readline, which wraps a script line longer than the terminal and then
    # never sees the marker after it, so both wait for ever; every run gets a terminal wider than its paths
    environment["TERM"] = "xterm"
    environment["COLUMNS"] = str(max(1000, 4 * len(str(scratch))))
    try:
        process = subprocess.Popen(["yosys", "-q", "-l", log.name, "-s", template], cwd=work, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   start_new_session=True)
    except FileNotFoundError:
        raise MappingError("yosys is not on PATH") from None

    # yosys runs in a session of its own, so an interrupt ends its ABC with it
    try:
        stdout, stderr = process.communicate()
    except BaseException:
        with contextlib.suppress(ProcessLookupError):
            os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise
    text = log.read_text(errors="replace") if log.is_file() else ""
    return process.returncode, text, stdout + stderr


def _reason(log, output):
    """The first error that yosys gave, with any line that ABC printed beside it."""
    lines = [line.strip() for line in (output + "\n" + log).splitlines()]
    errors = [line.removeprefix("ERROR:").strip() for line in lines if line.startswith("ERROR:")]
    said = [line for line in output.splitlines()
            if line.strip() and not line.startswith(("Warning:", "ERROR:", "** cmd error"))]
    reason = errors[0] if errors else next((line for line in lines if ABC_FAILED.search(line)), "no error given")
    return f"{reason} ({said[0].strip()})" if said else reason


def _path_text(path, what):
    text = str(Path(path).resolve())
    if '"' in text or "\n" in text:
        raise MappingError(f"{what} path {text!r} cannot be quoted in a yosys script")
    return text


def prove(design, top, netlist, libraries, work):
    """Proves by SAT that the mapped netlist, with the libraries' cell functions, computes the RTL's outputs."""
    work = Path(work)
    status, log, output = _yosys(work, "equiv.ys", design=_path_text(design, "design"), top=top,
                                 libraries=" ".join(listed(libraries)), netlist=netlist)
    if status != 0:
        reason = _reason(log, output)
        if "proof did fail" in reason:
            raise MappingError(f"{work / netlist} does not compute {top} of {design}: sat found a counterexample, "
                               f"see {work / 'equiv.log'}")
        raise MappingError(f"yosys exited {status} in the equivalence run: {reason}")
    if PROVED not in log:
        raise MappingError(f"the equivalence run of {top} reported no sat proof")


def plain_copies(sources, work):
    """library1.lib and on in work, plain copies of the sources, because ABC reads gzip data only under a .gz name
    and OpenSTA not at all."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("library*.lib"):
        old.unlink()
    copies = []
    for number, source in enumerate(sources, 1):
        copy = work / f"library{number}.lib"
        try:
            data = Path(source).read_bytes()
            copy.write_bytes(gzip.decompress(data) if data[:2] == b"\x1f\x8b" else data)
        except (OSError, EOFError, gzip.BadGzipFile) as error:
            raise MappingError(f"{source} cannot be copied to {copy} ({error})") from None
        copies.append(copy)
    return copies


def map_netlist(libraries, design, top, work):
    """Maps the design onto the libraries with yosys and ABC, checks the cells and proves the netlist by SAT."""
    sources = [library_file(library) for library in listed(libraries)]
    if not sources:
        raise MappingError("no library to map onto")
    cells = library_cells(*sources)
    design = Path(design)
    if not design.is_file():
        raise MappingError(f"no design at {design}")
    if not IDENTIFIER.fullmatch(top):
        raise MappingError(f"top {top!r} is not a Verilog identifier")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (work / name).unlink(missing_ok=True)
    names = [path.name for path in plain_copies(sources, work)]
    liberty = " ".join(f"-liberty {name}" for name in names)
    where = sources[0] if len(sources) == 1 else f"{len(sources)} libraries ({', '.join(map(str, sources))})"

    # mapping
    status, log, output = _yosys(work, "map.ys", design=_path_text(design, "design"), top=top, liberty=liberty,
                                 stat=STAT, netlist=NETLIST, netlist_json=NETLIST_JSON)
    if status != 0 or ABC_FAILED.search(log):
        reason = _reason(log, output)
        crashed = "ABC failed with status" in reason
        if crashed and not any(cell.buffer and not cell.dont_use for cell in cells.values()):
            reason += "; the library has no buffer that is not dont_use, and ABC's &nf crashes without one"
        raise MappingError(f"yosys exited {status} mapping {top} onto {where}: {reason}")
    for name in (NETLIST, NETLIST_JSON, STAT):
        if not (work / name).is_file():
            raise MappingError(f"yosys exited 0 but wrote no {name} in {work}")

    # netlist
    check_netlist(netlist_counts(work / NETLIST_JSON), cells, f"mapped netlist of {top}")

    # statistics
    try:
        statistics = json.loads((work / STAT).read_text())["design"]
        area = float(statistics["area"])
        counts = {str(kind): int(count) for kind, count in statistics["num_cells_by_type"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"stat of yosys in {work / STAT} is garbled: {error}") from None

    prove(design, top, NETLIST, names, work)
    return Mapping(top, counts, area, work / NETLIST, [work / name for name in names])


def map_design(libraries, design, top, work, paths=PATHS):
    """Maps and proves the design, then times the netlist with OpenSTA on the same libraries."""
    mapping = map_netlist(libraries, design, top, work)
    mapping.timing = time_netlist(mapping.libraries, mapping.netlist, top, work, paths)
    return mapping


def compare_timing(shipped, copies, design, top, work, paths=PATHS):
    """Times the netlist mapped onto the shipped libraries with them and with their copies, and fails unless
    the two reports and the two sets of warnings agree line for line. Returns the report of the copies, its number
    of paths and the warnings that both gave."""
    shipped = [library_file(library) for library in listed(shipped)]
    copies = [library_file(library) for library in listed(copies)]
    if not shipped or len(shipped) != len(copies):
        raise MappingError(f"{len(shipped)} shipped libraries against {len(copies)} copies")

    # the kit's own files may make OpenSTA warn, and their copies must make it warn in the same words
    work = Path(work)
    mapping = map_netlist(shipped, design, top, work / "map")
    first = time_netlist(shipped, mapping.netlist, top, work / "shipped", paths, expected=None)
    second = time_netlist(copies, mapping.netlist, top, work / "copies", paths, expected=first.complaints)

    named = {str(path) for path in [*shipped, *copies, mapping.netlist]}
    named |= {str(Path(path).resolve()) for path in named}
    difference = first_difference(first.report, second.report, named)
    if difference:
        (line, text), (other, copied) = difference
        raise MappingError(f"timing of {top} differs between the shipped libraries and their copies: "
                           f"{first.report} line {line} {text.strip()!r}, {second.report} line {other} "
                           f"{copied.strip()!r}")
    return second.report, sum(second.paths.values()), second.complaints


def command(args):
    if args.work:
        mapping = map_design(args.library, args.design, args.top, args.work, args.paths)
    else:
        with tempfile.TemporaryDirectory(prefix="shallowsupply-map-") as work:
            mapping = map_design(args.library, args.design, args.top, work, args.paths)

    width = max((len(kind) for kind in mapping.counts), default=0)
    print(f"{mapping.top}: {sum(mapping.counts.values())} cells, area {mapping.area:.6g}")
    for kind, count in sorted(mapping.counts.items()):
        print(f"  {kind:<{width}} {count:>5}")
    print(f"{mapping.top}: mapped netlist proved equivalent to {args.design}")
    timing = mapping.timing
    print(f"{mapping.top}: OpenSTA timed all {len(timing.outputs)} outputs, {timing.paths['max']} max and "
          f"{timing.paths['min']} min paths, latest arrival {timing.worst['max']:.4f} ps, "
          f"earliest {timing.worst['min']:.4f} ps")
    if args.work:
        print(mapping.netlist)
    return 0
