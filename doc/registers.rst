.. ---------------------------------------------------------------------------
.. registers.rst  register map and band sequencer of the logic
.. ---------------------------------------------------------------------------

=====================================
achtileclock logic and register map
=====================================

1. Design
=========

The band selection logic (achtileclock_logic) runs on the 250 MHz reference,
which is its clk. It contains the APB slave with the band and pump tables, the
debounce and band counter, the lock detector, the sequencer that drives the
PFD, divider and loop filter resets, and the fine trim control with its drift
count and preset arithmetic. rst_n is asserted asynchronously and released
through two flip-flops on the rising edge of clk. The only other clock is fb,
the divider output, which reaches the reference domain through a toggle and a
two-flop synchroniser clocked on the falling edge of clk.

The ports are listed below.

=============  =====  =========  ==========================================
Port           Dir    Width      Function
=============  =====  =========  ==========================================
clk            in     1          Reference clock, 250 MHz
rst_n          in     1          Reset, active low
psel           in     1          APB select
penable        in     1          APB enable
pwrite         in     1          APB write
paddr          in     8          APB byte address
pwdata         in     32         APB write data
prdata         out    32         APB read data, 0 while psel is low
pready         out    1          Tied high, no wait states
pslverr        out    1          Unmapped address, illegal setting or
                                 BAND_TABLE trim above 960
above          in     1          vc1 above the window, latched on clk fall
below          in     1          vc1 below the window, latched on clk fall
inner_above    in     1          vc1 above vmid + DEAD, latched on clk fall
inner_below    in     1          vc1 below vmid - DEAD, latched on clk fall
fb             in     1          Divider output
band           out    5          Band DAC code
trim           out    10         Fine trim DAC code, 0 to 960
code           out    5          Pump current code
n              out    5          Divider ratio N
pfd_rst        out    1          PFD reset, active high
div_rst        out    1          Divider reset, active high
preset         out    1          Ties vc1 and vctrl to vmid, active high
lock           out    1          Loop locked
=============  =====  =========  ==========================================

Every output outside the APB read path is a flip-flop. n and code follow a
setting write at the edge of the write, so the divider never runs a cycle at
the old ratio after a release. code follows a write to the current PUMP_TABLE
entry one cycle later.

One trim code adds 1/96 of a band DAC unit to the ring's current, and code
480 adds none against the band table. A higher code gives a faster ring.
inner_above therefore asks for a higher trim, as above asks for a higher
band.

2. Registers
============

All registers are 32 bits wide at word addresses. Reserved bits read as 0
and are ignored on write. pslverr is asserted for an address that is not
listed and for a CTRL write whose setting is above 12. Such a write changes
nothing. The register map is given below.

==============  ===============  ========================================
Address         Name             Content
==============  ===============  ========================================
0x00            CTRL             Setting, warm and enable
0x04            STATUS           Lock, search and failure flags, band
0x10 + 4 k      BAND_TABLE[k]    Stored band code for N = 12 + k
0x50 + 4 k      PUMP_TABLE[k]    Pump code for N = 12 + k
==============  ===============  ========================================

The index k runs from 0 to 12, so BAND_TABLE ends at 0x40 and PUMP_TABLE
at 0x80.

2.1 CTRL
--------

Every write to CTRL with a legal setting is a setting write. It restarts the
sequencer as described in section 3, even when the value is unchanged. The
fields of CTRL are listed below.

=========  =======  ======  =====  ===========================================
Field      Bits     Access  Reset  Meaning
=========  =======  ======  =====  ===========================================
enable     0        RW      0      0 holds the PFD and divider in reset
warm       1        RW      0      Enter SETTLE directly when the stored code
                                   of the new setting is valid
setting    11:8     RW      0      N = 12 + setting, legal values 0 to 12
=========  =======  ======  =====  ===========================================

2.2 STATUS
----------

STATUS reports the sequencer. Writing 1 to bit 3 clears lost_lock, and every
other bit ignores writes. A setting write leaves lost_lock set, so firmware
can retune without losing the record of an earlier loss of lock. The fields
of STATUS are listed below.

==========  =======  ======  =====  ==========================================
Field       Bits     Access  Reset  Meaning
==========  =======  ======  =====  ==========================================
lock        0        RO      0      State is LOCKED
searching   1        RO      0      State is PRESET or SEARCH
cal_fail    2        RO      0      State is FAIL, cleared by a setting write
lost_lock   3        W1C     0      Set on every loss of lock
band        12:8     RO      16     Band code on the band DAC
state       18:16    RO      0      Sequencer state, encoded as in table 3.1
==========  =======  ======  =====  ==========================================

