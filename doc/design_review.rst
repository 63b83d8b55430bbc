Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Rows R1 to R5 come from a second reading of the plan, in which nothing was simulated.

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
     - CI uses alpha 0.4 for every low-supply check, and 0.85 is for the release. Not built yet.
     - ``plan:configs:low_*``
   * - DR5
     - A design mapped with the merged library mixes flavours that sit at different supplies at one alpha, so no single supply fits the netlist.
     - high
     - Each flavour is mapped and timed alone. Not built yet.
     - ``plan:checks:timed_paths``
   * - DR6
     - The CI came to 54 to 85 minutes on two cores.
     - high
     - A maximum time step of a tenth of the smallest expected delay, taken from a pilot run at the smallest slew, a fixed CI sample, and a budget of measured times.
     - ``doc/budget.md``
   * - DR7
     - Validation compared grid entries only, while signoff also probes between grid points.
     - medium
     - The base library checks every interval midpoint in both axes and adds the midpoint to the index where bilinear interpolation misses by more than 2.5% or 1 ps. The low-supply validation is not built yet.
     - ``report.md`` of the base library; signoff arcs between points in ``base.toml``
   * - DR8
     - A left-out INVx1 or NAND2xp33 makes a library unmappable, and OpenSTA then times fewer paths without a word.
     - medium
     - Such a corner is left out whole and listed. Not built yet.
     - ``plan:checks:mapping``
   * - DR9
     - The arc R_sat of a stack ignores the fin count, so R_sd of NAND3xp33 comes out negative.
     - medium
     - The arc's R_sat is one fin's R_sat times the effective resistance of the pulling network in one-fin units, from the netlist (a stack of three 3-fin devices is 1.0).
     - ``tests/test_scaling.py`` (networks, shares by hand); the shares in ``report.md`` of the scaled library
   * - DR10
     - BUFx8 reads as 60 fF of intrinsic load in a one-stage model, and the arc fit adds the ramp twice.
     - medium
     - The arc fit inverts the same model that the entry rule evaluates. Two-stage arcs are not modelled yet and stand in the pending list.
     - ``tests/test_scaling.py`` (fit returns its anchors); ``plan:scale:two_stage``
   * - DR11
     - Anchored at one point, NAND3xp33 R at alpha 0.4 missed by -7.0 to +15.9% in delay, because the nominal table holds contention that vanishes below V_TH,n + V_TH,p.
     - high
     - Anchors at every slew and load of the base grid at each training alpha, and an arc model with the output's linear region and the opposing network.
     - ``spread`` at alpha 0.4: all 8 arcs and edges of INVx1 and NAND3xp33 L kept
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
     - The ratio rules divide by the model's remainder after the ramp offset, which comes near zero at large slews near threshold, so a prediction can blow up (leave-one-out score 82 times the bound for the blended ratio rule on L).
     - medium
     - Additive rules, in which the anchor's miss is scaled by the slew stretch, are candidates beside the ratio rules, and the leave-one-out choice picked one.
     - ``fit-arcs`` scores in ``build/arcs``
   * - R8
     - The free arc fit puts R_sd of the L falling arcs, and of the NAND2xp33 rising arcs, below zero (down to -3.8 kOhm on NAND3xp33 C), which the plan's stop rule would halt on.
     - medium
     - None yet. R_sd is held at zero, the free value is kept, and ``check-arcs`` lists each such arc as an open item.
     - ``make check-arcs``
