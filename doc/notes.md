# CAVNUL design notes

Each design failure met while building the circuit, with its cause and its fix. Sections 1 to 4
come from the first whole circuit and its schematic simulations; sections 5 to 7 from the retimed
circuit, the drawn bank and the impulse measurement that followed; section 8 holds the crossings and section 9 the sequencer's reset test and flow; section 17 the retiming latch and section 18 the redrawn bank, section 19 the three-code impulse run, section 20 the crossings and the direct tone on the redrawn bank, section 21 the benches' operating point and the cost of the whole-circuit runs and section 22 the retiming latch fed by the sequencer's port buffers. Each figure names its source
and corner.

## 1. Transconductor and bias

| failure | cause | fix |
|---|---|---|
| vcm was 0.29 V at ss_cold and 0.79 V at ff_hot | the first divider, a triode PMOS over a triode NMOS, starved its PMOS when slow and cold | a diode PMOS over a diode NMOS, whose threshold shifts largely cancel, with a replica level shift and followers at equal current density |
| the input pair had no headroom at L >= 0.5 um | pfet_01v8's threshold is about 1.1 V at ss_cold, so the pair's source would sit above 1.62 V | input pair at L = 0.15 um |
| input tail in triode at ss_cold (-35 mV margin) | L = 1 um tail units have a Vdsat of 0.14 V | L = 0.5 um units at three times the width (Vdsat 0.07 V) |
| CMFB sense tails 8 mV inside triode at ss_cold | sense devices too narrow | W from 4 to 8 um |
| output common mode 19 mV below vcm at ss_cold | the tail current falls 14 % there and a 12 uA CMFB share had too little loop gain | a 24 uA share with 16 uA sense tails, fold sinks trimmed to 58 uA; now within 7 mV at all three corners |
| vrst output resistance 1.1 kohm at ff_hot | 60 uA follower | 80 uA follower |
| a scratch bench read vcm at 0.70 V | its hold sources were referred to the vcm node, so the transconductor's output current flowed into vcm | sources written as expressions that draw no current from vcm |
| anomalous gm of a pfet at L = 0.15 um with 2 um fingers; a BSIM parameter check failing at L = 2 um with 1 um fingers at -40 C | model bin edges | both finger widths avoided |
| `meas` refused after `.noise` | ngspice does not measure noise sweeps | a single-point noise sweep at 1 MHz |

## 2. Sampler, bank and drivers

| failure | cause | fix |
|---|---|---|
| a two-stage driver gave gaps of 124, 250 and 71 ps at tt, ss_cold and ff_hot, over the 150 ps limit at ss_cold | the 1 % switch-current point sits at 0.55 to 0.84 of vdd, so a slow rising edge alone makes a long gap | a four-stage chain with much faster edges |
| with its inner stages skewed hard toward the falling edge, the chain gave gaps of 118 to 311 ps | the added delay scales with the corner and roughly doubles at ss_cold | moderate skew in the first and third stages only: 39 to 91 ps |
| the drivers bench read an edge spread of 3.7 ps, and at ff, -40 C every DC sweep point needed gmin stepping | the incoming units' capacitor nodes floated, so the operating point was ill-defined | the four banks are reset at the start, as the sequencer does, and the replica sweep covers 0.7 V to vdd only |
| bench measurements failed between analyses | numbers computed in one ngspice analysis were not visible in the next, and the on current was read at a sweep end point that can be missed | values carried as `set` strings, on current taken from the last sweep point |
| a sampling switch of W = 2.5 um sat at the 0.4 ns RC limit at ss, -40 C, and two fingers were worse | narrow-width effect | one finger of W = 3 um: Ron 2.58 kohm, RC 0.32 ns |

## 3. Readout and sequencer

| failure | cause | fix |
|---|---|---|
| co-simulation hung after the initial transient solution | the Icarus bridge of d_cosim hangs on a port wider than 32 bits (33 hangs, 32 runs) | the wrapper's 41 outputs split into a 9-bit and a 32-bit port, in the same order |
| 2 ns from a bridge input to its output | adc_bridge delays and d_cosim's own delay default to 1 ns | 1 ps on both |
| bench arithmetic voided a run | ngspice's `.control` has no `min([a, b])` and cannot read netlist `.meas` results in `let` | all measures inside `.control`, the reset check counted in a loop |
| follower output pinned at vdd at ss_cold | pfet_01v8 at L = 0.35 to 1 um needs Vsg of 1.03 to 1.27 V at 40 uA, leaving the load in triode | follower at L = 0.15 um, W = 320 um, near weak inversion |
| readout did not settle in 10 ns at 40 uA | the follower's gate capacitance (about 0.23 pF) loads its output because the bus holds the gate still (tau about 1.3 ns), and output steps kick vbsf through the loads' gate-drain capacitance | 50 uA a side; the vbsf kick is common mode, so only the differential output settles in time |
| at 50 uA the differential readout settled in 10.8 ns at ff_hot, against the 10 ns that the strobe's falling edge leaves after a read begins (sfcheck bench) | follower gm too low for the bus and load at 125 C | 60 uA a side (loads W = 120 um): 8.2, 9.1 and 7.6 ns at tt, ff_hot and ss_cold, load headroom 57 mV at ss_cold; the follower now takes 0.21 mW at tt, over its 0.2 mW share of the plan's budget |

## 4. Whole circuit

| failure | cause | fix |
|---|---|---|
| the startup bench read a sampling common mode of 0.08 V, 100 ns after a release 150 ns after the supply ramp (tt) | the follower gate node vx of the vcm and vrst followers charges from a 2 uA source into 0.8 pF of filter plus the followers' gates, about 2.5 mV/ns, so vcm and vrst were still near zero | a first fix raised that source to 8 uA and took the same current back from the divider; cm_v became 0.545 V at tt, but the two mirrors' error current, four times larger, pulled vcm down to 0.43 V at ss_cold, so it was undone. Instead the vx filter MIM was cut from 0.8 pF to 0.1 pF, which leaves every DC level as it was, and the reset is held until 1 us after the supply starts (0.8 us after the ramp ends); cm_v is then 0.546 V at tt and 0.474 V at ss_cold, and that hold time is stated in the README |
| the first impulse analysis stopped at "period edges must increase" | at power-up all five unit-1 lines rise together into the reset state, which gave five equal edges | edges up to the last such cluster are dropped; a test covers it |
| a whole-circuit impulse run took 6.7 minutes | with any XSPICE bridge in the circuit ngspice cuts trtol from 7 to 1 for every device, so the time step was several times smaller than needed | the whole-circuit decks `set xtrtol=7`; the run takes 3.8 minutes and moved the null by 1e-5 fs and the attenuation by 0.1 dB |

## 5. Retiming flops

The flop of this section was replaced by a pulsed static latch (section 17).

| failure | cause | fix |
|---|---|---|
| the startup run timed out at 10 minutes and the impulse run took three times as long, with a 20-transistor static flop clocked through reset | pclk followed the 200 MHz clock through reset, and each static flop cost more than the bank cells it drives | rst_n sets the s1 flops and clears the rest through a set and a clear line, so pclk stays low until period 0; the flop became a 14-transistor dynamic master-slave without keepers |
| a slower clock in reset was tried first | under Icarus a divider held by an asynchronous reset stays fixed or unknown | the set and clear lines above |
| the drivers bench read a gap of 27 ps at ff_hot (schematic) | with a 0.55 um output NMOS the flop's q fell later than it rose, eating the drivers' gap | output NMOS 0.75 um against a 0.84 um PMOS, so q falls first: 43.8 ps at ff_hot |
| the new leaf netlisted with merged nets | xschem joins pins that sit on the same coordinates | every device on its own grid position |
| the drivers bench took 2 minutes | 2 ps steps over 8.5 ns | a 6.5 ns window with 10 ps steps; the gap moved by 0.3 ps |
| the CI run's sine bench gave no value ("fewer than 64 outputs from period 12 on") | period 0 now starts a period later after release, so the record ended one period short | the record lengthened by 60 ns; sfdr 59.7 dB at tt on the extracted bank (`signoff sim`), not yet rerun at the other corners |
| a whole-circuit run takes about twice as long (impulse at tt, code 011: 3.0-3.5 min before, 6.0-6.7 min after, schematic) | thirty flops add 420 devices and a third more time steps (12,830 to 17,201 iterations, 54k to 73k matrix entries over the first 300 ns) | not mended; the CI table in the README carries the cost |

The worst bank phase of the 8-sample mismatch run at tt, code 011, fell from 50.8-53.0 dB to
47.0-50.1 dB with the flops (schematic bank, the first impulse method), because each flop draws
its own mismatch and adds skew between the lines.

## 6. Drawn bank

| failure | cause | fix |
|---|---|---|
| devices drawn on top of each other | the kit's generators always draw at the cell origin | each device is its own cell, placed by its origin |
| LVS found 138 nets against 76 | erasing metal 3 for the x island also erased its via 2 | the plane and its holes are drawn before the vias |
| the vss label was not taken as a port | the label sat on subcell metal only | a metal 3 patch in the top cell carries it |
| old cells came back after edits | Magic's `load -force` reads stale .mag files | the Makefile builds the layout in an empty folder |
| x to samp coupling 0.16 % | full-width contacts faced each other across the switch gate | contacts cover 30 % with their own mcons; this adds an estimated 3 % of diffusion resistance to each switch, which the C-only extraction does not hold |
| gate lines coupled 0.03 fF into x | they passed over the drain diffusion | lines run above the switches with a vss shield first |
| 0.11 fF between stacked x nodes | the x stub of one cell faced the top plate of the cell below | a vss metal 4 bar along the top of each cell |
| LU.2 in DRC | padding gates more than 15 um from a tap | taps beside them |
| samp_p to samp_n, rbus_p to rbus_n and rbus to samp_n coupled about 75 fF side by side | the four buses ran in one channel | vss shields and vrst between them: about 14 fF |
| a_error 1.65 % at code 011 (extracted, tt, first impulse method) | unequal wire on the sampling lines (s2_1 88 fF, s1 168 fF) | s2_4, s2_2 and s2_1 also run a free slot of two more rows: 0.52 % |
| the locked hold row could not run on the bank alone | benches/hold.sp drives the lines through cavnul_drv | benches/hold_bank.sp drives the lines from the bench through its own ramps |
| the whole circuit on the extracted bank read 38.2 dB at code 011 and 36.6 dB at code 000 (tt), and the schematic with 200 fF lumped on each bus read the same | the drawn buses carry about 200 fF a bank against the 50 fF estimate, which raises the read-bus pole, and the first impulse method truncated that longer tail | not a circuit fault: the impulse measurement of section 7 reads 53.8 and 53.5 dB on the same circuit |

On the extracted bank the impulse bench reads an error in a that grows with the code (tt, `make
sim`: -0.04 % at 000, -0.68 % at 011, -1.13 % at 111, against about +0.014 % on the schematic),
which limits the null to 53 to 54 dB at tt. The extra unit-2 groups carry less weight than their
capacitance; the extra wire on their lines and the contact resistance above are the suspects, and
this has not been traced yet. Section 18 traces it to couplings and redraws the bank.

## 7. Impulse measurement

The first impulse method read its own floor (54.2 dB at tt, code 011, against about 110 dB from a
direct tone at the null): with pulses 7 periods apart each pulse's window held the previous
pulse's tail and truncated its own. The post script now fits the whole record in one model:
input charge, a pole before the FIR, the FIR of each bank phase (taps 0 to 3), a pole after it,
each pulse's share of charge that arrives a period late, and each phase's offset with a common
settling decay. It prints both poles, the fit residual and the depth at which the fitted response
equals its standard error (`atten_floor_db`).

