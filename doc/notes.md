# CAVNUL design notes

Each design failure met while building the circuit, with its cause and its fix. Sections 1 to 4
come from the first whole circuit and its schematic simulations; sections 5 to 7 from the retimed
circuit, the drawn bank and the impulse measurement that followed; section 8 holds the crossings. Each figure names its source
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
this has not been traced yet.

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
0.62 ns; the follower has not been mended for it, and the case stands in signoff/pending.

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

vcm at ff, 1.62 V, 125 C is 0.466 V, 0.034 V below the plan's 0.50 V at 1.62 V and so 4 mV
outside its +-0.03 V budget, though inside the 0.45-0.65 V range.
