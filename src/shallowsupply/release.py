import argparse
import csv
import json
import statistics
import subprocess
import sys
from pathlib import Path

from . import kit


class ReleaseError(Exception):
    pass


def _flavour(cell):
    flavour = cell.rsplit("_", 1)[-1]
    if flavour not in kit.FLAVOURS:
        raise ReleaseError(f"cell {cell} has no flavour suffix")
    return flavour


def kit_medians(path):
    """Median |own - kit| / kit in percent for each flavour, from signoff's reference table."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"reference table not found: {path}")
    errors = {}
    with path.open() as stream:
        for number, row in enumerate(csv.DictReader(stream), 2):
            try:
                own, reference = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError):
                raise ReleaseError(f"{path}:{number}: row without own_ps and kit_ps numbers") from None
            if reference == 0:
                raise ReleaseError(f"{path}:{number}: kit value of zero")
            errors.setdefault(_flavour(row["cell"]), []).append(abs(own / reference - 1) * 100)
    if not errors:
        raise ReleaseError(f"{path} holds no entry")
    return {flavour: statistics.median(values) for flavour, values in errors.items()}


def cell_results(report, cells):
    """For each cell: arcs items passed, items judged, and the largest miss in percent of a table entry against
    the slowest side state that signoff simulated there (the top of its ngspice_ps range)."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReleaseError("the signoff report has no arcs check") from None
    found = {cell: [0, 0, 0.0] for cell in cells}
    for item in items:
        cell = item["name"].split("/", 1)[0]
        if cell not in found:
            continue
        found[cell][1] += 1
        found[cell][0] += item["status"] == "pass"
        if "table_ps" in item and item.get("ngspice_ps"):
            miss = abs(item["table_ps"] / max(item["ngspice_ps"]) - 1) * 100
            found[cell][2] = max(found[cell][2], miss)
    missing = [cell for cell, (_, judged, _) in found.items() if not judged]
    if missing:
        raise ReleaseError(f"the signoff report judged no arc of {', '.join(missing)}")
    return found


def write(report_path, reference_path, output, commit):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise ReleaseError(f"signoff report not found: {report_path}")
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError):
        raise ReleaseError(f"{report_path} is garbled") from None
    medians = kit_medians(reference_path)
    cells = sorted({row["cell"] for row in csv.DictReader(Path(reference_path).open())})
    results = cell_results(report, cells)
    lines = ["# Release run at TT", "",
             f"`make release` on commit {commit} characterised every cell of the specification in R, L and SL at "
             f"0.7 V and 25 C, merged them, and ran `signoff run signoff/release.toml`, whose verdict was {verdict}.", "",
             "| flavour | kit median error (%) |", "|---|---|"]
    lines += [f"| {flavour} | {medians[flavour]:.2f} |" for flavour in kit.FLAVOURS if flavour in medians]
    lines += ["", "| cell | arcs items passed | largest miss against ngspice (%) |", "|---|---|---|"]
    for cell, (passed, judged, miss) in results.items():
        lines.append(f"| {cell} | {passed} of {judged} | {miss:.2f} |")
    Path(output).write_text("\n".join(lines) + "\n")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shallowsupply.release")
    parser.add_argument("--report", default="build/signoff/release/report.json")
    parser.add_argument("--reference", default="build/signoff/release/models/reference.tt.csv")
    parser.add_argument("-o", "--output", default="doc/release_TT.md")
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    try:
        print(write(args.report, args.reference, args.output, commit or "unknown"))
    except ReleaseError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
