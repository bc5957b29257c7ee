.. ---------------------------------------------------------------------------
.. preset_settings.rst  preset release at N = 12, 16 and 24
.. ---------------------------------------------------------------------------

========================================
achtileclock preset release by setting
========================================

1. Bench
========

The preset-release bench runs the bias, PFD, pump, loop filter, window
comparator and divider on transistors at the typical corner, with the logic
in Icarus co-simulation. The logic writes the setting with warm clear, so a
whole preset runs, and then releases the divider on a reference edge and the
PFD half a reference period later. vc1 and vctrl start 150 mV above vmid. No
oscillator is present. A pulse source at N times the 250 MHz reference drives
the divider through two inverters sized as the ring's output stage, with a
rising edge 23.3 ps ahead of every reference edge, where a locked loop holds
the clock. The logic's outputs reach the blocks through kit buffers, and
every kit cell comes from the kit's schematic netlist. The figures come from
the schematic.

The logic writes its registers on seven reference edges after its reset, the
first six at a 0.5 ns period, as in the loop bench's transistor run, and the
write edge at 3.75 ns. The reference then runs at 250 MHz, the preset lasts
four reference cycles, and the divider is released on the edge at 19.75 ns.
The run ends 15 ns after the release, with a 2.5 ps maximum step, and the
third sample falls near 12 ns after the release at every setting. The bench
is run for one setting as ``python3 benches/preset.py FOLDER N``. N is 24
when it is left out, which is the run of ``make test``.

2. Limits
=========

The first pump pulse after the PFD release must be shorter than 300 ps, and
the window comparator must find vc1 in band at each of the first three
reference samples after the preset.

3. Results
==========

All three settings meet the limits. The results are listed below. Each run
holds every block on its schematic, and its folder keeps the deck, the log
and the project's version. The runs were
``python3 benches/preset.py build/preset-N N`` in a clean clone of tree
d0a931d, beside other simulations on a shared machine.

=====================  ================  ================  ================
Figure                 N = 12            N = 16            N = 24
=====================  ================  ================  ================
Clock                  3.0 GHz           4.0 GHz           6.0 GHz
Divider release        19.790 ns         19.790 ns         19.790 ns
PFD release            21.784 ns         21.784 ns         21.784 ns
First pump pulse       69.7 ps           69.7 ps           69.9 ps
Samples in band        3 of 3            3 of 3            3 of 3
ngspice CPU            103 s             109 s             114 s
=====================  ================  ================  ================

The first pulse is within 0.2 ps at every setting. The divider's first
output follows the Nth clock edge after its release at every N, and the
clock leads each reference edge by the same 23.3 ps, so fb meets ref with
the same offset.

4. Run time
===========

The deck holds 577 BSIM-CMG devices: the divider (249), the pump (98), the
bias (88), the window comparator (40), the PFD (36), the loop filter (6), the
clock driver (4) and 14 kit buffers (56). Most steps (89 % at N = 24) are
the 2.5 ps maximum, so a run takes about 25,000 steps, and its cost is set
by the solver's iterations a step.

Runs with the kit's extracted netlist took about 2400 s (2418 s at N = 12
and 2311 s at N = 16, 68 ns each). That netlist gives every kit cell a few
dozen nodes joined by sub-ohm resistors and sub-aF capacitors, and their
noise from step to step held the solver at about six iterations a step. The
table below compares the two netlists in the same deck cut to 3 ns, at
N = 24 and typical (trial folders /tmp/mt/ext and /tmp/mt/sch, not kept).

=====================  ================  ================
Kit netlist            Extracted         Schematic
=====================  ================  ================
Accepted steps         1331              1228
Rejected steps         45                0
Iterations a step      6.1               2.3
ngspice CPU            73 s              22 s
=====================  ================  ================

A maximum step of 5 ps or 10 ps stopped the run with "timestep too small"
(at 48 ns and at 0.19 ns), so the step is kept at 2.5 ps. The run first
ended at 60 ns instead of 68 ns, 3 ns after the last sample. Since every
step is at most 2.5 ps, the 28 ns that the register writes took at the
250 MHz reference cost as much as the release itself; writing them at a
0.5 ns period brings the run to 34.75 ns.
