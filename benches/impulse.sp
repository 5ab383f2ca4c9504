CAVNUL impulse bench
* ----------------------------------------------------------------------------
* impulse.sp : whole-circuit impulse response, five bank phases
* ----------------------------------------------------------------------------

.include harness.inc

* ---- timing ------------------------------------------------------------------
* Baseline periods 8-17, pulses in periods 18, 25, 32, 39 and 46, one in
* each bank phase.
.param tedge = 62.5n
.param ts = 20n
.param vid = 60m
.param vicm = 0.45
.param ibench = 20u

* ---- supply, bias current, reset -------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
* The post script reads the bench current from the run (ibench).
viref vdd irefs 0
iref  irefs iref {ibench}
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- input: pulses over a sampling edge, 500 ohm a side ----------------------
.include pulses.inc

.options klu
.tran 1n 1125n
.save v(outp) v(outn) v(strobe) v(inp) v(inn) v(vsup) i(vsup) i(viref)
+ v(xtop.g_s1_0) v(xtop.g_s1_1) v(xtop.g_s1_2) v(xtop.g_s1_3) v(xtop.g_s1_4)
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
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata impulse.dat vin vout strobe psupply ibench s1_0 s1_1 s1_2 s1_3 s1_4

* budgets: sampling node and reset level over the baseline periods
let sampcm = (v(xtop.samp_p) + v(xtop.samp_n)) / 2
let sampdm = v(xtop.samp_p) - v(xtop.samp_n)
let vrstv = v(xtop.vrst)
let vcmv = v(xtop.vcm)
meas tran samp_cm avg sampcm from=222.5n to=422.5n
meas tran vrst_avg avg vrstv from=222.5n to=422.5n
meas tran vcm_avg avg vcmv from=222.5n to=422.5n
meas tran samp_max max sampdm from=422.5n to=1122.5n
meas tran samp_min min sampdm from=422.5n to=1122.5n
echo "samp_cm_v = $&samp_cm"
echo "vrst_v = $&vrst_avg"
echo "vcm_v = $&vcm_avg"
let swing = max(abs(samp_max), abs(samp_min)) / 2
echo "samp_swing_v = $&swing"
.endc
.end
