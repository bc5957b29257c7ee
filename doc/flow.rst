.. ---------------------------------------------------------------------------
.. flow.rst  band logic through the stock OpenROAD flow
.. ---------------------------------------------------------------------------

======================================
achtileclock logic layout flow
======================================

1. Design
=========

The band selection logic (achtileclock_logic, described in the register map
and band sequencer document) is placed and routed on ASAP7 by the kit's stock
OpenROAD flow scripts (ORFS, asap7 platform, RVT cells). ``flow/run.sh
FOLDER`` calls the flow's own Makefile with ``flow/config.mk`` and
``flow/constraint.sdc`` and writes every result, log and report below FOLDER.
Nothing is written into the flow's install. ``make flow`` runs it into
``build/flow``.

Synthesis maps the logic to 4,820 cells (593 um2), 519 of them flip-flops
(tree 698c42a). The trim and drift fields of the 13 band table entries
account for 260 of the flip-flops.
Every flip-flop is the kit's DFFASRHQNx1, whose unused set input takes a tie
cell of its own, so the routed block carries over 200 tie cells.

2. Flow settings
================

The settings that differ from the platform's are listed below.

==================================  ==================================  ==========================================
Variable                            Value                               Reason
==================================  ==================================  ==========================================
SYNTH_HDL_FRONTEND                  slang                               The RTL is SystemVerilog
CORNER                              WC                                  Synthesis maps to the slow library, since
                                                                        the platform defaults to the fast one
CORNERS                             slow fast                           Both corners are timed and repaired in
                                                                        one session after synthesis
SLOW_LIB_FILES                      $(WC_NLDM_LIB_FILES)                SS libraries at 0.63 V
FAST_LIB_FILES                      $(BC_NLDM_LIB_FILES)                FF libraries at 0.77 V
CORE_UTILIZATION                    40                                  Room for hold buffers and an easy route
CORE_MARGIN                         2                                   um between core and die edge
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT  1                                   A site beside each cell, see section 7
CELL_PAD_IN_SITES_DETAIL_PLACEMENT  1                                   The same when cells are legalised
HOLD_SLACK_MARGIN                   50                                  ps, see below
SETUP_SLACK_MARGIN                  50                                  ps, see below
MAKE_TRACKS                         flow/make_tracks.tcl                M4 and above on the 36 nm grid of M1 to
                                                                        M3, see section 7
FASTROUTE_TCL                       flow/fastroute.tcl                  M2 and M3 left mostly to pin access, see
                                                                        section 7
DETAILED_ROUTE_ARGS                 the flow's own and -no_pin_access   Detailed routing takes the access points
                                                                        that global routing stored
SKIP_REPORT_METRICS                 1                                   No figure comes from the metrics reports
POST_FINAL_REPORT_TCL               flow/corner_slack.tcl               Worst slack of each corner after routing
NUM_CORES                           1 under the sign-off, else nproc    Threads for OpenROAD, see section 7
                                    up to 2
==================================  ==================================  ==========================================

The platform assigns MAKE_TRACKS after the design's configuration is read,
so ``flow/config.mk`` sets it with an override.

The platform sets BC_TEMPERATURE to 25C, but no flow script reads it. The
FF Liberty files are characterised at 0 C, which is the fast corner's
temperature, and the SS files at 100 C.

The flow repairs setup and hold to 50 ps rather than to zero, because the
flow's own timing of a routed block can differ from an independent timing
of the same layout by some tens of ps. The stock final report gives the worst
slack over all corners only, so ``flow/corner_slack.tcl`` writes the worst
setup and hold slack of each corner, in the library's time unit, to
``6_corner_slack.rpt`` after the stock final report.

The clock tree's repair is left in place. Every port budget in the
constraints counts from the clock port, not from the mean arrival at the
registers, so the constraints need not be read again once the tree is built.
The metrics reports that each step would write are skipped, since the judged
figures come from the final SDC, the route log and the corner report.

3. Constraints
==============

3.1 Clocks and derate
---------------------

All times are in ps and loads in fF, the units of the ASAP7 libraries. The
clocks are listed below.

=====  ======  ==========  ====================================================
Clock  Port    Period      Source
=====  ======  ==========  ====================================================
clk    clk     4000 ps     250 MHz reference
fb     fb      1250 ps     Divider output, covering the fastest band at N = 12
=====  ======  ==========  ====================================================

A derate of 0.95 early and 1.05 late is set on cell and net delays at both
corners. Inputs other than the clocks are driven by a BUFx2 and every output
carries 4 fF.

3.2 fb and its synchroniser
---------------------------

