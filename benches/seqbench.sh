#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# seqbench.sh : the sequencer's self-checking bench with the model
# ----------------------------------------------------------------------------
# Compiles rtl/cavnul_seq.sv, model/cavnul_model.sv and tb/cavnul_seq_tb.sv
# with Icarus in $SIGNOFF_DIR and prints the bench's figures. Exits non-zero
# when compilation or simulation fails or a figure is missing.
set -euo pipefail
root=$(pwd)
cd "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

iverilog -g2012 -I "$root/tb" -o seqbench.vvp "$root/rtl/cavnul_seq.sv" "$root/model/cavnul_model.sv" \
  "$root/tb/cavnul_seq_tb.sv"
vvp -n seqbench.vvp +params="$root/tb/cavnul_seq_tb.params" > seqbench.log
cat seqbench.log

for figure in failures cycles_checked cases_checked; do
  grep -Eq "^$figure = [0-9]+\$" seqbench.log || { echo "seqbench: no $figure"; exit 1; }
done
