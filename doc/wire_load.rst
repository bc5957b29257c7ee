.. ---------------------------------------------------------------------------
.. wire_load.rst  margins with every wire load doubled
.. ---------------------------------------------------------------------------

==========================================
achtileclock margins at doubled wire load
==========================================

1. Design
=========

No analog block of the PLL is drawn on ASAP7, so every figure comes from the
schematic. Each local net carries an estimated wire load of {cwire} = 0.15 fF
to vss at every corner, 425 capacitors over the nine blocks and the two
parents. The layout step of this design is to double that load to 0.3 fF on
every net and to show how each margin moves. Every other value of the corner
stays its own.

The added 0.15 fF is small against the ring's stage nodes (70 fF each,
beside 600-fin devices) and against the loop filter (14 pF and 0.7 pF), so the
range, the band plan and the loop dynamics are expected to move little. It
weighs most on the small nodes of the PFD, the pump switches, the window
comparator and the divider's flip-flops.

2. Runs
=======

Every bench with corners is run at each corner that its rows name by
``make wire_load``, which calls the following for every bench and corner and
then writes the table in section 3::

   signoff sim signoff/achtileclock.toml BENCH --corner C --at cwire=3e-16 \
     --out build/wire_load/BENCH-C

The header of every deck then carries ``.param cwire=3e-16``, and the value
file of each run gives ``cwire=3e-16`` beside the corner, which the table's
generator checks. Each bench runs two ngspice processes of its own, so the
runs were made one at a time through the target's rules, without ``-j``. The
figures at the estimated load come from the CI run at tree 9310904, which
holds every bench and the rows that the configuration adds at crossings.
While the phase, jitter and spur benches had no CI figure yet, they were
also run without ``--at`` into ``build/wire_load/estimated/BENCH-C``, and
those runs gave the CI figures again. A crossing row
runs as a second leg of its bench at every corner asked for, with its own
settings (temp = -40 at slow, for example), and the CPU of a run includes
it.

The circuits and the model are those of 9310904 in every run. Other work was
landing while the runs were made, so the tree of each run differs. A tree
marked dirty held uncommitted work in the shared checkout, which for the
phase runs at typical included the phase bench itself, and the two runs of
each pair were made minutes apart. The bench code that these runs share with
CI changed in the comparator fit described in section 5.1 and, for the loop
bench at fast, in its settling step below 0 C (design notes, section 4.16),
which the loop run at fast in the table shares with the CI run. Every figure
comes from the schematic, and the loop-dynamics rows come from the model
fitted at the same corner and load.

The runs are listed below. Folders are under ``build/wire_load``, and the
tree is the run's own ``describe.txt``.

