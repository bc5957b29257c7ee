# ---------------------------------------------------------------------------
# Makefile  build, test and sign-off targets
# ---------------------------------------------------------------------------
SHELL   := /bin/bash
CONFIG  := signoff/achtileclock.toml
RTL     := $(sort $(wildcard rtl/*.sv))
BUILD   := build
CORNER  ?= typical

.PHONY: all build test loop signoff clean

all: build test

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
# Tests
# ---------------------------------------------------------------------------
test: build
	python3 -m pytest -q tests
	bash tests/logic/run.sh
	python3 benches/preset.py $(BUILD)/preset

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
