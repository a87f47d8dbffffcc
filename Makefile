# groca build, simulation and checks
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := groca_bias groca_core groca_stage2 groca_feedback groca_divider groca_inmux
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
# Blocks drawn by their own script in layout/
DRAWN := groca_bias groca_core groca_stage2 groca_feedback groca_divider groca_inmux
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
# The whole macro, and the controller's final database that it places
MACRO := build/macro/groca.gds build/macro/groca.lef
FLOW_ODB := build/flow/results/sky130hd/groca_ctrl/base/6_final.odb
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sim test pytest signoff pending venv clean crossings mismatch offset-breakdown headroom layout macro plots ramp flow macro-mismatch model-params model-records wake-plot
all: netlists rtl layout sim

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
	$(VENV)/bin/pip install --quiet numpy pytest matplotlib
	touch $@

# One bench at tt, outside the sign-off tool: the decks and their includes are copied with
# $$ROOT filled in, since only the sign-off tool replaces it. A deck that writes waves.txt
# is a whole-circuit bench, and measure.py reads its figures.
sim: sim-function
sim-%: netlists rtl venv
	@rm -rf build/sim/$* && mkdir -p build/sim/$*/benches build/sim/$*/spice build/sim/$*/build
	@for file in benches/*.sp benches/*.spice spice/*.spice; do sed 's|\$$ROOT|$(CURDIR)|g' $$file > build/sim/$*/$$file; done
	@ln -s $(CURDIR)/build/xschem build/sim/$*/build/xschem
	@ln -s $(CURDIR)/build/macro build/sim/$*/build/macro
	@printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > build/sim/$*/.spiceinit
	(cd build/sim/$* && ngspice -b benches/$*.sp > run.log 2>&1) || { tail -20 build/sim/$*/run.log; exit 1; }
	@grep -E '^[a-z_]+ += +[-0-9.e+]+' build/sim/$*/run.log || true
	@if [ -f build/sim/$*/waves.txt ]; then SIGNOFF_DIR=build/sim/$* python3 benches/measure.py $*; fi

test: pytest signoff pending

pytest: venv
	python3 -m pytest -q tests

# Every configuration side by side, each into its own log, printed in turn once all are done.
# The whole-circuit configuration takes every core but one and the others one each: the drawn
# blocks are done within its first three minutes, and the macro's one function run keeps its own
# core for about 25 minutes.
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) > 1 ? $$(nproc) - 1 : 1 )))
signoff: netlists rtl venv $(LAYOUTS) $(MACRO) build/macro/groca.spice
	@rm -rf build/logs && mkdir -p build/logs
	@pids=(); names=(); for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  jobs=$$([ $$name = groca ] && echo $(SIGNOFF_JOBS) || echo 1); \
	  signoff run $$config -j $$jobs > build/logs/$$name.log 2>&1 & pids+=($$!); names+=($$name); done; \
	status=0; for i in $${!pids[@]}; do wait $${pids[$$i]} || status=1; done; \
	for name in $${names[@]}; do cat build/logs/$$name.log; done; exit $$status

# Drawn blocks: Magic runs each block's script in its own folder, which places the kit's device
# generators and writes the GDS; KLayout draws the picture for the docs. Magic falls back to its
# prompt on an error in the script, so the log must end with the script's own last line.
PYTHON_EXE ?= /opt/eda/bin/python3
layout: $(LAYOUTS)

# The layout pictures in doc/, committed
plots: doc/groca_core_layout.png doc/groca_blocks_layout.png doc/groca_layout.png

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && { magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../../layout/$*.tcl < /dev/null > magic.log 2>&1; \
	  grep '^$* drawn' magic.log || { tail -20 magic.log; exit 1; }; }
	mv build/layout/$*/$*.gds $@

# The macro: Magic places the drawn blocks, the routed controller and its interface cells, wires
# them and writes the GDS and the LEF
macro: $(MACRO) build/macro/groca.spice

