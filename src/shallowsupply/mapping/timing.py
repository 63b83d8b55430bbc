import re
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import MappingError

SCRIPTS = Path(__file__).resolve().parents[3] / "sta"
PATHS = 20
DIGITS = 4

WRAPPER = "sta.tcl"
LOG = "sta.log"
REPORT = "timing.rpt"
REACHED = "outputs.txt"
OUTPUTS = (WRAPPER, LOG, REPORT, REACHED)

COMPLAINT = re.compile(r"\b(error|warning)\b", re.I)
LINE_NUMBER = re.compile(r"\bline \d+")
PIN_ROW = re.compile(r" [v^] (\S+)/[^/\s]+ \([^)]*\)$")
DELAYS = ("max", "min")


@dataclass
class Timing:
    report: Path
    paths: dict
    worst: dict
    outputs: list
    complaints: list


def _tcl_word(text, what):
    if any(character in text for character in "{}\\\n"):
        raise MappingError(f"{what} {text!r} cannot be quoted in a Tcl script")
    return "{" + text + "}"


def design_lines(libraries, netlist, top):
    """Tcl lines that name the libraries, the netlist and the top for sta/design.tcl."""
    names = " ".join(_tcl_word(str(Path(library).resolve()), "library path") for library in libraries)
    return [f"set libraries [list {names}]", f"set netlist {_tcl_word(str(Path(netlist).resolve()), 'netlist path')}",
            f"set top {_tcl_word(top, 'top')}"]


def wrapper(libraries, netlist, top, paths, digits=DIGITS):
    lines = [
        *design_lines(libraries, netlist, top),
        f"set paths {paths}",
        f"set digits {digits}",
        f"set report {REPORT}",
        f"set reached {REACHED}",
        f"source {_tcl_word(str(SCRIPTS / 'timing.tcl'), 'script path')}",
        f"source {_tcl_word(str(SCRIPTS / 'outputs.tcl'), 'script path')}",
    ]
    return "\n".join(lines) + "\n"


