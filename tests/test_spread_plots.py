import csv
import json
import shutil
from pathlib import Path

import pytest

from shallowsupply.spread import SpreadError, plots, prune
from shallowsupply.spread.folder import open_folder
from shallowsupply.spread.report import COLUMNS

CASES = Path(__file__).parent / "cases" / "spread"
RUN = "make release on 1a2b3c4d5e6f"
ARC = "A/Y/negative_unate"
SLEWS = [5.0, 10.0, 20.0, 40.0]
LOADS = [0.5, 1.0, 2.0]
FLAVOUR_V_TH = {"R": 0.28, "L": 0.21, "SL": 0.15}

# per flavour and edge, a scale on the anchor delays, so that rise and fall differ in every flavour
SCALES = {"R": {"rise": 3.0, "fall": 2.0}, "L": {"rise": 1.0, "fall": 4.0}, "SL": {"rise": 0.5, "fall": 0.8}}


def table(scale):
    return {"slews": SLEWS, "loads": LOADS, "transition": [[1.0] * len(LOADS) for _ in SLEWS],
            "delay": [[scale * (10 * (row + 1) + column) for column in range(len(LOADS))] for row in range(len(SLEWS))]}


def anchor_set(flavour, cells=("INVx1",)):
    scales = SCALES[flavour]
    arcs = {label: {edge: table(scale * (1 + float(label))) for edge, scale in scales.items()}
            for label in ("0.3", "0.5", "2")}
    return {"format": 1, "flavour": flavour, "corner": "TT", "v_th": FLAVOUR_V_TH[flavour],
            "supplies": [{"alpha": 0.3, "vdd": 0.3, "nominal": False, "stretch": 2.0},
                         {"alpha": 0.5, "vdd": 0.4, "nominal": False, "stretch": 1.5},
                         {"alpha": 2.0, "vdd": 0.7, "nominal": True, "stretch": 1.0}],
            "cells": {f"{cell}_ASAP7_75t_{flavour}": {"base": cell, "arcs": {ARC: arcs}} for cell in cells}}


def device(v_th, r_sat, r_sd, r_ch1):
    return {"v_th_sat": v_th, "terms": {"r_sat": r_sat, "r_sd": r_sd, "r_ch1": r_ch1}}


FIT = {"corner": "TT", "flavours": {
    "R": {"v_th": 0.28, "devices": {"n": device(0.28, 2000.0, 4700.0, 2300.0), "p": device(0.26, 150.0, 4700.0, 4200.0)}},
    "L": {"v_th": 0.21, "devices": {"n": device(0.21, 2900.0, 5500.0, 2200.0), "p": device(0.20, 2900.0, 5400.0, 3700.0)}},
    "SL": {"v_th": 0.15, "devices": {"n": device(0.15, 7100.0, 6700.0, 1700.0), "p": device(0.14, 11000.0, 6300.0, 2800.0)}}}}


def errors_row(cell, edge, slew, load, simulated, quantity="delay", kind="grid"):
    return [cell, "A", "Y", "negative_unate", "default", edge, quantity, kind, slew, load, simulated, simulated, 0.0, 0.0, 2.0]


