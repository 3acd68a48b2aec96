# Solver build, synthesis, timing and tests

SOLVER_BUILD   := build/solver
SOLVER_RTL     := rtl/solver.sv
SOLVER_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
SOLVER_CORNERS := typ slow fast
comma := ,
SOLVER_SUPPLY_typ  := 1.2
SOLVER_SUPPLY_slow := 1.08
SOLVER_SUPPLY_fast := 1.32
SOLVER_FLOW    := $(SOLVER_BUILD)/flow
SOLVER_RESULTS := $(SOLVER_FLOW)/results/ihp-sg13g2/solver/base
SOLVER_FLOW_FILES := flow/flow.sh flow/config.mk flow/flow.sdc flow/solver.sdc flow/pre_cts.tcl flow/post_cts.tcl \
                     flow/tracks.tcl flow/fastroute.tcl flow/io.tcl

.PHONY: solver solver-test solver-gate-test solver-cosim-check flow

solver: $(SOLVER_BUILD)/solver_cosim.so $(SOLVER_BUILD)/solver_synth.spice $(SOLVER_BUILD)/solver_path.sp \
        $(foreach corner,$(SOLVER_CORNERS),$(SOLVER_BUILD)/timing_synth_$(corner).rpt $(SOLVER_BUILD)/delays_$(corner).inc)

# vlnggen names its library after the first .v file and skips .sv files,
# so the wrapper is copied under a .v name (Verilator still reads it as SystemVerilog).
# The installed shim shifts an int (1 << bit), which breaks every port bit from 31 up,
# so vlnggen is pointed at a copy whose shifts are 64 bits wide.
NGSPICE_SHIM := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)

$(SOLVER_BUILD)/shim/verilator_shim.cpp: $(NGSPICE_SHIM)/verilator_shim.cpp
	@echo "solver: copying the vlnggen shim with 64-bit shifts"
	rm -rf $(SOLVER_BUILD)/shim
	mkdir -p $(SOLVER_BUILD)/shim
	cp -r $(NGSPICE_SHIM)/verilator_main.cpp $(NGSPICE_SHIM)/ngspice $(SOLVER_BUILD)/shim/
	sed 's/(1 << /((uint64_t) 1 << /g' $< > $@
	! grep -n '(1 << ' $@

# vlnggen names its library after the first .v file and skips .sv files,
# so the wrapper is copied under a .v name (Verilator still reads it as SystemVerilog).
$(SOLVER_BUILD)/solver_cosim.so: rtl/solver_cosim.sv $(SOLVER_RTL) $(SOLVER_BUILD)/shim/verilator_shim.cpp
	@echo "solver: building the Verilator model"
	rm -rf $(SOLVER_BUILD)/vlnggen
	mkdir -p $(SOLVER_BUILD)/vlnggen
	cp rtl/solver_cosim.sv $(SOLVER_BUILD)/vlnggen/solver_cosim.v
	echo 'setcs sourcepath = ( $(CURDIR)/$(SOLVER_BUILD)/shim $$sourcepath )' > $(SOLVER_BUILD)/vlnggen/.spiceinit
	cd $(SOLVER_BUILD)/vlnggen && ngspice -- vlnggen --top-module solver_cosim \
	    solver_cosim.v $(CURDIR)/$(SOLVER_RTL) > vlnggen.log 2>&1
	test -f $(SOLVER_BUILD)/vlnggen/solver_cosim.so || (tail -20 $(SOLVER_BUILD)/vlnggen/vlnggen.log; false)
	grep -q "$(CURDIR)/$(SOLVER_BUILD)/shim/verilator_shim.cpp" $(SOLVER_BUILD)/vlnggen/vlnggen.log \
	    || grep -rq "uint64_t) 1 <<" $(SOLVER_BUILD)/vlnggen/solver_cosim_obj_dir/*.d 2>/dev/null \
	    || (echo "solver: vlnggen did not take the fixed shim"; false)
	mv $(SOLVER_BUILD)/vlnggen/solver_cosim.so $@.new
	mv $@.new $@

$(SOLVER_BUILD)/solver_synth.v: $(SOLVER_RTL) flow/synth.tcl
	@echo "solver: synthesis onto sg13g2_stdcell"
	mkdir -p $(SOLVER_BUILD)
	yosys -q -l $(SOLVER_BUILD)/synth.log -c flow/synth.tcl
	grep -E "cells$$|Chip area" $(SOLVER_BUILD)/synth_stat.txt

$(SOLVER_BUILD)/solver_synth.spice: $(SOLVER_BUILD)/solver_synth.v flow/netlist_spice.py
	python3 flow/netlist_spice.py $< $(SOLVER_CELLS) $@

# Each corner is timed against its own delay-line window, from one signoff sim of the three corners
DELAY_WINDOWS := $(foreach corner,$(SOLVER_CORNERS),build/delay_line/$(corner)/figures.json)
.PRECIOUS: $(DELAY_WINDOWS)

# The flow waits for these runs, so CI gives them a core each (DELAY_JOBS)
DELAY_JOBS ?= 3

$(DELAY_WINDOWS) &: benches/delay_line.sp ip/delay_line.spice flow/delay_windows.py signoff/ldo.toml signoff/ldo.limits.toml
	python3 flow/delay_windows.py --corners $(subst $(eval) ,$(comma),$(SOLVER_CORNERS)) --out build/delay_line -j $(DELAY_JOBS)

# Pre-layout STA of the synthesized netlist with ideal clocks
$(SOLVER_BUILD)/timing_synth_%.rpt: $(SOLVER_BUILD)/solver_synth.v flow/sta.tcl flow/solver.sdc build/delay_line/%/figures.json
	@echo "solver: pre-layout STA at the $* corner"
	window=$$(python3 -c 'import json, sys; f = json.load(open(sys.argv[1])); print(f["t_cmp_ns"], f["t_upd_ns"])' \
	    build/delay_line/$*/figures.json) && set -- $$window && \
	STAGE=synth CORNER=$* T_CMP=$$1 T_UPD=$$2 sta -no_init -exit flow/sta.tcl > $(SOLVER_BUILD)/sta_synth_$*.log 2>&1 || \
	    (tail -20 $(SOLVER_BUILD)/sta_synth_$*.log; false)
	tail -1 $(SOLVER_BUILD)/sta_synth_$*.log

