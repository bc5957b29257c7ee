.. ---------------------------------------------------------------------------
.. datasheet.rst  datasheet of the per-tile clock PLL
.. ---------------------------------------------------------------------------

======================
achtileclock datasheet
======================

1. Overview
===========

achtileclock is the clock PLL of one accelerator tile, built to change
frequency for dynamic voltage and frequency scaling. It is an integer-N
charge-pump PLL that multiplies a 250 MHz reference by N = 12 to 24, so
clk_out runs from 3.0 to 6.0 GHz in 250 MHz steps. It runs from one 0.7 V
supply (±5 %) from -40 to 125 C, on the ASAP7 low-threshold FinFETs. The
IP is a pre-layout design. The analog blocks are hand-written SPICE
subcircuits, and the band selection logic is synthesisable SystemVerilog.

The oscillator is a three-stage current-starved ring. A 5-bit band DAC sets
its coarse frequency in 32 bands, and the fine loop moves vctrl within the
band. Band selection is debounced. A window comparator on vc1, the
integrating capacitor of the loop filter, is sampled once a reference cycle,
and the band counter steps only when an in-band sample is followed by two
out-of-band samples on the same side. After each step the loop filter is
preset to the window centre. A register table keeps the band code found for
each of the 13 settings, so a later visit to a setting presets that code and
only the fine loop settles.

Each of the window comparator's two thresholds is an auto-zeroed inverter
amplifier ahead of a StrongARM latch. The amplifier stores its own offset
on its input capacitor while ref is low, and its gain divides the latch's
offset, so the comparator's own offset is 0.6 to 2.0 mV sigma under device
mismatch (section 5.8). The thresholds come from a 20 kOhm ladder, and a
300 Ohm divider in the loop filter, switched on only during a preset,
drives vc1 to vmid. Both trips follow vmid. Outside a preset the divider's
switches (Npredp and Npredn) are off, but at 125 C their leakage pulls vmid
up, and under mismatch in the loop filter the trips spread there by more
than the comparator's own offset. Every unit of the band DAC conducts at
every code, into the ring where its bit is set and to vss otherwise, so a
band switch leaves pbias in place.

The divider is a chain of four TSPC 2/3 cells. Their storage nodes are
dynamic and float for up to 2.9 ns in the last cell, so each cell's
first-stage pull-down stack is ordered to share no charge onto its
floating node, and keepers hold the low levels of out and q2b and the high
level of the input gate's enable. With fast devices at 125 C every storage node stays
within 57 mV of its rail (divider check record, section 4).

The block diagram is shown below. The analog top (spice/achtileclock.sp)
holds the blocks above the logic, and the logic (achtileclock_logic) runs
on the reference clock.

::

                 ┌─────┐ up, dn ┌──────┐  vctrl   ┌──────────┐   clk   ┌────────────┐
    ref ──┬─────►│ pfd ├───────►│ pump ├────┬────►│ ring     ├────┬───►│ out_buffer ├──► clk_out
          │  fb ►│     │        │      │    │     │ 3 stages │    │    └────────────┘
          │      └──▲──┘        └──▲───┘    │     └────▲─────┘    │
          │  pfd_rst┘  code, nbias ┘   ┌────┴────┐     │ iband    │    ┌────────────┐
          │                            │ loop    │ ┌───┴──────┐   └───►│ divider    ├──► fb
          │                 preset ───►│ filter  │ │ band_dac │        │ 4 x div23  │
          │                            └────┬────┘ └───▲──────┘        └─────▲──────┘
          │                                 │ vc1      │ band, pbias         │ n, div_rst
          │                          ┌──────▼──────┐
          └─────────────────────────►│ window_comp ├──► above, below
                                     └─────────────┘

    ibias ──► bias ──► nbias to pump, pbias to band_dac

            ┌────────────────────────────────────────────────────────┐
    rst_n ─►│ achtileclock_logic, clocked by ref                     ├─► band, code, n
    APB ───►│                                                        ├─► pfd_rst, div_rst, preset
    above ─►│ sequencer, debounce and band counter, lock detector,   ├─► lock
    below ─►│ APB registers with the band and pump tables            │
    fb ────►│                                                        │
            └────────────────────────────────────────────────────────┘

The pump current is code x 1.5 uA, and the reset value of code is N, so the
current follows N (18 to 36 uA). The fine gain of the ring is set by a
resistor-degenerated path, so KVCO goes as 1/R and the product Icp R KVCO
that sets the bandwidth changes little with the spread of the passives.

2. Ports and integration
========================

2.1 Analog top
--------------

The analog top is the subcircuit achtileclock. Its ports are listed below.
Each input from the logic (lband4 to lpreset) enters through one kit buffer
(HB1xp67_ASAP7_75t_L), which stands for the output cell of the synthesised
logic.

