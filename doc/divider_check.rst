.. ---------------------------------------------------------------------------
.. divider_check.rst  divider release and division on transistors
.. ---------------------------------------------------------------------------

======================================
achtileclock divider release check
======================================

1. Design
=========

The divider is a chain of four TSPC 2/3 cells with range extension, so it
divides by N = 12 to 24 with n4..n0 = N. fb is retimed on the input clock.
In reset every cell clock is held low, each cell's out takes its own ratio
bit, the last cell's q2 takes the inverse of n3, and every other state bit is
0. This is the state of the chain just after an output edge, so the Nth
rising input edge after the release launches the first fb edge, and every Nth
edge after it launches the next. In a locked loop the release follows a
reference edge, and the first fb edge then meets the next reference edge.

The reset state is listed below. It was found with a cycle model of the
cells, in which no reset state works for every N unless each cell's out
follows its own ratio bit.

======  ==========  ==========  ==========  ==========
Cell    out         q2          modout      Clock
======  ==========  ==========  ==========  ==========
0       n0          0           0           in, gated
1       n1          0           0           o0, gated
2       n2          0           0           o1, gated
3       n3          not n3      0           o2, gated
======  ==========  ==========  ==========  ==========

A cell whose out resets high would clock the next cell at the release, so
every cell clock passes a gate. Each gate's enable is set while rst and its
clock are both low, and cleared by rst at once. The first pulse that a gate
passes is therefore the first whole one after the release.

Each cell's storage nodes are dynamic, and the slowest cells hold them for
the longest phases, up to 1.5 ns with the clock high and 2.9 ns with it low
in the last cell. Three measures keep every node at its level through them
at fast devices and 125 C, where leakage is highest:

* The first-stage pull-down stack of the out flop runs from a through the
  devices gated by p, modin and q2 to vss. p is a fixed ratio bit, and q2
  empties the stack each time it rises, so no inner node of the stack can
  share its charge onto a while a floats low.
* out and q2b each have an nmos keeper for their low level, beside the
  clocked nmos of their stage and gated by the node's inverse. Like that
  nmos it conducts only while the second-stage node is high.
* en0 has a weak pmos keeper gated by clkb, which restores it after the kit
  NAND couples its falling output into it at each rising edge of the input
  clock. The keeper is off whenever en0 is low, so rst still clears the
  enable and the keeper never sets it.

2. Check
========