# Place and route with the stock flow
$(SOLVER_FLOW)/flow.done: $(SOLVER_BUILD)/solver_synth.v $(SOLVER_FLOW_FILES) build/delay_line/slow/figures.json
	flow/flow.sh
	touch $@

flow: $(SOLVER_FLOW)/flow.done

# STA of the routed netlist with its tree and SPEF, which gives the co-simulation its en delay
$(SOLVER_BUILD)/delays_%.inc: $(SOLVER_FLOW)/flow.done flow/sta.tcl flow/solver.sdc build/delay_line/%/figures.json
	@echo "solver: routed STA at the $* corner"
	window=$$(python3 -c 'import json, sys; f = json.load(open(sys.argv[1])); print(f["t_cmp_ns"], f["t_upd_ns"])' \
	    build/delay_line/$*/figures.json) && set -- $$window && \
	STAGE=routed FLOW_RESULTS=$(SOLVER_RESULTS) CORNER=$* T_CMP=$$1 T_UPD=$$2 \
	    sta -no_init -exit flow/sta.tcl > $(SOLVER_BUILD)/sta_routed_$*.log 2>&1 || \
	    (tail -20 $(SOLVER_BUILD)/sta_routed_$*.log; false)
	tail -1 $(SOLVER_BUILD)/sta_routed_$*.log

# Transistor deck of the routed solver's worst solve path, for the crossings that the Liberty lacks
$(SOLVER_BUILD)/solver_path.sp: $(SOLVER_FLOW)/flow.done flow/solver_path.py flow/solver.sdc build/delay_line/slow/figures.json
	python3 flow/solver_path.py --out $@

solver-test:
	@echo "solver: reference model"
	python3 tests/solver/reference.py
	@echo "solver: vectors recorded from the model"
	python3 tests/solver/model_vectors.py --check
	@echo "solver: Icarus testbench"
	mkdir -p $(SOLVER_BUILD)
	iverilog -g2012 -I tests/solver -o $(SOLVER_BUILD)/solver_tb tests/solver/solver_tb.sv $(SOLVER_RTL)
	vvp -n $(SOLVER_BUILD)/solver_tb

# Run the same testbench on the synthesized and the routed netlist, en checks only
SOLVER_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

solver-gate-test: $(SOLVER_BUILD)/solver_synth.v $(SOLVER_FLOW)/flow.done
	@echo "solver: Icarus testbench on the synthesized netlist"
	iverilog -g2012 -I tests/solver -DGATE_LEVEL -o $(SOLVER_BUILD)/solver_gate_tb tests/solver/solver_tb.sv $< \
	    $(SOLVER_CELL_MODELS)/sg13g2_stdcell.v $(SOLVER_CELL_MODELS)/sg13g2_udp.v
	vvp -n $(SOLVER_BUILD)/solver_gate_tb
	@echo "solver: Icarus testbench on the routed netlist"
	iverilog -g2012 -I tests/solver -DGATE_LEVEL -o $(SOLVER_BUILD)/solver_routed_tb tests/solver/solver_tb.sv $(SOLVER_RESULTS)/6_final.v \
	    $(SOLVER_CELL_MODELS)/sg13g2_stdcell.v $(SOLVER_CELL_MODELS)/sg13g2_udp.v
	vvp -n $(SOLVER_BUILD)/solver_routed_tb

# Run the bit-order deck at the three supplies with $ROOT written out
solver-cosim-check: $(SOLVER_BUILD)/solver_cosim.so $(foreach corner,$(SOLVER_CORNERS),$(SOLVER_BUILD)/delays_$(corner).inc)
	mkdir -p $(SOLVER_BUILD)/cosim_check
	sed 's#$$ROOT#$(CURDIR)#g' benches/solver_cosim.inc > $(SOLVER_BUILD)/cosim_check/solver_cosim.inc
	for corner in $(SOLVER_CORNERS); do \
	    case $$corner in typ) vdd=$(SOLVER_SUPPLY_typ);; slow) vdd=$(SOLVER_SUPPLY_slow);; fast) vdd=$(SOLVER_SUPPLY_fast);; esac; \
	    sed "s#\$$ROOT/benches/solver_cosim.inc#solver_cosim.inc#; s#\$$ROOT#$(CURDIR)#g; 1a .param vdd = $$vdd" \
	        tests/cases/solver_cosim_order.sp > $(SOLVER_BUILD)/cosim_check/order_$$corner.sp; \
	    (cd $(SOLVER_BUILD)/cosim_check && ngspice -b order_$$corner.sp > order_$$corner.log 2>&1); \
	    echo "$$corner: $$(grep -E '^(en_delay_ns|en22_v|en23_v|en63_v) =' $(SOLVER_BUILD)/cosim_check/order_$$corner.log | tr '\n' ' ')"; \
	    grep -A1 'en_delay_' $(SOLVER_BUILD)/delays_$$corner.inc | tail -1; \
	done
