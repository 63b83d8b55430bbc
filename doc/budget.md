# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. `make test` prints the time of each of its steps, so every CI log carries the current figures.

The figures below come from `.ci/run` on a fresh clone with an empty HOME and an empty ngspice cache (the runs of f343246 and aab096c also with TERM unset), under `taskset -c 0,1` (so `JOBS` is 2). The run of commit 696387a added BUFx8 to both samples, the mapping check, the chains and side states of the scaling step and the cheaper transients below, and took 24 min 52 s while a second CI run held the other six cores. The run of commit 8e7e8d6 added the scaling of R and SL on the mapping cells (INVx1, NAND2xp33 and BUFx8), their validation, mapping and signoff, and took 40 min 50 s with the other cores idle. The run of commit f343246 added the round trip of the shipped Liberty, the comparator beside the adder and OpenSTA's timing of both, and took 79 min 48 s, of which its first 24 minutes shared the machine with a five-core CI run. The run of commit aab096c, in which the R and SL scaling samples had left CI, took 47 min 48 s on the same day with the other cores idle.

| target | what runs | 696387a (s) | 8e7e8d6 (s) | f343246 (s) | aab096c (s) | 6710fed (s) | 3407db3 (s) | 65d8e60 (s) |
|---|---|---|---|---|---|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 16 | 26 | 52 | 39 | 28 | 14 | 14 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `make unit` | pytest, ngspice tests included | 27 | 61 | 134 | 109 | 111 | 55 | 56 |
| `make round-trip` | the 24 shipped TT files of R, L and SL through the split layout and back, then the adder and the comparator mapped onto the shipped L files and timed by OpenSTA with them and with their copies | | | 61 | 50 | 41 | 20 | 19 |
| `make sample` | `fit-devices` on R, L and SL, then the base library of INVx1, NAND2xp33, NAND3xp33, XNOR2xp5 and BUFx8 in each flavour, merged | 525 | 782 | 1498 | 1297 | 959 | 502 | 583 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0 | 1 | 1 | 1 | 1 | 1 | 1 |
| `make low` | anchors at five training alphas on the base grid, arc fit and rule choice of INVx1, NAND2xp33, NAND3xp33 and BUFx8 in L, `scale` to alpha 0.4, `spread --vs-spice` (2424 grid entries and 6260 midpoints) | 446 | 553 | 1074 | 1010 | 923 | 400 | 492 |
| `make check-arcs`, `check-left-out`, `check-corners` | own checks | 0 | 1 | 2 | 1 | 1 | 1 | 1 |
| `make sl-corner` | INVx1, NAND2xp33 and NAND3xp33 of SL from the sample: anchors, arc fit, `check-arcs`, `scale` to alpha 0.4, `spread --vs-spice` and `check-left-out`, and the scaled library must be written (added in 5a8fc1d, 309 s on eight cores) | | | | | | | |
| `make map-base` | both designs mapped onto the base library of R, L and SL, one flavour at a time, with the proof and OpenSTA (added after aab096c, whose CI mapped the base library of L alone once R and SL had left; 6 s alone on two cores on the build of 070564a) | | | | | 5 | 2 | 2 |
| `make map` | the adder (and from f343246 the comparator) mapped by Yosys and ABC onto the base and the scaled L library (after aab096c the scaled one alone), with a SAT proof (and from f343246 OpenSTA timing every output) | 1 | 1 | 5 | 5 | 2 | 1 | 2 |
| `make states` | INVx1 and AOI21xp5 of `lists/states.txt` in L characterised, their anchors, arc fit, `check-arcs`, `scale` to alpha 0.4 and `spread --vs-spice` (added in 2e7ba88) | | | | | | | 328 |
| `make low-R`, `make low-SL` | the same as `make low` to `make map` for INVx1, NAND2xp33 and BUFx8 in R and in SL | | 408, 452 | 793, 805 | left CI | left CI | left CI | left CI |
| `make paths` | both designs mapped onto the base L library and the scaled L library at alpha 0.4, timed by OpenSTA, and the worst driven path of each of the 20 classes of each design and library simulated in ngspice (80 whole-design runs), then `fanout2` with four INVx1 on each output the same way (16 runs, from 3407db3), then `aoi21chain` from `a` on the library of `make states` (4 runs in 65d8e60, which judged its min paths alone, and 6 runs after it) | | | | | 180 | 88 | 102 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer and merge faults | 42 | 36 | 83 | 72 | 69 | 96 for both configurations | 34 |
| `signoff run signoff/low_L.toml` | liberty, logic, arcs, and the R_ch fault, whose copy runs `make refit` clean and under the patch | 443, of which the fault took 440 | 131, of which the fault took 129 | 290, of which the fault took 286 | 297, of which the fault took 294 | 243, of which the fault took 240 | of which the fault took 73 | 87, of which the fault took 84 |
| `signoff run signoff/low_R.toml`, `low_SL.toml` | liberty, logic and arcs | | 2, 2 | 3, 3 | left CI | left CI | left CI | left CI |