===============  ======  ==============  ==========================================
Port             Dir     Domain          Function
===============  ======  ==============  ==========================================
ref              in      reference       250 MHz reference to the PFD and the
                                         window comparator
ibias            in      bias            10 uA bias current, trimmed by the tile
clk_out          out     output clock    Tile clock, 3.0 to 6.0 GHz, into 20 fF
above            out     reference       vc1 above VH, latched on the falling
                                         edge of ref, to logic above
below            out     reference       vc1 below VL, latched on the falling
                                         edge of ref, to logic below
fb               out     divided clock   Divider output, to logic fb
lband4..lband0   in      reference       Band DAC code, from logic band
lcode4..lcode0   in      reference       Pump current code, from logic code
ln4..ln0         in      reference       Divider ratio N, from logic n
lpfd_rst         in      reference       PFD reset, from logic pfd_rst
ldiv_rst         in      reference       Divider reset, from logic div_rst
lpreset          in      reference       Loop filter preset to vmid, from logic
                                         preset
vdd              supply  power           0.7 V ±5 %
vss              supply  power           Ground
===============  ======  ==============  ==========================================

2.2 Logic
---------

The logic achtileclock_logic has the ports listed below. clk is the
reference clock, and the other ports are synchronous to it except fb, which
reaches the reference domain through a toggle and a two-flop synchroniser
clocked on the falling edge of clk. rst_n is asserted asynchronously and
released through two flip-flops. The outputs outside the APB read path come
from flip-flops.

=========  ===  =====  ===================================================
Port       Dir  Width  Function
=========  ===  =====  ===================================================
clk        in   1      Reference clock, 250 MHz, the same net as ref
rst_n      in   1      Reset, active low
psel       in   1      APB select
penable    in   1      APB enable
pwrite     in   1      APB write
paddr      in   8      APB byte address
pwdata     in   32     APB write data
prdata     out  32     APB read data, 0 while psel is low
pready     out  1      Tied high, no wait states
pslverr    out  1      Unmapped address or illegal setting
above      in   1      From the analog top
below      in   1      From the analog top
fb         in   1      From the analog top
band       out  5      Band DAC code, to lband4..lband0
code       out  5      Pump current code, to lcode4..lcode0
n          out  5      Divider ratio N, to ln4..ln0
pfd_rst    out  1      PFD reset, active high, to lpfd_rst
div_rst    out  1      Divider reset, active high, to ldiv_rst
preset     out  1      Ties vc1 and vctrl to vmid, active high, to lpreset
lock       out  1      Loop locked
=========  ===  =====  ===================================================

2.3 Integration requirements
----------------------------

The IP was verified under the conditions listed below, which the tile must
provide.

=================  ==========================================================
Item               Requirement
=================  ==========================================================
Supply             One supply for the analog top and the logic, 0.7 V ±5 %
Temperature        -40 to 125 C
ibias              10 uA into ibias, trimmed by the tile to the same value at
                   every corner
ref                250 MHz, rail to rail, 50 % duty cycle, with 20 ps edges
                   through 100 Ohm into a BUFx2_ASAP7_75t_L in the benches
clk_out load       20 fF, the tile clock root
Reference jitter   Excluded from the jitter figure, stated below
=================  ==========================================================

The bands and the pump current scale with ibias, so the band plan and the
bandwidth hold only for a trimmed input. The window comparator samples vc1
on the falling edge of ref, and the logic resolves fb and releases the PFD
on that edge too. No duty cycle other than 50 % was simulated.

The phase noise of the reference source is excluded from the jitter estimate
of section 7, as the jitter budget sets it apart (achtileclock architecture,
section 5, Budgets). Within the loop bandwidth (about 4 to 6 MHz) the
reference's time jitter passes to clk_out unchanged, and it adds in
quadrature to the figure of the IP. With the estimate of 1.908 ps at slow,
the reference's jitter, integrated from 10 kHz to 100 MHz and shaped by the
closed loop, must stay below 3.5 ps rms for the total to meet the
specification's 4 ps limit, and below 2.3 ps rms for the 3 ps stretch row.

3. Registers
============

The APB slave runs on the reference clock. The registers are 32 bits wide
at word addresses, reserved bits read as 0, and pslverr is asserted for an
unmapped address and for a CTRL write whose setting is above 12. The full
description is in achtileclock logic and register map,
sections 2 and 3. The map is listed below.

==============  =============  =========================================
Address         Name           Content
==============  =============  =========================================
0x00            CTRL           Setting, warm, enable and tracking
0x04            STATUS         Flags, band, state and trim
0x08            DRIFT          Tracking steps taken in LOCKED
0x10 + 4 k      BAND_TABLE[k]  Band, trim and drift stored for N = 12 + k
0x50 + 4 k      PUMP_TABLE[k]  Pump code for N = 12 + k
==============  =============  =========================================