def folder(root, flavour, alpha, rows=None, stretch=1.5, cells=("INVx1",)):
    """A scaled folder with scale.json and, unless rows is False, spread/errors.csv."""
    path = root / flavour / f"a{alpha:.2f}"
    (path / "spread").mkdir(parents=True)
    scale = {"flavour": flavour, "corner": "TT", "alpha": alpha, "vdd": 0.3, "v_th": FLAVOUR_V_TH[flavour],
             "stretch": stretch, "library": f"shallowsupply_{flavour}_TT_a{alpha:.2f}.lib",
             "cells": {f"{cell}_ASAP7_75t_{flavour}": {"base": cell, "split": {
                 "tau_pd1": 0.4, "tau_rsat": 0.2, "tau_rsd": 0.1, "tau_rch": 0.3}} for cell in cells}}
    (path / "scale.json").write_text(json.dumps(scale))
    if rows is None:
        rows = []
        for cell in cells:
            for edge, scale_factor in SCALES[flavour].items():
                for slew in (8.0, 19.0, 31.0):
                    for load in LOADS:
                        rows.append(errors_row(f"{cell}_ASAP7_75t_{flavour}", edge, slew, load,
                                               scale_factor * (slew + load)))
                rows.append(errors_row(f"{cell}_ASAP7_75t_{flavour}", edge, 19.0, 1.0, 3.0, "transition"))
                rows.append(errors_row(f"{cell}_ASAP7_75t_{flavour}", edge, 25.0, 1.5, 3.2, "delay", "between"))
    if rows is not False:
        with open(path / "spread" / "errors.csv", "w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(COLUMNS)
            writer.writerows(rows)
        prune.record(open_folder(path), None)
    return path


def by_supply(rows, alpha, source):
    return next(row for row in rows if row["alpha"] == alpha and row["source"] == source)


def r_tot_by_hand(flavour, polarity, alpha):
    record = FIT["flavours"][flavour]
    one = record["devices"][polarity]
    terms = one["terms"]
    return terms["r_sat"] + terms["r_sd"] + terms["r_ch1"] / (record["v_th"] * (1 + alpha) - one["v_th_sat"])


def is_png(path):
    return path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# error histograms and plots across folders

def test_histograms_are_png(tmp_path):
    scaled = open_folder(folder(tmp_path, "L", 0.4))
    delay, transition = plots.error_histograms(scaled, RUN)
    assert delay == scaled.spread / "delay_error.png"
    assert transition == scaled.spread / "transition_error.png"
    assert is_png(delay) and is_png(transition)


def test_run_is_on_every_figure(tmp_path, monkeypatch):
    figures = []
    save = plots._save

    def keep(pyplot, figure, path, run):
        figures.append(figure)
        return save(pyplot, figure, path, run)

    monkeypatch.setattr(plots, "_save", keep)
    scaled = folder(tmp_path, "L", 0.4)
    plots.delay_histogram(open_folder(scaled), RUN)
    plots.spread_flavours([scaled], tmp_path / "spread.png", RUN)
    plots.delay_split([scaled], tmp_path / "split.png", RUN)
    rows = plots.delay_rows([open_folder(scaled)], {"L": anchor_set("L")}, FIT)
    plots.delay_spread(rows, tmp_path / "delay_spread.png", RUN)
    assert len(figures) == 4
    for figure in figures:
        assert RUN in [text.get_text() for text in figure.texts]


def test_plot_without_run(tmp_path):
    with pytest.raises(SpreadError, match="names none"):
        plots.delay_histogram(open_folder(folder(tmp_path, "L", 0.4)), " ")


def test_histogram_without_transition(tmp_path):
    rows = [errors_row("INVx1_ASAP7_75t_L", "rise", 19.0, 1.0, 3.0)]
    scaled = open_folder(folder(tmp_path, "L", 0.4, rows))
    with pytest.raises(SpreadError, match="no transition point"):
        plots.transition_histogram(scaled, RUN)


def test_two_folders_of_one_flavour_and_alpha(tmp_path):
    first = folder(tmp_path, "L", 0.4)
    twin = tmp_path / "twin"
    shutil.copytree(first, twin)
    with pytest.raises(SpreadError, match="are both L/a0.40"):
        plots.spread_flavours([first, twin], tmp_path / "spread.png", RUN)


@pytest.mark.parametrize("scale, draw, message", [
    ("scale_split_lacks_rch.json", plots.delay_split, "split of NAND2xp33_ASAP7_75t_L has no tau_rch"),
    ("scale_no_vdd.json", plots.spread_flavours, "no 'vdd'")])
def test_plot_of_a_garbled_scale_json_fails(tmp_path, scale, draw, message):
    path = tmp_path / "a0.40"
    shutil.copytree(CASES / "scaled", path)
    shutil.copyfile(CASES / scale, path / "scale.json")
    with pytest.raises(SpreadError, match=message):
        draw([path], tmp_path / "plot.png", RUN)


# delay across flavours

def test_spread_plot_and_table(tmp_path):
    folders = [open_folder(folder(tmp_path, flavour, 0.4)) for flavour in ("R", "L", "SL")]
    found = {flavour: anchor_set(flavour, ("INVx1", "NAND2xp33")) for flavour in ("R", "L", "SL")}
    rows = plots.delay_rows(folders, found, FIT)
    assert {row["cell"] for row in rows} == {"INVx1"}
    assert [(row["alpha"], row["source"]) for row in rows] == [(0.3, "anchors"), (0.4, "validation"), (0.5, "anchors")]
    assert is_png(plots.delay_spread(rows, tmp_path / "spread" / "delay_spread.png", RUN))
    text = plots.delay_spread_markdown(rows, RUN)
    assert f"From {RUN}." in text
    assert text.count("\n| INVx1 |") == 3


def test_measured_ratio_at_anchor(tmp_path):
    rows = plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))],
                            {flavour: anchor_set(flavour) for flavour in ("R", "L")}, FIT)
    row = by_supply(rows, 0.3, "anchors")
    # middle entry is slew index 2 of 4 and load index 1 of 3: 10 * 3 + 1, times the edge scale and 1.3
    middle = 31 * 1.3
    assert row["delay_ps"]["L"] == pytest.approx(middle * (1.0 + 4.0) / 2)
    assert row["delay_ps"]["R"] == pytest.approx(middle * (3.0 + 2.0) / 2)
    assert row["ratio"]["R"] == pytest.approx((3.0 + 2.0) / (1.0 + 4.0), rel=1e-12)