fb clocks the toggle flip-flop lock_detector.toggle. The toggle is sampled
on the falling edge of clk by lock_detector.toggle_meta, the synchroniser's
first stage, and then by lock_detector.toggle_sync. The crossing is
constrained on the first stage's D pin by a maximum delay of 1000 ps that
ignores clock latency, and its hold check is removed. The synchronised reset
clears the toggle flip-flop, so the paths from clk to fb get the same bound
and no hold check. An asynchronous clock group is not used, because it would
drop the bound on the crossing's wire as well. Any other path between the two
clocks would be timed as synchronous and show in the reports.

3.3 Reset and comparator
------------------------

rst_n is asserted asynchronously and released through reset_pipe. It has a
maximum delay of 1000 ps to its flip-flops and no removal check. above and
below come from the window comparator's latch, which is clocked on the
falling edge of clk, so their input delays count from that edge. The port
delays are listed below.

=======================  ===========  =======  ======  ===============================
Ports                    Edge of clk  Max      Min     Budget
=======================  ===========  =======  ======  ===============================
psel penable pwrite      rise         1200     0       30 % of the period for the
paddr pwdata                                           bridge and the tile's wire
prdata pready pslverr    rise         1200     0       30 % of the period back
above below              fall         500      20      Comparator latch and kit buffer
band code n div_rst      rise         2000     0       Settle within half a period
preset lock
pfd_rst                  rise         1000     0       Launched on the falling edge,
                                                       1000 ps ahead of the next ref
rst_n                    rise         0        0       Bounded by a 1000 ps max delay
=======================  ===========  =======  ======  ===============================

The APB read path from paddr to prdata is combinational, so it keeps 1600 ps
of the period. A first run with 1600 ps on each side left it 800 ps and gave
90 ps of setup slack at slow, and the budgets were then set to 30 % each,
which is ample for a bus within one tile. The minimum input delay of 0 stands
for a bridge flip-flop at the clock source with no clock-to-output delay.

4. Bench
========

The flow bench (``benches/flow.py``, bench flow in the sign-off
configuration) runs ``flow/run.sh`` in its run folder and reads its figures
from the flow's outputs. Each of them is listed below. A missing output, an
unparsed line or a failed flow fails the bench.

=====================  ======================================================
Figure                 Source
=====================  ======================================================
derate_pct             Least of late - 1 and 1 - early over every derate in
                       the final SDC that the flow writes (6_final.sdc)
setup_slack_slow_ns    Worst setup slack at slow after routing, from
                       6_corner_slack.rpt
hold_slack_slow_ns     Worst hold slack at slow, as above
setup_slack_fast_ns    Worst setup slack at fast, as above
hold_slack_fast_ns     Worst hold slack at fast, as above
route_violations       Last violation count of detailed routing, from its
                       log (5_2_route.log), which must reach the routing's end
=====================  ======================================================

The routed slack is timed on parasitics that OpenRCX extracts from the routed
layout with the platform's one set of rules, so every slack comes from the
extracted layout.

5. Results
==========

The results below come from ``signoff sim signoff/achtileclock.toml flow
--out /tmp/flow/bench1`` at tree 1b9ed76 with NUM_CORES=2 (run folder
``/tmp/flow/bench1/spec/flow/typical``), beside other work on an 8-core
machine.

=========================  ==============  ===========
Figure                     Value           Limit
=========================  ==============  ===========
derate_pct                 5.0 %           at least 5
setup_slack_slow_ns        0.690 ns        at least 0
hold_slack_slow_ns         0.105 ns        at least 0
setup_slack_fast_ns        0.857 ns        at least 0
hold_slack_fast_ns         0.047 ns        at least 0
route_violations           0               at most 0
Instances (without fill)   2341
Cell area                  255.6 um2
Core area                  555.6 um2
Utilisation                46.0 %
Wall time of the flow      352 s
CPU time of the bench      455 s
=========================  ==============  ===========

Detailed routing took 222 CPU s of the total in four passes. The least
margin is the fast corner's hold slack, which ends about 3 ps below the
flow's 50 ps repair target after routing. Section 7 gives the run time and
the runs that led to these settings.

.. figure:: routed_logic.png

   The routed logic from the final GDS of the flow bench at tree ddd07f1
   (extracted layout), drawn by ``doc/plots/routed_logic.py``, before the
   settings of section 7. Cells are grey and the routing layers M2 to M6 are
   coloured.

6. Fault
========

