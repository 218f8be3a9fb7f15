v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {differential gyrator-C active inductor, L = Cx / (Gm1 Gm2)} -400 -460 0 0 0.3 0.3 {}
T {Gm1: 20/0.25 lvt, nf=4, gates fed from the tank through C5 and C6, so it sees about half of the tank swing (a third before the drawn wiring); the short gate keeps its input small against the divider's wiring} -400 -430 0 0 0.2 0.2 {}
T {C5, C6: 8x8 MIMs, about 140 fF, against about 30 fF of Gm1 gate and about 80 fF of drawn wiring on F1 and G1; R1, R2: res_high_po 40/0.35, about 41 kohm, tie F1P and F1N to the tank at DC. Without this path the negm pair latches} -400 -410 0 0 0.2 0.2 {}
T {R3, R4: two res_high_po 0.8/0.35 in parallel, about 0.9 kohm, in series with each Gm1 gate: a lag that grows with frequency lifts the inductor Q at the fast, high codes, where the swing is smallest} -400 -390 0 0 0.2 0.2 {}
T {R5, R6: res_high_po 9/0.35 in series, about 20 kohm across the divider: a lead that falls with frequency trims the Q at the slow, low codes, where the swing is largest} -400 -370 0 0 0.2 0.2 {}
T {M9: 7/0.5 on VBP drives about 20 uA into F1M, the divider's differential null. Through R1 and R2 it lifts the Gm1 gates about 0.4 V above the tank, so TAIL1 clears the DAC's cascodes} -400 -230 0 0 0.2 0.2 {}
T {At 1.62 V M9 runs into triode and the lift falls to about 0.33 V, which suits the slow corners, where TAIL1 is high already and the Gm1 drains need the room. At ss_hot it stays in triode up to 1.98 V, so the lift still grows with the supply (0.34 to 0.48 V) and adds to pushing. VBP at VDD turns it off in power-down} -400 -210 0 0 0.2 0.2 {}
T {Gm1 drains cross to X, which makes the loop inductive rather than a negative inductor} -400 -350 0 0 0.2 0.2 {}
T {Gm2: 120/0.15 lvt, tail at least twice the peak inductor current, nf=12 keeps the tank junctions small} -400 -330 0 0 0.2 0.2 {}
T {X loads: 20/0.35 lvt, gates from the X common-mode loop} -400 -310 0 0 0.2 0.2 {}
T {Cx is the X nodes' own capacitance: Gm2 gate, C3, C4 and the drawn wiring} -400 -290 0 0 0.2 0.2 {}
T {C3, C4: 5.3x5.3 MIMs from X to the X load gates, the Miller compensation of the X common-mode loop} -400 -270 0 0 0.2 0.2 {}
T {tank pull-ups: 160/0.35 lvt, nf=8, 1.3 mA each at the middle code with V_SD near 0.45 V at ss_cold} -400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M1 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} -280 70 0 1 {name=l1 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -320 100 0 0 {name=l2 sig_type=std_logic lab=G1P}
C {devices/lab_pin.sym} -280 130 0 1 {name=l3 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} -280 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -150 100 0 0 {name=M2 L=0.25 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} -130 70 0 1 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -170 100 0 0 {name=l6 sig_type=std_logic lab=G1N}
C {devices/lab_pin.sym} -130 130 0 1 {name=l7 sig_type=std_logic lab=TAIL1}
C {devices/lab_pin.sym} -130 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 50 100 0 0 {name=M3 L=0.15 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 70 70 0 1 {name=l9 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 30 100 0 0 {name=l10 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 70 130 0 1 {name=l11 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 70 100 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M4 L=0.15 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=TAIL2}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=M5 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l18 sig_type=std_logic lab=PGX}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l19 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -100 0 0 {name=M6 L=0.35 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} -130 -130 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -170 -100 0 0 {name=l22 sig_type=std_logic lab=PGX}
C {devices/lab_pin.sym} -130 -70 0 1 {name=l23 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} -130 -100 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M7 L=0.35 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 320 -130 0 1 {name=lM7s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -100 0 0 {name=lM7g sig_type=std_logic lab=PGT}
C {devices/lab_pin.sym} 320 -70 0 1 {name=lM7d sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 320 -100 0 1 {name=lM7b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -100 0 0 {name=M8 L=0.35 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {devices/lab_pin.sym} 470 -130 0 1 {name=lM8s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 430 -100 0 0 {name=lM8g sig_type=std_logic lab=PGT}
C {devices/lab_pin.sym} 470 -70 0 1 {name=lM8d sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 470 -100 0 1 {name=lM8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C3 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=lC3a sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 600 -70 0 0 {name=lC3b sig_type=std_logic lab=PGX}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C4 model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 0 {name=lC4a sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 700 -70 0 0 {name=lC4b sig_type=std_logic lab=PGX}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 300 0 0 {name=C5 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 0 {name=lC5a sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -300 330 0 0 {name=lC5b sig_type=std_logic lab=F1P}
C {sky130_fd_pr/cap_mim_m3_1.sym} -150 300 0 0 {name=C6 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -150 270 0 0 {name=lC6a sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} -150 330 0 0 {name=lC6b sig_type=std_logic lab=F1N}
C {sky130_fd_pr/res_high_po.sym} 50 300 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 50 270 0 0 {name=lR1a sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 50 330 0 0 {name=lR1b sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 30 300 0 0 {name=lR1c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 300 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 0 {name=lR2a sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 200 330 0 0 {name=lR2b sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 180 300 0 0 {name=lR2c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 350 300 0 0 {name=R3 W=0.35 L=0.8 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 350 270 0 0 {name=lR3a sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 350 330 0 0 {name=lR3b sig_type=std_logic lab=G1P}
C {devices/lab_pin.sym} 330 300 0 0 {name=lR3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=R4 W=0.35 L=0.8 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 500 270 0 0 {name=lR4a sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 500 330 0 0 {name=lR4b sig_type=std_logic lab=G1N}
C {devices/lab_pin.sym} 480 300 0 0 {name=lR4c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 650 300 0 0 {name=R5 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 650 270 0 0 {name=lR5a sig_type=std_logic lab=F1P}
C {devices/lab_pin.sym} 650 330 0 0 {name=lR5b sig_type=std_logic lab=F1M}
C {devices/lab_pin.sym} 630 300 0 0 {name=lR5c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R6 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=lR6a sig_type=std_logic lab=F1M}
C {devices/lab_pin.sym} 800 330 0 0 {name=lR6b sig_type=std_logic lab=F1N}
C {devices/lab_pin.sym} 780 300 0 0 {name=lR6c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M9 L=0.5 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {devices/lab_pin.sym} 820 -130 0 1 {name=lM9s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lM9g sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -70 0 1 {name=lM9d sig_type=std_logic lab=F1M}
C {devices/lab_pin.sym} 820 -100 0 1 {name=lM9b sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -500 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -220 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -500 -200 0 0 {name=p3 lab=TP}
C {devices/iopin.sym} -500 -180 0 0 {name=p4 lab=TN}
C {devices/iopin.sym} -500 -160 0 0 {name=p5 lab=XP}
C {devices/iopin.sym} -500 -140 0 0 {name=p6 lab=XN}
C {devices/iopin.sym} -500 -120 0 0 {name=p7 lab=PGX}
C {devices/iopin.sym} -500 -100 0 0 {name=p8 lab=PGT}
C {devices/iopin.sym} -500 -80 0 0 {name=p9 lab=TAIL1}
C {devices/iopin.sym} -500 -60 0 0 {name=p10 lab=TAIL2}
C {devices/iopin.sym} -500 -40 0 0 {name=p11 lab=VBP}
