CAVNUL startup bench
* ----------------------------------------------------------------------------
* startup.sp : power-up ramp, reset state and release, whole circuit
* ----------------------------------------------------------------------------
.include harness.inc

* The supply ramps from zero in 200 ns while the sequencer is held in reset.
* The bias needs about 0.6 us after the ramp to bring vcm and vrst up, so
* rst_n rises at 1 us and period 0 starts at 1012.5 ns.
.param code = 3
.param vicm = 0.45
.param trel = 1000n

* ---- supply ramp, bias current, reset --------------------------------------
vsup  vsup 0 pwl(0 0 200n {vdd})
rsup  vsup vdd 0.2
iref  vdd iref pwl(0 0 200n 20u)
riref vdd iref 10meg
vrst  rst_n 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd})

* ---- input at its common mode, 500 ohm a side --------------------------------
vinp  inp_s 0 pwl(0 0 200n {vicm})
vinn  inn_s 0 pwl(0 0 200n {vicm})
rinp  inp_s inp 500
rinn  inn_s inn 500

.options klu
.tran 0.5n 1150n
.save v(xtop.samp_p) v(xtop.samp_n) v(xtop.vrst) v(xtop.vcm) v(vdd)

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
.endc
.end
