This report was written by `shallowsupply spread low/L/a0.40 --vs-spice` in the run of `.ci/run` on a fresh clone of commit 3407db3, and copied here unchanged below this line.

# Validation of L at alpha 0.40

Run on 2026-12-21 23:40 from commit 3407db36caf7.
The scaled library shallowsupply_L_TT_a0.40.lib (V_DD 0.292 V, V_TH 0.2083 V, alpha 0.40, corner TT) was compared with direct ngspice runs at the same supply, at 2500 grid entries and at 6472 midpoints between them, where the table is interpolated. The error is scaled minus simulated, and its bound is 5% of the simulated value or 2 ps, whichever is larger. An arc and edge whose worst point misses is left out. Only the delay and transition tables are compared, and pin capacitance is not.

## Arcs

| cell | arc | output edge | worst delay error (%) | worst transition error (%) | worst point | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A to Y positive_unate | rise | -1.5 | +1.9 | transition at 518.662 ps, 8.64 fF (between) | +2.36 | 6.21 | kept |
| BUFx8_ASAP7_75t_L | A to Y positive_unate | fall | -1.6 | -2.3 | transition at 2074.65 ps, 5.76 fF (between) | -4.74 | 10.11 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | rise | -3.0 | -2.1 | delay at 259.331 ps, 1.08 fF (between) | -4.97 | 8.30 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | fall | -2.8 | -2.1 | delay at 259.331 ps, 1.08 fF (between) | -4.32 | 7.76 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | rise | -1.8 | -1.7 | delay at 259.331 ps, 0.54 fF (between) | -3.86 | 10.76 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.1 | -1.3 | delay at 1728.88 ps, 0.54 fF (between) | -9.34 | 22.03 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.0 | -1.8 | delay at 259.331 ps, 0.54 fF (between) | -4.25 | 10.56 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.5 | -1.4 | delay at 259.331 ps, 0.54 fF (between) | -4.32 | 8.51 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.7 | -2.3 | delay at 518.662 ps, 1.08 fF (between) | -8.05 | 14.68 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.4 | -1.6 | delay at 518.662 ps, 1.08 fF (between) | -7.09 | 14.90 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.7 | -2.4 | delay at 518.662 ps, 1.08 fF (between) | -8.04 | 15.03 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.3 | -1.4 | delay at 2074.65 ps, 0.54 fF (between) | -11.05 | 23.70 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | rise | -2.6 | -2.1 | delay at 518.662 ps, 1.08 fF (between) | -8.14 | 15.43 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | fall | -2.1 | -1.4 | delay at 2074.65 ps, 0.54 fF (between) | -10.19 | 24.34 | kept |

14 of 14 arcs and edges are kept (100%).

## Cells marked dont_use

No cell is marked dont_use.

## Library

shallowsupply_L_TT_a0.40.lib was rewritten without the tables left out. The library as scaled is kept in shallowsupply_L_TT_a0.40.lib.unpruned, which signoff does not read.

Each arc left out has a line in left_out.txt, and each must stand in signoff/pending.
