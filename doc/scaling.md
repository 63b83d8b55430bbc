# Scaling to a low supply

The scaled library at V_DD = V_TH(1 + alpha) is built from direct ngspice runs at the training supplies, carried to the new supply by an arc model in the form of Kang, Park and Min (V_GS - V_TH scaling for low power CMOS circuit, section II). The model carries only the step between neighbouring training supplies, and the measured tables carry the shape. No run at alpha 0.4 or 0.85 reaches a fit, a rule choice or a table. Alpha 0.4 served as the development check of the method, because the anchors and the arc model were redesigned after misses there (design review rows DR11 and R3), so alpha 0.85, which nothing has touched, is the judge of a release.

## Supplies

V_TH of a flavour is the larger of its nmos and pmos thresholds from `fit-devices`. V_DD is rounded to the millivolt. For flavour L at TT (V_TH 0.2083 V) the supplies are as follows.

| alpha | use | V_DD (V) |
|---|---|---|
| 0.3, 0.5, 0.7, 1.0, 1.3 | training: anchors, arc fit, rule choice | 0.271, 0.312, 0.354, 0.417, 0.479 |
| 2.36 | nominal, the base library | 0.7 |
| 0.4 | validation in CI | 0.292 |
| 0.85 | validation in the release | 0.385 |

## Arc model

Each arc and output edge is an input edge of the driver waveform of its supply at the table's slew (`doc/paths.md`, section Input edge) into the pulling network, the devices that join the output to the rail it moves toward under the arc's side state. The network's resistance in one-fin units comes from the netlist, so a stack of three 3-fin devices is 1.0 and an inverter's 3-fin device is 1/3. Its saturated current is the gate drive over R_TOT(drive) = R_sat + R_sd + R_ch1/drive, evaluated by the one R_TOT function that the device fit also uses. R_sat is one fin's R_sat from the device fit times the network's units. R_sd and R_ch1 are fitted per arc. The drive is smoothed over 40 mV around V_TH so that the device conducts near its threshold current there. The current falls in the linear region as V_DS drops below the drive. While the input lies between the two thresholds, the opposing network's current is subtracted. The output node carries the load plus an intrinsic C_int. The model is integrated in 400 steps, and gives the delay at the library's 50% points and the 10 to 90% transition. Under a light load the output edge is a few hundredths of the input's and gets a handful of those steps, so there the model's transition is far from its own fine solution (23.6 against 18.11 ps from 40000 steps at 0.7 V, 320 ps and 0.1 fF, a listed miss in `tests/test_scaling.py`). The anchors' corrections carry that error, and the leave-one-out gate and `spread` judge what comes out; `signoff/pending` lists the miss.

C_int comes from the base table's delay against load at the smallest slew. It is the load that, added to each of the three smallest loads, gives the model with the device's own terms the table's mean delay there, so that the input edge is not counted as load. R_sd and R_ch1 are fitted by least squares in log delay at the middle slew of each training supply and every load. A term that the free fit puts below zero is held at zero, the other is refitted, and `check-arcs` lists the arc. Arcs are fitted in parallel over the `-j` workers.

## Side states and stages

An arc of more than one side state has a default timing group and a timing group with `when` for each state, as the kit's Liberty does. Each entry of the default group keeps the slowest side state at that point, so its model runs every side state of the arc and takes, point by point, the largest delay and the largest transition, as the entries do. The tables of a `when` group are predicted by the model of that state alone, corrected by that state's own anchors. OpenSTA's max analysis therefore finds the slowest state and its min analysis the fastest. Each state has its own pulling and opposing networks, found from the netlist under that state's input levels. A parallel pair of which only one device conducts (AOI22xp5 rising) and a pulling path whose shape changes with the state (MAJIxp5) are therefore modelled in the state where they occur.

