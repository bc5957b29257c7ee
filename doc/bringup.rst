.. ---------------------------------------------------------------------------
.. bringup.rst  C bring-up driver and its harness on the model
.. ---------------------------------------------------------------------------

==================================
achtileclock bring-up driver
==================================

1. Design
=========

The bring-up driver (``sw/achtileclock.c`` with ``sw/achtileclock.h``) is
plain C11 and reaches the registers only through a bus given by the platform
in ``struct achtileclock_bus``. The platform supplies ``read32`` and
``write32`` of a byte address, which is the platform's base address plus the
register offset of the register map, and ``wait_cycles``, which waits a
count of reference cycles. The driver never measures time in seconds. Every
wait for the sequencer is a poll of STATUS followed by ``poll_cycles``
reference cycles (8 after ``achtileclock_init``), and every timeout is a
budget counted in polls.

Every register offset, field position, mask and reset value that the driver
uses comes from ``sw/achtileclock_regs.h``, which ``make registers``
generates from the SystemRDL description of the register map. The driver
sets CTRL.track on every CTRL write, so the fine trim always centres and
tracks.

The driver keeps its state in ``struct achtileclock``, which the caller
allocates. It holds the bus, the setting last requested, whether the loop has
been enabled, the polls used by the last wait and the retries made by the last
call. A call other than ``achtileclock_init`` needs a device on which init
has succeeded. The caller must zero the device before its first init, because
the driver cannot tell a stale bus pointer from a valid one.

It is compiled with ``-std=c11 -Wall -Wextra -Werror -O2``.

2. Calls
========

The calls are listed below. Each returns an ``enum achtileclock_result``, and
``achtileclock_result_name`` gives its text.

==============================  ============================================================
Call                            Action
==============================  ============================================================
achtileclock_init               CTRL with enable clear, setting 0 and track set, clear
                                STATUS.lost_lock and STATUS.end_stop, and reset every
                                BAND_TABLE entry (valid 0, trim 480, drift 0) when
                                ``clear_bands`` is set
achtileclock_set_pump_table     Write 13 pump codes, one a setting. Every code is checked
                                before the first write. ``achtileclock_default_pump`` holds
                                the reset table (12 + k)
achtileclock_lock               Setting write with enable set and warm as asked, then poll
                                for lock. On cal_fail, one retry from band 16
achtileclock_service            Check for a loss of lock. After a loss, or with lock low,
                                retune from band 16
achtileclock_read_status        STATUS decoded into lock, searching, cal_fail, lost_lock,
                                end_stop, band, state and trim
achtileclock_read_bands         The 13 BAND_TABLE entries as code, valid, trim and signed
                                drift
achtileclock_read_trim          STATUS.trim, the fine trim code on the DAC
achtileclock_read_end_stop      STATUS.end_stop, set when tracking met the end of the trim
achtileclock_clear_end_stop     Write 1 to STATUS.end_stop alone, leaving lost_lock as it is
achtileclock_read_drift         DRIFT as a signed value from -512 to 511
==============================  ============================================================

The error codes are listed below. Every refused argument returns before the
first bus access, so nothing is written.

==============================  ============================================================
Result                          Meaning
==============================  ============================================================
ACHTILECLOCK_OK                 Done, and for lock and service the loop is locked
ACHTILECLOCK_ERROR_NULL         A pointer argument or a bus function is null
ACHTILECLOCK_ERROR_SETTING      Setting outside 0 to 12 (the type is ``int``)
ACHTILECLOCK_ERROR_PUMP_CODE    Pump code outside 1 to 31
ACHTILECLOCK_ERROR_BUDGET       Poll budget of 0
ACHTILECLOCK_ERROR_NO_INIT      The device has no bus, so init has not succeeded
ACHTILECLOCK_ERROR_NOT_ENABLED  Service called before the first lock call
ACHTILECLOCK_ERROR_TIMEOUT      The budget ran out with neither lock nor cal_fail
ACHTILECLOCK_ERROR_CAL_FAIL     cal_fail again after the retry from band 16
ACHTILECLOCK_ERROR_LOST_LOCK    Lock was lost and the retry from band 16 did not lock
==============================  ============================================================

