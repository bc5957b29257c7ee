.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

===================================
achtileclock design failure notes
===================================

1. Oscillator
=============

1.1 Ring supply far off at first sizing
---------------------------------------

The first ring of 192 fins a device, fed 1.2 mA, needed a 1.4 V supply to
reach its frequency. The devices were resized from the measured current a
fin, for a ring supply near 0.36 V at 6 GHz (0.364 V measured at typical).

1.2 Bands moved with the corner
-------------------------------

Stage loads made of MOS channel capacitance follow Vt and vdd, and moved the
frequency a unit of current by +27 % at slow and -21 % at fast. They were
replaced by capacitors scaled by cscale, which leaves about -8 % and +10 %
near the top band.

1.3 No clock at fast, band 0
----------------------------

The first level restorer was a ratioed inverter gated by a ring node. At the
fast corner and -40 C the ring supply at band 0 is 0.29 V, below its trip
point, and clk never switched. The ring node is now coupled through 10 fF into
an inverter that biases itself at its own trip point.

1.4 Start-up abort of the oscillator runs
-----------------------------------------

A maximum step of 8.5 ps (a fiftieth of a 2 GHz period) stopped with
"timestep too small" on ibias. The oscillator runs use 2.5 ps or less.

1.5 Oscillator bench too slow
-----------------------------

A single transient through 96 band and vctrl plateaus at 2.5 ps, with the
whole bias cell and the kit band buffers (286 devices, 9.4 ms a step), did
not finish in 20 minutes at typical. pbias is now held at the bias cell's
operating point, taken from a DC deck of the bias and band DAC, and the band
bits come from sources. The bands run in four groups of eight, two groups at
once, at up to 4 ps, with settling counted in cycles. A corner costs 370 to
395 CPU s. The 400 kOhm and 8 pF filter keeps pbias still over these
nanosecond runs, so the held source stands in for it.

1.6 Timestep too small on small driven nodes
--------------------------------------------

Steps of 5 ps stopped ngspice at the band DAC's inverter nodes at 25 C, and
4 ps at -40 C. It also stopped at vctrl behind 1 kOhm, at ideal band-bit
sources at a band step, and at ibias. vctrl now comes from an ideal source,
the band bits through 100 Ohm, the step is capped at 4 ps (3 ps below 0 C),
and a group that stops is rerun at 0.75 and then 0.5 of its step.

1.7 Bias operating point at slow and -40 C
------------------------------------------

With the ring in the deck, gmin and source stepping failed at slow and at
-40 C, and a later operating point gave nan. The bias deck now holds the bias
cell and the band DAC only, with iband at 0.5 vdd.

1.8 Mismatch draws paired across decks
--------------------------------------

ngspice draws mismatch in instance order, so with one seed the bias devices
in the bias deck took the same draws as the ring devices in the sweep decks.
The bias deck now draws from the seed plus 100000.

1.9 Oscillator at the fast corner
---------------------------------

At the fast corner (ff, 0.735 V, -40 C) the first oscillator fit stopped with
"timestep too small" near 8 ns, after the ring at band 15 fell into a slow
relaxation of about 2.4 ns a cycle. The level restorer's self-bias (300 kOhm
and 10 fF, about 1.9 ns) was close to that period. The restorer is now a pmos
comparator on the ring nodes a and b, coupled at DC, so clk is full swing from
the first cycle, and 1 fF on its output node holds it against the clk
inverter's Miller kick. The vco bench runs every band at fast, and bands 0 and
31 start and run cleanly at both crossings.

1.10 pbias step at a band switch
--------------------------------

The band DAC turned a unit off by leaving its path through the decoder
open. The unit's drain and source then rose to within a few millivolts of
vdd with its channel in triode, so every unit that a band switch turned on
or off changed its gate charge on pbias. The bias filter (400 kOhm and 8 pF,
4.6 us at slow) holds such a step for microseconds. The warm write from band
16 to 27 took 362 uV from pbias at slow, and the ring then ran 0.07 % fast
against a copy settled in band 27. At slow and 125 C the off switches beside
iband also leaked 7.8 uA into the ring from sources near vdd, 5.8 % of the
band 0 current (DC deck with iband at 0.28 V).

Each node that the decoder leaves open while its bit is low now goes to vss
through its own 7-fin pmos gated by that bit, so every unit conducts at
every code and none turns on or off. The units, the decode and its paths to
iband are unchanged. Each steered node carries one unit and sits at 0.40 to
0.43 V. The units that stay on iband still follow the ring supply, which
rises by 36 mV from band 16 to 27 at slow. The steered level is therefore
set a little above the ring supply, so that the drains of the units that
join them fall by about as much. In test decks with the ring running at
slow, one shared steering node held by an ideal source at 0.38, 0.40 and
0.42 V gave a step of +29, +18 and +6 uV from band 16 to 27. Held by a
circuit, a shared node followed the number of units steered into it and did
worse: a diode gave steps of up to 141 uV and a flipped voltage follower up
to 102 uV. A device of its own for each node carries one unit whatever the
band.

The vco bench prints the largest pbias step over seven switches: 16 to 27
and back, from 16 into the N = 24 and the N = 12 lock band, and between
those two bands both ways. Each step is read 4 to 6 ns after the switch
against the 1.5 ns before it, with the bias cell and the DAC on transistors
and iband held at the ring's mean supply in each band. The table below
compares the DAC before (tree c2b4b9b) and after the change (tree 9821d5d),
from the schematic.

=========  ==============  =============  ===============  ==============
Corner     Largest before  Largest after  16 to 27 before  16 to 27 after
=========  ==============  =============  ===============  ==============
typical    822.0 uV        16.4 uV        -478.4 uV        +14.0 uV
slow       772.1 uV        17.8 uV        -362.1 uV        +15.6 uV
fast       969.0 uV        23.4 uV        -637.8 uV        +11.8 uV
=========  ==============  =============  ===============  ==============

``python3 benches/vco.py switch CORNER FIRST SECOND`` checks the ring
itself. Two copies of the bias cell and the oscillator share one deck, and
so one time grid, with vctrl at the window centre. One switches from the
first band to the second at 6 ns, and the other sits in the second band.
Each copy's pbias is held at its settled value, the bias cell's operating
point with iband at the ring's mean supply in its first band, until 4 ns.
Without that hold the rings' own start-up moved iband and kicked pbias by
up to 58 uV. The table below gives the largest gap between the two copies'
frequencies over five 4 ns windows from 10 to 30 ns after the switch
(schematic, tree 04fe4fd, and the same tree with the band DAC of c2b4b9b).
Two copies in the same band, with their rings started a third of a cycle
apart, differ by up to 13 ppm.

=========  ========  ===============  ==============
Corner     Switch    Band DAC before  Band DAC after
=========  ========  ===============  ==============
typical    16 to 22  +927 ppm         -54 ppm
typical    22 to 4   not run          -54 ppm
slow       16 to 27  +670 ppm         -40 ppm
slow       27 to 5   not run          +10 ppm
=========  ========  ===============  ==============

The 31 steering devices take the DAC from 128 to 159 devices, and every deck
that holds it grows by as many (the vco bench's band sweep deck from 179 to
210). Run side by side at typical, the sweep of bands 24 to 31 took 50.1 and
51.3 CPU s with the old DAC and 60.6 and 59.4 s with the new one, 19 % more.
The pbias step run adds about 10 CPU s a corner to the vco bench. The DAC now
draws all 35 units at every band, 1.19 mA at typical, which by hand adds
about 0.2 mW at the N = 24 band (typical).

With the leakage gone, the low bands run slower at slow than before: band 0
by 2.7 %, band 16 by 0.5 % and band 31 by 0.03 %. range_low moved from 1.905
to 1.854 GHz, band_overlap from 46.9 to 48.5 %, range_high from 6.542 to
6.540 GHz, and kvco_ratio from 1.308 to 1.320, as N = 13 and N = 15 each
moved up a band. At typical and fast every band moved by less than 0.11 %,
and no row by more than 0.5 % of its margin (vco bench, trees c2b4b9b and
9821d5d, schematic). Over the 32 mismatch seeds no seed misses at typical or
slow, with a least fmax of 6.969 and 6.326 GHz and a least overlap of 43.4
and 35.0 % (band plan under mismatch record, tree 04fe4fd).

2. Divider
==========

2.1 Charge sharing in the TSPC flip-flops
-----------------------------------------

With the clocked device at the supply end of each stack, the series nodes
inside the stack were charged in one phase and shared onto the floating
output in the next. The first-stage node rose to 0.38 V while it should have
stayed low, and the outputs stopped between the rails, so the cell divided by
3 where it should have divided by 2. The clocked device now sits next to the
output node in every stage, which isolates the stack while the node floats.

2.2 Clock coupling into the first stage
---------------------------------------

The first-stage node of each flip-flop floats while the clock is high, and the
rising clock coupled about 0.25 V into it through the clocked pmos. The second
stage then discharged part way and the cell output stalled near 0.5 V. A
1 fF capacitor on each first-stage node keeps the step under 50 mV.

2.3 Operating point with the ring driving the divider
-----------------------------------------------------

At the operating point the ring sits at its metastable point, so clk is at
mid-supply and every TSPC stage conducts from both sides. ngspice found no
operating point. The benches now set clk to 0 by .ic, next to the ring kick.

2.4 First output depends on N
-----------------------------

