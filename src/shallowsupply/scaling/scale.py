import shutil
import sys
from pathlib import Path

import numpy as np

from .. import files, kit
from ..devices import FitError
from ..devices import checks as device_checks
from ..liberty import library as liberty_library
from ..liberty.commands import library_file
from ..liberty.parser import Attr, Complex, Quoted, read_library
from ..liberty.table import TABLE_KINDS, Table
from ..cells import characterise, measure, waveform, write
from . import ScaleError, anchors, fit, split

POWER = ("leakage_power", "internal_power", "cell_leakage_power")

# what scale and spread write in a scaled folder beside the split layout (liberty.library.owned); scale removes
# all of it before it writes there again, so no validation, pruned copy or left-out list of another supply stays
# beside the new library
OWNED = ("scale.json", "report.md", "left_out.txt", "spread", "shallowsupply_*_a[0-9]*.lib",
         "shallowsupply_*_a[0-9]*.lib.unpruned")


def base_file(base):
    if not Path(base).exists():
        raise ScaleError(f"base library not found: {base}")
    return library_file(base)


def check_output(output, base):
    """An output folder must lie outside the input, and be new, empty or a folder that scale wrote."""
    files.check_output(output, ScaleError, inputs=[base])
    output, base = Path(output), Path(base)
    if base.is_file() and output.resolve() == base.resolve().parent:
        raise ScaleError(f"output {output} holds the input {base}; give another folder")
    if output.is_dir() and any(output.iterdir()) and not (output / "scale.json").is_file():
        raise ScaleError(f"output {output} is not empty and has no scale.json, so scale did not write it; give an "
                         "empty folder or the folder of a scaled library")


def clear(output):
    for pattern in OWNED:
        for path in sorted(output.glob(pattern)):
            if path.is_dir() and not path.is_symlink():
                shutil.rmtree(path)
            else:
                path.unlink()
    for path in liberty_library.owned(output):
        path.unlink()
    cells = output / "cells"
    if cells.is_dir() and not any(cells.iterdir()):
        cells.rmdir()


def same_device_fit(record, path, digest, build, base, corner):
    made = record.get("device_fit_sha256")
    if made != digest:
        was = f"device fit {made[:12]}" if isinstance(made, str) else "a device fit it does not name"
        raise ScaleError(f"{path} was made with {was}, and {device_checks.path(build, corner)} is now {digest[:12]}; "
                         f"run shallowsupply fit-arcs {base} --corner {corner} again")


def supply(fit_record, alpha, nominal):
    if not alpha > 0:
        raise ScaleError(f"alpha must be above zero, not {alpha:g}")
    vdd = round(fit_record["v_th"] * (1 + alpha), 3)
    if vdd >= nominal:
        raise ScaleError(f"alpha {alpha:g} gives V_DD {vdd:g} V, at or above the nominal {nominal:g} V")
    if vdd <= fit_record["v_th"]:
        raise ScaleError(f"alpha {alpha:g} gives V_DD {vdd:g} V, at or below V_TH {fit_record['v_th']:.4g} V")
    return vdd


def outside_span(alpha):
    """A note when alpha lies outside the span of the training alphas, else None."""
    low, high = min(kit.TRAINING_ALPHAS), max(kit.TRAINING_ALPHAS)
    if low <= alpha <= high:
        return None
    return (f"alpha {alpha:g} lies outside the span of the training alphas ({low:g} to {high:g}), so these tables "
            "are extrapolated and no direct run has checked the method there")


def stretch_limits(library, stretch):
    """Slew limits follow the stretch of the slew index, and capacitance limits the kept load index."""
    if library.find("default_max_transition") is not None:
        library.set("default_max_transition", f"{library.number('default_max_transition') * stretch:.6g}")
    for cell in library.cells():
        for pin in cell.groups("pin"):
            for name in ("max_transition", "min_transition"):
                if pin.find(name) is not None:
                    pin.set(name, f"{pin.number(name) * stretch:.6g}")


def _row(values):
    return Quoted(", ".join(f"{value:.6g}" for value in values))


def _capacitance(found, cell_name, alpha):
    """Pin capacitance at alpha, interpolated linearly between the training supplies' load runs."""
    record = found["cells"][cell_name]["capacitance"]
    points = sorted((supply["alpha"], record[f"{supply['alpha']:.4g}"]) for supply in found["supplies"])
    alphas = [point[0] for point in points]
    pins = points[0][1].keys()
    return {pin: [float(np.interp(alpha, alphas, [point[1][pin][k] for point in points])) for k in (0, 1)]
            for pin in pins}


