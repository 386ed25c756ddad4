=====================
bay-miller methods
=====================

1. Design
=========

This document states the definitions that bay-miller uses where the field has more than one, how
each was checked, and the figures of those checks. The testbenches themselves are described in
the datasheet.

2. Three-state disable delay
============================

2.1 Candidates
--------------

A disable delay runs from TE_B crossing its input threshold (50%) to the last time the driver's
current into an ideal source holding Z falls through 10% of its steady value. The steady value is
the current with TE_B held enabling, taken in a run of its own at the same holding level and
checked again at the start of every point. The delay is negative where the driver turns off
before TE_B reaches its threshold, and it is written as measured. The holding source fixes Z, so
the tables time the driver, not the fixture, and stay flat over load as the kit's do. A pull
resistance that released Z would have to be about 29 ohm to reproduce the kit's flat tables, and
such a pull drags Z past 10% of the swing even with the driver fully on (design review, case S3).
A driver kept enabled keeps its full current and fails the measure
(``ThreeStateBench.DriverKeptEnabledFailsTheDisableMeasure``).

The field has no single level for the holding source. Half the supply, the first level tried,
failed its second simulation, because the node between the enable and data devices of the pull-up
drains into the source after the enable device is off (design review T1). The level is therefore
chosen from three candidates, fixed in this order of preference before any was scored.

==============  ===================================================
candidate       level of the holding source
==============  ===================================================
hold_near_rail  10% of the supply from the rail that A drives Z to
hold_quarter    25% of the supply from that rail
hold_mid        50% of the supply
==============  ===================================================

2.2 Second simulation
---------------------

The second simulation is of another kind. Z is released into the smallest load of the grid through one
pull of 30 kohm to the rail opposite its driven level and timed from the TE_B threshold until it
has moved 10% of the supply from its driven level. From that is taken the time of the same move
when the driver is held off and an ideal switch, from a source at the driven level, opens at the
TE_B threshold. The subtraction removes the pull's own RC (10.69 ps and 13.87 ps here), which a
holding source does not see, so both kinds time the driver alone. The release deck is
templates/three_state_release.sp, and its figures agree within 0.1% with hand-built decks of
both parts (tests/cases/spice/ebufn_2_release.sp and ebufn_2_switch_release.sp, whose switch is
a behavioural conductance; ``DisableRelease.AgainstHandBuiltDecks``).

A candidate passes when, at the smallest, middle and largest slew of the grid, both edges lie
within a ratio of 0.8 to 1.6 of the release and both kinds order the two edges alike. The band
is left by a factor of 2 either way, and a swapped edge breaks the order. The first candidate
that passes is the definition. Every ``char`` run of a three-state cell runs the comparison and
writes it to the cell's report. The figures below are from the report of ebufn_2 at
tt_1v50_085C and its smallest external load, 0.5003 fF (datasheet, section 7), written by ``make
lib-drivers`` with three workers on the sources of the commit that wrote them.

The release is listed first. The driver's part is the release less the switch move.

==========  ======  ==========  ==========  ==========  ============
slew        edge    Z driven    release     switch      driver part
==========  ======  ==========  ==========  ==========  ============
0.01 ns     0 to Z  0.1007 V    47.75 ps    10.69 ps    37.06 ps
0.01 ns     1 to Z  1.2179 V    37.74 ps    13.87 ps    23.87 ps
0.1225 ns   0 to Z  0.1007 V    81.44 ps    10.69 ps    70.75 ps
0.1225 ns   1 to Z  1.2179 V    -11.29 ps   13.87 ps    -25.16 ps
1.5 ns      0 to Z  0.1007 V    173.87 ps   10.69 ps    163.18 ps
1.5 ns      1 to Z  1.2179 V    -647.13 ps  13.87 ps    -661.00 ps
==========  ======  ==========  ==========  ==========  ============

Each candidate against it is listed below, with the ratio to the driver's part.

==============  =========  =========  ======  ==========  ======  =======
candidate       slew       0 to Z     ratio   1 to Z      ratio   order
==============  =========  =========  ======  ==========  ======  =======
hold_near_rail  0.01 ns    42.06 ps   1.135   45.62 ps    1.911   differs
hold_near_rail  0.1225 ns  86.44 ps   1.222   45.70 ps    -1.817  same
hold_near_rail  1.5 ns     198.08 ps  1.214   -26.90 ps   0.041   same
hold_quarter    0.01 ns    37.99 ps   1.025   27.86 ps    1.167   same
hold_quarter    0.1225 ns  80.13 ps   1.133   21.32 ps    -0.848  same
hold_quarter    1.5 ns     186.04 ps  1.140   -109.77 ps  0.166   same
hold_mid        0.01 ns    40.48 ps   1.092   47.78 ps    2.001   differs
hold_mid        0.1225 ns  81.26 ps   1.149   32.34 ps    -1.286  same
hold_mid        1.5 ns     190.54 ps  1.168   -115.05 ps  0.174   same
==============  =========  =========  ======  ==========  ======  =======

