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
char       build/lib/CORNER/CELL.lib and CELL.report                     built for six drivers
bus        layout, extraction, chains, coupled runs and coupled SPEF     every pattern, frozen S played back
check      OpenSTA min and max delay against coupled ngspice runs        not built
=========  ==========================================================  ================================

``char`` builds the six drivers at tt_1v50_085C, ebufn_2 without its disable arcs (section 5), and
inv_2 and buf_8 at the reference corner tt_100C_1v80.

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

The requested corner is read into one name before any folder, library, report or cache entry is
named. A corner that matches a shipped one (same process, within 1 mV and 0.5 C) is that corner.
It runs at the shipped supply and temperature under the kit's own spelling, so ``tt_1v8_100C``
and ``tt_1v801_100C`` both run at 1.80 V and 100 C as tt_100C_1v80, and no two corners share a
name. Any other corner takes the canonical form, supply first to 1 mV and temperature to
1 C, so ``tt_085C_1v50`` and ``tt_1v5_085C`` are both written as tt_1v50_085C. A supply finer
than 1 mV, the tolerance of the match, is refused (``CornerName.AliasesGiveOneName``,
``CornerName.FinerThanOneMillivoltFails``, ``KitFolder.RunCorner``). The supply must lie within
the span of the kit's shipped supplies (1.28 to 1.95 V) and the temperature within -40 to 150 C,
or the run stops before its first simulation (``CornerRange.JustInsideAndJustPast``).

For tt_1v50_085C the tt corners lie at d = 5.4 (tt_025C_1v80) and d = 3.6 (tt_100C_1v80), so
``char`` prints that tt_1v50_085C is not shipped and reads its header from tt_100C_1v80. The
reference corner tt_100C_1v80 is shipped and runs as its own nearest corner.

3. Testbench and measurement
============================

One deck is rendered per cell from templates/cell_arc.sp. Every input is an ideal PWL source, the
rails VPWR and VPB are at the corner's supply and VGND and VNB at 0 V, and the output carries an
ideal capacitor. The session loads the deck once and never resets it. Each point sets the
capacitor to the external load of the point (section 7) and every input's PWL vector with
``alter``, runs ``tran``,
and sends its measures as ``meas`` commands with the point's thresholds. The measure parser reads
the line that each echoed ``meas`` command prints. No stage of the characteriser uses
``alterparam`` or ``reset``, because every value of a point is an instance value. The cache key is
the same command text with the deck, the contents of every included file and the ngspice version.

The device models are written into the deck itself, and the deck names only kit files. From the
process section of the kit's combined library the .param lines and the includes under
continuous/ are kept, in file order and with absolute paths. The legacy discrete models that the
section includes after them (corners/, rescap/) are left out, so a session of inv_2 with one
point takes about 1 s instead of about 10 s. Every device that the deck's cells instantiate,
followed through nested subcircuits of the kit's netlist, must be a .subckt or .model of the
kept files. Otherwise the deck takes the whole section with ``.lib``, as it does for a Monte
Carlo or mismatch section.
The kit's flip-flops and latches take that path, because sky130_fd_pr__special_nfet_01v8 is
defined only in the legacy part. The bus command includes a header given by ``--models`` whole.
The hand-built decks of the tests take the model lines of their own cells, and
``ModelLines.SevenDriversMatchTheWholeSection`` runs seven drivers on one ramp with the kept lines
and with the whole section, which gave all 28 delays and slews equal to every printed digit.