``benches/divider.py FOLDER --corner CORNER`` runs the transistor divider at
one corner, once for each N from 12 to 24, two runs at a time
(``--workers 1`` runs them one after another). Each N is clocked at
N x 250 MHz, the rate that it runs from in a locked loop, so N = 12 runs from
3.0 GHz and N = 24 from 6.0 GHz. The TSPC nodes then float as long as they
do in use, which is twice as long at N = 12 as at 6 GHz. A pulse source with
15 ps edges drives the divider through 1 kOhm, in place of the ring's 3-fin
output stage. div_rst comes through the top level's logic buffer. fb is
loaded by the PFD's three fb input devices. The release is placed 0.2 of a
clock period after a rising source edge for even N (clock high) and 0.6 for
odd N (clock low). Every run starts from initial conditions with rst high,
because ngspice finds no operating point at -40 C. The kit cells (the reset
buffer and the divider's own inverters and NAND gates) come from the kit's
extracted netlist. With the schematic netlist instead, N = 23 stopped at the
fast corner with "timestep too small" on clk.

A setting passes when the first fb rising edge follows the Nth clk rising
edge after the release and each of the three output periods after it holds
N clk rising edges. The first edge shows the reset state and the release,
and the three periods show division by N once the slower cells have run
through their longest phases. A run starts two clock periods before the
release and stops half a clock period after the source edge that launches
the fourth fb edge. Run by hand, the bench exits non-zero on any miss. The
delay is measured from the clk edge that completes a division to the fb
edge.

The step bound is 2.5 ps at every N. Nearly every step sits at the bound,
so the cost of a run follows its length in time, and 4N clock periods at
N x 250 MHz last 16 ns at every N.

``make test`` runs the check at typical. The sign-off runs the same bench
with fast devices at 125 C at 0.665 and 0.735 V (row divider_fast_hot,
settings_missed at most 0), where it takes its corner from the sign-off and
prints the misses as the row's figure. ``--clock GHZ`` clocks every N at one
rate, and ``DIVIDER_HOLD=1`` in the environment adds the hold run of
section 4.

3. Results
==========

Every setting passes at every corner, at the four crossings of the
crossings record and with fast devices at 125 C at both ends of the supply.
The runs below come from the schematic at tree d0a931d, in a clean clone,
with each N at its own rate. The corner and crossing runs were
``benches/divider.py DIR --corner NAME --workers 1``, and the two runs at
125 C were the sign-off's divider bench under ``signoff sim`` with
``--corner fast --at temp=125 --at vdd=V``. Each setting's first fb edge
came on the Nth clk rising edge after the release, and each of the three
output periods after it held N clk rising edges, at every N from 12 to 24
(3.0 to 6.0 GHz), in every run listed below. The delay runs from the clk
edge that completes a division to the fb edge, and the CPU time is that of
the 13 runs, one at a time beside other simulations.

======================  ========  ==========  =======
Run                     Settings  Delay (ps)  CPU (s)
                        passed
======================  ========  ==========  =======
typical                 13 of 13  26.0-26.4   327.1
slow                    13 of 13  32.9-33.3   330.4
fast                    13 of 13  21.0-21.3   327.0
slow_cold               13 of 13  30.3-30.7   339.8
fast_hot                13 of 13  25.5-25.9   338.2
slow_passives           13 of 13  32.9-33.4   340.1
fast_passives           13 of 13  21.0-21.3   337.6
fast, 0.665 V, 125 C    13 of 13  25.5-25.9   330.1
fast, 0.735 V, 125 C    13 of 13  23.2-23.5   328.7
======================  ========  ==========  =======

The same sign-off bench on the cells before their repair (tree cf5a861)
missed 8 settings at 0.665 V and 10 at 0.735 V, all in the second or a
later output period (design notes, section 2.10).

The divider was also clocked at the top of each corner's ring range, every
N from one clock with ``--clock``, and missed no setting: 7.4 GHz at
typical, 6.6 GHz at slow, 8.3 GHz at fast and 9.5 GHz with fast devices at
0.735 V and 125 C (the last under ``signoff sim`` with
``DIVIDER_CLOCK_GHZ=9.5``, same tree).

4. Hold of the storage nodes
============================

The hold run (``make divider_hold``, the bench with ``DIVIDER_HOLD=1``)
saves every storage node of the four cells, the four enables and the
retiming flop, and judges each through every clock phase in which it
floats, at the levels it holds there. The window of a phase opens 60 ps
after its clock edge, once the node has made its own edge with fast
devices, and closes 5 ps before the next edge. A node's departure is its
furthest distance from the rail that it holds. At slower devices the
nodes that fall on purpose during a phase are still falling when the window
opens, so the run is meant for fast devices.

The worst departures at 125 C with fast devices (tree d0a931d, schematic)
are listed below in mV.

===========================================  =========  =========
Node                                         0.665 V    0.735 V
===========================================  =========  =========
q2b of cell 3, high, 1.92 ns clock low       54.5       56.1
out of cell 3, high, 1.92 ns clock low       52.1       54.5
h of cell 3, low, 1.53 ns clock high         47.3       50.6
first-stage nodes a, d, g, low, clock high   10.2       10.8
en0, high, clock high                        9.7        10.3
en1 to en3, high, clock high                 5.7        6.0
===========================================  =========  =========

Every storage node stays within 57 mV of its rail. The cells before their
repair left a low first-stage node up to 164 mV above vss and a high
second-stage node up to 344 mV under vdd (tree 25bd2ed on branch
wk-div-old, design notes, section 2.10).

5. Step bound
=============

A step bound that follows the clock period (0.015 of it, 2.5 ps at 6 GHz)
does not run. At 5 ps N = 12 stopped at typical with "timestep too small"
on clk, and with the bound capped at 4 ps N = 14 to 20 stopped the same way
at fast (design notes, section 2.9). The bound therefore stays at 2.5 ps,
the bound of the transistor runs of the whole loop.

6. Release timing
=================

The gate's enable sets about 15 ps after rst falls at the slow corner. A
release closer than that to a rising input edge counts from the following
edge, so the first fb edge then comes one input period later. An enable that
sets early in such a window would stop part way and pass a runt clock, so the
enables carry no hold capacitor.