The flow fault (``tests/faults/flow_no_derate.patch``) leaves the derate out
of the constraints. The flow bench reads the derate of the constraints
before it starts the flow, and with none it prints a derate_pct of 0 and
stops without routing, so the specification's flow_derate row fails within
seconds. Routed, the same fault gave the figures below, from ``signoff
sim`` of the flow bench on a copy of tree 1b9ed76 with the patch applied,
with NUM_CORES=2 (folder ``/tmp/flow/fault1``), before the bench read the
constraints first.

=======================  ==========  ===========  ==========
Figure                   Value       Limit        Row
=======================  ==========  ===========  ==========
derate_pct               0 %         at least 5   missed
setup_slack_slow_ns      0.707 ns    at least 0   met
hold_slack_slow_ns       0.108 ns    at least 0   met
setup_slack_fast_ns      0.865 ns    at least 0   met
hold_slack_fast_ns       0.047 ns    at least 0   met
route_violations         0           at most 0    met
=======================  ==========  ===========  ==========

Without the derate every slack still holds, so only the derate row catches
this slip. The run took 355 s of flow wall time and 480 CPU s (the bench's
own count), 258 of them in detailed routing.

7. Run time
===========

The architecture's verification budget for the flow bench is 10 CPU minutes.
With the platform's tracks and global routing capacity the flow took 806 to
1048 CPU s on 2 threads at tree 9d7a3e4, depending on the machine's load,
and detailed routing took two thirds of it at every utilisation tried. With
the settings of section 7.2 the bench takes 455 CPU s on 2 threads at tree
1b9ed76 (section 5), 222 of them in detailed routing.

7.1 Cause
---------

Detailed routing works in windows of 7 by 7 global routing cells, which are
4 um square here, so the block has 49 of them. Its first three passes rip up
and reroute every net of every window that holds a violation, and the later
passes work on the violations only. Three things made it slow.

The router lays its maze in a window on the tracks of every layer. The
platform puts M1 to M3 on a 36 nm grid at an offset of 9 nm, but M4 and M5 on
48 nm, M6 and M7 on 64 nm and M8 and M9 on 80 nm pitches whose tracks never
fall on that grid, so the maze had more than twice the lines it needs in each
direction. Moving the upper tracks onto the grid about halved the time of
detailed routing (443 and 233 CPU s in runs A16 and A19 below).

Global routing put most of its wire on M2 and M3, where the cells' pins are
reached, and the first pass left about 500 violations, most of them
end-of-line keep-outs on M2. After the first pass of run A15 (329
violations, listed by a separate run of that pass alone) they lay in 42 of
the 49 windows, and 66 of the 147 end-of-line violations on M2 were at the
A1, B and C pins of OA211x2, three short M1 pins 54 nm apart. AO221x1 and
the flip-flops follow. The DFFASRHQNx1 covers six of the seven M2 tracks
across its 1.4 um with its own shapes. Since nearly every window held a
violation, the second pass cost as much as the first.

Pin access was computed twice, once in global and once in detailed routing,
each about 58 CPU s on 2 threads, most of it spent on groups of abutting
cells.

A higher utilisation (55 %), one tie cell shared by all its loads, OA211x2
kept out of synthesis and routing up to M5 only left the first pass with 537
to 659 violations, and detailed routing took 643 to 690 CPU s in them
against 502 s for run A7 beside them (runs A3 to A6).
ROUTING_LAYER_ADJUSTMENT is not read on this platform, since the platform
gives its own FASTROUTE_TCL, so the earlier run with 0.7 (section 7.4)
routed with the platform's 0.25.

7.2 Settings
------------

The settings below cut the flow's time. None of them changes the RTL, the
constraints, the corners or the repair margins.

===================  ==========================================================
Setting              Effect
===================  ==========================================================
MAKE_TRACKS          M4 to M7 on a 72 nm pitch and M8 to Pad on 108 nm, all on
                     the 36 nm grid. Detailed routing takes about half the
                     time. M4 and M5 keep two thirds of their tracks, M6 and
                     M7 eight ninths.
FASTROUTE_TCL        Global routing takes 70 % of the capacity of M2 and 50 %
                     of M3 away (the platform takes 25 % of every layer), so
                     more wire goes to M4 and M5. The first pass leaves 331
                     violations instead of 501.
CELL_PAD_IN_SITES_*  A site of space beside every cell parts the groups of
                     abutting cells, and pin access takes 25 CPU s instead of
                     64 on one thread.
DETAILED_ROUTE_ARGS  The flow's own arguments with -no_pin_access, so detailed
                     routing takes the access points that global routing
                     stored. The route came out the same to the via (run A10).
SKIP_REPORT_METRICS  The metrics reports of every step are skipped, about 4 s
                     in the final report alone.
