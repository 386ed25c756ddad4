=============
Design review
=============

1. Plan review
==============

The findings below come from the design review of the plan, held before design work on the
requirements and the plan alone. Each is a case that failed in the plan, with the fix that was
made and the test or run of this project that covers it. A row whose part is not built yet names the part that will carry
its test; that part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - The kit's two ``_ccsnoise`` files declare the plain corner, the kit spells corners with
       temperature first (``tt_100C_1v80``), and the reference corner is itself shipped; a strict
       name check stopped every ``char`` run.
     - high
     - Corner tokens are known by their unit letter in either order; suffixed files are variants
       of their corner, kept once by process, supply and temperature; a shipped corner runs as a
       reference corner.
     - ``CornerName.*``, ``KitFolder.VariantsCollapse``, ``NearestCorner.*`` (unequal distances
       in both orders, tie), ``KitFolder.WrongKitName`` (``nokit``); CI stage
       ``char-tt_100C_1v80``.
   * - R2
     - ebufn_2 A to Z with the Z pin capacitance taken off the index load gives 80.3 ps against
       115.4 ps with the index load itself.
     - high
     - The deck load is the external capacitor of the point, which for an output with its own
       capacitance is the index less it (W5).
     - ``ThreeStateBench.LoadRuleAgainstAHandBuiltDeck`` (ebufn_2 A to Z at 53.1 ps and
       10.85 fF against a hand-built deck with 10.8496 fF on Z, within 1%).
   * - R3
     - The ebufn_2 enable arc with a 10 kohm keeper settles Z at 44.5% or 20.4% of the swing, so
       its measures never fire.
     - high
     - Z is set to the opposite rail by a switch that opens 1 ns before TE_B moves.
     - ``ThreeStateBench.EnableStartsFromTheOppositeRail`` (Z within 1% of the opposite rail
       when TE_B moves, then both slew thresholds crossed); ebufn_2 in ``signoff run
       signoff/drivers.toml``.
   * - R4
     - A damped switch-factor update diverges where c_c is large against the net's own
       capacitance (step gain about -6 at 7 fF to ground).
     - high
     - S solved as a root; see also review case S4 below.
     - Two-line solver test with the bus (``project:bus:switch_factor_solver``).
   * - R5
     - A second ``read_spef`` in one OpenSTA session replaced the first, so a victim timed with no
       wire.
     - high
     - One OpenSTA session per victim and edge; an unannotated victim fails the case.
     - With ``check`` (``project:check:command``).
   * - R6
     - One slow SPEF for both victim edges plays the falling edge back 10.6% high.
     - high
     - Fast and slow SPEF per victim and per edge.
     - With the decoupled SPEF writer (``project:bus:decoupled_spef``).
   * - R7
     - With c_c read 1000 times too large, a stop time taken from the previous point ends the run
       before the victim crosses, so the fault is caught by a crash.
     - high
     - Every bus run takes its stop time from an Elmore estimate of its own network.
     - The fault's entry with the bus (``project:faults:coupling_unit``).
   * - R8
     - The plan's CI budget counted a model load per point batch and per solver iteration, over
       150 minutes on two cores.
     - high
     - Persistent ``ngspice -p`` sessions that run many points on one loaded circuit.
     - ``Session.RunsPointsOnOneLoadedCircuit``, ``Pool.*``; CI prints each stage's time
       (datasheet section 9).
   * - R9
     - Refinement in log axes at geometric midpoints misses OpenSTA's linear interpolation by 30%
       on buf_8, so every table filled its load axis.
     - medium
     - Interpolation linear in the index values at arithmetic midpoints; later levels only beside
       inserted points.
     - ``Table.*`` (off the grid in both axes, last interval, nine unequal values),
       ``Refine.*``.
   * - R10
     - Filling both mux2i_1 S groups from the slowest of both states puts a 87.8 ps delay where
       the S rise completes in 45.3 ps.
     - medium
     - States are classed by the sense they give, and each kit group is filled only from states
       of its own sense.
     - ``SideStates.MuxSelectHasOneStateOfEachSense``,
       ``ArcPlan.EachMuxSelectGroupTakesItsOwnStateAndEdge`` (each S group's falling Y comes
       from its own S edge and state), ``ArcPlan.NonUnateGroupTakesStatesOfBothSenses``,
       ``SlowestState.*`` (the slowest state's delay with that state's slew, states that swap
       across the grid); mux2i_1 at tt_1v50_085C in ``signoff run signoff/drivers.toml``.
   * - R11
     - The disable arc at 0.01 ns and 0.1346 pF stops at 2.8 ns, before Z settles (6.2 ns).
     - medium
     - Stop time at least the ramp plus 7 times the fixture's RC for three-state arcs. The enable
       fixture's RC is the preset switch (10 ohm) with the load; the disable fixture holds Z with
       an ideal source, so its RC is nil and a point is run until the driver current has fallen
       below 10%, the stop time doubling on each rerun.
     - ``DisableMeasure.FractionJustInsideAndJustPast`` (a current ending at 10.1% is unsettled
       and reruns with a longer stop); the ebufn_2 disable jobs of ``char``.

2. Second review of the plan
============================

A second reading of the plan and the specification raised the cases below; nothing was simulated
for them. Each is entered as the plan stood.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - S1
     - No delay pattern has both neighbours faster than the victim, so the slow SPEF is picked
       from patterns reaching c_g + 4.25 c_c while a real bus reaches c_g + 6 c_c, and the
       dropped-slew fault moves the capacitance by about 5% only.
     - high
     - Patterns with both neighbours faster and both slower join the fast and slow choice, and
       the dropped-slew fault is held to them.
     - Not built; the rule stands in ``project:bus:coupled_benches`` and
       ``project:faults:neighbour_slew``.
   * - S2
     - Skew set at the buf_8 inputs hardly changes the wire slews, so S stays near its Boolean
       value and the skew patterns measure nothing new.
     - high
     - Skew defined and checked as the slew ratio on the wires, driver outputs aligned at their
       threshold crossings, and a case fails when the ratio is not reached.
     - Not built; the rule stands in ``project:bus:coupled_benches``.
   * - S3
     - A disable delay timed by Z moving 10% through a pull resistance needs about 29 ohm to match
       the kit's flat tables, which pulls Z past 10% even with the driver on.
     - high
     - Z held by an ideal source away from the driven rail, timed to the driver current falling
       to a stated fraction; a driver kept enabled must fail the bench.
     - ``ThreeStateBench.DriverKeptEnabledFailsTheDisableMeasure`` (TE_B held low fails the
       measure), ``DisableCandidate.HoldQuarterAtTheFirstPoint`` (one point against Z released
       through a pull), ``DisableMeasure.*`` (steady current of the driven sense, 10% fraction
       just inside and just past).
   * - S4
     - Separate brackets per switch factor can exclude the joint solution and still stop, and a
       per-segment 0.2% limit allows 6.4% over 32 segments.
     - high
     - All switch factors of a pattern solved together, accepted on the residual as capacitance
       summed over the whole net.
     - Not built; the rule stands in ``project:bus:switch_factor_solver``.
   * - S5
     - An arc still missing by 7% at the grid cap was written to the library and listed as
       pending, and one missing by 3% was listed although it meets the bound.
     - high
     - What the refinement leaves unseen is judged against the full arc bound (5% or 2 ps); an
       arc that misses leaves its cell out of the library with the error named, and a passing
       arc is not listed.
     - ``Refine.MissLeftAtTheCapIsJudgedAgainstTheArcBound`` (4.9% in, 5.1% out).

