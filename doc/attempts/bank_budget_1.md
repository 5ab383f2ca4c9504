# Null budget of the drawn bank (a, outer taps, tap 0), attempt 1: the bank redrawn

Rows: bank_a_budget (a within 0.1 % of 1 + k/8), bank_outer_taps (unit 1 against unit 3 within
0.1 %) and bank_tap0 (tap 0 within 0.01 % of the main tap), signoff/cavnul.toml, tt, the
largest of codes 000, 011 and 111, extracted bank.

Change: the bank redrawn (commit 2e997a9): samp below the switch strip and rbus above it, each
between vss shields on spines of their own; p and n swap tracks by row; every sampling line
between identical vss shields; sampling-switch contacts 0.3 um off the gate; sampling lines
0.7 um wide.

Measured: `signoff sim signoff/cavnul.toml impulse --corner tt --at code=N --samples 0`, one
code a run (the one-code bench of that commit); tap 0 and the outer taps from the impulse fit's
taps averaged over the five phases.

| code | a error | outer taps, unit 1 - unit 3 | tap 0, of the main tap | attenuation |
|---|---|---|---|---|
| 000 | -0.279 % | +0.119 % | +0.134 % | 70.1 dB |
| 011 | -0.168 % | +0.198 % | +0.120 % | 73.0 dB |
| 111 | -0.015 % | +0.461 % | +0.108 % | 89.8 dB |

The first drawn bank read a -0.04, -0.68 and -1.14 % with 53.5, 53.8 and 52.9 dB.

Result: all three budgets missed (a at 000, outer taps at 011 and 111, tap 0 at every code).
Kept. Cause: the held x nodes' coupling to samp across the open sampling switch
(x_coupling 0.083 %). Design notes, section 18.