From its old reset state (every state bit 0 except the last cell's output)
the chain's first output came after 24 input edges with n4 set and 16 with
n4 clear, whatever N was, so every setting but 24 started up to 8 cycles
late. A cycle model of the cells showed that no reset state with every cell
clock low can give N for every N. Each cell now resets its out to its own
ratio bit, the last cell's q2 to the inverse of n3, and every other bit to 0,
which is the chain's state just after an output edge. The first fb edge now
follows the Nth input edge for every N at all three corners. The divider grew
from 194 to 232 devices.

2.5 Clock edge made by the release
----------------------------------

The old input gate was a NAND of in and rstb, so a release while in was high
made a clock edge at the release itself. At N = 24 and typical the first fb
came after 23 edges when the release fell 0.2 of a period after a rising
edge, and after 24 with the clock low. Each cell clock now passes a gate
whose enable sets only while rst and that clock are both low, so the first
pulse passed is a whole one.

2.6 Slow enable at the slow corner
----------------------------------

With a 1 fF hold capacitor and one-fin devices on each enable, the enable set
too slowly at slow. A release 45 ps before a rising edge started one edge late
at every odd N, and an enable still rising at the clock edge can pass a runt
clock. The capacitors were removed and the set stacks widened to 2 fins. The
enable now sets about 15 ps after rst falls at slow. A release closer than
that to a rising input edge counts from the following edge.

2.7 No operating point for the divider at -40 C
-----------------------------------------------

At -40 C the divider check found no operating point (singular matrix, then
gmin and source stepping failed), with the PFD as load too. The check starts
from initial conditions with rst high. With the new divider the preset bench
found no operating point at typical, where the logic's outputs are low, so
both resets are held high for the first nanosecond.

2.8 Clock driver of the divider check
-------------------------------------

Two inverters driven straight from a pulse source stopped with "timestep too
small" on their middle node in 2 of 13 runs at fast. The check drives clk
through 1 kOhm.

2.9 Step bound of the divider check at each setting's rate
----------------------------------------------------------

With each N clocked at N x 250 MHz, a step bound that followed the clock
period (2.5 ps at 6 GHz, 5 ps at 3 GHz) stopped N = 12 at typical with
"timestep too small" on clk. Capped at 4 ps, it stopped N = 14 to 20 the
same way at fast. The divider itself divides correctly in every run that
finishes. The check keeps its 2.5 ps bound at every N, which costs about a
quarter more time points than the check at 6 GHz.

2.10 Miscount at fast devices and 125 C
---------------------------------------

Counting three output periods after the first fb edge, with fast devices at
125 C and each N at its own rate, found the divider miscounting after its
first period (sign-off divider bench, tree cf5a861, schematic). 8 of the 13
settings missed at 0.665 V and 10 at 0.735 V. N = 16 divided 16, 4, 16, 4,
N = 20 to 23 gave N - 8 in their second period, and at 0.735 V N = 12 gave
22 and N = 24 no second fb edge. The check had judged the first edge and
one period, and the fast_hot crossing had run at 0.665 V only, so it had
passed.

Cause: the first-stage node a of the out flop floats low while in is high,
once out has fallen. Its pull-down stack ran from a through the devices
gated by q2, modin and p to vss. With p clear, or modin low, the inner nodes
of that stack had no path to vss and kept the charge of the last time that
q2 had joined them to a high a. q2 rises at the same edge as out falls, so
the stack shared that charge onto a. With its gate lifted above vss, the
2-fin nmos of the b stage conducts in weak inversion, far more at 125 C than
at 25 C, so b fell through the high phase, more in the longer phases of the
later cells, until out rose and the next cell took a false clock edge. The
hold run of the old cells (``DIVIDER_HOLD=1``, tree 25bd2ed on branch
wk-div-old, schematic) gave a low a up to 152 mV in cell 0 and 164 mV in
cell 3, and a high b down by 283 to 344 mV in cells 1 to 3 at 0.665 V. The 1 fF hold capacitor on a,
sized for the clock's coupling through the clocked pmos (section 2.2), only
divided that charge.

Fix: the stack now runs from a through the devices gated by p, modin and q2
to vss. p is a fixed ratio bit, so its inner node is either part of a or
never joined to it, and q2 at vss empties the rest each time it rises. With
that change alone every N divided correctly at both supplies (tree 3c20ae9 on
branch wk-div-nokeep, schematic), but through the 2.9 ns low phase of the
last cell's clock at N = 15 the low level of o3 rose by 219 mV and that of
q2b by 138 mV at 0.735 V, from the leakage of their off pull-ups. Each now
has an nmos keeper beside the clocked nmos of its stage, gated by the node's
inverse (a new inverter for out, q2 for q2b), so it conducts only while the
second-stage node is high, as the clocked nmos does. The cell grew from 44
to 48 devices.

Keepers on the precharged nodes b, e and h were tried first, in copies of
the cell that were not kept. Gated by the stage's output alone, they slowed
the 1-fin q2 and modout stages until the last cell lost its modulus and
N = 16 to 23 divided by N - 8. Gated also by the first-stage node, they
turned on again when that node fell late in the high phase, and the
divider stopped dividing at slow below the top of the ring's range.

2.11 Enable coupling of the input clock gate
--------------------------------------------

The same hold run showed en0, the enable of the kit NAND that gates the
input clock, stepping down by 228 mV at 0.665 V and 249 mV at 0.735 V at
each rising edge of the input clock and staying there through the high
phase (tree 3c20ae9, schematic). The NAND couples its falling output into the
enable input, and nothing drives en0 while the clock is high. The gate still
passed every edge, but its nmos was left with about two thirds of vdd. A
weak pmos (1 fin, 80 nm) from vdd to en0, gated by clkb, now restores the
enable while the gate passes the clock. It is off whenever en0 is low, so it
never sets the enable, and rst clears en0 through it. The other three gates
are built from devices and step by under 6 mV.

2.12 Keepers against the reset at slow and -40 C
------------------------------------------------

With minimum-length keepers, the preset-release bench at the slow_cold
crossing gave a first pump pulse of 1403.8 ps against 300 ps (tree 1b7b4da,
schematic): fb came eight input cycles early after the release and divided
by 24 after that. In reset the clock is held low, so e stays precharged and
the keeper of q2b conducts whenever q2 is high. Held against the reset pass
gate, which must set q2b of the last cell high, it kept q2b low at slow and
-40 C, and the chain left reset in the wrong state. The divider check at
the same crossing, which starts from initial conditions with two clock
periods of reset, passed.

An nmos gated by rstb in series with each keeper opened it in reset, but the
loop bench's transistor run at fast then stopped with "timestep too small"
at 2.5 ps and again at 2 ps, 6.8 ns after the divider's release (tree
81097ba, schematic). The keepers are now 80 nm long instead, so the pass
gate outpulls them, and they still hold a low level against the leakage of
the off pull-up. The cell keeps 48 devices. The preset-release bench then
gave its first pulse within 300 ps at every crossing (crossings record,
section 6).

2.13 Hold of the storage nodes
------------------------------

``make divider_hold`` runs the divider bench with fast devices at 125 C at
both supplies and judges every storage node through each clock phase in
which it floats, from 60 ps after the edge to the next edge. With the cell
and gate as they are now (tree d0a931d, schematic) the worst departure from
a rail was 54.5 mV at 0.665 V and 56.1 mV at 0.735 V, on the high level of
q2b in the last cell through the 1.92 ns low phase of its clock at N = 23.
A low first-stage node stays within 10.8 mV, en0 within 10.3 mV, and the
low level of a precharged node floating after its first stage has fallen
within 50.6 mV. Every N divides correctly at both supplies. With the
minimum-length keepers of tree 1b7b4da the worst was 69.9 mV on the same
node, since the shorter keeper leaked more from the high level.

3. PFD and pump
===============

3.1 PFD outputs crossed at mid-rail
-----------------------------------

The first PFD drove the steering switches from an inverter and a pass gate.
Their complementary gates crossed at mid-rail, so both switches of a pair
were off at each edge, the up node rose to 0.63 V and the down node fell to
0.05 V, and 0.35 fC (about 10 ps) was left at zero offset. The outputs now
come from NOR latches, so each gate rises only after its partner has fallen.
The steering nodes stay within 0.30 to 0.42 V and the residue is 0.04 fC. A
pmos pass device tried on the way left upb near 0.3 V and delayed up by 90 ps,
and was dropped.

3.2 Pump mirrors and headroom
-----------------------------

At 0.5 uA a fin the mirror devices work at a gm/Id of 29 /V, which gives
about 44 % current sigma a device for 15 mV of threshold mismatch. The pump
mirrors are degenerated by resistors and built of six separate instances a
group, because the mismatch averages over devices and not over fins. With
10-fin switches and 13.3 kOhm the up current fell 11 % at VH at slow, so the
switches were widened to 20 fins and the resistors cut to 9.6 kOhm. A 20 uA
tail let the dump follower sag to 0.175 V in a 3 ns pulse, so the tail is
40 uA.

3.3 Operating point at the fast corner
--------------------------------------

At -40 C ngspice often finds no operating point for decks of kit flip-flops
and latches, while every block converges alone. Gmin stepping, source
stepping and more iterations did not help. The whole-loop run starts from its
initial conditions instead, and no convergence aid is placed in a block.

3.4 Up and down currents apart over the window
----------------------------------------------

The pump's mirror references sat at their own diode voltages while the output
drains follow vctrl. At l=40n up and down differed by up to 6.9 % (slow, VH).
Two small regulators now hold the reference drains at the output drain
voltages, and the mismatch is at most 0.8 % over the window for every code
that N = 12 to 24 uses, at every corner (pump fit, schematic).

4. Simulation
=============

4.1 Trapezoidal integration stops in the whole loop
---------------------------------------------------

With the ring driving the TSPC divider, plain trapezoidal integration stopped
with "timestep too small" at a 3.3 ps step, and at some bands at 2.5 ps. The
transistor runs use a 2.5 ps step (67 a 6 GHz cycle), a first step of 0.5 ps
and xmu = 0.45, which damps ringing on the divider's floating nodes. The
oscillator fit uses the same settings, so its lock point is the loop's own.

4.2 The whole loop on transistors is too slow for one run
---------------------------------------------------------

The loop deck holds about 490 devices and costs about 21 ms a step, so 80
reference cycles at 2.5 ps would take about 45 CPU minutes. The loop bench
therefore uses the two-run form: a settling run of 80 cycles with the
oscillator and divider as one fitted phase, and a run of every block on
transistors for ten cycles after the release, which gives division,
correction and power.

4.3 Oscillator fit measured during start-up
--------------------------------------------

The first oscillator fit measured the frequency from 1.5 to 4.5 ns, while
the ring supply was still settling. The whole loop then ran 20 MHz (0.33 %)
faster than the fit at the same vctrl, so it started 10 mV from its lock
point. The fit now measures from 6 to 9 ns and loads the ring with the
divider's input gate only. It then agrees with the loop within 1 MHz.

4.4 Forced clk at the operating point
-------------------------------------

Setting clk to 0 by .ic pinned the ring's self-biased level restorer away
from its trip point, and it took about 2 ns to recover, longer at fast. The
oscillator fit has no divider and needs no such help, and the whole-loop run
starts from its initial conditions (uic) instead.

4.5 Divided oscillator held too hard
------------------------------------

The fitted oscillator of the settling run first held its phase in reset with
a step function and a 1 ps time constant. Trapezoidal integration stopped at
the first reference edge. The hold is now a smooth function of rst with a
100 ps time constant, and the integrators have 1 TOhm to ground so the
operating point is defined.

4.6 Repeated rows in the waveform tables
----------------------------------------

ngspice writes a breakpoint more than once, sometimes with the values before
and after a digital event. The table reader first refused every repeated time
and stopped the slow corner's settling run. It now drops a row equal to the
one before and keeps a step at a repeated time. Time that goes backwards is
still an error.

