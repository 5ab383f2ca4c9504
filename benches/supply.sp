CAVNUL supply bench
* ----------------------------------------------------------------------------
* supply.sp : supply rejection at 1 MHz and 10 MHz, whole circuit
* ----------------------------------------------------------------------------
.include harness.inc

* One input pulse (period 18) measures the gain first. From period 25 the
* supply carries a 10 MHz and a 1 MHz tone together, both starting at a zero
* crossing; they are fitted together over one cycle of the 1 MHz tone.
* The two tones share one transient, because a second analysis in the deck
* would restart the co-simulated sequencer empty.
.param code = 3
.param tedge = 62.5n
.param ts = 20n
.param vid = 60m
.param vicm = 0.45
.param atone = 20m
.param ttone = {tedge + 25*ts}

* ---- supply with its tone, bias current, reset -----------------------------
bsup  vsup 0 v = {vdd}
+ + u(time - {ttone}) * {atone} * (sin(2 * pi * 10e6 * (time - {ttone}))
+                                 + sin(2 * pi * 1e6 * (time - {ttone})))
rsup  vsup vdd 0.2
iref  vdd iref 20u
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- input: one pulse over a sampling edge, 500 ohm a side -------------------
.param tp = {tedge + 18*ts + 10n}
.param w = 13n
.param e = 200p
vinp inp_s 0 pwl(0 {vicm}
+ {tp} {vicm} {tp+e} {vicm+vid/2} {tp+w} {vicm+vid/2} {tp+w+e} {vicm})
vinn inn_s 0 pwl(0 {vicm}
+ {tp} {vicm} {tp+e} {vicm-vid/2} {tp+w} {vicm-vid/2} {tp+w+e} {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

.options klu
.tran 1n 1705n
.save v(outp) v(outn) v(strobe) v(inp) v(inn)
+ v(xtop.g_s1_0) v(xtop.g_s1_1) v(xtop.g_s1_2) v(xtop.g_s1_3) v(xtop.g_s1_4)

.control
* The bridges would cut trtol to 1 for the whole circuit; keep the default.
set xtrtol=7
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let voutp = v(outp)
let strobe = v(strobe)
let s1_0 = v(xtop.g_s1_0)
let s1_1 = v(xtop.g_s1_1)
let s1_2 = v(xtop.g_s1_2)
let s1_3 = v(xtop.g_s1_3)
let s1_4 = v(xtop.g_s1_4)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata supply.dat vin vout voutp strobe s1_0 s1_1 s1_2 s1_3 s1_4
.endc
.end
