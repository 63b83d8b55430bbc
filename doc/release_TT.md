# Release run at tt

`make release` on commit 3b200e3d1681 characterised every cell of the specification in R, L and SL, merged them, and ran `signoff run signoff/release.toml` at tt (0.7 V, 25 C), whose verdict was PASS. This report was written from the run's outputs by `python -m shallowsupply.release` of commit 2a5dbb5c8fbf.

| kit median error (%) | tt |
|---|---|
| R | 2.68 |
| L | 2.15 |
| SL | 2.13 |
| all cells, from signoff | 2.29 |

| cell | arcs items passed | largest miss against ngspice (%) |
|---|---|---|
| AOI22xp5_ASAP7_75t_L | 36 of 36 | 1.25 |
| AOI22xp5_ASAP7_75t_R | 36 of 36 | 1.95 |
| AOI22xp5_ASAP7_75t_SL | 36 of 36 | 1.36 |
| BUFx8_ASAP7_75t_L | 9 of 9 | 0.30 |
| BUFx8_ASAP7_75t_R | 9 of 9 | 0.43 |
| BUFx8_ASAP7_75t_SL | 9 of 9 | 0.53 |
| INVx1_ASAP7_75t_L | 9 of 9 | 2.45 |
| INVx1_ASAP7_75t_R | 9 of 9 | 0.66 |
| INVx1_ASAP7_75t_SL | 9 of 9 | 0.86 |
| MAJIxp5_ASAP7_75t_L | 27 of 27 | 1.57 |
| MAJIxp5_ASAP7_75t_R | 27 of 27 | 1.65 |
| MAJIxp5_ASAP7_75t_SL | 27 of 27 | 2.57 |
| NAND2xp33_ASAP7_75t_L | 18 of 18 | 1.51 |
| NAND2xp33_ASAP7_75t_R | 18 of 18 | 1.17 |
| NAND2xp33_ASAP7_75t_SL | 18 of 18 | 0.95 |
| NAND3xp33_ASAP7_75t_L | 27 of 27 | 2.15 |
| NAND3xp33_ASAP7_75t_R | 27 of 27 | 3.62 |
| NAND3xp33_ASAP7_75t_SL | 27 of 27 | 3.80 |
| OAI211xp5_ASAP7_75t_L | 36 of 36 | 1.66 |
| OAI211xp5_ASAP7_75t_R | 36 of 36 | 1.24 |
| OAI211xp5_ASAP7_75t_SL | 36 of 36 | 1.74 |
| XNOR2xp5_ASAP7_75t_L | 34 of 34 | 1.59 |
| XNOR2xp5_ASAP7_75t_R | 34 of 34 | 1.10 |
| XNOR2xp5_ASAP7_75t_SL | 34 of 34 | 0.95 |

## R at alpha 0.4 (0.387 V)

`shallowsupply scale` wrote `release/low/R/a0.40`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_R_a0p40.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 8 of 8 | -2.0 | +2.5 | 0.50 |
| BUFx8_ASAP7_75t_R | 2 of 2 | -1.3 | +3.1 | 0.45 |
| INVx1_ASAP7_75t_R | 2 of 2 | -1.6 | +2.7 | 0.46 |
| MAJIxp5_ASAP7_75t_R | 6 of 6 | -2.0 | +3.3 | 0.47 |
| NAND2xp33_ASAP7_75t_R | 4 of 4 | -1.4 | +2.8 | 0.45 |
| NAND3xp33_ASAP7_75t_R | 6 of 6 | -1.7 | -2.6 | 0.75 |
| OAI211xp5_ASAP7_75t_R | 8 of 8 | -1.9 | +2.6 | 0.67 |
| XNOR2xp5_ASAP7_75t_R | 8 of 8 | -1.8 | +1.7 | 0.51 |

## R at alpha 0.85 (0.512 V)

`shallowsupply scale` wrote `release/low/R/a0.85`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_R_a0p85.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | 8 of 8 | -2.1 | +2.0 | 0.50 |
| BUFx8_ASAP7_75t_R | 2 of 2 | -1.5 | +2.3 | 0.45 |
| INVx1_ASAP7_75t_R | 2 of 2 | -2.2 | +2.3 | 0.46 |
| MAJIxp5_ASAP7_75t_R | 6 of 6 | -2.1 | +2.6 | 0.47 |
| NAND2xp33_ASAP7_75t_R | 4 of 4 | -1.8 | +2.2 | 0.45 |
| NAND3xp33_ASAP7_75t_R | 6 of 6 | -2.1 | -2.6 | 0.75 |
| OAI211xp5_ASAP7_75t_R | 8 of 8 | -2.0 | +2.0 | 0.67 |
| XNOR2xp5_ASAP7_75t_R | 8 of 8 | -2.0 | +2.1 | 0.51 |

## L at alpha 0.4 (0.292 V)

`shallowsupply scale` wrote `release/low/L/a0.40`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_L_a0p40.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 8 of 8 | -2.8 | +2.8 | 0.46 |
| BUFx8_ASAP7_75t_L | 2 of 2 | -1.3 | +3.5 | 0.45 |
| INVx1_ASAP7_75t_L | 2 of 2 | -2.5 | +3.6 | 0.45 |
| MAJIxp5_ASAP7_75t_L | 6 of 6 | -2.7 | +3.8 | 0.50 |
| NAND2xp33_ASAP7_75t_L | 4 of 4 | -2.3 | +3.1 | 0.41 |
| NAND3xp33_ASAP7_75t_L | 6 of 6 | -2.9 | +3.1 | 0.62 |
| OAI211xp5_ASAP7_75t_L | 8 of 8 | -2.8 | +2.6 | 0.51 |
| XNOR2xp5_ASAP7_75t_L | 8 of 8 | -2.6 | +2.4 | 0.55 |

## L at alpha 0.85 (0.385 V)

`shallowsupply scale` wrote `release/low/L/a0.85`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_L_a0p85.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 8 of 8 | -2.5 | -2.4 | 0.46 |
| BUFx8_ASAP7_75t_L | 2 of 2 | -1.4 | +2.9 | 0.45 |
| INVx1_ASAP7_75t_L | 2 of 2 | -2.5 | +2.5 | 0.45 |
| MAJIxp5_ASAP7_75t_L | 6 of 6 | -2.4 | +2.6 | 0.50 |
| NAND2xp33_ASAP7_75t_L | 4 of 4 | -2.3 | +2.5 | 0.41 |
| NAND3xp33_ASAP7_75t_L | 6 of 6 | -2.6 | +2.3 | 0.62 |
| OAI211xp5_ASAP7_75t_L | 8 of 8 | -2.6 | -2.4 | 0.51 |
| XNOR2xp5_ASAP7_75t_L | 8 of 8 | -2.3 | +2.4 | 0.55 |

