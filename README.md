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
line is retimed by its own static latch, opened by one pulse after each pclk rise (design notes,
section 17), so every handover is made by one clock edge and
the drivers' break-before-make gap alone separates the outgoing and incoming units. The bank is
drawn in common centroid (layout/cavnul_bank.tcl) and simulated in the whole circuit from its
extraction. The line driver and the retiming latch are drawn too (layout/cavnul_drv.tcl,
layout/cavnul_rt.tcl); the drawn bank's configuration judges the handover gap on their
extraction, and the whole circuit keeps their schematics.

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

doc/datasheet.md holds the table of every row of the specification with its limit, worst value,
corner, source (model, schematic or extracted layout) and the run that made it, the typical
curves, the model's parameters and the open rows. In short, from the clean-clone CI run of
commit 1616e9c started on 2026-12-24 at 22:20 (run A of the datasheet, section 6 below), on the
whole circuit with the redrawn bank put back from its extraction (capacitance only) and every
other block from its schematic:

| figure | value, run A | limit |
|---|---|---|
| null at code 000, three corners | 0.33300 to 0.33311 fs | 0.3233 to 0.3433 fs |
| null at code 111, three corners | 0.44279 to 0.44301 fs | 0.4334 to 0.4534 fs |
| null error at code 011, three corners | 0.00026 to 0.00043 fs | at most 0.01 fs |
| attenuation at the designed null, tt, codes 000, 011, 111 | 69.20, 69.74, 75.14 dB | at least 40 dB |
| the same, worst of three codes, three corners | 68.39 (ff_hot) to 70.51 dB | at least 40 dB |
| the same, 8 mismatch samples at tt | 54.81 to 71.69 dB | at least 34 dB |
| worst single bank phase, three corners | 67.50 dB | at least 40 dB (project) |
| a at tt, codes 000, 011, 111 | -0.304, -0.240, -0.107 % | budget 0.1 %, missed |
| supply rejection at 1 MHz, corners / mismatch | 88.97 to 91.65 dB / 55.76 dB at least | at least 40 dB |
| supply rejection at 10 MHz, corners | 79.91 to 84.33 dB | at least 30 dB (stretch) |
| SFDR, fs/16, 100 mVpp | 57.31 dB at least (ss_cold) | at least 44 dB |
| power at tt | 1.531 mW | at most 9 mW |
| readout settling to 0.01 % | 7.21 ns at most | at most 10 ns |
| handover gap, schematic driver and latch | 42.5 to 129.7 ps | 0 to 150 ps |
| handover gap, drawn driver and latch, RC-extracted lines | 40.3 to 122.6 ps (run D) | 0 to 150 ps |
| model against transistors, null, all eight codes at tt | 0.00003 to 0.00085 fs | at most 0.005 fs |

In run A the whole circuit's configuration ended SIGNOFF OPEN: every row met but the three rows
of the drawn bank's budget for the null (a, the outer taps and tap 0), which stand in
signoff/pending with three recorded attempts (doc/attempts) and their figures; its three faults
were caught. The drawn bank's configuration ended SIGNOFF FAIL: besides its listed rows
x_coupling (0.0727 % against 0.015 %, three recorded attempts) and bbm_gap_drawn (cavnul_pg not
drawn), the item bbm_gap_drawn/schematic, the same gap of 155.63 ps on the pulse generator's
schematic, had no row of its own in signoff/pending. It has one now; its figure and fault (bank_map_slip,
caught by LVS) are as in run A. signoff/pending also holds two checks of the impulse bench against
other measurements (three one-code runs and `make tone`, doc/notes.md sections 19 and 20). Run A
took 66.2 minutes. Run B, the clean-clone CI run of commit 378d07e started on 2026-12-25 at 02:46,
read every figure of the table above the same, and both configurations ended SIGNOFF OPEN with
only the rows of signoff/pending failing and all four faults caught; it took 73.5 minutes. Run C,
of commit 0847eae (the same benches), took 66.2 minutes, over the 60 allowed (section 6).

The figure below shows the mean of the five phase responses at tt for the three codes of one
three-code impulse run (run A, extracted bank), with the designed nulls dotted; doc/datasheet.md
has every code's curve.

