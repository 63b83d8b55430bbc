# shallowsupply

shallowsupply gives ASAP7 users Liberty timing at supplies near threshold, where the kit's Liberty has no data. It fits the kit's FinFET devices in ngspice with the gate-drive model of Kang, Park and Min (V_GS - V_TH scaling for low power CMOS circuit, sections II and III), characterises a base NLDM library at the nominal supply, rescales it to V_DD = V_TH(1 + alpha), and holds the result against direct ngspice runs at alphas that no fit sees (0.4 and 0.85). Alpha 0.4 served as the development check of the method, because the anchors and the arc model were redesigned after misses there, so alpha 0.85, which nothing has touched, is the judge of a release. Every number that it writes comes from its own ngspice runs on the kit's BSIM-CMG models and cell netlists. The shipped Liberty is read for its header and index grids, and by sign-off for the reference comparison.

## Set-up and use

Both commands below do all the set-up on a fresh machine (a Python 3.11 virtual environment in `.venv` with the package and its test tools).

| command | does |
|---|---|
| `bash .ci/run` | the set-up, then `make test`: unit tests, the device fit, the base library of the CI sample in R, L and SL merged into one file, the L scaling sample at alpha 0.4 with its validation, the round trip of the shipped Liberty with its OpenSTA comparison, the own checks, the mapping of a 4-bit adder and a nibble comparator onto each base and scaled library with OpenSTA timing every output, the timed paths of both designs in L at 0.7 V and at alpha 0.4 against ngspice runs of the whole netlists, and `signoff run` on each configuration |
| `bash .ci/run flow` | the set-up, then `make flow`: the whole chain for every cell in `lists/hot.txt`, flavour L, corner TT, alpha 0.4 |

After the set-up, `make flow` and `make test` can be called directly. `make flow` runs the device fit, the base library (`flow/L/base/`), the arc fit, `scale` and `spread --vs-spice`, and ends by printing where the validated scaled library (`flow/L/a0.40/`) and its report are. `FLAVOUR`, `ALPHA` and `CELLS` choose another flavour, supply or cell list. `make release` characterises every cell of `lists/hot.txt` in R, L and SL and merges them, scales each flavour to alpha 0.4 and 0.85 and validates them, maps a 4-bit adder and a nibble comparator onto every base and scaled library and holds their timed paths to ngspice, signs all of it off with `signoff/release.toml` and the six `signoff/release_low_*.toml` that `shallowsupply corners --release` writes, and writes the short report `doc/release_TT.md` with its plots in `doc/release_TT/` to commit; it is meant for eight cores. `JOBS` sets the number of ngspice workers (default: `nproc`).