| failure | cause | fix |
|---|---|---|
| a tail fit of two poles read complex poles, 0.17 +- 0.08j | about 2.7 % of each pulse's first-period charge reaches the units a period late | that share is fitted for each pulse |
| a fifth free tap and the charge shift described the same record, and the null moved 4 dB | the pulse collapses into one period | four taps, the shift bounded to +-0.25 |
| a second pole with no weight landed anywhere | the record does not hold it | a second pole is kept only where it halves the residual of a one-pole fit |
| Gauss-Newton from one guess read 62.6 dB for 77.6 dB | local minima | several starting pole pairs |
| fitting the period edges to a regular grid raised the residual eightfold | the simulated charge split follows the measured crossings | measured edges kept |
| mismatch samples still settled by 10-50 uV a cycle during the baseline | slow offsets after start-up | offsets fitted with a settling decay: residual 2e-4 to 2e-5 of the main tap |
| a tail recursion per phase was inexact with bank mismatch | the pole before the FIR and the FIR do not commute | the structural model above |
| an output zero fitted the nominal record five times better but read 5-7 dB off the tone in mismatch | it is no part of the circuit | rejected |
| the tone post's check of each period failed | crossings move +-25 ps on 0.5 ns steps | only the mean period is checked |
| ngspice's numparam has no `pi` | | a `twopi` parameter in benches/tone.sp |

The tone bench (`make tone`) drives a 100 mVpp tone at the designed null, then a 1.25 MHz tone,
and fits each output phase's complex amplitude with the five bank offsets and a slope. Both
methods were run through `signoff sim` on the schematic circuit before the flops and the drawn
bank went in, at the seeds 1 and 2 for the samples. Where both lie below 80 dB they agree within
1.1 dB. The tone's own floor is 81 to 88 dB (the null tone's third harmonic folds near 0.11 fs),
so at the nominal circuit it only shows that the null is deeper than about 85 dB, and the
impulse fit's 88 dB there is not confirmed by it.

| code | case | impulse atten_db (floor) | tone atten_db (floor) | first method | image, impulse / tone (dBc) | poles |
|---|---|---|---|---|---|---|
| 000 | tt | 88.7 (102) | 101.0 (88) | 51.8 | -92.1 / -78.5 | 0.132, 0.184 |
| 000 | tt, sample 1 | 68.9 (94) | 70.0 (88) | 51.8 | -71.7 / -73.1 | 0.129, 0.187 |
| 000 | tt, sample 2 | 73.8 (91) | 73.2 (88) | 52.9 | -70.7 / -71.4 | 0.122, 0.193 |
| 011 | tt | 88.7 (103) | 103.7 (83) | 54.2 | -91.8 / -75.0 | 0.132, 0.167 |
| 011 | tt, sample 1 | 69.1 (96) | 69.9 (83) | 53.9 | -70.8 / -73.4 | 0.130, 0.169 |
| 011 | tt, sample 2 | 76.2 (91) | 75.4 (81) | 55.3 | -70.9 / -69.6 | 0.122, 0.176 |
| 111 | tt | 88.1 (102) | 97.3 (83) | 60.0 | -91.2 / -75.3 | 0.131, 0.150 |
| 111 | tt, sample 1 | 71.3 (97) | 72.1 (83) | 62.0 | -72.3 / -72.5 | 0.130, 0.151 |
| 111 | tt, sample 2 | 82.0 (91) | 82.7 (83) | 61.1 | -74.2 / -69.3 | 0.116, 0.163 |
| 000 | ff_hot | 88.3 (104) | 103.7 (88) | 49.7 (CI) | -93.3 / -79.2 | 0.145, 0.197 |
| 111 | ss_cold | 84.9 (96) | 111.5 (83) | | -82.9 / -76.1 | 0.122, 0.139 |

Which pole lies before the FIR and which after cannot be told from the record (swapping them
changes the residual by 2 to 4 %), so they are printed as `pole_small` and `pole_large`. The larger
pole moves with the code (0.184, 0.167, 0.150), as a fixed parasitic against 24 + k eighths does.
On the extracted bank the poles are 0.21-0.24 and 0.29-0.32 (tt, `make sim`).

## 8. Crossings

The first whole circuit's shortest benches were run once outside CI at fast, hot and low supply
(ff, 1.62 V, 125 C), and its impulse bench at slow, cold and high supply (ss, 1.98 V, -40 C),
through `signoff sim` on the schematic. Every row held there.

| bench | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C |
|---|---|---|
| cmfb pm_deg | 84.4 | not run |
| drivers gap_ps | 53.8 | not run |
| hold tap_shift_pct | 0.029 | not run |
| sfcheck settle_ns | 9.09 | not run |
| startup cm_v | 0.475 V | not run |
| impulse, code 111: null_error_fs, atten_db (first method) | 0.0025, 57.5 dB | not run |
| impulse, code 000: null_error_fs, atten_db (first method) | not run | 0.00007, 54.5 dB |
| sine sfdr_db, min_headroom_v | 61.6 dB, 0.46 V | not run |

The retimed circuit on the extracted bank was then run at four crossings by `make crossings`
(signoff/crossings/cavnul_crossings.toml, output in build/crossings/): passives against
transistors (ss, 1.62 V, -40 C with low R and C; ff, 1.98 V, 125 C with high R and C), fast and
hot at low supply (ff, 1.62 V, 125 C, low R and C) and slow and cold at high supply (ss, 1.98 V,
-40 C, high R and C). The short benches ran at all four, the impulse bench at the first three for
codes 000, 011 and 111. One row missed, read_settle at ff, 1.98 V, 125 C with high R and C, by
0.62 ns; the follower was mended for it in section 16. The table gives the circuit as it was
then: the drivers' output stage (section 15) and the followers (section 16) have changed since,
and those sections give the crossings' drivers and sfcheck figures of the present circuit.

| bench, figure | ss, 1.62 V, -40 C, low RC | ff, 1.98 V, 125 C, high RC | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|
| cmfb pm_deg | 82.2 | 85.4 | 84.4 | 83.9 |
| noise vin_nv_rthz | 30.2 | 42.9 | 43.1 | 30.2 |
| startup cm_v | 0.475 V | 0.609 V | 0.478 V | 0.622 V |
| startup wrong lines: power-up, from running, period 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| drivers gap_ps, gap_skewed_ps | 96.1, 96.1 | 36.2, 36.2 | 45.3, 45.2 | 64.3, 64.3 |
| hold tap_shift_pct (125 C) | 0.026 | 0.018 | 0.023 | 0.022 |
| sfcheck settle_ns (limit 10) | 6.52 | **10.62, missed** | 9.09 | 7.54 |
| seqcheck strobe_to_rd_end_ns | 5 | 5 | 5 | 5 |
| impulse atten_db, codes 000 / 011 / 111 | 53.5 / 54.0 / 53.7 | 53.9 / 54.0 / 52.7 | 53.4 / 53.9 / 53.1 | not run |
| impulse null_error_fs, code 111 | 0.0048 | 0.0044 | 0.0051 | not run |
| impulse a_error_pct, codes 000 / 011 / 111 | -0.01 / -0.66 / -1.16 | -0.07 / -0.66 / -1.07 | 0.03 / -0.70 / -1.24 | not run |
| impulse power_mw, code 111 | 1.11 | 1.98 | 1.32 | not run |

The supply bench's 8-sample mismatch run was run at ss_cold and ff_hot by `make crossings-supply`
on the first whole circuit (schematic bank, no flops), because the corner psrr rows see only the
drawn bank's asymmetry. psrr_db was 48.4 to 83.1 dB at ss_cold (worst sample 8) and 58.7 to
79.5 dB at ff_hot, psrr10_db 46.3 to 80.0 dB and 53.1 to 81.6 dB; every row held. It has not
been rerun on the retimed circuit with the drawn bank.

vcm at ff, 1.62 V, 125 C was 0.466 V, 0.034 V below the plan's 0.50 V at 1.62 V and so 4 mV
outside its +-0.03 V budget, though inside the 0.45-0.65 V range; section 16 raised it.

## 9. Model and sequencer bench

| failure | cause | fix |
|---|---|---|
| the sequencer bench passed a sequencer whose period 0 was not presented before its first pclk edge, where the model's retimed lines should have shown every s1 on | in a zero-delay simulation the sequencer moves its lines and pclk on the same clock edge, and the model's flops read D after it had moved | the model's flops read D 1 ps late (`flop_d`), as a flop takes D from before its edge; the slip now fails on the retimed lines and the outputs |
| the model read no parameter under Verilator ("gives no a_0") | Verilator's `$sscanf` returns -1 when a line has fewer words than conversions | lines split into words by a task |
| under Icarus `pole_pre 0` was "not a name value pair" | Icarus reads the string literal "\r" as the letter r, so the word split at its r | white space tested by byte codes |
| the sequencer bench's outputs missed by about 1e-4 of their size in some runs | the bench rounded times to picoseconds by adding 0.5 before a cast that already rounds, so some input intervals moved by 1 ps | the cast alone |

Open: the timing table keeps rd high through tick 3, so rd falls on the next sampling edge, not a
tick from it as the plan says of rd, rs and strobe; rd's rise, rs and strobe keep a tick from it.
The bench checks rd's fall where the table puts it. It is left so, because rd's fall touches
none of the sampling units' nodes: the bank being read holds no unit that samples in that period,
its output was taken at strobe's fall 5 ns earlier, and the charge that its read switches inject
into the bus at that edge is the same every period, an offset that the bank-by-bank baseline
removes. A routed skew on rd therefore moves no null. Under Verilator 5.046 the model's bench passes,
but the sequencer bench reports thousands of failures (its edges read 0.5 ns early), not traced; it
runs under Icarus only.

## 10. Sequencer reset test and flow

The reset test (tb/cavnul_seq_reset_tb.sv) runs 33 sequencers side by side, each from unknown
flip-flops. The RTL resets asynchronously, so its outputs are known from the falling edge of
rst_n. Where rst_n is low from time zero and never falls, the first rising clk edge takes the
synchroniser into reset and the outputs are known from then on. The test checks from those
instants on, through reset and every cycle after release. The flow (flow/run.sh) times the
routed block in one OpenROAD session a corner, with parasitics extracted by the kit's max and min
rules, because pclk is a generated clock whose latency would mix corners in one session.

| failure | cause | fix |
|---|---|---|
| Icarus refused the test ("unpacked array parameters are not supported yet") | Icarus 13 has no constant unpacked arrays | the four rst_n offsets come from a function |
| detailed placement failed (DPL-0036) on a 50 x 50 um core | the 190 cells take about 2,400 um2 | the core is sized from 35 % utilization |
| every port buffer was a delay cell (clkdlybuf4s15_1, 0.66 ns at ss) | the flow's own choice of buffer for buffer_ports | one sky130_fd_sc_hd__buf_4 on every port |
| an output delay on pclk timed no path | pclk is the generated clock's own pin, so it is no data endpoint | pclk is timed only as the clock that captures the sampling outputs; its own edge is not bounded to its tick |
| the flops' window bench stopped at "Timestep too small" at its end time | 2 ps steps ending on 5.5 ns | 5 ps steps to 6 ns |
| in the CI run of 2026-12-24 (01:20) the flow stopped at "No rule to make target ... 2_1_floorplan.sdc", though it ran by hand | `make -j2 test` passes its job server to signoff's command, and the flow's make joined it and ran its steps out of order | flow/run.sh unsets MAKEFLAGS, MFLAGS and MAKELEVEL; under a `make -j2` it then ran to its figures (setup 0.467 ns, hold 0.064 ns), and failed as before without the change |

In the first full flow run (`signoff sim signoff/cavnul.toml seqflow`, routed and extracted) the
worst setup slack was 0.467 ns at the slow corner, on the decode into the phase registers, and
the worst hold slack 0.064 ns at the fast corner, a removal check of run_n, which drives about fifty
reset pins from one flop. The sampling outputs' own windows kept about 9.2 ns on each side. Their
arrival spread was 453 ps at the slow corner. The five s1 outputs come from set-type flops
(sky130_fd_sc_hd__dfstp), about 0.4 ns slower than the reset-type flops of the other 25, which lie
within 84 ps of each other. The retiming flops' 10 ns window absorbs this, so it is not mended.

## 11. Drawn driver and retiming flop