===================  ==========================================================

With the new tracks the relieved global route and the padding still pay: run
A20, with the platform's global routing capacity, took 321 CPU s in detailed
routing, and run A21, without the padding, 313, against 233 for run A19 at
the same time.

Against the committed flow at 9d7a3e4 the routed slack moved by -6.2 ps of
the 697 ps setup margin at slow, -0.2 ps of the 105 ps hold margin at slow,
-2.0 ps of the 859 ps setup margin at fast and +2.0 ps of the 44.5 ps hold
margin at fast. The derate and the violation count did not move.

The CPU time also depends on the thread count. The same flow at e757b5f took
793 CPU s on 2 threads and 685 s on one (runs A15 and A16), with the same
route. Under the sign-off the flow now routes on one thread, since the
fault no longer routes at the end of a sign-off run and every core is busy
with a bench of its own (design notes, section 9.9).

7.3 Scaling
-----------

The tracks are a property of the platform and hold for any size of logic.
Global routing now uses 44 % of what it is given of M2, 32 % of M3, 19 % of
M4 and under 7 % above, with no overflow, so logic several times larger
still fits before an overflow in the global routing report calls for more
of M2 and M3 or more of M4 and M5. The padding adds about a quarter to the
width of an average cell, and CORE_UTILIZATION sets the core from the cells,
so the die grows with the logic and the padding keeps its share. Above about
50 % utilisation the placement density would need checking.

Detailed routing takes the access points that global routing computed before
its own repair. Here that repair changed no cell, so the stored points are
those that detailed routing would compute. If a larger logic makes the
repair add or move cells, a pin without access shows as a violation or an
unrouted net, and either fails the bench.

The time of detailed routing grows with the number of windows and with the
violations that its first pass leaves in them.

7.4 Records
-----------

