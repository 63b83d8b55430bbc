import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from .check import check_edit, check_library
from .parser import WORD, Comment, Complex, Group, LibertyError, parse
from .writer import comment_text, dumps, is_table, lines

CELL_LIMIT = 51200
_FILE_NAME = re.compile(r"[A-Za-z0-9_.\-]+")

# the split layout owns header.lib, footer.lib, every cells/*.lib, the Makefile below and the library that this
# Makefile joins. split removes exactly these before it writes, and anything else in the folder is left alone
# (report.md, scale.json, spread/).
_PARTS = ("header.lib", "footer.lib")
_MAKEFILE = """\
CELLS := $(sort $(wildcard cells/*.lib))

{name}.lib: header.lib $(CELLS) footer.lib
\tcat header.lib $(CELLS) footer.lib > $@
"""
_MADE = re.compile(re.escape(_MAKEFILE).replace(re.escape("{name}"), f"(?P<name>{_FILE_NAME.pattern})"))


def _is_cell(item):
    return isinstance(item, Group) and item.kind == "cell"


def join(folder):
    """Runs make in a split folder to join its parts into the library."""
    # a make that calls this passes its command-line variables down (make flow CELLS=...), and they would
    # override the folder's own, so the join runs without them
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        done = subprocess.run(["make", "-s", "-C", str(folder)], capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise LibertyError(f"make is not on PATH, so the cell files in {folder} cannot be joined") from None
    if done.returncode != 0:
        raise LibertyError(f"make in {folder} exited {done.returncode}: {done.stderr.strip()}")


_OPENS = re.compile(r"^\s*[A-Za-z_][A-Za-z0-9_]* \(.*\) \{$")


def parts(cell_name, text):
    """The text of a cell cut into pieces under CELL_LIMIT bytes, each cut made before a line that opens a
    group, so that the pieces joined in order give the text back."""
    pieces, current = [], []
    for line in text.splitlines(keepends=True):
        if current and _OPENS.match(line):
            pieces.append("".join(current))
            current = []
        current.append(line)
    pieces.append("".join(current))

    found, part, used = [], [], 0
    for piece in pieces:
        data = piece.encode("utf-8")
        if len(data) >= CELL_LIMIT:
            raise LibertyError(f"cell {cell_name} holds {len(data)} bytes between two group starts, and a part of "
                               f"a cell file must stay under {CELL_LIMIT}")
        if part and used + len(data) >= CELL_LIMIT:
            found.append(b"".join(part))
            part, used = [], 0
        part.append(data)
        used += len(data)
    found.append(b"".join(part))
    return found


def tail_comments(library):
    return [item for item in library.items if isinstance(item, Comment) and item.place == "tail"]


def cell_blocks(library):
    """Items of the header, each cell with the comments that stand right before it, and the comments after the
    last cell. A cell's comments travel with it into its file, because make joins cells in file name order."""
    others, blocks, waiting = [], [], []
    for item in library.items:
        if isinstance(item, Comment) and item.place == "tail":
            continue
        if isinstance(item, Comment) and item.place is None:
            waiting.append(item)
        elif _is_cell(item):
            blocks.append((waiting, item))
            waiting = []
        else:
            others += waiting + [item]
            waiting = []
    tail = tail_comments(library)
    if not blocks:
        return others + waiting + tail, blocks, []
    return others + tail, blocks, waiting


def owned(folder):
    """The files of the split layout in folder. A Makefile of another kind, or a library at the top that the
    Makefile does not make, stops the split before anything is removed."""
    folder = Path(folder)
    found = [folder / part for part in _PARTS if (folder / part).is_file()]
    found += sorted((folder / "cells").glob("*.lib"))

    joined = None
    makefile = folder / "Makefile"
    if makefile.exists():
        try:
            match = _MADE.fullmatch(makefile.read_bytes().decode("utf-8", "replace"))
        except OSError as error:
            raise LibertyError(f"{makefile} cannot be read ({error.strerror}); give another folder") from None
        if match is None:
            raise LibertyError(f"{makefile} is not the Makefile of a split library; give another folder")
        joined = f"{match['name']}.lib"
        found.append(makefile)

    for path in sorted(folder.glob("*.lib")):
        if path.name in _PARTS:
            continue
        if path.name != joined:
            raise LibertyError(f"{path} is no part of the split layout, and a second library there would stop "
                               f"the folder being read; move it away or give another folder")
        found.append(path)
    return found


def split(library, folder, name):
    """Write header, one file per cell, footer and a Makefile that joins them. A cell of CELL_LIMIT bytes or
    more is written in numbered parts, which the Makefile's sorted list joins in order."""
    folder = Path(folder)
    if not _FILE_NAME.fullmatch(name):
        raise LibertyError(f"library name {name!r} is not usable as a file name")
    others, blocks, trailing = cell_blocks(library)
    header = "\n".join(lines(Group(library.kind, library.args, others))[:-1]) + "\n"
    footer = "\n".join([f"  {comment_text(item)}" for item in trailing] + ["}"]
                       + [comment_text(item) for item in tail_comments(library)]) + "\n"

    # check the tree and render every cell before anything is written
    check_library(library)
    texts, seen = {}, set()
    for comments, cell in blocks:
        if not _FILE_NAME.fullmatch(cell.name) or cell.name in seen:
            raise LibertyError(f"{cell.path}: cell name is not a unique file name")
        seen.add(cell.name)
        if ".part" in cell.name:
            raise LibertyError(f"{cell.path}: a cell name holding .part would mix with the parts of another cell")
        text = "".join(f"  {comment_text(item)}\n" for item in comments) + dumps(cell, depth=1)
        if len(text.encode("utf-8")) < CELL_LIMIT:
            texts[cell.name] = text.encode("utf-8")
            continue
        for number, part in enumerate(parts(cell.name, text), 1):
            texts[f"{cell.name}.part{number:03d}"] = part

    # a cell file left by an earlier split would be picked up by the wildcard, and a joined library of
    # another name would stand beside the new one
    for stale in owned(folder):
        stale.unlink()

    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell_name, text in texts.items():
        (cells / f"{cell_name}.lib").write_bytes(text)
    (folder / "header.lib").write_text(header, encoding="utf-8")
    (folder / "footer.lib").write_text(footer, encoding="utf-8")
    (folder / "Makefile").write_text(_MAKEFILE.format(name=name), encoding="utf-8")
    return folder / f"{name}.lib"


def subset(library, cell_names):
    if isinstance(cell_names, str):
        cell_names = [cell_names]
    wanted = set(cell_names)
    counts = Counter(cell.name for cell in library.cells())
    missing = sorted(wanted - set(counts))
    if missing:
        raise LibertyError(f"{library.path}: no cell {', '.join(missing)}")
    twice = sorted(name for name in wanted if counts[name] > 1)
    if twice:
        raise LibertyError(f"{library.path}: cell {twice[0]} stands {counts[twice[0]]} times; keep one of them")
    copy = Group(library.kind, list(library.args))
    for item in library.items:
        if not _is_cell(item) or item.name in wanted:
            copy.add(item.copy())
    return copy


UNITS = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "pulling_resistance_unit",
         "leakage_power_unit")
