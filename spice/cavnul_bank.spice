* ----------------------------------------------------------------------------
* cavnul_bank.spice : one interleaved sampling bank, both halves
* ----------------------------------------------------------------------------
.subckt cavnul_bank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs

* ----------------------------------------------------------------------------
* half p
* ----------------------------------------------------------------------------
* unit 1, weight 1
xp1_1 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_2 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_3 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_4 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_5 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_6 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_7 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
xp1_8 vss samp_p rbus_p vrst s1 rd rs cavnul_sc8
* unit 2, weight a = 1 + k/8
xp2a_1 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_2 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_3 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_4 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_5 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_6 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_7 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2a_8 vss samp_p rbus_p vrst s2_8 rd rs cavnul_sc8
xp2b_1 vss samp_p rbus_p vrst s2_4 rd rs cavnul_sc8
xp2b_2 vss samp_p rbus_p vrst s2_4 rd rs cavnul_sc8
xp2b_3 vss samp_p rbus_p vrst s2_4 rd rs cavnul_sc8
xp2b_4 vss samp_p rbus_p vrst s2_4 rd rs cavnul_sc8
xp2c_1 vss samp_p rbus_p vrst s2_2 rd rs cavnul_sc8
xp2c_2 vss samp_p rbus_p vrst s2_2 rd rs cavnul_sc8
xp2d_1 vss samp_p rbus_p vrst s2_1 rd rs cavnul_sc8
* unit 3, weight 1
xp3_1 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_2 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_3 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_4 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_5 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_6 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_7 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8
xp3_8 vss samp_p rbus_p vrst s3 rd rs cavnul_sc8

* ----------------------------------------------------------------------------
* half n
* ----------------------------------------------------------------------------
* unit 1, weight 1
xn1_1 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_2 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_3 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_4 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_5 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_6 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_7 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
xn1_8 vss samp_n rbus_n vrst s1 rd rs cavnul_sc8
* unit 2, weight a = 1 + k/8
xn2a_1 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_2 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_3 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_4 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_5 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_6 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_7 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2a_8 vss samp_n rbus_n vrst s2_8 rd rs cavnul_sc8
xn2b_1 vss samp_n rbus_n vrst s2_4 rd rs cavnul_sc8
xn2b_2 vss samp_n rbus_n vrst s2_4 rd rs cavnul_sc8
xn2b_3 vss samp_n rbus_n vrst s2_4 rd rs cavnul_sc8
xn2b_4 vss samp_n rbus_n vrst s2_4 rd rs cavnul_sc8
xn2c_1 vss samp_n rbus_n vrst s2_2 rd rs cavnul_sc8
xn2c_2 vss samp_n rbus_n vrst s2_2 rd rs cavnul_sc8
xn2d_1 vss samp_n rbus_n vrst s2_1 rd rs cavnul_sc8
* unit 3, weight 1
xn3_1 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_2 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_3 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_4 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_5 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_6 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_7 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8
xn3_8 vss samp_n rbus_n vrst s3 rd rs cavnul_sc8

* ----------------------------------------------------------------------------
* line padding
* ----------------------------------------------------------------------------
* Dummy gates bring s2_4, s2_2 and s2_1 to the gate load of s1 (16 switches),
* so one driver gives all six sampling lines the same edge. Fingers are the
* switch W, so gate and fringe scale exactly.
xdp_s2_4 vrst s2_4 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdp_s2_2 vrst s2_2 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdp_s2_1 vrst s2_1 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=21 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdn_s2_4 vrst s2_4 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdn_s2_2 vrst s2_2 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=18 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xdn_s2_1 vrst s2_1 vrst vss sky130_fd_pr__nfet_01v8 L=0.15 W=21 nf=7 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.ends cavnul_bank
