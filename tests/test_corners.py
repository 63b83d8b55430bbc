import io
import json
import shutil
from pathlib import Path

import pytest

from shallowsupply import cli
from shallowsupply.scaling import ScaleError, corners
from shallowsupply.spread.folder import Folder

CASES = Path(__file__).parent / "cases"
COMMITTED = CASES / "corners" / "low_L.toml"
CELLS = ["INVx1", "NAND2xp33", "NAND3xp33"]


def _scaled(path="low/L/a0.40"):
    return Folder(Path(path), json.loads((CASES / "corners" / "scale.json").read_text()))


def _compare(path, cells=CELLS):
    """compare against what corners writes from a fit that gives 0.292 V."""
    stream = io.StringIO()
    status = corners.compare(path, corners.text(_scaled(), 0.292, cells, False), 0.292, "a0p40", stream)
    return status, stream.getvalue()


def _committed(folder, vdd):
    """The committed file with its vdd line alone changed, as a hand edit would leave it."""
    target = folder / "low_L.toml"
    target.write_text(COMMITTED.read_text().replace("vdd = 0.292\n", f"vdd = {vdd}\n"))
    return target


# vdd against the fresh fit

@pytest.mark.parametrize("vdd, passes", [(0.29299, True), (0.29101, True), (0.29301, False), (0.29099, False)])
def test_vdd_within_one_millivolt_of_the_fresh_fit(tmp_path, vdd, passes):
    status, text = _compare(_committed(tmp_path, vdd))
    print(text)
    if passes:
        assert status == 0 and f"corner a0p40 vdd {vdd:g} V, fresh fit 0.292 V: pass" in text
    else:
        assert status == 1
        assert f"corner a0p40 has vdd {vdd:g} V, the fresh fit gives 0.292 V (limit 1 mV)" in text


def test_committed_file_that_differs_apart_from_vdd_fails():
    assert _compare(COMMITTED)[0] == 0
    status, text = _compare(COMMITTED, CELLS[:2])
    assert status == 1 and "differs from what shallowsupply corners writes now" in text


# committed file

def test_committed_vdd_is_read():
    assert corners.committed_vdd(COMMITTED, "a0p40") == 0.292


@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "is garbled"),
    ("vdd_text.toml", "no single corner a0p40 with a vdd"),
    ("other_corner.toml", "no single corner a0p40 with a vdd"),
])
def test_garbled_committed_file_fails(name, message):
    with pytest.raises(ScaleError, match=message):
        corners.committed_vdd(CASES / "corners" / name, "a0p40")
    with pytest.raises(ScaleError, match=message):
        _compare(CASES / "corners" / name)


def test_committed_vdd_that_is_a_boolean_fails():
    with pytest.raises(ScaleError, match="no single corner a0p40 with a vdd"):
        corners.committed_vdd(CASES / "corners" / "vdd_bool.toml", "a0p40")


def test_committed_vdd_that_is_a_boolean_fails_the_check():
    with pytest.raises(ScaleError, match="no single corner a0p40 with a vdd"):
        _compare(CASES / "corners" / "vdd_bool.toml")


def test_missing_committed_file_fails(tmp_path):
    with pytest.raises(ScaleError, match="nokit.toml not found"):
        _compare(tmp_path / "nokit.toml")


# the command from the device fit

@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A working folder as make check-corners sees it: a device fit, the validation's listing and the committed file."""
    (tmp_path / "build" / "devices").mkdir(parents=True)
    shutil.copy(CASES / "corners" / "TT.json", tmp_path / "build" / "devices" / "TT.json")
    (tmp_path / "low" / "L" / "a0.40").mkdir(parents=True)
    shutil.copy(CASES / "corners" / "left_out.txt", tmp_path / "low" / "L" / "a0.40" / "left_out.txt")
    shutil.copy(CASES / "corners" / "scale.json", tmp_path / "low" / "L" / "a0.40" / "scale.json")
    (tmp_path / "signoff").mkdir()
    shutil.copy(COMMITTED, tmp_path / "signoff" / "low_L.toml")
    (tmp_path / "low.txt").write_text("".join(cell + "\n" for cell in CELLS))
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _check(*given):
    return cli.main(["--build", "build", "corners", "--flavour", "L", "--alpha", "0.4", "--cells", "low.txt", *given,
                     "--check"])


def test_check_passes_on_the_committed_file(tree, capsys):
    assert _check() == 0
    assert "signoff/low_L.toml: corner a0p40 vdd 0.292 V, fresh fit 0.292 V: pass" in capsys.readouterr().out


@pytest.mark.parametrize("vdd, passes", [(0.29299, True), (0.29101, True), (0.29301, False), (0.29099, False)])
def test_check_of_a_committed_vdd_near_the_limit(tree, capsys, vdd, passes):
    _committed(tree / "signoff", vdd)
    assert _check() == (0 if passes else 1)
    assert ("pass" if passes else "limit 1 mV") in capsys.readouterr().out


