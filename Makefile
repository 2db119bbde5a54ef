# humslice: targets. The sign-off command `signoff` must be on PATH; only its last line
# SIGNOFF PASS is a sign-off.
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/humslice.toml
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test netlist layout merged clkbuf clkbuf_load couplings refit signoff signoff_blocks signoff_top pending convert calibrate trimrange decision noise trimrange_fine decision_fine cmsense inputs blocks crossings curves plots flow

# The test command: the project's own tests, the generated netlist, the drawn blocks and their
# extractions, then sign-off whole, then the list of what is not met.
check: test netlist layout merged ladder_extracted clkbuf signoff pending

test:
	$(PYTHON) -m pytest -q tests

# cells/humslice.spice is generated: it must equal what its generator types today.
netlist:
	$(PYTHON) cells/gen_humslice.py | diff -u cells/humslice.spice - \
	  || { echo "cells/humslice.spice is stale: run $(PYTHON) cells/gen_humslice.py > cells/humslice.spice"; exit 1; }

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl layout/draw.tcl
	$(MAGIC) layout/slice.tcl </dev/null

# Magic extracts one device a finger; the slice is signed off on its fingers merged.
merged: build/extracted/slice_merged.spice

build/extracted/slice_merged.spice: build/layout/slice.gds layout/merge_fingers.py layout/netlist.py
	$(SIGNOFF) extract signoff/slice.toml slice -D merged= --out build/signoff/slice_extract
	$(PYTHON) layout/merge_fingers.py build/extracted/slice.spice > $@.tmp
	mv $@.tmp $@

# Wiring capacitance of the drain and gate nodes, from Magic's netlist and the merged one.
couplings: build/extracted/slice_merged.spice
	$(PYTHON) layout/couplings.py build/extracted/slice.spice
	$(PYTHON) layout/couplings.py build/extracted/slice_merged.spice

# The ladder, drawn, and its extraction with wire resistance that signoff/ladder.toml signs off.
.PHONY: ladder ladder_extracted
ladder: build/layout/ladder.gds

build/layout/ladder.gds: layout/ladder.tcl layout/draw.tcl
	$(MAGIC) layout/ladder.tcl </dev/null

ladder_extracted: build/extracted/ladder_rc.spice

build/extracted/ladder_rc.spice: build/layout/ladder.gds
	$(SIGNOFF) extract signoff/ladder.toml ladder -D netlist= --out build/signoff/ladder_extract
	cp build/extracted/ladder.spice $@.tmp
	mv $@.tmp $@

doc/ladder_layout.png: build/layout/ladder.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py build/layout/ladder.gds $@

# The clock buffer, drawn and extracted on its own, with its fingers merged as the slice's are.
clkbuf: build/layout/clkbuf.gds build/extracted/clkbuf_merged.spice

build/layout/clkbuf.gds: layout/clkbuf.tcl layout/draw.tcl
	$(MAGIC) layout/clkbuf.tcl </dev/null

build/extracted/clkbuf_merged.spice: build/layout/clkbuf.gds layout/merge_fingers.py layout/netlist.py
	$(SIGNOFF) extract signoff/clkbuf.toml clkbuf -D merged= --out build/signoff/clkbuf_extract
	$(PYTHON) layout/merge_fingers.py build/extracted/clkbuf.spice > $@.tmp
	mv $@.tmp $@

# One extracted slice's charge on clk at each edge, the load of the buffer's edge bench.
clkbuf_load: layout merged
	$(SIGNOFF) sim benches/clock_load.toml slice_clock_load --corner ss_hot --out build/signoff/clkbuf_load

doc/clkbuf_layout.png: build/layout/clkbuf.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py build/layout/clkbuf.gds $@

doc/slice_layout.png: build/layout/slice.gds layout/plot.py
	$$PYTHON_EXE layout/plot.py build/layout/slice.gds $@

# The macro: the drawn leaves placed and joined, and its LVS schematic. Not part of check.
.PHONY: array
array: build/layout/array.gds build/layout/array.spice

build/layout/array.gds: layout/array.tcl layout/draw.tcl build/layout/slice.gds build/layout/ladder.gds build/layout/clkbuf.gds
	$(MAGIC) layout/array.tcl </dev/null