The index k runs from 0 to 12. The fields are listed below. The register
description in SystemRDL is the source of the C header, the address map
document and the IP-XACT view, and a test holds the RTL to it.

==============  ==========  =====  ======  ======  ==================================
Register        Field       Bits   Access  Reset   Meaning
==============  ==========  =====  ======  ======  ==================================
CTRL            enable      0      RW      0       0 holds the PFD and divider in
                                                   reset
CTRL            warm        1      RW      0       Enter SETTLE directly when the
                                                   stored code is valid
CTRL            track       2      RW      1       Centring, tracking and
                                                   drift-aware presets
CTRL            setting     11:8   RW      0       N = 12 + setting, 0 to 12
STATUS          lock        0      RO      0       State is LOCKED
STATUS          searching   1      RO      0       State is PRESET, SEARCH or
                                                   CENTRE
STATUS          cal_fail    2      RO      0       State is FAIL
STATUS          lost_lock   3      W1C     0       Set on every loss of lock
STATUS          end_stop    4      W1C     0       Tracking met the trim's end
STATUS          band        12:8   RO      16      Band code on the band DAC
STATUS          state       18:16  RO      0       Sequencer state
STATUS          trim        29:20  RO      480     Fine trim code
DRIFT           drift       9:0    RO      0       Tracking steps, two's
                                                   complement, modulo 1024
BAND_TABLE[k]   code        4:0    RW      0       Band code
BAND_TABLE[k]   valid       8      RW      0       code holds a band found or
                                                   preloaded
BAND_TABLE[k]   trim        21:12  RW      480     Trim code, 0 to 960
BAND_TABLE[k]   drift       31:22  RW      0       DRIFT when the entry was
                                                   written
PUMP_TABLE[k]   code        4:0    RW      12 + k  Pump current code x 1.5 uA
==============  ==========  =====  ======  ======  ==================================

A CTRL write with a legal setting restarts the sequencer, even with an
unchanged value. A BAND_TABLE write with a trim above 960 is refused with
pslverr and changes nothing. The sequencer writes the entry of the current
setting each time it enters LOCKED and at every tracking step, and a bus
write wins in the same cycle.

4. Operation
============

4.1 Start-up and cold start
---------------------------

The supply, ibias and ref must be present before rst_n is released, as
they were in every run. After the supply and ibias come up, pbias settles
through the bias cell's filter of 400 kOhm and 8 pF, whose time constant is
3.2 us with nominal passives and 4.6 us with the slow corner's. The band
DAC follows pbias, so a cold start begun while it is still settling can end
in cal_fail, or lock in a band that the settling current then pushes out of
the window, and lose lock. Firmware must wait for the filter to settle
before the first CTRL write with enable set. No run of the project has
measured that settling after a supply ramp, so no wait is given here as a
figure.

Reset clears BAND_TABLE, returns PUMP_TABLE to N, sets the band to 16,
sets CTRL.track and holds the PFD and divider, and vctrl is left
untouched. A CTRL write with enable set, to a setting without a valid
stored code, starts a cold start in the steps below.

1. PRESET holds pfd_rst and div_rst high and ties vc1 and vctrl to vmid for
   4 reference cycles. The band is the stored code, or 16 while none is
   valid.
2. The divider is released after a rising edge of ref and the PFD after the
   next falling edge, so the first pair that the PFD compares is the next
   ref edge and the first fb edge.
3. In SEARCH the band counter steps up on the samples in, above, above and
   down on in, below, below. Each step, and each step refused at band 31
   or 0, starts a new preset.
4. After 64 in-band samples in a row the sequencer enters CENTRE with
   CTRL.track set, where the trim is centred with the loop closed (register
   record, section 3.6), and then SETTLE. With track clear it enters SETTLE
   directly. In SETTLE the lock detector counts fb edges over windows of 32
   reference cycles.
5. Two matching windows in a row, with the last sample in band, enter
   LOCKED. lock is asserted and the band is stored in BAND_TABLE as valid.

Section 5.2 gives the longest cold start in the model. The C bring-up
driver in sw/ initialises the registers, programs the pump table, locks at
a setting within a poll budget, changes setting and handles calibration
failure and loss of lock with one retry from band 16. Its sequences and
error codes are described in the bring-up driver record, whose harness
drives the registers through DPI in Verilator against the model at typical
parameters. There, a cold start from reset reached lock in 0.540 to
2.344 us over the 13 settings (bring-up driver record, section 5.1).

4.2 Setting changes
-------------------