def refine(slews, loads, tables):
    """Adds interval midpoints where bilinear interpolation of the predicted table misses the
    predicted midpoint, at most three an axis, largest miss first."""
    misses = [miss for table in tables for miss in characterise.midpoint_misses(slews, loads, table)]
    added = {"slew": [], "load": []}
    for axis, where, error, direct, slew, load in sorted(misses, key=lambda miss: -abs(miss[2]) / max(abs(miss[3]), 1e-9)):
        for name, value in (("slew", slew), ("load", load)):
            if axis in (name, "both") and value not in added[name] and len(added[name]) < characterise.MOST_ADDED:
                added[name].append(value)
    return sorted(set(slews) | set(added["slew"])), sorted(set(loads) | set(added["load"]))


def _rewrite_header(library, vdd, name):
    library.args[0] = name
    library.set("nom_voltage", f"{vdd:g}")
    for item in library.items:
        if isinstance(item, Complex) and item.name == "voltage_map" and item.values[0] in ("VDD",):
            item.values[1] = f"{vdd:g}"
    conditions = library.group("operating_conditions")
    temperature = conditions.number("temperature")
    label = f"PVT_{vdd:g}V_{temperature:g}C".replace(".", "P")
    conditions.args[0] = label
    conditions.set("voltage", f"{vdd:g}")
    library.set("default_operating_conditions", label)
    for group in library.groups("input_voltage"):
        for attribute in ("vih", "vimax"):
            group.set(attribute, f"{vdd:g}")
    for group in library.groups("output_voltage"):
        for attribute in ("voh", "vomax"):
            group.set(attribute, f"{vdd:g}")


def state_index(record, key, state, timing):
    """Index among the anchors' side states of the state that a when group names; None for the default group."""
    if state is None:
        return None
    states = [tuple(tuple(pair) for pair in each) for each in record["states"].get(key, [])]
    if len(states) < 2 or state not in states:
        raise ScaleError(f"{timing.path}: when {timing.get('when')} is no side state of the anchors' arc {key}; run "
                         f"shallowsupply fit-arcs on this base library")
    return states.index(state)


def leave_out(cell, timing, key, left_out):
    """Drops the tables of each output edge that the leave-one-out gate left out, and the timing group
    when none is left; the cell is then marked dont_use."""
    dropped = {kind for kind, (edge, _) in TABLE_KINDS.items() if fit.gate_item(cell.name, key, edge) in left_out}
    if not dropped:
        return
    timing.items[:] = [item for item in timing.items if getattr(item, "kind", None) not in dropped]
    if not any(getattr(item, "kind", None) in TABLE_KINDS for item in timing.items):
        timing.parent.items[:] = [item for item in timing.parent.items if item is not timing]
    cell.set("dont_use", "true")


