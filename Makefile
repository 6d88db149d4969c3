# chebbiref: build, design records and tests. `make sim` runs the whole circuit at typical,
# `make test` runs the tests and the sign-off.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
# Magic reads PDK_ROOT from the environment (its rc file otherwise looks under HOME): export it.
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := core ladder sensor comp outmirror timer ptat ctat watchcomp gatehold
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

# A recipe that fails leaves no half-made target behind.
.DELETE_ON_ERROR:

.PHONY: all netlists models rtl layout seqtest record-deps tapsweep sensorsweep mismatch sim test pytest signoff clean

all: netlists models rtl layout

# The p-well / deep n-well junction model, derived from the kit's card where it lies (its series
# resistance removed, on which ngspice cannot converge); signoff/chebbiref.toml includes it.
models: build/models/well_pw2dn.spice
build/models/well_pw2dn.spice: spice/well_diode.py
	$(PYTHON) spice/well_diode.py $@

# Pictures of the leaf schematics for the datasheet (outside CI): xschem's own SVG export in batch
# mode over each sheet's frame and 10 units around it (one pixel a unit, at most 4000 pixels wide),
# its layer classes inlined for ImageMagick's built-in SVG renderer (docs/schematics/svgstyle.py says
# why), then a 16-colour PNG.
SCH_PNGS := $(CELLS:%=docs/schematics/%.png)
.PHONY: schematic-png
schematic-png: $(SCH_PNGS)
docs/schematics/%.png: cells/%.sch docs/schematics/svgstyle.py
	@mkdir -p build/schematics "$$HOME/.xschem"
	@rm -f build/schematics/$*.svg
	xschem -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	  --command 'lassign [xschem get bbox] x1 y1 x2 y2; set m 10; set w [expr {$$x2 - $$x1 + 2 * $$m}]; \
	  set h [expr {$$y2 - $$y1 + 2 * $$m}]; set s [expr {min(1.0, 4000.0 / $$w)}]; \
	  xschem print svg build/schematics/$*.svg [expr {int($$w * $$s)}] [expr {int($$h * $$s)}] \
	  [expr {$$x1 - $$m}] [expr {$$y1 - $$m}] [expr {$$x2 + $$m}] [expr {$$y2 + $$m}]; exit' $< > /dev/null
	@test -s build/schematics/$*.svg || { echo "xschem wrote no SVG for $<" >&2; exit 1; }
	$(PYTHON) docs/schematics/svgstyle.py build/schematics/$*.svg build/schematics/$*.inline.svg
	convert -font DejaVu-Sans -density 72 -background white build/schematics/$*.inline.svg -colors 16 -depth 8 PNG8:$@