The runs below tried settings against the cost. Each ran ``flow/run.sh``
from a clean checkout of the tree named (the flow bench under ``signoff sim``
for A23 and A24), with the variables shown given on the make command line,
on 1 or 2 threads beside other work on the 8-core machine, whose load ran
from 6 to 13. CPU times are therefore comparable only between runs made at
about the same time. A1 ran on a nearly idle machine, and these groups ran
together or one after the other: A15 and A2, A3 to A10, A11 to A14, A16 and
A17, A18 to A21, and A22 to A24. "M2 and M3 adjusted by" names a
FASTROUTE_TCL like ``flow/fastroute.tcl`` with those two adjustments and
0.25 above. CPU s is user and system time by ``/usr/bin/time`` (for A23 and
A24 the bench's own count), and route s the detailed route's own CPU time
from its log. Violations are those left after each pass of detailed
routing.

===  =======  =========================================  =======  ======  =====  =======  ==================
Run  Tree     Setting                                    Threads  Wall s  CPU s  Route s  Violations by pass
===  =======  =========================================  =======  ======  =====  =======  ==================
A1   9d7a3e4  as committed                               2        543     806    543      501/55/22/0
A2   9d7a3e4  as committed                               2        672     1048   699      501/55/22/0
A3   9d7a3e4  CORE_UTILIZATION=55, PLACE_DENSITY=0.65    1        1143    934    643      544/59/28/0
A4   9d7a3e4  OA211x2* added to DONT_USE_CELLS           1        1136    956    651      567/54/35/0
A5   9d7a3e4  SKIP_REPAIR_TIE_FANOUT=1                   1        1028    936    644      659/34/38/0
A6   9d7a3e4  MAX_ROUTING_LAYER=M5                       1        1296    1004   690      537/62/14/0
A7   9d7a3e4  M2 and M3 adjusted by 0.7 and 0.5          1        876     774    502      331/27/14/0
A8   9d7a3e4  M2 and M3 adjusted by 0.9 and 0.6          1        1099    809    478      318/23/9/4/0
A9   9d7a3e4  A7 with a site of padding                  1        797     732    478      329/39/5/0
A10  9d7a3e4  A7's detailed route again, -no_pin_access  1        540     487    487      331/27/14/0
A11  9d7a3e4  A9, -no_pin_access, SKIP_REPORT_METRICS=1  1        659     619    389      329/39/5/0
A12  9d7a3e4  A11 with two sites of padding              1        675     635    405      383/25/11/0
A13  9d7a3e4  A11, M2 and M3 adjusted by 0.8 and 0.7     1        748     710    456      363/25/10/0
A14  9d7a3e4  A11, global placement neither timing-      1        793     759    503      434/24/13/0
              nor routability-driven
A15  e757b5f  as committed (A11)                         2        538     793    514      329/39/5/0
A16  e757b5f  as committed                               1        718     685    443      329/39/5/0
A17  e757b5f  OA211x2* added to DONT_USE_CELLS           1        678     656    410      291/49/20/0
A18  e757b5f  M4 to M7 on the 36 nm grid                 1        551     496    277      416/25/6/0
A19  e757b5f  M4 to Pad on the 36 nm grid                1        518     454    233      411/29/2/0
A20  e757b5f  A19 with the platform's FASTROUTE_TCL      1        601     560    321      531/60/22/0
A21  e757b5f  A19 without padding                        1        651     611    313      342/40/9/0
A22  1b9ed76  as committed (A19)                         2        354     493    255      411/29/2/0
A23  1b9ed76  as committed, flow bench                   2        352     455    222      411/29/2/0
A24  1b9ed76  fault patch applied, flow bench            2        355     480    258      399/21/17/0
===  =======  =========================================  =======  ======  =====  =======  ==================

A10 repeated only the detailed route of A7, from its global route, so its
times are those of that step and its figures are A7's. Its route matched
A7's in wire length (6225 um) and via count (18067).

The routed figures of each run are listed below. Slack is in ns.

===  ======  ==========  =========  ==========  =========  ==========
Run  Derate  Setup slow  Hold slow  Setup fast  Hold fast  Violations
===  ======  ==========  =========  ==========  =========  ==========
A1   5.0 %   0.6966      0.1048     0.8591      0.0445     0
A2   5.0 %   0.6966      0.1048     0.8591      0.0445     0
A3   5.0 %   0.6610      0.1055     0.8457      0.0482     0
A4   5.0 %   0.7008      0.1048     0.8608      0.0472     0
A5   5.0 %   0.7020      0.1049     0.8615      0.0483     0
A6   5.0 %   0.6988      0.1048     0.8609      0.0449     0
A7   5.0 %   0.6954      0.1045     0.8583      0.0442     0
A8   5.0 %   0.6960      0.1052     0.8588      0.0430     0
A9   5.0 %   0.6923      0.1063     0.8575      0.0470     0
A10  5.0 %   0.6954      0.1045     0.8583      0.0442     0
A11  5.0 %   0.6923      0.1063     0.8575      0.0470     0
A12  5.0 %   0.6894      0.1056     0.8564      0.0476     0
A13  5.0 %   0.6926      0.1051     0.8578      0.0455     0
A14  5.0 %   0.6924      0.1055     0.8563      0.0479     0
A15  5.0 %   0.6923      0.1063     0.8575      0.0470     0
A16  5.0 %   0.6923      0.1063     0.8575      0.0470     0
A17  5.0 %   0.6998      0.1040     0.8612      0.0472     0
A18  5.0 %   0.6903      0.1045     0.8570      0.0463     0
A19  5.0 %   0.6904      0.1046     0.8571      0.0465     0
A20  5.0 %   0.6909      0.1051     0.8568      0.0479     0
A21  5.0 %   0.6953      0.1059     0.8593      0.0479     0
A22  5.0 %   0.6904      0.1046     0.8571      0.0465     0
A23  5.0 %   0.6904      0.1046     0.8571      0.0465     0
A24  0.0 %   0.7067      0.1075     0.8650      0.0474     0
===  ======  ==========  =========  ==========  =========  ==========

Earlier runs of the flow files of 2d1c306 at tree ddd07f1, four at a time on
the 8-core machine except the last, are listed below. ROUTING_LAYER_ADJUSTMENT
had no effect in them (section 7.1).

=========================================  ========  =========  ========  ==========================
Variables                                  Wall s    CPU s      Route s   Routed figures
=========================================  ========  =========  ========  ==========================
as committed at 2d1c306 (2 threads)        829       1308       490       as in A1
CORE_UTILIZATION = 25                      1007      1669       687       slack within 6 ps, 0 DRVs
CORE_UTILIZATION = 30,                     837       1348       500       slack within 6 ps, 0 DRVs
ROUTING_LAYER_ADJUSTMENT = 0.7
NUM_CORES = 4                              654       1398       348       identical
NUM_CORES = 8, alone on the machine        515       1388       239       identical
NUM_CORES = 8, in CI at 79955b9            969       1500       325       identical
=========================================  ========  =========  ========  ==========================

8. Not run
==========

The flow's ``make lvs`` fails as installed, so the routed logic has no LVS
and no LVS figure is claimed. The flow's own DRC deck (``make drc``) was not
run, and route_violations counts only what detailed routing reports. The
slack is the flow's own timing, and no independent timing of the layout was
run.
