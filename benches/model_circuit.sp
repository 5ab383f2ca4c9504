CAVNUL model bench: whole-circuit impulse at one code
* ----------------------------------------------------------------------------
* model_circuit.sp : one-pulse whole-circuit impulse, short record
* ----------------------------------------------------------------------------

.include harness.inc

* ---- timing ------------------------------------------------------------------
* One pulse, in period 7 as pulses.inc counts periods, leaves three outputs
* before it for the offset and its settling from start-up; the record ends
* seven periods after it. The sequencer's reset state is the operating point
* (spice/cavnul_seq.spice), so little is left to settle: at code 011 (tt) the
* null read 1.8e-5 fs from the former record with the pulse in period 10, in
* 19 % less time (doc/notes.md section 21).
.param tedge = 62.5n
.param ts = 20n
.param vid = 60m
.param vicm = 0.45
.param ibench = 20u
.param pulse = 7
.param last = 14

* ---- supply, bias current, reset -------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
iref  vdd iref {ibench}
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- input: one pulse over a sampling edge, 500 ohm a side ------------------
.param tp = {tedge + pulse*ts + 10n}
.param w = 13n
.param e = 200p
vinp inp_s 0 pwl(0 {vicm}
+ {tp} {vicm} {tp+e} {vicm+vid/2} {tp+w} {vicm+vid/2} {tp+w+e} {vicm})
vinn inn_s 0 pwl(0 {vicm}
+ {tp} {vicm} {tp+e} {vicm-vid/2} {tp+w} {vicm-vid/2} {tp+w+e} {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

.options klu
.tran 1n {tedge + (last + 1)*ts + 2n}
.save v(outp) v(outn) v(strobe) v(inp) v(inn)
+ v(xtop.g_s1_0) v(xtop.g_s1_1) v(xtop.g_s1_2) v(xtop.g_s1_3) v(xtop.g_s1_4)

.control
* The bridges would cut trtol to 1 for the whole circuit; keep the default.
set xtrtol=7
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let strobe = v(strobe)
let s1_0 = v(xtop.g_s1_0)
let s1_1 = v(xtop.g_s1_1)
let s1_2 = v(xtop.g_s1_2)
let s1_3 = v(xtop.g_s1_3)
let s1_4 = v(xtop.g_s1_4)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata circuit.dat vin vout strobe s1_0 s1_1 s1_2 s1_3 s1_4
rusage
.endc
.end