3. Changes made while building
==============================

The cases below changed the plan while the characteriser was built. Each was found by a run or a
test of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B1
     - With the plan's cap of 13 points an axis, buf_8 A to X fall at tt_100C_1v80 kept an unseen
       point 6.15% (4.77 ps) off on the slew table at 1.489 ns and 50 fF: the first level had
       filled the slew axis, so the second could insert nothing, and buf_8 was left out.
     - high
     - The cap is 25 points an axis, the most that two levels can insert from the kit's 7, so the
       two levels bound refinement and the full-bound judgement of S5 stays.
     - ``Refine.CapKeepsTheLargerMissInBothOrders``; ``char`` run at tt_100C_1v80 (datasheet
       section 8).
   * - B2
     - The plan's 64 points a session cost 8 to 9 model loads of 4 to 5 s in a 500-point job,
       about 60% of inv_2's time.
     - medium
     - 1000 points a session. One session kept a resident size of 81,288 kB from 4 s to 28 s
       while it ran 1200 points, so nothing grows that the limit would bound.
     - CI stage times (datasheet section 9).
   * - B3
     - ngspice with OMP_NUM_THREADS=1 still ran a second busy thread (170% CPU), so two workers
       took more than the two cores of a CI machine.
     - medium
     - ``set num_threads=1`` is added to the kit's ngspice init; 200 points took 8.2 s against
       9.1 s with the second thread.
     - Every ``char`` run; CI stage times.
   * - B4
     - A cell centre that missed inserted its midpoint in both axes, so a miss along the slew axis
       alone also filled the load axis.
     - low
     - A centre inserts both of its midpoints only when none of its edge midpoints missed.
     - ``Refine.LoadAxisAndCellCentres``, ``Refine.TwistSeenOnlyAtACellCentreInsertsBothAxes``.

4. Review of the point runner
=============================