build/macro/groca.gds: layout/groca.tcl layout/draw.tcl $(LAYOUTS) $(FLOW_ODB)
	@rm -rf build/layout/groca && mkdir -p build/layout/groca build/macro
	cd build/layout/groca && { magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../../layout/groca.tcl < /dev/null > magic.log 2>&1; \
	  grep '^groca drawn' magic.log || { tail -20 magic.log; exit 1; }; }
	mv build/layout/groca/groca.gds build/layout/groca/groca.lef build/macro/

build/macro/groca.lef: build/macro/groca.gds

doc/groca_layout.png: build/macro/groca.gds layout/render.py
	$(PYTHON_EXE) layout/render.py --wide $@ $<

doc/groca_core_layout.png: build/layout/groca_core.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $@ $<

# Every drawn block side by side, in the order of the signal: input mux, divider, core, stage 2,
# gain network, then the bias
doc/groca_blocks_layout.png: $(LAYOUTS) layout/render.py
	$(PYTHON_EXE) layout/render.py $@ $(foreach block,inmux divider core stage2 feedback bias,build/layout/groca_$(block).gds)

# Records too long for CI, from benches/records.toml outside signoff/. A trial can write its
# tables elsewhere (RECORDS_DOC=build/records) with fewer samples (SAMPLES=2, the least).
RECORDS := build/records
RECORDS_DOC ?= doc
SAMPLES ?= 30
JOBS ?= 3
CROSSING_BENCHES := startup noise stability wake powerdown gain testmode
CROSSING_CORNERS := ss_cold_rc_low ff_hot_low_vdd ff_hot_rc_high

# One run a bench and crossing, so each verdict is signoff's own for that crossing. The list is
# reversed to start the long whole-circuit benches first.
crossings: netlists rtl venv $(LAYOUTS)
	@rm -rf $(RECORDS)/crossings && mkdir -p $(RECORDS)/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done | tac | \
	  xargs -P $(JOBS) -n 2 bash -c 'out=$(RECORDS)/crossings/$$0.$$1; \
	    signoff sim benches/records.toml $$0 --corner $$1 --samples 0 -j 1 --out $$out > $$out.log 2>&1; echo "$$out: exit $$?"'
	python3 benches/records.py crossings $(RECORDS)/crossings $(RECORDS_DOC)/crossings.md --command "make crossings" \
	  --benches "$(CROSSING_BENCHES)" --corners "$(CROSSING_CORNERS)"

# The fixed-seed draw empties the record's folder and makes every run of MISMATCH_RUNS (tm01.tt is
# the offset and TM=01 benches together at tt, offset.CORNER the offset alone, startup.CORNER the
# start-up bench); SEED=N adds the offset and the start-up at each corner over another draw
# (signoff sim --seed N) beside it, and the table pools both draws of each.
SEED ?=
MISMATCH_RUNS ?= gain.tt tm01.tt offset.ss_cold offset.ff_hot startup.tt startup.ss_cold startup.ff_hot
OFFSET_CORNERS ?= tt ss_cold ff_hot
STARTUP_CORNERS ?= tt ss_cold ff_hot

