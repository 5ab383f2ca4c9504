* ----------------------------------------------------------------------------
* sfcheck.sp : follower readout settling, gain, headroom, power
* ----------------------------------------------------------------------------

* ---- supply and bias --------------------------------------------------------
vdd vdd 0 {vdd}
vsense vdd vdd_sf 0
ibias vbsf 0 10u
xdiode vbsf vbsf vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* ---- read: a held bank shared onto the bus ----------------------------------
* Side p steps 0.45 -> 0.66 V (the slewing direction), side n 0.66 -> 0.45 V.
vrd rd 0 pulse(0 {vdd} 5n 100p 100p 40n 100n)
xunit_p unit_p 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xunit_n unit_n 0 sky130_fd_pr__cap_mim_m3_1 w=42 l=42
xbus_p rbus_p 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xbus_n rbus_n 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xrd_p unit_p rd rbus_p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrd_n unit_n rd rbus_n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
.ic v(unit_p)=0.66 v(rbus_p)=0.45 v(unit_n)=0.45 v(rbus_n)=0.66

* ---- readout and its load ---------------------------------------------------
xdut vdd_sf 0 rbus_p rbus_n outp outn vbsf cavnul_sf
xload_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xload_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.save v(vdd) v(rd) v(rbus_p) v(rbus_n) v(outp) v(outn) i(vsense)
+ @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat]
.tran 5p 40n

.control
run
meas tran vsup find v(vdd) at=4n
let half = vsup/2
meas tran t_read when v(rd)=$&half rise=1
let t_check = t_read + 10n

* ---- levels before the read and at the end ----------------------------------
meas tran bus_p0 find v(rbus_p) at=4n
meas tran bus_n0 find v(rbus_n) at=4n
meas tran out_p0 find v(outp) at=4n
meas tran out_n0 find v(outn) at=4n
meas tran bus_p1 find v(rbus_p) at=39n
meas tran bus_n1 find v(rbus_n) at=39n
meas tran out_p1 find v(outp) at=39n
meas tran out_n1 find v(outn) at=39n
meas tran out_p10 find v(outp) at=$&t_check
meas tran out_n10 find v(outn) at=$&t_check

* ---- settling to 0.01 % of the step -----------------------------------------
* The load gates share vbsf, so its slow recovery from the output steps is
* common mode: the differential output settles well ahead of either side.
let step_d = out_p1 - out_n1 - out_p0 + out_n0
let err_d = abs(v(outp) - v(outn) - out_p1 + out_n1) / abs(step_d)
let err_p = abs(v(outp) - out_p1) / abs(out_p1 - out_p0)
let err_n = abs(v(outn) - out_n1) / abs(out_n1 - out_n0)
meas tran t_set_d when err_d=1e-4 cross=last
meas tran t_set_p when err_p=1e-4 cross=last
meas tran t_set_n when err_n=1e-4 cross=last
let settle_ns = (t_set_d - t_read) * 1e9
let settle_side_ns = (max(t_set_p, t_set_n) - t_read) * 1e9
let settle_err_pct = abs(out_p10 - out_n10 - out_p1 + out_n1) / abs(step_d) * 100
let settle_side_err_pct = max(abs(out_p10 - out_p1) / abs(out_p1 - out_p0), abs(out_n10 - out_n1) / abs(out_n1 - out_n0)) * 100

* ---- gain, headroom, power --------------------------------------------------
let gain_p = (out_p1 - out_p0) / (bus_p1 - bus_p0)
let gain_n = (out_n1 - out_n0) / (bus_n1 - bus_n0)
let gain = (out_p1 - out_n1 - out_p0 + out_n0) / (bus_p1 - bus_n1 - bus_p0 + bus_n0)
meas tran sat_p find @m.xdut.xm1.msky130_fd_pr__pfet_01v8[vdsat] at=39n
meas tran sat_n find @m.xdut.xm3.msky130_fd_pr__pfet_01v8[vdsat] at=4n
let headroom_p = vsup - out_p1 - abs(sat_p)
let headroom_n = vsup - out_n0 - abs(sat_n)
let headroom_mv = min(headroom_p, headroom_n) * 1000
let out_top_v = max(out_p1, out_n0)
meas tran i_avg avg i(vsense) from=1n to=4n
let power_mw = i_avg * vsup * 1000

echo "gain = $&gain"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
echo "settle_ns = $&settle_ns"
echo "settle_err_pct = $&settle_err_pct"
echo "settle_side_ns = $&settle_side_ns"
echo "settle_side_err_pct = $&settle_side_err_pct"
echo "headroom_mv = $&headroom_mv"
echo "out_top_v = $&out_top_v"
echo "power_mw = $&power_mw"
.endc
.end
