# Regulator build, tests and sign-off

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS := typ slow fast
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup build main test check signoff whole ablate words startup-sweep crossings common-mode latency solver-test layout flow model margins mismatch-step datasheet clean

all: build

# Set up the Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

include flow/solver.mk

# Build the co-simulation model, the synthesized and routed solver, the delay includes, the solve-path deck and the drawn bank
build: setup build/solver/solver_cosim.so build/solver/solver_synth.spice build/solver/solver_path.sp \
       $(foreach c,$(CORNERS),build/solver/timing_synth_$(c).rpt build/solver/delays_$(c).inc) \
       build/layout/comparator_bank.gds

# Regenerate the G_S words from typical unit-current runs
words: setup
	$(PYTHON) -m ldo.words

# Run the fast-mode step at typical and plot vout
main: build
	signoff sim signoff/ldo.toml step_fast --corner typ
	$(PYTHON) -m ldo.measure step --mode fast --raw build/signoff/ldo.sim.step_fast/spec/step_fast/typ/step.raw \
		--vdd 1.2 --png build/step_fast_typ.png
	@echo "plot: build/step_fast_typ.png"

# Run the unit tests
test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) solver-test

# Sign-off of the drawn bank, which runs beside the regulator's
# It needs only the bank's layout, so it fills the cores that the solver's flow and the
# regulator's last runs leave idle. It runs at a lower priority, so that it never holds up
# the build's own steps, which the flow waits for.
BANK_JOBS ?= 6
BANK_LOG := build/signoff_bank.log
BANK_START = mkdir -p build; echo "signoff: bank sign-off started, output in $(BANK_LOG)"; \
	nice -n 10 signoff run signoff/comparator_bank.toml -j $(BANK_JOBS) > $(BANK_LOG) 2>&1 & bank=$$!
BANK_END = wait $$bank || status=1; \
	echo "Bank sign-off ($(BANK_LOG)):"; cat $(BANK_LOG); \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Run the tests and the whole sign-off, with the bank's sign-off started as soon as its layout exists
# The build runs its independent steps side by side (the environment, the Verilator model,
# synthesis and the delay-line runs). The regulator's sign-off runs only when the tests pass,
# and either failure fails the target.
BUILD_JOBS ?= 4

check: layout
	@$(BANK_START); status=0; \
	if $(MAKE) -j $(BUILD_JOBS) build && $(MAKE) test; then signoff run signoff/ldo.toml || status=1; else status=1; fi; \
	$(BANK_END)

# Both configurations run even when one fails, so that every verdict is printed
signoff: build layout
	@$(BANK_START); status=0; \
	signoff run signoff/ldo.toml || status=1; \
	$(BANK_END)

# Run the step benches at every corner and print their table
whole: build
	$(PYTHON) -m ldo.whole -j 3

# Rerun the step benches with ld_en low and record both in doc/ablation.rst
ablate: build
	$(PYTHON) -m ldo.whole --ablate -j 3

# Start from reset with no load and at vref_top over the corners, recorded in doc/startup.rst
startup-sweep: build
	$(PYTHON) -m ldo.startup -j 3

# Run the block benches once at the crossings that the corners leave out, outside CI
# The corners go in a configuration under build/, because a corner in signoff/ldo.toml would join every row.
CROSSING_BENCHES ?= strongarm_decision delay_line unit_current
CROSSING_CORNERS ?= slow_cold,fast_hot_low,fast_wcs,slow_bcs
CROSSING_OUT ?= build/crossings
CROSSING_FLAGS ?=

crossings: build
	mkdir -p $(CROSSING_OUT)
	printf '%s\n' 'include = "signoff/ldo.toml"' '' \
	    '[[corner]]' 'name = "slow_cold"' 'process = "ss"' 'vdd = 1.08' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 0.93 }' '' \
	    '[[corner]]' 'name = "fast_hot_low"' 'process = "ff"' 'vdd = 1.08' 'temp = 125' \
	    'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = { vref_top = 0.93 }' '' \
	    '[[corner]]' 'name = "fast_wcs"' 'process = "ff"' 'vdd = 1.32' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 1.0 }' '' \
	    '[[corner]]' 'name = "slow_bcs"' 'process = "ss"' 'vdd = 1.08' 'temp = 125' \
	    'res = "bcs"' 'cap = "bcs"' 'hbt = "bcs"' 'params = { vref_top = 0.93 }' \
	    > $(CROSSING_OUT)/crossings.toml
	signoff sim $(CROSSING_OUT)/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) -j 3 \
	    $(CROSSING_FLAGS) --out $(CROSSING_OUT)/sim