mismatch: netlists rtl venv $(LAYOUTS)
	@run() { out=$(RECORDS)/mismatch/$$1; shift; \
	  signoff sim benches/records.toml "$$@" --samples $(SAMPLES) -j $(JOBS) --out $$out > $$out.log 2>&1; echo "$$out: exit $$?"; }; \
	if [ -z "$(SEED)" ]; then \
	  rm -rf $(RECORDS)/mismatch && mkdir -p $(RECORDS)/mismatch; \
	  for name in $(MISMATCH_RUNS); do case $$name in \
	    gain.tt) run gain.tt gain testmode --corner tt;; \
	    tm01.tt) run tm01.tt offset offset_tm01 --corner tt;; \
	    offset.*) run $$name offset --corner $${name#offset.};; \
	    startup.*) run $$name startup --corner $${name#startup.};; \
	    *) echo "no such mismatch run: $$name"; exit 1;; \
	  esac; done; \
	else \
	  mkdir -p $(RECORDS)/mismatch && rm -rf $(RECORDS)/mismatch/*.seed$(SEED) $(RECORDS)/mismatch/*.seed$(SEED).log; \
	  for corner in $(OFFSET_CORNERS); do run offset.$$corner.seed$(SEED) offset --corner $$corner --seed $(SEED); done; \
	  for corner in $(STARTUP_CORNERS); do run startup.$$corner.seed$(SEED) startup --corner $$corner --seed $(SEED); done; \
	fi
	python3 benches/records.py mismatch $(RECORDS)/mismatch $(RECORDS_DOC)/mismatch.md --samples $(SAMPLES) \
	  --order "gain.tt tm01.tt $(foreach corner,$(OFFSET_CORNERS),offset.$(corner) $(if $(SEED),offset.$(corner).seed$(SEED))) $(foreach corner,$(STARTUP_CORNERS),startup.$(corner) $(if $(SEED),startup.$(corner).seed$(SEED)))" \
	  --command "make mismatch SAMPLES=$(SAMPLES)$(if $(SEED), SEED=$(SEED))"

# Headroom sensor over the fixed-seed samples: a slow AVDD sweep with PD low at each corner,
# about 12 s of one core a sample
SENSOR_CORNERS := tt ss_cold ff_hot

.PHONY: sensor
sensor: netlists venv $(LAYOUTS)
	@rm -rf $(RECORDS)/sensor && mkdir -p $(RECORDS)
	@signoff sim benches/records.toml sensor --corner $$(echo $(SENSOR_CORNERS) | tr ' ' ,) --samples $(SAMPLES) -j $(JOBS) \
	  --out $(RECORDS)/sensor > $(RECORDS)/sensor.log 2>&1; echo "$(RECORDS)/sensor: exit $$?"
	python3 benches/records.py sensor $(RECORDS)/sensor $(RECORDS_DOC)/sensor.md --corners "$(SENSOR_CORNERS)" \
	  --samples $(SAMPLES) --command "make sensor SAMPLES=$(SAMPLES)"

# Residual offset split by device group at ss_cold, on the schematics since the extracted core's
# devices are renumbered; fifteen 300 us runs a sample
BREAKDOWN_SAMPLES ?= 8

offset-breakdown: netlists rtl venv
	@rm -rf $(RECORDS)/breakdown && mkdir -p $(RECORDS)
	@signoff sim benches/records.toml offset_breakdown --corner ss_cold --schematic --samples $(BREAKDOWN_SAMPLES) \
	  -j $(JOBS) --out $(RECORDS)/breakdown > $(RECORDS)/breakdown.log 2>&1; echo "$(RECORDS)/breakdown: exit $$?"
	python3 benches/offset_breakdown.py $(RECORDS)/breakdown $(RECORDS_DOC)/offset_breakdown.md --corner ss_cold \
	  --command "make offset-breakdown BREAKDOWN_SAMPLES=$(BREAKDOWN_SAMPLES)"

# Vgs - Vth and Vds - Vdsat of every device in the bias at the start-up bench's settled point, on
# the schematics since only a schematic's devices keep their names
HEADROOM_CORNERS := tt ss_cold ff_hot

headroom: netlists venv
	@rm -rf $(RECORDS)/headroom && mkdir -p $(RECORDS)
	@signoff sim benches/records.toml headroom --corner $$(echo $(HEADROOM_CORNERS) | tr ' ' ,) --schematic --samples 0 \
	  -j $(JOBS) --out $(RECORDS)/headroom > $(RECORDS)/headroom.log 2>&1; echo "$(RECORDS)/headroom: exit $$?"
	python3 benches/headroom.py $(RECORDS)/headroom $(RECORDS_DOC)/bias_headroom.md --corners "$(HEADROOM_CORNERS)" \
	  --command "make headroom"

# Supply records, the whole macro with the controller acting: 1 ms and 10 ms ramps of AVDD and
# DVDD with PD low, and a dip of AVDD while running. A failed or missed run still gets its row,
# so the run's exit status is only echoed. The 10 ms ramp takes about an hour a corner.
RAMP_CORNERS := tt ss_cold ff_hot
RAMP_BENCHES := ramp_slow dip ramp

ramp: netlists rtl venv $(LAYOUTS)
	@rm -rf $(RECORDS)/ramp && mkdir -p $(RECORDS)
	@signoff sim benches/records.toml $(RAMP_BENCHES) --corner $$(echo $(RAMP_CORNERS) | tr ' ' ,) -j $(JOBS) \
	  --out $(RECORDS)/ramp > $(RECORDS)/ramp.log 2>&1; echo "$(RECORDS)/ramp: exit $$?"
	python3 benches/ramp_table.py $(RECORDS)/ramp $(RECORDS_DOC)/ramp.md --benches "ramp ramp_slow dip" \
	  --corners "$(RAMP_CORNERS)" --command "make ramp"

# The macro's function deck over the fixed-seed mismatch samples at ss_cold, on the flat extraction
# with the controller as transistors, from benches/macro_records.toml: about 100 minutes on 8 cores
MACRO_JOBS ?= $(shell nproc)
macro-mismatch: netlists rtl venv $(LAYOUTS) $(MACRO) build/macro/groca.spice
	@rm -rf $(RECORDS)/macro_mismatch && mkdir -p $(RECORDS)/macro_mismatch
	signoff sim benches/macro_records.toml function --corner ss_cold --samples $(SAMPLES) -j $(MACRO_JOBS) \
	  --out $(RECORDS)/macro_mismatch/function.ss_cold > $(RECORDS)/macro_mismatch/function.ss_cold.log 2>&1; \
	  echo "function.ss_cold: exit $$?"
	python3 benches/records.py mismatch $(RECORDS)/macro_mismatch $(RECORDS_DOC)/macro_mismatch.md --samples $(SAMPLES) \
	  --order function.ss_cold --command "make macro-mismatch SAMPLES=$(SAMPLES)" --config benches/macro_records.toml \
	  --note "The configuration includes signoff/groca_macro.toml: the whole macro extracted flat from its layout, the controller as transistors, and the short function deck (benches/function_short.sp), here at ss_cold."

# Controller through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# The macro's schematic for LVS in one file: the leaf netlists, the amplifier, the routed
# controller as kit cells and the top. The kit cells themselves come from the kit.
KIT_CDL := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl

build/macro/groca.spice: $(NETLISTS) spice/groca_amp.spice build/macro/groca_ctrl.cdl spice/groca_macro.spice
	cat $^ > $@

build/macro/groca_ctrl.cdl: $(FLOW_ODB) flow/write_cdl.tcl
	@mkdir -p build/macro
	GROCA_ODB=$< GROCA_MASTERS=$(KIT_CDL) GROCA_CDL=$@ openroad -no_init -exit flow/write_cdl.tcl > build/macro/write_cdl.log 2>&1 \
	  || { tail -20 build/macro/write_cdl.log; exit 1; }

$(FLOW_ODB): rtl/groca_ctrl.sv flow/config.mk flow/constraint.sdc flow/pins.tcl flow/post_cts.tcl
	bash flow/run.sh

# Model parameters at each corner from the model bench's block runs, the core extracted.
# They are committed under model/params for SoC simulations and read by the model records.
MODEL_CORNERS := tt ss_cold ff_hot

model-params: netlists rtl venv $(LAYOUTS)
	@rm -rf $(RECORDS)/model && mkdir -p $(RECORDS)
	signoff sim signoff/groca.toml model --corner $$(echo $(MODEL_CORNERS) | tr ' ' ,) -j 3 \
	  --out $(RECORDS)/model > $(RECORDS)/model.log 2>&1 || { tail -20 $(RECORDS)/model.log; exit 1; }
	@for corner in $(MODEL_CORNERS); do \
	  cp $(RECORDS)/model/spec/model/$$corner/model/groca_params.svh model/params/$$corner.svh || exit 1; done

# Real-number model records at each corner's parameters from model/params, about 3 minutes
# on two cores
model-records: rtl venv
	python3 benches/model_records.py $(RECORDS)/model_records $(RECORDS_DOC) --jobs 2 --command "make model-records"

# Wake-up plot for the datasheet, from the run folder that signoff run signoff/groca.toml leaves
WAKE_RUN ?= build/signoff/groca
WAKE_NAME ?= run $(WAKE_RUN)

wake-plot: venv
	python3 benches/plot_wake.py $(WAKE_RUN) doc/wake.png "$(WAKE_NAME)"

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
