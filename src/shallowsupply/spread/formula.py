import math

import numpy as np

from .. import bound
from ..scaling import ScaleError, anchors, fit, model
from . import SpreadError
from .folder import open_folder


def worst_point(predicted, measured):
    """The point furthest past the bound, over delay and transition: its share of the bound, quantity and
    error in percent. predicted and measured map each quantity to values in ps at the same points."""
    found = None
    for quantity in ("delay", "transition"):
        simulated = np.asarray(measured[quantity], float)
        if not simulated.size or not np.all(np.isfinite(simulated)):
            raise SpreadError(f"no finite simulated {quantity} to hold the formula against")
        error = np.asarray(predicted[quantity], float) - simulated
        if not np.all(np.isfinite(error)):
            raise SpreadError(f"the formula gives no finite {quantity}")
        scores = np.abs(error) / bound.of(simulated)
        where = int(np.argmax(scores))
        if found is None or scores[where] > found["score"]:
            found = {"score": float(scores[where]), "quantity": quantity,
                     "percent": float(100 * error[where] / abs(simulated[where]))}
    return found


def _evaluate(arc, vdd, slews, loads):
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    delay, transition = model.evaluate(arc, np.full(len(slews), vdd), slews * 1e-12, loads * 1e-15)
    return {"delay": delay * 1e12, "transition": transition * 1e12}


def _validation_points(folder):
    """Per arc key and output edge, the slews, loads and simulated delay and transition of every compared point."""
    pairs = {}
    for row in folder.errors():
        # the arc model is the slowest state's, as the default group is
        if row["when"] != "default":
            continue
        name = (row["cell"], anchors.arc_name(row["pin"], row["output"], row["sense"]), row["edge"])
        pairs.setdefault(name, {}).setdefault((row["kind"], row["slew_ps"], row["load_ff"]), {})[row["quantity"]] = \
            row["simulated_ps"]
    found = {}
    for name, points in pairs.items():
        whole = [(key, values) for key, values in sorted(points.items()) if len(values) == 2]
        if len(whole) != len(points):
            raise SpreadError(f"{folder.spread / 'errors.csv'}: {' '.join(name)} has a point without both delay "
                              "and transition")
        found[name] = {"slews": [key[1] for key, _ in whole], "loads": [key[2] for key, _ in whole],
                       "delay": [values["delay"] for _, values in whole],
                       "transition": [values["transition"] for _, values in whole]}
    return found


def errors(build, flavour, corner, paths=()):
    """The error of the arc model alone, with the fitted terms and no correction from the anchors, for each
    arc and output edge at every supply with direct runs: the anchors of the training alphas, the nominal
    base table, and the validation of each scaled folder. Returns {(cell, key, edge): {alpha: worst point}}
    and the alphas that are validation supplies."""
    try:
        found = anchors.load(build, flavour, corner)
        arcs = fit.load(build, flavour, corner)
    except ScaleError as error:
        raise SpreadError(str(error)) from None
    header = arcs["header"]
    table = {}

    def arc_of(name):
        label = " ".join(name)
        if label not in arcs["arcs"]:
            raise SpreadError(f"the arc fit of {flavour} {corner} has no {label}")
        record = arcs["arcs"][label]
        return fit.arc_model(record, record["terms"], header)

    # anchors and the nominal base table
    for cell_name, cell in found["cells"].items():
        for key, by_alpha in cell["arcs"].items():
            for supply in found["supplies"]:
                for edge, anchor in by_alpha[f"{supply['alpha']:.4g}"].items():
                    slews = np.repeat(anchor["slews"], len(anchor["loads"]))
                    loads = np.tile(anchor["loads"], len(anchor["slews"]))
                    measured = {quantity: np.ravel(anchor[quantity]) for quantity in ("delay", "transition")}
                    name = (cell_name, key, edge)
                    point = worst_point(_evaluate(arc_of(name), supply["vdd"], slews, loads), measured)
                    table.setdefault(name, {})[supply["alpha"]] = dict(point, source="nominal" if supply["nominal"]
                                                                      else "anchors")

    # validation at the scaled folders' supplies
    unseen = []
    for path in paths:
        folder = open_folder(path)
        if folder.flavour != flavour or folder.corner != corner:
            raise SpreadError(f"{path} is {folder.flavour} {folder.corner}, not {flavour} {corner}")
        if folder.alpha in unseen:
            raise SpreadError(f"two folders at alpha {folder.alpha:g}")
        unseen.append(folder.alpha)
        for name, points in _validation_points(folder).items():
            measured = {quantity: points[quantity] for quantity in ("delay", "transition")}
            point = worst_point(_evaluate(arc_of(name), folder.vdd, points["slews"], points["loads"]), measured)
            table.setdefault(name, {})[folder.alpha] = dict(point, source="validation")
    if not table:
        raise SpreadError(f"no arc of {flavour} {corner} to hold the formula against")
    return table, sorted(unseen)


def breakdown(by_alpha):
    """The alpha below which the formula misses the bound: between the largest alpha where it misses and the
    next measured alpha, where it holds, the score is taken as linear in alpha. None when it holds at every
    alpha, and infinity when it misses at the largest."""
    alphas = sorted(by_alpha)
    missed = [alpha for alpha in alphas if by_alpha[alpha]["score"] > 1.0]
    if not missed:
        return None
    last = missed[-1]
    if last == alphas[-1]:
        return math.inf
    above = alphas[alphas.index(last) + 1]
    low, high = by_alpha[last]["score"], by_alpha[above]["score"]
    return last + (low - 1.0) / (low - high) * (above - last)


def markdown(table, unseen, flavour, run):
    alphas = sorted({alpha for by_alpha in table.values() for alpha in by_alpha})
    heads = [f"{alpha:.2f}" + (" (validation)" if alpha in unseen else "") for alpha in alphas]
    lines = [f"## The formula alone, {flavour}", "",
             f"From {run}. Each figure is the worst error of the arc model alone (the fitted terms, with no correction "
             "from the anchors) over delay and transition at every direct run of that supply, as a share of the bound "
             "of 5% or 2 ps, so a figure above 1 misses. The anchors of the training alphas are the fit's own data at "
             "their middle slew. The nominal supply is the base table, and a validation supply is one that the fit "
             "never saw. The last column gives the alpha below which the formula misses, taken as linear in alpha "
             "between the two measured supplies around it.", "",
             "| cell | arc | output edge | " + " | ".join(heads) + " | misses below alpha |",
             "|---|---|---|" + "---|" * (len(alphas) + 1)]
    for (cell, key, edge), by_alpha in sorted(table.items()):
        where = breakdown(by_alpha)
        text = "never" if where is None else "every alpha" if math.isinf(where) else f"{where:.2f}"
        figures = [f"{by_alpha[alpha]['score']:.2f}" if alpha in by_alpha else "" for alpha in alphas]
        lines.append(f"| {cell} | {key.replace('/', ' ')} | {edge} | " + " | ".join(figures) + f" | {text} |")
    everywhere = sum(all(point["score"] > 1.0 for point in by_alpha.values()) for by_alpha in table.values())
    lines += ["", f"The formula alone misses at every supply on {everywhere} of {len(table)} arcs and edges."]
    shares = [by_alpha[alpha]["score"] for by_alpha in table.values() for alpha in unseen if alpha in by_alpha]
    if shares:
        lines[-1] += f" At the validation supplies its worst error runs from {min(shares):.2f} to {max(shares):.2f} of the bound."
    return "\n".join(lines) + "\n"
