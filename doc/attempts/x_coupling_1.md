# x_coupling, attempt 1: sampling-switch contacts 0.3 um off the gate

Row: x_coupling (signoff/bank.toml), held x node into samp or rbus, at most 0.015 %.

Change: the bank's sampling switches drawn in layout/cavnul_bank.tcl, with each source and
drain contact 0.3 um further from the 0.15 um gate than the kit generator's 0.06 um
(commit 2e997a9, the redrawn bank).

Measured: Magic extraction of the eighth cell alone (`ext2spice cthresh 0`): x to samp
0.097 fF before, 0.069 fF after. In the bank (`python3 benches/coupling.py` on the rc netlist of
`signoff extract signoff/bank.toml cavnul_bank`): x_coupling_pct 0.085 % before, 0.083 % after,
as the samp stub then ran beside the sampling switch and added 0.04 fF.

Result: missed, 0.083 % against 0.015 %. Kept. Design notes, section 18.
