import json
import shutil
from pathlib import Path

import pytest

from shallowsupply import cli, kit, pending
from shallowsupply.devices import card, extract, fit, sweep

CASES = Path(__file__).parent / "cases" / "devices"

V_TH = {"n": 0.2083, "p": 0.2024}
R_SAT, R_SD, R_CH1 = 2900.0, 5500.0, 2200.0


def _device(polarity, series=1.0):
    """A device whose fitted R_sd is the given multiple of its hand value RDSW/W."""
    geometry = card.Geometry(length=20e-9, fins=1, width=70.5e-9, l_eff=25e-9, l_eff_binning=25e-9,
                             rdsw=200.0, rdsw_model=208.0, rdsw_hand=R_SD / series)
    return sweep.Device("L", polarity, geometry)


def _record(polarity, threshold=1.0, series=1.0):
    device = _device(polarity, series)
    v_th = V_TH[polarity]
    supplies = extract.supplies(max(V_TH.values()), kit.TRAINING_ALPHAS, 0.7)
    overdrives = [supply["v_dd"] - v_th for supply in supplies]
    intrinsic = [R_SAT + R_CH1 / overdrive for overdrive in overdrives]
    results = {"full": {f"idsat_{k}": overdrive / (resistance + R_SD)
                        for k, (overdrive, resistance) in enumerate(zip(overdrives, intrinsic))},
               "intrinsic": {f"idsat_{k}": overdrive / resistance
                             for k, (overdrive, resistance) in enumerate(zip(overdrives, intrinsic))},
               "threshold": {"ids": threshold * device.geometry.target_current()}}
    record, _ = fit._fit_device(device, (v_th, v_th + 0.02), supplies, results)
    return record, supplies


def _fit(n=None, p=None):
    """A device fit of flavour L as fit-devices writes it, each device given as (threshold, series) ratios."""
    (record_n, supplies), (record_p, _) = _record("n", *(n or ())), _record("p", *(p or ()))
    flavour = {"v_th": V_TH["n"], "limiting_device": "n", "supplies": supplies,
               "devices": {"n": record_n, "p": record_p}}
    return {"format": 1, "corner": "TT", "nominal_supply": 0.7, "flavours": {"L": flavour}}


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A working folder with an empty pending list, so that every failing item fails the check."""
    (tmp_path / "build" / "devices").mkdir(parents=True)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def _check(tree, whole):
    (tree / "build" / "devices" / "TT.json").write_text(json.dumps(whole))
    return cli.main(["--build", "build", "check-devices", "--corner", "TT"])


def test_written_case_passes(tree, capsys):
    shutil.copy(CASES / "checked.json", tree / "build" / "devices" / "TT.json")
    assert cli.main(["--build", "build", "check-devices", "--corner", "TT"]) == 0
    assert capsys.readouterr().out.count(": pass: ") == 4


# limits through the command

LIMIT_CASES = [("threshold_current", 0, ratio, passes, f"({ratio - 1:+.3%}, limit 2%)")
               for ratio, passes in ((1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False))]
LIMIT_CASES += [("series_resistance", 1, ratio, passes, f"is {ratio:.3f} times RDSW/W")
                for ratio, passes in ((1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False))]


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("item, place, ratio, passes, figure", LIMIT_CASES)
def test_check_near_its_limit(tree, capsys, polarity, item, place, ratio, passes, figure):
    ratios = [1.0, 1.0]
    ratios[place] = ratio
    status = _check(tree, _fit(**{polarity: tuple(ratios)}))
    text = capsys.readouterr().out
    print(text)
    assert status == (0 if passes else 1)
    line = next(line for line in text.splitlines() if f"TT/L/{polarity}mos/{item}" in line)
    assert line.startswith(f"own:devices:TT/L/{polarity}mos/{item}: {'pass' if passes else 'FAIL'}: ")
    assert figure in line


# missing and garbled fits

def test_missing_fit_fails(tree, capsys):
    assert cli.main(["--build", "build", "check-devices", "--corner", "TT"]) == 1
    assert "no device fit for TT" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("garbled.json", "is garbled"),
                                           ("checked_v_th_text.json", "is garbled: L nmos v_th_sat is not a number")])
def test_garbled_fit_fails(tree, capsys, name, message):
    shutil.copy(CASES / name, tree / "build" / "devices" / "TT.json")
    assert cli.main(["--build", "build", "check-devices", "--corner", "TT"]) == 1
    assert message in capsys.readouterr().err


def test_check_figure_that_is_not_a_number_fails(tree, capsys):
    shutil.copy(CASES / "checked_current_text.json", tree / "build" / "devices" / "TT.json")
    assert cli.main(["--build", "build", "check-devices", "--corner", "TT"]) == 1
    assert "is garbled" in capsys.readouterr().err
