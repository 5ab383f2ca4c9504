# CAVNUL datasheet

Charge-sampling FIR notch filter, 50 MS/s, SKY130, 1.62 to 1.98 V

## 1. Description

CAVNUL is a fully differential, non-decimating charge-sampling FIR filter for the IF chain of a
sub-GHz receiver. Its response is

    H(z) = 1 + a z^-1 + z^-2,   a = 1 + k/8

where the 3-bit code k places a null at f0 = acos(-a/2) / (2 pi) fs, from fs/3 (code 000) to
0.4434 fs (code 111), with its mirror from 0.557 fs to 2 fs/3. The sample rate fs is 50 MS/s.
The FIR is followed by the first-order memories of samp and the read bus (pole_pre and
pole_post, section 8), which move no null but lower the response away from DC.

A PMOS-input folded-cascode transconductor (about 0.4 mS a side) with continuous-time
common-mode feedback drives five interleaved switch-capacitor banks. In every period of 20 ns its
current charges three fresh units at once: unit 1 of one bank, unit 2 (weight a) of the bank
before it and unit 3 of the bank before that. The three units start from the reset level and
share one node, so the charge divides by capacitance in the ratio 1 : a : 1. Each unit is built
from eighth-weight cells of 125 fF, and each cell carries its own sampling, read and reset
switch, so every unit has the same RC and the division holds at every corner. A bank's read
shares its three units onto the read bus, which two PMOS followers buffer into the next stage.
No trim is used.

A SystemVerilog sequencer makes the phases from a 200 MHz clock. The thirty sampling lines are
retimed by one static latch each, opened by one pulse after each pclk rise; a latch's D input
drives only the gates of a clocked inverter, so the sequencer's port buffer does not reach the
handover. A handover is made by one clock edge, and the drivers' break-before-make gap alone
separates the outgoing and the incoming units.

## 2. Block diagram

```
            +--- cavnul_bias (iref 20 uA) --- vcm (CMFB reference), vrst (reset level), biases
            v
 inp/inn -> cavnul_gm ==samp_p/samp_n==> 5 x cavnul_bank ==rbus_p/rbus_n==> cavnul_sf -> outp/outn
            folded cascode, CT CMFB       31 eighth cells a half          PMOS followers, 0.5 pF
                                              ^ 8 lines a bank
 clk 200 MHz, rst_n, code[2:0] -> cavnul_seq -> 30 sampling states -> 30 x cavnul_rt -> 30 x cavnul_drv
                                               pclk, set, clear ---^
                                               10 rd/rs lines, strobe -> 10 x cavnul_drv
```

The blocks are listed below.

| block | kind | function |
|---|---|---|
| cavnul_gm | xschem leaf | transconductor, 0.4 mS a side, CT CMFB to vcm |
| cavnul_sc8 | xschem leaf | one eighth-weight cell: MIM 125 fF with sampling, read and reset switch |
| cavnul_bank | SPICE, drawn | 31 cells a half (units 8, 8 + k, 8 eighths), 8 gate lines |
| cavnul_rt | xschem leaf, drawn | pulsed static latch with a clocked-inverter input, a clocked keeper, set and clear, one a sampling line |
| cavnul_pg | xschem leaf | pulse generator: opens the thirty latches for 0.6 to 1.2 ns after each pclk rise |
| cavnul_drv | xschem leaf, drawn | four-stage inverter chain, one a line; falls faster than it rises |
| cavnul_sf | xschem leaf | PMOS source followers, 90 uA a side |
| cavnul_bias | xschem leaf | mirrors of iref; vcm and the stiff reset level vrst |
| cavnul_seq | SystemVerilog | tick counter, bank ring and registered decode at 200 MHz |

## 3. Pins

The pins of the IP are given in the table below. The sampling states, pclk, the latches' set and
clear lines and the ten rd and rs lines run between cavnul_seq and the analog blocks inside the IP.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.45 V |
| outp, outn | output | follower outputs, into the next stage's 0.5 pF a side |
| iref | input | 20 uA bias current into the pin |
| clk | input | 200 MHz clock of the sequencer |
| rst_n | input | active-low reset |
| code[2:0] | input | filter code k |
| strobe | output | the output is valid at its falling edge |