The point runner was changed to resolve every output edge and to apply points with ``alter``
(datasheet section 3). The change was written up as an amendment to the plan and given, with the
requirements and the plan, to one reviewer who had no part in it. The reviewer worked the cases
below with ngspice on the kit's tt models. The first two rows are the failures that led to the
change, found by runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B5
     - buf_8 fall_transition at tt_100C_1v80 was 7.95% off at 2.223 ns and 12.5 fF, and off at
       its own grid points (59.8 ps against 54.9 ps at 1.775 ns and 10.8 fF). The stop time took
       max(delay, slew) as the output's time, so at a slow input it was some 20 ns for a 55 ps
       edge, and the step of stop / 1000 blurred the edge.
     - high
     - The stop time follows the output's own part (its slew, or its crossing after the ramp
       ends), the step is at most the expected edge / 40, and a step check by count reruns a
       point with a 4x smaller step and refines the job's step on a disagreement.
     - ``EdgeEstimator.SlowInputStopFollowsTheOutputNotTheRamp``, ``StepCheck.*``,
       ``StepControl.*`` (a step as long as the edge fails the check on the kit's inv_2); CI
       ``char`` stages.
   * - B6
     - Every point re-read the whole circuit with ``alterparam`` and ``reset``.
     - medium
     - Points set instance values with ``alter`` and send ``meas`` commands; nothing resets the
       circuit.
     - ``Session.RunsPointsOnOneLoadedCircuit`` (alters hold up and down with no reset, an alter
       of a missing device fails).
   * - P1
     - The three-state benches of ebufn_2 cannot run under the combinational rules: Z has no
       switch or holding source, the ramp starts at 20 ps with no room for the switch that opens
       1 ns before TE_B, a Z held at half the supply always fails the rail check, and the
       three-state floor on the stop time is gone.
     - high
     - None in this change, because ebufn_2 is not built. Its benches get their own templates,
       point text, settle rule and stop-time floor beside the combinational runner.
     - With ebufn_2 (``project:char:three_state_arcs``).
   * - P2
     - An ``integ`` window that reaches past the stop time is cut short by ngspice with no
       error, so a charge point could integrate less than asked.
     - high
     - The integral's ``to=`` field is read back and must equal the window's end, and a charge
       point whose output is still moving after the window fails. (The reviewer also read the
       parser rule as refusing the ``from=`` and ``to=`` fields; the parser already read them.)
     - ``ChargeMethod.ChargeMustCoverItsWindow``, ``Measure.ReadsEveryExpectedValue``,
       ``Measure.GarbledFieldFails``.
   * - P3
     - ``option method=gear`` holds in the session, so a point after a Gear rerun could run on
       Gear under a cache key that does not say so (804.0657 ps against 804.1269 ps).
     - medium
     - Every point sets its method before ``tran``, and that text is part of the cache key.
     - ``Session.RunsPointsOnOneLoadedCircuit`` (a point before and after a Gear point gives the
       same value exactly).
   * - P4
     - The charge window ended at the stop time, which follows learned values and reruns; a
       slowly charging node moves the result (3.684 to 3.888 fC over windows of 0.25 to 30 ns on
       ebufn_2 Z with the driver off).
     - medium
     - The window runs from the ramp start to 1 ns after the ramp ends, whatever the stop time,
       and the stop time is at least that long. ebufn_2 Z gets its own window with ebufn_2.
     - ``ChargeMethod.ChargeMustCoverItsWindow``, ``ChargeMethod.KnownCapacitorThroughTheTestbench``.
   * - P5
     - The finer step costs time that the CI budget did not carry: the buf_8 7 x 7 rise grid took
       26.2 s against 15.6 s, and one point at 5 ns and 0.5 fF needs 7107 steps.
     - medium
     - The char stages are measured in CI and the budget is restated from them.
     - CI stage times (README section 4, datasheet section 9).

5. Review of the multi-input drivers
====================================

The multi-input drivers brought side states into the jobs (datasheet section 4). The change was
given, with the requirements and the plan, to one reviewer who had no part in it. The reviewer
read the change, built it and ran its unit tests, and ran one hand-built ngspice deck of
mux2i_1 S in both of its states; ``char`` and ``signoff`` were not run for the review. The first
row is a change made while building, found by a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B7
     - With 1000 points a session, a21oi_2 and mux2i_1 paid 5 model loads each on two workers,
       and the B1 to Y fall job alone 2, so a cell did not run on one load a worker.
     - low
     - 5000 points a session. One session of a21oi_2 ran all 3801 of its runs on one load, with a
       resident size of 81,412 kB after 30 s and 85,216 kB from 390 s to the end at 574 s
       (two steps of 2.0 and 1.6 MB), and wrote a Liberty file byte-identical to the run with
       1000 points a session on two workers.
     - CI stage times and model loads (datasheet section 9).
   * - M1
     - The step check counted every run of a job, and the states of a group run in turn, so with
       two states every check fell on the first state. mux2i_1 A0 to Y rise took its 21 checks
       on A1 = 0, while A1 = 1 set every written point.
     - medium
     - Checks are counted separately for each pin, input edge and side state, so every state is
       checked at its own first point and every 32nd after it.
     - ``StepCheck.EachStateIsCheckedOnItsOwnCount``.
   * - M2
     - The new cells' Liberty files were not committed, so the ``rebuilt`` check of the drivers
       configuration failed.
     - high
     - The samples are regenerated with the final build and committed.
     - ``signoff run signoff/drivers.toml`` in CI.
   * - M3
     - Pin capacitance was taken in the first sensitising state only. mux2i_1 S gave 3.76 fF in
       A0 = 1, A1 = 0 and 3.98 fF in A0 = 0, A1 = 1, so the written value was 5.7% low.
     - medium
     - Every sensitising state is run, and each edge keeps its largest value; the report names
       the state that gave it.
     - ``ChargeMethod.LargestStateOfAMultiStatePin`` (hand-built deck in both states),
       ``LargestIndex.UnequalValuesInBothOrders``.
   * - M4
     - The three cells took 13.0 min on two cores, more than the plan's 12 min for four drivers.
     - medium
     - None in the method: every state runs at every point, as the plan requires. The measured
       times are entered in the README and the datasheet, and the budget is restated with
       ebufn_2.
     - CI stage times (README section 4, datasheet section 9).
   * - M5
     - The evidence for 5000 points a session came from a run made before the limit was set,
       and resident size did grow a little.
     - low
     - B7 states the growth as measured, and the samples and figures come from the final build.
     - B7; CI model loads.
   * - M6
     - A kit group with a ``when`` condition would be filled from every state of its sense,
       while the writer copies the kit's ``when``.
     - low
     - A cell with such a group is refused with the reason, until states are filtered by
       ``when``. None of the six drivers has one.
     - ``ArcPlan.GroupWithAWhenConditionIsRefused``.
   * - M7
     - Where the slowest state changes between grid points the slew table steps, and the step
       can end inside an interval that no refinement level looks at, so a miss there went
       unseen.
     - low
     - After the last level the midpoint of every interval whose ends were set by different
       states is run and judged as an unseen point against the full arc bound. No table of the
       five drivers mixes states, so no such point was run in the samples.
     - ``SlowestState.SlewStepAtACrossingIsJudgedByTheArcBound`` (slews 20% apart fail, 1%
       apart pass).

The reviewer found the other changes sound: one job an arc edge with every state of the group's
own sense at each point, set by ``alter`` on one loaded deck; the stop-time estimator kept per
pin, edge and state; and the reference corner's own cell list (inv_2 and buf_8).

6. Review of the three-state driver
===================================

ebufn_2 brought the three-state benches, a testbench interface that the point runner shares
between them, a marker before each ``meas`` command, and the Yosys mapping flow (datasheet
section 5, method document section 2). The change was given, with the requirements and the plan,
to one reviewer who had no part in it. The reviewer read it, ran its unit tests, ran small
ngspice decks of ebufn_2 at 1.5 V and 85 C (one with a probe copy of the subcircuit that puts
0 V sources in the rail legs of the enable devices), and ran the mapping flow with a planted
uninverted enable; ``char`` and ``signoff`` were not run for the review. The first two rows are
changes made while building, found by runs of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B8
     - ngspice's line editor redraws a command longer than its line: an 83-character ``integ``
       echoed as the command, a carriage return, cursor moves and its last character, or under
       TERM=dumb as ``<output integ ...``, so the parser found no ``meas`` command for the Z
       capacitance and the point failed three times.
     - high
     - Each ``meas`` command is preceded by ``echo @@meas NAME``, whose output line is not edited,
       and results are keyed on it; escape sequences are removed and text after a carriage return
       dropped; ngspice runs with TERM=dumb so its logs do not follow the caller's terminal; a
       result line with unparsed trailing text fails.
     - ``Measure.RedrawnLongCommandIsStillItsMeasure`` (both redraws), ``Measure.*``,
       ``Session.RunsPointsOnOneLoadedCircuit``.
   * - B9
     - The 1 to Z current at tt_1v50_085C, 53 ps and 3.23 fF hovers at 10% of its steady value
       between 107.8 ps and 117.6 ps, crossing it twice, and a single-crossing rule failed the
       point.
     - medium
     - The disable delay is timed at the last crossing, and the current must end below 10%.
     - ``DisableMeasure.FractionJustInsideAndJustPast``.
   * - T1
     - The disable delay times the drain of the node between the enable and data devices into the
       holding source, not the driver's turn-off. With Z held at 0.75 V that node sits at 1.28 V
       (1 to Z); the VPWR leg carries 65 uA before TE_B moves and under 5 nA from 37.4 ps, but the
       current into the source stays above 10% until 76.1 ps. The two edges come out in the other
       order from the rail-leg currents and the kit.
     - high
     - The disable arcs are characterised and reported but left out of the written Liberty, and
       stand in signoff/pending with the measured error. A new definition is for the plan
       (architecture section 3.2) and its review; the reviewer proposes a release through one
       pull on both edges.
     - ``ListedMiss.DisableAgainstReleaseThroughOnePull`` (ctest expects it to fail until the
       definition passes), ``ThreeStateWriter.OutputCapacitanceAndLeftOutGroup``.
   * - T2
     - The release reference used 10 kohm against the pull-down and 30 kohm against the pull-up,
       and the RC of the 10% move (about 7 ps against 20 ps) made up the whole difference
       between its edges, so the comparison passed and hid T1.
     - high
     - One pull of 30 kohm on both edges (2.6 and 7 times the on-resistances at Z = 0.75 V). The
       comparison then fails: 0 to Z 40.48 ps against 57.85 ps (ratio 0.70), and the edges are
       ordered the other way.
     - ``ListedMiss.DisableAgainstReleaseThroughOnePull``.
   * - T3
     - TE_B's rising-edge capacitance was taken with Z held at 0.75 V, 1.9% below the value with
       Z free on the load at its driven level.
     - low
     - Both edges of TE_B are taken on the enable bench; on the rising edge Z is preset to its
       driven level and left on the load. It must start within 1% of that level and end short of
       the slew threshold on its side: the disabling edge kicks the floating Z by 71 mV (4.7% of
       the swing) with A low, which a 1% rule at the end failed.
     - The TE_B capacitance job of ``char``; no hand-built deck of this edge was run.
   * - T4
     - The stop-time estimator scales a learned resistance by the load, but the disable delay does
       not change with load, so the first run of a disable point at a larger load expects an edge
       over twice the measured one and reruns (26 to 35 edge reruns a disable job).
     - low
     - None in this change: it costs time and not values, and the disable arcs are not written.
     - Edge reruns in the ebufn_2 report.
   * - T5
     - Steady currents were kept per driven level, so a cell with two states of one level would
       check both against one current.
     - low
     - Steady currents are kept per side state.
     - ``ThreeStateBench.DriverKeptEnabledFailsTheDisableMeasure`` (keyed by state).
   * - T6
     - The writer's Z capacitance, its error for a missing one and the left-out disable group had
       no test.
     - low
     - Writer test on a made-up result.
     - ``ThreeStateWriter.OutputCapacitanceAndLeftOutGroup``.
   * - T7
     - The mapping test ran the whole flow on five samples only, so the three-state path and its
       TE_B polarity were not tested.
     - low
     - The bus driver is mapped on all six samples, and a copy with the planted fault
       tests/faults/map_uninverted_enable.patch must fail the proof.
     - ``map_check`` (flow_bus_driver, flow_planted_enable).
   * - T8
     - The 1% enable preset limit had no case just past it, and the kept-enabled test accepted
       any failure after two reruns.
     - low
     - A 0.9% preset passes and 1.1% fails; the kept-enabled failure must be the 10% crossing
       that is never found.
     - ``ThreeStateBench.EnablePresetJustInsideAndJustPast``,
       ``ThreeStateBench.DriverKeptEnabledFailsTheDisableMeasure``.

The reviewer found these parts sound: the arc plan (states, input edges and senses match the kit's
groups, cell_rise of the disable arc is 0 to Z), the enable bench (Z at 0.0000 V and 1.5000 V
when TE_B moves), the Z capacitance (within 0.01% of the hand-built deck in both states of A), the
load rule (within 0.01% at 10.85 fF), the marker parser, and the mapping flow (17 cells of four
written kinds, proof passed, no OpenSTA warning, worst path 0.5126 ns; the nand3_1_as_nand2 view
never reaches the netlist, and TE_B comes from nand3_1 with B and C tied).

7. Changes made while building the bus
======================================

The cases below changed the plan's bus sections while the first coupled runs were built. Each
was found by a run of this project; the bus change was not given to a separate reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - B10
     - Extracting the hierarchical top cell, Magic counted part of the coupling between
       neighbouring wires (1.8 fF instead of 11.36 fF at 100 um) and kept each wire's full
       capacitance to substrate from its own cell, so ground was counted twice.
     - high
     - The top cell is flattened before extraction, keeping the top cell's labels, so every
       value of the nets is in top.ext; the reader refuses an unflattened .ext.
     - ``BusLayout.ExtractsThreeWiresWithMagic`` (middle net with two equal couplings, R within
       5% of the hand sum); ``make bus`` (c_c equal to the sidewall hand sum).
   * - B11
     - ``extract do resistance`` with extresist measures between the two end labels, which carry
       the same name, so its resistor cannot be followed as a path and is one wire width short;
       ext2spice with it adds each net's substrate capacitance a second time.
     - medium
     - Each net's resistance is Magic's lumped node resistance, recomputed from the node record's
       own area and perimeter and checked against its rounded R field; extresist still runs and
       its output is not read (about 4.5 s at 1500 um).
     - ``Ext*`` tests; ``make bus`` (R equal to sheet resistance x length / width).
   * - B12
     - No SDC is read before the ``check`` command, so the driver inputs have no transition of
       their own.
     - low
     - A fixed 100 ps at 20% to 80% until ``check`` reads the SDC; it stands in signoff/pending.
     - ``project:bus:sdc_transitions``.

8. Review of the coupled patterns and the switch-factor study
=============================================================

The Thevenin neighbours, the skew check, the thirteen patterns, the five switch-factor candidates
and their playback were given, with the plan and the first run's reports (1000 and 1500 um, on
the sources committed as 17b65bb), to one reviewer who had no part in them. The reviewer read the
code and the reports and worked figures by hand; nothing was run for the review. B13 was found
while the benches were built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - U1
     - The choice of far_end rested on a pick decided by 0.87 ps: at 1000 um b2 falling picked
       in_phase_fast as its fast pattern (324.97 against 325.84 ps to the load output) and b1
       and b3 picked in_phase, and that one pick set time_cost's worst score. Picked by the delay
       to the load input, in_phase wins everywhere and the rule would pick time_cost.
     - high
     - Every pattern within max(1%, 2 ps) of the smallest or largest delay is scored with it.
       The pick stays on the delay to the load output, because the timing paths that the SPEF
       files serve end there; the score stays the larger of the output and input errors. With
       the fix the rule still picks far_end at both lengths (2.42 and 2.48 against 4.27 and
       4.08 for time_cost).
     - ``PatternNearTies.*``; the bus report's section 7 on commit 8393ae1, method document
       section 3.
   * - U2
     - The fast ratio of a falling victim is 0.645 at 1000 um and 0.755 at 1500 um, because a
       falling victim's quiet slew is about 0.57 of a rising one's; extrapolated, it reaches 0.93
       to 1.04 at 2600 um, past the limit of 0.8, and every falling case with a fast source there
       would fail.
     - high
     - Not fixed. The limit is the plan's and is not eased, and the 50 ohm source's slew is set
       by the wire. The held-out lengths are not run in this issue; the finding goes to the plan
       before they are.
     - Skew tables of the bus reports; method document section 3.5.
   * - U3
     - The coupled runs stepped at up to 22.9 ps (1000 um) and about 75 ps with a slow neighbour
       at 1500 um, because the stop came from the slowest net, while their playbacks stepped at
       about 5 ps; the integration error entered every score.
     - medium
     - The stop of a run with a victim comes from the victim's own network, its maximum step is
       1/2000 of that stop (12.98 ps at 1500 um), and its playback runs at the same step. Each
       bus run repeats b2 rising in every delay pattern at half the step and reports the change.
     - Bus report section 10: at most 0.026% (1000 um) and 0.061% (1500 um).
   * - U4
     - Switch-factor windows end at the victim's first far-end crossing and delays at its last,
       with no sign when a victim recrosses VDD/2.
     - low
     - Both crossings are measured; a case whose last crossing is more than one step after its
       first is marked RECROSSED in the report. No case was marked at 1000 or 1500 um.
     - Bus report section 5.
   * - U5
     - The slope candidate takes its slopes over 1% of (t_k - t_0), about 2.3 ps, which lies
       inside one step, so it measures the chord of that step.
     - low
     - Not fixed: the candidate was scored, and a scored candidate is not changed. slope is not
       the frozen definition and stays in the study as defined.
     - Method document section 3.1.
   * - U6
     - A failure of one candidate on a case removed the case for all five, and the rule still
       named a winner for an incomplete study.
     - low
     - A candidate that fails keeps a grounded copy of c_g alone in the playback, is marked
       failed on that case and is not eligible; an incomplete study picks no candidate.
     - Bus report section 7 (no candidate failed at 1000 or 1500 um).
   * - B13
     - A source on an outer bit sees one neighbour and runs faster than on an inner bit (308
       against 413 ps for the fast source at 1500 um), so a skew check on the middle bit alone
       would misstate the ratios of the sources beside b1 and b3.
     - medium
     - The skew check runs every fast source on every bit and edge, and every slow source for
       each victim and edge that uses it, and a case looks up its own sources' runs.
     - ``BenchSkew.*``; skew tables of the bus reports.

