# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. `make test` prints the time of each of its steps, so every CI log carries the current figures.

The figures below come from `.ci/run` on a fresh clone with an empty HOME and an empty ngspice cache, under `taskset -c 0,1` (so `JOBS` is 2), of commit f226080 (before) and of commit 696387a (after), which added BUFx8 to both samples, the mapping check, the chains and side states of the scaling step and the cheaper transients below. The whole run took 35 min 40 s before and 24 min 52 s after. In the run of 696387a the other six cores were busy with a second CI run.

| target | what runs | seconds before | seconds after |
|---|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 31 | 16 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0 | 0 |
| `make unit` | pytest, ngspice tests included | 55 | 27 |
| `make sample` | `fit-devices` on R, L and SL, then the base library of the CI sample in each flavour, merged (after: BUFx8 added to INVx1, NAND2xp33, NAND3xp33 and XNOR2xp5) | 954 | 525 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0 | 0 |
| `make low` | anchors at five training alphas on the base grid, arc fit and rule choice of the L sample, `scale` to alpha 0.4, `spread --vs-spice` (after: BUFx8 added to INVx1, NAND2xp33 and NAND3xp33, 2424 grid entries and 6260 midpoints) | 743 | 446 |
| `make check-arcs`, `check-left-out`, `check-corners` | own checks | 1 | 0 |
| `make map` | a 4-bit adder mapped by Yosys and ABC onto the base and the scaled L library, with a SAT proof | | 1 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer and merge faults | 55 | 42 |
| `signoff run signoff/low_L.toml` | liberty, logic, arcs, and the R_ch fault, whose copy runs `make refit` clean and under the patch | 314, of which the fault took 312 | 443, of which the fault took 440 |

A second two-core run, of commit 9a725a0 (the same sample, with the corner left out by the gate and the fit's refusal of steps where the model does not settle), took 33 min 34 s while a four-core CI run and other runs held the other six cores. Its steps were slower by 28 to 56% (`make unit` 42 s, `make sample` 767 s, `make low` 573 s, the fault 572 s), so the spread between runs on this shared machine is about as large as the saving, and the margin to 45 minutes is about 11 minutes at the slower figure.

The signoff figures are the sums of the times that its checks print. The R_ch fault is now the largest single step, because signoff runs its `make refit` with one worker and the chain of BUFx8 doubles that arc's model runs in the rule choice. It took the same 440 s on six cores, so it does not shrink with more workers.

## Transients

Nearly all of the characterisation time goes into the `tran` analyses of the arc decks, one for each slew that a deck holds. Each is bound by its maximum step, and BSIM-CMG evaluation takes most of the time of an accepted point, so the step and the solver options are left as they are. Two changes make the transients cheaper.

The first pilot of a cell, which has no run to go by, stops after 200 ps and 40 ps for every femtofarad of its largest load, times the stretch of the device fit at the supply. The stretch is 1 at the library's own supply, which needs no device fit. Because the kit sizes each load grid to its cell's drive, a load counts only as its share of the 46.08 fF that a unit-drive grid ends on. The stop used to grow as (0.7 V/V_DD)^4, which is 44.5 at 0.271 V against a stretch of 12.7, and BUFx8 counted its 368.64 fF in full, so its first pilots ran 16 times as long as its outputs took to settle at 0.7 V. A run whose output has not settled by its stop is run again with a later one, as before.

The operating point at the start of each `tran` now converges in direct Newton. Without a guess, direct Newton does not converge on the nodes that an on nmos holds a few microvolts above ground (not within 500 iterations either), so ngspice went on to dynamic gmin stepping, 129 iterations in all for each `tran`. Every node whose level the inputs fix is now given that level as a `.nodeset`, found switch by switch from the cell's transistors, and the operating point takes 5 to 10 iterations. This cuts the Newton iterations of the NAND3xp33 base decks by 11%.

| step | what runs | transients | core-seconds before | core-seconds after | transients per core-second before | transients per core-second after |
|---|---|---|---|---|---|---|
| base library | `characterise` of INVx1, NAND2xp33, NAND3xp33 and XNOR2xp5 L at 0.7 V | 1246 | 330 | 309 | 3.8 | 4.0 |
| anchors | `fit-arcs` of INVx1, NAND2xp33 and NAND3xp33 L at alphas 0.3, 0.5, 0.7, 1.0 and 1.3 | 1260 | 476 | 307 | 2.6 | 4.1 |
| validation | `spread --vs-spice` of the same three cells scaled to alpha 0.4 (0.2916 V) | 564 | 256 | 177 | 2.2 | 3.2 |

The figures before come from commit 093ba7e, and those after from 093ba7e with the changes to `cells/characterise.py` and `cells/measure.py` that this section describes, which land in the commit that adds it. Each step ran as the Makefile runs it (`characterise --flavour L` on a list of the four cells, then `subset`, `fit-arcs`, `scale --alpha 0.4` and `spread --vs-spice`), with `-j 3` under `taskset -c 5-7`, in a fresh build folder with an empty cache, while other runs held the other five cores. A transient is one `tran` of a deck that ran, and a core-second is a second of user and system time of the ngspice runs. Each figure is the mean of three or four runs, which spread by up to 30% on the shared machine, so the 6% of the base step is within that spread. Neither side had a run that failed or was run again. In single runs of BUFx8, which none of these steps holds, the base characterisation went from 370 to 92 core-seconds and the alpha 0.3 anchor grid from 531 to 65 core-seconds, with the same 71 and 15 transients.

The results were held against reference runs with a quarter of the step and reltol 1e-4, for INVx1, NAND3xp33 and BUFx8 L at 0.7 V (the base characterisation with its midpoints and added points) and on the alpha 0.3 anchor grid at 0.271 V. The largest move of a delay from the reference is 0.10 to 0.35% and that of a transition 0.69 to 1.60%, the same before and after to the third digit. The stop of the first pilot changes no value. The nodesets move single NAND3xp33 values by up to 0.05% either way, which took its largest transition move at 0.271 V from 1.5995% to 1.6040%.