======  =======  =========  ==========================  =============  =======
Bench   Corner   Load       Folder                      Tree           CPU (s)
======  =======  =========  ==========================  =============  =======
vco     typical  doubled    vco-typical                 2cd7396        363
vco     slow     doubled    vco-slow                    47c60bc        324
vco     fast     doubled    vco-fast                    06cd5d4-dirty  456
model   typical  doubled    model-typical               06cd5d4-dirty  297
model   slow     doubled    first/model-slow            06cd5d4-dirty  322
model   slow     estimated  estimated/model-slow        2b021ec-dirty  904
model   slow     doubled    model-slow                  2b021ec-dirty  1002
model   fast     doubled    first/model-fast            245f4ee-dirty  stopped
model   fast     doubled    first/model-fast-2          c7e26db-dirty  303
model   fast     estimated  estimated/model-fast        2b021ec-dirty  1120
model   fast     doubled    model-fast                  9310904        1210
loop    typical  doubled    loop-typical                96737a9-dirty  1205
loop    slow     doubled    loop-slow                   cca539f-dirty  1117
loop    fast     doubled    stopped-loop-fast-acf442c   acf442c-dirty  stopped
loop    fast     doubled    loop-fast                   881edf6        1508
loop    fast     doubled    mended/loop-fast            847bcb4-dirty  1889
phase   typical  estimated  estimated/phase-typical     a8878a4-dirty  404
phase   typical  doubled    phase-typical               3555519-dirty  388
phase   slow     estimated  first/estimated/phase-slow  70c7f09        531
phase   slow     doubled    first/phase-slow            70c7f09        422
phase   slow     estimated  estimated/phase-slow        5f29c64-dirty  1424
phase   slow     doubled    phase-slow                  2b021ec-dirty  1173
phase   fast     estimated  estimated/phase-fast        70c7f09        481
phase   fast     doubled    phase-fast                  c4d6c4d        725
jitter  slow     estimated  estimated/jitter-slow       c4d6c4d        262
jitter  slow     doubled    jitter-slow                 c4d6c4d-dirty  259
spur    typical  estimated  estimated/spur-typical      c4d6c4d-dirty  244
spur    typical  doubled    spur-typical                c4d6c4d-dirty  276
spur    slow     estimated  estimated/spur-slow         5f29c64-dirty  258
spur    slow     doubled    spur-slow                   5f29c64-dirty  237
spur    fast     estimated  estimated/spur-fast         5f29c64-dirty  286
spur    fast     doubled    spur-fast                   5f29c64-dirty  323
======  =======  =========  ==========================  =============  =======

The runs marked stopped gave no figure and are described in section 5. The
run in ``mended/loop-fast`` was made from a copy of the tree at 847bcb4 with
the transistor run's step bound at 2.0 ps, which tried the mend of section
5.2, and the run in ``loop-fast`` at 881edf6 took that mend from the bench
itself.
The model runs at slow and fast and the phase runs at slow were repeated
once the configuration held its rows at crossings, and the repeats gave the
same figures for the rows they share (bandwidth_low 3.96655 MHz and
static_phase 30.811 ps at slow, for example). The runs without ``--at``
gave the CI figures again where CI has them. The runs that finished took
19713 CPU s in all.

3. Results
==========

.. Generated table begins.

The table below is generated by benches/wire_load.py (make wire_load). The
estimated figures come from the CI run at tree 9310904. The doubled figures
come from signoff sim with --at cwire=3e-16. A margin is the signed distance
to the limit in the row's unit, zero or positive when the row is met. The
change is the margin after less the margin before, also given as a percentage
of the margin before.

