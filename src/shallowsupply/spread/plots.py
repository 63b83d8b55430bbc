import math

from .. import bound, kit
from ..devices import FitError
from ..devices import checks as device_checks
from ..devices.model import TERMS, r_tot
from ..scaling import ScaleError, anchors
from . import SpreadError
from .folder import open_folder

SHARES = ("tau_pd1", "tau_rsat", "tau_rsd", "tau_rch")
SHARE_LABELS = {"tau_pd1": "tau_pd1 (V_TH charging)", "tau_rsat": "tau_Rsat", "tau_rsd": "tau_Rsd", "tau_rch": "tau_Rch"}
SHARE_TOLERANCE = 1e-3
KINDS = {"grid": "grid points", "between": "midpoints"}

# the delay spread holds R and SL against L, with the pulling device of each output edge
REFERENCE = "L"
COMPARED = ("R", "SL")
PULLING = {"rise": "p", "fall": "n"}
COLOURS = {"R": "tab:blue", "L": "tab:orange", "SL": "tab:green"}


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SpreadError("matplotlib is not installed, and the spread plots need it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _check_run(run):
    if not isinstance(run, str) or not run.strip():
        raise SpreadError(f"a spread plot names the run it comes from, and {run!r} names none")


def _save(pyplot, figure, path, run):
    figure.text(0.01, 0.01, run, ha="left", va="bottom", fontsize="small", color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


# error histograms

def quantity_errors(folder, quantity):
    rows = folder.errors()
    found = [row for row in rows if row["quantity"] == quantity]
    if not found:
        raise SpreadError(f"{folder.spread / 'errors.csv'}: no {quantity} point")
    return found


def error_histogram(folder, quantity, run, path=None):
    """Scaled minus simulated error of one quantity in percent, grid points and midpoints in panels side by
    side on the same bins. The dotted lines are the bound's share of the simulated value, and the 2 ps floor
    is not drawn because it differs from point to point in percent."""
    _check_run(run)
    path = path or folder.spread / f"{quantity}_error.png"
    rows = quantity_errors(folder, quantity)
    groups = {kind: [row["error_pct"] for row in rows if row["kind"] == kind] for kind in KINDS}
    finite = [value for group in groups.values() for value in group if math.isfinite(value)]
    reach = max([abs(value) for value in finite] + [100 * bound.SHARE]) * 1.05
    edges = [-reach + 2 * reach * step / 40 for step in range(41)]

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, 2, figsize=(9, 4), sharex=True, sharey=True)
    for axes, (kind, label) in zip(panels, KINDS.items()):
        values = [value for value in groups[kind] if math.isfinite(value)]
        axes.hist(values, bins=edges, color="tab:blue" if kind == "grid" else "tab:orange")
        for limit in (-100 * bound.SHARE, 100 * bound.SHARE):
            axes.axvline(limit, color="black", linestyle=":", linewidth=1)
        unbounded = len(groups[kind]) - len(values)
        axes.set_title(f"{label} ({len(groups[kind])}" + (f", {unbounded} not finite)" if unbounded else ")"))
        axes.set_xlabel(f"scaled - simulated {quantity} (%)")
    panels[0].set_ylabel("points")
    worst = f", worst {max(finite, key=abs):+.1f}%" if finite else ""
    figure.suptitle(f"{quantity.capitalize()} error of {folder.flavour} at alpha {folder.alpha:.2f}, "
                    f"V_DD {folder.vdd:.3f} V{worst}")
    return _save(pyplot, figure, path, run)


def delay_histogram(folder, run, path=None):
    return error_histogram(folder, "delay", run, path or folder.spread / "delay_error.png")


def transition_histogram(folder, run, path=None):
    return error_histogram(folder, "transition", run, path or folder.spread / "transition_error.png")


def error_histograms(folder, run):
    """delay_error.png and transition_error.png in the folder's spread directory."""
    return delay_histogram(folder, run), transition_histogram(folder, run)


# error across flavours

def spread_flavours(paths, path, run):
    """Delay error per flavour, one panel for each alpha."""
    _check_run(run)
    folders = [open_folder(each) for each in paths]
    by_alpha = {}
    for folder in folders:
        slot = by_alpha.setdefault(f"{folder.alpha:.2f}", {})
        if folder.flavour in slot:
            raise SpreadError(f"{slot[folder.flavour].path} and {folder.path} are both {folder.tag}")
        slot[folder.flavour] = folder
    errors = {id(folder): [row["error_pct"] for row in quantity_errors(folder, "delay")
                           if math.isfinite(row["error_pct"])] for folder in folders}

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, len(by_alpha), figsize=(4 * len(by_alpha), 4), squeeze=False)
    for axes, (alpha, slot) in zip(panels[0], sorted(by_alpha.items())):
        flavours = [flavour for flavour in kit.FLAVOURS if flavour in slot]
        axes.boxplot([errors[id(slot[flavour])] for flavour in flavours], whis=(0, 100))
        axes.set_xticks(range(1, len(flavours) + 1), flavours)
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_title(f"alpha {alpha}")
        axes.set_ylabel("scaled - simulated delay (%)")
    return _save(pyplot, figure, path, run)


