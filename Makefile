# groca build, simulation and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := groca_bias groca_core groca_stage2 groca_feedback groca_divider groca_inmux
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim test pytest signoff pending venv clean
all: netlists rtl sim

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@

xschem/groca_feedback.sch xschem/groca_divider.sch: xschem/arrays.tcl
	tclsh xschem/arrays.tcl

include rtl/Makefile.inc

# Python for the measurement scripts and their tests
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest
	touch $@

# One bench at tt, outside the sign-off tool: the decks and their includes are copied with
# $$ROOT filled in, since only the sign-off tool replaces it. A deck that writes waves.txt
# is a whole-circuit bench, and measure.py reads its figures.
sim: sim-function
sim-%: netlists rtl venv
	@rm -rf build/sim/$* && mkdir -p build/sim/$*/benches build/sim/$*/spice build/sim/$*/build
	@for file in benches/*.sp benches/*.spice spice/*.spice; do sed 's|\$$ROOT|$(CURDIR)|g' $$file > build/sim/$*/$$file; done
	@ln -s $(CURDIR)/build/xschem build/sim/$*/build/xschem
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/sim/$*/.spiceinit
	(cd build/sim/$* && ngspice -b benches/$*.sp > run.log 2>&1) || { tail -20 build/sim/$*/run.log; exit 1; }
	@grep -E '^[a-z_]+ += +[-0-9.e+]+' build/sim/$*/run.log || true
	@if [ -f build/sim/$*/waves.txt ]; then SIGNOFF_DIR=build/sim/$* python3 benches/measure.py $*; fi

test: pytest signoff pending

pytest: venv
	python3 -m pytest -q tests

signoff: netlists rtl venv
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