The environment must give `PDK_ROOT` (the folder that holds `asap7`) and `FLOW_HOME` (OpenROAD-flow-scripts' `flow` folder, for the shipped Liberty and LEF). ngspice 45 with OSDI support must be on `PATH`.

## Commands

| command | reads | writes |
|---|---|---|
| `shallowsupply fit-devices --flavours R L SL --corner TT` | model card, `bsimcmg.osdi` | `build/devices/TT.json`, `build/devices/TT.md`, which replace the earlier ones only once both are written and read back |
| `shallowsupply check-devices --corner TT` | the device fit, `signoff/pending` | pass or fail of the V_TH and R_sd checks |
| `shallowsupply characterise --cells lists/ci.txt --flavour L -o base/L` | cell netlists, shipped Liberty header and grids, LEF | `base/L/`: a header, one file a cell, a Makefile, the merged library, `report.md` and `states.json` (for each arc, the side state that set its default tables and the state fastest at the most entries, which `paths` reads); an arc of more than one side state has, beside its default timing group of the slowest state, a timing group with `when` for each state; every input edge is the driver waveform of the library's supply from `src/shallowsupply/decks/driver_waveforms.txt`, which the library carries as its `normalized_driver_waveform`, and pin capacitance is the load that the pin puts on an INVx1 driver, the capacitor that gives that INVx1 the delay of four copies of the pin (`doc/paths.md`); each arc's load index is the kit's, extended down to 0.1 fF in geometric steps of at most eight, so that a cell that drives one gate input with no wire is not extrapolated, except in SL and for XNOR2xp5, which keep the kit's own because their scaled tables missed with the light loads (`signoff/pending`); the truth table and pin capacitances of every cell run before any arc, and a list that names a cell twice or an output that cannot be written is refused before any run |
| `shallowsupply fit-arcs base/L` | the base library, the device fit | anchor runs at the training alphas, the arc fit, the chosen entry rule and the arcs that the leave-one-out gate leaves out, in `build/arcs/` |
| `shallowsupply check-arcs --flavour L` | the arc fit, `signoff/pending` | arcs whose free fit put a term below zero, and arcs left out by the leave-one-out gate, each against the pending list |
| `shallowsupply scale base/L --alpha 0.4 -o low/L/a0.40 [--extrapolate]` | the base library, the device and arc fits | the scaled library in the split layout, `scale.json` and `report.md` with the delay split; an alpha outside the training span (0.3 to 1.3) is refused unless `--extrapolate` is given, and when the leave-one-out gate left out an arc of INVx1, NAND2xp33 or BUFx8 no library is written and `left_out.txt` says the corner is left out; the input must be a base library at the nominal supply, the output may not be or lie in it, an arc fit of another device fit is refused, and an output folder that scale wrote before is first emptied of what scale and spread wrote there |
| `shallowsupply spread low/L/a0.40 [...] --vs-spice [--run TEXT]` | scaled libraries, the device and arc fits | direct runs at each supply, `spread/report.md`, `spread/errors.csv`, histograms of the delay and transition errors, `left_out.txt` and the library without the arcs that miss; beside the folders, the delay split per flavour, the formula alone per flavour (`formula_L.md`) and, for more than one flavour, the delays across flavours (`delay_flavours.md` and `.png`); each direct run takes a step of a fortieth of the smallest delay or transition that it expects (halving it moved XNOR2xp5 B to Y's transition at alpha 0.4, 2074.65 ps and 0.1 fF by 0.08%, `tests/test_spread.py`); `--run` names the run on every plot and table; errors are read only where `spread/record.json` holds the digests of the folder's `scale.json` and `errors.csv` |
| `shallowsupply corners --flavour L --alpha 0.4 --cells lists/low.txt [--release] [--folder DIR] [-o FILE]` | the device fit, `scale.json` and `left_out.txt` of the scaled folder (default `low/L/a0.40`, or `release/low/L/a0.40` with `--release`) | `signoff/low_L.toml`, or with `--release` `signoff/release_low_L_a0p40.toml`, or `FILE` (`--check` compares it with the committed file); the `[[fault]]` entry only for a list that holds INVx1 |
| `shallowsupply map low/L/a0.40 --design tests/cases/paths/adder4.v --top adder4` | Liberty files or split folders, mapped onto together, and a Verilog design | Yosys `synth` and `abc -liberty` with its default script, a SAT proof that the netlist computes the design, then OpenSTA timing of the netlist with the same libraries (`sta/`, 20 ps input transition, 2.88 fF output load, the 20 latest and 20 earliest paths by default); fails when ABC fails, the netlist holds a cell that is foreign or dont_use, OpenSTA warns, or an output has no timed max or min path |
| `shallowsupply paths base/L low/L/a0.40 --design FILE:TOP... [--netlist FILE:TOP...] --states base/L/states.json -o DIR [--every] [--count N] [--fanout N] [--from INPUT]` | libraries of one flavour, each timed alone, Verilog designs or gate-level netlists of base cell names, the side-state record | each design mapped and timed by OpenSTA (`sta/paths.tcl`, max and min for each endpoint edge), a driving vector pair for each reported path, ngspice runs of the whole mapped netlist, and `DIR/report.md` with a table for each design and library and `DIR/paths_L.png`; fails when a simulated driven path is more than 10% from ngspice, an output has no driven path or fewer than half of the design's classes (four for each output bit) hold one; by default the worst driven path of each class is simulated, with `--every` each one; with `--fanout N` every output bit drives N INVx1 inputs of the flavour in place of the lumped output load; a min path is held to the earlier of its runs in its tables' side states and in its fastest states; `--netlist` times a netlist as it is, and `--from` times only the paths of one input, with timing through the pins of the others disabled (`doc/paths.md`) |
| `shallowsupply subset LIB --cells C... -o OUT.lib` | a Liberty file or split folder | the named cells with the header |
| `shallowsupply merge LIB... -o DIR --name NAME` | libraries whose units, thresholds, supply and temperature agree | `DIR/` in the split layout; a disagreement stops with the attribute named |
| `shallowsupply edit LIB cell:X/pin:A/capacitance=0.5 [-o OUT]` | a Liberty file | the file with the attribute set, or removed when the value is empty |
| `shallowsupply write LIB -o DIR` | a Liberty file | `DIR/`: the same split layout, joined by make |
| `shallowsupply round-trip [LIB...] --design FILE:TOP [--timing L]` | every shipped NLDM file of R, L and SL at the corner, or the files given | each file written in the split layout under `build/roundtrip/copies/`, joined by make, read back and compared with the original entry by entry (every group, attribute, comment, quoting and table number); then each design mapped by Yosys onto the shipped combinational files (SIMPLE, INVBUF, AO and OA) of each `--timing` flavour and timed by OpenSTA with the shipped files and with the copies, whose reports must be identical and whose warnings must be those of the shipped files (each shipped SIMPLE file gives warning 1212 ten times, for timing groups of FAx1 and HAxp5 related to an output pin); any difference fails |

A library in the split layout is a folder with `header.lib`, one file a cell under `cells/`, `footer.lib` and a Makefile whose `make` joins them, cells in sorted file-name order, into the library. Every file but the joined library stays under 51,200 bytes, so a larger cell is written as `cells/NAME.part001.lib`, `part002` and so on, each cut before a line that opens a group. A cell name may not hold `.part`. Comments are kept where they stand: a comment between cells goes into the file of the cell that follows it, one after the last cell and one after the library group into `footer.lib`. A command that writes a folder replaces only what the layout owns there (`header.lib`, `footer.lib`, `cells/*.lib`, the Makefile and the library it joins), and a Makefile of another kind or a second library at the top of the folder stops it before anything is touched. Every read refuses a file without a `library` group, a cell that stands twice and a `pin` without a direction of its own or of its bus or bundle.

Progress goes to stderr. One build folder may serve several processes at once, because each process runs ngspice in run folders of its own under `build/runs/`, and the cache under `build/cache/` keeps an entry only with a digest of its result. An entry that does not parse or match its digest is named, removed and run again. Ctrl-C ends every ngspice run and exits with status 130. The global options `-j N` (ngspice workers), `--build DIR` (runs, cache and fits, default `build`) and `--kit` (only `asap7`) come before the command.

## Timed paths

`make paths` maps the 4-bit adder and the nibble comparator onto the base L library at 0.7 V and onto the scaled L library at alpha 0.4, times them with OpenSTA and holds the worst driven path of each of their 20 classes to 10% of an ngspice run of the whole mapped netlist. It does the same for `fanout2`, whose outputs drive four INVx1 each in place of a lumped load, also on the base SL library, for `nand3fanout`, six NAND3xp33 in a row that each also drive one INVx1, and for `invnand2`, an INVx1 that drives one NAND2xp33 input with no wire, launched at the sixth of the kit's seven slews (`doc/paths.md`). Every library carries the driver waveform of its own supply, pin capacitance is the load that the pin puts on an INVx1 driver, and every load index but those of SL and XNOR2xp5 reaches down to 0.1 fF, below one gate input. In the CI run of commit 5a8fc1d every class held a driven path, and the largest errors were +3.64% (adder), +4.79% (comparator), -5.10% (`fanout2`), -5.56% (`nand3fanout`), +8.46% (`invnand2`) and -7.12% (`fanout2` in SL) at 0.7 V, and -9.53%, -9.93%, +1.93%, -8.52% and +6.79% at alpha 0.4. A gate behind a slowly driven, lightly loaded INVx1 is timed outside 10%: `invnand2` in SL reads +17.84% at 0.7 V and +12.96% at alpha 0.4, where the INVx1's load of one input lies below the kit's index and is extrapolated, and because NLDM gives a pin one slew and such an INVx1 edge is quick above 50%, where the driver waveform of the tables is slow (`doc/paths.md`, section Behind a slowly driven INVx1). R reads +5.75% there. Last, `make paths` times the paths of `aoi21chain` (INVx1, six AOI21xp5 entered at B, INVx1) from `a` on `base/L_states` and its scaled library, which `make states` builds apart from the sample. An arc of several side states carries a `when` group for each state, so OpenSTA's min path takes the fastest state. In the same run the chain's paths came out within +1.96% at 0.7 V and -3.02% at alpha 0.4. Some paths still fail. With every driven path simulated on the `make flow` libraries of `lists/hot.txt` on commit 5a8fc1d (`doc/paths.md`), the comparator's `gt` fall max path at 0.7 V (-14.49%), max and min paths of both designs at alpha 0.4 (+11.96% to -11.01%) and the min paths of `majfanout` (-10.16%) and `aoioaifanout` (-13.92%) at alpha 0.4 lie outside 10%.

## Sign-off

The project needs the machine's `signoff` command (read `signoff help`). `signoff/base.toml` configures it for the merged base library of the CI sample, and `signoff/low_L.toml`, which `shallowsupply corners` writes, for the scaled L library at alpha 0.4. `signoff/states_L.toml` and `signoff/states_L_a0p40.toml` do the same for the side-state chain's library of `make states` at 0.7 V and at alpha 0.4, whose `when` groups signoff simulates state by state. CI runs `signoff run` whole on all four, on what it has just built. `make low-R` and `make low-SL` scale the mapping cells of R and SL and write `signoff/low_R.toml` and `low_SL.toml` for them; they left CI for the budget (`doc/budget.md`), and the release run scales and signs off every cell of R and SL. Only a last line of SIGNOFF PASS is signed off. Whatever is not met or not built yet stands in `signoff/pending`, which CI prints at the end. A row there may never stand for an accuracy gate (the kit median, points the fit never saw, timed paths), and `make pending-gate` fails CI when one does.

## Layout

| folder | holds |
|---|---|
| `src/shallowsupply/liberty/` | Liberty parser, writer, tables, split and subset |
| `src/shallowsupply/spice/` | kit netlist reader, ngspice runner and cache |
| `src/shallowsupply/decks/` | ngspice deck templates |
| `src/shallowsupply/devices/` | device sweeps, V_TH, the R_TOT fit and its checks |
| `src/shallowsupply/cells/` | truth tables, arcs, characterisation, the base library writer |
| `src/shallowsupply/scaling/` | pulling networks, the arc model, anchors, the arc fit, entry rules, the scale and corners commands |
| `src/shallowsupply/spread/` | validation against direct runs, pruning, reports and plots |
| `src/shallowsupply/mapping/` | Yosys scripts for the mapping check and its SAT proof, and the OpenSTA runs |
| `src/shallowsupply/paths/` | the timed-path check: the mapped netlist reader, Liberty functions, the OpenSTA report reader, sensitisation, the whole-netlist decks and the gate |
| `sta/` | OpenSTA scripts that time a mapped netlist, list the outputs that its paths reach, and report the paths of the timed-path check |
| `lists/` | cell lists: `ci.txt` (the base sample of CI, every flavour), `low.txt` (the scaling sample of CI, flavour L), `mapping.txt` (the scaling sample of `make low-R` and `make low-SL`), `hot.txt` (the specification's cells) |
| `signoff/` | sign-off configurations and `pending` |
| `tests/` | unit tests; `cases/` holds inputs the project wrote, `faults/` the planted faults |
| `doc/` | design review, the scaling method, the timed paths, the CI budget, the release report with its plots (`release_TT.md`, `release_TT/`), the validation report of the last CI run that was kept |