The flop drawn here was replaced by the latch of section 17 (9.1 x 6.05 um, five columns).

layout/cavnul_drv.tcl and layout/cavnul_rt.tcl draw the two cells with the kit's MOS generators
and straight wires (procedures shared in layout/cell_rows.tcl): one row of columns, NMOS below,
PMOS above in one n-well, the vss rail and substrate tap at the bottom, the n-well tap and the
vdd rail at the top, gates meeting in a channel between the rows. The transistors are those of
the schematics. The driver is 7.6 x 16.9 um (128.4 um2; 11.9 um high before section 15, 14.9 um
after its first attempt): four
inverter columns, 1 to 4 fingers, each stage's drains on one metal1 track that runs on to the
next gate. The flop is 10.1 x 5.6 um (59.5 um2): seven columns (clock inverters, master gate,
master inverter, slave gate, set and clear, output inverter); the channel holds three tracks
(NMOS-only gates, data path, PMOS-only gates) and ckb and ckp run on metal2 over the NMOS and
the PMOS.

`signoff run signoff/bank.toml --only drc,lvs,pex -j 2`: DRC clean in KLayout's deck and Magic's
rules, LVS matched (8 devices and 4 ports; 14 devices and 7 ports), 21.4 fF and 14.2 fF of wiring
(parasitics "c"). The drivers bench at tt on the extracted cells and the RC-extracted bank
(`signoff sim signoff/bank.toml drivers --corner tt`): gap_ps 66.07 ps, gap_skewed_ps 66.09 ps,
edge spread 46.8 ps and pclk to line 523 ps, against 57.7, 57.7, 52.2 and 421 ps with the
schematic cells; ss_cold and ff_hot were not rerun on the drawn cells.

| failure | cause | fix |
|---|---|---|
| Magic flagged n-well spacing (nwell.2a) and hvi.5 in slivers under the 2- and 4-finger PMOS | for two fingers or more the generator puts gate heads on alternate fingers at both ends even with topc 0 and botc 0, and its own n-well reaches 0.5 um below the diffusion round them, under the row's well | the row's well reaches 0.55 um below the PMOS; a poly plate over the channel covers the heads |
| port labels at the middle of the rails were moved from metal1 to the tap's mcon | the label point fell on a tap contact | labels placed off the contacts |

## 12. Model bench

The model bench (benches/model.py) was built at tt against the extracted bank, through `signoff
sim`. Its block runs and its one-pulse whole-circuit run met these failures.

| failure | cause | fix |
|---|---|---|
| a single block run read a = 1.283 at code 011, against 1.373 | each falling read line puts 2 to 4 mV of differential offset on the bus, where a read brings 8 to 11 mV | two runs with pulses of opposite sign; half their difference is the signal |
| the bus was still 2.5 mV off after a 10 ns clear before each read | the same offset, from the clearing bank's own read line | no clears: each read is taken less the read-bus memory of the value before it, and an empty read gives that memory |
| the one-pulse circuit fit moved by up to 0.004 fs with its window | the output offset settles from start-up by 0.6 to 0.75 a period, and not as one exponential in the first two outputs | fit from the third output after reset, with six outputs before the pulse and seven after it (2e-6 fs from a record seven periods longer at code 011) |
| reltol 1e-3 in the circuit run cut its CPU time by roughly a third but moved the null by +1.9e-4 fs at code 011 and +1.2e-3 fs at code 111 | numerical error | the project's reltol 1e-4 kept |
| the co-simulated sequencer was not found from a command bench (ngspice passed `$root/build/...` to Icarus) | signoff resolves $ROOT in deck benches only | model.py inlines the deck's includes and links the compiled sequencer into its run folder |

Open: the whole circuit's null lies 0.0002 to 0.0026 fs below the model's at codes 001 to 111
(tt), so the a that the circuit shows is 0.2 to 0.65 % below the block runs' ratio of unit 2's
read to unit 1's. At code 011 the block deck with the units read in the order 1, 2, 3 gave a =
1.3730, and 1.3728 and 1.3725 with the pulse moved across the opening and the closing edge; read in
the circuit's order 3, 2, 1 it gives 1.3718. So neither current at the handover nor the hold time
at a quiet samp explains the difference. The fit of the circuit's pulse puts unit 1 about 1.3 % below unit 3 and a tap of
-0.7 % in the pulse's own period, while the block runs give unit 3 within 0.15 % of unit 1. What
differs in the whole circuit (the flops, or samp and the bus moving while units hold) has not been
run apart.

## 13. Simulation cost and its reference

Every whole-circuit run spends most of its time at the tick edges: with a 400 ns impulse record
at tt (code 011, one ngspice each, run side by side), about 215 of the 250 time points of a
period lie within 1 ns of an edge, and device evaluation takes three quarters of the CPU time.
The attempts to cut it are listed below; CI keeps the analog clock (now a sawtooth read at the
top of its rise), no device bypass, xtrtol 7, reltol 3e-4, a 1 ns step limit and the
simulators' heaps on transparent huge pages.

| attempt | result | kept |
|---|---|---|
| the sequencer's clock from a digital d_osc source, no analog breakpoints | 21 % less time on the 400 ns record (5693 time points against 7202); a in the full impulse run at code 011 moved from -0.682 % to -0.646 %; at ss_cold, code 000, the run stopped at "time reversal in Icarus Shim VPI" (an analog step rejected after the co-simulated sequencer had moved on) | no, reverted |
| an analog sawtooth clock with a single fast edge | 7399 time points against 7202, slower | no |
| device bypass (.options bypass=1) | 7 % less time; a moved by 0.01 to 0.05 % | no |
| xtrtol 14 | a further 15 %; a at code 111 moved by 0.07 %, the image by 3 dB | no |
| supply bench with both tones at once, fitted together over one 1 MHz cycle | record 2305 to 1705 ns; at tt psrr 56.82 dB against 56.28 dB and psrr10 35.48 dB against 35.48 dB with the tones one after the other | yes |
| the measurement tests beside the sign-off | about 4 minutes of wall time | yes |
| ngspice's gear integration in place of trapezoids (300 ns impulse record, one ngspice alone) | 5107 time points against 4222, 18 % slower | no |
| 2 fF on each internal node of the thirty flops (diagnostic only) | 4328 time points against 4222, slower | no |
| the thirty flops replaced by wires (diagnostic only) | analysis 19 % shorter, time points 5 % fewer: the flops cost about their share of the devices, not a doubling | (diagnostic) |
| the clock's falling edge moved to just before its rising edge (the sequencer acts on rising edges) | 3888 time points against 4222 on the 300 ns record, 8 % fewer | yes |
| step limit 1 ns in place of 0.5 ns (.tran 1n) | 4091 against 4222, 3 % fewer | yes |
| reltol 1e-3 (full impulse run, code 011, tt) | 11321 time points against 17652; a -0.547 % against -0.671 % in the reference, atten 54.17 against 53.83 dB | no |
| reltol 3e-4 (full impulse run, code 011, tt) | 14014 time points, 21 % fewer; a -0.675 %, atten 53.83 dB, null 0.36963 fs against the reference's -0.671 %, 53.83 dB and 0.36964 fs | yes |
| reltol 3e-4 with the clock and step changes, code 111, tt | 12699 time points against 17657 (28 % fewer); a -1.153 %, atten 52.84 dB, null 0.43868 fs against the reference's -1.142 %, 52.91 dB and 0.43872 fs (CI's former settings: -1.128 %, 52.96 dB) | yes |
| the same with xtrtol 14 | code 011: 10889 time points, a -0.699 %, 53.76 dB; code 111: a -1.255 %, atten 52.22 dB, 0.11 % and 0.7 dB off the reference | no |
| supply and sine benches with reltol 3e-4 and the clock and step changes, tt | psrr 56.81 dB and psrr10 35.50 dB against 56.82 and 35.48 with CI's former settings; sfdr 60.04 dB against 59.7 | yes |
| device bypass again, on the circuit with the drawn driver and 90 uA followers (300 ns record; full runs at tt) | 17 % less time; a at codes 011 and 111 moved by 0.05 %, atten by -0.3 and -0.6 dB, worst phase by -0.6 dB, psrr by -0.9 dB, sfdr by +1 dB | no |
| the simulators' heaps on transparent huge pages (GLIBC_TUNABLES=glibc.malloc.hugetlb=1, set by the Makefile; 300 ns record) | records identical to the last byte; 180 s against 191 s with six runs side by side, 163 s against 235 s with nine | yes |
| the clock made inside the co-simulated Verilog (no analog clock) | 2152 accepted time points against 3014 and 9944 Newton iterations against 12756 on the 300 ns record; a at code 111 (full run) -1.115 % against -1.121 %; one "time reversal in Icarus Shim VPI" in the 300 ns record, as with d_osc above | no |
| a sawtooth clock (100 ps rise, 4.9 ns fall, two corners a tick) read by its bridge at 0.999 vdd, so the edge is seen at the rise's end | 2607 accepted time points against 3014, 11384 iterations against 12756 (11 % fewer); in a sine run one tick was missed (a 25 ns period), since the corner's time point is not always taken | no |
| the same sawtooth read at 0.9 vdd | at code 111 the same figures as at 0.999 vdd; full runs at tt against the CI run of 2026-12-24 01:20: code 011 a -0.663 % against -0.661 %, atten 53.84 against 53.86 dB; code 111 a -1.142 % against -1.121 %, atten 52.93 against 53.08 dB; sfdr 59.98 dB (32 outputs) against 60.08 dB (64); psrr 57.03 and psrr10 35.41 dB against 57.05 and 35.43 dB; model null_diff 0.00068 fs against 0.00067; startup cm_v 0.5572 V against 0.5572; seqcheck timing unchanged. The post scripts now refuse a record in which any period differs from 20 ns by more than 1 ns | yes |
| the sine bench's record 64 to 32 outputs (two cycles of fs/16), .tran 1665 to 1025 ns | from the CI run of 01:20, sfdr of the first 32 outputs 60.10, 56.70 and 65.02 dB at tt, ss_cold and ff_hot against 60.08, 56.69 and 64.98 dB from 64 | yes |
| the bank's hold bench (hold_bank.sp) with a 100 ps step limit in place of 10 ps, ff_hot | 1.35 min against 8.9 min alone; tap shift 0.0277 % against 0.0288 % | no |
| the same at 30 ps, ff_hot (`signoff sim signoff/bank.toml hold`, alone but for one other run) | 4.1 min; tap shift 0.0299 % against 0.0288 %: the figure moves by about 4 % either way with the step, so it holds about 0.001 % of noise at its 0.2 % limit | no |
| the bank's drivers bench with a 50 ps step limit on its transients (10 ps step kept), tt | 9.2 min alone against 19.5 to 21.8 in CI among others; gaps 92.2 and 67.6 ps against 79.1 and 58.0 ps: the gap needs the 10 ps limit | no |
| the supply bench's fit started sooner after the tones begin, to shorten its 1705 ns record (one run at tt, `signoff sim signoff/cavnul.toml supply --corner tt`, 12.1 minutes beside others, psrr 57.03 dB, psrr10 35.41 dB as before; the post script refitted on that record with the fit starting 0 to 7 periods after the tones) | psrr 49.8, 54.6, 55.9, 55.2, 56.5, 56.4, 56.8 and 57.0 dB for 0 to 7 periods: the tones' start-up transient has not died within 7 periods, so a shorter settling would read the rejection up to 2.5 dB low; psrr10 within 0.1 dB from 1 period on | no |
| KLU kept after `reset` in the drivers and hold benches (`.options klu` in the netlist; `option klu` in .control was forgotten when `reset` reloaded the circuit, so every transient after it ran on SPARSE 1.3, as the logs said); the bank configuration's drivers bench at tt: run.sp of `signoff sim signoff/bank.toml drivers --corner tt` (677 s) rerun by ngspice outside signoff with KLU, six other runs beside it (2026-12-25) | 178 s, every printed figure the same (gaps 94.891 and 68.79 ps); but that rerun lacked signoff's start-up file (one thread, ngbehavior=hsa), so the times are not alike. In CI the bank's drivers bench took 3.6 to 14.1 minutes a run (run B of the README, section 6) against 13.5 to 14.9 (run A): ss_cold gained nothing | yes |
| the same in the bank's hold bench (hold_bank.sp), ff_hot at 125 C, scratch copies rerun the same way (800 s from signoff with SPARSE after `reset`; scratch copies with 5, 10 and 20 ps steps on each solver) | the 10 ps scratch copy with KLU took 223 s and read 0.04565 % against 0.04455 % from signoff; 5 ps read 0.04513 % and 20 ps 0.04463 % on either solver. In CI (run B) the committed bench read 0.0445481 % at ff_hot, the former figure to its printed digits, and took 6.4 to 9.6 minutes a run against 18.0 to 22.4 in run A | yes |
| the same in the whole circuit's drivers and hold benches (`signoff sim signoff/cavnul.toml drivers` and `hold`, tt, ss_cold and ff_hot, before and after) | every printed figure the same | yes |
| KLU in the lines bench's deck (benches/line_lag.py wrote none), tt | 38 s against 204 s (5.4 times faster); every printed lag the same at tt; in the CI run of commit 378d07e the worst lag (ff_hot) reads 2.383 ps against 2.39 ps in run A | yes |
| the model bench's block runs as their own command bench (`blocks`, benches/model.py --blocks) for the row model_blocks_a and the unit-2 fault, which ran the whole bench with its one-pulse whole circuit | 0.70 CPU-minutes against 4.1 (block runs 0.64, whole circuit 3.48, `signoff sim` at tt, code 011); a_blocks_error_pct -0.047626 % in both | yes |
| the supply bench's pulse at period 12 and its tones from period 19, in place of 18 and 25 (record 1585 ns against 1705), tt: run.sp of the clean-clone CI run of commit aae22c3 edited and rerun by ngspice with signoff's start-up file (SPICE_USERINIT_DIR of that run) | psrr 89.60 dB against 89.83, but psrr10 58.06 dB against 80.71 and outp_psrr 20.33 dB against 10.92: the circuit has not settled from start-up by period 19 | no |
| the supply fit over fewer outputs than one cycle of the 1 MHz tone, refitted on the eleven records of the same CI run (settling 7 periods, fit 50, 40, 35, 30 and 25 outputs) | the worst sample's psrr 55.76, 55.75, 55.80, 55.60 and 54.64 dB; but the corners' figures, far above the limit, move by up to 5 dB (ff_hot 88.97 dB over 50 outputs, 84.08 over 30): the figure loses its truth where the tone is fitted over part of its cycle | no |
| the three-code impulse fit's post-pole filter and offset columns computed once for each post pole rather than for every residual (analysis/impulse_post.py) | figures identical to the last digit on a synthetic record and on the CI run's impulse record tt_sample_5; the post script 9.3 s against 12.5 s (synthetic) and 11.9 s against 17.9 s (tt_sample_5) | yes |
| (observation) the same bank hold deck at tt on two builds of the same sources: run B's clean clone and `signoff sim signoff/bank.toml hold --corner tt` in another checkout, after the drivers and hold decks' comments were reworded | 0.0359352 % against 0.0369104 % (read 24.5895 mV in both): the two RC extractions name and split the wires' pieces differently (cells.spice differs from its fourth line on), so the bank configuration's figures hold about 0.001 % of extraction noise besides the step's | (none) |