No candidate passes. hold_near_rail and hold_mid put 1 to Z after 0 to Z at 0.01 ns, where the
release puts it before, and lie 91% and 100% above the release on that edge. hold_quarter passes at
0.01 ns and every 0 to Z point, but 1 to Z fails at the middle and largest slew for every
candidate: with the pull at 30 kohm, Z driven high starts at 1.218 V, 19% of the supply below the
rail, because the two series devices of the pull-up are weak at 1.50 V, and as TE_B ramps slowly
the partly turned-off pull-up lets Z move 10% of the supply before TE_B reaches its threshold.
The driver's part of the release is then negative (-25.16 ps and -661.00 ps), and no holding
level can lie within the band of it (design review, case R1).

The disable arcs are therefore characterised with hold_mid and reported, with their tables in the
cell's report, but left out of the written Liberty file. They stand in signoff/pending with the
figures of every candidate. No band was widened and no candidate was added after the scores; a
change of the release is for the plan and its review. At the first grid point the comparison is
also held by unit tests, one a candidate: ``DisableCandidate.HoldQuarterAtTheFirstPoint`` passes,
and ``ListedMiss.DisableHoldNearRailAgainstRelease`` and
``ListedMiss.DisableAgainstReleaseThroughOnePull`` (hold_mid) are listed misses. Each prints a
LISTED MISS line with its row of signoff/pending and the judged reason when the candidate misses
the band or the edge order there, and its ctest entry passes only on that line followed by
gtest's failure of the case, so a missing kit, a throw or a crash fails ctest (design review,
case W7).

2.3 Shape against the kit
-------------------------

ebufn_2 is also characterised at the kit's own corner tt_100C_1v80, into build/shape (``make
shape``), and its disable tables, read from the cell's report, are set beside the kit's by
scripts/disable-shape. The kit's tables are read for this comparison only. No candidate passed
section 2.2, so no definition is in force and the tables are hold_mid's. The figures below come
from ``make shape`` run with two workers on the sources of the commit that made the index the
whole net (datasheet, section 7).

The same run compared the candidates at tt_100C_1v80, and none passes there either: the driver's
part of the 1 to Z release is -8.51 ps at 0.1225 ns and -389.20 ps at 1.5 ns, with Z driven high
at 1.549 V against the pull.

=========  ========  ==================  =================  ========
table      slew ns   kit (ps over load)  ours               ours/kit
=========  ========  ==================  =================  ========
cell_rise  0.01      51.86 to 52.02      32.62 to 32.63     0.629
cell_rise  0.1225    87.79 to 87.80      59.43 to 59.45     0.677
cell_rise  1.5       164.94              62.56 to 62.80     0.379
cell_fall  0.01      39.11 to 39.54      34.83 to 34.84     0.891
cell_fall  0.1225    44.52 to 44.65      30.82 to 30.88     0.692
cell_fall  1.5       89.37 to 90.15      66.62 to 67.57     0.745
=========  ========  ==================  =================  ========

Both sets of tables are flat over load, within 1.37 ps (kit) and 0.95 ps (ours) at every slew of
the grid, as a holding source makes them. The levels differ: ours lie 11% to 62% below the kit's.
The kit's 0 to Z is slower than its 1 to Z at every slew; ours is too, except at 0.01 ns and
1.5 ns, the first of which is the point where section 2.2 finds the order reversed at
tt_1v50_085C. The kit's tables come from extracted netlists, which run slower than the plain
netlist simulated here (the kit median error of inv_2 and buf_8 at this corner is 11.65%), and the
kit's own definition of the disable delay is not stated in its files.

3. Switch factor
================

3.1 Candidates
--------------

The switch factor of a neighbour j at a segment node k, seen from the victim v, is taken from the
coupled run's waveforms at that node as S = sum(w dV_j) / sum(w dV_v) over a window. The delay
threshold is VDD/2, t_0 is the victim driver input's 50% point, and t_k is the victim's first
crossing of the threshold at node k. The first five definitions were fixed in the code before any
was scored. sign_split was added after the first study's scores (section 3.7) and before any
score of the second, so its worth rests on the held-out lengths. No constant of a candidate was
changed after its first score.

