# x_coupling, attempt 3: contacts further off the gate

Row: x_coupling (signoff/bank.toml), held x node into samp or rbus, at most 0.015 %.

Change tried on the eighth cell alone, not drawn in the bank: the sampling switch's contacts
0.6 um and 1.0 um off the gate on both sides, and on the samp side alone 1.0 um and 1.5 um off.

Measured: Magic extraction of the eighth cell (`ext2spice cthresh 0`), x to samp: 0.063 fF and
0.055 fF with both sides moved (0.069 fF in attempt 2); 0.074 to 0.085 fF with the samp side
alone moved, as the longer diffusion gives the other side's fringe more area.

Analysis: the bank's figure scales with the cell's x-to-samp capacitance; the best of these,
0.055 fF, would give about 0.073 % x 0.055 / 0.069 = 0.058 %, still four times the 0.015 %
limit, with more diffusion resistance in the sampling path. Not kept. The coupling sits in the
switch's own gate region, which no placement of contacts or metal removes. Design notes,
section 18.