cal_fail follows every limit of section 3.2, not only a failed band search.
A loop whose fb count never matches in SETTLE, for example with fb lost,
also raises it after 1024 cycles.

2.3 BAND_TABLE
--------------

BAND_TABLE[k] keeps the band code found for setting k. The sequencer writes
the entry of the current setting, with valid set, each time it enters
LOCKED. Firmware can preload or clear an entry, and a bus write wins over the
sequencer in the same cycle. The fields of each entry are listed below.

==========  =======  ======  =====  ==========================================
Field       Bits     Access  Reset  Meaning
==========  =======  ======  =====  ==========================================
code        4:0      RW      0      Band code
valid       8        RW      0      code holds a band found or preloaded
==========  =======  ======  =====  ==========================================

2.4 PUMP_TABLE
--------------

PUMP_TABLE[k] sets the pump current for setting k as code x 1.5 uA, and the
reset value keeps the current in proportion to N. The field of each entry is
listed below.

==========  =======  ======  ======  =========================================
Field       Bits     Access  Reset   Meaning
==========  =======  ======  ======  =========================================
code        4:0      RW      12 + k  Pump current code
==========  =======  ======  ======  =========================================

3. Sequencer
============

The window comparator is sampled on every rising edge of clk. A sample is in
band when neither above nor below is set. A sample with both set counts as
neither in band nor on a side. The debounce keeps the last three samples, and
the band counter steps up on the sequence in, above, above and down on in,
below, below. A preset fills the history with in, so every step needs two
fresh out-of-band samples.

The inner comparators are sampled in the same way and drive the trim. Their
sample is in the dead band when neither inner_above nor inner_below is set,
and a sample with both set is on no side. CTRL.track selects the sequencer.
With track set, the search is followed by a centring of the trim and the trim
tracks drift in LOCKED. With track clear the sequencer works on the band
alone, the trim stays at 480 and the drift count does not move.

3.1 States
----------

The states, their STATUS.state codes and the outputs that they drive are
listed below.

======  ====  =================================  ==============================
State   Code  Entered on                         Action
======  ====  =================================  ==============================
RESET   0     rst_n low, or a setting write      PFD and divider held, preset
              with enable clear                  and lock low, Vctrl untouched
PRESET  1     Setting write, band step, refused  preset, div_rst and pfd_rst
              step or loss of lock               high for 4 cycles
SEARCH  2     End of the preset                  Debounce and band counter act
CENTRE  6     64 in-band samples in a row in     Trim centred with the loop
              SEARCH, with track set             closed, debounce and band
                                                 counter still act
SETTLE  3     64 in-band samples in a row in     Lock detector runs, debounce
              SEARCH with track clear, the end   and band counter still act
              of CENTRE, or a warm setting
              write
LOCKED  4     Two matching windows in a row,     lock high, entry stored, trim
              the last sample in band            tracks drift with track set
FAIL    5     A limit of table 3.2               cal_fail high, band and trim
                                                 held, PFD and divider run
======  ====  =================================  ==============================

rst_n clears BAND_TABLE to band 0, trim 480 and drift 0, resets PUMP_TABLE,
sets the band to 16 and the trim to 480, clears the drift count and
STATUS.end_stop, and sets CTRL.track. A setting write in any state enters
PRESET, with two exceptions. Enable clear enters RESET and holds the band and
trim. Warm set with a valid stored entry enters SETTLE with the values of
section 3.3, with no preset, no centring and no divider restart, and refills
the debounce history with in. A setting write in CENTRE or LOCKED ends the
centring or tracking at its edge, and a trim step due at that edge is not
taken. STATUS.searching is high in PRESET, SEARCH and CENTRE.

3.2 Limits
----------

The sequencer gives up on the limits below, and each is counted from the
entry to the state or from the setting write.

================================  ======  =====================================
Limit                             Value   Counted over
================================  ======  =====================================
Refused steps in a row            3       Steps since the last setting write
                                          or loss of lock
Steps, refused ones included      64      The same
Cycles in SEARCH                  1024    One visit to SEARCH
Cycles in CENTRE                  1024    One visit to CENTRE
Cycles in SETTLE                  1024    One visit to SETTLE
================================  ======  =====================================

The step that reaches a limit enters FAIL in place of a preset, and the band
stays at its value before that step. The end of the cycles in CENTRE enters
SETTLE instead, because the search has already left the lock point inside
the window.

3.3 Band and trim loading
-------------------------

