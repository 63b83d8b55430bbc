import argparse
import json
import re
import sys
from pathlib import Path

from .. import pending
from . import SpreadError
from .folder import open_folder

_NAME = r"[A-Za-z0-9_]+"
_TAG = r"(?P<tag>[A-Z]+/a\d+\.\d\d)"
ARC_LINE = re.compile(
    rf"(?P<key>left_out:{_TAG}:{_NAME}/{_NAME}-{_NAME}/(rise|fall))  worst [+-](\d+\.\d|inf)% \([+-]\d+\.\d\d ps\) "
    rf"at slew [0-9.e+-]+ ps, load [0-9.e+-]+ fF, (grid|between), bound \d+\.\d\d ps")
CORNER_LINE = re.compile(rf"(?P<key>left_out:{_TAG}:corner)  \S.* so the corner is left out")


def read_left_out(folder):
    path = folder.left_out
    if not path.is_file():
        raise SpreadError(f"{path} not found; run spread with --vs-spice first")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = ARC_LINE.fullmatch(line) or CORNER_LINE.fullmatch(line)
        if match is None:
            raise SpreadError(f"{path}:{number}: not a left-out line: {line!r}")
        if match["tag"] != folder.tag:
            raise SpreadError(f"{path}:{number}: {match['tag']} in a folder of {folder.tag}")
        if match["key"] in keys:
            raise SpreadError(f"{path}:{number}: {match['key']} stands twice")
        keys.append(match["key"])
    return keys


def cells(folder):
    """Cells that the folder's library was scaled from."""
    path = folder.path / "scale.json"
    try:
        return sorted(json.loads(path.read_text())["cells"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SpreadError(f"{path} names no cells: {error}") from None


def check(paths, pending_path=pending.PATH, stream=None):
    """Every arc left out must stand in the pending list, and no row there may stand for an arc that passes."""
    stream = sys.stdout if stream is None else stream
    rows = pending.read(pending_path)
    status = 0
    for each in paths:
        folder = open_folder(each)
        keys = read_left_out(folder)
        mine = pending.scoped(rows, folder.prefix, cells(folder))
        hit = set()
        for key in keys:
            listed = [row for row in mine if pending.matches(row, key)]
            hit.update(row.line for row in listed)
            if listed:
                print(f"{key}: listed", file=stream)
            else:
                print(f"{key}: FAIL (left out, but not in {pending_path})", file=stream)
                status = 1
        for row in mine:
            if row.line not in hit:
                print(f"{row.key}: FAIL ({pending_path}:{row.line} stands for an arc that is no longer left out)",
                      file=stream)
                status = 1
        print(f"{folder.tag}: {len(keys)} left out, {len(mine)} rows in {pending_path}", file=stream)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shallowsupply.spread.listing")
    parser.add_argument("folders", nargs="+", help="scaled library folders that spread --vs-spice has judged")
    parser.add_argument("--pending", type=Path, default=pending.PATH)
    args = parser.parse_args(argv)
    try:
        status = check(args.folders, args.pending)
    except (SpreadError, pending.PendingError) as error:
        print(f"listing: {error}", file=sys.stderr)
        return 1
    print("listing: " + ("FAIL" if status else "pass"))
    return status


if __name__ == "__main__":
    sys.exit(main())
