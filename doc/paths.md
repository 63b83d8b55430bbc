# Timed paths

Whole paths are held to 10% of a transistor-level run of the same mapped design at the same supply. `shallowsupply paths` maps each design onto one flavour's library, times it with OpenSTA, finds a vector pair that drives each reported path, simulates the whole mapped netlist in ngspice under that pair and compares the two delays path by path. Each library given is timed alone, because a library of one flavour sits at one supply.

| design | inputs | outputs | does |
|---|---|---|---|
| `tests/cases/paths/adder4.v` | `a[3:0]`, `b[3:0]`, `ci` | `s[3:0]`, `co` | 4-bit ripple-carry adder |
| `tests/cases/paths/cmpmux4.v` | `a[3:0]`, `b[3:0]` | `y[3:0]`, `gt` | passes the larger nibble, `gt` set when `a` is larger |
| `tests/cases/paths/fanout2.v` | `a`, `b`, `c`, `d` | `y0`, `y1` | `y0 = ~(a & b)` in one NAND2 stage and `y1 = ~(~c & d)` in an inverter and a NAND2 stage |
| `tests/cases/paths/invnand2.v` | `a` | `y` | INVx1 driving NAND2xp33 A with B tied high |
| `tests/cases/paths/aoi21chain.v` | `a`, `a1_odd`, `a2_odd`, `a1_even`, `a2_even` | `y` | INVx1, six AOI21xp5 each entered at B, INVx1 |
| `tests/cases/paths/aoi22chain.v` | `a`, `a1_odd`, `a2_odd`, `b2_odd` and the same `_even` | `y` | INVx1, six AOI22xp5 each entered at B1, INVx1 |
| `tests/cases/paths/oai211chain.v` | `a`, `a1_odd`, `a2_odd`, `c_odd` and the same `_even` | `y` | INVx1, six OAI211xp5 each entered at B, INVx1 |
| `tests/cases/paths/nand3fanout.v` | `a` | `y` | INVx1, six NAND3xp33 entered at B with A and C tied high, INVx1 |
| `tests/cases/paths/majfanout.v` | `a` | `y` | INVx1, six MAJIxp5 entered at B with A and C tied to opposite rails, in turn, INVx1 |
| `tests/cases/paths/aoioaifanout.v` | `a` | `y` | INVx1, AOI22xp5 entered at A2 and OAI211xp5 entered at B in turn, six stages, INVx1 |

The chains are gate-level netlists whose cells are named by their base names (INVx1, AOI21xp5), and `--netlist FILE:TOP` times one as it is, with no mapping and no proof, each cell taken in the library's flavour. The side inputs of the first, third and fifth stage are one set of inputs and those of the others a second, so that every stage of a rising input can sit in one side state and every stage of a falling input in another. With `--from a` OpenSTA reports only the paths launched at `a`, because every side input starts a shorter min path to `y`. The other inputs hold still in every run, so timing through the pins that they drive is disabled. OpenSTA would otherwise merge the slews of their arcs, at the boundary transition, into every pin that they reach, and every max path of the chains at alpha 0.4 came out 15 to 24% late that way (`aoi21chain` +15.01%, `oai211chain` +24.16%). `make states` characterises INVx1 and AOI21xp5 of `lists/states.txt` into `base/L_states`, fits, scales and validates them apart from the CI sample, with an arc fit of their own in `build/states`, and `make paths` times `aoi21chain` on that base library and on its scaled library at alpha 0.4. The chain's cells are kept out of the CI sample, because the designs would then be mapped onto AOI21xp5 (section Side states).

In the last three every gate also drives one INVx1 whose output is open, so that each stage is driven by the real edge of a gate with fan-out, and the error of a gate-driven stage adds up over six of them. `tests/cases/paths/fanout_chains.py` writes them, and a test compares.

With `--fanout N` every output bit drives the inputs of N INVx1 of the design's flavour, their outputs left open, in place of the lumped load (OpenSTA is given 0 fF and the deck holds no output capacitor), and `make paths` and `make release` run `fanout2` this way with N = 4 and `invnand2` with N = 1, whose INVx1 drives one gate input with no wire.

## Mapping and STA

