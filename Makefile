# ulltia: build, simulate and sign off.
#   make sim      the whole TIA at tt in both ranges: every figure of ac, noise, the two eyes,
#                 stability, power, output common mode, start-up and the core bench
#   make test     the measurement scripts' tests, then `signoff run` on every configuration in
#                 signoff/ (only a last line of SIGNOFF PASS is signed off)
#   make prbs     rewrite the generated PRBS photocurrent sources from bench/lib/prbs.tcl
#   make bench B=ac [CORNER=tt]   one bench at one corner, while designing

SIGNOFF  ?= signoff
CORNER   ?= tt
B        ?= ac
BENCHES  := ac noise eye_hg eye_wr stab power ocm startup core
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMOUT   := build/sim

.PHONY: all sim bench test meas-test signoff prbs clean

all: test

prbs:
	tclsh bench/lib/prbs.tcl

# One output folder per bench. Each bench's figures ("name = number") are printed from its ngspice
# log and its post script's output; a bench that fails in signoff sim, reports a fault, or prints
# no figure fails the target.
sim:
	@set -e; for b in $(BENCHES); do \
	  echo "== $$b at $(CORNER) (schematic)"; \
	  mkdir -p $(SIMOUT); \
	  $(SIGNOFF) sim signoff/ulltia.toml $$b --corner $(CORNER) --out $(SIMOUT)/$$b -j 1 > $(SIMOUT)/$$b.txt 2>&1 \
	    || { cat $(SIMOUT)/$$b.txt; echo "error: signoff sim failed on bench $$b"; exit 1; }; \
	  grep '^row ' $(SIMOUT)/$$b.txt || true; \
	  if grep -qiE '^[a-z_0-9]+ [a-z_0-9]+: (ngspice|the )|error' $(SIMOUT)/$$b.txt; then \
	    cat $(SIMOUT)/$$b.txt; echo "error: bench $$b did not run cleanly"; exit 1; fi; \
	  d=$(SIMOUT)/$$b/spec/$$b/$(CORNER); \
	  cat $$d/run.log $$(ls $$d/post.log 2>/dev/null) | grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.]' \
	    || { echo "error: bench $$b printed no figure"; exit 1; }; \
	done

bench:
	$(SIGNOFF) sim signoff/ulltia.toml $(B) --corner $(CORNER) --out $(SIMOUT)/$(B) -j 1

meas-test:
	tclsh tests/run.tcl

# Each configuration is run whole; the tests' closing line is printed again last.
test:
	@set -e; mkdir -p build; \
	st=0; tclsh tests/run.tcl > build/meas-test.log 2>&1 || st=$$?; cat build/meas-test.log; \
	[ $$st -eq 0 ] || { echo "error: the measurement scripts' tests failed"; exit 1; }; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done; \
	tail -n 1 build/meas-test.log

signoff:
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done

clean:
	rm -rf build
