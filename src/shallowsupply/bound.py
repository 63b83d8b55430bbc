import numpy as np

# the specification's bound on a scaled entry against a direct run: 5% of the run or 2 ps
SHARE = 0.05
FLOOR_PS = 2.0


def of(simulated_ps):
    return np.maximum(SHARE * np.abs(np.asarray(simulated_ps, float)), FLOOR_PS)
