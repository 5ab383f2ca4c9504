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
co-simulated); no bank has been drawn yet, so rows that the specification judges on the
extracted bank are held to the schematic until then and stay open. RESULTS_SOURCE

RESULTS_TABLE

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

Each whole-circuit bench was timed once at tt on the 8-core machine, with other simulations
running beside it. The plan's budget is given for comparison.

CI_TABLE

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
| docs/ | design notes and the review table |
| doc/ | the design review record |
