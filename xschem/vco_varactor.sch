v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nfet_01v8 inversion-mode varactors: gate on VTUNE, source and drain coupled to the tank, body on VSS} -260 -320 0 0 0.3 0.3 {}
T {source and drain rest at VB, so the channel inverts once VTUNE passes VB + Vt, and with the body on VSS there is no accumulation side and no dip} -260 -290 0 0 0.2 0.2 {}
T {VB: R3, R4 (res_high_po 50/0.35, about 51 kohm) from TP and TN and R5 (9/0.35, about 10 kohm) to VSS, about 0.3 V from the tank level, which puts the C-V edge near 0.8 V} -260 -270 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/res_high_po.sym} 460 80 0 0 {name=R3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 50 0 0 {name=lR3a sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 460 110 0 0 {name=lR3b sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 440 80 0 0 {name=lR3c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 80 0 0 {name=R4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 50 0 0 {name=lR4a sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 560 110 0 0 {name=lR4b sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 540 80 0 0 {name=lR4c sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 80 0 0 {name=R5 W=0.35 L=9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 50 0 0 {name=lR5a sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 660 110 0 0 {name=lR5b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 80 0 0 {name=lR5c sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -360 -140 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -360 -120 0 0 {name=p3 lab=VTUNE}
C {devices/iopin.sym} -360 -100 0 0 {name=p4 lab=VSS}
