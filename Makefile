# ------------------------------------------------------------------------------
# Makefile    netlists, logic, main job and tests of Krimar
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2

# A virtual environment made by .ci/run on a machine whose python3 refuses
# installs comes first on PATH, for make and for the scripts signoff runs.
ifneq ($(wildcard .venv/bin/python3),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif

BUILD       := build
LEAVES      := sense_legs ref_ladder preamp strongarm clockgen
NETLISTS    := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem/home)
STDCELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECKS       := benches/read.sp benches/taps.sp benches/latency.sp benches/supply.sp

.PHONY: all help kit schematics netlists logic decks run read signoff tests clean

# A recipe that fails leaves no target behind, so the next make redoes it
.DELETE_ON_ERROR:

all: netlists logic layout

help:
	@echo "make run             build everything, then the read bench at tt (about 5 minutes)"
	@echo "make tests           pytest tests of the measurement, netlist and layout scripts"
	@echo "make signoff         the whole sign-off of the read path and of the drawn preamplifier"
	@echo "make all             schematic netlists, synthesised sequencer and preamplifier layout"
	@echo "make decks           type out the whole-path bench decks again"
	@echo "make crossings       shortest bench of each block at the crossings (outside CI)"
	@echo "make offset-breakdown  offset with mismatch in one block at a time (outside CI)"
	@echo "make model-sweeps    model trip ratio over temperature and margin reads (outside CI)"
	@echo "make history-path    read history through the whole path at tt and ff_hot (outside CI)"
	@echo "make logic-bench     sequencer testbench and reset test"
	@echo "make flow            sequencer through the OpenROAD flow"
	@echo "make layout-plot, layout-rules, layout-coupling   layout picture and checks"
	@echo "make legs-dev, strongarm-dev, preamp-dev   development benches"
	@echo "make plots PLOT_LABEL=...   datasheet curves after a sign-off run"
	@echo "make clean           remove build/"

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

KIT := $(PDK_ROOT)/ihp-sg13g2