def read_report(path, paths, digits=DIGITS):
    """Counts the max and min paths of a report_checks report and picks the latest max and earliest min arrival."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MappingError(f"timing report cannot be read: {error}") from None
    blocks = text.split("\nStartpoint: ")[1:]
    if not blocks:
        raise MappingError(f"{path} holds no timing path")

    arrivals = {delay: [] for delay in DELAYS}
    for number, block in enumerate(blocks, 1):
        kind = re.search(r"^Path Type: (max|min)$", block, re.M)
        arrival = re.search(r"^ +(-?\d+\.(\d+)) +data arrival time$", block, re.M)
        header = next((line.split() for line in block.splitlines() if line.strip().endswith("Description")), None)
        if not kind or not arrival or header is None:
            raise MappingError(f"path {number} of {path} cannot be parsed")
        missing = [field for field in ("Cap", "Slew") if field not in header]
        if missing:
            raise MappingError(f"path {number} of {path} lacks the field {', '.join(missing)}")
        if len(arrival[2]) < digits:
            raise MappingError(f"path {number} of {path} gives {len(arrival[2])} digits, {digits} are needed")

        # each cell shows its input pin above its output pin
        rows = Counter(match[1] for line in block.splitlines() if (match := PIN_ROW.search(line)))
        lone = sorted(instance for instance, count in rows.items() if count < 2)
        if lone:
            raise MappingError(f"path {number} of {path} lacks the input pin of {lone[0]}")
        arrivals[kind[1]].append(float(arrival[1]))

    for delay in DELAYS:
        if len(arrivals[delay]) < paths:
            raise MappingError(f"{path} holds {len(arrivals[delay])} {delay} paths where {paths} were asked")
    counts = {delay: len(arrivals[delay]) for delay in DELAYS}
    worst = {"max": max(arrivals["max"]), "min": min(arrivals["min"])}
    return counts, worst


def read_outputs(path, top):
    """Output ports of the top, each of which must end a max and a min path."""
    path = Path(path)
    try:
        rows = [line.split(maxsplit=1) for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MappingError(f"output list cannot be read: {error}") from None
    if any(len(row) != 2 or row[0] not in ("output", *DELAYS) for row in rows):
        raise MappingError(f"{path} cannot be parsed")
    ports = [name for kind, name in rows if kind == "output"]
    if not ports:
        raise MappingError(f"OpenSTA found no output port on {top}")

    untimed = []
    for delay in DELAYS:
        reached = {name for kind, name in rows if kind == delay}
        untimed += [f"{name} ({delay})" for name in ports if name not in reached]
    if untimed:
        raise MappingError(f"outputs of {top} with no timed path: {', '.join(untimed)}")
    return ports


def listed(libraries):
    """One library or several, as a list."""
    return [libraries] if isinstance(libraries, (str, Path)) else list(libraries)


def complaints_of(log, libraries):
    """Error and warning lines of an OpenSTA log, each library path replaced by its place in the list. Line
    numbers are left out, because a copy that is written again lays its lines out in its own way."""
    found = []
    for line in log.splitlines():
        if COMPLAINT.search(line):
            for number, library in enumerate(libraries, 1):
                for name in sorted({str(library), str(Path(library).resolve())}, key=len, reverse=True):
                    line = line.replace(name, f"<library {number}>")
            found.append(LINE_NUMBER.sub("line", line.strip()))
    return found


def run_sta(program, work, script, log_name, libraries):
    """Runs OpenSTA on a script in work and keeps its log; returns the exit status and the complaints."""
    done = subprocess.run([program, "-no_init", "-no_splash", "-exit", script], cwd=work, capture_output=True,
                          text=True)
    log = done.stdout + done.stderr
    (Path(work) / log_name).write_text(log)
    return done.returncode, complaints_of(log, libraries)


def time_netlist(libraries, netlist, top, work, paths=PATHS, expected=()):
    """Times every input-to-output path of a mapped netlist with OpenSTA and checks that every output is reached.
    OpenSTA may complain only with the lines of expected, in that order, as complaints_of gives them, or with any
    lines when expected is None."""
    program = shutil.which("sta")
    if program is None:
        raise MappingError("sta (OpenSTA) is not on PATH")
    libraries = listed(libraries)
    if not libraries:
        raise MappingError("no library to time with")
    if paths < 1:
        raise MappingError(f"{paths} paths cannot be asked of OpenSTA")
    for library in libraries:
        if not Path(library).is_file():
            raise MappingError(f"no library at {library}")
    for name in ("timing.tcl", "outputs.tcl", "design.tcl"):
        if not (SCRIPTS / name).is_file():
            raise MappingError(f"OpenSTA script {SCRIPTS / name} is missing")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (work / name).unlink(missing_ok=True)
    (work / WRAPPER).write_text(wrapper(libraries, netlist, top, paths))

    status, complaints = run_sta(program, work, WRAPPER, LOG, libraries)
    if status != 0:
        reason = complaints[0] if complaints else "no error given"
        raise MappingError(f"sta exited {status} timing {top}: {reason}, see {work / LOG}")
    if expected is not None and complaints != list(expected):
        expected = list(expected)
        if not expected:
            raise MappingError(f"OpenSTA complained while timing {top} ({len(complaints)} lines), first "
                               f"{complaints[0]!r}, see {work / LOG}")
        index = next(index for index in range(max(len(complaints), len(expected)))
                     if complaints[index:index + 1] != expected[index:index + 1])
        got = repr(complaints[index]) if index < len(complaints) else "nothing"
        wanted = repr(expected[index]) if index < len(expected) else "nothing"
        raise MappingError(f"OpenSTA's complaints while timing {top} differ from those expected ({len(complaints)} "
                           f"lines against {len(expected)}): line {index + 1} is {got} where {wanted} was expected, "
                           f"see {work / LOG}")

    ports = read_outputs(work / REACHED, top)
    counts, worst = read_report(work / REPORT, paths)
    return Timing(work / REPORT, counts, worst, ports, complaints)


def first_difference(first, second, named=()):
    """The first line that differs between two reports, leaving out lines that hold any of the named paths."""
    def kept(path):
        lines = Path(path).read_text().splitlines()
        return [(number, line) for number, line in enumerate(lines, 1) if not any(name in line for name in named)]

    left, right = kept(first), kept(second)
    for index in range(max(len(left), len(right))):
        one = left[index] if index < len(left) else (len(left) + 1, "<end of report>")
        two = right[index] if index < len(right) else (len(right) + 1, "<end of report>")
        if one[1] != two[1]:
            return one, two
    return None
