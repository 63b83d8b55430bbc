import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

PATH = Path("signoff/pending")
CONFIGS = Path("signoff")

# checks that hold a written model to its accuracy bound: never pending
GATE_CHECKS = {"reference", "arcs"}
OWN_GATES = {"paths", "unseen", "kit_median"}

# parts of the specification that are built and hold an accuracy gate, so no plan row may stand for them
BUILT_GATES = {"checks:timed_paths", "rules:path_side_states"}

# signoff's rough comparison of pin capacitance with the charge over a full swing, which is no accuracy gate;
# a row is spared only when its item names the figure itself (CELL/CORNER/capacitance/PIN), with no wildcard
ROUGH_FIGURE = "capacitance"


class PendingError(Exception):
    pass


@dataclass
class Row:
    key: str
    reason: str
    line: int


def read(path=PATH):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list not found: {path}")
    rows = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row {parts[0]} gives no reason")
        key = parts[0]
        if not re.fullmatch(r"[A-Za-z0-9_*\-]+(:[^:\s]+){1,2}", key):
            raise PendingError(f"{path}:{number}: '{key}' is not NAME:CHECK or NAME:CHECK:ITEM")
        rows.append(Row(key, parts[1].strip(), number))
    return rows


def gate_rows(rows):
    """Rows that would stand for an accuracy gate of a written model."""
    found = []
    for row in rows:
        name, check = row.key.split(":")[:2]
        if name == "plan":
            if any(fnmatch.fnmatchcase(gate, row.key.split(":", 1)[1]) for gate in BUILT_GATES):
                found.append(row)
            continue
        gates = OWN_GATES if name == "own" else GATE_CHECKS
        if any(fnmatch.fnmatchcase(gate, check) for gate in gates) and not _rough(row.key):
            found.append(row)
    return found


def _rough(key):
    parts = key.split(":")
    if len(parts) != 3 or parts[0] in ("own", "plan") or parts[1] != "arcs":
        return False
    item = parts[2].split("/")
    return len(item) == 4 and item[2] == ROUGH_FIGURE


def matches(row, key):
    return fnmatch.fnmatchcase(key, row.key)


def scoped(rows, prefix, cells):
    """Rows under prefix that can name one of the cells judged; a row of another library's cell is left to
    the run that judges that library, so the CI sample and the release can share one list."""
    found = []
    for row in rows:
        if not row.key.startswith(prefix):
            continue
        pattern = row.key[len(prefix):].split("/", 1)[0]
        if "/" not in row.key[len(prefix):] or any(fnmatch.fnmatchcase(cell, pattern) for cell in cells):
            found.append(row)
    return found


def judge(check, items, rows=None, stream=None):
    """Prints each item of an own check; returns 0 when every failing item is listed and every listed one still fails."""
    stream = sys.stdout if stream is None else stream
    rows = read() if rows is None else rows
    if not items:
        print(f"own:{check}: FAIL (no item was judged)", file=stream)
        return 1
    mine = [row for row in rows if row.key.startswith(f"own:{check}:")]
    status, hit = 0, set()
    for item, (passed, text) in sorted(items.items()):
        key = f"own:{check}:{item}"
        listed = [row for row in mine if matches(row, key)]
        hit.update(row.line for row in listed)
        if passed:
            word = "pass"
            if listed:
                word, status = "FAIL (passes but stands in the pending list)", 1
        elif listed:
            word = "open (pending)"
        else:
            word, status = "FAIL", 1
        print(f"{key}: {word}: {text}", file=stream)
    for row in mine:
        if row.line not in hit:
            print(f"{row.key}: FAIL (pending row matches no item)", file=stream)
            status = 1
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else PATH
    try:
        rows = read(path)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    bad = gate_rows(rows)
    for row in bad:
        print(f"{path}:{row.line}: {row.key} stands for an accuracy gate, which may never be pending", file=sys.stderr)
    print(f"pending: {len(rows)} rows, {len(bad)} on accuracy gates")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
