v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8 inversion-mode varactors: gate on VTUNE, source and drain coupled to the tank, body on VSS} -260 -320 0 0 0.3 0.3 {}
T {source and drain rest at VB, so the channel inverts once VTUNE passes VB + Vt, and with the body on VSS there is no accumulation side and no dip} -260 -290 0 0 0.2 0.2 {}
T {32 x 2/1: L = 1 um keeps the overlap and junction share small, about 0.1 pF depleted and 0.5 pF inverted} -260 -250 0 0 0.2 0.2 {}
T {30x30 MIM, about 1.8 pF, so the tank keeps most of the varactor's span} -260 -230 0 0 0.2 0.2 {}
T {R1, R2: res_high_po 5/0.35, about 6 kohm: the coupled node settles in about 14 ns after a tank common-mode step} -260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 -90 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l2 sig_type=std_logic lab=GP}
C {sky130_fd_pr/res_high_po.sym} -160 80 0 0 {name=R1 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 50 0 0 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -160 110 0 0 {name=l4 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -180 80 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M1 L=1 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -60 0 0 {name=l6 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l8 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l11 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l12 sig_type=std_logic lab=GN}
C {sky130_fd_pr/res_high_po.sym} 160 80 0 0 {name=R2 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 50 0 0 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 160 110 0 0 {name=l14 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 140 80 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M2 L=1 W=2 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l16 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l17 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l18 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -360 -140 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -360 -120 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -360 -100 0 0 {name=p4 lab=VSS}
T {VB: a diode over R3 sets I x R3 at VB_SRC, and a follower at the same current density copies it to VB, under 1 kohm} 460 -260 0 0 0.3 0.3 {}
T {no path from VDD or the tank to VSS with BIAS_EN low, so VB floats near VSS in power-down} 460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -100 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=lM3g sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 -130 0 1 {name=lM3t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -70 0 1 {name=lM3u sig_type=std_logic lab=VB_REF}
C {devices/lab_pin.sym} 540 -100 0 1 {name=lM3b sig_type=std_logic lab=VDD}
T {one PMOS unit, 25 uA; off with VBP at VDD} 560 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 20 0 0 {name=M4 L=0.5 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 20 0 0 {name=lM4g sig_type=std_logic lab=VB_REF}
C {devices/lab_pin.sym} 540 -10 0 1 {name=lM4t sig_type=std_logic lab=VB_REF}
C {devices/lab_pin.sym} 540 50 0 1 {name=lM4u sig_type=std_logic lab=VB_SRC}
C {devices/lab_pin.sym} 540 20 0 1 {name=lM4b sig_type=std_logic lab=VSS}
T {wide, near weak inversion, so the follower's gm per uA is high} 560 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 140 0 0 {name=R3 W=0.35 L=10.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 110 0 0 {name=lR3a sig_type=std_logic lab=VB_SRC}
C {devices/lab_pin.sym} 540 170 0 0 {name=lR3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 140 0 0 {name=lR3c sig_type=std_logic lab=VSS}
T {about 11.6 kohm: 25 uA gives 0.29 V at tt, the level of the old tank divider, so the bands stay put} 560 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M5 L=0.5 W=40 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lM5g sig_type=std_logic lab=VB_REF}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lM5t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=lM5u sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=lM5b sig_type=std_logic lab=VSS}
T {twice the diode; its source on VB as the diode's is on VB_SRC, so the body effect cancels} 1240 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=M6 L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 20 0 0 {name=lM6g sig_type=std_logic lab=BIAS_EN}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=lM6t sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1220 50 0 1 {name=lM6u sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 1220 20 0 1 {name=lM6b sig_type=std_logic lab=VSS}
T {DAC switch size, opens the sink in power-down} 1240 12 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 140 0 0 {name=M7 L=0.5 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 140 0 0 {name=lM7g sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1220 110 0 1 {name=lM7t sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 1220 170 0 1 {name=lM7u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 140 0 1 {name=lM7b sig_type=std_logic lab=VSS}
T {two unit mirrors, 50 uA; no VBNC cascode, which would leave saturation with its drain at 0.29 V} 1240 132 0 0 0.2 0.2 {}
T {flipped follower on VB: M5 can source plenty but sink only its 50 uA, and VB is pushed up where the tank rises at BIAS_EN} 460 860 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 980 0 0 {name=M12 L=0.5 W=10 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 980 0 0 {name=lM12g sig_type=std_logic lab=VB_REF}
C {devices/lab_pin.sym} 540 950 0 1 {name=lM12t sig_type=std_logic lab=VB_PULL}
C {devices/lab_pin.sym} 540 1010 0 1 {name=lM12u sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 540 980 0 1 {name=lM12b sig_type=std_logic lab=VSS}
T {five diode-size fingers at one unit's 25 uA: VB rising cuts its current, so VB_PULL rises and M14 sinks harder} 560 972 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=M13 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 1100 0 0 {name=lM13g sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 1070 0 1 {name=lM13t sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1130 0 1 {name=lM13u sig_type=std_logic lab=VB_PULL}
C {devices/lab_pin.sym} 540 1100 0 1 {name=lM13b sig_type=std_logic lab=VDD}
T {one PMOS unit; off with VBP at VDD} 560 1092 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 980 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 980 0 0 {name=lM14g sig_type=std_logic lab=VB_PULL}
C {devices/lab_pin.sym} 1220 950 0 1 {name=lM14t sig_type=std_logic lab=VB_SINK}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=lM14u sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 980 0 1 {name=lM14b sig_type=std_logic lab=VSS}
T {about 20 uA settled at tt; returns through M6, so that it cannot hold VB low in power-down and leave the follower leaking} 1240 972 0 0 0.2 0.2 {}
C {devices/iopin.sym} -360 -80 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -360 -60 0 0 {name=p6 lab=VBN}
C {devices/iopin.sym} -360 -40 0 0 {name=p7 lab=VBP}
C {devices/iopin.sym} -360 -20 0 0 {name=p8 lab=BIAS_EN}