## SL at alpha 0.4 (0.204 V)

`shallowsupply scale` wrote `release/low/SL/a0.40`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_SL_a0p40.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | 8 of 8 | -3.2 | +2.8 | 0.36 |
| BUFx8_ASAP7_75t_SL | 2 of 2 | -1.5 | +4.1 | 0.54 |
| INVx1_ASAP7_75t_SL | 2 of 2 | -2.6 | +3.3 | 0.39 |
| MAJIxp5_ASAP7_75t_SL | 6 of 6 | -3.2 | +3.0 | 0.41 |
| NAND2xp33_ASAP7_75t_SL | 4 of 4 | -3.3 | +2.7 | 0.48 |
| NAND3xp33_ASAP7_75t_SL | 6 of 6 | -4.4 | +2.8 | 0.48 |
| OAI211xp5_ASAP7_75t_SL | 8 of 8 | -4.0 | +2.4 | 0.44 |
| XNOR2xp5_ASAP7_75t_SL | 8 of 8 | -3.1 | +2.3 | 0.51 |

## SL at alpha 0.85 (0.27 V)

`shallowsupply scale` wrote `release/low/SL/a0.85`, `spread --vs-spice` compared every grid entry and midpoint with direct ngspice runs, and `signoff run signoff/release_low_SL_a0p85.toml` gave the verdict PASS. The bound is 5% or 2 ps; the leave-one-out worst is a share of it, over the inner training alphas.

| cell | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | 8 of 8 | -2.9 | -2.3 | 0.36 |
| BUFx8_ASAP7_75t_SL | 2 of 2 | -1.2 | +3.9 | 0.54 |
| INVx1_ASAP7_75t_SL | 2 of 2 | -2.3 | +2.9 | 0.39 |
| MAJIxp5_ASAP7_75t_SL | 6 of 6 | -2.9 | +2.8 | 0.41 |
| NAND2xp33_ASAP7_75t_SL | 4 of 4 | -2.8 | +2.4 | 0.48 |
| NAND3xp33_ASAP7_75t_SL | 6 of 6 | -4.2 | +2.5 | 0.48 |
| OAI211xp5_ASAP7_75t_SL | 8 of 8 | -3.9 | +2.4 | 0.44 |
| XNOR2xp5_ASAP7_75t_SL | 8 of 8 | -2.8 | +2.3 | 0.51 |

## The formula alone, R

From make release on 3b200e3d1681. Each figure is the worst error of the arc model alone (the fitted terms, with no correction from the anchors) over delay and transition at every direct run of that supply, as a share of the bound of 5% or 2 ps, so a figure above 1 misses. The anchors of the training alphas are the fit's own data at their middle slew. The nominal supply is the base table, and a validation supply is one that the fit never saw. The last column gives the alpha below which the formula misses, taken as linear in alpha between the two measured supplies around it.

