import numpy as np
import pytest

from shallowsupply import kit
from shallowsupply.cells import logic, measure, waveform
from shallowsupply.devices import card
from shallowsupply.scaling import ScaleError, model, split
from shallowsupply.spice import netlist, runner

HEADER = {"derate": 1.0, "lower": 0.1, "upper": 0.9, "delay": 0.5, "flavour": "L", "corner": "TT"}

# one fin of the L devices at TT, from build/devices/TT.json of the CI run (V_TH in saturation, the fitted terms)
V_TH_N, V_TH_P = 0.20832, 0.20245
N_TERMS = {"r_sat": 2885.8, "r_sd": 5543.0, "r_ch1": 2158.6}
P_TERMS = {"r_sat": 2914.0, "r_sd": 5448.9, "r_ch1": 3658.8}

# INVx1 L, A to Y with the output falling: one 3-fin nmos pulls down against one 3-fin pmos. The arc fit of
# the CI run held its R_sd at zero, with R_ch1 1,058 Ohm and C_int 0.570 fF; the split takes only C_int from it
STAGE = {"units": 1 / 3, "v_th": V_TH_N, "device_terms": N_TERMS, "oppose_v_th": V_TH_P,
         "oppose_terms": {name: value / 3 for name, value in P_TERMS.items()}}
INVERTER_FALL = dict(STAGE, r_sat=N_TERMS["r_sat"] / 3, terms={"r_sd": 0.0, "r_ch1": 1058.0, "c_int": 0.570},
                     states=[{"state": [], "stages": [STAGE], "inner": None}])

# alpha 0.4: V_DD = 0.20832 x 1.4 = 0.292 V; the base grid's smallest slew, 5 ps, times the stretch of 8.644
# that the device fit's currents give at 0.292 V, and its load of 2.88 fF
VDD, SLEW, LOAD = 0.292, 5 * 8.644e-12, 2.88e-15


def test_inverter_fall_shares_by_hand():
    shares = split.shares(INVERTER_FALL, HEADER, VDD, SLEW, LOAD)

    # equations 10 and 11 with the terms of one fin (the network's units cancel): V_GS - V_TH = 0.292 - 0.2083
    # = 0.0837 V, R_ch1/(V_GS - V_TH) = 2158.6/0.0837 = 25,795 Ohm, R_TOT = 2885.8 + 5543.0 + 25,795 = 34,224 Ohm;
    # tau_pd1 = V_TH/V_DD = 0.7134 and each tau_R is (0.0837/0.292) R/R_TOT. The model's smoothed drive
    # (88 mV for 84) and the 43 ps ramp move these by under 3%
    by_hand = {"tau_pd1": 0.7134, "tau_rsat": 0.0242, "tau_rsd": 0.0464, "tau_rch": 0.2160}
    for name, value in by_hand.items():
        assert shares[name] == pytest.approx(value, rel=0.05), name
    assert sum(shares.values()) == pytest.approx(1.0)


def test_taus_add_up_to_the_resistive_delay():
    # at a step, the delay is all resistive: the taus must add up to the model's delay
    taus = split.taus(INVERTER_FALL, HEADER, VDD, 1e-15, LOAD)
    delay, _ = model.evaluate(split.arc_model(INVERTER_FALL, HEADER, split.device_terms(INVERTER_FALL)), VDD, 1e-15, LOAD)
    assert sum(taus.values()) == pytest.approx(float(delay), rel=2e-3)


def test_a_slow_ramp_moves_delay_to_the_channel():
    fast = split.shares(INVERTER_FALL, HEADER, VDD, SLEW, LOAD)
    slow = split.shares(INVERTER_FALL, HEADER, VDD, 64 * SLEW, LOAD)
    assert slow["tau_rch"] > 1.1 * fast["tau_rch"]
    assert slow["tau_pd1"] == pytest.approx(fast["tau_pd1"])
    assert slow["tau_rsd"] / slow["tau_rsat"] == pytest.approx(N_TERMS["r_sd"] / N_TERMS["r_sat"], rel=1e-6)


