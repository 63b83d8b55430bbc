import hashlib
import json
import shutil
from types import SimpleNamespace

import pytest

from shallowsupply import cli
from shallowsupply.cells import characterise, logic
from shallowsupply.liberty import library as liberty_library
from shallowsupply.liberty.parser import read_library
from shallowsupply.scaling import ScaleError, anchors, fit, scale

from test_scaling import CASES, HEADER, POINT, _one_arc_build

ONE_ARC = CASES / "one_arc.lib"
BASE_NAME = "shallowsupply_L_TT_base"
SCALED = ["Makefile", "cells", "footer.lib", "header.lib", "report.md", "scale.json"]


def _base(tmp_path):
    """one_arc.lib in the split layout that characterise leaves."""
    folder = tmp_path / "base" / "L"
    liberty_library.split(read_library(ONE_ARC), folder, BASE_NAME)
    liberty_library.join(folder)
    return folder


def _contents(folder):
    return {path.relative_to(folder).as_posix(): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def _names(folder):
    return sorted(path.name for path in folder.iterdir())


def _validated(folder):
    """What spread --vs-spice leaves beside a scaled library."""
    library = next(folder.glob("shallowsupply_*.lib"))
    shutil.copyfile(library, library.with_name(library.name + ".unpruned"))
    (folder / "left_out.txt").write_text("")
    (folder / "spread").mkdir()
    (folder / "spread" / "errors.csv").write_text("cell\n")
    (folder / "spread" / "record.json").write_text("{}\n")


def _digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# the input must be a base library

def test_scale_refuses_a_library_already_scaled(tmp_path, capsys):
    build = _one_arc_build(tmp_path, {})
    scaled = tmp_path / "low"
    scale.scale(_base(tmp_path), 0.4, scaled, build)
    with pytest.raises(ScaleError, match=r"nom_voltage 0.291 V, not the nominal 0.7 V of corner TT"):
        scale.scale(scaled, 0.4, tmp_path / "twice", build)
    assert not (tmp_path / "twice").exists()

    assert cli.main(["--build", str(build), "scale", str(scaled), "--alpha", "0.4", "-o", str(tmp_path / "twice")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "shallowsupply_L_TT_a0.40.lib: nom_voltage 0.291 V" in error


def test_fit_arcs_refuses_a_library_already_scaled_before_any_run(tmp_path, monkeypatch):
    build = _one_arc_build(tmp_path, {})
    written = scale.scale(ONE_ARC, 0.4, tmp_path / "low", build)
    monkeypatch.setattr(anchors.characterise, "Characteriser", lambda *args: pytest.fail("no run may start"))
    with pytest.raises(ScaleError, match="not the nominal 0.7 V"):
        anchors.run(written, "TT", build, 1)


# the output folder

@pytest.mark.parametrize("inside", [None, "low"])
def test_scale_refuses_an_output_that_is_or_lies_in_its_input(tmp_path, inside):
    build = _one_arc_build(tmp_path, {})
    base = _base(tmp_path)
    before = _contents(base)
    with pytest.raises(ScaleError, match="is the input .* or lies inside it"):
        scale.scale(base, 0.4, base / inside if inside else base, build)
    assert _contents(base) == before


def test_scale_refuses_the_folder_that_holds_its_input_file(tmp_path):
    build = _one_arc_build(tmp_path, {})
    base = _base(tmp_path)
    before = _contents(base)
    with pytest.raises(ScaleError, match="holds the input"):
        scale.scale(base / f"{BASE_NAME}.lib", 0.4, base, build)
    assert _contents(base) == before


def test_scale_refuses_a_folder_that_no_scale_run_wrote(tmp_path):
    build = _one_arc_build(tmp_path, {})
    other = _base(tmp_path / "other")
    before = _contents(other)
    with pytest.raises(ScaleError, match="has no scale.json"):
        scale.scale(ONE_ARC, 0.4, other, build)
    assert _contents(other) == before


def test_scale_into_a_folder_of_another_supply_clears_what_it_owns(tmp_path):
    build = _one_arc_build(tmp_path, {})
    output = tmp_path / "low"
    scale.scale(ONE_ARC, 0.5, output, build)
    _validated(output)
    (output / "notes.txt").write_text("kept\n")
    written = scale.scale(ONE_ARC, 1.3, output, build)
    assert written.name == "shallowsupply_L_TT_a1.30.lib"
    assert _names(output) == sorted(SCALED + ["notes.txt", written.name])
    assert json.loads((output / "scale.json").read_text())["alpha"] == 1.3


def test_a_corner_left_out_clears_the_library_before_it(tmp_path):
    build = _one_arc_build(tmp_path, {})
    output = tmp_path / "low"
    scale.scale(ONE_ARC, 0.4, output, build)
    _validated(output)
    _edit(build / "arcs" / "L_TT.json", lambda result: result.update(left_out={"INVx1_ASAP7_75t_L/A-Y/fall": POINT}))
    assert scale.scale(ONE_ARC, 0.4, output, build) is None
    assert _names(output) == ["left_out.txt", "report.md", "scale.json"]


def test_a_failed_scale_leaves_the_folder_as_it_was(tmp_path):
    build = _one_arc_build(tmp_path, {})
    output = tmp_path / "low"
    scale.scale(ONE_ARC, 0.5, output, build)
    _validated(output)
    before = _contents(output)
    with pytest.raises(ScaleError, match="give --extrapolate"):
        scale.scale(ONE_ARC, 0.2, output, build)
    assert _contents(output) == before


# the device fit that the anchors and the arc fit were made with

def test_scale_refuses_a_device_fit_edited_after_fit_arcs(tmp_path):
    build = _one_arc_build(tmp_path, {})
    _edit(build / "devices" / "TT.json", lambda data: data["flavours"]["L"].update(v_th=0.25))
    with pytest.raises(ScaleError, match=r"L_TT_anchors.json was made with device fit [0-9a-f]{12}, and .*TT.json is "
                                         r"now [0-9a-f]{12}; run shallowsupply fit-arcs"):
        scale.scale(ONE_ARC, 0.5, tmp_path / "low", build)
    assert not (tmp_path / "low").exists()


def test_scale_refuses_an_arc_fit_of_another_device_fit(tmp_path):
    build = _one_arc_build(tmp_path, {})
    _edit(build / "arcs" / "L_TT.json", lambda result: result.update(device_fit_sha256="0" * 64))
    with pytest.raises(ScaleError, match=r"L_TT.json was made with device fit 000000000000"):
        scale.scale(ONE_ARC, 0.5, tmp_path / "low", build)


class NoRuns:
    def __init__(self, *args):
        pass

    def cell(self, base, grids=None, **given):
        groups = []
        for (pin, output, sense), (slews, loads) in grids.items():
            points = {(state, edge): {(slew, load): (10.0, 5.0) for slew in slews for load in loads}
                      for state in (0,) for edge in ("rise", "fall")}
            groups.append(characterise.Group(logic.Arc(pin, output, sense, ((),)), slews, loads, points))
        return SimpleNamespace(capacitance={"A": (0.5, 0.52)}, groups=groups)

    tables = staticmethod(characterise.Characteriser.tables)


def _fit_without_runs(tmp_path, monkeypatch, during=None):
    """one_arc.lib with the pin capacitances that characterise writes, and fit-arcs with no run and no fit."""
    base = tmp_path / "one_arc.lib"
    base.write_text(ONE_ARC.read_text().replace("capacitance : 0.52;", "capacitance : 0.52;\n      "
                                                "rise_capacitance : 0.52;\n      fall_capacitance : 0.5;"))
    monkeypatch.setattr(anchors.characterise, "Characteriser", NoRuns)
    monkeypatch.setattr(fit, "header_of", lambda base, flavour, corner: HEADER)

    def fit_library(*args, **given):
        if during:
            during()
        return {}

    monkeypatch.setattr(fit, "fit_library", fit_library)
    monkeypatch.setattr(fit, "choose_rule", lambda *args, **given: (
        "shift-blend", {"shift-blend": {"kept": 0, "arcs": 0, "worst_kept": 0.0, "worst": 0.0}}, [], {}))
    return base


def test_fit_arcs_records_the_device_fit_it_used(tmp_path, monkeypatch):
    build = _one_arc_build(tmp_path, {})
    fit.run(_fit_without_runs(tmp_path, monkeypatch), "TT", build, 1)
    digest = _digest(build / "devices" / "TT.json")
    assert anchors.load(build, "L", "TT")["device_fit_sha256"] == digest
    assert fit.load(build, "L", "TT")["device_fit_sha256"] == digest


def test_fit_arcs_refuses_a_device_fit_changed_while_it_ran(tmp_path, monkeypatch):
    build = _one_arc_build(tmp_path, {})
    before = (build / "arcs" / "L_TT.json").read_bytes()
    base = _fit_without_runs(tmp_path, monkeypatch, lambda: _edit(build / "devices" / "TT.json",
                                                                  lambda data: data["flavours"]["L"].update(v_th=0.25)))
    with pytest.raises(ScaleError, match="changed while fit-arcs ran; run it again"):
        fit.run(base, "TT", build, 1)
    assert (build / "arcs" / "L_TT.json").read_bytes() == before
    with pytest.raises(ScaleError, match="was made with device fit"):
        scale.scale(ONE_ARC, 0.5, tmp_path / "low", build)


def test_anchors_without_the_device_fit_they_used_are_refused(tmp_path):
    build = _one_arc_build(tmp_path, {})
    _edit(build / "arcs" / "L_TT_anchors.json", lambda found: found.pop("device_fit_sha256"))
    with pytest.raises(ScaleError, match="anchor file for L TT .* is garbled: .*run shallowsupply fit-arcs"):
        scale.scale(ONE_ARC, 0.5, tmp_path / "low", build)