## 4. Operating conditions

The filter is specified over the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| sample rate fs (clk / 4) | | 50 | | MS/s |
| bias current iref | | 20 | | uA |
| input common mode, through 500 ohm a side | | 0.45 | | V |
| load, each output | | 0.5 | | pF |
| input, differential, for the figures below | | 60 (pulses), 100 (sine) | | mVpp |

## 5. Timing

One period holds four ticks of the 200 MHz clock. For bank b in period p, with r = (p - b) mod
5, the lines follow the table below.

| r | line | ticks high |
|---|---|---|
| 0 | s1 (unit 1 samples) | 0-3 |
| 1 | s2_8, and s2_4, s2_2, s2_1 as code[2], code[1], code[0] (unit 2) | 0-3 |
| 2 | s3 (unit 3 samples) | 0-3 |
| 3 | rd (read); strobe in tick 2 | 1-3 |
| 4 | rs (reset) | 1-2 |

The sequencer presents each sampling state on tick 2 of the period before, and pclk, high in
ticks 0 and 1, clocks it into the latches at the period edge. The code is registered with that
state, so a unit samples with one code, and the three outputs after a code change mix the codes.
The output is sampled at strobe's falling edge, 5 ns before rd falls and 10 ns after it rises.

Reset and start-up are as follows. Hold rst_n low for at least 1 us after vdd is up, so that vcm
and vrst settle. In reset the latches are set to the reset state (every s1 and rs on) through their
set and clear lines and pclk stays low. Period 0 begins 32.5 ns after rst_n rises, its state
presented 10 ns before its first pclk edge, so it samples with its own units. From the fifth read
after release every read comes from units that sampled after release; the memories of samp and
the read bus settle over the reads that follow.

## 6. Electrical characteristics

Every row of the specification is listed below with its limit, the worst value found, where it
was found and its source. Whole-circuit values are simulations of the transistor circuit in
ngspice with the redrawn bank put back from its extraction (capacitance only), every other block
as schematic transistors with junction areas and estimated wire loads, and the sequencer
co-simulated. The bank configuration's values are simulations of the bank extracted with its wire
resistance, and of the drawn driver and latch extracted with capacitance. One run gives the
values, run E: the clean-clone CI run of commit e92e0f1 started on 2026-12-26 at 08:04 (`.ci/run`
with an empty HOME, 8 cores), of the circuit with the retiming latch's clocked-inverter input
and with the drivers bench feeding the latches through the sequencer's port buffers (design
notes, section 22). Both configurations ended SIGNOFF OPEN on the rows in signoff/pending alone,
and all four planted faults were caught. The crossings of the specification's ranges and the
direct tone are in the design notes, sections 20 and 22 (the latter for the handover gap).
Null frequencies and attenuations below are the impulse fit's, referred to the input charge a
period; the direct tone at the null (`make tone`, design notes section 20), referred the same
way, reads 67.0 to 69.3 dB at tt where the fit read 69.2 to 75.1 dB on the same redrawn bank
(runs of commit 1616e9c).