The levels of the inner nets come from a switch-level pass over the netlist, once for the inputs before the edge and once after it. When only the output changes, the arc is one stage and the inner nets are held at their levels, as on the negative unate arcs of XNOR2xp5, whose inner NAND stays high. When an inner net changes as well, the arc is a chain. The first stage drives the inner net, the second stage takes the inner net's edge as a driver-waveform edge of the first stage's transition, and the two delays add. BUFx8 and the positive unate arcs of XNOR2xp5 are chains. An arc on which more than one inner net switches stops the fit, because no cell of the specification has one.

R_sd and R_ch1 are fitted for the output stage of the first side state, and every other network of the arc takes the same multiples of its own device terms times its units. The inner net's load is its gate fins times the arc's input pin capacitance a fin in the base library (BUFx8 L: 48 fins at 0.664 fF, the mean of its rise and fall capacitance, over 8 fins, 3.99 fF). C_int loads the output stage only. For a chain, the intercept of delay against load also holds the first stage's delay, so C_int can come out below zero. It is then held at zero, and `check-arcs` lists the arc as for a negative R term.

| cell | arcs and senses | side states an arc | stages | form |
|---|---|---|---|---|
| INVx1, NAND2xp33, NAND3xp33 | 1, 2, 3 | 1 | 1 | one network |
| AOI21xp5 | 3 | 1 (A1, A2), 3 (B) | 1 | slowest state and each state |
| AOI22xp5 | 4 | 3 | 1 | slowest state and each state |
| OAI211xp5 | 4 | 1 (A1, A2), 3 (B, C) | 1 | slowest state and each state |
| MAJIxp5 | 3 | 2 | 1 | slowest state and each state, networks differ by state |
| XNOR2xp5 | 2 pins, each positive and negative unate | 1 | 2 positive, 1 negative | chain, or one network |
| BUFx8 | 1 | 1 | 2 | chain |

## Anchors and entries

At each training supply every arc, side state and edge is run at every slew and load of the base grid, with the slews stretched by the ratio of V_DD/I_Dsat (nmos plus pmos) to its nominal value. The stretch takes the I_Dsat that `fit-devices` measured at that supply, never the fitted R_TOT form, so the anchor decks do not move when the form changes. At a supply that the device fit did not measure, such as alpha 0.4, the log of the stretch is interpolated linearly in log alpha between the measured supplies. The anchors keep, for each arc and edge, the slowest side state entry by entry and, for an arc of more than one state, each state's own table. At the nominal supply they are read from the base library's default and `when` groups.

An entry at the new supply is the arc model there plus a correction taken from the anchors. The correction is the anchor's miss of the model, either as a difference divided by that supply's stretch (shift) or as a ratio of remainders after the edge's offset, the time from its 50% point to its crossing of V_TH, is removed (ratio). It is interpolated in log slew, on the slew axis divided by the stretch, and linearly in load. It is taken from the nearest training supply (nearest) or from the two that bracket the new one, weighted by distance in alpha (blend).

The scaled index_1 is the base index_1 times the stretch, and index_2 keeps the base loads. Every limit follows the index that it bounds, so `default_max_transition` and each pin's `max_transition` are multiplied by the stretch and `max_capacitance` is kept. Where bilinear interpolation of the predicted table misses the predicted value at an interval midpoint by more than 2.5% or 1 ps, the midpoint joins the index, at most three an axis. Pin capacitance is interpolated in alpha between load runs at the training supplies. Power groups are left out, because the model does not predict them.

## Extent

`scale` refuses a supply that rounds to V_TH or below, and an alpha outside the span of the training alphas (0.3 to 1.3) unless `--extrapolate` is given. With it, the library carries a `comment` attribute and the report a note that say the tables are extrapolated and that no direct run has checked the method there.

## Rule choice and the leave-one-out gate

