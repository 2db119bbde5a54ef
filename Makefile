# humslice: targets. The sign-off command `signoff` must be on PATH; only its last line
# SIGNOFF PASS is a sign-off.
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/humslice.toml

.PHONY: check test netlist layout signoff pending convert calibrate trimrange decision blocks

# The test command: the project's own tests, the generated netlist, then sign-off whole, then
# the list of what is not met.
check: test netlist layout signoff pending

test:
	$(PYTHON) -m pytest -q tests

# cells/humslice.spice is generated: it must equal what its generator types today.
netlist:
	$(PYTHON) cells/gen_humslice.py | diff -u cells/humslice.spice - \
	  || { echo "cells/humslice.spice is stale: run $(PYTHON) cells/gen_humslice.py > cells/humslice.spice"; exit 1; }

layout: build/layout/slice.gds

build/layout/slice.gds: layout/slice.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slice.tcl </dev/null

signoff:
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/slice.toml

pending:
	@echo "---- signoff/pending: what is not met or not built ----"
	@cat signoff/pending

# The main job: the whole circuit converting at typical (the search, a ramp and a sine).
convert:
	$(SIGNOFF) sim $(CONFIG) convert --corner tt

# One bench at one corner while working: make calibrate CORNER=ss_cold
CORNER ?= tt
calibrate trimrange decision:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

# Block check decks (no row reads them).
blocks:
	for b in blk_comparator blk_ladder blk_insel blk_clkbuf blk_srlatch; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) || exit 1; done