| row | limit | worst value | where | source, run |
|---|---|---|---|---|
| null_000: null frequency, code 000 | 0.3233 to 0.3433 fs | 0.33300 fs (0.33300 to 0.33310) | ff_hot | extracted bank, E |
| null_111: null frequency, code 111 | 0.4334 to 0.4534 fs | 0.44283 fs (0.44283 to 0.44306) | ff_hot | extracted bank, E |
| atten: attenuation at the designed null, worst of codes 000, 011, 111 | >= 40 dB | 68.33 dB (68.33 to 70.03) | ff_hot, code 000 | extracted bank, E |
| atten_mismatch: the same, 8 fixed-seed samples at tt | >= 34 dB | 55.66 dB (55.66 to 65.45) | tt, sample 8 | extracted bank, E |
| psrr: 20 mV, 1 MHz supply tone, input-referred | >= 40 dB | 88.90 dB (88.90 to 91.60) | ff_hot | extracted bank, E |
| psrr_mismatch: the same, 8 samples | >= 40 dB | 55.62 dB (55.62 to 82.94) | tt, sample 5 | extracted bank, E |
| sfdr: fs/16 tone, 100 mVpp, code 000 | >= 44 dB | 57.14 dB (57.14 to 65.64) | ss_cold | extracted bank, E |
| power: analog blocks and drivers, bench current included | <= 9 mW | 1.557 mW | tt, code-111 segment | extracted bank, E |
| model_agreement: model against transistors, all codes | <= 0.005 fs | 0.00023 fs (0.00001 to 0.00023) | tt, code 001 | model and extracted bank, E |
| hold_leakage: tap shift over 45 ns at 125 C | <= 0.2 % | 0.044 % (0.030 to 0.044) | ff_hot | extracted bank, E |
| function_typical: null error at code 011 | <= 0.01 fs | 0.00036 fs | tt | extracted bank, E |
| function: null error at code 011, every corner | <= 0.01 fs | 0.00043 fs (0.00028 to 0.00043) | ff_hot | extracted bank, E |
| cmfb_stability: CM loop phase margin, lightest load | >= 60 deg | 83.8 deg (83.8 to 84.1) | ss_cold | schematic, E |
| startup: sampling CM 100 ns after release | 0.45 to 0.65 V | 0.625 V (0.478 to 0.625) | ff_hot | extracted bank, E |
| bbm_gap: break-before-make gap, both halves | 0 to 150 ps | 128.94 ps (59.76 to 128.94) | ss_cold, p side | schematic driver and latch, D and pclk through the port buffers, extracted bank, E |
| seq_bench: self-checking bench of the sequencer with the model | 0 failures | 0 (4131 cycles, 938 cases) | | model, E |
| seq_reset: unknown outputs in the Icarus reset test | 0 | 0 (10688 cycles, 165 cases) | | RTL, E |
| seq_route: routing, DRC and antenna violations | 0 | 0 | | sky130_fd_sc_hd flow, E |
| seq_setup: worst setup slack, slow and fast, 5 % derate | >= 0 ns | 0.467 ns | slow | sky130_fd_sc_hd flow, E |
| seq_hold: worst hold slack, slow and fast, 5 % derate | >= 0 ns | 0.064 ns | fast | sky130_fd_sc_hd flow, E |
| atten_111_typical (stretch) | >= 55 dB | 74.45 dB | tt | extracted bank, E |
| psrr_10mhz (stretch) | >= 30 dB | 82.96 dB (82.96 to 86.36) | tt | extracted bank, E |
| a_error (reported), worst of three codes | none | -0.368 to -0.255 % | ff_hot to ss_cold | extracted bank, E |
| gm_noise (reported), a .noise estimate | none | 30.2 to 42.9 nV/rtHz | ss_cold to ff_hot | schematic, E |
| bank_area (reported) | none | 23 448 um2 | | drawn bank, E |

The project's own rows and the drawn bank's rows are listed next, from the same run.

