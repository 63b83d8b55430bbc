import math

from .. import bound, kit
from . import SpreadError
from .folder import open_folder
from .report import read_errors

SHARES = ("tau_pd1", "tau_rsat", "tau_rsd", "tau_rch")
SHARE_LABELS = {"tau_pd1": "tau_pd1 (V_TH charging)", "tau_rsat": "tau_Rsat", "tau_rsd": "tau_Rsd", "tau_rch": "tau_Rch"}
SHARE_TOLERANCE = 1e-3


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SpreadError("matplotlib is not installed, and the spread plots need it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def delay_errors(folder):
    rows = read_errors(folder.spread / "errors.csv")
    found = [row for row in rows if row["quantity"] == "delay"]
    if not found:
        raise SpreadError(f"{folder.spread / 'errors.csv'}: no delay point")
    return found


def delay_histogram(folder, path=None):
    path = path or folder.spread / "delay_error.png"
    rows = delay_errors(folder)
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6, 4))
    groups = [[row["error_pct"] for row in rows if row["kind"] == kind] for kind in ("grid", "between")]
    finite = [value for group in groups for value in group if math.isfinite(value)]
    axes.hist([[value for value in group if math.isfinite(value)] for group in groups], bins=30, stacked=True,
              label=[f"grid ({len(groups[0])})", f"between ({len(groups[1])})"])
    for limit in (-100 * bound.SHARE, 100 * bound.SHARE):
        axes.axvline(limit, color="black", linestyle=":", linewidth=1)
    axes.set_xlabel("scaled - simulated delay (%)")
    axes.set_ylabel("points")
    axes.set_title(f"{folder.flavour} at alpha {folder.alpha:.2f}, V_DD {folder.vdd:.3f} V "
                   f"(worst {max(finite, key=abs):+.1f}%)" if finite else f"{folder.flavour} at alpha {folder.alpha:.2f}")
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


def spread_flavours(paths, path):
    """Delay error per flavour, one panel for each alpha."""
    folders = [open_folder(each) for each in paths]
    by_alpha = {}
    for folder in folders:
        slot = by_alpha.setdefault(f"{folder.alpha:.2f}", {})
        if folder.flavour in slot:
            raise SpreadError(f"{slot[folder.flavour].path} and {folder.path} are both {folder.tag}")
        slot[folder.flavour] = folder
    errors = {id(folder): [row["error_pct"] for row in delay_errors(folder) if math.isfinite(row["error_pct"])]
              for folder in folders}

    pyplot = _pyplot()
    figure, panels = pyplot.subplots(1, len(by_alpha), figsize=(4 * len(by_alpha), 4), squeeze=False)
    for axes, (alpha, slot) in zip(panels[0], sorted(by_alpha.items())):
        flavours = [flavour for flavour in kit.FLAVOURS if flavour in slot]
        axes.boxplot([errors[id(slot[flavour])] for flavour in flavours], whis=(0, 100))
        axes.set_xticks(range(1, len(flavours) + 1), flavours)
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_title(f"alpha {alpha}")
        axes.set_ylabel("scaled - simulated delay (%)")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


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


def delay_split(paths, path):
    """tau_pd1 and the three parts of tau_pd2 as shares of the delay against alpha, one panel per cell."""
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
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path