The runs of f343246 and aab096c were made on a day when the machine ran the same work 1.7 to 1.9 times as long as in the run of 8e7e8d6 (`make low` 1010 s against 553 s, `make low-R` 793 s against 408 s, `make sample` 1297 s against 782 s), so that 8e7e8d6's work alone would have taken about 78 minutes. The round trip and OpenSTA's runs add about a minute and a half that day. On such a day the 45 minutes do not hold, so the R and SL scaling samples left CI first, in the order that the plan gives, which brought the run to 47 min 48 s, within the 60-minute limit. By the same ratio it would take about 27 minutes on the day of 8e7e8d6. `make low-R` and `make low-SL` still scale the mapping cells of R and SL with their own signoff configurations for a developer, and the release run scales, validates and signs off every cell of the specification in R and SL (release run of commit 3b200e3, 61 minutes on six cores for all three flavours). Runs on this machine also differ by up to 50% from one to the next with no change of the work: `make sample` took 525 s, 767 s and 782 s in three two-core runs before these, and a one-cell characterisation on two idle cores took 46 to 63 s in four repeats.

The run of commit ffdeb2c extended every load index down to 0.1 fF, one more load or two for each arc with their midpoints, and added `invnand2` to `make paths`. On six cores (`taskset -c 2-7`) beside a two-core CI run of the same commit, it took 55 min 18 s: `make unit` 198 s, `make round-trip` 28 s, `make sample` 1126 s, `make low` 1146 s, `make states` 474 s, `make paths` 108 s, the other steps 11 s, and the four signoff runs 195 s. The two-core run took 2092 s for `make sample` alone, so the 45 minutes on two cores do not hold on this machine.

The run of commit 5a8fc1d added `make sl-corner`, which scales INVx1, NAND2xp33 and NAND3xp33 of SL to alpha 0.4, validates them and requires the library, and read every direct run of `spread` with a step of a fortieth of the smallest expected delay or transition, four times finer than before. On eight cores, beside `make flow` and `paths` runs of three to six workers for most of it, it took 38 min 5 s: `make unit` 135 s, `make round-trip` 14 s, `make sample` 487 s, `make low` 922 s, `make sl-corner` 309 s, `make states` 269 s, `make paths` 48 s, the other steps 5 s. No two-core run was made, so the 45 minutes on two cores, which did not hold before, are not measured for it.

The run of commit 65d8e60 added `make states` and the side-state chain of `make paths`, and took 28 min 34 s on two cores, its first 16 minutes beside a six-core CI run of the same commit that took 16 min 5 s. The two signoff configurations of the chain's library (`signoff/states_L.toml`, `states_L_a0p40.toml`) came after it and add a few seconds of checks.

The run of commit 3407db3 added `fanout2`, the driver waveform and the pin capacitance to the pin's own crossing, and took 19 min 40 s on two cores, its first 11 minutes beside a six-core CI run of the same commit that took 11 min 34 s. The machine ran the same work about twice as fast as on the day of 6710fed, so the figures of the two runs are not a measure of the change.

