.. ---------------------------------------------------------------------------
.. phase_cpu.rst  CPU cost of the static phase bench
.. ---------------------------------------------------------------------------

=========================================
achtileclock static phase bench CPU cost
=========================================

1. Design
=========

The phase bench measures the static phase offset of the PFD, pump, loop
filter and bias on transistors. It runs 32 mismatch seeds at vmid and the
nominal circuit at vl, vmid and vh, two ngspice processes at a time. Each
run holds one warm reference cycle at zero offset and one cycle at each of
the offsets -250, -30, +30 and +250 ps, and the offset is interpolated
between the two charges around zero. Its budget is 8 CPU minutes (480 s)
a corner (achtileclock architecture, section 6, Verification), and the bench
should stay near 400 s so that a loaded CI machine keeps it under 480 s.

2. Where the time went
======================

At tree 756c70a every run took exactly 2343 time points with no rejected
step, at every seed and corner. A run took 6860 to 7490 Newton iterations
on average at each corner, of which 500 to 1100 found the operating point.
The step sequence is set by breakpoints and the step bound alone. ngspice
cuts the step to a tenth at every breakpoint, so the paced windows, with a
breakpoint every 5 ps, cost about one time point a picosecond. The windows
after the rising edges held about 1460 of the 2343 points, and the run went
on for 4 ns after the last cycle's charge window had closed.

The changes below were measured one after another in trial runs of the
nominal circuit and seed 12 at typical, the fourth at slow with the uic
start of attempt 2. The table gives the time points of a run. The charges
of the -30 and +30 ps cycles moved by at most 0.0001 fC in these runs.

=============================================================  ===========
Change                                                         Time points
=============================================================  ===========
None (756c70a)                                                 2343
Run ends 100 ps after the last charge window, not 4 ns         2205
Paced for 60 ps after the earlier rising edge and from the     2051
later one, not over the whole span between them
Quiet step bound 100 ps, not 50 ps                             1759
Paced for 150 ps after the later rising edge, not 200 ps,      1373
and for 30 ps after each falling edge, not 60 ps
A window ends at its stated end, not one breakpoint later      1336
=============================================================  ===========

At slow the PFD's reset ends up to 130 ps after the later edge, inside the
150 ps window. Breakpoints 10 ps apart would have halved the
cost of the windows, but they moved the offset by 0.8 ps at typical against
5 ps on the nominal run and seed 12, and 2.5 ps apart moved it by 0.14 to
0.16 ps, so the breakpoints stay 5 ps apart.

Every seed starting from the nominal operating point with uic, which saved
about 560 iterations a run, was tried and dropped. At the 100 ps bound the
run stopped with "timestep too small" at 81 ps (node ibias) while the
mismatched bias settled, on 2 of 32 seeds at typical and 21 of 32 at
typical and -40 C, and each stopped seed was rerun at 5 ps throughout. Seeds
therefore solve their own operating point from the nominal bias and pump
nodes, as before. A seed whose operating point fails starts with uic, and
the first 200 ps of such a run are paced, which held every such seed at
slow and -40 C.

3. Records
==========

Each attempt is listed below with its tree, its run folders and the bench's
cpu_s at each corner. Attempt 1 is the CI run, whose bench folders are under
/tmp/ci2/build/signoff/achtileclock/spec/phase. Attempts 2 and 3 were run one
corner at a time with ``signoff sim -j 1 signoff/achtileclock.toml phase
--corner C``, which also runs the row at -40 C of that process. Every figure
comes from the schematic.

=======  ===============================  ========  =======================  =======  ======  ======  ===========
Attempt  Change                           Tree      Run folders              typical  slow    fast    slow -40 C
=======  ===============================  ========  =======================  =======  ======  ======  ===========
1        none                             756c70a   /tmp/ci2                 506.1    526.5   510.9   424.1
2        windows, step bound, tail, and   f569ea9   /tmp/phase2t             361.4    -       -       -
         seeds from the nominal point
         with uic
3        windows, step bound and tail,    2bb13df   /tmp/phase3t, phase3s,   329.5    381.8   383.0   424.9
         seeds solve their own point                phase3f
=======  ===============================  ========  =======================  =======  ======  ======  ===========

Attempt 2 was stopped after typical, because 2 of its seeds there and 21 at
typical and -40 C (662.9 s) stopped after the uic start and were rerun at
5 ps throughout. Attempt 3 meets the budget at typical, slow and fast with
97 s or more to spare, and at slow and -40 C with 55 s. Its iterations fell
by 31 % at typical, 32 % at slow, 30 % at fast and 28 % at slow and -40 C. The CPU time of an iteration varies
with the load on the machine. At slow and -40 C it was 1.6 ms in the CI run
and 2.3 ms in attempt 3, so that corner's cpu_s did not fall.

In the CI run at 79955b9, which holds attempt 3, the bench cost 444.6,
453.1 and 473.7 CPU s at typical, slow and fast, and 579.6 s at slow and
-40 C, with the flow bench's threads and make test beside it (run folders
under /tmp/ci5/build/signoff/achtileclock/spec/phase). The three corners
meet the budget there, and slow and -40 C misses it by 100 s. Its figures
were those of attempt 3.

The figures of attempts 1 and 3 are compared below. No seed moved by more
than 0.002 ps at any corner.

===============  ========  ========  ========  ========  ========  ========  ========  ========
Figure (ps)      typical   typical   slow      slow      fast      fast      slow -40  slow -40
                 1         3         1         3         1         3         1         3
===============  ========  ========  ========  ========  ========  ========  ========  ========
offset           24.533    24.533    26.355    26.355    24.983    24.984    25.139    25.140
mean             -1.135    -1.134    -1.163    -1.163    -1.316    -1.316    -0.603    -0.603
sigma            7.799     7.799     8.397     8.397     7.889     7.889     8.179     8.179
worst            -18.157   -18.157   -19.982   -19.983   -17.702   -17.703   -20.067   -20.067
worst seed       12        12        12        12        12        12        12        12
nominal at vl    -0.784    -0.784    -1.624    -1.624    -0.299    -0.299    -0.339    -0.338
nominal at vmid  -1.999    -1.998    -2.038    -2.038    -2.187    -2.187    -1.297    -1.297
nominal at vh    -1.747    -1.748    -2.424    -2.423    -1.967    -1.967    -1.143    -1.143
===============  ========  ========  ========  ========  ========  ========  ========  ========

Attempt 2 gave, at typical, 24.536 (offset), -1.130 (mean), 7.802 (sigma)
and -18.148 (worst, seed 12), with the nominal figures of attempt 3. Its
seeds moved by up to 0.013 ps from the uic start, and seed 21, rerun at
5 ps throughout, by 0.122 ps.

4. Fault
========

The third fault (the pump's up source with two of its six instances) was
applied to a copy of tree 2d1c306, which holds attempt 3, and the bench was
run there at typical (run folder /tmp/phasefaultrun/spec/phase/typical). The
row misses as it should, with the figures below against the fault's run in
the CI run at 756c70a.

=============  ========  ========
Figure         756c70a   2d1c306
=============  ========  ========
offset (ps)    174.492   174.050
worst seed     16        16
cpu_s          478.4     375.5
=============  ========  ========

The faulty crossing lies between the +30 and +250 ps points, so it depends
on the +250 ps charge, whose pulse is now stepped at up to 100 ps between
the two edges. That explains the 0.44 ps change. At typical and -40 C the
same copy gave 165.45 ps.