def test_predicted_ratio_by_hand(tmp_path):
    rows = plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))],
                            {flavour: anchor_set(flavour) for flavour in ("R", "L", "SL")}, FIT)
    for flavour in ("R", "SL"):
        row = by_supply(rows, 0.5, "anchors")
        rise = r_tot_by_hand(flavour, "p", 0.5) / r_tot_by_hand("L", "p", 0.5)
        fall = r_tot_by_hand(flavour, "n", 0.5) / r_tot_by_hand("L", "n", 0.5)
        # L weights rise by 1 and fall by 4, so swapped pulling devices give another ratio
        assert row["predicted"][flavour] == pytest.approx((1.0 * rise + 4.0 * fall) / 5.0, rel=1e-9)
        assert row["predicted"][flavour] != pytest.approx((1.0 * fall + 4.0 * rise) / 5.0, rel=1e-4)


@pytest.mark.parametrize("stretch, slew", [(1.5, 31.0), (1.0, 19.0), (1.25, 19.0), (1.35, 31.0)])
def test_validation_point_nearest_slew(tmp_path, stretch, slew):
    # the base middle slew is 20 ps; 30 and 20 lie nearer 31 and 19, 25 ties and goes to 19, 27 goes to 31
    path = folder(tmp_path, "L", 0.4, stretch=stretch)
    delays = plots.validation_delays(open_folder(path), anchor_set("L"))
    assert delays["INVx1"][(ARC, "rise")] == pytest.approx(1.0 * (slew + 1.0))
    assert delays["INVx1"][(ARC, "fall")] == pytest.approx(4.0 * (slew + 1.0))


@pytest.mark.parametrize("loads, load", [((0.5, 0.9, 4.0), 0.9), ((0.5, 1.2, 4.0), 1.2)])
def test_validation_point_nearest_load(tmp_path, loads, load):
    rows = [errors_row("INVx1_ASAP7_75t_L", "rise", slew, each, slew * 100 + each) for slew in (19.0, 31.0)
            for each in loads]
    path = folder(tmp_path, "L", 0.4, rows, stretch=1.0)
    assert plots.validation_delays(open_folder(path), anchor_set("L"))["INVx1"][(ARC, "rise")] == \
        pytest.approx(1900 + load)


def test_flavour_missing_at_one_alpha_is_blank(tmp_path):
    folders = [open_folder(folder(tmp_path, flavour, 0.4)) for flavour in ("R", "L")]
    found = {flavour: anchor_set(flavour) for flavour in ("R", "L", "SL")}
    rows = plots.delay_rows(folders, found, FIT)
    row = by_supply(rows, 0.4, "validation")
    assert row["delay_ps"]["SL"] is None
    assert row["ratio"]["SL"] is None and row["predicted"]["SL"] is None
    assert row["ratio"]["R"] is not None
    assert by_supply(rows, 0.3, "anchors")["delay_ps"]["SL"] is not None
    line = next(each for each in plots.delay_spread_markdown(rows, RUN).splitlines() if "| validation |" in each)
    assert line.endswith("|  |  |")
    assert is_png(plots.delay_spread(rows, tmp_path / "delay_spread.png", RUN))


