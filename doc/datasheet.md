# CAVNUL datasheet

Charge-sampling FIR notch filter, 50 MS/s, SKY130, 1.62 to 1.98 V

## 1. Description

CAVNUL is a fully differential, non-decimating charge-sampling FIR filter for the IF chain of a
sub-GHz receiver. Its response is

    H(z) = 1 + a z^-1 + z^-2,   a = 1 + k/8

where the 3-bit code k places a null at f0 = acos(-a/2) / (2 pi) fs, from fs/3 (code 000) to
0.4434 fs (code 111), with its mirror from 0.557 fs to 2 fs/3. The sample rate fs is 50 MS/s.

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
retimed by one static latch each, opened by one pulse after each pclk rise, so a handover is
made by one clock edge, and the
drivers' break-before-make gap alone separates the outgoing and the incoming units.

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
| cavnul_rt | xschem leaf, drawn | pulsed static latch with set and clear, one a sampling line |
| cavnul_pg | xschem leaf | pulse generator: opens the thirty latches for 0.6 to 1.1 ns after each pclk rise |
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
presented 10 ns before its first pclk edge, so it samples with its own units. Outputs are valid
from the fifth read after release.

## 6. Electrical characteristics

Every row of the specification is listed below with its limit, the worst value found, where it
was found and its source. Whole-circuit values are simulations of the transistor circuit in
ngspice with the drawn bank put back from its extraction (capacitance only), every other block
as schematic transistors with junction areas and estimated wire loads, and the sequencer
co-simulated. Two runs give the values:

