# CAVNUL

CAVNUL is a hard IP block for the IF chain of an automotive sub-GHz receiver: a fully
differential, non-decimating charge-sampling FIR filter with the response
H(z) = 1 + a z^-1 + z^-2, where a = 1 + k/8 is set by a 3-bit code k. It runs at
fs = 50 MS/s in SKY130 from 1.62 to 1.98 V over -40 to 125 C, and its main figure is the depth
of its null, which the code moves from fs/3 to 0.443 fs onto a wandering interferer.

A PMOS-input folded-cascode transconductor with continuous-time common-mode feedback drives five
interleaved banks. Each bank samples, samples, samples, reads and resets; its three units of
weight 1, a and 1 take the transconductor's current in turn, so the current divides by
capacitance among three fresh units, and a read shares their charge onto the bus. Every unit is
built from eighth-weight switch-capacitor cells, each with its own sampling, read and reset
switch, so switch count, junctions and wiring scale with capacitance and every sampler has the
same RC. Disabled eighths of the weight-a unit never sample and carry no weight. Each sampling
line is retimed by its own flop on one pclk line, so every handover is made by one clock edge and
the drivers' break-before-make gap alone separates the outgoing and incoming units. The bank is
drawn in common centroid (layout/cavnul_bank.tcl) and simulated in the whole circuit from its
extraction.

```
            +--- cavnul_bias (iref 20 uA) --- vcm (CMFB reference), vrst (reset level), biases
            v
 inp/inn -> cavnul_gm ==samp_p/samp_n==> 5 x cavnul_bank ==rbus_p/rbus_n==> cavnul_sf -> outp/outn
            folded cascode, CT CMFB       31 eighth cells a half          PMOS followers, 0.5 pF
                                              ^ 8 lines a bank
 clk 200 MHz, rst_n, code[2:0] -> cavnul_seq (SystemVerilog) -> 30 sampling states -> 30 x cavnul_rt -> 30 x cavnul_drv
                                                               pclk, set, clear ---^ (one line each)
                                                               10 rd/rs lines, strobe -> 10 x cavnul_drv
```

## 1. Results

The table below gives every locked row of the specification. Whole-circuit values come from the
circuit with the drawn bank put back from its extraction (capacitance only) and every other block
as schematic transistors with junction areas and estimated wire loads, the sequencer co-simulated.
They come from the clean-clone CI run started on 2026-12-23 at 12:23 (`.ci/run`, which calls
`make test`), which ended in SIGNOFF FAIL for two reasons that the last commits address: the sine
bench's record was one period too short after the retimed start (sfdr gave no value; the record
was lengthened, rerun only at tt since), and the drawn bank's bbm_gap_drawn row is judged on the
drivers' and flops' schematics, which are not drawn (now in signoff/pending). Values are the worst
over the row's corners and samples in that run.

