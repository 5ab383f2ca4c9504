# ----------------------------------------------------------------------------
# Makefile : build, simulate and sign off CAVNUL
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := cavnul_gm cavnul_sc8 cavnul_drv cavnul_sf cavnul_bias
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SEQ_VVP    := build/seq/cavnul_seq_cosim.vvp
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANK_MAG   := build/layout/cavnul_bank.mag

.PHONY: all netlists seq layout sim test pytest signoff pending clean

all: netlists build/spice/cavnul_bank.spice seq layout

netlists: $(NETLISTS)

# ---- xschem leaves ----------------------------------------------------------
# xschem can exit 0 without writing a netlist, so the target is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< >/dev/null
	@test -s $@ && grep -q '^\.subckt $*' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

# ---- bank: hand-written SPICE plus its leaf ---------------------------------
build/spice/cavnul_bank.spice: spice/cavnul_bank.spice build/xschem/cavnul_sc8.spice
	@mkdir -p $(@D)
	cat $^ > $@

# ---- bank layout ------------------------------------------------------------
# Magic writes every cell into a fresh folder (it would read stale .mag files
# back); a Tcl error does not fail Magic, so the script's last line is checked.
layout: $(BANK_MAG)

$(BANK_MAG): layout/cavnul_bank.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< </dev/null >magic.log 2>&1
	@grep -q '^cavnul_bank drawn' $(@D)/magic.log || { tail -20 $(@D)/magic.log; rm -f $@; exit 1; }

# ---- sequencer for co-simulation --------------------------------------------
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/cavnul_seq.sv rtl/cavnul_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---- simulation -------------------------------------------------------------
sim: all
	signoff sim signoff/cavnul.toml impulse --corner tt --at code=3 --samples 0

# ---- tests and sign-off ----------------------------------------------------
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; signoff run $$c || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