- run A: the CI run of 2026-12-24 started at 07:21 (`.ci/run` on a clean clone, 8 cores, commit
  c7ced15: the followers at 90 uA a side, the drivers' 28 / 16 um output stage, the sawtooth
  clock of doc/notes.md section 13 and the sine bench's 32-output record), in which both
  configurations ended SIGNOFF PASS;
- run C: single runs, named in the row.

| row | limit | worst value | where | source, run |
|---|---|---|---|---|
| null_000: null frequency, code 000 | 0.3233 to 0.3433 fs | 0.33340 fs (0.33325 to 0.33340) | ff_hot | extracted bank, A |
| null_111: null frequency, code 111 | 0.4334 to 0.4534 fs | 0.43855 fs (0.43855 to 0.43946) | ff_hot | extracted bank, A |
| atten: attenuation at the designed null, codes 000, 011, 111 | >= 40 dB | 52.93 dB (52.93 to 54.11) | tt, code 111 | extracted bank, A |
| atten_mismatch: the same, 8 fixed-seed samples at tt | >= 34 dB | 51.35 dB (51.35 to 54.66) | tt, code 111, sample 5 | extracted bank, A |
| psrr: 20 mV, 1 MHz supply tone, input-referred | >= 40 dB | 56.38 dB (56.38 to 59.28) | ff_hot | extracted bank, A |
| psrr_mismatch: the same, 8 samples | >= 40 dB | 51.15 dB (51.15 to 60.35) | tt, sample 5 | extracted bank, A |
| sfdr: fs/16 tone, 100 mVpp, code 000 | >= 44 dB | 56.70 dB (56.70 to 65.07) | ss_cold | extracted bank, A |
| power: analog blocks and drivers, bench current included | <= 9 mW | 1.515 mW | tt, code 111 | extracted bank, A |
| model_agreement: model against transistors, all codes | <= 0.005 fs | 0.0021 fs (0.00013 to 0.0021) | tt, code 111 | model and extracted bank, A |
| hold_leakage: tap shift over 45 ns at 125 C | <= 0.2 % | 0.029 % (0.018 to 0.029) | ff_hot | extracted bank, A |
| bank_hold_leakage: the same, the bank alone | <= 0.2 % | 0.029 % (0.020 to 0.029) | ff_hot | RC-extracted bank, A |
| function_typical: null error at code 011 | <= 0.01 fs | 0.00100 fs | tt | extracted bank, A |
| function: null error at code 011, every corner | <= 0.01 fs | 0.00102 fs (0.00087 to 0.00102) | ff_hot | extracted bank, A |
| cmfb_stability: CM loop phase margin, lightest load | >= 60 deg | 83.8 deg (83.8 to 84.1) | ss_cold | schematic, A |
| startup: sampling CM 100 ns after release | 0.45 to 0.65 V | 0.627 V (0.480 to 0.627) | ff_hot | extracted bank, A |
| bbm_gap: break-before-make gap, both halves | 0 to 150 ps | 38.8 ps (38.8 to 102.5) | ff_hot | extracted bank, A |
| seq_bench: self-checking bench of the sequencer with the model | 0 failures | 0 (4131 ticks, 938 outputs) | | model, A |
| seq_reset: unknown outputs in the Icarus reset test | 0 | 0 (10688 cycles, 165 cases) | | RTL, A |
| seq_route: routing, DRC and antenna violations | 0 | 0 | | sky130_fd_sc_hd flow, A |
| seq_setup: worst setup slack, slow and fast, 5 % derate | >= 0 ns | 0.467 ns | slow | sky130_fd_sc_hd flow, A |
| seq_hold: worst hold slack, slow and fast, 5 % derate | >= 0 ns | 0.064 ns | fast | sky130_fd_sc_hd flow, A |
| atten_111_typical (stretch) | >= 55 dB | 52.93 dB, missed | tt | extracted bank, A |
| psrr_10mhz (stretch) | >= 30 dB | 34.9 dB (34.9 to 61.4) | ff_hot | extracted bank, A |
| a_error (reported) | none | -1.19 to +0.07 % | code 111 to code 000 | extracted bank, A (corners; the mismatch samples read -1.37 to +0.15 %) |
| gm_noise (reported), a .noise estimate | none | 30.2 to 42.9 nV/rtHz | ss_cold to ff_hot | schematic, A |
| bank_area (reported) | none | 19 280 um2 | | drawn bank, A |

The project's own rows are listed next, from the same runs.

| row | limit | worst value | where | source, run |
|---|---|---|---|---|
| atten_worst_phase: worst single bank phase | >= 40 dB | 52.84 dB (52.84 to 53.94) | tt, code 111 | extracted bank, A (nominal corners; the mismatch samples are reported in the note below) |
| read_settle: readout settled to 0.01 % in 10 ns | <= 10 ns | 7.21 ns (5.82 to 7.21); 8.23 ns at ff, 1.98 V, 125 C, high R and C | ff_hot | schematic follower, A; the crossing in C (doc/notes.md section 16) |
| strobe_lead: strobe falls before rd falls | 4.9 to 5.1 ns | 5.0 ns | tt | co-simulation, A |
| bbm_gap_skewed: gap with the flops' D inputs moved by +-1 ns | 0 to 150 ps | 38.7 ps (38.7 to 102.5) | ff_hot | extracted bank, A |
| reset_powerup, reset_from_running, period0_units | 0 lines | 0 | every corner | extracted bank, A |
| x_coupling: held x node into samp, rbus and the gate lines | <= 0.1 % | 0.085 % | | extracted bank, A |
| line_lag: far end after near end of a sampling line | <= 5 ps | 1.06 ps (1.03 to 1.06) | ff_hot | RC-extracted bank, A |
| bbm_gap_drawn: the gap on the drawn driver, flop and RC lines, both halves | 0 to 150 ps | 118.0 ps (47.5 to 118.0) | ss_cold | drawn cells and RC-extracted bank, A |
| seq_spread (reported): spread of the routed sampling outputs | none | 453 ps | slow | sky130_fd_sc_hd flow, A |

The retiming latch (design notes, section 17) replaced the dynamic flop after run A. Rows rerun
on it (single runs, `signoff sim`, run C): bbm_gap and bbm_gap_skewed 28.7 to 88.1 ps (schematic
cells, extracted bank; worst ff_hot), bbm_gap_drawn 41.7 to 119.7 ps (drawn cells, RC-extracted
banks; worst ss_cold), reset_powerup, reset_from_running and period0_units 0 lines and startup
0.480 to 0.627 V at tt, ss_cold and ff_hot. The other rows of run A were not rerun on it.

The worst image of the five-phase filter is -61.9 dBc (mismatch sample 3, code 011, run A),
against -74.8 to -83.7 dBc at the nominal corners. The worst single bank phase in the mismatch
samples reads 48.3 dB (code 111, sample 4, run A).

On the drawn bank the error in a grows with the code (-0.05, -0.66 and -1.14 % at tt for codes
000, 011 and 111, run A), and with it the null at code 111 sits 0.005 fs low; the null depth is
about 53 dB at every corner. Runs with reltol 1e-5 (signoff/reference/cavnul_reference.toml, run
C) read -0.671 % at code 011 and -1.142 % at code 111, so the error is the circuit's, not the
simulator's. The model bench's block runs hold 0.45 % of it at code
111; the rest appears only in the whole circuit and is not traced.

## 7. Typical curves

The curves below are drawn by analysis/plot_datasheet.py from the run folders of run A: the model
bench's runs at tt (extracted bank) and the impulse and supply runs. The whole-circuit curves come from the model
bench's one-pulse run at tt.

|H(f)| at every code, transistors (solid) and model (dashed), tt:

![Response at every code](response_codes.png)

Null frequency and attenuation at the designed null against code, model against transistors, tt.
The model takes a from the block runs, which do not hold the whole circuit's extra error in a, so
its null lies up to 0.0021 fs higher and its attenuation at the designed null is 60 to 96 dB
against the transistors' 52.7 to 53.9 dB (run A):

![Null and attenuation against code](null_code.png)

Attenuation at the designed null over the corners and the mismatch samples (run A):

![Attenuation over corners](atten_corners.png)

Supply rejection at 1 MHz and 10 MHz over the corners and the mismatch samples, both tones on the
supply at once (extracted bank, run A):

![Supply rejection](supply.png)

The drawn bank (8 x 8 common-centroid array with its ring of dummy cells), the driver and the
retiming latch:

![Drawn bank](bank_layout.png)

![Drawn driver](drv_layout.png) ![Drawn latch](rt_layout.png)

## 8. Real-number model

model/cavnul_model.sv is the filter's charge model. Its parameters at tt, from the model bench's
block runs on the extracted bank (run A), are given below with the nulls of the model and of the
whole circuit's one-pulse run.

| code | a | pole_pre | pole_post | gain | model null (fs) | circuit null (fs) |
|---|---|---|---|---|---|---|
| 000 | 1.0001 | 0.312 | 0.251 | 1.496 | 0.33335 | 0.33348 |
| 001 | 1.1235 | 0.303 | 0.250 | 1.496 | 0.34494 | 0.34480 |
| 010 | 1.2488 | 0.295 | 0.250 | 1.496 | 0.35733 | 0.35697 |
| 011 | 1.3718 | 0.287 | 0.250 | 1.497 | 0.37029 | 0.36961 |
| 100 | 1.4965 | 0.279 | 0.250 | 1.497 | 0.38455 | 0.38365 |
| 101 | 1.6181 | 0.272 | 0.250 | 1.497 | 0.40001 | 0.39889 |
| 110 | 1.7421 | 0.266 | 0.250 | 1.497 | 0.41828 | 0.41681 |
| 111 | 1.8641 | 0.259 | 0.250 | 1.498 | 0.44100 | 0.43887 |

## 9. Layout

The bank is drawn by layout/cavnul_bank.tcl: 62 eighth cells and 2 dummy cells in an 8 x 8 array,
every unit group of each half on a common centroid (the two u2_1 cells on the centre cells of one
diagonal, the dummies on the other), a ring of 36 dummy MIMs, vss shields between the x nodes and
the lines, sampling lines on metal 2 rows with metal 1 spines. Its area is 19 280 um2. The driver
(7.6 x 14.9 um) and the retiming latch (9.1 x 6.05 um) are drawn by layout/cavnul_drv.tcl and
layout/cavnul_rt.tcl. All three pass DRC (KLayout deck and Magic's rules) with zero errors and
match their schematics in LVS (run A, bank configuration).

## 10. Design review and open rows

The design review record (CAVNUL design review record, sections "First review", "Second review"
and "Review of the changed plan") gives each finding, its fix and the bench that covers it. No binding
row is open: the drivers' output stage (notes, section 15) and the followers (section 16) were
mended. signoff/pending holds only the missed stretch row atten_111_typical.

The stretch row atten_111_typical is missed (52.93 dB against 55 dB, run A). A whole sign-off run takes
far longer than the 45 minutes aimed at on this machine (README, section "CI time").
