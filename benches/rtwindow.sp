* ----------------------------------------------------------------------------
* rtwindow.sp : retiming flop setup and hold at the sequencer's pins
* ----------------------------------------------------------------------------

* ---- supply and pclk ----------------------------------------------------------
* Times count from the 50 % point of the sequencer's pclk output, ahead of
* the pulse generator, so its delay is part of the window. The first edge
* loads the old state (its pulse ends by 2 ns at ss_cold), the edge at 5 ns
* is the one tested.
.param tck = 5n
.param edge = 100p
.param setup_rise = 1n
.param setup_fall = 1n
.param hold_rise = 1n
.param hold_fall = 1n
vdd vdd 0 {vdd}
vss vss 0 0
vck pclk_in 0 pwl(0 0 {0.5n-edge/2} 0 {0.5n+edge/2} {vdd} {1.5n-edge/2} {vdd} {1.5n+edge/2} 0
+ {tck-edge/2} 0 {tck+edge/2} {vdd})

* ---- D inputs --------------------------------------------------------------
* a, b: new state arrives setup_* before the edge; c, d: the captured state
* leaves hold_* after it. Old states are loaded by the first edge.
va da 0 pwl(0 0 {tck-setup_rise-edge/2} 0 {tck-setup_rise+edge/2} {vdd})
vb db 0 pwl(0 {vdd} {tck-setup_fall-edge/2} {vdd} {tck-setup_fall+edge/2} 0)
vc dc 0 pwl(0 {vdd} 2.4n {vdd} 2.5n 0 {tck+hold_rise-edge/2} 0 {tck+hold_rise+edge/2} {vdd})
vd dd 0 pwl(0 0 2.4n 0 2.5n {vdd} {tck+hold_fall-edge/2} {vdd} {tck+hold_fall+edge/2} 0)

* ---- pulse lines as in cavnul_top: generator, wire estimates, thirty latches
xpg vdd vss pclk_in ck ckb cavnul_pg
cw_ck  ck  vss 80f
cw_ckb ckb vss 80f
xr_a vdd vss da ck ckb vss vdd qa cavnul_rt
xr_b vdd vss db ck ckb vss vdd qb cavnul_rt
xr_c vdd vss dc ck ckb vss vdd qc cavnul_rt
xr_d vdd vss dd ck ckb vss vdd qd cavnul_rt
xr_x0  vdd vss vss ck ckb vss vdd x0  cavnul_rt
xr_x1  vdd vss vss ck ckb vss vdd x1  cavnul_rt
xr_x2  vdd vss vss ck ckb vss vdd x2  cavnul_rt
xr_x3  vdd vss vss ck ckb vss vdd x3  cavnul_rt
xr_x4  vdd vss vss ck ckb vss vdd x4  cavnul_rt
xr_x5  vdd vss vss ck ckb vss vdd x5  cavnul_rt
xr_x6  vdd vss vss ck ckb vss vdd x6  cavnul_rt
xr_x7  vdd vss vss ck ckb vss vdd x7  cavnul_rt
xr_x8  vdd vss vss ck ckb vss vdd x8  cavnul_rt
xr_x9  vdd vss vss ck ckb vss vdd x9  cavnul_rt
xr_x10 vdd vss vss ck ckb vss vdd x10 cavnul_rt
xr_x11 vdd vss vss ck ckb vss vdd x11 cavnul_rt
xr_x12 vdd vss vss ck ckb vss vdd x12 cavnul_rt
xr_x13 vdd vss vss ck ckb vss vdd x13 cavnul_rt
xr_x14 vdd vss vss ck ckb vss vdd x14 cavnul_rt
xr_x15 vdd vss vss ck ckb vss vdd x15 cavnul_rt
xr_x16 vdd vss vss ck ckb vss vdd x16 cavnul_rt
xr_x17 vdd vss vss ck ckb vss vdd x17 cavnul_rt
xr_x18 vdd vss vss ck ckb vss vdd x18 cavnul_rt
xr_x19 vdd vss vss ck ckb vss vdd x19 cavnul_rt
xr_x20 vdd vss vss ck ckb vss vdd x20 cavnul_rt
xr_x21 vdd vss vss ck ckb vss vdd x21 cavnul_rt
xr_x22 vdd vss vss ck ckb vss vdd x22 cavnul_rt
xr_x23 vdd vss vss ck ckb vss vdd x23 cavnul_rt
xr_x24 vdd vss vss ck ckb vss vdd x24 cavnul_rt
xr_x25 vdd vss vss ck ckb vss vdd x25 cavnul_rt

