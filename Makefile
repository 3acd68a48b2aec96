# Regulator build, tests and sign-off

PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS := typ slow fast
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup build main test check signoff whole ablate words solver-test layout flow model datasheet clean

all: build

# Set up the Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

include flow/solver.mk

# Build the co-simulation model, the synthesized solver and the delay includes
build: setup build/solver/solver_cosim.so build/solver/solver_synth.spice $(foreach c,$(CORNERS),build/solver/delays_$(c).inc)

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

# Run the tests, then the whole sign-off, then print what stays open
check: test signoff

signoff: build
	signoff run signoff/ldo.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run the step benches at every corner
whole: build
	for c in $(CORNERS); do \
		signoff sim signoff/ldo.toml step_fast --corner $$c; \
		signoff sim signoff/ldo.toml step_eco --corner $$c; \
	done

clean:
	rm -rf build
