from collections import Counter
from pathlib import Path

from .. import files, kit
from . import library
from .parser import LibertyError, read_library
from .writer import dumps


def library_file(path):
    """A Liberty file, or the one library that make joined in a split folder."""
    path = Path(path)
    if not path.is_dir():
        return path
    found = [item for item in sorted(path.glob("*.lib")) if item.name not in ("header.lib", "footer.lib")]
    if len(found) != 1:
        names = [item.name for item in found]
        raise LibertyError(f"{path}: expected one joined library, found {names}; run make there")
    joined = found[0]

    # a part edited after the join would be left out of what is read
    parts = [path / "header.lib", *sorted((path / "cells").glob("*.lib")), path / "footer.lib"]
    made = joined.stat().st_mtime_ns
    for part in parts:
        if part.exists() and part.stat().st_mtime_ns > made:
            raise LibertyError(f"{part} is newer than {joined}; run make in {path}")
    return joined


def write(args):
    files.check_output(args.output, LibertyError, [args.library])
    source = library_file(args.library)
    tree = read_library(source)
    name = args.name or source.name.split(".")[0]
    path = library.split(tree, Path(args.output), name)
    library.join(args.output)
    print(path)
    return 0


def subset(args):
    tree = read_library(library_file(args.library))
    path = files.replace(args.output, dumps(library.subset(tree, args.cells)))
    print(path)
    return 0


def merge(args):
    files.check_output(args.output, LibertyError, args.libraries)
    trees = [read_library(library_file(path)) for path in args.libraries]
    merged = library.merge(trees, args.name)
    path = library.split(merged, Path(args.output), args.name)
    library.join(args.output)
    print(path)
    return 0


def edit(args):
    folder = Path(args.library) if Path(args.library).is_dir() else None
    source = library_file(args.library)
    tree = read_library(source)

    # an edit in place would write plain text over gzip data
    if not args.output and source.read_bytes()[:2] == b"\x1f\x8b":
        raise LibertyError(f"{source} is gzip data; give -o for the edited copy")

    for expression in args.expressions:
        try:
            library.edit(tree, expression)
        except LibertyError as error:
            raise LibertyError(str(error), str(source)) from None

    # a split folder edited in place is split again, so its parts and its joined library agree
    if folder is not None and not args.output:
        path = library.split(tree, folder, source.name.removesuffix(".lib"))
        library.join(folder)
        print(path)
        return 0
    print(files.replace(args.output or source, dumps(tree)))
    return 0


def round_trip(args):
    from . import roundtrip

    sources = [Path(path) for path in args.libraries] or roundtrip.shipped(args.flavours, args.corner)
    work = Path(args.work)
    trips = roundtrip.trip_all(sources, work / "copies", args.jobs)

    width = max(len(trip.source.name) for trip in trips)
    print(f"{'file':<{width}} {'cells':>6} {'files':>6} {'tables':>7} {'entries':>9}  result")
    for trip in trips:
        result = trip.difference or "equal"
        print(f"{trip.source.name:<{width}} {trip.cells:>6} {trip.files:>6} {trip.tables:>7} {trip.entries:>9}  {result}")
    failed = [trip for trip in trips if trip.difference]
    print(f"round trip: {len(trips) - len(failed)} of {len(trips)} files equal entry by entry")
    if failed:
        return 1

    # each design mapped onto the shipped files and timed with them and with their copies
    if not args.design:
        print("timing: no design given, so OpenSTA was not run")
        return 0
    copies = {trip.source: trip.copy for trip in trips}
    tasks = []
    for flavour in args.timing:
        shipped = [path for path in kit.liberty_files(flavour, args.corner)
                   if path.name.split("_")[1] in roundtrip.TIMED_KINDS]
        missing = [path.name for path in shipped if path not in copies]
        if missing:
            raise LibertyError(f"timing of {flavour} needs the round trip of {', '.join(missing)}")
        for design in args.design:
            file, _, top = design.rpartition(":")
            tasks.append((shipped, [copies[path] for path in shipped], file, top,
                          work / "timing" / f"{flavour}_{top}", flavour))

    status = 0
    for timed in roundtrip.time_all(tasks, args.jobs):
        if timed.failure:
            print(f"timing: {timed.top} on {timed.flavour} failed: {timed.failure}")
            status = 1
            continue
        print(f"timing: {timed.top} on {timed.flavour}, {timed.paths} paths, OpenSTA reports from shipped and "
              f"copied files are identical ({timed.report})")
        for line, count in Counter(timed.complaints).items():
            print(f"timing: OpenSTA said {count} times, of the shipped files and of their copies alike: {line}")
    return status
