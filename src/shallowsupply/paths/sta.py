import math
import shutil
from pathlib import Path

from ..liberty import LibertyError
from ..liberty.table import Table, lookup_template
from ..mapping.timing import SCRIPTS, _tcl_word, design_lines, run_sta
from . import PathError, report

WRAPPER = "paths_sta.tcl"
LOG = "paths_sta.log"
REPORT = "paths.rpt"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _significant(value):
    return float(f"{value:.4g}")


def grids(library, cells):
    """Smallest and largest slew and load of every delay and transition table of each named cell."""
    found = {}
    known = {cell.name: cell for cell in library.cells()}
    for name in cells:
        if name not in known:
            raise PathError(f"cell {name} is not in the library")
        slews, loads = [], []
        for pin in known[name].groups("pin"):
            for timing in pin.groups("timing"):
                for table in timing.groups():
                    if table.kind not in TABLES:
                        continue
                    try:
                        template = lookup_template(library, table.name) if table.name else None
                        values = Table.from_group(table, template)
                    except LibertyError as error:
                        raise PathError(f"{name} {table.kind}: {error}") from None
                    if values.index_2 is None:
                        raise PathError(f"{name} {table.kind} has no load index")
                    slews += [values.index_1[0], values.index_1[-1]]
                    loads += [values.index_2[0], values.index_2[-1]]
        if not slews:
            raise PathError(f"cell {name} has no delay or transition table")
        found[name] = (max(slews[0::2]), min(slews[1::2]), max(loads[0::2]), min(loads[1::2]))
    return found


def boundary(ranges, slew_share=0.5):
    """Input transition and output load (ps, fF) inside the span that every cell's tables share, so that neither
    is extrapolated by any cell: the load at the geometric middle, the transition at slew_share of the span on a
    log scale (0.5 the middle)."""
    if not ranges:
        raise PathError("no cell to take the table grids from")
    if not 0 <= slew_share <= 1:
        raise PathError(f"slew share {slew_share:g} is outside 0 to 1")
    chosen = []
    for what, low_index, high_index, share in (("slew", 0, 1, slew_share), ("load", 2, 3, 0.5)):
        low = max(each[low_index] for each in ranges.values())
        high = min(each[high_index] for each in ranges.values())
        if not 0 < low <= high:
            shown = ", ".join(f"{name} {each[low_index]:g} to {each[high_index]:g}" for name, each in sorted(ranges.items()))
            raise PathError(f"the cells' {what} grids share no span ({shown})")
        chosen.append(_significant(low * (high / low) ** share))
    return tuple(chosen)


def wrapper(libraries, netlist, top, transition, load, count, launches=()):
    lines = [
        *design_lines(libraries, netlist, top),
        f"set transition {transition:g}",
        f"set load {load:g}",
        f"set paths {count}",
        f"set launches {{{' '.join(_tcl_word(name, 'input name') for name in launches)}}}",
        f"set report {REPORT}",
        f"source {_tcl_word(str(SCRIPTS / 'paths.tcl'), 'script path')}",
    ]
    return "\n".join(lines) + "\n"


def run(libraries, netlist, top, work, transition, load, count, launches=()):
    """Times the mapped netlist with sta/paths.tcl and reads its report. OpenSTA may not complain."""
    program = shutil.which("sta")
    if program is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    if count < 1:
        raise PathError(f"{count} paths an endpoint cannot be asked of OpenSTA")
    for name in ("paths.tcl", "design.tcl"):
        if not (SCRIPTS / name).is_file():
            raise PathError(f"OpenSTA script {SCRIPTS / name} is missing")

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in (WRAPPER, LOG, REPORT):
        (work / name).unlink(missing_ok=True)
    (work / WRAPPER).write_text(wrapper(libraries, netlist, top, transition, load, count, launches))
    status, complaints = run_sta(program, work, WRAPPER, LOG, libraries)
    if status != 0:
        raise PathError(f"sta exited {status} timing {top}: "
                        f"{complaints[0] if complaints else 'no error given'}, see {work / LOG}")
    if complaints:
        raise PathError(f"OpenSTA complained while timing {top}: {complaints[0]!r}, see {work / LOG}")
    found = report.read(work / REPORT)
    if (found.transition, found.load, found.count) != (transition, load, count):
        raise PathError(f"{work / REPORT} gives transition {found.transition:g} ps, load {found.load:g} fF and "
                        f"{found.count} paths, where {transition:g}, {load:g} and {count} were set")
    return found