A CTRL write to a setting with a valid stored code is a relock. With warm
clear it presets the stored code and passes through SEARCH, and CENTRE
with track set, to SETTLE and LOCKED. Section 5.2 gives the longest such
relock in the model. With warm set and a valid stored code the write
enters SETTLE directly, with no preset and no divider restart, and n and
code change at the edge of the write. A warm write suits firmware that
retunes at a known lock point. In the logic bench a warm write from N = 14
to 15 at band 10 settled in 0.44 us (model, typical parameters). A write
with warm set and no valid code acts as a cold start. Through the bring-up
driver, cold relocks between N = 24, 12 and 18 showed lock 0.540 us after
the write and warm ones 0.276 us after it, read by polling STATUS every 8
reference cycles (bring-up driver record, section 5.2).

4.3 Loss of lock
----------------

In LOCKED, a debounced out-of-band sequence or a window whose fb count is
not 32 is a loss of lock. lock falls at once, STATUS.lost_lock is set and
the sequencer presets again. After a count mismatch the band is the
stored code, and after an out-of-band sequence it is the stored code plus
one after above or minus one after below, held at 31 and 0. lost_lock stays
set across setting writes until firmware writes 1 to it.

4.4 Calibration failure
-----------------------

The sequencer gives up and enters FAIL on any of the limits below, counted
since the last setting write or loss of lock, or over one visit to the state.

================================  ======
Limit                             Value
================================  ======
Refused steps in a row            3
Steps, refused ones included      64
Cycles in SEARCH                  1024
Cycles in SETTLE                  1024
================================  ======

In FAIL, cal_fail is set, lock stays low and the band is held, while the
PFD and divider keep running. Only a setting write leaves FAIL. The logic
bench reaches FAIL with the model's band table scaled so that no band can
hold the loop. With all bands too slow (scale 0.691) cal_fail rose 528
reference cycles after the write, and with all bands too fast (scale
1.844) it rose after 725 cycles.

5. Electrical characteristics
=============================

The figures in this section come from one CI run at tree b46f26b
(``taskset -c 0,1 bash .ci/run`` on a fresh clone with HOME empty), whose
run folders are ``build/signoff/achtileclock/spec/BENCH/CORNER``. Its last
line was SIGNOFF OPEN, as the six rows that later work builds stand in the
pending list (section 10), and every other row was met. Each limit is the
specification's, or the locked configuration's for comparator_offset and
the stretch rows. No analog block is drawn on ASAP7, so no figure comes from
an extracted layout. The source column gives the bench and whether the
figure comes from the schematic, from the model or is an estimate. A corner
at which a row is not judged reads n/a.

5.1 Oscillator
--------------

The vco bench runs the bias cell, band DAC, ring, output buffer and the
divider's input on transistors and measures the 32 bands at VL, vmid and VH.
Its rows are listed below.

====================  ============  =======  =======  =======  ===============
Row                   Limit         Typical  Slow     Fast     Source
====================  ============  =======  =======  =======  ===============
range_low (GHz)       at most 3.0   1.912    1.857    2.150    vco, schematic
range_high (GHz)      at least 6.0  7.357    6.544    8.261    vco, schematic
band_overlap (%)      at least 30   55.28    47.03    62.57    vco, schematic
kvco_ratio            at most 2.0   1.157    1.318    1.107    vco, schematic
====================  ============  =======  =======  =======  ===============

5.2 Loop dynamics
-----------------

The model bench fits the bands, pump currents, PFD reset pulse, comparator
trips and divider delay to transistor runs of the blocks at the corner, and
runs the real-number model with the logic over N = 12 to 24. Its rows are
listed below.

====================  ============  =======  =======  =======  ===============
Row                   Limit         Typical  Slow     Fast     Source
====================  ============  =======  =======  =======  ===============
bandwidth_low (MHz)   at least 3.0  4.879    4.036    5.580    model
bandwidth_high (MHz)  at most 9.0   5.614    4.785    6.159    model
phase_margin (deg)    at least 55   61.12    60.71    60.15    model
relock (us)           at most 1.5   0.596    0.852    0.528    model
cold_start (us)       at most 15    2.492    2.892    2.492    model
====================  ============  =======  =======  =======  ===============

The relock and cold_start figures, here and in sections 5.7 and 6, were
taken with CTRL.track clear. The reset value and the driver set track,
which adds the wait in CENTRE to each relock and cold start. That wait is
at least 49 reference cycles (0.196 us), and longer when the trim steps
(register record, section 3.6).

5.3 Noise, spur and static phase
--------------------------------

The spur bench holds the PFD, pump, loop filter, window comparator and bias
on transistors in lock at N = 24, takes the 250 MHz component of vctrl and
applies the narrow-band FM relation with the KVCO that it measures at the
lock point. The phase bench balances the charge of PFD and pump at code 24
and vmid for each of 32 fixed seeds with a 15 mV threshold sigma on each
device. The jitter rows are judged at slow alone, as the specification
states them. The rows are listed below.

