import numpy as np

from . import ScaleError, fit, model

SHARES = ("tau_pd1", "tau_rsat", "tau_rsd", "tau_rch")
# relative change of a term in its central difference. At 5% the integration's own noise shows (its time
# grid follows the current), and at 40% the curvature moves a share by 3%; at 20% both stay under 1%
STEP = 0.2


def device_terms(record):
    """The pulling network's terms: one fin's R_sat, R_sd and R_ch1 from the device fit times the network's units."""
    return {name: record["units"] * record["device_terms"][name] for name in ("r_sat", "r_sd", "r_ch1")}


def arc_model(record, header, terms):
    """The arc model of record with the pulling terms given, the arc's fitted C_int and its opposing network."""
    return fit.arc_model(dict(record, r_sat=terms["r_sat"]),
                         {"r_sd": terms["r_sd"], "r_ch1": terms["r_ch1"], "c_int": record["terms"]["c_int"]}, header)


def taus(record, header, vdd, slew, load):
    """tau_pd1, tau_Rsat, tau_Rsd and tau_Rch (s) of one arc and edge at slews (s) and loads (F), equations 10 and 11.

    The delay that a term sets is its elasticity R dD/dR in the arc model. In the closed form of equation 9
    that is (C_L/2) R V_DD/(V_GS - V_TH), which equation 10 splits by V_DD = V_TH + (V_GS - V_TH): the
    V_TH/V_DD part of every term is tau_pd1 and the rest is the term's own tau. R_sat and R_sd enter the
    model only as their sum, so they share that sum's delay in proportion. The input edge's time to reach
    V_TH depends on no term and is not shared out."""
    v_th = record["v_th"]
    if not vdd > v_th:
        raise ScaleError(f"the delay split needs V_DD above the pulling device's V_TH ({vdd:g} V, {v_th:g} V)")
    base = device_terms(record)

    def change(names):
        delays = [model.evaluate(arc_model(record, header, {name: value * (factor if name in names else 1.0)
                                                               for name, value in base.items()}), vdd, slew, load)[0]
                  for factor in (1 + STEP, 1 - STEP)]
        return (delays[0] - delays[1]) / (2 * STEP)

    series, channel = change(("r_sat", "r_sd")), change(("r_ch1",))
    if np.any(series <= 0) or np.any(channel <= 0):
        raise ScaleError("the arc model's delay does not grow with the pulling network's terms, so they have no share")
    resistive = series + channel
    own = (vdd - v_th) / vdd
    sat = base["r_sat"] / (base["r_sat"] + base["r_sd"])
    return {"tau_pd1": v_th / vdd * resistive, "tau_rsat": own * sat * series, "tau_rsd": own * (1 - sat) * series,
            "tau_rch": own * channel}


def shares(record, header, vdd, slew, load):
    """Each tau's share of their sum, averaged over the points given."""
    found = taus(record, header, vdd, slew, load)
    whole = sum(found.values())
    return {name: float(np.mean(found[name] / whole)) for name in SHARES}


def reference(record, supplies, stretch):
    """The points of the arc fit, moved to a supply: the middle slew of the base grid times the supply's
    stretch, and every load of the base grid (s, F)."""
    points = np.asarray(record["recorded"], float)
    first = points[points[:, 0] == points[0, 0]]
    found = [supply for supply in supplies if abs(supply["vdd"] - points[0, 0]) < 1e-9]
    if not found:
        raise ScaleError(f"the arc fit's points at {points[0, 0]:g} V are at no supply of the anchors")
    return first[0, 1] / found[0]["stretch"] * stretch, first[:, 2]


def cell(records, header, supplies, vdd, stretch):
    """A cell's split at vdd: each arc and edge's shares at the middle slew of the base grid stretched to
    the supply and every load, averaged over loads, arcs and edges."""
    found = []
    for record in records:
        slew, loads = reference(record, supplies, stretch)
        found.append(shares(record, header, vdd, slew, loads))
    return {name: float(np.mean([each[name] for each in found])) for name in SHARES}
