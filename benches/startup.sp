CAVNUL startup bench
* ----------------------------------------------------------------------------
* startup.sp : power-up ramp, reset state and release, whole circuit
* ----------------------------------------------------------------------------
.include harness.inc

* The supply ramps from zero in 200 ns while the sequencer is held in reset.
* A short run from 300 ns to 400 ns leaves the retiming flops in a running
* state, so the return to reset is seen from one. The bias needs about 0.6 us
* after the ramp to bring vcm and vrst up, so rst_n rises at 1 us, a start-up
* period follows and period 0 starts at 1032.5 ns.
.param code = 3
.param vicm = 0.45
.param trel = 1000n

* ---- supply ramp, bias current, reset --------------------------------------
vsup  vsup 0 pwl(0 0 200n {vdd})
rsup  vsup vdd 0.2
iref  vdd iref pwl(0 0 200n 20u)
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 {trel} 0 {trel+0.1n} {vdd})

* ---- input at its common mode, 500 ohm a side --------------------------------
vinp  inp_s 0 pwl(0 0 200n {vicm})
vinn  inn_s 0 pwl(0 0 200n {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

.options klu
.tran 1n 1150n
.save v(xtop.samp_p) v(xtop.samp_n) v(xtop.vrst) v(xtop.vcm) v(vdd)
+ v(xtop.g_s1_0) v(xtop.g_s2_8_0) v(xtop.g_s2_4_0) v(xtop.g_s2_2_0) v(xtop.g_s2_1_0) v(xtop.g_s3_0)
+ v(xtop.g_s1_1) v(xtop.g_s2_8_1) v(xtop.g_s2_4_1) v(xtop.g_s2_2_1) v(xtop.g_s2_1_1) v(xtop.g_s3_1)
+ v(xtop.g_s1_2) v(xtop.g_s2_8_2) v(xtop.g_s2_4_2) v(xtop.g_s2_2_2) v(xtop.g_s2_1_2) v(xtop.g_s3_2)
+ v(xtop.g_s1_3) v(xtop.g_s2_8_3) v(xtop.g_s2_4_3) v(xtop.g_s2_2_3) v(xtop.g_s2_1_3) v(xtop.g_s3_3)
+ v(xtop.g_s1_4) v(xtop.g_s2_8_4) v(xtop.g_s2_4_4) v(xtop.g_s2_2_4) v(xtop.g_s2_1_4) v(xtop.g_s3_4)

.control
* The bridges would cut trtol to 1 for the whole circuit; keep the default.
set xtrtol=7
run
let sampcm = (v(xtop.samp_p) + v(xtop.samp_n)) / 2
let vrstv = v(xtop.vrst)
let vcmv = v(xtop.vcm)
meas tran cm_in_reset find sampcm at=990n
meas tran cm_after find sampcm at=1100n
meas tran vrst_after find vrstv at=1100n
meas tran vcm_after find vcmv at=1100n
echo "cm_reset_v = $&cm_in_reset"
echo "cm_v = $&cm_after"
echo "vrst_v = $&vrst_after"
echo "vcm_v = $&vcm_after"

* ---- sampling switches: reset state and period 0 ---------------------------
* Two periods after the supply is up (220 ns) and after reset returns from a
* running state (440 ns) the lines must show the reset state, every s1 on and
* the rest off; at 399 ns they show the running state. In the middle of
* period 0 (1042.5 ns) they must show period 0's own units at code 011.
let half = v(vdd)[length(v(vdd))-1]/2
let powerup_wrong = 0
let running_wrong = 0
let reset_wrong = 0
let period0_wrong = 0
foreach line s1_0 s1_1 s1_2 s1_3 s1_4
  meas tran level find v(xtop.g_$line) at=220n
  let powerup_wrong = powerup_wrong + (level lt half)
  meas tran level find v(xtop.g_$line) at=399n
  let running_wrong = running_wrong + (level lt half)
  meas tran level find v(xtop.g_$line) at=440n
  let reset_wrong = reset_wrong + (level lt half)
end
foreach line s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s3_3 s2_8_4 s2_4_4 s2_2_4 s2_1_4 s3_4
  meas tran level find v(xtop.g_$line) at=220n
  let powerup_wrong = powerup_wrong + (level gt half)
  meas tran level find v(xtop.g_$line) at=399n
  let running_wrong = running_wrong + (level gt half)
  meas tran level find v(xtop.g_$line) at=440n
  let reset_wrong = reset_wrong + (level gt half)
end
foreach line s1_0 s3_3 s2_8_4 s2_2_4 s2_1_4
  meas tran level find v(xtop.g_$line) at=1042.5n
  let period0_wrong = period0_wrong + (level lt half)
end
foreach line s2_8_0 s2_4_0 s2_2_0 s2_1_0 s3_0 s1_1 s2_8_1 s2_4_1 s2_2_1 s2_1_1 s3_1 s1_2 s2_8_2 s2_4_2 s2_2_2 s2_1_2 s3_2 s1_3 s2_8_3 s2_4_3 s2_2_3 s2_1_3 s1_4 s2_4_4 s3_4
  meas tran level find v(xtop.g_$line) at=1042.5n
  let period0_wrong = period0_wrong + (level gt half)
end
echo "powerup_wrong_lines = $&powerup_wrong"
echo "running_lines_off_reset = $&running_wrong"
echo "reset_wrong_lines = $&reset_wrong"
echo "period0_wrong_lines = $&period0_wrong"
.endc
.end
