CAVNUL tone bench
* ----------------------------------------------------------------------------
* tone.sp : direct tones at the designed null and at 1.25 MHz
* ----------------------------------------------------------------------------
.include harness.inc

* A tone at the designed null of {code} from period 0, stopped after whole
* cycles near period 79, then a 1.25 MHz tone. tone_post.py fits outputs
* 11-75 and 89-128, counted from the first period edge after reset (period 2
* here); both tones are 100 mVpp differential. One transient, because a
* second analysis would restart the co-simulated sequencer empty.
.param tedge = 62.5n
.param ts = 20n
.param vid = 100m
.param vicm = 0.45
* numparam has acos but no pi
.param twopi = 6.283185307179586
.param fnull = {acos(-(1 + code/8)/2) / (twopi*ts)}
.param flow = 1.25meg
.param tnull = {tedge}
.param toff = {tnull + floor(80*ts*fnull)/fnull}

* ---- supply, bias current, reset -------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
iref  vdd iref 20u
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- input: three sources a side, 500 ohm a side -----------------------------
* The second source cancels the first after whole cycles.
vnull_p inp_s a_p sin({vicm} {vid/4} {fnull} {tnull})
voff_p  a_p b_p sin(0 {-vid/4} {fnull} {toff})
vlow_p  b_p 0 sin(0 {vid/4} {flow} {toff})
vnull_n inn_s a_n sin({vicm} {-vid/4} {fnull} {tnull})
voff_n  a_n b_n sin(0 {vid/4} {fnull} {toff})
vlow_n  b_n 0 sin(0 {-vid/4} {flow} {toff})
rinp  inp_s inp 500
rinn  inn_s inn 500

.options klu
.tran 1n 2685n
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
wrdata tone.dat vin vout strobe s1_0 s1_1 s1_2 s1_3 s1_4
.endc
.end
