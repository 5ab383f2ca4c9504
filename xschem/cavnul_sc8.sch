v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_sc8.sch : eighth-weight switch-capacitor pair
------------------------------------------------------------} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vss}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=in}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=rbus}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=vrst}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=s}
C {ipin.sym} -200 -10 0 0 {name=p6 lab=r}
C {ipin.sym} -200 20 0 0 {name=p7 lab=z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lc1t lab=x}
C {lab_pin.sym} 0 30 0 0 {name=lc1b lab=vss}
T {C0/8 = 125 fF, top plate on x} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM1d lab=x}
C {lab_pin.sym} 180 0 0 0 {name=lM1g lab=s}
C {lab_pin.sym} 220 30 0 1 {name=lM1s lab=in}
C {lab_pin.sym} 220 0 0 1 {name=lM1b lab=vss}
T {sample: Ron 2.6k, RC 0.32 ns at ss -40 C, source 0.66 V} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=lM2d lab=x}
C {lab_pin.sym} 180 150 0 0 {name=lM2g lab=r}
C {lab_pin.sym} 220 180 0 1 {name=lM2s lab=rbus}
C {lab_pin.sym} 220 150 0 1 {name=lM2b lab=vss}
T {read: Ron 4.3k at ss -40 C, 62 gates on rd} 290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lM3d lab=x}
C {lab_pin.sym} 180 300 0 0 {name=lM3g lab=z}
C {lab_pin.sym} 220 330 0 1 {name=lM3s lab=vrst}
C {lab_pin.sym} 220 300 0 1 {name=lM3b lab=vss}
T {reset: source at vrst 0.50 V, Ron 2.6k at ss -40 C} 290 290 0 0 0.2 0.2 {}