9. Review after the study and the first bus stages
==================================================

The plan was checked against what the drivers, ebufn_2 and the coupled bus had measured, and
revised. The rows below are the findings of that review that concern the switch-factor study and
the skew rule; each was fixed in the plan before the study was scored again. The other findings
of the same review (the disable definition, the output limits, the solver budget, the fault
builds and the CI sample) are entered with the parts that they change.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W1
     - A decoupled model judged at both the receiver pin and the load cell's output cannot pass:
       the uniform S that reproduces the coupled stage delay exactly leaves the path delay 18.4%
       off (1000 um, rising b2, in_phase_fast) and 5.6% off (1500 um, falling b2, quiet), and the
       first study found no candidate within the bound (far_end 2.42 and 2.48 times it).
     - high
     - The decoupled model is judged on its stage delay at the receiver pin, and the SPEF patterns
       are chosen by the coupled stage delay. The path through the load cell is judged by
       sta_path_error_pct at 10% with ``check``. The study was scored again under this rule.
     - ``StudyRuleSpef.*``, ``StudyRulePick.*``, ``UniformMatch.*``, ``UniformLoop.*``;
       ``BusBench.SkewedAndGlitchCasesAgainstAHandBuiltDeck`` (stage and path delay against a
       hand-built deck); the study run and its uniform-S table (method document, section 3).
   * - W2
     - The far-end skew rule fails at long lengths whatever the source: the fast source's far-end
       ratio of falling victims reached 0.755 at 1500 um, because the wire's RC sets the far-end
       slew of any strong source.
     - high
     - Skew is judged at the driving point: the source's near-end 20% to 80% slew against the
       near-end slew of the victim driver's output in the quiet run, at most 0.8 (fast) and at
       least 1.5 (slow). The far-end ratio is printed and judges nothing.
     - ``BenchSkew.CaseFailsJustPastEachLimit``, ``SkewRule.FastAndSlowLimits``;
       ``BusBench.SkewedAndGlitchCasesAgainstAHandBuiltDeck`` (both near-end slews against the
       hand-built deck); the skew tables of the study run at five lengths.
   * - X1
     - A rule that scores only the patterns bounding the stage delay at 1000 and 1500 um would
       freeze time_cost, but in_phase_fast, which time_cost misses by 9% to 17% in the planning
       runs, becomes the smallest stage delay of the falling victims near 2200 to 3000 um, so
       the fast bound of long buses would fail.
     - high
     - The study lengths are 500, 1000, 1500, 2200 and 3000 um. The scored patterns of a victim
       and edge are its SPEF patterns at any study length, scored at every length. The
       sign-split candidate was added after the first study's scores and before any score of
       the second, and is recorded as such.
     - ``StudyRuleScored.SpefPatternOfOneLengthScoredAtEvery``, ``StudyRuleScored.*``,
       ``SignSplit.*``, ``SwitchFactorFalling.SignSplitByHand``; the study run over five lengths
       (method document, section 3).
   * - X4
     - 700 and 2600 um had shaped the method in planning models, so they were not unseen, and a
       skew check at the driving point passes by construction.
     - medium
     - The held-out lengths are 850 and 2350 um, run by no stage before the definition is
       frozen and committed; ``make study`` runs only the study lengths and ``make bus`` only
       1500 um. Every case reports each switching neighbour's slew ratio along the wire,
       weighted by R_up(k) c_c(k) as S is, and a skewed case whose Thevenin neighbour lies
       strictly between 0.8 and 1.5 is marked "not skewed along the wire".
     - ``SkewAlongWire.*``, ``AlongWireSkew.WeightedMeanByHand``, ``NodeSlew.*``,
       ``LastCrossing.*``; section 5 of every bus report. The held-out benches stand in
       signoff/pending.

