# Release run at tt

`make release` on commit 2026a57 characterised every cell of the specification in R, L and SL, merged them, and ran `signoff run signoff/release.toml` at tt (0.7 V, 25 C), whose verdict was PASS.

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
