# chebbiref: build, design records and tests. `make sim` runs the whole circuit at typical,
# `make test` runs the tests and the sign-off.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := core ladder sensor comp outmirror
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl tapsweep sensorsweep sim test clean

all: netlists rtl

# Leaf cells: xschem netlists each schematic as a subcircuit with ad/as/pd/ps from its symbols.
# xschem needs a ~/.xschem folder and, when runs start together, an in-memory undo buffer.
netlists: $(NETLISTS)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*" >&2; exit 1; }

# Design records (outside CI; their results are committed under records/).
tapsweep: netlists
	$(PYTHON) records/tapsweep/tapsweep.py

sensorsweep: netlists
	$(PYTHON) records/sensorsweep/sensorsweep.py

clean:
	rm -rf build