THRESHOLDS = tuple(f"{kind}_{edge}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                  "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall"))
NOMINAL = ("slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process")
CONDITIONS = ("voltage", "temperature", "process")


def _comparable(value):
    if value is None:
        return None
    if isinstance(value, list):
        return tuple(_comparable(part) for part in value)
    try:
        return float(value)
    except ValueError:
        return value.strip()


def _shown(value):
    if value is None:
        return "absent"
    if isinstance(value, list):
        return f"({', '.join(value)})"
    return value


def _header_values(library):
    values = {name: library.get(name, None) for name in UNITS + THRESHOLDS + NOMINAL}
    for conditions in library.groups("operating_conditions"):
        for name in CONDITIONS:
            values[f"operating_conditions ({conditions.name}) {name}"] = conditions.get(name, None)
    for item in library.items:
        if isinstance(item, Complex) and item.name == "voltage_map" and item.values:
            values[f"voltage_map {item.values[0]}"] = item.values[1:]
    for group in library.groups("normalized_driver_waveform"):
        for item in group.items:
            if isinstance(item, Complex):
                values[f"normalized_driver_waveform ({group.name}) {item.name}"] = [str(value) for value in item.values]
    return values


def _check_headers(first, other):
    ours, theirs = _header_values(first), _header_values(other)
    for name in list(ours) + [name for name in theirs if name not in ours]:
        a, b = ours.get(name), theirs.get(name)
        if _comparable(a) != _comparable(b):
            raise LibertyError(f"cannot merge: {name} is {_shown(a)} in library {first.name} "
                               f"but {_shown(b)} in library {other.name}")


def _is_template(item):
    return isinstance(item, Group) and item.kind.endswith("_template")


def _without_comments(template, name=None):
    return Group(template.kind, [name or template.name],
                 [item for item in template.items if not isinstance(item, Comment)])


def _take_templates(library, kept, origins, taken):
    """Add the library's templates to kept and return the renames its tables need."""
    renamed = {}
    seen = set()
    for template in filter(_is_template, library.items):
        name = template.name
        if name in seen:
            raise LibertyError(f"template {name} stands twice in library {library.name}")
        seen.add(name)

        # a comment inside a template changes nothing that a table reads
        twins = [new for new, old in origins.items()
                 if old == name and _without_comments(kept[new]) == _without_comments(template, new)]
        if twins:
            if twins[0] != name:
                renamed[name] = twins[0]
            continue

        new = name
        if name in kept:
            count = 2
            while f"{name}_{count}" in taken:
                count += 1
            new = f"{name}_{count}"
            renamed[name] = new
        copy = template.copy()
        copy.args[0] = new
        kept[new] = copy
        origins[new] = name
        taken.add(new)
    return renamed


def _retemplate(group, renamed):
    for item in group.groups():
        if is_table(item) and item.args and item.args[0] in renamed:
            item.args[0] = renamed[item.args[0]]
        _retemplate(item, renamed)
    return group


def merge(libraries, name):
    """Join libraries whose headers agree under the first one's header."""
    if not libraries:
        raise LibertyError("no library to merge")
    first = libraries[0]
    for other in libraries[1:]:
        _check_headers(first, other)

    # templates, renamed where a name is taken by different content
    kept, origins = {}, {}
    taken = {template.name for library in libraries for template in filter(_is_template, library.items)}
    renames = [_take_templates(library, kept, origins, taken) for library in libraries]

    # header of the first library with every template where its own stood
    header = [item for item in first.items if not _is_cell(item)]
    places = [place for place, item in enumerate(header) if _is_template(item)]
    header = [item.copy() for item in header if not _is_template(item)]
    place = places[0] if places else len(header)
    header[place:place] = kept.values()

    # cells
    cells, owners = [], {}
    for library, renamed in zip(libraries, renames):
        for cell in library.cells():
            if cell.name in owners:
                raise LibertyError(f"cell {cell.name} is in library {owners[cell.name]} and in library {library.name}")
            owners[cell.name] = library.name
            cells.append(_retemplate(cell.copy(), renamed))

    merged = Group("library", [name])
    for item in header + cells:
        merged.add(item)
    return merged


def _edit_item(attribute, value, path):
    if "\n" in value:
        raise LibertyError(f"{path}: a value cannot hold a newline")
    complex_form = value.startswith("(") and value.endswith(")")
    statement = f"{attribute} {value};" if complex_form else f"{attribute} : {value};"
    try:
        items = parse(f"edit () {{\n{statement}\n}}").items
    except LibertyError as error:
        raise LibertyError(f"{path}: {value} is not a Liberty value ({error})") from None
    if any(isinstance(item, Comment) for item in items):
        raise LibertyError(f"{path}: {value} holds a comment, which edit cannot place; give the value alone")
    if len(items) != 1 or isinstance(items[0], Group):
        raise LibertyError(f"{path}: {value} is not a Liberty value")
    return items[0]


def edit(library, expression):
    """Set PATH=VALUE, or remove the attribute with PATH=, where PATH is like cell:X/pin:A/capacitance."""
    path, equals, value = expression.partition("=")
    path = path.strip()
    *steps, attribute = path.split("/")
    if not equals or not WORD.fullmatch(attribute):
        raise LibertyError(f"edit {expression!r} does not read PATH=VALUE, such as cell:X/pin:A/capacitance=0.5")

    group = library
    for step in steps:
        kind, colon, group_name = step.partition(":")
        found = [item for item in group.groups(kind) if not colon or item.name == group_name]
        if len(found) != 1:
            reason = "no such group" if not found else f"{len(found)} groups match, name one"
            raise LibertyError(f"{path}: {step}: {reason}")
        group = found[0]

    present = [item for item in group.items if not isinstance(item, Group) and item.name == attribute]
    if len(present) > 1:
        raise LibertyError(f"{path}: {len(present)} attributes are called {attribute}, edit cannot choose")

    # empty value removes
    value = value.strip()
    before = list(group.items)
    if not value:
        if not present:
            raise LibertyError(f"{path}: no attribute {attribute} to remove")
        group.remove(attribute)
    else:
        item = _edit_item(attribute, value, path)
        if present and type(present[0]) is not type(item):
            form = "(values)" if isinstance(present[0], Complex) else "a single value"
            raise LibertyError(f"{path}: {attribute} takes {form}")
        group.set(attribute, item.values if isinstance(item, Complex) else item.value)

    # the edited value is held to the checks of a read library, and a refused edit is undone
    try:
        check_edit(library, group, attribute)
    except LibertyError:
        group.items[:] = before
        raise
    return library