The input edge is the header's driver waveform, a straight ramp whose 0 to 100% time is the slew
divided by the slew threshold span (0.6) and the derate (1.0); the reader checks that the kit's
normalized_driver_waveform is that ramp at each of its own slews (0.01 to 1.5 ns), so the ramp
also holds past its last slew (buf_8's 1.775 ns). The waveform itself is read only inside its
table. The ramp starts at 20 ps. Delay runs from the input's
50% crossing, known from the ramp, to the output's 50% crossing. Slew is the time between the 20%
and 80% crossings times the derate.

A point is kept only when all of the rules below hold. A failed point is run again, at most twice.

=======================================================  ==========================================
rule                                                     on failure
=======================================================  ==========================================
every measure appears once, finite, with no error        4x smaller step, then Gear integration
output ends within 1% of the swing from its rail         stop time doubled
output crosses its delay threshold exactly once          4x smaller step, then Gear integration
slew thresholds crossed in the order of the edge         4x smaller step, then Gear integration
output crosses no earlier than half a slew before input  4x smaller step, then Gear integration
=======================================================  ==========================================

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

The stop time is a limit, and a point normally ends before it. Each point sends one ``stop
when`` breakpoint ahead of ``tran``, whose conditions are the input ramp over, the output within
0.5% of the supply of its final rail on either side, and for a charge point the charge window
closed. The transient ends at the first time point at which all of them hold. The maximum step
and the stop time given to ``tran`` are those of the table above, so every time point up to the
breakpoint is the one that the full run takes, and the measures come out equal to every printed
digit (``MeasuredStop.KitInverterKeepsItsMeasuresAndFailsAnUnsettledPoint``). The settle rule
reads the output's last sample. A point that meets its breakpoint lies inside half of the rule's
1% there, and a point that reaches the stop time is judged at the stop time, where it was judged
at 0.999 of it before the breakpoint. A second crossing of the delay threshold is seen up to the
breakpoint, by which time the inputs are at their rails and the output lies within 0.5% of its
rail. A transient that aborts before its stop time is not counted as unsettled, so it takes the
finer step and then Gear as before (``MeasuredStop.OnlyARunThatReachedItsStopTimeIsUnsettled``).
The three-state disable bench, whose current can cross its threshold again late in the run
(section 5), keeps its full stop time.

A session fails its point, and its ngspice is killed, when ngspice exits or when it prompts from
inside a control block (``>`` one deep, ``>>`` two deep). None of a point's commands opens a
block, so such a prompt means that the point's closing ``echo`` was taken into the block, and
ngspice would wait for input without end. A value that holds a line break is refused before it
is sent, because ngspice would run its second half as a command of its own
(``SessionHang.OpenBlockFailsThePointAndEndsNgspice``,
``SessionHang.LineBreakInAPointFailsBeforeItRuns``). No stage gives up on elapsed time, Magic
included. A slow transient ends at its stop time or at ngspice's own abort on a time step that is
too small, and a test that hangs is ended by the time-out of its ctest entry. The pipes to each ngspice are closed on exec, so no session's ngspice holds
another's input open, and every child runs in its own process group. SIGINT, SIGTERM or SIGHUP
kills every ngspice, Magic and OpenSTA process group that the run started, removes the run's
unfinished files, and ends the run with 128 plus the signal's number (test ``interrupt``). A
signal that the run was started ignoring stays ignored, since a blocked signal would otherwise be
queued for the waiting thread.

A slow input no longer stretches the stop time. At tt_100C_1v80, 1.775 ns and 10.8 fF, buf_8
crosses 418 ps after its input but within the ramp, with a 55 ps edge, so its stop lies 1.1 ns
after the ramp instead of 8.4 ns, and its step is 1.4 ps instead of about 20 ps.

The step is checked by count, kept separately for each switching pin, input edge and side state.
The first point and every 32nd point after it run again with a 4x smaller step, and delay and slew must agree within 0.5% of the finer run or
0.2 ps, whichever is larger. A disagreement makes both step counts (1000 and 40) four times
larger and runs the job again from its first point. After two such reductions a further
disagreement fails the job, and its cell is left out and listed with the point and both values.

Pin capacitance is taken by the charge method at the first grid slew and load. The input's ideal
source current is integrated from the ramp start to 1 ns after the ramp ends and divided by the
swing, for a rising and a falling edge, with the other inputs in each state that lets the pin
switch the output (section 4). The window is fixed so that the stop time, which follows learned values and reruns,
cannot move the result. The stop time is at least the window's end, the ``to=`` that ngspice
reports for the integral must equal it, and the output must cross both slew thresholds within it.
capacitance is the mean of rise_capacitance and fall_capacitance. These points run under the same
step rules as a job of their own.

4. Arcs and side states
=======================

The arcs of a cell are the kit cell's timing groups, each with its related_pin, timing_sense and
timing_type, and each is timed on both output edges. Side states are enumerated from the output's
function string. A state of the other inputs sensitises an arc when toggling the related pin
toggles the output, and it is classed by the sense it gives (positive_unate when the output
follows the pin). A kit group is filled only from states of its own sense, and a non_unate group
from every state. The states of the three multi-input drivers are listed below.

==========  =======  ===============  ================================  ===================
cell        pin      group            states                            input edge for Y
                                                                        falling
==========  =======  ===============  ================================  ===================
nand3_1     A, B, C  negative_unate   the other two high                rise
a21oi_2     A1       negative_unate   A2 = 1, B1 = 0                    rise
a21oi_2     A2       negative_unate   A1 = 1, B1 = 0                    rise
a21oi_2     B1       negative_unate   A1 A2 = 00, 10, 01                rise
mux2i_1     A0       negative_unate   S = 0, A1 = 0 or 1                rise
mux2i_1     A1       negative_unate   S = 1, A0 = 0 or 1                rise
mux2i_1     S        negative_unate   A0 = 0, A1 = 1                    rise
mux2i_1     S        positive_unate   A0 = 1, A1 = 0                    fall
==========  =======  ===============  ================================  ===================

Every state of a group runs at every table point, on the cell's one loaded deck, with the side
pins' sources set by ``alter``. The written point holds the slowest state's delay and that same
state's slew, so a table can mix states point by point, and refinement (section 6) judges the
values so written. Where two neighbouring points of the final tables were set by different
states, the slew table can step between them, so the midpoint of every such interval is run after
the last level and judged as an unseen point. The stop time, step and step checks of section 3
are kept separately for each pin, input edge and state. A cell whose function lets an input never
reach the output is refused with the pin's name, and so is a group with no state of its own sense
or one with a ``when`` condition.

Each input's pin capacitance is run in every sensitising state of the pin, and each edge keeps its
largest value. mux2i_1 S shows why: its two states give 3.76 fF and 3.98 fF on the rising edge
(``ChargeMethod.LargestStateOfAMultiStatePin``). The report names the state that gave each value.

5. Three-state benches
======================

ebufn_2 drives Z from A while TE_B is low and releases it while TE_B is high. Its A to Z arc
runs on the combinational testbench with TE_B held low. The TE_B arcs run on testbenches of
their own, templates/three_state_enable.sp and templates/three_state_disable.sp, and the
disable comparison adds templates/three_state_release.sp. Each is loaded once per worker. Their
rules are listed below.

===================  ===================================  =======================================
bench                fixture on Z                         measured
===================  ===================================  =======================================
three_state_enable   ideal switch (10 ohm) to the rail     delay and slew on Z as for any arc; Z
                     opposite the enabled level, opening   must lie within 1% of the swing from
                     at 20 ps; TE_B ramps at 1.02 ns       that rail when TE_B starts to move
three_state_disable  ideal source at a share of the        time from the TE_B threshold to the
                     supply from the driven rail (10%,     last fall of the driver's current into
                     25% or 50%, one a candidate)          the source through 10% of its steady
                                                           value; may be negative
three_state_release  30 kohm pull to the rail opposite     time from the TE_B threshold until Z
                     the driven level; an ideal switch     has moved 10% of the supply, less the
                     (0.01 ohm, 1e15 ohm open) from a      same move behind the switch opening at
                     source at the driven level            that threshold with the driver off
===================  ===================================  =======================================

The steady current is taken first, in a short run with TE_B held enabling, for each state of A.
It must be non-zero and flow out of the driver when Z is driven high and into it when Z is driven
low, and every disable point checks that its own current before the edge is the same within 1%.
A point whose current still lies above 10% at the stop time is unsettled and runs again with the
stop time doubled, so a driver that never turns off fails after two reruns. The current can touch
10% and recover before it falls for good: at tt_1v50_085C, 53 ps and 3.23 fF the 1 to Z current
crosses 10% at 107.8 ps and again at 117.6 ps, and the point is timed at the last crossing. The
stop time of an enable point is at least the ramp end plus 7 times the switch resistance times
the load; the holding source of the disable bench adds no RC. cell_rise of a disable arc is 0 to Z
(A low) and cell_fall is 1 to Z (A high).

The disable tables that ``char`` characterises and reports are those of hold_mid, the source at
half the supply. Every run of a three-state cell also runs the disable comparison of the method
document (section 2): each of the three candidates and the release at the smallest, middle and
largest slew of the grid at its smallest load, one job on the disable deck and one on the release
deck. The disable arcs are written only when the first candidate that passes is the one
characterised. At tt_1v50_085C no candidate passes, so the arcs are left out of the Liberty file,
the report gives the comparison, and they stand in signoff/pending with every candidate's figures.
``signoff`` notes the arc as left out.

Z's capacitance with the driver off is taken on the disable bench: TE_B is held high, the load
is removed, and the holding source ramps Z over the first grid slew, its charge integrated as for
an input. TE_B's capacitance is taken on the enable bench for both edges, Z switching on the
enabling (falling) edge and holding its driven level on the load on the rising edge. Each value is
the largest over the states of A.

6. Grid refinement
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
points an ngspice session     5000
============================  ======

Every simulated point that the final tables do not hold is an unseen point. Each is compared with
the tables' interpolation, and an arc whose worst unseen point misses by more than 5% or 2 ps,
whichever is larger, leaves its cell out of the library with that point named. The report of
each cell (build/lib/CORNER/CELL.report) gives per arc edge the states, the points and runs,
the points inserted, reruns and failed points, the table sizes and the worst unseen point with the
state that set it, and per state the table points it set and whether it set each table's largest
value.

7. Liberty output
=================

One file is written per cell and corner, build/lib/CORNER/CELL.lib, with the library name
CELL__CORNER. Its header holds the corner's own operating_conditions, nom_voltage and
nom_temperature, every voltage_map rail at the corner's supply (ground rails at 0 V), and the
kit's units, thresholds, derate and driver waveform unchanged. Cells keep the kit's area,
footprint, pg_pin groups, pin directions, function strings, related power and ground pins and
timing groups with their related_pin, timing_sense and timing_type. Each timing group holds
cell_rise, rise_transition, cell_fall and fall_transition on its refined grid, with one
lu_table_template for each grid size. Inputs carry capacitance, rise_capacitance and
fall_capacitance. The header keeps the kit's corner-independent defaults (default_max_transition,
default_fanout_load, default_input_pin_cap, default_output_pin_cap, default_inout_pin_cap and
in_place_swap_mode). Every pin's max_transition is the kit's default_max_transition (1.5 ns). An
output's max_capacitance is the load at which its output slew, in the row of the largest input
slew at or below max_transition, reaches max_transition, linear between the two loads either side
and the least over the output's written slew tables; it is the last load index where no table
reaches the limit. The tables keep their full grid. Numbers are written with 6 significant digits,
and header values copied from the kit with 10.