The run of commit 6710fed added the timed paths and the pin capacitance of a driven pin, and took 42 min 28 s on two cores. Its first 24 minutes shared the machine with a six-core CI run of the same commit, and most of the rest with `make low-R`, `make low-SL` and their timed paths on four other cores. It is within the 45 minutes, with the R_ch fault's refit at 240 s against the plan's three minutes.

`make paths` was timed alone before it joined CI, on two cores (`taskset -c 0,1`, `-j 2`) with an empty cache, on the libraries of a `make sample low` of the working tree that adds it: 160 s, while helpers' unit tests held other cores. A whole-design run takes about 3.5 s at 0.7 V and 7 s at 0.292 V after the step of a path run went from a tenth to a quarter of the fastest stage, which halved it and moved no delay of four `cmpmux4` paths by more than 0.2 ps.

The R_ch fault's refit took 286 and 294 s on that day, over the three minutes that the plan sets for it, and 129 s in the run of 8e7e8d6.

The signoff figures are the sums of the times that its checks print. signoff sets OMP_NUM_THREADS to 1 for the command of a fault (a probe printed it in the fault's clean run), and `nproc` follows that variable, so `make refit` under the R_ch fault used to run with one worker (440 s in the run of 696387a). `JOBS` now counts the CPUs that the process may use without it, and each ngspice run is held to one thread by the runner itself, so the fault's refit runs with two workers (129 s).

## Transients

Nearly all of the characterisation time goes into the `tran` analyses of the arc decks, one for each slew that a deck holds. Each is bound by its maximum step, and BSIM-CMG evaluation takes most of the time of an accepted point, so the step and the solver options are left as they are. Two changes make the transients cheaper.

The first pilot of a cell, which has no run to go by, stops after 200 ps and 40 ps for every femtofarad of its largest load, times the stretch of the device fit at the supply. The stretch is 1 at the library's own supply, which needs no device fit. Because the kit sizes each load grid to its cell's drive, a load counts only as its share of the 46.08 fF that a unit-drive grid ends on. The stop used to grow as (0.7 V/V_DD)^4, which is 44.5 at 0.271 V against a stretch of 12.7, and BUFx8 counted its 368.64 fF in full, so its first pilots ran 16 times as long as its outputs took to settle at 0.7 V. A run whose output has not settled by its stop is run again with a later one, as before.

The operating point at the start of each `tran` now converges in direct Newton. Without a guess, direct Newton does not converge on the nodes that an on nmos holds a few microvolts above ground (not within 500 iterations either), so ngspice went on to dynamic gmin stepping, 129 iterations in all for each `tran`. Every node whose level the inputs fix is now given that level as a `.nodeset`, found switch by switch from the cell's transistors, and the operating point takes 5 to 10 iterations. This cuts the Newton iterations of the NAND3xp33 base decks by 11%.

The truth table runs one deck a vector and the pin capacitance one deck a pin, and both start from the same nodesets. Some operating points fail direct Newton, gmin stepping and source stepping alike (72 vectors among the truth tables of the 161 combinational L cells outside the project's lists, run on the decks of commit 1bd33b0), and ngspice's own last resort, a pseudo-transient of 10 us, ran past 60 s on 12 of them. Every deck, the arc decks included, therefore sets `optran` to a power-up of 2 ns in 1 ps steps with a 1 ns supply ramp, stretched with the gate delay, which found all 72 in at most 5.8 s each. It is tried only after the other three, so an operating point that they find is unchanged.

| step | what runs | transients | core-seconds before | core-seconds after | transients per core-second before | transients per core-second after |
|---|---|---|---|---|---|---|---|
| base library | `characterise` of INVx1, NAND2xp33, NAND3xp33 and XNOR2xp5 L at 0.7 V | 1246 | 330 | 309 | 3.8 | 4.0 |
| anchors | `fit-arcs` of INVx1, NAND2xp33 and NAND3xp33 L at alphas 0.3, 0.5, 0.7, 1.0 and 1.3 | 1260 | 476 | 307 | 2.6 | 4.1 |
| validation | `spread --vs-spice` of the same three cells scaled to alpha 0.4 (0.2916 V) | 564 | 256 | 177 | 2.2 | 3.2 |

The figures before come from commit 093ba7e, and those after from 093ba7e with the changes to `cells/characterise.py` and `cells/measure.py` that this section describes, which land in the commit that adds it. Each step ran as the Makefile runs it (`characterise --flavour L` on a list of the four cells, then `subset`, `fit-arcs`, `scale --alpha 0.4` and `spread --vs-spice`), with `-j 3` under `taskset -c 5-7`, in a fresh build folder with an empty cache, while other runs held the other five cores. A transient is one `tran` of a deck that ran, and a core-second is a second of user and system time of the ngspice runs. Each figure is the mean of three or four runs, which spread by up to 30% on the shared machine, so the 6% of the base step is within that spread. Neither side had a run that failed or was run again. In single runs of BUFx8, which none of these steps holds, the base characterisation went from 370 to 92 core-seconds and the alpha 0.3 anchor grid from 531 to 65 core-seconds, with the same 71 and 15 transients.

The results were held against reference runs with a quarter of the step and reltol 1e-4, for INVx1, NAND3xp33 and BUFx8 L at 0.7 V (the base characterisation with its midpoints and added points) and on the alpha 0.3 anchor grid at 0.271 V. The largest move of a delay from the reference is 0.10 to 0.35% and that of a transition 0.69 to 1.60%, the same before and after to the third digit. The stop of the first pilot changes no value. The nodesets move single NAND3xp33 values by up to 0.05% either way, which took its largest transition move at 0.271 V from 1.5995% to 1.6040%.

## Parser

`read_library` must read and check the largest shipped file, asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz (22 MB unzipped), in at most 1.5 times the CPU time that OpenSTA 3.1.0 takes for `read_liberty` of the same file. Both are timed from outside as whole processes, so Python's start-up, the imports and the freeing of the tree at exit count in full. The two commands ran in turn on core 7 alone, nine times each after one warm-up run, and the ratio is the median of the nine pairs. Every time is the median of user plus system seconds. The in-process time is that of the `read_library` call alone, the median of seven fresh processes on the same core. The figures before come from commit cfc001c, and those after from the working tree of commit cfc001c with the parser change that this section describes, which lands in the commit that adds it.

| what runs | before (s) | after (s) |
|---|---|---|---|
| `sta -no_splash -exit` on a script of one `read_liberty` | 2.05 | 2.09 |
| Python on a script that imports `read_library` and reads the file | 5.16 | 2.78 |
| ratio of the two | 2.52 | 1.31 |
| `read_library` in process | 5.30 | 2.07 |

Most statements of a Liberty file come in a few plain forms, and each of them is now read whole by one regular expression instead of token by token. A table group that holds only index_1, index_2 and values is a single match. Any other statement, such as an unquoted function or one with a comment inside, a line joined outside parentheses, a bracket or '+' in a word, a backslash or a character outside printable ASCII in a string, or a newline in place of ';', goes to the token reader as before, so the tree and the error messages do not change. The trees of the 24 shipped TT NLDM files of R, L and SL are the same before and after, down to the quoting of every value and the offset of every statement. The garbage collector is held off while the tree is built and checked, because each of its passes walked the whole tree, which cost about 0.9 s of the parse. Names and the strings that repeat, such as index strings, are held once. `check_library` passes a table whose rows are plain decimal numbers with one pattern match and makes no float for it.

Of the 2.78 s, about 0.3 s is the start-up with its imports (numpy among them, through the package), about 0.2 s the unzipping and about 0.6 s the freeing of the tree at exit. The machine is shared, and the median of OpenSTA alone ranged from 1.65 to 2.26 s over seven such calls on the same day, so only the ratio of paired runs is worth comparing.