The clean-clone CI run of commit c7ced15 (2026-12-24, 07:21, huge pages, the sawtooth clock
and the 32-output sine record) took 114 minutes against 135 for b2c7221 at 01:20: impulse 524
run-minutes against 581 (10 % less), supply 204 against 252 (19 %), sine 32 against 64. The
huge-page test above promised more than CI gave: it ran beside runs without huge pages, and in CI,
with every run on them, the impulse runs gained about 10 % with the clock change together; which
share each change holds there was not measured.

`make reference` runs the impulse bench at codes 011 and 111 and the supply bench at tt with
reltol 1e-5 (signoff/reference/cavnul_reference.toml). Its impulse run at code 011 (29 minutes,
extracted bank) read a_error -0.671 %, atten 53.83 dB, null 0.36964 fs, image -78.8 dBc, against
-0.682 %, 53.82 dB, 0.36962 fs and -78.4 dBc with CI's reltol 1e-4. So CI's settings hold a to
about 0.01 %, and the extracted bank's error in a is the circuit's, not the simulator's. The
code 111 run of the reference (signoff sim, 2026-12-24) read a_error -1.142 %, atten 52.91 dB,
null 0.43872 fs and image -79.9 dBc. The supply run of the reference has not been made yet.

Each row above comes from `signoff sim` runs of the impulse, supply or sine bench at tt, several
side by side, on this project's 8-core machine; the 300 ns records are the impulse deck cut short
and run by ngspice alone with `rusage all`. One whole-circuit impulse run alone takes about 16
minutes there (0.8 s of CPU a simulated ns, 10 s of it reading the deck); eight side by side take
1.48 times as long each (a 150 ns record: 91 s alone, 115 to 150 s among eight), so the machine
gives about 5.4 runs' worth of throughput on its 8 cores. The whole-circuit runs of the sign-off
(33 impulse, 11 supply, 3 sine, 3 start-up, 8 model, 1 fault) simulate about 69 us of circuit
time. Neither the bench lengths nor the run counts can shrink: the rows fix codes, corners and
samples, and the impulse fit has 38 unknowns against its 45 outputs.

## 14. Handover gap of both halves

| failure | cause | fix |
|---|---|---|
| the drivers bench held only the lesser of the two halves' gaps to the 150 ps bound, so bbm_gap and bbm_gap_drawn could pass with the other half over it | the bench printed gap_ps as the minimum of the samp_p and samp_n gaps, a worst for the lower bound only | both halves are printed under gap_ps (and gap_skewed_ps), so signoff holds each to both bounds |

With both halves judged, `signoff sim signoff/cavnul.toml drivers --corner ss_cold` (schematic
driver and flop, extracted bank with C only) reads 139.9 ps on the samp_p half and 96.1 ps on the
samp_n half, within 0 to 150 ps. On the drawn driver and flop with the RC-extracted lines (the CI
run of 2026-12-23 started at 19:46, bank configuration) the samp_p half reads 151.8 ps at ss_cold,
1.8 ps over the bound, and 92.3 ps at tt; bbm_gap_drawn is listed in signoff/pending. The samp_p
half's switches see samp 0.1 V higher, so their 1 % threshold lies higher on the slow rising
edge at ss_cold.

## 15. Handover gap at the slow corner

On the drawn cells the samp_p half's gap was 151.8 ps at ss_cold. Its 1 % threshold lies at 0.84
of vdd there (1.357 V of 1.62 V) against 0.66 at ff_hot (1.308 V of 1.98 V), so the rising line
spent its slow tail below the threshold while the falling line crossed it at once; the output
stage's 20 um PMOS set that tail. A stronger pull-up shortens the gap most where the threshold
is highest, at ss_cold. A stronger pull-down lengthens it most at ff_hot, where the falling line
must cover more of its swing before the threshold, so the two together move the slow and fast
corners toward each other. The output stage went from 20 / 12 um to 28 / 16 um (P / N, four
fingers); the drawn cell grew from 11.9 to 14.9 um high for the wider fingers, its width kept.

The sizes were chosen on the schematic cells first, with the drivers deck and the driver's
widths as parameters, aligned D pass only (samp_p / samp_n half, ps):

| output stage P / N | ss_cold | ff_hot |
|---|---|---|
| 20 / 12 um (before) | 139.9 / 96.1 | 56.7 / 36.2 |
| 24 / 12 um | not run | 47.2 / 27.1 |
| 28 / 12 um | 93.1 / 54.3 | 40.4 / 20.5 |
| 28 / 16 um | 102.6 / 66.8 | 55.0 / 38.3 |

A stronger pull-up alone cut the fast corner toward 20 ps; the pull-down of 16 um restored it.

Attempts on the drawn cells (layout/cavnul_drv.tcl, RC-extracted bank; `signoff sim
signoff/bank.toml drivers --corner C`) and on the schematic cells (`signoff sim
signoff/cavnul.toml drivers --corner ss_cold,tt,ff_hot`), samp_p / samp_n half, aligned D, ps:

| attempt | change | drawn tt | drawn ss_cold | drawn ff_hot | schematic tt | schematic ss_cold | schematic ff_hot | kept |
|---|---|---|---|---|---|---|---|---|
| before | output stage 20 / 12 um | 92.3 / 66.1 | 151.8 / 110.3 | not run | not run (57.7 lesser half, section 11) | 139.9 / 96.1 | 56.7 / 36.2 | no |
| 1 | output stage 28 / 16 um | 79.1 / 58.0 | 118.0 / 83.7 | 63.8 / 47.5 | 70.5 / 48.5 | 102.4 / 66.6 | 55.6 / 38.9 | yes |
| before 2 | output stage 28 / 16 um, pulsed latch (section 17), redrawn bank with 0.4 um lines (section 18) | 94.89 / 68.79 | 155.63 / 112.56 | 70.62 / 51.72 | 82.93 / 56.54 | 129.65 / 86.59 | 61.78 / 42.48 | no |
| 2 | output stage 36 / 16 um | 76.75 / 53.54 | 122.64 / 84.53 | 57.66 / 40.32 | 63.15 / 39.53 | 94.43 / 56.65 | 47.60 / 29.73 | yes |

The "before" drawn figures are those of the CI run of 2026-12-23 started at 19:46; the
schematic ss_cold and ff_hot ones are a `signoff sim` run on the unchanged cells. The skewed D
pass (gap_skewed_ps) reads within 0.4 ps of the aligned one in every run of attempt 1. On the
schematic at ss_cold the edge spread fell from 91.6 to 64.9 ps and pclk to line from 655 to
623 ps; on the drawn cells at tt pclk to line fell from 523 to 510 ps.

The "before 2" figures are those of the clean-clone CI run of commit 0847eae (2026-12-25,
04:40). Attempt 2 was sized on scratch copies of that run's schematic drivers decks at ss_cold
and ff_hot (output PMOS 32 um: 110.2 / 70.1 and 54.0 / 35.5 ps; 36 um with the third stage's
PMOS from 8 to 10 um: 126.8 / 90.3 and 66.4 / 49.2 ps, the stronger third stage undoing the gain;
36 um alone: 94.4 / 56.6 and 47.6 / 29.7 ps), then drawn (the output PMOS fingers 7 to 9 um, the
cell 14.9 to 16.9 um high, 130.6 um2 as signoff measures it; `signoff run signoff/bank.toml
--only drc,lvs` passed) and run with `signoff sim signoff/bank.toml drivers --corner
ss_cold,tt,ff_hot` and `signoff sim signoff/cavnul.toml drivers --corner ss_cold,tt,ff_hot`
(2026-12-25). The drawn gap at ss_cold, 155.63 ps over the 150 ps bound, now reads 122.64 ps; the
skewed pass reads within 0.1 ps of the aligned one. At the four crossings (`signoff sim
signoff/crossings/cavnul_crossings.toml drivers --out build/crossings/drivers_36`, schematic
driver and latch) attempt 2 reads 94.4 / 56.6 ps (ss, 1.62 V, -40 C, low RC), 47.6 / 29.7 ps
(ff, 1.98 V, 125 C, high RC), 52.4 / 26.3 ps (ff, 1.62 V, 125 C) and 73.9 / 52.6 ps (ss, 1.98 V,
-40 C): the smallest gap, 26.3 ps, was 42.8 ps before (section 20).