==========  ===================================================================  =====================================
candidate   window at node k                                                     weight w
==========  ===================================================================  =====================================
plain       t_0 to t_k                                                           1
far_end     t_0 to the victim's first crossing at the far end, for every node    1
departure   victim 10% of VDD away from its starting rail at node k, to t_k      1
slope       slopes at t_k, over t_k +- 1% of (t_k - t_0)                          1
time_cost   t_0 to t_k                                                           1 / max(abs(V_final - V_v), 0.05 VDD)
sign_split  far_end's for a neighbour whose far_end S, as a mean weighted by     as the form used
            R_up(k) c_c(k), is zero or positive; time_cost's for one whose mean
            is negative
==========  ===================================================================  =====================================

sign_split follows from the planning runs: charge that an aiding neighbour injects at a far node
advances the far end directly, which the far-end window counts in full, while opposing charge is
made up by the driver, whose time for it the time-cost weight gives. The choice is made once a
neighbour, over the whole net, so one net is never split between the two forms.

Each candidate gives the victim a grounded chain with c_loop = c_g + sum over j of (1 - S_jk)
c_c,jk at each node (Switch-Factor Based Loop RLC Modeling for Efficient Timing Analysis,
Section 2, Eqn. 5), from every net coupled to the victim, held neighbours included. A negative
c_loop is written as 0 and the case is marked clamped with its unclamped value.

3.2 Study
---------

