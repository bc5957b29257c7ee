# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/achtileclock.toml
RTL     := $(sort $(wildcard rtl/*.sv))
BUILD   := build
CORNER  ?= typical

.PHONY: all setup build registers test unit_tests logic_tests divider_check divider_hold preset_check bringup logic drift loop loop_settings loop_negative_step overlap_seeds preset_settings signoff clean wire_load crossings flow

all: build test

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
# ngspice with OSDI, Icarus, Verilator, Yosys, OpenROAD with its flow
# scripts, KLayout, the ASAP7 kit and signoff come with the machine. The
# rest is installed here. The model needs Verilator 5.046 or later, since an
# older one stops on its parameter files.
FLOW_HOME ?= /opt/orfs/flow

setup:
	if command -v apt-get >/dev/null; then apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make rsync ccache >/dev/null; fi
	python3 -m pip install -q -r requirements.txt
	for tool in ngspice iverilog yosys verilator openroad klayout cc ccache signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	test -f /opt/pdk/asap7/models/osdi/bsimcmg.osdi || { echo "missing ASAP7 OSDI model" >&2; exit 1; }
	test -f $(FLOW_HOME)/platforms/asap7/config.mk || { echo "missing ORFS asap7 platform under $(FLOW_HOME)" >&2; exit 1; }
	verilator --version | awk '{ split($$2, v, "."); if (v[1] * 1000 + v[2] < 5046) { print "Verilator " $$2 " is older than 5.046" > "/dev/stderr"; exit 1 } }'

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
build: $(BUILD)/logic/achtileclock_logic.vvp $(BUILD)/logic/synth.json

$(BUILD)/logic/achtileclock_logic.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s achtileclock_logic -o $@ $(RTL)
	verilator --lint-only -Wall --top-module achtileclock_logic $(RTL)

$(BUILD)/logic/synth.json: $(RTL)
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(BUILD)/logic/synth.log \
	  -p "read_slang $(RTL); synth -top achtileclock_logic; check -assert; stat; write_json $@"

# ---------------------------------------------------------------------------
# Registers
# ---------------------------------------------------------------------------
# C header, register map document and IP-XACT view from the SystemRDL
# description, all three committed
registers:
	python3 rdl/generate.py

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
# The parts share no files, so they run side by side, as many as the CPU
# affinity has cores and at most four, each one's output kept together.
TESTS := unit_tests logic_tests divider_check preset_check bringup
TEST_JOBS := $(shell n=$$(nproc); [ "$$n" -gt 4 ] && n=4; echo $$n)

test: build
	$(MAKE) --no-print-directory -j $(TEST_JOBS) --output-sync=target $(TESTS)

unit_tests:
	python3 -m pytest -q tests

logic_tests:
	bash tests/logic/run.sh

divider_check:
	python3 benches/divider.py $(BUILD)/divider

preset_check:
	python3 benches/preset.py $(BUILD)/preset

# ---------------------------------------------------------------------------
# Bring-up driver
# ---------------------------------------------------------------------------
# the C driver against the model in Verilator, about 40 CPU seconds
bringup:
	python3 sw/harness/bringup.py $(BUILD)/bringup

# ---------------------------------------------------------------------------
# Design runs outside the sign-off
# ---------------------------------------------------------------------------
logic:
	python3 benches/logic.py $(BUILD)/logic-bench

# lock, frequency and relock along temperature ramps at typical, a design run
# kept out of the sign-off while its trim and inner thresholds are stand-ins
drift:
	python3 benches/drift.py $(BUILD)/drift

# band plan over 32 threshold seeds at typical and slow, 4 seeds at a time
overlap_seeds:
	python3 benches/overlap_seeds.py --out $(BUILD)/overlap_seeds

# every storage node of the divider through the phases where it floats, fast
# devices at 125 C at both ends of the supply
divider_hold:
	DIVIDER_HOLD=1 signoff sim $(CONFIG) divider --corner fast --at temp=125 --at vdd=0.665 \
	  --out $(BUILD)/divider-hold-0.665
	DIVIDER_HOLD=1 signoff sim $(CONFIG) divider --corner fast --at temp=125 --at vdd=0.735 \
	  --out $(BUILD)/divider-hold-0.735

# preset release at the ends of the lower settings
preset_settings:
	python3 benches/preset.py $(BUILD)/preset-12 12
	python3 benches/preset.py $(BUILD)/preset-16 16

# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# oscillator, divider, model and preset benches at the four crossings, one
# bench at a time, about 50 minutes
crossings:
	python3 benches/crossings.py

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench at the lowest setting and a middle one
loop_settings:
	LOOP_SETTING=12 signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/signoff/loop-12
	LOOP_SETTING=16 signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/signoff/loop-16

# the loop bench from a -100 ps phase step
loop_negative_step:
	LOOP_STEP_PS=-100 signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/signoff/loop-negative

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Doubled wire load
# ---------------------------------------------------------------------------
WIRE_LOAD           := 3e-16
# figures at the estimated load from the last sign-off run in this tree
# (make signoff or CI); another run is given by WIRE_LOAD_CI=PATH
WIRE_LOAD_CI        ?= $(BUILD)/signoff/achtileclock/spec/values.csv
WIRE_LOAD_DOUBLED   := vco-typical vco-slow vco-fast \
                       model-typical model-slow model-fast \
                       loop-typical loop-slow loop-fast \
                       spur-typical spur-slow spur-fast \
                       phase-typical phase-slow phase-fast \
                       jitter-slow
# benches with a row that the CI run has no figure for
WIRE_LOAD_ESTIMATED := spur-typical spur-slow spur-fast \
                       phase-typical phase-slow phase-fast \
                       jitter-slow model-slow model-fast

# Each bench runs two ngspice processes of its own, so -j2 means four.
wire_load: $(WIRE_LOAD_DOUBLED:%=$(BUILD)/wire_load/%/exit_status) \
           $(WIRE_LOAD_ESTIMATED:%=$(BUILD)/wire_load/estimated/%/exit_status)
	python3 benches/wire_load.py --ci $(WIRE_LOAD_CI) --runs $(BUILD)/wire_load \
	  --doc doc/wire_load.rst

# A failed run keeps its exit status and the table prints its rows as missing,
# so one bad run does not stop the others.
$(BUILD)/wire_load/estimated/%/exit_status:
	signoff sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  --out $(@D); status=$$?; mkdir -p $(@D); echo $$status > $@

$(BUILD)/wire_load/%/exit_status:
	signoff sim $(CONFIG) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  --at cwire=$(WIRE_LOAD) --out $(@D); status=$$?; mkdir -p $(@D); echo $$status > $@

# ---------------------------------------------------------------------------
# Logic layout
# ---------------------------------------------------------------------------
# the band logic through the stock OpenROAD flow, a thread a core, about 6 minutes on 2 cores
flow:
	bash flow/run.sh $(BUILD)/flow