Pump code 0 is a legal register value, but it turns the pump off, so the loop
could never lock and the driver refuses it.

3. Sequences
============

3.1 Start-up
------------

After the supply and ibias come up, the band DAC's bias pbias settles
through the bias cell's filter of 400 kOhm and 8 pF (a time constant of
3.2 us with nominal passives and 4.6 us with the slow corner's). A cold
start begun while it is still settling can end in cal_fail, or lose lock
after locking, so the firmware must wait for the filter to settle before
the first CTRL write with enable set. The driver holds no such wait, and
no run of the project has measured the settling.

After reset the firmware calls ``achtileclock_init`` and, where the default
table is not wanted, ``achtileclock_set_pump_table``. ``achtileclock_lock``
with warm clear then writes CTRL with the setting and enable. With no stored
code the sequencer presets at band 16 and searches, and the driver polls until
STATUS shows lock or cal_fail or the budget runs out. The band found is stored
by the sequencer in BAND_TABLE, where ``achtileclock_read_bands`` can read it.

3.2 DVFS change
---------------

A change of setting is another call to ``achtileclock_lock``. With warm clear
the sequencer presets at the stored code of the new setting. With warm set and
a valid stored code it enters SETTLE at that code with no preset and no
divider restart. Warm set with no stored code falls back to the cold search.

3.3 Loss of lock
----------------

The firmware calls ``achtileclock_service`` from time to time. It reads STATUS
and returns at once when lock is high and lost_lock is clear. Otherwise it
clears lost_lock, clears the BAND_TABLE entry of the setting and writes CTRL
cold, so the sequencer searches again from band 16. The sequencer may already
have relocked at its stored code, but that code has lost lock once and is not
trusted. When the retry does not lock, service returns
ACHTILECLOCK_ERROR_LOST_LOCK after a loss of lock, and the retry's own result
otherwise.

3.4 Calibration failure
-----------------------

When a wait in ``achtileclock_lock`` ends on cal_fail, the driver clears the
BAND_TABLE entry and writes CTRL again, cold, so the retry starts from band
16 whatever code was stored. A second cal_fail returns
ACHTILECLOCK_ERROR_CAL_FAIL and leaves the sequencer in FAIL. The budget
applies to each attempt. A timeout is never retried.

4. Harness
==========

``make bringup`` builds and runs the harness in ``build/bringup``, and
``make test`` includes it. The driver and the cases are compiled by gcc with
the flags of section 1 and linked into a Verilator binary (``--binary
--timing``) of the real-number model and the logic. The top
``sw/harness/bringup_top.sv`` instantiates the model unchanged and gives its
command interpreter a single long run, so that the bus is left to the
firmware.

Verilator 5.046 does not accept a delay inside a DPI-exported task, so the
bus is driven from SystemVerilog. The harness runs the firmware as a
coroutine (ucontext) inside the imported function ``bringup_step``, which the
bus process calls in a loop. Each call resumes the firmware until its next
request (read, write, wait, logic reset, fb skip, temperature ramp or lock
hold), and the process then plays it through the model's own APB and
quarter-period tasks. While a lock hold is on, a reference cycle without lock
fails the run. The run is
deterministic. An APB access takes 3 reference cycles, so a poll takes 11.

The bus counts every read and write and records the model's band and state
after each CTRL write, which is how the cases check where a search started
and that a refused call touched nothing. Lock and relock times run from the
end of the setting write to the end of the first STATUS read that shows
lock, so they read high by up to one poll (44 ns). They are times to the lock
bit, not to phase settling, which the logic bench measures.

The cal_fail suite runs the same binary on a copy of the typical parameters
whose band table is scaled so that N = 24 lies 10 % beyond band 31 at the
upper trip point. The harness writes that copy into its run folder.

5. Results
==========

The figures come from the model at the typical parameters of
``tests/cases/model_typical.params``, which hold the plan values, in the run
of ``make bringup`` in ``build/bringup`` on tree fe7f733. Every one of the 29
cases passed. The run took 31.5 CPU seconds, of which 28.6 went to the build
from an empty folder.