=====================  ============  =======  =======  =======  ===================
Row                    Limit         Typical  Slow     Fast     Source
=====================  ============  =======  =======  =======  ===================
jitter (ps)            at most 4.0   n/a      1.908    n/a      jitter, estimate
jitter_stretch (ps)    at most 3.0   n/a      1.908    n/a      jitter, estimate,
                                                                stretch row
reference_spur (dBc)   at most -35   -88.76   -84.56   -76.99   spur, schematic
static_phase (ps)      at most 60    24.65    26.44    25.09    phase, schematic,
                                                                32 seeds
=====================  ============  =======  =======  =======  ===================

5.4 Closed loop
---------------

The loop bench makes two runs at N = 24 at each corner, with the logic in
co-simulation. The settling run holds the PFD, pump, loop filter, window
comparator and bias on transistors, with the oscillator and divider as one
phase fitted at the corner, and runs 80 reference cycles from a phase step
of about 100 ps. The transistor run holds the whole IP on transistors for
ten reference cycles after the divider's release. The rows are listed below.

=========================  ============  =======  =======  =======  ======================
Row                        Limit         Typical  Slow     Fast     Source
=========================  ============  =======  =======  =======  ======================
power (mW)                 at most 20    1.451    n/a      n/a      loop, transistor run
power_goal (mW)            at most 1.5,  1.451    n/a      n/a      loop, transistor run
                           stretch
lock_typical (ps)          at most 10    2.523    n/a      n/a      loop, settling run
lock_typical_division      24            24       n/a      n/a      loop, transistor run
lock_typical_correction    at least 1    1        n/a      n/a      loop, transistor run
lock (ps)                  at most 10    2.523    2.143    1.553    loop, settling run
lock_division              24            24       24       24       loop, transistor run
lock_correction            at least 1    1        1        1        loop, transistor run
model_agreement (%)        at most 20    4.14     4.42     5.01     loop, both runs
                                                                    against the model
=========================  ============  =======  =======  =======  ======================

lock is the peak-to-peak phase error over the last 16 reference cycles of
the settling run, and model_agreement the larger gap of the two runs from
the model's response, as a share of the step, with the band table's own ring
in the model for both runs. The transistor run's ring ran +44, +384 and
-131 ppm off the table before its PFD started. At fast the
transistor run stopped with "timestep too small" at its 2.5 ps bound and
passed at 2 ps, which the bench takes on its own. The lock_typical rows are the
lock rows held at typical alone.

5.5 Logic
---------

The logic rows have no analog corner. The logic bench closes its loops
around the real-number model with its typical parameters, and the reset
test runs the logic in Icarus. The rows are listed below.

==============  ===========  =======  ========================================
Row             Limit        Figure   Source
==============  ===========  =======  ========================================
logic_passed    at least 6   21       logic bench, model, calibration failure
                                      cases among them
logic_failed    at most 0    0        logic bench, model
logic_reset     at most 0    0        Icarus reset test, unknown outputs
==============  ===========  =======  ========================================

5.6 Logic flow
--------------

The flow rows judge the logic through the kit's stock OpenROAD flow, which
times its own slow and fast Liberty corners (SS at 0.63 V and 100 C, FF at
0.77 V and 0 C) in one run. The slacks are the flow's own timing of the
routed layout on parasitics extracted from it, and the derate is read from
the final constraints that the flow writes. The rows are listed below. No
LVS figure is given, because the flow's ``make lvs`` fails as installed
(achtileclock logic layout flow, section 8).

=================  ===========  =======  ==========================================
Row                Limit        Figure   Quantity
=================  ===========  =======  ==========================================
flow_derate        at least 5   5        Derate applied early and late (%)
flow_setup_slow    at least 0   0.213    Worst setup slack at slow (ns)
flow_hold_slow     at least 0   0.100    Worst hold slack at slow (ns)
flow_setup_fast    at least 0   0.848    Worst setup slack at fast (ns)
flow_hold_fast     at least 0   0.046    Worst hold slack at fast (ns)
flow_route         at most 0    0        Detailed-route violations
=================  ===========  =======  ==========================================

The routed logic holds 5846 instances without fill, 647.7 um2 of cells in a
1461.7 um2 core.

5.7 Rows at crossings
---------------------

Five rows of the project's sign-off configuration hold benches at corner
crossings where they once stopped or miscounted (section 8). Each is
judged at its point with the specification's limit, or with none missed
for the divider, as listed below.

===========================  ===========================  ================  =======  ================
Row                          Point                        Limit             Figure   Source
===========================  ===========================  ================  =======  ================
bandwidth_low_slow_cold      slow, -40 C                  at least 3.0 MHz  4.378    model
cold_start_fast_passives     fast, rscale and cscale 1.2  at most 15 us     2.628    model
reference_spur_slow_cold     slow, -40 C                  at most -35 dBc   -86.39   spur, schematic
static_phase_slow_cold       slow, -40 C                  at most 60 ps     25.24    phase, schematic
divider_fast_hot             fast, 125 C, 0.665 V         at most 0         0        divider,
                                                          settings                   schematic