index_2 of every table is total_output_net_capacitance, the whole net, which OpenSTA forms as the
external load plus the driving pin's own capacitance. Each point is simulated with an external
capacitor on the output. Where the kit writes a capacitance on the output pin (ebufn_2's Z, 2.73
fF at tt_100C_1v80), that capacitor is the kit's index less the kit's capacitance, so the smallest
is 0.5003 fF, the kit's 0.5 fF to the rounding of its written capacitance. The table is then
written with the capacitor plus the pin's own measured capacitance of the table's edge:
rise_capacitance for cell_rise and rise_transition, fall_capacitance for cell_fall and
fall_transition. max_capacitance is read on the written index. The other five drivers have no
output capacitance, so their index is the capacitor simulated. ``signoff``'s arcs check puts the
index value itself on Z as the external load, so each of its runs carries about 3 fF more than
the table point, and those items stand in signoff/pending as 'tool:' rows. The stage benches of
section 8 stand in for them.

The Liberty files of the six drivers at tt_1v50_085C and of inv_2 and buf_8 at tt_100C_1v80 are
committed under samples/lib, written by ``make lib`` with the sources of section 8. The ``rebuilt``
check of ``signoff`` holds every file that CI characterises afresh to its committed copy, within
1% or 0.5 ps.

8. Measured results
===================

