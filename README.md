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
line is retimed by its own static latch, opened by one pulse after each pclk rise; its D input
drives only the gates of a clocked inverter, so the sequencer's port buffer does not reach the
handover (design notes, sections 17 and 22). Every handover is made by one clock edge and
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
commit e92e0f1 started on 2026-12-26 at 08:04 (run E of the datasheet, section 6 below), on the
whole circuit with the redrawn bank put back from its extraction (capacitance only) and every
other block from its schematic, and for the handover gap also on the drawn driver and latch.
Null frequencies and attenuations are the impulse fit's, referred to the input charge a period
(the direct tone, `make tone`, reads the null shallower: doc/notes.md section 20):

| figure | value, run E | limit |
|---|---|---|
| null at code 000, three corners | 0.33300 to 0.33310 fs | 0.3233 to 0.3433 fs |
| null at code 111, three corners | 0.44283 to 0.44306 fs | 0.4334 to 0.4534 fs |
| null error at code 011, three corners | 0.00028 to 0.00043 fs | at most 0.01 fs |
| attenuation at the designed null, tt, codes 000, 011, 111 | 68.65, 69.82, 74.45 dB | at least 40 dB |
| the same, worst of three codes, three corners | 68.33 (ff_hot) to 70.03 dB | at least 40 dB |
| the same, 8 mismatch samples at tt | 55.66 to 65.45 dB | at least 34 dB |
| worst single bank phase, three corners | 67.25 dB | at least 40 dB (project) |
| a at tt, codes 000, 011, 111 | -0.324, -0.237, -0.114 % | budget 0.1 %, missed |
| supply rejection at 1 MHz, corners / mismatch | 88.90 to 91.60 dB / 55.62 dB at least | at least 40 dB |
| supply rejection at 10 MHz, corners | 82.96 to 86.36 dB | at least 30 dB (stretch) |
| SFDR, fs/16, 100 mVpp | 57.14 dB at least (ss_cold) | at least 44 dB |
| power at tt | 1.557 mW | at most 9 mW |
| readout settling to 0.01 % | 7.21 ns at most | at most 10 ns |
| handover gap, schematic driver and latch, D and pclk through the port buffers | 59.8 to 128.9 ps | 0 to 150 ps |
| handover gap, drawn driver and latch, RC-extracted lines, the same sources | 51.5 to 90.3 ps | 0 to 150 ps |
| model against transistors, null, all eight codes at tt | 0.00001 to 0.00023 fs | at most 0.005 fs |

In run E both configurations ended SIGNOFF OPEN on the rows of signoff/pending alone: the whole
circuit's on the three rows of the drawn bank's budget for the null (a, the outer taps and tap
0), the drawn bank's on x_coupling (0.0727 % against 0.015 %) and on bbm_gap_drawn, met on the
pulse generator's schematic until cavnul_pg is drawn; x_coupling and the three budget rows have
three recorded attempts each (doc/attempts). All four planted faults were caught. signoff/pending also holds two
checks of the impulse bench against other measurements (three one-code runs and `make tone`,
doc/notes.md sections 19 and 20). Run E took 66.8 minutes, over the 60 allowed (section 6). The
earlier runs A to D of the datasheet and the design notes are of the circuit before the latch's
clocked-inverter input (design notes, section 22).

The figure below shows the mean of the five phase responses at tt for the three codes of one
three-code impulse run (run E, extracted bank), with the designed nulls dotted; doc/datasheet.md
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
block runs read the following, with the null of the whole circuit (run E, the clean-clone CI run of
commit e92e0f1 started 2026-12-26 08:04, section 6; extracted bank).

| code | a (blocks) | unit 3 / unit 1 | pole_pre | pole_post | gain | model null (fs) | circuit null (fs) | difference (fs) |
|---|---|---|---|---|---|---|---|---|
| 000 | 0.99998 | 0.9998 | 0.343 | 0.270 | 1.485 | 0.33333 | 0.33313 | 0.00020 |
| 001 | 1.12470 | 0.9997 | 0.334 | 0.270 | 1.486 | 0.34505 | 0.34482 | 0.00023 |
| 010 | 1.24945 | 0.9996 | 0.325 | 0.270 | 1.486 | 0.35739 | 0.35725 | 0.00014 |
| 011 | 1.37411 | 0.9996 | 0.317 | 0.270 | 1.486 | 0.37055 | 0.37043 | 0.00012 |
| 100 | 1.49900 | 0.9995 | 0.309 | 0.270 | 1.487 | 0.38485 | 0.38474 | 0.00011 |
| 101 | 1.62363 | 0.9995 | 0.302 | 0.270 | 1.487 | 0.40076 | 0.40077 | 0.00001 |
| 110 | 1.74851 | 0.9995 | 0.295 | 0.270 | 1.487 | 0.41933 | 0.41931 | 0.00002 |
| 111 | 1.87309 | 0.9995 | 0.288 | 0.270 | 1.487 | 0.44300 | 0.44302 | 0.00002 |

