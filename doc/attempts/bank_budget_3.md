# Null budget of the drawn bank (a, outer taps, tap 0), attempt 3: the x-to-samp coupling

Rows: bank_a_budget, bank_outer_taps and bank_tap0 (signoff/cavnul.toml, tt, largest of codes
000, 011 and 111, extracted bank); limits 0.1 %, 0.1 % and 0.01 %.

Change tried: the coupling that sets all three, the held x node's fringe onto samp across the
sampling switch, cut by moving the switch's contacts 0.6 and 1.0 um off the gate (both sides),
or 1.0 and 1.5 um on the samp side alone. Extracted on the eighth cell alone; not drawn in the
bank (the x_coupling row's third attempt).

Measured: x to samp 0.063 and 0.055 fF with both sides moved, 0.074 to 0.085 fF with the samp
side alone, against 0.069 fF in the bank as drawn.

Analysis: with every one of the 112 capacitors between the x nodes and samp_p or samp_n moved to
ground, in a copy of a code-011 impulse run at tt on the redrawn bank (0.7 um lines, each net
keeping its total), the impulse bench read 78.4 dB, a -0.090 %, tap 0 +0.027 % and the outer
taps 0.036 % apart. So even an x node with no coupling to samp at all leaves tap 0 near three
times its 0.01 % budget and a at the edge of its 0.1 %; the best contact placement removes a
fifth of the coupling (0.055 against 0.069 fF) and would leave tap 0 near 0.09 %. Not kept.
What remains after the samp coupling has not been traced. Design notes, section 18.