| cell | arc | output edge | 0.30 | 0.40 (validation) | 0.50 | 0.70 | 0.85 (validation) | 1.00 | 1.30 | 1.53 | misses below alpha |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_R | A1 Y negative_unate | fall | 3.85 | 4.83 | 5.49 | 6.14 | 6.46 | 6.52 | 9.09 | 11.05 | every alpha |
| AOI22xp5_ASAP7_75t_R | A1 Y negative_unate | rise | 7.46 | 7.37 | 7.60 | 7.88 | 7.98 | 7.88 | 10.00 | 11.11 | every alpha |
| AOI22xp5_ASAP7_75t_R | A2 Y negative_unate | fall | 4.41 | 3.83 | 3.87 | 4.22 | 4.65 | 5.10 | 6.01 | 6.50 | every alpha |
| AOI22xp5_ASAP7_75t_R | A2 Y negative_unate | rise | 6.60 | 7.14 | 7.31 | 7.45 | 7.36 | 7.74 | 10.24 | 11.71 | every alpha |
| AOI22xp5_ASAP7_75t_R | B1 Y negative_unate | fall | 5.38 | 4.73 | 4.51 | 4.88 | 5.34 | 6.60 | 9.62 | 9.95 | every alpha |
| AOI22xp5_ASAP7_75t_R | B1 Y negative_unate | rise | 6.17 | 5.84 | 5.73 | 5.81 | 6.06 | 6.27 | 6.51 | 6.25 | every alpha |
| AOI22xp5_ASAP7_75t_R | B2 Y negative_unate | fall | 4.69 | 3.92 | 4.06 | 4.75 | 5.47 | 6.22 | 7.58 | 7.73 | every alpha |
| AOI22xp5_ASAP7_75t_R | B2 Y negative_unate | rise | 6.21 | 5.95 | 5.94 | 6.27 | 6.72 | 7.14 | 7.75 | 7.75 | every alpha |
| BUFx8_ASAP7_75t_R | A Y positive_unate | fall | 10.74 | 10.07 | 9.11 | 7.70 | 6.52 | 5.64 | 4.27 | 4.37 | every alpha |
| BUFx8_ASAP7_75t_R | A Y positive_unate | rise | 9.59 | 9.11 | 8.58 | 7.21 | 6.33 | 5.81 | 5.77 | 5.59 | every alpha |
| INVx1_ASAP7_75t_R | A Y negative_unate | fall | 3.30 | 3.94 | 3.67 | 2.47 | 2.13 | 1.69 | 3.00 | 3.85 | every alpha |
| INVx1_ASAP7_75t_R | A Y negative_unate | rise | 2.87 | 2.74 | 2.51 | 2.04 | 2.32 | 2.70 | 3.72 | 4.50 | every alpha |
| MAJIxp5_ASAP7_75t_R | A Y negative_unate | fall | 4.35 | 3.85 | 3.96 | 4.45 | 5.01 | 5.58 | 6.68 | 7.33 | every alpha |
| MAJIxp5_ASAP7_75t_R | A Y negative_unate | rise | 6.13 | 5.87 | 5.85 | 6.15 | 6.58 | 6.98 | 7.57 | 7.58 | every alpha |
| MAJIxp5_ASAP7_75t_R | B Y negative_unate | fall | 8.72 | 9.63 | 10.11 | 7.21 | 6.66 | 6.29 | 6.94 | 7.40 | every alpha |
| MAJIxp5_ASAP7_75t_R | B Y negative_unate | rise | 8.22 | 8.20 | 8.14 | 7.55 | 6.67 | 7.09 | 7.71 | 7.67 | every alpha |
| MAJIxp5_ASAP7_75t_R | C Y negative_unate | fall | 9.02 | 9.75 | 10.20 | 10.68 | 10.78 | 10.30 | 9.75 | 12.07 | every alpha |
| MAJIxp5_ASAP7_75t_R | C Y negative_unate | rise | 8.55 | 8.50 | 8.14 | 8.41 | 8.13 | 7.90 | 10.54 | 11.81 | every alpha |
| NAND2xp33_ASAP7_75t_R | A Y negative_unate | fall | 5.29 | 6.18 | 6.91 | 7.43 | 7.71 | 7.45 | 9.85 | 11.29 | every alpha |
| NAND2xp33_ASAP7_75t_R | A Y negative_unate | rise | 2.84 | 2.74 | 2.90 | 3.12 | 2.56 | 2.12 | 1.61 | 1.88 | every alpha |
| NAND2xp33_ASAP7_75t_R | B Y negative_unate | fall | 3.99 | 3.84 | 4.04 | 4.79 | 5.62 | 6.58 | 9.04 | 10.03 | every alpha |
| NAND2xp33_ASAP7_75t_R | B Y negative_unate | rise | 2.57 | 2.47 | 2.49 | 2.65 | 2.33 | 2.18 | 2.61 | 2.76 | every alpha |
| NAND3xp33_ASAP7_75t_R | A Y negative_unate | fall | 5.72 | 5.73 | 5.99 | 6.90 | 7.89 | 8.94 | 11.20 | 12.69 | every alpha |
| NAND3xp33_ASAP7_75t_R | A Y negative_unate | rise | 2.95 | 3.11 | 3.00 | 2.30 | 2.27 | 2.45 | 2.59 | 2.37 | every alpha |
| NAND3xp33_ASAP7_75t_R | B Y negative_unate | fall | 4.98 | 5.98 | 6.68 | 7.31 | 7.59 | 9.17 | 13.27 | 15.44 | every alpha |
| NAND3xp33_ASAP7_75t_R | B Y negative_unate | rise | 3.95 | 4.11 | 4.17 | 3.14 | 2.52 | 2.10 | 1.69 | 1.92 | every alpha |
| NAND3xp33_ASAP7_75t_R | C Y negative_unate | fall | 9.99 | 11.34 | 12.15 | 12.90 | 13.08 | 12.81 | 15.27 | 17.71 | every alpha |
| NAND3xp33_ASAP7_75t_R | C Y negative_unate | rise | 4.97 | 5.06 | 5.06 | 3.67 | 2.91 | 2.38 | 1.74 | 1.94 | every alpha |
| OAI211xp5_ASAP7_75t_R | A1 Y negative_unate | fall | 5.46 | 5.42 | 5.59 | 6.25 | 6.96 | 7.68 | 9.06 | 9.71 | every alpha |
| OAI211xp5_ASAP7_75t_R | A1 Y negative_unate | rise | 4.65 | 4.71 | 4.98 | 5.86 | 6.81 | 7.81 | 9.71 | 10.67 | every alpha |
| OAI211xp5_ASAP7_75t_R | A2 Y negative_unate | fall | 5.56 | 5.57 | 5.83 | 6.68 | 7.59 | 8.51 | 10.38 | 11.57 | every alpha |
| OAI211xp5_ASAP7_75t_R | A2 Y negative_unate | rise | 5.25 | 5.11 | 5.20 | 5.65 | 6.16 | 6.62 | 7.22 | 7.14 | every alpha |
| OAI211xp5_ASAP7_75t_R | B Y negative_unate | fall | 4.56 | 5.24 | 5.86 | 6.62 | 7.22 | 8.54 | 11.87 | 14.58 | every alpha |
| OAI211xp5_ASAP7_75t_R | B Y negative_unate | rise | 3.33 | 3.09 | 3.05 | 2.54 | 2.11 | 1.80 | 1.55 | 1.56 | every alpha |
| OAI211xp5_ASAP7_75t_R | C Y negative_unate | fall | 7.62 | 8.93 | 9.88 | 10.91 | 10.98 | 10.84 | 14.30 | 17.70 | every alpha |
| OAI211xp5_ASAP7_75t_R | C Y negative_unate | rise | 3.96 | 3.95 | 4.01 | 3.29 | 2.65 | 2.15 | 1.44 | 1.45 | every alpha |
| XNOR2xp5_ASAP7_75t_R | A Y negative_unate | fall | 5.11 | 6.26 | 7.10 | 8.06 | 8.33 | 8.23 | 9.82 | 11.23 | every alpha |
| XNOR2xp5_ASAP7_75t_R | A Y negative_unate | rise | 5.40 | 5.33 | 5.49 | 6.19 | 7.04 | 8.01 | 10.00 | 10.99 | every alpha |
| XNOR2xp5_ASAP7_75t_R | A Y positive_unate | fall | 14.82 | 16.00 | 17.00 | 12.28 | 9.82 | 8.23 | 6.15 | 5.12 | every alpha |
| XNOR2xp5_ASAP7_75t_R | A Y positive_unate | rise | 7.78 | 8.25 | 7.50 | 6.17 | 4.70 | 3.63 | 4.26 | 6.32 | every alpha |
| XNOR2xp5_ASAP7_75t_R | B Y negative_unate | fall | 5.30 | 6.29 | 6.80 | 7.46 | 7.76 | 7.41 | 9.95 | 10.57 | every alpha |
| XNOR2xp5_ASAP7_75t_R | B Y negative_unate | rise | 5.71 | 5.43 | 5.37 | 5.57 | 5.90 | 6.21 | 6.58 | 6.35 | every alpha |
| XNOR2xp5_ASAP7_75t_R | B Y positive_unate | fall | 16.73 | 17.80 | 18.78 | 13.99 | 11.09 | 9.21 | 6.83 | 5.65 | every alpha |
| XNOR2xp5_ASAP7_75t_R | B Y positive_unate | rise | 8.54 | 9.10 | 7.68 | 5.31 | 4.27 | 3.55 | 2.67 | 3.43 | every alpha |