The block runs' a lies within 0.11 % of 1 + k/8 at every code (model_blocks_a reads -0.065 % at
code 011), and the model's null within 0.00023 fs of the whole circuit's. The whole circuit's
one-pulse run, from its null, reads a 0.22 % low at code 000, 0.14 % low at 011 and 0.10 % low
at 111: the held x nodes' coupling to samp (doc/notes.md section 18), which the block runs do not
hold, moves the whole circuit's a by a few tenths of a percent. The one-pulse run's null at code
011 (0.37043 fs) lies 0.00014 fs above the three-code impulse run's (0.37029 fs).
The planted fault unit2_cell_dropped drops one s2_8 cell from each half of the bank in its SPICE
and its layout script; LVS still matches, and it is judged on the row model_blocks_a (the block
runs' error of a at code 011, tt, within 0.1 %), not on a whole-circuit impulse run. That row
reads the `blocks` bench (benches/model.py --blocks): the model bench's block runs alone, without
the model and the one-pulse whole circuit, which are five sixths of the model bench's time. In
run E the patched copy read a 9.156 % low there, and the row missed as it should.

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

The times below come from run E, the clean-clone CI run of commit e92e0f1 started on 2026-12-26
at 08:04 (`.ci/run` with an empty HOME, 8 cores: the whole circuit's configuration with 8 workers,
the drawn bank's with 2 beside it and the measurement tests beside both), read from the files of
each run folder (first to last file written). It took 66.8 minutes (4008 s) and exited 0, with
both configurations SIGNOFF OPEN on the rows of signoff/pending and all four faults caught. The
bank configuration's runs ended after 11.4 minutes, the whole circuit's benches after 65.7 and
its three faults after 66.8. The machine's CPU counters were not read in this run. Run D, of
commit 957f3af (2026-12-25, 10:05), took 86.7 minutes and 670 CPU-minutes; run C, of commit
0847eae (04:40), 66.2 minutes and 514 CPU-minutes. The plan's figures (CAVNUL architecture,
section "Verification cost and CI budget") are those of the drawn-bank circuit's CI before the
three-code impulse bench, the pulsed latch and the one-record supply bench: 84 to 98 minutes,
about 685 CPU-minutes.

| bench | runs | minutes a run, run E | run-minutes, run E | run D | run C | plan, before |
|---|---|---|---|---|---|---|
| impulse, three codes in one 2645 ns record | 3 corner + 8 mismatch | 23.7 to 28.9 | 290.7 | 394.3 | 288.2 | 33 runs, 380 |
| supply, one record | 3 corner + 8 mismatch | 13.8 to 16.4 | 161.9 | 185.8 | 150.1 | 11 runs, 197 |
| sine, 32 outputs | 3 | 7.8 to 8.4 | 24.3 | 29.6 | 23.6 |  |
| model: block runs, Icarus, one-pulse whole circuit | 8 codes | 3.1 to 3.5 | 26.6 | 32.0 | 29.3 |  |
| blocks: the model bench's block runs alone | 1 | 0.6 | 0.6 | 0.8 | 0.7 |  |
| startup | 3 | 2.9 to 3.1 | 9.1 | 12.0 | 9.5 |  |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | 0.0 to 0.8 | 3.6 | 6.5 | 4.9 |  |
| seqbench, seqreset, seqflow | 3 | 0.0 to 1.6 | 1.6 | 2.3 | 1.8 |  |
| faults: driver stage (drivers bench, 3 corners), logic slip, unit-2 cell (blocks bench) | 5 | 0.0 to 0.6 | 2.2 | 5.0 | 4.3 |  |
| bank configuration: hold | 3 | 0.9 to 1.2 | 3.1 | 27.5 | 21.1 |  |
| bank configuration: drivers on the drawn driver, latch and RC lines | 3 | 2.8 to 5.8 | 13.7 | 16.3 | 19.9 |  |
| bank configuration: lines; coupling; the fault | 3; 3; 1 | 0.0 to 1.5 | 3.9 | 3.8 | 3.3 |  |
| measurement tests (pytest, beside the sign-off) | 1 | 8.5 | 8.5 | 10.8 | 9.3 | |
| total | | | 549.8 | 726.7 | 566.0 | 685 |

Run-minutes are each run's wall minutes; for the first 11.4 minutes 11 processes shared the 8
cores, and 8 after. The run-minutes, 549.8, are more than twice 240, so CI needs the 8-core
machine: on 2 cores the run could not finish within CI's 120 minutes. Run E is over the 60
minutes allowed (30 aimed at) by 6.8 minutes. What costs most is the impulse bench (53 % of run
E's run-minutes: eleven whole-circuit runs of 2645 ns), then the supply bench (29 %); the whole
circuit's 36 runs set the end.

Run E's whole-circuit runs took about as long as run C's and less than run D's: the machine's
speed under CI's load moved by up to a third between runs (run D's impulse runs up to 39.8
minutes, run C's up to 29.0, run E's up to 28.9), more than any lever below saves; why was not
traced. The levers that run E adds are the drivers bench's bisected thresholds and the bank's
hold bench's step limit (27.5 run-minutes in run D, 3.1 in run E). The retiming latch's clocked-inverter input, two devices more in each of the thirty
latches, costs about 2.5 % of a whole-circuit run (design notes, section 22); the drivers bench's
bisected thresholds and the hold bench's step limit pay for it.
A whole-circuit run spends almost all its time in its transient: with signoff's start-up file,
expanding the kit's transistor subcircuits takes about 5 s and the operating point 2.5 s; about
212 time points a period (an impulse run at tt), nearly all within 1 ns of the sequencer's four
clock ticks, each costing a device evaluation of all 1,900 transistors.

The savings kept, each measured on one run first: the three-code impulse run (26 % less than three
one-code runs at tt, doc/notes.md section 19), the pulsed static latch in place of the dynamic flop
(2 % of a run's time), the drivers bench's shorter record (section 17) and its thresholds bisected
from 14 operating points in place of 91 DC sweep points (158 against 313 run-seconds for the three
corners on the schematic cells, 546 against 705 on the drawn bank's; section 21), the bank's hold
bench with a 100 ps step limit in place of a 10 ps fixed step (a sixth of a run's time, the figure
as near a 5 ps reference; section 21), reltol 3e-4, a 1 ns step limit, the sawtooth clock, the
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
step limit (no saving) and the sequencer's bridge edges at 300 ps (10 % slower) (sections 13 and
21). No lever that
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