4.7 Division counted between reference edges
--------------------------------------------

The first transistor run read a division of 24.125, because the phase was
still moving by a fraction of a cycle across the 8-cycle window, which
brought in one more oscillator edge. Division is now counted between the fb
edges paired with the last nine reference edges, where a moving phase cannot
add or drop an edge.

4.8 Preset-release bench too slow
---------------------------------

With a kit buffer driving the divider from a 6 GHz source, the preset-release
bench ran about 3 ps of circuit time a second. The source now starts at 40 ns,
just before the divider's release, and two inverters sized as the ring's
output stage drive the divider.

After the bias and pump were rebuilt the bench took about 2400 CPU s. The
extracted kit cells (13 logic buffers, the reference buffer and the
divider's gates) add dozens of nodes joined by sub-ohm resistors and sub-aF
capacitors, whose step-to-step noise held ngspice at about 6 iterations a
step instead of 2.3. The bench now takes its kit cells from the kit's
schematic netlist and ends 3 ns after the third sample, and a run costs 406
to 449 CPU s. The divider check keeps the extracted cells, because with the
schematic cells N = 23 at fast stops with "timestep too small" on clk.

4.9 Settling run's operating point
----------------------------------

The logic's outputs are low at the operating point, so the PFD latches are
undefined, and vc1 near a trip leaves the window comparator undecided. The
settling run starts from initial conditions, with pfd_rst held high for the
first nanosecond and the fitted divider's free quadrature pair held for the
same time. Every capacitor to vdd needs v(vdd) in the .ic too, because a
start from initial conditions reads vdd as 0 otherwise. The bias filter
capacitor put pbias at 1.02 V that way, and the ring ran at 1.46 GHz.

4.10 Settling step bound
------------------------

A bound of 10 ps or more stops the settling run at a reference edge, so it
steps at 5 ps, and at 2.5 ps below 0 C, where 5 ps stops at 0.77 ns. At
5 ps the window comparator deciding 14.8 mV below VH stops the run (typical,
N = 24, at the model's own lock point), so the runs lock in the measured band
whose lock point lies nearest vmid. The model's own lock point is printed
against VL and VH beside it.

4.11 Divider released while its ratio changed
---------------------------------------------

After a warm write from RESET the divider's first fb edge came 19 input
edges after the release instead of 24. The divider loads its reset state from
n while div_rst is high, and the sequencer changed n and released div_rst on
the same reference edge, so the state loaded was the old setting's. A write
that finds the divider held now keeps it held one more reference cycle.

4.12 Bias filter charged by the start from initial conditions
-------------------------------------------------------------

After the band switch at the write, the transistor run's phase error grew by
about 40 ps a cycle (typical, N = 24), and agreement with the model was 760 %
at typical and 891 % at fast. At its lock voltage the ring ran at 5.94 GHz,
1 % under the band table, although the oscillator alone with the divider as
its load ran at 5.985 GHz there. pbias read 322.5 mV against its operating
point of 320.4 mV: a start from initial conditions leaves the internal nodes
of the band DAC's 35 units at 0 V, and charging their gates took about
2.4 mV from the 8 pF bias filter, which then needs microseconds to recover.
The transistor run now holds pbias at its operating point (bias and band DAC
at the run's band) through 10 Ohm until 3 ns, after the logic's reset has set
the band and before the write moves it. Agreement at typical is then 2.3 %
for the transistor run and 4.2 % for the settling run (loop bench at
typical on the code of commit 74890f8, schematic).

4.13 Kit cells in the loop runs
-------------------------------

The sign-off supplies the kit's extracted cells. In the transistor run the
18 logic buffers, the reference buffer and the divider's gates held the
solver at five iterations a step at typical and nine at slow. With the kit's
schematic view of the same cells, a 14 ns test of the transistor deck took
254 CPU s against 317 s with only the divider's gates swapped, and the whole
typical transistor run took 693 CPU s against 1104 s in the CI run at
faf2592. The slow transistor run took 634 CPU s, where it had not finished
in 40 minutes. The transistor run takes the schematic view, as the project's own
cells are schematic too. The settling run keeps the extracted cells: with the
schematic ones it stopped at fast with "timestep too small" at 12.25 ns,
where the source that holds pfd_rst high for the first nanosecond drives its
buffer, and it gained only 7 % at typical. The model bench's block fits keep
the extracted cells too.

4.14 Phase step lost with the held cycle
----------------------------------------

Once the sequencer held the divider one more cycle after a warm write
(section 4.11), the divider was released on the first reference edge after
the write, and that edge already carried the bench's shift. The release
moved with the compared edges, so no step reached the loop: the transistor
run's first error was set by the ring's phase at the release alone (-20.9 ps
at slow, -70.2 ps at typical, 48.3 ps at fast against a 100 ps step), and
agreement as a share of so small a step read 260 % at slow. The shift now
moves only the edges after the release; a test of the bench's reference
edges checks the release edge, the first compared edge and both signs. The
first errors became 145.4 ps (slow) and 96.5 ps (typical).

4.15 Transistor ring off the band table after the band switch
-------------------------------------------------------------

With the step in place, the slow transistor run still settled faster than the
model (agreement 35.0 %, run at d4e4172). Its ring ran 6.011 GHz open loop
before the PFD started, against 6.000 GHz in the band table at the same
vctrl, 0.18 % fast. Two parts were found by holding nodes of the same deck
with ideal sources over its first 16 ns:

* The write from band 16 to 27 moved pbias by -0.36 mV (300.16 to
  299.80 mV), as the drains of the eleven units turned on swing down and
  their gate charge changes. That is 6.5 MHz by the oscillator alone at the
  two pbias levels, and it decays with the 4.6 us of the bias filter at slow.
  A 100 kOhm and 32 pF filter (same pole) cut the move to -0.09 mV in a test
  run; the filter is unchanged for now.
* With pbias and vctrl both held, the ring in the loop deck still ran
  6.5 MHz (0.11 %) over the oscillator bench at the same pbias, vctrl and
  band. Neither the divider as load, the kit cells' view, vctrl behind the
  filter resistor nor the band switch itself moved the bench's frequency.
  The bench's own frequency moves by -0.04 % at a 1.25 ps step and by
  -0.14 % with xmu = 0.5, so the step pattern of the larger deck is the
  likely rest.

A 0.1 % frequency error moves the phase by 4 ps a reference cycle, which is
4 % of the step in every cycle, so the comparison over ten cycles needs the
two rings within about 0.05 %. The loop bench therefore measures the
transistor ring over the last 2 ns before the PFD starts (the ring settles
within about 4 ns of the band switch), and the model's ring takes that
offset from the step on (the model's ring_offset command). Agreement then
reads 5.2 % at slow, 3.4 % at typical and 15.2 % at fast from the same
waveforms, and the same in the CI run at 1282244; with the table's ring it
is 35.0, 2.3 and 13.5 %, and the bench prints both. At N = 12 and 16 the
ring ran 0.23 % and 0.35 % under the table (loop settings record). The bench
now judges the table's ring again and prints the offset beside it (section
4.17). The band DAC's switch now leaves pbias alone (section 1.10), and the
rest of the offset was found in the band sweep and in the window that
measures it (section 4.22).

4.16 Settling run below 0 C
---------------------------

The fast settling run stepped at 2.5 ps, because a 5 ps bound stopped it at
0.77 ns, and cost 1016 CPU s. ngspice's default chgtol of 10 fC gives the
femtofarad nodes of the PFD and pump no truncation control, so the step was
set by the bound alone until an edge failed. With chgtol = 1e-17 a 10 ps
bound runs the whole fast settling run in 617 CPU s, with a residual of
1.55 ps against 1.25 ps and the settling run's agreement 3.78 % against
4.00 %. At typical and slow the same change gave no saving (1617 and
1574 CPU s for the whole bench), so only the cold corner takes it.


4.17 Agreement judged with the band table's ring
------------------------------------------------

model_agreement is judged with the band table's own ring for both runs, as
the specification words it. The transistor run's open-loop offset from the
table (section 4.15) is still measured between the write and the PFD's
release and printed as ring_offset_ppm, together with the gap that a model
ring moved by that offset would give (agreement_transistor_offset_pct), but
it never enters agreement_pct. A test of the bench gives the judged choice
the two runs' gaps in both orders, and the offset run's gap as the largest.

On the band DAC of tree c809a40, whose band switch still kicks pbias, the
row is missed at slow. The loop bench's figures at each corner are listed
below (schematic).

=============================================  =======  =======  =======
Figure                                         typical  slow     fast
=============================================  =======  =======  =======
Ring offset before the PFD's release (ppm)     +49      +1782    -724
Gap of the transistor run, table's ring (%)    2.23     34.96    13.41
Gap of the transistor run, offset ring (%)     3.33     5.18     15.33
Gap of the settling run (%)                    4.14     2.75     3.78
agreement_pct (judged)                         4.14     34.96    13.41
=============================================  =======  =======  =======

4.18 Power by block
-------------------

The transistor run gives the supply power of each block over the same last
eight reference cycles as power_mw. The bench writes a copy of the parent
into the run folder in which the supply pins of each block's instances are
on a net of their own, fed from vdd through a 0 V source, and saves the
currents of these sources. Nothing else stands between the blocks. The
blocks are a list of instance names in the bench, every instance on vdd
must be named in exactly one block, and the bench fails when the blocks do
not add up to power_mw within 0.0005 mW. The powers at typical are listed
below (loop bench at typical, tree c809a40, schematic).

=================  ================================  ===========
Block              Instances                         Power (mW)
=================  ================================  ===========
ring               Xring, Xdac                       0.9268
window_comp        Xwindow                           1.2254
pump               Xpump, Xpfd                       0.1333
out_buffer         Xout                              0.0937
divider            Xdiv                              0.0333
bias               Xbias                             0.0168
loop_filter        Xfilter                           0.0000
logic_buffers      18 kit buffers of the logic       0.0000
Sum                                                  2.4293
Whole IP           supply source vdd                 2.429
=================  ================================  ===========

The comparator's reference ladder takes most of window_comp. The logic's
outputs and the filter's preset switches do not move in lock, so their
blocks draw only leakage over the window.

4.19 Supply nets started at 0 V
-------------------------------

The first transistor runs with the supply sources moved the ring although
the sources change no node voltage. The run starts from initial conditions,
and the deck gave vdd its value (section 4.9) but not the blocks' new supply
nets, which therefore started at 0 V, with every capacitor to them charged
as if the supply were off. The ring's phase at the PFD's release and its
open-loop frequency moved, and with them the gap with the table's ring. The
same slow decks with reltol = 1e-4 kept their offsets (1870 ppm without the
sources and 2483 ppm with them), so the difference was not the solver's
tolerance. Every block's supply net now starts at vdd. The figures of the
transistor run without the sources (tree 9d7a3e4), with them started at
0 V (5676aff) and with them started at vdd (c809a40) are listed below
(schematic).

=============================================  ========  ========  ========
Typical                                        9d7a3e4   5676aff   c809a40
=============================================  ========  ========  ========
First phase error (ps)                         96.5      179.8     96.5
Ring offset before the PFD's release (ppm)     +49       -359      +49
Gap of the transistor run, table's ring (%)    2.25      1.01      2.23
Gap of the transistor run, offset ring (%)     3.35      3.33      3.33
Power (mW)                                     2.429     2.434     2.429
Newton iterations                              78510     78588     79136
=============================================  ========  ========  ========

=============================================  ========  ========  ========
Slow                                           9d7a3e4   5676aff   c809a40
=============================================  ========  ========  ========
First phase error (ps)                         145.4     107.1     145.5
Ring offset before the PFD's release (ppm)     +1782     +2411     +1782
Gap of the transistor run, table's ring (%)    34.97     48.42     34.96
Gap of the transistor run, offset ring (%)     5.18      6.29      5.18
Power (mW)                                     2.083     2.082     2.083
Newton iterations                              73264     73805     73817
=============================================  ========  ========  ========

At fast the gap with the table's ring is 13.41 % against 13.47 % without
the sources, and the power is 2.962 mW in both. Division and correction
were 24 and 1 in every run.

4.20 Loop bench fits
--------------------

The loop bench ran the whole model bench again before its own runs: both
band fits, the block fits, and the cold starts and relocks of all 13
settings. It now measures the bands from band 16 upward, the pump, PFD,
comparator and divider, builds the model and runs only the three step
responses of its comparison. The bands are measured in the model bench's
own chunks, at the transistor run's step bound (section 4.22).
A smaller set around the lock band was not taken, because a band's row
depends on the step of the transient that measures it, which follows the
highest band of its chunk (the oscillator bench's frequency moved by
0.04 % from a 2.5 ps to a 1.25 ps step, section 4.15), and the gap with the
table's ring moves by about 1.5 points per 100 ppm of the ring at slow
(section 4.21). The bands below 16 are measured only when band 16 reaches
N f_ref at VH, which N = 24 never does. A step run that visits a band that
was not measured fails. The model_* figures of the
model bench are no longer printed by the loop bench, and the model's own
lock point comes from the step run of the settling comparison.

4.21 CPU of the model and loop benches
--------------------------------------

The loop bench's CPU is given below by part, before the change (tree
9d7a3e4) and after it (tree 5676aff, whose supply nets started at 0 V,
section 4.19). Each pair ran side by side at the same time on a shared
machine, with at most three ngspice processes of the pair at once. On that
machine CPU seconds scatter by about 15 % with the load, so the settling
and transistor runs are also compared by their Newton iterations, which do
not depend on it.

=================================  ======  ======  ======  ======  ======  ======
Loop bench, CPU s                  typical         slow            fast
---------------------------------  --------------  --------------  --------------
Part                               before  after   before  after   before  after
=================================  ======  ======  ======  ======  ======  ======
Bands from band 16 up              49.3    50.0    82.1    82.5    73.1    75.2
Bands below band 16                105.6   -       106.0   -       200.8   -
Pump                               39.6    13.3    32.8    1.9     66.3    25.2
PFD                                        4.4             6.7             9.7
Comparator                                 9.4             5.0             10.4
Divider                                    15.3            16.8            18.9
Model build                        19.3    25.0    25.8    22.7    23.4    23.2
Model runs                         0.8     0.2     1.3     0.5     0.7     0.2
Bias point                         0.4     0.4     0.5     0.5     0.8     0.9
Settling run                       401.7   398.3   413.5   409.0   517.4   518.1
Transistor run                     413.1   483.4   430.5   451.7   578.8   641.0
Whole bench                        1029.7  999.7   1092.5  997.1   1461.4  1322.7
Settling run, iterations (1000)    146.2   146.2   148.0   148.0   166.5   166.5
Transistor run, iterations (1000)  78.5    78.6    73.3    73.8    90.5    92.2
=================================  ======  ======  ======  ======  ======  ======

Before the change the four block fits ran in one process and were counted
together, on the pump's line. The model runs before the change are the cold
starts and relocks of all 13 settings, after it the three step responses.
The change saves the bands below band 16 and the lock run, 97 to 201 CPU s
a corner. The settling runs took the same steps and iterations, and the
transistor runs 0.1 to 1.9 % more iterations with the supply sources of
section 4.18 (0.8 to 1.5 % with the supply nets started at vdd, tree
c809a40), so the rest of the difference is load.

The model bench is unchanged but for its CPU, which it now prints for each
block fit. Its parts after the change are listed below (same runs).

=================================  =======  =======  =======
Model bench part, CPU s            typical  slow     fast
=================================  =======  =======  =======
Bands from band 16 up              44.5     87.5     86.2
Bands below band 16                92.0     105.1    181.5
Pump                               11.7     2.1      20.6
PFD                                4.0      8.3      7.5
Comparator                         10.1     5.2      9.3
Divider                            15.1     13.3     18.1
Model build                        24.3     19.4     23.0
Model run                          1.1      1.1      0.6
Whole bench                        202.7    242.1    346.7
Whole bench before the change      199.1    242.7    316.7
=================================  =======  =======  =======

The band fits are two thirds to four fifths of the model bench, and the
settling and transistor runs 86 to 88 % of the loop bench. None of them
could be made cheaper under the rule that a change of a run's step, length
or tolerances moves no figure by more than 2 % of its margin:

* The transistor run steps at 2.1 to 2.4 ps on average against its 2.5 ps
  bound, at 3.7 to 3.9 iterations a step. Its ring's frequency follows the
  step pattern: with reltol = 1e-4 the slow run's offset from the table
  moved from 1782 to 1870 ppm and the gap with the table's ring from 34.97
  to 36.32 %, where 2 % of the margin of agreement_pct is a third of a
  point or less.
* The settling run steps at 4.9 ps on average against its 5 ps bound (5.3
  ps against 10 ps at fast), at 2.2 to 2.7 iterations a step. Its fitted
  oscillator is integrated by the trapezoidal rule, whose frequency error
  grows with the square of the step (5 ppm at 5 ps, 21 ppm at 10 ps). A
  10 ps bound with chgtol = 1e-17, as at fast, ran slower at typical (118 ns
  of the 332 ns run in 166 CPU s, where the whole run at the 5 ps bound
  takes 340 CPU s) and was stopped.
* The band rows set the lock point of both runs and the model's ring, and a
  band's row moves with the step of its transient (section 4.20). The rows
  are therefore measured as before.
* The model build spends its time in the compiler. With OPT_FAST = -O0 it
  took 13.8 CPU s against 17.8 s and the lock run 4.2 s against 0.7 s, and
  with OPT_GLOBAL = -O0 18.0 s and 2.5 s, with identical traces, so it is
  unchanged.

Every judged figure of the model bench was the same to the last digit
before and after the change, at typical, slow and fast and at the
crossings that the same runs hold (each corner at -40 C and with the
passives 20 % high). The loop bench's residual, division and correction
were the same at every corner, and its settling run took the same steps.
With the supply nets started at vdd (tree c809a40) the judged agreement
moved by at most 0.06 point against the runs without the sources, where
2 % of its margin is 0.13 point at fast, and power_mw not at all (section
4.19).

4.22 Ring offset after the quiet band switch
-------------------------------------------

With the band DAC's switch made quiet (section 1.10) the transistor ring
still ran off the band table, and with the table's ring the row was missed
at typical and fast. Three sources were found. The band sweep drove the band
bits from PWL sources through 100 Ohm, where the IP drives them from the
parent's kit buffers, whose outputs carry the ring's ripple onto the DAC's
switches (-0.12 % at fast and +0.09 % at slow against stiff bits). The
band table was measured at the oscillator bench's own step bound of 3 to
4 ps, while the transistor run steps at 2.5 ps, and with xmu = 0.45 the
frequency error is first order in the step (0.02 to 0.05 %). The divider's
release lengthens the ring period that follows it by 0.6 to 1.2 ps, which
read as -600 ppm over the offset window at slow.

The band sweep now drives the bits through the parent's buffers, the model
and loop benches measure the bands at the transistor run's 2.5 ps bound,
and the offset window opens 0.4 ns after the divider's release. The model
bench keeps the oscillator bench's own step for its bands, whose rows set
no comparison with a transistor run. The
figures of the loop bench at each stage are listed below (schematic). The
judged figure is the larger of the two runs' gaps, both with the table's
ring.

=========================================  ======  =======  =======  =======
Stage and tree                             Figure  typical  slow     fast
=========================================  ======  =======  =======  =======
Switch kicking pbias, c809a40              offset  +49      +1782    -724
                                           judged  4.14     34.96    13.41
Quiet switch, 1b93265                      offset  -2058    +532     -1327
                                           judged  22.99    17.74    23.31
Buffered bits, 2.5 ps bands, df6231e       offset  +26      +383     -4
                                           judged  4.14     4.43     4.99
=========================================  ======  =======  =======  =======

The offset is the transistor ring's open-loop offset from the table in ppm,
and judged is agreement_pct in %. The band fits at the 2.5 ps bound cost
more than at the oscillator bench's own bound (bands from band 16 up 101.8,
141.6 and 108.3 CPU s at typical, slow and fast against 72.8, 74.9 and
95.5 s, runs side by side with others on a shared machine).

4.23 Cold settling run with the auto-zeroed comparator
------------------------------------------------------

With the auto-zeroed comparator (section 8.1) the fast settling run, the
only loop run below 0 C, rejected 11149 of its 68622 steps at chgtol = 1e-17
and took 233157 Newton iterations, against 166.5 thousand at tree 5676aff
(section 4.21), and its CPU rose from 518 to 667 s. The settling deck of
tree df6231e at fast was rerun three ways at the same time on a shared
machine (schematic).

=============================  ==========  ==========  ========  ===========
Options                        Iterations  Rejected    CPU s     Residual
                                           steps                 (ps)
=============================  ==========  ==========  ========  ===========
chgtol = 1e-17, 10 ps bound    233157      11149       662       1.581
chgtol = 1e-17, 5 ps bound     260601      10657       851       1.591
chgtol = 1e-16, 10 ps bound    150873      5420        528       1.553
=============================  ==========  ==========  ========  ===========

With chgtol = 1e-16 the phase errors of the 78 compared cycles moved by at
most 0.156 ps, so the settling run's agreement moves by at most 0.16 point
(2 % of its margin is 0.30), and the residual by 0.028 ps (2 % of its margin
is 0.17). The cold settling run now takes chgtol = 1e-16. The whole loop
bench at fast then gave a residual of 1.553 ps, an agreement of 5.01 %
against 4.99 %, and the same division, correction and power (tree 5d78fd1,
1166 CPU s).

5. Real-number model
====================

5.1 Real delays rounded in Verilator
------------------------------------

Verilator rounds a real # delay to the time precision, and a chain of
relative delays carries that rounding from edge to edge. The model runs at a
time precision of 1 fs, and the reference edges are each placed from time
zero, so the rounding never accumulates.

5.2 Lost edges with concurrent event waits
------------------------------------------

Under Verilator 5.046 an edge can be lost to every process when another one
starts an event wait in the same time slot. The command process therefore
moves in quarter periods of the reference and waits only on delays.

5.3 Lock points near the lower threshold
----------------------------------------

The band search stops at the first band whose window holds the lock point.
Searching down, that puts some lock points just above VL (N = 14 at typical
2.3 mV above it, N = 17 at slow 6 mV). The model holds lock there, but the
margin against drift is thin. The lock point of every setting is printed by
the model bench.

5.4 Model build slowed by array arguments
-----------------------------------------

The first version of the ring's temperature interpolation passed each band's
curve to a helper function as an unpacked array of 256 reals. Verilator
copies such an argument at every call and inlines the calls, so the model
grew to 76 MB of C++ and took 5 CPU minutes to build. The helper now reads
band_freq and far_freq by index, and the build takes about 55 CPU s.

5.5 Plan table and transistor drift
-----------------------------------

The logic bench and the bring-up harness run on the plan's linear band
table, which was never simulated, while the far-end table had to come from
transistors. A transistor table at 125 C beside the plan's table at 25 C
would have read their difference as drift. The far-end table is therefore
the plan's table scaled band by band by the ratio of the two band sweeps of
the schematic at 25 and 125 C (tree e243b01). That ratio runs from 1.18 at
band 0 to 1.05 at band 31 at the window centre, about 2.0 to 2.2 band units
of current over the 100 K. The ring runs faster when hot.

5.6 Tracking cases started at the dead band's edge
--------------------------------------------------

After centring, the lock point of N = 18 rests 11 mV above vmid, near the
upper edge of the 24 mV dead band. A ring offset of 1 % moves vc1 by about
22 mV, which from there stays inside the dead band going down, so the first
tracking-down case saw no step. The cases now push by 2 %. The end-stop
cases first preset an entry two codes from the stop at the band found with
track clear, and locked 100 mV above vmid, close to VH. The ring is now
offset so that the entry locks at vmid before the push.

5.7 Revisit presets off after repeated ramps
--------------------------------------------

The drift bench (``make drift``, tree facce81, model at the typical
parameters with the far-end table of section 5.5) held lock at every setting
through each ramp from 25 to 125 C and back, and the largest error of the
output frequency was 0.065 %. Its revisits missed the relock limit. An entry
written at 25 C and revisited at 125 C relocked in up to 1.716 us (N = 23),
and N = 12 took three band steps after its preset.

Each ramp up counted 190 to 228 tracking steps, and the ramp back only 182 to
204. vc1 crosses the dead band (24 mV, about 25 trim codes) before the first
step in either direction, and the centring at the next setting is not
counted, so the drift register lost 8 to 24 codes in each cycle of heating
and cooling. After twelve cycles its difference for N = 12 read about five
bands against the two bands of the temperature. The cold writes also spend
49 to 200 reference cycles in CENTRE before SETTLE. The model and the bench
are unchanged; the fix belongs to the logic's drift count or to the preset.

The figures of that run are listed below.

==============  ======  =====================================
Figure          Value   Note
==============  ======  =====================================
lock_drops      0       26 ramps of 100 K at 1.65 K/us
freq_error_pct  0.065   N = 12 at 112 C, on the ramp up
relock_us       1.716   N = 23, revisited at 125 C
cpu_s           222.2   one model run of 447,975 cycles
==============  ======  =====================================

6. Spur, static phase and jitter benches
========================================

6.1 Spur runs stopped at reference edges
----------------------------------------

With ngspice's default chgtol of 10 fC the femtofarad nodes of the PFD and
the pump switches get no truncation control, and the spur runs stopped with
"timestep too small" at reference edges at a 5 ps bound (they passed at
4 ps). With chgtol = 1e-17 the edges set their own steps, and a 50 ps bound
gives the same ripple as a 5 ps bound (16.554 uV in both, typical, fb 1 ps
off balance). A run that stops anyway is repeated at 20 ps, then at 5 ps.

6.2 Phase runs stopped during the PFD reset
-------------------------------------------

The phase bench stopped with "timestep too small" on ibias whenever it took
steps over about 10 ps while the PFD resets, which lasts up to 130 ps after
the later edge at slow. The bench now places breakpoints 5 ps apart for
60 ps after the earlier rising edge, 150 ps after the later one and 30 ps
after every falling edge, and steps at up to 400 ps elsewhere. A run that
stops anyway is rerun at 5 ps throughout, which no recorded run needed. A
seed started with uic from the nominal operating point stopped at 81 ps at
the 100 ps bound while its mismatched bias settled, so seeds solve their
own operating point, and a run that falls back to uic is paced over its
first 200 ps (static phase CPU record, sections 2 and 3).

6.3 Mismatch seeds without an operating point
---------------------------------------------

Seed 29 at fast gave NaN on the pump regulators' mirror nodes, and seeds 2,
18 and 19 at slow and -40 C gave NaN on ibias. Every phase run now starts
its Newton iteration from every node of the nominal operating point at the
same corner, and a run that still fails (seed 29 at slow and -40 C) starts
from those nodes with uic. The start settles within the first cycle, which
is not measured.

6.4 Spur deck and comparator fit below 0 C
------------------------------------------

At slow devices and -40 C the whole spur deck has no operating point, and
the window comparator's held latches have no unique DC state, which stopped
the model bench's comparator fit at two crossings. The spur runs now start
from initial conditions with the bias cell's own operating point, and the
comparator fit reruns from zero when its first run stops. The cases are
described in the crossings record, section 8, and kept as rows of the
sign-off configuration.

6.5 Bias filter resistor noise
------------------------------

The jitter estimate at slow puts 0.60 ps on the bias chain, and 0.59 ps of
it is the thermal noise of the pbias filter's own 480 kOhm resistor. Below
the filter's 35 kHz pole that noise reaches pbias in full and every band DAC
unit copies it into iband. A lower resistance with a proportionally larger
capacitor would cut it at the cost of area. The jitter row is met with about
half its limit spare, so the filter is unchanged.

6.6 Phase operating point with vctrl held
-----------------------------------------

With .ic on both vctrl and vc1, every phase run found its operating point
by gmin stepping, 500 to 1100 iterations or 13 % of a run, even when Newton
started from the run's own node voltages. vctrl follows vc1 through the
filter resistor, so vc1 alone is held now. A run then solves in 5 to 55
iterations from the nominal nodes, and the offsets of the nominal circuit
and seven seeds at typical moved by under 0.001 ps (static phase CPU
record, section 5).

6.7 Phase runs resumed after a stop
-----------------------------------

A phase run stops after its -30 and +30 ps cycles and resumes only where
its own check asks for the +250 or -250 ps cycle. ngspice keeps a "stop
when" condition armed through resume, so a run resumed without deleting it
stops again at the next time point and never reaches the extra cycles. The
deck deletes the condition before it resumes, and the bench repeats a run
whose record does not bracket zero through every cycle.

7. Logic layout flow
====================

7.1 pfd_rst launched on the falling edge
----------------------------------------

The first constraints gave pfd_rst the 2000 ps output budget of the other
analog controls. pfd_rst follows div_rst half a cycle later, so it is
launched on the falling edge of clk, and the budget left it no time (setup
slack -295 ps at slow and -139 ps at fast). pfd_rst now has its own
1000 ps output delay, so it settles 1000 ps before the next rising edge of
ref (flow record, section 3.3).

7.2 APB read path
-----------------

The read path from paddr to prdata is combinational. With 40 % of the
period given to the bus on each side it had 800 ps and ended with 90 ps of
setup slack at slow. The bus now has 30 % on each side, which leaves the
path 1600 ps and 697 ps of slack at slow.

7.3 Flow run time
-----------------

Detailed routing of the 1771-cell logic takes 13 to 14 CPU minutes at 25,
30 and 40 % utilisation, so the flow bench needs about 23 CPU minutes
against the architecture's 10. The flow now runs a thread a core, since its
fault is the last long job of a sign-off run, and its routed figures are the
same at every thread count (flow record, section 7).

7.4 Flow on one thread under the sign-off
-----------------------------------------

The first CI run with the flow bench (tree dfe2fa6) stopped it at its
25-minute time-out. signoff sets OMP_NUM_THREADS to 1 for a bench, nproc
follows it, and detailed routing ran on one thread for 13.6 minutes beside
the loop benches. The thread count is now taken from nproc without
OMP_NUM_THREADS, and the bench's time-out is 45 minutes.

7.5 Detailed routing slowed by the platform's tracks
----------------------------------------------------

Detailed routing of the 1771-cell logic took 13 to 14 CPU minutes at every
utilisation tried, and the flow bench 806 to 1048 CPU s on 2 threads. The
router lays its maze on the tracks of every layer, and the platform's
tracks for M4 and above (48, 64 and 80 nm pitch) never meet the 36 nm grid
of M1 to M3, so the maze had more than twice the lines it needs in each
direction. Global routing also packed its wire onto M2 and M3, and the first
pass left about 500 end-of-line and spacing violations, most on M2 beside
the closely spaced M1 pins of OA211x2, AO221x1 and the flip-flops, in nearly
every routing window, so the two passes that follow, which reroute every
window holding a violation, cost as much again. Pin access was computed in
global and again in detailed routing.

The tracks of M4 and above now lie on the 36 nm grid (72 and 108 nm
pitches), global routing has 70 % of M2 and 50 % of M3 taken from its
capacity, every cell has a site of padding, which cuts pin access by more
than half, detailed routing takes the access points that global routing
stored, and the metrics reports are skipped. The flow bench took 455 CPU s
on 2 threads at tree 1b9ed76, 222 of them in detailed routing, and the
routed slack moved by 6.2 ps or less (flow record, section 7).

7.6 Flow cost of the trim fields
--------------------------------

The trim and drift fields of the 13 BAND_TABLE entries add 260 flip-flops
with their lookup and read multiplexers. Synthesis now maps the logic to
4,820 cells (593 um2), 519 of them flip-flops, and the routed block holds
5,846 instances without fill (647.7 um2 in a 1461.7 um2 core). The flow bench
took 1581 CPU s on 2 threads against 455 at tree 1b9ed76, beside other work
on the shared machine (``signoff sim -j 1 signoff/achtileclock.toml flow
--corner typical`` at tree 698c42a, routed layout). Every flow row is met,
but the setup slack at slow fell from 0.690 to 0.213 ns.

The worst path runs from pwdata[11] through the lookup of the written
setting and the drift-aware preset arithmetic into the trim flip-flops. At
tree 68d715d the same path also reached the trim of every BAND_TABLE entry,
a path that is false in use, since an entry is never stored at the edge of a
setting write. Entries are now stored from the trim before the preset, but
the slack stayed at 0.213 ns against 0.222, because the path into the trim
itself is as long. The CPU budget of the flow bench must be revised with
these figures.

8. Window comparator
====================

8.1 Comparator offset
---------------------

Each StrongARM read vc1 against its tap through three 2-fin input instances
a side and a latch of single instances. The threshold draw is one per
instance whatever its fin count, so the inputs gave about 12 mV of
differential sigma and the latch about 10 mV more referred to the input,
some 16 mV a comparator. Averaging alone would need about 20 input
instances a side and a latch several times larger, some 150 devices more in
every deck that holds the comparator.

Each comparator now has an inverter amplifier at twice the minimum length
(gain near 40 at typical and 30 at slow) ahead of its StrongARM. While ref
is low the amplifier is closed on itself and its 10 fF input capacitor sits
on the tap, so the amplifier's own offset is stored on the capacitor. About
100 ps after ref rises the capacitor moves to vc1, and the StrongARM decides
on the falling edge between the amplifier's output and a replica inverter
tied at its own trip point, so the StrongARM's and the replica's offsets are
divided by the amplifier's gain. The block grew from 40 to 60 devices.

The comparator bench gives the figures below over 32 seeds (schematic, tree
68a2dbd, whose typical and slow runs carried an uncommitted edit of this
document only). Both comparators trip 0.5 to 2.9 mV under their taps,
mostly from the charge that the zeroing switch leaves on the amplifier's
input as it opens.

=======  ===============  ===============  ==========  =====
Corner   above (mV)       below (mV)       offset_mv   CPU s
=======  ===============  ===============  ==========  =====
typical  -1.23 +- 0.77    -1.63 +- 1.10    4.92        292
slow     -0.54 +- 1.32    -1.14 +- 1.97    7.05        307
fast     -1.79 +- 0.56    -2.65 +- 0.79    5.03        333
=======  ===============  ===============  ==========  =====

Each input capacitor takes C (vc1 - tap) from vc1 when it moves onto vc1,
so C1 loses 20 fF times (vc1 - vmid) net a cycle for both comparators
together. At a window edge that is 2.1 fC, which the pump restores in
58 fs at N = 24 and 117 fs at N = 12, far below the specification's
static phase limit. The same kicks raise the reference spur at typical from
-98.0 to -88.2 dBc (spur bench, tree 9341fd1).

8.2 Ladder power
----------------

The 400 ohm ladder drew 1.75 mA at typical, 1.23 mW of the IP's 2.43 mW,
only so that vmid could preset C1 within four reference cycles. The ladder
is now 20 kOhm (35 uA), which the comparators need only to recharge their
input capacitors while they zero. The loop filter holds a 300 ohm divider
whose switches close while preset is high, so vmid is as strong as before
during a preset and the divider draws nothing otherwise. With ref running
and preset low, window_comp and loop_filter draw 1.751 mA at typical before
and 43.5 uA after (one short deck each, schematic, tree 9341fd1). The loop
bench's transistor run at typical gives 1.234 mW for the whole IP, against
2.43 mW before (schematic, the code of tree 38d75fd, recorded as
9341fd1-dirty because it started just before that commit). The same run
gives a lock residual of 2.55 ps (1.24 ps before) and an agreement of
4.36 %.

8.3 Preset divider
------------------

The first divider drove its nmos switch from preset itself. The logic's
buffer then charged some 1000 fins of gate, preset took 0.8 ns to rise, and
at the release the nmos switch let go before the pmos, so vc1 rose 3 mV
after the preset ended (slow). The divider's switches are now driven by
their own inverter pair, and both are twice as wide, about 5 ohm at
typical, so that their mismatch over the corners leaves the divider's
middle within 0.9 mV of 0.5 vdd.

From either rail C1 then ends the four-cycle preset within 0.89 mV of
0.5 vdd at slow, 0.06 mV at typical and 0.31 mV at fast, 1 ns after the
release (comparator bench, tree 68a2dbd). Nearly all of it is the
divider's own offset (-0.88 mV at slow). With the old ladder the same deck
left 0.74 mV at slow, all of it unsettled. From ground at slow C1 is now
9.2 mV from 0.5 vdd after 8 ns, against 16.0 mV with the old ladder, so the
preset is faster than before.

8.4 Operating point of the held latches
---------------------------------------

With ref low the StrongARMs evaluate inputs that the zeroing has balanced,
so the operating point left them undecided and the transient stopped a few
tens of picoseconds in as they resolved. With ref high the amplifier inputs
float on their capacitors and the operating point failed at fast. The
comparator decks start with ref low and both latches and their holds set
decided by .ic. The outputs are held by NAND latches in place of keepers,
which the set devices had to overpower (above rose 90 ps after the falling
edge, as the zeroing began). The comparator fit's separate operating point
for the ladder's middle tap failed at slow and -40 C even where the
transients started, so the fit reads the tap in its first transient.

8.5 Comparator bench run time
-----------------------------

A search that started every decision from an operating point spent about
20 CPU s in each operating point with the extracted kit buffer, so the
bench searches both trips by successive approximation inside one transient
a seed, with the kit buffers from the kit's schematic netlist. Steps of
10 ps stopped with "timestep too small" 30 to 90 ps after a falling edge on
most seeds at typical and fast, and at fast 5 ps stopped as the kit buffer
switched, which a rerun at 2.5 ps cost 908 CPU s at fast. The search now
steps at up to 50 ps, with breakpoints 5 ps apart over 200 ps after each
rising and 250 ps after each falling edge of ref. Against 5 ps steps this
moved offset_mv from 4.83 to 4.92 mV at typical, from 7.05 to 7.05 mV at
slow and from 5.02 to 5.03 mV at fast (under 1 % of the margin), and the
CPU from 384, 404 and 908 s to 292, 307 and 333 s, still above 180 s a
corner.

8.6 Comparator trips for the loop model
---------------------------------------

The model and loop benches bisected each trip with twelve transients, each
deciding once after an operating point, which cost 38 to 163 CPU s a run
at typical (tree 1b93265, schematic). They now run the comparator bench's successive approximation on the nominal
circuit, one transient of 14 reference cycles at the bench's resolution of
0.2 mV, and take vmid as the mean of the ladder's middle tap over the
decisions. A search whose operating point fails is started again from zero
with 2 ns more of ref low before the first decision. The bisection's
operating point had failed at slow_cold and fast_passives, while the
search's converged at every corner and crossing run here, so the restart
was not needed.

The trips below come from the nominal circuit on the schematic, by the
bisection at tree 4c5d976 and by the search at tree 3f42588, both run at
the same time, one process each. Every cell gives the bisection's figure
first and the search's second, and the last column the CPU seconds of each
fit.

=============  ===============  ===============  ===============  ============
Corner         vl (mV)          vmid (mV)        vh (mV)          CPU s
=============  ===============  ===============  ===============  ============
typical        243.433 243.500  350.000 350.000  453.267 453.500  58.7   12.0
slow           231.857 231.250  332.500 332.500  430.741 431.550  55.9    7.4
slow_cold      232.130 231.250  332.570 332.500  431.034 431.550  114.5   7.8
fast           254.755 254.350  367.500 367.501  475.528 476.050  118.9   6.8
fast_passives  255.546 255.550  367.501 367.501  476.006 476.250  100.7   7.0
=============  ===============  ===============  ===============  ============

The two fits differ by up to 0.9 mV, more than the search's resolution.
Each decision of the search follows another decision one cycle earlier,
whereas each bisection step decides straight after an operating point, and
the comparator leans towards its last decision. With vc1 held at 0.8 or
1.2 mV under its tap for two cycles at slow, the above comparator stayed
asserted after a decision at 5 mV over the tap and stayed low after one at
5 mV under it (nominal circuit, schematic, tree d4d889e). At 0.4 mV under
and 1.6 mV under, both histories gave the same decisions.

The model bench gave the figures below with the bisection (tree 4c5d976 at
typical and slow, tree 1b93265 at fast, whose model code is the same) and
with the search (tree 3f42588), on the schematic, with the fit's
cpu_comparator_s. Only cold_start_us moved, by at most 0.016 us or 0.13 %
of its margin. bw_min_mhz, bw_max_mhz, pm_min_deg and relock_us kept every
printed digit.

===========================  =============  =========  =========
Run                          cold_start_us  Bisection  Search
                             (us)           CPU s      CPU s
===========================  =============  =========  =========
typical                      2.512  2.508   72.1       7.9
slow                         2.872  2.888   62.6       7.2
slow, temp = -40             2.764  2.780   100.5      10.7
fast                         2.480  2.484   125.1      6.4
fast, rscale = cscale = 1.2  2.616  2.616   95.2       6.4
===========================  =============  =========  =========

The CPU seconds in this table come from runs made at different times on a
shared machine, so the same-time figures of the first table are the ones to
compare.

8.7 Breakpoints of the comparator search
----------------------------------------

With the breakpoints of section 8.5 a search took 6954 time points, about
80 % of them inside the 5 ps windows, and the bench cost 326 to 345 CPU s a
corner on a loaded machine (tree 1b93265, schematic). Trial searches of the nominal circuit and
seeds 1 to 8 at one corner (tree 3f42588 with the changes listed, schematic)
showed which parts of the windows matter. The results are given below.

=====================================================  =======  ================================
Change to the search                                   Corner   Result
=====================================================  =======  ================================
Breakpoints 10 ps apart throughout                     fast     3 of 9 runs stopped 36 to 64 ps
                                                                after a falling edge, and again
                                                                in the 5 ps rerun
The same, with no 100 Ohm source resistor              fast     the same stops, on ref in place
                                                                of refin
Windows of 100 ps after a rise, 125 ps after a fall    slow     5 of 9 runs stopped about
                                                                150 ps after a rising edge and
                                                                3 of 9 from 112 to 266 ps after
                                                                a falling edge, one trip moved
                                                                by 1.0 mV
Fall window of 150 ps                                  slow     1 of 9 runs stopped 245 ps after
                                                                a falling edge
5 ps over 100 ps after a fall, 10 or 20 ps elsewhere   fast     1 and 6 of 9 runs moved by 0.2
                                                                to 0.4 mV
No breakpoints, chgtol = 1e-17                         fast     two trips moved by 0.2 and
                                                                0.6 mV, one search failed its
                                                                bracket check by 5.6 uV
Step bound of 200 ps outside the windows               fast,    no trip moved, 9 % fewer points
                                                       slow
=====================================================  =======  ================================

The slow corner therefore needs breakpoints over the whole of each window,
and the fast corner needs them 5 ps apart over its first 100 to 125 ps.
Without breakpoints the steps followed the truncation error alone, and a
candidate ended 5.6 uV from the middle of its bracket, past the 5 uV that
the replay allows. The search now places breakpoints 5 ps apart over the
first 100 ps after a rise and 125 ps after a fall, and 20 ps apart up to
200 ps after a rise and 260 ps after a fall, and bounds the step at 200 ps
in place of 50 ps elsewhere. A search keeps 4272 time points. The seeds,
sigma_vt, span and steps are unchanged.

Over the 32 seeds and the nominal circuit at each corner, 96 of the 99
searches found the same trips. Seed 6 at slow moved by 0.2 mV, seed 27 at
slow by 0.8 mV and seed 7 at typical by 0.2 mV. The nominal trips at
typical, slow, slow_cold, fast and fast_passives, which the model bench
takes, did not move. The bench gave the figures below before (tree 4c5d976)
and after (tree d4d889e) on the schematic, each pair run back to back.
Every cell gives the figure before and after. The nominal trips, worst_mv
and its seed and the preset figures kept every printed digit. No figure
moved by more than 0.025 mV, which is 0.3 % of the margin of offset_mv to
the specification's limit at slow.

================  ===============  ===============  ===============
Figure            typical          slow             fast
================  ===============  ===============  ===============
offset_mv         4.917  4.917     7.053  7.030     5.031  5.031
above_mean_mv     -1.231 -1.237    -0.537 -0.531    -1.788 -1.788
above_sigma_mv    0.773  0.774     1.319  1.321     0.559  0.559
above_judged_mv   3.550  3.561     4.495  4.494     3.464  3.464
below_mean_mv     -1.625 -1.625    -1.144 -1.119    -2.651 -2.651
below_sigma_mv    1.098  1.098     1.970  1.970     0.794  0.794
below_judged_mv   4.917  4.917     7.053  7.030     5.031  5.031
cpu_s             258.7  179.7     271.8  167.0     235.1  176.8
================  ===============  ===============  ===============

The CPU fell by 25 to 39 %, to 167 to 180 s a corner. It stays above
150 s because the windows cannot be shortened at slow nor thinned at fast
without stops or moved trips.

9. CPU budget
=============

9.1 Budgets
-----------

CI must pass on a machine with two cores, and it stops at 120 minutes. The
sign-off runs as many benches at once as its CPU affinity has cores, so on
two cores CI's wall time is about half of its CPU time once ``make test``
has ended. Each bench has the budget below, in CPU minutes by its own
count (the cpu_s that it prints), over all its runs in CI: its three
corners, its crossing rows and the reruns of the faults planted in it.
``make test`` is counted by ``time``. The budgets of today's benches leave
a reserve for the benches that the drift tracking and the supply rejection
will add, and the whole sums to 180 CPU minutes. The last column gives the
closing CI run of section 9.3.

=====================  =========================================  ======  =======
Bench                  Runs in CI                                 Budget  CI run
                                                                  (min)   (min)
=====================  =========================================  ======  =======
loop                   3 corners                                  54      65.6
model                  3 corners, 2 crossing rows                 27      34.0
vco                    3 corners                                  20      24.7
comparator             3 corners                                  9       10.2
spur                   3 corners, 1 crossing row                  8       9.0
phase                  3 corners, 1 crossing row                  8       9.2
jitter                 slow                                       3.5     3.6
flow                   1 run                                      9.5     9.4
logic                  1 run                                      0.5     0.4
faults                 model and phase at 3 corners, flow, logic  28      35.3
make test              divider, preset, logic, bring-up, units    12      13.5
Total                                                             179.5   214.9
=====================  =========================================  ======  =======

The closing CI run took 108.9 minutes of wall time and 216.1 CPU minutes by
its own total, within 110 minutes but 35 CPU minutes over the budget by
the benches' own counts. The budget leaves no reserve for the benches that
later work adds, so each of them must come with a saving of its own. The
places left are one band fit a corner shared by the model and loop
benches, the kit buffers of the band sweep in their schematic view (one
band sweep took 77 CPU s against 87 s with the extracted view, tree
39b59d9), and the model bench's crossing rows, which cost 507 and 522 CPU s
against 314 to 361 s at the corners. Sections 9.5 to 9.8 take them up.

9.2 Processes a core
--------------------

On two cores the sign-off runs two benches at once, and a bench that ran
two or three ngspice processes of its own put four to six processes and
the tests on two cores. Every process then cost more CPU. Three copies of
one band sweep of the oscillator bench on two cores took 104, 89 and
139 CPU s, against 87 s with one process a core (tree 39b59d9, schematic). In
the CI run at tree 7428ef0, with ``make test`` beside the sign-off, the
oscillator bench cost 525, 509 and 582 CPU s at typical, slow and fast.

A bench now runs at most half the cores of its CPU affinity at once, and
at least one, so on two cores each bench runs one ngspice process at a
time. The loop bench then runs its settling run before its transistor run
in place of beside it. ``make test`` runs ahead of the sign-off, with as
many of its parts at once as the affinity has cores, up to four. None of
this changes a deck, a step or a tolerance, and the loop bench at typical
on two cores gave every figure of the run side by side again (tree
00c7fe6, schematic).

9.3 Records
-----------

The CI runs toward this budget are listed below. Each ran on a fresh clone
with HOME empty.

==========================  =====================================  ==========  ========
Tree                        Change                                 CPU (min)   Wall
                                                                               (min)
==========================  =====================================  ==========  ========
4f9a67f, two cores          before this work                       142         72.5
4c5d976, eight cores        phase bench offsets, flow tracks,      not read    37.4
                            loop bench fits, comparator bench
7428ef0, two cores,         shared comparator search, search       stopped     stopped
stopped after 32 minutes    breakpoints, cold settling chgtol                  after 32
00c7fe6, two cores          half the cores a bench, loop runs one  216.1       108.9
                            after the other, make test ahead
56a5fe3, two cores          tracking logic, flow on one routing    117.4       61.8
                            thread, divider bench
b46f26b, two cores          documents only, same benches           151.2       80.4
==========================  =====================================  ==========  ========

The run at 4c5d976 was the landing run of the work so far on a machine of
eight cores. It failed on model_agreement at fast (section 4.22), and its
CPU total was not printed, because the awk line that summed it used a
name that mawk reserves. The sum is now read by a tested measure, and a
line it cannot read fails CI. The run at 7428ef0 was stopped when its
first benches showed it would end past 110 minutes: ``make test`` took
14.7 minutes beside the sign-off, and the oscillator bench cost 525, 509
and 582 CPU s. In the run at 00c7fe6 ``make test`` took 6.9 minutes
ahead of the sign-off, the oscillator bench 468, 438 and 576 CPU s, and
the loop bench 1257, 1292 and 1386 CPU s. The budget of 180 CPU minutes
therefore stands in the pending list with these records, and the best
figure is 214.9 CPU minutes by the benches' own counts.

9.4 A CI machine with more cores
--------------------------------

The landing run of tree 4e72e99 ran on a CI machine with more cores than
two. It took 50.5 minutes and printed a CPU total of 315.3 minutes, and it
failed: the spur bench at slow, -40 C had not finished after its
10-minute time-out. That command is one ngspice process of 226 CPU s here.

Cause: the sign-off runs as many bench commands at once as its affinity
has cores, one core a command, and each bench ran up to half the cores'
worth of ngspice processes besides, and the flow a routing thread a core.
With many cores that put several processes on each core, so a single
process bench ran at a fraction of a core, and each process cost more CPU
(315 CPU minutes against 216 on two cores).

Fix: under the sign-off a bench runs one ngspice process at a time, since
the sign-off already gives each command its core, and the flow's detailed
route runs at most two threads. Run by hand, a bench still runs up to half
the affinity's cores. On two cores nothing changes: each bench ran one
process and the flow two threads before. Each bench's time-out is now at
least three times its command's longest CPU at a corner in the run at
00c7fe6 (vco and model 30 minutes, loop 75, spur 20), as a net for a hang
only; every run stops by its own count of steps or cycles.

9.5 Bit buffers of the band sweep in their schematic view
---------------------------------------------------------

The band table of the vco bench now takes the kit's schematic view of the
five bit buffers (HB1xp67_ASAP7_75t_L) between the band sources and the DAC
and ring. The bits sit still in every measuring window. The divider's input
gate (NAND2xp5_ASAP7_75t_L) loads the ring and keeps its extracted view.

One sweep deck of the model bench (slow, bands 23 to 27, 6889 time points)
was run three times back to back on one core (tree f8146c4, schematic). The
results are given below. The plateau frequencies moved by no more than the
step pattern alone moves them (up to 0.04 %, section 4.15).

=====================================  =======  ==========  =================
Kit view in the sweep                  CPU (s)  Iterations  Plateaus against
                                                (1000)      the first row
=====================================  =======  ==========  =================
Extracted, as before                   54.5     24.38
Schematic bit buffers                  52.0     24.34       -96 to +180 ppm
Schematic bit buffers and input gate   50.4     24.82       -47 to +158 ppm
=====================================  =======  ==========  =================

The bit buffers therefore save 4.6 % of a sweep. The input gate would save
3 % more, but it was not tried at the corners.

The vco bench at typical, slow and fast and the model bench at typical,
slow, fast and its two crossings (slow_cold, fast_passives) ran with the
schematic buffers in their band sweeps (tree f8146c4) and without them
(tree 496fb22), schematic. Each ran by hand in the sign-off's environment,
with its corner header and netlist, one ngspice process a bench and two
benches at once. The machine was shared with other work, and its load moved
the CPU of the parts that the change does not touch (pump, PFD, comparator
and divider fits, model build) by up to 25 % between runs, so the CPU rows
below show the load as much as the change. The saving is the one of the
sweeps above. Every cell gives the figure before and after.

==================  ===============  ===============  ===============
Figure              typical          slow             fast
==================  ===============  ===============  ===============
fmin_ghz            1.91162 1.91157  1.85659 1.85656  2.1499  2.14988
fmax_ghz            7.3541  7.35651  6.54394 6.54422  8.26178 8.26114
overlap_pct         55.1606 55.2824  47.011  47.0335  62.6626 62.5689
kvco_ratio          1.15316 1.1574   1.32226 1.31823  1.11138 1.1068
switch_cpu_s        13.9    10.6     12.6    12.8     19.8    10.0
cpu_s               461.1   318.6    322.6   334.6    593.9   424.9
==================  ===============  ===============  ===============

No figure of the vco bench moved by more than 0.6 % of its margin to the
limit (kvco_ratio at slow). The model bench gave the figures below with the
same change, at its corners and at its crossings.

==================  ===============  ===============  ===============
Figure              typical          slow             fast
==================  ===============  ===============  ===============
bw_min_mhz          4.87887 4.88328  4.03568 4.04459  5.58038 5.58043
bw_max_mhz          5.61377 5.62103  4.78454 4.7901   6.15906 6.1582
pm_min_deg          61.1217 61.1129  60.7111 60.6987  60.1491 60.1492
relock_us           0.596   0.596    0.852   0.852    0.528   0.528
cold_start_us       2.492   2.492    2.892   2.896    2.492   2.48
cpu_bands_up_s      83.4    88.7     149.7   132.6    121.3   86.5
cpu_bands_down_s    149.8   159.3    165.6   133.1    294.4   258.1
cpu_s               298.0   318.4    370.4   313.1    512.7   434.6
==================  ===============  ===============  ===============

==================  ===============  ===============
Figure              slow_cold        fast_passives
==================  ===============  ===============
bw_min_mhz          4.37818 4.4299   4.60205 4.59213
bw_max_mhz          4.88035 4.86823  5.12179 5.1422
pm_min_deg          60.5    60.5275  59.951  59.9018
relock_us           0.86    0.86     0.88    0.88
cold_start_us       2.76    2.764    2.616   2.612
cpu_bands_up_s      192.5   154.5    200.2   142.2
cpu_bands_down_s    232.3   152.8    236.3   150.6
cpu_s               498.9   358.5    529.8   360.4
==================  ===============  ===============

The model bench was put back to the extracted view. At slow_cold its least
bandwidth moved from 4.378 to 4.430 MHz, 3.75 % of the margin of the
crossing row, because the KVCO of band 29 at N = 24 went from 1.573 to
1.604 GHz/V. The bench reads that slope over about 0.1 V from plateaus that
the step pattern alone moves by up to 0.04 %, so any change to the sweep's
deck can move it by a few percent. Every other figure of the model bench
moved by less than 1 % of its margin. The loop bench, the lock-band search
of the spur and jitter benches and the overlap seeds keep the extracted
view as well.

The vco bench runs three times in CI, with band tables of about 1330 CPU s
in all at the CPU of the runs before the change, so the change saves about
1 CPU minute a CI run.

9.6 One model build for the unit tests
--------------------------------------

The model harness tests and the step response test of the model stage each
built the model with Verilator, 27.9 and 25.5 s of the 68.8 CPU s that
pytest took (its own durations, tree f8146c4 with the band sweep test of
section 9.5 not yet committed). They now share one build in a session
fixture. pytest took 34.8 CPU s afterwards (tree 8d3090b), with the same
517 tests passed. This saves about 0.5 CPU minute of ``make test``.

The other parts of ``make test`` were measured one after the other on one
core (trees 496fb22 and f8146c4, which do not differ in them), as given
below. The divider and preset checks are single transistor runs at their
step bounds and were left as they are.

================  =======
Part              CPU (s)
================  =======
divider_check     330.6
preset_check      263.5
bringup           29.6
logic_tests       0.3
unit_tests        68.8
================  =======

9.7 Liberty of the flow steps
-----------------------------

Each of the 16 OpenROAD steps of the flow reads the Liberty of both corners
before its own work. That takes about 6.5 CPU s a step and 104 s a run, and
it is most of the cost of the floorplan and placement steps. Reading the slow
corner's five files took 4.35 CPU s from the platform's gzip files and
3.22 s from plain copies. ``flow/run.sh`` now writes plain copies of both
corners' files into the run folder once (about 6 CPU s with the two
queries of the flow's file lists) and passes them to every step. The
synthesis keeps the platform's files.

The flow bench ran before (tree 496fb22) and after (tree 8d3090b) with one
routing thread. Its figures, the route log's violations and wire length,
the corner slack report, the final SDC and the final report's metrics were
identical. It took 527.2 CPU s before and 441.9 s after, on a machine
whose load differed between the two runs (detailed routing alone took
287.2 and 237.2 s). From the Liberty reads measured alone the change saves
about 30 CPU s a flow run, so about 1 CPU minute a CI run with the rerun of
the fault flow_no_derate.

9.8 Where the CPU goes
----------------------

Under ``signoff sim --corner C`` the crossing rows run too, at corner C with
their own conditions. A model bench at typical therefore made three runs
(typical 298.0 CPU s, at -40 C 438.2 s, with the passives 20 % high
348.9 s, tree 496fb22), so a single corner is better run in the sign-off's
environment by hand, as in section 9.5.

The crossing rows of the model bench cost more than its corners for two
reasons. Below 0 C every band sweep steps at 3 ps in place of 4 ps (the
vco bench's cold bound), and the fast corner is at -40 C as well, which
made it as costly as the crossings here (512.7 CPU s against 370.4 s at
slow, tree 496fb22). A corner whose ring cannot reach 6.0 GHz or 3.0 GHz
from the first chunk of bands also runs a second transient. Typical
measured bands 4 to 22, slow and fast_passives 4 to 27, slow_cold 4 to 30
and fast 2 to 22. The pump and PFD fits cost more below 0 C as well (the
pump 11.9 CPU s at typical against 34.9 s at typical and -40 C, the PFD
4.3 s at slow against 18.5 s at slow_cold).

The flow spends 287 of its 527 CPU s in detailed routing and about 104 s
in the Liberty reads of section 9.7. After the last file that the bench
reads, only the GDS merge (3.7 CPU s), which the routed-logic plot reads,
and the IR drop analysis inside the final report are left, so the flow was
not cut short.

Every model and loop bench run builds the model once (20 to 27 CPU s in
the compiler), eleven builds in CI, and the bring-up builds its own top.
The build flags are set where the model is built and were left as they
are (section 4.21).

The changes of sections 9.5 to 9.7 save about 2.5 CPU minutes a CI run, well
short of the 15 to 20 minutes that the drift bench and the larger logic
need. The band fits of the model and loop benches, about 45 CPU minutes a CI
run, are the largest part left. No change to their sweep deck can keep every
figure within 2 % of its margin while the least bandwidth at slow_cold
reads a slope that the step pattern alone moves by a few percent of its
margin (section 9.5).

9.9 The tracking logic in CI
----------------------------

The tracking logic brings the flow from 561 CPU s in the closing CI run at
tree 00c7fe6 to about 1300 s (1255 to 1581 s in four runs at trees 68d715d
and 698c42a on a shared machine, routed layout), because its BAND_TABLE
entries carry 260 more flip-flops (section 7.6). A lower core utilisation
did not help: at 30 and 25 % in place of 40 % the flow took 1255 and
1358 CPU s and its detailed routing 13.3 and 15.1 CPU minutes, within the
spread of the runs at 40 %. Four changes take that cost out of CI's wall
time again.

* The flow bench reads the derate of the constraints before the flow. With
  none it prints a derate of 0 and stops without routing, since the flow
  would time and repair the logic with no on-chip variation. The fault
  flow_no_derate therefore costs seconds in place of a whole flow. The
  judged figure of a whole run still comes from the final SDC.
* Every model build compiles the same C++ from the same sources, so the
  builds share their objects through ccache in the project's build folder.
  The model with the tracking logic took 46.1 CPU s to build from a clean
  clone at tree e58f20c, and a second build in another folder 2.9 s.
* Under the sign-off the flow routes on one thread, which took about 15 %
  less CPU than two (section 9.8). The sign-off starts the runs in the
  order of the rows that need them, not of the benches, so the flow started
  about 37 minutes into the sign-off beside the loop bench at fast, and the
  comparator, crossing and fault runs went on beside it.
* The savings of sections 9.5 to 9.7.

By the figures of the run at 00c7fe6, the flow adds about 12 CPU minutes,
the flow fault gives back 9, the shared model builds about 2, one routing
thread about 3 and sections 9.5 to 9.7 about 2.5, while the logic bench's
21 cases, its fault and the harness's ramp case add about 2. The sum is
about 214 CPU minutes.

The closing CI run at tree e8a996e, on a clean clone with HOME empty under
``taskset -c 0,1``, took 94.8 minutes and 180.6 CPU minutes by its own
total, 169.2 by the benches' own counts (loop 51.1, model 26.2, flow 17.0,
vco 17.0, comparator 8.5, phase 8.2, spur 7.8, jitter 4.0, logic 0.3,
faults 29.0) and 10.2 for ``make test``. Every row and three of the four
faults passed, and the rows of the pending list stood open. The flow fault
was not caught: the bench stopped at the constraints with exit status 1, so
the sign-off read the run as giving no value, whereas a fault must take its
row from pass to fail. The bench now exits 0 after printing a derate of 0,
and the faulted bench then gave ``row flow_derate, missed: 0 %`` under
``signoff sim`` on a patched copy, with every routed row unmeasured.

9.10 The divider bench in CI
----------------------------

The divider bench joins the sign-off for the row divider_fast_hot, at one
corner with two supplies. Each run holds 13 settings of 4N clock periods
at a 2.5 ps bound, and took 328.7 and 330.1 CPU s in a clean clone of tree
d0a931d, so the bench adds about 11 CPU minutes, about 6 minutes of wall
time on two cores. ``make test`` runs the same check at typical, which now
counts three output periods in place of one, so each of its runs lasts
twice as long, and it took 327.1 CPU s in the same clone. The 2/3 cell grew
from 44 to 48 devices and the divider from 232 to 249, about 3 % of the
loop bench's transistor deck. The transistor run at fast now stops at its
2.5 ps bound and passes at 2 ps, which the bench does on its own (762.2 CPU s
for the bench at fast against 769.8 s at tree 1b7b4da, where it passed at
2.5 ps, both beside other runs). The loop bench at typical and slow took
579.1 and 592.1 CPU s in the same clone.
