=====================
bay-miller datasheet
=====================

1. Design
=========

bay-miller re-characterises sky130_fd_sc_hd drivers with ngspice at corners that the kit does not
ship, and writes one Liberty file per cell and corner (NLDM delay and slew tables and pin
capacitance). Every figure comes from the project's own ngspice runs on the kit's transistor
netlist (libs.ref/sky130_fd_sc_hd/spice) and the kit's tt device models
(libs.tech/combined/sky130.lib.spice). The kit's Liberty is read for its header, its grids and
the structure of each cell, never for a table value.

The commands and their state in this release are listed below.

=========  ==========================================================  ================================
command    product                                                      state
=========  ==========================================================  ================================
char       build/lib/CORNER/CELL.lib and CELL.report                     built for inv_2 and buf_8
bus        decoupled fast and slow SPEF per victim and edge              not built
check      OpenSTA min and max delay against coupled ngspice runs        not built
=========  ==========================================================  ================================

The stages run in one direction. The kit is read, decks are rendered from templates/cell_arc.sp,
a pool of ngspice sessions runs the points, the measure parser reads each point's log, and the
Liberty writer turns the tables into text.

2. Corners
==========

A corner name holds a process and a supply and a temperature token in either order (tt_1v50_085C,
tt_100C_1v80, ff_n40C_1v95). The shipped corners are read from every Liberty file of the kit; the
two _ccsnoise files carry the plain corner's library name and are kept as variants, so the 18
files give 16 corners. A requested corner counts as shipped when one lies in the same process
within 1 mV and 0.5 C. The nearest shipped corner has the least d = abs(dV) / 0.1 V +
abs(dT) / 25 C in the same process, and a tie between distinct corners is an error.

For tt_1v50_085C the tt corners lie at d = 5.4 (tt_025C_1v80) and d = 3.6 (tt_100C_1v80), so
``char`` prints that tt_1v50_085C is not shipped and reads its header from tt_100C_1v80. The
reference corner tt_100C_1v80 is shipped and runs as its own nearest corner.

3. Testbench and measurement
============================

One deck is rendered per cell from templates/cell_arc.sp. Every input is an ideal PWL source, the
rails VPWR and VPB are at the corner's supply and VGND and VNB at 0 V, and the output carries an
ideal capacitor. The session loads the deck once and never resets it. Each point sets the
capacitor to the table's index value and every input's PWL vector with ``alter``, runs ``tran``,
and sends its measures as ``meas`` commands with the point's thresholds. The measure parser reads
the line that each echoed ``meas`` command prints. No stage of the characteriser uses
``alterparam`` or ``reset``, because every value of a point is an instance value. The cache key is
the same command text with the deck, the contents of every included file and the ngspice version.

The input edge is the header's driver waveform, a straight ramp whose 0 to 100% time is the slew
divided by the slew threshold span (0.6) and the derate (1.0); the reader checks that the kit's
normalized_driver_waveform is that ramp. The ramp starts at 20 ps. Delay runs from the input's
50% crossing, known from the ramp, to the output's 50% crossing. Slew is the time between the 20%
and 80% crossings times the derate.

A point is kept only when all of the rules below hold. A failed point is run again, at most twice.

======================================================  ==========================================
rule                                                    on failure
======================================================  ==========================================
every measure appears once, finite, with no error       4x smaller step, then Gear integration
output ends within 1% of the swing from its rail        stop time doubled
output crosses its delay threshold exactly once         4x smaller step, then Gear integration
slew thresholds crossed in the order of the edge        4x smaller step, then Gear integration
output crosses no earlier than half a slew before input 4x smaller step, then Gear integration
======================================================  ==========================================

The stop time and the maximum step follow the output, not the input ramp. After each point the
characteriser learns two effective resistances, each a time over the load plus 2 fF: the output
part, which is the output slew or the time by which the output crossing follows the end of the
ramp, whichever is longer, and the output edge, which is the slew. A new point takes them from the
nearest point already run (the next smaller load of the same slew where there is one), or 10 kohm
before the first point of a job. The timing of a point is then set as below.