| row | limit | worst value | where | source, run |
|---|---|---|---|---|
| atten_worst_phase: worst single bank phase, worst of three codes | >= 40 dB | 67.25 dB (67.25 to 68.76) | ff_hot | extracted bank, E |
| read_settle: readout settled to 0.01 % in 10 ns | <= 10 ns | 7.21 ns (5.82 to 7.21) | ff_hot | schematic follower, E; the crossings in doc/notes.md section 20 |
| strobe_lead: strobe falls before rd falls | 4.9 to 5.1 ns | 5.0 ns | tt | co-simulation, E |
| bbm_gap_skewed: gap with the latches' D inputs moved by +-1 ns | 0 to 150 ps | 128.92 ps (59.31 to 128.92) | ss_cold | extracted bank, E |
| reset_powerup, reset_from_running, period0_units | 0 lines | 0 | every corner | extracted bank, E |
| op_reset_state: sequencer lines out of the reset state in the benches' operating point | 0 lines | 0 | tt | co-simulation, E |
| bank_a_budget: a at tt, worst of three codes | within 0.1 % | -0.324 % (-0.324, -0.237, -0.114 at 000, 011, 111), missed | tt, code 000 | extracted bank, E |
| bank_outer_taps: unit 1 against unit 3, worst of three codes | within 0.1 % | 0.444 % (0.119, 0.180, 0.444), missed | tt, code 111 | extracted bank, E |
| bank_tap0: tap 0 against the main tap, worst of three codes | within 0.01 % | 0.129 % (0.129, 0.089, 0.065), missed | tt, code 000 | extracted bank, E |
| model_blocks_a: the model bench's a at code 011 | within 0.1 % | -0.065 % | tt | extracted bank (block runs), E |
| seq_spread (reported): spread of the routed sampling outputs | none | 453 ps | slow | sky130_fd_sc_hd flow, E |
| bank_hold_leakage: tap shift over 45 ns at 125 C, the bank alone | <= 0.2 % | 0.0447 % (0.0314 to 0.0447) | ff_hot | RC-extracted bank, E |
| x_coupling: held x node into samp, rbus and the gate lines | <= 0.015 % | 0.0727 %, missed | | extracted bank, E |
| samp_rbus_coupling: worst samp-rbus pair | <= 1 fF | 0.047 fF | | extracted bank, E |
| line_spread: spread of the six sampling lines' capacitance | <= 5 fF | 2.96 fF | | extracted bank, E |
| pn_balance: p against n, samp and rbus | <= 1 % | 0.32 % | | extracted bank, E |
| line_lag: far end after near end of a sampling line | <= 5 ps | 2.37 ps (2.34 to 2.37) | ff_hot | RC-extracted bank, E |
| bbm_gap_drawn: the gap on the drawn driver and latch and the RC lines, both halves, D and pclk through the port buffers | 0 to 150 ps | 90.32 ps (51.54 to 90.32), met on the pulse generator's schematic | ss_cold, p side | drawn cells (pulse generator from its schematic) and RC-extracted bank, E |

Per code at tt (run E), the three-code impulse run reads attenuation at the designed null of
68.65, 69.82 and 74.45 dB at codes 000, 011 and 111, worst phases 67.57, 69.05 and 72.16 dB and
images of -78.6, -76.8 and -74.9 dBc. Over the eight mismatch samples the worst single bank phase
reads 50.25 dB (sample 8) and the worst image -52.6 dBc (sample 5, code 011); a lies within -0.835
to +0.421 % there. The mismatch samples' supply rejection at 10 MHz is 48.07 to 67.90 dB.

## 7. Typical curves

The curves below are drawn by analysis/plot_datasheet.py from the run folders of run E: the model
bench's runs at tt (extracted bank) and the impulse and supply runs. The whole-circuit curves come
from the model bench's one-pulse run at tt.

|H(f)| at every code, transistors (solid) and model (dashed), tt:

![Response at every code](response_codes.png)

Null frequency and attenuation at the designed null against code, model against transistors, tt.
The model takes a from the block runs, which do not hold the held x nodes' coupling to samp
(doc/notes.md section 18), so its null lies up to 0.00023 fs from the transistors' and its
attenuation at the designed null is 75.9 to 113.3 dB against the transistors' 70.7 to 76.7 dB
(the one-pulse run, run E):

![Null and attenuation against code](null_code.png)

Attenuation at the designed null over the corners and the mismatch samples (run E):

![Attenuation over corners](atten_corners.png)

Supply rejection at 1 MHz and 10 MHz over the corners and the mismatch samples, both tones on the
supply in one record (extracted bank, run E):

![Supply rejection](supply.png)

The drawn bank (8 x 8 common-centroid array with its ring of dummy cells), the driver and the
retiming latch:

![Drawn bank](bank_layout.png)

![Drawn driver](drv_layout.png) ![Drawn latch](rt_layout.png)

## 8. Real-number model

model/cavnul_model.sv is the filter's charge model. Its parameters at tt, from the model bench's
block runs on the extracted bank (run E), are given below with the nulls of the model and of the
whole circuit's one-pulse run. At each code the params file holds the measured a of that code and
the design value at the others.

