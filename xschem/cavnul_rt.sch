v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_rt.sch : sampling-line retiming latch
------------------------------------------------------------} -200 -330 0 0 0.3 0.3 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=d}
C {ipin.sym} -200 -70 0 0 {name=p4 lab=ck}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=ckb}
C {ipin.sym} -200 -10 0 0 {name=p6 lab=set_n}
C {ipin.sym} -200 20 0 0 {name=p7 lab=clr}
C {opin.sym} -200 50 0 0 {name=p8 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=lM1d lab=x}
C {lab_pin.sym} 180 -100 0 0 {name=lM1g lab=ck}
C {lab_pin.sym} 220 -70 0 1 {name=lM1s lab=d}
C {lab_pin.sym} 220 -100 0 1 {name=lM1b lab=vss}
T {gate N: passes a falling d} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lM2d lab=x}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=ckb}
C {lab_pin.sym} 220 -30 0 1 {name=lM2s lab=d}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=vdd}
T {gate P: x rises against the keeper} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=lM3d lab=xb}
C {lab_pin.sym} 630 -100 0 0 {name=lM3g lab=x}
C {lab_pin.sym} 670 -130 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=lM3b lab=vdd}
T {P/N 2.4: xb rises first} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lM4d lab=xb}
C {lab_pin.sym} 630 0 0 0 {name=lM4g lab=x}
C {lab_pin.sym} 670 30 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=lM4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 300 0 0 {name=M5 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 330 0 1 {name=lM5d lab=x}
C {lab_pin.sym} 630 300 0 0 {name=lM5g lab=xb}
C {lab_pin.sym} 670 270 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 670 300 0 1 {name=lM5b lab=vdd}
T {keeper: L 2, a seventh of the gate P} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 400 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 370 0 1 {name=lM6d lab=x}
C {lab_pin.sym} 630 400 0 0 {name=lM6g lab=xb}
C {lab_pin.sym} 670 430 0 1 {name=lM6s lab=vss}
C {lab_pin.sym} 670 400 0 1 {name=lM6b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M7 L=0.15 W=0.74 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=lM7d lab=q}
C {lab_pin.sym} 1080 -100 0 0 {name=lM7g lab=xb}
C {lab_pin.sym} 1120 -130 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=lM7b lab=vdd}
T {strong N: q falls first, widens the gap} 1190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M8 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=lM8d lab=q}
C {lab_pin.sym} 1080 0 0 0 {name=lM8g lab=xb}
C {lab_pin.sym} 1120 30 0 1 {name=lM8s lab=vss}
C {lab_pin.sym} 1120 0 0 1 {name=lM8b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=lM9d lab=x}
C {lab_pin.sym} 1080 300 0 0 {name=lM9g lab=set_n}
C {lab_pin.sym} 1120 270 0 1 {name=lM9s lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=lM9b lab=vdd}
T {both in every flop: equal load on x} 1190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=lM10d lab=x}
C {lab_pin.sym} 1080 400 0 0 {name=lM10g lab=clr}
C {lab_pin.sym} 1120 430 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=lM10b lab=vss}
T {Pulsed static latch. cavnul_pg opens the gates (ck high, ckb low) for 0.6 to 1.1 ns after
each rise of pclk; D settles 10 ns before that edge and holds 10 ns after it, so only the
clock edge times q. Between pulses the keeper holds x, so no node floats. In reset pclk is
low and set_n (low) or clr (high) overrides the keeper. The gap at the switches shrinks when
q falls slower than it rises, so the output inverter's N is the larger.} 200 600 0 0 0.2 0.2 {}
