.. ---------------------------------------------------------------------------
.. crossings.rst  block benches at the corner crossings
.. ---------------------------------------------------------------------------

===========================================
achtileclock block benches at the crossings
===========================================

1. Crossings
============

The sign-off corners move process, supply, temperature and the spread of
the passives together. Slow devices come with the low supply, 125 C and
passives 20 % high, and fast devices with the high supply, -40 C and passives
20 % low. The specification's ranges allow other pairings, and four of them
are run here with the shortest bench of each block. Slow devices at -40 C
give the ring its least current, which threatens band 31 at VH. Fast devices
at the low supply and 125 C raise band 0 at VL towards its bound. The two
passives crossings set the resistors and capacitors against the devices,
which moves the bias currents, the fine path's gain and the loop filter.

Each crossing takes a sign-off corner and changes the values listed below.
cwire and sigma_vt keep the values of the corner.

=============  =======  =====  =======  ========  ======  ======
Crossing       Corner   Proc.  vdd (V)  T (C)     rscale  cscale
=============  =======  =====  =======  ========  ======  ======
slow_cold      slow     ss     0.665    -40       1.2     1.2
fast_hot       fast     ff     0.665    125       0.8     0.8
slow_passives  slow     ss     0.665    125       0.8     0.8
fast_passives  fast     ff     0.735    -40       1.2     1.2
=============  =======  =====  =======  ========  ======  ======

The crossings are defined once, as ``CROSSINGS`` in benches/vco.py, and
every bench below builds its corner from that table and the locked limits
file.

2. Benches
==========

Each bench listed below ran once at every crossing, one bench at a time.
``make crossings`` runs them all again through benches/crossings.py, which
exits non-zero when a bench fails or misses its own check. The set took
about 4000 CPU s, and ``make crossings`` takes about 50 minutes, since the
divider and model benches run two ngspice processes at a time and the
others one.

=======  ==================================  ======================================
Bench    Blocks                              Checks
=======  ==================================  ======================================
vco      bias, band_dac, ring, out_buffer    range_low, range_high, start of the
                                             ring, clk swing
divider  div23, divider                      first fb edge and three
                                             divisions, N = 12 to 24, each
                                             from N x 250 MHz
model    pump, PFD, window_comp, loop        bandwidth_low, bandwidth_high,
         dynamics                            phase_margin, relock, cold_start
preset   loop_filter preset, PFD release,    first pump pulse under 300 ps, first
         window_comp                         three samples in band, N = 24
=======  ==================================  ======================================

The commands for crossing NAME are listed below. DIR is the run folder and
BASE the crossing's corner.

=======  ======================================================================
Bench    Command
=======  ======================================================================
vco      ``python3 benches/vco.py crossing NAME``
divider  ``python3 benches/divider.py DIR --corner NAME``
model    ``signoff sim signoff/achtileclock.toml model --corner BASE --at ...``
preset   ``python3 benches/preset.py DIR --corner NAME``
=======  ======================================================================

The model bench runs under the sign-off with the crossing's corner and one
``--at`` for each value that differs from it, for example
``--corner fast --at vdd=0.665 --at temp=125`` for fast_hot. The header of
each such run carries the changed values (``.temp 125.0`` and
``.param vdd=0.665`` in that case), and the sign-off names the run after
them.

Every transistor figure below comes from the schematic with the estimated
wire loads. The model figures come from the loop model fitted to schematic
block runs at the same crossing. The run folders are
``build/crossings/BENCH-CROSSING``, and the tree of each run is the
``git describe`` in its describe.txt. Other work landed while the runs were
made, so the trees differ from run to run. No commit between the first and
the last of them changed a circuit, the logic, the model or the measurement
code that these benches use.

3. Oscillator
=============

The oscillator bench measures bands 0 and 31 at VL, the window centre and VH
in one transient, with the bias cell, band DAC, ring and output buffer on
transistors. The frequencies below are in GHz, and clk levels are the least
high and the greatest low level of the ring output in the measuring windows,
as a share of vdd.

=============  ====  ======  ======  ======  =====  ======  ====  =============
Crossing       Band  VL      Centre  VH      clk    clk     CPU   Tree
                                             high   low     (s)
=============  ====  ======  ======  ======  =====  ======  ====  =============
slow_cold      0     1.4329  1.6237  1.8248  1.006  -0.002  23.8  4ac8cb9-dirty
slow_cold      31    5.9489  6.0908  6.2119
fast_hot       0     2.8507  3.2007  3.5915  1.001  0.010   28.4  4ac8cb9-dirty
fast_hot       31    8.2585  8.4759  8.6823
slow_passives  0     2.6177  2.9700  3.3422  1.002  0.004   26.9  988118e-dirty
slow_passives  31    7.7288  7.9218  8.0730
fast_passives  0     1.5310  1.7421  1.9584  1.005  -0.001  30.8  988118e-dirty
fast_passives  31    6.2620  6.4380  6.5965
=============  ====  ======  ======  ======  =====  ======  ====  =============

