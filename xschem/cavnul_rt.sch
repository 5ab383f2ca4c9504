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
C {ipin.sym} -200 -10 0 0 {name=p6 lab=set}
C {ipin.sym} -200 20 0 0 {name=p7 lab=clr_n}
C {opin.sym} -200 50 0 0 {name=p8 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=lM1d lab=pm}
C {lab_pin.sym} 180 -100 0 0 {name=lM1g lab=d}
C {lab_pin.sym} 220 -130 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=lM1b lab=vdd}
T {input stack: d sees two gates only} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lM2d lab=x}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=ckb}
C {lab_pin.sym} 220 -30 0 1 {name=lM2s lab=pm}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=vdd}
T {opens first (ckb leads ck): outgoing x rises} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M3 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=lM3d lab=x}
C {lab_pin.sym} 180 300 0 0 {name=lM3g lab=ck}
C {lab_pin.sym} 220 330 0 1 {name=lM3s lab=nm}
C {lab_pin.sym} 220 300 0 1 {name=lM3b lab=vss}
T {N three times P: q rises 25 to 30 ps after} 290 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M4 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=lM4d lab=nm}
C {lab_pin.sym} 180 400 0 0 {name=lM4g lab=d}
C {lab_pin.sym} 220 430 0 1 {name=lM4s lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=lM4b lab=vss}
T {the outgoing q falls, at every corner} 290 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -100 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -70 0 1 {name=lM5d lab=q}
C {lab_pin.sym} 630 -100 0 0 {name=lM5g lab=x}
C {lab_pin.sym} 670 -130 0 1 {name=lM5s lab=vdd}
C {lab_pin.sym} 670 -100 0 1 {name=lM5b lab=vdd}
T {strong P, weak N: q's rise (incoming)} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 670 -30 0 1 {name=lM6d lab=q}
C {lab_pin.sym} 630 0 0 0 {name=lM6g lab=x}
C {lab_pin.sym} 670 30 0 1 {name=lM6s lab=vss}
C {lab_pin.sym} 670 0 0 1 {name=lM6b lab=vss}
T {is the quicker of its edges} 740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=lM7d lab=kp}
C {lab_pin.sym} 1080 -100 0 0 {name=lM7g lab=q}
C {lab_pin.sym} 1120 -130 0 1 {name=lM7s lab=vdd}
C {lab_pin.sym} 1120 -100 0 1 {name=lM7b lab=vdd}
T {clocked keeper: off while the pulse} 1190 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=lM8d lab=x}
C {lab_pin.sym} 1080 0 0 0 {name=lM8g lab=ck}
C {lab_pin.sym} 1120 -30 0 1 {name=lM8s lab=kp}
C {lab_pin.sym} 1120 0 0 1 {name=lM8b lab=vdd}
T {is open, so the write never fights it} 1190 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=lM9d lab=x}
C {lab_pin.sym} 1080 300 0 0 {name=lM9g lab=ckb}
C {lab_pin.sym} 1120 330 0 1 {name=lM9s lab=kn}
C {lab_pin.sym} 1120 300 0 1 {name=lM9b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=lM10d lab=kn}
C {lab_pin.sym} 1080 400 0 0 {name=lM10g lab=q}
C {lab_pin.sym} 1120 430 0 1 {name=lM10s lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=lM10b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 270 0 1 {name=lM11d lab=x}
C {lab_pin.sym} 1530 300 0 0 {name=lM11g lab=set}
C {lab_pin.sym} 1570 330 0 1 {name=lM11s lab=vss}
C {lab_pin.sym} 1570 300 0 1 {name=lM11b lab=vss}
T {set and clear in every latch:} 1640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -70 0 1 {name=lM12d lab=x}
C {lab_pin.sym} 1530 -100 0 0 {name=lM12g lab=clr_n}
C {lab_pin.sym} 1570 -130 0 1 {name=lM12s lab=vdd}
C {lab_pin.sym} 1570 -100 0 1 {name=lM12b lab=vdd}
T {equal load on x; each beats the keeper} 1640 -110 0 0 0.2 0.2 {}
T {Pulsed static latch with a clocked-inverter input. cavnul_pg opens it (ck high, ckb low)
for 0.6 to 1.2 ns after each rise of pclk; D settles 10 ns before that edge and holds 10 ns
after it, so only the clock edge times q. D drives gates alone, so the sequencer's port
buffer and its wire stay out of the write; x is written from the latch's own supply and
x = not d while open, q = not x. Between pulses the clocked keeper holds x. In reset pclk
is low and set (high) or clr_n (low) overrides the keeper.} 200 600 0 0 0.2 0.2 {}
