v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cavnul_sf.sch : PMOS source-follower readout
------------------------------------------------------------} -200 -430 0 0 0.3 0.3 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=rbus_p}
C {ipin.sym} -200 -170 0 0 {name=p4 lab=rbus_n}
C {opin.sym} -200 -140 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -110 0 0 {name=p6 lab=outn}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=vbsf}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 L=1 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=lM1d lab=outp}
C {lab_pin.sym} 180 -200 0 0 {name=lM1g lab=vbsf}
C {lab_pin.sym} 220 -230 0 1 {name=lM1s lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=lM1b lab=vdd}
T {load, 9x the bias diode: 90 uA for the fast, hot, high-C settling} 290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lM2d lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=lM2g lab=rbus_p}
C {lab_pin.sym} 220 -30 0 1 {name=lM2s lab=outp}
C {lab_pin.sym} 220 0 0 1 {name=lM2b lab=outp}
T {follower in its own well; L=0.15 for
its low Vt; W with the current keeps Vsg} 290 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M3 L=1 W=180 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=lM3d lab=outn}
C {lab_pin.sym} 680 -200 0 0 {name=lM3g lab=vbsf}
C {lab_pin.sym} 720 -230 0 1 {name=lM3s lab=vdd}
C {lab_pin.sym} 720 -200 0 1 {name=lM3b lab=vdd}
T {load, 9x the bias diode: 90 uA for the fast, hot, high-C settling} 790 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 L=0.15 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=lM4d lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=lM4g lab=rbus_n}
C {lab_pin.sym} 720 -30 0 1 {name=lM4s lab=outn}
C {lab_pin.sym} 720 0 0 1 {name=lM4b lab=outn}
T {follower in its own well; L=0.15 for
its low Vt; W with the current keeps Vsg} 790 -10 0 0 0.2 0.2 {}
T {Body on source, so no body effect: Vsg stays near 0.78 V at ss, -40 C,
and the load keeps 57 mV over Vsd,sat with rbus at 0.66 V and vdd 1.62 V.
Settling scales with C over current: the rising side slews on the load current.} -200 120 0 0 0.2 0.2 {}
