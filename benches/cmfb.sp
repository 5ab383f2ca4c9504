* ----------------------------------------------------------------------------
* cmfb.sp : common-mode loop stability of the transconductor
* ----------------------------------------------------------------------------
* The loop gain comes from Blackman's relation at the sampling nodes:
* T = Zcm(open) / Zcm(closed) - 1. The loop is opened for AC alone by a
* 1 F capacitor on the CMFB control node, so the operating point stays put.

* ---- supply and bench current ----
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u
rref vdd iref 1meg

* ---- input at 0.45 V through 500 ohm a side ----
vic ic 0 0.45
rinp ic inp 500
rinn ic inn 500

* ---- blocks ----
xbias vdd vss iref vcm vrst vbp vbpc vbnc vbn vbsf cavnul_bias
xgm vdd vss inp inn samp_p samp_n vcm vbp vbpc vbnc vbn cavnul_gm

* ---- lightest load: three 1 pF units a side ----
xcp1 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcp2 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcp3 samp_p vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn1 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn2 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcn3 samp_n vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* ---- common-mode current injection and loop opening ----
iinjp 0 samp_p dc 0 ac 1
iinjn 0 samp_n dc 0 ac 1
ecm cm 0 value={(v(samp_p)+v(samp_n))/2}
cbreak xgm.cmc 0 1e-18

.control
op
let out_cm = (v(samp_p) + v(samp_n)) / 2
echo "out_cm_v = $&out_cm"
echo "vcm_v = $&v(vcm)"
ac dec 40 1e3 1e10
alter cbreak c=1
ac dec 40 1e3 1e10
let loop = v(cm) / ac1.v(cm) - 1
let loop_mag = mag(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac ugf when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph at=ugf
meas ac gain_dc find loop_mag at=1e3
let pm = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
let dc_db = 20 * log10(gain_dc)
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_dc_db = $&dc_db"
.endc
.end
