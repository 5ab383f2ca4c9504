# x_coupling, attempt 2: the samp stub at the cell's left edge

Row: x_coupling (signoff/bank.toml), held x node into samp or rbus, at most 0.015 %.

Change: each eighth cell's samp stub runs down at the cell's left edge, about 1 um further
from the sampling switch's x diffusion than before (layout/cavnul_bank.tcl, final redrawn
bank with 0.4 um sampling lines, commit 73925cc and later).

Measured: eighth cell alone, x to samp 0.069 fF (the stub's 0.04 fF gone from the bank's
figure). In the bank (coupling bench): x_coupling_pct 0.073 % (samp; rbus 0.040 %).

Result: missed, 0.073 % against 0.015 %. Kept. The remainder is Magic's fringe from each side's
li and metal onto the other side's diffusion across the 0.15 um gate, about 0.07 fF of the
cell's 0.098 fF. Design notes, section 18.