| code | a | pole_pre | pole_post | gain | model null (fs) | circuit null (fs) |
|---|---|---|---|---|---|---|
| 000 | 0.99998 | 0.343 | 0.270 | 1.485 | 0.33333 | 0.33313 |
| 001 | 1.12470 | 0.334 | 0.270 | 1.486 | 0.34505 | 0.34482 |
| 010 | 1.24945 | 0.325 | 0.270 | 1.486 | 0.35739 | 0.35725 |
| 011 | 1.37411 | 0.317 | 0.270 | 1.486 | 0.37055 | 0.37043 |
| 100 | 1.49900 | 0.309 | 0.270 | 1.487 | 0.38485 | 0.38474 |
| 101 | 1.62363 | 0.302 | 0.270 | 1.487 | 0.40076 | 0.40077 |
| 110 | 1.74851 | 0.295 | 0.270 | 1.487 | 0.41933 | 0.41931 |
| 111 | 1.87309 | 0.288 | 0.270 | 1.487 | 0.44300 | 0.44302 |

pole_pre falls with the code as C_p / (C_p + (24 + k) C0/8) says: the fresh units' capacitance
grows with k against samp's fixed parasitic.

## 9. Layout

The bank is drawn by layout/cavnul_bank.tcl: 62 eighth cells and 2 dummy cells in an 8 x 8 array,
every unit group of each half on a common centroid (the two u2_1 cells on the centre cells of one
diagonal, the dummies on the other), a ring of 36 dummy MIMs. Each cell is 17 um tall. samp runs
below the switch strip and rbus above it, each between metal2 vss shields and on spines of its
own, so no stub of one bus passes under the other; p and n swap tracks from row to row. The
sampling lines are 0.4 um wide on metal2 with 1 um metal1 spines and take three tracks between vss
shields, with dummy stubs that bring the lines with fewer cells to the others' capacitance. Its
area is 23 448 um2 (run E). The driver (130.6 um2) and the retiming latch (68.4 um2, 8.4 x 7.85 um,
twelve devices in six columns) are drawn by layout/cavnul_drv.tcl and layout/cavnul_rt.tcl. All
three pass DRC (KLayout deck and Magic's rules) with zero errors and match their schematics in
LVS (run E, bank configuration). The latches' pulse generator cavnul_pg is not drawn yet.

## 10. Design review and open rows

The design review record (CAVNUL design review record, sections "First review", "Second review",
"Review of the changed plan" and "Review of the drawn-bank circuit and the changed verification
plan") gives each finding, its fix and the bench or run that covers it: R3 (the model's retiming
registers) by model_agreement at every code, R4 (the first valid read after release) by the
startup bench's rows and seqbench, R6 (the impulse fit's pole before the FIR) by the fit's
known-answer tests and the three-code run, R7 (the CI budget) by the README's CI table, R8 (equal
line loads) by line_spread, R9 (the layout budget of the null) by the bank's coupling rows and
the three budget rows below, and R21 (the latch fed by the sequencer's port buffer) by bbm_gap and
bbm_gap_drawn.

The open rows, each in signoff/pending with its figure, are these:

- x_coupling, 0.0727 % against 0.015 %: the held x node couples into samp across its own
  sampling switch; three recorded attempts (doc/attempts, design notes section 18).
- bank_a_budget, bank_outer_taps and bank_tap0 (a -0.324 %, outer taps 0.444 %, tap 0 0.129 %
  against 0.1, 0.1 and 0.01 %, run E): the same coupling; three recorded attempts (doc/attempts).
  The null is at least 68.3 dB at every corner all the same.
- bbm_gap_drawn: the pulse generator is not drawn yet. With it from its schematic, the drawn
  driver and latch on the RC-extracted lines, D and pclk through the sequencer's port buffers,
  meet the row: 51.54 to 90.32 ps against 0 to 150 ps (run E).
- The three-code impulse run's agreement with three one-code runs (a 0.036 % apart at code 011
  against 0.02 %) and with `make tone` (design notes, sections 19 and 20).

CI took 66.8 minutes in run E, over the 60 minutes allowed (README, section "CI time");
signoff/pending lists it.
