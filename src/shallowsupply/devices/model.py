TERMS = ("r_sat", "r_sd", "r_ch1")


def r_tot(terms, v_gs, v_th):
    return terms["r_sat"] + terms["r_sd"] + terms["r_ch1"] / (v_gs - v_th)


def i_dsat_model(terms, v_dd, v_th):
    return (v_dd - v_th) / r_tot(terms, v_dd, v_th)
