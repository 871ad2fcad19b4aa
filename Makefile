# Grenlo: netlists, layouts, sign-off runs and tests.
#   make            netlists, layouts, every sign-off run, the results table
#   make test       pytest beside every sign-off run (fails on either: SIGNOFF FAIL or ERROR), the core's finger count, signoff/pending
#   make netlists   xschem netlists of the leaf cells into build/netlists/
#   make layout     the drawn leaves' GDS into build/gds/ (one Magic script a leaf, layout/CELL.tcl)
#   make sweep      the recorded restoring-voltage sweep, design/vrestore.csv
#   make crossings  rf, wake, pd, bias_loop and bias_op at the passive crossings, design/crossings.csv
#   make rc         the core extracted with R and C (design/rc.toml), its rf figures beside the
#                   capacitance-only ones and its wiring resistance, design/rc.csv
#   make fingers    M1's and M2's finger count and width in the sign-off's extracted core
#   make table | datasheet | plots | layout-png | model-cards   from the last sign-off run (made first if missing)

SHELL       := bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON      ?= python3
PYTHON_EXE  ?= python3
CELLS       := grenlo_bias grenlo_lna grenlo_mixload
NETLISTS    := $(CELLS:%=build/netlists/%.spice)
DRAWN       := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
GDS         := $(DRAWN:%=build/gds/%.gds)
# every sign-off configuration of the project (the locked limits files are included by them)
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN         := build/signoff/grenlo
VALUES      := $(RUN)/spec/values.csv
LEAF_RUNS   := $(DRAWN:%=build/signoff/%)
SWEEP_RUN   := build/signoff/grenlo.sim.rf_sweep/spec/rf_sweep/tt/rf_sweep_ac.raw

.PHONY: all netlists layout signoff table test pytest plots datasheet layout-png sweep crossings clean seq-flow seq-png model model-cards rc fingers

all: netlists layout signoff table

netlists: $(NETLISTS)

# One xschem at a time (tool notes): each cell is netlisted as a .subckt with its symbol's port order.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	cd cells && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

layout: $(GDS)

# Each drawn leaf is one Magic script that writes build/gds/CELL.gds; a script that writes
# nothing fails here.
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null > build/gds/$*.log 2>&1 \
	  || { tail -n 30 build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -n 30 build/gds/$*.log; exit 1; }

# Every configuration in signoff/, all at once (the leaves' runs are short beside the macro's);
# each must end SIGNOFF PASS or OPEN.
signoff: netlists layout build/rtl/grenlo_seq_cosim.vvp
	@mkdir -p build
	@pids=; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

$(VALUES):
	$(MAKE) signoff

# The results table, printed from the last run (made first if missing).
table: $(VALUES)
	$(PYTHON) -m grenlo.table $(VALUES) --report $(RUN)/report.json

pytest:
	$(PYTHON) -m pytest -q tests

# pytest runs beside the sign-off runs, which share the cores among them; each prints its log
# when all have ended, and either failing fails the test.
test: netlists layout build/rtl/grenlo_seq_cosim.vvp
	@mkdir -p build
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; runs=$$?; \
	wait $$tests; unit=$$?; cat build/pytest.log; \
	[ $$unit -eq 0 ] || echo "make test: pytest failed"; \
	[ $$runs -eq 0 ] || echo "make test: a sign-off run failed or could not run"; \
	[ $$unit -eq 0 ] && [ $$runs -eq 0 ]
	$(MAKE) fingers
	@echo "signoff/pending (not yet met or not yet built):"; cat signoff/pending

clean:
	rm -rf build

$(SWEEP_RUN):
	signoff sim signoff/grenlo.toml rf_sweep --corner tt > /dev/null

# Datasheet plots from the last sign-off run and the rf_sweep run; needs matplotlib.
plots: $(VALUES) $(SWEEP_RUN)
	$(PYTHON) doc/plots.py