Each design is mapped by Yosys `synth` and `abc -liberty` with the library alone, as in the mapping check, and proved against its RTL by SAT. `sta/paths.tcl` reads the library and the netlist and sets one input transition on every input and one load on every output. Both lie at the geometric middle of the span that every used cell's tables share, so that no cell extrapolates at the boundary (L at 0.7 V: 40 ps and 4.073 fF; L at alpha 0.4, 0.292 V: 345.8 ps and 4.073 fF). With `--slew-share F` the transition lies at share F of that span on a log scale in place of the middle, and `make paths` launches `invnand2` at 0.8333, the sixth of the kit's seven slews (160 ps at 0.7 V, 1383 ps at 0.292 V). No wire load is set. Max and min paths are reported for each endpoint edge apart, with `-group_path_count`, `-endpoint_path_count` and `-unique_paths_to_endpoint` at 1000 (5 in the release) and the fields slew, cap and input pins. The endpoint edges are asked apart because `-unique_paths_to_endpoint` keeps only the worse edge of a pin sequence, which left every max path of the adder ending on a rising `co`. The report ends each section with its name and the file with `end of paths`, so a report cut short is refused.

## Sensitisation

A reported path is a launch input and edge, the cell pins that it passes and the endpoint edge. Every input vector of the mapped netlist is simulated at once with each cell's Liberty function, and a vector pair drives the path when only the launch input toggles, every net of the path toggles with its reported edge and every side input of each stage holds its value. An arc of several side states has a default timing group, which holds the slowest state entry by entry, and a `when` group for each state. With no case analysis OpenSTA's max analysis takes the default tables and its min analysis the fastest state's. `characterise` records in `states.json` beside the base library, for each arc and input edge, the state that set the most entries of the default tables on the grid and the state that is fastest at the most entries. A path is run under the driving pair that puts the most stages in their default tables' state, the lowest vector first among equals, and a stage left in another state is named in the report. A min path is also run under the pair that puts the most stages in their fastest state, when that pair is another, and its ngspice delay is the earlier of the two arrivals. A path that no pair drives is false. It is reported with its STA delay beside the slowest driven path of its class and is not held to the bound.

## Transistor run

The whole mapped netlist becomes one deck a driving pair and path. Each instance calls the kit's subcircuit through the netlist reader that characterisation uses, the supply and temperature are the library's, the launch input is the library's driver waveform at the input transition, the other inputs sit at their rails, and every output carries the load or its fan-out gates. Every net starts from its switch level under the first vector. A max path ends where its endpoint last crosses the delay threshold and a min path where it first does, because a glitch of a side input can cross it more than once (a min path of `cmpmux4` read -42.7% at the last crossing and +2.0% at the first). The crossing of every stage's output is measured too, so that the report can be read stage by stage, and each stage's output must end at its rail. A run whose endpoint has not settled is run again with twice the time, and one that ngspice stops on a time step with a quarter of the step.

## Bound

Paths fall into classes by endpoint, endpoint edge and max or min, four for each output bit (20 for adder4 and cmpmux4, 8 for fanout2, 4 for a chain and for invnand2). CI keeps the worst driven path of each class, the latest max or the earliest min arrival, and the release simulates every driven path. A design and supply fails when a kept path is more than 10% from its ngspice delay, when an output has no driven path, when fewer than half of its classes hold a driven path, or when the design cannot be mapped, timed or simulated.

| run | designs | libraries | paths simulated |
|---|---|---|---|
| `make paths` in CI | adder4, cmpmux4; fanout2 with 4 INVx1 on each output | base L at 0.7 V, scaled L at alpha 0.4 | the worst driven path of each class |
| `make paths` in CI | fanout2 with 4 INVx1 on each output | base SL at 0.7 V | the worst driven path of each class |
| `make paths` in CI | nand3fanout | base L at 0.7 V, scaled L at alpha 0.4 | the worst driven path of each class |
| `make paths` in CI | invnand2 with 1 INVx1 on `y`, from the sixth slew | base L at 0.7 V, scaled L at alpha 0.4 | the worst driven path of each class |
| `make paths` in CI | aoi21chain from `a` | `base/L_states` at 0.7 V and its scaled library at alpha 0.4 | the worst driven path of each class |
| `make release` | adder4, cmpmux4; fanout2 with 4 INVx1 on each output; aoi22chain and oai211chain from `a`; nand3fanout, majfanout, aoioaifanout; invnand2 with 1 INVx1 from the sixth slew | every flavour's base library and each scaled library that was not left out, at alpha 0.4 and 0.85 | every driven path of the 5 reported for each endpoint and edge |

## Figures

