v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_pg.sch : pclk pulse for the retiming latches
------------------------------------------------------------} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=pclk}
C {opin.sym} -200 -70 0 0 {name=p4 lab=ck}
C {opin.sym} -200 -40 0 0 {name=p5 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=lM1d lab=a1}
C {lab_pin.sym} 180 -100 0 0 {name=lM1g lab=pclk}
C {lab_pin.sym} 220 -130 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=lM1b lab=vdd}
T {the sequencer's pin sees one small gate} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d lab=a1}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=pclk}
C {lab_pin.sym} 220 30 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=lM3d lab=a2}
C {lab_pin.sym} 630 -100 0 0 {name=lM3g lab=a1}
C {lab_pin.sym} 670 -130 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=lM3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lM4d lab=a2}
C {lab_pin.sym} 630 0 0 0 {name=lM4g lab=a1}
C {lab_pin.sym} 670 30 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=lM4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=lM5d lab=d1}
C {lab_pin.sym} 180 300 0 0 {name=lM5g lab=a2}
C {lab_pin.sym} 220 270 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 220 300 0 1 {name=lM5b lab=vdd}
T {three slow inverters set the pulse:} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=lM6d lab=d1}
C {lab_pin.sym} 180 400 0 0 {name=lM6g lab=a2}
C {lab_pin.sym} 220 430 0 1 {name=lM6s lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=lM6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 330 0 1 {name=lM7d lab=d2}
C {lab_pin.sym} 630 300 0 0 {name=lM7g lab=d1}
C {lab_pin.sym} 670 270 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 670 300 0 1 {name=lM7b lab=vdd}
T {0.64 ns at ff_hot, 1.15 ns at ss_cold} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 400 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=lM8d lab=d2}
C {lab_pin.sym} 630 400 0 0 {name=lM8g lab=d1}
C {lab_pin.sym} 670 430 0 1 {name=lM8s lab=vss}
C {lab_pin.sym} 670 400 0 1 {name=lM8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=lM9d lab=d3}
C {lab_pin.sym} 1080 300 0 0 {name=lM9g lab=d2}
C {lab_pin.sym} 1120 270 0 1 {name=lM9s lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=lM9b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=lM10d lab=d3}
C {lab_pin.sym} 1080 400 0 0 {name=lM10g lab=d2}
C {lab_pin.sym} 1120 430 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=lM10b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=lM11d lab=ckb}
C {lab_pin.sym} 1080 -100 0 0 {name=lM11g lab=a2}
C {lab_pin.sym} 1120 -130 0 1 {name=lM11s lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=lM11b lab=vdd}
T {NAND drives the ckb line itself,} 1190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -100 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -70 0 1 {name=lM12d lab=ckb}
C {lab_pin.sym} 1530 -100 0 0 {name=lM12g lab=d3}
C {lab_pin.sym} 1570 -130 0 1 {name=lM12s lab=vdd}
C {lab_pin.sym} 1570 -100 0 1 {name=lM12b lab=vdd}
T {so the latches' input PMOS opens first} 1640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lM13d lab=ckb}
C {lab_pin.sym} 1080 0 0 0 {name=lM13g lab=a2}
C {lab_pin.sym} 1120 30 0 1 {name=lM13s lab=nm}
C {lab_pin.sym} 1120 0 0 1 {name=lM13b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=M14 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 1 {name=lM14d lab=nm}
C {lab_pin.sym} 1530 0 0 0 {name=lM14g lab=d3}
C {lab_pin.sym} 1570 30 0 1 {name=lM14s lab=vss}
C {lab_pin.sym} 1570 0 0 1 {name=lM14b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M15 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=lM15d lab=ck}
C {lab_pin.sym} 1980 -100 0 0 {name=lM15g lab=ckb}
C {lab_pin.sym} 2020 -130 0 1 {name=lM15s lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=lM15b lab=vdd}
T {ck line, one stage later} 2090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lM16d lab=ck}
C {lab_pin.sym} 1980 0 0 0 {name=lM16g lab=ckb}
C {lab_pin.sym} 2020 30 0 1 {name=lM16s lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=lM16b lab=vss}
T {Pulse generator shared by the thirty retiming latches. ckb falls and ck rises one stage later
when pclk rises; both return after the three slow inverters, so the latches are open for
0.6 to 1.2 ns after each pclk edge and closed while pclk falls and D changes. Each line
carries thirty gates and about 80 fF of wire.} 200 600 0 0 0.2 0.2 {}
