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
2026-12-24 started at 07:21 (commit c7ced15, section 6), on the circuit with the drawn bank put
back from its extraction: the null lies within 0.005 fs of design at every corner (0.33325 to
0.33340 fs at code 000, 0.43855 to 0.43946 fs at code 111), the attenuation at the designed null
is 52.93 to 54.11 dB at the three corners and at least 51.35 dB over the mismatch samples, supply
rejection at 1 MHz is at least 51.1 dB, SFDR at least 56.7 dB, power is 1.51 mW at tt, the readout
settles in at most 7.21 ns, the handover gap lies within 38.7 to 102.5 ps (118.0 ps at most on the
drawn driver and flop with the RC-extracted lines), and the real-number model's null agrees with
the whole circuit's within 0.0021 fs at every code. Both configurations ended SIGNOFF PASS in
that run, every binding row met and all four faults caught. signoff/pending holds only the 55 dB
stretch row at code 111, which is missed (52.93 dB), and the run takes 114 minutes against the 45
allowed (section 6).

The figure below shows the mean of the five phase responses of the first whole circuit at tt
(schematic, first impulse method), with the designed nulls dotted; doc/datasheet.md has the
drawn bank's curves at every code.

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
block runs read the following, with the null of the whole circuit (CI run of 07:21, section 6).

| code | a (blocks) | unit 3 / unit 1 | pole_pre | pole_post | gain | model null (fs) | circuit null (fs) | difference (fs) |
|---|---|---|---|---|---|---|---|---|
| 000 | 1.0001 | 0.9995 | 0.312 | 0.251 | 1.496 | 0.33335 | 0.33348 | 0.00013 |
| 001 | 1.1235 | 0.9985 | 0.303 | 0.250 | 1.496 | 0.34494 | 0.34480 | 0.00014 |
| 010 | 1.2488 | 0.9984 | 0.295 | 0.250 | 1.496 | 0.35733 | 0.35697 | 0.00036 |
| 011 | 1.3718 | 0.9983 | 0.287 | 0.250 | 1.497 | 0.37029 | 0.36961 | 0.00068 |
| 100 | 1.4965 | 0.9983 | 0.279 | 0.250 | 1.497 | 0.38455 | 0.38365 | 0.00090 |
| 101 | 1.6181 | 0.9968 | 0.272 | 0.250 | 1.497 | 0.40001 | 0.39889 | 0.00112 |
| 110 | 1.7421 | 0.9966 | 0.266 | 0.250 | 1.497 | 0.41828 | 0.41681 | 0.00147 |
| 111 | 1.8641 | 0.9963 | 0.259 | 0.250 | 1.498 | 0.44100 | 0.43887 | 0.00212 |

The whole circuit's null lies below the model's at every code but 000: the a that its null
implies is up to 0.6 % below the block runs' charge ratio (0.45 % at code 011, 0.56 % at code
111). Of the drawn bank's error in a at code 111 (-1.14 % at tt) the block runs hold -0.58 %, and
the rest appears only in the whole
circuit; it is not traced (doc/notes.md, section 10). The one-pulse circuit run read the null at
code 011 within 2e-5 fs of the impulse bench.
The planted fault unit2_cell_dropped drops one s2_8 cell from each half of the bank in its SPICE
and its layout script; LVS still matches, and it is judged on the row model_blocks_a (the block
runs' error of a at code 011, tt, within 0.1 %), not on a whole-circuit impulse run. On the
redrawn bank the patched copy read a = 1.2488 there, -9.18 % against 11/8
(`signoff sim signoff/cavnul.toml model --corner tt --at code=3` on a patched copy, 2026-12-24
18:35), and the row missed as it should.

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

The times below come from the clean-clone CI run of commit c7ced15 started on 2026-12-24 at 07:21
(`.ci/run` with an empty HOME, 8 cores: the whole circuit's configuration with 8 workers and the
drawn bank's with 2 beside it, and the measurement tests beside both), read from each run's files
in its run folder. It took 114 minutes (6858 s) and ended SIGNOFF PASS for both configurations:
the bank configuration after 69 minutes, the whole circuit's runs after 105 minutes and its three
faults 9 minutes after them. The CI run of b2c7221 started at 01:20 on the same day (the former
trapezoid clock, a 64-output sine record, no huge pages) took 135 minutes and is given for
comparison.

| bench | runs | minutes a run, 07:21 run | run-minutes | 01:20 run: minutes a run (run-minutes) |
|---|---|---|---|---|
| impulse | 9 corner + 24 mismatch | 13.1 to 19.3 | 524 | 15.7 to 20.9 (581) |
| supply (both tones at once, 1705 ns) | 3 corner + 8 mismatch | 17.5 to 19.6 | 204 | 21.4 to 24.3 (252) |
| sine (32 outputs, 1025 ns) | 3 | 9.8 to 11.3 | 32 | 20.5 to 22.8 (64) |
| model (block runs, Icarus, one-pulse whole circuit) | 8 codes | 4.6 to 5.5 | 40 | 6 to 7 (about 54) |
| startup | 3 | 4.6 to 4.7 | 14 | 5.7 to 6.2 (18) |
| drivers, hold, cmfb, noise, sfcheck, seqcheck | 16 | under 2.9 | 11 | under 3.4 (13) |
| seqbench, seqreset, seqflow | 3 | seqflow 3.5, the others under 0.2 | 4 | seqflow stopped at once |
| faults: driver stage, logic slip, unit-2 cell (one impulse run) | 3 | 9.2 in all | 9 | 11 in all |
| bank configuration: drivers on the RC lines, hold, lines, coupling; DRC, LVS, extraction, fault | 12 | drivers 19.5 to 21.8, hold 14.6 to 16.2, lines 3.9 to 4.3 | 120 | drivers 19.3 to 20.1, hold 11.9 to 15.3 (116) |
| measurement tests (pytest, beside the sign-off) | 1 | 6.4 | 6 | 5.9 |

The run is two and a half times the 45 minutes allowed (30 aimed at). What costs is the whole
circuit itself: 1909 BSIM4 transistors with their body resistors (10342 equations), each with its
own copy of the kit's model card (the kit's subcircuits hold their models), about 3.7 Newton
iterations a time point and about 175 accepted time points a 20 ns period (300 ns impulse record
at tt), most of them within 1 ns of a clock tick. One impulse run at tt took 12.3 minutes with six
other runs beside it (`signoff sim`, this commit's benches); eight side by side take 1.48 times as
long each as one alone (a 150 ns record, doc/notes.md section 13), so this machine gives about 5.4
runs' worth of throughput on its 8 cores, which share one 8 MB cache. The rows fix 62 whole-circuit runs (codes, corners, 8 mismatch samples
for two rows, eight model codes), about 67 us of circuit time, and the impulse fit has 38
unknowns against its 45 outputs. The savings kept (doc/notes.md, section 13) are reltol 3e-4, a
1 ns step limit, a sawtooth clock read near the top of its rise, the simulators' heaps on huge
pages and the sine bench's two-cycle record; together with the earlier ones they hold a within
about 0.03 % of the reltol 1e-5 reference. Looser settings (reltol 1e-3, xtrtol 14, device
bypass) moved a by 0.05 to 0.13 % and were not kept. The candidates not yet tried are a joint
fit of the supply bench's pulse and tones (about 18 % of its record), a denser pulse train with
a fit of fewer unknowns in the impulse bench and an earlier release from reset in every
whole-circuit bench; coarser steps in the bank's hold and drivers benches moved their figures
and were not kept. 45 minutes stays open.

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