divider_fast_hot             fast, 125 C, 0.735 V         at most 0         0        divider,
                                                          settings                   schematic
===========================  ===========================  ================  =======  ================

5.8 Supporting figures
----------------------

The benches of the same CI run print the further figures listed below, all
from schematic runs. The oscillator figures come from the vco bench, the
filter and pump values from the model bench's fit, the window, lock point,
KVCO and power from the loop bench at N = 24, the ripple from the spur
bench, the static phase statistics from the phase bench and the comparator
figures from the comparator bench.

=====================================  ===============  ===============  ===============
Figure                                 Typical          Slow             Fast
=====================================  ===============  ===============  ===============
Band step (MHz)                        117 to 213       98 to 201        136 to 232
KVCO over the bands in use (GHz/V)     2.10 to 2.43     1.40 to 1.85     2.90 to 3.21
pbias step at a band switch (uV)       16.2             17.7             23.2
VL, VH (mV)                            243.5, 453.5     231.3, 431.6     254.4, 476.1
Band at N = 24                         22               27               18
Lock voltage at N = 24 (mV)            382.1            344.1            382.7
Lock above VL, below VH (mV)           138.6, 71.4      112.8, 87.5      128.4, 93.3
KVCO at the lock point (GHz/V)         2.166            1.454            3.107
Filter R (kOhm), C1, C2 (pF)           10.5, 14.0,      12.6, 16.8,      8.4, 11.2,
                                       0.70             0.84             0.56
Pump current, N = 12 to 24 (uA)        18.0 to 36.0     18.0 to 35.9     18.0 to 36.1
Ripple of vctrl at 250 MHz (uV)        8.371            20.275           22.723
Static phase mean, 32 seeds (ps)       -1.18            -1.23            -1.46
Static phase sigma, 32 seeds (ps)      7.82             8.40             7.88
Worst seed (ps)                        -18.52           -20.19           -18.15
Comparator offset, above (mV)          -1.24 +- 0.77    -0.53 +- 1.32    -1.79 +- 0.56
Comparator offset, below (mV)          -1.63 +- 1.10    -1.12 +- 1.97    -2.65 +- 0.79
Preset residual of C1 (mV)             0.060            0.887            0.314
=====================================  ===============  ===============  ===============

VL and VH are the comparator trips of the nominal circuit with vmid
loaded by the window comparator alone, and the model bench takes them so.
The vco bench measures its bands at the ladder's taps. In the analog top
the loop filter's preset switches also hang on vmid, and at 125 C their
leakage while off raises vmid and both trips. There the lock point sits
nearer VL than the slow column gives, and band 0 runs faster at VL than
range_low of section 5.1. The comparator offsets are the mean and sigma
over 32 seeds. The static phase figure is the larger of the worst seed and
\|mean\| + 3 sigma. Lock rose at reference cycle 63 of the settling run at
each corner.

The supply power of each block in lock at N = 24 comes from the loop
bench's transistor run, over the same last eight reference cycles as the
power row. Each block's supply pins are fed through a 0 V source of their
own in a copy of the parent, and the blocks add up to the whole. The table
below gives it in mW.

==============================  =======  =======  =======
Block                           Typical  Slow     Fast
==============================  =======  =======  =======
ring with band_dac              1.140    0.994    1.293
pump with pfd                   0.134    0.125    0.143
out_buffer                      0.094    0.083    0.109
divider                         0.036    0.031    0.042
window_comp                     0.030    0.022    0.042
bias                            0.017    0.016    0.018
loop_filter                     0.000    0.004    0.000
kit buffers of the logic        0.000    0.000    0.000
Whole IP                        1.451    1.276    1.646
==============================  =======  =======  =======

The ring and its band DAC draw four fifths of the whole. The window ladder
of 20 kOhm and the comparators together draw 0.03 to 0.04 mW, and the
preset divider draws only during a preset.

6. Margins at doubled wire load
===============================

Each local net carries an estimated wire load of 0.15 fF. The record
achtileclock margins at doubled wire load (doc/wire_load.rst) reruns the
benches at their corners with 0.3 fF on each net (``make wire_load``, run
folders under ``build/wire_load``) and sets each figure against the CI run
at tree 9310904. The
table below gives each row's figure at the doubled load and its margin at
the estimated load, in the row's unit. The loop rows at fast come from the
bench's rerun of its transistor run at a 2.0 ps step bound.

=======================  ===========  =======  ========  =======  ========  =======  ========
Row                      Limit        Typical  Margin    Slow     Margin    Fast     Margin
                                      doubled  before    doubled  before    doubled  before