@pytest.mark.parametrize("case, message", [
    (None, "no device fit for TT"),
    ("devices/garbled.json", "is garbled"),
    ("corners/TT_v_th_text.json", "is garbled: L v_th is not a number"),
])
def test_check_with_a_missing_or_garbled_device_fit_fails(tree, capsys, case, message):
    target = tree / "build" / "devices" / "TT.json"
    target.unlink()
    if case:
        shutil.copy(CASES / case, target)
    assert _check() == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("missing, message", [("signoff/low_L.toml", "signoff/low_L.toml not found"),
                                              ("low/L/a0.40/left_out.txt", "left_out.txt not found"),
                                              ("low.txt", "cell list not found")])
def test_check_with_a_missing_file_fails(tree, capsys, missing, message):
    (tree / missing).unlink()
    assert _check() == 1
    assert message in capsys.readouterr().err


# the scaled folder it reads

def _generate(path, alpha=0.4):
    return corners.generate("L", "TT", alpha, "low.txt", "build", path=path)


def _moved(tree, alpha=0.4, vdd=0.292):
    """The folder as make flow leaves it, under flow/ and not low/."""
    shutil.move(tree / "low", tree / "flow")
    if alpha != 0.4:
        scale = json.loads((CASES / "corners" / "scale.json").read_text())
        shutil.move(tree / "flow" / "L" / "a0.40", tree / "flow" / "L" / f"a{alpha:.2f}")
        (tree / "flow" / "L" / f"a{alpha:.2f}" / "scale.json").write_text(json.dumps(dict(scale, alpha=alpha, vdd=vdd)))


def test_corners_reads_the_folder_it_is_given(tree):
    _moved(tree)
    vdd, written = _generate("flow/L/a0.40")
    assert vdd == 0.292
    assert written == COMMITTED.read_text().replace("low/L/a0.40", "flow/L/a0.40")


def test_corners_names_the_folder_it_looked_in(tree):
    _moved(tree, 0.6, 0.333)
    (tree / "flow" / "L" / "a0.60" / "left_out.txt").unlink()
    with pytest.raises(ScaleError, match="^flow/L/a0.60/left_out.txt not found; run shallowsupply spread flow/L/a0.60 "
                                         "--vs-spice first$"):
        _generate("flow/L/a0.60", 0.6)
    with pytest.raises(ScaleError, match="^no scaled library at low/L/a0.60: folder not found; run shallowsupply scale "
                                         "-o low/L/a0.60 first$"):
        _generate(None, 0.6)


def test_corners_refuses_a_folder_of_another_alpha(tree):
    _moved(tree, 0.6, 0.333)
    with pytest.raises(ScaleError, match=r"flow/L/a0.60/scale.json is L TT at alpha 0.6, not L TT at alpha 0.4"):
        _generate("flow/L/a0.60")


def test_corners_refuses_a_folder_scaled_with_another_device_fit(tree, capsys):
    scale = json.loads((CASES / "corners" / "scale.json").read_text())
    (tree / "low" / "L" / "a0.40" / "scale.json").write_text(json.dumps(dict(scale, vdd=0.35)))
    assert _check() == 1
    assert ("low/L/a0.40/scale.json: vdd 0.35 V, and the device fit gives 0.292 V at alpha 0.4; run shallowsupply "
            "scale again" in capsys.readouterr().err)


def test_corners_refuses_a_list_of_other_cells(tree, capsys):
    (tree / "low.txt").write_text("INVx1\nNAND2xp33\n")
    assert _check() == 1
    assert "low.txt names other cells than low/L/a0.40/scale.json" in capsys.readouterr().err


def test_corners_command_takes_the_folder(tree, capsys):
    _moved(tree)
    status = _check("--folder", "flow/L/a0.40")
    assert status == 1 and "differs from what shallowsupply corners writes now" in capsys.readouterr().out


def test_corners_writes_where_it_is_told(tree):
    _moved(tree)
    committed = (tree / "signoff" / "low_L.toml").read_text()
    assert cli.main(["--build", "build", "corners", "--flavour", "L", "--alpha", "0.4", "--cells", "low.txt",
                     "--folder", "flow/L/a0.40", "-o", "flow/L/low_L.toml"]) == 0
    assert (tree / "flow" / "L" / "low_L.toml").read_text() == committed.replace("low/L/a0.40", "flow/L/a0.40")
    assert (tree / "signoff" / "low_L.toml").read_text() == committed


@pytest.mark.parametrize("cells, fault", [(CELLS, True), (["NAND2xp33", "NAND3xp33"], False)])
def test_fault_entry_only_for_a_list_that_holds_its_cell(cells, fault):
    assert ("[[fault]]" in corners.text(_scaled(), 0.292, cells, False)) is fault
    assert "[[fault]]" not in corners.text(_scaled("release/low/L/a0.40"), 0.292, cells, False, release=True)
