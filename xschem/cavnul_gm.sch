v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
T {cavnul_gm.sch : folded-cascode transconductor with CMFB} -400 -390 0 0 0.3 0.3 {}
T {------------------------------------------------------------} -400 -360 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=samp_p}
C {iopin.sym} -300 200 0 0 {name=p6 lab=samp_n}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vbp}
C {ipin.sym} -300 320 0 0 {name=p9 lab=vbpc}
C {ipin.sym} -300 360 0 0 {name=p10 lab=vbnc}
C {ipin.sym} -300 400 0 0 {name=p11 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M1 L=0.5 W=336 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l100 lab=t}
C {lab_pin.sym} 180 100 0 0 {name=l101 lab=vbp}
C {lab_pin.sym} 220 70 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 220 100 0 1 {name=l103 lab=vdd}
T {112 uA tail, 14 bias units} 140 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 0 {name=M2 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l104 lab=fold_n}
C {lab_pin.sym} 600 100 0 0 {name=l105 lab=inp}
C {lab_pin.sym} 640 70 0 1 {name=l106 lab=t}
C {lab_pin.sym} 640 100 0 1 {name=l107 lab=t}
T {short L: low |Vth| for ss cold} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=M3 L=0.15 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 130 0 1 {name=l108 lab=fold_p}
C {lab_pin.sym} 1020 100 0 0 {name=l109 lab=inn}
C {lab_pin.sym} 1060 70 0 1 {name=l110 lab=t}
C {lab_pin.sym} 1060 100 0 1 {name=l111 lab=t}
T {own well at the tail node} 980 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=M4 L=1 W=58 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l112 lab=fold_n}
C {lab_pin.sym} 1440 100 0 0 {name=l113 lab=vbn}
C {lab_pin.sym} 1480 130 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1480 100 0 1 {name=l115 lab=vss}
T {58 uA fold sink} 1400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M5 L=1 W=58 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 70 0 1 {name=l116 lab=fold_p}
C {lab_pin.sym} 1860 100 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1900 130 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l119 lab=vss}
T {58 uA fold sink} 1820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M6 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l120 lab=fold_n}
C {lab_pin.sym} 2280 100 0 0 {name=l121 lab=cmc}
C {lab_pin.sym} 2320 130 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l123 lab=vss}
T {CMFB share, 24 uA nominal} 2240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=M7 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l124 lab=fold_p}
C {lab_pin.sym} 180 360 0 0 {name=l125 lab=cmc}
C {lab_pin.sym} 220 390 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l127 lab=vss}
T {CMFB share, 24 uA nominal} 140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=M8 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l128 lab=samp_n}
C {lab_pin.sym} 600 360 0 0 {name=l129 lab=vbnc}
C {lab_pin.sym} 640 390 0 1 {name=l130 lab=fold_n}
C {lab_pin.sym} 640 360 0 1 {name=l131 lab=vss}
T {NMOS cascode, 24 uA} 560 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 360 0 0 {name=M9 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l132 lab=samp_p}
C {lab_pin.sym} 1020 360 0 0 {name=l133 lab=vbnc}
C {lab_pin.sym} 1060 390 0 1 {name=l134 lab=fold_p}
C {lab_pin.sym} 1060 360 0 1 {name=l135 lab=vss}
T {NMOS cascode, 24 uA} 980 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 360 0 0 {name=M10 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 390 0 1 {name=l136 lab=samp_n}
C {lab_pin.sym} 1440 360 0 0 {name=l137 lab=vbpc}
C {lab_pin.sym} 1480 330 0 1 {name=l138 lab=src_n}
C {lab_pin.sym} 1480 360 0 1 {name=l139 lab=vdd}
T {PMOS cascode} 1400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 360 0 0 {name=M11 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 390 0 1 {name=l140 lab=samp_p}
C {lab_pin.sym} 1860 360 0 0 {name=l141 lab=vbpc}
C {lab_pin.sym} 1900 330 0 1 {name=l142 lab=src_p}
C {lab_pin.sym} 1900 360 0 1 {name=l143 lab=vdd}
T {PMOS cascode} 1820 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M12 L=0.5 W=72 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 390 0 1 {name=l144 lab=src_n}
C {lab_pin.sym} 2280 360 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 2320 330 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 2320 360 0 1 {name=l147 lab=vdd}
T {24 uA source, 3 units} 2240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 620 0 0 {name=M13 L=0.5 W=72 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 650 0 1 {name=l148 lab=src_p}
C {lab_pin.sym} 180 620 0 0 {name=l149 lab=vbp}
C {lab_pin.sym} 220 590 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 220 620 0 1 {name=l151 lab=vdd}
T {24 uA source, 3 units} 140 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 620 0 0 {name=M14 L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 650 0 1 {name=l152 lab=sense_p}
C {lab_pin.sym} 600 620 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 640 590 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 640 620 0 1 {name=l155 lab=vdd}
T {16 uA sense tail} 560 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 620 0 0 {name=M15 L=0.5 W=48 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 650 0 1 {name=l156 lab=sense_n}
C {lab_pin.sym} 1020 620 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 1060 590 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1060 620 0 1 {name=l159 lab=vdd}
T {16 uA sense tail} 980 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 620 0 0 {name=M16 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 650 0 1 {name=l160 lab=dump}
C {lab_pin.sym} 1440 620 0 0 {name=l161 lab=samp_p}
C {lab_pin.sym} 1480 590 0 1 {name=l162 lab=sense_p}
C {lab_pin.sym} 1480 620 0 1 {name=l163 lab=sense_p}
T {weak inversion, own well} 1400 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 620 0 0 {name=M17 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1900 650 0 1 {name=l164 lab=cmc}
C {lab_pin.sym} 1860 620 0 0 {name=l165 lab=vcm}
C {lab_pin.sym} 1900 590 0 1 {name=l166 lab=sense_p}
C {lab_pin.sym} 1900 620 0 1 {name=l167 lab=sense_p}
T {weak inversion, own well} 1820 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 620 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 650 0 1 {name=l168 lab=dump}
C {lab_pin.sym} 2280 620 0 0 {name=l169 lab=samp_n}
C {lab_pin.sym} 2320 590 0 1 {name=l170 lab=sense_n}
C {lab_pin.sym} 2320 620 0 1 {name=l171 lab=sense_n}
T {weak inversion, own well} 2240 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=M19 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 910 0 1 {name=l172 lab=cmc}
C {lab_pin.sym} 180 880 0 0 {name=l173 lab=vcm}
C {lab_pin.sym} 220 850 0 1 {name=l174 lab=sense_n}
C {lab_pin.sym} 220 880 0 1 {name=l175 lab=sense_n}
T {weak inversion, own well} 140 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 880 0 0 {name=M20 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l176 lab=dump}
C {lab_pin.sym} 600 880 0 0 {name=l177 lab=dump}
C {lab_pin.sym} 640 910 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 640 880 0 1 {name=l179 lab=vss}
T {matches M21 drain} 560 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=M21 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l180 lab=cmc}
C {lab_pin.sym} 1020 880 0 0 {name=l181 lab=cmc}
C {lab_pin.sym} 1060 910 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=l183 lab=vss}
T {CMFB control diode, 16 uA} 980 930 0 0 0.2 0.2 {}