![Impulse response at tt](doc/response_tt.png)

![Drawn bank](doc/bank_layout.png)

## 2. Use

The two commands are:

| command | what it does |
|---|---|
| `make sim` | builds everything and runs the impulse bench once at typical: one transient that steps the code 000, 011, 111 and prints each code's figures; its first line gives the measured time of the run |
| `make test` | builds everything, runs the measurement tests, runs `signoff run` on every configuration in signoff/ (the whole circuit and the drawn bank, side by side) and prints signoff/pending |
| `make tone` | a direct tone at the designed null and a 1.25 MHz tone at typical for codes 000, 011 and 111, the check of the impulse bench's null (outside CI, output in build/tone.txt) |
| `make crossings` | each block's shortest bench at four crossings of the specification's ranges (outside CI, output in build/crossings/) |
| `make crossings-supply` | the supply bench's 8-sample mismatch run at ss_cold and ff_hot (outside CI) |
| `make seqbench` | the sequencer's self-checking bench with the model (output in build/seqbench/) |
| `make model-sweep PARAMS=FILE` | the model alone at every code from a params file: null, attenuation at the designed null and \|H(f)\| (outside CI, output in build/model/) |
| `make seqreset` | the sequencer's Icarus reset test, which counts unknown outputs (output in build/seqreset/) |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, timed at the slow and fast corners with a 5 % derate; prints violations, slacks and the sampling outputs' spread (output in build/flow/) |
| `make rtwindow` | the retiming latches' setup and hold at the sequencer's pclk pin, at ss_cold, tt and ff_hot, for flow/constraint.sdc (outside CI) |

`make` alone netlists the xschem leaves into build/, joins the bank with its leaf, draws the bank,
the driver and the latch with Magic into build/layout/ and compiles the sequencer for co-simulation. CI runs `.ci/run`, which installs what the project uses and calls
`make test`.

## 3. Ports

The filter's own ports are listed below; the 30 sampling states, pclk, the latches' set and clear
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
start. In reset the retiming latches are set to the reset state (every s1 and rs on) through their
set and clear lines and pclk stays low; period 0 begins 32.5 ns after release, its state presented
10 ns before its first pclk edge, so it samples with its own units and outputs are valid from the
fifth read after release. A code change takes effect at the
next period edge, and the three outputs after it mix the two codes.

## 4. Real-number model