| row | limit | worst value | where | source |
|---|---|---|---|---|
| null_000: null frequency, code 000 | 0.3233 to 0.3433 fs | 0.33337 fs (0.33326 to 0.33337) | ff_hot | extracted bank |
| null_111: null frequency, code 111 | 0.4334 to 0.4534 fs | 0.43816 fs (0.43816 to 0.43937) | ff_hot | extracted bank |
| atten: attenuation at the designed null, codes 000, 011, 111 | >= 40 dB | 52.66 dB (52.66 to 54.16) | ff_hot, code 111 | extracted bank |
| atten_mismatch: the same, 8 fixed-seed samples | >= 34 dB | 51.36 dB (51.36 to 54.71) | tt, code 111, sample 5 | transistors, extracted bank |
| psrr: 20 mV, 1 MHz supply tone, input-referred | >= 40 dB | 55.6 dB (55.6 to 58.7) | ff_hot | extracted bank; its asymmetry is all that the nominal circuit sees |
| psrr_mismatch: the same, 8 samples | >= 40 dB | 50.9 dB (50.9 to 61.1) | tt, sample 5 | transistors, extracted bank |
| sfdr: fs/16 tone, 100 mVpp, code 000 | >= 44 dB | no value in the CI run (record too short) | | see the note below the table |
| power: analog blocks and drivers, bench current included | <= 9 mW | 1.37 mW | tt, code 111 | extracted bank |
| model_agreement | <= 0.005 fs | not measured | | the model is not built yet |
| hold_leakage: tap shift over 45 ns at 125 C | <= 0.2 % | 0.026 % (0.018 to 0.026) | ff_hot | extracted bank |
| bank_hold_leakage: the same, the bank alone | <= 0.2 % | 0.029 % (0.020 to 0.029) | ff_hot | RC-extracted bank |
| function_typical: null error at code 011 | <= 0.01 fs | 0.00102 fs | tt | extracted bank |
| function: null error at code 011, every corner | <= 0.01 fs | 0.00109 fs | ff_hot | extracted bank |
| cmfb_stability: CM loop phase margin, lightest load | >= 60 deg | 83.8 deg (83.8 to 84.1) | ss_cold | schematic |
| startup: sampling CM 100 ns after release | 0.45 to 0.65 V | 0.473 V (0.473 to 0.612) | ss_cold | extracted bank |
| bbm_gap: break-before-make gap | 0 to 150 ps | 36.2 ps (36.2 to 96.1) | ff_hot | extracted bank |
| seq_bench, seq_reset, seq_route, seq_setup, seq_hold | as locked | not measured | | the sequencer's bench, reset test and flow are not built yet |
| atten_111_typical (stretch) | >= 55 dB | 52.96 dB, missed | tt | extracted bank |
| psrr_10mhz (stretch) | >= 30 dB | 35.0 dB (35.0 to 60.6) | ff_hot | extracted bank |
| a_error (reported) | none | -1.29 to +0.04 % | ff_hot code 111 to ff_hot code 000 | extracted bank |
| gm_noise (reported), a .noise estimate | none | 30.2 to 42.9 nV/rtHz | ss_cold to ff_hot | schematic |
| bank_area (reported) | none | 19 280 um2 | | drawn bank |

SFDR was not measured in that run. The first whole circuit read 54.7 dB at worst (schematic, its
CI run); the sine bench with the lengthened record, rerun at tt only (`signoff sim`, extracted
bank), read 59.7 dB with a least switch overdrive of 0.38 V and a least headroom of 0.41 V.

On the drawn bank the error in a grows with the code (about -0.04, -0.68 and -1.13 % at tt for
codes 000, 011 and 111, against +0.014 % on the schematic), and with it the null sits 0.004 to
0.005 fs low at code 111. It limits the null depth to about 53 dB. The cause is not traced yet
(doc/notes.md, section 6).

