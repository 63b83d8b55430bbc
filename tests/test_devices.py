import json
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from shallowsupply import cli, kit
from shallowsupply.devices import FitError, card, checks, extract, fit, report, sweep
from shallowsupply.devices.model import i_dsat_model, r_tot

CASES = Path(__file__).parent / "cases" / "devices"


def _args(tmp_path, flavours=("L",), corner="TT"):
    return SimpleNamespace(flavours=list(flavours), corner=corner, build=str(tmp_path), jobs=1)


# shared R_TOT function

def test_r_tot_uses_the_overdrive_given():
    terms = {"r_sat": 1000.0, "r_sd": 3000.0, "r_ch1": 500.0}
    assert r_tot(terms, 0.3, 0.2) == pytest.approx(9000.0)
    assert r_tot(terms, 0.45, 0.2) == pytest.approx(6000.0)
    assert i_dsat_model(terms, 0.45, 0.2) == pytest.approx(0.25 / 6000.0)


# threshold, flavour pick and supplies

def test_threshold_interpolates_in_log_current():
    gates = [k * 0.01 for k in range(50)]
    currents = [1e-9 * 10 ** (gate / 0.07) for gate in gates]
    target = 1e-9 * 10 ** (0.2345 / 0.07)
    assert extract.threshold(gates, currents, target, "test") == pytest.approx(0.2345, abs=1e-9)


def test_threshold_without_a_crossing_fails():
    gates = [0.0, 0.1, 0.2]
    with pytest.raises(FitError, match="never reaches"):
        extract.threshold(gates, [1e-10, 1e-9, 1e-8], 1e-6, "test")
    with pytest.raises(FitError, match="above the V_TH current"):
        extract.threshold(gates, [1e-5, 1e-4, 1e-3], 1e-6, "test")


@pytest.mark.parametrize("v_th_n, v_th_p", [(0.21, 0.25), (0.25, 0.21), (0.21, -0.25), (-0.25, 0.21)])
def test_flavour_threshold_is_the_larger(v_th_n, v_th_p):
    assert extract.flavour_threshold(v_th_n, v_th_p) == 0.25


def test_supplies_round_to_the_millivolt():
    found = extract.supplies(0.2083, (0.3, 1.3), 0.7)
    assert [supply["v_dd"] for supply in found] == [0.271, 0.479, 0.7]
    assert [supply["training"] for supply in found] == [True, True, False]
    assert found[-1]["alpha"] == pytest.approx(0.7 / 0.2083 - 1.0)


# fit rules

@pytest.mark.parametrize("term", ["r_sat", "r_sd", "r_ch1"])
def test_negative_term_stops_the_fit(term):
    case = json.loads((CASES / "negative_terms.json").read_text())[term]
    with pytest.raises(FitError, match=rf"L pmos \(pmos_lvt\): {term} is negative"):
        extract.fit_terms("L pmos (pmos_lvt)", case["overdrive"], case["r_tot"], case["r_tot_intrinsic"])


def _synthetic_device():
    geometry = card.Geometry(length=20e-9, fins=1, width=70.5e-9, l_eff=25e-9, l_eff_binning=25e-9,
                             rdsw=200.0, rdsw_model=208.0, rdsw_hand=2836.88)
    return sweep.Device("L", "n", geometry)


def _large_residual():
    """The fitted record of the large residual case, its failures, the case and its supplies."""
    case = json.loads((CASES / "large_residual.json").read_text())
    device = _synthetic_device()
    supplies = extract.supplies(case["v_th"], kit.TRAINING_ALPHAS, case["nominal_supply"])
    overdrives = [supply["v_dd"] - case["v_th"] for supply in supplies]
    results = {
        "full": {f"idsat_{k}": od / r for k, (od, r) in enumerate(zip(overdrives, case["r_tot"]))},
        "intrinsic": {f"idsat_{k}": od / r for k, (od, r) in enumerate(zip(overdrives, case["r_tot_intrinsic"]))},
        "threshold": {"ids": device.geometry.target_current()},
    }
    record, failures = fit._fit_device(device, (case["v_th"], case["v_th"] + 0.02), supplies, results)
    return record, failures, case, supplies


