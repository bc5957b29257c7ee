# achtileclock

achtileclock is the per-tile clock PLL of an accelerator tile that changes
frequency for dynamic voltage and frequency scaling. It is an integer-N
charge-pump PLL that makes 3.0 to 6.0 GHz from a 250 MHz reference in
250 MHz steps (N = 12 to 24), on ASAP7 LVT FinFETs at 0.7 V. The ring
oscillator's coarse frequency is set by a 5-bit band DAC, and band selection
is debounced: the window comparator on the integrating capacitor is sampled
once a reference cycle, and the band counter steps only on an in-band sample
followed by two out-of-band samples on the same side. Each of the 13
settings keeps the band code that it found, so a later visit presets it and
only the fine loop settles.

```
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
```

The datasheet, `doc/datasheet.rst`, states the IP for its users: ports,
registers, operation, every row of the specification with its figure at
each corner and the run that made it, the margins with doubled wire load,
jitter by source, the plots and the rows still open. This page gives the
results of the last CI run and how to run the work.

## 1. Results

The table below gives every figure that the sign-off judges, at each corner,
from one CI run (`taskset -c 0,1 bash .ci/run` on a fresh clone with HOME
empty, tree b46f26b, run folders under
`build/signoff/achtileclock/spec/BENCH/CORNER`). Its last line was SIGNOFF
OPEN: every row was met except the six that later work builds, which stand
in `signoff/pending`. Every transistor figure comes from the schematic,
since nothing analog is drawn on ASAP7. The vco rows come from transistor runs of the oscillator
chain, and the loop-dynamics rows from the real-number model fitted at the
same corner to transistor runs of the blocks (model bench). The lock rows
come from the loop bench, whose settling run holds every block on
transistors except the oscillator and divider (one phase fitted to the
model's band table), and whose transistor run holds the whole IP and the
logic for ten reference cycles after the divider's release. The spur and
phase rows come from transistor runs of the PFD, pump, filter and bias, and
the jitter row is an estimate from simulated sensitivities and device noise.
The flow rows come from the logic's routed layout, timed by the flow on
parasitics extracted from it.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 3.0 | 1.912 | 1.857 | 2.150 | vco bench |
| range_high (GHz) | at least 6.0 | 7.357 | 6.544 | 8.261 | vco bench |
| band_overlap (%) | at least 30 | 55.3 | 47.0 | 62.6 | vco bench |
| kvco_ratio | at most 2.0 | 1.157 | 1.318 | 1.107 | vco bench |
| bandwidth_low (MHz) | at least 3.0 | 4.88 | 4.04 | 5.58 | model bench |
| bandwidth_high (MHz) | at most 9.0 | 5.61 | 4.78 | 6.16 | model bench |
| phase_margin (deg) | at least 55 | 61.1 | 60.7 | 60.1 | model bench |
| relock (us) | at most 1.5 | 0.596 | 0.852 | 0.528 | model bench |
| cold_start (us) | at most 15 | 2.49 | 2.89 | 2.49 | model bench |
| jitter (ps) | at most 4.0 | - | 1.908 | - | jitter bench, estimate |
| jitter_stretch (ps) | at most 3.0, stretch | - | 1.908 | - | jitter bench, estimate |
| jitter_goal (ps) | at most 0.7, stretch | - | 1.908, missed | - | jitter bench, estimate |
| reference_spur (dBc) | at most -35 | -88.8 | -84.6 | -77.0 | spur bench |
| static_phase (ps) | at most 60 | 24.7 | 26.4 | 25.1 | phase bench, 32 seeds |
| comparator_offset (mV) | at most 15 | 4.92 | 7.03 | 5.03 | comparator bench, 32 seeds |
| lock, residual (ps) | at most 10 | 2.52 | 2.14 | 1.55 | loop bench, settling run |
| lock_division | 24 | 24.000 | 24.000 | 24.000 | loop bench, transistor run |
| lock_correction | 1 | 1 | 1 | 1 | loop bench, transistor run |
| model_agreement (%) | at most 20 | 4.14 | 4.42 | 5.01 | loop bench, both runs against the model, table's ring |
| power (mW) | at most 20 | 1.451 | - | - | loop bench, transistor run |
| power_goal (mW) | at most 1.5, stretch | 1.451 | - | - | loop bench, transistor run |
| logic_passed | at least 6 | 21 | - | - | logic bench (model, typical) |
| logic_failed | 0 | 0 | - | - | logic bench |
| logic_reset | 0 | 0 | - | - | Icarus reset test |
| flow_derate (%) | at least 5 | 5 | - | - | flow bench, final SDC |
| flow_setup (ns) | at least 0 | - | 0.213 | 0.848 | flow bench, routed layout |
| flow_hold (ns) | at least 0 | - | 0.100 | 0.046 | flow bench, routed layout |
| flow_route | 0 | 0 | - | - | flow bench, detailed route |
| divider_fast_hot (settings) | at most 0 | - | - | 0, 0 | divider bench, fast at 125 C, 0.665 and 0.735 V |

The relock and cold_start figures, at the crossings too, were taken with
CTRL.track clear. The reset value and the driver set track, which adds the
wait in CENTRE to each relock and cold start (datasheet, section 5.2). The
lock_typical rows are the lock rows held at typical alone, with the same
figures. The flow rows are judged once, since the flow times its own slow
and fast Liberty corners (SS at 0.63 V and 100 C, FF at 0.77 V and 0 C) in
one run with a 5 % derate. No LVS is claimed for the routed logic, because
the flow's `make lvs` fails as installed (flow record). Five rows of the
project's own configuration hold benches at crossings where they
once stopped or miscounted (crossings record, section 9). They gave
4.38 MHz for bandwidth_low and -86.4 dBc and 25.2 ps for the spur and static
phase at slow and -40 C, and 2.63 us of cold start at fast with the passives
20 % high. The divider bench, with fast devices at 125 C, missed no
setting of N = 12 to 24 at 0.665 V or at 0.735 V (row divider_fast_hot).

The runs lock at N = 24 in the measured band whose lock point lies nearest
vmid: band 22 at 382 mV at typical (139 mV above VL, 71 mV below VH), band 27
at 344 mV at slow (113 mV above VL, 87 mV below VH) and band 18 at 383 mV at
fast (128 mV above VL, 93 mV below VH). Lock rose at reference cycle 63 of
the settling run at every corner.

model_agreement is the larger gap of the two runs from the model's response
to a step of the run's own first error, as a share of that step, with the
band table's own ring in the model for both runs. The transistor run's ring
ran +44, +384 and -131 ppm off the table open loop before its PFD started,
which the bench prints beside the figure and never applies to it. The band
DAC's switch leaves pbias in place, the band sweep drives the band bits
through the parent's kit buffers, and the loop bench measures its bands at
the transistor run's step bound (design notes, sections 1.10 and 4.22).

The spur bench holds the PFD, pump, loop filter, window comparator and bias
on transistors in lock at N = 24, with fb at the offset of zero net pump
charge that it finds itself. It takes the 250 MHz component of vctrl over 8
reference periods (8.4 to 22.7 uV) and applies the narrow-band FM relation
with the KVCO that it measures at the lock point. The ripple was 2.5 to
2.9 uV before the window comparator's amplifiers, whose input capacitors
now take charge from vc1 once a cycle, so the spur rose by 9 to 19 dB and keeps
over 40 dB of margin. The phase bench balances
the pump charge over four stepped ref-to-fb offsets at code 24 and vmid for
each of 32 fixed seeds with a 15 mV threshold sigma on every device. The
mean is -1.2 to -1.5 ps and sigma 7.8 to 8.4 ps, and the figure is the larger
of the worst seed and |mean| + 3 sigma.

The comparator bench finds the trip of each window comparator by successive
approximation inside one transient, for each of 32 fixed seeds with a 15 mV
threshold sigma on every device. offset_mv is the larger of the two
comparators' |mean| + 3 sigma, 4.92, 7.03 and 5.03 mV at typical, slow and
fast, where the comparators without their auto-zeroed amplifiers had about
16 mV sigma each. The same search on the nominal circuit, with vmid loaded
by the window comparator alone, gives the model its VL, vmid and VH, and
the bench also shows C1 ending a four-cycle preset within 0.06, 0.89 and 0.31 mV of 0.5 vdd. The IP draws 1.451 mW at typical
in lock at N = 24, of which the ring with its band DAC takes 1.140 mW and
the window comparator with its 20 kOhm ladder 0.030 mW, against 2.43 mW
with the 400 Ohm ladder before (datasheet, section 5.8).

The jitter bench is an estimate, as ngspice has no periodic noise analysis.
It takes the impulse sensitivity of each ring node from 48 charge kicks in
one transient at 200 steps a cycle and the device noise from .noise at 12
frozen points of the cycle, adds the iband, filter resistor, pump, PFD and
divider noise, and shapes each source with the loop measured at the corner.
At slow it gives 1.44 ps for the ring's thermal noise and 0.17 ps for its
flicker noise, 0.67, 0.60 and 0.71 ps for the band DAC, the bias with its
filter and the fine path, 0.40 ps for the filter resistor, 0.17 ps for the
pump and 0.10 ps each for the PFD and divider. Phase noise by source is
plotted in `doc/phase_noise.png`. The noiseless transient's own jitter is
never used.

Every block's shortest bench ran once at four crossings outside CI (slow
devices at -40 C, fast devices at 0.665 V and 125 C, and the passives 20 %
off against slow and fast devices), and every row is met at each of them
(crossings record). With every wire load doubled (`make wire_load`, wire
load record), the largest moves are in the spur (4.1 dB worse at slow,
4.6 dB at fast, 13.8 dB at slow and -40 C, the worst -91.5 dBc), the static
phase error (3.4 to 5.5 ps more, at most 30.8 ps, as the PFD's reset pulse
grows by 22 to 26 %) and bandwidth_low at slow (21 kHz lower, 3.967 MHz).
At fast the loop bench's transistor run stopped at the doubled load and
met every lock row when rerun at a 2.0 ps bound, which the bench now does
by itself. The doubled-load runs are in `build/wire_load`.