`fit-arcs` leaves each inner training alpha (0.5, 0.7, 1.0) out in turn, repeats the arc fit without it, and predicts its anchors from the others by each of the four rules. An arc and edge scores its worst error over the three left-out supplies, in delay or transition and over its default table and each state's own, as a share of the bound (5% of the run or 2 ps, whichever is larger). The rule that keeps the most arcs and edges within the bound is chosen, and a tie goes to the smaller worst error among those kept, so an arc that misses under every rule does not decide the rule for the others. The choice is written into the arc fit before the scaled library exists.

A left-out supply is one that the fit did not see, so the leave-one-out error is held to the same bound as validation. An arc and edge that still misses under the chosen rule is left out of every scaled library of the flavour: `scale` drops its tables and marks the cell `dont_use`, and `check-arcs` fails unless it stands in `signoff/pending` as `left_out:FLAVOUR/leave_one_out:CELL/PIN-OUTPUT/EDGE` with its error. If it belongs to INVx1, NAND2xp33 or BUFx8, the corner is left out as in validation, because a design cannot be mapped without them. `scale` then writes no library, only `scale.json`, its report and a `left_out.txt` whose corner line the pending list must hold, and `spread` says that it has nothing to run.

| rule | arcs and edges kept | worst error, share of the bound |
|---|---|---|
| ratio-nearest | 0 of 40 | 7.4 |
| ratio-blend | 2 of 40 | 202 |
| shift-nearest | 8 of 40 | 1.96 |
| shift-blend | 40 of 40 | 0.62 |

These figures come from `fit-arcs` in the release run of commit 2026a57, on all eight cells of the specification in L. The two senses of a non-unate XNOR2xp5 input count as one item, so 44 arcs and edges make 40. The worst of the chosen rule is NAND3xp33 C to Y fall, and no arc is left out. The ratio rules blow up where the remainder after the edge's offset comes near zero, at large slews near threshold. On INVx1, NAND2xp33 and NAND3xp33 alone (CI run of commit c99b116) the scores were 0, 0, 4 and 12 of 12, with the same worst of 0.62.

## Delay split

The report of `scale` gives, per cell and alpha, tau_pd1 and tau_pd2 as tau_Rsat, tau_Rsd and tau_Rch (equations 10 and 11) as shares of the delay. They come from the device fit, not from the arc fit, which holds R_sd at zero on every L falling arc. R_sat and R_sd are both constant in R_TOT, so delay data cannot tell them apart, and R_sd is the device's own, the card against its copy with RDSW and RDSWMIN at zero.

One fin's R_sat, R_sd and R_ch1 times the network's units are run through the arc model with the arc's C_int and opposing network, at the middle slew of the base grid stretched to the supply and at every load. The delay that a term sets is its elasticity R dD/dR in the model. In the closed form that is (C_L/2) R V_DD/(V_GS - V_TH), which equation 10 splits by V_DD = V_TH + (V_GS - V_TH). The tau_pd1 share is therefore V_TH/V_DD of the pulling device by the form of the model, and each tau_R takes the rest of its term. R_sat and R_sd enter the model only as their sum and share its delay in the device's proportion. The time the input edge takes to reach V_TH depends on no term and is not shared out.

Cells differ only in how tau_pd2 divides between R_ch and the series terms, because a slow ramp or a small load keeps the device at low drive for more of the delay, where R_ch1/(V_GS - V_TH) weighs more. At L alpha 0.4 the single-stage cells come out alike, within 0.004 in every share.

| cell | tau_pd1 | tau_Rsat | tau_Rsd | tau_Rch |
|---|---|---|---|---|
| INVx1 | 0.703 | 0.016 | 0.031 | 0.249 |
| NAND2xp33 | 0.703 | 0.018 | 0.034 | 0.245 |
| NAND3xp33 | 0.703 | 0.018 | 0.034 | 0.245 |
| nmos, closed form | 0.713 | 0.024 | 0.046 | 0.216 |

Contention cannot show at this supply, because 0.292 V lies below V_TH,n + V_TH,p = 0.411 V. These shares come from `scale` in the CI run of commit c99b116.

