# ----------------------------------------------------------------------------
# Makefile : build, simulate and sign off CAVNUL
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := cavnul_gm cavnul_sc8 cavnul_drv cavnul_rt cavnul_sf cavnul_bias
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SEQ_VVP    := build/seq/cavnul_seq_cosim.vvp
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANK_MAG   := build/layout/cavnul_bank.mag

.PHONY: all netlists seq layout sim tone test pytest signoff pending crossings crossings-supply clean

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
# Each impulse row runs at its own code (000, 011, 111); mismatch rows are left
# to the sign-off.
sim: all
	signoff sim signoff/cavnul.toml impulse --corner tt --samples 0

# ---- crossings, outside CI --------------------------------------------------
# Each block's shortest bench at the crossings of the specification's ranges,
# and the supply bench's mismatch run at the two extreme corners. Output,
# failures too, is kept in build/crossings/.
CROSSINGS := signoff/crossings/cavnul_crossings.toml
CROSS_CORNERS := ss_cold_lowrc,ff_hot_highrc,ff_hot_lowv,ss_cold_highv
CROSS_BENCHES := cmfb noise startup drivers hold sfcheck seqcheck
CROSS_IMPULSE := ss_cold_lowrc,ff_hot_highrc,ff_hot_lowv

crossings: all
	@mkdir -p build/crossings
	@set -o pipefail; status=0; \
	signoff sim $(CROSSINGS) $(CROSS_BENCHES) --corner $(CROSS_CORNERS) \
	  --out build/crossings/short | tee build/crossings/short.log || status=1; \
	signoff sim $(CROSSINGS) impulse --corner $(CROSS_IMPULSE) --samples 0 \
	  --out build/crossings/impulse | tee build/crossings/impulse.log || status=1; \
	exit $$status

crossings-supply: all
	@mkdir -p build/crossings
	set -o pipefail; signoff sim signoff/cavnul.toml supply --corner ss_cold,ff_hot --samples 8 \
	  --out build/crossings/supply_mismatch | tee build/crossings/supply_mismatch.log

# ---- direct-tone check of the impulse bench's null, outside CI -------------
# No row names the tone bench, so signoff run leaves it out. About 9 minutes.
tone: all
	@mkdir -p build
	set -o pipefail; signoff sim signoff/cavnul.toml tone --corner tt --at code=0,3,7 \
	  --samples 0 -j 3 --out build/signoff/tone | tee build/tone.txt

# ---- tests and sign-off ----------------------------------------------------
test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn bank's configuration runs beside the whole circuit's on two
# cores; each log is printed whole once both have ended.
signoff: all
	@mkdir -p build/logs; \
	for c in $(CONFIGS); do name=$$(basename $$c .toml); \
	  if [ $$name = cavnul ]; then cores=$$(nproc); else cores=2; fi; \
	  ( signoff run $$c -j $$cores > build/logs/signoff-$$name.log 2>&1; \
	    echo $$? > build/logs/signoff-$$name.rc ) & \
	done; wait; \
	status=0; for c in $(CONFIGS); do name=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.rc)" = 0 || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