The CI run at b46f26b ran under `taskset -c 0,1`, as on a machine of two
cores, and took 80.4 minutes of wall time and 151.2 CPU minutes by its own
total, within the 110 minutes that a landing allows and against an aim of
30 minutes. `make test` took 7.3 minutes ahead of the sign-off, the
sign-off's rows 3611 s and its faults 758 s. By the benches' own counts the
loop bench cost 39.7 CPU minutes, the model bench 18.6, the divider bench
14.9, the oscillator bench 12.6, the flow 11.3 and the faults 19.4, and
with `make test` (11.6 by `time`) the whole 150.3 against budgets summing
to 179.5, in which the flow has 9.5 and the divider bench none yet (design
notes, section 9). The CI time and the CPU budget stand in
the pending list with their records. The four planted faults were caught:
the logic's single-sample debounce step (logic_failed 2), a crossed pump
bank weight (bandwidth_low 1.28 MHz at slow), a pump up source built of two
of its six instances (static_phase 150 to 216 ps) and the derate left out
of the logic's constraints (flow_derate 0 %).

The bring-up driver in sw/ ran in `make test` against the model at typical
parameters (bring-up driver record). From reset it locked every one of the
13 settings, at bands 6 to 21, 0.540 to 2.344 us after the write, and it
relocked between settings in 0.540 us cold and 0.276 us warm. Each error
path returned its own code: a setting outside 0 to 12, a null pointer, a
call before initialisation and a bad pump code with no bus access at all, a
lock timeout, calibration failure after a retry from band 16, and a loss of
lock that the retry from band 16 either recovered or reported.

