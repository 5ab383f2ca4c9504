* ----------------------------------------------------------------------------
* hold.sp : tap change from hold leakage, 45 ns against 5 ns
* ----------------------------------------------------------------------------

* ---- levels -----------------------------------------------------------------
.param vcm = {0.305*vdd}
.param hold = 45n
.param tread = 85n
.param ts0 = {tread-hold-20n}
.param ts1 = {tread-hold}
vdd   vdd 0 {vdd}
vss   vss 0 0
vrst  vrst 0 {vcm}

* ---- sampling node ----------------------------------------------------------
* The unit samples vcm +- 0.10 V; through the hold samp swings the other way,
* the worst case across the open sampling switch.
vsp   sp 0 pwl(0 {vcm-0.1} {ts0-2n} {vcm-0.1} {ts0-1n} {vcm+0.1} {ts1+1n} {vcm+0.1} {ts1+2n} {vcm-0.1})
vsn   sn 0 pwl(0 {vcm+0.1} {ts0-2n} {vcm+0.1} {ts0-1n} {vcm-0.1} {ts1+1n} {vcm-0.1} {ts1+2n} {vcm+0.1})
rsp   sp samp_p 1k
rsn   sn samp_n 1k

* ---- shared read bus estimate ------------------------------------------------
* read-switch junctions of the other four banks and the follower gate
cbp   rbus_p vss 330f
cbn   rbus_n vss 330f

* ---- bridge ramps, 100 ps -----------------------------------------------------
* reset and read together clear the bus first; unit 1 samples for one period
vis1  is1 0 pwl(0 0 {ts0} 0 {ts0+0.1n} {vdd} {ts1} {vdd} {ts1+0.1n} 0)
vird  ird 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {tread} 0 {tread+0.1n} {vdd} {tread+15n} {vdd} {tread+15.1n} 0)
virs  irs 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

* ---- drivers and bank -------------------------------------------------------
xd_s1 vdd vss is1 s1 cavnul_drv
xd_s2_8 vdd vss 0 s2_8 cavnul_drv
xd_s2_4 vdd vss 0 s2_4 cavnul_drv
xd_s2_2 vdd vss 0 s2_2 cavnul_drv
xd_s2_1 vdd vss 0 s2_1 cavnul_drv
xd_s3 vdd vss 0 s3 cavnul_drv
xd_rd vdd vss ird rd cavnul_drv
xd_rs vdd vss irs rs cavnul_drv
xbank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs cavnul_bank

.save v(rbus_p) v(rbus_n) v(vrst) v(rd) v(rs) v(vdd)

* KLU as a netlist option: `reset` reloads the circuit and forgets an option
* set in .control, so the runs after it fell back to SPARSE; on the RC-extracted
* bank the hold bench took two to three times as long in CI (doc/notes.md
* section 13).
.options klu

.control
set num_threads=1

* ---- two reads --------------------------------------------------------------
let tsamp = 85n + 14.5n
set tsamp = "$&tsamp"
tran 10p 102n
meas tran vp45 find v(rbus_p) at=$tsamp
meas tran vn45 find v(rbus_n) at=$tsamp
meas tran vr find v(vrst) at=$tsamp
let vsup = v(vdd)[0]
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran rd_rise trig v(rd) val=$&v10 rise=1 targ v(rd) val=$&v90 rise=1
meas tran rd_fall trig v(rd) val=$&v90 fall=2 targ v(rd) val=$&v10 fall=2
meas tran rs_fall trig v(rs) val=$&v90 fall=1 targ v(rs) val=$&v10 fall=1
set vp45 = "$&vp45"
set vn45 = "$&vn45"
set vr = "$&vr"
set rdr = "$&rd_rise"
set rdf = "$&rd_fall"
set rsf = "$&rs_fall"

alterparam hold = 5n
reset
tran 10p 102n
meas tran vp5 find v(rbus_p) at=$tsamp
meas tran vn5 find v(rbus_n) at=$tsamp

let shiftp = 100*abs($vp45 - vp5)/abs(vp5 - $vr)
let shiftn = 100*abs($vn45 - vn5)/abs(vn5 - $vr)
let shiftd = 100*abs(($vp45 - $vn45) - (vp5 - vn5))/abs(vp5 - vn5)
let shift = shiftp
if shiftn > shiftp
  let shift = shiftn
end
let readp = (vp5 - $vr)*1e3
let rdr = $rdr*1e12
let rdf = $rdf*1e12
let rsf = $rsf*1e12
echo "read_mv = $&readp"
echo "tap_shift_p_pct = $&shiftp"
echo "tap_shift_n_pct = $&shiftn"
echo "tap_shift_diff_pct = $&shiftd"
echo "tap_shift_pct = $&shift"
echo "rd_rise_ps = $&rdr"
echo "rd_fall_ps = $&rdf"
echo "rs_fall_ps = $&rsf"
.endc
.end
