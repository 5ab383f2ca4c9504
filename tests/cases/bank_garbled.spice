* garbled.spice : a bank with a broken capacitor
.subckt cavnul_bank vss samp_p
X3 xa vss sky130_fd_pr__cap_mim_m3_1 l=7.76 w=7.76
C0 xa samp_p one
.ends cavnul_bank
