This report was written by `shallowsupply spread low/L/a0.40 --vs-spice` in the run of `.ci/run` on a fresh clone of commit 5a8fc1d, and copied here unchanged below this line.

# Validation of L at alpha 0.40

Run on 2026-12-23 17:05 from commit 5a8fc1db599b.
The scaled library shallowsupply_L_TT_a0.40.lib (V_DD 0.292 V, V_TH 0.2083 V, alpha 0.40, corner TT) was compared with direct ngspice runs at the same supply, at 2296 grid entries and at 5916 midpoints between them, where the table is interpolated. The error is scaled minus simulated, and its bound is 5% of the simulated value or 2 ps, whichever is larger. An arc and edge whose worst point misses is left out. Only the delay and transition tables are compared, and pin capacitance is not.

## Arcs

| cell | arc | output edge | worst delay error (%) | worst transition error (%) | worst point | error (ps) | bound (ps) | result |
|---|---|---|---|---|---|---|---|---|
| BUFx8_ASAP7_75t_L | A to Y positive_unate | rise | -1.8 | +4.1 | transition at 259.331 ps, 3.25945 fF (grid) | +3.20 | 3.91 | kept |
| BUFx8_ASAP7_75t_L | A to Y positive_unate | fall | -2.0 | +3.2 | transition at 259.331 ps, 3.25945 fF (grid) | +2.78 | 4.31 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | rise | -3.0 | +2.5 | delay at 2420.43 ps, 0.255 fF (between) | -11.20 | 18.38 | kept |
| INVx1_ASAP7_75t_L | A to Y negative_unate | fall | -3.0 | +2.6 | delay at 2420.43 ps, 0.255 fF (between) | -11.34 | 18.94 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.5 | -2.2 | delay at 1037.32 ps, 1.08 fF (between) | -13.79 | 27.47 | kept |
| NAND2xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.6 | +3.1 | transition at 1037.32 ps, 0.1 fF (between) | +4.29 | 6.86 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.6 | -2.4 | delay at 1037.32 ps, 1.08 fF (between) | -13.85 | 26.99 | kept |
| NAND2xp33_ASAP7_75t_L | B to Y negative_unate | fall | -3.1 | +1.9 | delay at 1037.32 ps, 0.23 fF (between) | -8.14 | 13.26 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | rise | -2.7 | -2.6 | delay at 2074.65 ps, 4.32 fF (between) | -27.75 | 50.70 | kept |
| NAND3xp33_ASAP7_75t_L | A to Y negative_unate | fall | -2.9 | +1.7 | delay at 2074.65 ps, 0.23 fF (between) | -11.30 | 19.49 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | rise | -2.7 | -2.6 | delay at 2074.65 ps, 4.32 fF (between) | -27.53 | 51.15 | kept |
| NAND3xp33_ASAP7_75t_L | B to Y negative_unate | fall | -3.1 | +2.4 | delay at 2074.65 ps, 0.23 fF (between) | -12.90 | 21.10 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | rise | -2.7 | -2.6 | delay at 2074.65 ps, 4.32 fF (between) | -27.51 | 51.67 | kept |
| NAND3xp33_ASAP7_75t_L | C to Y negative_unate | fall | -3.0 | +2.7 | delay at 2074.65 ps, 0.23 fF (between) | -13.09 | 22.16 | kept |

14 of 14 arcs and edges are kept (100%). An arc of more than one side state is compared in its default group, with the slowest state's run, and in each `when` group, with that state's run. When one of them misses, the edge is left out of all of them.

## Cells marked dont_use

No cell is marked dont_use.

## Library

shallowsupply_L_TT_a0.40.lib was rewritten without the tables left out. The library as scaled is kept in shallowsupply_L_TT_a0.40.lib.unpruned, which signoff does not read.

Each arc left out has a line in left_out.txt, and each must stand in signoff/pending.