The figures below come from the CI run of ``.ci/run`` on a clean clone of commit 10dcf13, on two
cores (``taskset -c 2,3``) with an empty cache and an empty HOME. Its eight Liberty files are
byte-identical to those of a separate fresh run of ``make lib`` with four workers on other cores,
which are the committed samples. The five cells other than ebufn_2 gave the same points and files
as the CI run of commit 660524d. The ebufn_2 figures come from the CI run of commit fbe5edb
(``taskset -c 0,1``, empty cache, empty HOME), the first with the index written as the whole net
(section 7). Its eight Liberty files are byte-identical to the committed samples, and
``make lib-drivers`` with three workers wrote the five other drivers byte-identical to theirs.

The work per cell is listed below. Points are the grid points that refinement asked for, over
every arc edge of the cell; each is run in every state of its group, so runs count every ngspice
run of the cell's jobs, with edge reruns, step checks and the pin-capacitance points. Inserted
counts the slews and loads that refinement added. No point failed, no job needed a finer step,
and no table mixed states, so no crossing midpoint was run. ebufn_2 loads each of its four decks
at most once a worker. Its disable arcs are run and refined like the others but not written (section 5).
The last column gives the worst of the midpoints that refinement ran and did not insert, which its
insertion rule keeps within about half the bound. The midpoints of the final grid's intervals were
not all run.

=============  ========  ======  ========  =====  ===========  ========================================
corner         cell      points  inserted  runs   model loads  worst rejected refinement midpoint
                                                               (share of the bound)
=============  ========  ======  ========  =====  ===========  ========================================
tt_1v50_085C   inv_2     910     21        948    2            A to Y rise slew 2.28% (10.5 ps), 0.46
tt_1v50_085C   nand3_1   2212    41        2297   2            A to Y rise slew 3.79% (0.84 ps), 0.42
tt_1v50_085C   a21oi_2   2036    37        3819   2            A1 to Y rise slew 2.35% (1.64 ps), 0.47
tt_1v50_085C   mux2i_1   2384    36        4100   2            S to Y rise delay 2.33% (12.9 ps), 0.47
tt_1v50_085C   buf_8     650     15        728    2            A to X fall slew 2.18% (8.32 ps), 0.44
tt_1v50_085C   ebufn_2   1150    9         1350   7            TE_B to Z rise enable delay 2.50%
                                                               (7.02 ps), 0.50
tt_100C_1v80   inv_2     902     26        939    2            A to Y rise slew 6.51% (0.92 ps), 0.46
tt_100C_1v80   buf_8     604     16        681    2            A to X fall slew 3.06% (0.99 ps), 0.50
=============  ========  ======  ========  =====  ===========  ========================================

The group of each arc of the new cells filled its table from one state at every point. a21oi_2 B1
has three states and mux2i_1 A0 and A1 two each; the slowest differs from the fastest by up to 47%
in delay (a21oi_2 B1 to Y rise, 194 ps against 286 ps in ``signoff``'s own runs at 23 ps and
20.9 fF), which is why every state is run.

The figures of ``signoff`` from the same run are listed below. Its arcs check simulates every
table again at a grid point, a point between grid points and at the table's bends, in every side
state of the group, and passes when the table lies within the bound of the range of those states.
The error below is the distance from that range.

=============  ========  ==================================================  ======================
corner         cell      worst arc item                                      share of the bound
=============  ========  ==================================================  ======================
tt_1v50_085C   inv_2     slew A-Y fall: 0.47% (0.61 ps)                      0.09
tt_1v50_085C   nand3_1   slew B-Y rise between: 1.33% (3.41 ps)              0.27
tt_1v50_085C   a21oi_2   slew A1-Y rise between: 1.65% (0.71 ps)             0.33
tt_1v50_085C   mux2i_1   delay S-Y negative_unate rise between: 2.21%        0.44
                         (15.7 ps)
tt_1v50_085C   buf_8     slew A-X fall between: 1.67% (1.21 ps)              0.33
tt_1v50_085C   ebufn_2   13 of 16 delay and slew items fail, 'tool:' rows    -
                         of signoff/pending (section 7)
tt_100C_1v80   inv_2     slew A-Y rise between: 2.07% (4.04 ps)              0.41
tt_100C_1v80   buf_8     slew A-X fall between: 1.94% (0.59 ps)              0.29
=============  ========  ==================================================  ======================