The formula alone misses at every supply on 44 of 44 arcs and edges. At the validation supplies its worst error runs from 2.11 to 17.80 of the bound.

## The formula alone, L

From make release on 3b200e3d1681. Each figure is the worst error of the arc model alone (the fitted terms, with no correction from the anchors) over delay and transition at every direct run of that supply, as a share of the bound of 5% or 2 ps, so a figure above 1 misses. The anchors of the training alphas are the fit's own data at their middle slew. The nominal supply is the base table, and a validation supply is one that the fit never saw. The last column gives the alpha below which the formula misses, taken as linear in alpha between the two measured supplies around it.

| cell | arc | output edge | 0.30 | 0.40 (validation) | 0.50 | 0.70 | 0.85 (validation) | 1.00 | 1.30 | 2.36 | misses below alpha |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | A1 Y negative_unate | fall | 6.56 | 5.99 | 5.84 | 6.11 | 6.73 | 7.60 | 9.92 | 12.28 | every alpha |
| AOI22xp5_ASAP7_75t_L | A1 Y negative_unate | rise | 9.93 | 9.07 | 8.77 | 8.75 | 9.15 | 9.70 | 10.84 | 10.61 | every alpha |
| AOI22xp5_ASAP7_75t_L | A2 Y negative_unate | fall | 6.70 | 6.01 | 5.71 | 5.56 | 5.76 | 6.10 | 6.99 | 5.89 | every alpha |
| AOI22xp5_ASAP7_75t_L | A2 Y negative_unate | rise | 8.69 | 7.93 | 7.70 | 7.84 | 8.36 | 9.06 | 10.53 | 11.93 | every alpha |
| AOI22xp5_ASAP7_75t_L | B1 Y negative_unate | fall | 6.58 | 6.19 | 6.19 | 6.78 | 7.67 | 8.84 | 11.84 | 13.72 | every alpha |
| AOI22xp5_ASAP7_75t_L | B1 Y negative_unate | rise | 11.00 | 9.94 | 9.41 | 8.82 | 8.70 | 8.62 | 8.42 | 4.82 | every alpha |
| AOI22xp5_ASAP7_75t_L | B2 Y negative_unate | fall | 6.50 | 6.01 | 5.87 | 6.05 | 6.48 | 7.05 | 8.33 | 7.53 | every alpha |
| AOI22xp5_ASAP7_75t_L | B2 Y negative_unate | rise | 9.78 | 8.84 | 8.41 | 8.01 | 8.04 | 8.12 | 8.27 | 6.92 | every alpha |
| BUFx8_ASAP7_75t_L | A Y positive_unate | fall | 9.99 | 9.40 | 8.76 | 7.39 | 6.65 | 5.84 | 5.57 | 5.00 | every alpha |
| BUFx8_ASAP7_75t_L | A Y positive_unate | rise | 9.43 | 9.05 | 8.63 | 7.77 | 7.16 | 6.38 | 5.38 | 5.51 | every alpha |
| INVx1_ASAP7_75t_L | A Y negative_unate | fall | 3.24 | 3.97 | 4.27 | 3.09 | 2.45 | 2.51 | 3.99 | 4.99 | every alpha |
| INVx1_ASAP7_75t_L | A Y negative_unate | rise | 4.46 | 3.86 | 3.61 | 3.48 | 3.65 | 3.96 | 4.78 | 5.05 | every alpha |
| MAJIxp5_ASAP7_75t_L | A Y negative_unate | fall | 6.64 | 6.02 | 5.78 | 5.75 | 6.03 | 6.44 | 7.47 | 6.01 | every alpha |
| MAJIxp5_ASAP7_75t_L | A Y negative_unate | rise | 9.57 | 8.64 | 8.21 | 7.81 | 7.82 | 7.89 | 8.04 | 6.90 | every alpha |
| MAJIxp5_ASAP7_75t_L | B Y negative_unate | fall | 6.39 | 7.56 | 8.44 | 8.34 | 7.13 | 6.62 | 7.58 | 5.50 | every alpha |
| MAJIxp5_ASAP7_75t_L | B Y negative_unate | rise | 9.17 | 8.37 | 8.02 | 7.76 | 8.21 | 7.90 | 8.08 | 5.76 | every alpha |
| MAJIxp5_ASAP7_75t_L | C Y negative_unate | fall | 6.58 | 7.76 | 8.39 | 9.36 | 9.72 | 9.89 | 10.58 | 12.52 | every alpha |
| MAJIxp5_ASAP7_75t_L | C Y negative_unate | rise | 8.90 | 8.11 | 7.91 | 8.16 | 8.85 | 9.70 | 11.07 | 11.44 | every alpha |
| NAND2xp33_ASAP7_75t_L | A Y negative_unate | fall | 6.05 | 5.24 | 5.04 | 6.33 | 6.78 | 7.98 | 12.12 | 14.40 | every alpha |
| NAND2xp33_ASAP7_75t_L | A Y negative_unate | rise | 3.03 | 3.07 | 3.23 | 3.66 | 3.93 | 3.42 | 2.58 | 2.27 | every alpha |
| NAND2xp33_ASAP7_75t_L | B Y negative_unate | fall | 7.59 | 6.92 | 6.76 | 7.04 | 7.73 | 8.70 | 11.42 | 10.26 | every alpha |
| NAND2xp33_ASAP7_75t_L | B Y negative_unate | rise | 3.03 | 2.78 | 2.82 | 3.29 | 3.42 | 2.98 | 2.82 | 2.41 | every alpha |
| NAND3xp33_ASAP7_75t_L | A Y negative_unate | fall | 10.37 | 9.60 | 9.42 | 9.70 | 10.40 | 11.34 | 13.66 | 11.96 | every alpha |
| NAND3xp33_ASAP7_75t_L | A Y negative_unate | rise | 3.67 | 3.25 | 3.33 | 3.40 | 2.93 | 2.66 | 2.54 | 2.24 | every alpha |
| NAND3xp33_ASAP7_75t_L | B Y negative_unate | fall | 9.20 | 8.55 | 8.51 | 9.22 | 10.37 | 11.91 | 15.84 | 15.72 | every alpha |
| NAND3xp33_ASAP7_75t_L | B Y negative_unate | rise | 3.94 | 4.15 | 4.44 | 4.48 | 3.81 | 3.24 | 2.56 | 2.42 | every alpha |
| NAND3xp33_ASAP7_75t_L | C Y negative_unate | fall | 9.15 | 8.65 | 9.14 | 10.78 | 11.65 | 13.96 | 20.54 | 23.87 | every alpha |
| NAND3xp33_ASAP7_75t_L | C Y negative_unate | rise | 5.62 | 5.64 | 5.71 | 5.48 | 4.35 | 3.55 | 2.53 | 2.47 | every alpha |
| OAI211xp5_ASAP7_75t_L | A1 Y negative_unate | fall | 9.37 | 8.60 | 8.34 | 8.35 | 8.74 | 9.27 | 10.48 | 7.67 | every alpha |
| OAI211xp5_ASAP7_75t_L | A1 Y negative_unate | rise | 7.21 | 6.78 | 6.71 | 7.00 | 7.47 | 8.03 | 9.10 | 10.82 | every alpha |
| OAI211xp5_ASAP7_75t_L | A2 Y negative_unate | fall | 9.75 | 9.03 | 8.84 | 9.05 | 9.62 | 10.37 | 12.17 | 9.62 | every alpha |
| OAI211xp5_ASAP7_75t_L | A2 Y negative_unate | rise | 7.93 | 7.30 | 7.06 | 6.90 | 7.01 | 7.13 | 7.24 | 5.37 | every alpha |
| OAI211xp5_ASAP7_75t_L | B Y negative_unate | fall | 9.62 | 9.01 | 8.97 | 9.63 | 10.68 | 12.08 | 15.59 | 17.75 | every alpha |
| OAI211xp5_ASAP7_75t_L | B Y negative_unate | rise | 4.25 | 3.94 | 4.03 | 4.24 | 3.53 | 2.97 | 2.28 | 2.04 | every alpha |
| OAI211xp5_ASAP7_75t_L | C Y negative_unate | fall | 9.07 | 8.61 | 8.73 | 9.79 | 11.26 | 13.26 | 18.74 | 23.34 | every alpha |
| OAI211xp5_ASAP7_75t_L | C Y negative_unate | rise | 5.08 | 5.01 | 5.10 | 5.18 | 4.33 | 3.59 | 2.56 | 1.87 | every alpha |
| XNOR2xp5_ASAP7_75t_L | A Y negative_unate | fall | 6.23 | 5.73 | 5.64 | 6.15 | 6.73 | 7.70 | 10.16 | 11.84 | every alpha |
| XNOR2xp5_ASAP7_75t_L | A Y negative_unate | rise | 9.33 | 8.57 | 8.31 | 8.35 | 8.76 | 9.28 | 10.39 | 10.37 | every alpha |
| XNOR2xp5_ASAP7_75t_L | A Y positive_unate | fall | 12.08 | 13.23 | 14.32 | 13.91 | 11.26 | 9.47 | 7.26 | 3.92 | every alpha |
| XNOR2xp5_ASAP7_75t_L | A Y positive_unate | rise | 6.63 | 7.20 | 7.65 | 6.13 | 5.15 | 4.28 | 5.24 | 10.36 | every alpha |
| XNOR2xp5_ASAP7_75t_L | B Y negative_unate | fall | 6.74 | 5.96 | 5.25 | 5.53 | 6.06 | 6.93 | 9.55 | 10.83 | every alpha |
| XNOR2xp5_ASAP7_75t_L | B Y negative_unate | rise | 8.57 | 7.68 | 7.25 | 6.81 | 6.77 | 6.78 | 6.76 | 4.26 | every alpha |
| XNOR2xp5_ASAP7_75t_L | B Y positive_unate | fall | 13.92 | 15.18 | 16.26 | 16.29 | 13.10 | 10.85 | 8.08 | 4.44 | every alpha |
| XNOR2xp5_ASAP7_75t_L | B Y positive_unate | rise | 8.15 | 8.63 | 9.20 | 6.99 | 5.68 | 4.75 | 3.59 | 6.05 | every alpha |