def scale(base, alpha, output, build, corner="TT", extrapolate=False):
    source = base_file(base)
    output = Path(output)
    check_output(output, base)
    library = read_library(source)
    flavour = anchors.library_flavour(library)
    fits, digest = anchors.device_fit(build, corner)
    if flavour not in fits["flavours"]:
        raise ScaleError(f"the device fit has no flavour {flavour}")
    anchors.check_base(library, source, fits, corner)
    nominal = fits["nominal_supply"]
    vdd = supply(fits["flavours"][flavour], alpha, nominal)
    outside = outside_span(alpha)
    if outside and not extrapolate:
        raise ScaleError(f"{outside}; give --extrapolate to scale there all the same")

    # cached fits must still reproduce what they recorded
    try:
        device_checks.replay(fits)
    except FitError as error:
        raise ScaleError(f"device fit check: {error}") from None
    found = anchors.load(build, flavour, corner)
    arcs = fit.load(build, flavour, corner)
    same_device_fit(found, anchors.path(build, flavour, corner), digest, build, base, corner)
    same_device_fit(arcs, fit.path(build, flavour, corner), digest, build, base, corner)
    header = arcs["header"]
    fit.check(arcs, header)
    left_out = arcs["left_out"]
    missing = fit.mapping_misses(left_out)
    if missing:
        return corner_out(output, flavour, corner, alpha, vdd, fits["flavours"][flavour]["v_th"], left_out, missing)

    stretch = anchors.stretch(fits, flavour, vdd)
    grids = {}
    cells = {}
    for cell in library.cells():
        if cell.name not in found["cells"]:
            raise ScaleError(f"{cell.name} has no anchors; run shallowsupply fit-arcs on this base library")
        parts = []
        capacitance = _capacitance(found, cell.name, alpha)
        for pin in cell.groups("pin"):
            if pin.get("direction") == "input":
                write.input_capacitance(pin, *capacitance[pin.name])
            for timing in pin.groups("timing"):
                key = anchors.arc_name(timing.get("related_pin"), pin.name, timing.get("timing_sense"))
                state = state_index(found["cells"][cell.name], key, anchors.condition(timing), timing)
                tables = timing.groups()
                for table in tables:
                    if table.kind not in TABLE_KINDS:
                        raise ScaleError(f"{table.path}: {table.kind} is not scaled")
                first = Table.from_group(tables[0])
                slews = [float(value) * stretch for value in first.index_1]
                loads = [float(value) for value in first.index_2]
                every_slew = sorted(set(slews) | set(characterise.midpoints(slews)))
                every_load = sorted(set(loads) | set(characterise.midpoints(loads)))
                predicted = {}
                for edge in sorted({TABLE_KINDS[table.kind][0] for table in tables}):
                    delay, transition = fit.predict(found, arcs["arcs"], header, cell.name, key, edge, arcs["rule"],
                                                    vdd, alpha, stretch, every_slew, every_load, state=state)
                    predicted[edge] = [{(s, c): values[i][j] for i, s in enumerate(every_slew)
                                        for j, c in enumerate(every_load)} for values in (delay, transition)]
                    if state is None:
                        parts.append(arcs["arcs"][f"{cell.name} {key} {edge}"])
                slews, loads = refine(slews, loads, [table for pair in predicted.values() for table in pair])
                template = grids.setdefault((tuple(slews), tuple(loads)),
                                            f"delay_template_{len(slews)}x{len(loads)}_{len(grids) + 1}")
                for table in tables:
                    table.args[0] = template
                    edge, quantity = TABLE_KINDS[table.kind]
                    values = predicted[edge][0 if quantity == "delay" else 1]
                    table.set("index_1", [_row(slews)])
                    table.set("index_2", [_row(loads)])
                    table.set("values", [_row([values[(s, c)] for c in loads]) for s in slews])
                leave_out(cell, timing, key, left_out)
        for holder in [cell, *cell.groups("pin")]:
            holder.items[:] = [item for item in holder.items
                               if getattr(item, "kind", None) not in POWER and getattr(item, "name", None) not in POWER]
        records = [arcs["arcs"][label] for label in arcs["arcs"] if label.split()[0] == cell.name]
        cells[cell.name] = {"base": found["cells"][cell.name]["base"],
                            "split": split.cell(parts, header, found["supplies"], vdd, stretch),
                            "splits": {f"{supply['alpha']:g}": split.cell(records, header, found["supplies"], supply["vdd"],
                                                                          supply["stretch"])
                                       for supply in found["supplies"] if not supply["nominal"]}}

    old = library.groups("lu_table_template")
    place = library.items.index(old[0]) if old else len(library.items)
    library.items[:] = [item for item in library.items if item not in old]
    for (slews, loads), template in grids.items():
        library.items.insert(place, write.template(template, slews, loads))
        place += 1
    waveform.put_in(library, fit.thresholds_of(header), [slew for slews, _ in grids for slew in slews],
                    waveform.shape_for(flavour, vdd, corner))

    name = f"shallowsupply_{flavour}_{corner}_a{alpha:.2f}"
    _rewrite_header(library, vdd, name)
    stretch_limits(library, stretch)
    if outside:
        library.set("comment", Quoted(outside))
    record = {"flavour": flavour, "corner": corner, "alpha": alpha, "vdd": vdd, "v_th": fits["flavours"][flavour]["v_th"],
              "stretch": stretch, "rule": arcs["rule"], "left_out": left_out, "outside_span": outside,
              "library": f"{name}.lib", "base": str(source), "device_fit_sha256": digest, "cells": cells}

    # scale.json goes first, so that a run that stops halfway leaves a folder that the next run may clear
    clear(output)
    files.write_json(output / "scale.json", record)
    merged = liberty_library.split(library, output, name)
    liberty_library.join(output)
    (output / "report.md").write_text(report(record))
    return merged