| design | library | paths reported | driven | classes driven | largest error |
|---|---|---|---|---|---|
| adder4 | base L, 0.7 V | 360 | 272 | 20 of 20 | +3.64% (`s[1]` rise, max) |
| cmpmux4 | base L, 0.7 V | 956 | 280 | 20 of 20 | +4.79% (`y[1]` fall, max) |
| fanout2, 4 INVx1 | base L, 0.7 V | 16 | 16 | 8 of 8 | -5.10% (`y0` rise, min) |
| fanout2, 4 INVx1 | base SL, 0.7 V | 16 | 16 | 8 of 8 | -7.12% (`y0` rise, max) |
| nand3fanout | base L, 0.7 V | 4 | 4 | 4 of 4 | -5.56% (`y` fall, max) |
| invnand2, 1 INVx1, 160 ps | base L, 0.7 V | 4 | 4 | 4 of 4 | +8.46% (`y` rise, max) |
| adder4 | scaled L, alpha 0.4, 0.292 V | 548 | 420 | 20 of 20 | -9.53% (`s[1]` fall, min) |
| cmpmux4 | scaled L, alpha 0.4, 0.292 V | 1120 | 320 | 20 of 20 | -9.93% (`y[1]` fall, min) |
| fanout2, 4 INVx1 | scaled L, alpha 0.4, 0.292 V | 16 | 16 | 8 of 8 | +1.93% (`y1` rise, min) |
| nand3fanout | scaled L, alpha 0.4, 0.292 V | 4 | 4 | 4 of 4 | -8.52% (`y` fall, max) |
| invnand2, 1 INVx1, 1383 ps | scaled L, alpha 0.4, 0.292 V | 4 | 4 | 4 of 4 | +6.79% (`y` rise, max) |

These come from `make paths` in the CI run of commit 5a8fc1d (`.ci/run` on a fresh clone, eight cores). On the libraries of `make sample` and `make low` at commit bc0e391, whose load index started at the kit's, `invnand2` read +14.91% at 0.7 V and +14.71% at 0.292 V, because OpenSTA extrapolated INVx1 below its first load of 0.72 fF. What is left of its error is the receiving cell (section Behind a slowly driven INVx1). The `cmpmux4` min path at alpha 0.4 runs `b[1]` into NAND2xp33 `_72_` A and then `_74_` A. OpenSTA's min analysis gives `_72_/Y` the fall slew of the B arc, 64.61 ps, where the A arc's own table gives 98.66 ps (`report_slews`), so the next stage comes out early.