def test_large_residual_completes_and_is_reported():
    record, failures, case, supplies = _large_residual()

    assert failures == []
    assert record["terms"]["r_sd"] == pytest.approx(3000.0, rel=1e-6)
    assert abs(record["worst_residual"]) > 0.2
    assert record["residuals"]["0.7"] == record["worst_residual"]

    whole = {"corner": "TT", "temperature": 25.0, "nominal_supply": 0.7, "linear_drain": 0.05,
             "training_alphas": list(kit.TRAINING_ALPHAS), "card": {"name": "card.pm"},
             "intrinsic_card": {"zeroed": ["rdsw", "rdswmin"]},
             "flavours": {"L": {"v_th": case["v_th"], "limiting_device": "n", "supplies": supplies,
                                "devices": {"n": record}}}}
    text = report.markdown(whole)
    assert f"{record['worst_residual']:+.1%}" in text
    assert "V_TH/(V_GS - V_TH)" in text and "V_DD/V_TH - 1" in text


# checks at their limits

@pytest.mark.parametrize("ratio, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_threshold_check_limit(ratio, passes):
    target = 282e-9
    if passes:
        checks.check_threshold_current("L nmos", ratio * target, target)
    else:
        with pytest.raises(FitError, match="L nmos"):
            checks.check_threshold_current("L nmos", ratio * target, target)


@pytest.mark.parametrize("ratio, passes", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False)])
def test_series_check_limit(ratio, passes):
    hand = 2836.88
    if passes:
        checks.check_series_resistance("L nmos", ratio * hand, hand)
    else:
        with pytest.raises(FitError, match="L nmos"):
            checks.check_series_resistance("L nmos", ratio * hand, hand)


def test_checks_that_cannot_run_fail():
    with pytest.raises(FitError, match="cannot run"):
        checks.check_threshold_current("L nmos", 0.0, 282e-9)
    with pytest.raises(FitError, match="cannot run"):
        checks.check_series_resistance("L nmos", 3000.0, 0.0)
    with pytest.raises(FitError, match="cannot run"):
        checks.check_threshold_current("L nmos", math.nan, 282e-9)


# model card

def test_geometry_of_a_made_up_card():
    models = card.read_card(CASES / "card.pm")
    nmos = card.geometry(models["nmos_test"], 20e-9, 2, 25.0)
    assert nmos.width == pytest.approx(136e-9)
    assert nmos.l_eff == pytest.approx(22.181818e-9)
    assert nmos.rdsw_hand == pytest.approx(1102.941, rel=1e-6)
    assert nmos.rdsw_model == pytest.approx(172.541, rel=1e-5)

    pmos = card.geometry(models["pmos_test"], 20e-9, 1, 25.0)
    assert pmos.width == pytest.approx(74e-9)
    assert pmos.l_eff == pytest.approx(18e-9)
    assert pmos.rdsw_hand == pytest.approx(1348.649, rel=1e-6)


def test_intrinsic_card_zeroes_rdsw_even_where_the_card_relies_on_the_default(tmp_path):
    copy = card.intrinsic_card(CASES / "card.pm", tmp_path / "intrinsic.pm")
    models = card.read_card(copy)
    for name in ("nmos_test", "pmos_test"):
        assert models[name]["rdsw"] == 0 and models[name]["rdswmin"] == 0
    assert models["nmos_test"]["lrdsw"] == 0.5
    assert models["nmos_test"]["xl"] == 2e-9
    assert copy.read_text().count("+rdsw = 0 rdswmin = 0\n") == 2


def test_geometry_of_the_kit_card():
    models = card.read_card(kit.model_card("TT"))
    nmos = card.geometry(models["nmos_lvt"], 20e-9, 1, 25.0)
    pmos = card.geometry(models["pmos_lvt"], 20e-9, 1, 25.0)

    # 2 x 32 nm + 6.5 nm; 20 nm + XL 1 nm - 2 LINT with LINT -2 nm (n) and -2.5 nm (p)
    assert nmos.width == pytest.approx(70.5e-9)
    assert nmos.l_eff == pytest.approx(25e-9)
    assert pmos.l_eff == pytest.approx(26e-9)
    assert nmos.rdsw_hand == pytest.approx(2836.88, rel=1e-5)


# fit file

def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(FitError, match="no device fit"):
        checks.load_fit(tmp_path, "TT")