At the four crossings (`signoff sim signoff/crossings/cavnul_crossings.toml drivers`, schematic
driver and flop) attempt 1 reads 102.4 / 66.6 ps (ss, 1.62 V, -40 C, low RC), 55.6 / 38.9 ps
(ff, 1.98 V, 125 C, high RC), 70.1 / 45.6 ps (ff, 1.62 V, 125 C) and 70.5 / 50.6 ps (ss,
1.98 V, -40 C); the skewed pass the same within 0.1 ps. The smallest, 38.8 ps, was 36.2 ps
before. DRC and LVS of the resized cell: `signoff run signoff/bank.toml --only drc,lvs` passed
(area 115.4 um2 as signoff measures it). The planted fault driver_stage_swapped still reads an
overlap with the new output stage: -43.5 / -61.4 ps at ff_hot in the parameterised sizing deck
(schematic cells, aligned D); its fault run in signoff was not made. bbm_gap_drawn is met and
has left signoff/pending. The line_lag bench reads 1.05 ps at tt with the new driver (`signoff
sim signoff/bank.toml lines --corner tt`; 1.07 ps before). The whole-circuit benches (impulse,
sine, supply and the others) were not rerun with it.

| failure | cause | fix |
|---|---|---|
| the first sizing runs read 7 ps below `signoff sim` on the same unchanged circuit (132.7 against 139.9 ps at ss_cold) | they ran ngspice without the sign-off's .spiceinit (ngbehavior=hsa and the other settings) | reruns with that .spiceinit, which matched to 0.01 ps; the first runs were discarded |

## 16. Readout settling at the fast crossing

read_settle missed at ff, 1.98 V, 125 C with high R and C (10.62 ns against 10 ns, section 8).
On that corner's sfcheck deck the read bus settles with the output, its error about 1/28 of the
output's at every instant, so the bus's charge sharing is not the cause; the differential output
settles as one pole of about 1.15 ns after the rising side's slew. The follower at L = 0.15 um
reads gm 0.70 mS and gds 0.13 mS at 60 uA there, gm/Id only 11.6 /V in weak inversion at 125 C,
into about 0.95 pF: the 0.5 pF load at its high corner, and the follower's own gate and junction
capacitance, which the bootstrap does not remove because the body sits on the output. Both the
slew and the pole scale with that capacitance over the current, and the high-C corner adds about
17 % to both.

| attempt | change | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | ff_hot_lowv | ss_cold_highv | headroom at ss_cold, ss_cold_lowrc | follower current a side (tt) | kept |
|---|---|---|---|---|---|---|---|---|---|---|---|
| before | loads W = 120 um (6 x the bias diode), followers W = 320 um | 8.22 | 7.64 | 9.06 | 6.52 | **10.62** | 9.09 | 7.54 | 56.8 mV, 56.8 mV | 59 uA | |
| 1 | loads W = 180 um (9 x the bias diode), followers W = 480 um: 1.5 x the current at the same current densities, so Vsg and the loads' Vdsat stay | 6.41 | 5.82 | 7.21 | 5.10 | 8.23 | 7.19 | 5.79 | 56.8 mV, 56.8 mV | 89 uA | yes |

settle_ns in ns; every figure from the sfcheck bench on the schematic follower (`signoff sim
signoff/cavnul.toml sfcheck --corner tt,ss_cold,ff_hot -j 2` and `signoff sim
signoff/crossings/cavnul_crossings.toml sfcheck --corner
ss_cold_lowrc,ff_hot_highrc,ff_hot_lowv,ss_cold_highv -j 2`), before and after the change. The
worst case now settles in 8.23 ns, 1.8 ns inside the strobe. The gain stays 0.84 to 0.92 and the
bench's headroom at ss_cold is unchanged because the densities are. The cost is power: the
followers take 0.320 mW at tt against 0.213 mW before (sfcheck power_mw), 0.12 mW over their
0.2 mW share of the plan's budget; the whole circuit's power row (1.37 mW at tt) has not been
rerun and should read about 0.11 mW more. The loads' gates on vbsf grew by half; their kick is
common mode and slows only the single-ended settling (settle_side_ns 16 to 24 ns), which no
row judges.

vcm sat low at 1.62 V: 0.471 V at ss_cold and 0.466 V at ff, 1.62 V, 125 C (0.50 V +- 0.03 V
planned), 0.540 V at tt (0.55 V planned), from a DC operating point of the bias block alone with
an ideal 20 uA iref. vcm is vcm0 plus the Vgs of the low-density replica M15 less the Vgs of the
follower M17, twelve times denser before the change; in weak inversion that difference grows with temperature, so
the fast, hot corner at low supply sat lowest. M15 went from W = 12 um to 9 um (nf = 3), which
raises vx, and so vcm and vrst alike, by 7 mV at ss_cold, 10 mV at tt and 15 mV at ff and 125 C
(more where hot, where it was needed). The cmfb bench then reads vcm_v 0.548, 0.478 and
0.611 V at tt, ss_cold and ff_hot, and 0.478, 0.611, 0.479 and 0.623 V at ss_cold_lowrc,
ff_hot_highrc, ff_hot_lowv and ss_cold_highv, with pm_deg 82.2 to 85.4; the startup bench at
ff, 1.62 V, 125 C reads vcm_v 0.480 V, vrst 0.482 V and cm_v 0.492 V (`signoff sim
signoff/crossings/cavnul_crossings.toml startup --corner ff_hot_lowv`), every row met. vcm is
now inside the plan's budget at every corner.

The sine bench at tt (`signoff sim signoff/cavnul.toml sine --corner tt`, extracted bank) reads
sfdr_db 59.72 dB and min_headroom_v 0.411 V (the input tail) after both changes, against
59.69 dB and 0.411 V on the commit before them; the raised vcm takes 8 mV from the CMFB sense
tails (0.421 V), 9 mV from the followers' loads (0.525 V) and 10 mV from the sampling switches'
overdrive (0.367 V). At ss_cold a DC operating point of the transconductor and bias (the cmfb
bench's circuit, scratch deck) puts the CMFB sense tails 140 mV above Vdsat against 147 mV
before; the input tail, at 67 mV the least, does not move. The startup bench reads cm_v 0.480 V
at ss_cold and 0.627 V at ff_hot (0.473 and 0.612 V before), inside 0.45 to 0.65 V.
The sine bench at ss_cold after the change (`signoff sim signoff/cavnul.toml sine --corner
ss_cold`) reads sfdr_db 56.48 dB and min_headroom_v 0.071 V (the input tail; CMFB sense tails
0.120 V, followers' loads 0.192 V, switch overdrive 0.186 V), all inside the plan's 50 mV; it was
not run on the commit before.

## 17. Pulsed retiming latch and the drivers bench's cost

Finding R7 of the design review asks for a retiming flop that is cheaper to simulate, with no
floating node. cavnul_rt was a dynamic master-slave flop of 14 transistors, its own two clock
inverters among them, whose nodes m and s floated between edges. It is now a static latch of 10
(xschem/cavnul_rt.sch): a transmission gate from d to x, the x inverter, a keeper of 2 um length
back onto x, a set PMOS and a clear NMOS on x, and the output inverter. One pulse generator
(xschem/cavnul_pg.sch, 16 transistors, in cavnul_top) opens all thirty gates for 0.6 to 1.1 ns
after each rise of pclk: ckb is its NAND's output and ck one inverter later. D settles 10 ns
before that edge and holds 10 ns after it, so a pulse of about a nanosecond retimes it as the
flop did, and between pulses the keeper holds x. In reset pclk is low and the two reset lines
keep their drivers: flop_clr_n drives set_n of the s1 latches and flop_set drives clr of the rest.
The thirty retiming cells and their clocking count 316 transistors against 420.

| failure | cause | fix |
|---|---|---|
| q rose 285 ps after q fell (scratch deck, tt, schematic cells, drivers on 150 fF), so the gap at the switches would grow by about that much | the gate's P (0.42 um) pulled x up against the keeper's N (1 um long), and ckb came one stage after ck, so the P opened last | the NAND drives the ckb line itself, ck one stage later; gate P 1 um, keeper 2 um long, x inverter P 1 um |
| on the drawn cells the drivers bench on the RC-extracted banks read 141.0 ps at ss_cold (limit 150 ps; 118.0 ps with the flop) | the output inverter's 0.64 um P gave q a slow rise, and the first driver stage switched late on it; the 50 % points of q hid it (scratch deck with both extracted cells: gate-line rise-minus-fall 76.0 ps against 52.5 ps for the flop) | output P 0.74 um (N 1.2 um): 53.3, 46.7 and 45.6 ps at ss, tt and ff against 52.5, 50.2 and 52.4 ps for the flop; the bank's bench then reads 119.7 ps at ss_cold |

Rows rerun on the latch (`signoff sim`, one run each, this project's machine):

| bench | tt | ss_cold | ff_hot | flop (before) |
|---|---|---|---|---|
| drivers, cavnul.toml (schematic cells, C-extracted bank): gap_ps, gap_skewed_ps | 37.8 to 60.8 ps | 52.2 to 88.1 ps | 28.7 to 46.0 ps | 38.8 to 102.5 ps (datasheet, run A) |
| drivers, bank.toml (drawn cells, RC-extracted banks): gap_ps, gap_skewed_ps | 54.9 to 76.4 ps | 85.6 to 119.7 ps | 41.7 to 58.3 ps | 47.5 to 118.0 ps (run A); 58.0 to 79.1 ps at tt here |
| startup, cavnul.toml (C-extracted bank): reset_powerup, reset_from_running, period0_units; cm_v | 0, 0, 0; 0.5572 V | 0, 0, 0; 0.4796 V | 0, 0, 0; 0.6269 V | 0, 0, 0; 0.5572 V at tt here |
| rtwindow: setup_ps, hold_ps | -265.6, 991.2 ps | -392.6, 1262.7 ps | -205.1, 814.5 ps | -231, 271 ps at tt |

The window moved by the pulse's width: D may now leave 0.8 to 1.3 ns after the pclk pin's edge
rather than 0.2 to 0.4 ns; flow/constraint.sdc takes -0.16 ns setup and 1.31 ns hold, against
the 10 ns that the sequencer gives; the flow with it (`signoff sim signoff/cavnul.toml seqflow`)
reads seq_setup 0.467 ns and seq_hold 0.064 ns, as in run A. The drawn latch is 9.1 x 6.05 um (LVS 10 devices and 8
ports, DRC clean: `signoff run signoff/bank.toml --only drc,lvs`).

The saving, measured on one whole-circuit run: the impulse deck of a `signoff sim` run at tt,
code 011, cut to 400 ns, run by ngspice with `rusage all`, old and new circuit side by side, one
thread each:

| | flop | latch |
|---|---|---|
| set-up (netlist loading, expansion, parsing) | 6.7 s | 6.1 s |
| analysis | 168.7 s | 166.0 s |
| total | 173.7 s | 170.6 s |
| circuit equations | 10342 | 9696 |
| time points, Newton iterations | 4417, 15990 | 4563, 16416 |

The startup deck at tt (1150 ns, run apart, not side by side) read 197.6 s (set-up 8.4 s, analysis
191.5 s) before and 194.9 s (6.1 s, 190.3 s) after. So the latch saves about 2 % of a run, not
the quarter that its share of the devices promised: it removes 104 of about 1,900 transistors
(6 % of the equations), but the pulse's return edge on the two heavily loaded lines adds about 3 %
of time points and Newton iterations. Here the set-up is 6 to 8 s, not the 45 to 84 s of the
architecture's measurement. What costs a run is its device evaluations at every time point near
the tick edges, which fewer transistors cut only in proportion.

The drivers bench on the RC-extracted banks (`signoff sim signoff/bank.toml drivers --corner
tt`, 11.7 minutes beside one to three other runs of this work and those of others) spent 7.6 s reading the deck and finding the
operating point, 232.6 s in the 221-point threshold sweep (every point solves the whole circuit
of four extracted banks) and 230 s and 225 s in the two transients (688 time points each, the
10 ps step limit setting nearly all of them). Its thresholds now come from a 25 mV sweep that
ends at the supply (the on currents, and a bracket of each crossing) and a 2.5 mV sweep 25 mV
either side of each crossing (91 points), and its record is 5.4 ns instead of 6.5: set and clear
load the old state at the start, in place of a first pclk edge, whose pulse would now reach the
skewed D. Both skews and every measured handover stay. On the schematic configuration the gap
read 48.018 and 70.375 ps against 48.000 and 70.369 ps with the former deck (same latch, tt), and
both thresholds agreed to the printed digit. The same instrumented run of the new bench with the latch on the
banks (tt, beside others' runs) took 382.1 s against 695.6 s, both changes together: 4.3 s to the operating
point, 43.6 s in the three sweeps and 166.7 s and 167.6 s in the transients (572 time points
each); gap_ps 54.914 and 76.298 ps. The bank's bench now takes 5.6 to 8.1 minutes
here beside two to four other runs (tt, ss_cold, ff_hot), the schematic configuration's 0.7 to
2.3, the startup bench 2.6 to 3.1 and rtwindow 0.8 to 1.0; the configurations' minutes (25, 8,
12 and 4) are set from these with CI's factor of about 1.8 and a margin of 1.7 to 2.

## 18. Drawn bank without couplings

The error in a of section 6 was traced on the extracted circuit at tt, code 011 (each run folder
copied, chosen coupling capacitors of the extracted bank moved to ground with each net keeping its
total, ngspice rerun): the first drawn bank read 52.5 dB from a direct tone at the null against
about 89 dB on the schematic, with tap 0 at -0.58 % of the main tap, unit 1 1.69 % heavier than
unit 3 and a 1.13 % low. Every coupling capacitor moved to ground gave 88.8 dB. The four samp-rbus
capacitors of each bank (samp_n-rbus_p 12.2 fF, where the four spines ran side by side, and 2.2
to 2.7 fF a pair where rbus stubs crossed the samp lines) alone gave 60.5 dB: a read step on rbus
reaches the integrating samp node and samp's ramp reaches the bus being read. The 28 couplings
between line pairs (the sampling lines side by side, 20 to 27 fF a pair) moved a from -1.13 to
-0.75 %. What was left came from the held x nodes' couplings to samp and rbus. The p and n buses
also had different neighbours (samp_n and rbus_p beside vrst, samp_p and rbus_n beside shields),
5.0 % apart in total capacitance.

benches/coupling.py now prints the largest samp-rbus coupling, each sampling line's total
extracted capacitance and their spread, and the p/n balance of samp and rbus, with rows in
signoff/bank.toml. On the first drawn bank's extraction (`python3 benches/coupling.py` on the
rc netlist of `signoff extract signoff/bank.toml cavnul_bank` at commit 4ec7bd9) it reads:

| figure | row | first drawn bank | redrawn bank |
|---|---|---|---|
| samp_rbus_ff (worst pair) | at most 1 fF | 12.20 (samp_n-rbus_p) | 0.047 (samp_n-rbus_n) |
| line_spread_ff | at most 5 fF | 34.57 (s2_1 138.1, s2_8 172.7) | 2.96 (s2_1 166.5, s2_8 169.5) |
| pn_balance_pct | at most 1 % | 5.00 (rbus; samp 3.97) | 0.32 |
| x_coupling_pct | at most 0.015 % | 0.085 (samp; rbus 0.051) | 0.073 (samp; rbus 0.040), missed |

The redrawn bank (layout/cavnul_bank.tcl), DRC, LVS and extraction clean (`signoff run
signoff/bank.toml --only drc,lvs,pex`; area 23,448 um2 as signoff measures it):

- samp runs below the switch strip and rbus above it, so no stub of one bus passes under the
  other; samp's stubs go down, from the cell's left edge. Each bus line lies between metal2 vss
  shields, and rbus has its spines on the left and samp on the right, each spine between vss
  strips under a vss plane on metal3.
- p and n swap tracks from row to row (15 cells of each half on the near track), and every samp
  and rbus line runs the same length (column 0 to the outer samp spine, the outer rbus spine to
  column 7), so both halves see the same neighbours.
- The sampling lines take three tracks, each between vss shields. s1, s2_8 and s3 have half their
  stubs on the lower track and half on the upper; s2_4 and s2_2 the same in rows 3 and 4; s2_1
  and the free-slot rows sit on the middle track, where dummy stubs (open at the foot, about
  1.7 fF each) bring s2_4, s2_2 and s2_1 to the others' total. Every sampling line's row lines
  start at the outermost sampling spine.
- The cell is 17 um tall (15 before), for the second stack of lines.
- Sampling lines 0.4 um wide on metal2, their spines 1 um on metal1, no plane over the spines
  (their vss strips are tied to the row shields that cross them). Drawn first at 0.7 um with
  1.5 um spines under a metal3 plane, each line carried about 224 fF (166 to 173 fF in the first
  drawn bank), and the drivers bench on the RC-extracted lines read a handover gap of 180.75 ps
  at ss_cold (bbm_gap_drawn, at most 150 ps; build/signoff/drv_v2); now 166.5 to 169.5 fF.

Figures of the whole circuit on the redrawn bank as first drawn (0.7 um sampling lines, commit
2e997a9; tt, extracted bank with C only, `signoff sim signoff/cavnul.toml impulse --corner tt
--at code=N --samples 0`, one code a run, run folders build/signoff/imp0_v1, imp3_v1 and
imp7_v1, 8.4 minutes a run); tap 0 and the outer taps are the
impulse fit's FIR taps averaged over the five phases (taken from the post script's fit by a
scratch script, not printed by the bench):

| code | atten_db | a_error_pct | tap 0, % of the main tap | outer taps, unit 1 - unit 3, % | first drawn bank |
|---|---|---|---|---|---|
| 000 | 70.1 | -0.279 | +0.134 | +0.119 | 53.5 dB, a -0.04 % |
| 011 | 73.0 | -0.168 | +0.120 | +0.198 | 53.8 dB, a -0.68 % |
| 111 | 89.8 | -0.015 | +0.108 | +0.461 | 52.9 dB, a -1.13 % |

One bank phase (phase 1) carries about twice the others' tap 0 (0.19 to 0.21 % against 0.08 to
0.13 %). The attenuation is 65 dB or more at the three codes, but the layout budget of finding
R9 (a within 0.1 %, outer taps within 0.1 %, tap 0 below 0.01 %) is missed at every code.