.save v(vdd) v(pclk_in) v(ck) v(qa) v(qb) v(qc) v(qd)

* A run passes for a flop when q is past half supply on the new side at
* 1.1 times its clock-to-q delay with D far from the edge, and within 10 %
* of the new rail 1.5 ns after the edge. Each bound is bisected from +-2 ns.
.control
set num_threads=1

* ---- reference: D 1 ns clear of the edge -------------------------------------
tran 5p 7.5n
meas tran vsup find v(vdd) at=1n
let half = vsup/2
meas tran t_in when v(pclk_in)=$&half rise=2
meas tran t_line when v(ck) =$&half rise=2
meas tran t_a when v(qa)=$&half rise=1 td=4n
meas tran t_b when v(qb)=$&half fall=1 td=4n
meas tran t_c when v(qc)=$&half fall=1 td=4n
meas tran t_d when v(qd)=$&half rise=1 td=4n
let driver_ps = (t_line - t_in)*1e12
echo "pclk_to_ck_ps = $&driver_ps"
let cq_rise_ps = (t_a - t_in)*1e12
let cq_fall_ps = (t_b - t_in)*1e12
echo "clock_to_q_rise_ps = $&cq_rise_ps"
echo "clock_to_q_fall_ps = $&cq_fall_ps"
let chk_a = t_in + 1.1*(t_a - t_in)
let chk_b = t_in + 1.1*(t_b - t_in)
let chk_c = t_in + 1.1*(t_c - t_in)
let chk_d = t_in + 1.1*(t_d - t_in)
let t_end = t_in + 1.5n
set vsup = "$&vsup"
set chk_a = "$&chk_a"
set chk_b = "$&chk_b"
set chk_c = "$&chk_c"
set chk_d = "$&chk_d"
set t_end = "$&t_end"

* ---- bisection -------------------------------------------------------------
* Both ends are run first: -2 ns must fail and +2 ns pass.
let high = 0.9*vsup
let low = 0.1*vsup
let halfv = 0.5*vsup
set high = "$&high"
set low = "$&low"
set halfv = "$&halfv"
set lo_setup_rise = "-2e-9"
set hi_setup_rise = "2e-9"
set lo_setup_fall = "-2e-9"
set hi_setup_fall = "2e-9"
set lo_hold_rise = "-2e-9"
set hi_hold_rise = "2e-9"
set lo_hold_fall = "-2e-9"
set hi_hold_fall = "2e-9"
alterparam setup_rise = -2e-9
alterparam setup_fall = -2e-9
alterparam hold_rise = -2e-9
alterparam hold_fall = -2e-9
reset
tran 5p 7.5n
meas tran qa1 find v(qa) at=$chk_a
meas tran qa2 find v(qa) at=$t_end
meas tran qb1 find v(qb) at=$chk_b
meas tran qb2 find v(qb) at=$t_end
meas tran qc1 find v(qc) at=$chk_c
meas tran qc2 find v(qc) at=$t_end
meas tran qd1 find v(qd) at=$chk_d
meas tran qd2 find v(qd) at=$t_end
let pass = (qa1 gt $halfv) & (qa2 gt $high)
if pass
  echo "error: setup_rise passes at -2 ns, outside the bisection range"
  quit 1
end
let pass = (qb1 lt $halfv) & (qb2 lt $low)
if pass
  echo "error: setup_fall passes at -2 ns, outside the bisection range"
  quit 1