`make flow` on every cell of `lists/hot.txt` in L on commit 5a8fc1d, with every driven path simulated (`--every`), gave the figures below. At alpha 0.4, 20 driven paths of the two designs lie outside 10%: max paths up to +11.96% and min paths down to -11.01% (27 paths, +12.39% and -11.70%, on commit 641a85e, where XNOR2xp5's load index reached 0.1 fF). The comparator's `gt` fall max path at 0.7 V runs through MAJIxp5 B and OAI211xp5 B, the adder's worst max path at alpha 0.4 through two XNOR2xp5 B stages and the comparator's through MAJIxp5 C, and the `aoioaifanout` min path at alpha 0.4 through AOI22xp5 A2 and OAI211xp5 B stages. The early chains at alpha 0.4 are traced in section Behind a slowly driven INVx1; the other misses have not been traced. The release has not been run on this commit.

| design | 0.7 V | alpha 0.4, 0.292 V |
|---|---|---|
| adder4 | -8.86% (`s[3]` rise, max) | +11.96% (`s[2]` fall, max), fails; min down to -10.26% |
| cmpmux4 | -14.49% (`gt` fall, max), fails | -11.01% (`gt` fall, min), fails; max up to +10.74% |
| fanout2, 4 INVx1 | -5.16% | +1.93% |
| nand3fanout | -5.56% | -8.52% |
| majfanout | -4.55% | -10.16% (`y` fall, min), fails |
| aoioaifanout | -7.79% | -13.92% (`y` rise, min), fails |
| aoi22chain from `a` | +2.11% | -1.61% |
| oai211chain from `a` | +2.39% | +2.41% |
| invnand2, 1 INVx1, sixth slew | +8.46% | +6.79% |

### Side states

The chains below were timed from `a` on the libraries of a `make flow` of `lists/hot.txt` with AOI21xp5 added, on the working tree of commit 2e7ba88, and on copies of the same libraries with every `when` group taken out, which is what the base and scaled libraries held before. With one timing group an arc, OpenSTA's min path is as late as its max path and misses the fastest sensitisation. With a `when` group for each state the min paths are within 5%. All of them were timed with the pins of the still inputs disabled.

| chain | library | min, `when` groups taken out | min | max |
|---|---|---|---|---|
| aoi21chain | base L, 0.7 V | +14.77% | -4.45% | -5.01% |
| aoi22chain | base L, 0.7 V | +13.94% | -3.94% | -4.78% |
| oai211chain | base L, 0.7 V | +5.35% | -4.68% | -3.69% |
| aoi21chain | scaled L, alpha 0.4, 0.292 V | +12.52% | -2.86% | -3.00% |
| aoi22chain | scaled L, alpha 0.4, 0.292 V | +12.68% | -1.26% | -2.06% |
| oai211chain | scaled L, alpha 0.4, 0.292 V | +9.15% | +0.18% | +1.17% |

Each figure is the worse of the rising and falling endpoint. The max paths do not change with the `when` groups, because OpenSTA's max analysis takes the default group.

A min path whose fastest side state no driving pair can set is timed early, because OpenSTA takes the fastest `when` group of every stage without regard to the logic that drives its side inputs. On the same `make flow` libraries with AOI21xp5 taken out, adder4 held -5.47% at 0.7 V and -9.62% at alpha 0.4 and cmpmux4 -9.75% (`gt` rise, min) and +6.29%, all within 10%. With AOI21xp5 in the library the comparator maps onto it and fails: `y[2]` fall min at -13.67% (0.7 V) and -13.20% (alpha 0.4) and `y[0]` fall min at -11.44% (alpha 0.4), paths through two AOI21xp5 B stages whose two runs, in the tables' states and in the fastest states that a driving pair can set, differ by 0.3% and 2.5%, and `gt` fall max at +12.07% (0.7 V) and +77.79% (alpha 0.4). The max miss has not been traced to its cause. It is not the slews of the still inputs, because timed from `a[3]` alone, with the other inputs' pins disabled, it stays at +77.74%. AOI21xp5 is in neither the CI sample nor `lists/hot.txt`.

### Behind a slowly driven INVx1

A gate behind a slowly driven, lightly loaded INVx1 is timed late, and outside 10% in SL. `invnand2`, launched at the sixth of the kit's seven slews with one INVx1 on `y`, reads (worst class, `y` rise max in each):

| flavour | 0.7 V, port at 160 ps | alpha 0.4 |
|---|---|---|
| R | +5.75% | +5.68% (0.387 V, port at 873.5 ps) |
| L | +8.46% | +6.79% (0.292 V, port at 1383.1 ps) |
| SL | +17.84% (20.8 against 17.6 ps), fails | +12.96% (0.204 V, port at 2015.2 ps, 495.6 against 438.8 ps), fails |

R and SL come from `make flow` on INVx1, NAND2xp33 and NAND3xp33 in that flavour, R on commit 641a85e and SL on commit 5a8fc1d, L from `make flow` on `lists/hot.txt` on commit 641a85e, each timed with `paths --every`. SL keeps the kit's load index, from 0.72 fF (design review R50), so there the INVx1's load of one input is extrapolated as well; with loads down to 0.1 fF, on commit 641a85e, SL read +11.69% at 0.7 V and wrote no library at alpha 0.4.

NLDM gives a pin one slew, and the receiving cell's tables were made with the driver waveform of that slew. An INVx1 that drives one input from a slow edge follows its input: it moves slowly to 50% and quickly after it, while the driver waveform, the edge of a gate that drives its load, does the opposite. The INVx1 edge of the SL row spends 0.647 of its 10 to 90% time below 50% and 0.353 above, the driver waveform 0.359 and 0.641. The receiving cell switches on the part above 50%, so it is early behind the real edge. Each receiving stage below was driven, with its own loads, by its driver's real edge and by other edges of the same 10 to 90% time:

| receiving stage | input edge | delay (ps) | against the real edge |
|---|---|---|---|
| NAND2xp33 A in `invnand2`, SL at 0.7 V, behind INVx1 (24.87 ps) | the INVx1's own edge | 12.62 | |
| | the driver waveform | 15.10 | +19.6% |
| | a straight ramp | 14.72 | +16.7% |
| | the INVx1's edge, scaled again | 12.69 | +0.6% |
| MAJIxp5 B in `majfanout`, L at 0.292 V, behind MAJIxp5 (220.26 ps) | the MAJIxp5's own edge | 204.44 | |
| | the driver waveform | 198.62 | -2.8% |
| | a straight ramp | 182.31 | -10.8% |
| | the INVx1 edge of the SL row | 168.88 | -17.4% |

These come from decks outside the tree, cut from the path decks of `paths` on the base SL library of `make sample` and on the scaled L library of `make flow` on INVx1, MAJIxp5, AOI22xp5 and OAI211xp5, commit 641a85e. The driver waveform serves a gate that drives its load, and times the gate behind the slowly driven INVx1 20% late, and no one edge serves both: an edge shaped like the INVx1's would time MAJIxp5 17% early. This is a limit of one slew a pin, and it stands as unmet.

The gate chains at alpha 0.4 are early for a second reason. In `majfanout` each MAJIxp5 stage's table delay is close (g1: 178.6 ps from OpenSTA, 172.2 ps in ngspice), but its output slew in ngspice is some 20% above the table's (221.3 against 183.4 ps at g1), because the receiving pins draw much of their charge after their delay crossing, beyond the pin capacitance (section Pin capacitance). The next stage then starts late in ngspice, and the chain's min path reads -10.16%.

## Input edge

Every table, pin capacitance run, validation run and path launch drives its input with the library's `normalized_driver_waveform` in place of a straight ramp. The edge is the input of the fourth INVx1 of a chain in which every stage drives the next stage and one more INVx1, in the library's flavour at the library's own supply, normalized to its 10 to 90% time and averaged over its two edges. Two inputs a stage stand for the mapped designs, whose gate outputs drive 1.25 inputs on average in the adder and 1.34 in the comparator. The shape moves with the supply. Near threshold a receiving stage switches late in a long tail, while at 0.7 V the part above 50% is slower than a ramp's and the tail is short. A library therefore carries the edge of its own supply. With the 0.292 V edge in every library, `nand3fanout` came out -11.96% on the base L library of `make sample` at commit dfaa3c7.

| share of the swing | 0.1% | 10% | 50% | 70% | 80% | 90% | 99% | 99.9% |
|---|---|---|---|---|---|---|---|---|
| L at 0.7 V, time from the 50% point in 10 to 90% times | -1.614 | -0.359 | 0 | 0.232 | 0.418 | 0.641 | 1.317 | 1.861 |
| L at 0.292 V (alpha 0.4) | -2.056 | -0.395 | 0 | 0.162 | 0.272 | 0.605 | 1.286 | 1.898 |
| straight ramp | -0.624 | -0.5 | 0 | 0.25 | 0.375 | 0.5 | 0.613 | 0.624 |

`python -m shallowsupply.cells.waveform` runs the chain, from the device fit, in each flavour at alpha 0.2, 0.3, 0.4, 0.5, 0.7, 0.85, 1.0, 1.3, 1.6, 2.0, 2.5 and 3.0 below the nominal supply and in L at the nominal supply, and writes `src/shallowsupply/decks/driver_waveforms.txt`. A test runs the chains of L at 0.7 V and 0.292 V again and compares. Every flavour takes the L chain's edge at the nominal supply, because the merged base library holds one waveform. The R and SL chains at 0.7 V differ from it by at most 0.041 and 0.019 of the 10 to 90% time between 5% and 95% of the swing. Between two supplies of a flavour's chains, and between its highest one and the nominal supply, the time at each share is interpolated linearly in the supply, and a supply outside them is refused. Each library carries its edge over its own slew range. OpenSTA reads it with no warning, `signoff` drives its own runs with it, and `paths` refuses a library whose waveform is not its supply's.

## Pin capacitance

A fan-out pin loads its driver with less than the charge that it draws over a full swing, because much of a receiving cell's gate and Miller charge comes after the pin has passed its delay threshold. It loads it with more than the charge drawn up to that crossing, because the charge that comes late, when the driver's current has fallen, costs the driver more time. The pin capacitance is therefore the load that the pin puts on a driver. An INVx1 of the flavour, its input an edge of the driver waveform at the geometric middle of the first arc's slew index, drives four copies of the cell with their outputs open and their side inputs in the state of the pin's first arc. Beside it 25 more INVx1 on the same input each drive one capacitor, from 0.3 to 1.5 times the copies' full-swing charge in equal ratios. The capacitor whose INVx1 crosses the delay threshold with the copies' INVx1, interpolated linearly between its neighbours and divided by four, is the rise or fall capacitance, and `capacitance` is the larger of the two. The charge over a full swing, from a run with the driver-waveform edge at the pin through a 0 V source and the output at the smallest load of its grid, stands beside it in the base library's report. It is the figure that the kit and `signoff` use.

The value still depends on the driver and on what the receiving cell drives. A weaker driver than INVx1 brings more Miller charge before the crossing, so a NAND2xp33 that drives four INVx1 with open outputs is still timed a little fast (`fanout2`, section Figures). A receiving cell whose output is loaded draws less, and its driver is timed a little slow.