10. Review of the bus checks and the bus command's structure
============================================================

An audit of the bus checks, a run of ``bus`` as a new user would make it, and a comparison of the
command's structure with OpenSTA's and ngspice's own sources gave the findings below. W8 and W9
are the plan's own entries for the checks. The other rows cover the inputs and the structure that
the same repair changed. The split of the command was checked by running the 3-bit, 300 um bus
with the sources before the split (commit 7a46161) and after it. Every figure of the two reports
is the same, and the reports differ only in the lines that this repair meant to change (folder
name, section 2, the time-step limit, the SPEF sentence and the new verdict section).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W8
     - A case where the frozen switch factor fails was reported as S FAILED and played back on
       its ground capacitance alone, and ``bus`` exited 0. The time-step check printed a change
       but held no limit.
     - high
     - A failed measurement fails its case through the one failure path of a case record, the
       case is not played back, and ``bus`` exits with status 2, naming the case on a FAILED
       line and in the report's verdict section. The time-step check holds the cell step check's
       limit (0.5% or 0.2 ps, whichever is larger) on both the stage and the path delay, and a
       miss fails the command.
     - ``BusRecord.GarbledWaveformFileFailsTheCaseAndTheCommand``,
       ``BusRecord.TruncatedWaveformFailsTheFrozenDefinitionAndTheCommand``,
       ``BusRecord.TimeStepMissFailsTheCommand``, ``BusTimeStep.*``,
       ``BusGolden.ThreeBitsAt300um`` (sections 12 and 15 of the expected report).
   * - W9
     - The extracted coupling and ground capacitance were printed beside a hand sum and never
       compared, so a factor of 2 would pass. c_g had no hand sum.
     - medium
     - The middle net's R, c_g and c_c to each neighbour are compared with hand sums from the LEF
       sheet resistance and the Magic tech file's per-area, per-perimeter and sidewall values.
       Each ratio must lie in 0.8 to 1.25, which a factor of 2 always breaks, and a miss fails
       the command before the first simulation. The c_g hand sum counts area and fringe to the
       crossing lines and leaves out the wire's ends. It sits close to the low end (ratio 0.822
       at 1000 um, 0.825 at 300 um), and its fringe model was chosen while the planning value
       of c_g was known, so it is a coarse check that catches a factor of 2, not a model.
     - ``BusHandSum.ExtractedBusAgreesAndFactorsOfTwoBreak`` (a Magic run of the 1000 um bus,
       each of c_c and c_g times 2 and times 0.5), ``BusHandSum.BoundEnds``,
       ``MagicTech.*``; section 2 of every bus report.
   * - W10
     - ``bus`` run before ``make`` simulated for 265 s and then failed on the missing driver
       Liberty; an unknown driver failed only after layout and Magic; ``--bits 100000`` wrote
       100,003 files; a run at another corner rewrote the first run's layout.
     - high
     - Every input is checked before layout: bits within 3 to 16, the length up to 10 mm, the
       corner, the layer rules and pitch, the tools on PATH, the models header, cell netlist,
       Magic tech and startup files, the templates, the driver and load by their subcircuits
       and pins, the written Liberty of both cells parsing and holding the cell, and a writable output
       folder. The folder name carries the corner, driver and load. The long phases print a
       progress line every 25 cases.
     - ``BusInputs.*`` (each failing before any file of a run is written),
       ``BusInputs.FolderNameCarriesCornerDriverAndLoad``.
   * - W11
     - Each net's SPEF named its neighbour's end nodes b1:0 and b1:8, which the neighbour's own
       file calls d1:X and l1:A. OpenSTA read the mismatched files with no warning, so its check
       could not catch it.
     - medium
     - A coupling capacitor names the neighbour's node as the neighbour's own file does, from
       one table of every net's end pins. The SPEF reader attributes each node to its net and
       fails on a node it cannot attribute.
     - ``Spef.NeighbourFilesNameTheSameNodes``, ``Spef.CouplingsReadBackByNeighbour``,
       ``Spef.UnattributedNodeFails``, ``OpenSta.ReadsEveryNetWithoutWarning``.
   * - W12
     - ``run_bus`` was 686 lines with the report inline; kit/lef_rules.h included bus/network.h;
       bus.cpp took ``CharContext`` and the ngspice init text from char; eight copied try blocks
       each filled their own error string; a median over no value returned 0.
     - medium
     - ``run_bus`` is a list of named steps (inputs, extraction, segments, cases, quiet runs,
       slow sources, coupled runs, skew, switch factors, playback, sweep, SPEF, study files,
       patterns). The report writer is its own file with one function per numbered section.
       ``LayerRules`` belongs to kit, the ngspice init text and the time-step limit to spice,
       and bus has its own context. A case fails through ``CaseRecord::fail``. A median,
       maximum, worst value or S range over no value throws, and a candidate's score over no
       scored case makes it ineligible.
     - ``BusGolden.ThreeBitsAt300um`` (the whole report of a 3-bit, 300 um bus against its
       committed text), ``BusFigures.*``, ``BusRecord.FirstFailureKeptAndLaterStepsSkipped``,
       ``StudyRuleScored.MaximaPerCandidateInBothOrders``,
       ``StudyRuleScored.MaximumOverNoValueThrows``, ``StudyRulePick.ScoresGivenDirectly``.
   * - W13
     - extract_layout's failure paths had no failing case, and a layout folder without b0.mag
       gave a message with an underflowed bit number.
     - low
     - A missing top.mag or b0.mag fails before Magic runs; the other failure paths are tested
       with a stand-in ``magic`` first on PATH.
     - ``BusLayout.*``.

