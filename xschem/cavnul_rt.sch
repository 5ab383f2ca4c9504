v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_rt.sch : sampling-line retiming flip-flop
------------------------------------------------------------} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=d}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=ck}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=set}
C {ipin.sym} -200 -10 0 0 {name=p6 lab=clr_n}
C {opin.sym} -200 20 0 0 {name=p7 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=lM1d lab=ckb}
C {lab_pin.sym} 180 -100 0 0 {name=lM1g lab=ck}
C {lab_pin.sym} 220 -130 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=lM1b lab=vdd}
T {one gate on pclk} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d lab=ckb}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=ck}
C {lab_pin.sym} 220 30 0 1 {name=lM2s lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=lM3d lab=ckp}
C {lab_pin.sym} 630 -100 0 0 {name=lM3g lab=ckb}
C {lab_pin.sym} 670 -130 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=lM3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lM4d lab=ckp}
C {lab_pin.sym} 630 0 0 0 {name=lM4g lab=ckb}
C {lab_pin.sym} 670 30 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=lM4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lM5d lab=m}
C {lab_pin.sym} 180 300 0 0 {name=lM5g lab=ckb}
C {lab_pin.sym} 220 330 0 1 {name=lM5s lab=d}
C {lab_pin.sym} 220 300 0 1 {name=lM5b lab=vss}
T {master in, open while ck low} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 430 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 460 0 1 {name=lM6d lab=m}
C {lab_pin.sym} 180 430 0 0 {name=lM6g lab=ckp}
C {lab_pin.sym} 220 400 0 1 {name=lM6s lab=d}
C {lab_pin.sym} 220 430 0 1 {name=lM6b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=lM7d lab=mb}
C {lab_pin.sym} 1080 -100 0 0 {name=lM7g lab=m}
C {lab_pin.sym} 1120 -130 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=lM7b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lM8d lab=mb}
C {lab_pin.sym} 1080 0 0 0 {name=lM8g lab=m}
C {lab_pin.sym} 1120 30 0 1 {name=lM8s lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=lM8b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lM9d lab=s}
C {lab_pin.sym} 1080 300 0 0 {name=lM9g lab=ckp}
C {lab_pin.sym} 1120 330 0 1 {name=lM9s lab=mb}
C {lab_pin.sym} 1120 300 0 1 {name=lM9b lab=vss}
T {slave in, opens on ck rise} 1190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 430 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 460 0 1 {name=lM10d lab=s}
C {lab_pin.sym} 1080 430 0 0 {name=lM10g lab=ckb}
C {lab_pin.sym} 1120 400 0 1 {name=lM10s lab=mb}
C {lab_pin.sym} 1120 430 0 1 {name=lM10b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=lM11d lab=q}
C {lab_pin.sym} 1980 -100 0 0 {name=lM11g lab=s}
C {lab_pin.sym} 2020 -130 0 1 {name=lM11s lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=lM11b lab=vdd}
T {strong N: q falls first, widens the gap} 2090 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M12 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=lM12d lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=lM12g lab=s}
C {lab_pin.sym} 2020 30 0 1 {name=lM12s lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=lM12b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=lM13d lab=s}
C {lab_pin.sym} 1530 300 0 0 {name=lM13g lab=set}
C {lab_pin.sym} 1570 330 0 1 {name=lM13s lab=vss}
C {lab_pin.sym} 1570 300 0 1 {name=lM13b lab=vss}
T {both in every flop: equal load on s} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 430 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 460 0 1 {name=lM14d lab=s}
C {lab_pin.sym} 1530 430 0 0 {name=lM14g lab=clr_n}
C {lab_pin.sym} 1570 400 0 1 {name=lM14s lab=vdd}
C {lab_pin.sym} 1570 430 0 1 {name=lM14b lab=vdd}
T {Dynamic master-slave flop. pclk runs in every period, so m and s hold for 10 ns at most,
and in reset set or clr_n holds s. D settles 10 ns before the pclk edge and holds 10 ns after it,
so only the clock edge times q. The gap at the switches shrinks when q falls slower than it rises,
so the output inverter's N is the larger.} 200 600 0 0 0.2 0.2 {}