The formula alone misses at every supply on 44 of 44 arcs and edges. At the validation supplies its worst error runs from 2.45 to 15.18 of the bound.

## The formula alone, SL

From make release on 3b200e3d1681. Each figure is the worst error of the arc model alone (the fitted terms, with no correction from the anchors) over delay and transition at every direct run of that supply, as a share of the bound of 5% or 2 ps, so a figure above 1 misses. The anchors of the training alphas are the fit's own data at their middle slew. The nominal supply is the base table, and a validation supply is one that the fit never saw. The last column gives the alpha below which the formula misses, taken as linear in alpha between the two measured supplies around it.

| cell | arc | output edge | 0.30 | 0.40 (validation) | 0.50 | 0.70 | 0.85 (validation) | 1.00 | 1.30 | 3.80 | misses below alpha |
|---|---|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_SL | A1 Y negative_unate | fall | 10.85 | 9.83 | 9.30 | 8.89 | 9.10 | 9.67 | 11.71 | 16.63 | every alpha |
| AOI22xp5_ASAP7_75t_SL | A1 Y negative_unate | rise | 17.36 | 15.47 | 14.31 | 12.88 | 12.41 | 12.25 | 12.42 | 12.72 | every alpha |
| AOI22xp5_ASAP7_75t_SL | A2 Y negative_unate | fall | 12.25 | 11.02 | 10.29 | 9.48 | 9.30 | 9.42 | 10.23 | 7.13 | every alpha |
| AOI22xp5_ASAP7_75t_SL | A2 Y negative_unate | rise | 17.84 | 15.98 | 14.89 | 13.62 | 13.30 | 13.31 | 13.89 | 17.68 | every alpha |
| AOI22xp5_ASAP7_75t_SL | B1 Y negative_unate | fall | 9.47 | 8.61 | 7.62 | 6.27 | 6.73 | 7.54 | 10.22 | 18.18 | every alpha |
| AOI22xp5_ASAP7_75t_SL | B1 Y negative_unate | rise | 11.64 | 10.19 | 9.24 | 7.99 | 7.49 | 7.21 | 8.58 | 20.50 | every alpha |
| AOI22xp5_ASAP7_75t_SL | B2 Y negative_unate | fall | 9.07 | 8.10 | 7.09 | 6.77 | 6.97 | 7.46 | 9.12 | 10.70 | every alpha |
| AOI22xp5_ASAP7_75t_SL | B2 Y negative_unate | rise | 11.69 | 10.32 | 9.45 | 8.38 | 8.01 | 7.88 | 8.00 | 21.09 | every alpha |
| BUFx8_ASAP7_75t_SL | A Y positive_unate | fall | 10.00 | 9.41 | 8.84 | 7.98 | 7.50 | 7.13 | 6.44 | 6.60 | every alpha |
| BUFx8_ASAP7_75t_SL | A Y positive_unate | rise | 10.14 | 9.42 | 8.82 | 7.76 | 7.16 | 6.66 | 5.87 | 7.67 | every alpha |
| INVx1_ASAP7_75t_SL | A Y negative_unate | fall | 6.49 | 5.88 | 5.36 | 4.77 | 4.40 | 4.26 | 5.82 | 5.87 | every alpha |
| INVx1_ASAP7_75t_SL | A Y negative_unate | rise | 10.29 | 8.81 | 7.96 | 6.98 | 6.75 | 6.78 | 7.25 | 8.66 | every alpha |
| MAJIxp5_ASAP7_75t_SL | A Y negative_unate | fall | 8.62 | 7.77 | 7.25 | 6.70 | 6.68 | 6.91 | 7.89 | 8.11 | every alpha |
| MAJIxp5_ASAP7_75t_SL | A Y negative_unate | rise | 12.88 | 11.33 | 10.36 | 9.12 | 8.66 | 8.45 | 8.42 | 17.93 | every alpha |
| MAJIxp5_ASAP7_75t_SL | B Y negative_unate | fall | 10.60 | 9.71 | 9.19 | 10.41 | 11.44 | 10.33 | 9.83 | 6.85 | every alpha |
| MAJIxp5_ASAP7_75t_SL | B Y negative_unate | rise | 16.17 | 14.41 | 13.28 | 11.78 | 11.15 | 10.76 | 10.75 | 12.54 | every alpha |
| MAJIxp5_ASAP7_75t_SL | C Y negative_unate | fall | 9.67 | 8.92 | 8.54 | 8.36 | 9.04 | 9.38 | 11.53 | 17.01 | every alpha |
| MAJIxp5_ASAP7_75t_SL | C Y negative_unate | rise | 16.11 | 14.44 | 13.46 | 12.33 | 12.04 | 12.04 | 12.50 | 13.65 | every alpha |
| NAND2xp33_ASAP7_75t_SL | A Y negative_unate | fall | 14.23 | 12.25 | 11.34 | 10.68 | 11.11 | 12.18 | 16.23 | 21.25 | every alpha |
| NAND2xp33_ASAP7_75t_SL | A Y negative_unate | rise | 4.89 | 4.38 | 3.84 | 4.20 | 5.33 | 6.54 | 7.17 | 9.56 | every alpha |
| NAND2xp33_ASAP7_75t_SL | B Y negative_unate | fall | 17.56 | 15.07 | 13.82 | 12.58 | 12.60 | 13.21 | 15.84 | 11.62 | every alpha |
| NAND2xp33_ASAP7_75t_SL | B Y negative_unate | rise | 5.25 | 4.65 | 4.15 | 4.03 | 5.28 | 6.48 | 6.59 | 9.94 | every alpha |
| NAND3xp33_ASAP7_75t_SL | A Y negative_unate | fall | 22.34 | 20.31 | 19.28 | 18.14 | 18.15 | 18.70 | 20.86 | 16.08 | every alpha |
| NAND3xp33_ASAP7_75t_SL | A Y negative_unate | rise | 5.25 | 4.48 | 4.41 | 6.01 | 6.25 | 5.88 | 5.64 | 8.93 | every alpha |
| NAND3xp33_ASAP7_75t_SL | B Y negative_unate | fall | 21.62 | 19.86 | 19.09 | 18.50 | 19.00 | 20.13 | 23.89 | 24.07 | every alpha |
| NAND3xp33_ASAP7_75t_SL | B Y negative_unate | rise | 5.18 | 4.47 | 4.90 | 6.44 | 7.22 | 6.76 | 6.27 | 8.64 | every alpha |
| NAND3xp33_ASAP7_75t_SL | C Y negative_unate | fall | 21.38 | 19.81 | 19.27 | 19.24 | 20.28 | 22.14 | 28.24 | 32.15 | every alpha |
| NAND3xp33_ASAP7_75t_SL | C Y negative_unate | rise | 4.94 | 4.52 | 5.21 | 6.63 | 7.76 | 7.29 | 6.57 | 8.49 | every alpha |
| OAI211xp5_ASAP7_75t_SL | A1 Y negative_unate | fall | 18.85 | 16.86 | 15.73 | 14.41 | 14.13 | 14.25 | 15.24 | 10.07 | every alpha |
| OAI211xp5_ASAP7_75t_SL | A1 Y negative_unate | rise | 11.35 | 10.44 | 9.93 | 9.45 | 9.45 | 9.64 | 10.30 | 16.13 | every alpha |
| OAI211xp5_ASAP7_75t_SL | A2 Y negative_unate | fall | 15.87 | 14.23 | 13.34 | 12.37 | 12.30 | 12.63 | 14.12 | 11.52 | every alpha |
| OAI211xp5_ASAP7_75t_SL | A2 Y negative_unate | rise | 10.35 | 9.36 | 8.70 | 7.86 | 7.51 | 7.31 | 7.10 | 11.07 | every alpha |
| OAI211xp5_ASAP7_75t_SL | B Y negative_unate | fall | 19.77 | 18.09 | 17.30 | 16.63 | 16.96 | 17.85 | 20.90 | 23.41 | every alpha |
| OAI211xp5_ASAP7_75t_SL | B Y negative_unate | rise | 5.65 | 4.78 | 4.18 | 5.32 | 6.43 | 6.67 | 6.32 | 8.63 | every alpha |
| OAI211xp5_ASAP7_75t_SL | C Y negative_unate | fall | 19.61 | 18.12 | 17.57 | 17.42 | 18.26 | 19.81 | 24.86 | 32.13 | every alpha |
| OAI211xp5_ASAP7_75t_SL | C Y negative_unate | rise | 5.62 | 4.74 | 4.65 | 5.99 | 7.02 | 7.55 | 6.97 | 8.77 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | A Y negative_unate | fall | 9.03 | 8.19 | 7.25 | 5.43 | 5.50 | 5.98 | 7.58 | 14.00 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | A Y negative_unate | rise | 9.99 | 8.76 | 8.05 | 7.32 | 7.23 | 7.39 | 8.15 | 17.20 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | A Y positive_unate | fall | 7.96 | 9.49 | 11.22 | 14.32 | 15.71 | 14.02 | 12.42 | 11.74 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | A Y positive_unate | rise | 6.55 | 6.29 | 7.57 | 9.85 | 9.08 | 8.39 | 7.93 | 18.41 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | B Y negative_unate | fall | 8.84 | 8.01 | 7.07 | 6.43 | 6.83 | 7.54 | 9.87 | 16.43 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | B Y negative_unate | rise | 12.36 | 10.77 | 9.76 | 8.44 | 7.91 | 7.60 | 7.32 | 16.79 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | B Y positive_unate | fall | 9.61 | 11.20 | 13.04 | 16.30 | 18.47 | 16.45 | 14.14 | 12.50 | every alpha |
| XNOR2xp5_ASAP7_75t_SL | B Y positive_unate | rise | 6.86 | 7.90 | 9.32 | 11.74 | 10.58 | 9.68 | 9.05 | 11.79 | every alpha |