The values loaded on each event are listed below. The entry is the
BAND_TABLE entry of the setting, with band b, trim t and drift D.

==============================  ======================  ======================
Event                           Band loaded             Trim loaded
==============================  ======================  ======================
Setting write, entry valid      b + whole               t + rest
Setting write, entry not valid  16                      480
Step                            Band + 1 or band - 1    Unchanged
Step refused at 31 or 0         Band unchanged, preset  Unchanged
                                and count as a step
Loss of lock, count mismatch    b + whole               t + rest
Loss of lock, out of band       b + whole + 1 after     t + rest
                                above, - 1 after below
==============================  ======================  ======================

whole and rest carry the drift counted since the entry was written. With d
the drift count minus D, read as a signed value from -512 to 511, whole is
d / 96 rounded half away from zero and rest is d - 96 whole, from -48 to 48.
For example d = 48 gives whole = 1 and rest = -48, and d = -48 gives
whole = -1 and rest = 48. The band is held at 31 and 0 and the trim at 960
and 0. With track clear, whole and rest are 0 and the trim loaded is 480, so
the band is the stored code as before.

The out-of-band case moves one band because the comparator has just shown
that the stored code can no longer hold the loop in the window. In LOCKED the
entry is rewritten at every trim step, so d is 0 at a loss of lock and the
trim restarts where it was.

3.4 Preset and release
----------------------

A preset asserts preset, div_rst and pfd_rst for 4 cycles. div_rst falls right
after the rising edge of clk that ends the preset, and pfd_rst falls right
after the next falling edge, because pfd_rst follows div_rst half a cycle
later in both directions. The first pair that the PFD compares is then the
next reference edge and the first divider edge. A warm setting write from
RESET releases the two resets in the same order at the edge of the write,
with preset left low.

3.5 Lock detection
------------------

In SETTLE and LOCKED the lock detector counts fb edges over windows of 32
reference cycles, starting at the entry to SETTLE. A window matches when it
holds exactly 32 fb edges. The toggle synchroniser resolves at most one fb
edge a reference cycle, so any frequency error that slips a cycle within a
window reads as a mismatch.

In LOCKED, a debounced out-of-band sequence or a window that does not match
is a loss of lock. lock falls at that edge, STATUS.lost_lock is set, and the
sequencer enters PRESET with the band and trim of table 3.3. A trim step due
at that edge is not taken.

3.6 Centring
------------

CENTRE searches the trim with the loop closed until vc1 lies in the dead
band. A decision is taken once 48 cycles have passed since the entry or the
last trim step, and the last 8 inner samples agree. The wait is about five
time constants of the loop at its lowest bandwidth (4 MHz), so the loop has
followed the previous step. The decisions are listed below.

==============================  ===============================================
Last 8 inner samples            Decision
==============================  ===============================================
In the dead band                End of CENTRE, enter SETTLE
inner_above                     Trim up by the step, held at 960
inner_below                     Trim down by the step, held at 0
On a side, trim already at its  End of CENTRE, enter SETTLE
end on that side
Mixed or both set               Wait for 8 samples that agree
==============================  ===============================================

The step starts at 32 codes on every entry to CENTRE and halves, down to 1,
on each decision whose side is the reverse of the previous step. A lock
point 67 codes (0.7 band units) from the centre takes two steps and a
closing decision, about 3 x 49 cycles (0.6 us), and 1024 cycles allow about
20 decisions. Centring steps
are not counted as drift and do not write the entry. A band step in CENTRE
keeps the trim, and the next CENTRE starts again at 32 codes.

3.7 Tracking
------------

In LOCKED with track set, the trim steps by one code towards the dead band
after 32 inner samples in a row on the same side. The count restarts at
every step, so steps come at most once every 32 cycles (0.128 us), which
bounds the tracking rate at about 7.8 codes (0.08 band units) a microsecond. A sample in the
dead band, a sample on the other side or a sample with both set restarts the
count, so the trim rests while vc1 is in the dead band. lock stays high and
no band step is taken.

Each step adds 1 to the drift count (DRIFT) for a step up and subtracts 1
for a step down, modulo 1024. Only tracking steps are counted. The entry of
the current setting is written with the band, the new trim, the new drift
count and valid set at every step, and with the band, trim and drift count
on each entry to LOCKED, with track clear as well.

A step that would take the trim past 960 or 0 is not taken. The trim holds,
lock stays high and STATUS.end_stop is set. The bit stays set until firmware
writes 1 to it, so firmware can relock at a safe time. In FAIL the trim is
held and does not track.
