# ulltia: build, simulate and sign off.
#   make layout   draw the four leaves (layout/ulltia_*.tcl, three Magic runs each) and the top
#                 (layout/ulltia.tcl): build/layout/
#   make sim      the whole TIA at tt in both ranges, every cell extracted: every figure of ac, noise,
#                 the two eyes, stability, power, output common mode, start-up, the core bench and
#                 supply rejection, and the schematic operating point (core_op)
#   make crossings  the ac and core_op benches at the crossings, outside CI: doc/crossings.md
#   make model-eye  PRBS15 eyes of the real-number model at the five corners, outside CI:
#                 doc/model_eyes.md
#   make info     the datasheet's information benches, outside CI: build/info/
#   make datasheet  doc/datasheet.md from the runs of make test and make info
#   make plots    the datasheet's PNG curves (doc/*.png), outside CI
#   make layout-png doc/ulltia_layout.png and doc/ulltia_core_layout.png from the drawn gds
#   make test     the measurement scripts' tests, make layout, then `signoff run` on every
#                 configuration in signoff/ (only a last line of SIGNOFF PASS is signed off)
#   make prbs     rewrite the generated PRBS photocurrent sources from bench/lib/prbs.tcl
#   make bench B=ac [CORNER=tt]   one bench at one corner, while designing

SIGNOFF  ?= signoff
CORNER   ?= tt
B        ?= ac
BENCHES  := ac noise eye_hg eye_wr stab power ocm startup core psrr model
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIMOUT   := build/sim

.PHONY: all sim bench test meas-test signoff prbs clean layout layout-png

all: test

prbs:
	tclsh bench/lib/prbs.tcl

# One output folder per bench. Each bench's figures ("name = number") are printed from its ngspice
# log and its post script's output; a bench that fails in signoff sim, reports a fault, or prints
# no figure fails the target. The benches of signoff/ulltia.toml run with every cell extracted from
# its layout (hence layout first); core_op, whose device probes need the schematic's instance
# names, runs from signoff/ulltia_dc.toml, where every cell is schematic.
SIMRUNS  := $(addprefix ulltia:,$(BENCHES)) ulltia_dc:core_op
sim: layout
	@set -e; for r in $(SIMRUNS); do \
	  c=$${r%%:*}; b=$${r#*:}; \
	  echo "== $$b at $(CORNER) (signoff/$$c.toml: $$( [ $$c = ulltia ] && echo 'every cell extracted' || echo schematic ))"; \
	  mkdir -p $(SIMOUT); \
	  $(SIGNOFF) sim signoff/$$c.toml $$b --corner $(CORNER) --out $(SIMOUT)/$$b -j 1 > $(SIMOUT)/$$b.txt 2>&1 \
	    || { cat $(SIMOUT)/$$b.txt; echo "error: signoff sim failed on bench $$b"; exit 1; }; \
	  grep '^row ' $(SIMOUT)/$$b.txt || true; \
	  if grep -qiE '^[a-z_0-9]+ [a-z_0-9]+: (ngspice|the )|error' $(SIMOUT)/$$b.txt; then \
	    cat $(SIMOUT)/$$b.txt; echo "error: bench $$b did not run cleanly"; exit 1; fi; \
	  d=$(SIMOUT)/$$b/spec/$$b/$(CORNER); \
	  cat $$(ls $$d/run.log $$d/command.log $$d/post.log 2>/dev/null) | grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.]' \
	    || { echo "error: bench $$b printed no figure"; exit 1; }; \
	done

bench: layout
	$(SIGNOFF) sim signoff/ulltia.toml $(B) --corner $(CORNER) --out $(SIMOUT)/$(B) -j 1

meas-test:
	tclsh tests/run.tcl

# Each configuration is run whole; the tests' closing line is printed again last.
test:
	@set -e; mkdir -p build; \
	st=0; tclsh tests/run.tcl > build/meas-test.log 2>&1 || st=$$?; cat build/meas-test.log; \
	[ $$st -eq 0 ] || { echo "error: the measurement scripts' tests failed"; exit 1; }; \
	echo "== make layout"; $(MAKE) --no-print-directory layout; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done; \
	tail -n 1 build/meas-test.log