=====================  ================================================================
quantity               rule
=====================  ================================================================
stop time              ramp end + 20 x output part
expected edge          learned edge resistance x (load + 2 fF)
maximum step           stop time / 1000 or expected edge / 40, whichever is smaller
edge rerun             a point whose slew is under half the expected edge runs again
                       at once, timed from its own values
=====================  ================================================================

A slow input no longer stretches the stop time. At tt_100C_1v80, 1.775 ns and 10.8 fF, buf_8
crosses 418 ps after its input but within the ramp, with a 55 ps edge, so its stop lies 1.1 ns
after the ramp instead of 8.4 ns, and its step is 1.4 ps instead of about 20 ps.

The step is checked by count. In every job the first point and every 32nd point after it run
again with a 4x smaller step, and delay and slew must agree within 0.5% of the finer run or
0.2 ps, whichever is larger. A disagreement makes both step counts (1000 and 40) four times
larger and runs the job again from its first point. After two such reductions a further
disagreement fails the job, and its cell is left out and listed with the point and both values.

Pin capacitance is taken by the charge method at the first grid slew and load. The input's ideal
source current is integrated from the ramp start to the stop time and divided by the swing, for a
rising and a falling edge, with the other inputs in a state that lets the pin switch the output.
capacitance is the mean of rise_capacitance and fall_capacitance. These points run under the same
step rules as a job of their own.

4. Grid refinement
==================

Each arc and output edge starts from the kit's 7 x 7 grid. The first level simulates the
arithmetic midpoint of every interval in each axis and every cell centre; the second level
simulates the midpoints beside the points that the first inserted. A midpoint is inserted when
bilinear interpolation, linear in the index values as OpenSTA interpolates, misses it in delay or
slew by more than 2.5% or 1 ps, whichever is larger. A cell centre inserts in both axes only when
none of its edge midpoints missed. The delay and slew tables of one arc edge share their indices.

The limits are counts, listed below.

============================  ======
limit                         value
============================  ======
refinement levels             2
points an axis                25
reruns a point                2
step check                    one point in 32
step reductions a job         2
points an ngspice session     1000
============================  ======

Every simulated point that the final tables do not hold is an unseen point. Each is compared with
the tables' interpolation, and an arc whose worst unseen point misses by more than 5% or 2 ps,
whichever is larger, leaves its cell out of the library with that point named. The report of
each cell gives the table sizes, the points run and its worst unseen point.

5. Liberty output
=================

One file is written per cell and corner, build/lib/CORNER/CELL.lib, with the library name
CELL__CORNER. Its header holds the corner's own operating_conditions, nom_voltage and
nom_temperature, every voltage_map rail at the corner's supply (ground rails at 0 V), and the
kit's units, thresholds, derate and driver waveform unchanged. Cells keep the kit's area,
footprint, pg_pin groups, pin directions, function strings, related power and ground pins and
timing groups with their related_pin, timing_sense and timing_type. Each timing group holds
cell_rise, rise_transition, cell_fall and fall_transition on its refined grid, with one
lu_table_template for each grid size. Inputs carry capacitance, rise_capacitance and
fall_capacitance, and outputs the last index values as max_capacitance and max_transition.
Numbers are written with 6 significant digits, and header values copied from the kit with 10.

The Liberty files of inv_2 and buf_8 at both corners are committed under samples/lib, and the
``rebuilt`` check of ``signoff`` holds them to each fresh build.

6. Measured results
===================

The figures below come from the CI run of ``.ci/run`` on a clean clone of commit c99b3b7, on two
cores (``taskset -c 2,3``) with an empty cache and an empty HOME. A separate fresh run of
``bay-miller char`` at commit 4c76f93 on two other cores gave byte-identical Liberty files and
the same ``signoff`` figures.

Points run and table sizes per arc edge are listed below. An unseen point is a simulated
midpoint that the final tables do not hold, and the worst one is the one that uses the largest
share of its bound (5% or 2 ps, whichever is larger).

