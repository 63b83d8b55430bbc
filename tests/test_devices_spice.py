import dataclasses
from types import SimpleNamespace

import pytest

from shallowsupply import kit
from shallowsupply.devices import card, checks, fit, sweep
from shallowsupply.spice.runner import Runner

pytestmark = pytest.mark.spice

# 100 nA x W/L_eff for nmos_lvt at TT: W = 2 x 32 + 6.5 = 70.5 nm, L_eff = 20 + 1 + 2 x 2 = 25 nm
L_NMOS_TARGET = 282.0e-9

# RDSW of 200 Ohm um over W = 0.0705 um
L_NMOS_RDSW_OVER_W = 2836.9


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("fit")


@pytest.fixture(scope="module")
def lvt(build):
    found, failures = fit.fit_corner("TT", ["L"], build, jobs=2)
    return found["flavours"]["L"], failures


def test_threshold_run_gives_the_hand_target(lvt):
    record, _ = lvt
    current = record["devices"]["n"]["checks"]["threshold"]["current"]
    assert abs(current / L_NMOS_TARGET - 1.0) <= 0.02


@pytest.mark.xfail(strict=True, reason="listed miss: R_sd is 1.95 times RDSW/W for the L nmos, see own:devices in signoff/pending")
def test_series_resistance_against_rdsw_over_w(lvt):
    record, _ = lvt
    ratio = record["devices"]["n"]["terms"]["r_sd"] / L_NMOS_RDSW_OVER_W
    assert 1 / 1.5 <= ratio <= 1.5


def test_linear_threshold_lies_above_saturation(lvt):
    record, _ = lvt
    for device in record["devices"].values():
        assert device["v_th_lin"] > device["v_th_sat"] > 0.1


def test_hand_target_would_catch_a_doubled_l_eff(build):
    source, osdi = kit.model_card("TT"), kit.osdi()
    found = card.geometry(card.read_card(source)["nmos_lvt"], 20e-9, 1, 25.0)
    device = sweep.Device("L", "n", dataclasses.replace(found, l_eff=2 * found.l_eff))
    runner = Runner(build / "doubled", workers=1, progress=False)

    thresholds = fit.measure_thresholds(runner, {("L", "n"): device}, source, (source, osdi), "TT")
    job = sweep.threshold_job(device, source, (source, osdi), "TT", thresholds["L", "n"][0])
    current = runner.run_all([job])[0]["ids"]
    assert abs(current / L_NMOS_TARGET - 1.0) > 0.4


def test_fit_devices_writes_a_fit_that_loads(build):
    fit.command(SimpleNamespace(flavours=["L"], corner="TT", build=str(build), jobs=2))
    loaded = checks.load_fit(build, "TT")
    assert set(loaded["flavours"]) == {"L"}
    assert (build / "devices" / "TT.md").is_file()