The formula alone misses at every supply on 44 of 44 arcs and edges. At the validation supplies its worst error runs from 4.38 to 20.31 of the bound.

## Delays across flavours

From make release on 3b200e3d1681. The delay of a cell is the mean over its arcs and output edges of a direct ngspice run at the middle slew and middle load. At a training alpha the run is the anchor table's middle entry, and at the alpha of a validated folder it is the grid point of errors.csv nearest the stretched middle of the base grid. The measured ratio to L sums the delays of the arcs and edges that both flavours hold. The model ratio weights the R_TOT ratio of each edge's pulling device (pmos for a rising output, nmos for a falling one) at V_DD = V_TH(1 + alpha) by the L delay of that arc and edge. A blank entry was not measured.

| cell | alpha | from | R (ps) | L (ps) | SL (ps) | R/L | R/L model | SL/L | SL/L model |
|---|---|---|---|---|---|---|---|---|---|
| AOI22xp5 | 0.3 | anchors | 496.12 | 680.32 | 743.21 | 0.729 | 0.793 | 1.092 | 1.226 |
| AOI22xp5 | 0.4 | validation | 329.15 | 462.76 | 556.39 | 0.711 | 0.794 | 1.202 | 1.259 |
| AOI22xp5 | 0.5 | anchors | 233.74 | 341.88 | 427.84 | 0.684 | 0.793 | 1.251 | 1.288 |
| AOI22xp5 | 0.7 | anchors | 139.32 | 203.61 | 273.21 | 0.684 | 0.789 | 1.342 | 1.337 |
| AOI22xp5 | 0.85 | validation | 104.06 | 151.65 | 206.10 | 0.686 | 0.785 | 1.359 | 1.370 |
| AOI22xp5 | 1 | anchors | 82.24 | 117.76 | 162.06 | 0.698 | 0.781 | 1.376 | 1.398 |
| AOI22xp5 | 1.3 | anchors | 57.87 | 81.10 | 110.13 | 0.714 | 0.774 | 1.358 | 1.446 |
| BUFx8 | 0.3 | anchors | 506.20 | 676.66 | 792.53 | 0.748 | 0.794 | 1.171 | 1.227 |
| BUFx8 | 0.4 | validation | 339.62 | 463.21 | 594.10 | 0.733 | 0.795 | 1.283 | 1.259 |
| BUFx8 | 0.5 | anchors | 244.36 | 343.79 | 456.26 | 0.711 | 0.794 | 1.327 | 1.287 |
| BUFx8 | 0.7 | anchors | 149.87 | 208.11 | 293.30 | 0.720 | 0.791 | 1.409 | 1.336 |
| BUFx8 | 0.85 | validation | 114.31 | 157.05 | 223.01 | 0.728 | 0.788 | 1.420 | 1.367 |
| BUFx8 | 1 | anchors | 92.55 | 123.83 | 176.97 | 0.747 | 0.785 | 1.429 | 1.394 |
| BUFx8 | 1.3 | anchors | 68.05 | 87.74 | 122.79 | 0.776 | 0.779 | 1.399 | 1.441 |
| INVx1 | 0.3 | anchors | 497.92 | 814.80 | 971.78 | 0.611 | 0.793 | 1.193 | 1.226 |
| INVx1 | 0.4 | validation | 329.87 | 552.00 | 722.73 | 0.598 | 0.794 | 1.309 | 1.259 |
| INVx1 | 0.5 | anchors | 234.38 | 407.64 | 554.53 | 0.575 | 0.793 | 1.360 | 1.287 |
| INVx1 | 0.7 | anchors | 140.06 | 242.63 | 352.47 | 0.577 | 0.789 | 1.453 | 1.337 |
| INVx1 | 0.85 | validation | 105.17 | 181.13 | 265.64 | 0.581 | 0.786 | 1.467 | 1.369 |
| INVx1 | 1 | anchors | 83.37 | 140.89 | 208.86 | 0.592 | 0.783 | 1.482 | 1.397 |
| INVx1 | 1.3 | anchors | 59.30 | 97.65 | 142.33 | 0.607 | 0.776 | 1.458 | 1.444 |
| MAJIxp5 | 0.3 | anchors | 535.93 | 759.76 | 698.52 | 0.705 | 0.793 | 0.919 | 1.226 |
| MAJIxp5 | 0.4 | validation | 356.01 | 516.67 | 523.73 | 0.689 | 0.794 | 1.014 | 1.259 |
| MAJIxp5 | 0.5 | anchors | 253.34 | 382.01 | 403.09 | 0.663 | 0.793 | 1.055 | 1.288 |
| MAJIxp5 | 0.7 | anchors | 151.97 | 227.96 | 258.11 | 0.667 | 0.789 | 1.132 | 1.337 |
| MAJIxp5 | 0.85 | validation | 114.02 | 170.04 | 195.16 | 0.671 | 0.785 | 1.148 | 1.369 |
| MAJIxp5 | 1 | anchors | 90.58 | 132.24 | 153.84 | 0.685 | 0.782 | 1.163 | 1.398 |
| MAJIxp5 | 1.3 | anchors | 64.37 | 91.33 | 105.05 | 0.705 | 0.775 | 1.150 | 1.446 |
| NAND2xp33 | 0.3 | anchors | 560.91 | 900.79 | 1051.55 | 0.623 | 0.792 | 1.167 | 1.226 |
| NAND2xp33 | 0.4 | validation | 371.34 | 610.89 | 784.52 | 0.608 | 0.793 | 1.284 | 1.259 |
| NAND2xp33 | 0.5 | anchors | 263.24 | 450.24 | 601.38 | 0.585 | 0.793 | 1.336 | 1.288 |
| NAND2xp33 | 0.7 | anchors | 156.74 | 267.23 | 382.33 | 0.587 | 0.788 | 1.431 | 1.338 |
| NAND2xp33 | 0.85 | validation | 117.25 | 198.89 | 287.88 | 0.589 | 0.785 | 1.447 | 1.370 |
| NAND2xp33 | 1 | anchors | 92.80 | 154.33 | 226.02 | 0.601 | 0.781 | 1.464 | 1.398 |
| NAND2xp33 | 1.3 | anchors | 65.71 | 106.40 | 153.49 | 0.618 | 0.774 | 1.443 | 1.447 |
| NAND3xp33 | 0.3 | anchors | 530.25 | 694.14 | 592.25 | 0.764 | 0.795 | 0.853 | 1.227 |
| NAND3xp33 | 0.4 | validation | 348.47 | 468.48 | 440.89 | 0.744 | 0.796 | 0.941 | 1.259 |
| NAND3xp33 | 0.5 | anchors | 245.57 | 344.09 | 336.55 | 0.714 | 0.795 | 0.978 | 1.287 |
| NAND3xp33 | 0.7 | anchors | 144.87 | 202.93 | 213.11 | 0.714 | 0.792 | 1.050 | 1.335 |
| NAND3xp33 | 0.85 | validation | 107.75 | 150.52 | 160.17 | 0.716 | 0.789 | 1.064 | 1.366 |
| NAND3xp33 | 1 | anchors | 84.82 | 116.40 | 125.71 | 0.729 | 0.785 | 1.080 | 1.393 |
| NAND3xp33 | 1.3 | anchors | 59.49 | 79.77 | 85.43 | 0.746 | 0.779 | 1.071 | 1.440 |
| OAI211xp5 | 0.3 | anchors | 632.79 | 755.93 | 755.71 | 0.837 | 0.794 | 1.000 | 1.227 |
| OAI211xp5 | 0.4 | validation | 418.58 | 513.89 | 565.99 | 0.815 | 0.794 | 1.101 | 1.259 |
| OAI211xp5 | 0.5 | anchors | 296.27 | 378.66 | 433.68 | 0.782 | 0.794 | 1.145 | 1.287 |
| OAI211xp5 | 0.7 | anchors | 176.13 | 225.16 | 276.75 | 0.782 | 0.790 | 1.229 | 1.337 |
| OAI211xp5 | 0.85 | validation | 131.46 | 167.69 | 208.98 | 0.784 | 0.786 | 1.246 | 1.368 |
| OAI211xp5 | 1 | anchors | 103.95 | 130.25 | 164.52 | 0.798 | 0.783 | 1.263 | 1.396 |
| OAI211xp5 | 1.3 | anchors | 73.32 | 89.83 | 112.29 | 0.816 | 0.776 | 1.250 | 1.444 |
| XNOR2xp5 | 0.3 | anchors | 442.53 | 591.34 | 762.62 | 0.748 | 0.794 | 1.290 | 1.227 |
| XNOR2xp5 | 0.4 | validation | 293.29 | 401.01 | 569.73 | 0.731 | 0.795 | 1.421 | 1.259 |
| XNOR2xp5 | 0.5 | anchors | 208.18 | 295.40 | 436.38 | 0.705 | 0.794 | 1.477 | 1.287 |
| XNOR2xp5 | 0.7 | anchors | 124.35 | 175.13 | 277.06 | 0.710 | 0.791 | 1.582 | 1.336 |
| XNOR2xp5 | 0.85 | validation | 93.04 | 130.10 | 208.22 | 0.715 | 0.787 | 1.601 | 1.367 |
| XNOR2xp5 | 1 | anchors | 73.82 | 100.79 | 163.06 | 0.732 | 0.784 | 1.618 | 1.395 |
| XNOR2xp5 | 1.3 | anchors | 52.28 | 69.13 | 110.07 | 0.756 | 0.778 | 1.592 | 1.442 |