# The datasheet goes through a temporary file, so a failure leaves no empty file.
datasheet: $(VALUES)
	$(PYTHON) -m grenlo.datasheet $(RUN) $(LEAF_RUNS) > build/datasheet.md.new
	mv build/datasheet.md.new doc/datasheet.md

# Small PNGs of the drawn leaves, from their GDS, with KLayout's Python module.
layout-png: $(GDS)
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/layout_png.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# Step 2 of the generator's sizing: the gate voltage that restores the typical gain.
sweep: netlists
	$(PYTHON) design/sweep_vrestore.py

crossings: netlists layout
	$(PYTHON) design/crossings.py

# The RC record: each log's first line is the command that wrote it, which design/rc.csv quotes.
# ss_cold at 85 C and 1.08 V is the worst NF point. The sign-off itself stays capacitance only.
RC          := build/rc
RF_AT       := -j 1 --samples 0
rc: netlists layout
	@rm -rf $(RC); mkdir -p $(RC)
	@set -e; \
	run() { log=$(RC)/$$1.log; shift; echo "$$*" > $$log; "$$@" >> $$log 2>&1 || { tail -n 20 $$log; exit 1; }; }; \
	run extract signoff extract design/rc.toml grenlo_lna; \
	cp build/extracted/grenlo_lna.spice $(RC)/grenlo_lna_rc.spice; \
	for corner in "tt --at temp=27 --at vdd=1.2" "ss_cold --at temp=85 --at vdd=1.08"; do \
	  name=$${corner%% *}; \
	  run rc_$$name signoff sim design/rc.toml rf $(RF_AT) --corner $$corner --out $(RC)/rc_$$name & rc=$$!; \
	  run c_$$name signoff sim signoff/grenlo.toml rf $(RF_AT) --corner $$corner --out $(RC)/c_$$name & c=$$!; \
	  wait $$rc; wait $$c; \
	done
	$(PYTHON) -m grenlo.rc record $(RC) > $(RC)/rc.csv
	mv $(RC)/rc.csv design/rc.csv
	@cat design/rc.csv

# LVS merges parallel devices, so a finger count or width that differs from the schematic's still
# matches: count them in the netlist that the sign-off run simulated.
SIGNED_CORE := $(RUN)/netlists/grenlo_lna.spice
fingers:
	$(PYTHON) -m grenlo.rc fingers $(SIGNED_CORE)

# The wake sequencer through the kit's stock OpenROAD flow alone (the seq_flow bench runs it too,
# in its own run folder), and a small PNG of the routed block.
seq-flow:
	flow/run.sh build/seq_flow

seq-png: seq-flow
	$(PYTHON_EXE) doc/layout_png.py build/seq_flow/results/ihp-sg13g2/grenlo_seq/base/6_final.gds doc/grenlo_seq_layout.png --width 600

# The sequencer as the wake_seq bench co-simulates it (d_cosim with Icarus, benches/wake_seq.sp): the
# wrapper first, so that grenlo_seq takes its timescale.
build/rtl/grenlo_seq_cosim.vvp: rtl/grenlo_seq_cosim.sv rtl/grenlo_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s grenlo_seq_cosim -o $@ rtl/grenlo_seq_cosim.sv rtl/grenlo_seq.sv

# The behavioural model compiled by OpenVAF (the model bench compiles its own copy in its run folder).
model: build/model/grenlo_lna.osdi

build/model/grenlo_lna.osdi: model/grenlo_lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The model's fitted cards, one a corner, from the last sign-off run's model bench, for the macro's
# users (through a temporary file: a missing corner leaves the committed file as it was).
MODEL_CORNERS := tt ss_cold ff_hot sf fs
model-cards: $(VALUES)
	{ echo "* grenlo_lna_corners.lib: generated by make model-cards from the model bench of signoff run signoff/grenlo.toml (build/signoff/grenlo); do not edit"; \
	  for corner in $(MODEL_CORNERS); do echo; cat $(RUN)/spec/model/$$corner/grenlo_lna_$$corner.lib || exit 1; done; } > build/model-cards.new
	mv build/model-cards.new model/grenlo_lna_corners.lib