11. Review of the disable definition, the output limits and the CI sample
=========================================================================

The revised plan (section 9) entered the disable definition, the output limits, Z's capacitance
in OpenSTA and the CI sample as W3 to W6 and X5. The rows below give each with what was built
and the test or run behind it. R1 is a finding of the comparison itself, and W7 was found by
running the listed misses of the comparison with PDK_ROOT unset.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - W3
     - The disable delay with Z held at half the supply fails its second simulation (0 to Z
       40.48 ps against 57.85 ps with the first release, the edges ordered oppositely), because
       the node between the enable and data devices drains into the holding source, so ebufn_2
       ships without disable arcs.
     - high
     - Three candidates fixed in order (the source at 10%, 25% and 50% of the supply from the
       driven rail), each compared with the release through one 30 kohm pull less the same move
       behind an ideal switch, at the smallest, middle and largest slew at the smallest load.
       Every ``char`` run of a three-state cell runs the comparison, and the arcs are written
       only when the characterised candidate is the first that passes. No candidate passes at
       tt_1v50_085C (R1), so the arcs stay out and stand in signoff/pending with every
       candidate's figures. No band was widened.
     - ``DisableVerdict.*`` (band just inside and just past, order in both senses, first passing
       in both orders, garbled figures); ``DisableRelease.AgainstHandBuiltDecks``,
       ``DisableRelease.DriverKeptEnabledFails``;
       ``DisableCandidate.HoldQuarterAtTheFirstPoint``; the listed misses
       ``ListedMiss.DisableHoldNearRailAgainstRelease`` and
       ``ListedMiss.DisableAgainstReleaseThroughOnePull``; the comparison table in the method
       document, section 2.
   * - R1
     - The release through one 30 kohm pull starts 1 to Z at 1.218 V, 19% of the supply below the
       rail, because the pull-up of ebufn_2 (two devices in series) is weak at 1.50 V. As TE_B
       ramps slowly, the partly turned-off pull-up lets Z move 10% of the supply before TE_B
       reaches its threshold: the driver's part of the release is -22.7 ps at 0.122 ns and
       -644 ps at 1.5 ns, so no candidate can lie in the ratio band there.
     - high
     - None in this issue. The comparison and its band are the plan's, and a change of the
       release (its pull, its move or its slews) is for the plan and its review. The figures of
       every candidate stand in signoff/pending.
     - The comparison table in the report of ebufn_2 at tt_1v50_085C and in the method document,
       section 2.
   * - W4
     - At 1.50 V the slew at the last load index reaches 2.36 ns on inv_2 and 8.56 ns on buf_8,
       while max_transition was 1.5 ns and max_capacitance the last index, so OpenSTA flagged
       the slew long before the capacitance.
     - medium
     - max_transition is the kit header's default_max_transition on every pin, and an output's
       max_capacitance is the load at which the output slew, in the row of the largest input
       slew at or below max_transition, reaches it, the least over the output's tables and never
       above the last index. The header keeps the kit's corner-independent defaults.
     - ``SlewLimitedLoad.*`` (crossing between two loads, never crossing, just at and just past
       the limit, least over tables in both orders, unusable tables);
       ``LibertyWriter.OutputLimitsAndHeaderDefaults``; the max_capacitance table in the
       datasheet, section 8.
   * - W5
     - OpenSTA adds Z's own capacitance to the external load, so tables indexed by the external
       load timed one ebufn_2 stage up to 51% slow.
     - high
     - The index is written as the capacitor simulated plus Z's capacitance of that edge.
     - ``ThreeStateWriter.IndexIsTheWholeNet``; the spec row ebufn_2_stage_delay.
   * - W6
     - CI took 1785 s on two cores with two bus lengths and no solver, check or faults; the
       held-out lengths, the check and three fault runs would pass 60 minutes.
     - high
     - CI characterises a fixed sample of four drivers afresh at tt_1v50_085C and signs off
       nand3_1 and a21oi_2 from their committed files (X5). The bus stages of the budget are
       built by later issues.
     - CI stage times in the datasheet, section 9, and in every closing note.
   * - W7
     - The listed misses of the disable comparison passed ctest when they could not run. With
       PDK_ROOT unset, ``ListedMiss.DisableAgainstReleaseThroughOnePull`` failed on "PDK_ROOT is
       not set", and its entry, which expected any failure (WILL_FAIL), counted that as the
       listed miss. No ctest entry had a time-out, and the design review cited a test that does
       not exist.
     - medium
     - A listed miss must fail for its recorded reason, which its output names, and any other
       failure fails CI. The case prints LISTED MISS with its row of signoff/pending and the
       judged reason only when the candidate misses the band or the edge order at the first
       point. Its entry requires that line, gtest's failure of the case's pass expectation and
       gtest's summary of that one failed case, and fails on a second gtest failure. Every entry
       carries a time-out of several times its run time on two cores, and the documents are
       checked against the gtest cases and ctest entries.
     - ``listed_miss_reason`` (both entries as registered fail with PDK_ROOT unset, naming it;
       stand-ins under the entry's own properties: the recorded output passes, and a crash, an
       exit after the line, a throw, a second failure, a passing case and no case fail);
       ``listed_miss_disable_release``, ``listed_miss_disable_near_rail``; ``DisableVerdict.*``
       (kind and point of each miss); ``timeout_check`` (an entry without a time-out, one of 0,
       one from an include file, a run just past its limit); ``citation_check`` (one bad
       citation of each form in a copy of a document).
   * - X5
     - A CI sample of inv_2, buf_8, nand3_1 and ebufn_2 never runs a multi-state arc or a pin
       with both senses, so a fault in the slowest-state pick or the per-sense grouping would
       pass CI while the committed a21oi_2 and mux2i_1 files drift.
     - medium
     - The sample is inv_2, buf_8, mux2i_1 and ebufn_2, one for each code path, each held to its
       committed file by its own ``rebuilt`` entry. The README names the two files that CI does
       not regenerate.
     - ``[[rebuilt]]`` on the four cells in signoff/drivers.toml; the CI run of this change.

