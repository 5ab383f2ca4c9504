# CAVNUL design notes

Each design failure met while building the first whole circuit, with its cause and its fix.
Figures come from schematic simulations at the corner named.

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

## 5. Crossings

The shortest benches were run once outside CI at fast, hot and low supply (ff, 1.62 V, 125 C),
and the impulse bench also at slow, cold and high supply (ss, 1.98 V, -40 C), through
`signoff sim` on the schematic. Every row held there.

| bench | ff, 1.62 V, 125 C | ss, 1.98 V, -40 C |
|---|---|---|
| cmfb pm_deg | 84.4 | not run |
| drivers gap_ps | 53.8 | not run |
| hold tap_shift_pct | 0.029 | not run |
| sfcheck settle_ns | 9.09 | not run |
| startup cm_v | 0.475 V | not run |
| impulse, code 111: null_error_fs, atten_db | 0.0025, 57.5 dB | not run |
| impulse, code 000: null_error_fs, atten_db | not run | 0.00007, 54.5 dB |
| sine sfdr_db, min_headroom_v | 61.6 dB, 0.46 V | not run |

vcm at ff, 1.62 V, 125 C is 0.466 V, 0.034 V below the plan's 0.50 V at 1.62 V and so 4 mV
outside its +-0.03 V budget, though inside the 0.45-0.65 V range. The crossing of passives
against transistors (slow transistors with low capacitors, fast with high) was not run.