==============================  ==========================  ===========  =========  =========  =============  ============  ========  ==========
Row                             Corner                      Limit        Estimated  Doubled    Margin before  Margin after  Change    Change (%)
==============================  ==========================  ===========  =========  =========  =============  ============  ========  ==========
range_low (GHz)                 typical                     at most 3    1.909      1.907      +1.091         +1.093        +0.00217  +0.2
range_low (GHz)                 slow                        at most 3    1.905      1.903      +1.095         +1.097        +0.00202  +0.2
range_low (GHz)                 fast                        at most 3    2.149      2.146      +0.851         +0.8538       +0.00283  +0.3
range_high (GHz)                typical                     at least 6   7.363      7.356      +1.363         +1.356        -0.00704  -0.5
range_high (GHz)                slow                        at least 6   6.542      6.535      +0.5416        +0.5348       -0.00678  -1.3
range_high (GHz)                fast                        at least 6   8.274      8.268      +2.274         +2.268        -0.00624  -0.3
band_overlap (%)                typical                     at least 30  56.48      56.57      +26.48         +26.57        +0.0828   +0.3
band_overlap (%)                slow                        at least 30  46.94      46.87      +16.94         +16.87        -0.0722   -0.4
band_overlap (%)                fast                        at least 30  63.05      63.07      +33.05         +33.07        +0.0251   +0.1
kvco_ratio                      typical                     at most 2    1.156      1.154      +0.8437        +0.846        +0.00232  +0.3
kvco_ratio                      slow                        at most 2    1.308      1.306      +0.692         +0.694        +0.00199  +0.3
kvco_ratio                      fast                        at most 2    1.11       1.105      +0.8901        +0.8948       +0.00472  +0.5
bandwidth_low (MHz)             typical                     at least 3   4.896      4.901      +1.896         +1.901        +0.00547  +0.3
bandwidth_low (MHz)             slow                        at least 3   3.988      3.967      +0.9878        +0.9665       -0.02121  -2.1
bandwidth_low (MHz)             fast                        at least 3   5.599      5.567      +2.599         +2.567        -0.03185  -1.2
bandwidth_high (MHz)            typical                     at most 9    5.644      5.67       +3.356         +3.33         -0.02617  -0.8
bandwidth_high (MHz)            slow                        at most 9    4.967      4.975      +4.033         +4.025        -0.00789  -0.2
bandwidth_high (MHz)            fast                        at most 9    6.183      6.202      +2.817         +2.798        -0.0181   -0.6
phase_margin (deg)              typical                     at least 55  61.08      61.05      +6.085         +6.046        -0.0388   -0.6
phase_margin (deg)              slow                        at least 55  60.3       60.27      +5.296         +5.27         -0.0267   -0.5
phase_margin (deg)              fast                        at least 55  60.16      60.14      +5.159         +5.138        -0.0214   -0.4
relock (us)                     typical                     at most 1.5  0.592      0.588      +0.908         +0.912        +0.004    +0.4
relock (us)                     slow                        at most 1.5  0.784      0.78       +0.716         +0.72         +0.004    +0.6
relock (us)                     fast                        at most 1.5  0.528      0.528      +0.972         +0.972        0         0.0
cold_start (us)                 typical                     at most 15   2.464      2.476      +12.54         +12.52        -0.012    -0.1
cold_start (us)                 slow                        at most 15   2.956      3.012      +12.04         +11.99        -0.056    -0.5
cold_start (us)                 fast                        at most 15   2.448      2.452      +12.55         +12.55        -0.004    0.0
jitter (ps)                     slow                        at most 4    1.935      1.939      +2.065         +2.061        -0.0034   -0.2
jitter_stretch (ps) (stretch)   slow                        at most 3    1.935      1.939      +1.065         +1.061        -0.0034   -0.3
reference_spur (dBc)            typical                     at most -35  -98        -100.2     +63            +65.24        +2.24     +3.6
reference_spur (dBc)            slow                        at most -35  -102.7     -98.57     +67.7          +63.57        -4.13     -6.1
reference_spur (dBc)            fast                        at most -35  -96.07     -91.51     +61.07         +56.51        -4.56     -7.5
static_phase (ps)               typical                     at most 60   24.53      28.38      +35.47         +31.62        -3.846    -10.8
static_phase (ps)               slow                        at most 60   26.36      30.81      +33.64         +29.19        -4.456    -13.2
static_phase (ps)               fast                        at most 60   24.98      28.34      +35.02         +31.66        -3.354    -9.6
power (mW)                      typical                     at most 20   2.429      2.442      +17.57         +17.56        -0.013    -0.1
lock_typical (ps)               typical                     at most 10   1.237      1.24       +8.763         +8.76         -0.003    0.0
lock_typical_division           typical                     24           24         24         0              0             0         n/a
lock_typical_correction         typical                     at least 1   1          1          0              0             0         n/a
lock (ps)                       typical                     at most 10   1.237      1.24       +8.763         +8.76         -0.003    0.0
lock (ps)                       slow                        at most 10   2.624      2.309      +7.376         +7.691        +0.315    +4.3
lock (ps)                       fast                        at most 10   1.551      1.62       +8.449         +8.38         -0.069    -0.8
lock_division                   typical                     24           24         24         0              0             0         n/a
lock_division                   slow                        24           24         24         0              0             0         n/a
lock_division                   fast                        24           24         24         0              0             0         n/a
lock_correction                 typical                     at least 1   1          1          0              0             0         n/a
lock_correction                 slow                        at least 1   1          1          0              0             0         n/a
lock_correction                 fast                        at least 1   1          1          0              0             0         n/a
model_agreement (%)             typical                     at most 20   4.14       3.46       +15.86         +16.54        +0.68     +4.3
model_agreement (%)             slow                        at most 20   5.18       4.46       +14.82         +15.54        +0.72     +4.9
model_agreement (%)             fast                        at most 20   15.17      9.3        +4.83          +10.7         +5.87     +121.5
logic_passed                    typical                     at least 6   13         no corner  +7             n/a           n/a       n/a
logic_failed                    typical                     at most 0    0          no corner  0              n/a           n/a       n/a
logic_reset                     typical                     at most 0    0          no corner  0              n/a           n/a       n/a
flow_derate (%)                 typical                     at least 5   missing    no bench   missing        missing       missing   missing
flow_setup_slow (ns)            typical                     at least 0   missing    no bench   missing        missing       missing   missing
flow_hold_slow (ns)             typical                     at least 0   missing    no bench   missing        missing       missing   missing
flow_setup_fast (ns)            typical                     at least 0   missing    no bench   missing        missing       missing   missing
flow_hold_fast (ns)             typical                     at least 0   missing    no bench   missing        missing       missing   missing
flow_route                      typical                     at most 0    missing    no bench   missing        missing       missing   missing
bandwidth_low_slow_cold (MHz)   slow temp=-40               at least 3   4.463      4.422      +1.463         +1.422        -0.04068  -2.8
cold_start_fast_passives (us)   fast cscale=1.2 rscale=1.2  at most 15   2.648      2.6        +12.35         +12.4         +0.048    +0.4
reference_spur_slow_cold (dBc)  slow temp=-40               at most -35  -107.8     -94.06     +72.83         +59.06        -13.77    -18.9
static_phase_slow_cold (ps)     slow temp=-40               at most 60   25.14      30.63      +34.86         +29.37        -5.492    -15.8
==============================  ==========================  ===========  =========  =========  =============  ============  ========  ==========