end
let pass = (qc1 lt $halfv) & (qc2 lt $low)
if pass
  echo "error: hold_rise passes at -2 ns, outside the bisection range"
  quit 1
end
let pass = (qd1 gt $halfv) & (qd2 gt $high)
if pass
  echo "error: hold_fall passes at -2 ns, outside the bisection range"
  quit 1
end
alterparam setup_rise = 2e-9
alterparam setup_fall = 2e-9
alterparam hold_rise = 2e-9
alterparam hold_fall = 2e-9
reset
tran 5p 7.5n
meas tran qa1 find v(qa) at=$chk_a
meas tran qa2 find v(qa) at=$t_end
meas tran qb1 find v(qb) at=$chk_b
meas tran qb2 find v(qb) at=$t_end
meas tran qc1 find v(qc) at=$chk_c
meas tran qc2 find v(qc) at=$t_end
meas tran qd1 find v(qd) at=$chk_d
meas tran qd2 find v(qd) at=$t_end
let pass = (qa1 gt $halfv) & (qa2 gt $high) & (qb1 lt $halfv) & (qb2 lt $low)
let pass = pass & (qc1 lt $halfv) & (qc2 lt $low) & (qd1 gt $halfv) & (qd2 gt $high)
let fail = 1 - pass
if fail
  echo "error: a latch fails at +2 ns, outside the bisection range"
  quit 1
end
repeat 12
  let mid = ($lo_setup_rise + $hi_setup_rise)/2
  set mid_setup_rise = "$&mid"
  alterparam setup_rise = $mid_setup_rise
  let mid = ($lo_setup_fall + $hi_setup_fall)/2
  set mid_setup_fall = "$&mid"
  alterparam setup_fall = $mid_setup_fall
  let mid = ($lo_hold_rise + $hi_hold_rise)/2
  set mid_hold_rise = "$&mid"
  alterparam hold_rise = $mid_hold_rise
  let mid = ($lo_hold_fall + $hi_hold_fall)/2
  set mid_hold_fall = "$&mid"
  alterparam hold_fall = $mid_hold_fall
  reset
  tran 5p 7.5n
  meas tran qa1 find v(qa) at=$chk_a
  meas tran qa2 find v(qa) at=$t_end
  meas tran qb1 find v(qb) at=$chk_b
  meas tran qb2 find v(qb) at=$t_end
  meas tran qc1 find v(qc) at=$chk_c
  meas tran qc2 find v(qc) at=$t_end
  meas tran qd1 find v(qd) at=$chk_d
  meas tran qd2 find v(qd) at=$t_end
  let pass = (qa1 gt $halfv) & (qa2 gt $high)
  if pass
    set hi_setup_rise = "$mid_setup_rise"
  else
    set lo_setup_rise = "$mid_setup_rise"
  end
  let pass = (qb1 lt $halfv) & (qb2 lt $low)
  if pass
    set hi_setup_fall = "$mid_setup_fall"
  else
    set lo_setup_fall = "$mid_setup_fall"
  end
  let pass = (qc1 lt $halfv) & (qc2 lt $low)
  if pass
    set hi_hold_rise = "$mid_hold_rise"
  else
    set lo_hold_rise = "$mid_hold_rise"
  end
  let pass = (qd1 gt $halfv) & (qd2 gt $high)
  if pass
    set hi_hold_fall = "$mid_hold_fall"
  else
    set lo_hold_fall = "$mid_hold_fall"
  end
end

* ---- window --------------------------------------------------------------
let setup_ps = 1e12*$hi_setup_rise
let fall_ps = 1e12*$hi_setup_fall
if fall_ps > setup_ps
  let setup_ps = fall_ps
end
let hold_ps = 1e12*$hi_hold_rise
let fall_ps = 1e12*$hi_hold_fall
if fall_ps > hold_ps
  let hold_ps = fall_ps
end
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc
.end
