This report was written by `shallowsupply spread low/L/a0.40 --vs-spice` in the CI run of `.ci/run` on a fresh clone, and copied here unchanged below this line.

# Validation of L at alpha 0.40

Run on 2026-12-20 01:09 from commit 4ae8c2d497d5.
The scaled library shallowsupply_L_TT_a0.40.lib (V_DD 0.292 V, V_TH 0.2083 V, alpha 0.40, corner TT) was compared with direct ngspice runs at the same supply, at 2016 grid entries and at 5192 midpoints between them, where the table is interpolated. The error is scaled minus simulated, and its bound is 5% of the simulated value or 2 ps, whichever is larger. An arc and edge whose worst point misses is left out. Only the delay and transition tables are compared, and pin capacitance is not.

## Arcs

| cell | arc | output edge | worst delay error (%) | worst transition error (%) | worst point | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| INVx1_ASAP7_75t_L | A to Y negative_unate | rise | -2.4 | +3.0 | transition at 208.049 ps, 0.72 fF (between) | +2.22 | 3.72 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | fall | -2.3 | +3.5 | transition at 416.097 ps, 2.16 fF (between) | +4.91 | 7.07 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | rise | -1.9 | +2.4 | transition at 832.193 ps, 0.9 fF (between) | +7.23 | 15.13 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.2 | +2.1 | delay at 832.193 ps, 0.45 fF (between) | -7.67 | 17.43 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | rise | -1.7 | +3.1 | transition at 416.097 ps, 0.54 fF (between) | +4.92 | 8.05 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.2 | +2.6 | transition at 208.049 ps, 0.36 fF (between) | +2.19 | 4.16 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.5 | +2.9 | transition at 832.193 ps, 2.16 fF (between) | +9.11 | 15.87 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.6 | +2.5 | delay at 832.193 ps, 0.54 fF (between) | -9.05 | 17.44 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.3 | +3.2 | transition at 208.049 ps, 0.36 fF (between) | +2.55 | 4.01 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.4 | +2.7 | transition at 416.097 ps, 0.36 fF (between) | +3.35 | 6.23 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | rise | -2.5 | +2.8 | transition at 208.049 ps, 0.45 fF (between) | +2.46 | 4.46 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | fall | -2.7 | +2.0 | delay at 1664.38 ps, 0.45 fF (between) | -14.69 | 27.23 | kept |

12 of 12 arcs and edges are kept (100%).

## Cells marked dont_use

No cell is marked dont_use.

## Library

shallowsupply_L_TT_a0.40.lib was rewritten without the tables left out. The library as scaled is kept in shallowsupply_L_TT_a0.40.lib.unpruned, which signoff does not read.

Each arc left out has a line in left_out.txt, and each must stand in signoff/pending.
