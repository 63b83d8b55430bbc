import math
from pathlib import Path

from .. import files
from . import FitError
from .model import TERMS, i_dsat_model

THRESHOLD_LIMIT = 0.02
SERIES_FACTOR = 1.5
REPLAY_LIMIT = 1e-3


def check_threshold_current(label, current, target, limit=THRESHOLD_LIMIT):
    if not (current > 0 and target > 0):
        raise FitError(f"{label}: V_TH check cannot run (current {current}, target {target})")
    error = current / target - 1.0
    if abs(error) > limit:
        raise FitError(f"{label}: at the extracted V_TH the second run gives {current * 1e9:.4g} nA, "
                       f"{error:+.2%} from 100 nA x W/L_eff = {target * 1e9:.4g} nA (limit {limit:.0%})")
    return error


def check_series_resistance(label, r_sd, hand, factor=SERIES_FACTOR):
    if not (r_sd > 0 and hand > 0):
        raise FitError(f"{label}: R_sd check cannot run (R_sd {r_sd}, RDSW/W {hand})")
    ratio = r_sd / hand
    if ratio > factor or ratio < 1.0 / factor:
        raise FitError(f"{label}: R_sd {r_sd:.0f} Ohm is {ratio:.3f} times RDSW/W = {hand:.0f} Ohm "
                       f"(limit a factor of {factor})")
    return ratio


def replay(fit, limit=REPLAY_LIMIT):
    for flavour, record in fit["flavours"].items():
        for polarity, device in record["devices"].items():
            for point in device["points"]:
                current = i_dsat_model(device["terms"], point["v_dd"], device["v_th_sat"])
                recorded = point["i_dsat_model"]
                if not abs(current / recorded - 1.0) <= limit:
                    raise FitError(f"{flavour} {polarity}mos: the fitted terms give I_Dsat {current:.6g} A at "
                                   f"{point['v_dd']} V where the fit recorded {recorded:.6g} A")


def path(build, corner):
    return Path(build) / "devices" / f"{corner}.json"


def load_fit(build, corner):
    return files.read_json(path(build, corner), FitError, f"device fit for {corner}",
                           f"run shallowsupply fit-devices --corner {corner}", lambda fit: _validate(fit, corner))


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a number")


def _validate(fit, corner):
    if fit["corner"] != corner:
        raise ValueError(f"it holds corner {fit['corner']}")
    if not fit["flavours"]:
        raise ValueError("it holds no flavour")
    for flavour, record in fit["flavours"].items():
        _number(record["v_th"], f"{flavour} v_th")
        for supply in record["supplies"]:
            _number(supply["v_dd"], f"{flavour} v_dd")
        for polarity in ("n", "p"):
            device = record["devices"][polarity]
            name = f"{flavour} {polarity}mos"
            for key in ("width", "l_eff", "target_current", "v_th_sat", "v_th_lin"):
                _number(device[key], f"{name} {key}")
            for term in TERMS:
                _number(device["terms"][term], f"{name} {term}")
            for point in device["points"]:
                for key in ("v_dd", "overdrive", "i_dsat", "i_dsat_intrinsic", "i_dsat_model", "residual"):
                    _number(point[key], f"{name} {key}")
            threshold, series = device["checks"]["threshold"], device["checks"]["series"]
            for key in ("current", "target", "error", "limit"):
                _number(threshold[key], f"{name} threshold check {key}")
            for key in ("r_sd", "hand", "limit"):
                _number(series[key], f"{name} series check {key}")
            if series["ratio"] is not None:
                _number(series["ratio"], f"{name} series check ratio")


def command(args):
    from .. import pending

    fit = load_fit(args.build, args.corner)
    items = {}
    for flavour, record in fit["flavours"].items():
        for polarity, device in record["devices"].items():
            threshold, series = device["checks"]["threshold"], device["checks"]["series"]
            items[f"{args.corner}/{flavour}/{polarity}mos/threshold_current"] = (
                threshold["failure"] is None,
                f"{threshold['current'] * 1e9:.4g} nA against {threshold['target'] * 1e9:.4g} nA "
                f"({threshold['error']:+.3%}, limit {threshold['limit']:.0%})")
            items[f"{args.corner}/{flavour}/{polarity}mos/series_resistance"] = (
                series["failure"] is None,
                series["failure"] if series["ratio"] is None else
                f"R_sd {series['r_sd']:.0f} Ohm is {series['ratio']:.3f} times RDSW/W = {series['hand']:.0f} Ohm "
                f"(limit a factor of {series['limit']})")
    return pending.judge("devices", items)