The stage benches (scripts/stage-sta, the spec rows of signoff/drivers.toml) stand in for
``signoff``'s ebufn_2 items. Each times ebufn_2 in OpenSTA on the written libraries against ngspice
on the kit's netlists, with the same capacitor on every net and the input an ideal ramp of the
library's driver waveform. ebufn_2_stage_delay takes one stage at 53.1 ps and 0.5, 3.23 and 10.85
fF on Z, on A to Z and on the enable arc, both Z edges. ebufn_2_tables runs each of the eight
written tables at two grid points and two points between, with the index less Z's capacitance of
that edge on Z, and takes the error over 5% or 2 ps, whichever is larger. ebufn_2_path_delay takes
two paths at 50 ps, inv_2, 3 fF, ebufn_2, 4 fF and two inv_2 (fanout), and inv_2, 5 fF, ebufn_2,
5 fF, inv_2, 3 fF, ebufn_2, 5 fF (series), both input edges, and holds the arrival at the path's
end to the bound, printing the arrival and slew of each stage beside it. Their worst figures are
listed below,
before (``signoff run --only spec`` on the samples of commit 499ab81) and in the CI run whose
stage times README section 4 gives.

===================  =====  ======================  ======================================
row                  limit  499ab81                 CI run, worst case
===================  =====  ======================  ======================================
ebufn_2_stage_delay  10%    51.45% (10 of 12 past)  0.40%, A to Z fall at 10.85 fF
ebufn_2_tables       1      23.94 (20 of 32 past)   0.25, A to Z fall delay between, 1.075
                                                    ns and 94.96 fF index
ebufn_2_path_delay   10%    12.79% (3 of 4 past)    2.69%, fanout with a rising input
===================  =====  ======================  ======================================

The ngspice side of the stage bench gives 220.355 ps and 193.257 ps for A to Z at 10.85 fF,
against 220.360 ps and 193.263 ps from the hand-built deck tests/cases/spice/ebufn_2_a_to_z.sp on
the same models, which ``stage_sta`` runs beside it.

The median error of inv_2 and buf_8 against the kit's own tables at tt_100C_1v80
(kit_median_error_tt_100C_1v80_plain_pct) is 11.65%, against the 25% limit for plain netlists.
The kit's tables come from extracted netlists, so a plain netlist is expected to run faster than
them.

The charge method is compared with second simulations. The capacitance job on a cell whose input
holds only a linear 5 fF capacitor returns 5 fF within 1% on both edges
(``ChargeMethod.KnownCapacitorThroughTheTestbench``). nand3_1 B at the first grid point gives
1.9899 fF rising and 1.9582 fF falling, against 1.9896 fF and 1.9575 fF from a hand-built deck
(``ChargeMethod.MultiInputPinAgainstAHandBuiltDeck``). mux2i_1 S gives 3.9789 fF rising and
3.9634 fF falling, against 3.9781 fF and 3.9476 fF from a hand-built deck in the larger of its two
states, whose other state gives 3.7624 fF and 3.7252 fF (``ChargeMethod.LargestStateOfAMultiStatePin``).
The ebufn_2 capacitance cases run at 10 ps with 3.23 fF on Z. Z with the driver off gives 3.2642 fF rising
and 3.0012 fF falling with A high, and
2.4951 fF and 2.7059 fF with A low, each within 0.01% of a hand-built deck that ramps Z from its
own operating point (``ThreeStateBench.OutputCapacitanceAgainstAHandBuiltDeck``). The load rule is
checked on ebufn_2 A to Z at 53.1 ps and 10.85 fF: 220.35 ps and 193.25 ps against 220.36 ps and
193.26 ps from a hand-built deck with 10.8496 fF on Z (``ThreeStateBench.LoadRuleAgainstAHandBuiltDeck``).
``signoff`` does not simulate three_state_disable, and notes the disable arcs as left out of the
library. TE_B gives 3.1620 fF rising and 3.2935 fF
falling (A high, the larger state), against 3.1624 fF and 3.2897 fF from a hand-built deck that
ramps TE_B on the kit's cell with Z preset as on the enable bench; the hand deck's two edges
differ by 3.9%, so a swapped edge fails the 1% bound
(``ThreeStateBench.EnablePinCapacitanceAgainstAHandBuiltDeck``).

The written max_capacitance of every output is listed below against the last load index of its
tables, from the samples written by ``make lib`` with the sources of the commit that added this
table, and for ebufn_2 with those of commit fbe5edb. ebufn_2's last index is 134.85 fF on its
fall tables and 135.11 fF on its rise tables, Z's own capacitance of each edge added (section 7). The row read is the input slew of 1.5 ns, except buf_8, whose grid has 1.20237 ns as its
largest slew at or below it. buf_8 at tt_1v50_085C was worked by hand from its rise_transition
row: 0.40963 ns at 232.079 fF and 1.85245 ns at 1077.22 fF cross 1.5 ns at 870.77 fF, the value
written.

=============  ========  ===============  =================  =====
corner         cell      max_capacitance  last load index    share
=============  ========  ===============  =================  =====
tt_1v50_085C   inv_2     211.53 fF        344.25 fF          61.4%
tt_1v50_085C   nand3_1   91.19 fF         128.18 fF          71.1%
tt_1v50_085C   a21oi_2   100.46 fF        134.59 fF          74.6%
tt_1v50_085C   mux2i_1   50.08 fF         72.34 fF           69.2%
tt_1v50_085C   buf_8     870.77 fF        5000 fF            17.4%
tt_1v50_085C   ebufn_2   102.58 fF        134.85 fF          76.1%
tt_100C_1v80   inv_2     299.06 fF        344.25 fF          86.9%
tt_100C_1v80   buf_8     1223.25 fF       5000 fF            24.5%
=============  ========  ===============  =================  =====