The loop bench also ran at N = 12 and 16 and from a -100 ps step at typical
(`make loop_settings`, `make loop_negative_step`; loop settings record): each
meets the lock rows, with agreement 7.0, 10.6 and 3.3 %. The preset-release
bench (`make test`, N = 24, typical) gives a first pump pulse of 69.9 ps
against 300 ps and three of three comparator samples in band, and 69.7 ps at
N = 12 and 16 (`make preset_settings`, tree d0a931d, schematic). The
divider check in `make test` finds the first fb edge on the Nth input edge
after the release, and division by N in each of the three output periods
after it, for every N from 12 to 24. The band plan over 32 mismatch
seeds, each judged inside the window of its own comparator trips, misses
at no seed at typical or slow (least fmax 6.968 and 6.241 GHz, least
overlap 45.7 and 37.0 %; band plan record, tree 4f9898f, before the band
DAC's quiet switch and the buffered band bits of the band sweep).

Every part of the specification is built and every row of it is met. The
locked configuration adds rows of the project's own for a tile whose die
heats and whose supply is shared (section "Beyond the specification"), of
which comparator_offset and the stretch row power_goal are met. The other
six belong to later work, and `signoff/pending`, which CI prints, holds
them as not built yet, together with the CI time against its 30-minute aim
and the CPU budget of section 9 of the design notes, each with its
records. The loop bench's agreement, the comparators' offset, the band
switch and the power by block are described in the datasheet, sections
5.4 and 5.8. No release is cut while rows of the locked configuration
stand open.

## 2. Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first
passes the tests, and the second runs the main job, the closed loop at the
typical corner.

```
make setup test       # packages, logic build, tests, divider check, preset-release bench, bring-up cases
make setup loop       # the loop bench at typical (CORNER=slow or CORNER=fast for the others)
```

Further design runs, outside CI, are listed below.

| Target | Run |
|---|---|
| logic | the logic bench around the real-number model |
| drift | the drift bench: lock, frequency error and relock on the model along temperature ramps at typical, with the stand-in trim and inner thresholds |
| overlap_seeds | the band plan over 32 threshold seeds at typical and slow |
| divider_hold | every storage node of the divider through the phases where it floats, fast devices at 125 C, at 0.665 and 0.735 V |
| preset_settings | the preset-release bench at N = 12 and 16 |
| loop_settings | the loop bench at N = 12 and 16 |
| loop_negative_step | the loop bench from a -100 ps phase step |
| crossings | the shortest block benches at the four corner crossings |
| wire_load | every bench at every corner with every wire load doubled, and its table |
| flow | the logic through the stock OpenROAD flow into `build/flow` |
| bringup | the C bring-up driver and its cases on the model in Verilator (also in `make test`) |
| registers | the C header, register document and IP-XACT view from the SystemRDL description |

`bash .ci/run` does what CI does: set-up, build, `make test` beside
`signoff run signoff/achtileclock.toml`, and the pending list.

The project needs `signoff`, the sign-off command of this workplace, besides
ngspice 45 with OSDI, Icarus Verilog, Verilator 5.046, Yosys with read_slang,
OpenROAD with its flow scripts (ORFS) under `/opt/orfs/flow`, KLayout and
the ASAP7 kit under `PDK_ROOT`, which come with the machine. `signoff run`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

The lock transient of the typical loop bench, with the model beside both
runs, is in `doc/lock_transient.png`, the tuning curves at the three
corners in `doc/tuning_curves.png` and the estimated phase noise by source
at slow in `doc/phase_noise.png`, and the routed logic in
`doc/routed_logic.png`. Each plot names the run that made it.
The records in doc/ hold the divider check, the preset release by setting,
the loop bench at other settings and steps, the band plan under mismatch,
every block's shortest bench at the crossings, every margin at the
doubled wire load, the logic's flow, the bring-up driver and the phase
bench's CPU time.

## 3. Layout of the tree

The table below lists where each view lives.

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider and achtileclock |
| rtl/ | synthesisable SystemVerilog of the band-selection logic |
| rdl/ | SystemRDL description of the register map and its generator |
| flow/ | the logic's OpenROAD flow settings, constraints and run script |
| sw/ | C bring-up driver, and its harness on the model through DPI |
| benches/ | command benches of the sign-off and the preset-release bench |
| measure/ | measurement code of the benches |
| model/ | real-number SystemVerilog model, its parameter files, harness and loop equations |
| model/spice/ | behavioural ring and divider for fitted runs |
| tests/ | measurement tests, the logic testbench and their inputs |
| doc/ | datasheet, design review, register map, design notes, records and plots |
| signoff/ | sign-off configuration, locked limits and the pending list |
