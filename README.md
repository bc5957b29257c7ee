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
  ref ──►┌─────┐ up/dn ┌──────┐ vctrl ┌─────────────┐        ┌──────────┐ clk_out
         │ pfd ├──────►│ pump ├───┬──►│ ring (3 st.)├───┬───►│out_buffer├──────►
  fb ───►└──▲──┘       └──▲───┘   │   └──────▲──────┘   │    └──────────┘
   ▲     rst│         code│   ┌───┴────────┐ │iband     │
   │        │             │   │loop_filter │ │     ┌────┴──────┐
   │        │             │   │ + preset   │ │     │ divider   │◄─ n, rst
   └────────┼─────────────┼───┤            │ │     │ 4 x div23 │
            │             │   └───┬────────┘ │     └────┬──────┘
            │             │    vc1│     ┌────┴───┐      │ fb
   ibias ──►│ bias ───────┼──────►│     │band_dac│◄── band[4:0]
            │             │  ┌────▼──────┐└────────┘
            │             │  │window_comp│ above, below (latched on ref fall)
            │       ┌─────┴──┴───────────┴───────────────────────┐
   APB (ref clock) ─┤ logic: sequencer, debounce, band counter,  │── lock, status
                    │ lock detector, band and pump tables         │
                    └─────────────────────────────────────────────┘
```

## 1. Results

The table below gives the figures that the sign-off judges, from the loop
bench at the typical corner (N = 24, 6.0 GHz). Every figure comes from the
schematic, since nothing analog is drawn on ASAP7. The loop bench uses the
two-run form because the whole loop on transistors would take about 45 CPU
minutes a corner: the settling run holds every block on transistors except the
oscillator and divider, which are one phase fitted to the oscillator run of the
same corner, and the transistor run holds every block and the logic for ten
reference cycles after the divider's release.

| Row | Limit | Figure | Run |
|---|---|---|---|
| lock_typical (residual) | at most 10 ps | 2.49 ps | settling run, schematic |
| lock_typical_division | 24 | 24.000 | transistor run, schematic |
| lock_typical_correction | 1 | 1 (first error +100.0 ps, charges +3.60, +3.36, +3.05 fC) | transistor run, schematic |
| power | at most 20 mW | 2.25 mW | transistor run, schematic |

The oscillator fit put 6.0 GHz in band 21 at 348.8 mV with a gain of
1.94 GHz/V. The bench spent 1836 ngspice CPU seconds (fit 93, settling
551, transistor 1193), beside the other corners and benches of the same CI
run. That CI run (`bash .ci/run` on a fresh clone with HOME empty) took 51 minutes
of wall time on 8 cores, 40 of them in the sign-off's spec check, whose slow
corner reached the loop bench's 40-minute limit.

The preset-release bench (`make test`, transistors at typical) gave a first
pump pulse of 236.8 ps against 300 ps and three of three comparator samples in
band after the preset.

Every row that is not met yet, every part of the specification not yet
built and the reason for each stand in `signoff/pending`, which CI prints.
The slow and fast corners of the closed loop are among them.

## 2. Set-up and use

Two commands do all the set-up on a fresh machine of this kind. The first
passes the tests, and the second runs the main job, the closed loop at the
typical corner.

```
make setup test       # packages, logic build, measurement and logic tests, preset-release bench
make setup loop       # the loop bench at typical (CORNER=slow or CORNER=fast for the others)
```

`bash .ci/run` does what CI does: set-up, build, `make test`, the pending
list and `signoff run signoff/achtileclock.toml`.

The project needs `signoff`, the sign-off command of this workplace, besides
ngspice 45 with OSDI, Icarus Verilog, Verilator, Yosys with read_slang and
the ASAP7 kit under `PDK_ROOT`, which come with the machine. `signoff run`
runs every bench at the typical, slow and fast corners and holds each figure
to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

The lock transient of the run above is in `doc/lock_transient.png`, drawn by
`doc/plots/lock_transient.py` from that run's folder.

## 3. Layout of the tree

The table below lists where each view lives.

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit a block, and the parents divider and achtileclock |
| rtl/ | synthesisable SystemVerilog of the band-selection logic |
| benches/ | command benches of the sign-off and the preset-release bench |
| measure/ | measurement code of the benches |
| model/spice/ | behavioural ring and divider for fitted runs |
| tests/ | measurement tests, the logic testbench and their inputs |
| doc/ | design review, register map and design notes |
| signoff/ | sign-off configuration, locked limits and the pending list |