Two checks stand at INVx1 L, A to Y falling, 0.292 V, 43.2 ps and 2.88 fF.

| check | figures | bound |
|---|---|---|
| four shares by hand from the device figures (`tests/test_split.py`) | V_GS - V_TH = 0.0837 V, R_ch1/(V_GS - V_TH) = 25,795 Ohm, R_TOT = 34,224 Ohm give 0.7134, 0.0242, 0.0464 and 0.2160; the model gives 0.7134, 0.0244, 0.0468 and 0.2154 | 5% of each share |
| ngspice on the card and with RDSW and RDSWMIN at zero, against the model without R_sd | 96.60 ps and 82.18 ps, a drop of 14.42 ps; the model drops 10.16 ps | runs over model within a factor of root 2 of 1.25 |

The model's drop is 3.47 times its own tau_Rsd of 2.93 ps, close to V_DD/(V_DD - V_TH) = 3.49, because R_sd enters tau_pd1 as well (design review DR15). The runs drop 1.42 times as much as the model, where 1.25 is expected, because the device fit's R_sd of 5,543 Ohm is the mean over the training alphas of the gap between the two cards, and at 0.292 V that gap is 6,941 Ohm. At the split's reference slew (80 ps, 691 ps stretched) the runs drop 1.6 to 2.4 times the model from 11.52 down to 0.72 fF, so near threshold with a slow ramp tau_Rsd is likely understated.

## Checks

| check | what | bound |
|---|---|---|
| cache check in `scale` | the cached device fit gives its recorded I_Dsat, and the cached arc fit its recorded delays, through the shared R_TOT function | 0.1% |
| leave-one-out gate in `fit-arcs`, judged by `check-arcs` | each arc and edge at each left-out training alpha, every grid entry of the default table and of each state's | 5% or 2 ps |
| `spread --vs-spice` | every grid entry and every interval midpoint against direct runs at the new supply, the default group against the slowest state and each `when` group against its own state; each run's step is a fortieth of the smallest delay or transition that it expects; halving it moved XNOR2xp5 B to Y's transition at alpha 0.4, 2074.65 ps and 0.1 fF by 0.08% (`tests/test_spread.py`) | 5% or 2 ps |
| `signoff run signoff/low_L.toml` | arcs on and between grid points, liberty, logic, the R_ch fault | signoff's own |
| `signoff run signoff/states_L.toml`, `states_L_a0p40.toml` | the library of `make states` (INVx1, AOI21xp5) at 0.7 V and alpha 0.4, each `when` group's arcs in its own side state, liberty, logic | signoff's own |
| `signoff run signoff/low_R.toml`, `low_SL.toml` (after `make low-R`, `make low-SL`, outside CI) | arcs on and between grid points, liberty and logic of the mapping cells in R and SL | signoff's own |
| `corners --check` | the committed corner vdd against the fresh fit | 1 mV |
| `map` (`make map-base`, `make map`) | a 4-bit ripple adder and a nibble comparator (`tests/cases/paths/`) mapped by Yosys's default `abc -liberty` onto the base library of each flavour and onto the scaled library (L in CI, R and SL in `make low-R` and `make low-SL`), with a SAT proof that the netlist computes the design, then timed by OpenSTA with the same library | ABC must not fail, the netlist holds only library cells that are not dont_use, OpenSTA reads the library and netlist with no warning, and every output ends a max and a min path |
| `round-trip` (`make round-trip`) | every shipped TT NLDM file of R, L and SL written in the split layout, joined by make and read back; both designs mapped onto the shipped SIMPLE, INVBUF, AO and OA files of L and timed by OpenSTA with those files and with their copies | every group, attribute, comment, quoting and table number equal; the two OpenSTA reports (20 max and 20 min paths) identical, and OpenSTA's warnings on the copies the same as on the shipped files |

