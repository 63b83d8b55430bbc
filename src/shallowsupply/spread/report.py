import csv
import datetime
import os
import subprocess
from pathlib import Path

from .. import bound
from . import SpreadError

COLUMNS = ("cell", "pin", "output", "sense", "when", "edge", "quantity", "kind", "slew_ps", "load_ff",
           "scaled_ps", "simulated_ps", "error_ps", "error_pct", "bound_ps")
NUMBERS = ("slew_ps", "load_ff", "scaled_ps", "simulated_ps", "error_ps", "error_pct", "bound_ps")


def write_errors(path, arc_edges):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for arc_edge in arc_edges:
            for point in arc_edge.points:
                writer.writerow([arc_edge.cell, arc_edge.pin, arc_edge.output, arc_edge.sense, arc_edge.when, arc_edge.edge,
                                 point.quantity, point.kind] + [f"{value:.6g}" for value in (
                                     point.slew, point.load, point.scaled, point.simulated, point.error,
                                     point.percent, point.bound)])


def read_errors(path):
    if not path.is_file():
        raise SpreadError(f"{path} not found; run spread with --vs-spice first")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise SpreadError(f"{path}:1: header is not {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(COLUMNS):
                raise SpreadError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} wanted")
            row = dict(zip(COLUMNS, fields))
            try:
                row.update({name: float(row[name]) for name in NUMBERS})
            except ValueError:
                raise SpreadError(f"{path}:{number}: a number field holds something else") from None
            if row["quantity"] not in ("delay", "transition") or row["kind"] not in ("grid", "between"):
                raise SpreadError(f"{path}:{number}: unknown quantity or kind")
            rows.append(row)
    if not rows:
        raise SpreadError(f"{path}: no compared point")
    return rows


def commit():
    here = Path(__file__).resolve().parent
    environment = dict(os.environ, GIT_OPTIONAL_LOCKS="0")
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=here, capture_output=True,
                              text=True, env=environment)
        if head.returncode:
            return None
        changed = subprocess.run(["git", "diff-index", "--quiet", "HEAD", "--"], cwd=here, capture_output=True,
                                 env=environment)
    except OSError:
        return None
    return head.stdout.strip() + (" with local changes" if changed.returncode else "")


def _percent(point):
    return f"{point.percent:+.1f}"


def _where(point):
    return f"{point.quantity} at {point.slew:g} ps, {point.load:g} fF ({point.kind})"


def markdown(validation, pruned, when=None):
    folder = validation.folder
    when = when or datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    revision = commit()
    points = [point for arc_edge in validation.arc_edges for point in arc_edge.points]
    grid = sum(point.kind == "grid" for point in points)
    judged = validation.verdicts
    kept, total = sum(judged.values()), len(judged)

    lines = [f"# Validation of {folder.flavour} at alpha {folder.alpha:.2f}", "",
             f"Run on {when} from commit {revision}." if revision else f"Run on {when}; the commit was not found.",
             f"The scaled library {folder.merged.name} (V_DD {folder.vdd:.3f} V, V_TH {folder.v_th:.4f} V, "
             f"alpha {folder.alpha:.2f}, corner {folder.corner}) was compared with direct ngspice runs at the same supply, "
             f"at {grid} grid entries and at {len(points) - grid} midpoints between them, where the table is interpolated. "
             f"The error is scaled minus simulated, and its bound is {bound.SHARE * 100:g}% of the simulated value or "
             f"{bound.FLOOR_PS:g} ps, whichever is larger. An arc and edge whose worst point misses is left out. "
             f"Only the delay and transition tables are compared, and pin capacitance is not.", "",
             "## Arcs", "",
             "| cell | arc | output edge | worst delay error (%) | worst transition error (%) | worst point | error (ps) | bound (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for arc_edge in validation.arc_edges:
        point = arc_edge.worst()
        state = "" if arc_edge.when == "default" else f" when {arc_edge.when}"
        lines.append(f"| {arc_edge.cell} | {arc_edge.pin} to {arc_edge.output} {arc_edge.sense}{state} | {arc_edge.edge} "
                     f"| {_percent(arc_edge.worst('delay'))} | {_percent(arc_edge.worst('transition'))} "
                     f"| {_where(point)} | {point.error:+.2f} | {point.bound:.2f} | {'kept' if judged[arc_edge.name] else 'left out'} |")
    lines += ["", f"{kept} of {total} arcs and edges are kept ({100 * kept / total:.0f}%). An arc of more than one "
              "side state is compared in its default group, with the slowest state's run, and in each `when` group, "
              "with that state's run. When one of them misses, the edge is left out of all of them."]

    lines += ["", "## Cells marked dont_use", ""]
    if pruned.dont_use:
        for cell, misses in pruned.dont_use.items():
            lines.append(f"- {cell}: {', '.join(f'{miss.pin} to {miss.output} {miss.edge}' for miss in misses)} left out.")
    else:
        lines.append("No cell is marked dont_use.")

    lines += ["", "## Library", ""]
    if pruned.corner_out:
        lines.append(f"{' and '.join(pruned.corner_out)} missed, so no design can be mapped at this corner. "
                     f"The corner is left out, no merged library is written and the Makefile is removed. "
                     f"The library as scaled is kept in {folder.unpruned.name}.")
    else:
        lines.append(f"{folder.merged.name} was rewritten without the tables left out. "
                     f"The library as scaled is kept in {folder.unpruned.name}, which signoff does not read.")
    lines += ["", "Each arc left out has a line in left_out.txt, and each must stand in signoff/pending."]
    return "\n".join(lines) + "\n"
