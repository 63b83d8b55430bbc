import argparse
import csv
import json
import math
import shutil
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


def _miss(item):
    """Miss in percent of the table entry of an arcs item against the top of its ngspice_ps range, or None where
    ngspice gave no value (signoff's output never crossed the thresholds)."""
    table, times = item["table_ps"], item.get("ngspice_ps")
    if times is None or times == []:
        return None
    if (not _number(table) or not isinstance(times, list) or not all(map(_number, times))
            or not max(times) > 0):
        raise ReleaseError(f"arcs item {item['name']} of the signoff report holds table_ps {table!r} and ngspice_ps "
                           f"{times!r}, which are not numbers or have no time above zero; run signoff again")
    return abs(table / max(times) - 1) * 100


def cell_results(report, cells):
    """For each cell: arcs items passed, items judged, the largest miss in percent of a table entry against
    the slowest side state that signoff simulated there (the top of its ngspice_ps range), and the count of
    table entries that ngspice gave no value for. A cell with no value from ngspice at all has no largest miss,
    so it stops the report."""
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReleaseError("the signoff report has no arcs check") from None
    found = {cell: [0, 0, None, 0] for cell in cells}
    for item in items:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise ReleaseError(f"arcs item {item!r} of the signoff report has no name or status; run signoff again")
        cell = item["name"].split("/", 1)[0]
        if cell not in found:
            continue
        result = found[cell]
        result[1] += 1
        result[0] += item["status"] == "pass"
        if "table_ps" not in item:
            continue
        miss = _miss(item)
        if miss is None:
            result[3] += 1
        else:
            result[2] = miss if result[2] is None else max(result[2], miss)
    missing = [cell for cell, result in found.items() if not result[1]]
    if missing:
        raise ReleaseError(f"the signoff report judged no arc of {', '.join(missing)}")
    unmeasured = [cell for cell, result in found.items() if result[2] is None]
    if unmeasured:
        raise ReleaseError(f"the signoff report holds no ngspice value for any table of {', '.join(unmeasured)}, "
                           f"so there is no miss to report; see its arcs items")
    return found


def _cells(path):
    with Path(path).open() as stream:
        return {row["cell"] for row in csv.DictReader(stream)}