def corner_out(output, flavour, corner, alpha, vdd, v_th, left_out, missing):
    """The folder of a corner that the leave-one-out gate leaves out, because a mapping cell missed: no library,
    and a left-out list whose corner line the pending list must hold, as validation writes it."""
    name = f"shallowsupply_{flavour}_{corner}_a{alpha:.2f}"
    clear(output)
    cells = sorted({item.split("/")[0].split("_ASAP7_75t_")[0] for item in missing})
    verb = "misses" if len(cells) == 1 else "miss"
    reason = (f"{' and '.join(cells)} {verb} the leave-one-out gate, and a design cannot be mapped without "
              f"{', '.join(kit.MAPPING_CELLS)}")
    record = {"flavour": flavour, "corner": corner, "alpha": alpha, "vdd": vdd, "v_th": v_th, "library": f"{name}.lib",
              "cells": {}, "left_out": left_out, "corner_out": reason}
    files.write_json(output / "scale.json", record)
    (output / "left_out.txt").write_text(f"left_out:{flavour}/a{alpha:.2f}:corner  {reason}, so the corner is left out\n")
    (output / "report.md").write_text(f"# Scaled library, {flavour} at alpha {alpha:g}\n\nNo library is written: "
                                      + "; ".join(f"{item} {fit.left_out_text(left_out[item])}" for item in missing)
                                      + f". {reason}, so the corner is left out.\n")
    print(f"scale: {reason}, so the corner is left out and {output} holds no library", file=sys.stderr)
    return None


def report(record):
    alpha, vdd, v_th = record["alpha"], record["vdd"], record["v_th"]
    lines = [f"# Scaled library, {record['flavour']} at alpha {alpha:g}", "",
             f"V_DD = V_TH(1 + alpha) = {v_th:.4f} x {1 + alpha:g} = {vdd:g} V. In the paper's equation 10, "
             f"alpha is V_TH/(V_GS - V_TH) = {v_th / (vdd - v_th):.3f} at this supply. Slews are stretched by "
             f"{record['stretch']:.3f}; loads are kept. Entry rule: {record['rule']} (chosen by leaving out one "
             "training alpha at a time). Power groups are left out, because the gate-drive model does not predict them. "
             "Slew limits are stretched with the slew index, and capacitance limits are kept with the load index.",
             "", "Delay split (equations 10 and 11): R_sat, R_sd and R_ch1 of one fin from the device fit, times each "
             "arc's pulling network, run through the arc model with the arc's C_int and opposing network at the middle "
             "slew of the base grid stretched to this supply and every load, and averaged over loads, arcs and edges. "
             "The delay that a term sets is its elasticity R dD/dR; tau_pd1 takes the V_TH/V_DD part of it (V_TH of the "
             "pulling device) and the term its own tau the rest. R_sat and R_sd enter the model only as their sum, so "
             "they share its delay in proportion. The input edge's time to reach V_TH is not shared out.",
             "", "| cell | tau_pd1 | tau_Rsat | tau_Rsd | tau_Rch |", "|---|---|---|---|---|"]
    if record.get("outside_span"):
        lines[2:2] = [f"Note that {record['outside_span']}.", ""]
    if record.get("left_out"):
        lines[2:2] = ["Left out by the leave-one-out gate, so their tables are not written and their cells are dont_use: "
                      + "; ".join(f"{item} {fit.left_out_text(point)}" for item, point in record["left_out"].items()) + ".", ""]
    for name, cell in record["cells"].items():
        split = cell["split"]
        lines.append(f"| {name} | {split['tau_pd1']:.3f} | {split['tau_rsat']:.3f} | {split['tau_rsd']:.3f} | "
                     f"{split['tau_rch']:.3f} |")
    return "\n".join(lines) + "\n"


def command(args):
    merged = scale(args.base, args.alpha, args.output, args.build, args.corner, args.extrapolate)
    print(merged if merged is not None else f"{args.output}: corner left out")
    return 0


def fit_command(args):
    target = fit.run(base_file(args.base), args.corner, args.build, args.jobs)
    print(target, file=sys.stderr)
    return 0