def test_cell_in_one_flavour_only(tmp_path):
    folders = [open_folder(folder(tmp_path, "L", 0.4, cells=("INVx1", "BUFx8")))]
    found = {"L": anchor_set("L", ("INVx1", "BUFx8")), "R": anchor_set("R")}
    rows = plots.delay_rows(folders, found, FIT)
    buffer = [row for row in rows if row["cell"] == "BUFx8"]
    assert len(buffer) == 3
    assert all(row["delay_ps"]["R"] is None and row["ratio"]["R"] is None for row in buffer)
    assert is_png(plots.delay_spread(rows, tmp_path / "delay_spread.png", RUN))


def test_spread_without_errors_csv(tmp_path):
    path = folder(tmp_path, "L", 0.4, rows=False)
    with pytest.raises(SpreadError, match="errors.csv not found"):
        plots.delay_rows([open_folder(path)], {"L": anchor_set("L")}, FIT)


def test_spread_two_folders_of_one_flavour_and_alpha(tmp_path):
    first = folder(tmp_path, "L", 0.4)
    twin = tmp_path / "twin"
    shutil.copytree(first, twin)
    with pytest.raises(SpreadError, match="are both L/a0.40"):
        plots.delay_rows([open_folder(first), open_folder(twin)], {"L": anchor_set("L")}, FIT)


def test_spread_garbled_anchor_table(tmp_path):
    found = anchor_set("L")
    del found["cells"]["INVx1_ASAP7_75t_L"]["arcs"][ARC]["0.5"]["rise"]["delay"]
    with pytest.raises(SpreadError, match="garbled.*'delay'"):
        plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))], {"L": found}, FIT)


def test_spread_anchor_table_of_wrong_shape(tmp_path):
    found = anchor_set("L")
    found["cells"]["INVx1_ASAP7_75t_L"]["arcs"][ARC]["0.3"]["fall"]["delay"].pop()
    with pytest.raises(SpreadError, match="not 4 by 3"):
        plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))], {"L": found}, FIT)


def test_spread_garbled_fit(tmp_path):
    fit = json.loads(json.dumps(FIT))
    del fit["flavours"]["R"]["devices"]["p"]["v_th_sat"]
    found = {flavour: anchor_set(flavour) for flavour in ("R", "L")}
    with pytest.raises(SpreadError, match="device fit of R pmos is garbled"):
        plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))], found, fit)


def test_spread_without_stretch(tmp_path):
    path = folder(tmp_path, "L", 0.4)
    scale = json.loads((path / "scale.json").read_text())
    del scale["stretch"]
    (path / "scale.json").write_text(json.dumps(scale))
    with pytest.raises(SpreadError, match="stretch is None"):
        plots.delay_rows([open_folder(path)], {"L": anchor_set("L")}, FIT)


def test_spread_garbled_fit_file(tmp_path):
    path = folder(tmp_path, "L", 0.4)
    (tmp_path / "build" / "devices").mkdir(parents=True)
    (tmp_path / "build" / "devices" / "TT.json").write_text("{")
    with pytest.raises(SpreadError, match="device fit for TT .* is garbled"):
        plots.delay_table([path], tmp_path / "build")


def test_spread_without_anchor_file(tmp_path, monkeypatch):
    monkeypatch.setattr(plots.device_checks, "load_fit", lambda build, corner: FIT)
    with pytest.raises(SpreadError, match="no anchor file for L TT"):
        plots.delay_table([folder(tmp_path, "L", 0.4)], tmp_path / "build")


@pytest.mark.parametrize("alpha, fails", [(0.5, True), (0.5001, False)])
def test_r_total_needs_overdrive(alpha, fails):
    fit = json.loads(json.dumps(FIT))
    fit["flavours"]["L"]["devices"]["p"]["v_th_sat"] = 0.315
    if fails:
        with pytest.raises(SpreadError, match="is not above V_TH"):
            plots.r_total(fit, "L", "p", alpha)
    else:
        assert plots.r_total(fit, "L", "p", alpha) > 0


def test_spread_reference_delays_add_to_zero(tmp_path):
    found = {flavour: anchor_set(flavour) for flavour in ("R", "L")}
    for edges in found["L"]["cells"]["INVx1_ASAP7_75t_L"]["arcs"][ARC].values():
        edges["fall"]["delay"] = [[-value for value in line] for line in edges["rise"]["delay"]]
    with pytest.raises(SpreadError, match="add up to 0 ps"):
        plots.delay_rows([open_folder(folder(tmp_path, "L", 0.4))], found, FIT)
