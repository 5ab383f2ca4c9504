# Null budget of the drawn bank (a, outer taps, tap 0), attempt 2: less x-to-samp coupling

Rows: bank_a_budget (a within 0.1 % of 1 + k/8), bank_outer_taps (unit 1 against unit 3 within
0.1 %) and bank_tap0 (tap 0 within 0.01 % of the main tap), signoff/cavnul.toml, tt, the
largest of codes 000, 011 and 111, extracted bank.

Change: on the bank of attempt 1, each eighth cell's samp stub moved from beside the sampling
switch to the cell's left edge (x_coupling 0.083 to 0.073 %), and the sampling lines narrowed
to 0.4 um for the handover gap (commit 73925cc and later).

Measured: the three-code impulse bench at tt in the clean-clone CI run of commit a641bbe, started
on 2026-12-24 at 19:37 (build/signoff/cavnul/spec/impulse/tt of that run), and to the last digit
shown again in the clean-clone CI run of commit 1616e9c started on 2026-12-24 at 22:20 (the same
circuit and benches):

| code | a error | outer taps, unit 1 - unit 3 | tap 0, of the main tap | attenuation |
|---|---|---|---|---|
| 000 | -0.304 % | +0.113 % | +0.111 % | 69.2 dB |
| 011 | -0.240 % | +0.158 % | +0.092 % | 69.7 dB |
| 111 | -0.107 % | +0.412 % | +0.068 % | 75.1 dB |

Result: all three budgets still missed, by about as much as in attempt 1: the stub held a
seventh of the x-to-samp coupling, and the rest lies across the sampling switch's own gate.
Kept. Design notes, section 18.