12. Review of CI's time
=======================

CI on a clean clone of commit f642138 took 1912 s on two cores, with its tests stage (527 s) and
its sample of four drivers (660 s) over the plan's budgets, and the budget did not close once the
bus benches were counted (Y2 and Z3 of the plan's review). A profile showed where the time went:
every ngspice session spent 7 to 9 s loading the kit's models, every cell point and bus run
simulated to its full stop time, of which 17% to 24% was needed, and the unit tests took about
170 s to compile on two cores. Three changes to the architecture followed, each claimed to change
no measured value: the model lines (decks carry the continuous models of the process section,
and the whole section only where a cell needs a legacy device), the measured stop (section 3 and
10 of the datasheet), and the build (Ninja, precompiled headers, unit tests in unity batches at
-O0). The changed plan was then given, with the requirements, to one reviewer who had no part in
it. The reviewer regenerated every committed Liberty file and the 1500 um bus report, ran the
whole ctest, and probed the stop at bus lengths down to 10 um and with a transient that aborts,
and reported D1 to D3. The model lines held: the kept lines gave a21oi_2 identical to 15 digits in
the tt, ss, ff, sf, fs, ll and hh sections, and no top-level .param of those sections is shared
with the legacy files.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - Y2
     - CI took 1912 s on two cores at commit f642138 with one bus length and no solver, check or
       faults; the tests stage (527 s) and the drivers' sample (660 s) were over their budgets.
     - high
     - The model lines, the measured stop and the build changes, each measured on two cores
       (datasheet, section 9). No case, test, point or pattern was dropped.
     - CI run of commit 2cec161: tests 205 s, sample 251 s, reference corner 72 s, shape 115 s,
       bus 58 s, 718 s in all.
   * - Z3
     - The budget did not close on its own measured times: the tests stage could not fall below
       its build and golden test (389 s against 300 s), the reference corner and shape took 426 s
       against 360 s, and the bus at three lengths scaled to 953 s before any solver pass.
     - high
     - The same changes. The golden test fell from 159 s to 45 s and the build from about 170 s
       to about 100 s; the reference corner and shape together took 187 s; the bus at 1500 um took
       58 s, about 180 s for three lengths by length, leaving about 13 minutes of the bus's 16 for
       the solver and playback.
     - CI run of commit 2cec161; the profile in the datasheet, section 9.
   * - D1
     - A traced bus run that reaches its stop time printed its last time to seven digits on a
       fresh session (3.404980e-10 against a stop of 3.404979835e-10 s at 11 um), so the check
       that the run ended inside its stop time failed the case.
     - medium
     - The end time is compared within ngspice's seven printed digits (one part in a million),
       and the waveform file is read up to the smaller of the two.
     - ``MeasuredStop.TracedRunToItsLimitPassesOnAFreshSession`` (a stop of 1.23456789 ns on a
       fresh session).
   * - D2
     - A cell point whose transient aborts part way ("Timestep too small") read its last sample
       off the rail, so it counted as unsettled and doubled its stop time twice, where the
       finer step and then Gear integration were due.
     - medium
     - A point is unsettled only when its run reached its stop time (a measure of the last time
       point) and its output lies off the rail.
     - ``MeasuredStop.OnlyARunThatReachedItsStopTimeIsUnsettled`` (end just inside and just past
       one part in a million of the stop time, an aborted run, a settled one, each measure
       missing).
   * - D3
     - A run that reaches its stop time is now judged at the stop time and no longer at 0.999 of
       it, so the end level printed for a run that fails to settle moves (0.0248 V to 0.0246 V at
       30 um), and a run that settles in the last 0.1% of its stop time now passes.
     - low
     - None. The rule is the plan's (the output ends within 1% of its rail), and the stop time is
       where such a run ends; the datasheet, section 3, states the change.
     - The CI run of commit 2cec161, whose six Liberty files were byte-identical to the committed
       samples (``rebuilt``); the 1500 um report, identical outside its cost section to that of
       commit f642138.

13. Review of the command line, signals and failed sessions
===========================================================

An audit of the tests and a run of ``char`` with the inputs of a new user found the cases V1 to
V9 below. The fixes changed the architecture in three places: every child process is started in
its own process group and recorded, so that one thread can end them all on a signal, every file
of a run is written under a temporary name and moved into place, and a session that ngspice can
no longer serve is killed. Two further cases (V10 and V11) were found while the fixes were built.
The change was then given to one reviewer who had no part in it. The reviewer built it, ran its
tests and real ``char`` runs, read every line of their point logs for the block prompt, and
reported C1 to C5, which were fixed. The plan's rule that no stage gives up on elapsed time
(section 4.3 of the plan) was kept where the audit asked for a time-out on a hung session: the
session fails on the hangs that it can decide, and Magic lost its 900 s time-out.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - V1
     - ``--corner tt_085C_1v50`` and ``--corner tt_1v5_085C`` ran with no cache hit and wrote the
       same corner under two more folder and library names.
     - medium
     - The corner is read into one name before anything is named or cached: the canonical
       supply-first name to 1 mV, or the kit's own spelling for a shipped corner.
     - ``CornerName.AliasesGiveOneName``, ``CornerName.FinerThanOneMillivoltFails``,
       ``KitFolder.RunCorner``; ``command_line`` (alias_order, alias_digits, alias_shipped)
   * - V2
     - A cell list of cells that cannot be built yet (dfxtp_1) exited 0 with nothing written.
     - medium
     - Such a list fails before any simulation, and a run in which every cell is left out
       exits 2 with a line that says no library was written.
     - ``command_line`` (nothing_built)
   * - V3
     - An unwritable or file-valued ``--out`` failed only after every simulation.
     - medium
     - ``char`` makes the corner's folder and writes a file into it before the first
       simulation, and ``bus`` names ``--out`` in the same check.
     - ``command_line`` (out_file, out_proc, bus_out)
   * - V4
     - ``--jobs 0`` and ``--jobs abc`` printed "Value 0 not in range [2.22507e-308 -
       1.79769e+308]".
     - low
     - ``--jobs`` and ``--bits`` take a whole number in a stated range, and the message names
       the option, the range and the value.
     - ``command_line`` (jobs_zero, jobs_word, jobs_past, bus_jobs, bus_bits)
   * - V5
     - A binary cell list echoed its raw bytes, and a cell named twice was characterised twice.
     - low
     - A control byte fails the list with its code and line, a name holds only letters, digits
       and '_', and a second naming fails with both line numbers.
     - ``CellList.NotTextOrNamedTwiceFails``; ``command_line`` (list_not_text, list_twice)
   * - V6
     - In 1 of 3 interrupts by Ctrl-C two ngspice processes were left running under init, each
       holding the other's input pipe open, and SIGTERM left Magic running.
     - high
     - The pipes to ngspice are close-on-exec. Every child runs in a process group of its own
       and is recorded. SIGINT, SIGTERM and SIGHUP are taken by one thread, which kills every
       recorded group, removes every unfinished file and exits with 128 plus the signal's number.
       Libraries, reports and cache entries are written under a temporary name and moved into
       place. A child is waited for without being reaped, then reaped and taken off the record
       in one step, and a temporary file is made while the record is locked, so no reused
       process id is killed and no unfinished file appears after an interrupt (both were found
       by the reviewer as traces, not runs).
     - ``interrupt`` (char_int, char_term, bus_term: every child is gone by process id and by
       group, no .tmp or .lib file is left); ``Interrupt.FilesAreWrittenWhole``
   * - V7
     - Nothing ended a hung ngspice session. ngspice left inside an open control block waits for
       input without end, and once its input closes it prints its block prompt without end, so
       the session's destructor, which read to end of file, would hang as well.
     - high
     - The session fails its point, and is killed, when ngspice prompts from inside a block
       (``>`` or ``>>``), which no point's commands open. A value with a line break or ';' is
       refused before it is sent. A hang that cannot be decided (a slow transient) is not timed
       out, because no stage gives up on elapsed time; every ctest entry has a time-out.
     - ``SessionHang.BlockPromptIsKnown``, ``SessionHang.OpenBlockFailsThePointAndEndsNgspice``,
       ``SessionHang.LineBreakInAPointFailsBeforeItRuns``; ``timeout_check``
   * - V8
     - There was no ``--version``.
     - low
     - ``--version`` prints the tool's version and the ngspice found on PATH, and fails when
       none is found or it prints no version line.
     - ``command_line`` (version, version_stand_in, version_none)
   * - V9
     - A corner of 0 V or 850 C reached its simulations.
     - medium
     - The supply must lie within the kit's shipped supplies (1.28 to 1.95 V) and the
       temperature within -40 to 150 C, checked before the first simulation.
     - ``CornerRange.JustInsideAndJustPast``; ``command_line`` (corner_supply, corner_heat)
   * - V10
     - A gtest case that skips was counted as not run by ctest, and CI would pass without it.
       The skip expression that the discovery sets cannot be taken off its entries, since ctest
       adds a second expression to the first.
     - medium
     - A skip is made a failure that names itself, in every test file through the precompiled
       header.
     - ``skip_fails`` (a probe case that only skips must be reported failed)
   * - V11
     - The driver-waveform interpolation extended its end segments outside the table (slew 0.9
       ns gave 0.4237 on a table ending at 0.6 ns), returned wrong values on a garbled table and
       crashed on an empty index.
     - medium
     - A query outside the table and a table of the wrong shape fail with the fault named. The
       first strict version stopped buf_8 in CI, whose slew index reaches 1.775 ns against the
       waveform's last slew of 1.5 ns. The ramp check now runs on each of the waveform's own
       rows, and a slew past them takes the straight ramp that every row must follow, which is
       exact for a waveform whose times grow in proportion to the slew.
     - ``WaveformTime.ExactGridPoints``, ``WaveformTime.OffTheGridInBothAxes``,
       ``WaveformTime.OutsideTheTableFails``, ``WaveformTime.GarbledTableFails``,
       ``WaveformTime.GarbledLibertyTableFails``, ``KitHeaderReader.SlewPastTheWaveform``; CI
       stage char-tt_1v50_085C
   * - C1
     - ``--corner tt_1v801_100C`` was read as tt_100C_1v80, since it lies within 1 mV of that
       shipped corner, but ran at 1.801 V, so a run at 1.80 V into the same folder was replaced
       by it without a word.
     - high
     - A corner that matches a shipped one within 1 mV and 0.5 C is that corner and runs at its
       supply and temperature. A corner just past the match keeps its own name and values.
     - ``KitFolder.RunCorner`` (1v801 and 1v799 run at 1.80 V; 1v802, 1v798 and 101 C do not
       match)
   * - C2
     - Under ``nohup`` a run ended on SIGHUP, because a blocked signal is queued for the waiting
       thread even when its action is to ignore it. A script's background job ended on SIGINT in
       the same way.
     - medium
     - A signal that the run was started ignoring is left out of the blocked and waited set.
     - ``interrupt`` (char_nohup: a run started ignoring SIGHUP is sent SIGHUP, then SIGTERM,
       and must end with 143)
   * - C3
     - ``ngspice -v`` was started with ``popen``, outside the record, so a SIGTERM while it ran
       left it alive.
     - low
     - The version query runs through the same recorded start as every other child.
     - ``command_line`` (version, version_stand_in); the reviewer's stand-in that sleeps on
       ``-v`` was not made a test.
   * - C4
     - ``--jobs`` and ``--corner`` echoed control bytes in their messages, so a value could set
       the terminal's title or clear its screen.
     - low
     - Control bytes and bytes past ASCII are shown as \xNN in every message that quotes a
       value.
     - ``CornerName.ControlBytesAreNotEchoed``; ``command_line`` (jobs_escape, corner_escape)
   * - C5
     - The README's table of exit statuses left out CLI11's own statuses (106 for a missing
       option, 109 for an extra argument, 114 for an option given twice).
     - low
     - Every option that CLI11 refuses ends with status 1, as any other bad input does.
     - ``command_line`` (jobs_zero and the other refused options fail)
