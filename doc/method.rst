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

2.1 Definition
--------------

The disable delay of ebufn_2 runs from TE_B crossing its input threshold (50%) to the last time
the driver's current into an ideal source holding Z at half the supply falls through 10% of its
steady value. The steady value is the current with TE_B held enabling, taken in a run of its own
and checked again at the start of every point. The delay is negative where the driver turns off
before TE_B reaches its threshold, and it is written as measured. The load at each index value
sits on Z as for every arc, but the holding source fixes Z, so the tables are flat over load.

The definition times the driver and not the fixture. A pull resistance that released Z would
have to be about 29 ohm to reproduce the kit's flat tables, and such a pull drags Z past 10% of
the swing even with the driver fully on (design review, case S3). The holding source has no
such limit: a driver kept enabled keeps its full current and fails the measure
(``ThreeStateBench.DisableAgainstReleaseAndKeptEnabledFails``).

2.2 Second simulation
---------------------

One point is compared with a simulation of another kind: Z released into the index load through
one pull of 30 kohm to the opposite rail, timed from the TE_B threshold until Z has moved 10% of
the way from its driven level to that rail (tests/cases/spice/ebufn_2_release.sp). The pull is
2.6 and 7 times the driver's on-resistance at Z = 0.75 V (11.5 kohm up and 4.24 kohm down, from
the steady currents of 65.4 uA and -176.9 uA), so Z starts at 1.22 V and 0.10 V. One pull serves
both edges, so the RC of the 10% move (about 20 ps) is the same on each and the order of the
edges is the driver's.

The comparison at tt_1v50_085C, 0.01 ns and 3.23 fF is listed below, as printed by the unit test
``ListedMiss.DisableAgainstReleaseThroughOnePull`` in the test stage of the CI run of the
datasheet, section 8.

=========  ==============  =========  ======
edge       holding source  release    ratio
=========  ==============  =========  ======
0 to Z     40.48 ps        57.85 ps   0.700
1 to Z     47.78 ps        45.57 ps   1.048
=========  ==============  =========  ======

The test accepts a ratio between 0.8 and 1.6 on each edge, a band that a factor of 2 either way
leaves (2.10 and 1.40, or 0.52 and 0.35, of which one edge lies outside in each case), and it
requires both kinds to order the two edges alike, which a swapped edge would not. The holding
source fails on both counts: 0 to Z lies 30% under the release, and it puts 1 to Z after 0 to Z
where the release puts it 21% before.

The cause was found by a probe copy of the subcircuit with 0 V sources in the rail legs of the
enable devices. With Z held at 0.75 V, the node between the enable and data devices of the
pull-up sits at 1.28 V. When TE_B turns the enable device off, that node drains through the data
device into the holding source, and the 10% crossing times the drain: the VPWR leg carries 65 uA
before TE_B moves and under 5 nA from 37.4 ps, while the current into the source stays above
10% until 76.1 ps. On a real bus Z sits at its driven rail and that node has little to give.

The disable arcs are therefore characterised and reported, with their tables in the cell's
report, but left out of the written Liberty file, and they stand in signoff/pending with these
figures. A definition that passes this comparison is for the plan and its review; the reviewer of
the change proposes the release through one pull itself.

2.3 Shape against the kit
-------------------------

ebufn_2 is also characterised at the kit's own corner tt_100C_1v80, into build/shape (``make
shape``), and its disable tables, read from the cell's report, are set beside the kit's by
scripts/disable-shape. The kit's tables are read for this comparison only. The figures below come
from the shape stage of the CI run of the datasheet, section 8, and are the same as those of
``make shape`` run on the same sources with four workers.

=========  ========  ==================  =================  ========
table      slew ns   kit (ps over load)  ours               ours/kit
=========  ========  ==================  =================  ========
cell_rise  0.01      51.86 to 52.02      32.62 to 32.63     0.629
cell_rise  0.1225    87.79 to 87.80      59.43 to 59.45     0.677
cell_rise  1.5       164.94              62.56 to 62.67     0.379
cell_fall  0.01      39.11 to 39.54      34.84              0.891
cell_fall  0.1225    44.52 to 44.65      30.82              0.692
cell_fall  1.5       89.37 to 90.15      66.55 to 66.59     0.745
=========  ========  ==================  =================  ========

Both sets of tables are flat over load, within 1.37 ps (kit) and 0.11 ps (ours) at every slew of
the grid, as a holding source makes them. The levels differ: ours lie 11% to 62% below the kit's.
The kit's 0 to Z is slower than its 1 to Z at every slew; ours is too, except at 0.01 ns and
1.5 ns, the first of which is the point where section 2.2 finds the order reversed at
tt_1v50_085C. The kit's tables come from extracted netlists, which run slower than the plain
netlist simulated here (the kit median error of inv_2 and buf_8 at this corner is 11.65%), and the
kit's own definition of the disable delay is not stated in its files.