The ring starts and runs at both bands at every crossing, and clk swings
from rail to rail into the divider. Both range rows are met everywhere. The
least margins are at the first two crossings. Band 31 at VH reaches
6.21 GHz at slow_cold, 3.5 % above the range_high bound of 6.0 GHz, and
band 0 at VL comes to 2.85 GHz at fast_hot, 5 % under the range_low bound of
3.0 GHz.

4. Divider
==========

The divider check runs the transistor divider once for each N from 12 to
24, each clocked at N x 250 MHz as in a locked loop, and counts the first
fb edge and the three output periods after it. The table below gives the
runs at the four crossings, and at fast devices at 125 C with the high
supply, from a clean clone of tree d0a931d (schematic, one ngspice process
at a time beside other runs). The delay runs from the clk edge that
completes a division to the fb edge.

=====================  ========  ==========  =======  =======================
Crossing               Settings  Delay (ps)  CPU (s)  Run
                       passed
=====================  ========  ==========  =======  =======================
slow_cold              13 of 13  30.3-30.7   339.8    divider check
fast_hot               13 of 13  25.5-25.9   338.2    divider check
slow_passives          13 of 13  32.9-33.4   340.1    divider check
fast_passives          13 of 13  21.0-21.3   337.6    divider check
fast, 0.735 V, 125 C   13 of 13  23.2-23.5   328.7    sign-off divider bench
=====================  ========  ==========  =======  =======================

Every setting gives its first fb edge on the Nth clk edge after the release
and divides by N in each of the three periods. Before the 2/3 cell was
mended, the same count at fast devices and 125 C missed 8 settings at
0.665 V and 10 at 0.735 V (tree cf5a861, design notes, section 2.10),
while the first edge and one period had passed at fast_hot. The first edge
of each N is listed in the divider check record, section 3.

5. Loop model
=============

The model bench fits the bands, pump currents, PFD reset pulse, comparator
trips and divider delay at the crossing, and runs the loop model over
N = 12 to 24 with cold start and relock. The figures below are judged
against the specification's rows.

=============  =======  =======  ======  ======  ======  =======  ==============
Crossing       bw_min   bw_max   PM min  Relock  Cold    CPU (s)  Tree
               (MHz)    (MHz)    (deg)   (us)    start
                                                 (us)
=============  =======  =======  ======  ======  ======  =======  ==============
slow_cold      4.378    4.880    60.50   0.860   2.760   237.0    d0a931d
fast_hot       5.182    7.104    59.84   0.528   2.748   192.6    d0a931d
slow_passives  5.050    6.700    59.69   0.528   2.576   182.9    d0a931d
fast_passives  4.602    5.122    59.95   0.880   2.628   237.7    d0a931d
Limit          >= 3.0   <= 9.0   >= 55   <= 1.5  <= 15
=============  =======  =======  ======  ======  ======  =======  ==============

The runs were ``signoff sim`` of the model bench at the crossing's corner
with its values given by ``--at``, in a clean clone of tree d0a931d, after
the divider's repair (schematic cells, model loop). Every row is met at
every crossing. The least phase margin is 59.69 degrees (slow_passives) and
the least bandwidth 4.38 MHz (slow_cold). Relock and cold start stay far inside their bounds. KVCO goes as 1/R of
the fine path, so it follows the passives rather than the devices. With
passives 20 % high (slow_cold, fast_passives) the filter resistor is
12.6 kOhm and KVCO 1.6 to 1.9 GHz/V, and with passives 20 % low (fast_hot,
slow_passives) the resistor is 8.4 kOhm and KVCO 2.5 to 3.5 GHz/V. Icp R
KVCO changes little, so the bandwidth holds. The slow_cold and fast_passives
runs took their comparator trips from zero starts (section 8).

The lock point lies closest to the window's upper trip at fast_passives,
where N = 24 locks in band 26 at 0.4754 V, 0.8 mV under the fitted VH trip
of 0.4762 V (tree d0a931d). The search steps up from the middle band and
stops at the first band whose lock point lies in the window, so the lock
point of that band can lie near VH. At the sign-off corners the same margin
is 23 mV or more.

6. Preset release
=================

The preset-release bench runs the bias, PFD, pump, loop filter, window
comparator and divider on transistors at N = 24, with the logic in Icarus
co-simulation and a pulse source in place of the oscillator. The table below
gives the first pump pulse after the PFD's release and the number of the
first three reference samples that find vc1 in band.

=============  ==========  ===========  ========  =======  ==============
Crossing       PFD         First pulse  Samples   CPU (s)  Tree
               release     (ps)         in band
               (ns)
