v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_drv.sch : non-inverting switch-line driver
------------------------------------------------------------} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=in}
C {opin.sym} -200 -70 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=lM1d lab=n1}
C {lab_pin.sym} 180 -100 0 0 {name=lM1g lab=in}
C {lab_pin.sym} 220 -130 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=lM1b lab=vdd}
T {about 3 fF on the bridge} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d lab=n1}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=in}
C {lab_pin.sym} 220 30 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=vss}
T {P/N 2: n1 rises first} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=lM3d lab=n2}
C {lab_pin.sym} 630 -100 0 0 {name=lM3g lab=n1}
C {lab_pin.sym} 670 -130 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=lM3b lab=vdd}
T {equal P and N} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lM4d lab=n2}
C {lab_pin.sym} 630 0 0 0 {name=lM4g lab=n1}
C {lab_pin.sym} 670 30 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=lM4b lab=vss}
T {n2 falls ahead of its rise} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M5 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=lM5d lab=n3}
C {lab_pin.sym} 1080 -100 0 0 {name=lM5g lab=n2}
C {lab_pin.sym} 1120 -130 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=lM5b lab=vdd}
T {strong P, weak N} 1190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M6 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lM6d lab=n3}
C {lab_pin.sym} 1080 0 0 0 {name=lM6g lab=n2}
C {lab_pin.sym} 1120 30 0 1 {name=lM6s lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=lM6b lab=vss}
T {n3 rises ahead of its fall} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -100 0 0 {name=M7 L=0.15 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -70 0 1 {name=lM7d lab=out}
C {lab_pin.sym} 1530 -100 0 0 {name=lM7g lab=n3}
C {lab_pin.sym} 1570 -130 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 1570 -100 0 1 {name=lM7b lab=vdd}
T {pull-up: rise reaches the high ss threshold} 1640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=lM8d lab=out}
C {lab_pin.sym} 1530 0 0 0 {name=lM8g lab=n3}
C {lab_pin.sym} 1570 30 0 1 {name=lM8s lab=vss}
C {lab_pin.sym} 1570 0 0 1 {name=lM8b lab=vss}
T {pull-down: keeps the ff break first} 1640 -10 0 0 0.2 0.2 {}
T {The chain favours the off-going edge, so a falling line drops below the switch
threshold before a rising one reaches it (26 to 123 ps break-before-make over the corners, doc/notes.md section 15).} 200 120 0 0 0.2 0.2 {}
