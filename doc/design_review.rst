Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and again after the changes of the scaling step (rows DR12 to DR17, in the order they were answered). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows R1 to R5 come from a reading of the plan in which nothing was simulated, and rows R6 onward from runs and probes of the built flow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - R_TOT fitted over alphas 0.3 to 1.3 leaves residuals of 3 to 44%, and a linear fit gives a negative R_sd, so stop rules on the residual or on R_sd halt every flavour.
     - high
     - R_sd is the difference between the device and a copy of the card with RDSW and RDSWMIN at zero. The residual is reported. Only a negative term stops.
     - ``fit-devices`` on R, L and SL in ``make test``; ``tests/test_devices.py`` (negative term stops, large residual reported)
   * - DR2
     - The fitted form's delay ratio against nominal misses the measured one by up to -42% (SL pmos), so rising arcs would be left out.
     - high
     - The entry rule corrects the arc model by its miss at the anchors of the training alphas that bracket the new supply, so the model carries only the step between them.
     - ``spread`` at alpha 0.4 in ``make test``; signoff ``low_L.toml``
   * - DR3
     - INVx1 SL cell_fall at 320 ps and 0.72 fF is near zero at nominal, and a multiplier turns it negative where the true value is about 1.7 ns.
     - high
     - The chosen rule adds the anchor's miss, scaled by the slew stretch, to the model instead of multiplying, so a near-zero entry is never multiplied. The ratio rules still remove and restore the ramp offset.
     - ``tests/test_scaling.py`` (near-zero anchor at the largest slew); the leave-one-out scores
   * - DR4
     - CI built alpha 0.4 only while the low-supply checks named 0.85.
     - high
     - CI uses alpha 0.4 for every low-supply check, and 0.85 is for the release, which builds, validates and signs off both.
     - ``signoff run signoff/low_L.toml`` at alpha 0.4; the release run of commit 2026a57 (``release_low_L_a0p40.toml``, ``release_low_L_a0p85.toml``)
   * - DR5
     - A design mapped with the merged library mixes flavours that sit at different supplies at one alpha, so no single supply fits the netlist.
     - high
     - Each flavour is mapped and timed alone, and ``shallowsupply paths`` takes each library apart.
     - ``make paths`` in ``make test`` (base L at 0.7 V and scaled L at alpha 0.4, each design mapped with one library)
   * - DR6
     - The CI came to 54 to 85 minutes on two cores.
     - high
     - A maximum time step of a tenth of the smallest expected delay, taken from a pilot run at the smallest slew, a fixed CI sample, and a budget of measured times.
     - the CI budget, with the step times that ``make test`` prints
   * - DR7
     - Validation compared grid entries only, while signoff also probes between grid points.
     - medium
     - The base library checks every interval midpoint in both axes and adds the midpoint to the index where bilinear interpolation misses by more than 2.5% or 1 ps. ``spread --vs-spice`` runs every grid entry and every interval midpoint of the scaled library, the last interval included, and leaves out an arc and edge that misses at either.
     - ``report.md`` of the base library; the midpoint counts of the validation report; signoff arcs between points in ``base.toml`` and ``low_L.toml``
   * - DR8
     - A left-out INVx1 or NAND2xp33 makes a library unmappable, and OpenSTA then times fewer paths without a word.
     - medium
     - ``spread`` leaves such a corner out whole (no merged library, no Makefile) and writes it as a corner line that must stand in the pending list. ``make map`` maps an adder and a nibble comparator onto the CI libraries, fails when ABC fails, and has OpenSTA time every output of each. The timed-path check that would show fewer paths against nominal is not built yet.
     - ``tests/test_spread.py`` (a missed INVx1 leaves the corner out); ``make map``; ``plan:checks:timed_paths``
   * - DR9
     - The arc R_sat of a stack ignores the fin count, so R_sd of NAND3xp33 comes out negative.
     - medium
     - The arc's R_sat is one fin's R_sat times the effective resistance of the pulling network in one-fin units, from the netlist (a stack of three 3-fin devices is 1.0).
     - ``tests/test_scaling.py`` (networks, shares by hand); the shares in ``report.md`` of the scaled library
   * - DR10
     - BUFx8 reads as 60 fF of intrinsic load in a one-stage model, and the arc fit adds the ramp twice.
     - medium
     - The arc fit inverts the same model that the entry rule evaluates. BUFx8 is modelled as a chain of two stages (row R18), whose output stage alone carries C_int.
     - ``tests/test_scaling.py`` (fit returns its anchors); ``tests/test_scaling_stages.py``
   * - DR11
     - Anchored at one point, NAND3xp33 R at alpha 0.4 missed by -7.0 to +15.9% in delay, because the nominal table holds contention that vanishes below V_TH,n + V_TH,p.
     - high
     - Anchors at every slew and load of the base grid at each training alpha, and an arc model with the output's linear region and the opposing network.
     - ``spread`` at alpha 0.4: all 14 arcs and edges of the CI sample kept, and all 44 of the eight cells in the release run
   * - R1
     - The held-out alphas choose between the nearest-anchor and the blended entry rule, and then judge the same rule, so no unseen supply is left to judge it.
     - high
     - The rule is chosen from four candidates by leaving out each inner training alpha (0.5, 0.7, 1.0) in turn, refitting, and predicting it from the others. The choice is written into the arc fit before any run at alpha 0.4 or 0.85 is read.
     - ``fit-arcs``; ``tests/test_scaling.py`` (rule choice)
   * - R2
     - Pin capacitance is kept from nominal, while near threshold the channel's share of it falls, so path delays run long while every arc passes.
     - high
     - Pin capacitance at the new supply is interpolated in alpha from charge runs at the training supplies.
     - ``scale``; the anchors file
   * - R3
     - Interpolating the anchor delay in log slew between three slews misses by about 11% where the ramp dominates.
     - high
     - The three-slew anchors missed by up to 15% between anchor slews at alpha 0.4, as the case predicted. Anchors now cover every slew and load of the base grid, so nothing is interpolated across slew at grid points; between them the predicted table is refined where it bends.
     - ``spread`` at alpha 0.4
   * - R4
     - The V_TH check compared the second run's current with the same 100 nA x W/L_eff target that the fit computed, so an L_eff twice too large passes.
     - high
     - The test compares the second run's current for the L nmos with 282.0 nA worked out from the card's HFIN, TFIN, L, XL and LINT, written as a number. With L_eff doubled the current misses it by more than 40%.
     - ``tests/test_devices_spice.py``
   * - R5
     - The path check compares slowest-state tables with a vector that may set a faster side state.
     - medium
     - Path vectors must set each stage's table side state, or tables carry ``when``. Not built yet.
     - ``plan:rules:path_side_states``
   * - R6
     - R_sd averaged over the training alphas is 1.67 to 2.37 times RDSW/W, outside the factor of 1.5 that the device check allows, because R_TOT minus the intrinsic R_TOT grows as the overdrive falls.
     - medium
     - None yet. The check keeps its bound and stands in the pending list with the measured ratios.
     - ``shallowsupply check-devices`` in ``make test``
   * - R7
     - The ratio rules divide by the model's remainder after the ramp offset, which comes near zero at large slews near threshold, so a prediction can blow up (leave-one-out score 99 times the bound for the blended ratio rule on L, in the CI run of commit c99b116).
     - medium
     - Additive rules, in which the anchor's miss is scaled by the slew stretch, are candidates beside the ratio rules, and the leave-one-out choice picked one.
     - the rule table of the scaling manual, from ``fit-arcs``
   * - R8
     - The free arc fit puts R_sd of the L falling arcs, and of the NAND2xp33 rising arcs, below zero (down to -3.8 kOhm on NAND3xp33 C), which the plan's stop rule would halt on.
     - medium
     - None yet. R_sd is held at zero, the free value is kept, and ``check-arcs`` lists each such arc as an open item.
     - ``make check-arcs``
   * - DR13
     - The slew stretch went through the shared R_TOT function, so under the R_ch fault every anchor deck changed (stretch 4.43 against 10.64 at alpha 0.3) and a rebuild ran 351 new transients, about 12 minutes on two cores.
     - high
     - The stretch at a training supply takes the I_Dsat that the device fit measured there, and between them the log of the stretch is interpolated in log alpha.
     - ``tests/test_scaling.py`` (stretch by hand, stretch unchanged when the fitted terms change); the R_ch fault's rebuild, which runs no transient
   * - DR15
     - R_sd enters tau_pd1 as well as tau_pd2, so the delay drop with RDSW at zero is about 3.5 times tau_Rsd at alpha 0.4, and the split from device terms alone comes out the same for every single-stage cell.
     - medium
     - The split runs the device terms through each arc's model and takes each term's elasticity. Both checks of the scaling manual compare like with like: the shares by hand, and the ngspice drop with RDSW and RDSWMIN at zero against the drop that the model predicts without R_sd. Single-stage cells still come out within 0.004 of each other at L alpha 0.4, and the manual says so.
     - ``tests/test_split.py`` (shares by hand, drop against a second simulation)
   * - DR16
     - With one rule per flavour chosen by its worst arc, one added arc that misses under every rule can flip the choice to a rule under which INVx1 and NAND2xp33 miss, and the flavour stops.
     - medium
     - The rule that keeps the most arcs within the bound is chosen, a tie going to the smaller worst error among those kept.
     - ``tests/test_scaling.py`` (the case of the review, and more arcs kept beating a smaller worst)
   * - R9
     - The R_ch fault was caught only because ``scale`` replayed a device fit that clean code had cached. A bug present from the start records fits that agree with themselves, and the replay passes.
     - high
     - The fault's copy makes the device fit, the arc fit and the rule choice afresh (``make refit``) and is caught by the leave-one-out gate: 10 of 14 arcs and edges kept against 14 of 14 clean, INVx1 A to Y fall at 1.12 of the bound at alpha 1.0. The replay stays as a cache check and is not counted as a catch.
     - the ``[[fault]]`` of ``low_L.toml`` in ``signoff run``, 440 s clean and patched with one worker (CI run of 696387a)
   * - R10
     - A leave-one-out miss only chose the rule, so under the R_ch fault the flow wrote a library after the chosen rule had missed the bound by a factor of two at a supply its fit had not seen.
     - high
     - The leave-one-out error is held to the validation bound. An arc and edge that misses is left out of every scaled library of the flavour and must stand in the pending list, and ``scale`` leaves the corner out when it belongs to INVx1, NAND2xp33 or BUFx8.
     - ``tests/test_scaling.py`` (gate just past the bound, listed and unlisted arcs, a stale row, the corner left out for a mapping cell, dropped tables); ``make check-arcs``
   * - R11
     - The ngspice cache key held the absolute paths of the netlist and cards, so a copy of the build folder (such as signoff's copy for a fault) missed every entry and reran every transient.
     - high
     - The inputs' paths are taken out of the deck text before it is hashed, while the inputs' contents stay in the key.
     - ``tests/test_runner.py`` (same key at two paths, another key after a rewrite, a path that extends another)
   * - R12
     - Nine one-line edits (nearest supply, worst recorded entry, C_int, deepest path, pin capacitance between alphas, larger of rise and fall, the rise and fall pair, the slew stretch, the 1 mV limit) each left the unit suite green.
     - medium
     - A short test for each, with unequal values in both orders where a worst, least, greatest or nearest is picked. Each edit was applied alone to a copy and made at least one of them fail.
     - ``tests/test_scaling_picks.py``, ``tests/test_cells_capacitance.py``, ``tests/test_corners.py``, ``tests/test_scaling.py``
   * - R13
     - Cases just past their limits failed: a pin-capacitance run whose output lay more than 1% beyond a rail counted as settled, a device fit with a text figure in its checks stopped ``check-devices`` with a traceback, and ``vdd = true`` in a configuration read as 1 V.
     - medium
     - The settle rule takes the distance to the nearer rail, the device fit loader checks the figures of the checks, and a boolean vdd is refused.
     - ``tests/test_cells_levels.py``, ``tests/test_check_devices.py``, ``tests/test_corners.py``
   * - R14
     - Two processes on one build folder shared ``build/runs/w0``, so one overwrote the other's deck before ngspice read it and the result was cached under the wrong key (56 of 80 results wrong or failed in a probe).
     - high
     - Each runner makes run folders of its own under ``build/runs/``, named by process id.
     - ``tests/test_runner.py`` (two processes, different decks, every value checked)
   * - R15
     - A cache entry cut short stopped every rerun with a traceback, and an entry with one value edited was taken, so a doubled delay grew a grid to 10x10.
     - high
     - Each entry holds a digest of its result. An entry that does not parse, fails its digest, lacks a measure or fails its job's check is named, removed and run again.
     - ``tests/test_runner.py`` (cut, empty, edited, old-format and foreign entries)
   * - R16
     - ``write``, ``subset``, ``merge`` and ``edit`` wrote through a values row one number short, an index that does not increase and an unknown unit, each of which OpenSTA warns about (1259, 1173, 1153).
     - medium
     - Every library read and every library split is checked before anything is written, with the file, line and group named, and an edited value is checked like a parsed one.
     - ``tests/test_liberty_input.py``
   * - R17
     - ``scale --alpha 1e-9`` wrote a library at a supply below V_TH with slews stretched 110,000 times, and the scaled header kept the nominal ``default_max_transition`` of 320 ps while the slew index ran to about 2,200 ps.
     - medium
     - ``scale`` refuses a supply at or below V_TH, and an alpha outside the training span unless asked to extrapolate, which the library and report then say. Slew limits follow the stretch of the slew index, and capacitance limits the kept load index.
     - ``tests/test_scaling.py`` (supply after rounding, span just past each end, limits on a small library)
   * - DR12
     - The smallest scaling sample that covers every arc kind in every flavour costs about 137 minutes on two cores at the rates measured before (scaling 155 s an arc and side state), against a CI limit of 60.
     - high
     - CI scales a fixed L sample that holds the mapping cells (INVx1, NAND2xp33, BUFx8) and NAND3xp33, and maps a 4-bit adder and a nibble comparator onto it. XNOR2xp5 was tried in it and left out, because the R_ch fault's refit, which then ran with one worker, took 1165 s against 440 s without it (CI run of f577318 on six cores). R and SL scaled the mapping cells alone in CI (INVx1, NAND2xp33 and BUFx8) until the two-core run of commit f343246, which took 79 min 48 s on a day when the same steps ran about 1.9 times as long as in the run of commit 8e7e8d6; they then left CI, first in the order that the budget gives, and `make low-R` and `make low-SL` keep them for a developer. The release run scales and signs off every cell of the specification in every flavour at alpha 0.4 and 0.85, and a part that it signs off counts as built.
     - ``doc/budget.md`` (two-core figures); the release report
   * - DR14
     - With BUFx8 marked dont_use, ABC's default ``&nf`` mapping fails with status B, and with INVx1 and NAND2xp33 alone it refuses a library of two cell classes, so a library whose buffer misses cannot be mapped.
     - medium
     - INVx1, NAND2xp33 and BUFx8 are one list of mapping cells. A miss of any of them, in validation or in the leave-one-out gate, leaves the corner out, and its corner line must stand in the pending list. BUFx8 is in the CI sample, and CI maps an adder and a nibble comparator onto the scaled library and fails when ABC fails.
     - ``tests/test_mapping.py`` (no buffer, BUFx8 dont_use, two cell classes); ``tests/test_spread.py`` and ``tests/test_scaling.py`` (a miss of any mapping cell leaves the corner out); ``make map``
   * - R18
     - The arc model took the first side state's network and a single stage, while a table entry keeps the slowest state, so AOI22xp5 rising (one of two parallel pmos on in two of its three states) and MAJIxp5 (a pulling path that changes with the state) were modelled in a state that need not set the entry, and BUFx8 and XNOR2xp5 positive unate, whose inner net switches, could not be scaled at all.
     - high
     - Every side state is modelled and each point takes the largest delay and transition. Inner nets get their levels from a switch-level pass before and after the edge, and an arc whose inner net switches is a chain of two stages, the first loaded by the inner net's gate fins. A cell whose arc switches two inner nets would break the form, and stops the fit.
     - ``tests/test_scaling_stages.py``; the leave-one-out gate and ``spread`` of the release run on all eight cells
   * - R19
     - ``check-arcs --flavour R`` judged the L rows of ``own:arc_terms`` as well, found no R arc under them and failed, so no second flavour could be checked against a list that holds the first.
     - medium
     - ``check-arcs`` judges only the rows of its own flavour, and of those only the rows that can name a cell of its library.
     - ``tests/test_scaling.py`` (rows of R and SL beside an L fit)
   * - R20
     - Yosys 0.69 drives ABC through readline, and with TERM unset or ``dumb`` a script line longer than the terminal wraps, so the marker after it is never seen and Yosys and ABC wait on each other for ever. The mapping tests hung so from a long work folder without a terminal.
     - high
     - Every Yosys run gets TERM=xterm and a COLUMNS wider than four times its scratch path, whatever the caller gave. No mapping or timing run has a time limit, and only the test of this case bounds its child, at about a hundred times its usual second.
     - ``tests/test_mapping.py`` (a 220-character work folder with TERM unset and with ``dumb``, in a child; the same test without the fix ran into its bound)
   * - R21
     - OpenSTA 3.1.0 warns ten times on each shipped SIMPLE file (warning 1212, timing groups of FAx1 and HAxp5 related to an output pin), and ABC cannot map onto the shipped files without SIMPLE, so a round trip that allowed no warning could never pass on the kit's own files.
     - medium
     - The round trip takes OpenSTA's warnings on the shipped files as they are and requires exactly the same warnings on the copies, with library paths and line numbers left out of the comparison. Every library that the project writes is still mapped and timed with no warning allowed.
     - ``tests/test_timing.py`` (a copy that warns as its original passes; a copy that warns where its original does not, and the reverse, fail); ``make round-trip``
   * - DR17
     - The arc model with no correction from the anchors, held against every direct run of the release run of commit 3b200e3, misses the bound at every supply on all 44 arcs and edges of each flavour, by 2.1 to 20.3 times at the validation supplies, while the corrected tables hold within 0.54 to 0.75 of it. Naming the arcs where the formula breaks down would name every arc.
     - low
     - The arcs named and left out are those whose scaled tables miss. The formula's own error is a table per flavour at every supply with direct runs (the anchors of the training alphas, the nominal base table and each validation alpha), with the alpha below which it misses. It leaves nothing out.
     - ``tests/test_spread_formula.py`` (a hand calculation at one point, the crossing between two supplies); the release report
   * - DR18
     - CI took 41 of its 45 minutes on two cores before the checks that the plan added, and whole-design transients are costly (a ``cmpmux4`` run took 7 s at 0.7 V and 14 s at 0.292 V with a step of a tenth of the fastest stage).
     - high
     - The step of a path run is a quarter of the fastest stage delay, transition or input ramp, which moved no delay of four ``cmpmux4`` paths by more than 0.2 ps and halved their time. CI simulates only the worst driven path of each class, and ``make paths`` was timed on two cores and entered in ``doc/budget.md`` before it landed.
     - ``doc/budget.md``
   * - DR19
     - Both designs have five outputs, so the worst path to each endpoint gives ten paths with max and min, and a floor of ten driven paths either fails every run or tests nothing.
     - medium
     - Paths fall into classes by endpoint, endpoint edge and max or min (20 a design), CI keeps the worst driven path of each class, and a design and supply fails when an output has no driven path or fewer than ten classes hold one.
     - ``tests/test_paths_check.py`` (an output with no driven path, nine and ten classes); the class counts in the report of ``make paths``
   * - R22
     - The pin capacitance deck of NOR3xp33 L started from gmin stepping, landed near 1e17 V on the inner nodes and stalled with a time step too small, which stopped ``characterise`` after all arcs of the cell (409 s) with no more than ``ngspice exited 1``. The truth table deck also started from gmin stepping.
     - high
     - The truth table (one deck a vector) and pin capacitance decks set every node that the switch levels fix as a nodeset, as the arc decks do. An operating point that fails every other way comes from a power-up of 2 ns, stretched with the gate delay, in place of ngspice's pseudo-transient of 10 us, which ran past 60 s on 12 of the 72 hard vectors of the kit's L cells. The truth tables and pin capacitances of the whole list run before any arc. The capacitance window starts at what a first pilot waits at the largest load of the grid, so it needs no arc result, and is doubled while the charge of its second half exceeds 0.5%. A failed run names the last error line of ngspice up to the abandoned analysis beside its deck and log. NOR3xp33 L now characterises in 225 s at ``-j 3`` from an empty build folder, and 159 combinational L cells outside the lists pass their truth tables (against the shipped functions) and pin capacitances.
     - ``tests/test_pincap.py`` (NOR3xp33 pins A to C converge); ``tests/test_cells_runs.py`` (nodesets of both decks, the power-up, NAND4xp25 and AND3x1 vectors, NOR3xp33 and AOI33xp33 truth tables); ``tests/test_cells_capacitance.py`` (window without arc results, doubling, failures); ``tests/test_runner.py`` (last error of five logs); ``tests/test_characterise_command.py`` (a later cell's failing pin run stops before any arc)
   * - R23
     - A cell named twice in the cell list was found only after every run, when the library was split, and by then ``report.md`` of the output folder had been removed, so ``-o`` onto a good ``base/`` lost its report.
     - medium
     - The cell list is refused when it is read, with the file, the line of the second name and the line of the first, before any run and before the output folder is touched.
     - ``tests/test_characterise_command.py`` (the list alone; ``characterise`` onto a good folder leaves its report and library as they were, with no run)
   * - R24
     - An output folder that cannot be written, or a path under a file, gave a Python traceback when the library was written, after every run.
     - medium
     - ``files.check_output`` refuses such an output, and one that is the cell list, before any run. A write that still fails later is one line that names the path.
     - ``tests/test_characterise_command.py`` (an output under ``/proc/self``, under a file, onto the cell list, all with no run; a file in the way of ``cells/``)
   * - R25
     - The arc deck of NAND4xp25 L for D rising with C, B and A high starts from an operating point that Newton, gmin and source stepping all miss, and ngspice's own pseudo-transient of 10 us then ran for more than a minute without an end. The truth table of this cell had run 23 minutes in the old deck without finishing.
     - medium
     - The arc deck carries the same power-up as the truth table and pin capacitance decks. It engages only after the other three methods fail, so an arc that converged before gives the same figures.
     - ``tests/test_cells_runs.py`` (the NAND4xp25 arc in ngspice, which ran past 60 s without the power-up; a NAND2xp33 arc with and without it gives the same measures)
   * - R26
     - ``scale`` given a folder that it had already scaled exited 0 and stretched the slews a second time (index up to 13.4 ns). ``fit-arcs`` would take such a library as its nominal anchor in the same way.
     - high
     - ``scale`` and ``fit-arcs`` read ``nom_voltage`` of the input and refuse a library more than 0.5 mV from the nominal supply of the device fit (0.7 V at TT), before any table is predicted or any ngspice run starts. The message names the file and asks for the library that ``characterise`` wrote.
     - ``tests/test_scaling_folders.py`` (one_arc.lib scaled to 0.4, then the scaled folder given to ``scale`` and the command line, and the scaled file to ``fit-arcs`` with runs forbidden)
   * - R27
     - ``scale base/L -o base/L`` exited 0 and replaced the cell files and report of the base library.
     - high
     - ``files.check_output`` is called with the base as input before anything is read, so an output equal to the input or inside it is refused. A base given as a file may not have its own folder as output either.
     - ``tests/test_scaling_folders.py`` (split base folder as output, a folder inside it, and the folder of the merged file; the base files are compared byte for byte afterwards)
   * - R28
     - ``scale --alpha 1.3 -o low/`` over a validated 0.5 library exited 0 and left the old library, its ``.unpruned`` copy and ``spread/`` beside the new one.
     - high
     - A folder that holds ``scale.json`` is emptied of the names in ``scale.OWNED`` (``scale.json``, ``report.md``, ``left_out.txt``, ``spread/``, the scaled library and its ``.unpruned`` copy) and of the files of the split layout just before the new library is written, and any other file stays. A folder that is not empty and has no ``scale.json`` is refused, so a base folder or a parent of scaled folders is never emptied. Clearing was chosen over refusing a folder of another supply because a rerun at the same supply after a new fit, which is what ``make low`` does, leaves the same stale validation behind, and a refusal would ask for a manual delete on every rerun. The clear comes after the tables are predicted, so a scale that fails leaves the folder as it was.
     - ``tests/test_scaling_folders.py`` (0.5 then 1.3 into one folder, a corner left out over a validated library, a failed scale, and a base folder given as output)
   * - R29
     - ``spread low/`` without ``--vs-spice`` after that drew the 0.5 errors titled "alpha 1.30, V_DD 0.479 V", and ``formula_L.md`` filled a "1.30 (validation)" column from the same runs.
     - high
     - ``spread/record.json`` now also holds the SHA-256 of ``errors.csv``, which is written before the record. Every reader of ``errors.csv`` (the histograms, the spread across flavours, the formula table and the delay spread) goes through ``Folder.errors``, which refuses errors with no record or whose record holds another digest of ``scale.json`` or of ``errors.csv``, and asks for ``spread --vs-spice`` again.
     - ``tests/test_spread.py`` (validated folder given another ``scale.json``, an edited ``errors.csv``, a missing record), ``tests/test_spread_formula.py`` (formula table of a folder scaled again)
   * - R30
     - With V_TH of L edited in the device fit from 0.208 to 0.25 V, ``scale`` built a library at 0.375 V on anchors that had been run at the old supplies.
     - high
     - ``fit-arcs`` records the SHA-256 of ``build/devices/<corner>.json`` in the anchors (format 2) and in the arc fit, and writes no arc fit when the file changed while it ran. ``scale`` compares both digests with the device fit it reads and refuses one that differs, naming the file and asking for ``fit-arcs`` again.
     - ``tests/test_scaling_folders.py`` (device fit edited after ``fit-arcs``, an arc fit of another digest, anchors with none, the digest that ``fit-arcs`` writes, and a device fit changed during ``fit-arcs``)
   * - R31
     - ``corners`` after ``make flow`` failed with ``low/L/a0.60/left_out.txt not found``, because it read only ``low/<flavour>/aX.XX`` while the flow writes ``flow/<flavour>/aX.XX``. It also wrote the R_ch ``[[fault]]`` entry for any cell list.
     - medium
     - ``corners`` reads the scaled folder it is given (by default ``low/`` or ``release/low/``), refuses one whose ``scale.json`` is of another flavour, corner or alpha, whose vdd the device fit no longer gives, or whose cells are not those of the list, and names that folder in every message. The ``lib`` path of the configuration is that folder. The ``[[fault]]`` entry is written only for a list that holds INVx1, the cell that the fault names. ``--folder`` gives the folder and ``-o`` the configuration file, so a flow's configuration does not replace CI's.
     - ``tests/test_corners.py`` (a folder under ``flow/``, a folder of another alpha, a missing ``left_out.txt``, a stale vdd, another cell list, the fault entry with and without INVx1, and the command line with ``--folder`` and ``-o``)
   * - R32
     - ``fit-devices`` removed ``TT.json`` and ``TT.md`` before it ran, so a Ctrl-C during the runs, or an unset ``PDK_ROOT``, left the build with no device fit at all where a good one had stood.
     - high
     - Nothing is removed before the runs. The new fit and report are written into a hidden folder beside the old ones and read back there through the loader, and only then are both renamed over the old ones, with SIGINT held off between the two renames. An error before the runs touches nothing.
     - ``tests/test_devices.py`` (``PDK_ROOT`` unset, a fit that stops, a fit that fails its replay, a finished fit); ``tests/test_interrupt.py`` (an interrupt at the first runs, and Ctrl-C of the process group during real threshold sweeps)
   * - R33
     - ``write`` into a folder that held a split library of another name exited 0 without running make and left the old joined library there, so the next read said to run make and still failed after make, because the folder then held two joined libraries.
     - medium
     - ``split`` removes exactly what the split layout owns (``header.lib``, ``footer.lib``, ``cells/*.lib``, the Makefile and the library that this Makefile joins), named once in ``liberty/library.py``, and leaves every other file. ``write`` now joins the folder with make, as ``merge`` does.
     - ``tests/test_liberty_tools.py`` (R written and made, then SL written over it beside ``report.md``, ``scale.json`` and ``spread/``); ``make round-trip`` (24 of 24 files equal)
   * - R34
     - ``subset`` of a library that held one cell twice exited 0 and wrote both copies, where ``write`` and ``merge`` refuse such a library.
     - medium
     - Every read of a Liberty file refuses a cell that stands twice, with the file, the line of the second copy and the line of the first, so every command stops before it writes. ``subset`` on a tree in memory refuses it too.
     - ``tests/test_liberty_tools.py`` (``subset`` of either cell, ``write`` and ``merge`` of a library with INVx1 twice)
   * - R35
     - A Liberty file whose outer group was a cell, with no library group, was read, and ``write`` gave a ``header.lib`` that opened with ``cell (X) {``.
     - medium
     - The read refuses a file whose outer group is not ``library``, with the file and the line of that group.
     - ``tests/test_liberty_input.py`` (a file that holds only a cell, read and written)
   * - R36
     - A pin with no ``direction`` was read and written as it stood.
     - medium
     - A ``pin`` group must have a direction of input, output, inout or internal, or stand in a bus or bundle that has one, as the pins of the 54 bundles in the shipped DFFHQN files do. The read names the file, the line and the pin, and an edit that removes a direction is refused. A ``pg_pin`` needs none, because 708 shipped ones have none.
     - ``tests/test_liberty_input.py`` (a pin without a direction, a bundle pin with and without one from its bundle, a pg_pin, the edits); ``make round-trip``
   * - R37
     - ``release.cell_results`` started the largest miss of every cell at 0.0, so a cell with no ngspice value for any table printed a miss of 0.00. A table that never crossed in ngspice was passed over, and a garbled arcs item stopped the report with a traceback.
     - medium
     - A cell with no ngspice value stops the report with the cell named. A table without an ngspice value is counted and shown beside the cell's largest miss. An arcs item without a name or status, or whose times are not numbers with a top above zero, stops the report with the item named.
     - ``tests/test_release.py`` (a cell with only a capacitance item, a cell whose only table never crossed, a cell with one table of two unmeasured, three garbled items)
   * - R38
     - ``split`` wrote its Makefile over whatever Makefile the output folder held, so ``write LIB -o .`` in the project folder would have replaced the project's own Makefile.
     - medium
     - A Makefile that is not the split layout's own, or a library at the top of the folder that this Makefile does not make, stops the split before anything is removed or written. ``write`` and ``merge`` also check their output folder before they read.
     - ``tests/test_liberty_tools.py`` (a folder with a foreign Makefile, and one with a stray library, are both left as they were)
   * - R39
     - The ngspice cache key held the deck, the ngspice version and the inputs, but not the start-up file that the runner writes beside each deck, so a change there (threads, behaviour, the OSDI model) would have mixed old and new results in one library.
     - low
     - The start-up file's text is part of the key.
     - ``tests/test_runner.py`` (another start-up file gives another key)
   * - R40
     - With one ``report_checks`` for max and one for min, ``-unique_paths_to_endpoint`` kept only the worse edge of each pin sequence, so every max path of the adder in L at 0.292 V ended on a rising ``co`` and half the classes held no path at all.
     - medium
     - ``sta/paths.tcl`` asks each endpoint edge apart with ``-rise_to`` and ``-fall_to``, marks each section and ends the report with a line of its own, so a report cut short is refused.
     - ``tests/test_paths_check.py`` (a recorded report read; cut, garbled, out of order and missing sections refused); the class counts of ``make paths``
   * - R41
     - With the pin capacitance taken as the charge over a full swing, the slowest driven path of ``cmpmux4`` in L at 0.7 V (``b[3]`` rising to ``y[2]``) was +12.4% from ngspice, because each internal stage came out 1 to 4 ps slow (NAND3xp33 B to Y falling at 2.19 fF: 21.6 ps from the table and from a single-cell run, 17.4 ps with the real fan-out gates and the same ideal ramp). Most of a receiving cell's Miller charge comes after its output has moved.
     - high
     - The pin capacitance is the charge that the pin draws until it crosses the delay threshold, over its swing by then, for a driver-waveform edge at the geometric middle of the slew index, at every supply that characterisation runs (R45). The full-swing figure stays in the base library's report.
     - ``make paths`` (worst path of each class within 10% at 0.7 V and alpha 0.4); ``tests/test_cells_capacitance.py`` (measures, edges and limits of the run); ``tests/test_pincap.py`` (a second deck)
   * - R42
     - The endpoint of a min path was read at its last crossing of the delay threshold, so a glitch from the select side of ``cmpmux4`` made ``b[2]`` rising to ``y[2]`` read 102.5 ps against 58.8 ps from OpenSTA (-42.7%).
     - high
     - A max path ends at the last crossing of its endpoint and a min path at the first, and every stage's crossing is measured the same way (the path read +2.0% after the change).
     - ``make paths``; ``tests/test_paths_check.py`` (the path run against single-cell runs)
   * - R43
     - ``paths.check.worse`` ranked a path of one endpoint or endpoint edge against another without complaint, and a scaled library given as its file was reported as nominal, because its ``scale.json`` was read only for a folder.
     - low
     - ``worse`` refuses two paths of different classes and names both, and the ``scale.json`` beside a file is read when it names that file.
     - ``tests/test_paths_check.py`` (another endpoint, another edge, a scaled file)
   * - R44
     - A pin capacitance run whose pin had moved less than a tenth of the supply when the output crossed was refused and then run four more times with the window doubled, which cannot change the pin's level at the crossing, and the error blamed the window. The run also watched the cell's first output, not the output of the pin's arc.
     - low
     - The run watches the output of the pin's first arc. The capacitance is now read at the pin's own crossing (R45), so the pin always has half the swing behind it and the refusal is gone.
     - ``tests/test_cells_capacitance.py`` (the ramp, the deck and the window)
   * - R45
     - Pin capacitance read at the receiving cell's output crossing overstated endpoint fan-out (``fanout2`` +14.2% at alpha 0.4), and ramp tables timed gate-driven stages up to 24% fast.
     - high
     - Charge to the pin's own crossing; every edge is an FO4 driver waveform.
     - ``make paths`` (``fanout2`` with ``--fanout 4``); ``tests/test_pincap.py``; ``tests/test_waveform.py``
   * - R46
     - One timing group an arc held only the slowest side state, so min paths through AOI22xp5 and OAI211xp5 were 11 to 25% late.
     - high
     - A ``when`` group for each state beside the default.
     - ``make paths`` (``aoi21chain``); ``tests/test_states.py``
   * - R47
     - Every library took the 0.292 V edge, so gate-driven stages at 0.7 V were 11 to 18% fast, and SL fan-out pins light.
     - high
     - An FO2 edge of each supply, and pin capacitance as the load on an INVx1.
     - ``make paths`` (``nand3fanout``)
   * - R48
     - INVx1 driving one gate input lay below its 0.72 fF load index, so slow-edge paths were +14.7% late at alpha 0.4.
     - high
     - Load indices reach 0.1 fF, steps at most eight.
     - ``make paths`` (``invnand2``); ``tests/test_cells.py``
   * - R49
     - An INVx1 driven slowly into one input moves quickly above 50%, so the receiving gate beats its tables (``invnand2``, SL, 0.7 V: +11.69%).
     - high
     - None: NLDM holds one slew a pin. Listed unmet.
     - ``make release`` (``invnand2``)
   * - R50
     - With 0.1 fF, SL INVx1 missed the leave-one-out gate, leaving the corner out, and XNOR2xp5 B-Y read +5.9% at a row that scale added.
     - high
     - SL and XNOR2xp5 keep the kit's load index; the validation's step is four times finer.
     - ``make sl-corner``; ``tests/test_spread.py``
