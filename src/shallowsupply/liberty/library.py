import re
from pathlib import Path

from .parser import Group, LibertyError
from .writer import dumps, lines

CELL_LIMIT = 51200
_FILE_NAME = re.compile(r"[A-Za-z0-9_.\-]+")

_MAKEFILE = """\
CELLS := $(sort $(wildcard cells/*.lib))

{name}.lib: header.lib $(CELLS) footer.lib
\tcat header.lib $(CELLS) footer.lib > $@
"""


def _is_cell(item):
    return isinstance(item, Group) and item.kind == "cell"


def split(library, folder, name):
    """Write header, one file per cell, footer and a Makefile that joins them."""
    folder = Path(folder)
    if not _FILE_NAME.fullmatch(name):
        raise LibertyError(f"library name {name!r} is not usable as a file name")
    shell = Group(library.kind, library.args, [item for item in library.items if not _is_cell(item)])
    header = "\n".join(lines(shell)[:-1]) + "\n"

    # render and check every cell before anything is written
    texts = {}
    for cell in library.cells():
        if not _FILE_NAME.fullmatch(cell.name) or cell.name in texts:
            raise LibertyError(f"{cell.path}: cell name is not a unique file name")
        text = dumps(cell, depth=1).encode("utf-8")
        if len(text) >= CELL_LIMIT:
            raise LibertyError(f"cell {cell.name} is {len(text)} bytes, cell files must stay under {CELL_LIMIT}")
        texts[cell.name] = text

    cells = folder / "cells"
    cells.mkdir(parents=True, exist_ok=True)

    # a cell file left by an earlier split would be picked up by the wildcard
    for stale in cells.glob("*.lib"):
        stale.unlink()

    for cell_name, text in texts.items():
        (cells / f"{cell_name}.lib").write_bytes(text)
    (folder / "header.lib").write_text(header, encoding="utf-8")
    (folder / "footer.lib").write_text("}\n", encoding="utf-8")
    (folder / "Makefile").write_text(_MAKEFILE.format(name=name), encoding="utf-8")
    return folder / f"{name}.lib"


def subset(library, cell_names):
    if isinstance(cell_names, str):
        cell_names = [cell_names]
    wanted = set(cell_names)
    missing = sorted(wanted - {cell.name for cell in library.cells()})
    if missing:
        raise LibertyError(f"{library.path}: no cell {', '.join(missing)}")
    copy = Group(library.kind, list(library.args))
    for item in library.items:
        if not _is_cell(item) or item.name in wanted:
            copy.add(item.copy())
    return copy
