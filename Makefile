# ----------------------------------------------------------------------------
# Makefile : build, simulate and sign off CAVNUL
# ----------------------------------------------------------------------------
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON     ?= python3

# The simulators' heaps on transparent huge pages (where the kernel offers them
# on request): results are bit for bit the same, and a whole-circuit run among
# others is 6 to 31 % faster (doc/notes.md section 13).
ifeq ($(findstring glibc.malloc.hugetlb,$(GLIBC_TUNABLES)),)
export GLIBC_TUNABLES := $(if $(GLIBC_TUNABLES),$(GLIBC_TUNABLES):)glibc.malloc.hugetlb=1
endif
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

LEAVES     := cavnul_gm cavnul_sc8 cavnul_drv cavnul_rt cavnul_pg cavnul_sf cavnul_bias
NETLISTS   := $(patsubst %,build/xschem/%.spice,$(LEAVES))
SEQ_VVP    := build/seq/cavnul_seq_cosim.vvp
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BANK_MAG   := build/layout/cavnul_bank.mag

.PHONY: all netlists seq seqreset flow rtwindow layout sim tone test pytest signoff pending \
        crossings crossings-supply reference seqbench model-sweep clean

all: netlists build/spice/cavnul_bank.spice build/stdcells/sky130_fd_sc_hd__buf_4.spice seq layout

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

# ---- the sequencer's port buffer, for the benches ----------------------------
# The flow puts sky130_fd_sc_hd__buf_4 on every port (flow/config.mk); the
# drivers bench feeds the latches through it. The subcircuit is copied from
# the kit's netlist at build time, never committed.
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/stdcells/%.spice: $(HD_SPICE)
	@mkdir -p $(@D)
	awk '/^\.subckt $* /,/^\.ends/' $< > $@
	@grep -q '^\.ends' $@ || { echo "no $* in $<"; rm -f $@; exit 1; }

# ---- layout -----------------------------------------------------------------
# Magic writes every cell into a fresh folder (it would read stale .mag files
# back); a Tcl error does not fail Magic, so each script's last line is
# checked. The bank, the driver and the flop share build/layout (their device
# cells have distinct names), so one rule draws all three.
LAYOUT_CELLS := cavnul_bank cavnul_drv cavnul_rt

layout: $(BANK_MAG)

$(BANK_MAG): $(patsubst %,layout/%.tcl,$(LAYOUT_CELLS)) layout/cell_rows.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	@cd $(@D) && for cell in $(LAYOUT_CELLS); do \
	  echo "magic ../../layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$cell.tcl </dev/null >$$cell.log 2>&1; \
	  grep -q "^$$cell drawn" $$cell.log || { tail -20 $$cell.log; rm -f cavnul_bank.mag; exit 1; }; \
	done

# ---- sequencer for co-simulation --------------------------------------------
seq: $(SEQ_VVP)

$(SEQ_VVP): rtl/cavnul_seq.sv rtl/cavnul_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ---- sequencer reset test and flow -----------------------------------------
seqreset:
	tb/seqreset.sh

flow:
	@mkdir -p build
	set -o pipefail; flow/run.sh | tee build/flow.txt

# The flow's constraints take the flops' window from this bench; no row names
# it, so CI's run leaves it out.
rtwindow: netlists
	@mkdir -p build
	set -o pipefail; signoff sim signoff/cavnul.toml rtwindow --corner ss_cold,tt,ff_hot -j 2 \
	  --out build/signoff/rtwindow | tee build/rtwindow.txt

# ---- simulation -------------------------------------------------------------
# One impulse run at tt carries the codes 000, 011 and 111 (benches/impulse.sp);
# mismatch rows are left to the sign-off.
sim: all
	@echo "make sim: one three-code impulse run at tt, about 18 minutes (measured: 18.3 at tt beside another run, doc/notes.md section 19)"
	signoff sim signoff/cavnul.toml impulse --corner tt --samples 0 --out build/signoff/sim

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

# ---- tight reference of CI's settings, outside CI ---------------------------
# The three-code impulse bench and the supply bench at typical with reltol
# thirty times below CI's; CI's figures must agree with it.
REFERENCE := signoff/reference/cavnul_reference.toml

reference: all
	@mkdir -p build
	@set -o pipefail; status=0; \
	signoff sim $(REFERENCE) impulse --corner tt --samples 0 \
	  --out build/signoff/reference/impulse | tee build/reference.txt || status=1; \
	signoff sim $(REFERENCE) supply --corner tt --samples 0 \
	  --out build/signoff/reference/supply | tee -a build/reference.txt || status=1; \
	exit $$status

# ---- direct-tone check of the impulse bench's null, outside CI -------------
# No row names the tone bench, so signoff run leaves it out. About 19 minutes
# (three runs side by side at tt, doc/notes.md section 19).
tone: all
	@mkdir -p build
	set -o pipefail; signoff sim signoff/cavnul.toml tone --corner tt --at code=0,3,7 \
	  --samples 0 -j 3 --out build/signoff/tone | tee build/tone.txt

# ---- sequencer bench and model, outside CI -------------------------------------
# The sequencer's self-checking bench with the model, as the sign-off runs it.
seqbench:
	@mkdir -p build/seqbench
	SIGNOFF_DIR=build/seqbench bash benches/seqbench.sh

# The model alone at every code: |H(f)|, null and attenuation at the designed
# null, from a params file: make model-sweep PARAMS=FILE (output in build/model/).
model-sweep:
	@test -n "$(PARAMS)" || { echo "model-sweep: give PARAMS=FILE"; exit 1; }
	@mkdir -p build/model
	iverilog -g2012 -o build/model/sweep.vvp rtl/cavnul_seq.sv model/cavnul_model.sv \
	  tb/cavnul_model_sweep_tb.sv
	vvp -n build/model/sweep.vvp +params=$(PARAMS) > build/model/sweep.log \
	  || { tail -3 build/model/sweep.log; exit 1; }
	$(PYTHON) analysis/model_sweep.py build/model/sweep.log --out build/model

# ---- tests and sign-off ----------------------------------------------------
# The measurement tests (about 4 minutes on one core) run beside the
# sign-off rather than before it; both must pass.
test: all
	@$(MAKE) --no-print-directory -j2 pytest signoff; status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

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
