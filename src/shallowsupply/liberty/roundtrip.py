import re
from dataclasses import dataclass
from itertools import zip_longest
from pathlib import Path

from .. import kit, workers
from .library import cell_blocks, join, split
from .parser import Attr, Comment, Group, LibertyError, Quoted, read_library
from .writer import is_table

# the combinational files, which the timed design is mapped onto
TIMED_KINDS = ("SIMPLE", "INVBUF", "AO", "OA")


@dataclass
class Timed:
    flavour: str
    top: str
    report: Path = None
    paths: int = 0
    complaints: list = None
    failure: str = None


@dataclass
class Trip:
    source: Path
    copy: Path
    cells: int
    files: int
    entries: int
    tables: int
    difference: str = None


def _quoting(values):
    return "".join("q" if isinstance(value, Quoted) else "-" for value in values)


def entries(group, path=""):
    """Every group, attribute and comment below group in file order, as (path, text) pairs whose text holds the
    value and whether each part stood between quotes."""
    here = f"{path}/{group.kind} ({', '.join(group.args)})" if path else f"{group.kind} ({', '.join(group.args)})"
    yield here, f"group [{_quoting(group.args)}]"
    for item in group.items:
        if isinstance(item, Group):
            yield from entries(item, here)
        elif isinstance(item, Comment):
            yield here, f"comment {item.place or 'inside'} /*{item.text}*/"
        elif isinstance(item, Attr):
            yield here, f"{item.name} : {item.value} [{_quoting([item.value])}]"
        else:
            yield here, f"{item.name} ({', '.join(item.values)}) [{_quoting(item.values)}]"


def _parts(library):
    """Items outside cells in their order, and each cell by name with the comments that lead it, because the
    split layout joins cells in file name order."""
    others, blocks, trailing = cell_blocks(library)
    shell = Group(library.kind, library.args, others + trailing)
    cells = {}
    for comments, cell in blocks:
        cells[cell.name] = Group(cell.kind, cell.args, comments + cell.items)
    return shell, cells


def _first_difference(original, copy):
    count = 0
    for old, new in zip_longest(original, copy):
        if old != new:
            if old and new and old[0] == new[0]:
                return count, f"{old[0]}: {old[1]} was written back as {new[1]}"
            shown = [f"{entry[0]}: {entry[1]}" if entry else "nothing" for entry in (old, new)]
            return count, f"{shown[0]} was written back as {shown[1]}"
        count += 1
    return count, None


def compare(original, copy):
    """Entries compared and the first difference (None when every entry is equal)."""
    shell, cells = _parts(original)
    copied_shell, copied_cells = _parts(copy)
    total, difference = _first_difference(entries(shell), entries(copied_shell))
    if difference:
        return total, difference

    missing = sorted(set(cells) - set(copied_cells))
    extra = sorted(set(copied_cells) - set(cells))
    if missing or extra:
        return total, f"cells {', '.join(missing) or 'none'} are missing and {', '.join(extra) or 'none'} were added"
    for name, cell in cells.items():
        count, difference = _first_difference(entries(cell, shell.label), entries(copied_cells[name], shell.label))
        total += count
        if difference:
            return total, difference
    return total, None


def _tables(group):
    return sum(is_table(item) + _tables(item) for item in group.groups())


def _stem(source):
    return re.sub(r"\.lib(\.gz)?$", "", Path(source).name)


def round_trip(source, folder):
    """Reads source, writes it in the split layout under folder, joins it with make, reads the joined copy and
    compares the two entry by entry."""
    source, folder = Path(source), Path(folder)
    original = read_library(source)
    copy_path = split(original, folder, _stem(source))
    join(folder)
    copy = read_library(copy_path)
    count, difference = compare(original, copy)
    return Trip(source, copy_path, len(original.cells()), len(list((folder / "cells").glob("*.lib"))), count,
                _tables(original), difference)


def _trip(task):
    source, folder = task
    try:
        return round_trip(source, folder)
    except LibertyError as error:
        return Trip(Path(source), None, 0, 0, 0, 0, f"cannot be read or written: {error}")


def shipped(flavours, corner):
    return [path for flavour in flavours for path in kit.liberty_files(flavour, corner)]


def _time(task):
    from ..mapping import MappingError
    from ..mapping.check import compare_timing

    *arguments, flavour = task
    try:
        report, paths, complaints = compare_timing(*arguments)
    except MappingError as error:
        return Timed(flavour, arguments[3], failure=str(error))

    # complaints name a library by its place in the list
    for number, path in enumerate(arguments[0], 1):
        complaints = [line.replace(f"<library {number}>", Path(path).name) for line in complaints]
    return Timed(flavour, arguments[3], report, paths, complaints)


def time_all(tasks, jobs):
    """compare_timing of each task (shipped, copies, design, top, work, flavour), in jobs processes."""
    return workers.spread(_time, tasks, jobs)


def trip_all(sources, work, jobs):
    """Round trips of every source, the largest first, in jobs processes."""
    work = Path(work)
    absent = [str(source) for source in sources if not Path(source).is_file()]
    if absent:
        raise LibertyError(f"no Liberty file at {', '.join(absent)}")
    tasks = [(source, work / _stem(source)) for source in sources]
    names = [_stem(source) for source in sources]
    if len(set(names)) != len(names):
        raise LibertyError("two sources of the round trip share a file name, so their copies would share a folder")
    tasks.sort(key=lambda task: -Path(task[0]).stat().st_size)
    trips = workers.spread(_trip, tasks, jobs)
    order = {Path(source).name: number for number, source in enumerate(sources)}
    return sorted(trips, key=lambda trip: order[trip.source.name])