@pytest.mark.parametrize("name", ["garbled.json", "incomplete.json"])
def test_garbled_fit_file_fails(tmp_path, name):
    (tmp_path / "devices").mkdir()
    shutil.copy(CASES / name, tmp_path / "devices" / "TT.json")
    with pytest.raises(FitError, match="garbled"):
        checks.load_fit(tmp_path, "TT")


def test_fit_file_of_another_corner_fails(tmp_path):
    (tmp_path / "devices").mkdir()
    shutil.copy(CASES / "incomplete.json", tmp_path / "devices" / "SS.json")
    with pytest.raises(FitError, match="corner TT"):
        checks.load_fit(tmp_path, "SS")


def test_replay_catches_terms_that_moved():
    terms = {"r_sat": 1000.0, "r_sd": 3000.0, "r_ch1": 500.0}
    point = {"v_dd": 0.45, "i_dsat_model": i_dsat_model(terms, 0.45, 0.2)}
    whole = {"flavours": {"L": {"devices": {"n": {"terms": terms, "v_th_sat": 0.2, "points": [point]}}}}}
    checks.replay(whole)
    terms["r_ch1"] *= 1.01
    with pytest.raises(FitError, match="L nmos"):
        checks.replay(whole)


# bad input

def test_unknown_flavour_fails(tmp_path):
    with pytest.raises(kit.KitError, match="flavour X"):
        fit.command(_args(tmp_path, flavours=("L", "X")))
    assert cli.main(["--build", str(tmp_path), "fit-devices", "--flavours", "X"]) == 1


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="corner nokit"):
        fit.command(_args(tmp_path, corner="nokit"))
    assert cli.main(["--build", str(tmp_path), "fit-devices", "--corner", "nokit"]) == 1


def test_missing_model_card_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(kit.KitError, match="model card not found"):
        fit.command(_args(tmp_path))


# an old fit stays until a new one is finished

def _synthetic_fit():
    record, _, case, supplies = _large_residual()
    return {"format": fit.FORMAT, "corner": "TT", "temperature": 25.0, "nominal_supply": 0.7, "linear_drain": 0.05,
            "training_alphas": list(kit.TRAINING_ALPHAS), "card": {"name": "card.pm"},
            "intrinsic_card": {"zeroed": ["rdsw", "rdswmin"]},
            "flavours": {"L": {"v_th": case["v_th"], "limiting_device": "n", "supplies": supplies,
                               "devices": {"n": record, "p": json.loads(json.dumps(record))}}}}


def _old_fit(build):
    folder = build / "devices"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "checked.json", folder / "TT.json")
    (folder / "TT.md").write_text("# Device fit at TT\n")
    return {name: (folder / name).read_bytes() for name in ("TT.json", "TT.md")}


def _fit_files(build):
    folder = build / "devices"
    return {path.name: path.read_bytes() for path in folder.iterdir() if path.name != "cards"}


def test_missing_pdk_root_leaves_the_old_fit(tmp_path, monkeypatch, capsys):
    before = _old_fit(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert cli.main(["--build", str(tmp_path), "fit-devices"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    assert _fit_files(tmp_path) == before


def test_finished_fit_replaces_the_old(tmp_path):
    _old_fit(tmp_path)
    whole = _synthetic_fit()
    fit._write(tmp_path / "devices", "TT", whole, ["a check that failed"])
    assert sorted(_fit_files(tmp_path)) == ["TT.json", "TT.md"]
    assert checks.load_fit(tmp_path, "TT") == json.loads(json.dumps(whole))
    assert "- a check that failed" in (tmp_path / "devices" / "TT.md").read_text()


def test_fit_that_fails_its_replay_leaves_the_old(tmp_path):
    before = _old_fit(tmp_path)
    whole = _synthetic_fit()
    whole["flavours"]["L"]["devices"]["p"]["terms"]["r_ch1"] *= 1.1
    with pytest.raises(FitError, match="L pmos"):
        fit._write(tmp_path / "devices", "TT", whole)
    assert _fit_files(tmp_path) == before


def test_fit_that_stops_leaves_the_old(tmp_path, monkeypatch, capsys):
    before = _old_fit(tmp_path)

    def stopped(*args):
        raise FitError("L nmos (nmos_lvt): r_sd is negative")

    monkeypatch.setattr(fit, "fit_corner", stopped)
    assert cli.main(["--build", str(tmp_path), "fit-devices"]) == 1
    assert "r_sd is negative" in capsys.readouterr().err
    assert _fit_files(tmp_path) == before
