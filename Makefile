# ------------------------------------------------------------------------------
# Makefile    netlists, logic, main job and tests of Krimar
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD       := build
LEAVES      := sense_legs ref_ladder preamp strongarm clockgen
NETLISTS    := $(LEAVES:%=$(BUILD)/xschem/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem/home)
STDCELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECKS       := benches/read.sp benches/taps.sp benches/latency.sp benches/supply.sp

.PHONY: all schematics netlists logic decks run read signoff tests clean

all: netlists logic

# ------------------------------------------------------------------------------
# Schematics and their netlists
# ------------------------------------------------------------------------------

schematics:
	$(PYTHON) -m scripts.schematics xschem

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/sym/nmos.sym xschem/sym/pmos.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set undo_type memory' -o $(BUILD)/xschem $< >$(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer as sg13g2 cells
# ------------------------------------------------------------------------------

logic: $(BUILD)/logic/krimar_seq.spice

$(BUILD)/logic/typ.lib: $(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/logic/krimar_seq.json: rtl/krimar_seq.sv scripts/synth_seq.ys $(BUILD)/logic/typ.lib
	TMPDIR=/tmp yosys -q -s scripts/synth_seq.ys -l $(BUILD)/logic/synth.log >/dev/null

$(BUILD)/logic/krimar_seq.spice: $(BUILD)/logic/krimar_seq.json scripts/seq_spice.py
	$(PYTHON) scripts/seq_spice.py $< $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

decks: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py benches

# ------------------------------------------------------------------------------
# Main job: one read bench at typical, then the whole sign-off
# ------------------------------------------------------------------------------

read: all
	signoff sim signoff/krimar.toml read --corner tt

signoff: all
	signoff run signoff/krimar.toml

run: read

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

tests:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf $(BUILD) spec
