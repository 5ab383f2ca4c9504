CAVNUL sine bench
* ----------------------------------------------------------------------------
* sine.sp : coherent fs/16 tone at 100 mVpp, whole circuit
* ----------------------------------------------------------------------------
.include harness.inc

* Code 000 has the least capacitance, so the largest sampling swing.
.param code = 0
.param vid = 100m
.param vicm = 0.45
.param ftone = 3.125meg

* ---- supply, bias current, reset -------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vdd 0.2
iref  vdd iref 20u
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

* ---- input: 100 mVpp differential, 500 ohm a side ----------------------------
vinp  inp_s 0 sin({vicm} {vid/4} {ftone})
vinn  inn_s 0 sin({vicm} {-vid/4} {ftone})
rinp  inp_s inp 500
rinn  inn_s inn 500

* ---- replica sampling switches for the overdrive ------------------------------
* Same size as the eighth cell's sampling switch, gate at vdd, source copied
* from each sampling node without loading it; the threshold is read with the
* body effect of the moment.
erep_p rep_sp 0 xtop.samp_p 0 1
erep_n rep_sn 0 xtop.samp_n 0 1
vrep_p rep_dp rep_sp 10m
vrep_n rep_dn rep_sn 10m
xrep_p rep_dp vdd rep_sp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0
xrep_n rep_dn vdd rep_sn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0

.options klu
.tran 1n 1025n
.save v(outp) v(outn) v(strobe) v(xtop.samp_p) v(xtop.samp_n) v(vdd)
+ @m.xrep_p.msky130_fd_pr__nfet_01v8[vth] @m.xrep_n.msky130_fd_pr__nfet_01v8[vth]
+ v(xtop.g_s1_0) v(xtop.g_s1_1) v(xtop.g_s1_2) v(xtop.g_s1_3) v(xtop.g_s1_4)
+ v(xtop.xgm.t) v(xtop.xgm.sense_p) v(xtop.xgm.sense_n)
+ @m.xtop.xgm.xm1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xgm.xm14.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xgm.xm15.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xsf.xm1.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xtop.xsf.xm3.msky130_fd_pr__pfet_01v8[vdsat]

.control
* The bridges would cut trtol to 1 for the whole circuit; keep the default.
set xtrtol=7
run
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
wrdata sine.dat vout strobe s1_0 s1_1 s1_2 s1_3 s1_4

* least switch overdrive over the record, both halves
let ovp = v(vdd) - v(xtop.samp_p) - @m.xrep_p.msky130_fd_pr__nfet_01v8[vth]
let ovn = v(vdd) - v(xtop.samp_n) - @m.xrep_n.msky130_fd_pr__nfet_01v8[vth]
meas tran ov_p min ovp from=300n to=960n
meas tran ov_n min ovn from=300n to=960n
let overdrive = ov_p
if ov_n < ov_p
  let overdrive = ov_n
end
let sampp = v(xtop.samp_p)
let sampn = v(xtop.samp_n)
meas tran top_p max sampp from=300n to=960n
meas tran top_n max sampn from=300n to=960n
let top = top_p
if top_n > top_p
  let top = top_n
end
echo "samp_top_v = $&top"
echo "min_overdrive_v = $&overdrive"

* least headroom, Vsd - Vdsat: input tail, CMFB tails, follower loads
let hd_tail = v(vdd) - v(xtop.xgm.t) - abs(@m.xtop.xgm.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let hd_senp = v(vdd) - v(xtop.xgm.sense_p) - abs(@m.xtop.xgm.xm14.msky130_fd_pr__pfet_01v8[vdsat])
let hd_senn = v(vdd) - v(xtop.xgm.sense_n) - abs(@m.xtop.xgm.xm15.msky130_fd_pr__pfet_01v8[vdsat])
let hd_sfp = v(vdd) - v(outp) - abs(@m.xtop.xsf.xm1.msky130_fd_pr__pfet_01v8[vdsat])
let hd_sfn = v(vdd) - v(outn) - abs(@m.xtop.xsf.xm3.msky130_fd_pr__pfet_01v8[vdsat])
meas tran h_tail min hd_tail from=300n to=960n
meas tran h_senp min hd_senp from=300n to=960n
meas tran h_senn min hd_senn from=300n to=960n
meas tran h_sfp min hd_sfp from=300n to=960n
meas tran h_sfn min hd_sfn from=300n to=960n
let headroom = h_tail
if h_senp < headroom
  let headroom = h_senp
end
if h_senn < headroom
  let headroom = h_senn
end
if h_sfp < headroom
  let headroom = h_sfp
end
if h_sfn < headroom
  let headroom = h_sfn
end
echo "tail_headroom_v = $&h_tail"
echo "cmfb_headroom_v = $&h_senp"
echo "sf_headroom_v = $&h_sfp"
echo "min_headroom_v = $&headroom"
.endc
.end
