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

# Handover at the extreme corners, recorded in doc/design_notes.md
handover-corners:
	for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/kaplock.toml handover --corner $$corner --out build/handover/$$corner | tee build/handover_$$corner.log; \
	done

# Datasheet plots from the last signoff run (needs gnuplot)
plots:
	tclsh doc/plots/plots.tcl

clean:
	rm -rf build
