#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seqreset.sh : compile and run the sequencer reset test
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/seqreset}
mkdir -p "$run_dir"

iverilog -g2012 -s cavnul_seq_reset_tb -o "$run_dir/seqreset.vvp" \
  "$root/rtl/cavnul_seq.sv" "$root/tb/cavnul_seq_reset_tb.sv"

cd "$run_dir"
vvp -n seqreset.vvp > seqreset.log 2>&1 || { cat seqreset.log; exit 1; }

# A run that ends without its figures is a failed run.
for figure in unknown_outputs cycles_checked cases_checked; do
  grep -Eq "^$figure = [0-9]+$" seqreset.log || { cat seqreset.log; echo "no $figure"; exit 1; }
done
grep -E '^[a-z_]+ = [0-9]+$' seqreset.log