The stage bench's case of A to Z at 10.85 fF shows the net as OpenSTA forms it. OpenSTA times Z
at 14.114 fF rising and 13.851 fF falling, set_load plus Z's own capacitance, the index that
section 7 writes, and gives 219.83 ps and 192.48 ps against 220.36 ps and 193.26 ps from ngspice
(-0.24% and -0.40%).

The step rules of section 3 were introduced in commit efba78f. Against the samples of the point
runner before them (commit 760fe98), at grid points that both hold, they moved buf_8's transition
tables by up to 13.9% (tt_1v50_085C fall_transition at 3.387 ns and 50 fF, 153.1 ps before and
131.9 ps after) and left its delays and inv_2 within 0.5%.

9. CI
=====

``.ci/run`` installs the missing Debian packages, checks the tools of the image, runs ``make
test``, characterises both corners, maps the bus driver, runs the shape stage and the bus at
1500 um, runs ``signoff run`` on the three configurations, prints signoff/pending and prints the
time of each stage. It fails on SIGNOFF FAIL or ERROR. At tt_1v50_085C it characterises the fixed
sample of inv_2, buf_8, mux2i_1 and ebufn_2 (``make lib-sample``), one cell for each code path,
and takes nand3_1 and a21oi_2 from their committed samples, which ``make lib-drivers``
regenerates outside CI. In a clone with no shared lock folder beside it the lock check of
``signoff`` has nothing to compare and reports N/A.

The stage times of the CI run of commit 2cec161 are listed below, with the plan's budget of each
stage. The run used a clean clone, an empty cache and an empty HOME on two cores
(``taskset -c 0,1``), and passed in 718 s. Its four Liberty files of tt_1v50_085C and two of
tt_100C_1v80 were byte-identical to the committed samples.

=====================  ==========  ===============  ==========================================
stage                  seconds     budget           contents
=====================  ==========  ===============  ==========================================
tests                  205         300              package check, Ninja build, 357 ctest
                                                    entries two at a time (104 s)
char-tt_1v50_085C      251         480              4 cells, 26 jobs, 7088 ngspice runs
map                    0                            Yosys mapping, proof and OpenSTA
char-tt_100C_1v80      72          360 with shape   2 cells, 1620 ngspice runs
shape                  115                          ebufn_2 at tt_100C_1v80, 1479 ngspice runs
bus                    58          960, 3 lengths   1500 um with the frozen switch factor
signoff-reference      5                            rebuilt, liberty, logic, arcs, reference
signoff-drivers        11                           the same but reference, and the mapping fault
signoff-bus            1                            every bus row pending
=====================  ==========  ===============  ==========================================

The profile below shows where the time of each stage went before and after the changes of
this release, measured on one machine on two cores (``taskset -c 0,1``). Before is the sources of
commit f642138 with the profile counters of this release added and nothing else changed; after
is the CI run above. Each job reports, summed over its sessions, the wall time of its model
loads, of its points from the commands sent to the last line read, and ngspice's own transient
time within the points (``rusage trantime``), with the simulated time of its points as a share
of their stop times. Job seconds less loads and points is the tool's own side (deck text, cache,
parsing), under 3 s a cell in both.

=========  =====  ===========================  ===========================  ========
cell       runs   before: job, load, points,   after: job, load, points,    share of
                  transient (s)                transient (s)                stop time
=========  =====  ===========================  ===========================  ========
inv_2      948    81.5, 19.3, 60.0, 51.9       22.8, 0.6, 20.6, 13.5        18%
buf_8      728    315.0, 19.4, 293.8, 286.3    103.7, 0.7, 101.7, 95.0      22%
mux2i_1    4100   535.1, 16.8, 511.3, 445.0    218.8, 0.5, 211.9, 119.3     18%
ebufn_2    1312   249.2, 51.6, 194.2, 184.6    151.8, 2.2, 146.5, 134.0     44%
bus 1500   173    226.0, 51.0, 357.6, 350.8    57.2, 2.4, 95.1, 89.6        21%
=========  =====  ===========================  ===========================  ========

Before, the sample took 595 s and the bus 226 s on this machine, every run simulated to its full
stop time, and the sample's 13 model loads took 107 s. The bus row gives the whole
command, whose job time sums both workers. ebufn_2 keeps 44% because its disable bench runs to
its stop time (section 3). The rest of a point (points less transient, 7 to 23 ms a point) is
ngspice's handling of the alters, the measures and the profile lines. Step-check reruns,
edge reruns and refinement points are counted per arc in each cell's report; no count changed.

The levers and the time each saved on the same machine are listed below.

=======================  ============================================  =============================
lever                    change                                        saving
=======================  ============================================  =============================
model lines              decks carry the continuous models of the      sample loads 107 s to 4 s of
                         tt section (section 3)                        job time; a hand-built deck
                                                                       about 8 s
