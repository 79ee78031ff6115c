# kaplock

CORNER ?= tt
SIGNOFF = signoff

.PHONY: cancel test measure-tests bench time-cancel handover-corners plots clean

# Cancellation at one corner, typical by default
cancel:
	$(SIGNOFF) sim signoff/kaplock.toml cancel --corner $(CORNER)

# Measurement tests, then signoff run on every configuration
test:
	tests/run

measure-tests:
	tclsh tests/measure_tests.tcl

# One bench at one corner, e.g. make bench BENCH=tune CORNER=ss_hot
bench:
	$(SIGNOFF) sim signoff/kaplock.toml $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)_$(CORNER)

# CPU time of one cancel run at ss_hot
time-cancel:
	mkdir -p build/timing
	/usr/bin/time -v $(SIGNOFF) sim signoff/kaplock.toml cancel --corner ss_hot --out build/timing/cancel_ss_hot \
	    2>&1 | tee build/timing/cancel_ss_hot.log | grep -E 'suppression_db|User time|System time|Elapsed'

# Handover at the extreme corners and band edges, recorded in doc/design_notes.md
handover-corners:
	mkdir -p build/handover
	for corner in ss_cold ss_hot ff_hot; do \
	    for interferer in 1.5e9 1.7e9; do \
	        KAPLOCK_INTERFERER_HZ=$$interferer $(SIGNOFF) sim signoff/kaplock.toml handover --corner $$corner \
	            --out build/handover/$${corner}_$$interferer > build/handover/$${corner}_$$interferer.log 2>&1 & \
	    done; \
	done; wait
	grep -H -E 'suppression_db|tank_others_db|locked|Error|error' build/handover/*.log

# Datasheet plots from the last signoff run (needs gnuplot)
plots:
	tclsh doc/plots/plots.tcl

clean:
	rm -rf build