=======================  ===========  =======  ========  =======  ========  =======  ========
range_low (GHz)          at most 3    1.907    +1.091    1.903    +1.095    2.146    +0.851
range_high (GHz)         at least 6   7.356    +1.363    6.535    +0.542    8.268    +2.274
band_overlap (%)         at least 30  56.57    +26.48    46.87    +16.94    63.07    +33.05
kvco_ratio               at most 2    1.154    +0.844    1.306    +0.692    1.105    +0.890
bandwidth_low (MHz)      at least 3   4.901    +1.896    3.967    +0.988    5.567    +2.599
bandwidth_high (MHz)     at most 9    5.670    +3.356    4.975    +4.033    6.202    +2.817
phase_margin (deg)       at least 55  61.05    +6.085    60.27    +5.296    60.14    +5.159
relock (us)              at most 1.5  0.588    +0.908    0.780    +0.716    0.528    +0.972
cold_start (us)          at most 15   2.476    +12.54    3.012    +12.04    2.452    +12.55
jitter (ps)              at most 4    n/a      n/a       1.939    +2.065    n/a      n/a
jitter_stretch (ps)      at most 3    n/a      n/a       1.939    +1.065    n/a      n/a
reference_spur (dBc)     at most -35  -100.2   +63.00    -98.57   +67.70    -91.51   +61.07
static_phase (ps)        at most 60   28.38    +35.47    30.81    +33.64    28.34    +35.02
power (mW)               at most 20   2.442    +17.57    n/a      n/a       n/a      n/a
lock_typical (ps)        at most 10   1.240    +8.763    n/a      n/a       n/a      n/a
lock_typical_division    24           24       0         n/a      n/a       n/a      n/a
lock_typical_correction  at least 1   1        0         n/a      n/a       n/a      n/a
lock (ps)                at most 10   1.240    +8.763    2.309    +7.376    1.620    +8.449
lock_division            24           24       0         24       0         24       0
lock_correction          at least 1   1        0         1        0         1        0
model_agreement (%)      at most 20   3.46     +15.86    4.46     +14.82    9.30     +4.83
=======================  ===========  =======  ========  =======  ========  =======  ========

The crossing rows at the doubled load are listed below.

===========================  ================  =======  =============
Row                          Limit             Doubled  Margin before
===========================  ================  =======  =============
bandwidth_low_slow_cold      at least 3.0 MHz  4.422    +1.463
cold_start_fast_passives     at most 15 us     2.600    +12.35
reference_spur_slow_cold     at most -35 dBc   -94.06   +72.83
static_phase_slow_cold       at most 60 ps     30.63    +34.86
===========================  ================  =======  =============

All rows stay met. The largest moves are in the spur, which follows a
vctrl ripple of a few microvolts and rose by up to 13.8 dB at slow and
-40 C, and in the static phase error, which grew by 3.4 to 5.5 ps as the
PFD's reset pulse grew by 22 to 26 %. No wire load reaches the logic rows,
and the flow rows time the logic with its own parasitics.

7. Jitter by source
===================

The jitter figure is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The impulse sensitivity
of each ring node comes from 48 charge kicks in one transient, and the
device noise from .noise at 12 frozen points of the cycle, of the current
into iband, of the pump and of the PFD's switching nodes. Each source is
then shaped by the loop measured at the corner and integrated from 10 kHz
to 100 MHz.

The terms below come from the jitter bench at slow and N = 24 in the CI run
of section 5 (``build/signoff/achtileclock/spec/jitter/slow``), with the
loop at 4.10 MHz and 62.1 degrees. The terms add in quadrature.

=================================  ==========
Source                             rms (ps)
=================================  ==========
Ring stages, thermal               1.441
Ring stages, flicker               0.168
Band DAC units                     0.671
Bias and its filter                0.604
Fine path of the ring              0.714
Loop filter resistor               0.399
Pump                               0.166
PFD edges                          0.104
Divider edges                      0.104
Total, estimate                    1.908
=================================  ==========

The divider has no .noise run of its own. Its four gates on the path from
the ring edge to fb are each given the mean noise of the PFD's switching
nodes. The reference source is excluded (section 2.3).

8. Corners and crossings
========================

The sign-off runs the benches at the three corners listed below. The
passives are ideal, and their ±20 % spread is applied as rscale and cscale.
cwire is the estimated load of each local net, and sigma_vt the threshold
mismatch of each device.

=========  =======  =======  ========  ======  ======  ========  ========
Corner     Process  vdd (V)  T (C)     rscale  cscale  cwire     sigma_vt
=========  =======  =======  ========  ======  ======  ========  ========
typical    tt       0.700    25        1.0     1.0     0.15 fF   15 mV
slow       ss       0.665    125       1.2     1.2     0.15 fF   15 mV
fast       ff       0.735    -40       0.8     0.8     0.15 fF   15 mV
=========  =======  =======  ========  ======  ======  ========  ========

