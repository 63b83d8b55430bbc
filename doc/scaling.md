# Scaling to a low supply

The scaled library at V_DD = V_TH(1 + alpha) is built from direct ngspice runs at the training supplies, carried to the new supply by an arc model in the form of Kang, Park and Min (V_GS - V_TH scaling for low power CMOS circuit, section II). The model carries only the step between neighbouring training supplies, and the measured tables carry the shape. No run at alpha 0.4 or 0.85 reaches a fit, a rule choice or a table.

## Supplies

V_TH of a flavour is the larger of its nmos and pmos thresholds from `fit-devices`. V_DD is rounded to the millivolt. For flavour L at TT (V_TH 0.2083 V) the supplies are as follows.

| alpha | use | V_DD (V) |
|---|---|---|
| 0.3, 0.5, 0.7, 1.0, 1.3 | training: anchors, arc fit, rule choice | 0.271, 0.312, 0.354, 0.417, 0.479 |
| 2.36 | nominal, the base library | 0.7 |
| 0.4 | validation in CI | 0.292 |
| 0.85 | validation in the release | 0.385 |

## Arc model

Each arc and output edge is a linear input ramp into the pulling network, the devices that join the output to the rail it moves toward under the arc's side state. The network's resistance in one-fin units comes from the netlist, so a stack of three 3-fin devices is 1.0 and an inverter's 3-fin device is 1/3. Its saturated current is the gate drive over R_TOT(drive) = R_sat + R_sd + R_ch1/drive, evaluated by the one R_TOT function that the device fit also uses. R_sat is one fin's R_sat from the device fit times the network's units. R_sd and R_ch1 are fitted per arc. The drive is smoothed over 40 mV around V_TH so that the device conducts near its threshold current there. The current falls in the linear region as V_DS drops below the drive. While the input lies between the two thresholds, the opposing network's current is subtracted. The output node carries the load plus an intrinsic C_int. The model is integrated in 400 steps, and gives the delay at the library's 50% points and the 10 to 90% transition.

C_int comes from the base table's delay against load at the smallest slew, less the intercept that the model shows there with no intrinsic load, so that the ramp is not counted as load. R_sd and R_ch1 are fitted by least squares in log delay at the middle slew of each training supply and every load. A term that the free fit puts below zero is held at zero, the other is refitted, and `check-arcs` lists the arc.

## Anchors and entries

At each training supply every arc, side state and edge is run at every slew and load of the base grid, with the slews stretched by the ratio of V_DD/I_Dsat (nmos plus pmos, by the device fit) to its nominal value. Each table entry keeps the slowest side state.

An entry at the new supply is the arc model there plus a correction taken from the anchors. The correction is the anchor's miss of the model, either as a difference divided by that supply's stretch (shift) or as a ratio of remainders after the ramp offset (V_TH/V_DD - 1/2) s/0.8 is removed (ratio). It is interpolated in log slew, on the slew axis divided by the stretch, and linearly in load. It is taken from the nearest training supply (nearest) or from the two that bracket the new one, weighted by distance in alpha (blend).

Of these four rules, `fit-arcs` keeps the one with the lowest worst error when each inner training alpha (0.5, 0.7, 1.0) is left out in turn, the arc fit is repeated without it, and its anchors are predicted from the others. The error is counted as a share of the bound, 5% or 2 ps whichever is larger. The choice is written into the arc fit before the scaled library exists.

| rule | worst leave-one-out error, INVx1, NAND2xp33 and NAND3xp33 L (share of the bound) |
|---|---|
| ratio-nearest | 5.1 |
| ratio-blend | 3066 |
| shift-nearest | 1.8 |
| shift-blend | 0.79 |

These figures come from the `fit-arcs` run of CI on commit 4ae8c2d. The ratio rules blow up where the remainder after the ramp offset comes near zero, at large slews near threshold.

The scaled index_1 is the base index_1 times the stretch, and index_2 keeps the base loads. Where bilinear interpolation of the predicted table misses the predicted value at an interval midpoint by more than 2.5% or 1 ps, the midpoint joins the index, at most three an axis. Pin capacitance is interpolated in alpha between charge runs at the training supplies. Power groups are left out, because the model does not predict them.

## Checks

| check | what | bound |
|---|---|---|
| fit check in `scale` | the cached device fit gives its recorded I_Dsat, and the cached arc fit its recorded delays, through the shared R_TOT function | 0.1% |
| `spread --vs-spice` | every grid entry and every interval midpoint against direct runs at the new supply | 5% or 2 ps |
| `signoff run signoff/low_L.toml` | arcs on and between grid points, liberty, logic, the R_ch fault | signoff's own |
| `corners --check` | the committed corner vdd against the fresh fit | 1 mV |

An arc and edge that misses in `spread` is left out of the library, its cell gets `dont_use`, and it must stand in `signoff/pending` with its worst error. If INVx1 or NAND2xp33 misses, the whole corner is left out.

## Results

At alpha 0.4 for flavour L, all 12 arcs and edges of INVx1, NAND2xp33 and NAND3xp33 were kept, over 2016 grid entries and 5192 midpoints. The worst errors were -2.7% in delay and +3.5% in transition, both between grid points. These come from the `spread` run of CI on commit 4ae8c2d, whose report, Validation of L at alpha 0.40, is kept in `doc/`.