The project's own rows were met in the same run: atten_worst_phase (worst single bank phase, at
least 40 dB) at 52.50 dB (ff_hot, code 111), read_settle (readout settled to 0.01 % in 10 ns) at
9.06 ns (ff_hot), strobe_lead at 5.0 ns, bbm_gap_skewed (the gap with the flops' D inputs moved by
+-1 ns) at 36.2 ps (ff_hot), and reset_powerup, reset_from_running and period0_units at 0. The drawn
bank's configuration passed DRC, LVS and extraction, and its rows x_coupling (0.085 %, at most
0.1 %), line_lag (1.07 ps, at most 5 ps) and bank_hold_leakage; bbm_gap_drawn read 36.3 to 95.4 ps
on the RC-extracted bank. The planted fault (a driver's stages swapped) was caught. At the
crossing ff, 1.98 V, 125 C with high R and C read_settle misses (10.62 ns); it is listed in
signoff/pending.

The worst image of the five-phase filter over the mismatch run is -61.0 dBc (tt, code 011,
sample 3), against -76.8 to -81.2 dBc at the nominal corners.

The figure below shows the mean of the five phase responses of the first whole circuit at tt
(schematic, first impulse method), with the designed nulls dotted; it has not been redrawn for
the drawn bank. The drawn bank is shown after it.

![Impulse response at tt](doc/response_tt.png)

![Drawn bank](doc/bank_layout.png)

## 2. Use

The two commands are:

| command | what it does |
|---|---|
| `make sim` | builds everything and runs the impulse bench at typical for codes 000, 011 and 111, each row at its own code; exits 0 when the runs meet their rows |
| `make test` | builds everything, runs the measurement tests, runs `signoff run` on every configuration in signoff/ (the whole circuit and the drawn bank, side by side) and prints signoff/pending |
| `make tone` | a direct tone at the designed null and a 1.25 MHz tone at typical for codes 000, 011 and 111, the check of the impulse bench's null (outside CI, output in build/tone.txt) |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges (outside CI, output in build/crossings/) |
| `make crossings-supply` | the supply bench's 8-sample mismatch run at ss_cold and ff_hot (outside CI) |

`make` alone netlists the xschem leaves into build/, joins the bank with its leaf, draws the bank
with Magic into build/layout/ and compiles the sequencer for co-simulation. CI runs `.ci/run`, which installs what the project uses and calls
`make test`.

## 3. Ports

The filter's own ports are listed below; the 30 sampling states, pclk, the flops' set and clear
lines and the 10 read and reset lines come from the sequencer.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.45 V |
| outp, outn | output | follower outputs into the next stage's 0.5 pF a side |
| iref | input | 20 uA bench current, into the pin |
| clk, rst_n, code[2:0] | input | sequencer: 200 MHz clock, active-low reset, filter code |
| strobe | output | sequencer: the output is valid at its falling edge |

Hold rst_n low for at least 1 us after vdd is up, so that vcm and vrst settle before the banks
start. In reset the retiming flops are set to the reset state (every s1 and rs on) through their
set and clear lines and pclk stays low; period 0 begins 32.5 ns after release, its state presented
10 ns before its first pclk edge, so it samples with its own units and outputs are valid from the
fifth read after release. A code change takes effect at the
next period edge, and the three outputs after it mix the two codes.

## 4. Tools

The project needs these tools, which the machine image provides:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/cavnul.toml`; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the sequencer in co-simulation |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3, Netgen 1.5, KLayout 0.30 | the drawn bank, its DRC, LVS and extraction (run by signoff) |
| sky130A under PDK_ROOT | nfet_01v8, pfet_01v8 and cap_mim_m3_1 models |
| Python 3 with NumPy and pytest | the measurements in analysis/ and their tests |

## 5. CI time

The times below come from the CI run named above, from each run's files in its run folder, with
the whole circuit's configuration on eight cores and the drawn bank's on two beside it (about ten
simulations on the 8 cores). The first whole circuit's CI run and the plan's budget are given for
comparison. Thirty retiming flops made every whole-circuit run about twice as long (impulse at tt,
code 011, alone: 3.0 to 3.5 minutes before them, 6.0 to 6.7 after), against the 24 % that the plan
expected, and no saving has yet paid for them.

| bench | runs | minutes a run | CPU-minutes | first circuit: minutes a run, CPU-minutes | plan: runs, minutes a run, CPU-minutes |
|---|---|---|---|---|---|
| impulse | 9 corner + 24 mismatch | 11.5 | 380 | 4.1, 135 | 33, 4, 132 |
| supply | 3 corner + 8 mismatch | 17.9 | 197 | 8.5, 94 | 11, 8, 88 |
| sine | 3 | 12.2 | 37 | 6.2, 19 | 3, 6, 18 |
| startup | 3 | 3.5 | 10 | 1.8, 5 | part of the small benches |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | 1.2 at most | 5 | 0.7 at most, 3 | about 30, 1, 40 |
| bank configuration: hold, drivers on RC lines, lines, coupling, DRC, LVS, fault | 12 | 10.7 (drivers), 7.5 (hold) | 55 | | DRC, LVS, extraction and one row |
| model | not built | | | | 8, 3, 24 |

The whole `.ci/run` took 83.9 minutes on 8 cores (about 685 CPU-minutes, 630 of them in the whole
circuit's benches), far over the 45 minutes allowed; the impulse bench's 24 mismatch runs and the
supply bench's eleven runs cost most. On a 2-core machine it would not finish within CI's limit.

## 6. Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: cavnul_gm, cavnul_sc8, cavnul_drv, cavnul_rt, cavnul_sf, cavnul_bias |
| layout/ | the bank's Magic Tcl script and its plot script |
| spice/ | cavnul_bank, cavnul_top and the co-simulated sequencer cavnul_seq_cosim |
| rtl/ | cavnul_seq and its co-simulation wrapper |
| benches/ | ngspice decks for the benches of signoff/cavnul.toml and signoff/bank.toml, and the bank's coupling and line-lag scripts |
| analysis/ | null finder, spectrum and tone fit, and the bench post scripts |
| tests/ | pytest tests of the measurements; tests/cases holds their own inputs, tests/faults the planted faults |
| signoff/ | the whole circuit's and the drawn bank's configurations, their locked limits, signoff/pending, and the crossings' configuration outside CI |
| doc/ | design notes, the design review record and plots |
