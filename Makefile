# kaplock

CORNER ?= tt
SIGNOFF = signoff

.PHONY: cancel test measure-tests bench time-cancel handover-corners band-edges crossed plots layout layout-plot model rtl model-sweep model-defaults flow flow-tests clean

# Cancellation at one corner, typical by default
cancel: layout
	$(SIGNOFF) sim signoff/kaplock.toml cancel --corner $(CORNER) --samples 0

# Measurement tests, the drawn core, then signoff run on every configuration
test:
	tests/run

measure-tests:
	tclsh tests/measure_tests.tcl

# One bench at one corner, e.g. make bench BENCH=tune CORNER=ss_hot
bench: layout model rtl
	$(SIGNOFF) sim signoff/kaplock.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)_$(CORNER)

# CPU time of one cancel run at ss_hot
time-cancel: layout
	mkdir -p build/timing
	/usr/bin/time -v $(SIGNOFF) sim signoff/kaplock.toml cancel --corner ss_hot --samples 0 --out build/timing/cancel_ss_hot \
	    2>&1 | tee build/timing/cancel_ss_hot.log | grep -E 'suppression_db|User time|System time|Elapsed'

# Handover at the extreme corners and band edges, recorded in doc/design_notes.md
handover-corners: layout
	mkdir -p build/handover
	for corner in ss_cold ss_hot ff_hot; do \
	    for interferer in 1.5e9 1.7e9; do \
	        KAPLOCK_INTERFERER_HZ=$$interferer $(SIGNOFF) sim signoff/kaplock.toml handover --corner $$corner \
	            --out build/handover/$${corner}_$$interferer > build/handover/$${corner}_$$interferer.log 2>&1 & \
	    done; \
	done; wait
	grep -H -E 'suppression_db|tank_others_db|locked|Error|error' build/handover/*.log

# Cancellation with the interferer at 1.50 and 1.70 GHz at every corner, two runs at a time
band-edges: layout
	mkdir -p build
	benches/band_edges.sh | tee build/band_edges.log

# Each block's shortest bench at the crossed corners, recorded in doc/design_notes.md
crossed: layout
	benches/crossed.sh | tee build/crossed.log

# System model from its Verilog-A source
model:
	mkdir -p build/model
	openvaf model/kaplock.va -o build/model/kaplock.osdi

# band_select for d_cosim, and its reset test
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/band_select_cosim.vvp rtl/band_select.sv tb/band_select_cosim.sv
	iverilog -g2012 -o build/rtl/band_select_reset.vvp rtl/band_select.sv tb/band_select_reset_tb.sv

# Model bench with a finer sweep of interferer frequency and level, recorded in the datasheet
model-sweep: layout model rtl
	KAPLOCK_MODEL_SWEEP=long $(SIGNOFF) sim signoff/kaplock.toml model --corner $(CORNER) --samples 0 \
	    --out build/model_sweep/$(CORNER) | tee build/model_sweep_$(CORNER).log

# Model defaults from the model bench's fit at typical
model-defaults: layout model rtl
	$(SIGNOFF) sim signoff/kaplock.toml model --corner tt --samples 0 --out build/model_defaults
	tclsh model/defaults.tcl build/model_defaults/spec/model/tt/fit.txt
	$(MAKE) model

# band_select through the stock flow, with its CPU time
flow:
	mkdir -p build/flow
	/usr/bin/time -v -o build/flow/time.log tclsh flow/flow.tcl
	grep -E 'User time|System time|Elapsed' build/flow/time.log

flow-tests:
	tclsh tests/flow_tests.tcl

# Datasheet plots from the last signoff run (needs gnuplot)
plots:
	tclsh doc/plots/plots.tcl

# Drawn core from its Magic script, and its picture
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ilo_core.tcl \
	    < /dev/null > build/layout/magic.log 2>&1
	grep 'ilo_core: wrote' build/layout/magic.log
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl \
	    < /dev/null > build/layout/extract.log 2>&1
	grep 'ilo_core: wrote' build/layout/extract.log

layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout.py

clean:
	rm -rf build