The logic bench is given no corners (the logic bench runs the real-number
model with its typical parameters, and no analog corner reaches it), so no
wire load reaches its rows.

.. Generated table ends.

The lock rows and model_agreement at fast come from the loop bench with the
mend of section 5.2, whose transistor run stopped at its 2.5 ps bound and
ran again at 2.0 ps. The flow rows have no bench yet, and the flow times the
logic with its own parasitics, which cwire does not reach.

4. Largest moves
================

Every row with a figure at both loads stays met. Measured as a share of the
margin before, the three largest moves are the following:

* the reference spur rose by 4.1 dB at slow, 4.6 dB at fast and 13.8 dB at
  slow and -40 C (6.1, 7.5 and 18.9 % of the margin), and fell by 2.2 dB at
  typical, leaving every spur at -91.5 dBc or less against -35 dBc,
* static_phase lost 10.8, 13.2 and 9.6 % of its margin (typical, slow,
  fast), as the error grew by 3.8, 4.5 and 3.4 ps to 28.4, 30.8 and
  28.3 ps against 60 ps, and 15.8 % at slow and -40 C, where it grew by
  5.5 ps to 30.6 ps,
* bandwidth_low lost 2.1 % of its margin at slow, falling by 21 kHz to
  3.967 MHz against 3.0 MHz, 2.8 % at slow and -40 C, falling by 41 kHz to
  4.422 MHz, and 1.2 % at fast.

The static phase error grows because the PFD's reset pulse grows. The
pulse that the model bench fits rose from 39.3 to 49.0 ps at typical, from
53.0 to 66.8 ps at slow and from 30.5 to 37.4 ps at fast, by 22 to 26 %.
The up and down currents of a seed differ through mismatch, and both flow
for the reset pulse, so the offset that balances their charge scales with
the pulse. The error of every seed grew by the same factor, 1.20, 1.22 and
1.17 (correlation at least 0.999 over the 32 seeds), and by 1.22 at slow
and -40 C, while the nominal circuit moved by under 1 ps.

