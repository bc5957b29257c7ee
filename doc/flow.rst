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

Synthesis maps the logic to 1,771 cells (225 um2), 218 of them flip-flops.
Every flip-flop is the kit's DFFASRHQNx1, whose unused set input takes a tie
cell of its own, so the routed block carries over 200 tie cells.

2. Flow settings
================

The settings that differ from the platform's are listed below.

======================  ==================================  ============================================
Variable                Value                               Reason
======================  ==================================  ============================================
SYNTH_HDL_FRONTEND      slang                               The RTL is SystemVerilog
CORNER                  WC                                  Synthesis maps to the slow library, since the
                                                            platform defaults to the fast one
CORNERS                 slow fast                           Both corners are timed and repaired in one
                                                            session after synthesis
SLOW_LIB_FILES          $(WC_NLDM_LIB_FILES)                SS libraries at 0.63 V
FAST_LIB_FILES          $(BC_NLDM_LIB_FILES)                FF libraries at 0.77 V
CORE_UTILIZATION        40                                  Room for hold buffers and an easy route
CORE_MARGIN             2                                   um between core and die edge
HOLD_SLACK_MARGIN       50                                  ps, see below
SETUP_SLACK_MARGIN      50                                  ps, see below
POST_FINAL_REPORT_TCL   flow/corner_slack.tcl               Worst slack of each corner after routing
NUM_CORES               nproc                               Threads for OpenROAD, see section 7
======================  ==================================  ============================================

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
No clock gate is used (the platform does not use its ICG cells), and no input
gates a clock, so the metrics reports are kept.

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
--out build/flow-bench``, run in a clean clone at tree ddd07f1 (run folder
``build/flow-bench/spec/flow/typical``). The flow ran with 2 threads beside
other runs on an 8-core machine.

=========================  ==============  ===========
Figure                     Value           Limit
=========================  ==============  ===========
derate_pct                 5.0 %           at least 5
setup_slack_slow_ns        0.697 ns        at least 0
hold_slack_slow_ns         0.105 ns        at least 0
setup_slack_fast_ns        0.859 ns        at least 0
hold_slack_fast_ns         0.045 ns        at least 0
route_violations           0               at most 0
Instances (without fill)   2325
Cell area                  254.3 um2
Core area                  555.6 um2
Utilisation                45.8 %
Wall time of the flow      829 s
CPU time of the bench      1308 s
=========================  ==============  ===========

The CI run at tree 79955b9 (``bash .ci/run`` on a fresh clone, folder
``build/signoff/achtileclock/spec/flow/typical``) gave the same six figures
in 969 s of flow wall time and 1500 CPU s, with the flow on 8 threads beside
the loop benches. An earlier run of the same flow files (tree 2bb13df-dirty,
folder ``/tmp/flowrun``) gave the same six figures in 722 s of flow wall time and
1146 CPU s. Detailed routing takes 420 to 490 s of the total. The bench is
over the architecture's 10-minute budget for it, and its configured limit is
25 minutes. The least margin is the fast corner's hold slack, which ends about
5 ps below the flow's 50 ps repair target after routing.

.. figure:: routed_logic.png

   The routed logic from the final GDS of the run above (extracted layout),
   drawn by ``doc/plots/routed_logic.py``. Cells are grey and the routing
   layers M2 to M6 are coloured.

6. Fault
========

The flow fault (``tests/faults/flow_no_derate.patch``) leaves the derate out
of the constraints. The flow then times both corners with no on-chip
variation and its final SDC holds no derate, so derate_pct is 0 and the
specification's flow_derate row fails. The flow bench was run by ``signoff
sim`` on a copy of the tree at 2d1c306 with the patch applied (folder
``/tmp/flowfault``), and its figures are listed below.

=======================  ==========  ===========  ==========
Figure                   Value       Limit        Row
=======================  ==========  ===========  ==========
derate_pct               0 %         at least 5   missed
setup_slack_slow_ns      0.711 ns    at least 0   met
hold_slack_slow_ns       0.107 ns    at least 0   met
setup_slack_fast_ns      0.866 ns    at least 0   met
hold_slack_fast_ns       0.047 ns    at least 0   met
route_violations         0           at most 0    met
=======================  ==========  ===========  ==========

Without the derate every slack still holds, so only the derate row catches
this slip. The run took 912 s of flow wall time and 1401 CPU s. In the CI
run at 79955b9 the fault gave the same figures in 737 s of flow wall time
and 1521 CPU s, and the sign-off reported it as caught by flow_derate.

7. Run time
===========

Detailed routing takes most of the flow's CPU time, and the same routed
figures come out at every thread count. The architecture's verification
budget for the flow bench is 10 CPU minutes. The runs below tried to bring
the bench towards it. Each ran ``flow/run.sh`` with the variables shown, at
tree ddd07f1 with the flow files of 2d1c306, four at a time on the 8-core
machine except the last.

=========================================  ========  =========  ========  ==========================
Variables                                  Wall s    CPU s      Route s   Routed figures
=========================================  ========  =========  ========  ==========================
as committed at 2d1c306 (2 threads)        829       1308       490       as in section 5
CORE_UTILIZATION = 25                      1007      1669       687       slack within 6 ps, 0 DRVs
CORE_UTILIZATION = 30,                     837       1348       500       slack within 6 ps, 0 DRVs
ROUTING_LAYER_ADJUSTMENT = 0.7
NUM_CORES = 4                              654       1398       348       identical
NUM_CORES = 8, alone on the machine        515       1388       239       identical
NUM_CORES = 8, in CI at 79955b9            969       1500       325       identical
=========================================  ========  =========  ========  ==========================

A lower utilisation or a wider spread of the global routes leaves the
detailed router 457 and 576 violations after its first pass, against 501 at
40 %, and costs as much CPU or more. The other 18 steps of the flow take
about 4 to 5 CPU minutes together, and even those with nothing to do for
this block (macro placement, for example) take about 8 s each. The bench
therefore needs about 23 CPU minutes with the stock flow, over its
10-minute budget, and the flow now takes a thread a core, which brings its
wall time to 8.6 minutes on an idle machine.

8. Not run
==========

The flow's ``make lvs`` fails as installed, so the routed logic has no LVS
and no LVS figure is claimed. The flow's own DRC deck (``make drc``) was not
run, and route_violations counts only what detailed routing reports. The
slack is the flow's own timing, and no independent timing of the layout was
run.