=============  ==========  ===========  ========  =======  ==============
slow_cold      21.786      75.6         3 of 3    126.4    d0a931d
fast_hot       21.784      70.7         3 of 3    114.7    d0a931d
slow_passives  21.789      87.4         3 of 3    113.1    d0a931d
fast_passives  21.782      59.6         3 of 3    120.3    d0a931d
=============  ==========  ===========  ========  =======  ==============

Every crossing meets both checks of the bench. The first pulse moves from
59.6 ps at fast_passives to 87.4 ps at slow_passives, against 69.9 ps at
typical, and stays far under the 300 ps check. The runs were
``benches/preset.py DIR --corner NAME`` in a clean clone of tree d0a931d,
each from initial conditions. With the first keepers of the 2/3 cell the
slow_cold run gave 1403.8 ps, because the keeper of q2b held it against its
reset (design notes, section 2.12).

7. Spur and static phase
========================

The spur bench holds the PFD, pump, loop filter, window comparator and bias
on transistors in lock at N = 24, with fb at the offset of zero net pump
charge, and takes KVCO from its own oscillator runs at the crossing. The
phase bench finds the zero-charge offset of PFD and pump at code 24 and vmid
for 32 mismatch seeds. Both ran under the sign-off with the same ``--at``
values as the model bench (``benches/crossings.py --bench spur --bench
phase``). The figures are listed below, with the corners' own figures for
comparison.

=============  =======  ======  =======  ====  =====  ==========  =====  =============
Run            Spur     Ripple  KVCO     Band  CPU    Static      CPU    Tree (spur,
               (dBc)    (uV)    (GHz/V)        (s)    phase (ps)  (s)    phase)
=============  =======  ======  =======  ====  =====  ==========  =====  =============
slow_cold      -107.83  1.284   1.582    30    93.7   25.14       436.7  1001328,
                                                                         a3d73f0-dirty
fast_hot       -93.15   3.693   2.978    14    77.8   26.20       413.3  1001328,
                                                                         847bcb4-dirty
slow_passives  -92.45   4.347   2.742    16    66.4   30.74       389.6  1001328
fast_passives  -98.93   3.234   1.748    27    105.4  20.23       544.2  1001328
typical        -98.00   2.919   2.157    22    69.2   24.53       501.9
slow           -102.70  2.498   1.467    27    62.6   26.36       507.5
fast           -96.07   2.516   3.124    18    87.4   24.98       435.5
Limit          <= -35                                 <= 60
=============  =======  ======  =======  ====  =====  ==========  =====  =============

Both rows are met at every crossing with wide margin. The spur is largest
with the passives at 0.8 against slow devices (-92.5 dBc), where KVCO goes
to 2.74 GHz/V as 1/R of the fine path and the ripple is the largest met. The static phase error is
largest there too (30.7 ps), because the smaller source resistors of the
pump mirrors degenerate the mismatch less. Seed 12 is the worst seed at every
corner and crossing. The corner rows come from ``build/dev/spur-CORNER`` and
``build/dev/phase-CORNER``.

8. Failures at the crossings
============================

The model, preset, spur and phase benches stopped at the crossings below
0 C, and each was mended in the bench. Neither is a fault of the circuit, which
decides correctly in every transient that starts.

8.1 Comparator fit without an operating point
---------------------------------------------

The model bench stopped at slow_cold and at fast_passives in the comparator
fit, with "Transient op failed, timestep too small" at many of the vc1 steps
of the bisection. While ref is high, the set devices of the window
comparator's two held latches are off, so each latch is a free
cross-coupled pair with no unique DC state. At -40 C with ss devices, or
with ff devices and slow passives, the operating point either failed or
settled on the metastable point (below and belowb both at 0.322 V at
slow_cold, vc1 = 0.2127 V). The fit now reruns with every step started from
zero (``uic``) when the first run stops with "timestep too small", so the
sign-off corners keep their operating-point start and their figures. The
trips from the two starts were compared at the sign-off corners, where both
work, as listed below (V).

========  =========  =========  =========  =========
Corner    VL trip    VL trip    VH trip    VH trip
          (op)       (zero)     (op)       (zero)
========  =========  =========  =========  =========
typical   0.245482   0.245161   0.454146   0.454712
slow      0.233311   0.232873   0.432274   0.432420
fast      0.257676   0.257450   0.476817   0.477139
========  =========  =========  =========  =========

The two starts differ by at most 0.57 mV, which is small against the 200 to
220 mV between the trips.

The bisection has since been replaced by the comparator bench's search of
the nominal circuit in one transient (design notes, section 8.6), which
keeps the same restart from zero where the operating point fails. No
restart was needed at any corner or crossing of the sign-off.

8.2 Preset release
------------------