An arc and edge that misses in `spread`, in its default group or in any `when` group, is left out of all of them, its cell gets `dont_use`, and it must stand in `signoff/pending` with its worst error. If INVx1, NAND2xp33 or BUFx8 misses, the whole corner is left out.

The cache check compares the cached fits with what they recorded. A fault that is present when the fits are made records fits that agree with themselves, so this check does not catch such a fault and is not counted as a check on the method.

## The R_ch fault

The planted fault evaluates R_ch at V_DD instead of V_GS - V_TH in the shared R_TOT function. Its `[[fault]]` entry in `low_L.toml` runs `make refit`, which makes the device fit, the arc fit and the rule choice afresh in the copy from the ngspice cache and then runs `check-arcs`. The anchor decks do not depend on the form, and the cache key holds the contents of the model card and netlist but not their paths, so the copy runs no new transient.

| figure | clean | under the fault |
|---|---|---|
| arcs and edges within the leave-one-out bound (shift-blend) | 14 of 14 | 9 of 14 |
| worst leave-one-out error of INVx1 A to Y fall, share of the bound | 0.43 | 1.18, +5.9% (+8.73 ps) at alpha 1.0, delay at 11.9 ps and 23.04 fF |

Under the fault, INVx1 A to Y fall, NAND2xp33 A and B to Y fall, NAND3xp33 C to Y fall and BUFx8 A to Y rise miss, and `check-arcs` fails because none of them stands in the pending list. INVx1 is a mapping cell, so `scale` would also leave the corner out. These figures come from the fault's run in `signoff run signoff/low_L.toml` on the sample whose load indices reach down to 0.1 fF (design review R48), INVx1, NAND2xp33, NAND3xp33 and BUFx8. signoff runs `make refit` clean and under the patch, which took 139 s in all there on eight cores.

## Results

The release run of commit 3b200e3 (`make release`, report in Release run at tt) scaled all eight cells of the specification in R, L and SL to alpha 0.4 and 0.85 and compared every grid entry and every interval midpoint with direct ngspice runs. R and SL took the method as it stands for L, and none of its parts needed a change. Every arc and edge was kept at both supplies in every flavour, `signoff run` passed on all six libraries, and the adder mapped onto each of them. The leave-one-out worst is a share of the bound over the inner training alphas, under the chosen rule (shift-blend in every flavour).

| flavour | alpha | V_DD (V) | arcs and edges kept | worst delay error (%) | worst transition error (%) | leave-one-out worst |
|---|---|---|---|---|---|---|
| R | 0.4 | 0.387 | 44 of 44 | -2.0 (AOI22xp5) | +3.3 (MAJIxp5) | 0.75 |
| R | 0.85 | 0.512 | 44 of 44 | -2.2 (INVx1) | +2.6 (MAJIxp5) | 0.75 |
| L | 0.4 | 0.292 | 44 of 44 | -2.9 (NAND3xp33) | +3.8 (MAJIxp5) | 0.62 |
| L | 0.85 | 0.385 | 44 of 44 | -2.6 (NAND3xp33) | +2.9 (BUFx8) | 0.62 |
| SL | 0.4 | 0.204 | 44 of 44 | -4.4 (NAND3xp33) | +4.1 (BUFx8) | 0.54 |
| SL | 0.85 | 0.270 | 44 of 44 | -4.2 (NAND3xp33) | +3.9 (BUFx8) | 0.54 |

Alpha 0.4 served as the development check in L, and the L cells had been run there before. R and SL had been run only on INVx1, NAND2xp33, NAND3xp33 and BUFx8 at alpha 0.4 before the release run, and alpha 0.85 had not been run in R or SL, so no fit, rule or table saw it. The worst delay error is negative in every flavour and lies between grid points at the largest slews, which points to a bias of the correction that every cell kind shares. SL comes closest to the bound, with NAND3xp33 at -4.4% of its delay. The free arc fit puts R_sd below zero on 34 of 44 SL arcs and edges, against 10 in R and 24 in L (each listed in `signoff/pending`), so the constant part of the SL device fit already exceeds what the cells show.

