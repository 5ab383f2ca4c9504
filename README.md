# CAVNUL

CAVNUL is a hard IP block for the IF chain of an automotive sub-GHz receiver: a fully
differential, non-decimating charge-sampling FIR filter with the response
H(z) = 1 + a z^-1 + z^-2, where a = 1 + k/8 is set by a 3-bit code k. It runs at
fs = 50 MS/s in SKY130 from 1.62 to 1.98 V over -40 to 125 C, and its main figure is the depth
of its null, which the code moves from fs/3 to 0.443 fs onto a wandering interferer. The FIR is
followed by the first-order memories of samp and the read bus (pole_pre and pole_post of the
model, section 4), which move no null but lower the response away from DC.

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
| handover gap, schematic driver and latch | 29.7 to 94.4 ps (run D) | 0 to 150 ps |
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
of commit 0847eae (the same benches), took 66.2 minutes, over the 60 allowed (section 6). Run D,
the clean-clone CI run of commit 957f3af (2026-12-25, 10:05; the driver's output PMOS at 36 um,
the benches started from the sequencer's reset state), ended with both configurations SIGNOFF
OPEN on the rows of signoff/pending alone and all four faults caught; the two handover-gap lines
of the table are its figures, and its other figures were not compared with run A's here.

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
10 ns before its first pclk edge, so it samples with its own units. From the fifth read after
release every read comes from units that sampled after release; the memories of samp and the
read bus settle over the reads that follow. A code change takes effect at the next period edge,
and the three outputs after it mix the two codes.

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

The times below come from run D, the clean-clone CI run of commit 957f3af started on 2026-12-25
at 10:05 (`.ci/run` with an empty HOME, 8 cores: the whole circuit's configuration with 8 workers,
the drawn bank's with 2 beside it and the measurement tests beside both), read from the files of
each run folder (first to last file written). It took 86.7 minutes (5199 s) and exited 0,
with both configurations SIGNOFF OPEN on the rows of signoff/pending and all four faults caught.
The bank configuration's runs ended after 25.0 minutes, the whole circuit's benches after
84.0 and its three faults after 86.6. The machine's counters read 670 CPU-minutes busy
of the 693 that 8 cores give in that time. Run C, of commit 0847eae (2026-12-25, 04:40), took
66.2 minutes and 514 CPU-minutes; run B, of commit 378d07e (02:46, the same benches as run C),
73.5 minutes; the CI run of commit a3c0d21 (08:49), 75 minutes (below). The plan's figures
(CAVNUL architecture, section "Verification cost and CI budget") are those of the drawn-bank
circuit's CI before the three-code impulse bench, the pulsed latch and the one-record supply
bench: 84 to 98 minutes, about 685 CPU-minutes.

| bench | runs | minutes a run, run D | run-minutes, run D | run C | run B | plan, before |
|---|---|---|---|---|---|---|
| impulse, three codes in one 2645 ns record | 3 corner + 8 mismatch | 27.2 to 39.8 | 394.3 | 288.2 | 324.1 | 33 runs, 380 |
| supply, one record | 3 corner + 8 mismatch | 16.2 to 18.4 | 185.8 | 150.1 | 162.3 | 11 runs, 197 |
| sine, 32 outputs | 3 | 9.3 to 10.4 | 29.6 | 23.6 | 27.4 |  |
| model: block runs, Icarus, one-pulse whole circuit | 8 codes | 3.8 to 4.3 | 32.0 | 29.3 | 34.1 |  |
| blocks: the model bench's block runs alone | 1 | 0.8 | 0.8 | 0.7 | 0.7 |  |
| startup | 3 | 3.8 to 4.2 | 12.0 | 9.5 | 10.6 |  |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | 0.0 to 2.5 | 6.5 | 4.9 | 5.7 |  |
| seqbench, seqreset, seqflow | 3 | 0.0 to 2.3 | 2.3 | 1.8 | 1.9 |  |
| faults: driver stage (drivers bench, 3 corners), logic slip, unit-2 cell (blocks bench) | 5 | 0.0 to 2.5 | 5.0 | 4.3 | 3.9 |  |
| bank configuration: hold | 3 | 8.3 to 10.1 | 27.5 | 21.1 | 24.5 |  |
| bank configuration: drivers on the drawn driver, latch and RC lines | 3 | 4.9 to 5.9 | 16.3 | 19.9 | 22.3 |  |
| bank configuration: lines; coupling; the fault | 3; 3; 1 | 0.0 to 1.2 | 3.8 | 3.3 | 2.9 |  |
| measurement tests (pytest, beside the sign-off) | 1 | 10.8 | 10.8 | 9.3 | 9.3 | |
| total | | | 726.7 | 566.0 | 629.7 | 685 |

Run-minutes are each run's wall minutes; for the first 25.0 minutes 11 processes shared the 8
cores, and 8 after. The CPU-minutes, 670, are more than twice 240, so CI needs the 8-core
machine: on 2 cores the run could not finish within CI's 120 minutes. Run D is over the 60
minutes allowed (30 aimed at) by 26.7 minutes. What costs most is the impulse bench (54 % of run
D's run-minutes: eleven whole-circuit runs of 2645 ns), then the supply bench (26 %); the whole
circuit's 36 runs set the end.

Run D's whole-circuit runs took longer than run C's on nearly the same benches (the impulse runs up to 39.8
minutes against 29.0; the bank configuration's hold runs 8.3 to 10.1 against 6.1
to 8.2; the measurement tests 10.8 minutes against 9.3), as run B's had: the machine's speed under
CI's load moved by up to a third between runs, more than any lever below saves. Why was not traced.
A whole-circuit run spends almost all its time in its transient: with signoff's start-up file,
expanding the kit's transistor subcircuits takes about 5 s and the operating point 2.5 s; about
212 time points a period (an impulse run at tt), nearly all within 1 ns of the sequencer's four
clock ticks, each costing a device evaluation of all 1,900 transistors.

The savings kept, each measured on one run first: the three-code impulse run (26 % less than three
one-code runs at tt, doc/notes.md section 19), the pulsed static latch in place of the dynamic flop
(2 % of a run's time), the drivers bench's coarse-and-fine threshold sweeps and shorter record
(382 s against 696 s a run, section 17), reltol 3e-4, a 1 ns step limit, the sawtooth clock, the
simulators' heaps on huge pages, the sine bench's two-cycle record, KLU kept after `reset` and in
the lines bench, the block runs as their own bench for the model's fault, the impulse fit's
post-pole columns (section 13), the model bench's one-pulse record three periods shorter (19 %
of its whole-circuit run) and three fixed gmin steps in the bank's drivers bench at ss_cold (130
Newton iterations a sweep point against 175; the bank's drivers runs took 4.9 to 5.9 minutes in run D
against 3.1 to 12.6 in run C) (section 21). In the whole circuit's configuration the fixed gmin
steps fail and source stepping follows; with them there too, the CI run of commit a3c0d21 took 75
minutes, so that bench keeps dynamic gmin stepping. Refused, because each moved a figure or saved
nothing: a looser reltol (1e-3 saves 23 % and moved a by 0.05 to 0.13 %), device bypass, xtrtol
14, the supply bench's pulse and tones six periods earlier (psrr10 at tt 57.8 dB against 83.2
with the reset-state operating point: the circuit's own release transient is still in the fit),
its tones fitted over fewer outputs than one 1 MHz cycle, the impulse bench's first pulse two
periods earlier with three quiet periods after a code step (a moved by up to 0.033 %), a 2 ns
step limit (no saving), the sequencer's bridge edges at 300 ps (10 % slower), and the bank's hold
bench at a 20 ps step (the figure moved by 10 % at ss_cold; sections 13 and 21). No lever that
keeps every row's corners, samples and accuracy is left in the benches; the whole-circuit runs'
count is fixed by the rows, and their length by the impulse fit's unknowns, the supply tones'
settling and the circuit's release transient.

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
