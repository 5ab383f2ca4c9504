* ----------------------------------------------------------------------------
* hold_bank.sp : tap change from hold leakage, drawn bank alone
* ----------------------------------------------------------------------------
* As benches/hold.sp, with the gate lines driven straight from the bench's
* ramps (no cavnul_drv), so that only the extracted bank is under test.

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

* ---- bank, its lines on 100 ps ramps ----------------------------------------
* Reset and read together clear the bus first; unit 1 samples for one period.
vs1   s1   0 pwl(0 0 {ts0} 0 {ts0+0.1n} {vdd} {ts1} {vdd} {ts1+0.1n} 0)
vs2_8 s2_8 0 0
vs2_4 s2_4 0 0
vs2_2 s2_2 0 0
vs2_1 s2_1 0 0
vs3   s3   0 0
vrd   rd   0 pwl(0 {vdd} 5n {vdd} 5.1n 0 {tread} 0 {tread+0.1n} {vdd} {tread+15n} {vdd} {tread+15.1n} 0)
vrs   rs   0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs cavnul_bank

.save v(rbus_p) v(rbus_n) v(vrst)

* KLU as a netlist option: `reset` reloads the circuit and forgets an option
* set in .control, so the runs after it fell back to SPARSE; on the RC-extracted
* bank the hold bench took two to three times as long in CI (doc/notes.md
* section 13).
.options klu

.control
set num_threads=1

* ---- two reads --------------------------------------------------------------
* Steps of up to 100 ps where the local error allows, 10 ps at the ramps'
* breakpoints: the tap shift lies within 1.4, 0.7 and 4.1 % of a 5 ps fixed
* step at ss_cold, tt and ff_hot (the 10 ps fixed step: 7.2, 0.0 and 3.6 %),
* in a sixth of the time (doc/notes.md section 21).
let tsamp = 85n + 14.5n
set tsamp = "$&tsamp"
tran 10p 102n 0 100p
meas tran vp45 find v(rbus_p) at=$tsamp
meas tran vn45 find v(rbus_n) at=$tsamp
meas tran vr find v(vrst) at=$tsamp
set vp45 = "$&vp45"
set vn45 = "$&vn45"
set vr = "$&vr"

alterparam hold = 5n
reset
tran 10p 102n 0 100p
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
echo "read_mv = $&readp"
echo "tap_shift_p_pct = $&shiftp"
echo "tap_shift_n_pct = $&shiftn"
echo "tap_shift_diff_pct = $&shiftd"
echo "tap_shift_pct = $&shift"
.endc
.end