The record achtileclock block benches at the crossings (doc/crossings.rst)
ran the shortest bench of each block once at four crossings that the
specification's ranges allow. Each crossing changes a sign-off corner as
listed below, with its main figures.

=============  ==========================  ============  ============  =======  =====  =======  ======
Crossing       Change to its corner        Band 0 at VL  Band 31 at    bw_min   PM     Spur     Static
                                           (GHz)         VH (GHz)      (MHz)    (deg)  (dBc)    phase
                                                                                                (ps)
=============  ==========================  ============  ============  =======  =====  =======  ======
slow_cold      slow at -40 C               1.4329        6.2119        4.463    60.44  -107.83  25.14
fast_hot       fast at 0.665 V and 125 C   2.8507        8.6823        5.123    59.79  -93.15   26.20
slow_passives  slow, passives at 0.8       2.6177        8.0730        5.220    59.87  -92.45   30.74
fast_passives  fast, passives at 1.2       1.5310        6.5965        4.645    59.80  -98.93   20.23
=============  ==========================  ============  ============  =======  =====  =======  ======

All rows and block checks are met at the four crossings. The divider gives
its first fb edge on the Nth input edge and divides by N in the three
output periods after it for each N from 12 to 24 at every crossing, and
with fast devices at 125 C at 0.735 V as well (tree d0a931d, crossings
record, section 4). After the band DAC's quiet switch
the oscillator bench ran again at every crossing (tree 4c5d976), with band
31 at VH 6.198 GHz at slow_cold and band 0 at VL 2.760 GHz at fast_hot,
and the comparator bench gave 4.45 to 6.46 mV of offset at the four
crossings (crossings record, section 10). The model, spur and phase benches
stopped at crossings below 0 C until each was mended in the bench, and each
mended case is kept as a row of section 5.7. The preset-release bench was
mended at the same crossings, but it is not a sign-off bench, so its two
cases are rerun only by ``make crossings`` and listed in the crossings
record, section 9.

9. Plots
========

Every plot is drawn from the run folders of the CI run of section 5 (tree
b46f26b), under ``build/signoff/achtileclock/spec``. The first three come
from schematic runs and the last from the routed layout.

.. figure:: tuning_curves.png
   :alt: Tuning curves of the 32 bands at slow, typical and fast

   Tuning curves of the 32 bands at slow, typical and fast from the vco
   bench runs, which gave the figures of section 5.1.

.. figure:: lock_transient.png
   :alt: Phase error and vctrl of the loop bench at typical

   Lock at N = 24 at typical from the loop bench, with the settling and
   transistor runs beside the model with the band table's ring, which gave
   the figures of section 5.4.

.. figure:: phase_noise.png
   :alt: Estimated phase noise by source at slow

   Estimated phase noise by source at slow and N = 24 from the jitter
   bench, which gave the terms of section 7.

.. figure:: routed_logic.png
   :alt: Routed layout of the band selection logic

   Routed layout of achtileclock_logic from the flow bench, drawn from its
   final GDS, which gave the figures of section 5.6.

10. Open rows
=============

Every row of the specification is met and every part of it is built. Of
the locked configuration's rows of the project's own, comparator_offset
and the stretch row power_goal are met, and the stretch row jitter_goal
(0.7 ps) is missed at 1.908 ps, which gates nothing. The list of open
items that CI prints (signoff/pending) holds the rows that later work
builds, the cells, faults and runs that they wait for, and two items of the
CI budget, each with its records, as listed below.

======================  ======================================================
Item                    Reason
======================  ======================================================
drift_lock_drops,       The tracking logic, the model's trim and the drift
drift_frequency,        bench are built and run by ``make drift`` on the
relock_drift            model, but the transistor trim and the inner
                        comparators are not in the IP's decks, so the bench
                        is not in the sign-off. relock_drift took 1.716 us
                        in its first attempt (tree facce81, model, typical).
supply_pushing          Not built yet. The supply rejection of the ring and
                        its current feed comes after the drift tracking.
duty_low, duty_high     Not built yet. The duty-cycle measurement and its
                        repair come after the drift tracking.
trim_dac,               Designed and measured on their own branches, not in
dead_band_comparators   the IP's decks yet.
tracking_fault,         Wait for the trim in the decks and the drift bench in
model_centring,         the sign-off.
loop_lock_point,
trim_transistor_run
ci_wall                 CI took 80.4 minutes under ``taskset -c 0,1`` at
                        b46f26b, within the 110 minutes of a landing,
                        against the 30-minute aim.
ci_cpu                  The benches, faults and ``make test`` took 150.3 CPU
                        minutes at b46f26b against budgets summing to 179.5,
                        but the flow took 11.3 against its 9.5 and the
                        divider bench has no budget yet (achtileclock design
                        failure notes, section 9).
======================  ======================================================
