* bank_lines_small.spice : buses and sampling lines with known totals (fF)
*   samp_p 100 + 0.5 (rbus_n) + 2 (samp_n) = 102.5   samp_n 99 + 0.2 + 2 = 101.2
*   rbus_p 50 + 0.2 = 50.2                            rbus_n 50 + 0.5 = 50.5
*   s1 20 + 1 (s2_8) = 21   s2_8 22 + 1 = 23   s2_4 19   s2_2 20   s2_1 18   s3 20
.subckt cavnul_bank vss samp_p samp_n rbus_p rbus_n vrst s1 s2_8 s2_4 s2_2 s2_1 s3 rd rs
X0 xa vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
R0 samp_p samp_p__t1 3
C0 samp_p vss 60f
C1 samp_p__t1 vss 40f
C2 samp_n vss 99f
C3 rbus_p vss 50f
C4 rbus_n vss 50f
C5 samp_p__t1 rbus_n 0.5f
C6 samp_n rbus_p 0.2f
C7 samp_p samp_n 2f
C8 s1 vss 20f
C9 s2_8 vss 22f
C10 s1 s2_8 1f
C11 s2_4 vss 19f
C12 s2_2 vss 20f
C13 s2_1 vss 18f
C14 s3 vss 2e-14
.ends cavnul_bank
