import shutil
from dataclasses import dataclass

from .. import files, kit
from ..liberty.library import join, split
from ..liberty.table import EDGE_TABLES, TABLE_KINDS
from . import SpreadError
from .validate import worst



@dataclass
class Pruned:
    left_out: list
    dont_use: dict
    corner_out: list
    written: object


def prune(timings, arc_edges):
    """Drops the two tables of every arc and edge that misses, from its default group and from every when group
    of the arc alike, so that no state's tables stand without the others; returns the cells made dont_use."""
    groups = {}
    for timing in timings:
        groups.setdefault((timing.cell, timing.key), []).append(timing.group)
    dont_use, missed = {}, {}
    for arc_edge in arc_edges:
        if not arc_edge.kept:
            missed.setdefault(arc_edge.name, arc_edge)
    for arc_edge in missed.values():
        for group in groups[(arc_edge.cell, arc_edge.arc)]:
            group.items[:] = [item for item in group.items
                              if getattr(item, "kind", None) not in EDGE_TABLES[arc_edge.edge]]
            pin = group.parent
            if not any(table.kind in TABLE_KINDS for table in group.groups()):
                pin.items[:] = [item for item in pin.items if item is not group]
            pin.parent.set("dont_use", "true")
        dont_use.setdefault(arc_edge.cell, []).append(arc_edge)
    return dont_use


def corner_misses(arc_edges):
    return sorted({arc_edge.base for arc_edge in arc_edges if not arc_edge.kept and arc_edge.base in kit.MAPPING_CELLS})


def left_out_lines(folder, arc_edges, corner_out):
    # the two senses of a non-unate input share a key, so the line carries the worse of them
    by_key = {}
    for arc_edge in arc_edges:
        if not arc_edge.kept:
            by_key.setdefault(arc_edge.key, []).append(arc_edge.worst())
    lines = []
    for key, points in by_key.items():
        point = worst(points)
        lines.append(f"{folder.prefix}{key}  worst {point.percent:+.1f}% ({point.error:+.2f} ps) at slew {point.slew:g} ps, "
                     f"load {point.load:g} fF, {point.kind}, bound {point.bound:.2f} ps")
    if corner_out:
        verb = "misses" if len(corner_out) == 1 else "miss"
        lines.append(f"{folder.prefix}corner  {' and '.join(corner_out)} {verb}, so the corner is left out")
    return lines


def write_library(folder, source, library, corner_out):
    """Rewrites the split files from the pruned tree and makes the merged library, unless the corner is out."""
    if source == folder.merged:
        shutil.copyfile(folder.merged, folder.unpruned)
    folder.merged.unlink(missing_ok=True)
    split(library, folder.path, folder.merged.name[:-len(".lib")])

    # a corner that is out must not be made by a later make either, so its Makefile goes
    if corner_out:
        (folder.path / "Makefile").unlink()
        return None

    join(folder.path)
    if not folder.merged.is_file():
        raise SpreadError(f"make -C {folder.path} did not make {folder.merged.name}")
    return folder.merged


def record(folder, written):
    """Ties the library written and errors.csv to scale.json; errors.csv must be written before."""
    folder.spread.mkdir(parents=True, exist_ok=True)
    state = {"scale_sha256": files.sha256(folder.path / "scale.json"),
             "written_sha256": None if written is None else files.sha256(written),
             "errors_sha256": files.sha256(folder.spread / "errors.csv")}
    files.write_json(folder.record, state)


def apply(validation):
    folder = validation.folder
    dont_use = prune(validation.timings, validation.arc_edges)
    corner_out = corner_misses(validation.arc_edges)
    lines = left_out_lines(folder, validation.arc_edges, corner_out)
    folder.left_out.write_text("".join(line + "\n" for line in lines))
    written = write_library(folder, validation.source, validation.library, corner_out)
    record(folder, written)
    return Pruned(lines, dont_use, corner_out, written)