Every delay case is measured twice from the driver input's 50% point: the stage delay ends at
the receiver pin (the load cell's input) crossing 50%, and the path delay at the load cell's
output. A decoupled model is judged where it is defined, on its stage delay. For every delay
pattern, both edges and every inner victim, the six chains are played back in one ngspice run as
six copies of the victim alone, each with its own buf_8, 1 mohm join, chain, nand3_1 and 2 fF, at
the maximum step of the coupled run it is judged against. The error ratio of a playback is its
stage-delay error over max(5% of the coupled stage delay, 2 ps), so a ratio of 1 is the bound of
delay_bound_ratio.

The study lengths are 500, 1000, 1500, 2200 and 3000 um. The SPEF patterns of a victim and edge
at one length are those with the smallest and largest coupled stage delay, with every pattern
within max(1%, 2 ps) of either. The scored patterns of a victim and edge are its SPEF patterns at
any study length, and each is scored at every length. The candidate with the least worst ratio
over the scored patterns is frozen, ties going to the least worst ratio over every case, and a
candidate that failed on any case is not eligible. ``bay-miller study`` applies the rule to the
cases.tsv file that ``bus --study`` writes at each length.

The figures below come from ``make -j5 study`` on the sources of commit 88dbdab, run outside CI
on 2026-12-20 with the five lengths side by side, two workers each, on eight cores, with an empty
cache. It took 952 s. Every case ran at every length: 78 coupled runs (66 delay and 12 glitch),
66 playbacks of six copies, and N = 8 segments a net. No candidate failed on any case. The tables
are copied from the build/study/study.txt that the run wrote.

The scored patterns are in_phase and out_of_phase_fast for every victim and edge, and also
in_phase_fast for the falling victims. in_phase_fast joins the SPEF patterns of b2 falling at
2200 um (within 1% of in_phase) and is its smallest stage delay at 3000 um; it joins those of b1
and b3 falling at 3000 um. The worst ratio of each candidate per scored pattern and length is
listed below. Each row is the worst over the victims and edges that score the pattern; the last
row of each length is the worst over all 66 delay cases of that length.

=======  =================  =====  =====  =======  =========  =====  =========  ==========
length   pattern            cases  plain  far_end  departure  slope  time_cost  sign_split
=======  =================  =====  =====  =======  =========  =====  =========  ==========
500 um   in_phase           6      0.03   0.01     0.08       0.33   0.02       0.01
500 um   in_phase_fast      3      0.96   0.49     0.70       3.92   0.51       0.49
500 um   out_of_phase_fast  6      1.19   0.66     4.10       9.17   0.62       0.62
500 um   all patterns       66     1.44   1.21     4.77       9.17   1.09       1.21
1000 um  in_phase           6      0.06   0.03     0.03       0.34   0.01       0.03
1000 um  in_phase_fast      3      2.46   0.60     1.88       3.50   1.86       0.60
1000 um  out_of_phase_fast  6      2.34   0.99     5.48       9.63   0.49       0.49
1000 um  all patterns       66     2.92   1.96     6.07       14.69  2.19       1.96
1500 um  in_phase           6      0.10   0.12     0.11       0.19   0.08       0.12
1500 um  in_phase_fast      3      3.32   0.61     2.41       3.10   2.68       0.61
1500 um  out_of_phase_fast  6      3.10   1.44     6.46       9.38   0.49       0.49
1500 um  all patterns       66     4.59   1.71     6.46       10.37  3.64       1.71
2200 um  in_phase           6      0.27   0.22     0.31       0.25   0.25       0.22
2200 um  in_phase_fast      3      3.54   0.61     2.63       2.82   2.94       0.61
2200 um  out_of_phase_fast  6      3.50   1.88     7.45       8.70   0.87       0.87
2200 um  all patterns       66     6.28   1.88     7.45       8.70   5.21       1.37
3000 um  in_phase           6      0.42   0.27     0.50       0.44   0.42       0.27
3000 um  in_phase_fast      3      3.26   0.58     2.49       2.74   2.75       0.58
3000 um  out_of_phase_fast  6      3.88   2.01     8.14       7.82   0.98       0.98
3000 um  all patterns       66     7.10   2.10     8.14       7.82   6.03       1.70
=======  =================  =====  =====  =======  =========  =====  =========  ==========

The scores of the rule are listed below.

==========  ===============  ============  ========
candidate   scored patterns  all patterns  failures
==========  ===============  ============  ========
plain       3.879            7.097         0
far_end     2.010            2.101         0
departure   8.143            8.143         0
slope       9.630            14.688        0
time_cost   2.940            6.033         0
sign_split  0.983            1.963         0
==========  ===============  ============  ========

3.3 Choice
----------

sign_split is frozen as the definition of the measured switch factor (commit c10092c). Its worst
ratio over the scored patterns is 0.983, at 3000 um on out_of_phase_fast (b1 falling, +4.9%),
against 2.010 for far_end and 2.940 for time_cost. far_end misses out_of_phase_fast by up to
+10.1% (3000 um), and time_cost misses in_phase_fast by up to 2.94 times the bound; sign_split
takes far_end's values for the aiding neighbours of in_phase_fast and time_cost's for the
opposing ones of out_of_phase_fast, and keeps both within the bound at every study length. Its
ratio on out_of_phase_fast grows at the long lengths (0.62, 0.49, 0.49, 0.87 and 0.98 from 500 to
3000 um), so the long held-out length will test it closely. The held-out lengths, 850 and
2350 um, were not run by any stage before this choice was committed, and no constant was changed
after the study.

sign_split does not meet the bound on every pattern. Over every case of the five lengths its worst
ratio per pattern is: quiet 0.85, in_phase 0.27, out_of_phase 1.11 (b1 falling at 2200 um,
-5.5%), in_phase_fast 1.96 (b1 rising at 1000 um, -9.8%), out_of_phase_fast 0.98, in_phase_slow
0.57, out_of_phase_slow 1.70 (b2 falling at 3000 um, -8.5%), the fast-and-slow mixed orders 1.15
in phase and 1.09 out of phase. Every ratio above 1 falls on a pattern that is not a SPEF pattern
of its victim and edge at any study length (in_phase_fast is scored for the falling victims
only). These patterns stay in every report and in pattern_error_ratio, which gates nothing.

3.4 Uniform switch factor
-------------------------

``bus --study`` also plays back, for every delay case of the middle victim b2, one uniform S for
every coupled net at every node, 19 values from -3 to +1.5, each a copy of one playback run. The
uniform S whose stage delay matches the coupled one is interpolated between sweep points, and the
path delay at that S is compared with the coupled path delay. The scored patterns of b2 are listed
below, from the same run.

=======  =======  =================  ========  =======  =========  ==========
length   victim   pattern            stage ps  path ps  uniform S  path error
=======  =======  =================  ========  =======  =========  ==========
500 um   b2 rise  in_phase           171.6     261.6    +0.828     -0.1%
500 um   b2 rise  out_of_phase_fast  553.1     684.8    -1.731     +6.9%
500 um   b2 fall  in_phase           187.9     256.6    +0.850     +1.0%
500 um   b2 fall  in_phase_fast      213.0     257.3    +0.557     +15.8%
500 um   b2 fall  out_of_phase_fast  372.2     483.8    -1.555     +9.3%
1000 um  b2 rise  in_phase           245.6     362.4    +0.833     -0.4%
1000 um  b2 rise  out_of_phase_fast  1024.2    1199.8   -1.583     +4.0%
1000 um  b2 fall  in_phase           231.6     325.8    +0.854     +0.9%
1000 um  b2 fall  in_phase_fast      252.7     325.2    +0.739     +11.0%
1000 um  b2 fall  out_of_phase_fast  606.5     784.4    -1.320     +7.0%
1500 um  b2 rise  in_phase           329.8     468.0    +0.835     -0.4%
1500 um  b2 rise  out_of_phase_fast  1526.1    1734.5   -1.457     +2.3%
1500 um  b2 fall  in_phase           283.6     406.5    +0.856     +0.7%
1500 um  b2 fall  in_phase_fast      296.9     401.7    +0.812     +6.8%
1500 um  b2 fall  out_of_phase_fast  887.9     1138.2   -1.171     +5.0%
2200 um  b2 rise  in_phase           467.3     631.1    +0.837     -0.2%
2200 um  b2 rise  out_of_phase_fast  2298.5    2540.9   -1.320     +1.0%
2200 um  b2 fall  in_phase           377.4     544.2    +0.858     +0.4%
2200 um  b2 fall  in_phase_fast      381.1     532.9    +0.851     +3.4%
2200 um  b2 fall  out_of_phase_fast  1407.6    1764.4   -1.072     +3.4%
3000 um  b2 rise  in_phase           654.0     843.2    +0.839     -0.1%
3000 um  b2 rise  out_of_phase_fast  3315.1    3580.4   -1.211     +0.1%
3000 um  b2 fall  in_phase           519.3     738.7    +0.860     +0.1%
3000 um  b2 fall  in_phase_fast      513.8     720.5    +0.866     +1.6%
3000 um  b2 fall  out_of_phase_fast  2211.0    2692.9   -1.035     +2.5%
=======  =======  =================  ========  =======  =========  ==========

Even the uniform S that reproduces the stage delay exactly leaves the path delay up to 15.8% off
on these patterns (in_phase_fast falling at 500 um) and up to 23.8% over every pattern of b2
(in_phase_fast rising at 500 um, in the bus report of that length). One capacitance per segment reproduces one crossing of the receiver-pin waveform but not
its shape, and the load cell's delay depends on the shape. The path error falls with length, so
the path bound of ``check`` (sta_path_error_pct, 10%) is tightest at the short held-out length.

3.5 Measured range of S
-----------------------

By the frozen definition, over every delay pattern, victim, edge and node, and both neighbours of
the victim, S runs as listed below, with its Elmore-weighted means (weight R_up(k) c_c(k)), from
the same run.

=======  ==================  ==================  ==================
length   S at a node         weighted mean       factor 1 - S
=======  ==================  ==================  ==================
500 um   -2.278 to +1.171    -1.947 to +0.886    -0.171 to +3.278
1000 um  -2.261 to +1.208    -1.781 to +0.880    -0.208 to +3.261
1500 um  -2.207 to +1.220    -1.630 to +0.901    -0.220 to +3.207
2200 um  -2.158 to +1.200    -1.513 to +0.943    -0.200 to +3.158
3000 um  -2.121 to +1.168    -1.431 to +0.955    -0.168 to +3.121
=======  ==================  ==================  ==================

The factor 1 - S on c_c passes 3 at single nodes of out-of-phase cases with a fast neighbour,
beyond the bound of -1 to 3 that the paper gives for it (Switch-Factor Based Loop RLC Modeling for
Efficient Timing Analysis, Section 1), while the weighted means give factors from 0.045 to 2.947.
Both reach well outside the Boolean 0 to 2. Every report lists S per victim, edge and pattern beside the Boolean
value.

3.6 Bench checks
----------------

Skew is judged at the driving point. The skew check runs every fast source on every bit and edge,
and every slow source for each victim and edge that uses it, with the other bits held, and
compares the source's 20% to 80% slew at its wire's near end with the near-end slew of the
victim driver's output in the quiet run. The ratios of the study run are listed below, with the
far-end ratios, which judge nothing.

=======  ================  ================  ================  ================
length   fast, near end     fast, far end     slow, near end    slow, far end
=======  ================  ================  ================  ================
500 um   0.027 to 0.071    0.124 to 0.394    3.123 to 3.541    3.016 to 3.143
1000 um  0.014 to 0.044    0.221 to 0.645    3.360 to 4.888    2.957 to 3.093
1500 um  0.010 to 0.035    0.306 to 0.755    3.733 to 7.138    2.928 to 3.067
2200 um  0.007 to 0.031    0.396 to 0.829    4.455 to 11.668   2.908 to 3.039
3000 um  0.006 to 0.030    0.468 to 0.872    5.581 to 18.997   2.895 to 3.015
=======  ================  ================  ================  ================

Every source meets its limit at the driving point. The far-end ratio of the fast sources passes
0.8 at 2200 um and beyond, as design review W2 foresaw, and judges nothing.

Every case also reports each switching neighbour's slew over the victim's along the wire, both
from the case's own run, as a mean weighted by R_up(k) c_c(k). A skewed case whose Thevenin
neighbour lies strictly between 0.8 and 1.5 is marked "not skewed along the wire"; it still runs
and counts. The counts of marked cases (of 48 skewed cases a length) were 0, 8, 18, 19 and 21 from
500 to 3000 um, all among in_phase_fast, out_of_phase_fast and the in-phase mixed orders. Over the
study the fast neighbours'
ratios along the wire ran from 0.098 to 1.810 and the slow ones' from 1.852 to 8.909.

Halving the maximum step moved the stage and path delays of b2 rising, in every delay pattern, by
at most 0.036%, 0.026%, 0.061%, 0.040% and 0.072% from 500 to 3000 um. The bench and the playback
deck were each compared with a deck written by hand
(``BusBench.SkewedAndGlitchCasesAgainstAHandBuiltDeck``: stage delay 526.63 against 526.65 ps,
path delay 673.89 against 673.94 ps, near-end slews 337.05 against 337.06 ps for the driver and
6.92 against 6.81 ps for the fast source, glitch peak 1003.8 against 1001.9 mV;
``BusBench.PlaybackCopyAgainstAHandBuiltDeck``: stage delay 390.63 against 390.63 ps, path delay
557.94 against 557.94 ps).

3.7 First study
---------------

The first study (sources of commit 8393ae1) scored the five first candidates at 1000 and 1500 um
by a rule that design review W1 replaced: the error of a playback was the larger of its errors
in the delay to the load output and to the load input, each over max(5%, 2 ps), and the SPEF
patterns were chosen by the delay to the load output. Its figures are kept below as the record of
that rule. It froze far_end, which no longer stands.

The figures below are from ``bay-miller bus`` at 1000 um and 1500 um on the sources of commit
8393ae1, run outside CI with two workers a length on 2026-12-20. The tables were generated by
scripts/study-table from that run's study.tsv and report.txt files; the script was removed with
the file format that it read, and stands in commit b9ef443. Every case ran: 78 coupled
runs a length (66 delay and 12 glitch), and 66 playbacks of five copies.

The worst error ratio of each candidate is listed below, over both lengths, per pattern and over
the scored patterns.

======================  =====  =======  =========  =====  =========
pattern                 plain  far_end  departure  slope  time_cost
======================  =====  =======  =========  =====  =========
quiet                   1.74   1.47     1.10       2.35   1.43
in_phase                0.43   0.29     0.42       0.34   0.41
out_of_phase            3.10   1.97     6.07       9.05   1.73
in_phase_fast           7.10   1.96     6.81       8.73   6.19
out_of_phase_fast       3.96   2.48     6.61       9.63   1.46
in_phase_slow           1.36   0.70     1.82       3.27   1.40
out_of_phase_slow       3.13   2.20     2.54       14.69  2.60
in_phase_fast_slow      4.97   1.71     5.18       6.93   4.58
out_of_phase_fast_slow  1.80   1.05     4.19       6.64   1.30
in_phase_slow_fast      4.97   1.71     5.18       6.93   4.58
out_of_phase_slow_fast  1.80   1.05     4.19       6.64   1.30
SPEF patterns           4.95   2.48     6.61       9.63   4.27
all patterns            7.10   2.48     6.81       14.69  6.19
======================  =====  =======  =========  =====  =========

No candidate meets 5% or 2 ps on every pattern. in_phase and in_phase_slow are met by far_end
(0.29 and 0.70), and the least worst ratio of each other pattern is: quiet 1.10 (departure),
out_of_phase 1.73 (time_cost), in_phase_fast 1.96 (far_end), out_of_phase_fast 1.46 (time_cost),
out_of_phase_slow 2.20 (far_end), the fast-and-slow mixed orders in phase 1.71 (far_end) and out
of phase 1.05 (far_end). These patterns stay in the study and in every report; they are not
dropped.

The errors at 1000 um are listed below as worst / median in %, the worst keeping its sign, over
the three victims and both edges, first for the delay to the load output and then to the load
input.

======================  =============  =============  =============  =============  =============
pattern                 plain          far_end        departure      slope          time_cost
======================  =============  =============  =============  =============  =============
quiet                   -6.5 / -4.7    -5.8 / -4.1    -4.4 / -1.9    +6.9 / +3.8    -5.6 / -3.5
in_phase                +1.6 / +0.7    +1.5 / +0.7    +1.5 / +0.8    +1.3 / +1.3    +1.6 / +0.8
out_of_phase            +14.2 / +5.7   +9.9 / +3.2    -24.4 / -17.8  -38.5 / -22.5  -5.4 / -3.1
in_phase_fast           +33.4 / +28.8  +9.0 / +8.9    +33.4 / +27.1  -27.8 / -17.5  +29.7 / +25.2
out_of_phase_fast       +18.6 / +15.6  +12.1 / +10.1  +33.1 / +30.5  -41.2 / -33.8  +7.1 / +4.5
in_phase_slow           +6.7 / +6.2    +3.5 / +3.1    +8.7 / +7.3    -7.2 / -5.8    +7.0 / +6.0
out_of_phase_slow       -15.6 / -14.6  -10.0 / -9.2   -12.7 / -10.2  +52.4 / +26.9  -13.0 / -11.0
in_phase_fast_slow      +24.5 / +19.5  +8.5 / +7.1    +25.9 / +19.3  -21.8 / -17.3  +22.9 / +17.5
out_of_phase_fast_slow  +9.0 / +5.3    +5.2 / +3.6    +20.8 / +17.1  -27.6 / -21.0  +6.5 / +4.3
in_phase_slow_fast      +24.5 / +19.5  +8.5 / +7.1    +25.9 / +19.3  -21.8 / -17.3  +22.9 / +17.5
out_of_phase_slow_fast  +9.0 / +5.3    +5.2 / +3.6    +20.8 / +17.1  -27.6 / -21.0  +6.5 / +4.3
======================  =============  =============  =============  =============  =============

======================  =============  ===========  =============  =============  ============
pattern                 plain          far_end      departure      slope          time_cost
======================  =============  ===========  =============  =============  ============
quiet                   -1.8 / -1.7    -1.0 / -0.9  +2.5 / +1.5    +10.0 / +7.8   -0.7 / -0.3
in_phase                -0.3 / -0.0    -0.2 / -0.1  +0.1 / +0.0    +1.7 / +0.2    +0.1 / +0.0
out_of_phase            +11.5 / +6.5   +6.6 / +3.7  -30.3 / -19.1  -45.2 / -24.1  -5.4 / -3.1
in_phase_fast           +14.6 / +13.3  -9.8 / -6.3  +14.6 / +11.8  -43.6 / -30.2  +10.9 / +9.9
out_of_phase_fast       +11.7 / +10.7  +5.0 / +4.7  +27.4 / +26.8  -48.2 / -40.8  -2.4 / -1.0
in_phase_slow           +3.1 / +2.7    -1.3 / -0.9  +4.7 / +3.7    -10.4 / -9.9   +2.8 / +2.3
out_of_phase_slow       -11.9 / -8.7   -3.0 / -2.3  -7.4 / -4.1    +73.4 / +42.4  -7.6 / -5.1
in_phase_fast_slow      +10.9 / +9.4   -5.8 / -3.2  +12.3 / +9.3   -34.6 / -26.8  +9.2 / +7.5
out_of_phase_fast_slow  +5.9 / +2.8    +1.7 / +1.0  +18.3 / +15.7  -33.2 / -25.7  +3.4 / +1.9
in_phase_slow_fast      +10.9 / +9.4   -5.8 / -3.2  +12.3 / +9.3   -34.6 / -26.8  +9.2 / +7.5
out_of_phase_slow_fast  +5.9 / +2.8    +1.7 / +1.0  +18.3 / +15.7  -33.2 / -25.7  +3.4 / +1.9
======================  =============  ===========  =============  =============  ============

The same errors at 1500 um are listed below.

======================  =============  =============  =============  =============  =============
pattern                 plain          far_end        departure      slope          time_cost
======================  =============  =============  =============  =============  =============
quiet                   -8.7 / -6.2    -7.3 / -5.0    -5.5 / -2.5    +8.6 / +6.1    -7.2 / -4.5
in_phase                +2.1 / +0.9    +1.3 / +0.5    +2.1 / +1.0    +1.6 / +1.1    +2.1 / +1.0
out_of_phase            +15.5 / +3.9   +9.5 / +1.6    -24.3 / -18.3  -38.5 / -19.2  -8.7 / -4.7
in_phase_fast           +35.5 / +29.0  +5.7 / +5.6    +34.0 / +25.8  -24.0 / -15.5  +30.9 / +25.1
out_of_phase_fast       +19.8 / +16.8  +12.4 / +10.0  +31.6 / +22.0  -41.4 / -32.8  +7.3 / +4.3
in_phase_slow           +6.8 / +5.4    +1.9 / +1.2    +9.1 / +6.8    -11.9 / -6.6   +6.5 / +5.0
out_of_phase_slow       -15.6 / -14.2  -11.0 / -8.2   -9.2 / -8.5    +40.2 / +23.1  -12.0 / -10.0
in_phase_fast_slow      +24.9 / +18.2  +5.8 / +4.2    +25.4 / +17.2  -19.9 / -16.5  +22.1 / +15.6
out_of_phase_fast_slow  +7.7 / +4.8    +4.2 / +2.9    +20.9 / +17.9  -27.4 / -18.4  +4.9 / +2.8
in_phase_slow_fast      +24.9 / +18.2  +5.8 / +4.2    +25.4 / +17.2  -19.9 / -16.5  +22.1 / +15.6
out_of_phase_slow_fast  +7.7 / +4.8    +4.2 / +2.9    +20.9 / +17.9  -27.4 / -18.4  +4.9 / +2.8
======================  =============  =============  =============  =============  =============

======================  =============  ===========  =============  =============  =============
pattern                 plain          far_end      departure      slope          time_cost
======================  =============  ===========  =============  =============  =============
quiet                   -3.5 / -3.0    -1.9 / -1.7  +2.3 / +1.1    +11.8 / +10.7  -1.8 / -1.2
in_phase                +0.5 / +0.2    -0.6 / -0.3  +0.6 / +0.3    +0.9 / -0.3    +0.4 / +0.2
out_of_phase            +14.7 / +6.4   +8.0 / +3.9  -28.7 / -17.9  -43.9 / -18.7  -3.7 / -3.0
in_phase_fast           +22.9 / +19.5  -8.6 / -5.6  +21.4 / +16.3  -37.5 / -26.2  +18.2 / +15.4
out_of_phase_fast       +15.5 / +14.2  +7.2 / +6.7  +32.3 / +20.3  -46.9 / -38.7  +2.5 / +0.9
in_phase_slow           +4.7 / +3.7    -1.3 / -1.2  +7.3 / +5.3    -16.3 / -9.9   +4.4 / +3.4
out_of_phase_slow       -12.3 / -10.2  -3.8 / -3.4  -6.0 / -2.8    +51.8 / +34.2  -7.0 / -4.9
in_phase_fast_slow      +17.2 / +13.2  -3.7 / -2.3  +17.8 / +12.3  -29.9 / -23.9  +14.3 / +10.6
out_of_phase_fast_slow  +6.5 / +4.0    +2.5 / +1.8  +21.0 / +18.5  -31.8 / -21.9  +3.7 / +1.9
in_phase_slow_fast      +17.2 / +13.2  -3.7 / -2.3  +17.8 / +12.3  -29.9 / -23.9  +14.3 / +10.6
out_of_phase_slow_fast  +6.5 / +4.0    +2.5 / +1.8  +21.0 / +18.5  -31.8 / -21.9  +3.7 / +1.9
======================  =============  ===========  =============  =============  =============

far_end is frozen as the definition of the measured switch factor. Its worst ratio over the
scored patterns is 2.42 at 1000 um and 2.48 at 1500 um, against 4.27 and 4.08 for time_cost, the
next. The plan's planning runs favoured time_cost, and its own figures are reproduced here:
at 1500 um, b2 rising out_of_phase_fast, plain plays back at +14.05% (load output) and +12.89%
(load input) against the plan's +13.6%, and time_cost at +1.71% and -0.67% against its -0.8%.
time_cost loses on in_phase_fast, which is a scored pattern of the falling victims because its
delay to the load output is the smallest or within 2 ps of it (400.18 against 402.42 ps for b1
falling at 1500 um). There time_cost plays back up to +30.9% slow at the load output, and far_end
+9.0% (1000 um) and +5.7% (1500 um). far_end in turn misses out_of_phase_fast by up to +12.4% at
the load output, where time_cost stays within +7.3%.

The study was scored twice. The first run, on the sources committed as 17b65bb (whose report
still named time_cost as frozen), came before the fixes of design review U1 and U3 and also
picked far_end at both lengths (2.41 and 2.47, against 4.09 and 4.10 for time_cost). The figures
above are from the run after those fixes, which changed the bench's step and the scored patterns
and no candidate. No constant of a candidate was chosen by looking at a score, and the held-out
lengths (700 and 2600 um) have not been run.

