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
same RC. Disabled eighths of the weight-a unit never sample and carry no weight.

```
            +--- cavnul_bias (iref 20 uA) --- vcm (CMFB reference), vrst (reset level), biases
            v
 inp/inn -> cavnul_gm ==samp_p/samp_n==> 5 x cavnul_bank ==rbus_p/rbus_n==> cavnul_sf -> outp/outn
            folded cascode, CT CMFB       31 eighth cells a half          PMOS followers, 0.5 pF
                                              ^ 8 lines a bank
 clk 200 MHz, rst_n, code[2:0] -> cavnul_seq (SystemVerilog) -> 40 phases + strobe -> 40 x cavnul_drv
```

## 1. Results

The table below gives every locked row of the specification. Values come from the schematic
(all blocks as transistors with junction areas and estimated wire loads, the sequencer
co-simulated). No bank has been drawn yet, so the rows that the specification judges on the
extracted bank are held to the schematic until then, and the drawn bank stays on the pending
list. Every value is the worst over the row's corners and samples in one run,
`signoff run signoff/cavnul.toml` on a clean clone on 2026-12-23, the CI run of this circuit,
which ended SIGNOFF OPEN with only the rows of parts not built yet open.

| row | limit | worst value | where | source |
|---|---|---|---|---|
| null_000: null frequency, code 000 | 0.3233 to 0.3433 fs | 0.33351 fs (0.33343 to 0.33351) | ff_hot | schematic |
| null_111: null frequency, code 111 | 0.4334 to 0.4534 fs | 0.44594 fs (0.44459 to 0.44594) | ff_hot | schematic |
| atten: attenuation at the designed null, codes 000, 011, 111 | >= 40 dB | 49.7 dB (49.7 to 62.7) | ff_hot, code 000 | schematic |
| atten_mismatch: the same, 8 fixed-seed samples | >= 34 dB | 51.4 dB (51.4 to 63.7) | tt, code 000, sample 5 | schematic |
| psrr: 20 mV, 1 MHz supply tone, input-referred | >= 40 dB | 214.6 dB | ff_hot | schematic; the nominal circuit is symmetric, so only the mismatch row is a real figure |
| psrr_mismatch: the same, 8 samples | >= 40 dB | 56.1 dB (56.1 to 81.8) | tt, sample 5 | schematic |
| sfdr: fs/16 tone, 100 mVpp, code 000 | >= 44 dB | 54.7 dB (54.7 to 62.2) | ss_cold | schematic |
| power: analog blocks and drivers, bench current included | <= 9 mW | 1.14 mW | tt, code 111 | schematic |
| model_agreement | <= 0.005 fs | not measured | | the model is not built yet |
| hold_leakage: tap shift over 45 ns at 125 C | <= 0.2 % | 0.035 % | ff_hot | schematic |
| function_typical: null error at code 011 | <= 0.01 fs | 0.00011 fs | tt | schematic |
| function: null error at code 011, every corner | <= 0.01 fs | 0.00014 fs | ff_hot | schematic |
| cmfb_stability: CM loop phase margin, lightest load | >= 60 deg | 83.8 deg | ss_cold | schematic |
| startup: sampling CM 100 ns after release | 0.45 to 0.65 V | 0.474 V (0.474 to 0.609) | ss_cold | schematic |
| bbm_gap: break-before-make gap | 0 to 150 ps | 38.7 ps (38.7 to 91.1) | ff_hot | schematic |
| seq_bench, seq_reset, seq_route, seq_setup, seq_hold | as locked | not measured | | the sequencer's bench, reset test and flow are not built yet |
| atten_111_typical (stretch) | >= 55 dB | 60.0 dB | tt | schematic |
| psrr_10mhz (stretch) | >= 30 dB | 169.5 dB | ff_hot | schematic, symmetric as psrr |
| a_error (reported) | none | 0.043 to 0.57 % | ss_cold code 011 to ff_hot code 111 | schematic |
| gm_noise (reported), a .noise estimate | none | 30.2 to 42.9 nV/rtHz | ss_cold to ff_hot | schematic |
| bank_area (reported) | none | not measured | | the bank is not drawn yet |

The project adds three rows of its own for the second review of the plan; they were met in the
same run: atten_worst_phase (the worst single bank phase, at least 40 dB) at 48.1 dB (ff_hot,
code 000), read_settle (readout settled to 0.01 % within 10 ns) at 9.06 ns (ff_hot), and
strobe_lead (strobe falls one tick before the read ends) at 5.0 ns.