measured stop            points and bus runs end at a breakpoint,      sample transients 968 s to
                         the stop time kept as the limit (sections     362 s of job time; bus 351 s
                         3 and 10)                                     to 90 s
build                    Ninja, precompiled headers, unit tests in     compile 331 s to 201 s of CPU;
                         unity batches at -O0, the hand-deck runner    build about 170 s to about
                         in its own file                               100 s of wall time
hand-built decks         the model lines of their own cells            with the two above, ctest
                                                                       246 s to 104 s of wall time
=======================  ============================================  =============================

The tests stage of the sources of commit f642138 took about 425 s on this machine (build 172 s,
ctest 246 s), with the golden bus report alone at 121 s, which is 45 s now. No test, case,
point or pattern was dropped, and the ctest entries grew from 337 to 357 with the tests of the
changes. The unit tests' own code is compiled at -O0; the library under test keeps -O2.

10. Bus
=======

``bay-miller bus --layer met2 --bits 5 --length 1500um --pitch min --driver sky130_fd_sc_hd__buf_8
--load sky130_fd_sc_hd__nand3_1 --corner tt_1v50_085C`` builds the coupled bus from layout to
coupled runs in build/bus/NAME, where NAME carries the layer, bits, length, pitch, canonical corner,
driver and load (met2_5b_1500um_min_tt_1v50_085C_buf_8_nand3_1), so that runs at other corners or
with other cells keep their own folders. The rules come from the kit's nominal technology LEF: met2 is
0.14 um wide at 0.14 um spacing with 0.125 ohm/sq, so ``--pitch min`` is 0.28 um, and a pitch
below it is refused with the rule; met1 below (0.34 um pitch, 0.14 um wide) and met3 above
(0.68 um pitch, 0.3 um wide) cross the bus as grounded lines tied to VGND.

Every input of a run is checked before layout, and a bad one stops the command with a message
that names it. The checks are listed below.

====================  ==========================================================================
input                 check
====================  ==========================================================================
--bits                3 to 16
--length              a positive length up to 10000 um
--corner, --layer     the corner's name, the layer's LEF rules and the pitch
tools                 magic, ngspice and sta on PATH
files                 models header, cell netlist, Magic tech and startup files, deck templates
--driver, --load      a subcircuit of the cell netlist with the pins the bench wires (A and X,
                      A and Y)
--lib                 CORNER/CELL.lib of the driver and the load, each parsing and holding its
                      cell
--out                 a folder that takes a file
====================  ==========================================================================

Each net is a Magic cell of its own (bN.mag, one met2 rectangle with a label at each end) placed
at the pitch in top.mag. Magic extracts the flattened top cell with coupling kept (threshold 0)
and lumped resistance; hierarchical extraction undercounted the coupling and counted the ground
capacitance twice. The .ext reader converts by the file's own scale line and takes each net's
end-to-end resistance from its node record, its capacitance to ground and substrate, and every
coupling between nets. Each net then becomes a uniform chain of N pi segments with its
resistance, ground capacitance and couplings divided equally, coupling between same-index nodes.
N starts at 8 and doubles until the far-end delay of the middle bit rising out of phase moves by
less than 0.2%. The same chains are written as a coupled SPICE netlist and as one SPEF file a
net, whose couplings name the neighbour's node as the neighbour's own file names it (dN:X and
lN:A at the ends, bN:k between); OpenSTA reads every SPEF file with the written
Liberty of the driver and load cells, with no warning and every bus net annotated.

One circuit a length serves every run. Every bit runs from its buf_8 and from a Thevenin source,
each through a join resistance set by ``alter`` (1 mohm or the source's resistance for the path in
use, 1 Gohm for the other), into its wire, and from the far end into a nand3_1 whose other inputs
are tied high, with 2 fF on its output. Driver inputs are ideal ramps of 100 ps at 20% to 80%,
applied with ``alter``; the SDC's transitions replace them with the ``check`` command. A fast
source is 50 ohm with a 10 ps ramp; a slow source has the resistance whose Elmore estimate on its
own net gives three times the victim's quiet far-end slew. A source's ramp is centred on the
victim driver's output crossing in the quiet run. The stop time of a run is 20 times an Elmore
estimate of the victim's network (a 1 kohm driver and the wire's resistance into its ground
capacitance, each coupling counted twice, and a 2 fF load) after the ramp, and the maximum step is
1/2000 of it; a network with every capacitance 1000 times larger still gives a delay
(``BusStop.ThousandTimesTheCapacitanceStillGivesADelay``). The Elmore stop is a limit. A run ends
at the first time point at which every ramp is over, both ends of every switching wire lie within
0.5% of the supply of their final rail on either side, a held victim's far end is back within
that band of its rail, and a switching victim's load output lies within it of either rail (two
breakpoints, one a rail, because the load cell's sense is not assumed). A run that never gets
there ends at the Elmore stop and fails its case (``BusStop.RunThatCannotSettleEndsAtTheElmoreLimitAndFails``).
Every run keeps the maximum step of its Elmore stop, and the report of the 1500 um bus with the
breakpoints was identical, outside its cost section, to the report of the sources of commit
f642138, which ran every transient to its stop.

