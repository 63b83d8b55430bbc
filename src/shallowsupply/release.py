import argparse
import csv
import json
import math
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from . import kit


class ReleaseError(Exception):
    pass


def _flavour(cell):
    flavour = cell.rsplit("_", 1)[-1]
    if flavour not in kit.FLAVOURS:
        raise ReleaseError(f"cell {cell} has no flavour suffix")
    return flavour


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def corners(path):
    """Name, supply in V and temperature in C of each [[corner]] in a signoff configuration."""
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"signoff configuration not found: {path}")
    try:
        config = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReleaseError(f"{path} is garbled: {error}") from None
    tables = config.get("corner")
    if not isinstance(tables, list) or not tables:
        raise ReleaseError(f"{path} has no [[corner]] table")
    found = []
    for number, table in enumerate(tables, 1):
        if not isinstance(table, dict) or not all(key in table for key in ("name", "vdd", "temp")):
            raise ReleaseError(f"{path}: corner {number} needs name, vdd and temp")
        name, vdd, temp = table["name"], table["vdd"], table["temp"]
        if not isinstance(name, str) or not name or not _number(vdd) or not _number(temp):
            raise ReleaseError(f"{path}: corner {number} needs a name and numbers for vdd and temp")
        found.append((name, float(vdd), float(temp)))
    return found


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


def signoff_median(report, corner):
    """signoff's own kit median error of a corner in percent, over every cell, from report.json's figures."""
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise ReleaseError("the signoff report has no figures")
    names = [f"kit_median_error_{corner}_{netlists}_pct" for netlists in ("plain", "extracted")]
    found = [name for name in names if name in figures]
    if not found:
        raise ReleaseError(f"the signoff report has no figure {names[0]} or {names[1]}")
    if len(found) > 1:
        raise ReleaseError(f"the signoff report has both {names[0]} and {names[1]}, so the kit median is ambiguous")
    value = figures[found[0]]
    if not _number(value):
        raise ReleaseError(f"figure {found[0]} of the signoff report is not a number: {value!r}")
    return value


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


def _cells(path):
    with Path(path).open() as stream:
        return {row["cell"] for row in csv.DictReader(stream)}


def _and(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write(config_path, report_path, output, commit):
    """The release report from a signoff run of config_path, whose report.json is report_path. The reference
    tables are read from the models folder beside it, one a corner, as signoff writes them."""
    judged = corners(config_path)
    report_path = Path(report_path)
    if not report_path.is_file():
        raise ReleaseError(f"signoff report not found: {report_path}")
    try:
        report = json.loads(report_path.read_text())
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError):
        raise ReleaseError(f"{report_path} is garbled") from None

    # medians at each corner
    medians, quoted, cells = {}, {}, set()
    for name, _, _ in judged:
        reference = report_path.parent / "models" / f"reference.{name}.csv"
        medians[name] = kit_medians(reference)
        quoted[name] = signoff_median(report, name)
        cells |= _cells(reference)
    results = cell_results(report, sorted(cells))

    names = [name for name, _, _ in judged]
    conditions = _and([f"{name} ({vdd:g} V, {temp:g} C)" for name, vdd, temp in judged])
    lines = [f"# Release run at {_and(names)}", "",
             f"`make release` on commit {commit} characterised every cell of the specification in R, L and SL, "
             f"merged them, and ran `signoff run {config_path}` at {conditions}, whose verdict was {verdict}.", "",
             "| kit median error (%) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for flavour in kit.FLAVOURS:
        if any(flavour in medians[name] for name in names):
            values = [f"{medians[name][flavour]:.2f}" if flavour in medians[name] else "" for name in names]
            lines.append(f"| {flavour} | " + " | ".join(values) + " |")
    lines.append("| all cells, from signoff | " + " | ".join(f"{quoted[name]:.2f}" for name in names) + " |")
    lines += ["", "| cell | arcs items passed | largest miss against ngspice (%) |", "|---|---|---|"]
    for cell, (passed, count, miss) in results.items():
        lines.append(f"| {cell} | {passed} of {count} | {miss:.2f} |")
    Path(output).write_text("\n".join(lines) + "\n")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shallowsupply.release")
    parser.add_argument("--config", default="signoff/release.toml")
    parser.add_argument("--report", default="build/signoff/release/report.json")
    parser.add_argument("-o", "--output", default="doc/release_TT.md")
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    try:
        print(write(args.config, args.report, args.output, commit or "unknown"))
    except ReleaseError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
