* ----------------------------------------------------------------------------
* noise.sp : input-referred noise of the transconductor
* ----------------------------------------------------------------------------
* A .noise estimate: the sampled circuit's noise is not simulated. The
* 500 ohm source resistors are part of the figure (4 nV/rtHz together).

* ---- supply and bench current ----
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u
rref vdd iref 1meg

* ---- differential input at 0.45 V through 500 ohm a side ----
vic ic 0 0.45
vin vd 0 dc 0 ac 1
eip ip ic vd 0 0.5
ein in ic vd 0 -0.5
rinp ip inp 500
rinn in inn 500

* ---- blocks ----
xbias vdd vss iref vcm vrst vbp vbpc vbnc vbn vbsf cavnul_bias
xgm vdd vss inp inn samp_p samp_n vcm vbp vbpc vbnc vbn cavnul_gm

* ---- load: three 1 pF units a side ----
xcp1 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcp2 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcp3 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn1 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn2 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn3 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

.control
noise v(samp_p, samp_n) vin lin 1 1e6 1e6
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vin_nv_rthz = $&vn_nv"
.endc
.end
