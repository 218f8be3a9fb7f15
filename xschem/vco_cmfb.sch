v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common-mode loop: senses INP and INN, compares with a replica level, drives the gates of their PMOS sources} -500 -520 0 0 0.3 0.3 {}
T {sense: res_high_po 20/0.35, about 18 kohm each, light on the tank's Q} -500 -490 0 0 0.2 0.2 {}
T {replica: a negm-like lvt device at a similar current density over R3, res_high_po 26/0.35, about 23 kohm, so that the negm and Gm2 tails clear the DAC cascodes at 1.8 and 1.98 V} -500 -470 0 0 0.2 0.2 {}
T {M1 feeds it through R4, res_high_po 22/0.35, about 20 kohm: at 1.62 V M1 drops into triode and REF stays about 0.45 V below VDD, which leaves the PMOS loads room for the swing} -500 -450 0 0 0.2 0.2 {}
T {amplifier: 2/0.75 lvt pair on two 2/0.5 unit sinks (25 uA), 4/0.35 lvt mirror} -500 -430 0 0 0.2 0.2 {}
T {low pair gm puts the tank loop's crossover well below its common-mode pole; less current keeps the tail stack saturated at ff} -500 230 0 0 0.2 0.2 {}
T {short mirror holds the pole at D1 up against its wiring} -500 250 0 0 0.2 0.2 {}
T {one instance holds the tank, a second one the gyrator's X nodes, both at the replica level} -500 -410 0 0 0.2 0.2 {}
T {Miller caps 6x6 MIM from the driven gates to INP and INN split the poles, and add about 70 fF per side to the sensed nodes} -500 -390 0 0 0.2 0.2 {}
T {BIAS_EN low: tail switch opens and M10 lifts the driven gates to VDD} -500 -370 0 0 0.2 0.2 {}
T {M11, M12: pfet_01v8 1/0.15 park INP and INN at VDD in power-down, so the nodes stop drawing charge through the off loads within a few ns; about 1 fF of drain each in operation} 450 -370 0 0 0.2 0.2 {}
T {AOUT and PGATE are joined one level up; apart, they let a bench break the loop at the driven gates} -500 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=lR1a sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -400 -170 0 0 {name=lR1b sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} -420 -200 0 0 {name=lR1c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -230 0 0 {name=lR2a sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -300 -170 0 0 {name=lR2b sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} -320 -200 0 0 {name=lR2c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 -250 0 0 {name=M1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} -130 -220 0 1 {name=lM1d sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -170 -250 0 0 {name=lM1g sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -130 -280 0 1 {name=lM1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -130 -250 0 1 {name=lM1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 -150 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} -130 -180 0 1 {name=lM2d sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -170 -150 0 0 {name=lM2g sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -130 -120 0 1 {name=lM2s sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} -130 -150 0 1 {name=lM2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -130 -50 0 0 {name=R3 W=0.35 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -130 -80 0 0 {name=lR3a sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} -130 -20 0 0 {name=lR3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -150 -50 0 0 {name=lR3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -250 -50 0 0 {name=R4 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 -80 0 0 {name=lR4a sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -250 -20 0 0 {name=lR4b sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} -270 -50 0 0 {name=lR4c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 -150 0 0 {name=M3 L=0.75 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 70 -180 0 1 {name=lM3d sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 30 -150 0 0 {name=lM3g sig_type=std_logic lab=CMS}
C {devices/lab_pin.sym} 70 -120 0 1 {name=lM3s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 70 -150 0 1 {name=lM3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=M4 L=0.75 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 220 -180 0 1 {name=lM4d sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} 180 -150 0 0 {name=lM4g sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 220 -120 0 1 {name=lM4s sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 220 -150 0 1 {name=lM4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 -300 0 0 {name=M5 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 70 -270 0 1 {name=lM5d sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 30 -300 0 0 {name=lM5g sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 70 -330 0 1 {name=lM5s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 70 -300 0 1 {name=lM5b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M6 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 220 -270 0 1 {name=lM6d sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lM6g sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 -330 0 1 {name=lM6s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=lM6b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 130 -50 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 150 -80 0 1 {name=lM9d sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 110 -50 0 0 {name=lM9g sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 150 -20 0 1 {name=lM9s sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 150 -50 0 1 {name=lM9b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 130 50 0 0 {name=M8 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 150 20 0 1 {name=lM8d sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 110 50 0 0 {name=lM8g sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 150 80 0 1 {name=lM8s sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 150 50 0 1 {name=lM8b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 130 150 0 0 {name=M7 L=0.5 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {devices/lab_pin.sym} 150 120 0 1 {name=lM7d sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 110 150 0 0 {name=lM7g sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 150 180 0 1 {name=lM7s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 150 150 0 1 {name=lM7b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 350 -300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 370 -270 0 1 {name=lM10d sig_type=std_logic lab=AOUT}
C {devices/lab_pin.sym} 330 -300 0 0 {name=lM10g sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 370 -330 0 1 {name=lM10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 370 -300 0 1 {name=lM10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 -100 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 -130 0 0 {name=lC1a sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 350 -70 0 0 {name=lC1b sig_type=std_logic lab=PGATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -100 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -130 0 0 {name=lC2a sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 450 -70 0 0 {name=lC2b sig_type=std_logic lab=PGATE}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -280 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -600 -260 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -600 -240 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -600 -220 0 0 {name=p5 lab=CMS}
C {devices/iopin.sym} -600 -200 0 0 {name=p6 lab=AOUT}
C {devices/iopin.sym} -600 -60 0 0 {name=p11 lab=PGATE}
C {devices/iopin.sym} -600 -180 0 0 {name=p7 lab=VBN}
C {devices/iopin.sym} -600 -160 0 0 {name=p8 lab=VBNC}
C {devices/iopin.sym} -600 -140 0 0 {name=p9 lab=VBP}
C {devices/iopin.sym} -600 -120 0 0 {name=p10 lab=BIAS_EN}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 520 -270 0 1 {name=lM11d sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 480 -300 0 0 {name=lM11g sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 520 -330 0 1 {name=lM11s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 1 {name=lM11b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 670 -270 0 1 {name=lM12d sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 630 -300 0 0 {name=lM12g sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 670 -330 0 1 {name=lM12s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -300 0 1 {name=lM12b sig_type=std_logic lab=VDD}
