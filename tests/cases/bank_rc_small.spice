* bank_rc_small.spice : two switches and a padding gate, rc pieces
.subckt cavnul_bank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs
X0 xa__t1 s1__n1t0 samp_p vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X1 xb__t1 s1__n2t1 samp_n vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 vrst s1__n2t2 vrst__t9 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15
X3 xa vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
X4 xb vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
R0 s1 s1__n1 2.5
R1 s1__n1 s1__n1t0 700
R2 s1__n1 s1__n2 3.0
R3 s1__n2 s1__n2t1 700
R4 s1__n2 s1__n2t2 900
R5 xa xa__t1 10
R6 xb xb__t1 10
C0 xa samp_p 0.1f
C1 xb__t1 samp_n 2e-16
C2 xa s1 5e-17
C3 xa vss 9e-15
C4 xb vss 9e-15
.ends cavnul_bank
