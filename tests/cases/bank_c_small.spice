* bank_c_small.spice : the same bank with C only
.subckt cavnul_bank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs
X0 xa s1 samp_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 xb s1 samp_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X3 xa vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X4 xb vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C0 xa samp_p 1e-16
C1 xb rbus_n 3e-16
C2 xa rd 2e-16
C3 xb rd 1e-16
* the buses and lines, to ground only
C10 samp_p vss 100f
C11 samp_n vss 100f
C12 rbus_p vss 50f
C13 rbus_n vss 50f
C14 s1 vss 20f
C15 s2_8 vss 20f
C16 s2_4 vss 20f
C17 s2_2 vss 20f
C18 s2_1 vss 20f
C19 s3 vss 20f
.ends cavnul_bank
