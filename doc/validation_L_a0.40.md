This report was written by `shallowsupply spread low/L/a0.40 --vs-spice` in the run of `.ci/run` on a fresh clone of commit 8e7e8d6, and copied here unchanged below this line.

# Validation of L at alpha 0.40

Run on 2026-12-20 18:05 from commit 8e7e8d640eab.
The scaled library shallowsupply_L_TT_a0.40.lib (V_DD 0.292 V, V_TH 0.2083 V, alpha 0.40, corner TT) was compared with direct ngspice runs at the same supply, at 2424 grid entries and at 6260 midpoints between them, where the table is interpolated. The error is scaled minus simulated, and its bound is 5% of the simulated value or 2 ps, whichever is larger. An arc and edge whose worst point misses is left out. Only the delay and transition tables are compared, and pin capacitance is not.

## Arcs

| cell | arc | output edge | worst delay error (%) | worst transition error (%) | worst point | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A to Y positive_unate | rise | -1.3 | +3.4 | transition at 2074.65 ps, 8.64 fF (grid) | +6.04 | 8.80 | kept |
| BUFx8_ASAP7_75t_L | A to Y positive_unate | fall | -1.3 | +3.5 | transition at 1037.32 ps, 8.64 fF (between) | +4.24 | 6.06 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | rise | -2.5 | +2.7 | transition at 259.331 ps, 1.08 fF (between) | +2.72 | 5.01 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | fall | -2.4 | +3.6 | transition at 259.331 ps, 1.08 fF (between) | +2.85 | 4.01 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.1 | +2.2 | transition at 1037.32 ps, 1.26 fF (between) | +8.48 | 19.49 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.3 | +2.4 | transition at 1037.32 ps, 2.16 fF (between) | +9.26 | 19.65 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | rise | -1.8 | +2.7 | transition at 518.662 ps, 0.54 fF (between) | +5.02 | 9.15 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.3 | +3.1 | transition at 518.662 ps, 1.08 fF (between) | +6.45 | 10.53 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.5 | +3.1 | transition at 259.331 ps, 0.54 fF (between) | +3.00 | 4.85 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.5 | +2.5 | delay at 1037.32 ps, 0.54 fF (between) | -10.08 | 19.86 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.3 | +3.0 | transition at 259.331 ps, 0.36 fF (between) | +2.69 | 4.47 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | fall | -2.5 | +2.6 | transition at 518.662 ps, 0.72 fF (between) | +4.61 | 8.93 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | rise | -2.5 | +2.3 | delay at 2074.65 ps, 4.32 fF (between) | -27.27 | 55.62 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | fall | -2.9 | +2.0 | delay at 2074.65 ps, 0.45 fF (between) | -17.60 | 30.83 | kept |

14 of 14 arcs and edges are kept (100%).

## Cells marked dont_use

No cell is marked dont_use.

## Library

shallowsupply_L_TT_a0.40.lib was rewritten without the tables left out. The library as scaled is kept in shallowsupply_L_TT_a0.40.lib.unpruned, which signoff does not read.

Each arc left out has a line in left_out.txt, and each must stand in signoff/pending.
