# Release run at TT

`make release` on commit 4ae8c2d characterised every cell of the specification in R, L and SL at 0.7 V and 25 C, merged them, and ran `signoff run signoff/release.toml`, whose verdict was PASS.

| flavour | kit median error (%) |
|---|---|
| R | 2.68 |
| L | 2.15 |
| SL | 2.13 |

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