Every inner victim runs both edges in the eleven delay patterns of the plan (quiet, in_phase and
out_of_phase on driver cells, and the fast, slow and both mixed orders of Thevenin neighbours, in
and out of phase) and in glitch and glitch_fast, held low and held high. Each delay case measures
two delays from the driver input's 50% point: the stage delay to the receiver pin (the load cell's
input) and the path delay to the load cell's output. The quiet runs and a skew check run first.
Each source drives its own net with every other bit held, and a case whose source's near-end
20% to 80% slew misses 0.8 (fast) or 1.5 (slow) times the near-end slew of the victim driver's
output in the quiet run fails; the far-end ratios are printed beside them and judge nothing. The
delay runs keep the waveforms of the victim and its neighbours at every node. From them the
switch factor is taken by the frozen definition, sign_split, chosen by the study of the method
document (section 3), and the victim's decoupled chain is played back against the coupled run.
Its worst stage-delay error ratio over every delay case is printed as pattern_error_ratio, which
gates nothing. A case fails when any of its steps fails (its run, the skew rule, the slew along
the wire, the frozen definition's S or its playback), and a failed case is not played back. The
middle victim's rising cases run again at half the maximum step, and each stage and path delay
must agree within 0.5% or 0.2 ps, whichever is larger, as in the cell step check. ``bus`` exits
with status 2 when a case, a skew check, a time-step check or the SPEF check fails, printing one
FAILED line each, which section 15 of the report repeats. The long phases print a progress line
every 25 cases. ``bus --study`` scores all six candidates and plays back a uniform-S sweep in
place of the frozen definition alone. Each report (build/bus/NAME/report.txt) lists, per victim,
edge and pattern, the Boolean S beside the measured S of each neighbour (Elmore-weighted mean and
range), both delays, each switching neighbour's slew ratio along the wire with the "not skewed
along the wire" mark, the far-end slews and, for the glitch patterns, the peak at the receiver
pin.

The extracted values of the middle net are compared with hand sums before the first
simulation, and each ratio must lie in 0.8 to 1.25, which a factor of 2 always breaks. R is the
sheet resistance times length over width. The coupling hand sum is Magic's met2 sidewall line of
the extraction style used (50 aF/um over 0.14 um spacing plus 0.3 um offset). The ground hand sum
adds the area capacitance over the met1 lines, under the met3 lines and over the substrate
between, and the fringe of every edge facing the wire, each edge's tech-file value taken in the
share 2/pi atan(d/h) for the clear distance d to the next shape and the dielectric height h. It
leaves out the wire's ends, and its ratio sits near the low end of the bound (0.822 at 1000 um in
``BusHandSum.ExtractedBusAgreesAndFactorsOfTwoBreak``, 0.825 at 300 um in the golden report), so
it catches a factor of 2 and is no model of c_g. The values below are from ``make bus`` and
``make study`` on the sources of commit 88dbdab.

=======  =========  ==========  =========  ==========  ========  ==
length   R ohm      hand R ohm  c_c fF     hand c_c    c_g fF    N
=======  =========  ==========  =========  ==========  ========  ==
1000 um  892.86     892.86      113.636    113.636     58.27     8
1500 um  1339.29    1339.29     170.455    170.455     87.41     8
=======  =========  ==========  =========  ==========  ========  ==

N = 16 moved the far-end delay by 0.021% (1000 um) and 0.031% (1500 um). The stage and path
delays of the middle victim b2 at 1500 um are listed below as stage / path, from ``make study``
on the sources of commit 88dbdab; the coupled runs do not depend on the switch-factor definition.

=====  ===============  ===============  =================  ===============  =================
edge   quiet            in_phase         out_of_phase       in_phase_fast    out_of_phase_fast
=====  ===============  ===============  =================  ===============  =================
rise   693.95 / 899.93  329.83 / 468.00  1476.17 / 1686.82  443.62 / 533.38  1526.12 / 1734.47
fall   450.97 / 678.48  283.60 / 406.53  697.01 / 1020.47   296.87 / 401.73  887.93 / 1138.24
=====  ===============  ===============  =================  ===============  =================

All figures are in ps. Its quiet slews at the near and far end are 756.44 and 957.47 ps rising,
and 215.89 and 548.21 ps falling. By stage delay, out_of_phase_fast is the slowest pattern of
every victim and edge at every study length, in_phase the fastest up to 1500 um, and in_phase_fast
joins or replaces it for falling victims at 2200 and 3000 um (method document, section 3.2).

The glitch peaks at the receiver pin of b2 at 1500 um are +355.1 and -686.0 mV (glitch, held low
and held high) and +690.3 and -818.9 mV (glitch_fast), from the same run.

A study length takes two segment-count runs and 179 to 189 runs on two workers, about 7.3 to 8.0 s
a run with its share of eight model loads, because each playback carries six copies and the
sweep 19 (``make study``, the lengths side by side on eight cores). The CI stage runs 1500 um with
the frozen definition alone (section 9).

11. Not built
=============

The disable arcs of ebufn_2, power groups, the switch-factor solver and the decoupled SPEF, the
held-out lengths 850 and 2350 um, the decoupled glitch estimate, the ``check`` command, the planted faults of the bus, the bus's spec
rows, and the next release stand in signoff/pending, each with its reason.
``signoff run signoff/bus.toml`` ends SIGNOFF OPEN with every locked row of the bus pending.