# Run the decision and threshold benches once at vref_top with vin 1.08 and 1.15 V, slow
# process at 125 and -40 C, outside CI, where the comparator inputs sit highest against vin
TOP_OUT ?= build/common_mode

common-mode: build
	mkdir -p $(TOP_OUT)
	printf '%s\n' 'include = "signoff/ldo.toml"' '' \
	    '[[corner]]' 'name = "slow_108"' 'process = "ss"' 'vdd = 1.08' 'temp = 125' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 0.93 }' '' \
	    '[[corner]]' 'name = "slow_115"' 'process = "ss"' 'vdd = 1.15' 'temp = 125' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 1.0 }' '' \
	    '[[corner]]' 'name = "slow_cold_108"' 'process = "ss"' 'vdd = 1.08' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 0.93 }' '' \
	    '[[corner]]' 'name = "slow_cold_115"' 'process = "ss"' 'vdd = 1.15' 'temp = -40' \
	    'res = "wcs"' 'cap = "wcs"' 'hbt = "wcs"' 'params = { vref_top = 1.0 }' \
	    > $(TOP_OUT)/common_mode.toml
	signoff sim $(TOP_OUT)/common_mode.toml strongarm_decision --corner slow_108,slow_cold_108 \
	    --at vref_v=0.93 --at dut_level=0.93 -j 2 --out $(TOP_OUT)/decision_108
	signoff sim $(TOP_OUT)/common_mode.toml strongarm_decision --corner slow_115,slow_cold_115 \
	    --at vref_v=1.0 --at dut_level=1.0 -j 2 --out $(TOP_OUT)/decision_115
	signoff sim $(TOP_OUT)/common_mode.toml thresholds --corner slow_108,slow_cold_108 \
	    --at vref_v=0.93 -j 2 --out $(TOP_OUT)/thresholds_108
	signoff sim $(TOP_OUT)/common_mode.toml thresholds --corner slow_115,slow_cold_115 \
	    --at vref_v=1.0 -j 2 --out $(TOP_OUT)/thresholds_115

# Run the block benches and the step for the latency table, and write it into doc/timing.rst
latency: build
	$(PYTHON) -m ldo.latency --run --write -j 2

# Write the datasheet's rows and curves from the last sign-off runs
datasheet: setup
	$(PYTHON) -m ldo.datasheet

# Print the model's calculation, then run its bench (python3 -m ldo.model_bench) at typical through signoff
model: build
	$(PYTHON) -m ldo.model
	signoff sim signoff/ldo.toml model --corner typ

# Print the calculation's settling and ripple under comparator offsets, then over vref and the decoupling
margins: setup
	$(PYTHON) -m ldo.margins
	$(PYTHON) -m ldo.margins --range

# Run the fast-mode step with three fixed-seed mismatch samples at typical and slow, outside CI
# A row with samples in a configuration under build/ draws the mismatch, and its corners never
# join the sign-off rows. signoff sim runs the step's other rows too, without mismatch.
MISMATCH_OUT ?= build/margins

mismatch-step: build
	mkdir -p $(MISMATCH_OUT)
	printf '%s\n' 'include = "signoff/ldo.toml"' '' \
	    '[[spec]]' 'name = "settle_fast_mismatch"' \
	    'about = "Fast-mode settling with the mismatch of three fixed seeds"' \
	    'figure = "step_fast.settle_cycles"' 'max = 6' 'unit = "cycles"' 'corners = ["typ", "slow"]' \
	    'samples = 3' 'reason = "three mismatch samples outside CI"' \
	    > $(MISMATCH_OUT)/mismatch.toml
	signoff sim $(MISMATCH_OUT)/mismatch.toml step_fast --corner typ --samples 3 -j 3 --out build/runs/step_mismatch_typ
	signoff sim $(MISMATCH_OUT)/mismatch.toml step_fast --corner slow --samples 3 -j 3 --out build/runs/step_mismatch_slow

# Draw the comparator bank
layout: build/layout/comparator_bank.gds

build/layout/comparator_bank.gds: layout/comparator_bank.py ip/strongarm.spice ip/ladder.spice
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $$PYTHON_EXE layout/comparator_bank.py

clean:
	rm -rf build