def _and(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write(config_path, report_path, output, commit, writer=None):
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
             f"merged them, and ran `signoff run {config_path}` at {conditions}, whose verdict was {verdict}. "
             f"This report was written from the run's outputs by `python -m shallowsupply.release` of commit "
             f"{writer or commit}.", "",
             "| kit median error (%) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for flavour in kit.FLAVOURS:
        if any(flavour in medians[name] for name in names):
            values = [f"{medians[name][flavour]:.2f}" if flavour in medians[name] else "" for name in names]
            lines.append(f"| {flavour} | " + " | ".join(values) + " |")
    lines.append("| all cells, from signoff | " + " | ".join(f"{quoted[name]:.2f}" for name in names) + " |")
    lines += ["", "| cell | arcs items passed | largest miss against ngspice (%) |", "|---|---|---|"]
    for cell, (passed, count, miss, unmeasured) in results.items():
        tables = "table" if unmeasured == 1 else "tables"
        note = f" ({unmeasured} {tables} without an ngspice value)" if unmeasured else ""
        lines.append(f"| {cell} | {passed} of {count} | {miss:.2f}{note} |")
    Path(output).write_text("\n".join(lines) + "\n")
    return output


def _read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReleaseError(f"{path}: {error}") from None


def low_cells(rows):
    """For each cell of a validation's errors: arcs and edges kept and judged, and the worst delay and
    transition error in percent, each the one furthest from zero."""
    found = {}
    for row in rows:
        cell = found.setdefault(row["cell"], {"arcs": {}, "delay": None, "transition": None})
        key = (row["pin"], row["sense"], row["edge"])
        cell["arcs"][key] = cell["arcs"].get(key, True) and abs(row["error_ps"]) <= row["bound_ps"]
        worst = cell[row["quantity"]]
        if worst is None or abs(row["error_pct"]) > abs(worst):
            cell[row["quantity"]] = row["error_pct"]
    return {name: (sum(cell["arcs"].values()), len(cell["arcs"]), cell["delay"], cell["transition"])
            for name, cell in sorted(found.items())}


def gate_cells(arc_fit):
    """The leave-one-out worst of each cell under the chosen rule, as a share of the bound."""
    worst = {}
    for detail in arc_fit.get("leave_one_out", []):
        if detail.get("rule") != arc_fit["rule"]:
            continue
        cell = detail["arc"].split()[0]
        worst[cell] = max(worst.get(cell, 0.0), float(detail["worst"]))
    if not worst:
        raise ReleaseError("the arc fit holds no leave-one-out figure of its rule")
    return worst


def low_section(folder, config, report_path, gate):
    """Lines of the release report for one scaled library: the signoff verdict of its configuration and,
    for each cell, the validation's figures and the leave-one-out worst."""
    from .spread import SpreadError
    from .spread.folder import open_folder

    folder = Path(folder)
    report_path = Path(report_path)
    try:
        scale = json.loads((folder / "scale.json").read_text())
        verdict = json.loads(report_path.read_text())["verdict"]
        if scale.get("corner_out"):
            return [f"## {scale['flavour']} at alpha {scale['alpha']:g} ({scale['vdd']:g} V)", "",
                    f"No library was written, because {scale['corner_out']}, so the corner is left out. "
                    f"`signoff run {config}` gave the verdict {verdict}."]
        rows = open_folder(folder).errors()
    except (SpreadError, OSError, ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"{folder}: {error}") from None
    cells = low_cells(rows)
    lines = [f"## {scale['flavour']} at alpha {scale['alpha']:g} ({scale['vdd']:g} V)", "",
             f"`shallowsupply scale` wrote `{folder}`, `spread --vs-spice` compared every grid entry and midpoint with "
             f"direct ngspice runs, and `signoff run {config}` gave the verdict {verdict}. The bound is 5% or 2 ps; the "
             "leave-one-out worst is a share of it, over the inner training alphas.", "",
             "| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |",
             "|---|---|---|---|---|"]
    for cell, (kept, judged, delay, transition) in cells.items():
        figure = f"{gate[cell]:.2f}" if cell in gate else "not fitted"
        lines.append(f"| {cell} | {kept} of {judged} | {delay:+.1f} | {transition:+.1f} | {figure} |")
    return lines


def spread_section(spread, folders, output):
    """The formula-alone tables of each flavour and the delays across flavours, which spread wrote into the
    folder spread, and every plot of spread, copied into a folder beside the report and listed."""
    spread = Path(spread)
    flavours = []
    for folder in folders:
        flavour = _read_json(Path(folder) / "scale.json")["flavour"]
        if flavour not in flavours:
            flavours.append(flavour)
    wanted = [spread / f"formula_{flavour}.md" for flavour in kit.FLAVOURS if flavour in flavours]
    if len(flavours) > 1:
        wanted.append(spread / "delay_flavours.md")
    lines = []
    for path in wanted:
        if not path.is_file():
            raise ReleaseError(f"{path} not found; run shallowsupply spread on every scaled folder of the release")
        lines += [""] + path.read_text().rstrip("\n").splitlines()

    # plots, renamed by flavour and alpha where spread keeps one a folder
    plots = Path(output).with_suffix("")
    plots.mkdir(parents=True, exist_ok=True)
    copied = []
    for path in sorted(spread.glob("*.png")):
        copied.append(("every folder", shutil.copy(path, plots / path.name)))
    for folder in folders:
        scale = _read_json(Path(folder) / "scale.json")
        tag = f"{scale['flavour']}_a{scale['alpha']:.2f}"
        for path in sorted((Path(folder) / "spread").glob("*_error.png")):
            copied.append((f"{scale['flavour']} at alpha {scale['alpha']:g}",
                           shutil.copy(path, plots / f"{path.stem}_{tag}.png")))
    if not copied:
        raise ReleaseError(f"no plot in {spread} or the folders' spread folders")
    lines += ["", "## Plots", "", "| plot | of |", "|---|---|"]
    for what, path in copied:
        lines.append(f"| [{Path(path).name}]({plots.name}/{Path(path).name}) | {what} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shallowsupply.release")
    parser.add_argument("--config", default="signoff/release.toml")
    parser.add_argument("--report", default="build/signoff/release/report.json")
    parser.add_argument("-o", "--output", default="doc/release_TT.md")
    parser.add_argument("--low", action="append", default=[], help="a scaled library folder of the release")
    parser.add_argument("--build", default="build")
    parser.add_argument("--spread", help="the folder where spread wrote its tables and plots across the --low folders")
    parser.add_argument("--commit", help="the commit of the release run (default: HEAD)")
    args = parser.parse_args(argv)
    # the run's commit is the working tree's, and the writer's the one this module comes from
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True).stdout.strip()
    writer = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent).stdout.strip()
    commit = args.commit or head
    try:
        output = write(args.config, args.report, args.output, commit or "unknown", writer or "unknown")
        lines = []
        for folder in args.low:
            scale = _read_json(Path(folder) / "scale.json")
            name = f"release_low_{scale['flavour']}_a{scale['alpha']:.2f}".replace(".", "p")
            arc_fit = _read_json(Path(args.build) / "arcs" / f"{scale['flavour']}_{scale['corner']}.json")
            lines += [""] + low_section(folder, f"signoff/{name}.toml", Path(args.build) / "signoff" / name / "report.json",
                                        gate_cells(arc_fit))
        if args.spread:
            lines += spread_section(args.spread, args.low, output)
        if lines:
            with open(output, "a") as stream:
                stream.write("\n".join(lines) + "\n")
        print(output)
    except ReleaseError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