signoff: layout
	@set -e; for c in $(CONFIGS); do $(SIGNOFF) run $$c; done

# Each leaf's layout (layout/CELL.tcl): three headless Magic runs, as the kit's poly resistors need:
# draw with the kit's tech and check the guard rings (layout/lib.tcl); paint EXTBlock (and an
# rhigh's nSD) with the vendor-layer tech; read both with 'gds readonly true', label the ports,
# write the GDS.
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := build/layout
LEAVES   := $(filter-out lib extblock assemble,$(patsubst layout/%.tcl,%,$(wildcard layout/ulltia_*.tcl)))

layout: $(LEAVES:%=$(LAYOUT)/%.gds) $(LAYOUT)/ulltia.gds

# the top: one Magic run places the four leaves' GDS and draws the wires, rings and pins
$(LAYOUT)/ulltia.gds: layout/ulltia.tcl $(LEAVES:%=$(LAYOUT)/%.gds)
	@rm -f $@
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ulltia.tcl > $(LAYOUT)/ulltia.log 2>&1 < /dev/null || true
	@grep -q "^ulltia layout: assembled" $(LAYOUT)/ulltia.log \
	  || { grep '^error' $(LAYOUT)/ulltia.log; tail -n 20 $(LAYOUT)/ulltia.log; echo "error: Magic's run of the top did not finish; see $(LAYOUT)/ulltia.log"; exit 1; }
	@test -s $@ || { echo "error: Magic wrote no $@"; exit 1; }
	@grep -h "bounding box" $(LAYOUT)/ulltia.log

