#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : sequencer through the sky130hd flow, figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/openlane
: "${FLOW_HOME:?FLOW_HOME is not set}"

# A stale result must never be judged, so every run starts empty.
rm -rf "$work"
mkdir -p "$work"

# ---- flow ---------------------------------------------------------------------
# Called from `make -j2 test`, the flow's make would join the outer make's job
# server and run the flow's steps out of order; it runs on its own.
unset MAKEFLAGS MFLAGS MAKELEVEL
orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}
orfs > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow failed"; exit 1; }
orfs drc > "$work/drc.log" 2>&1 || { tail -40 "$work/drc.log"; echo "KLayout DRC failed"; exit 1; }

results=$work/results/sky130hd/cavnul_seq/base
reports=$work/reports/sky130hd/cavnul_seq/base

# ---- timing, one corner a session --------------------------------------------------
corner() {
  (
    export REPORT_CORNER=$1 REPORT_LIB=$lib_dir/$2 REPORT_RCX=$rcx_dir/$3
    export REPORT_ODB=$results/6_final.odb REPORT_SDC=$root/flow/constraint.sdc
    export REPORT_SPEF=$work/$1.spef
    if [ -n "${4:-}" ]; then export REPORT_ANTENNA=$4; fi
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$work/timing_$1.log" 2>&1
  ) || { tail -40 "$work/timing_$1.log"; echo "timing at $1 failed"; exit 1; }
}
corner slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre "$work/antenna.rpt"
corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre

# ---- figures ----------------------------------------------------------------------
python3 "$root/analysis/flow_figures.py" \
  --router-drc "$reports/5_route_drc.rpt" --klayout-drc "$reports/6_drc.lyrdb" \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"