=============  =========  =======  ======  =============  ======  =========================================
corner         cell       edge     points  slews x loads  unseen  worst unseen point (slew, load)
=============  =========  =======  ======  =============  ======  =========================================
tt_1v50_085C   inv_2      Y rise   455     11 x 12        323     slew 2.30% (10.6 ps), 0.863 ns, 58.2 fF
tt_1v50_085C   inv_2      Y fall   455     12 x 14        287     delay 2.26% (1.33 ps), 1.5 ns, 0.99 fF
tt_1v50_085C   buf_8      X rise   363     15 x 13        168     slew 2.49% (1.41 ps), 1.202 ns, 8.66 fF
tt_1v50_085C   buf_8      X fall   363     16 x 18        75      slew 2.01% (0.50 ps), 0.427 ns, 1.41 fF
tt_100C_1v80   inv_2      Y rise   401     10 x 12        281     slew 6.52% (0.92 ps), 0.038 ns, 0.5 fF
tt_100C_1v80   inv_2      Y fall   501     14 x 18        249     slew 2.02% (0.70 ps), 0.038 ns, 13.1 fF
tt_100C_1v80   buf_8      X rise   317     14 x 11        163     delay 1.60% (0.80 ps), 5 ns, 6.55 fF
tt_100C_1v80   buf_8      X fall   363     17 x 15        108     slew 2.48% (1.22 ps), 0.325 ns, 50 fF
=============  =========  =======  ======  =============  ======  =========================================

The figures of ``signoff`` from the same run are listed below. Its arcs check simulates every
table again at a grid point, a point between grid points and at the table's bends.

=============  =========  ==========================================  ====================================
corner         cell       worst arc item                               pin capacitance (ours, signoff's run)
=============  =========  ==========================================  ====================================
tt_1v50_085C   inv_2      delay A-Y rise between: 0.45% (5.45 ps)      4.042 fF, 4.036 to 4.040 fF
tt_1v50_085C   buf_8      slew A-X fall: 1.64% (0.42 ps)               6.062 fF, 6.056 to 6.063 fF
tt_100C_1v80   inv_2      slew A-Y rise between: 2.02% (3.96 ps)       4.246 fF, 4.240 to 4.243 fF
tt_100C_1v80   buf_8      slew A-X rise between: 0.58% (21.8 ps)       6.367 fF, 6.360 to 6.364 fF
=============  =========  ==========================================  ====================================

The median error of inv_2 and buf_8 against the kit's own tables at tt_100C_1v80
(kit_median_error_tt_100C_1v80_plain_pct) is 11.6%, against the 25% limit for plain netlists.
The kit's tables come from extracted netlists, so a plain netlist is expected to run faster than
them.

The charge method is compared once with a second simulation: the same capacitance job on a cell
whose input holds only a linear 5 fF capacitor returns 5 fF within 1% on both edges
(``ChargeMethod.KnownCapacitorThroughTheTestbench``).

7. CI
=====

``.ci/run`` installs the missing Debian packages, checks the tools of the image, runs ``make
test``, characterises both corners, runs ``signoff run`` on both configurations, prints
signoff/pending and prints the time of each stage. It fails on SIGNOFF FAIL or ERROR.

The stage times of the same CI run (clean clone of commit c99b3b7) are listed below.

=====================  ==========  =============================================
stage                  seconds     contents
=====================  ==========  =============================================
tests                  28          build and 82 unit tests
char-tt_1v50_085C      76          2 cells, 4 arc jobs, 1636 points, 4 model loads
char-tt_100C_1v80      76          2 cells, 4 arc jobs, 1582 points, 4 model loads
signoff-reference      2           lock, rebuilt, liberty, logic, arcs, reference
signoff-drivers        2           the same but reference (no shipped table)
=====================  ==========  =============================================

A point costs about 0.04 s on inv_2 and 0.13 s on buf_8, and a model load 4 to 5 s. The whole
run took 184 s, against the 60-minute limit. In a clone with no shared lock folder beside it the
lock check of ``signoff`` has nothing to compare and reports N/A.

8. Not built
============

The multi-input drivers (nand3_1, a21oi_2, mux2i_1), ebufn_2 with its three-state arcs, the Yosys
mapping, the ``bus`` and ``check`` commands with their planted faults, and the next release stand
in signoff/pending, each with its reason. ``signoff run signoff/drivers.toml`` ends SIGNOFF OPEN
until they are built.
