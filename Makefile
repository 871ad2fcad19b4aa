# Grenlo: netlists, sign-off run and tests.
#   make            netlists, the sign-off run, the results table
#   make netlists   xschem netlists of the leaf cells into build/netlists/
#   make test       pytest, then the sign-off run (fails on SIGNOFF FAIL or ERROR), then signoff/pending

SHELL       := bash
PDK_ROOT    ?= /opt/pdk
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON      ?= python3
CELLS       := grenlo_bias grenlo_lna grenlo_mixload
NETLISTS    := $(CELLS:%=build/netlists/%.spice)
CONFIG      := signoff/grenlo.toml

.PHONY: all netlists signoff table test pytest plots datasheet clean

all: netlists signoff table

netlists: $(NETLISTS)

# One xschem at a time (tool notes): each cell is netlisted as a .subckt with its symbol's port order.
build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	cd cells && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(@D) -N $*.spice $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

signoff: netlists
	signoff run $(CONFIG) | tee build/signoff.log; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

table:
	$(PYTHON) -m grenlo.table build/signoff/grenlo/spec/values.csv

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest signoff
	@echo "signoff/pending (not yet met or not yet built):"; cat signoff/pending

clean:
	rm -rf build

# Datasheet plots from the last sign-off run (run `make` first); needs matplotlib.
plots:
	$(PYTHON) doc/plots.py

# The datasheet from the last sign-off run (run `make` first).
datasheet:
	$(PYTHON) -m grenlo.datasheet build/signoff/grenlo > doc/datasheet.md