The plan's budgets that a bench prints are given below from the same run, at tt and at the
corner where they are tightest.

| budget | plan | tt | worst corner |
|---|---|---|---|
| least sampling-switch overdrive (sine, code 000) | about 0.1 V or more | 0.37 V | 0.19 V, ss_cold |
| top of the sampling node (sine) | <= 0.66 V | 0.60 V | 0.66 V, ff_hot (0.53 V at ss_cold) |
| least headroom, Vsd - Vdsat of input tail, CMFB tails, follower loads (sine) | >= 50 mV | 411 mV | 72 mV, ss_cold (input tail) |
| sampling-node common mode (impulse) | vcm, 0.45 to 0.65 V | 0.548 V | 0.475 V, ss_cold |
| vrst against vcm (impulse) | within 10 mV | 1.3 mV | 1.7 mV, ss_cold |
| vcm (impulse) | 0.55 V at 1.8 V, 0.50 V at 1.62 V, +-0.03 V | 0.540 V | 0.472 V, ss_cold |
| power (impulse, code 111) | about 2 mW aimed | 1.14 mW | |

The figure below shows the mean of the five phase responses of the same run at tt, with the
designed nulls dotted.

![Impulse response at tt](doc/response_tt.png)

## 2. Use

The two commands are:

| command | what it does |
|---|---|
| `make sim` | builds everything and runs the impulse bench at typical, code 011, printing its figures |
| `make test` | builds everything, runs the measurement tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make` alone netlists the xschem leaves into build/, joins the bank with its leaf and compiles the
sequencer for co-simulation. CI runs `.ci/run`, which installs what the project uses and calls
`make test`.

## 3. Ports

The filter's own ports are listed below; the 40 phase inputs come from the sequencer.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode 0.45 V |
| outp, outn | output | follower outputs into the next stage's 0.5 pF a side |
| iref | input | 20 uA bench current, into the pin |
| clk, rst_n, code[2:0] | input | sequencer: 200 MHz clock, active-low reset, filter code |
| strobe | output | sequencer: the output is valid at its falling edge |

Hold rst_n low for at least 1 us after vdd is up, so that vcm and vrst settle before the banks
start; outputs are valid from the fifth read after release. A code change takes effect at the
next period edge, and the three outputs after it mix the two codes.

## 4. Tools

The project needs these tools, which the machine image provides:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/cavnul.toml`; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the sequencer in co-simulation |
| xschem 3.4 | netlists of the leaf cells |
| sky130A under PDK_ROOT | nfet_01v8, pfet_01v8 and cap_mim_m3_1 models |
| Python 3 with NumPy and pytest | the measurements in analysis/ and their tests |

## 5. CI time

The times below are those of the CI run named above, taken from each run's log files, with
eight simulations sharing the 8 cores. The plan's budget is given for comparison.

| bench | runs | minutes a run | CPU-minutes | plan: runs, minutes a run, CPU-minutes |
|---|---|---|---|---|
| impulse | 9 corner + 24 mismatch | 4.1 | 135 | 33, 4, 132 |
| supply | 3 corner + 8 mismatch | 8.5 | 94 | 11, 8, 88 |
| sine | 3 | 6.2 | 19 | 3, 6, 18 |
| startup | 3 | 1.8 | 5 | part of the small benches |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | 0.7 at most | 3 | about 30, 1, 40 |
| model | not built | | | 8, 3, 24 |

The whole `.ci/run` took 33.5 minutes on 8 cores (254 CPU-minutes), and 38.0 minutes in a
second clean-clone run of the final sources, which gave the same figures. On a 2-core machine
the same run would take over two hours, past CI's limit.

## 6. Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: cavnul_gm, cavnul_sc8, cavnul_drv, cavnul_sf, cavnul_bias |
| spice/ | cavnul_bank, cavnul_top and the co-simulated sequencer cavnul_seq_cosim |
| rtl/ | cavnul_seq and its co-simulation wrapper |
| benches/ | ngspice decks, one for each bench of signoff/cavnul.toml |
| analysis/ | null finder, spectrum and tone fit, and the bench post scripts |
| tests/ | pytest tests of the measurements; tests/cases holds their own inputs |
| signoff/ | configuration, the locked limits and signoff/pending |
| doc/ | design notes, the design review record and plots |