build/layout/array.spice: cells/humslice.spice layout/array_schematic.py
	$(PYTHON) layout/array_schematic.py > $@.tmp
	mv $@.tmp $@

# The blocks' sign-offs run beside the whole circuit's, each printed when it ends. The runs get
# no MAKEFLAGS: the flow bench's own make of the stock flow fails when it inherits -j2.
NOMAKEFLAGS := env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL

signoff:
	$(MAKE) -j2 --output-sync=target signoff_blocks signoff_top

signoff_blocks:
	$(NOMAKEFLAGS) $(SIGNOFF) run signoff/slice.toml
	$(NOMAKEFLAGS) $(SIGNOFF) run signoff/ladder.toml
	$(NOMAKEFLAGS) $(SIGNOFF) run signoff/clkbuf.toml

signoff_top:
	$(NOMAKEFLAGS) $(SIGNOFF) run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built ----"
	@cat signoff/pending

# The main job: the whole circuit converting at typical (the search, a ramp and a sine).
convert: layout merged
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# calsearch through the stock sky130hd flow (work area build/flow), then its timing at slow and fast.
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# One bench at one corner while working: make calibrate CORNER=ss_cold
CORNER ?= tt
calibrate trimrange decision noise trimrange_fine decision_fine cmsense inputs: layout merged
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Block check decks (no row reads them).
blocks:
	for b in blk_comparator blk_ladder blk_insel blk_clkbuf blk_srlatch blk_finecap; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done

# Crossings of the ranges that the locked corners leave out (benches/crossings.toml), run once
# outside CI, two simulations at a time; results in doc/crossings.md. Only the ladder holds kit
# resistors and capacitors, so the other benches skip the crossing that differs from another in
# passives alone. The ladder has no supply, and signoff refuses a deck without {vdd} in a run of
# corners whose supplies differ, so it runs one corner at a time. calibrate, which holds the ladder,
# runs two samples (the fewest signoff takes) at the two passive crossings. A failing bench stops
# no other.
SLICE_CROSSINGS   := ss_1v89_cold_rchigh,ff_1v71_hot_rchigh,ff_1v89_hot_rclow
LADDER_CROSSINGS  := ff_1v71_hot_rchigh ss_1v89_cold_rclow
PASSIVE_CROSSINGS := ff_1v71_hot_rchigh,ss_1v89_cold_rclow
SLICE_BENCHES     := blk_comparator blk_insel blk_clkbuf blk_srlatch blk_finecap trimrange trimrange_fine decision
crossings:
	mkdir -p build/crossings; status=0; \
	for b in $(SLICE_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$b --corner $(SLICE_CROSSINGS) -j 2 --out build/crossings/$$b \
	    > build/crossings/$$b.log 2>&1 || status=1; cat build/crossings/$$b.log; done; \
	for c in $(LADDER_CROSSINGS); do \
	  $(SIGNOFF) sim benches/crossings.toml blk_ladder --corner $$c --out build/crossings/blk_ladder_$$c \
	    > build/crossings/blk_ladder_$$c.log 2>&1 || status=1; cat build/crossings/blk_ladder_$$c.log; done; \
	$(SIGNOFF) sim benches/crossings.toml calibrate --corner $(PASSIVE_CROSSINGS) --samples 2 -j 2 \
	  --out build/crossings/calibrate > build/crossings/calibrate.log 2>&1 || status=1; \
	cat build/crossings/calibrate.log; exit $$status

# Gate-charge dummy widths re-fitted on the drawn slice: three width pairs drawn, extracted and
# calibrated without mismatch in scratch copies under build/refit, then a per-level plane fit.
refit:
	$(PYTHON) layout/refit_dummies.py $(CORNER)

# The datasheet's curves: trip against code at three corners and decision time against overdrive
# (benches no row reads), then the plots from these and from the last whole run.
curves: layout merged
	$(SIGNOFF) sim $(CONFIG) trimcurve --corner ss_cold,tt,ff_hot -j 3 --out build/curves/trimcurve
	$(SIGNOFF) sim $(CONFIG) overdrive --corner tt,ss_hot -j 2 --out build/curves/overdrive

plots:
	$(PYTHON) doc/plots.py build/signoff/humslice build/curves doc
