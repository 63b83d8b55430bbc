NAMES = {"n": "nmos", "p": "pmos"}


def markdown(fit, failures=()):
    alphas = fit["training_alphas"]
    lines = [f"# Device fit at {fit['corner']}", ""]
    if failures:
        lines += ["## Failed checks", "", "These checks failed. The fit is written, and each failure must stand in the pending list.", ""]
        lines += [f"- {failure}" for failure in failures]
        lines += [""]
    lines += [
        f"Devices have one fin and L = 20 nm and are simulated at {fit['temperature']:g} C from {fit['card']['name']}. "
        f"V_TH is the gate voltage at which |I_DS| = 100 nA x W/L_eff, at |V_DS| = {fit['nominal_supply']:g} V "
        f"(saturation) and at {fit['linear_drain'] * 1e3:g} mV (linear). "
        "R_TOT = (V_DD - V_TH)/I_Dsat with V_GS = V_DS = V_DD and V_TH of the device itself. "
        f"The intrinsic card sets {', '.join(name.upper() for name in fit['intrinsic_card']['zeroed'])} to zero. "
        "R_sat and R_ch1 are the least-squares fit of the intrinsic R_TOT against 1/(V_GS - V_TH) over the "
        "training alphas, and R_sd is the mean difference between the two cards there.",
        "",
        "Alpha sets the supply as V_DD = V_TH(1 + alpha), so alpha = V_DD/V_TH - 1. Equation 10 of the paper needs "
        "V_TH/(V_GS - V_TH), its reciprocal: the training alphas "
        + ", ".join(f"{alpha:g}" for alpha in alphas) + " read there as "
        + ", ".join(f"{1.0 / alpha:.3g}" for alpha in alphas) + ".",
        "",
        "The residual is (model - measured)/measured of R_TOT. It is reported and does not stop the fit. "
        "The nominal row is outside the fit.",
    ]

    for flavour, record in fit["flavours"].items():
        lines += ["", f"## Flavour {flavour}", "",
                  f"V_TH of the flavour is {record['v_th']:.4f} V, set by the {NAMES[record['limiting_device']]}.", "",
                  "| alpha | V_DD (V) |", "|---|---|"]
        lines += [f"| {_alpha(supply)} | {supply['v_dd']:.3f} |" for supply in record["supplies"]]
        for polarity, device in record["devices"].items():
            lines += _device(flavour, polarity, device)
    return "\n".join(lines) + "\n"


def _ratio(value):
    return "undefined" if value is None else f"{value:.3f}"


def _alpha(supply):
    return f"{supply['alpha']:g}" if supply["training"] else f"{supply['alpha']:.3f} (nominal)"


def _device(flavour, polarity, device):
    terms = device["terms"]
    threshold = device["checks"]["threshold"]
    series = device["checks"]["series"]
    lines = [
        "", f"### {flavour} {NAMES[polarity]} ({device['model']})", "",
        f"W is {device['width'] * 1e9:.1f} nm and L_eff {device['l_eff'] * 1e9:.2f} nm, so the V_TH current is "
        f"{device['target_current'] * 1e9:.2f} nA. V_TH is {device['v_th_sat']:.4f} V in saturation and "
        f"{device['v_th_lin']:.4f} V in the linear region.",
        "",
        f"R_sat = {terms['r_sat']:.0f} Ohm, R_sd = {terms['r_sd']:.0f} Ohm and R_ch1 = {terms['r_ch1']:.1f} Ohm V. "
        f"The worst training residual is {device['worst_residual']:+.1%}.",
        "",
        f"Checks: the second run at V_TH gives {threshold['current'] * 1e9:.2f} nA ({threshold['error']:+.2%}, "
        f"limit {threshold['limit']:.0%}), and R_sd is {_ratio(series['ratio'])} times RDSW/W = {series['hand']:.0f} Ohm "
        f"(limit a factor of {series['limit']:g}). RDSW + RDSWMIN is {series['rdsw']:.1f} Ohm um, and the model's "
        f"binned RDSW_i with RDSWMIN is {series['rdsw_model']:.1f} Ohm um.",
        "",
        "| alpha | V_DD (V) | V_GS - V_TH (V) | I_Dsat (uA) | intrinsic I_Dsat (uA) | R_TOT (kOhm) "
        "| intrinsic R_TOT (kOhm) | model R_TOT (kOhm) | residual |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for point in device["points"]:
        lines.append(
            f"| {_alpha(point)} | {point['v_dd']:.3f} | {point['overdrive']:.4f} | {point['i_dsat'] * 1e6:.3f} "
            f"| {point['i_dsat_intrinsic'] * 1e6:.3f} | {point['r_tot'] / 1e3:.3f} | {point['r_tot_intrinsic'] / 1e3:.3f} "
            f"| {point['r_tot_model'] / 1e3:.3f} | {point['residual']:+.2%} |")
    return lines