The release has not been run since the load index reached 0.1 fF (design review R48). With the light loads, `make flow` on INVx1, NAND2xp33 and NAND3xp33 on commit 641a85e left SL out at alpha 0.4, because INVx1 A to Y rise missed the leave-one-out gate at the light end of the index (+6.6%, +14.71 ps at alpha 0.7, 2005.75 ps and 0.1 fF). XNOR2xp5 B to Y at alpha 0.4 read +5.9% (fall) and +5.3% (rise) transition at 2074.65 ps and 0.1 fF, a slew that `scale` adds between the anchors, in `spread` at its present step on the `make flow` library of `lists/hot.txt` on commit 1b50a59. So SL and XNOR2xp5 keep the kit's load index (design review R50). On commit 5a8fc1d, `make flow` in SL on the same three cells kept 12 of 12 arcs and edges in the gate (worst 0.58) and in `spread` (worst NAND3xp33 C to Y fall transition, +4.40% at 1511.38 ps and 0.36 fF, 0.88 of the bound), and wrote the library. In R, NAND3xp33 C to Y fall misses the gate by +5.5% (+2.73 ps at alpha 1, 492.3 ps and 0.36 fF) on commit 641a85e, as it did on commit bc0e391, and the corner is kept without it; it stands in `signoff/pending`.

## Delays across flavours

At equal alpha the gate-drive model makes the delays of two flavours differ by their R_TOT, here taken per fin for the pulling device of each edge at V_GS = V_TH(1 + alpha). That ratio runs from 0.77 to 0.80 for R/L and from 1.23 to 1.45 for SL/L over alpha 0.3 to 1.3. The measured ratio is that of the cell delays at the middle slew and load, from the anchors and the validation runs of the release run of commit 3b200e3.

| cell | R/L, measured against the model | SL/L, measured against the model |
|---|---|---|
| INVx1 | 22 to 27% below | 3% below to 9% above |
| NAND2xp33 | 20 to 26% below | 5% below to 7% above |
| BUFx8 | 0 to 10% below | within 5% |
| AOI22xp5 | 8 to 14% below | 0 to 11% below |
| OAI211xp5 | 2% below to 5% above | 8 to 19% below |
| MAJIxp5 | 9 to 16% below | 15 to 25% below |
| NAND3xp33 | 4 to 10% below | 21 to 30% below |
| XNOR2xp5 | 3 to 11% below | 5 to 18% above |

For SL against L the per-fin ratio holds within 10% on INVx1, NAND2xp33 and BUFx8, and SL is 8 to 30% faster than it says on the stacked networks of NAND3xp33, MAJIxp5 and OAI211xp5. For R against L it holds within 16% on the other six cells, and R is 20 to 27% faster than it says on INVx1 and NAND2xp33. A single device's R_TOT therefore does not carry a cell from one flavour to another, which the anchors of each flavour's own cells avoid. The tables and plots of the release report give every supply.

## The formula alone

The arc model alone, with its fitted terms and no correction from the anchors, is held against every direct run that exists: the anchors of the training alphas, the nominal base table and both validation supplies. The figure is the worst error over delay and transition at that supply as a share of the bound. In the release run of commit 3b200e3 it misses at every supply on every arc and edge of every flavour. At the validation supplies it runs from 2.11 to 17.80 times the bound in R, 2.45 to 15.18 in L and 4.38 to 20.31 in SL, while the corrected tables hold within 0.54 to 0.75 of it. The anchors therefore carry the accuracy, and the formula sets only how an anchor's correction moves between supplies. The arcs that the report names and leaves out are those whose scaled tables miss, and the formula's own error leaves nothing out (design review DR17).