model/cavnul_model.sv (module `cavnul_model`, Icarus, also Verilator) is a charge model driven by
the sequencer's raw lines (phase[39:0], pclk, flop_set, flop_clr_n, strobe) with a real input
vin and output vout, the output sample being vout at strobe's falling edge. It holds the thirty
retiming latches (each a pulse-clocked register at pclk's rise), so its units see the retimed sampling states. Between events the charge v dt / Ts
of a piecewise-constant input divides by capacitance among the units that are on (1, a, 1) and
samp's parasitic; a read shares a bank's charge onto the bus; rs ties a bank to vrst. For the
period means x[n] of the input and one code:

    u[n] = (1 - pole_pre) x[n] + pole_pre u[n-1]              samp memory
    f[n] = gain (u[n-3] + a u[n-2] + u[n-1]) / (2 + a)        read in period n
    y[n] = (1 - pole_post) f[n] + pole_post y[n-1]            read-bus memory

so gain is vout / vin for a DC input at every code. Its parameters come from a text file named
by `+params=FILE`, one `name value` pair a line, `#` starting a comment: a_0 .. a_7, pole_pre,
pole_post and gain; a missing plusarg, file or name, a name given twice or unknown, or a value
that is not a plain number stops the simulation with an error. tb/cavnul_model_tb.sv checks the
taps, both poles, the retiming and DC to 1e-12 (tests/test_model.py); tb/cavnul_seq_tb.sv is the
seqbench.

The `model` bench (benches/model.py) takes the parameters from block runs at the run's corner,
through the netlists that signoff gives it (extracted bank). benches/model_blocks.sp holds the
transconductor, its bias, five banks with a driver on every line, the follower and its load. One
period samples an input pulse into unit 1, unit 2 and unit 3 of three banks; a fourth bank then
samples with no input; the three units are read in the circuit's order, and a reset bank is read
last. a is the ratio of unit 2's read to unit 1's, pole_pre the fall of samp at the handover, and
pole_post what an empty read keeps of the bus. The deck runs twice, with pulses of opposite sign,
because the read lines put 2 to 4 mV of offset on the bus. The params file holds a of the run's
code and the design value at the other codes. The model then runs in Icarus on the impulse bench's
five pulses (benches/model_pulses.sv), and benches/model_circuit.sp applies one pulse to the whole
circuit. Both nulls are found as in the impulse bench (analysis/model_measures.py). At tt the
block runs read the following, with the null of the whole circuit (run A, the clean-clone CI run of
commit 1616e9c started 2026-12-24 22:20, section 6; extracted bank).

| code | a (blocks) | unit 3 / unit 1 | pole_pre | pole_post | gain | model null (fs) | circuit null (fs) | difference (fs) |
|---|---|---|---|---|---|---|---|---|
| 000 | 0.99997 | 0.9996 | 0.343 | 0.270 | 1.484 | 0.33333 | 0.33311 | 0.00022 |
| 001 | 1.12471 | 0.9996 | 0.334 | 0.270 | 1.485 | 0.34505 | 0.34488 | 0.00017 |
| 010 | 1.24964 | 0.9996 | 0.325 | 0.270 | 1.485 | 0.35741 | 0.35724 | 0.00017 |
| 011 | 1.37435 | 0.9995 | 0.317 | 0.270 | 1.485 | 0.37057 | 0.37040 | 0.00018 |
| 100 | 1.49927 | 0.9995 | 0.309 | 0.270 | 1.485 | 0.38489 | 0.38486 | 0.00003 |
| 101 | 1.62395 | 0.9995 | 0.302 | 0.270 | 1.486 | 0.40080 | 0.40091 | 0.00010 |
| 110 | 1.74889 | 0.9996 | 0.295 | 0.270 | 1.486 | 0.41939 | 0.41970 | 0.00031 |
| 111 | 1.87354 | 0.9996 | 0.288 | 0.270 | 1.486 | 0.44310 | 0.44395 | 0.00085 |

The block runs' a lies within 0.08 % of 1 + k/8 at every code (model_blocks_a reads -0.048 % at
code 011), and the model's null within 0.00085 fs of the whole circuit's. The whole circuit's
one-pulse run, from its null, reads a 0.24 % low at code 000, 0.17 % low at 011 and 0.12 % high
at 111: the held x nodes' coupling to samp (doc/notes.md section 18), which the block runs do not
hold, moves the whole circuit's a by a few tenths of a percent. The one-pulse run's null at code
011 (0.37040 fs) lies 0.00011 fs above the three-code impulse run's (0.37029 fs).
The planted fault unit2_cell_dropped drops one s2_8 cell from each half of the bank in its SPICE
and its layout script; LVS still matches, and it is judged on the row model_blocks_a (the block
runs' error of a at code 011, tt, within 0.1 %), not on a whole-circuit impulse run. That row
reads the `blocks` bench (benches/model.py --blocks): the model bench's block runs alone, without
the model and the one-pulse whole circuit, which are five sixths of the model bench's time. In
run A the patched copy read a 9.158 % low there, and the row missed as it should.

## 5. Tools

The project needs these tools, which the machine image provides:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: `signoff run signoff/cavnul.toml`; only its last line SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog 13 | the sequencer in co-simulation, the model, seqbench and seqreset |
| Yosys, OpenROAD and OpenROAD-flow-scripts (FLOW_HOME) with sky130_fd_sc_hd | the sequencer's flow (seqflow) |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3, Netgen 1.5, KLayout 0.30 | the drawn bank, driver and latch, their DRC, LVS and extraction (run by signoff) |
| sky130A under PDK_ROOT | nfet_01v8, pfet_01v8 and cap_mim_m3_1 models |
| Python 3 with NumPy and pytest | the measurements in analysis/ and their tests |
| matplotlib (PyPI), outside CI | the datasheet's curves (analysis/plot_datasheet.py) |

## 6. CI time

The times below come from run C, the clean-clone CI run of commit 0847eae started on 2026-12-25
at 04:40 (`.ci/run` with an empty HOME, 8 cores: the whole circuit's configuration with 8 workers,
the drawn bank's with 2 beside it and the measurement tests beside both), read from the files of
each run folder (first to last file written). It took 66.2 minutes (3971 s) and exited 0, with
both configurations SIGNOFF OPEN on the rows of signoff/pending and all four faults caught. The
bank configuration's runs ended after 26.0 minutes, the whole circuit's benches after 64.3 and its
three faults after 66.2. The machine's counters read 514 CPU-minutes busy of the 530 that 8 cores
give in that time. Run B, the CI run of commit 378d07e (the same benches and circuit; 2026-12-25,
02:46), took 73.5 minutes and 572 CPU-minutes; run A, of commit 1616e9c (2026-12-24, 22:20), took
66.2 minutes. The plan's figures (CAVNUL architecture, section "Verification cost and CI budget")
are those of the drawn-bank circuit's CI before the three-code impulse bench, the pulsed latch and
the one-record supply bench: 84 to 98 minutes, about 685 CPU-minutes.

| bench | runs | minutes a run, run C | run-minutes, run C | run B | run A | plan, before |
|---|---|---|---|---|---|---|
| impulse, three codes in one 2645 ns record | 3 corner + 8 mismatch | 21.6 to 29.0 | 288.2 | 324.1 | 272.5 | 33 runs, 380 |
| supply, one record | 3 corner + 8 mismatch | 13.1 to 14.5 | 150.1 | 162.3 | 147.6 | 11 runs, 197 |
| sine, 32 outputs | 3 | 7.4 to 8.4 | 23.6 | 27.4 | 25.6 | |
| model: block runs, Icarus, one-pulse whole circuit | 8 codes | 3.5 to 3.8 | 29.3 | 34.1 | 31.9 | |
| blocks: the model bench's block runs alone | 1 | 0.7 | 0.7 | 0.7 | | |
| startup | 3 | 3.0 to 3.2 | 9.5 | 10.6 | 9.2 | |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | drivers 0.5 to 2.1, hold 0.5 to 0.6, the others under 0.1 | 4.9 | 5.7 | 5.0 | |
| seqbench, seqreset, seqflow | 3 | seqflow 1.8, the others under 0.1 | 1.8 | 1.9 | 1.8 | |
| faults: driver stage (drivers bench, 3 corners), logic slip, unit-2 cell (blocks bench) | 5 | 0.6 to 1.9, under 0.1, 0.6 | 4.3 | 3.9 | 5.7 | |
| bank configuration: hold | 3 | 6.1 to 8.2 | 21.1 | 24.5 | 62.4 | |
| bank configuration: drivers on the drawn driver, latch and RC lines | 3 | 3.1 to 12.6 | 19.9 | 22.3 | 42.2 | |
| bank configuration: lines; coupling; DRC, LVS, extraction and the fault | 3; 3; 4 | 0.8 to 1.0; under 0.1; under 0.5 | 3.3 | 2.9 | 12.6 | |
| measurement tests (pytest, beside the sign-off) | 1 | 9.3 | 9.3 | 9.3 | 12.1 | |
| total | 78 | | 566.0 | 629.7 | 628.6 | 685 |

Run-minutes are each run's wall minutes; for the first 26 minutes 11 processes shared the 8
cores, and 8 after. The CPU-minutes, 514, are more than twice 240, so CI needs the 8-core
machine: on 2 cores the run could not finish within CI's 120 minutes. Run C is over the 60
minutes allowed (30 aimed at) by 6.2 minutes, run B by 13.5. What costs most is the impulse bench
(51 % of run C's run-minutes: eleven whole-circuit runs of 2645 ns), then the supply bench
(27 %); the whole circuit's 36 runs set the end of the run. A whole-circuit run spends almost all its time in its
transient: with signoff's start-up file, expanding the kit's transistor subcircuits takes about
5 s (ngspice's "Subckt and Param expansion time", 4.8 s in an operating-point run of the impulse
deck alone) and the operating point 2.5 s, while the impulse run at tt spent 1866 s on its 2645 ns
record in run B (0.7 s a simulated ns, ten other runs sharing the 8 cores).

In run B, against run A, the bank configuration's benches took 49.7 run-minutes instead of 117.2
and ended at 29.4 minutes instead of 63.5 (26.0 in run C): its drivers and hold benches had been running every transient
after `reset` on SPARSE (an option given in .control does not survive `reset`; it is now a
netlist option), and its lines bench had no KLU (5.4 times faster alone at tt; doc/notes.md
section 13). Every figure stayed as in run A but the hold row's least value (0.0286 % against
0.030 %) and the worst line lag (2.383 ps against 2.39 ps), far inside their limits. The unit-2
fault runs the block runs alone (0.6 minutes against 3.5), and the measurement tests took 9.3
minutes against 12.1 (the impulse fit now computes the post pole's columns once a post pole, with
identical figures; alone, its post script is a quarter to a third faster). Yet in run B the whole circuit's runs took 10
to 19 % longer than in run A (the first eight impulse runs 30.6 to 32.7 minutes against at most 27.3,
the last three 23.1 to 23.6 with no bank runs beside them, against 20.9 in a run of commit aae22c3
three hours earlier on the same machine), so the run ended later. After run B, two impulse runs
at tt (ngspice with signoff's start-up file) with one supply run beside them took 18.5 minutes each (18.3 in doc/notes.md section 19),
so the machine was as fast as before; run C, of the same benches an hour later, took 66.2 minutes.
Why the whole circuit's runs in run B took longer among CI's other runs was not traced (whether the bank's KLU runs, now packed into 29 minutes, slow the memory the
whole-circuit runs share was not measured).

The savings kept, each measured on one run first: the three-code impulse run (26 % less than three
one-code runs at tt, doc/notes.md section 19), the pulsed static latch in place of the dynamic flop
(2 % of a run's time), the drivers bench's coarse-and-fine threshold sweeps and shorter record
(382 s against 696 s a run, section 17), reltol 3e-4, a 1 ns step limit, the sawtooth clock, the
simulators' heaps on huge pages, the sine bench's two-cycle record, KLU kept after `reset` and in
the lines bench, the block runs as their own bench for the model's fault, and the impulse fit's
post-pole columns (section 13). Refused, because each moved a figure: a looser reltol (1e-3 saves
23 % and moved a by 0.05 to 0.13 %), device bypass, xtrtol 14, the supply bench's pulse and tones
six periods earlier (psrr10 at tt 58.06 dB against 80.71: the circuit has not settled from
start-up) and its tones fitted over fewer outputs than one 1 MHz cycle (the corners' psrr moved by
up to 5 dB). No lever that keeps every row's corners, samples and accuracy is left in the
benches; the whole-circuit runs' count is fixed by the rows, and their length by the impulse fit's
unknowns and the supply tones' settling.

## 7. Files

| folder | contents |
|---|---|
| xschem/ | leaf cells: cavnul_gm, cavnul_sc8, cavnul_drv, cavnul_rt, cavnul_sf, cavnul_bias |
| layout/ | the Magic Tcl scripts of the bank, the driver and the latch, the row procedures that the last two share, and the plot script |
| spice/ | cavnul_bank, cavnul_top and the co-simulated sequencer cavnul_seq_cosim |
| rtl/ | cavnul_seq and its co-simulation wrapper |
| model/ | the real-number model cavnul_model |
| tb/ | the model's known-answer bench, the sequencer's self-checking bench with its params file, the model sweep bench |
| benches/ | ngspice decks for the benches of signoff/cavnul.toml and signoff/bank.toml, the bank's coupling and line-lag scripts, and the model bench (model.py with its decks and its Icarus bench) |
| analysis/ | null finder, spectrum and tone fit, the bench post scripts, and the model bench's measurements |
| tests/ | pytest tests of the measurements; tests/cases holds their own inputs, tests/faults the planted faults |
| signoff/ | the whole circuit's and the drawn bank's configurations, their locked limits, signoff/pending, and the crossings' configuration outside CI |
| doc/ | design notes, the design review record and plots |
