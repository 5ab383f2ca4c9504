v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
T {cavnul_bias.sch : bias mirrors, vcm and reset level} -400 -390 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=iref}
C {opin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {opin.sym} -300 160 0 0 {name=p5 lab=vrst}
C {opin.sym} -300 200 0 0 {name=p6 lab=vbp}
C {opin.sym} -300 240 0 0 {name=p7 lab=vbpc}
C {opin.sym} -300 280 0 0 {name=p8 lab=vbnc}
C {opin.sym} -300 320 0 0 {name=p9 lab=vbn}
C {opin.sym} -300 360 0 0 {name=p10 lab=vbsf}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l100 lab=iref}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 220 130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=vss}
T {20 uA reference diode} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 100 0 0 {name=M2 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l104 lab=vbp}
C {lab_pin.sym} 600 100 0 0 {name=l105 lab=iref}
C {lab_pin.sym} 640 130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 640 100 0 1 {name=l107 lab=vss}
T {16 uA} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M3 L=0.5 W=48 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l108 lab=vbp}
C {lab_pin.sym} 1020 100 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1060 70 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1060 100 0 1 {name=l111 lab=vdd}
T {two 8 uA units} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=M4 L=0.5 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 130 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 1440 100 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1480 70 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1480 100 0 1 {name=l115 lab=vdd}
T {8 uA} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l116 lab=vbn}
C {lab_pin.sym} 1860 100 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1900 130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l119 lab=vss}
T {sink density} 1820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l120 lab=vbpc}
C {lab_pin.sym} 2280 100 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 2320 130 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l123 lab=vss}
T {8 uA} 2240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=M7 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 390 0 1 {name=l124 lab=vbpc}
C {lab_pin.sym} 180 360 0 0 {name=l125 lab=vbpc}
C {lab_pin.sym} 220 330 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 220 360 0 1 {name=l127 lab=vdd}
T {narrow: PMOS cascode gate low} 140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 360 0 0 {name=M8 L=0.5 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 390 0 1 {name=l128 lab=vbnc}
C {lab_pin.sym} 600 360 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 640 330 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 640 360 0 1 {name=l131 lab=vdd}
T {8 uA} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=M9 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l132 lab=vbnc}
C {lab_pin.sym} 1020 360 0 0 {name=l133 lab=vbnc}
C {lab_pin.sym} 1060 390 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1060 360 0 1 {name=l135 lab=vss}
T {narrow: fold nodes near 0.2 V} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=M10 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l136 lab=vbsf}
C {lab_pin.sym} 1440 360 0 0 {name=l137 lab=iref}
C {lab_pin.sym} 1480 390 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 1480 360 0 1 {name=l139 lab=vss}
T {10 uA} 1400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 360 0 0 {name=M11 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 390 0 1 {name=l140 lab=vbsf}
C {lab_pin.sym} 1860 360 0 0 {name=l141 lab=vbsf}
C {lab_pin.sym} 1900 330 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1900 360 0 1 {name=l143 lab=vdd}
T {follower load reference} 1820 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M12 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l144 lab=vcm0}
C {lab_pin.sym} 2280 360 0 0 {name=l145 lab=vcm0}
C {lab_pin.sym} 2320 330 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2320 360 0 1 {name=l147 lab=vdd}
T {divider top diode} 2240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=M13 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l148 lab=vcm0}
C {lab_pin.sym} 180 620 0 0 {name=l149 lab=vcm0}
C {lab_pin.sym} 220 650 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 220 620 0 1 {name=l151 lab=vss}
T {divider bottom diode} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=M14 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=l152 lab=vx}
C {lab_pin.sym} 600 620 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 640 590 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 640 620 0 1 {name=l155 lab=vdd}
T {2 uA} 560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=M15 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l156 lab=vx}
C {lab_pin.sym} 1020 620 0 0 {name=l157 lab=vx}
C {lab_pin.sym} 1060 650 0 1 {name=l158 lab=vcm0}
C {lab_pin.sym} 1060 620 0 1 {name=l159 lab=vss}
T {low density: shifts vcm down;
W=9 puts vcm at 0.55 V at tt} 980 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 620 0 0 {name=M16 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 1 {name=l160 lab=vcm0}
C {lab_pin.sym} 1440 620 0 0 {name=l161 lab=iref}
C {lab_pin.sym} 1480 650 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1480 620 0 1 {name=l163 lab=vss}
T {takes back the 2 uA} 1400 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 620 0 0 {name=M17 L=1 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 590 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 1860 620 0 0 {name=l165 lab=vx}
C {lab_pin.sym} 1900 650 0 1 {name=l166 lab=vcm}
C {lab_pin.sym} 1900 620 0 1 {name=l167 lab=vss}
T {vcm follower} 1820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 620 0 0 {name=M18 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 590 0 1 {name=l168 lab=vcm}
C {lab_pin.sym} 2280 620 0 0 {name=l169 lab=iref}
C {lab_pin.sym} 2320 650 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 2320 620 0 1 {name=l171 lab=vss}
T {6 uA} 2240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=M19 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 180 880 0 0 {name=l173 lab=vx}
C {lab_pin.sym} 220 910 0 1 {name=l174 lab=vrst}
C {lab_pin.sym} 220 880 0 1 {name=l175 lab=vss}
T {vrst follower, same density as M17} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=M20 L=1 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l176 lab=vrst}
C {lab_pin.sym} 600 880 0 0 {name=l177 lab=iref}
C {lab_pin.sym} 640 910 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 640 880 0 1 {name=l179 lab=vss}
T {80 uA: sinks 20 uA with margin} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 880 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l180 lab=vcm0}
C {lab_pin.sym} 1040 910 0 0 {name=l181 lab=vss}
T {divider filter} 980 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 880 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l182 lab=vx}
C {lab_pin.sym} 1460 910 0 0 {name=l183 lab=vss}
T {follower gate filter, 0.1 pF: vx charges from 2 uA} 1400 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 880 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1880 850 0 0 {name=l184 lab=vcm}
C {lab_pin.sym} 1880 910 0 0 {name=l185 lab=vss}
T {vcm filter} 1820 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 880 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=12 spiceprefix=X}
C {lab_pin.sym} 2300 850 0 0 {name=l186 lab=vrst}
C {lab_pin.sym} 2300 910 0 0 {name=l187 lab=vss}
T {22 pF reset reservoir} 2240 930 0 0 0.2 0.2 {}