The preset-release bench stopped at slow_cold and fast_passives in the
operating point, for the same latches and the PFD and divider states beside
them. It now tries the run three times at most, on "timestep too small". The
first try starts from the operating point at a 2.5 ps maximum step, the
second from zero with both resets held high for the first nanosecond, and
the third from zero at 1.25 ps. slow_cold passed on the second try. At
fast_passives the second try stopped at 26.65 ns, 4.9 ns after the PFD's
release, with the kit's schematic cells, and the third try passed. The
typical run of ``make test`` passes on the first try with an unchanged
deck.

8.3 Spur deck without an operating point
----------------------------------------

At slow_cold the spur deck as a whole has no operating point. Every spur
run now starts from initial conditions, with the bias cell's nodes set from
its own operating point and the clocks starting after 8 ns. The typical
corner gave the same figures from both starts.

8.4 Mismatch seeds without an operating point
---------------------------------------------

Seeds 2, 18 and 19 at slow_cold, and seed 29 at fast, found no operating
point (NaN on ibias and on the pump regulators' mirror nodes). Every phase
run now starts its Newton iteration from the nominal operating point at the
same corner, and a run that still fails starts from every node of that
point with ``uic`` and settles within its first cycle, which is not
measured. Seed 1 at slow_cold gave -1.654 ps from its own operating point and
-1.658 ps from the fallback.

9. Cases kept as rows
=====================

Each bench mend above is kept in the sign-off as a row of the project's own
configuration at the crossing that found it, so CI reruns the mended path.
The rows hold the specification's limits. The preset bench is not a
sign-off bench and has no row of its own, so its two mended crossings
(slow_cold and fast_passives, section 8.2) are listed here instead, and are
rerun by ``make crossings`` outside CI, as every crossing run is.

===========================  =======  =====================  ==========
Row                          Bench    Corner and values      Limit
===========================  =======  =====================  ==========
bandwidth_low_slow_cold      model    slow, -40 C            >= 3.0 MHz
cold_start_fast_passives     model    fast, passives 1.2     <= 15 us
reference_spur_slow_cold     spur     slow, -40 C            <= -35 dBc
static_phase_slow_cold       phase    slow, -40 C            <= 60 ps
divider_fast_hot             divider  fast, 125 C, 0.665     0 settings
                                      and 0.735 V            missed
===========================  =======  =====================  ==========

divider_fast_hot holds fast_hot and the same point at the high supply,
where the divider once miscounted after its first output period (section
4), so the sign-off runs the divider bench at both.


10. Oscillator and comparator after the quiet band switch
=========================================================

The band DAC's decode was changed so that a band switch leaves pbias alone
(design notes, section 1.10), and the window comparator gained an
auto-zeroed amplifier ahead of its latch (design notes, section 8). The
oscillator bench and the comparator bench then ran at every crossing, at
tree 4c5d976, one bench at a time (``make crossings``, run folders under
``build/crossings``). The oscillator figures are in GHz, as in section 3.

=============  ====  ======  ======  ======  =====  ======  ====
Crossing       Band  VL      Centre  VH      clk    clk     CPU
                                             high   low     (s)
=============  ====  ======  ======  ======  =====  ======  ====
slow_cold      0     1.4337  1.6245  1.8256  1.006  -0.002  21.9
slow_cold      31    5.9491  6.0890  6.1980
fast_hot       0     2.7595  3.1153  3.5117  1.001  0.011   23.8
fast_hot       31    8.2582  8.4698  8.6681
slow_passives  0     2.5593  2.9157  3.2915  1.002  0.004   23.5
slow_passives  31    7.7250  7.9149  8.0499
fast_passives  0     1.5318  1.7430  1.9592  1.005  -0.001  29.0
fast_passives  31    6.2613  6.4302  6.5914
=============  ====  ======  ======  ======  =====  ======  ====

Both range rows are met at every crossing. Band 31 at VH reaches 6.198 GHz
at slow_cold, 3.3 % above the range_high bound, and band 0 at VL comes to
2.760 GHz at fast_hot, 8 % under the range_low bound, against 2.851 GHz
before. The comparator bench's figures over its 32 seeds are listed below
(mV).

=============  =========  ===============  =====
Crossing       offset_mv  Preset residual  CPU
                                           (s)
=============  =========  ===============  =====
slow_cold      5.635      0.264            241.4
fast_hot       6.349      0.011            243.8
slow_passives  6.458      1.090            253.3
fast_passives  4.451      0.262            315.7
=============  =========  ===============  =====

comparator_offset is met at every crossing, against the locked row's
15 mV, and C1 ends every preset within 1.1 mV of 0.5 vdd. The comparator
bench's search has since been given coarser breakpoints, which left its
figures within 0.025 mV at the sign-off corners (design notes, section
8.7); it was not rerun at the crossings.