# Leaf cells: xschem netlists each schematic as a subcircuit with ad/as/pd/ps from its symbols.
# xschem needs a ~/.xschem folder and, when runs start together, an in-memory undo buffer.
netlists: $(NETLISTS)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$$HOME/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $< \
	  || { rm -f $@; echo "xschem failed on $<" >&2; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*" >&2; exit 1; }

# The core's layout, drawn by a Magic Tcl script (signed off by signoff/core.toml).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds
build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null > build/layout/core.log 2>&1 \
	  || { tail -20 build/layout/core.log; rm -f $@; echo "magic failed on layout/core.tcl" >&2; exit 1; }
	@test -s $@ || { tail -20 build/layout/core.log; echo "magic wrote no GDS for layout/core.tcl" >&2; exit 1; }

# The layout's picture for the docs (outside CI; KLayout's Python module, the kit's layer colours).
.PHONY: layout-png
layout-png: build/layout/core.gds
	$(PYTHON) layout/plot.py $< docs/core_layout.png

# The sequencer compiled for ngspice's d_cosim (Icarus). -s names the top: the plug-in takes the
# first top module it finds.
rtl: build/rtl/chebbiref_seq.vvp
build/rtl/chebbiref_seq.vvp: rtl/chebbiref_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s chebbiref_seq -o $@ $<

# The sequencer's self-checking and reset bench in Icarus (prints failures, codes_checked).
seqtest: rtl/chebbiref_seq.sv tests/rtl/tb_chebbiref_seq.sv
	@mkdir -p build/rtl
	@iverilog -g2012 -Wall -o build/rtl/tb_chebbiref_seq.vvp rtl/chebbiref_seq.sv tests/rtl/tb_chebbiref_seq.sv
	@vvp -n build/rtl/tb_chebbiref_seq.vvp

# The sequencer through the kit's stock OpenROAD flow (flow/, work folder build/flow, about a minute
# on two threads), timed at the slow and fast corners, its routed netlist run in the sequencer's
# bench, and its run-mode and sensing power from that run's activity: bench flow of
# signoff/chebbiref.toml. Needs openroad, sta and klayout beside yosys.
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

# Design records (outside CI; their results are committed under records/).
# The records draw their plots with matplotlib, which CI does not need.
record-deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

tapsweep: $(NETLISTS) models rtl record-deps
	$(PYTHON) records/tapsweep/tapsweep.py

sensorsweep: $(NETLISTS) models record-deps
	$(PYTHON) records/sensorsweep/sensorsweep.py
	$(PYTHON) records/sensorsweep/taps.py > records/sensorsweep/taps.txt

# Each block's shortest bench once at the crossings (ss cold, ff hot at 1.5 V, passives against
# transistors, sf and fs at the other supply), through signoff with records/crossings/crossings.toml.
.PHONY: crossings
crossings: $(NETLISTS) models rtl
	$(PYTHON) records/crossings/crossings.py

# The calibration at process points between and across the corners (outside CI, about 55 minutes on
# three cores): benches/points.py's record set through signoff with records/processpoints/processpoints.toml,
# the sign-off's drift bench at the five corners as the mixer's control, 20 mismatch samples at three
# points, and model/law.py's fit. TAG names
# the design (make processpoints TAG=old); the tables of every tag present are printed side by side.
.PHONY: processpoints
processpoints: $(NETLISTS) models rtl layout
	@test -n "$(TAG)" || { echo "make processpoints TAG=NAME: the design's tag (old, new, ...)" >&2; exit 1; }
	$(PYTHON) records/processpoints/processpoints.py --tag $(TAG)

# Piecewise drift at process points near the thresholds (outside CI, about 10 minutes on one core):
# a part that re-decides in each zone of the watch (benches/piecewise.py through signoff with
# records/piecewise/piecewise.toml); the printed figures go to records/piecewise/piecewise.md.
.PHONY: piecewise
piecewise: $(NETLISTS) models rtl layout
	rm -rf build/piecewise
	signoff sim records/piecewise/piecewise.toml piecewise --corner tt --samples 0 -j 1 --out build/piecewise | tee build/piecewise.log
	$(PYTHON) records/piecewise/record.py build/piecewise.log records/piecewise/piecewise.md

# Yield from the Python model (outside CI, about 10 minutes on three cores): the model bench's block
# simulations at the five corners through signoff, then 10000 samples of process and mismatch
# (records/yield/yield.py); then the calibration law's yield (records/yield/lawyield.py, seconds) from
# model/law_TAG.json, which `make processpoints TAG=...` fits (TAG defaults to old); results committed
# under records/yield/.
.PHONY: yield
yield: $(NETLISTS) models rtl layout record-deps
	rm -rf build/yield
	signoff sim signoff/chebbiref.toml model --corner tt,ss,ff,sf,fs --samples 0 -j 3 --out build/yield/blocks
	$(PYTHON) records/yield/yield.py --samples 10000 --ss-samples 2000 -j 3
	$(PYTHON) records/yield/lawyield.py --tag $(or $(TAG),old) --samples 20000

# Mismatch study of the committed cells (about 4 minutes on two cores): the held circuit at code 3
# over seeds 1..40 at ss and at fs, the nominal drift at codes 0..4 and the five corners, then
# records/mismatch/mismatch.md from every CSV there.
mismatch: $(NETLISTS) models
	$(PYTHON) records/mismatch/mismatch.py --seeds 40 --codes 3 --groups none --tag after_ss -j 2
	$(PYTHON) records/mismatch/mismatch.py --corner fs --seeds 40 --codes 3 --groups none --tag after_fs -j 2
	$(PYTHON) records/mismatch/nominal.py --tag nominal_after -j 2
	$(PYTHON) records/mismatch/mismatch.py --report

# The whole circuit at typical: the function bench (supply ramp, calibration, 300 us).
sim: netlists models rtl layout
	signoff sim signoff/chebbiref.toml func --corner tt

# The README's test command: the project's own tests, then the sign-off of each configuration.
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists models rtl layout
	@status=0; for cfg in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$cfg"; signoff run $$cfg || status=1; done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; exit $$status

clean:
	rm -rf build
