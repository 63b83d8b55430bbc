import math

import numpy as np

from . import FitError
from .model import TERMS, r_tot


def threshold(gates, currents, target, label):
    if currents[0] >= target:
        raise FitError(f"{label}: |I_DS| is {currents[0]:.4g} A at V_GS = 0, above the V_TH current {target:.4g} A")
    for k in range(1, len(currents)):
        if currents[k] >= target:
            low, high = currents[k - 1], currents[k]
            if low <= 0:
                raise FitError(f"{label}: no current below the V_TH crossing at {gates[k - 1]:.3f} V")

            # log current is close to linear in V_GS below threshold, so interpolate there
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return gates[k - 1] + share * (gates[k] - gates[k - 1])
    raise FitError(f"{label}: |I_DS| never reaches the V_TH current {target:.4g} A up to {gates[-1]:.3f} V")


def flavour_threshold(v_th_n, v_th_p):
    return max(abs(v_th_n), abs(v_th_p))


def supplies(v_th, alphas, nominal):
    found = [{"alpha": alpha, "v_dd": round(v_th * (1.0 + alpha), 3), "training": True} for alpha in alphas]
    found.append({"alpha": nominal / v_th - 1.0, "v_dd": nominal, "training": False})
    return found


def fit_terms(label, overdrives, r_total, r_intrinsic):
    overdrives, r_total, r_intrinsic = (np.asarray(values, dtype=float) for values in (overdrives, r_total, r_intrinsic))
    if len(overdrives) < 3:
        raise FitError(f"{label}: {len(overdrives)} training points are too few for a fit")
    if np.any(overdrives <= 0):
        raise FitError(f"{label}: V_GS - V_TH is not positive at every training supply")

    # intrinsic device: R_sat + R_ch1 x with x = 1/(V_GS - V_TH)
    design = np.column_stack([np.ones_like(overdrives), 1.0 / overdrives])
    (r_sat, r_ch1), *_ = np.linalg.lstsq(design, r_intrinsic, rcond=None)
    terms = {"r_sat": float(r_sat), "r_sd": float(np.mean(r_total - r_intrinsic)), "r_ch1": float(r_ch1)}

    for name in TERMS:
        if not math.isfinite(terms[name]):
            raise FitError(f"{label}: {name} is not a number")
        if terms[name] < 0:
            raise FitError(f"{label}: {name} is negative ({terms[name]:.4g})")
    return terms


def residual(terms, v_gs, v_th, measured):
    return float((r_tot(terms, v_gs, v_th) - measured) / measured)