def test_reference_moves_the_arc_fit_slew_to_the_supply():
    record = dict(INVERTER_FALL, recorded=[[0.312, 80e-12 * 4.0, load, 1e-11] for load in (1e-15, 2e-15)]
                  + [[0.354, 80e-12 * 3.0, load, 1e-11] for load in (1e-15, 2e-15)])
    supplies = [{"vdd": 0.312, "stretch": 4.0}, {"vdd": 0.354, "stretch": 3.0}]
    slew, loads = split.reference(record, supplies, 8.644)
    assert slew == pytest.approx(80e-12 * 8.644)
    assert list(loads) == [1e-15, 2e-15]


def test_split_below_threshold_fails():
    with pytest.raises(ScaleError, match="V_DD above the pulling device's V_TH"):
        split.taus(INVERTER_FALL, HEADER, 0.2, SLEW, LOAD)


def _arc_runs(build, cards, vdd, slew_ps, load_ff):
    spice = netlist.cell("L", "INVx1")
    path = netlist.write(spice, build).resolve()
    arc = logic.Arc("A", "Y", "negative_unate", ((),))
    jobs = []
    for model_card in cards:
        setup = measure.Setup(model=str(model_card), netlist=str(path), inputs=(model_card, kit.osdi(), path),
                              vdd=vdd, temp=25.0, thresholds=measure.Thresholds(), shape=waveform.shape_for("L", vdd))
        stop = measure.START + measure.ramp_time(setup, slew_ps * 1e-12) + 3e-9
        jobs.append(measure.arc_job(setup, spice, arc, 0, "rise", [slew_ps], [load_ff], [2e-12], [stop]))
    results = runner.Runner(build, 2, progress=False).run_all(jobs)
    return [measure.unpack(result, [slew_ps], [load_ff])[(slew_ps, load_ff)][0] * 1e-12 for result in results]


@pytest.mark.spice
def test_series_drop_against_the_intrinsic_card(tmp_path):
    source = kit.model_card("TT")
    intrinsic = card.intrinsic_card(source, tmp_path / "cards" / "7nm_TT_intrinsic.pm")
    full, bare = _arc_runs(tmp_path, (source, intrinsic), VDD, SLEW * 1e12, LOAD * 1e15)
    simulated = full - bare

    terms = split.device_terms(INVERTER_FALL)
    with_sd, _ = model.evaluate(split.arc_model(INVERTER_FALL, HEADER, terms), VDD, SLEW, LOAD)
    without_sd, _ = model.evaluate(split.arc_model(INVERTER_FALL, HEADER, dict(terms, r_sd=0.0)), VDD, SLEW, LOAD)
    predicted = float(with_sd - without_sd)
    tau_rsd = float(split.taus(INVERTER_FALL, HEADER, VDD, SLEW, LOAD)["tau_rsd"])

    # R_sd is the mean over the training alphas of the gap between the two cards' R_TOT, while at 0.292 V the
    # gap is 6,941 Ohm (7,731 at 0.271 V and 6,189 at 0.312 V, interpolated), so the runs should drop
    # 6,941/5,543 = 1.25 times what the model does; a factor of 2 either way, or the drop taken for tau_Rsd
    # (a third of it, DR15), falls outside the root 2 allowed
    ratio = simulated / predicted
    print(f"INVx1 L A fall at {VDD} V, slew {SLEW * 1e12:.1f} ps, load {LOAD * 1e15:g} fF: delay {full * 1e12:.2f} ps "
          f"on the card, {bare * 1e12:.2f} ps with RDSW and RDSWMIN at zero, drop {simulated * 1e12:.2f} ps; arc model drop "
          f"without R_sd {predicted * 1e12:.2f} ps (runs/model {ratio:.2f}, expected 1.25), tau_Rsd {tau_rsd * 1e12:.2f} ps "
          f"(model drop/tau_Rsd {predicted / tau_rsd:.2f}, V_DD/(V_DD - V_TH) = {VDD / (VDD - V_TH_N):.2f})")
    assert simulated > 0
    assert 1.25 / np.sqrt(2) < ratio < 1.25 * np.sqrt(2)