## Plots

| plot | of |
|---|---|
| [delay_flavours.png](release_TT/delay_flavours.png) | every folder |
| [delay_split_L.png](release_TT/delay_split_L.png) | every folder |
| [delay_split_R.png](release_TT/delay_split_R.png) | every folder |
| [delay_split_SL.png](release_TT/delay_split_SL.png) | every folder |
| [spread_flavours.png](release_TT/spread_flavours.png) | every folder |
| [delay_error_R_a0.40.png](release_TT/delay_error_R_a0.40.png) | R at alpha 0.4 |
| [transition_error_R_a0.40.png](release_TT/transition_error_R_a0.40.png) | R at alpha 0.4 |
| [delay_error_R_a0.85.png](release_TT/delay_error_R_a0.85.png) | R at alpha 0.85 |
| [transition_error_R_a0.85.png](release_TT/transition_error_R_a0.85.png) | R at alpha 0.85 |
| [delay_error_L_a0.40.png](release_TT/delay_error_L_a0.40.png) | L at alpha 0.4 |
| [transition_error_L_a0.40.png](release_TT/transition_error_L_a0.40.png) | L at alpha 0.4 |
| [delay_error_L_a0.85.png](release_TT/delay_error_L_a0.85.png) | L at alpha 0.85 |
| [transition_error_L_a0.85.png](release_TT/transition_error_L_a0.85.png) | L at alpha 0.85 |
| [delay_error_SL_a0.40.png](release_TT/delay_error_SL_a0.40.png) | SL at alpha 0.4 |
| [transition_error_SL_a0.40.png](release_TT/transition_error_SL_a0.40.png) | SL at alpha 0.4 |
| [delay_error_SL_a0.85.png](release_TT/delay_error_SL_a0.85.png) | SL at alpha 0.85 |
| [transition_error_SL_a0.85.png](release_TT/transition_error_SL_a0.85.png) | SL at alpha 0.85 |