$(LAYOUT)/%.gds: layout/%.tcl layout/lib.tcl layout/extblock.tcl layout/assemble.tcl
	@command -v $(MAGIC) >/dev/null 2>&1 || { echo "error: Magic ($(MAGIC)) is not installed: make layout needs it"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "error: no IHP SG13G2 Magic setup at $(MAGICRC) (is PDK_ROOT set?)"; exit 1; }
	@mkdir -p $(LAYOUT); rm -f $(LAYOUT)/$*.gds $(LAYOUT)/$*_drawn.gds $(LAYOUT)/$*_extblock.gds
	@set -e; for step in "draw:drawn:-rcfile $(MAGICRC) layout/$*.tcl" \
	    "extblock:extblock:-norcfile layout/extblock.tcl" "assemble:assembled:-rcfile $(MAGICRC) layout/assemble.tcl"; do \
	  name=$${step%%:*}; rest=$${step#*:}; done=$${rest%%:*}; args=$${rest#*:}; \
	  CELL=$* $(MAGIC) -dnull -noconsole $$args > $(LAYOUT)/$*_$$name.log 2>&1 < /dev/null || true; \
	  grep -q "^$* layout: $$done" $(LAYOUT)/$*_$$name.log \
	    || { grep '^error' $(LAYOUT)/$*_$$name.log; tail -n 20 $(LAYOUT)/$*_$$name.log; echo "error: Magic's $$name run of $* did not finish; see $(LAYOUT)/$*_$$name.log"; exit 1; }; \
	done
	@test -s $@ || { echo "error: Magic wrote no $@; see $(LAYOUT)/$*_*.log"; exit 1; }
	@grep -h "bounding box\| ring " $(LAYOUT)/$*_draw.log

# the layouts' pictures, doc/ulltia_layout.png (the whole ip) and doc/ulltia_core_layout.png, drawn by
# KLayout from the gds
layout-png: $(LAYOUT)/ulltia.gds $(LAYOUT)/ulltia_core.gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE (a Python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/ulltia.gds doc/ulltia_layout.png
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/ulltia_core.gds doc/ulltia_core_layout.png

clean:
	rm -rf build

# The crossings (specification.md, The check; architecture.md, Corners, layout, model), outside CI:
# the ac and core_op benches at every corner of signoff/crossings/ulltia_all_crossings.toml (not
# matched by CONFIGS), one signoff sim a corner, on the schematic and with every cell extracted, and
# doc/crossings.md written from their results. Exits 1 when any row is missed at a crossing (the
# document records it).
#   make crossings [CROSSINGS_OUT=build/crossings] [CROSSINGS_NOTE="what the run was on"]
CROSSINGS_OUT  ?= build/crossings
CROSSINGS_NOTE ?=
.PHONY: crossings
crossings: layout
	tclsh signoff/crossings/run.tcl -config signoff/crossings/ulltia_all_crossings.toml \
	  -out $(CROSSINGS_OUT) -doc doc/crossings.md -j 2 -note "$(CROSSINGS_NOTE)"

# PRBS15 eyes of the real-number model (model/eye.tcl), outside CI: the model bench at the five
# locked corners, then each range's eye at its own rate with that corner's parameters, in Icarus;
# writes doc/model_eyes.md, failures too, and the waveforms in build/model-eye/ (not committed).
# Exits 1 when a corner fails to run or an eye ratio is under 0.6. About 15 minutes on 8 cores.
#   make model-eye [MODEL_EYE_OUT=build/model-eye] [MODEL_EYE_NOTE="what the run was on"]
MODEL_EYE_OUT  ?= build/model-eye
MODEL_EYE_NOTE ?=
.PHONY: model-eye
model-eye: layout
	tclsh model/eye.tcl -out $(MODEL_EYE_OUT) -doc doc/model_eyes.md -j 3 -note "$(MODEL_EYE_NOTE)"

# The datasheet (datasheet/datasheet.tcl): doc/datasheet.md from datasheet/datasheet.in.md and the
# figures of the runs that `make test` (signoff run of every configuration, build/signoff/),
# `make info` (build/info/) and `make crossings` (build/crossings/) left; it runs nothing itself
# and fails when a figure is missing or a file that the signoff runs read has changed since.
.PHONY: datasheet
datasheet:
	tclsh datasheet/datasheet.tcl -signoff build/signoff -info $(INFO_OUT) -crossings $(CROSSINGS_OUT) \
	  -in datasheet/datasheet.in.md -out doc/datasheet.md

# The information benches (the datasheet's figures that gate nothing: supply rejection, Zt against
# the mean photocurrent, burst recovery, RANGE settling, noise, the rppd's noise, WR bandwidth
# against capacitance at IN), outside CI: each bench of signoff/info/ulltia_info.toml (not matched
# by CONFIGS) with `signoff sim` at the corners it needs, every cell extracted (signoff/info/run.tcl).
# Writes build/info/figures.csv (bench, corner, name, value, netlist) and the curves' data files in
# build/info/data/; exits 1 when any bench fails or prints no figure.
#   make info [INFO_OUT=build/info]
INFO_OUT ?= build/info
.PHONY: info
info: layout
	tclsh signoff/info/run.tcl -config signoff/info/ulltia_info.toml -out $(INFO_OUT) -j 2

# The datasheet's plots (plots/plots.tcl), outside CI: the ac, noise and two eye benches at the five
# locked corners with `signoff sim`, every cell extracted, into build/plots/; the real-number model's
# PRBS15 eyes from the files that make model-eye leaves (run that first: it is not run again here);
# make info's supply-rejection curves (run that first too); and the layout picture (make layout-png).
# gnuplot (Debian: gnuplot-nox) draws doc/zt_corners.png, noise_density.png, eye_hg.png, eye_wr.png,
# model_eye.png and psrr.png; build/plots/runs.txt names the runs
# (command, corners, date, commit). Exits 1 when any run, file or plot is missing.
#   make plots [PLOTS_OUT=build/plots] [PLOTS_MODEL=build/model-eye]
PLOTS_OUT   ?= build/plots
PLOTS_MODEL ?= build/model-eye
.PHONY: plots
plots: layout layout-png
	@command -v gnuplot >/dev/null 2>&1 || { echo "error: gnuplot is not installed (Debian: gnuplot-nox)"; exit 1; }
	tclsh plots/plots.tcl -out $(PLOTS_OUT) -doc doc -model $(PLOTS_MODEL) -info $(INFO_OUT) -j 2