The spur rows follow the reference-rate ripple of vctrl, which is a few
microvolts here. It rose from 2.5 to 4.0 uV at slow, from 1.3 to 6.3 uV at
slow and -40 C and from 2.5 to 4.3 uV at fast, and fell from 2.9 to 2.2 uV
at typical, so a small change of the ripple moves the spur by several dB.
The jitter estimate at slow rose by 3.4 fs to 1.939 ps (0.2 % of the
margin), because the ring, which the added load barely reaches, sets
1.49 ps of it. Its pump and PFD terms rose from 0.167 to 0.187 ps and from
0.104 to 0.123 ps.

The oscillator barely moves, by 0.1 % in range_high, because each ring node
carries 70 fF and the added load is 0.15 fF. The lock row at slow and
model_agreement at typical and slow moved in the favourable direction, by 4
to 5 % of their margin. Both depend on the first phase error of the runs,
which grew by 4 to 9 ps at these corners with the doubled load, so these
moves are not taken as a trend.

5. Runs stopped at the fast corner
==================================

5.1 Window comparator operating point
-------------------------------------

The model bench and the loop bench both fit the window comparator's trips by
bisection, one transient a step, and each step starts from the operating
point with ref high. The hold latches (above and below with their
complements) have no defined state there, and the operating point puts
below near 0.35 V, its metastable point. At fast the first model run
(``first/model-fast``) found no operating point at one step, where gmin and
source stepping failed and every node went to NaN, and ngspice then stopped
with "timestep too small" on refin.

Single operating points of the same deck at fast found none at vc1 =
0.257440 V and 0.257455 V, and found one at 0.257450, 0.257454, 0.257456,
0.257460 and 0.257470 V. The step at 0.257455 V fails at the estimated load
too, as an operating point holds no capacitor. The doubled load moved the
lower trip by about 0.3 mV downwards, and the bisection then stepped on
0.257455 V, which the run at the estimated load never visited. The fault
lies in the fit, not in the comparator.

Since 537da08 the comparator fit reruns every step from zero (uic) when the
operating point fails, and the model and loop benches at fast then
complete. Against the steps that converged, the rerun moved the upper trip
by 10 uV and the lower one by 78 uV, both downwards. A ``.nodeset`` that
puts above and below low and their complements high also converged at
every step. It keeps a true operating point and gave the same lower trip as
the rerun at the doubled load.

5.2 Loop transistor run
-----------------------

The transistor run of the loop bench at fast stopped at 18.57 ns with
"timestep too small" and no node named, at its 2.5 ps step bound. That was
8.8 ns after pfd_rst fell, with the ring driving the divider. The same deck
at the estimated load runs to 49.6 ns in CI. The ringing of the TSPC
divider's floating nodes set the 2.5 ps bound, and the doubled load on
those nodes is taken to have moved it.

The loop bench now reruns a transistor run that stops once at a 2.0 ps
bound. With that mend the loop bench at fast and the doubled load ran to
the end (``loop-fast`` at 881edf6, 1508 CPU s), after the same stop at
18.57 ns. Its figures are listed below beside the CI run at 9310904 and the
first trial of the mend at 847bcb4, which still stepped the fast settling
run at 2.5 ps. Every row is met.

=====================  ==========  =========  ================  ================
Row                    Limit       CI         Doubled, 847bcb4  Doubled, 881edf6
=====================  ==========  =========  ================  ================
lock (ps)              at most 10  1.551      1.695             1.620
lock_division          24          24.000     24.000            24.000
lock_correction        at least 1  1          1                 1
model_agreement (%)    at most 20  15.17      9.30              9.30
=====================  ==========  =========  ================  ================

The step bound changes the transistor run as well as the load, so the
agreement of 9.30 % against 15.17 % (121 % of the margin in the table) is
not a move of the load alone. No run at the estimated load with the 2.0 ps
bound was made.