What remains is the held x nodes' coupling to samp. With the 112 capacitors between x nodes and
samp_p or samp_n moved to ground in a copy of the code-011 run (scratch, outside the project),
the same bench reads 78.4 dB, a -0.090 %, tap 0 +0.027 % and outer taps 0.036 % apart: the read
unit's x node, joined to rbus, takes samp's ramp across its open sampling switch, which makes
tap 0 and, through the units that hold, a and the outer taps. The coupling sits in the sampling
switch itself: Magic's fringe from each side's li and metal onto the other side's diffusion
across the 0.15 um gate (about 0.07 fF of the cell's 0.098 fF), and the rest from the samp stub
and x's other metal within a few um. Three attempts are recorded, each extracted from the
eighth cell alone (Magic, `ext2spice cthresh 0`, x-samp in fF) and the first two in the bank:

| attempt | change | x to samp, cell | x_samp_pct, bank | kept |
|---|---|---|---|---|
| 0 | first drawn bank (generator switches, contacts 0.06 um from the gate) | 0.097 | 0.085 | |
| 1 | switches drawn here with each contact 0.3 um further from the gate | 0.069 | 0.083, with the samp stub beside the sampling switch (it added 0.04 fF) | yes |
| 2 | samp stub moved from beside the switch to the cell's left edge | 0.069 | 0.073 | yes |
| 3 | contacts 0.6 and 1.0 um off the gate; the samp side alone 1.0 and 1.5 um off | 0.063, 0.055; 0.074 to 0.085 | not drawn | no: the longer diffusion gives the other side's fringe more area |

Not tried: a single contact at each end of the sampling switch, which would cut the facing
length about threefold but adds diffusion resistance that the C-only extraction does not hold,
and a matched coupling from each x node to the other half's samp, which cancels the differential
error but doubles the row's figure. x_coupling (now at most 0.015 %) stands in signoff/pending,
its three attempts recorded in doc/attempts (x_coupling_1 to x_coupling_3), and so do the three
rows of the layout budget (bank_a_budget, bank_outer_taps, bank_tap0), whose attempts are
recorded there too (bank_budget_1 to bank_budget_3). The clean-clone CI run of commit 1616e9c
(2026-12-24 22:20, run A of the datasheet) reads x_coupling 0.0727 %, and at tt a -0.304, -0.240
and -0.107 %, outer taps 0.113, 0.158 and 0.412 % apart, tap 0 0.111, 0.092 and 0.068 % of the
main tap, and attenuation 69.20, 69.74 and 75.14 dB at codes 000, 011 and 111.

The direct tone (`make tone`'s deck, `signoff sim signoff/cavnul.toml tone --corner tt --at
code=N --samples 0`, run folders build/signoff/tone0_v2, tone3_v2 and tone7_v2, 19.2 minutes a
run) on the first 0.7 um version reads 67.1, 67.4 and 69.5 dB at 000, 011 and 111, 3.0, 5.6 and
20.3 dB below the impulse fit; the tone and the fit differ by more here than the 1.1 dB of section
7, with the tone lower. Both are at or over 65 dB at the three codes.

On the bank alone, first version: line_lag 1.92 ps at the worst corner (`signoff sim signoff/bank.toml lines
--corner tt,ss_cold,ff_hot`, build/signoff/lines_v2; 1.05 ps before, the lines now carry about
224 fF each against 138 to 173 fF), bank_hold_leakage 0.042 % at ff_hot, 125 C (`signoff sim
signoff/bank.toml hold --corner ff_hot`, build/signoff/hold_v2, 10.5 minutes with one other run
beside it). Final version (0.4 um lines): line_lag 2.34 ps at ss_cold (build/signoff/lines_v3);
bbm_gap_drawn still missed at ss_cold, 153.76 ps against 150 ps (gap_p 153.76, gap_n 110.71;
build/signoff/drv_v3, 15 minutes), and the other corners not rerun there (run A: 155.63 ps at
ss_cold, 94.89 ps at tt, 70.62 ps at ff_hot; the gap on the drawn driver and latch with the
pulse generator from its schematic, listed in signoff/pending); the same bench on the first
drawn bank was not run here. The impulse bench at code 011 on the final version reads 73.7 dB,
a -0.153 %, tap 0 +0.123 % and outer taps 0.207 % apart (build/signoff/imp3_v3); codes 000 and
111 and the tone were not rerun on it.

| failure | cause | fix |
|---|---|---|
| the tone bench stopped with "the input charge in periods 12 to 76 is no clean tone" (residual 0.076 at code 011, 0.0028 at 111; build/signoff/tone3_v1, tone7_v1) | the retimed circuit's first period edge comes at 103.3 ns, a period later than the deck assumed, so the null tone (stopped after whole cycles near period 79: 1627 ns at code 011) ended inside the record, which runs to 1643 ns; the 1.25 MHz record also needed one period past the run's end | the tone post script's two windows start one period earlier, at the same deck periods as before (section 19); a longer record, tried first, was not kept |
| the samp stub beside the sampling switch added 0.04 fF between x and samp | Magic's fringe from the stub onto the switch's x diffusion, 1 um away | the stub runs down at the cell's left edge |

## 19. Three codes in one impulse run

The impulse bench now steps the code 000, 011, 111 at period edges in one transient
(benches/impulse.sp, benches/pulses.inc; the other whole-circuit benches keep the fixed code of
benches/harness.inc, which includes the circuit from benches/circuit.inc). Each code gets five
pulses 7 periods apart, one in each bank phase. The post script reads each period's code from the
unit-2 sampling lines that switched and fits the whole record as design-review finding R6 asks:
the pole before the FIR is C_p / (C_p + (24 + k) C0/8) with one fitted C_p/C0, indexed by the code
of the period that leaves the charge; the post pole is shared; offsets are fitted for each code
and bank phase; both poles carry their state across the code steps; the three outputs after
each step, whose taps span two codes, are left out of the fit but not out of the state. It prints
each code's figures (null, a, attenuation, worst phase, image, floor, outer-tap difference, tap 0,
pre pole) and the worst of the three. On a synthetic three-segment record with one C_p (pre
poles 0.184, 0.167, 0.149) and a post pole of 0.13, the fit returns each code's a and outer taps
within 1e-4 relative; the review's poles as written (0.150 at 111) lie on no single C_p, and the
one-ratio fit then reads a at 111 0.02 % off; one pre pole shared by the codes reads a 0.4-0.9 %
off (both kept as listed misses in tests/test_impulse_post.py).

| record | periods (ns) | baseline | spacing | quiet after a step |
|---|---|---|---|---|
| one code (before) | 53 (1125 ns) a code, 3 runs | 10 | 7 | |
| three codes, kept | 129 (2645 ns), 1 run | 6 | 7 | 6 |

Shorter records, measured:

| attempt | result | kept |
|---|---|---|
| baseline 6 periods in place of 10 (the one-code runs below, refitted) | a within 0.012 %, atten within 0.1 dB of baseline 10 at all three codes; residual ten times smaller (the first periods after start-up settle in a way one decay does not model) | yes |
| pulses 6 periods apart (2165 ns, 16.2 min) | the fit has more unknowns (80 linear, 18 nonlinear) than outputs: refused | no |
| pulses 7 apart, no quiet periods after a step (2405 ns, 17.5 min) | see the table below: a at 111 0.054 % off the one-code run | no |
| six quiet periods after each step (2645 ns, 18.3 min) | a within 0.004 % at 000 and 111, 0.036 % off at 011; residual 1.3e-4 of the largest output change (tails of the pulses at 011 and 111 misfit by up to 5e-4) | yes |

Every run at tt on the extracted bank, `signoff sim` (the one-code runs from commit 4ec7bd9,
`--at code=0,3,7`; the three-code ones from this bench and from scratch copies with other
spacing or code order), two or three runs side by side; a_error_pct in %, atten_db in dB. The
reversed order (111, 011, 000) was a diagnostic deck only.

| run | 000: a, atten | 011: a, atten | 111: a, atten | CPU-minutes |
|---|---|---|---|---|
| one code a run (3 runs) | -0.046, 53.35 | -0.663, 53.84 | -1.142, 52.93 | 24.6 for three |
| three codes, no quiet periods | -0.054, 53.46 | -0.665, 53.48 | -1.196, 52.55 | 17.1 |
| three codes, no quiet periods, order 111, 011, 000 | -0.070, 53.87 | -0.633, 54.26 | -1.152, 52.87 | 17.8 |
| three codes, six quiet periods (kept) | -0.044, 53.22 | -0.627, 53.88 | -1.145, 53.24 | 18.3 |
| three codes, six quiet periods, order 111, 011, 000 | -0.029, 53.30 | -0.646, 53.74 | -1.155, 52.93 | 18.9 |
| direct tone (`make tone`) | 49.84 | 50.37 | 49.87 | 55.8 for three |

The attenuation of every three-code run lies within 0.52 dB of the one-code runs. a does not hold
to 0.02 % in either order: it moves by 0.02 to 0.05 % with the segment's place in the record and
with the quiet periods after a step. The one-code fits read two poles that both
fall with the code (0.241 and 0.320 at 000, 0.231 and 0.304 at 011, 0.210 and 0.294 at 111), while
the formula moves only the pre pole, and by more (0.305, 0.281, 0.254 with a shared post pole of
0.256 in the kept run). Fitting a free pre and a free post pole for each code (a scratch fit of
the kept run) lowers the residual by a third, reads 0.272, 0.243, 0.223 and 0.291, 0.292, 0.283,
and a -0.009, -0.659, -1.150 %: a at 000 then moves instead. So on the extracted bank the record
does not tell the poles apart well enough to hold a to 0.02 %, and the formula is not the
circuit's law. Not traced further.

The direct tone reads the null 2.7 to 4.0 dB shallower than every impulse record, the one-code
runs included (3.5, 3.5 and 3.1 dB), so the check against the tone within 3 dB fails at 000 and
011 for the one-code bench too. The tone bench's post had to be mended first: since the start-up
period went in, the first period edge after reset is the deck's period 2, and its fitted windows
(outputs 12-76 and 90-129) took in the null tone's stop; they are now 11-75 and 89-128 (13-77
and 91-130 of the deck, as before), and at 000 the figure moves by under 0.01 dB with the window.

Cost: one three-code run (18.3 CPU-minutes, 2645 ns) against three one-code runs (24.6
CPU-minutes, 3 x 1125 ns), 26 % less at tt; the saving is the two set-ups and start-ups and the
two baselines. CI's impulse share would fall from 33 runs to 11.

## 20. Crossings and the direct tone on the redrawn bank

`make crossings` (signoff/crossings/cavnul_crossings.toml, `signoff sim` at commit 1616e9c on
2026-12-24 from 23:27, output in build/crossings/; the bank extracted with C, the other blocks
from their schematics) ran the short benches at the four crossings and the three-code impulse
bench at the first three. Every binding row held; the three rows of the bank's budget missed at
every crossing, as at the nominal corners. read_settle at ff, 1.98 V, 125 C with high R and C,
missed at 10.62 ns before section 16, reads 8.23 ns.

| bench, figure | ss, 1.62 V, -40 C, low RC | ff, 1.98 V, 125 C, high RC | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C |
|---|---|---|---|---|
| cmfb pm_deg | 82.2 | 85.4 | 84.4 | 83.9 |
| noise vin_nv_rthz | 30.2 | 42.9 | 43.2 | 30.2 |
| startup cm_v | 0.480 V | 0.622 V | 0.491 V | 0.627 V |
| startup wrong lines: power-up, from running, period 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| drivers gap_ps (n, p side), schematic driver and latch | 86.6, 129.6 | 42.5, 61.8 | 42.8, 71.3 | 70.2, 94.3 |
| hold tap_shift_pct (125 C) | 0.041 | 0.036 | 0.042 | 0.036 |
| sfcheck settle_ns (limit 10) | 5.11 | 8.23 | 7.19 | 5.79 |
| seqcheck strobe_to_rd_end_ns | 5 | 5 | 5 | 5 |
| impulse atten_db, codes 000 / 011 / 111 | 70.3 / 71.6 / 73.8 | 68.7 / 68.9 / 75.1 | 69.2 / 69.8 / 73.6 | not run |
| impulse worst phase, worst of three codes | 69.3 | 66.5 | 67.7 | not run |
| impulse null_error_fs, code 011 / 111 | 0.00033 / 0.00063 | 0.00035 / 0.00040 | 0.00039 / 0.00060 | not run |
| impulse a_error_pct, codes 000 / 011 / 111 | -0.306 / -0.220 / -0.149 | -0.286 / -0.233 / -0.093 | -0.338 / -0.260 / -0.142 | not run |
| impulse outer taps apart, %, codes 000 / 011 / 111 | 0.101 / 0.240 / 0.200 | 0.079 / 0.154 / 0.411 | 0.126 / 0.250 / 0.430 | not run |
| impulse tap 0, % of the main tap, codes 000 / 011 / 111 | 0.128 / 0.104 / 0.077 | 0.093 / 0.076 / 0.062 | 0.124 / 0.099 / 0.060 | not run |
| impulse power_mw, code-111 segment | 1.23 | 2.34 | 1.52 | not run |

Earlier crossing runs of the same short benches on the redrawn bank with its first 0.7 um
sampling lines (section 18) read the same to the digits shown, but for the hold bench (0.040,
0.036, 0.040 and 0.032 % then); the drivers bench read the figures above once the lines were
0.4 um. The impulse bench now reads 68.7 dB or more at every crossing against 52.7 to 54.0 dB on
the first drawn bank (section 8).

The direct tone (`make tone`: `signoff sim signoff/cavnul.toml tone --corner tt --at
code=0,3,7 --samples 0 -j 3`, the same commit and session, run folders build/signoff/tone) reads
67.04, 67.46 and 69.30 dB at codes 000, 011 and 111 against the three-code impulse run's 69.20,
69.74 and 75.14 dB (run A): 2.2, 2.3 and 5.8 dB below it. The check within 3 dB below 80 dB holds
at 000 and 011 and fails at 111; it stands in signoff/pending. Both measurements read 65 dB or
more at the three codes. The tone at the designed null measures the null's depth alone, while the
impulse fit reads |H| from taps that its model of two memory poles fits; at code 111, where the
outer taps are furthest apart (0.412 %), the fit's attenuation lies furthest above the tone's.
Not traced further.

## 21. The benches' operating point and the cost of the whole-circuit runs

Every whole-circuit bench starts from ngspice's operating point with rst_n low. d_cosim's
outputs read 0 there, since Icarus has not yet run, so that operating point was not the reset
state: every rs and s1 line and flop_set were low. At the first time step the sequencer put out
its reset state and the five banks' reset switches closed together onto capacitors that the
operating point had left near ground; the reset level fell from 0.550 V to 0.337 V within 1 ns
and took some 400 ns to come back (0.454 V at 40 ns, 0.547 V at 300 ns, 0.548 V at 500 ns in
the impulse record at tt of the clean-clone CI run of commit 0847eae). A chip holds rst_n low
for 1 us after its supply is up (section 4), so it never sees this.

| failure | cause | fix |
|---|---|---|
| the reset level collapsed at the first time step of every whole-circuit run | d_cosim's outputs are 0 in the operating point, and the lines high in reset were low there | the wrapper (rtl/cavnul_seq_cosim.sv) sends the lines high in reset inverted and spice/cavnul_seq.spice turns them back with XSPICE inverters, the other lines through buffers of the same 1 ps, so the operating point is the reset state; seqcheck prints op_wrong_lines (row op_reset_state): 0 now, 11 with the former wrapper |
| the first fix, inverting bridges (a dac_bridge with out_low at vdd), gave those lines instant edges | the bridge did not ramp with out_low above out_high (why was not traced): seqcheck read a 10-90 % rise of 0.21 ps against 80 ps and those lines' crossings 50 ps early | the XSPICE inverters above; every line now changes 1 ps later than before and all their relative timings read as before |

With the reset state in the operating point the reset level holds 0.5498 V through reset; after
release it dips by 20 mV while the banks start to run and is back within 1 mV by 300 ns, and the
sampling common mode moves from 0.550 to 0.558 V in about 350 ns: the circuit's own release
transient, which stays. Scratch copies of run C's tt run folders with the new sequencer netlist,
run by ngspice with signoff's start-up file (2026-12-25), against run C:

| bench | with the reset state in the operating point | run C |
|---|---|---|
| impulse, codes 000 / 011 / 111: a_error_pct | -0.3028 / -0.2394 / -0.1071 | -0.3042 / -0.2395 / -0.1071 |
| impulse: atten_db | 69.24 / 69.75 / 75.14 | 69.20 / 69.74 / 75.14 |
| impulse: worst phase of the three codes, outer taps apart at 111 | 67.60 dB, 0.4115 % | 67.76 dB, 0.4116 % |
| supply: psrr, psrr10, outp_psrr | 89.83, 83.24, 9.87 dB | 89.83, 80.71, 10.92 dB |
| model bench's one-pulse circuit at code 011: null | 0.370379 fs | 0.370396 fs |
| startup (`signoff sim`): cm_v | 0.555732 V | 0.555722 V |

The supply bench's 10 MHz rejection rose by 2.5 dB: the end of the reset level's recovery from
the collapse no longer lies in its fit. The other figures moved by less than their benches
resolve.

Levers measured on the whole-circuit and bank runs, each at tt unless named, on scratch copies
as above; times are wall minutes with the other scratch runs of the same batch beside them:

| attempt | result | kept |
|---|---|---|
| the model bench's one-pulse record with the pulse in period 7 and the record to period 14 (from 10 and 17), reset-state operating point | null 0.370397 fs against 0.370379 fs with the pulse in period 10; 3.3 against 4.0 minutes (19 % less) | yes |
| the supply bench's pulse in period 12 and tones from 19 (from 18 and 25), reset-state operating point | psrr 89.41, psrr10 57.81, outp_psrr 17.35 dB against 89.83, 83.24 and 9.87: as with the former operating point (section 13), the release transient above still lies in the fit | no |
| the impulse bench's first pulse in period 6 | the post script finds no room for the six-period baseline | no |
| the impulse bench's first pulse in period 8 and three quiet periods after a code step (2485 ns against 2645) | a 0.033, 0.015 and 0.012 % off at 000, 011 and 111, atten 1.0, 0.5 and 1.3 dB higher; 17.3 against 18.1 minutes | no |
| a 2 ns step limit (.tran 1n stop 0 2n) in the impulse and supply benches | figures within 0.002 dB; the impulse run 17.9 against 18.1 minutes, the supply run 12.2 against 12.2: no saving | no |
| the sequencer's bridge edges 300 ps in place of 100 ps (impulse and supply, each beside a twin with 100 ps) | 28636 time points against 27562, 16.2 against 14.7 minutes; the supply run 10.8 against 9.7 minutes; a at 011 0.04 % off | no |
| the sine bench's record from output 10, 8 or 6 in place of 12 (the first fix's run) | sfdr 60.76, 60.19 and 58.19 dB against 60.64 dB: two periods at most, 4 % of the run | no |
| the bank's hold bench with a 20 ps step in place of 10 ps (tt, ss_cold, ff_hot) | tap shift 0.0345, 0.0314 and 0.0456 % against run C's 0.0359, 0.0286 and 0.0445 %: 10 % off at ss_cold | no |
| the bank's hold bench against a 5 ps fixed step as its reference (tt, ss_cold, ff_hot; scratch copies of `signoff sim signoff/bank.toml hold` run folders, nine runs side by side, 2026-12-26): the 10 ps fixed step, a 50 ps and a 100 ps step limit with 10 ps at the breakpoints (`tran 10p 102n 0 100p`) | reference 0.03692, 0.03231 and 0.04248 %; 10 ps fixed 0.03691, 0.02999 and 0.04403 % (0.0, 7.2 and 3.6 % off); 50 ps 0.5, 8.5 and 8.1 % off; 100 ps 0.03717, 0.03275 and 0.04421 % (0.7, 1.4 and 4.1 % off); a run 577, 573 and 571 s at 5 ps, 51, 50 and 53 s at 100 ps. On a second extraction of the bank (`signoff sim`, three runs side by side) the 100 ps limit read 0.03572, 0.03136 and 0.04472 % in 47 s for all three, the 10 ps fixed step 0.03594, 0.02861 and 0.04455 % in 277 to 283 s a run | yes, the 100 ps limit |
| the drivers bench's DC sweeps with three fixed gmin steps (`.options gminsteps=3`), bank configuration at ss_cold | every printed figure the same as run C's; 130 Newton iterations a sweep point against 175; in the clean-clone CI run of commit a3c0d21 (2026-12-25, 08:49) the bank's drivers runs took 3.4 to 4.2 minutes against run C's 3.1 to 12.6 | yes, on the bank's RC lines (benches/drivers_bank.sp) |
| the same in the whole circuit's configuration (schematic driver, latch and lines) | the three fixed steps fail at every point of ss_cold and source stepping follows: 5.4 minutes alone (`signoff sim`) and about 6 minutes at the end of the same CI run, against 2.1 in run C, and about 7 in the driver fault's run after it, so that CI run took 75 minutes; the figures the same | no: benches/drivers.sp keeps dynamic gmin stepping |
| the drivers bench's thresholds bisected from one operating point at the supply, one 1.2 V below and twelve halvings with both replicas on their own gate sources (14 solves in place of the 91 points of the coarse and fine DC sweeps); both configurations at tt, ss_cold and ff_hot, the old and the new deck side by side (`signoff sim`, 2026-12-26) | thresholds within 0.02 mV, every gap within 0.003 ps; whole circuit's configuration 47, 65 and 46 s against 65, 187 and 61 s (313 to 158 run-seconds), the bank's 148, 228 and 170 s against 230, 212 and 263 s (705 to 546) | yes |

The drivers bench's DC sweeps took 382 s of the 454 s of the bank configuration's ss_cold run
alone (run C's deck, with timestamps): at -40 C direct Newton converges neither on the operating
point nor on any sweep point, so each of the 91 points went through dynamic gmin stepping. With
gmin and source stepping off, ngspice's transient operating point was needed; without the banks
the operating point converges directly in 13 iterations, and so it does with one bank whose only
driven sampling line is high, or with a low line tied to vss in place of its driver. Raising the
iteration limits (itl1, itl2 up to 1000) or adding rshunt (1e12 to 1e15 ohm) or a smaller gmin
did not help. Not traced further; on the RC-extracted lines the fixed gmin steps reach the same
solution sooner, and at tt and ff_hot direct Newton converges as before. The clean-clone CI run
of commit a3c0d21, with the fixed steps in both configurations, exited 0 after 75 minutes with
both configurations SIGNOFF OPEN and every fault caught; its build was replaced by the next
run's clone before its table was read, so only the times above were kept from it.

## 22. Retiming latch fed by the sequencer's port buffers

The drivers bench fed the latches' D inputs and pclk from ideal sources with 100 ps ramps. The
routed sequencer drives every port through the flow's sky130_fd_sc_hd__buf_4 (flow/config.mk)
into the 20 fF of flow/constraint.sdc. With one such buffer a line into 17 fF of wire the gap
on the drawn latch and driver with the RC-extracted bank read 196.60 / 158.83 ps at ss_cold
(samp_p / samp_n half, limit 150 ps), 103.59 / 80.23 at tt and 71.90 / 54.46 at ff_hot, against
122.64 / 84.53, 76.75 / 53.54 and 57.66 / 40.32 with ideal D; on the schematic cells 144.79 /
107.45 at ss_cold against 94.43 / 56.65 (`signoff sim`, both configurations, 2026-12-26).

| failure | cause | fix |
|---|---|---|
| the gap at ss_cold passed 150 ps once the latches' D lines came from the port buffer | the transmission gate took x's charge from the D line: D sagged from 1.62 to 1.53 V while x rose, and the incoming q rose 442 ps after ck against 359 ps with ideal D, the outgoing q fell at 401 against 392 ps (scratch deck, drawn cells with the C-extracted bank, ss_cold) | a clocked-inverter input: D drives two gates alone and x is written from the latch's own supply; a clocked keeper, off while the pulse is open |
| the first clocked-inverter latch had a keeper inverter on q; its outgoing x never flipped at ss_cold | the two series PMOS could not overcome the keeper's NMOS | the keeper's own clock devices (ck on its PMOS, ckb on its NMOS) turn it off with the edge that opens the write |
| in the drivers bench's operating point an incoming latch could start set | its clear PMOS of 0.42 um met the keeper's NMOS of 1 um length | clear PMOS 0.84 um, keeper devices 0.42 / 0.15 um: set and clear flip the latch within 0.6 ns at every corner |

The sizes were set with both configurations' drivers bench at tt, ss_cold and ff_hot (samp_p /
samp_n half, ps; ckb leads ck by one stage, so the input PMOS stack opens first):

| input P stack, N stack, output P / N (um) | schematic ss_cold | schematic ff_hot | drawn ss_cold | drawn ff_hot |
|---|---|---|---|---|
| 0.64, 1.5, 1.2 / 0.74 | 106.58 / 68.80 | 87.26 / 69.55 | 69.01 / 30.28 | 93.02 / 75.52 |
| 0.84, 1.5, 1.2 / 0.74 | 206.15 / 168.69 | 113.89 / 96.12 | 201.13 / 163.19 | 125.11 / 107.77 |
| 1.0, 2.0, 1.5 / 0.5 | 190.48 / 153.27 | 98.01 / 80.29 | 173.93 / 135.98 | 101.68 / 84.20 |
| 0.84, 2.0, 1.5 / 0.5 | 140.43 / 103.01 | 81.67 / 63.89 | 107.97 / 69.85 | 82.05 / 64.90 |
| 0.76, 2.0, 1.5 / 0.5 | 102.67 / 64.79 | 71.45 / 53.73 | 58.22 / 19.04 | 70.05 / 52.60 |
| 0.84, 2.0, 1.8 / 0.42 | 97.64 / 59.56 | 65.31 / 47.50 | 52.29 / 13.36 | 63.39 / 45.85 |
| 0.84, 2.5, 1.5 / 0.5 (kept) | 128.94 / 91.37 | 77.37 / 59.76 | 90.32 / 51.54 | 75.33 / 58.12 |

The outgoing x rises through the two 0.84 um PMOS, so the gap at ss_cold follows their drive
steeply: 10 % less width moved it by 37 ps on the schematic and 50 ps on the drawn cell. The
drawn cell reads lower than its schematic at ss_cold because x carries 3.5 fF of wiring, which
slows that rise more than the incoming fall. Two pulse generators that let ck lead ckb, one
with ckb one inverter after ck and one with ck and ckb from matched drivers, gave overlaps of
75 to 375 ps in scratch decks (schematic latch with estimated wiring on x) and were dropped.

Runs of the kept circuit (`signoff sim`, 2026-12-26), gap samp_p / samp_n half, ps:

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic cells, C-extracted bank (cavnul.toml) | 93.06 / 69.50 | 128.94 / 91.37 | 77.37 / 59.76 |
| drawn cells, RC-extracted bank (bank.toml) | 80.39 / 56.91 | 90.32 / 51.54 | 75.33 / 58.12 |
| drawn cells, ideal D and pclk (scratch copies of those run folders) | 80.7 / 57.6 | 90.0 / 51.4 | 76.2 / 58.9 |
| drawn cells, D and pclk through sky130_fd_sc_hd__buf_2 (scratch, ss_cold) | | 91.0 / 52.3 | |

The skewed pass reads within 0.5 ps of the aligned one. The crossings (schematic through
`signoff sim` on a copy of signoff/crossings/cavnul_crossings.toml with two more corners; drawn
through the same corners on the bank's configuration) read, schematic then drawn: ss, 1.62 V,
-40 C, low RC 128.93 / 91.37 and 90.32 / 51.55; ff, 1.98 V, 125 C, high RC 77.36 / 59.76 and
75.32 / 58.11; ff, 1.62 V, 125 C 120.33 / 94.71 and 115.96 / 90.41; ss, 1.98 V, -40 C 68.31 /
47.10 and 48.36 / 26.89; ss, 1.62 V, 125 C 105.37 / 73.51 and 85.11 / 52.72; tt, 1.62 V, -40 C
133.40 / 100.67 and 109.44 / 76.29.

Eight fixed-seed mismatch samples at ss_cold on the drawn cells (`signoff sim signoff/bank.toml
drivers --samples 8`, not a row) read 46.0, -3.8, -4.5, 2.3, -19.3, 10.6, -35.7 and 18.0 ps on
the samp_n half (nominal 51.5). The same run on the former latch with ideal D (commit be3ed92)
read 53.1, 4.8, -16.2, 15.7, 76.7, 17.2 and 45.5 ps for samples 1 to 3 and 5 to 8 (nominal 84.5; sample 4 had not finished after 35 minutes). Both
overlap in some samples; the gap under mismatch (design review, finding R12) stays open.

The retiming window moved with the heavier ck line: `make rtwindow` reads setup -343.8, -242.2
and -207.0 ps and hold 1444.3, 1145.5 and 947.3 ps at ss_cold, tt and ff_hot, so
flow/constraint.sdc holds D 1.49 ns after the pclk pin (1.31 before); the flow reads the same
slacks as before (seq_setup 0.467 ns, seq_hold 0.064 ns). The startup bench's reset rows read 0
at the three corners. The latch has 12 devices in place of 10; its drawn cell is 8.4 x 7.85 um
(68.4 um2 as signoff measures it, 57.5 before). The startup deck at tt, old and new circuit
side by side, took 263.8 s against 256.7 s (10084 circuit equations against 9694, 5729 time
points against 5702): about 2.5 % more a whole-circuit run, paid for by the drivers bench's
bisected thresholds and the bank's hold bench step limit (section 21).
