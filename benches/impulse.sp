CAVNUL impulse bench
* ----------------------------------------------------------------------------
* impulse.sp : whole-circuit impulse response, codes 000, 011 and 111 in one run
* ----------------------------------------------------------------------------
* The code steps 000, 011, 111 at period edges; each code gets five pulses,
* one in each bank phase. impulse_post.py reads each period's code from the
* unit-2 sampling lines that switched, and fits the whole record.

.include circuit.inc

* ---- timing ------------------------------------------------------------------
* Offsets and their settling from start-up in periods 4-9 (as the model
* bench's record), pulses from period 10, 7 periods apart (6 leaves the fit
* more unknowns than outputs), six quiet periods after each code step. The
* record ends in period 128 (2645 ns).
.param tedge = 62.5n
.param ts = 20n
.param vid = 60m
.param vicm = 0.45
.param ibench = 20u
.param p0 = 10
.param sp = 7
.param quiet = 6

* ---- supply, bias current, reset -------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
* The post script reads the bench current from the run (ibench).
viref vdd irefs 0
iref  irefs iref {ibench}
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- code steps and input pulses, 500 ohm a side -------------------------------
.include pulses.inc

.options klu
.tran 1n {tedge + (pend + 1)*ts + 2.5n}
.save v(outp) v(outn) v(strobe) v(inp) v(inn) v(vsup) i(vsup) i(viref)
+ v(xtop.g_s1_0) v(xtop.g_s1_1) v(xtop.g_s1_2) v(xtop.g_s1_3) v(xtop.g_s1_4)
+ v(xtop.g_s2_8_0) v(xtop.g_s2_8_1) v(xtop.g_s2_8_2) v(xtop.g_s2_8_3) v(xtop.g_s2_8_4)
+ v(xtop.g_s2_4_0) v(xtop.g_s2_4_1) v(xtop.g_s2_4_2) v(xtop.g_s2_4_3) v(xtop.g_s2_4_4)
+ v(xtop.g_s2_2_0) v(xtop.g_s2_2_1) v(xtop.g_s2_2_2) v(xtop.g_s2_2_3) v(xtop.g_s2_2_4)
+ v(xtop.g_s2_1_0) v(xtop.g_s2_1_1) v(xtop.g_s2_1_2) v(xtop.g_s2_1_3) v(xtop.g_s2_1_4)
+ v(xtop.samp_p) v(xtop.samp_n) v(xtop.vrst) v(xtop.vcm)

.control
* The bridges would cut trtol to 1 for the whole circuit; keep the default.
set xtrtol=7
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let strobe = v(strobe)
let psupply = -v(vsup) * i(vsup)
let ibench = i(viref)
let s1_0 = v(xtop.g_s1_0)
let s1_1 = v(xtop.g_s1_1)
let s1_2 = v(xtop.g_s1_2)
let s1_3 = v(xtop.g_s1_3)
let s1_4 = v(xtop.g_s1_4)
* Unit-2 lines of the five banks, summed: one bank samples its unit 2 a
* period, so each sum is that bank's line and the code is read from them.
let s2_8 = v(xtop.g_s2_8_0) + v(xtop.g_s2_8_1) + v(xtop.g_s2_8_2) + v(xtop.g_s2_8_3) + v(xtop.g_s2_8_4)
let s2_4 = v(xtop.g_s2_4_0) + v(xtop.g_s2_4_1) + v(xtop.g_s2_4_2) + v(xtop.g_s2_4_3) + v(xtop.g_s2_4_4)
let s2_2 = v(xtop.g_s2_2_0) + v(xtop.g_s2_2_1) + v(xtop.g_s2_2_2) + v(xtop.g_s2_2_3) + v(xtop.g_s2_2_4)
let s2_1 = v(xtop.g_s2_1_0) + v(xtop.g_s2_1_1) + v(xtop.g_s2_1_2) + v(xtop.g_s2_1_3) + v(xtop.g_s2_1_4)
* Budgets of the sampling node, the reset level and the common mode; the
* post script averages them over the baseline and takes the swing over the pulses.
let sampcm = (v(xtop.samp_p) + v(xtop.samp_n)) / 2
let sampdm = v(xtop.samp_p) - v(xtop.samp_n)
let vrstv = v(xtop.vrst)
let vcmv = v(xtop.vcm)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata impulse.dat vin vout strobe psupply ibench s1_0 s1_1 s1_2 s1_3 s1_4
+ s2_8 s2_4 s2_2 s2_1 sampcm sampdm vrstv vcmv
rusage
.endc
.end