# Checked before anything is built, because xschem with a wrong PDK_ROOT
# writes a netlist of "IS MISSING" lines instead of failing
kit:
	@for path in libs.tech/xschem/xschemrc libs.tech/ngspice libs.tech/magic \
	             libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	             libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; do \
	    test -e "$(KIT)/$$path" || { echo "kit: $(KIT)/$$path is missing; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Schematics and their netlists
# ------------------------------------------------------------------------------

schematics:
	$(PYTHON) -m scripts.schematics xschem

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/sym/nmos.sym xschem/sym/pmos.sym xschem/xschemrc | kit
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(BUILD)/xschem $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer as sg13g2 cells
# ------------------------------------------------------------------------------

logic: $(BUILD)/logic/krimar_seq.spice

$(BUILD)/logic/typ.lib: $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib | kit
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/logic/krimar_seq.json: rtl/krimar_seq.sv scripts/synth_seq.ys $(BUILD)/logic/typ.lib
	TMPDIR=/tmp yosys -q -s scripts/synth_seq.ys -l $(BUILD)/logic/synth.log >/dev/null

$(BUILD)/logic/krimar_seq.spice: $(BUILD)/logic/krimar_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

decks: scripts/gen_benches.py scripts/gen_history.py
	$(PYTHON) -m scripts.gen_benches benches
	$(PYTHON) -m scripts.gen_history benches

# ------------------------------------------------------------------------------
# Main job: one read bench at typical, then the whole sign-off
# ------------------------------------------------------------------------------

read: all
	@echo "run: read bench at tt, fuses at 0.9 and 1.1 of R_ref in both orders and a"
	@echo "run: one-period read_en pulse, on the extracted preamplifier; about 5 minutes"
	signoff sim signoff/krimar.toml read --corner tt

signoff: all
	signoff run signoff/krimar.toml
	signoff run signoff/preamp.toml

run: read

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

tests:
	@bash scripts/python_env.sh
	@if [ -x .venv/bin/python3 ]; then export PATH="$(CURDIR)/.venv/bin:$$PATH"; fi; \
	    python3 -m pytest -q tests

clean:
	rm -rf $(BUILD) spec

# ------------------------------------------------------------------------------
# Crossings and development benches, run by hand and never by CI
# ------------------------------------------------------------------------------

CROSSINGS_JOBS ?= 2

.PHONY: crossings legs-dev strongarm-dev

crossings: all
	signoff run crossings/crossings.toml -j $(CROSSINGS_JOBS)

# Both benches are listed in the sign-off configuration, which runs no bench
# that no row uses.
legs-dev: netlists
	signoff sim signoff/krimar.toml legs_dev --corner $(DEV_CORNERS) -j 2 --out $(BUILD)/dev/legs_dev

strongarm-dev: netlists
	signoff sim signoff/krimar.toml strongarm_dev --corner $(DEV_CORNERS) -j 2 --out $(BUILD)/dev/strongarm_dev

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot layout-rules layout-coupling

# Switching lines and the high-impedance nodes that they must stay off
SWITCHING_LINES := phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b rst rst_d_n rst_n
QUIET_NODES     := cmfb cc_cmfb rst_cmfb oref xref vbias vcasc pbias hp hn cp cn sp_t sp_b sn_t sn_b
comma := ,
space := $(empty) $(empty)

layout: $(BUILD)/layout/preamp.gds

# Magic stops at a script error without writing the GDS, so an old one is removed first
$(BUILD)/layout/preamp.gds: scripts/layout/preamp.tcl scripts/layout/extblock.py | kit
	@mkdir -p $(@D)
	rm -rf $@ $(BUILD)/layout/cells
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(BUILD)/layout/magic.log 2>&1 </dev/null
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	$(PYTHON_EXE) scripts/layout/extblock.py $@ preamp

layout-plot: $(BUILD)/layout/preamp.gds scripts/layout/plot.py
	@mkdir -p doc/img
	$(PYTHON_EXE) scripts/layout/plot.py $< preamp doc/img/preamp_layout.png

layout-rules: $(BUILD)/layout/preamp.gds
	$(PYTHON_EXE) scripts/layout/rules.py $< preamp

# The extraction is signoff's, so it is run here on every call
layout-coupling: $(BUILD)/layout/preamp.gds
	signoff extract signoff/preamp.toml preamp
	$(PYTHON) scripts/layout/coupling.py $(BUILD)/extracted/preamp.spice xp xn
	$(PYTHON) scripts/layout/coupling.py $(BUILD)/extracted/preamp.spice \
	    --nodes $(subst $(space),$(comma),$(QUIET_NODES)) --lines $(subst $(space),$(comma),$(SWITCHING_LINES))

# ------------------------------------------------------------------------------
# Development benches
# ------------------------------------------------------------------------------

DEV_CORNERS ?= tt,ss_cold,ff_hot,ff_hot_rwcs

.PHONY: preamp-dev

# The configuration adds the bench to the sign-off one, for its corners and
# cells only. The bench reads devices by instance name, so it runs on the
# schematic.
preamp-dev: netlists
	@mkdir -p $(BUILD)/dev
	printf 'include = "signoff/krimar.toml"\n\n[[bench]]\nname = "preamp_dev"\ndeck = "benches/preamp_dev.sp"\n' \
	    >$(BUILD)/dev/preamp_dev.toml
	signoff sim $(BUILD)/dev/preamp_dev.toml preamp_dev --schematic --corner $(DEV_CORNERS) -j 2 \
	    --out $(BUILD)/dev/preamp_dev

# ------------------------------------------------------------------------------
# Read history through the whole path, run by hand
# ------------------------------------------------------------------------------

HISTORY_CORNERS ?= tt,ff_hot
HISTORY_BENCHES ?= history_path history_path_low history_path_high

.PHONY: history-path

# A whole-path search takes 6.5 to 13 us of simulated time, about 30 to 60
# minutes of CPU a corner, so it stays out of CI.
history-path: all
	@mkdir -p $(BUILD)/history
	printf 'include = "signoff/krimar.toml"\n' >$(BUILD)/history/history.toml
	for bench in $(HISTORY_BENCHES); do \
	    printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\nminutes = 240\n' $$bench $$bench \
	        >>$(BUILD)/history/history.toml; \
	done
	signoff sim $(BUILD)/history/history.toml $(HISTORY_BENCHES) --corner $(HISTORY_CORNERS) -j 3 \
	    --out $(BUILD)/history/runs

# ------------------------------------------------------------------------------
# Model sweeps, logic benches and the sequencer's flow, run by hand
# ------------------------------------------------------------------------------

.PHONY: model-sweeps logic-bench flow

model-sweeps:
	$(PYTHON) -m meas.model_sweep $(BUILD)/model_sweeps

logic-bench: logic
	signoff sim signoff/krimar.toml sequencer reset --corner tt --out $(BUILD)/logic_bench

flow:
	flow/run.sh

# ------------------------------------------------------------------------------
# Datasheet curves, run by hand after a sign-off run
# ------------------------------------------------------------------------------

PLOTS      := $(BUILD)/plots
PLOT_LABEL ?= $(error give PLOT_LABEL, the run that made the offset samples)

.PHONY: plots

# The waves and transfer benches are added to the sign-off configuration here,
# since no row uses them. The offset samples are those of the last sign-off run.
plots: all model-sweeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	@mkdir -p $(PLOTS) doc/img
	printf 'include = "signoff/krimar.toml"\n\n[[bench]]\nname = "waves"\ndeck = "benches/waves.sp"\nminutes = 20\n\n[[bench]]\nname = "transfer"\ndeck = "benches/transfer.sp"\n' \
	    >$(PLOTS)/plots.toml
	signoff sim $(PLOTS)/plots.toml waves --corner tt --out $(PLOTS)/waves
	signoff sim $(PLOTS)/plots.toml transfer --corner $(DEV_CORNERS) -j 2 --out $(PLOTS)/transfer
	$(PYTHON) scripts/plots.py offset $(BUILD)/signoff/krimar/spec/offset doc/img/offset_histogram.png --label "$(PLOT_LABEL)"
	$(PYTHON) scripts/plots.py transfer $(PLOTS)/transfer/spec/transfer doc/img/preamp_transfer.png --label "extracted preamplifier, benches/transfer.sp"
	$(PYTHON) scripts/plots.py waves $(PLOTS)/waves/spec/waves/tt/waves.txt doc/img/read_waves.png --label "extracted preamplifier, benches/waves.sp"
	$(PYTHON) scripts/plots.py temperature $(BUILD)/model_sweeps/trip_temp.txt doc/img/trip_temperature.png --label "model, tt parameters"

# ------------------------------------------------------------------------------
# Offset breakdown, mismatch in one block at a time, run by hand
# ------------------------------------------------------------------------------

BREAKDOWN_GROUPS  ?= none strongarm preamp sense_legs,ref_ladder,clockgen \
                     preamp:XM1+XM2 preamp:XM3+XM4+XM5+XM6+XM7+XM8+XMtail \
                     preamp:XC1+XC2+XCh+XCc+XCs preamp:XS+XR1+XR2+XR3+XR4+XR5+XR6
BREAKDOWN_CORNER  ?= ss_cold
BREAKDOWN_SAMPLES ?= 10

.PHONY: offset-breakdown

# "none" keeps no mismatch, so its two samples give the systematic part
offset-breakdown: all
	@for group in $(BREAKDOWN_GROUPS); do \
	    tag=$$(echo "$$group" | tr ':+,' '___'); \
	    samples=$(BREAKDOWN_SAMPLES); [ "$$group" = none ] && samples=2; \
	    $(PYTHON) scripts/mismatch_only.py $(BUILD)/xschem "$(BUILD)/breakdown/$$group" "$$group" || exit 1; \
	    signoff sim sweeps/offset_breakdown.toml offset --corner $(BREAKDOWN_CORNER) \
	        --samples $$samples -j 2 -D "block=$$group" --out $(BUILD)/breakdown/run_$$tag \
	        >$(BUILD)/breakdown/run_$$tag.log 2>&1; \
	    grep -h 'offset ' $(BUILD)/breakdown/run_$$tag.log | sed "s/^/$$group: /"; \
	done