5.1 Cold start
--------------

Each setting was brought up from a logic reset with a cleared band table,
and every search started at band 16. The band found and the time to lock are
listed below.

=======  ==  ====  ===========  =====
Setting  N   Band  Lock (us)    Polls
=======  ==  ====  ===========  =====
0        12  6     2.344        54
1        13  8     1.860        43
2        14  9     1.684        39
3        15  10    1.596        37
4        16  12    1.156        27
5        17  13    1.024        24
6        18  15    0.716        17
7        19  16    0.540        13
8        20  16    0.540        13
9        21  17    0.716        17
10       22  19    1.068        25
11       23  20    1.112        26
12       24  21    1.200        28
=======  ==  ====  ===========  =====

The bands rise with the setting, and each case checks that only its own
BAND_TABLE entry is valid and that it holds the band on the DAC. The
specification's cold start limit of 15 us is checked against each lock time.
Searching the 13 settings in turn without a reset filled the table with the
same 13 bands.

5.2 DVFS relock
---------------

The relocks below ran in this order after the 13 settings had been searched,
so every new setting had a stored code. Each relock ended at the stored code,
with no band step, and a cold write entered PRESET and a warm one SETTLE.

==========  ===========  ====  ===========
Change      Mode         Band  Relock (us)
==========  ===========  ====  ===========
N 24 to 12  cold         6     0.540
N 12 to 18  cold         15    0.540
N 18 to 24  cold         21    0.540
N 24 to 23  warm         20    0.276
N 23 to 22  warm         19    0.276
N 22 to 18  warm         15    0.276
==========  ===========  ====  ===========

The specification's relock limit of 1.5 us is checked against each relock
time.

5.3 Error paths
---------------

The error cases and their outcomes are listed below.

==========================  ===========================================================
Case                        Outcome
==========================  ===========================================================
Bad setting                 13, 16, 255, INT_MAX, -1 and INT_MIN, cold and warm, give
                            ACHTILECLOCK_ERROR_SETTING with no bus access
Zero budget                 lock and service give ACHTILECLOCK_ERROR_BUDGET with no
                            bus access
Null pointers               13 calls, one for each pointer argument and bus function,
                            give ACHTILECLOCK_ERROR_NULL with no bus access
Before init                 lock and read_status on a zeroed device give
                            ACHTILECLOCK_ERROR_NO_INIT with no bus access
Pump codes                  0, 32 and 255 give ACHTILECLOCK_ERROR_PUMP_CODE with no
                            bus access, and a reversed table reads back entry by entry
Service before lock         ACHTILECLOCK_ERROR_NOT_ENABLED with no bus access
Lock timeout                A budget of 1 poll at N = 24 gives ACHTILECLOCK_ERROR_TIMEOUT
                            with STATUS still searching, and a full budget then locks
Loss of lock, one fb edge   lost_lock set, service retries from band 16 and relocks at
                            band 21 in 1.200 us, lost_lock clear after
Loss of lock, fb held off   The retry from band 16 ends in FAIL 5.028 us after its write
                            (SETTLE limit), service gives ACHTILECLOCK_ERROR_LOST_LOCK,
                            and a lock call locks once fb returns
Calibration failure         First attempt from a stored code of 20, retry from band 16
                            1.708 us later, cal_fail 2.124 us after the retry at band 31,
                            ACHTILECLOCK_ERROR_CAL_FAIL, entry left invalid
==========================  ===========================================================

5.4 Temperature ramp
--------------------

The case lock_held_through_ramp locks N = 12 with track set, waits 600
reference cycles for the centring and the first tracking steps, and holds
lock while the model's temperature ramps from 25 to 125 C at 1.65 K/us. The
parameters hold the far-end table of the design notes (section 5.5), and the
trim and dead band are the model's stand-ins. STATUS and DRIFT are read by
address, because the driver's calls for trim, end stop and drift are not in
this tree yet. In the run of ``make bringup`` on tree 137465f (model, 30
cases passed, 82.0 CPU s) lock held through the ramp at band 6, and the trim
moved from 424 to 240 while DRIFT moved from 8 to -176, one count for each
step. end_stop stayed clear.