# delay split

def _shares(split, name, where):
    missing = [key for key in SHARES if not isinstance(split, dict) or key not in split]
    if missing:
        raise SpreadError(f"{where}: split of {name} has no {', '.join(missing)}")
    values = {}
    for key in SHARES:
        value = split[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= 1:
            raise SpreadError(f"{where}: {key} of {name} is {value!r}, not a share between 0 and 1")
        values[key] = float(value)
    if abs(sum(values.values()) - 1) > SHARE_TOLERANCE:
        raise SpreadError(f"{where}: the shares of {name} add up to {sum(values.values()):.4f}, not 1")
    return values


def split_shares(folder):
    """Per cell base name, the four delay shares read from scale.json."""
    where = folder.path / "scale.json"
    shares = {}
    for name, entry in folder.scale["cells"].items():
        if not isinstance(entry, dict) or "split" not in entry:
            raise SpreadError(f"{where}: cell {name} has no 'split' entry")
        shares[entry.get("base", name)] = _shares(entry["split"], name, where)
    return shares


def training_shares(folder):
    """Per training alpha and cell base name, the shares that scale.json holds beside its own alpha's."""
    where = folder.path / "scale.json"
    found = {}
    for name, entry in folder.scale["cells"].items():
        for label, split in (entry.get("splits") or {}).items() if isinstance(entry, dict) else ():
            found.setdefault(float(label), {})[entry.get("base", name)] = _shares(split, name, where)
    return found


def delay_split(paths, path, run):
    """tau_pd1 and the three parts of tau_pd2 as shares of the delay against alpha, one panel per cell."""
    _check_run(run)
    folders = [open_folder(each) for each in paths]
    flavours = {folder.flavour for folder in folders}
    if len(flavours) != 1:
        raise SpreadError(f"the delay split is drawn for one flavour at a time, not {', '.join(sorted(flavours))}")
    by_alpha = {}
    for folder in folders:
        if folder.alpha in by_alpha:
            raise SpreadError(f"two folders for {folder.tag}")
        by_alpha[folder.alpha] = split_shares(folder)
    for folder in folders:
        for alpha, shares in training_shares(folder).items():
            by_alpha.setdefault(alpha, shares)
    alphas = sorted(by_alpha)
    cells = sorted({cell for shares in by_alpha.values() for cell in shares})
    for alpha in alphas:
        absent = [cell for cell in cells if cell not in by_alpha[alpha]]
        if absent:
            raise SpreadError(f"{folders[0].flavour} at alpha {alpha:.2f} has no split for {', '.join(absent)}")

    pyplot = _pyplot()
    columns = min(4, len(cells))
    rows = -(-len(cells) // columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=(3.2 * columns, 3 * rows), squeeze=False, sharey=True)
    width = 0.6 * min([b - a for a, b in zip(alphas, alphas[1:])] or [0.2])
    for axes, cell in zip(panels.flat, cells):
        bottom = [0.0] * len(alphas)
        for key in SHARES:
            heights = [by_alpha[alpha][cell][key] for alpha in alphas]
            axes.bar(alphas, heights, width, bottom=bottom, label=SHARE_LABELS[key])
            bottom = [low + height for low, height in zip(bottom, heights)]
        axes.set_title(cell)
        axes.set_xticks(alphas, [f"{alpha:.2f}" for alpha in alphas], rotation=90, fontsize="small")
        axes.set_xlabel("alpha")
        axes.set_ylim(0, 1)
    for axes in panels.flat[len(cells):]:
        axes.set_visible(False)
    panels[0][0].set_ylabel("share of tau_pd")
    panels[0][-1].legend(fontsize="small", loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle(f"Delay split of {folders[0].flavour}, tau_pd1 below and tau_pd2 in its three parts above")
    return _save(pyplot, figure, path, run)


# delay across flavours

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpreadError(f"{where} is {value!r}, not a number")
    return float(value)


def _garbled(where, error):
    return SpreadError(f"{where} is garbled ({type(error).__name__}: {error})")


def r_total(fit, flavour, polarity, alpha):
    """R_TOT of one fin of the flavour's device at V_GS = V_DD = V_TH(1 + alpha), with V_TH the flavour's
    own. The overdrive takes the device's saturation V_TH, as the device fit does."""
    where = f"device fit of {flavour} {polarity}mos"
    try:
        record = fit["flavours"][flavour]
        device = record["devices"][polarity]
        v_th = _number(record["v_th"], f"{where}: flavour v_th")
        device_v_th = _number(device["v_th_sat"], f"{where}: v_th_sat")
        terms = {name: _number(device["terms"][name], f"{where}: {name}") for name in TERMS}
    except (KeyError, TypeError) as error:
        raise _garbled(where, error) from None
    v_gs = v_th * (1 + alpha)
    if not v_gs > device_v_th:
        raise SpreadError(f"{where}: V_DD {v_gs:.4g} V at alpha {alpha:g} is not above V_TH {device_v_th:.4g} V")
    return r_tot(terms, v_gs, device_v_th)


def _supplies(found, flavour):
    """The label of the nominal supply in a flavour's anchors, and the training alphas."""
    try:
        supplies = [(_number(supply["alpha"], f"anchors of {flavour}: alpha"), supply["nominal"])
                    for supply in found["supplies"]]
    except (KeyError, TypeError) as error:
        raise _garbled(f"anchors of {flavour}", error) from None
    nominal = [alpha for alpha, is_nominal in supplies if is_nominal]
    if len(nominal) != 1:
        raise SpreadError(f"anchors of {flavour}: {len(nominal)} nominal supplies, where one is wanted")
    return f"{nominal[0]:.4g}", [alpha for alpha, is_nominal in supplies if not is_nominal]


def _middle(table, where):
    """Slew, load and delay at index len // 2 of the table's slews and of its loads."""
    try:
        slews, loads, delay = list(table["slews"]), list(table["loads"]), table["delay"]
        if not slews or not loads or len(delay) != len(slews) or any(len(line) != len(loads) for line in delay):
            raise SpreadError(f"{where}: the delay table is not {len(slews)} by {len(loads)}")
        row, column = len(slews) // 2, len(loads) // 2
        return (_number(slews[row], f"{where}: slew"), _number(loads[column], f"{where}: load"),
                _number(delay[row][column], f"{where}: delay"))
    except (KeyError, TypeError) as error:
        raise _garbled(where, error) from None


def _cell_tables(found, flavour, cell_name, label):
    """Per (arc key, output edge) the anchor table of one cell at one alpha label, or None without the cell."""
    where = f"anchors of {flavour}: {cell_name}"
    try:
        if cell_name not in found["cells"]:
            return None
        tables = {}
        for key, by_label in found["cells"][cell_name]["arcs"].items():
            if label not in by_label:
                raise SpreadError(f"{where} {key} has no alpha {label}")
            for edge, table in by_label[label].items():
                if edge not in PULLING:
                    raise SpreadError(f"{where} {key}: edge {edge!r} is neither rise nor fall")
                tables[(key, edge)] = table
        return tables
    except (KeyError, TypeError, AttributeError) as error:
        raise _garbled(where, error) from None


def anchor_delays(found, flavour, cells):
    """Per training alpha and cell base name, {(arc key, output edge): delay} at the middle slew and
    middle load (index len // 2) of each anchor table. A cell that the anchors lack is left out."""
    _, alphas = _supplies(found, flavour)
    delays = {}
    for alpha in alphas:
        label = f"{alpha:.4g}"
        for cell in cells:
            name = kit.cell_name(cell, flavour)
            tables = _cell_tables(found, flavour, name, label)
            if tables:
                delays.setdefault(round(alpha, 4), {})[cell] = {
                    pair: _middle(table, f"anchors of {flavour}: {name} {' '.join(pair)} at alpha {label}")[2]
                    for pair, table in tables.items()}
    return delays


def _nearest(values, target):
    # a tie goes to the smaller value, so the pick does not depend on the order of the file
    return min(values, key=lambda value: (abs(value - target), value))


def _base_names(folder):
    names = {}
    for name, entry in folder.scale["cells"].items():
        if not isinstance(entry, dict) or not isinstance(entry.get("base"), str):
            raise SpreadError(f"{folder.path / 'scale.json'}: no base name for cell {name}")
        names[name] = entry["base"]
    return names


def validation_delays(folder, found):
    """Per cell base name, {(arc key, output edge): simulated delay} at one grid point of each arc and edge
    in the folder's errors.csv. The point taken has the grid slew nearest the base grid's middle slew times
    the folder's stretch, and the grid load nearest the base grid's middle load, where the base grid is the
    nominal anchor table of that arc and edge and its middle is index len // 2. A tie goes to the smaller
    slew or load."""
    path = folder.spread / "errors.csv"
    names = _base_names(folder)
    stretch = folder.scale.get("stretch")
    if isinstance(stretch, bool) or not isinstance(stretch, (int, float)) or not math.isfinite(stretch) or stretch <= 0:
        raise SpreadError(f"{folder.path / 'scale.json'}: stretch is {stretch!r}, not a positive number")

    grids = {}
    for row in folder.errors():
        if row["kind"] != "grid" or row["quantity"] != "delay" or row["when"] != "default":
            continue
        if row["cell"] not in names:
            raise SpreadError(f"{path}: cell {row['cell']} is not in scale.json, so the errors are not of this "
                              "library; run spread --vs-spice again")
        if row["edge"] not in PULLING:
            raise SpreadError(f"{path}: edge {row['edge']!r} is neither rise nor fall")
        name = (row["cell"], anchors.arc_name(row["pin"], row["output"], row["sense"]), row["edge"])
        points = grids.setdefault(name, {})
        point = (row["slew_ps"], row["load_ff"])
        if point in points:
            raise SpreadError(f"{path}: {' '.join(name)} has two delays at {point[0]:g} ps, {point[1]:g} fF")
        points[point] = _number(row["simulated_ps"], f"{path}: simulated delay of {' '.join(name)}")

    nominal, _ = _supplies(found, folder.flavour)
    delays = {}
    for (cell, key, edge), points in grids.items():
        where = f"anchors of {folder.flavour}: {cell} {key} {edge} at alpha {nominal}"
        tables = _cell_tables(found, folder.flavour, cell, nominal)
        if not tables or (key, edge) not in tables:
            raise SpreadError(f"{where} not found, so the base grid of the validation is not known")
        middle_slew, middle_load, _ = _middle(tables[(key, edge)], where)
        slew = _nearest({slew for slew, _ in points}, middle_slew * stretch)
        load = _nearest({load for _, load in points}, middle_load)
        if (slew, load) not in points:
            raise SpreadError(f"{path}: {cell} {key} {edge} has no grid point at {slew:g} ps, {load:g} fF")
        delays.setdefault(names[cell], {})[(key, edge)] = points[(slew, load)]
    return delays


def delay_rows(folders, found, fit):
    """One row per cell and measured supply: the cell delay of R, L and SL and their ratios to L, measured
    and predicted.

    folders are scaled folders with errors.csv, found maps each of their flavours to its anchors as
    scaling.anchors.load reads them, and fit is the device fit. A supply is a training alpha of the anchors
    (source "anchors") or the alpha of a validated folder (source "validation"). The delay of a cell is the
    mean over its arcs and output edges (anchor_delays and validation_delays pick the point), and None where
    the flavour or the cell was not measured at that supply. The measured ratio of R or SL to L sums the
    delays of the arcs and edges that both flavours hold, so it is the L-weighted mean of their own ratios.
    The predicted ratio weights the same way: the sum over those arcs and edges of the L delay times the
    ratio of R_TOT of the flavours' pulling devices (pmos for a rising output, nmos for a falling one), over
    the sum of the L delays."""
    cells = sorted({base for folder in folders for base in _base_names(folder).values()})
    measured, origins = {}, {}
    for flavour, anchor_set in found.items():
        for alpha, delays in anchor_delays(anchor_set, flavour, cells).items():
            measured.setdefault((alpha, "anchors"), {})[flavour] = delays
    for folder in folders:
        supply = (round(folder.alpha, 4), "validation")
        twin = origins.setdefault((supply, folder.flavour), folder)
        if twin is not folder:
            raise SpreadError(f"{twin.path} and {folder.path} are both {folder.tag}")
        if folder.flavour not in found:
            raise SpreadError(f"no anchors of {folder.flavour} were given for {folder.path}")
        measured.setdefault(supply, {})[folder.flavour] = validation_delays(folder, found[folder.flavour])

    rows = []
    for cell in cells:
        for (alpha, source), by_flavour in sorted(measured.items()):
            delays = {flavour: by_flavour.get(flavour, {}).get(cell) or None for flavour in kit.FLAVOURS}
            if not any(delays.values()):
                continue
            row = {"cell": cell, "alpha": alpha, "source": source, "ratio": {}, "predicted": {},
                   "delay_ps": {flavour: sum(values.values()) / len(values) if values else None
                                for flavour, values in delays.items()}}
            reference = delays[REFERENCE] or {}
            for flavour in COMPARED:
                common = sorted(set(reference) & set(delays[flavour] or {}))
                row["ratio"][flavour] = row["predicted"][flavour] = None
                if not common:
                    continue
                weight = sum(reference[pair] for pair in common)
                if not weight > 0:
                    raise SpreadError(f"the {REFERENCE} delays of {cell} at alpha {alpha:g} add up to {weight:g} ps, "
                                      "so no ratio can be taken")
                factors = {edge: r_total(fit, flavour, PULLING[edge], alpha)
                           / r_total(fit, REFERENCE, PULLING[edge], alpha) for edge in {edge for _, edge in common}}
                row["ratio"][flavour] = sum(delays[flavour][pair] for pair in common) / weight
                row["predicted"][flavour] = sum(reference[pair] * factors[pair[1]] for pair in common) / weight
            rows.append(row)
    return rows


def delay_table(paths, build):
    """delay_rows of scaled folders, with the device fit and anchors read from the build folder at the
    folders' corner. A folder whose corner was left out holds no library and is passed over."""
    folders = [folder for folder in map(open_folder, paths) if not folder.scale.get("corner_out")]
    if not folders:
        raise SpreadError("no scaled folder with a library was given for the delay spread")
    corners = sorted({folder.corner for folder in folders})
    if len(corners) != 1:
        raise SpreadError(f"the delay spread is drawn at one corner, not {', '.join(corners)}")
    try:
        fit = device_checks.load_fit(build, corners[0])
    except FitError as error:
        raise SpreadError(str(error)) from None
    found = {}
    for flavour in sorted({folder.flavour for folder in folders}):
        try:
            found[flavour] = anchors.load(build, flavour, corners[0])
        except ScaleError as error:
            raise SpreadError(str(error)) from None
    return delay_rows(folders, found, fit)


def _blank(value):
    return math.nan if value is None else value


def delay_spread(rows, path, run):
    """Cell delay against alpha from delay_rows, one panel per cell. Solid lines join the measured delays of
    a flavour and break where it was not measured. Circles are anchors and open squares validation points.
    Crosses on dashed lines are the L delay times the predicted ratio of R and of SL."""
    _check_run(run)
    if not rows:
        raise SpreadError("no cell delay to draw")
    cells = list(dict.fromkeys(row["cell"] for row in rows))

    pyplot = _pyplot()
    from matplotlib.lines import Line2D
    columns = min(4, len(cells))
    lines = -(-len(cells) // columns)
    figure, panels = pyplot.subplots(lines, columns, figsize=(3.6 * columns, 3.2 * lines), squeeze=False)
    for axes, cell in zip(panels.flat, cells):
        own = sorted((row for row in rows if row["cell"] == cell), key=lambda row: (row["alpha"], row["source"]))
        alphas = [row["alpha"] for row in own]
        for flavour in kit.FLAVOURS:
            delays = [_blank(row["delay_ps"][flavour]) for row in own]
            axes.plot(alphas, delays, color=COLOURS[flavour], linewidth=1.2)
            for source, marker, face in (("anchors", "o", COLOURS[flavour]), ("validation", "s", "none")):
                picked = [(alpha, delay) for alpha, delay, row in zip(alphas, delays, own) if row["source"] == source]
                axes.plot([alpha for alpha, _ in picked], [delay for _, delay in picked], linestyle="none",
                          marker=marker, markersize=4, color=COLOURS[flavour], markerfacecolor=face)
        for flavour in COMPARED:
            predicted = [_blank(row["delay_ps"][REFERENCE]) * _blank(row["predicted"][flavour]) for row in own]
            axes.plot(alphas, predicted, color=COLOURS[flavour], linestyle="--", linewidth=0.8, marker="x",
                      markersize=3)
        axes.set_title(cell)
        axes.set_xlabel("alpha")
    for axes in panels.flat[len(cells):]:
        axes.set_visible(False)
    for axes in panels[:, 0]:
        axes.set_ylabel("delay (ps)")

    handles = [Line2D([], [], color=COLOURS[flavour], label=flavour) for flavour in kit.FLAVOURS]
    handles += [Line2D([], [], color=COLOURS[flavour], linestyle="--", linewidth=0.8, marker="x", markersize=3,
                       label=f"{flavour}, model from L")
                for flavour in COMPARED]
    handles += [Line2D([], [], color="grey", linestyle="none", marker="o", label="anchors"),
                Line2D([], [], color="grey", linestyle="none", marker="s", markerfacecolor="none", label="validation")]
    panels.flat[len(cells) - 1].legend(handles=handles, fontsize="small", loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle("Cell delay at the middle slew and load, mean over arcs and edges")
    return _save(pyplot, figure, path, run)


def _cell(value, form):
    return "" if value is None else format(value, form)


def delay_spread_markdown(rows, run):
    """The rows of delay_rows as a markdown table, with a short account of how they were taken."""
    _check_run(run)
    lines = ["## Delays across flavours", "",
             f"From {run}. The delay of a cell is the mean over its arcs and output edges of a direct ngspice run at the middle "
             "slew and middle load. At a training alpha the run is the anchor table's middle entry, and at the "
             "alpha of a validated folder it is the grid point of errors.csv nearest the stretched middle of the "
             "base grid. The measured ratio to L sums the delays of the arcs and edges that both flavours hold. "
             "The model ratio weights the R_TOT ratio of each edge's pulling device (pmos for a rising output, "
             "nmos for a falling one) at V_DD = V_TH(1 + alpha) by the L delay of that arc and edge. "
             "A blank entry was not measured.", "",
             "| cell | alpha | from | R (ps) | L (ps) | SL (ps) | R/L | R/L model | SL/L | SL/L model |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        delays = " | ".join(_cell(row["delay_ps"][flavour], ".2f") for flavour in kit.FLAVOURS)
        ratios = " | ".join(f"{_cell(row['ratio'][flavour], '.3f')} | {_cell(row['predicted'][flavour], '.3f')}"
                            for flavour in COMPARED)
        lines.append(f"| {row['cell']} | {row['alpha']:g} | {row['source']} | {delays} | {ratios} |")
    return "\n".join(lines) + "\n"
